# kit: sky130A
set root [file normalize [file join [file dirname [info script]] .. ..]]

# Runs designs/gallery/benches/CELL_ratio.sp outside signoff on the schematic of CELL, with each
# regsub of EDITS (pattern replacement ...) done on the schematic's text, the kit's typical
# models and vdd = 3.3 V. Returns the "name = value" pairs that ngspice printed; a figure of FIGURES that
# is not printed as a number is an error.
proc runmirror {cell edits figures} {
    global root env
    set h [open [file join $root designs gallery $cell.spice]]
    set schematic [read $h]
    close $h
    foreach {pattern replacement} $edits {
        if {![regsub -line $pattern $schematic $replacement schematic]} {
            error "runmirror: '$pattern' is not in $cell.spice"
        }
    }
    set d [file join [tcltest::temporaryDirectory] mirror_bench]
    file mkdir $d
    set h [open [file join $d $cell.spice] w]
    puts $h $schematic
    close $h
    set h [open [file join $root designs gallery benches ${cell}_ratio.sp]]
    set lines [split [read $h] \n]
    close $h
    # Drop the title line; the wrapper writes its own before the models.
    set f [file join $d bench.sp]
    set h [open $f w]
    puts $h "* mirror bench under test"
    puts $h ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $h ".include [file join $d $cell.spice]"
    puts $h ".param vdd=3.3"
    puts $h [join [lrange $lines 1 end] \n]
    close $h
    catch {exec ngspice -b $f 2>@1} out
    set vals {}
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] { dict set vals $k $v }
    foreach k $figures {
        if {![dict exists $vals $k] || ![string is double -strict [dict get $vals $k]]} {
            error "ngspice printed no number for $k:\n$out"
        }
    }
    return $vals
}

# The regsub that sets the width of the schematic's device NAME to W um (the fingers of
# mirror_112 are 1 um wide, those of mirror_tail 6 um).
proc widen {name w} {
    list "^($name \[^\\n\]* W=)\\S+" "\\1$w"
}

# 1 when VALUE lies within 10 % of EXPECTED (percent figures).
proc near {value expected} {
    expr {abs($value - $expected) <= 0.1 * abs($expected)}
}

set figures112 {ratio_err_d2_pct ratio_err_d3_pct abs_ratio_err_pct}
set figures_tail {ratio_err_d2_pct abs_ratio_err_pct}

# MIRROR_112

test mirror_bench.112.zero {on the schematic mirror_112 has no ratio error (under 1e-6 %)} -body {
    set v [runmirror mirror_112 {} $figures112]
    expr {abs([dict get $v abs_ratio_err_pct]) < 1e-6 && abs([dict get $v diode_ua] - 10) < 1e-6}
} -result 1

test mirror_bench.112.d3 {d3 made 1 % wider reads about +1 % at d3 and nothing at d2} -body {
    set v [runmirror mirror_112 [widen X3 1.01] $figures112]
    list [near [dict get $v ratio_err_d3_pct] 1.0] [expr {abs([dict get $v ratio_err_d2_pct]) < 1e-6}] \
        [expr {[dict get $v abs_ratio_err_pct] == [dict get $v ratio_err_d3_pct]}]
} -result {1 1 1}

test mirror_bench.112.worst_d2 {d2 2 % and d3 1 % wider: the largest is d2's} -body {
    set v [runmirror mirror_112 [concat [widen X2 1.02] [widen X3 1.01]] $figures112]
    list [near [dict get $v abs_ratio_err_pct] 2.0] [expr {[dict get $v abs_ratio_err_pct] == [dict get $v ratio_err_d2_pct]}]
} -result {1 1}

test mirror_bench.112.worst_d3 {d2 1 % and d3 2 % wider: the largest is d3's} -body {
    set v [runmirror mirror_112 [concat [widen X2 1.01] [widen X3 1.02]] $figures112]
    list [near [dict get $v abs_ratio_err_pct] 2.0] [expr {[dict get $v abs_ratio_err_pct] == [dict get $v ratio_err_d3_pct]}]
} -result {1 1}

test mirror_bench.112.negative {d2 2 % narrower and d3 1 % wider: the largest magnitude is d2's, read as positive} -body {
    # A 1 um finger 2 % narrower carries about 1.7 % less: the narrow-width terms of the model.
    set v [runmirror mirror_112 [concat [widen X2 0.98] [widen X3 1.01]] $figures112]
    set d2 [dict get $v ratio_err_d2_pct]
    set d3 [dict get $v ratio_err_d3_pct]
    list [expr {$d2 < 0 && -$d2 > $d3 && $d3 > 0}] [expr {[dict get $v abs_ratio_err_pct] == -$d2}]
} -result {1 1}

test mirror_bench.112.diode {the diode made 1 % wider reads about -1 % at both outputs} -body {
    set v [runmirror mirror_112 [widen X1 1.01] $figures112]
    list [near [dict get $v ratio_err_d2_pct] -1.0] [near [dict get $v ratio_err_d3_pct] -1.0]
} -result {1 1}

test mirror_bench.112.garbled {with a schematic that defines no mirror_112 the bench gives no figure: an error} -body {
    list [catch {runmirror mirror_112 {{^\.subckt mirror_112} {.subckt other}} $figures112} msg] \
        [string match "ngspice printed no number for ratio_err_d2_pct*" $msg]
} -result {1 1}

# MIRROR_TAIL

test mirror_bench.tail.zero {on the schematic mirror_tail has no ratio error (under 1e-6 %)} -body {
    set v [runmirror mirror_tail {} $figures_tail]
    expr {abs([dict get $v abs_ratio_err_pct]) < 1e-6 && abs([dict get $v diode_ua] - 10) < 1e-6}
} -result 1

test mirror_bench.tail.d2 {the tail made 1 % wider reads about +1 %, the diode made 1 % wider about -1 %, read as positive} -body {
    set up [runmirror mirror_tail [widen X2 6.06] $figures_tail]
    set down [runmirror mirror_tail [widen X1 6.06] $figures_tail]
    list [near [dict get $up ratio_err_d2_pct] 1.0] [near [dict get $down ratio_err_d2_pct] -1.0] \
        [expr {[dict get $down abs_ratio_err_pct] == -[dict get $down ratio_err_d2_pct]}]
} -result {1 1 1}

test mirror_bench.tail.garbled {with a schematic that defines no mirror_tail the bench gives no figure: an error} -body {
    list [catch {runmirror mirror_tail {{^\.subckt mirror_tail} {.subckt other}} $figures_tail} msg] \
        [string match "ngspice printed no number for ratio_err_d2_pct*" $msg]
} -result {1 1}

# AMP_NB AND AMP_FOLD
# The amplifier's bias mirror (2:16:8:6:4:6, nfet) and folding sources (8:16:16, pfet), as the
# gallery builds them from sizes_sky130.json; their fingers are 6 um wide.

set figures_nb {ratio_err_d2_pct ratio_err_d3_pct ratio_err_d4_pct ratio_err_d5_pct ratio_err_d6_pct abs_ratio_err_pct}
set figures_fold {ratio_err_d2_pct ratio_err_d3_pct abs_ratio_err_pct}

test mirror_bench.nb.zero {on the schematic amp_nb has no ratio error (under 1e-6 %) at 10 uA} -body {
    set v [runmirror amp_nb {} $figures_nb]
    expr {abs([dict get $v abs_ratio_err_pct]) < 1e-6 && abs([dict get $v diode_ua] - 10) < 1e-6}
} -result 1

test mirror_bench.nb.d4 {d4 made 1 % wider reads about +1 % at d4 only} -body {
    set v [runmirror amp_nb [widen X4 6.06] $figures_nb]
    list [near [dict get $v ratio_err_d4_pct] 1.0] \
        [expr {abs([dict get $v ratio_err_d2_pct]) < 1e-6 && abs([dict get $v ratio_err_d6_pct]) < 1e-6}] \
        [expr {[dict get $v abs_ratio_err_pct] == [dict get $v ratio_err_d4_pct]}]
} -result {1 1 1}

test mirror_bench.nb.worst_d2 {d2 2 % and d6 1 % wider: the largest is d2's} -body {
    set v [runmirror amp_nb [concat [widen X2 6.12] [widen X6 6.06]] $figures_nb]
    list [near [dict get $v abs_ratio_err_pct] 2.0] [expr {[dict get $v abs_ratio_err_pct] == [dict get $v ratio_err_d2_pct]}]
} -result {1 1}

test mirror_bench.nb.worst_d6 {d2 1 % and d6 2 % wider: the largest is d6's} -body {
    set v [runmirror amp_nb [concat [widen X2 6.06] [widen X6 6.12]] $figures_nb]
    list [near [dict get $v abs_ratio_err_pct] 2.0] [expr {[dict get $v abs_ratio_err_pct] == [dict get $v ratio_err_d6_pct]}]
} -result {1 1}

test mirror_bench.nb.diode {the diode made 1 % wider reads about -1 % at every output, read as positive} -body {
    set v [runmirror amp_nb [widen X1 6.06] $figures_nb]
    list [near [dict get $v ratio_err_d2_pct] -1.0] [near [dict get $v ratio_err_d5_pct] -1.0] \
        [near [dict get $v abs_ratio_err_pct] 1.0]
} -result {1 1 1}

test mirror_bench.nb.garbled {with a schematic that defines no amp_nb the bench gives no figure: an error} -body {
    list [catch {runmirror amp_nb {{^\.subckt amp_nb} {.subckt other}} $figures_nb} msg] \
        [string match "ngspice printed no number for ratio_err_d2_pct*" $msg]
} -result {1 1}

test mirror_bench.fold.zero {on the schematic amp_fold has no ratio error (under 1e-6 %) at 40 uA} -body {
    set v [runmirror amp_fold {} $figures_fold]
    expr {abs([dict get $v abs_ratio_err_pct]) < 1e-6 && abs([dict get $v diode_ua] - 40) < 1e-6}
} -result 1

# The kit's pfet of W 6, L 4 carries about 0.89 % more current for 1 % more width (its
# width-dependent terms), so 2 % wider reads between 1.6 and 2 %.
test mirror_bench.fold.worst_d2 {d2 2 % and d3 1 % wider: the largest is d2's} -body {
    set v [runmirror amp_fold [concat [widen X2 6.12] [widen X3 6.06]] $figures_fold]
    set worst [dict get $v abs_ratio_err_pct]
    list [expr {$worst >= 1.6 && $worst <= 2.0}] [expr {$worst == [dict get $v ratio_err_d2_pct]}]
} -result {1 1}

test mirror_bench.fold.worst_d3 {d2 1 % and d3 2 % wider: the largest is d3's} -body {
    set v [runmirror amp_fold [concat [widen X2 6.06] [widen X3 6.12]] $figures_fold]
    set worst [dict get $v abs_ratio_err_pct]
    list [expr {$worst >= 1.6 && $worst <= 2.0}] [expr {$worst == [dict get $v ratio_err_d3_pct]}]
} -result {1 1}

test mirror_bench.fold.garbled {with a schematic that defines no amp_fold the bench gives no figure: an error} -body {
    list [catch {runmirror amp_fold {{^\.subckt amp_fold} {.subckt other}} $figures_fold} msg] \
        [string match "ngspice printed no number for ratio_err_d2_pct*" $msg]
} -result {1 1}

file delete -force [file join [tcltest::temporaryDirectory] mirror_bench]
