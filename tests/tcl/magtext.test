# kit: sky130A
package require fathomtile
set root [file normalize [file join [file dirname [info script]] .. ..]]

# Cells that a case built, deleted again; a cell shown in the window is left for the next load.
proc drop {args} {
    foreach c $args {
        if {[cellname list exists $c] ne "0" && [cellname list window] ne $c} {
            cellname delete $c -noprompt
        }
    }
}

# A new empty cell NAME, loaded as the edit cell.
proc home {name} {
    if {[cellname list exists $name] eq "0"} { cellname create $name }
    load $name
    return $name
}

proc readfile {path} {
    set h [open $path]
    set text [read $h]
    close $h
    return $text
}

# Saves each cell of CELLS, in that order, into the emptied folder DIR.
proc saveinto {dir cells} {
    file delete -force $dir
    file mkdir $dir
    set here [pwd]
    set previous [cellname list window]
    cd $dir
    try {
        foreach c $cells {
            load $c
            save $c
        }
    } finally {
        cd $here
        load $previous
    }
}

proc ringed {name} {
    ft::pair $name -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    ft::guardring $name -tap psub
}

# TIMESTAMPS

test magtext.stamp.parent_first {saved before its ring, a ringed pair records the ring's own nonzero timestamp} -setup {
    ft::kit sky130A
    home stamp_home
    ringed stamp_pair
} -body {
    # Magic reports a mismatch when a use's timestamp differs from its child's, or is 0.
    set dir [file join [tcltest::temporaryDirectory] stamp]
    saveinto $dir {stamp_pair stamp_pair_ring}
    regexp -line {^use stamp_pair_ring +ring\ntimestamp (\d+)$} [readfile [file join $dir stamp_pair.mag]] -> recorded
    regexp -line {^timestamp (\d+)$} [readfile [file join $dir stamp_pair_ring.mag]] -> own
    list [expr {$recorded == $own}] [expr {$own > 0}]
} -cleanup {
    drop stamp_pair stamp_pair_ring
} -result {1 1}

test magtext.stamp.uses {every use of a saved pair records its child's own timestamp} -setup {
    ft::kit sky130A
    home uses_home
    ringed uses_pair
} -body {
    set dir [file join [tcltest::temporaryDirectory] uses]
    set children [lsort -unique [concat [cellname list children uses_pair] [cellname list children uses_pair_ring]]]
    saveinto $dir [concat uses_pair uses_pair_ring [lsearch -all -inline $children ft_via_*]]
    set bad {}
    foreach cell {uses_pair uses_pair_ring} {
        foreach {- child stamp} [regexp -all -inline -line {^use (\S+) +\S+.*\ntimestamp (\d+)$} [readfile [file join $dir $cell.mag]]] {
            if {$stamp == 0 || $stamp != [cellname list timestamp $child]} { lappend bad "$cell: $child $stamp" }
        }
    }
    lsort -unique $bad
} -cleanup {
    drop uses_pair uses_pair_ring
} -result {}

# FILE PATHS

test magtext.paths {after a build no cell keeps a file path into the folder that the text was read from} -setup {
    ft::kit sky130A
    home paths_home
    foreach c [cellname list allcells] {
        if {[string match ft_via_* $c]} { drop $c }
    }
    ringed paths_pair
} -body {
    set out {}
    set leafdir [file normalize [dict get [ft::Kit test] leafdir]]
    foreach c [lsort -unique [concat paths_pair paths_pair_ring [cellname list children paths_pair] \
                                     [cellname list children paths_pair_ring]]] {
        set path [cellname list filepath $c]
        if {$path eq "default"} {
            lappend out default
        } elseif {[file dirname $path] eq $leafdir} {
            lappend out leaf
        } else {
            lappend out "$c $path"
        }
    }
    lsort -unique $out
} -cleanup {
    drop paths_pair paths_pair_ring
} -result {default leaf}

test magtext.paths.saved {a via cell saved to a folder of its own keeps that path through a later build} -setup {
    ft::kit sky130A
    home saved_home
    ringed saved_a
} -body {
    set dir [file normalize [file join [tcltest::temporaryDirectory] saved]]
    saveinto $dir ft_via_2x1_via1_metal1
    cellname filepath ft_via_2x1_via1_metal1 $dir
    set before [cellname list filepath ft_via_2x1_via1_metal1]
    ringed saved_b
    list [string equal [cellname list filepath ft_via_2x1_via1_metal1] $before] [file dirname $before]
} -cleanup {
    drop saved_a saved_a_ring saved_b saved_b_ring
    cellname filepath ft_via_2x1_via1_metal1 default
} -result [list 1 [file normalize [file join [tcltest::temporaryDirectory] saved]]]

# VIA CELLS

test magtext.via.once {two pairs use one via cell of each stack, written once} -setup {
    ft::kit sky130A
    home once_home
    ringed once_a
} -body {
    set stamp [cellname list timestamp ft_via_2x1_via1_metal1]
    after 1100
    ringed once_b
    list [expr {"ft_via_2x1_via1_metal1" in [cellname list children once_b]}] \
         [expr {[cellname list timestamp ft_via_2x1_via1_metal1] == $stamp}]
} -cleanup {
    drop once_a once_a_ring once_b once_b_ring
} -result {1 1}

test magtext.via.odd {a via stack of an odd count of grid units cannot be centred: an error} -setup {
    ft::kit sky130A
} -body {
    ft::ViaCell [ft::Kit test] 2 1 {metal1 117 64}
} -returnCodes error -match glob -result {via cell ft_via_2x1_via1_metal1: its metal1 of 0.585 x 0.32 um is not an even*}

test magtext.via.twice {one via cell name drawn two ways is an error} -setup {
    ft::kit sky130A
} -body {
    ft::ViaCell [ft::Kit test] 2 1 {metal1 116 64}
    ft::ViaCell [ft::Kit test] 2 1 {metal1 116 66}
} -returnCodes error -match glob -result {via cell ft_via_2x1_via1_metal1 would be drawn twice*}

# THE WRITER

test magtext.long {a property longer than a line that Magic reads is an error, and nothing is left behind} -setup {
    ft::kit sky130A
    home long_home
    set before [lsort [cellname list allcells]]
} -body {
    list [catch {
        ft::Build test long_cell {
            ft::Paint metal1 0 0 100 100
            ft::Property ft_long [string repeat x 1986]
        }
    } msg] $msg [expr {[lsort [cellname list allcells]] eq $before}]
} -cleanup {
    drop long_cell
} -result {1 {test: property ft_long of ft_scratch_long_cell is 1986 characters long; Magic reads and sets a property line of at most 2000} 1}

test magtext.long.limit {a property line of 2000 characters is kept whole} -setup {
    ft::kit sky130A
    home limit_home
} -body {
    ft::Build test limit_cell {
        ft::Paint metal1 0 0 100 100
        ft::Property ft_long [string repeat x 1985]
    }
    load limit_cell
    set length [string length [property ft_long]]
    load limit_home
    set length
} -cleanup {
    drop limit_cell
} -result 1985

test magtext.failed {a build whose text cannot be written leaves no scratch cell, no new via cell and no leaf behind} -setup {
    ft::kit sky130A
    home failed_home
    foreach c [cellname list allcells] {
        if {[string match ft_via_* $c] || [string match nfet_* $c] || [string match tap_* $c]} {
            drop $c
        }
    }
    set before [lsort [cellname list allcells]]
    rename ft::SheetText ft::SheetText_kept
    proc ft::SheetText {args} { error "no text today" }
} -body {
    list [catch {ft::pair failed_pair -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB} msg] $msg \
        [expr {[lsort [cellname list allcells]] eq $before}] [cellname list window]
} -cleanup {
    rename ft::SheetText {}
    rename ft::SheetText_kept ft::SheetText
    drop failed_pair
} -result {1 {ft::pair: no text today} 1 failed_home}

test magtext.missing {a sheet that places a cell not in memory is an error before anything is written} -setup {
    ft::kit sky130A
    home missing_home
    set before [lsort [cellname list allcells]]
} -body {
    list [catch {ft::Build test missing_cell { ft::Use no_such_cell a 1 0 0 0 1 0 }} msg] $msg \
        [expr {[lsort [cellname list allcells]] eq $before}]
} -result {1 {test: ft_scratch_missing_cell places no_such_cell, which is not in memory} 1}

test magtext.via.name {a primitive cannot take a via cell's name} -setup {
    ft::kit sky130A
} -body {
    list [catch {ft::pair ft_via_2x1_via1_metal1 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB} msg] \
        [string match "*ft_via_2x1_via1_metal1 is the name of a leaf of kit sky130A, of a scratch cell or of a via cell*" $msg]
} -result {1 1}
