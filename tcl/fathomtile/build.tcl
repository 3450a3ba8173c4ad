# DRAWING

# Every coordinate is in Magic internal units of the edit cell.
proc ft::Paint {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# A terminal: a patch of LAYER with a port label on it, numbered in the order of the ports.
# Returns its record {name index layer x0 y0 x1 y1}, lengths in um, for the property ft_ports.
proc ft::Port {name index layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
    label $name c $layer
    port make $index
    return [list $name $index $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {Um $v}]]
}

# Places LEAF with its origin at X Y (orientation "", v, h or 180) and names the instance NAME,
# or else after the leaf's kind and the lower-left corner of its abutment box in um, '.' and '-'
# written p and m (finger_2_0, edge_h_m0p45_m1p05).
# Magic names a new instance LEAF_N after a search over the parent's instances whose names begin
# with LEAF, which makes tiling quadratic in the count; renamed at once to a name that does not
# begin with LEAF, every instance keeps that search empty.
proc ft::Place {leaf x y {orient ""} {name ""}} {
    variable checked
    if {$name eq ""} {
        if {![dict exists $checked $leaf]} {
            error "leaf $leaf has not been checked; it is never placed unchecked"
        }
        set signs [dict create "" {1 1} v {1 -1} h {-1 1} 180 {-1 -1}]
        if {![dict exists $signs $orient]} {
            error "orientation '$orient' of $leaf is not one of: \"\", v, h, 180"
        }
        lassign [dict get $signs $orient] sx sy
        lassign [dict get $checked $leaf box] x0 y0 x1 y1
        set left [expr {$x + min($sx * $x0, $sx * $x1)}]
        set bottom [expr {$y + min($sy * $y0, $sy * $y1)}]
        set where [lmap value [list $left $bottom] {string map {. p - m} [Length $value]}]
        set name [dict get $checked $leaf kind]_[join $where _]
    }

    if {$orient eq ""} {
        getcell $leaf child 0 0 parent $x $y
    } else {
        getcell $leaf child 0 0 parent $x $y $orient
    }

    # Neither getcell nor identify raises an error when it does nothing (a copy on the same
    # spot, a name in use): the selection says whether both worked.
    set selected [lindex [what -list] 2]
    if {[llength $selected] != 1 || [lindex $selected 0 1] ne $leaf
        || ![string match ${leaf}_* [lindex $selected 0 0]]} {
        error "Magic placed no $leaf at $x $y (orientation '$orient'); is one there already?"
    }
    identify $name
    # `instance list self` would answer the same, but its cost grows with the count of instances.
    if {[lindex [what -list] 2 0 0] ne $name} {
        error "Magic did not name the $leaf at $x $y '$name'; is that name in use?"
    }
}

# OPTIONS

# A command's options are a table: option -> {default allowed meaning}. The default "required"
# marks an option that must be given. Allowed values are one of {count LO HI} (a whole number,
# read as decimal), size (a positive decimal number, um), {kit KEY} (a name in the kit record's
# KEY), pattern (checked by ft::tile::rows), ratio (checked by ft::tile::ratio) and flag (an
# option without a value, 1 when given, else its default).

# The usage line of COMMAND and one line for each option of TABLE.
proc ft::Usage {command table} {
    set line "usage: $command NAME"
    set rows {}
    dict for {option entry} $table {
        lassign $entry default allowed meaning
        switch -- [lindex $allowed 0] {
            count   { set word [lindex $allowed 1]..[lindex $allowed 2] }
            size    { set word um }
            kit     { set word [Noun [lindex $allowed 1]] }
            default { set word [lindex $allowed 0] }
        }
        if {$word eq "flag"} {
            append line " ?$option?"
        } elseif {$default eq "required"} {
            append line " $option $word"
        } else {
            append line " ?$option $word?"
        }
        lappend rows [format "    %-9s %-9s %s" $option $default $meaning]
    }
    return [join [list $line {*}$rows] \n]
}

# ft::help: every public command with its usage line and options, from each option table.
proc ft::help {} {
    variable pair_options
    variable mirror_options
    variable ring_options
    variable caparray_options
    variable resarray_options
    set parts [list "usage: ft::kit NAME\n    NAME      required  the kit: sky130A or ihp-sg13g2"]
    foreach {command table} [list ft::pair $pair_options ft::mirror $mirror_options \
            ft::guardring $ring_options ft::caparray $caparray_options ft::resarray $resarray_options] {
        lappend parts [Usage $command $table]
    }
    lappend parts [PlaceUsage] [CheckUsage] [WriteUsage] "usage: ft::help"
    return [join $parts \n\n]
}

# The singular of a kit record's key, for messages.
proc ft::Noun {key} {
    return [string map {devices device taps tap units unit resistors resistor} $key]
}

# The cell name, the first of ARGUMENTS; a word that starts with '-' is never a name.
proc ft::CellName {command table arguments} {
    set name [lindex $arguments 0]
    if {![llength $arguments] || [string match -* $name]} {
        error "$command: the cell name is missing (a name never starts with '-')\n[Usage $command $table]"
    }
    return $name
}

# ARGUMENTS (option value ...) against TABLE: a dict of every option and its value, numbers
# and sizes in their decimal form. Every bad or missing option is an error.
proc ft::Options {command table kit arguments} {
    # leaves that each kind of kit entry needs, as the messages name them
    set leaf_names {
        devices   {<stem>_w<W>_l<L>_finger, _dummy and _end, and its tap's strip and ring leaves}
        taps      {tap_<tap>_strip, ring_<tap>_corner, ring_<tap>_edge_h and ring_<tap>_edge_v}
        units     {<unit>_unit and <unit>_unit_dummy}
        resistors {<stem>_w<W>_seg and <stem>_w<W>_seg_dummy}
    }
    set given {}
    set count [llength $arguments]
    for {set i 0} {$i < $count} {incr i 2} {
        set option [lindex $arguments $i]
        if {![dict exists $table $option]} {
            error "$command: unknown option '$option'; allowed: [join [dict keys $table] {, }]"
        }
        if {[lindex [dict get $table $option] 1 0] eq "flag"} {
            if {[dict exists $given $option]} {
                error "$command: option $option is given twice"
            }
            dict set given $option 1
            incr i -1
            continue
        }
        set value [lindex $arguments $i+1]
        # A value that is itself an option name means that this option's value was left out.
        if {$i + 1 >= $count || [dict exists $table $value]} {
            error "$command: option $option has no value"
        }
        if {[dict exists $given $option]} {
            error "$command: option $option is given twice ([dict get $given $option] and $value)"
        }
        dict set given $option $value
    }

    # missing options
    set required {}
    set missing {}
    dict for {option entry} $table {
        if {[lindex $entry 0] ne "required"} continue
        lappend required $option
        if {![dict exists $given $option]} { lappend missing $option }
    }
    if {[llength $missing] == 1} {
        error "$command: option [lindex $missing 0] is missing; required: [join $required {, }]"
    } elseif {[llength $missing]} {
        error "$command: options [join [lrange $missing 0 end-1] {, }] and [lindex $missing end]\
               are missing; required: [join $required {, }]"
    }

    # values
    set options {}
    dict for {option entry} $table {
        lassign $entry default allowed
        if {![dict exists $given $option]} {
            dict set options $option $default
            continue
        }
        set value [dict get $given $option]
        switch -- [lindex $allowed 0] {
            count {
                lassign $allowed - low high
                set number [Count $value]
                if {$number eq "" || $number < $low || $number > $high} {
                    error "$command: $option must be a whole number from $low to $high, not '$value'"
                }
                set value $number
            }
            size {
                set number [Decimal $value]
                if {$number eq ""} {
                    error "$command: $option '$value' is not a positive size in um (a decimal number such as 6 or 0.5)"
                }
                set value $number
            }
            kit {
                set key [lindex $allowed 1]
                set names [dict keys [dict get $kit $key]]
                if {![llength $names]} {
                    error "$command: unknown [Noun $key] '$value': kit [dict get $kit name] has no $key yet;\
                           add the [Noun $key] to [dict get $kit file] and draw its leaves\
                           [dict get $leaf_names $key] in [dict get $kit leafdir]"
                }
                if {$value ni $names} {
                    error "$command: unknown [Noun $key] '$value' in kit [dict get $kit name];\
                           known: [join $names {, }]"
                }
            }
        }
        dict set options $option $value
    }
    return $options
}

# A whole number written in decimal digits, without its leading zeros (010 is ten, never
# octal); "" for anything else. Nine digits at most, so that no bound check sees a bignum.
proc ft::Count {text} {
    if {![regexp {^[0-9]+$} $text]} { return "" }
    set digits [string trimleft $text 0]
    if {$digits eq ""} { return 0 }
    if {[string length $digits] > 9} { return "" }
    return $digits
}

# A positive decimal number in its shortest form (6.0 -> 6, 0.50 -> 0.5, .5 -> 0.5); "" for
# anything else, zero included. It is kept as text, so that 6.0004 never rounds to 6.
proc ft::Decimal {text} {
    if {![regexp {^([0-9]*)(?:\.([0-9]*))?$} $text -> whole fraction] || "$whole$fraction" eq ""} {
        return ""
    }
    set whole [string trimleft $whole 0]
    set fraction [string trimright $fraction 0]
    if {$whole eq "" && $fraction eq ""} { return "" }
    if {$whole eq ""} { set whole 0 }
    return [expr {$fraction eq "" ? $whole : "$whole.$fraction"}]
}

# CELLS

# NAME must be free: not a cell in memory, a leaf of the kit or a scratch cell.
proc ft::CheckNewName {command name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$command: '$name' is not a cell name (a letter or '_', then letters, digits, '_')"
    }
    set kit [Kit $command]
    if {[file exists [file join [dict get $kit leafdir] $name.mag]] || [string match ft_scratch_* $name]} {
        error "$command: $name is the name of a leaf of kit [dict get $kit name] or of a scratch cell;\
               choose another name"
    }
    if {[cellname list exists $name] ne "0"} {
        error "$command: a cell named $name already exists; choose another name"
    }
}

# The cell shown in the window, which is the edit cell that a command must give back.
# `cellname list self` is not used: it answers the cell of a selected instance when there is one.
proc ft::EditCell {} {
    return [cellname list window]
}

# Builds BODY in a scratch cell that becomes NAME at the end; on any error the scratch cell and
# the LEAVES that the command loaded for it are deleted, the edit cell found is restored, and the
# error goes on to the caller.
proc ft::Build {command name body {leaves {}}} {
    set previous [EditCell]
    set scratch ft_scratch_$name
    if {[cellname list exists $scratch] ne "0"} {
        error "$command: scratch cell $scratch is in memory from a failed run; delete it first"
    }
    cellname create $scratch
    load $scratch
    if {[catch {uplevel 1 $body} msg return_options]} {
        load $previous
        catch {cellname delete $scratch -noprompt}
        DropLeaves $leaves
        return -options $return_options "$command: $msg"
    }
    select clear
    cellname rename $scratch $name
    load $previous
    if {[cellname list exists $name] eq "0" || [cellname list exists $scratch] ne "0"} {
        catch {cellname delete $scratch -noprompt}
        error "$command: Magic did not rename $scratch to $name"
    }
    return $name
}

# The properties of the edit cell as a dict. Only the keys that the cell has are read one by one,
# because `property KEY` prints a message for every key that a cell lacks, and the listing of all
# properties does not quote a value such as FIXED_BBOX as one word.
proc ft::CellProperties {} {
    set properties {}
    foreach entry [property] {
        set key [lindex $entry 0]
        dict set properties $key [property $key]
    }
    return $properties
}

# Half the height of the metal bridge from a tap strip to its ring (internal units): it holds
# the larger of the via1 landings on the strip (STRIP's strip_cuts) and on the ring (ring_cuts).
proc ft::BridgeHalf {kit strip} {
    set route [dict get $kit route]
    set cut [U [dict get $route via_size]]
    set cut_pitch [U [dict get $route via_pitch]]
    set strip_via_y [expr {$cut + ([lindex [dict get $strip strip_cuts] 1] - 1) * $cut_pitch}]
    set ring_via_y [expr {$cut + ([lindex [dict get $strip ring_cuts] 0] - 1) * $cut_pitch}]
    expr {max($strip_via_y, $ring_via_y) / 2 + [U [dict get $route via_surround]]}
}

# A tap strip of STRIP's leaves at height Y under a row from ROW_X0 that is ROW_WIDTH long,
# tied to both side edges of a cell WIDTH wide, where a guard ring meets it, by local
# interconnect under the spines and by a metal2 bridge over them that lands on the strip's
# metal1 on a via1 array at each end. Returns the strip's left end (internal units).
proc ft::DrawStrip {kit strip y row_x0 row_width width} {
    set route [dict get $kit route]
    set via [dict get $route via]
    set tie [dict get $route tie]
    set bridge_layer [dict get $strip bridge]
    set cut [U [dict get $route via_size]]
    set cut_pitch [U [dict get $route via_pitch]]
    set surround [U [dict get $route via_surround]]
    lassign [dict get $strip strip_cuts] along across
    set strip_via_x [expr {$cut + ($along - 1) * $cut_pitch}]
    set strip_via_y [expr {$cut + ($across - 1) * $cut_pitch}]
    set bridge_half [BridgeHalf $kit $strip]
    set strip_height [U [dict get $strip width]]
    set strip_pitch [U [dict get $strip pitch]]

    # leaves
    set pieces [expr {$row_width / $strip_pitch}]
    set strip_x0 [expr {$row_x0 + ($row_width - $pieces * $strip_pitch) / 2}]
    set strip_x1 [expr {$strip_x0 + $pieces * $strip_pitch}]
    for {set i 0} {$i < $pieces} {incr i} {
        Place [dict get $strip strip] [expr {$strip_x0 + $i * $strip_pitch}] $y
    }

    # ties
    Paint $tie 0 $y $strip_x0 [expr {$y + $strip_height}]
    Paint $tie $strip_x1 $y $width [expr {$y + $strip_height}]
    set yc [expr {$y + $strip_height / 2}]
    set left [expr {$strip_x0 + $surround + $strip_via_x / 2}]
    set right [expr {$strip_x1 - $surround - $strip_via_x / 2}]
    PaintAt $via $left $yc $strip_via_x $strip_via_y
    PaintAt $via $right $yc $strip_via_x $strip_via_y
    set reach [expr {$strip_via_x / 2 + $surround}]
    Paint $bridge_layer 0 [expr {$yc - $bridge_half}] [expr {$left + $reach}] [expr {$yc + $bridge_half}]
    Paint $bridge_layer [expr {$right - $reach}] [expr {$yc - $bridge_half}] $width [expr {$yc + $bridge_half}]
    return $strip_x0
}
