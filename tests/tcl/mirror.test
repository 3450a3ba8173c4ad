# kit: sky130A
package require fathomtile
ft::kit sky130A
set root [file normalize [file join [file dirname [info script]] .. ..]]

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
    foreach {- child} [regexp -all -inline -line {^use (\S+) } $text] { dict incr out $child }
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

# The devices of CELL as Magic extracts its flattened copy, one record a finger:
# {drain gate source bulk w l x y}, lengths in internal units, x y the device's own point.
# A finger whose two diffusion terminals are one net (a dummy) has drain "". An extraction
# that finds no device is an error, never an empty list.
proc devices {cell} {
    set dir [file join [tcltest::temporaryDirectory] extract $cell]
    file delete -force $dir
    file mkdir $dir
    set prev [cellname list window]
    load $cell
    select top cell
    flatten ${cell}_xflat
    load ${cell}_xflat
    set here [pwd]
    cd $dir
    extract style ngspice
    extract no all
    extract all
    cd $here
    load $prev
    cellname delete ${cell}_xflat -noprompt
    set h [open [file join $dir ${cell}_xflat.ext]]
    set text [read $h]
    close $h
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^device msubckt \S+ (-?\d+) (-?\d+) \S+ \S+ l=(\d+) w=(\d+) "([^"]*)" "([^"]*)" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)"} $line -> x y l w bulk gate t1 t2]} continue
        if {$t1 eq $t2} {
            set drain ""
            set source $t1
        } elseif {$t1 eq "s"} {
            set drain $t2
            set source $t1
        } else {
            set drain $t1
            set source $t2
        }
        lappend out [list $drain $gate $source $bulk $w $l $x $y]
    }
    if {![llength $out]} { error "no device extracted from $cell" }
    return $out
}

# Each device of DEVICES (by drain net, dummies left out) as {drain gate source bulk W L}, W the
# sum of its fingers' widths and L their length in um, sorted by drain.
proc totals {devices} {
    set sums {}
    foreach d $devices {
        lassign $d drain gate source bulk w l
        if {$drain eq ""} continue
        set key [list $drain $gate $source $bulk [ft::Length $l]]
        dict set sums $key [expr {[dict exists $sums $key] ? [dict get $sums $key] + $w : $w}]
    }
    set out {}
    dict for {key w} $sums {
        lassign $key drain gate source bulk l
        lappend out [list $drain $gate $source $bulk [ft::Length $w] $l]
    }
    lsort -index 0 $out
}

# The devices of the schematic SPICE file of CELL in the same form: {drain gate source bulk W L}
# with W the width times m.
proc schematic {cell} {
    global root
    set h [open [file join $root designs gallery $cell.spice]]
    set text [read $h]
    close $h
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+W=(\S+)\s+L=(\S+)\s+m=(\d+)} $line -> d g s b w l m]} continue
        lappend out [list $d $g $s $b [ft::Length [ft::U [expr {$w * $m}]]] [ft::Length [ft::U $l]]]
    }
    if {![llength $out]} { error "no device in the schematic of $cell" }
    lsort -index 0 $out
}

# Each device's centroid offset from the group's, {drain dx dy ...} in internal units, from the
# points of the extracted fingers (every finger is the same leaf, so its point is in the same
# place on every gate).
proc offsets {devices} {
    set xs {}
    set ys {}
    set all_x 0
    set all_y 0
    set count 0
    foreach d $devices {
        lassign $d drain - - - - - x y
        if {$drain eq ""} continue
        dict lappend xs $drain $x
        dict lappend ys $drain $y
        incr all_x $x
        incr all_y $y
        incr count
    }
    set gx [expr {double($all_x) / $count}]
    set gy [expr {double($all_y) / $count}]
    set out {}
    foreach drain [lsort [dict keys $xs]] {
        set x [dict get $xs $drain]
        set y [dict get $ys $drain]
        lappend out $drain [expr {[tcl::mathop::+ {*}$x] / double([llength $x]) - $gx}] \
            [expr {[tcl::mathop::+ {*}$y] / double([llength $y]) - $gy}]
    }
    return $out
}

# BAD INPUT

foreach {name args pattern} {
    option    {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -ration 1:1}       {*unknown option '-ration'; allowed: -dev, -w, -l, -ratio, -dummies}
    zero      {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 0}                       {*ratio '0': device 1 has no units*}
    zeros     {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 0:0:0}                   {*ratio '0:0:0': device 1 has no units*}
    zeroone   {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:0:2}                   {*ratio '1:0:2': device 2 has no units*}
    noleaf    {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:2}                     {*needs the leaf pfet_g5v0d10v5_w2_l2_finger*draw */kits/sky130A/leaf/pfet_g5v0d10v5_w2_l2_finger.mag; leaves are drawn for pfet_g5v0d10v5 (W x L, um): 1 x 2, 6 x 1, 6 x 4}
    splitleaf {-dev pfet_g5v0d10v5 -w 2 -l 2 -ratio 1:1}                     {*needs the leaf pfet_g5v0d10v5_w0p5_l2_finger: its units split*draw */pfet_g5v0d10v5_w0p5_l2_finger.mag*}
    length    {-dev nfet_g5v0d10v5 -w 12 -l 3 -ratio 1:8}                    {*needs the leaf nfet_g5v0d10v5_w6_l3_finger*(W x L, um): 6 x 0.5, 6 x 1, 6 x 2, 6 x 4}
    twice     {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -ratio 1:2}        {*option -ratio is given twice (1:1:2 and 1:2)}
    missing   {-dev pfet_g5v0d10v5 -w 4 -l 2}                                {*option -ratio is missing; required: -dev, -w, -l, -ratio}
    novalue   {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio}                         {*option -ratio has no value}
    nine      {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:1:1:1:1:1:1:1}       {*must give 1 to 8 devices*}
    garbled   {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:x}                     {*ratio '1:x': device 2 has 'x' units*}
    device    {-dev pfet_nokit -w 4 -l 2 -ratio 1:1:2}                       {*unknown device 'pfet_nokit'*known: nfet_g5v0d10v5, pfet_g5v0d10v5}
    dummies   {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 9}        {*-dummies must be a whole number from 0 to 8, not '9'}
    width     {-dev pfet_g5v0d10v5 -w 4um -l 2 -ratio 1:1:2}                 {*-w '4um' is not a positive size*}
    fingers   {-dev pfet_g5v0d10v5 -w 2 -l 2 -ratio 1025}                    {*takes 2050 fingers of 1 um, more than the 2048*}
} {
    test mirror.bad.$name "ft::mirror with bad input ($name) fails, says what is wrong and leaves no cell" -setup {
        ft::kit sky130A
        home bad_home
    } -body {
        set before [cells]
        set rc [catch {ft::mirror bad_$name {*}$args} msg]
        list $rc [string match $pattern $msg] [expr {[cells] eq $before}] [cellname list window]
    } -result {1 1 1 bad_home}
}

test mirror.bad.used {a name already used fails and leaves the first cell as it was} -setup {
    ft::kit sky130A
    ft::mirror used_ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2
} -body {
    set before [leafcount used_ld]
    set rc [catch {ft::mirror used_ld -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8} msg]
    list $rc [string match "*used_ld already exists*" $msg] [expr {[leafcount used_ld] eq $before}]
} -cleanup {
    drop used_ld
} -result {1 1 1}

test mirror.bad.leafname {a mirror named like a leaf of the kit fails and leaves no cell} -setup {
    ft::kit sky130A
} -body {
    set before [cells]
    set rc [catch {ft::mirror tap_nwell_strip -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2} msg]
    list $rc [string match "*name of a leaf*" $msg] [expr {[cells] eq $before}]
} -result {1 1 1}

test mirror.bad.noname {the name left out gives the usage, made from the option table} -setup {
    ft::kit sky130A
} -body {
    list [catch {ft::mirror -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2} msg] \
        [string match "*usage: ft::mirror NAME -dev device -w um -l um -ratio ratio ?-dummies 0..8?*" $msg]
} -result {1 1}

test mirror.bad.midway {an error while drawing deletes the scratch cell, leaves no cell and gives the edit cell back} -setup {
    ft::kit sky130A
    set saved $::ft::kit
    dict unset ::ft::kit route strap_pitch
    home midway_home
} -body {
    set before [cells]
    set rc [catch {ft::mirror midway -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2} msg]
    list $rc [string match "ft::mirror: *strap_pitch*" $msg] [expr {[cells] eq $before}] [cellname list window]
} -cleanup {
    set ::ft::kit $saved
} -result {1 1 1 midway_home}

# RINGS OF THE WRONG TAP

test mirror.ring.wrongtap {a psub ring around a pfet mirror, or an n-well ring around an nfet one, fails and draws no ring} -setup {
    ft::kit sky130A
    ft::mirror wrong_p -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2
    ft::mirror wrong_n -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8
} -body {
    set before [cells]
    list [catch {ft::guardring wrong_p -tap psub} m1] \
         [string match "*wrong_p is made of pfet_g5v0d10v5, whose tap is nwell; its ring must be -tap nwell, not -tap psub" $m1] \
         [catch {ft::guardring wrong_n -tap nwell} m2] [string match "*its ring must be -tap psub, not -tap nwell" $m2] \
         [expr {[cells] eq $before}]
} -cleanup {
    drop wrong_p wrong_n
} -result {1 1 1 1 1}

# THE GALLERY'S MIRROR AND ITS RING

test mirror.build {the user's line builds ld with its properties} -setup {
    ft::kit sky130A
    home build_home
} -body {
    ft::mirror ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    props ld {ft_kind ft_ratio ft_dummies ft_split ft_fingers ft_order ft_dev ft_w ft_l ft_finger_w}
} -cleanup {
    drop ld
} -result {mirror 1:1:2 1 1 {4 4 8} {3 1 2 3 3 2 1 3} pfet_g5v0d10v5 4 2 1}

test mirror.editcell {ft::mirror and its ring give back the edit cell they found} -setup {
    ft::kit sky130A
    home editcell_home
} -body {
    ft::mirror editcell_ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2
    set a [cellname list window]
    ft::guardring editcell_ld -tap nwell
    list $a [cellname list window]
} -cleanup {
    drop editcell_ld editcell_ld_ring
} -result {editcell_home editcell_home}

test mirror.leaves {1:1:2 with one dummy a side: 16 fingers, 2 dummies, one end, and the strip under the row} -setup {
    ft::kit sky130A
    ft::mirror leaves_ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
} -body {
    # From the geometry: 18 gates of 2.6 um and an end of 0.6 um make a row of 47.4 um, which
    # holds 94 strip leaves of 0.5 um.
    set c [leafcount leaves_ld]
    lmap k {pfet_g5v0d10v5_w1_l2_finger pfet_g5v0d10v5_w1_l2_dummy pfet_g5v0d10v5_w1_l2_end tap_nwell_strip} {dict get $c $k}
} -cleanup {
    drop leaves_ld
} -result {16 2 1 94}

test mirror.ports {the terminals are ports on metal in the order g s b d1 d2 d3, each labelled at both side edges} -setup {
    ft::kit sky130A
    home ports_home
    ft::mirror ports_ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2
} -body {
    load ports_ld
    set names {}
    for {set i 1} {$i <= 6} {incr i} { lappend names [port $i name] }
    set ends {}
    foreach p [property ft_ports] {
        dict lappend ends [lindex $p 0] [list [lindex $p 3] [lindex $p 5]]
    }
    set right [tcl::mathfunc::max {*}[lmap p [property ft_ports] {lindex $p 5}]]
    set layers [lsort -unique [lmap p [property ft_ports] {lindex $p 2}]]
    load ports_home
    # each name twice: from x 0, and up to the right edge
    set both [lsort -unique [lmap {name e} $ends {
        expr {[llength $e] == 2 && [lindex $e 0 0] == 0 && [lindex $e 1 1] == $right}
    }]]
    list $names $both [dict keys $ends] $layers
} -cleanup {
    drop ports_ld
} -result {{g s b d1 d2 d3} 1 {g s b d1 d2 d3} metal2}

test mirror.single {-ratio 6 is one device of 12 fingers with the terminals g s b d1} -setup {
    ft::kit sky130A
    home single_home
    ft::mirror single_ld -dev pfet_g5v0d10v5 -w 2 -l 2 -ratio 6
} -body {
    load single_ld
    set names [dict keys [dict create {*}[concat {*}[lmap p [property ft_ports] {list [lindex $p 0] 1}]]]]
    set fingers [property ft_fingers]
    load single_home
    list $names $fingers
} -cleanup {
    drop single_ld
} -result {{g s b d1} 12}

test mirror.well {a pfet mirror without a ring is one n-well over its whole box} -setup {
    ft::kit sky130A
    home well_home
    ft::mirror well_ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2
} -body {
    load well_ld
    set box [property FIXED_BBOX]
    box values {*}$box
    select clear
    select area nwell
    set bbox [select bbox]
    select clear
    load well_home
    expr {$bbox eq $box}
} -cleanup {
    drop well_ld
} -result 1

# DEVICES AS EXTRACTED

foreach {name args cell} {
    112  {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1}  mirror_112
    tail {-dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2} mirror_tail
} {
    test mirror.extract.$name "ft::mirror $args: the extracted devices have the schematic's terminals and widths ($cell.spice)" -setup {
        ft::kit sky130A
        ft::mirror x_$name {*}$args
    } -body {
        set got [totals [devices x_$name]]
        list [expr {$got eq [schematic $cell]}] $got
    } -cleanup {
        drop x_$name
    } -result [list 1 [schematic $cell]]
}

foreach {name args} {
    112  {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1}
    tail {-dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2}
    13   {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:3 -dummies 0}
    23   {-dev pfet_g5v0d10v5 -w 2 -l 2 -ratio 2:3 -dummies 1}
    8dev {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:2:1:2:1:2:1:2 -dummies 1}
} {
    test mirror.centroid.$name "ft::mirror $args: every extracted device's centroid is on the group's in both axes" -setup {
        ft::kit sky130A
        ft::mirror c_$name {*}$args
    } -body {
        set bad {}
        foreach {drain dx dy} [offsets [devices c_$name]] {
            if {abs($dx) > 1e-9 || abs($dy) > 1e-9} { lappend bad $drain $dx $dy }
        }
        set bad
    } -cleanup {
        drop c_$name
    } -result {}
}

test mirror.centroid.offcentre {the same reading finds a device off the centre: a 1:1 pair of whole units AB} -setup {
    ft::kit sky130A
    cellname create off_ab
    load off_ab
    # One finger of each of two devices side by side, read as a mirror would be.
    set devices {{d1 g s b 200 400 0 0} {d1 g s b 200 400 520 0} {d2 g s b 200 400 1040 0} {d2 g s b 200 400 1560 0}}
} -body {
    offsets $devices
} -result {d1 -520.0 0.0 d2 520.0 0.0}

test mirror.extract.none {a cell with no device is an error, never an empty list} -setup {
    ft::kit sky130A
    cellname create extract_none
    load extract_none
    box values 0 0 100 100
    paint metal1
} -body {
    list [catch {devices extract_none} msg] $msg
} -result {1 {no device extracted from extract_none}}

# SINGLE DEVICES OF ANY FINGER COUNT
# A ratio of one entry is plain fingers of W 6 here. With an odd count the row ends on a drain
# column, and the dummies there are strapped to d1: every dummy finger then has all its
# terminals on one net and LVS drops it, and only the device itself remains.

foreach {ratio dummies} {1 1 1 2 3 1 3 2 5 1 5 2} {
    test mirror.single.r${ratio}_d$dummies "-w 6 -ratio $ratio -dummies $dummies: one device of $ratio fingers of W 6 um, every dummy shorted" -setup {
        ft::kit sky130A
        home r${ratio}_d${dummies}_home
        ft::mirror r${ratio}_d$dummies -dev nfet_g5v0d10v5 -w 6 -l 2 -ratio $ratio -dummies $dummies
        ft::guardring r${ratio}_d$dummies -tap psub
    } -body {
        set found [devices r${ratio}_d$dummies]
        set shorted [llength [lsearch -all -index 0 -exact $found ""]]
        list [totals $found] $shorted [props r${ratio}_d$dummies {ft_fingers ft_finger_w}]
    } -cleanup {
        drop r${ratio}_d$dummies r${ratio}_d${dummies}_ring
    } -result [list [list [list d1 g s b [expr {6 * $ratio}] 2]] [expr {2 * $dummies}] [list $ratio 6]]
}

test mirror.single.columns {-w 6 -ratio 1 -dummies 1 straps its columns s, s, d1, d1: the right dummy is on d1} -setup {
    ft::kit sky130A
    home columns_home
    ft::mirror columns_one -dev nfet_g5v0d10v5 -w 6 -l 2 -ratio 1 -dummies 1
} -body {
    set found [devices columns_one]
    lsort [lmap d $found {list [lindex $d 0] [lindex $d 1] [lindex $d 2]}]
} -cleanup {
    drop columns_one
} -result {{d1 g s} {{} d1 d1} {{} s s}}

test mirror.drc.single_odd {-w 6 -ratio 3 -dummies 2 in its psub ring: Magic full DRC clean} -setup {
    ft::kit sky130A
} -body {
    ft::mirror v_single_odd -dev nfet_g5v0d10v5 -w 6 -l 2 -ratio 3 -dummies 2
    ft::guardring v_single_odd -tap psub
    drcfull v_single_odd
} -cleanup {
    drop v_single_odd v_single_odd_ring
} -result {}

# MAGIC FULL DRC

foreach {name args tap} {
    112ring  {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1} nwell
    112bare  {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1} {}
    18       {-dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2}  {}
    18ring   {-dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2}  psub
    single   {-dev pfet_g5v0d10v5 -w 2 -l 2 -ratio 6}                 {}
    single_n {-dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 6 -dummies 1}     psub
    nodummy  {-dev pfet_g5v0d10v5 -w 2 -l 2 -ratio 1:2 -dummies 0}   nwell
    eight    {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:1:1:1:1:1:1}  nwell
} {
    test mirror.drc.$name "ft::mirror $args[expr {$tap eq "" ? "" : " in its $tap ring"}]: Magic full DRC clean" -setup {
        ft::kit sky130A
    } -body {
        ft::mirror v_$name {*}$args
        if {$tap ne ""} { ft::guardring v_$name -tap $tap }
        drcfull v_$name
    } -cleanup {
        drop v_$name v_${name}_ring
    } -result {}
}

test mirror.drc.planted {the same DRC run finds a metal1 sliver painted into a built mirror} -setup {
    ft::kit sky130A
    home planted_home
    ft::mirror planted_ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2
    ft::guardring planted_ld -tap nwell
} -body {
    load planted_ld
    box values 2000 1000 2010 1010
    paint metal1
    load planted_home
    expr {[llength [drcfull planted_ld]] > 0}
} -cleanup {
    drop planted_ld planted_ld_ring
} -result 1

# RING CLOSURE

# The ring of CELL flattened, with everything but its tap diffusion erased and the diffusion cut
# across the middle of the bottom side: the nets on both sides of the cut, as their bounding
# boxes. A closed ring gives one net that goes around, the same box from either side; a corner
# that does not join its edges gives two nets of different boxes. OPEN erases the tap
# diffusion of the upper right corner as well.
proc ring_nets {cell tap {open 0}} {
    load ${cell}_ring
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    select top cell
    flatten ${cell}_rflat
    load ${cell}_rflat
    set layer [dict get [ft::Kit test] taps $tap tap_layer]
    set width [ft::U [dict get [ft::Kit test] taps $tap width]]
    box values $x0 $y0 $x1 $y1
    foreach other {locali viali metal1 metal2 via1 nwell} { erase $other }
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {$y0 + $width / 2}]
    box values [expr {$xc - 10}] $y0 [expr {$xc + 10}] [expr {$y0 + $width}]
    erase $layer
    if {$open} {
        box values [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 $y1
        erase $layer
    }
    set out {}
    foreach x [list [expr {$xc - 40}] [expr {$xc + 40}]] {
        box values $x $yc [expr {$x + 2}] [expr {$yc + 2}]
        select clear
        select net
        if {[lindex [what -list] 0] eq ""} { error "no $layer at $x $yc" }
        lappend out [select bbox]
        select clear
    }
    return $out
}

foreach {name args tap} {
    nwell {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2} nwell
    psub  {-dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8}  psub
} {
    test mirror.ring.closed_$name "the $tap ring's tap diffusion goes around through all four flipped corners" -setup {
        ft::kit sky130A
        ft::mirror closed_$name {*}$args
        ft::guardring closed_$name -tap $tap
    } -body {
        lassign [ring_nets closed_$name $tap] left right
        list [expr {$left eq $right}] [llength $left]
    } -cleanup {
        home closed_home
        drop closed_$name closed_${name}_ring closed_${name}_rflat
    } -result {1 4}
}

test mirror.ring.open {the same reading finds the ring open where one corner's tap is erased} -setup {
    ft::kit sky130A
    ft::mirror open_ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2
    ft::guardring open_ld -tap nwell
} -body {
    lassign [ring_nets open_ld nwell 1] left right
    expr {$left ne $right}
} -cleanup {
    home open_home
    drop open_ld open_ld_ring open_ld_rflat
} -result 1

file delete -force [file join [tcltest::temporaryDirectory] uses] [file join [tcltest::temporaryDirectory] extract]

# SINGLE DEVICES THROUGH FT::CHECK
# Last in the suite: Magic 8.3.629 crashed (a segmentation fault while loading the DRC style)
# when its full DRC ran after ft::check in the same process.

foreach {ratio dummies} {1 1 1 2 3 1 3 2 5 1 5 2} {
    test mirror.single.check.r${ratio}_d$dummies "-w 6 -ratio $ratio -dummies $dummies in its psub ring: ft::check passes" -setup {
        ft::kit sky130A
        home check_r${ratio}_d${dummies}_home
        ft::mirror check_r${ratio}_d$dummies -dev nfet_g5v0d10v5 -w 6 -l 2 -ratio $ratio -dummies $dummies
        ft::guardring check_r${ratio}_d$dummies -tap psub
    } -body {
        ft::check check_r${ratio}_d$dummies
    } -cleanup {
        drop check_r${ratio}_d$dummies check_r${ratio}_d${dummies}_ring
    } -result PASS
}
