namespace eval ft {
    # option     default   allowed          meaning
    variable mirror_options {
        -dev     {required {kit devices}  {the device, by its name in the kit record}}
        -w       {required size           {width of one unit of the ratio, um (device i is Ri x W wide): two fingers of W/2, or four of W/4 where units split}}
        -l       {required size           {gate length, um, a length with drawn leaves}}
        -ratio   {required ratio          {units of each device joined by ':', 1 to 8 devices (1:1:2)}}
        -dummies {1        {count 0 8}    {dummy fingers at each end of the row}}
    }
}

# ft::mirror NAME -dev D -w W -l L -ratio R1:R2:... ?-dummies K?
proc ft::mirror {args} {
    variable mirror_options
    set kit [Kit ft::mirror]
    set name [CellName ft::mirror $mirror_options $args]
    set options [Options ft::mirror $mirror_options $kit [lrange $args 1 end]]
    CheckNewName ft::mirror $name
    set dev [dict get $options -dev]
    set dummies [dict get $options -dummies]
    set stem [dict get $kit devices $dev stem]
    set length [SizeName [dict get $options -l]]

    # split and order
    set leaf [list apply {{stem length width} {
        ft::LeafPath ${stem}_w[ft::SizeName $width]_l${length}_finger
    }} $stem $length]
    if {[catch {ft::tile::mirror [dict get $options -ratio] [dict get $options -w] $leaf} tiling]} {
        if {[string match "*; draw *" $tiling]} {
            set sizes [LeafSizes $stem]
            append tiling [expr {[llength $sizes] ? "; leaves are drawn for $stem (W x L, um): [join $sizes {, }]"
                                                   : "; no leaves are drawn for $stem yet"}]
        }
        error "ft::mirror: $tiling"
    }

    # leaves of the finger width
    set family ${stem}_w[SizeName [dict get $tiling finger_w]]_l$length
    foreach part {dummy end} {
        LeafFile ft::mirror ${family}_$part
    }
    if {![dict exists $kit mos $family]} {
        error "ft::mirror: kit [dict get $kit name] has leaves $family but no geometry for them in\
               [dict get $kit file] (mos $family)"
    }
    set tap [dict get $kit devices $dev tap]
    LeafFile ft::mirror [dict get $kit taps $tap strip]

    # leaf check, the last step before drawing
    set leaves {}
    foreach part {finger dummy end} {
        lappend leaves [list ${family}_$part $part [list mos $family]]
    }
    lappend leaves [list [dict get $kit taps $tap strip] strip [list taps $tap]]
    set loaded [CheckLeaves ft::mirror $leaves]

    set fingers [dict get $tiling fingers]
    Build ft::mirror $name {
        DrawMirror $kit $family $tap $tiling $dummies
        Property ft_kind mirror
        Property ft_ratio [join [ft::tile::ratio [dict get $options -ratio]] :]
        Property ft_dummies $dummies
        Property ft_split [dict get $tiling split]
        Property ft_fingers $fingers
        Property ft_order [dict get $tiling order]
        Property ft_dev $dev
        Property ft_w [dict get $options -w]
        Property ft_l [dict get $options -l]
        Property ft_finger_w [dict get $tiling finger_w]
    } $loaded
}

# Draws the mirror into the edit cell: one upright row over its source/drain channel, the tap
# strip below the channel.
proc ft::DrawMirror {kit family tap tiling dummies} {
    set devices [llength [dict get $tiling fingers]]
    set mos [dict get $kit mos $family]
    set route [dict get $kit route]
    set strip [dict get $kit taps $tap]

    # leaf geometry
    set pitch [U [dict get $mos pitch]]
    set end [U [dict get $mos end]]
    lassign [lmap v [dict get $mos ybox] {U $v}] row_y0 row_y1
    set column_x [U [dict get $mos sd_x]]
    set gate_x [U [dict get $mos g_x]]
    set strap_half [expr {[U [dict get $mos strap_w]] / 2}]
    set tracks [lmap v [dict get $mos sd_straps] {U $v}]

    # routing
    set strap_layer [dict get $route strap]
    set stub_layer [dict get $route stub]
    set cut [U [dict get $route via_size]]
    set cut_pitch [U [dict get $route via_pitch]]
    set surround [U [dict get $route via_surround]]
    set two_cuts [expr {$cut + $cut_pitch}]
    set strap_pitch [U [dict get $route strap_pitch]]
    set stub_half [expr {[U [dict get $route stub_w]] / 2}]
    set margin [U [dict get $route row_margin]]
    # A two-cut via lies across the stub, and a metal1 pad under it gives the stub's enclosure.
    set crossing [ViaCell $kit 2 1 [list $stub_layer $two_cuts [expr {$cut + 2 * $surround}]]]

    # tap strip
    set strip_height [U [dict get $strip width]]
    set strip_pitch [U [dict get $strip pitch]]
    set strip_gap [U [dict get $strip strip_gap]]
    set bridge_layer [dict get $strip bridge]
    set bridge_half [BridgeHalf $kit $strip]

    # CHANNEL
    # Nets from the row down: s nearest, because its stubs carry every finger's current, then
    # d1 ... dk. Straps past the leaf's own tracks are laid at strap_pitch below its last one,
    # and the channel grows by as much below the row.
    set nets [list s]
    for {set i 1} {$i <= $devices} {incr i} { lappend nets d$i }
    set leaf_y {}
    set i 0
    foreach net $nets {
        if {$i < [llength $tracks]} {
            dict set leaf_y $net [lindex $tracks $i]
        } else {
            dict set leaf_y $net [expr {[lindex $tracks end] - ($i - [llength $tracks] + 1) * $strap_pitch}]
        }
        incr i
    }
    set extra [expr {max(0, [llength $nets] - [llength $tracks]) * $strap_pitch}]

    # stack
    set strip_y $strip_gap
    set origin [expr {$strip_height + 2 * $strip_gap + $extra - $row_y0}]
    set height [expr {$origin + $row_y1}]
    if {[dict get $tiling single]} {
        set gates [ft::tile::single_gates [dict get $tiling fingers] $dummies]
        set columns [ft::tile::single_columns [dict get $tiling fingers] $dummies]
    } else {
        set gates [ft::tile::mirror_gates [dict get $tiling order] $dummies]
        set columns [ft::tile::mirror_columns [dict get $tiling order] $dummies]
    }
    set row_width [expr {[llength $gates] * $pitch + $end}]
    set row_x0 $margin
    set width [expr {$row_x0 + $row_width + $margin}]

    # WELL
    # A pfet primitive is one well over its whole box, so that it is legal without a ring.
    if {[dict exists $strip well]} {
        Paint [dict get $strip well] 0 0 $width $height
    }

    # metal2 straps
    set strap_y {}
    dict for {net yc} $leaf_y {
        dict set strap_y $net [expr {$origin + $yc}]
    }
    dict set strap_y g [expr {$origin + [U [lindex [dict get $mos g_straps] 0]]}]
    dict for {net yc} $strap_y {
        Paint $strap_layer 0 [expr {$yc - $strap_half}] $width [expr {$yc + $strap_half}]
    }

    # fingers and gate vias
    set x $row_x0
    foreach device $gates {
        Place ${family}_[expr {$device == 0 ? "dummy" : "finger"}] $x $origin
        if {$device != 0} {
            Via $crossing [expr {$x + $gate_x}] [dict get $strap_y g]
        }
        incr x $pitch
    }
    Place ${family}_end $x $origin

    # column vias
    set reach [expr {$origin + [lindex $tracks end]}]
    set x $row_x0
    foreach net $columns {
        set xc [expr {$x + $column_x}]
        set yc [dict get $strap_y $net]
        if {$yc < $reach} {
            Paint $stub_layer [expr {$xc - $stub_half}] $yc [expr {$xc + $stub_half}] $reach
        }
        Via $crossing $xc $yc
        incr x $pitch
    }

    # TAP STRIP
    # Tied to both side edges, where a guard ring meets it, by local interconnect and by a metal2
    # bridge that lands on the strip's metal1, as in the pair.
    set strip_x0 [DrawStrip $kit $strip $strip_y $row_x0 $row_width $width]
    set yc [expr {$strip_y + $strip_height / 2}]

    # PORTS
    # Every port is labelled at both ends of its strap (b on both ends of the strip's bridge),
    # so that a router can take the end that faces the port's partner. A strap's resistance
    # from one end to a unit grows with the unit's distance, so its mean over a device's fingers
    # is set by the device's centroid, which is the same for every device.
    set port_length [U 0.5]
    set i 0
    set ports {}
    foreach net [list g s b {*}[lrange $nets 1 end]] {
        incr i
        if {$net eq "b"} {
            set layer $bridge_layer
            set y0 [expr {$yc - $bridge_half}]
            set y1 [expr {$yc + $bridge_half}]
        } else {
            set layer $strap_layer
            set y0 [expr {[dict get $strap_y $net] - $strap_half}]
            set y1 [expr {[dict get $strap_y $net] + $strap_half}]
        }
        foreach x0 [list 0 [expr {$width - $port_length}]] {
            lappend ports [Port $net $i $layer $x0 $y0 [expr {$x0 + $port_length}] $y1]
        }
    }

    Property FIXED_BBOX "0 0 $width $height"
    Property ft_ports $ports
    Property ft_ties [list [Um $strip_y] [Um [expr {$strip_y + $strip_height}]]]
}

# CHECK
# The reader of ft::check for a mirror. The group of fingers is read as for a pair (CheckGroup
# in pair.tcl).

# Checks mirror CELL (its PROPERTIES) in the extracted TREE: a group whose drain ports are d1 to
# dk, one for each device of ft_ratio, tiled of fingers of the width ft_finger_w.
proc ft::CheckMirror {kit tree cell properties tol} {
    NeedProperties $cell $properties {ft_ratio}
    set count [llength [split [dict get $properties ft_ratio] :]]
    set drains {}
    for {set i 1} {$i <= $count} {incr i} { lappend drains d$i }
    CheckGroup $kit $tree $cell $properties $tol ft_finger_w $drains
}
