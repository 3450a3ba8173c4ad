package require md5

namespace eval geometry {
    # The gallery's cells, each built by its lines in tests/cases/golden/record.tcl.
    variable cells {pair_abba mirror_112 mirror_tail cc4 rz6 cc_amp rz_amp}
    variable generator tests/cases/geometry/write.tcl
}

# The record of CELL, flattened by Magic with its own labels only: a line per layer with its
# count of rects, their total area (internal units squared) and the md5 of the sorted rect
# list, then the label lines as Magic writes them. Flattening paints every rect into one cell,
# so equal geometry gives equal tiles, whatever the hierarchy or the order of painting.
proc geometry::record {cell} {
    set previous [cellname list window]
    set flat ft_flat_$cell
    set here [pwd]
    set folder [file join $here ft_geometry_[pid]]
    file mkdir $folder
    try {
        load $cell
        select clear
        flatten -nolabels -dotoplabels $flat
        load $flat
        # `save FOLDER/NAME` renames the cell to that path, so the copy is saved by name only.
        cd $folder
        save $flat
        cd $here
        lassign [ReadFlat [file join $folder $flat.mag]] rects labels
    } finally {
        cd $here
        load $previous
        if {[cellname list exists $flat] ne "0"} {
            cellname delete $flat -noprompt
        }
        file delete -force $folder
    }
    set lines [list "cell $cell"]
    foreach layer [lsort [dict keys $rects]] {
        set list [lsort [dict get $rects $layer]]
        set area 0
        foreach r $list {
            lassign $r x0 y0 x1 y1
            incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
        }
        lappend lines "layer $layer rects [llength $list] area $area md5 [string tolower [md5::md5 -hex [join $list \n]]]"
    }
    foreach line $labels {
        lappend lines "label $line"
    }
    return [join $lines \n]
}

# The rects of the .mag FILE by layer and its label lines, in internal units: rects as
# {x0 y0 x1 y1}, each a four-number string, labels as "LAYER x0 y0 x1 y1 TEXT" and their port
# lines as written. A file unit is one lambda (0.01 um) times its magscale.
proc geometry::ReadFlat {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set scale 1.0
    set section ""
    set raw {}
    set labels {}
    foreach line [split $text \n] {
        if {$line eq ""} continue
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {double($numerator) / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
        } elseif {[regexp {^use } $line]} {
            error "$file holds a use after flattening: '$line'"
        } elseif {$section eq "labels"} {
            if {[regexp {^[rf]label (\S+)( s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (.*)$} $line -> layer - x0 y0 x1 y1 rest]} {
                lappend labels [list label $layer $x0 $y0 $x1 $y1 [lindex $rest end]]
            } elseif {[string match "port *" $line]} {
                lappend labels [list $line]
            } else {
                error "$file: a line of its labels that is no label: '$line'"
            }
        } elseif {$section ni {"" checkpaint properties end}} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                error "$file: a line of layer $section that is not a rect: '$line'"
            }
            dict lappend raw $section [list $x0 $y0 $x1 $y1]
        }
    }
    set factor [expr {0.01 * $scale / [dict get [ft::Kit geometry] grid]}]
    set rects {}
    dict for {layer list} $raw {
        dict set rects $layer [lmap r $list {lmap v $r {expr {int(round($v * $factor))}}}]
    }
    set labels [lmap item $labels {
        if {[lindex $item 0] ne "label"} {
            lindex $item 0
        } else {
            lassign $item - layer x0 y0 x1 y1 name
            join [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {int(round($v * $factor))}}] $name]
        }
    }]
    return [list $rects $labels]
}

# The records of TEXT (a reference file) as a dict: cell -> its lines, the cell line included.
proc geometry::parse {text} {
    set records {}
    set cell ""
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "#*" $line]} continue
        if {[regexp {^cell (\S+)$} $line -> cell]} {
            dict set records $cell [list $line]
        } elseif {$cell ne ""} {
            dict lappend records $cell $line
        } else {
            error "a reference line before the first cell line: '$line'"
        }
    }
    return $records
}
