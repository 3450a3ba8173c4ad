# DRAWING
# A tiled cell is composed in the array sheet (its uses, its rects by layer, its labels and its
# properties) and written as .mag text that Magic reads once. Placed and painted by commands
# instead, every getcell and paint walks all the uses of the cell, to name the new use and to
# grow the bounding box, so that tiling would grow with the square of the count.

namespace eval ft {
    variable sheet        ;# the cell being composed
    variable vias {}      ;# via cells of this process: name -> {layer x0 y0 x1 y1} ...
    variable temporary "" ;# the system's folder for temporary files
}

# An empty sheet.
proc ft::NewSheet {} {
    variable sheet
    array unset sheet
    array set sheet {uses {} children {} labels {} properties {} layers {}}
}

# Every coordinate is in Magic internal units of the cell. A box given corner to corner in any
# order is painted as Magic's box command would take it, and an empty one not at all.
proc ft::Paint {layer x0 y0 x1 y1} {
    variable sheet
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    if {$x0 == $x1 || $y0 == $y1} return
    if {![info exists sheet(rects,$layer)]} {
        lappend sheet(layers) $layer
    }
    lappend sheet(rects,$layer) "$x0 $y0 $x1 $y1"
}

# A terminal: a patch of LAYER with a port label on it, numbered in the order of the ports.
# Returns its record {name index layer x0 y0 x1 y1}, lengths in um, for the property ft_ports.
proc ft::Port {name index layer x0 y0 x1 y1} {
    variable sheet
    Paint $layer $x0 $y0 $x1 $y1
    lappend sheet(labels) [list $name $index $layer $x0 $y0 $x1 $y1]
    return [list $name $index $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {Um $v}]]
}

# A property of the cell. An empty value is no property, as Magic's property command takes it.
proc ft::Property {key value} {
    variable sheet
    if {$value eq ""} {
        dict unset sheet(properties) $key
    } else {
        dict set sheet(properties) $key $value
    }
}

# A use of CELL named NAME, placed by the transform A B C D E F of Magic's use record
# (x' = A x + B y + C, y' = D x + E y + F). sheet(uses) holds each use as its child and its
# use and transform lines.
proc ft::Use {cell name a b c d e f} {
    variable sheet
    if {[info exists sheet(name,$name)]} {
        error "two instances would be named $name (a $sheet(name,$name) and a $cell at [Length $c] [Length $f])"
    }
    set sheet(name,$name) $cell
    if {![info exists sheet(child,$cell)]} {
        set sheet(child,$cell) 1
        dict set sheet(children) $cell 1
    }
    lappend sheet(uses) $cell "use $cell  $name" "transform $a $b $c $d $e $f"
}

# A length in internal units as an instance name writes it, in um with '.' and '-' written p and
# m (2p15, m1p15, 0), worked once a sheet.
proc ft::Word {units} {
    variable sheet
    if {![info exists sheet(word,$units)]} {
        set sheet(word,$units) [string map {. p - m} [Length $units]]
    }
    return $sheet(word,$units)
}

# Places LEAF with its origin at X Y (orientation "", v, h or 180) and names the instance NAME,
# or else after the leaf's kind and the lower-left corner of its abutment box in um
# (finger_2_0, edge_h_m0p45_m1p05). A name never begins with the leaf's name: Magic's getcell
# searches the instances whose names do, which a cell edited later pays for.
proc ft::Place {leaf x y {orient ""} {name ""}} {
    variable sheet
    if {![info exists sheet(leaf,$leaf,$orient)]} {
        set sheet(leaf,$leaf,$orient) [Placing $leaf $orient]
    }
    lassign $sheet(leaf,$leaf,$orient) kind sx sy dx dy
    if {$name eq ""} {
        set name ${kind}_[Word [expr {$x + $dx}]]_[Word [expr {$y + $dy}]]
    }
    Use $leaf $name $sx 0 $x 0 $sy $y
}

# How LEAF is placed in ORIENT: {kind sx sy dx dy}, its kind, the signs of its transform and
# the lower-left corner of its abutment box from its origin, placed so.
proc ft::Placing {leaf orient} {
    variable checked
    if {![dict exists $checked $leaf]} {
        error "leaf $leaf has not been checked; it is never placed unchecked"
    }
    set signs [dict create "" {1 1} v {1 -1} h {-1 1} 180 {-1 -1}]
    if {![dict exists $signs $orient]} {
        error "orientation '$orient' of $leaf is not one of: \"\", v, h, 180"
    }
    lassign [dict get $signs $orient] sx sy
    lassign [dict get $checked $leaf box] x0 y0 x1 y1
    list [dict get $checked $leaf kind] $sx $sy [expr {min($sx * $x0, $sx * $x1)}] [expr {min($sy * $y0, $sy * $y1)}]
}

# VIA CELLS
# The pads and cuts of a crossing are a use of one via cell a stack, so that a tiled cell holds
# a few rects of its own whatever its count of crossings.

# The via cell of NX x NY cuts of the kit's via (its area, which Magic cuts on output) with a
# pad PAD {layer width height} under it, or none; both centred on the origin. Its name says
# what it holds (ft_via_2x1_via1_metal1). Sizes are internal units and even, so that the cell
# centred on a point covers what a box of that size centred there would.
proc ft::ViaCell {kit nx ny {pad {}}} {
    variable vias
    set route [dict get $kit route]
    set via [dict get $route via]
    set cut [U [dict get $route via_size]]
    set pitch [U [dict get $route via_pitch]]
    set name ft_via_${nx}x${ny}_$via
    set boxes [list [list $via [expr {$cut + ($nx - 1) * $pitch}] [expr {$cut + ($ny - 1) * $pitch}]]]
    if {[llength $pad]} {
        lappend boxes $pad
        append name _[lindex $pad 0]
    }
    set rects {}
    foreach item $boxes {
        lassign $item layer width height
        if {$width % 2 || $height % 2} {
            error "via cell $name: its $layer of [Length $width] x [Length $height] um is not an even\
                   count of grid units on each side, so that it cannot be centred"
        }
        lappend rects [list $layer [expr {-$width / 2}] [expr {-$height / 2}] [expr {$width / 2}] [expr {$height / 2}]]
    }
    if {[dict exists $vias $name] && [dict get $vias $name] ne $rects} {
        error "via cell $name would be drawn twice, as [dict get $vias $name] and as $rects"
    }
    dict set vias $name $rects
    return $name
}

# Places the via cell VIA centred on XC YC, named after the stack and the centre in um.
proc ft::Via {via xc yc} {
    Use $via [string range $via 3 end]_[Word $xc]_[Word $yc] 1 0 $xc 0 1 $yc
}

# WRITING

# The sheet as .mag text, stamped STAMP. STAMPS and BOXES give each child's timestamp and
# bounding box, as Magic records them in a use.
proc ft::SheetText {kit stamp stamps boxes} {
    variable sheet
    set text "magic\ntech [dict get $kit tech]\nmagscale [join [dict get $kit scalegrid]]\ntimestamp $stamp\n"
    foreach layer [lsort $sheet(layers)] {
        append text "<< $layer >>\n"
        foreach rect $sheet(rects,$layer) {
            append text "rect $rect\n"
        }
    }
    set records {}
    dict for {child -} $sheet(children) {
        dict set records $child [list "timestamp [dict get $stamps $child]" "box [dict get $boxes $child]"]
    }
    foreach {child use transform} $sheet(uses) {
        lassign [dict get $records $child] stamp box
        append text "$use\n$stamp\n$transform\n$box\n"
    }
    if {[llength $sheet(labels)]} {
        append text "<< labels >>\n"
        foreach label $sheet(labels) {
            lassign $label net index layer x0 y0 x1 y1
            append text "rlabel $layer $x0 $y0 $x1 $y1 0 $net\nport $index nsew\n"
        }
    }
    append text "<< properties >>\n"
    dict for {key value} $sheet(properties) {
        append text "string $key $value\n"
    }
    append text "<< end >>\n"
    return $text
}

# Writes the sheet as cell NAME, with the via cells that it uses and that are not in memory,
# into a folder of its own under the system's temporary folder, and loads it. The via cells
# written are listed in sheet(made), so that a failed build can delete them. The folder is
# removed at the end, and no cell keeps a path into it: each new cell gets Magic's default
# path (`save` writes it to the current folder), and every child gets its own back.
proc ft::WriteSheet {kit name} {
    variable sheet
    variable vias
    variable temporary
    set limit 2000 ;# characters, a line that Magic reads whole
    # The texts are stamped a second early. Magic gives a cell that is edited after it was read
    # a new stamp only where that differs from the old one, so a cell read and edited within
    # one second would keep its stamp and be written as out of date.
    set stamp [expr {[::tcl::clock::seconds] - 1}]
    set sheet(made) {}
    dict for {key value} $sheet(properties) {
        if {[string length "string $key $value"] > $limit} {
            error "property $key of $name is [string length $value] characters long;\
                   Magic reads and sets a property line of at most $limit"
        }
    }
    dict for {child -} $sheet(children) {
        if {![dict exists $vias $child] && [cellname list exists $child] eq "0"} {
            error "$name places $child, which is not in memory"
        }
    }
    if {$temporary eq ""} {
        close [file tempfile probe]
        file delete $probe
        set temporary [file dirname $probe]
    }
    set folder [file join $temporary fathomtile_[pid]_[::tcl::clock::microseconds]]
    file mkdir $folder
    set paths {}
    try {
        # via cells
        dict for {child -} $sheet(children) {
            if {![dict exists $vias $child] || [cellname list exists $child] ne "0"} continue
            set lines [list magic "tech [dict get $kit tech]" "magscale [join [dict get $kit scalegrid]]" \
                           "timestamp $stamp"]
            foreach rect [dict get $vias $child] {
                lappend lines "<< [lindex $rect 0] >>" "rect [lrange $rect 1 end]"
            }
            lappend lines "<< end >>"
            WriteText [file join $folder $child.mag] [join $lines \n]\n
            load [file join $folder $child.mag]
            lappend sheet(made) $child
            if {[cellname list window] ne $child} {
                error "Magic did not read the via cell $child from its text"
            }
        }

        # what each use records of its child
        # Magic compares the folder of a child named in a use with the folder of the cell in
        # memory, and reports a duplicate cell (or renames the one in memory) where they differ.
        # Each child is therefore put in this folder while the text is read, and its own path
        # is given back after.
        set stamps {}
        set boxes {}
        dict for {child -} $sheet(children) {
            dict set stamps $child [cellname list timestamp $child]
            dict set boxes $child [ChildBox $child]
            dict set paths $child [expr {$child in $sheet(made) ? "default" : [cellname list filepath $child]}]
            cellname filepath $child $folder
        }

        # the cell
        set file [file join $folder $name.mag]
        WriteText $file [SheetText $kit $stamp $stamps $boxes]
        load $file
        if {[cellname list window] ne $name} {
            error "Magic did not read $name from its text"
        }
        cellname filepath $name default
        # The box is left in the new cell, as drawing by commands left it: Magic's port command
        # answers only in the cell that holds the box.
        box values {*}[expr {[dict exists $sheet(properties) FIXED_BBOX] ? [dict get $sheet(properties) FIXED_BBOX] : {0 0 0 0}}]
    } finally {
        dict for {child path} $paths {
            if {$path eq "default" || [file isdirectory $path]} {
                cellname filepath $child $path
            } else {
                cellname filepath $child [file dirname $path]
            }
        }
        file delete -force $folder
    }
}

# The bounding box of CHILD as a use records it (internal units): a via cell's from its rects, a
# leaf's read from Magic once after its check, which takes a millisecond.
proc ft::ChildBox {child} {
    variable vias
    variable checked
    if {[dict exists $vias $child]} {
        set rects [dict get $vias $child]
        return [list [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]] [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 2}]] \
                     [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]] [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 4}]]]
    }
    if {[dict exists $checked $child bbox]} {
        return [dict get $checked $child bbox]
    }
    load $child
    select top cell
    set box [select bbox]
    select clear
    if {[dict exists $checked $child]} {
        dict set checked $child bbox $box
    }
    return $box
}

proc ft::WriteText {file text} {
    set channel [open $file w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Places CELL into the edit cell at its origin, unturned, as the instance NAME.
# Neither getcell nor identify raises an error when it does nothing (a copy on the same spot,
# a name in use): the selection says whether both worked.
proc ft::PlaceCell {cell name} {
    getcell $cell child 0 0 parent 0 0
    set selected [lindex [what -list] 2]
    if {[llength $selected] != 1 || [lindex $selected 0 1] ne $cell
        || ![string match ${cell}_* [lindex $selected 0 0]]} {
        error "Magic placed no $cell at 0 0; is one there already?"
    }
    identify $name
    if {[lindex [what -list] 2 0 0] ne $name} {
        error "Magic did not name the $cell at 0 0 '$name'; is that name in use?"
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
    lappend parts [PlaceUsage] [RouteUsage] [CheckUsage] [WriteUsage] [ConfigUsage] "usage: ft::help"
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

# NAME must be free: not a cell in memory, a leaf of the kit, a scratch cell or a via cell.
proc ft::CheckNewName {command name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$command: '$name' is not a cell name (a letter or '_', then letters, digits, '_')"
    }
    set kit [Kit $command]
    if {[file exists [file join [dict get $kit leafdir] $name.mag]] || [string match ft_scratch_* $name]
        || [string match ft_via_* $name]} {
        error "$command: $name is the name of a leaf of kit [dict get $kit name], of a scratch cell or of a\
               via cell; choose another name"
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

# Builds BODY, which composes the sheet, as a scratch cell that becomes NAME at the end; on any
# error the scratch cell, the via cells and the LEAVES that the command loaded for it are
# deleted, the edit cell found is restored, and the error goes on to the caller.
proc ft::Build {command name body {leaves {}}} {
    variable sheet
    set previous [EditCell]
    set scratch ft_scratch_$name
    if {[cellname list exists $scratch] ne "0"} {
        error "$command: scratch cell $scratch is in memory from a failed run; delete it first"
    }
    NewSheet
    if {[catch {
        uplevel 1 $body
        WriteSheet [Kit $command] $scratch
    } msg return_options]} {
        load $previous
        catch {cellname delete $scratch -noprompt}
        if {[info exists sheet(made)]} {
            foreach via $sheet(made) {
                catch {cellname delete $via -noprompt}
            }
        }
        NewSheet
        DropLeaves $leaves
        return -options $return_options "$command: $msg"
    }
    NewSheet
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
    set tie [dict get $route tie]
    set bridge_layer [dict get $strip bridge]
    set cut [U [dict get $route via_size]]
    set cut_pitch [U [dict get $route via_pitch]]
    set surround [U [dict get $route via_surround]]
    lassign [dict get $strip strip_cuts] along across
    set strip_via_x [expr {$cut + ($along - 1) * $cut_pitch}]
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
    set landing [ViaCell $kit $along $across]
    Via $landing $left $yc
    Via $landing $right $yc
    set reach [expr {$strip_via_x / 2 + $surround}]
    Paint $bridge_layer 0 [expr {$yc - $bridge_half}] [expr {$left + $reach}] [expr {$yc + $bridge_half}]
    Paint $bridge_layer [expr {$right - $reach}] [expr {$yc - $bridge_half}] $width [expr {$yc + $bridge_half}]
    return $strip_x0
}
