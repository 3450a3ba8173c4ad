namespace eval ft {
    # option   default allowed meaning
    variable write_options {
        -gds   {0      flag    {write build/<kit>/CELL.gds, Magic's GDS of the whole hierarchy}}
        -lef   {0      flag    {write build/<kit>/CELL.lef, pins from CELL's port labels, which must lie on metal}}
        -spice {0      flag    {write build/<kit>/CELL.spice, the netlist that Magic extracts from the written tree}}
    }
}

# ft::write CELL ?-gds? ?-lef? ?-spice?
# Files go to build/<kit>/ under the current folder, which is the project's build/ when run from
# the project's root. Every file is written into a scratch folder beside them first and moved
# into place only when all steps have passed, so that a failed write leaves no file of this call.
proc ft::write {args} {
    variable write_options
    set kit [Kit ft::write]
    set cell [lindex $args 0]
    if {![llength $args] || [string match -* $cell]} {
        error "ft::write: the cell name is missing (a name never starts with '-')\n[WriteUsage]"
    }
    set options [Options ft::write $write_options $kit [lrange $args 1 end]]
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*$} $cell]} {
        error "ft::write: '$cell' cannot name a file of build/<kit> (letters, digits, '_', '.', '+', '-')"
    }
    set cell [PlacedTop $cell ft::write]
    if {[cellname list exists $cell] eq "0"} {
        error "ft::write: no cell named $cell is in memory; build it, or place its primitives with ft::place"
    }
    set leafdir [file normalize [dict get $kit leafdir]]
    if {[CellFolder $cell] eq $leafdir} {
        error "ft::write: $cell is a leaf of kit [dict get $kit name] ([file join $leafdir $cell.mag]);\
               ft::write writes built cells"
    }
    if {[dict get $options -lef] && ![llength [dict get $kit metals]]} {
        error "ft::write: -lef: kit [dict get $kit name] names no metal layers (metals) in [dict get $kit file]"
    }

    # files
    set here [pwd]
    set out [file join $here build [dict get $kit name]]
    set magdir [file join $out mag]
    set written {}
    foreach c [CellTree $cell] {
        if {[CellFolder $c] ne $leafdir} { lappend written $c }
    }
    set moves {}
    foreach c $written {
        lappend moves $c.mag [file join $magdir $c.mag]
    }
    foreach kind {gds lef spice} {
        if {[dict get $options -$kind]} {
            lappend moves $cell.$kind [file join $out $cell.$kind]
        }
    }
    foreach {from to} $moves {
        if {[file exists $to] && ![file isfile $to]} {
            error "ft::write: [Relative $here $to] is in the way: it exists and is not a file"
        }
    }

    # The scratch folder lies as deep as build/<kit>/mag, so that the tree reads from there as
    # it will from its place.
    set scratch [file join $out $cell.writing.[pid]]
    set previous [cellname list window]
    set folders [lmap c $written {CellFolder $c}]
    file delete -force $scratch
    file mkdir $scratch
    try {
        # .mag tree
        # Children are saved before their parents, so that each parent's use lines find them
        # beside it and name no folder.
        cd $scratch
        foreach c $written {
            load $c
            save $c
            if {![file isfile $c.mag]} {
                error "Magic wrote no $c.mag; Magic does not save a cell that it read as read-only,\
                       as it does a file that another magic holds locked"
            }
        }
        set leaf_path [Relative $magdir $leafdir]
        foreach c $written {
            LeafUses [file join $scratch $c.mag] $leafdir $leaf_path
        }
        load $cell

        if {[dict get $options -gds]} {
            gds write [file join $scratch $cell.gds]
            Written $scratch $cell.gds gds
        }

        if {[dict get $options -spice]} {
            ExtractTree $kit $cell $scratch
            Written $scratch $cell.spice spice
        }

        if {[dict get $options -lef]} {
            CheckPins $kit $cell [file join $scratch $cell.mag]
            lef write [file join $scratch $cell.lef]
            Written $scratch $cell.lef lef
        }

        # into place
        file mkdir $magdir
        foreach {from to} $moves {
            file rename -force [file join $scratch $from] $to
        }
    } on error {msg return_options} {
        foreach c $written folder $folders {
            cellname filepath $c [expr {$folder eq "" ? "default" : $folder}]
        }
        cd $here
        catch {load $previous}
        file delete -force $scratch
        return -options $return_options "ft::write: $msg"
    }
    foreach c $written {
        cellname filepath $c $magdir
    }
    cd $here
    load $previous
    file delete -force $scratch
    return [lmap {from to} $moves {Relative $here $to}]
}

proc ft::WriteUsage {} {
    variable write_options
    return [CommandUsage ft::write "CELL ?-gds? ?-lef? ?-spice?" $write_options]
}

# CELL and every cell under it, each once, children before their parents.
proc ft::CellTree {cell {seen {}}} {
    foreach child [cellname list children $cell] {
        if {$child in $seen} continue
        set seen [CellTree $child $seen]
    }
    lappend seen $cell
    return $seen
}

# The folder of the .mag file that CELL was read from or saved to, or "" for a cell that has none.
proc ft::CellFolder {cell} {
    set path [cellname list filepath $cell]
    if {$path in {"" default}} { return "" }
    if {[file tail $path] eq $cell} { set path [file dirname $path] }
    return [file normalize $path]
}

# The path of TO relative to the folder FROM, both absolute (../../../kits/sky130A/leaf).
proc ft::Relative {from to} {
    set from [file split [file normalize $from]]
    set to [file split [file normalize $to]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to]
           && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set up [lrepeat [expr {[llength $from] - $common}] ..]
    set parts [concat $up [lrange $to $common end]]
    return [expr {[llength $parts] ? [file join {*}$parts] : "."}]
}

# Rewrites the use lines of the saved FILE that name a leaf of the kit (in LEAFDIR) to name its
# folder as PATH, relative to the .mag tree. Magic writes a leaf's folder with the parts that
# it shares with the parent's path cut off, which reads back from nowhere else. Any other folder
# named in a use line is an error, because every cell but the leaves is saved beside its parent.
proc ft::LeafUses {file leafdir path} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set changed 0
    set out {}
    foreach line $lines {
        if {[regexp {^(use (\S+) +\S+ )(\S.*)$} $line -> head child folder]} {
            if {[CellFolder $child] ne $leafdir} {
                error "[file tail $file] names the folder '$folder' for $child, which is no leaf of the kit;\
                       the .mag tree would not read back elsewhere"
            }
            set line $head$path
            set changed 1
        }
        lappend out $line
    }
    if {$changed} {
        set channel [open $file w]
        puts -nonewline $channel [join $out \n]
        close $channel
    }
}

# Extracts the tree of CELL as written into SCRATCH, in a magic of its own, and writes its
# netlist SCRATCH/CELL.spice. A magic of its own reads the tree as written and starts clean:
# in this one, ext2spice leaves out the subcircuits of an earlier run, and after a GDS write
# even the instances of some cells. Its extraction path keeps every .ext in SCRATCH/ext, as
# Magic writes a cell's .ext beside its .mag where it may, which for a leaf is the kit's folder.
proc ft::ExtractTree {kit cell scratch} {
    set ext [file join $scratch ext]
    file mkdir $ext
    set script [file join $scratch extract.tcl]
    set channel [open $script w]
    puts $channel [list set tech [lindex [KitFiles [dict get $kit name]] 0]]
    puts $channel [list set tech_name [dict get $kit tech]]
    puts $channel [list set scalegrid [dict get $kit scalegrid]]
    puts $channel [list set ext $ext]
    puts $channel [list set top [file join $scratch $cell.mag]]
    puts $channel [list set netlist [file join $scratch $cell.spice]]
    puts $channel {
        if {[catch {
            tech load $tech -noprompt
            if {[tech name] ne $tech_name} {
                error "tech load $tech did not load $tech_name"
            }
            scalegrid {*}$scalegrid
            cd $ext
            extract path $ext
            load $top
            extract all
            ext2spice lvs
            ext2spice -o $netlist
        } msg]} {
            puts stderr "extract.tcl: $msg"
            exit 1
        }
        exit 0
    }
    close $channel
    if {[catch {exec magic -dnull -noconsole $script </dev/null 2>@1} output]} {
        error "the extraction of $cell failed:\n[join [lrange [split $output \n] end-9 end] \n]"
    }
}

# The file NAME of KIND must be in FOLDER and hold something: Magic reports a failed write as a
# message, not as an error.
proc ft::Written {folder name kind} {
    set file [file join $folder $name]
    if {![file isfile $file] || [file size $file] == 0} {
        error "Magic wrote no $kind file $name (see its messages above)"
    }
}

# Every port label of CELL, as FILE (its saved .mag) writes them, must lie on a metal layer of
# the kit, and CELL must have one at least, because the LEF's pins are made from them.
proc ft::CheckPins {kit cell file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set metals [dict get $kit metals]
    set ports {}
    set bad {}
    set label ""
    foreach line $lines {
        if {[regexp {^[rf]label (\S+) } $line -> layer]} {
            set label [list [lindex $line end] $layer]
        } elseif {[regexp {^port \d+} $line] && $label ne ""} {
            lassign $label name layer
            lappend ports $name
            if {$layer ni $metals} { lappend bad "$name on $layer" }
            set label ""
        }
    }
    if {![llength $ports]} {
        error "-lef: $cell has no port label, so its LEF would have no pin (ft::route labels the block's ports)"
    }
    if {[llength $bad]} {
        error "-lef: port labels of $cell lie on layers that are no metal: [join $bad {, }];\
               a pin must lie on [join $metals {, }]"
    }
}
