# kit: sky130A
package require fathomtile
ft::kit sky130A
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root designs gallery hand.tcl]
set cards [file join $env(PDK_ROOT) sky130A libs.tech combined]

proc cells {} { lsort [cellname list allcells] }

# A new empty cell NAME, loaded as the edit cell.
proc home {name} {
    if {[cellname list exists $name] eq "0"} { cellname create $name }
    load $name
    return $name
}

# Cells that a case built, deleted again; a cell shown in the window is left for the next load.
proc drop {args} {
    foreach c $args {
        if {[cellname list exists $c] ne "0" && [cellname list window] ne $c} {
            cellname delete $c -noprompt
        }
    }
}

# The value of each property in KEYS of CELL.
proc props {cell keys} {
    set prev [cellname list window]
    load $cell
    set out [lmap k $keys {property $k}]
    load $prev
    return $out
}

# Instances of CELL counted by leaf, from the .mag text that Magic writes for it.
proc leafcount {cell} {
    set d [file join [tcltest::temporaryDirectory] uses]
    file mkdir $d
    set prev [cellname list window]
    set here [pwd]
    load $cell
    cd $d
    save
    cd $here
    load $prev
    set h [open [file join $d $cell.mag]]
    set text [read $h]
    close $h
    set out {}
    foreach {- child} [regexp -all -inline -line {^use (\S+) } $text] {
        # the via cells of the crossings are no leaves
        if {[file exists [ft::LeafPath $child]]} { dict incr out $child }
    }
    return $out
}

# Magic's full rule deck over CELL's abutment box: {rule (count) ...}, empty when clean.
proc drcfull {cell} {
    set prev [cellname list window]
    load $cell
    drc on
    drc style drc(full)
    box values {*}[property FIXED_BBOX]
    drc check
    drc catchup
    set why [drc listall why]
    load $prev
    set out {}
    foreach {w boxes} $why { lappend out "$w ([llength $boxes])" }
    return $out
}

# The ports of CELL in their order.
proc ports {cell} {
    set prev [cellname list window]
    load $cell
    set out {}
    for {set i 1} {[port $i name] ne ""} {incr i} { lappend out [port $i name] }
    load $prev
    return $out
}

# The ngspice netlist of CELL as Magic extracts its flattened copy in DIR: the subcircuit CELL
# with its parasitic capacitance, the substrate on ground.
proc extract_flat {cell dir} {
    file delete -force $dir
    file mkdir $dir
    set prev [cellname list window]
    load $cell
    select top cell
    flatten ${cell}_xflat
    load ${cell}_xflat
    set here [pwd]
    cd $dir
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o ${cell}_xflat.spice
    cd $here
    load $prev
    cellname delete ${cell}_xflat -noprompt
    set h [open [file join $dir ${cell}_xflat.spice]]
    set spice [read $h]
    close $h
    regsub -all -line {^\.subckt \S+} $spice ".subckt $cell" spice
    regsub -all {\mSUB\M} $spice 0 spice
    return $spice
}

# The segments of CELL as Magic extracts them: {end end w l} each, the ends' nets sorted. No
# segment is an error, never an empty list.
proc segments {cell} {
    set spice [extract_flat $cell [file join [tcltest::temporaryDirectory] extract $cell]]
    set out {}
    foreach {- a b w l} [regexp -all -inline -line {^X\S* (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po w=(\S+) l=(\S+)$} $spice] {
        lappend out [list {*}[lsort [list $a $b]] $w $l]
    }
    if {![llength $out]} { error "no segment extracted from $cell" }
    return $out
}

# How SEGMENTS join p to m: "series N" when they form one chain of N from p to m (a single
# segment is a chain of one), "parallel N" when N of two or more run from p to m each, with the
# dummies (both ends on one net) counted by net apart.
proc topology {segments} {
    set edges {}
    set dummies {}
    foreach s $segments {
        lassign $s a b
        if {$a eq $b} { dict incr dummies $a; continue }
        lappend edges [list $a $b]
    }
    set parallel [llength [lmap e $edges {if {$e eq {m p}} {set e} else continue}]]
    if {$parallel > 1 && $parallel == [llength $edges]} {
        return [list parallel $parallel [lsort -stride 2 $dummies]]
    }
    # walk the chain from p
    set at p
    set used {}
    set steps 0
    while {$at ne "m"} {
        set next ""
        set i 0
        foreach e $edges {
            if {$i ni $used && $at in $e} {
                set next [lindex $e [expr {[lindex $e 0] eq $at ? 1 : 0}]]
                lappend used $i
                break
            }
            incr i
        }
        if {$next eq ""} { return [list broken $steps] }
        set at $next
        incr steps
    }
    if {$steps != [llength $edges]} { return [list branched $steps] }
    return [list series $steps [lsort -stride 2 $dummies]]
}

# The gallery's value bench of CELL run on Magic's own extraction of CELL at tt: the figures
# that it printed. A figure of FIGURES that is not printed as a number is an error.
proc bench {cell figures} {
    global root env
    set dir [file join [tcltest::temporaryDirectory] bench $cell]
    set spice [extract_flat $cell $dir]
    set h [open [file join $dir $cell.spice] w]
    puts $h $spice
    close $h
    set h [open [file join $root designs gallery benches ${cell}_value.sp]]
    set lines [split [read $h] \n]
    close $h
    set f [file join $dir bench.sp]
    set h [open $f w]
    puts $h "* value bench under test"
    puts $h ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $h ".temp 27"
    puts $h ".include [file join $dir $cell.spice]"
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

# BAD INPUT

foreach {name args pattern} {
    unknown    {-dev res_xhigh_po -w 1 -segments 6 -serial}             {*unknown option '-serial'; allowed: -dev, -w, -segments, -series, -parallel, -dummies}
    twice      {-dev res_xhigh_po -w 1 -segments 6 -segments 4}         {*option -segments is given twice (6 and 4)}
    flagtwice  {-dev res_xhigh_po -w 1 -segments 6 -series -series}     {*option -series is given twice}
    both       {-dev res_xhigh_po -w 1 -segments 6 -series -parallel}   {*-series and -parallel exclude each other*}
    novalue    {-dev res_xhigh_po -w 1 -segments}                       {*option -segments has no value}
    shifted    {-dev res_xhigh_po -w -segments 6}                       {*option -w has no value}
    nodev      {-w 1 -segments 6}                                       {*option -dev is missing; required: -dev, -w, -segments}
    twomissing {-dev res_xhigh_po}                                      {*options -w and -segments are missing*}
    dev        {-dev res_nokit -w 1 -segments 6}                        {*unknown resistor 'res_nokit' in kit sky130A; known: res_xhigh_po}
    mosdev     {-dev nfet_g5v0d10v5 -w 1 -segments 6}                   {*unknown resistor 'nfet_g5v0d10v5'*}
    noleaf     {-dev res_xhigh_po -w 2 -segments 6}                     {*no leaf res_xhigh_po_w2_seg for kit sky130A: draw */kits/sky130A/leaf/res_xhigh_po_w2_seg.mag; segments are drawn for res_xhigh_po of W (um): 1}
    w1p0001    {-dev res_xhigh_po -w 1.0001 -segments 6}                {*no leaf res_xhigh_po_w1p0001_seg*}
    w0         {-dev res_xhigh_po -w 0.0 -segments 6}                   {*-w '0.0' is not a positive size in um*}
    s0         {-dev res_xhigh_po -w 1 -segments 0}                     {*-segments must be a whole number from 1 to 256, not '0'}
    s257       {-dev res_xhigh_po -w 1 -segments 257}                   {*-segments must be a whole number from 1 to 256, not '257'}
    stext      {-dev res_xhigh_po -w 1 -segments six}                   {*-segments must be a whole number from 1 to 256, not 'six'}
    dummies9   {-dev res_xhigh_po -w 1 -segments 6 -dummies 9}          {*-dummies must be a whole number from 0 to 8, not '9'}
} {
    test resarray.bad.$name "ft::resarray with bad input ($name) fails, says what is wrong and leaves no cell" -setup {
        home bad_home
    } -body {
        set before [cells]
        set rc [catch {ft::resarray bad_$name {*}$args} msg]
        list $rc [string match $pattern $msg] [expr {[cells] eq $before}] [cellname list window]
    } -result {1 1 1 bad_home}
}

test resarray.bad.used {a name already used fails and leaves the first cell as it was} -setup {
    ft::resarray used_rz -dev res_xhigh_po -w 1 -segments 6
} -body {
    set before [leafcount used_rz]
    list [catch {ft::resarray used_rz -dev res_xhigh_po -w 1 -segments 2} msg] [string match "*used_rz already exists*" $msg] \
        [expr {[leafcount used_rz] eq $before}]
} -cleanup {
    drop used_rz
} -result {1 1 1}

test resarray.bad.leafname {an array named like a leaf of the kit fails and leaves no cell} -body {
    set before [cells]
    list [catch {ft::resarray res_xhigh_po_w1_seg -dev res_xhigh_po -w 1 -segments 6} msg] [string match "*name of a leaf*" $msg] \
        [expr {[cells] eq $before}]
} -result {1 1 1}

test resarray.bad.noname {the name left out gives the usage, made from the option table} -body {
    list [catch {ft::resarray -dev res_xhigh_po -w 1 -segments 6} msg] \
        [string match "*usage: ft::resarray NAME -dev resistor -w um -segments 1..256 ?-series? ?-parallel? ?-dummies 0..8?*" $msg]
} -result {1 1}

test resarray.bad.midway {an error while drawing deletes the scratch cell, leaves no cell and gives the edit cell back} -setup {
    set saved $::ft::kit
    dict unset ::ft::kit segments res_xhigh_po_w1 head_cuts
    home midway_home
} -body {
    set before [cells]
    set rc [catch {ft::resarray midway -dev res_xhigh_po -w 1 -segments 6} msg]
    list $rc [string match "ft::resarray: *head_cuts*" $msg] [expr {[cells] eq $before}] [cellname list window]
} -cleanup {
    set ::ft::kit $saved
} -result {1 1 1 midway_home}

test resarray.decimal {-segments 010 is ten, -dummies 02 two a side, -w 1.0 the leaves of W 1, recorded so} -body {
    ft::resarray dec_rz -dev res_xhigh_po -w 1.0 -segments 010 -dummies 02
    list [leafcount dec_rz] [props dec_rz {ft_w ft_segments ft_dummies}]
} -cleanup {
    drop dec_rz
} -result {{res_xhigh_po_w1_seg 10 res_xhigh_po_w1_seg_dummy 4} {1 10 2}}

test resarray.s256 {-segments 256, the upper bound, builds one row of 256 segments (358.4 um)} -body {
    ft::resarray big_rz -dev res_xhigh_po -w 1 -segments 256 -parallel
    list [leafcount big_rz] [props big_rz FIXED_BBOX]
} -cleanup {
    drop big_rz
} -result {{res_xhigh_po_w1_seg 256} {{0 0 71680 1080}}}

# THE USER'S LINE

test resarray.build {the user's line builds rz: six segments in series, its properties and ports p m} -setup {
    home build_home
} -body {
    ft::resarray rz -dev res_xhigh_po -w 1 -segments 6
    list [leafcount rz] [props rz {ft_kind ft_dev ft_w ft_segments ft_join ft_dummies FIXED_BBOX}] [ports rz] \
        [cellname list window]
} -cleanup {
    drop rz
} -result {{res_xhigh_po_w1_seg 6} {resarray res_xhigh_po 1 6 series 0 {0 0 1680 1080}} {p m} build_home}

test resarray.parallel {the amplifier's Rz: two segments in parallel and a dummy at each end} -body {
    ft::resarray par_rz -dev res_xhigh_po -w 1 -segments 2 -parallel -dummies 1
    list [leafcount par_rz] [props par_rz {ft_join ft_dummies}] [ports par_rz]
} -cleanup {
    drop par_rz
} -result {{res_xhigh_po_w1_seg 2 res_xhigh_po_w1_seg_dummy 2} {parallel 1} {p m}}

# DRC

foreach {name args} {
    rz6       {-segments 6}
    rz_amp    {-segments 2 -parallel -dummies 1}
    odd       {-segments 5 -dummies 2}
    one       {-segments 1}
    one_par   {-segments 1 -parallel -dummies 1}
    par16     {-segments 16 -parallel}
    series7   {-segments 7 -series -dummies 1}
} {
    test resarray.drc.$name "ft::resarray $args: Magic full DRC clean" -body {
        ft::resarray drc_$name -dev res_xhigh_po -w 1 {*}$args
        drcfull drc_$name
    } -cleanup {
        drop drc_$name
    } -result {}
}

test resarray.drc.planted {the same DRC run finds a metal1 sliver painted into a built array} -setup {
    home planted_home
    ft::resarray planted_rz -dev res_xhigh_po -w 1 -segments 2
} -body {
    load planted_rz
    box values 100 520 110 530
    paint metal1
    load planted_home
    expr {[llength [drcfull planted_rz]] > 0}
} -cleanup {
    drop planted_rz
} -result 1

# EXTRACTION

foreach {name args result} {
    rz6     {-segments 6}                        {series 6 {}}
    odd     {-segments 5 -dummies 2}             {series 5 {m 2 p 2}}
    one     {-segments 1}                        {series 1 {}}
    rz_amp  {-segments 2 -parallel -dummies 1}   {parallel 2 {m 1 p 1}}
    par5    {-segments 5 -parallel}              {parallel 5 {}}
} {
    test resarray.extract.$name "ft::resarray $args: the extracted segments join p to m as asked, each of W 1 um and l 0.825 um, the dummies on p and m" -body {
        ft::resarray x_$name -dev res_xhigh_po -w 1 {*}$args
        set s [segments x_$name]
        list [topology $s] [lsort -unique [lmap i $s {lrange $i 2 3}]]
    } -cleanup {
        drop x_$name
    } -result [list $result {{1 0.825}}]
}

test resarray.extract.broken {the same reading finds a series chain cut where a join is erased} -setup {
    home broken_home
    ft::resarray broken_rz -dev res_xhigh_po -w 1 -segments 3
    load broken_rz
    box values 240 605 320 1037
    erase metal1
    load broken_home
} -body {
    lindex [topology [segments broken_rz]] 0
} -cleanup {
    drop broken_rz
} -result broken

test resarray.extract.none {a cell with no segment is an error, never an empty list} -setup {
    home none_home
    cellname create none_rz
    load none_rz
    box values 0 0 400 400
    paint metal1
    load none_home
} -body {
    list [catch {segments none_rz} msg] [string match "no segment extracted from none_rz" $msg]
} -cleanup {
    drop none_rz
} -result {1 1}

# VALUE AGAINST THE HAND FIGURE

test resarray.hand.segment {the hand figure of one segment from the model card: 2000 ohm x (0.825 - 0.0592) / (1 - 0.056) and two heads of 188.2 / (0.944 + 1.41) ohm, 1782.36 ohm} -body {
    format %.2f [hand::xhigh $cards 1 0.825]
} -result 1782.36

test resarray.hand.short {the long-resistor figure, 2.12 kOhm a drawn square (0.665 um / 1 um) without the heads, misses the segment by more than 9 %} -body {
    set long [expr {2120.0 * (0.825 - 0.16) / 1.0}]
    expr {abs($long / [hand::xhigh $cards 1 0.825] - 1) > 0.09}
} -result 1

test resarray.hand.narrow {a W under 0.69 um, where the card crowds the current, is an error} -body {
    list [catch {hand::xhigh $cards 0.35 1} msg] [string match "*under 0.69 um*" $msg]
} -result {1 1}

foreach {cell build} {
    rz6    {ft::resarray rz6 -dev res_xhigh_po -w 1 -segments 6}
    rz_amp {ft::resarray rz_amp -dev res_xhigh_po -w 1 -segments 2 -parallel -dummies 1}
} {
    test resarray.value.$cell "$cell after Magic's extraction, read by its gallery bench at tt, lies within 3 % of the hand figure" -body {
        eval $build
        set v [bench $cell {r_kohm csub_ff}]
        list [hand::within [dict get $v r_kohm] [hand::figure $cards $cell] 0.03] [expr {[dict get $v csub_ff] > 0}]
    } -cleanup {
        drop $cell
    } -result {1 1}
}

test resarray.value.double {a hand figure twice as large fails the same comparison} -body {
    ft::resarray rz6 -dev res_xhigh_po -w 1 -segments 6
    set v [bench rz6 r_kohm]
    hand::within [dict get $v r_kohm] [expr {2 * [hand::figure $cards rz6]}] 0.03
} -cleanup {
    drop rz6
} -result 0

test resarray.value.series_as_parallel {the hand figure of six segments in parallel, 36 times too low, fails against rz6} -body {
    ft::resarray rz6 -dev res_xhigh_po -w 1 -segments 6
    set v [bench rz6 r_kohm]
    hand::within [dict get $v r_kohm] [expr {1e-3 * [hand::xhigh $cards 1 0.825] / 6}] 0.03
} -cleanup {
    drop rz6
} -result 0

# A copy of the combined model cards with each regsub of EDITS (file pattern replacement ...).
proc cardcopy {name edits} {
    global cards
    set dir [file join [tcltest::temporaryDirectory] cards $name]
    file delete -force $dir
    file mkdir [file join $dir continuous]
    foreach f {models_resistors.spice parameters_res_nom.spice parameters_fet_tt.spice} {
        file copy [file join $cards continuous $f] [file join $dir continuous $f]
    }
    foreach {file pattern replacement} $edits {
        set path [file join $dir continuous $file]
        set h [open $path]; set text [read $h]; close $h
        if {![regsub -line $pattern $text $replacement text]} { error "cardcopy: '$pattern' is not in $file" }
        set h [open $path w]; puts -nonewline $h $text; close $h
    }
    return $dir
}

test resarray.hand.garbled {a card whose sheet resistance is garbled, whose head is written otherwise, or that lacks the subcircuit, is an error naming the file} -body {
    set garbled [cardcopy rs {parameters_res_nom.spice {^(\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{)2000\.0} {\1x}}]
    set head [cardcopy head {models_resistors.spice {rhead0 = \{188\.2/} "rhead0 = \{188.2*"}]
    set gone [cardcopy gone {models_resistors.spice {^\.subckt  sky130_fd_pr__res_xhigh_po } {.subckt  sky130_fd_pr__res_other }}]
    list [catch {hand::xhigh $garbled 1 0.825} m1] [string match "*parameters_res_nom.spice gives no nominal value of sw_sky130_fd_pr__res_xhigh_po_rs" $m1] \
         [catch {hand::xhigh $head 1 0.825} m2] [string match "*models_resistors.spice does not write rhead0 of sky130_fd_pr__res_xhigh_po as expected" $m2] \
         [catch {hand::xhigh $gone 1 0.825} m3] [string match "*models_resistors.spice holds no subcircuit sky130_fd_pr__res_xhigh_po" $m3]
} -result {1 1 1 1 1 1}

test resarray.hand.copy {an undamaged copy of the cards gives the same segment} -body {
    format %.2f [hand::xhigh [cardcopy same {}] 1 0.825]
} -result 1782.36

# The [[spec]] row NAME of signoff/gallery_sky130.toml: {min max}.
proc row {name} {
    global root
    set h [open [file join $root signoff gallery_sky130.toml]]
    set text [read $h]
    close $h
    foreach block [split [string map {"\[\[" \x01} $text] \x01] {
        if {![regexp -line "^name = \"$name\"\$" $block]} continue
        if {[regexp -line {^min = ([0-9.]+)$} $block -> lo] && [regexp -line {^max = ([0-9.]+)$} $block -> hi]} {
            return [list $lo $hi]
        }
    }
    error "no row $name with min and max in gallery_sky130.toml"
}

foreach {cell figure} {rz6 rz6_r rz_amp rz_amp_r} {
    test resarray.row.$cell "the sign-off row $figure holds 3 % about the hand figure of $cell, to four figures" -body {
        lassign [row $figure] lo hi
        set hand [hand::figure $cards $cell]
        list [expr {$lo == [format %.4g [expr {0.97 * $hand}]]}] [expr {$hi == [format %.4g [expr {1.03 * $hand}]]}]
    } -result {1 1}
}

# LEAVES

# Every case copies the segment leaves into a scratch folder of its own under a resistor NAME
# (NAME_w1_seg, NAME_w1_seg_dummy) and points the kit record at that folder.
proc scratchres {name} {
    global root
    set dir [file join [tcltest::temporaryDirectory] segcheck $name]
    file delete -force $dir
    file mkdir $dir
    foreach part {seg seg_dummy} {
        file copy [file join $root kits sky130A leaf res_xhigh_po_w1_$part.mag] [file join $dir ${name}_w1_$part.mag]
    }
    set ::saved_kit $::ft::kit
    dict set ::ft::kit leafdir $dir
    dict set ::ft::kit resistors $name [dict create model sky130_fd_pr__res_xhigh_po stem $name]
    dict set ::ft::kit segments ${name}_w1 [dict get $::ft::kit segments res_xhigh_po_w1]
    return $dir
}

proc restore {} {
    set ::ft::kit $::saved_kit
}

proc damage {dir leaf edits} {
    set path [file join $dir $leaf.mag]
    set h [open $path]
    set text [read $h]
    close $h
    foreach {pattern replacement} $edits {
        if {![regsub -all -line $pattern $text $replacement text]} {
            error "damage: '$pattern' is not in $path"
        }
    }
    set h [open $path w]
    puts -nonewline $h $text
    close $h
    return $path
}

proc nolayer {layer} {
    return [list "^<< $layer >>\\n(^rect .*\\n)*" ""]
}

# ft::resarray with the case's own resistor: {failed message no-cell-left edit-cell-back}.
proc tryres {name args} {
    home res_home
    set before [cells]
    set rc [catch {ft::resarray a_$name -dev $name -w 1 -segments 4 {*}$args} msg]
    list $rc $msg [expr {[cells] eq $before}] [expr {[cellname list window] eq "res_home"}]
}

test resarray.leaf.control {the undamaged copy under another name builds an array with its dummies} -setup {
    scratchres rcontrol
} -body {
    lindex [tryres rcontrol -dummies 1] 0
} -cleanup {
    drop a_rcontrol
    restore
} -result 0

test resarray.leaf.nodummy {dummies asked for without a dummy leaf drawn is an error naming the file} -setup {
    set dir [scratchres rnodummy]
    file delete [file join $dir rnodummy_w1_seg_dummy.mag]
} -body {
    lassign [tryres rnodummy -dummies 1] rc msg none back
    list $rc [string match "ft::resarray: no leaf rnodummy_w1_seg_dummy for kit sky130A: draw [file join $dir rnodummy_w1_seg_dummy.mag]" $msg] $none $back
} -cleanup {
    restore
} -result {1 1 1 1}

test resarray.leaf.garbled {a segment leaf of unreadable text fails and names the file} -setup {
    set dir [scratchres rgarbled]
    set h [open [file join $dir rgarbled_w1_seg.mag] w]
    puts $h "t3xt#@! that no magic layout holds\n\x01\x02 rect rect"
    close $h
} -body {
    lassign [tryres rgarbled] rc msg none back
    list $rc [string match "ft::resarray: leaf [file join $dir rgarbled_w1_seg.mag]*" $msg] $none $back
} -cleanup {
    restore
} -result {1 1 1 1}

test resarray.leaf.box {a segment leaf 1.5 um wide (the kit says 1.4) fails and names both boxes} -setup {
    set dir [scratchres rbox]
    set file [damage $dir rbox_w1_seg {{^string FIXED_BBOX 0 0 280 1080$} {string FIXED_BBOX 0 0 300 1080}}]
} -body {
    lassign [tryres rbox] rc msg none back
    list $rc [string match "ft::resarray: leaf $file: its abutment box is 1.5 x 5.4 um (0 0 1.5 5.4); a segment of rbox_w1 must be 1.4 x 5.4 um (0 0 1.4 5.4)" $msg] $none $back
} -cleanup {
    restore
} -result {1 1 1 1}

test resarray.leaf.nobody {a segment leaf without its resistor body fails and names the body layer} -setup {
    set dir [scratchres rnobody]
    set file [damage $dir rnobody_w1_seg [nolayer xpolyres]]
} -body {
    lassign [tryres rnobody] rc msg none back
    list $rc [string match "ft::resarray: leaf $file holds no xpolyres inside its abutment box; a segment must hold xpolyres (body_layer) and xpolycontact (contact_layer)" $msg] $none $back
} -cleanup {
    restore
} -result {1 1 1 1}

test resarray.leaf.nohead {a dummy segment without its contacted heads fails and names the contact layer} -setup {
    set dir [scratchres rnohead]
    set file [damage $dir rnohead_w1_seg_dummy [nolayer xpolycontact]]
} -body {
    lassign [tryres rnohead -dummies 1] rc msg none back
    list $rc [string match "ft::resarray: leaf $file holds no xpolycontact inside its abutment box*" $msg] $none $back
} -cleanup {
    restore
} -result {1 1 1 1}
