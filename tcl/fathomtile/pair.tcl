namespace eval ft {
    # option     default   allowed          meaning
    variable pair_options {
        -dev     {required {kit devices}  {the device, by its name in the kit record}}
        -w       {required size           {gate width of one finger, um (a device is W x fingers wide), a width with drawn leaves}}
        -l       {required size           {gate length, um, a length with drawn leaves}}
        -fingers {required {count 1 1024} {gate fingers of each device}}
        -pattern {required pattern        {rows of A and B units separated by /, top row first}}
        -dummies {1        {count 0 8}    {dummy fingers at each end of each row}}
    }
}

# ft::pair NAME -dev D -w W -l L -fingers N -pattern P ?-dummies K?
proc ft::pair {args} {
    variable pair_options
    set kit [Kit ft::pair]
    set name [CellName ft::pair $pair_options $args]
    set options [Options ft::pair $pair_options $kit [lrange $args 1 end]]
    CheckNewName ft::pair $name
    set dev [dict get $options -dev]
    set dummies [dict get $options -dummies]

    # leaves of the size asked
    set stem [dict get $kit devices $dev stem]
    set family ${stem}_w[SizeName [dict get $options -w]]_l[SizeName [dict get $options -l]]
    if {![file readable [LeafPath ${family}_finger]]} {
        set sizes [LeafSizes $stem]
        set drawn [expr {[llength $sizes] ? "leaves are drawn for $stem (W x L, um): [join $sizes {, }]"
                                            : "no leaves are drawn for $stem yet"}]
        error "ft::pair: no leaf ${family}_finger for kit [dict get $kit name]:\
               draw [LeafPath ${family}_finger]; $drawn"
    }
    foreach part {dummy end} {
        LeafFile ft::pair ${family}_$part
    }
    if {![dict exists $kit mos $family]} {
        error "ft::pair: kit [dict get $kit name] has leaves $family but no geometry for them in\
               [dict get $kit file] (mos $family)"
    }
    set tap [dict get $kit devices $dev tap]
    LeafFile ft::pair [dict get $kit taps $tap strip]

    if {[catch {ft::tile::rows [dict get $options -pattern] {A B} [dict get $options -fingers]} rows]} {
        error "ft::pair: $rows"
    }

    # leaf check, the last step before drawing
    set leaves {}
    foreach part {finger dummy end} {
        lappend leaves [list ${family}_$part $part [list mos $family]]
    }
    lappend leaves [list [dict get $kit taps $tap strip] strip [list taps $tap]]
    set loaded [CheckLeaves ft::pair $leaves]

    Build ft::pair $name {
        DrawPair $kit $family $tap $rows $dummies
        Property ft_kind pair
        Property ft_pattern [dict get $options -pattern]
        Property ft_dummies $dummies
        Property ft_fingers [dict get $options -fingers]
        Property ft_split 0
        Property ft_dev $dev
        Property ft_w [dict get $options -w]
        Property ft_l [dict get $options -l]
    } $loaded
}

# Draws the pair into the edit cell: rows from the bottom up, the first pattern row on top.
# Rows alternate in orientation, so that two rows face each other across a shared tap strip
# with their source/drain channels, and their gate channels face outwards.
proc ft::DrawPair {kit family tap rows dummies} {
    set mos [dict get $kit mos $family]
    set route [dict get $kit route]
    set strip [dict get $kit taps $tap]

    # leaf geometry
    set pitch [U [dict get $mos pitch]]
    set end [U [dict get $mos end]]
    lassign [lmap v [dict get $mos ybox] {U $v}] row_y0 row_y1
    set row_height [expr {$row_y1 - $row_y0}]
    set column_x [U [dict get $mos sd_x]]
    set gate_x [U [dict get $mos g_x]]
    set strap_half [expr {[U [dict get $mos strap_w]] / 2}]

    # routing
    set strap_layer [dict get $route strap]
    set spine_layer [dict get $route spine]
    set stub_layer [dict get $route stub]
    set spine_width [U [dict get $route spine_w]]
    set spine_space [U [dict get $route spine_space]]
    set spine_gap [U [dict get $route spine_gap]]
    set edge [U [dict get $route edge]]
    set cut [U [dict get $route via_size]]
    set cut_pitch [U [dict get $route via_pitch]]
    set surround [U [dict get $route via_surround]]
    set two_cuts [expr {$cut + $cut_pitch}]
    # A two-cut via lies across the stub, and a metal1 pad under it gives the stub's enclosure,
    # because the stub (0.29 um) is narrower than the via.
    set crossing [ViaCell $kit 2 1 [list $stub_layer $two_cuts [expr {$cut + 2 * $surround}]]]
    # A spine's via stands along the spine, so a metal2 pad taller than the strap encloses it,
    # and the spine runs on past the outer straps by as much.
    set pad_half [expr {$two_cuts / 2 + $surround}]
    set spine_via [ViaCell $kit 1 2 [list $strap_layer $spine_width [expr {2 * $pad_half}]]]

    # tap strip
    set strip_height [U [dict get $strip width]]
    set strip_pitch [U [dict get $strip pitch]]
    set strip_gap [U [dict get $strip strip_gap]]

    # SPINES
    # Three spines a side, inner to outer: s, da, ga on the left and s, db, gb on the right.
    set nrows [llength $rows]
    set ngates [string length [ft::tile::gates [lindex $rows 0] $dummies]]
    set row_width [expr {$ngates * $pitch + $end}]
    set side_width [expr {3 * $spine_width + 2 * $spine_space + $spine_gap}]
    set row_x0 [expr {$edge + $side_width}]
    set row_x1 [expr {$row_x0 + $row_width}]
    set width [expr {$row_x1 + $side_width + $edge}]
    set spines {}
    foreach net {s da ga} i {0 1 2} {
        set x [expr {$row_x0 - $spine_gap - $spine_width - $i * ($spine_width + $spine_space)}]
        lappend spines [list $net $x [expr {$x + $spine_width}]]
    }
    foreach net {s db gb} i {0 1 2} {
        set x [expr {$row_x1 + $spine_gap + $i * ($spine_width + $spine_space)}]
        lappend spines [list $net $x [expr {$x + $spine_width}]]
    }

    # ROWS
    # Pattern row j (0 = top) is upright when j is even; the stack is built from the bottom.
    set y 0
    set strips {}
    set straps {}
    for {set j [expr {$nrows - 1}]} {$j >= 0} {incr j -1} {
        set upright [expr {$j % 2 == 0}]

        # An upright row has its source/drain channel below: it needs a strip there, shared
        # with the row below if that one is flipped (its channel faces up).
        if {$upright} {
            lappend strips [expr {$y + $strip_gap}]
            incr y [expr {$strip_height + 2 * $strip_gap}]
        }

        # leaf to cell y
        if {$upright} {
            set origin [expr {$y - $row_y0}]
            set ymap [list apply {{origin v} {expr {$origin + $v}}} $origin]
        } else {
            set origin [expr {$y + $row_y1}]
            set ymap [list apply {{origin v} {expr {$origin - $v}}} $origin]
        }

        # metal2 straps
        set sd_nets [expr {$upright ? {da s db} : {db s da}}]
        set gate_nets [expr {$upright ? {ga gb} : {gb ga}}]
        set sd_y {}
        foreach net $sd_nets c [dict get $mos sd_straps] {
            dict set sd_y $net [{*}$ymap [U $c]]
        }
        set gate_y {}
        foreach net $gate_nets c [dict get $mos g_straps] {
            dict set gate_y $net [{*}$ymap [U $c]]
        }
        dict for {net yc} [dict merge $sd_y $gate_y] {
            dict lappend straps $net $yc
            Paint $strap_layer 0 [expr {$yc - $strap_half}] $width [expr {$yc + $strap_half}]
        }

        # fingers and gate vias
        set orient [expr {$upright ? "" : "v"}]
        set gates [ft::tile::gates [lindex $rows $j] $dummies]
        set columns [ft::tile::columns [lindex $rows $j] $dummies]
        set x $row_x0
        foreach letter [split $gates {}] {
            Place ${family}_[expr {$letter eq "D" ? "dummy" : "finger"}] $x $origin $orient
            if {$letter ne "D"} {
                set xc [expr {$x + $gate_x}]
                Via $crossing $xc [dict get $gate_y g[string tolower $letter]]
            }
            incr x $pitch
        }
        Place ${family}_end $x $origin $orient

        # column vias
        set x $row_x0
        foreach c $columns {
            set net [expr {$c eq "S" ? "s" : "d[string tolower $c]"}]
            Via $crossing [expr {$x + $column_x}] [dict get $sd_y $net]
            incr x $pitch
        }
        incr y $row_height

        # A flipped row on top (its channel faces up) takes the strip above it.
        if {!$upright && $j == 0} {
            lappend strips [expr {$y + $strip_gap}]
            incr y [expr {$strip_height + 2 * $strip_gap}]
        }
    }
    set height $y

    # spine vias
    foreach spine $spines {
        lassign $spine net x0 x1
        set ys [lsort -integer [dict get $straps $net]]
        Paint $spine_layer $x0 [expr {[lindex $ys 0] - $pad_half}] $x1 [expr {[lindex $ys end] + $pad_half}]
        set xc [expr {($x0 + $x1) / 2}]
        foreach yc $ys {
            Via $spine_via $xc $yc
        }
    }

    # TAP STRIPS
    # Each strip is tied to both side edges of the cell, where a guard ring meets it, by local
    # interconnect under the spines and by a metal2 bridge over them. The spines cross the strip
    # band on metal1, so the strip's metal1 cannot run out to the ring itself.
    foreach ys $strips {
        set strip_x0 [DrawStrip $kit $strip $ys $row_x0 $row_width $width]
    }

    # PORTS
    # The pair is close to symmetric under a half turn that swaps A and B, so da and ga sit at
    # the left edge on their top straps and db and gb at the right edge on their bottom straps,
    # where the half turn puts them. The common source s is on the left with da; b is on the
    # first strip.
    set port_length [U 0.5]
    set i 0
    set ports {}
    foreach net {da db ga gb s} {
        set ys [lsort -integer [dict get $straps $net]]
        if {$net in {db gb}} {
            set yc [lindex $ys 0]
            set x0 [expr {$width - $port_length}]
            set x1 $width
        } else {
            set yc [lindex $ys end]
            set x0 0
            set x1 $port_length
        }
        lappend ports [Port $net [incr i] $strap_layer $x0 [expr {$yc - $strap_half}] $x1 [expr {$yc + $strap_half}]]
    }
    set ys [lindex $strips 0]
    lappend ports [Port b [incr i] [dict get $strip metal] $strip_x0 $ys [expr {$strip_x0 + $strip_pitch}] [expr {$ys + $strip_height}]]

    # A pfet pair is one well over its whole box, as a mirror is, so that it is legal without a ring.
    if {[dict exists $strip well]} {
        Paint [dict get $strip well] 0 0 $width $height
    }

    Property FIXED_BBOX "0 0 $width $height"
    Property ft_ports $ports
    Property ft_ties [join [lmap ys $strips {list [Um $ys] [Um [expr {$ys + $strip_height}]]}]]
}
