namespace eval ft {
    # option      default   allowed           meaning
    variable resarray_options {
        -dev      {required {kit resistors} {the resistor, by its name in the kit record}}
        -w        {required size            {body width of one segment, um, a width with drawn leaves}}
        -segments {required {count 1 256}   {segments of the array, dummies not counted}}
        -series   {0        flag            {segments joined in series (the default)}}
        -parallel {0        flag            {segments joined in parallel}}
        -dummies  {0        {count 0 8}     {dummy segments at each end of the row}}
    }
}

# ft::resarray NAME -dev D -w W -segments S ?-series|-parallel? ?-dummies K?
proc ft::resarray {args} {
    variable resarray_options
    set kit [Kit ft::resarray]
    set name [CellName ft::resarray $resarray_options $args]
    set options [Options ft::resarray $resarray_options $kit [lrange $args 1 end]]
    if {[dict get $options -series] && [dict get $options -parallel]} {
        error "ft::resarray: -series and -parallel exclude each other; give one of them or neither (series)"
    }
    CheckNewName ft::resarray $name
    set dev [dict get $options -dev]
    set join [expr {[dict get $options -parallel] ? "parallel" : "series"}]
    set dummies [dict get $options -dummies]

    # leaves of the width asked
    set stem [dict get $kit resistors $dev stem]
    set family ${stem}_w[SizeName [dict get $options -w]]
    if {![file readable [LeafPath ${family}_seg]]} {
        set widths [SegmentWidths $stem]
        set drawn [expr {[llength $widths] ? "segments are drawn for $stem of W (um): [join $widths {, }]"
                                             : "no segments are drawn for $stem yet"}]
        error "ft::resarray: no leaf ${family}_seg for kit [dict get $kit name]:\
               draw [LeafPath ${family}_seg]; $drawn"
    }
    if {![dict exists $kit segments $family]} {
        error "ft::resarray: kit [dict get $kit name] has leaves $family but no geometry for them in\
               [dict get $kit file] (segments $family)"
    }
    set leaves [list [list ${family}_seg seg [list segments $family]]]
    if {$dummies} {
        lappend leaves [list ${family}_seg_dummy seg_dummy [list segments $family]]
    }
    foreach item $leaves {
        LeafFile ft::resarray [lindex $item 0]
    }

    # leaf check, the last step before drawing
    set loaded [CheckLeaves ft::resarray $leaves]

    Build ft::resarray $name {
        DrawResArray $kit $family [dict get $options -segments] $join $dummies
        Property ft_kind resarray
        Property ft_dev $dev
        Property ft_w [dict get $options -w]
        Property ft_segments [dict get $options -segments]
        Property ft_join $join
        Property ft_dummies $dummies
    } $loaded
}

# Draws the array into the edit cell: one row of segments, DUMMIES dummy segments at each end,
# the heads joined on metal1 (SERIES) or all taken to two metal2 straps (parallel), p at the
# left edge and m at the right edge.
proc ft::DrawResArray {kit family segments join dummies} {
    set record [dict get $kit segments $family]
    set route [dict get $kit route]
    set pitch [U [dict get $record pitch]]
    lassign [lmap v [dict get $record ybox] {U $v}] box_y0 box_y1
    lassign [lmap v [dict get $record head_x] {U $v}] head_x0 head_x1
    set heads [dict create p [lmap v [dict get $record p_head] {U $v}] m [lmap v [dict get $record m_head] {U $v}]]
    set metal [dict get $route stub]
    set strap [dict get $route strap]
    lassign [dict get $record head_cuts] across along
    set landing [ViaCell $kit $across $along]

    # row
    set count [expr {$segments + 2 * $dummies}]
    set width [expr {$count * $pitch}]
    for {set i 0} {$i < $count} {incr i} {
        set dummy [expr {$i < $dummies || $i >= $dummies + $segments}]
        Place ${family}_[expr {$dummy ? "seg_dummy" : "seg"}] [expr {$i * $pitch}] 0
    }

    # joins
    # In series, segment k's m head meets segment k + 1's m head when k is odd (from 1) and its
    # p head when k is even, so that the chain runs up one segment and down the next.
    set first $dummies
    set last [expr {$dummies + $segments - 1}]
    if {$join eq "series"} {
        for {set k 1} {$k < $segments} {incr k} {
            lassign [dict get $heads [expr {$k % 2 ? "m" : "p"}]] y0 y1
            set x [expr {($first + $k - 1) * $pitch}]
            Paint $metal [expr {$x + $head_x1}] $y0 [expr {$x + $pitch + $head_x0}] $y1
        }
    }

    # STRAPS
    # Each strap is metal2 over its heads, from the head at the end of the row to the cell's
    # edge, on a via1 array in every head that it takes. The dummies at the left end are tied to
    # p and those at the right end to m, so that no net floats; a dummy's heads are one net in
    # its leaf, so it is a shorted device, which LVS drops.
    if {$join eq "series"} {
        set strap_heads [dict create p [list $first] m [list $last]]
        set rows [dict create p p m [expr {$segments % 2 ? "m" : "p"}]]
    } else {
        set strap_heads [dict create p {} m {}]
        for {set i $first} {$i <= $last} {incr i} {
            dict lappend strap_heads p $i
            dict lappend strap_heads m $i
        }
        set rows [dict create p p m m]
    }
    set spans {}
    foreach net {p m} {
        lassign [dict get $heads [dict get $rows $net]] y0 y1
        set yc [expr {($y0 + $y1) / 2}]
        set tied [expr {$net eq "p" ? [Sequence 0 $first] : [Sequence [expr {$last + 1}] $count]}]
        foreach i [concat $tied [dict get $strap_heads $net]] {
            Via $landing [expr {$i * $pitch + ($head_x0 + $head_x1) / 2}] $yc
        }
        # In parallel p and m have rows of their own, and each strap runs the whole width.
        if {$join eq "parallel"} {
            Paint $strap 0 $y0 $width $y1
        } elseif {$net eq "p"} {
            Paint $strap 0 $y0 [expr {[lindex [dict get $strap_heads p] end] * $pitch + $head_x1}] $y1
        } else {
            Paint $strap [expr {[lindex [dict get $strap_heads m] 0] * $pitch + $head_x0}] $y0 $width $y1
        }
        dict set spans $net [list $y0 $y1]
    }

    # PORTS
    # In parallel each port is labelled at both ends of its strap, so that a router can take
    # the end that faces the port's partner. In series p is at the left and m at the right,
    # the two ends of the chain, and with an even count both straps share the p row.
    set port_length [U 0.5]
    set right [expr {$width - $port_length}]
    set ports {}
    foreach net {p m} i {1 2} {
        lassign [dict get $spans $net] y0 y1
        if {$join eq "parallel"} {
            set ends [list 0 $right]
        } else {
            set ends [expr {$net eq "p" ? 0 : $right}]
        }
        foreach x0 $ends {
            lappend ports [Port $net $i $strap $x0 $y0 [expr {$x0 + $port_length}] $y1]
        }
    }

    Property FIXED_BBOX "0 $box_y0 $width $box_y1"
    Property ft_ports $ports
}

# The whole numbers from FROM up to TO, TO left out.
proc ft::Sequence {from to} {
    set out {}
    for {set i $from} {$i < $to} {incr i} { lappend out $i }
    return $out
}

# CHECK
# The reader of ft::check for a resistor array.

# Checks resistor array CELL (its PROPERTIES) in the extracted TREE: its ports, the segments,
# not counting dummies, and the dummies at each end of the row. Returns a dict: line, reasons,
# segments, ends {left right}, breaches.
proc ft::CheckResArray {kit tree cell properties tol} {
    NeedProperties $cell $properties {ft_dev ft_w ft_join ft_ports FIXED_BBOX}
    WholeProperties $cell $properties {ft_segments ft_dummies}
    set dev [dict get $properties ft_dev]
    if {![dict exists $kit resistors $dev]} {
        error "ft::check: primitive $cell is made of '$dev', which kit [dict get $kit name] does not know"
    }
    set stem [dict get $kit resistors $dev stem]
    if {[catch {string cat ${stem}_w[SizeName [dict get $properties ft_w]]} name]
        || ![dict exists $kit segments $name]} {
        error "ft::check: primitive $cell has ft_w '[dict get $properties ft_w]', which names no segment\
               family of $stem in kit [dict get $kit name]"
    }
    set ports [dict keys [CheckPortRecords $cell $properties {p m}]]

    # segments
    set model [dict get $kit resistors $dev model]
    set instances [Instances $tree $cell]
    set nets [CheckNets $tree $cell $instances $ports]
    CheckTerminals $tree $cell $ports
    set segments [ArrayDevices $kit $tree $cell $instances $nets rsubckt $model \
                      [dict get $kit segments $name body_layer]]
    set segments [lmap s $segments { dict set s dummy [EndsShorted $s] }]
    set breaches [PortBreaches $nets $ports {} {} "" ""]
    if {![llength [lmap s $segments {expr {[dict get $s dummy] ? [continue] : 1}}]]} {
        if {![llength $breaches]} {
            error "ft::check: primitive $cell holds no segment of $model that is not a dummy"
        }
        return [dict create line "$cell (resarray): no segment that is not a dummy; ports [join $breaches {, }]" \
                    reasons [list "ports ($cell: [join $breaches {, }])"] segments 0 ends {} breaches $breaches]
    }

    # ends, along the row from the left
    set flags [lmap s [lsort -integer -index 0 [lmap s $segments {list [dict get $s x] [dict get $s dummy]}]] {lindex $s 1}]
    set ends {}
    foreach order [list $flags [lreverse $flags]] {
        set run 0
        foreach flag $order {
            if {!$flag} break
            incr run
        }
        lappend ends $run
    }
    set active [llength [lsearch -all -exact $flags 0]]

    # report
    set reasons {}
    set expected [dict get $properties ft_segments]
    set dummies [dict get $properties ft_dummies]
    if {$active != $expected} {
        lappend reasons "segments ($cell: $active segments, ft_segments $expected)"
    }
    foreach side {left right} count $ends {
        if {$count != $dummies} {
            lappend reasons "dummies ($cell: $side end has $count, ft_dummies $dummies)"
        }
    }
    set text "segments $active of $expected ([dict get $properties ft_join]); dummies at the ends\
              (left right) [join $ends { }] of $dummies"
    if {[llength $breaches]} {
        append text "; ports [join $breaches {, }]"
        lappend reasons "ports ($cell: [join $breaches {, }])"
    }
    return [dict create line "$cell (resarray): $text" reasons $reasons segments $active ends $ends \
                breaches $breaches]
}

# A segment whose two terminals are on one net is a dummy.
proc ft::EndsShorted {device} {
    expr {[llength [lsort -unique [dict get $device terminals]]] == 1}
}
