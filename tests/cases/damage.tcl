# Shared steps of the damage scripts. A damage script runs in a folder that holds a copy of
# built gallery cells, edits the cell FT_CELL there and saves what it changed:
#   FT_CELL=pair_abba magic -dnull -noconsole tests/cases/damage_ring_edge.tcl </dev/null
package require fathomtile
ft::kit sky130A
set cell $env(FT_CELL)
if {![file readable $cell.mag]} {
    error "no $cell.mag in [pwd]"
}
addpath [pwd]
# Another magic may hold the copied files locked; Magic would then read a cell as read-only and
# not save it, so that the damage would be lost without an error.
locking disable
load $cell

# Saves CELL and fails when its file did not change.
proc save_changed {cell} {
    set h [open $cell.mag]
    set before [read $h]
    close $h
    save $cell
    set h [open $cell.mag]
    set after [read $h]
    close $h
    if {$after eq $before} { error "$cell.mag was not changed by the damage" }
}

# A length of an instance name in um: 0p4 -> 0.4, m1p15 -> -1.15.
proc name_um {text} {
    return [string map {p . m -} $text]
}

# The instances of CELL whose names start with KIND_, as {name x y} with the lower-left corner
# of the leaf's abutment box in um, read from the names in CELL's file.
proc instances {cell kind} {
    set h [open $cell.mag]
    set text [read $h]
    close $h
    set out {}
    foreach {- name} [regexp -all -inline -line {^use \S+ +(\S+)} $text] {
        if {[regexp "^${kind}_(m?\[0-9p\]+)_(m?\[0-9p\]+)\$" $name -> x y]} {
            lappend out [list $name [name_um $x] [name_um $y]]
        }
    }
    if {![llength $out]} { error "$cell has no instance of kind $kind" }
    return $out
}

# The instances of CELL of KIND on its lowest row, left to right.
proc bottom_row {cell kind} {
    set all [instances $cell $kind]
    set y [tcl::mathfunc::min {*}[lmap i $all {lindex $i 2}]]
    lsort -real -index 1 [lmap i $all {expr {[lindex $i 2] == $y ? $i : [continue]}}]
}

# The cell that CELL places as its ring.
proc ring_of {cell} {
    set h [open $cell.mag]
    set text [read $h]
    close $h
    if {![regexp -line {^use (\S+) +ring$} $text -> ring]} { error "$cell has no ring" }
    return $ring
}

proc delete_instance {cell name} {
    load $cell
    select clear
    select cell $name
    if {[lindex [what -list] 2 0 0] ne $name} { error "no instance $name in $cell" }
    delete
    select clear
    save_changed $cell
}

# The via-cell instance over column X (um) between YLO and YHI (um) in CELL's file: {name box},
# the box of its via1 in internal units. The via cells are read from their files beside CELL's;
# exactly one instance must be there.
proc column_via {cell x ylo yhi} {
    set kit [ft::Kit damage]
    set uses [dict get [ft::ReadMag $kit [file join [pwd] $cell.mag] via1] uses]
    set x [ft::U $x]
    set found {}
    foreach use $uses {
        lassign $use child name transform
        if {![string match ft_via_* $child]} continue
        set rects [dict get [ft::ReadMag $kit [file join [pwd] $child.mag] via1] rects]
        if {![dict exists $rects via1]} { error "the via cell $child holds no via1" }
        set placed [ft::TransformRects $transform [dict get $rects via1]]
        set box [list [tcl::mathfunc::min {*}[lmap r $placed {lindex $r 0}]] [tcl::mathfunc::min {*}[lmap r $placed {lindex $r 1}]] \
                      [tcl::mathfunc::max {*}[lmap r $placed {lindex $r 2}]] [tcl::mathfunc::max {*}[lmap r $placed {lindex $r 3}]]]
        lassign $box x0 y0 x1 y1
        if {$x0 < $x && $x < $x1 && $y0 >= [ft::U $ylo] && $y1 <= [ft::U $yhi]} { lappend found [list $name $box] }
    }
    if {![llength $found]} {
        error "no via cell at x [ft::Um $x] um between y $ylo and $yhi um in $cell"
    }
    if {[llength $found] > 1} {
        error "more than one via cell at x [ft::Um $x] um between y $ylo and $yhi um in $cell: [join [lmap f $found {lindex $f 0}] {, }]"
    }
    return [lindex $found 0]
}

# Moves the via-cell instance VIA ({name box}) up or down to the height of the via TO, pads and
# cuts together, as the tiler would have placed it there.
proc move_via {via to} {
    lassign $via name box
    lassign $to - target
    set dy [expr {[lindex $target 1] - [lindex $box 1]}]
    select clear
    select cell $name
    if {[lindex [what -list] 2 0 0] ne $name} { error "no instance $name in [cellname list window]" }
    move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]
    select clear
}

# Swaps the via cells of column XA and of column XB (um) between YLO and YHI (um) in CELL.
proc swap_vias {cell xa xb ylo yhi} {
    set a [column_via $cell $xa $ylo $yhi]
    set b [column_via $cell $xb $ylo $yhi]
    load $cell
    if {[lindex $a 1 1] == [lindex $b 1 1]} { error "the vias at x $xa and $xb um are on one strap" }
    move_via $a $b
    move_via $b $a
    save_changed $cell
}
