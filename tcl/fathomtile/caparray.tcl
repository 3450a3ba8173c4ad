namespace eval ft {
    # option      default   allowed           meaning
    variable caparray_options {
        -unit     {required {kit units}    {the unit capacitor, by its name in the kit record}}
        -n        {required {count 1 1024} {units of the array, dummies not counted}}
        -centroid {0        flag           {every capacitor's units centred on the array's centre}}
        -ratio    {{}       ratio          {two capacitors sharing the units in this ratio, R1:R2 (5:1)}}
        -dummies  {0        {count 0 1}    {rings of dummy units around the array}}
    }
}

# ft::caparray NAME -unit U -n N ?-centroid? ?-ratio R1:R2? ?-dummies 1?
proc ft::caparray {args} {
    variable caparray_options
    set kit [Kit ft::caparray]
    set name [CellName ft::caparray $caparray_options $args]
    set options [Options ft::caparray $caparray_options $kit [lrange $args 1 end]]
    CheckNewName ft::caparray $name
    set unit [dict get $options -unit]
    set ratio [dict get $options -ratio]
    set dummies [dict get $options -dummies]

    # grid and order
    if {[catch {
        set counts [ft::tile::capcounts [dict get $options -n] $ratio]
        set tiling [ft::tile::caparray $counts [dict get $options -centroid]]
    } msg]} {
        error "ft::caparray: $msg"
    }

    # leaves, the unit and its dummy
    set leaves [list [list ${unit}_unit unit [list units $unit]]]
    if {$dummies} {
        lappend leaves [list ${unit}_unit_dummy unit_dummy [list units $unit]]
    }
    foreach item $leaves {
        LeafFile ft::caparray [lindex $item 0]
    }
    set loaded [CheckLeaves ft::caparray $leaves]

    set grid [dict get $tiling grid]
    set columns [dict get $tiling columns]
    set rows [dict get $tiling rows]
    set ring [expr {$dummies ? 2 * ($columns + $rows) + 4 : 0}]
    Build ft::caparray $name {
        DrawCapArray $kit $unit $grid $dummies
        Property ft_kind caparray
        Property ft_unit $unit
        Property ft_n [dict get $options -n]
        Property ft_ratio [expr {$ratio eq "" ? "" : [join [ft::tile::ratio $ratio] :]}]
        Property ft_counts $counts
        Property ft_centroid [dict get $options -centroid]
        Property ft_grid "$columns $rows"
        Property ft_order [join [lmap row $grid {join $row {}}] /]
        Property ft_holes [dict get $tiling holes]
        Property ft_dummies $ring
    } $loaded
}

# Draws the array into the edit cell: the unit leaves on the grid (a ring of dummies around it
# when DUMMIES is 1), the bottom plate's metal3 over the whole grid, and the top plates' metal4:
# a stub from each unit's strip to the bus in its gap, vertical buses in the gaps, and a join
# bus for each capacitor, capacitor 1 (or the only one) above the grid and capacitor 2 below.
# The cell's lower left corner is its origin.
proc ft::DrawCapArray {kit unit grid dummies} {
    set record [dict get $kit units $unit]
    set pitch [U [dict get $record pitch]]
    set strip_y [U [dict get $record strip_y]]
    set strip_half [expr {[U [dict get $record strip_w]] / 2}]
    set inset [U [dict get $record strip_inset]]
    set bus_half [expr {[U [dict get $record bus_w]] / 2}]
    set join_w [U [dict get $record join_w]]
    set space [U [dict get $record space]]
    set edge [U [dict get $record edge]]
    set bottom [dict get $record bottom]
    set top [dict get $record top]

    # gaps and their buses
    set gaps [ft::tile::capgaps $grid]
    set bus [dict get $gaps bus]
    set columns [llength [lindex $grid 0]]
    set rows [llength $grid]
    set two [expr {2 in $bus}]
    set full_columns [expr {$columns + 2 * $dummies}]
    set full_rows [expr {$rows + 2 * $dummies}]

    # origin
    # An outer gap that carries a bus gets a band of metal3 outside it, so that its bus lies over
    # the bottom plate as every inner one does. With a ring of dummies no gap of the grid is outer.
    set left [expr {[lindex $bus 0] != 0 && !$dummies ? $edge : 0}]
    set right [expr {[lindex $bus end] != 0 && !$dummies ? $edge : 0}]
    set below [expr {$two ? $space + $join_w : 0}]
    set x0 $left
    set y0 $below
    set grid_w [expr {$full_columns * $pitch}]
    set grid_h [expr {$full_rows * $pitch}]
    set width [expr {$left + $grid_w + $right}]
    set height [expr {$below + $grid_h + $space + $join_w}]

    # units and dummies
    for {set row 0} {$row < $full_rows} {incr row} {
        for {set col 0} {$col < $full_columns} {incr col} {
            set x [expr {$x0 + $col * $pitch}]
            set y [expr {$y0 + $row * $pitch}]
            set inner_col [expr {$col - $dummies}]
            set inner_row [expr {$row - $dummies}]
            if {$inner_col < 0 || $inner_col >= $columns || $inner_row < 0 || $inner_row >= $rows} {
                Place ${unit}_unit_dummy $x $y
            } elseif {[lindex $grid $inner_row $inner_col] != 0} {
                Place ${unit}_unit $x $y
            }
        }
    }

    # bottom plate
    Paint $bottom [expr {$x0 - $left}] $y0 [expr {$x0 + $grid_w + $right}] [expr {$y0 + $grid_h}]

    # stubs
    set row 0
    foreach gap_row [dict get $gaps gap] {
        set col 0
        foreach gap $gap_row {
            if {$gap >= 0} {
                set x [expr {$x0 + ($col + $dummies) * $pitch}]
                set yc [expr {$y0 + ($row + $dummies) * $pitch + $strip_y}]
                if {$gap == $col} {
                    Paint $top [expr {$x - $bus_half}] [expr {$yc - $strip_half}] [expr {$x + $inset}] [expr {$yc + $strip_half}]
                } else {
                    Paint $top [expr {$x + $pitch - $inset}] [expr {$yc - $strip_half}] [expr {$x + $pitch + $bus_half}] [expr {$yc + $strip_half}]
                }
            }
            incr col
        }
        incr row
    }

    # buses
    # Capacitor 1's buses run from the grid's foot up to its join above the grid, capacitor 2's
    # from its join below the grid up to the grid's top, so that neither meets the other's join.
    set join_top [expr {$y0 + $grid_h + $space}]
    set join_bottom [expr {$y0 - $space - $join_w}]
    set reach {1 {} 2 {}}
    set gap 0
    foreach capacitor $bus {
        if {$capacitor != 0} {
            set xc [expr {$x0 + ($gap + $dummies) * $pitch}]
            if {$capacitor == 1} {
                Paint $top [expr {$xc - $bus_half}] $y0 [expr {$xc + $bus_half}] [expr {$join_top + $join_w}]
            } else {
                Paint $top [expr {$xc - $bus_half}] $join_bottom [expr {$xc + $bus_half}] [expr {$y0 + $grid_h}]
            }
            dict set reach $capacitor [expr {$xc + $bus_half}]
        }
        incr gap
    }
    # The join buses run the cell's whole width, so that each top plate reaches both side edges.
    Paint $top 0 $join_top $width [expr {$join_top + $join_w}]
    if {$two} {
        Paint $top 0 $join_bottom $width [expr {$join_bottom + $join_w}]
    }

    # PORTS
    # The top plates first, as LVS wants a MIM: top (or top1 and top2) on the join buses and
    # bottom on the metal3, each labelled at both side edges, so that a router can take the
    # end that faces the channel.
    set port_length [U 0.5]
    set ports {}
    set right [expr {$width - $port_length}]
    if {$two} {
        set tops [list top1 $join_top top2 $join_bottom]
    } else {
        set tops [list top $join_top]
    }
    set i 0
    foreach {net y} $tops {
        incr i
        foreach x0 [list 0 $right] {
            lappend ports [Port $net $i $top $x0 $y [expr {$x0 + $port_length}] [expr {$y + $join_w}]]
        }
    }
    incr i
    foreach x0 [list 0 $right] {
        lappend ports [Port bottom $i $bottom $x0 $y0 [expr {$x0 + $port_length}] [expr {$y0 + $port_length}]]
    }

    Property FIXED_BBOX "0 0 $width $height"
    Property ft_ports $ports
}

# CHECK
# The reader of ft::check for a cap array.

# Checks cap array CELL (its PROPERTIES) in the extracted TREE: its ports, each capacitor's
# centroid offset from the group's, the units of each capacitor and the dummy units. Returns a
# dict: line, reasons, centroid ("" for an array of one capacitor), units (capacitor -> count),
# dummies, breaches.
proc ft::CheckCapArray {kit tree cell properties tol} {
    NeedProperties $cell $properties {ft_unit ft_ports FIXED_BBOX}
    WholeProperties $cell $properties {ft_n ft_counts ft_grid ft_dummies}
    set unit [dict get $properties ft_unit]
    if {![dict exists $kit units $unit]} {
        error "ft::check: primitive $cell is made of unit '$unit', which kit [dict get $kit name] does not know"
    }
    set counts [dict get $properties ft_counts]
    set sum [tcl::mathop::+ {*}$counts]
    if {[llength $counts] > 2 || $sum != [dict get $properties ft_n]} {
        error "ft::check: primitive $cell has ft_counts '$counts' and ft_n [dict get $properties ft_n]:\
               one or two capacitors whose units add up to ft_n"
    }
    if {[llength [dict get $properties ft_grid]] != 2} {
        error "ft::check: primitive $cell has ft_grid '[dict get $properties ft_grid]', not its columns and rows"
    }
    lassign [dict get $properties ft_grid] columns rows
    set ring [expr {($columns + 2) * ($rows + 2) - $columns * $rows}]
    set expected [dict get $properties ft_dummies]
    if {$expected != 0 && $expected != $ring} {
        error "ft::check: primitive $cell has ft_dummies $expected, which is neither 0 nor the\
               ($columns + 2)($rows + 2) - $columns x $rows = $ring units of a ring around its grid"
    }
    set tops [expr {[llength $counts] == 1 ? {top} : {top1 top2}}]
    set ports [dict keys [CheckPortRecords $cell $properties [concat $tops bottom]]]

    # units
    set record [dict get $kit units $unit]
    set model [dict get $record model]
    set instances [Instances $tree $cell]
    set nets [CheckNets $tree $cell $instances $ports]
    CheckTerminals $tree $cell $ports
    set units [ArrayDevices $kit $tree $cell $instances $nets csubckt $model [dict get $record plate_layer]]
    set units [lmap u $units {
        dict set u dummy [PlatesShorted $u]
        dict set u point [list [expr {[dict get $u x] + 1}] [expr {[dict get $u y] + 1}]]
    }]
    set breaches [PortBreaches $nets $ports {} {} "" ""]
    set active [lmap u $units {expr {[dict get $u dummy] ? [continue] : $u}}]
    if {![llength $active]} {
        if {![llength $breaches]} {
            error "ft::check: primitive $cell holds no unit of $model that is not a dummy"
        }
        return [dict create line "$cell (caparray): no unit that is not a dummy; ports [join $breaches {, }]" \
                    reasons [list "ports ($cell: [join $breaches {, }])"] centroid "" units {} dummies 0 \
                    breaches $breaches]
    }
    set sizes [lsort -unique [lmap u $active {list [dict get $u w] [dict get $u l]}]]
    if {[llength $sizes] > 1} {
        error "ft::check: primitive $cell holds units of [llength $sizes] sizes that are not dummies\
               (w l: [join $sizes {, }]); the centroids are read from one corner of each plate, which\
               needs units of one size"
    }

    # capacitors, by their top plate's net
    set bottom [NetName $nets bottom]
    set dummies 0
    set found {}
    set stray 0
    set units [lmap u $units {
        if {[dict get $u dummy]} {
            incr dummies
            dict set u device ""
        } else {
            dict set u device [dict get $u gate]
            dict incr found [dict get $u gate]
            if {[dict get $u terminals] ne [list $bottom]} { incr stray }
        }
        set u
    }]

    # report
    if {[llength $tops] == 1} {
        set centroid ""
        set text "centroid: one capacitor ($tops), so no centroid to compare"
        set reasons {}
    } else {
        set centroid [Offsets $units]
        lassign [CentroidReport $cell $centroid $tol] text reasons
    }
    set parts {}
    foreach top $tops count $counts {
        set n [expr {[dict exists $found $top] ? [dict get $found $top] : 0}]
        lappend parts "$top $n of $count"
        if {$n != $count} {
            lappend reasons "units ($cell: $top has $n, ft_counts $count)"
        }
    }
    dict for {net n} $found {
        if {$net ni $tops} {
            lappend parts "$net $n"
            lappend reasons "units ($cell: $n on net $net, which is no top plate port)"
        }
    }
    if {$stray} {
        lappend reasons "units ($cell: $stray with the bottom plate off the net bottom)"
    }
    append text "; units [join $parts {, }]; dummy units $dummies of $expected"
    if {$dummies != $expected} {
        lappend reasons "dummies ($cell: $dummies dummy units, ft_dummies $expected)"
    }
    if {[llength $breaches]} {
        append text "; ports [join $breaches {, }]"
        lappend reasons "ports ($cell: [join $breaches {, }])"
    }
    return [dict create line "$cell (caparray): $text" reasons $reasons centroid $centroid \
                units $found dummies $dummies breaches $breaches]
}

# A unit whose top plate is on its bottom plate's net is a dummy.
proc ft::PlatesShorted {device} {
    expr {[dict get $device terminals] eq [list [dict get $device gate]]}
}
