KIT ?= sky130A
# ihp-sg13g2's .spiceinit and xschemrc read $PDK_ROOT/$PDK; this machine's default is sky130A.
export PDK := $(KIT)
export TCLLIBPATH := $(CURDIR)/tcl
MAGIC := magic -dnull -noconsole
# Sign-off configurations that CI runs whole.
CONFIGS := gallery_sky130 amp_fc2_sky130

TCL_SRC := $(wildcard tcl/fathomtile/*.tcl)

.PHONY: all test tcltest gallery layout check-layout netlist signoff pending configs lock clean bench

all: gallery netlist signoff

# The gallery: the example primitives built alone, each with its ring. Its script and its
# sign-off configuration carry the kit's short name.
short.sky130A := sky130
short.ihp-sg13g2 := sg13g2
SHORT := $(short.$(KIT))
GALLERY_SCRIPT := designs/gallery/gallery_$(SHORT).tcl
GALLERY := build/$(KIT)/gallery

gallery: $(GALLERY)/built

# A missing script or kit file is no prerequisite, so that the recipe's own checks name it.
$(GALLERY)/built: $(wildcard $(GALLERY_SCRIPT)) $(TCL_SRC) $(wildcard kits/$(KIT)/kit.tcl) \
		$(wildcard kits/$(KIT)/leaf/*.mag)
	@test -n "$(SHORT)" || { echo "make gallery: KIT=$(KIT) is not a kit of fathom-tile" \
		"(sky130A, ihp-sg13g2)" >&2; exit 1; }
	@test -f $(GALLERY_SCRIPT) || { echo "make gallery: $(GALLERY_SCRIPT) does not exist." \
		"Write it to build the gallery of $(KIT)." >&2; exit 1; }
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(CURDIR)/$(GALLERY_SCRIPT) </dev/null >build.log 2>&1 \
		|| { cat build.log; exit 1; }
	touch $@

# The amplifier placed: designs/amp_fc2/layout.tcl builds every primitive and array of the
# kit's sizing from its call, places them from its floorplan and writes the block with
# ft::write, in one magic process run in $(LAYOUT), so that the files land in its build/<kit>/.
# It reads the committed sizing (FT_SIZES, which the tests set, is cleared). Magic exits 0 on
# a script that does not parse, so a log without the area line fails. The picture is rendered
# from the GDS; doc/layout_amp_fc2.png is a copy of it.
SIZES := designs/amp_fc2/sizing/sizes_$(SHORT).json
LAYOUT := build/$(KIT)/amp_fc2
PYTHON_EXE ?= python3

layout: $(LAYOUT)/built
	@grep '^layout: ' $(LAYOUT)/layout.log

$(LAYOUT)/built: designs/amp_fc2/layout.tcl tools/render_gds.py $(wildcard $(SIZES)) $(TCL_SRC) \
		$(wildcard kits/$(KIT)/kit.tcl) $(wildcard kits/$(KIT)/leaf/*.mag)
	@test -n "$(SHORT)" || { echo "make layout: KIT=$(KIT) is not a kit of fathom-tile" \
		"(sky130A, ihp-sg13g2)" >&2; exit 1; }
	@missing=""; \
	test -f $(SIZES) || missing="$$missing and no sizing ($(SIZES) does not exist; size.py writes it)"; \
	ls kits/$(KIT)/leaf/*.mag >/dev/null 2>&1 || missing="$$missing and no leaves (kits/$(KIT)/leaf/ holds no .mag file)"; \
	test -z "$$missing" || { echo "make layout: $(KIT) has$${missing# and}" >&2; exit 1; }
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && FT_SIZES= $(MAGIC) $(CURDIR)/designs/amp_fc2/layout.tcl </dev/null >layout.log 2>&1 \
		|| { cat layout.log; exit 1; }
	@grep -q '^layout: amp_fc2 .* area ' $(@D)/layout.log || { tail -n 20 $(@D)/layout.log; \
		echo "make layout: magic exited 0 without the area line ($(@D)/layout.log)" >&2; exit 1; }
	$(PYTHON_EXE) tools/render_gds.py $(@D)/build/$(KIT)/amp_fc2.gds $(@D)/amp_fc2.png --kit $(KIT) \
		--title "amp_fc2 on $(KIT), placed, not routed, commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)" \
		--source "make layout KIT=$(KIT) at commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)"
	touch $@

# The layout check of one built cell in a fresh magic: ft::check CELL on the .mag tree TREE
# (the gallery after `make gallery`), with TOL as its -tol when given. Its script exits 1 on FAIL
# or on an error, and a magic that exits 0 without printing the verdict PASS fails as well. make
# then exits 2, as for every failed recipe, so the recipe names the script's own status.
TREE ?= $(GALLERY)
CHECK_LOG = build/$(KIT)/check/$(CELL).log

check-layout:
	@test -n "$(SHORT)" || { echo "make check-layout: KIT=$(KIT) is not a kit of fathom-tile" \
		"(sky130A, ihp-sg13g2)" >&2; exit 1; }
	@test -n "$(CELL)" || { echo "make check-layout: name the cell, as in CELL=pair_abba" >&2; exit 1; }
	@if [ -e build/$(KIT)/check ] && [ ! -d build/$(KIT)/check ]; then \
		echo "make check-layout: build/$(KIT)/check is a file, not a folder; delete or move it" >&2; exit 1; fi
	@mkdir -p build/$(KIT)/check
	@FT_KIT=$(KIT) FT_CELL=$(CELL) FT_TREE=$(TREE) FT_TOL=$(TOL) $(MAGIC) tools/check_layout.tcl \
		</dev/null >$(CHECK_LOG) 2>&1; rc=$$?; \
	grep -E '^(ft::check|check_layout)' $(CHECK_LOG) || tail -n 20 $(CHECK_LOG); \
	if [ $$rc -eq 0 ] && ! grep -qx 'ft::check $(CELL): PASS' $(CHECK_LOG); then \
		echo "make check-layout: magic exited 0 without the verdict PASS ($(CHECK_LOG))" >&2; rc=1; \
	fi; \
	[ $$rc -eq 0 ] || echo "make check-layout: tools/check_layout.tcl exited $$rc ($(CHECK_LOG))" >&2; \
	exit $$rc

# The schematic's netlist of amp_fc2. xschem writes the top level as a subcircuit named after
# the schematic's file (amp_fc2_<short>), which is renamed to the cell, amp_fc2. xschem exits 0
# when a symbol is missing and marks the instance in the netlist, so that mark fails the rule.
SCHEMATIC := designs/amp_fc2/xschem/amp_fc2_$(SHORT).sch
NETLIST := build/$(KIT)/netlist/amp_fc2.spice
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

netlist: $(NETLIST)

$(NETLIST): $(wildcard $(SCHEMATIC))
	@test -n "$(SHORT)" || { echo "make netlist: KIT=$(KIT) is not a kit of fathom-tile" \
		"(sky130A, ihp-sg13g2)" >&2; exit 1; }
	@test -f $(SCHEMATIC) || { echo "make netlist: $(SCHEMATIC) does not exist." \
		"Draw it to netlist amp_fc2 on $(KIT)." >&2; exit 1; }
	@test -f "$(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc" || { echo "make netlist:" \
		"$(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc does not exist (PDK_ROOT?)" >&2; exit 1; }
	rm -f $@ $(@D)/amp_fc2_$(SHORT).spice
	mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) \
		-N amp_fc2_$(SHORT).spice $(SCHEMATIC) >$(@D)/xschem.log 2>&1 || { cat $(@D)/xschem.log; exit 1; }
	@grep -q '^\.subckt amp_fc2_$(SHORT) vdd vss inp inn out ibias$$' $(@D)/amp_fc2_$(SHORT).spice \
		|| { echo "make netlist: xschem wrote no subcircuit amp_fc2_$(SHORT) with the ports" \
		"vdd vss inp inn out ibias" >&2; exit 1; }
	@! grep -n 'IS MISSING' $(@D)/amp_fc2_$(SHORT).spice || { echo "make netlist: a symbol of" \
		"$(SCHEMATIC) is missing" >&2; exit 1; }
	sed 's/^\.subckt amp_fc2_$(SHORT) /.subckt amp_fc2 /' $(@D)/amp_fc2_$(SHORT).spice >$@.tmp
	mv $@.tmp $@

# One magic process per suite, so that each kit loads in a fresh process.
tcltest:
	tests/run-tcltest

signoff: gallery netlist
	@for c in $(CONFIGS); do signoff run signoff/$$c.toml || exit 1; done

pending:
	@cat signoff/pending

configs:
	@echo $(CONFIGS)

test:
	tests/run

# Run by a developer when the lock changes, never by CI: copies the locked limits files;
# signoff/pending is then narrowed from ../shared/lock/signoff/pending by editing it.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# The tiling benchmark against the kit's device generator, one magic process; not part of test.
bench:
	rm -rf build/bench && mkdir -p build/bench
	cd build/bench && PDK=sky130A $(MAGIC) $(CURDIR)/tools/bench_tiling.tcl </dev/null >bench.log 2>&1 \
		|| { cat bench.log; exit 1; }
	@echo "commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d), nproc $$(nproc)"
	@cat build/bench/table.md
