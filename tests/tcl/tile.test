# kit: sky130A
package require fathomtile
set root [file normalize [file join [file dirname [info script]] .. ..]]
set leafdir [file join $root kits sky130A leaf]

# The leaf callback of ft::tile::mirror for the drawn leaves of STEM and L (um).
proc leafof {stem l} {
    list apply {{dir stem l width} {
        file join $dir ${stem}_w[string map {. p} $width]_l${l}_finger.mag
    }} $::leafdir $stem $l
}

proc pfet {ratio width} { ft::tile::mirror $ratio $width [leafof pfet_g5v0d10v5 2] }
proc nfet {ratio width} { ft::tile::mirror $ratio $width [leafof nfet_g5v0d10v5 2] }

# Each device's centroid {x y} in um, computed here from the pitch alone: unit u of ORDER has the
# gates dummies + 2u and dummies + 2u + 1 of the row, a gate's centre is (gate + 0.5) x PITCH
# from the row's left end, and the row is y 0. The group's centroid comes last.
proc centroids {order dummies pitch} {
    set sums {}
    set all_x 0.0
    set count 0
    set u 0
    foreach device $order {
        foreach gate [list [expr {$dummies + 2 * $u}] [expr {$dummies + 2 * $u + 1}]] {
            set x [expr {($gate + 0.5) * $pitch}]
            dict lappend sums $device $x
            set all_x [expr {$all_x + $x}]
            incr count
        }
        incr u
    }
    set out {}
    foreach device [lsort -integer [dict keys $sums]] {
        set xs [dict get $sums $device]
        lappend out [list [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] 0.0]
    }
    lappend out [list [expr {$all_x / $count}] 0.0]
    return $out
}

# 1 when every device's centroid equals the group's within 1 pm, in both axes.
proc centred {order dummies pitch} {
    set points [centroids $order $dummies $pitch]
    lassign [lindex $points end] gx gy
    foreach point [lrange $points 0 end-1] {
        lassign $point x y
        if {abs($x - $gx) > 1e-6 || abs($y - $gy) > 1e-6} { return 0 }
    }
    return 1
}

# Each device's width in um: its fingers times the finger width.
proc widths {tiling} {
    lmap n [dict get $tiling fingers] {expr {$n * [dict get $tiling finger_w]}}
}

# RATIOS

test tile.mirror.112 {1:1:2 of W 4: units split, CC AA BB CC CC BB AA CC in fingers of W 1, widths 4, 4 and 8 um, every centroid on the group's} -body {
    set t [pfet 1:1:2 4]
    list [dict get $t split] [dict get $t finger_w] [dict get $t order] [widths $t] \
        [centred [dict get $t order] 1 2.6] [lindex [centroids [dict get $t order] 1 2.6] end]
} -result {1 1 {3 1 2 3 3 2 1 3} {4 4 8} 1 {23.4 0.0}}

test tile.mirror.112_letters {the gates of 1:1:2, devices written as letters, read as the plan writes them} -body {
    set gates [ft::tile::mirror_gates [dict get [pfet 1:1:2 4] order] 0]
    string map {1 A 2 B 3 C { } {}} [join $gates " "]
} -result CCAABBCCCCBBAACC

test tile.mirror.11 {1:1 of W 4: two single units cannot both be on the centre, so they split: ABBA in half-units} -body {
    set t [pfet 1:1 4]
    list [dict get $t split] [dict get $t order] [widths $t] [centred [dict get $t order] 1 2.6]
} -result {1 {1 2 2 1} {4 4} 1}

test tile.mirror.12 {1:2 of W 2: whole units, the single unit in the middle} -body {
    set t [pfet 1:2 2]
    list [dict get $t split] [dict get $t order] [widths $t] [centred [dict get $t order] 1 2.6]
} -result {0 {2 1 2} {2 4} 1}

test tile.mirror.13 {1:3 of W 4: two odd counts, so the units split} -body {
    set t [pfet 1:3 4]
    list [dict get $t split] [dict get $t order] [widths $t] [centred [dict get $t order] 1 2.6]
} -result {1 {2 2 1 2 2 1 2 2} {4 12} 1}

test tile.mirror.23 {2:3 of W 2: one odd count, whole units} -body {
    set t [pfet 2:3 2]
    list [dict get $t split] [dict get $t order] [widths $t] [centred [dict get $t order] 2 2.6]
} -result {0 {2 1 2 1 2} {4 6} 1}

test tile.mirror.18 {1:8 of W 12, the amplifier's tail: whole units of W 6, 2 and 16 fingers, 12 and 96 um} -body {
    set t [nfet 1:8 12]
    list [dict get $t split] [dict get $t finger_w] [dict get $t order] [dict get $t fingers] [widths $t] \
        [centred [dict get $t order] 2 2.6]
} -result {0 6 {2 2 2 2 1 2 2 2 2} {2 16} {12 96} 1}

test tile.mirror.single {a ratio of one entry is one device of plain fingers: 6 units of W 2 are 12 fingers of the W 1 leaf} -body {
    set t [pfet 6 2]
    list [dict get $t split] [dict get $t order] [dict get $t fingers] [dict get $t finger_w] [dict get $t single]
} -result {0 {1 1 1 1 1 1 1 1 1 1 1 1} 12 1 1}

# The leaf callback for the finger widths DRAWN (um) of a made-up family: the file exists for
# those widths only.
proc drawnof {drawn} {
    list apply {{drawn width} {
        expr {$width in $drawn ? [file join $::leafdir nfet_g5v0d10v5_w6_l2_finger.mag] : "no_such_leaf_w$width.mag"}
    }} $drawn
}

test tile.single.one {-w 6 -ratio 1 with a W 6 leaf is one finger of W 6, not a unit of two} -body {
    set t [ft::tile::mirror 1 6 [drawnof {6}]]
    list [dict get $t fingers] [dict get $t finger_w] [dict get $t order]
} -result {1 6 1}

test tile.single.odd {-w 6 -ratio 3 and -w 12 -ratio 5 with a W 6 leaf: 3 and 10 fingers of W 6} -body {
    list [dict get [ft::tile::mirror 3 6 [drawnof {6}]] fingers] [dict get [ft::tile::mirror 5 12 [drawnof {6}]] fingers]
} -result {3 10}

test tile.single.widest {the widest drawn leaf that divides the width wins, in either order of the list} -body {
    list [dict get [ft::tile::mirror 1 12 [drawnof {6 3 1}]] finger_w] [dict get [ft::tile::mirror 1 12 [drawnof {1 3 6}]] finger_w] \
        [dict get [ft::tile::mirror 1 3 [drawnof {6 1}]] finger_w] [dict get [ft::tile::mirror 1 3 [drawnof {6 1}]] fingers]
} -result {6 6 1 3}

test tile.single.decimal {-w 0.75 -ratio 2 with a W 0.5 leaf is 3 fingers of W 0.5} -body {
    set t [ft::tile::mirror 2 0.75 [drawnof {0.5}]]
    list [dict get $t fingers] [dict get $t finger_w]
} -result {3 0.5}

test tile.single.none {no drawn leaf divides the width: an error that names the leaf of the unit's width} -body {
    list [catch {ft::tile::mirror 1 4 [drawnof {6}]} msg] [string match "*one device of 4 um*draw no_such_leaf_w4.mag" $msg]
} -result {1 1}

test tile.single.bound {a device of more fingers than a row holds is an error} -body {
    list [catch {ft::tile::mirror 2049 1 [drawnof {1}]} msg] [string match "*takes 2049 fingers of 1 um, more than the 2048*" $msg]
} -result {1 1}

test tile.single.grid {a width of four decimals is an error} -body {
    list [catch {ft::tile::mirror 1 6.0004 [drawnof {6}]} msg] [string match "*at most three decimals*" $msg]
} -result {1 1}

test tile.single.columns_odd {an odd count ends on d1, so the dummies at that end are strapped to d1} -body {
    list [ft::tile::single_columns 1 1] [ft::tile::single_columns 3 2] [ft::tile::single_gates 3 2]
} -result {{s s d1 d1} {s s s d1 s d1 d1 d1} {0 0 1 1 1 0 0}}

test tile.single.columns_even {an even count ends on s, and both ends' dummies are strapped to s} -body {
    ft::tile::single_columns 2 2
} -result {s s s d1 s s s}

# UNEQUAL COUNTS IN BOTH ORDERS

test tile.mirror.order21 {2:1 and 1:2 put the single unit of either device in the middle} -body {
    list [dict get [pfet 2:1 2] order] [dict get [pfet 1:2 2] order]
} -result {{1 2 1} {2 1 2}}

test tile.mirror.order32 {3:2 and 2:3: the odd device takes the middle, each is spread the same way} -body {
    list [dict get [pfet 3:2 2] order] [dict get [pfet 2:3 2] order]
} -result {{1 2 1 2 1} {2 1 2 1 2}}

test tile.mirror.order81 {8:1 and 1:8 mirror each other} -body {
    list [dict get [nfet 8:1 12] order] [dict get [nfet 1:8 12] order]
} -result {{1 1 1 1 2 1 1 1 1} {2 2 2 2 1 2 2 2 2}}

test tile.mirror.order211 {2:1:1 and 1:1:2: the larger device takes the ends either way} -body {
    list [dict get [pfet 2:1:1 4] order] [dict get [pfet 1:1:2 4] order]
} -result {{1 2 3 1 1 3 2 1} {3 1 2 3 3 2 1 3}}

# BOUNDS AND BAD RATIOS

test tile.mirror.devices8 {8 devices, the upper bound, tile} -body {
    set t [pfet 1:1:1:1:1:1:1:1 4]
    list [llength [dict get $t fingers]] [centred [dict get $t order] 1 2.6]
} -result {8 1}

test tile.mirror.devices9 {9 devices, just past the bound, is an error} -body {
    list [catch {pfet 1:1:1:1:1:1:1:1:1 4} msg] [string match "*must give 1 to 8 devices*" $msg]
} -result {1 1}

foreach {name ratio} {zero 0 zeros 0:0 middle 1:0:2 padded 00} {
    test tile.mirror.$name "ratio $ratio: a device of no units is an error naming it" -body {
        list [catch {pfet $ratio 2} msg] [string match "*device * has no units*" $msg]
    } -result {1 1}
}

foreach {name ratio} {empty {} letter 1:a gap 1::2 minus -1 sign +1 space {1 :2} fraction 1.5:1} {
    test tile.mirror.$name "ratio '$ratio' is garbled: an error" -body {
        list [catch {pfet $ratio 2} msg] [string match "ratio '$ratio*" $msg]
    } -result {1 1}
}

test tile.mirror.decimal {entries are read as decimal: 01:010 is one to ten, not one to eight} -body {
    dict get [pfet 01:010 2] fingers
} -result {2 20}

test tile.mirror.fingers2048 {-ratio 1024 of W 2 takes 2048 fingers of W 1, the upper bound} -body {
    llength [dict get [pfet 1024 2] order]
} -result 2048

test tile.mirror.fingers2050 {-ratio 1025 takes 2050 fingers, just past the bound: an error} -body {
    list [catch {pfet 1025 2} msg] [string match "*takes 2050 fingers of 1 um, more than the 2048*" $msg]
} -result {1 1}

test tile.mirror.fingers_split {1:511 splits into 2048 fingers, 1:1:511 into 2052: the bound holds after the split} -body {
    list [llength [dict get [pfet 1:511 4] order]] [catch {pfet 1:1:511 4} msg] [string match "*takes 2052 fingers once its units split*" $msg]
} -result {1024 1 1}

test tile.mirror.splitleaf {1:1 of W 2 splits into fingers of W 0.5, which are not drawn: the error names the leaf file} -body {
    list [catch {pfet 1:1 2} msg] \
        [string match "*needs the leaf pfet_g5v0d10v5_w0p5_l2_finger:*W/4*draw [file join $leafdir pfet_g5v0d10v5_w0p5_l2_finger.mag]" $msg]
} -result {1 1}

test tile.mirror.wholeleaf {1:2 of W 4 needs whole units of W 2, which are not drawn: the error names the leaf file} -body {
    list [catch {pfet 1:2 4} msg] \
        [string match "*needs the leaf pfet_g5v0d10v5_w2_l2_finger: a unit is two fingers of 2 um (W/2); draw *" $msg]
} -result {1 1}

# EXACT DECIMAL WIDTHS

test tile.divide {widths are divided as exact decimal text, never rounded} -body {
    lmap {number n} {4 4 3 4 6.0 2 0.3 4 12 2 1.50 2 0.05 4 100 1} {ft::tile::divide $number $n}
} -result {1 0.75 3 0.075 6 0.75 0.0125 100}

test tile.divide.bad {a width that is not a positive decimal number is an error} -body {
    list [catch {ft::tile::divide abc 2}] [catch {ft::tile::divide 0 2}] [catch {ft::tile::divide {} 4}]
} -result {1 1 1}

# ROW SEQUENCES

test tile.mirror.columns {contact columns of 1:1:2 with one dummy a side: s between units, each unit's own drain inside} -body {
    ft::tile::mirror_columns [dict get [pfet 1:1:2 4] order] 1
} -result {s s d3 s d1 s d2 s d3 s d3 s d2 s d1 s d3 s s}

test tile.mirror.gates {gates of 1:2 with two dummies a side, 0 for a dummy} -body {
    ft::tile::mirror_gates {2 1 2} 2
} -result {0 0 2 2 1 1 2 2 0 0}

# CAP ARRAYS

set cap_pitch 11.0 ;# unit pitch of cap_mim_m3_1_unit, um

# Each capacitor's centroid {x y} in um, computed here from the pitch alone: the unit of row r
# and column c (rows from the bottom) has its centre at ((c + 0.5) P, (r + 0.5) P). The grid's
# centre comes last.
proc capcentroids {grid pitch} {
    set sums {}
    set r 0
    foreach row $grid {
        set c 0
        foreach place $row {
            if {$place != 0} {
                dict lappend sums $place [list [expr {($c + 0.5) * $pitch}] [expr {($r + 0.5) * $pitch}]]
            }
            incr c
        }
        incr r
    }
    set out {}
    foreach capacitor [lsort -integer [dict keys $sums]] {
        set points [dict get $sums $capacitor]
        set n [llength $points]
        lappend out [list [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 0}]] / $n}] \
                          [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 1}]] / $n}]]
    }
    lappend out [list [expr {[llength [lindex $grid 0]] * $pitch / 2}] [expr {[llength $grid] * $pitch / 2}]]
    return $out
}

# 1 when every capacitor's centroid equals the grid's centre within 1 pm, in both axes.
proc capcentred {grid pitch} {
    set points [capcentroids $grid $pitch]
    lassign [lindex $points end] gx gy
    foreach point [lrange $points 0 end-1] {
        lassign $point x y
        if {abs($x - $gx) > 1e-6 || abs($y - $gy) > 1e-6} { return 0 }
    }
    return 1
}

# Units of each capacitor in GRID, and its empty places.
proc capcount {grid} {
    set c {}
    foreach row $grid { foreach place $row { dict incr c $place } }
    lsort -integer -stride 2 $c
}

proc cap {counts centroid} { ft::tile::caparray $counts $centroid }

test tile.cap.n4 {the user's -n 4 -centroid: four units on a 2 x 2 grid, centred} -body {
    set t [cap 4 1]
    list [dict get $t columns] [dict get $t rows] [dict get $t grid] [dict get $t holes] [capcentred [dict get $t grid] $cap_pitch] \
        [lindex [capcentroids [dict get $t grid] $cap_pitch] 0]
} -result {2 2 {{1 1} {1 1}} 0 1 {11.0 11.0}}

test tile.cap.n47 {the amplifier's Cc, -n 47 -centroid: 7 x 7, the two empty places at opposite corners, centred on (38.5, 38.5) um} -body {
    set t [cap 47 1]
    set g [dict get $t grid]
    list [dict get $t columns] [dict get $t rows] [lindex $g 0 0] [lindex $g 6 6] [capcount $g] [capcentred $g $cap_pitch] \
        [lindex [capcentroids $g $cap_pitch] 0]
} -result {7 7 0 0 {0 2 1 47} 1 {38.5 38.5}}

test tile.cap.shaper {the shaper's C21 and C31, -n 62 and -n 12: 8 x 8 with two corners empty, and 4 x 3} -body {
    set a [cap 62 1]
    set b [cap 12 1]
    list [dict get $a columns] [dict get $a rows] [dict get $a holes] [capcentred [dict get $a grid] $cap_pitch] \
         [dict get $b columns] [dict get $b rows] [dict get $b holes] [capcentred [dict get $b grid] $cap_pitch]
} -result {8 8 2 1 4 3 0 1}

test tile.cap.ratio13 {-n 8 -ratio 1:3 -centroid: 2 and 6 units on 4 x 2, both centroids on the centre (22, 11) um} -body {
    set t [cap {2 6} 1]
    set g [dict get $t grid]
    list $g [capcount $g] [capcentred $g $cap_pitch] [capcentroids $g $cap_pitch]
} -result {{{2 2 1 2} {2 1 2 2}} {1 2 2 6} 1 {{22.0 11.0} {22.0 11.0} {22.0 11.0}}}

test tile.cap.ratio_orders {1:3 and 3:1 give the same grid with the capacitors swapped} -body {
    set a [dict get [cap {2 6} 1] grid]
    set b [dict get [cap {6 2} 1] grid]
    expr {[lmap row $a {lmap p $row {expr {$p == 0 ? 0 : 3 - $p}}}] eq $b}
} -result 1

test tile.cap.ratio_shaper {C21 and C31 as one 31:6 array of 74 units: 62 and 12, both centred} -body {
    set counts [ft::tile::capcounts 74 31:6]
    set t [cap $counts 1]
    list $counts [dict get $t columns] [dict get $t rows] [capcentred [dict get $t grid] $cap_pitch]
} -result {{62 12} 13 6 1}

test tile.cap.spread {the smaller capacitor is spread: in the 62:12 array every row of the lower half holds some of it} -body {
    set g [dict get [cap {62 12} 1] grid]
    lmap row [lrange $g 0 2] {expr {2 in $row}}
} -result {1 1 1}

test tile.cap.plain {-ratio 1:3 without -centroid fills row by row: capacitor 1 is 11 um left of the centre and 5.5 um below it} -body {
    set g [dict get [cap {2 6} 0] grid]
    lassign [capcentroids $g $cap_pitch] one two centre
    list $g [capcentred $g $cap_pitch] [expr {[lindex $one 0] - [lindex $centre 0]}] [expr {[lindex $one 1] - [lindex $centre 1]}]
} -result {{{1 1 2 2} {2 2 2 2}} 0 -11.0 -5.5}

test tile.cap.plain_holes {-n 10 without -centroid: 4 x 3 is squarer than 5 x 2 only when it holds no empty place, so 5 x 2} -body {
    set t [cap 10 0]
    list [dict get $t columns] [dict get $t rows] [dict get $t holes]
} -result {5 2 0}

test tile.cap.row {-n 3 -centroid: one row of three, the middle unit on the centre} -body {
    set t [cap 3 1]
    list [dict get $t columns] [dict get $t rows] [capcentred [dict get $t grid] $cap_pitch]
} -result {3 1 1}

test tile.cap.centre_hole {an even count is never laid on a grid with a centre place: -n 62 takes 8 x 8, not the 9 x 7 that would leave the centre empty} -body {
    set t [cap 62 1]
    list [dict get $t columns] [dict get $t rows]
} -result {8 8}

test tile.cap.twoodd {two odd counts cannot both be centred: 1:1 of 2 and 3:5 of 8 are errors, and fine without -centroid} -body {
    list [catch {cap {1 1} 1} m1] [string match "*cannot all be centred*" $m1] [catch {cap {3 5} 1}] \
         [dict get [cap {1 1} 0] grid]
} -result {1 1 1 {{1 2}}}

test tile.cap.shapes {grids of an area, the squarer first, at most three columns a row: 12 and 18} -body {
    list [ft::tile::shapes 12] [ft::tile::shapes 18] [ft::tile::shapes 7]
} -result {{{4 3} {6 2}} {{6 3}} {}}

test tile.cap.counts {-ratio splits -n into whole units; a ratio that does not fit, or of one or three capacitors, is an error} -body {
    list [ft::tile::capcounts 8 1:3] [ft::tile::capcounts 12 01:02] [ft::tile::capcounts 4 ""] \
         [catch {ft::tile::capcounts 10 1:2} m1] [string match "*does not fit 10 units*multiple of 3" $m1] \
         [catch {ft::tile::capcounts 12 1:1:2}] [catch {ft::tile::capcounts 12 12}] [catch {ft::tile::capcounts 12 0:1}]
} -result {{2 6} {4 8} 4 1 1 1 1 1}

test tile.cap.bound {1024 units, the upper bound, tile on 32 x 32; 1025, one or two capacitors, is an error} -body {
    set t [cap 1024 1]
    list [dict get $t columns] [dict get $t rows] [catch {cap 1025 0} m] [string match "*1025 units are more than the 1024*" $m] \
         [catch {cap {1000 25} 1}]
} -result {32 32 1 1 1}

test tile.cap.bad_count {a capacitor of no units or of a garbled count is an error} -body {
    list [catch {cap {0} 1}] [catch {cap {4 x} 1}] [catch {cap {} 1}]
} -result {1 1 1}

# Every unit of GRID reaches a gap beside it that carries its own capacitor's bus, and no gap
# carries another's: 1 when it holds.
proc gapsok {grid} {
    set g [ft::tile::capgaps $grid]
    set r 0
    foreach row $grid {
        set c 0
        foreach place $row {
            set gap [lindex [dict get $g gap] $r $c]
            if {$place == 0} {
                if {$gap != -1} { return 0 }
            } elseif {$gap ni [list $c [expr {$c + 1}]] || [lindex [dict get $g bus] $gap] != $place} {
                return 0
            }
            incr c
        }
        incr r
    }
    return 1
}

foreach {name counts} {n4 4 n47 47 n3 3 n1 1 r13 {2 6} r31 {6 2} shaper {62 12}} {
    test tile.cap.gaps_$name "units of [join $counts :]: every unit's gap carries its own bus and no other" -body {
        gapsok [dict get [cap $counts 1] grid]
    } -result 1
}

test tile.cap.inner {one capacitor of two or more columns uses no outer gap: -n 4 and -n 47} -body {
    list [dict get [ft::tile::capgaps [dict get [cap 4 1] grid]] bus] [dict get [ft::tile::capgaps [dict get [cap 47 1] grid]] bus]
} -result {{0 1 0} {0 1 1 1 1 1 1 0}}

test tile.cap.alternate {two capacitors alternate: capacitor 1 on the even gaps, capacitor 2 on the odd ones} -body {
    dict get [ft::tile::capgaps {{2 2 1 2} {2 1 2 2}}] bus
} -result {0 2 1 2 0}

test tile.cap.centroid_routine {capcentroid agrees with the figure worked here, for both capacitors of 1:3} -body {
    set g [dict get [cap {2 6} 1] grid]
    list [ft::tile::capcentroid $g 1] [ft::tile::capcentroid $g 2] [catch {ft::tile::capcentroid $g 3}]
} -result {{2.0 1.0} {2.0 1.0} 1}

# TCLSH

test tile.tclsh {tile.tcl runs in tclsh, which has no Magic command, and tiles 1:1:2 of W 4 and a 1:3 cap array there as here} -body {
    set script [file join [tcltest::temporaryDirectory] tile_tclsh.tcl]
    set h [open $script w]
    puts $h [list source [file join $root tcl fathomtile tile.tcl]]
    puts $h [list set leaf [leafof pfet_g5v0d10v5 2]]
    puts $h {puts [info commands box]}
    puts $h {puts [dict get [ft::tile::mirror 1:1:2 4 $leaf] order]}
    puts $h {puts [catch {ft::tile::mirror 1:1:1:1:1:1:1:1:1 4 $leaf}]}
    puts $h {puts [dict get [ft::tile::caparray {2 6} 1] grid]}
    close $h
    split [exec [auto_execok tclsh] $script] \n
} -result {{} {3 1 2 3 3 2 1 3} 1 {{2 2 1 2} {2 1 2 2}}}
