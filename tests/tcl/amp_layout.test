# kit: sky130A
package require fathomtile
package require json
ft::kit sky130A
set root $ft::root
set script [file join $root designs amp_fc2 layout.tcl]
set sizing [file join $root designs amp_fc2 sizing sizes_sky130.json]

# The commands at the top of layout.tcl, before its batch body: the floorplan table and the
# procs that check it, evaluated here, so that each case calls them as the script does.
proc layout_top {} {
    global script
    set channel [open $script]
    set text [read $channel]
    close $channel
    set command ""
    foreach line [split $text \n] {
        append command $line \n
        if {![info complete $command]} continue
        regexp {^\s*(\S*)} $command -> word
        if {$word eq "if"} break
        if {$word in {set proc}} { uplevel #0 $command }
        set command ""
    }
}
layout_top

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# The names of the sizing's primitives and arrays, in its order.
proc sizing_names {} {
    global sizing
    set sizes [json::json2dict [slurp $sizing]]
    concat [dict keys [dict get $sizes primitives]] [dict keys [dict get $sizes arrays]]
}

# layout.tcl in a batch magic in the emptied folder NAME of the suite's temporary folder, with
# the environment ENVIRONMENT (name value ...): {exit status, output}.
proc run_layout {name environment} {
    global script
    set dir [file join [tcltest::temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    set command [list env PDK=sky130A FT_SIZES=]
    foreach {key value} $environment { lappend command $key=$value }
    lappend command magic -dnull -noconsole $script
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$command </dev/null 2>@1} output options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "magic did not run: $output" }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# A copy of the sizing in the suite's temporary folder as FILE, with the first FROM after
# the text AFTER replaced by TO.
proc sizing_edited {file after from to} {
    global sizing
    set text [slurp $sizing]
    set start [string first $after $text]
    set at [string first $from $text $start]
    if {$start < 0 || $at < 0} { error "no '$from' after '$after' in $sizing" }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    set path [file join [tcltest::temporaryDirectory] $file]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The lines of OUTPUT that start with 'layout: '.
proc layout_lines {output} {
    lmap line [split $output \n] {expr {[string match "layout: *" $line] ? $line : [continue]}}
}

# A cell NAME whose ft_blocks are BLOCKS (name {x0 y0 x1 y1} ...), all in row 0, for axis_faults.
proc blocks_cell {name blocks} {
    if {[cellname list exists $name] ne "0"} { cellname delete $name -noprompt }
    cellname create $name
    set value {}
    foreach {block box} $blocks {
        dict set value $block [list row 0 box $box orient N]
    }
    cellname property $name ft_blocks $value
    return $name
}

# THE TABLE

test amp_layout.table.whole {the floorplan names every primitive and array of sizes_sky130.json exactly once} -body {
    set names [sizing_names]
    list [floorplan_faults $floorplan $mirrored $axis $halves $names] \
        [expr {[lsort [concat {*}$floorplan]] eq [lsort $names]}] [llength $names]
} -result {{} 1 17}

test amp_layout.table.missing {a table that leaves out a primitive of the sizing is named as leaving it out} -body {
    set rows [lmap row $floorplan {lsearch -all -inline -not -exact $row sink}]
    floorplan_faults $rows $mirrored {} {} [sizing_names]
} -result {{the floorplan leaves out sink}}

test amp_layout.table.twice {a table that names a primitive in two rows is named as doubling it} -body {
    set rows [lreplace $floorplan 0 0 [concat [lindex $floorplan 0] inp]]
    floorplan_faults $rows $mirrored $axis $halves [sizing_names]
} -result {{the floorplan names inp more than once}}

test amp_layout.table.twice_row {a table that names a primitive twice in one row is named as doubling it} -body {
    set rows [lreplace $floorplan end end {fold fold}]
    floorplan_faults $rows $mirrored $axis $halves [sizing_names]
} -result {{the floorplan names fold more than once}}

test amp_layout.table.unknown {a name that the sizing does not build is named} -body {
    set rows [lreplace $floorplan 0 0 [concat [lindex $floorplan 0] tail]]
    floorplan_faults $rows $mirrored $axis $halves [sizing_names]
} -result {{the floorplan names tail, which the sizing does not build}}

test amp_layout.table.stray {a mirrored, axis or halves name that the table does not place is named} -body {
    floorplan_faults $floorplan {pcas_b ncas_c} {fold inp_x} {{pcas_a pcas_b} {ncas_a ncas_c}} [sizing_names]
} -result {{the lists of mirrored, axis and halves name ncas_c, inp_x, which the floorplan does not place}}

# THE AXIS

test amp_layout.axis.limit {a block of the axis 0.300 um off it passes, 0.301 um off fails, on either side} -body {
    set cell [blocks_cell axis_test {edge {0.000 0 100.000 10} inp {20.000 0 80.600 10}}]
    set at [axis_faults $cell inp {} 0.3]
    blocks_cell axis_test {edge {0.000 0 100.000 10} inp {20.000 0 80.602 10}}
    set right [axis_faults $cell inp {} 0.3]
    blocks_cell axis_test {edge {0.000 0 100.000 10} inp {19.398 0 80.000 10}}
    set left [axis_faults $cell inp {} 0.3]
    list $at $right $left
} -cleanup {
    cellname delete axis_test -noprompt
} -result {{} {{inp stands 0.301 um off the axis}} {{inp stands -0.301 um off the axis}}}

test amp_layout.axis.halves {halves whose mid-point is 0.301 um off the axis fail; the a half wider fails the other way} -body {
    set cell [blocks_cell axis_test {edge {0.000 0 100.000 10} a {10.000 0 20.000 10} b {80.000 0 90.600 10}}]
    set at [axis_faults $cell {} {{a b}} 0.3]
    blocks_cell axis_test {edge {0.000 0 100.000 10} a {10.000 0 20.000 10} b {80.000 0 91.204 10}}
    set right [axis_faults $cell {} {{a b}} 0.3]
    blocks_cell axis_test {edge {0.000 0 100.000 10} a {8.796 0 20.000 10} b {80.000 0 90.000 10}}
    set left [axis_faults $cell {} {{a b}} 0.3]
    list $at $right $left
} -cleanup {
    cellname delete axis_test -noprompt
} -result {{} {{a and b are centred 0.301 um off the axis}} {{a and b are centred -0.301 um off the axis}}}

# THE SIZING

test amp_layout.sizes.garbled {a garbled sizing fails the batch run with exit 1, naming the file and JSON} -body {
    lassign [run_layout garbled [list FT_SIZES [file join $root tests cases sizes_garbled.json]]] status output
    list $status [regexp {layout: cannot read the sizing \S+sizes_garbled.json as JSON} $output]
} -result {1 1}

test amp_layout.sizes.absent {a sizing that does not exist fails, naming it} -body {
    lassign [run_layout absent [list FT_SIZES [file join [tcltest::temporaryDirectory] sizes_none.json]]] status output
    list $status [regexp {layout: sky130A has no sizing \(\S+sizes_none.json does not exist} $output]
} -result {1 1}

test amp_layout.sizes.renamed {a sizing without sink and with sink_x fails before anything is built, naming both} -body {
    set file [sizing_edited sizes_renamed.json "\"primitives\": \{" {"sink":} {"sink_x":}]
    lassign [run_layout renamed [list FT_SIZES $file]] status output
    list $status [regexp {the floorplan leaves out sink_x; the floorplan names sink, which the sizing does not build} $output] \
        [string match *ft::mirror* $output]
} -result {1 1 0}

test amp_layout.sizes.twice {a name in both the primitives and the arrays of the sizing fails, naming it} -body {
    set file [sizing_edited sizes_twice.json "\"arrays\":" "\{" "\{\"inp\": \{\"call\": \"caparray -unit cap_mim_m3_1 -n 4\"\}, "]
    lassign [run_layout twice [list FT_SIZES $file]] status output
    list $status [regexp {names inp twice \(in primitives and arrays\)} $output]
} -result {1 1}

test amp_layout.sizes.command {a call that names no builder of the tiler fails, naming the call} -body {
    set file [sizing_edited sizes_command.json "\"arrays\": \{" {"call": "resarray} {"call": "write}]
    lassign [run_layout command [list FT_SIZES $file]] status output
    list $status [regexp {gives rz the call 'write -dev res_xhigh_po[^']*', which names none of pair, mirror, caparray, resarray} $output]
} -result {1 1}

test amp_layout.sizes.kit {a sizing of another kit fails, naming both kits} -body {
    set file [sizing_edited sizes_kit.json {"kit"} {"sky130A"} {"nokit"}]
    lassign [run_layout kit [list FT_SIZES $file]] status output
    list $status [regexp {names 'nokit', not 'sky130A'} $output]
} -result {1 1}

test amp_layout.sizes.unbalanced {a cap array of 4 units leaves the pair's row unbalanced: the run fails naming inp and its offset} -body {
    set file [sizing_edited sizes_unbalanced.json "\"arrays\": \{" {-n 47} {-n 4}]
    lassign [run_layout unbalanced [list FT_SIZES $file]] status output
    list $status [regexp {the floorplan leaves the block unbalanced \(inp stands -?[0-9.]+ um off the axis} $output]
} -result {1 1}

# THE KIT

test amp_layout.kit.nokit {PDK=nokit fails, naming the kits of fathom-tile} -body {
    lassign [run_layout nokit {PDK nokit}] status output
    list $status [string match "*layout: PDK=nokit is not a kit of fathom-tile (sky130A, ihp-sg13g2)*" $output]
} -result {1 1}

test amp_layout.kit.sg13g2 {ihp-sg13g2 fails, naming its missing sizing and its empty leaf folder} -body {
    lassign [run_layout sg13g2 {PDK ihp-sg13g2}] status output
    list $status [regexp {layout: ihp-sg13g2 has no sizing \(\S+sizes_sg13g2.json does not exist; size.py writes it\) and no leaves \(\S+kits/ihp-sg13g2/leaf holds no .mag file\)} $output]
} -result {1 1}

# THE RUN

test amp_layout.run.area {the run prints the area and aspect of the written top cell's FIXED_BBOX, and each block's box} -setup {
    lassign [run_layout run {}] status output
    set dir [file join [tcltest::temporaryDirectory] run]
} -body {
    set lines [layout_lines $output]
    set last [lindex $lines end]
    if {![regexp {^layout: amp_fc2 ([0-9.]+) x ([0-9.]+) um, area ([0-9.]+) um2, aspect ([0-9.]+) \(width / height\)$} \
            $last -> width height area aspect]} {
        error "no area line (status $status):\n$output"
    }
    load [file join $dir build sky130A mag amp_fc2.mag]
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    set grid 0.005
    set w [expr {($x1 - $x0) * $grid}]
    set h [expr {($y1 - $y0) * $grid}]
    set sizes {}
    foreach line $lines {
        if {[regexp {^layout: block (\S+) +row \d+ +\S+ +([0-9.]+) x +([0-9.]+) um} $line -> name bw bh]} {
            lassign [dict get [property ft_blocks] $name box] bx0 by0 bx1 by1
            lappend sizes [expr {abs($bw - ($bx1 - $bx0)) < 0.0005 && abs($bh - ($by1 - $by0)) < 0.0005}]
        }
    }
    list $status [format %.3f $w] [format %.3f $h] \
        [expr {$width == [format %.3f $w] && $height == [format %.3f $h]}] \
        [expr {abs($area - $w * $h) <= 0.05}] [expr {abs($aspect - $w / $h) <= 0.0005}] \
        [llength $sizes] [lsort -unique $sizes]
} -cleanup {
    if {[cellname list exists scratch_home] eq "0"} { cellname create scratch_home }
    load scratch_home
} -match glob -result {0 * * 1 1 1 17 1}

test amp_layout.run.axis {in the written block, fold, inp and sink stand within 0.3 um of the axis, and the b halves are flipped} -body {
    set dir [file join [tcltest::temporaryDirectory] run]
    set file [file join $dir build sky130A mag amp_fc2.mag]
    if {![file exists $file]} { error "amp_layout.run.area wrote no $file" }
    load $file
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    set middle [expr {($x0 + $x1) * 0.005 / 2}]
    set blocks [property ft_blocks]
    set far [lmap name {fold inp sink} {
        lassign [dict get $blocks $name box] bx0 by0 bx1 by1
        expr {abs(($bx0 + $bx1) / 2.0 - $middle) <= 0.3 ? [continue] : $name}
    }]
    set flipped [lmap name [dict keys $blocks] {
        expr {[dict get $blocks $name orient] eq "FN" ? $name : [continue]}
    }]
    list $far [lsort $flipped] [file exists [file join $dir build sky130A amp_fc2.gds]] \
        [file exists [file join $dir build sky130A amp_fc2.lef]]
} -cleanup {
    load scratch_home
} -result {{} {ncas_b pcas_b} 1 0}
