# fathom-tile

A Tcl package for Magic 8.3 that tiles hand-drawn leaf cells into matched primitives (pairs,
mirrors, guard rings, cap and resistor arrays), and the op-amp amp_fc2 built from them on
sky130A and ihp-sg13g2, for readout front ends of cold detectors.

What is built now, on sky130A:
- the commands `ft::kit`, `ft::pair`, `ft::mirror`, `ft::guardring`, `ft::caparray` and
  `ft::resarray`, which check the kit record and every leaf before they draw and read their
  options strictly, and `ft::check`, which reads a finished layout back (centroids, dummies,
  ring closure, ring and strip ties; `make check-layout KIT=sky130A CELL=pair_abba`),
  `ft::place`, which places primitives in rows on the routing grid, `ft::route`, which binds a
  placement to its schematic netlist and wires it on metal3 and metal4, and `ft::write`, which
  writes a cell's .mag tree, GDS, LEF and extracted netlist (doc/tiler.md);
- hand-drawn leaves for nfet_g5v0d10v5 (W 6 um, L 0.5, 1, 2 and 4 um), pfet_g5v0d10v5 (W 1 um,
  L 2 um, and W 6 um, L 1 and 4 um),
  the psub and n-well strips and rings, a cap_mim_m3_1 unit and a res_xhigh_po segment;
- the gallery cells `pair_abba`, `mirror_112`, `mirror_tail`, `cc4`, `rz6`, `cc_amp` and
  `rz_amp`, and every primitive of the amplifier built alone from its sizes (`amp_inp`,
  `amp_nb`, `amp_fold` and twelve more), and `user_example`, the user's nine lines placed and
  routed against their own netlist, signed off (DRC, LVS, extraction, the pair's layout
  offset, the mirrors' ratio errors and the arrays' values);
- amp_fc2's gm/ID sizing study (`designs/amp_fc2/sizing`, `doc/study_sizing.md`), which writes
  the ft:: call of every device, snapped to counts that tile;
- amp_fc2's xschem schematic with its bias, and the loop, offset, start-up, headroom, noise,
  swing and PSRR benches: `signoff/amp_fc2_sky130.toml` holds the schematic to every row but the
  macromodel's at the 25 locked corners.

The amplifier is placed but not routed (`make layout KIT=sky130A`, doc/layout_amp_fc2.md), so
its layout is not signed off yet. Everything else is open: `signoff/pending` lists every row,
cell, fault and view not built or not met yet.

## Two commands

    make          # builds every layout from source and runs signoff on each built configuration
    make test     # tcltest suites, the builds, every signoff run; ends 'N passed, N failed'

`.ci/run` installs what is missing and runs `make test`. `KIT=sky130A|ihp-sg13g2` selects a kit
where a target builds one kit, and the Makefile exports `PDK=$(KIT)`. The default is sky130A.
`make KIT=ihp-sg13g2 gallery` runs `designs/gallery/gallery_sg13g2.tcl` into
`build/ihp-sg13g2/gallery/`, and it fails at once, naming that script, while the script is not
written.

## Tools the project needs

Magic 8.3, Netgen, ngspice, xschem, tclsh and `signoff`, with the process kits under `$PDK_ROOT` (sky130A and
ihp-sg13g2), and Python 3.11 with pygmid 1.2.12 (numpy, scipy) and pytest, which `.ci/run`
installs. `signoff` is the project's sign-off. It judges the layouts, netlists and benches that
the project builds, and it is not part of this repository. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on `signoff/pending`.

    signoff run signoff/gallery_sky130.toml

## Using the package in an interactive Magic

    export TCLLIBPATH=/path/to/fathom-tile/tcl
    magic -dnull -noconsole
    package require fathomtile
    ft::kit sky130A
    ft::pair inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    ft::mirror ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    ft::guardring inp -tap psub
    ft::caparray cc -unit cap_mim_m3_1 -n 4 -centroid
    ft::resarray rz -dev res_xhigh_po -w 1 -segments 6
    ft::place {inp ld cc rz}; ft::route; ft::check amp_fc2
    ft::write amp_fc2 -gds -lef -spice

The package finds `kits/` beside itself. The tiler's manual is `doc/tiler.md`. `ft::route` binds
the placement to the subcircuit of its schematic netlist that it finds on `ft::config
netlist_path` (the current folder and `build/<kit>/netlist`), then wires it. With
`tests/cases/route_user.spice` in the current folder these lines run to the end on sky130A.

## Saving and writing a layout

`ft::write CELL` saves a built cell and everything under it, and `-gds`, `-lef` and `-spice`
add its GDS, its LEF and the netlist extracted from it:

    ft::write amp_fc2 -gds -lef -spice

The files go to `build/<kit>/` under the current folder. Started from the repository's root,
that is the project's own `build/sky130A/`; started anywhere else, a `build/sky130A/` is made in
that folder.

| file | contents |
|---|---|
| build/sky130A/mag/*.mag | the .mag tree of CELL: every cell but the kit's leaves, whose use lines name `kits/sky130A/leaf` by a relative path |
| build/sky130A/CELL.gds | with -gds, the whole hierarchy |
| build/sky130A/CELL.lef | with -lef, pins from CELL's port labels (on metal), no date or path |
| build/sky130A/CELL.spice | with -spice, the netlist that Magic extracts from the written tree |

A write that fails leaves none of its files. An unnamed placement (`ft::place` without `-cell`)
is named CELL by the write. A saved tree opens again in a magic with the kit's tech loaded:

    ft::kit sky130A
    load build/sky130A/mag/amp_fc2.mag

Nothing under build/ is committed.

## Layout of the repository

    tcl/fathomtile/     the package: kit.tcl, build.tcl, tile.tcl, pair.tcl, mirror.tcl, ring.tcl,
                        caparray.tcl, resarray.tcl, place.tcl, route.tcl, check.tcl, write.tcl
    kits/<kit>/         kit.tcl (data only) and leaf/*.mag, the hand-drawn leaves
    designs/gallery/    the example primitives built alone, their schematics and bench, and
                        port_res.py (resistance from a pair's ports to its fingers, after extraction)
    designs/amp_fc2/sizing/  lut.py (ngspice tables), size.py (gm/ID sizing), their outputs
    designs/amp_fc2/xschem/  amp_fc2_sky130.sch (the schematic) and amp_fc2.sym (one symbol for both kits)
    designs/amp_fc2/benches/ ngspice decks: loop, offset, startup, headroom, noise, swing, psrr

    designs/amp_fc2/layout.tcl  the amplifier's floorplan table and its build from sizes_<kit>.json

    make netlist KIT=sky130A                    # build/sky130A/netlist/amp_fc2.spice, by xschem in batch
    make layout KIT=sky130A                     # build/sky130A/amp_fc2/: amp_fc2 placed (not routed), its PNG

    python3 designs/amp_fc2/sizing/lut.py       # rewrites lut_sky130.npz (about 30 s on 6 workers)
    python3 designs/amp_fc2/sizing/size.py      # prints the budget, rewrites sizes_sky130.json

    signoff/            configurations, copies of the locked limits, pending
    tests/              tcltest suites (tests/tcl), pytest (tests/python), test inputs (tests/cases)
    tools/              bench_tiling.tcl, the tiling benchmark against the kit's generator (`make bench`),
                        and check_layout.tcl, the batch script of `make check-layout`
    doc/                tiler manual, review table (design_review.rst), study notes, CI times

`make lock` copies the locked limits files from the shared lock; it is run by a developer when
the lock changes, never by CI.
