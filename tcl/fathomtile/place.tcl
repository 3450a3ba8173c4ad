namespace eval ft {
    # option    default allowed meaning
    variable place_options {
        -cell   {""     name    {the top cell; without it ft_placed, which ft::write CELL renames to CELL}}
        -rows   {""     rows    {rows of primitive names from the bottom up; default one row in the order of LIST}}
        -mirror {""     names   {blocks flipped about their own vertical axis}}
    }
    # The name that an unnamed placement holds until ft::PlacedTop gives it the caller's.
    variable unnamed ft_placed
}

# ft::place LIST ?-cell NAME? ?-rows {ROW ROW ...}? ?-mirror {NAME ...}?
# Every block (a primitive with its ring, if it has one) is an instance named after the primitive.
proc ft::place {args} {
    variable place_options
    variable unnamed
    set kit [Kit ft::place]
    set list [lindex $args 0]
    if {![llength $args] || [string match -* $list]} {
        error "ft::place: the list of primitives is missing\n[PlaceUsage]"
    }
    set options [Options ft::place $place_options $kit [lrange $args 1 end]]
    set floor [dict get $kit place]
    if {![dict size $floor]} {
        error "ft::place: kit [dict get $kit name] has no place record yet; add it to [dict get $kit file]\
               (grid, spacing, gap, channel)"
    }

    # names
    set names [NameList ft::place "the list of primitives" $list]
    if {![llength $names]} {
        error "ft::place: the list of primitives is empty; name the primitives to place, as in {inp ld cc rz}"
    }
    set rows [PlaceRows $names [dict get $options -rows]]
    set mirrored [NameList ft::place "-mirror" [dict get $options -mirror]]
    foreach name $mirrored {
        if {$name ni $names} {
            error "ft::place: -mirror names $name, which is not in the list of primitives ([join $names {, }])"
        }
    }
    set top [dict get $options -cell]
    if {$top eq ""} {
        if {[cellname list exists $unnamed] ne "0"} {
            error "ft::place: an unnamed placement ($unnamed) is in memory already; name it with\
                   ft::write CELL (or ft::PlacedTop CELL), or give this one -cell NAME"
        }
        set top $unnamed
    } else {
        CheckNewName ft::place $top
    }

    # blocks
    set boxes {}
    foreach name $names {
        dict set boxes $name [BlockBox $name]
    }

    # floorplan
    set grid [U [dict get $floor grid]]
    set gap [U [dict get $floor gap]]
    set channel [U [dict get $floor channel]]
    set lefts {}
    set widths {}
    set heights {}
    foreach row $rows {
        set x 0
        set height 0
        foreach name $row {
            lassign [dict get $boxes $name] x0 y0 x1 y1
            dict set lefts $name $x
            set right [expr {$x + $x1 - $x0}]
            set x [Snap [expr {$right + $gap}] $grid]
            set height [expr {max($height, $y1 - $y0)}]
        }
        lappend widths $right
        lappend heights $height
    }
    # Rows are centred on the widest, to the grid, so that blocks on the block's axis line up.
    set widest [tcl::mathfunc::max {*}$widths]
    set y 0
    set blocks {}
    set places {}
    set index 0
    foreach row $rows width $widths height $heights {
        set shift [expr {$grid * round(double($widest - $width) / (2 * $grid))}]
        foreach name $row {
            lassign [dict get $boxes $name] x0 y0 x1 y1
            set left [expr {[dict get $lefts $name] + $shift}]
            set box [list $left $y [expr {$left + $x1 - $x0}] [expr {$y + $y1 - $y0}]]
            set orient [expr {$name in $mirrored ? "FN" : "N"}]
            lappend places $name $box $orient
            dict set blocks $name [list row $index box [lmap v $box {Um $v}] orient $orient]
        }
        set y [Snap [expr {$y + $height + $channel}] $grid]
        incr index
    }

    # top cell
    set previous [cellname list window]
    cellname create $top
    if {[catch {
        load $top
        set outline {}
        foreach {name box orient} $places {
            PlaceBlock $name [dict get $boxes $name] $box $orient
            set outline [expr {$outline eq "" ? $box : [BoxUnion $outline $box]}]
        }
        select clear
        property FIXED_BBOX $outline
        property ft_rows $rows
        property ft_blocks $blocks
        property ft_route_grid [Um $grid]
        property ft_spacing [Um [U [dict get $floor spacing]]]
        property ft_gap [Um $gap]
        property ft_channel [Um $channel]
    } msg return_options]} {
        load $previous
        catch {cellname delete $top -noprompt}
        return -options $return_options "ft::place: $msg"
    }
    load $previous
    return $top
}

proc ft::PlaceUsage {} {
    variable place_options
    return [CommandUsage ft::place "LIST ?-cell NAME? ?-rows {ROW ...}? ?-mirror {NAME ...}?" $place_options]
}

# The usage line of COMMAND with its WORDS, and one line for each option of TABLE.
proc ft::CommandUsage {command words table} {
    set rows {}
    dict for {option entry} $table {
        lassign $entry default allowed meaning
        lappend rows [format "    %-9s %-9s %s" $option [expr {$default eq "" ? "none" : $default}] $meaning]
    }
    return [join [list "usage: $command $words" {*}$rows] \n]
}

# VALUE, a list of cell names given as WHAT, as a list; an error when it is not a list of names
# or names one twice.
proc ft::NameList {command what value} {
    if {![string is list $value]} {
        error "$command: $what is not a Tcl list of names: '$value'"
    }
    set seen {}
    foreach name $value {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "$command: $what holds '$name', which is not a cell name (a letter or '_', then letters, digits, '_')"
        }
        if {$name in $seen} {
            error "$command: $what names $name twice"
        }
        lappend seen $name
    }
    return $seen
}

# The rows of NAMES, from the bottom up: one row of NAMES in their order, or ROWS, which must
# hold every name of NAMES once and no other.
proc ft::PlaceRows {names rows} {
    if {$rows eq ""} {
        return [list $names]
    }
    if {![string is list $rows]} {
        error "ft::place: -rows is not a Tcl list of rows: '$rows'"
    }
    set seen {}
    foreach row $rows {
        if {![string is list $row] || ![llength $row]} {
            error "ft::place: -rows holds an empty row, or one that is not a list of names: '$row'"
        }
        foreach name [NameList ft::place "a row of -rows" $row] {
            if {$name in $seen} {
                error "ft::place: -rows names $name in two rows"
            }
            if {$name ni $names} {
                error "ft::place: -rows names $name, which is not in the list of primitives ([join $names {, }])"
            }
            lappend seen $name
        }
    }
    set missing {}
    foreach name $names {
        if {$name ni $seen} { lappend missing $name }
    }
    if {[llength $missing]} {
        error "ft::place: -rows leaves out [join $missing {, }] of the list of primitives; every primitive\
               of the list must sit in one row"
    }
    return [lmap row $rows {list {*}$row}]
}

# The abutment box of primitive NAME (internal units), which holds its ring when it has one.
proc ft::BlockBox {name} {
    if {[cellname list exists $name] eq "0"} {
        error "ft::place: no primitive named $name; build it first with ft::pair, ft::mirror,\
               ft::caparray or ft::resarray"
    }
    set properties [PropertiesOf $name]
    if {![dict exists $properties ft_kind]} {
        error "ft::place: $name is not a fathom-tile primitive (it has no ft_kind)"
    }
    if {[dict get $properties ft_kind] eq "ring"} {
        error "ft::place: $name is a guard ring; place the primitive that holds it"
    }
    if {![dict exists $properties FIXED_BBOX]} {
        error "ft::place: primitive $name has no abutment box (FIXED_BBOX)"
    }
    set box [dict get $properties FIXED_BBOX]
    if {![string is list $box] || [llength $box] != 4
        || [llength [lsearch -all -not -regexp $box {^-?[0-9]+$}]]} {
        error "ft::place: primitive $name has an abutment box that does not read as four numbers: '$box'"
    }
    return [lmap v $box {expr {$v}}]
}

# The properties of CELL as a dict, read without loading it. Only the keys that the cell has are
# read one by one, because Magic prints a message for every key that a cell lacks.
proc ft::PropertiesOf {cell} {
    set properties {}
    foreach entry [cellname property $cell] {
        set key [lindex $entry 0]
        dict set properties $key [cellname property $cell $key]
    }
    return $properties
}

# VALUE rounded up to the next multiple of GRID (internal units, VALUE at least 0).
proc ft::Snap {value grid} {
    return [expr {($value + $grid - 1) / $grid * $grid}]
}

proc ft::BoxUnion {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

# Places primitive NAME, whose abutment box is OWN, into the edit cell so that its box covers
# BOX, flipped about its vertical axis when ORIENT is FN, and names the instance NAME.
proc ft::PlaceBlock {name own box orient} {
    lassign $own x0 y0 x1 y1
    lassign $box left bottom
    if {$orient eq "FN"} {
        getcell $name child $x1 $y0 parent $left $bottom h
    } else {
        getcell $name child $x0 $y0 parent $left $bottom
    }
    set selected [lindex [what -list] 2]
    if {[llength $selected] != 1 || [lindex $selected 0 1] ne $name} {
        error "Magic placed no $name at $left $bottom"
    }
    identify $name
    if {[lindex [what -list] 2 0 0] ne $name} {
        error "Magic did not name the instance of $name '$name'"
    }
}

# CELL for COMMAND (ft::write, ft::check): when no cell CELL is in memory and an unnamed
# placement is, the placement is renamed CELL. Returns CELL.
proc ft::PlacedTop {cell {command ft::place}} {
    variable unnamed
    if {[cellname list exists $cell] ne "0" || [cellname list exists $unnamed] eq "0"} {
        return $cell
    }
    CheckNewName $command $cell
    cellname rename $unnamed $cell
    if {[cellname list exists $cell] eq "0"} {
        error "$command: Magic did not rename the unnamed placement $unnamed to $cell"
    }
    return $cell
}
