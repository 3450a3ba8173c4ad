# FLOORPLAN
# Rows from the bottom up, each a list of the primitives and arrays of sizes_<kit>.json, every
# one named exactly once. ft::place centres each row as a whole, so a block of the axis stands
# on it only while what stands beside it weighs the same on both sides: ld_out and cbn_follower
# against cc and ld in the pair's row. The bias diodes, whose calls change with the sizing, go
# to the bottom row, which centres nothing.
set floorplan {
    {cbn_replica cbn_level nb cbp_diode drv rz}
    {ncas_b sink ncas_a}
    {ld_out cbn_follower pcas_b inp pcas_a cc ld}
    {fold}
}
# The b halves, flipped about their own axis, face the a halves across the block's axis.
set mirrored {pcas_b ncas_b}
# Blocks centred on the block's axis, and halves centred on it together, within half a grid
# step of the kit's place record, as ft::place centres a row.
set axis {fold inp sink}
set halves {{pcas_a pcas_b} {ncas_a ncas_b}}
set cell amp_fc2

# The short name of each kit in the names of its sizing files.
set short_names {sky130A sky130 ihp-sg13g2 sg13g2}
# The ft:: commands that a call of the sizing may name.
set builders {pair mirror caparray resarray}

# Every name of NAMES must stand in ROWS exactly once, and ROWS, MIRRORED, AXIS and HALVES
# name nothing else. Returns the faults found, one sentence each; none when the table is whole.
proc floorplan_faults {rows mirrored axis halves names} {
    set count {}
    foreach row $rows {
        foreach name $row {
            dict incr count $name
        }
    }
    set missing {}
    foreach name $names {
        if {![dict exists $count $name]} { lappend missing $name }
    }
    set twice {}
    set unknown {}
    dict for {name n} $count {
        if {$n > 1} { lappend twice $name }
        if {$name ni $names} { lappend unknown $name }
    }
    set stray {}
    foreach name [concat $mirrored $axis {*}$halves] {
        if {![dict exists $count $name] && $name ni $stray} { lappend stray $name }
    }
    set faults {}
    if {[llength $missing]} {
        lappend faults "the floorplan leaves out [join $missing {, }]"
    }
    if {[llength $twice]} {
        lappend faults "the floorplan names [join $twice {, }] more than once"
    }
    if {[llength $unknown]} {
        lappend faults "the floorplan names [join $unknown {, }], which the sizing does not build"
    }
    if {[llength $stray]} {
        lappend faults "the lists of mirrored, axis and halves name [join $stray {, }], which the\
                        floorplan does not place"
    }
    return $faults
}

# The blocks of AXIS whose centre, and the HALVES whose mid-point, lies more than TOLERANCE
# (um) off the vertical axis of the placed CELL, one sentence each.
proc axis_faults {cell axis halves tolerance} {
    set blocks [cellname property $cell ft_blocks]
    set x0 Inf
    set x1 -Inf
    dict for {name block} $blocks {
        lassign [dict get $block box] bx0 by0 bx1 by1
        set x0 [expr {min($x0, $bx0)}]
        set x1 [expr {max($x1, $bx1)}]
    }
    set middle [expr {($x0 + $x1) / 2.0}]
    set faults {}
    foreach name $axis {
        set off [expr {[block_centre $blocks $name] - $middle}]
        if {abs($off) > $tolerance} {
            lappend faults [format "%s stands %.3f um off the axis" $name $off]
        }
    }
    foreach pair $halves {
        lassign $pair a b
        set off [expr {([block_centre $blocks $a] + [block_centre $blocks $b]) / 2.0 - $middle}]
        if {abs($off) > $tolerance} {
            lappend faults [format "%s and %s are centred %.3f um off the axis" $a $b $off]
        }
        if {[dict get $blocks $a row] != [dict get $blocks $b row]} {
            lappend faults "$a and $b stand in different rows"
        }
    }
    return $faults
}

proc block_centre {blocks name} {
    lassign [dict get $blocks $name box] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

# The calls of FILE's primitives and arrays as a dict of name -> {group call}.
proc sizing_calls {file kit builders} {
    if {![file readable $file]} {
        error "cannot read the sizing $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} sizes]} {
        error "cannot read the sizing $file as JSON: $sizes"
    }
    if {![string is list $sizes] || [llength $sizes] % 2} {
        error "the sizing $file is no JSON object"
    }
    if {![dict exists $sizes kit] || [dict get $sizes kit] ne $kit} {
        set found [expr {[dict exists $sizes kit] ? "'[dict get $sizes kit]'" : "no kit"}]
        error "the sizing $file names $found, not '$kit'"
    }
    set calls {}
    foreach group {primitives arrays} {
        if {![dict exists $sizes $group] || ![string is list [dict get $sizes $group]]
            || [llength [dict get $sizes $group]] % 2} {
            error "the sizing $file has no object '$group'"
        }
        dict for {name entry} [dict get $sizes $group] {
            if {[dict exists $calls $name]} {
                error "the sizing $file names $name twice (in [dict get $calls $name group] and $group)"
            }
            if {![string is list $entry] || [llength $entry] % 2 || ![dict exists $entry call]} {
                error "the sizing $file gives $group $name no call"
            }
            set call [dict get $entry call]
            if {![string is list $call] || [lindex $call 0] ni $builders} {
                error "the sizing $file gives $name the call '$call', which names none of\
                       [join $builders {, }]"
            }
            dict set calls $name [list group $group call $call]
        }
    }
    return $calls
}

if {[catch {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    if {![info exists env(PDK)] || $env(PDK) eq ""} {
        error "PDK names no kit; run it as the Makefile does, with PDK=sky130A (or ihp-sg13g2)"
    }
    set kit $env(PDK)
    if {![dict exists $short_names $kit]} {
        error "PDK=$kit is not a kit of fathom-tile ([join [dict keys $short_names] {, }])"
    }
    # FT_SIZES names another sizing file, as the tests do.
    set sizing [file join $root designs amp_fc2 sizing sizes_[dict get $short_names $kit].json]
    if {[info exists env(FT_SIZES)] && $env(FT_SIZES) ne ""} {
        set sizing [file normalize $env(FT_SIZES)]
    }
    set leafdir [file join $root kits $kit leaf]
    set missing {}
    if {![file exists $sizing]} {
        lappend missing "no sizing ($sizing does not exist; size.py writes it)"
    }
    if {![llength [glob -nocomplain -directory $leafdir *.mag]]} {
        lappend missing "no leaves ($leafdir holds no .mag file)"
    }
    if {[llength $missing]} {
        error "$kit has [join $missing { and }]"
    }
    package require json
    set calls [sizing_calls $sizing $kit $builders]
    set faults [floorplan_faults $floorplan $mirrored $axis $halves [dict keys $calls]]
    if {[llength $faults]} {
        error "the floorplan of [file tail [info script]] does not match $sizing: [join $faults {; }]"
    }

    package require fathomtile
    ft::kit $kit
    set record [ft::Kit layout]

    # primitives and arrays
    # An array has no tap strip for a ring to tie to, so only the primitives are ringed.
    dict for {name entry} $calls {
        set call [dict get $entry call]
        ft::[lindex $call 0] $name {*}[lrange $call 1 end]
        if {[dict get $entry group] eq "primitives"} {
            set dev [dict get [lrange $call 1 end] -dev]
            ft::guardring $name -tap [dict get $record devices $dev tap]
        }
    }

    # placement
    ft::place [dict keys $calls] -cell $cell -rows $floorplan -mirror $mirrored
    set tolerance [expr {[dict get $record place grid] / 2.0}]
    set faults [axis_faults $cell $axis $halves $tolerance]
    if {[llength $faults]} {
        error "the floorplan leaves the block unbalanced ([join $faults {; }]; half a grid step is\
               $tolerance um): move blocks between the sides of their rows"
    }

    # ft::route and ft::check come here. Until the block is routed it has no port label, so
    # its nets are open and ft::write can give it no LEF.
    set written [ft::write $cell -gds -spice]

    # report
    set grid [dict get $record grid]
    lassign [cellname property $cell FIXED_BBOX] x0 y0 x1 y1
    set width [expr {($x1 - $x0) * $grid}]
    set height [expr {($y1 - $y0) * $grid}]
    set total 0.0
    dict for {name block} [cellname property $cell ft_blocks] {
        lassign [dict get $block box] bx0 by0 bx1 by1
        set area [expr {($bx1 - $bx0) * ($by1 - $by0)}]
        set total [expr {$total + $area}]
        puts [format "layout: block %-12s row %d %-2s %8.3f x %7.3f um %9.1f um2" $name \
            [dict get $block row] [dict get $block orient] [expr {$bx1 - $bx0}] [expr {$by1 - $by0}] $area]
    }
    set placed [expr {$width * $height}]
    puts [format "layout: blocks %.1f um2 together, %.1f %% of the placed area" $total \
        [expr {100.0 * $total / $placed}]]
    set written [lmap file $written {ft::Relative $root [file normalize $file]}]
    set trees [lsearch -all -inline -glob $written *.mag]
    set files [lsearch -all -inline -not -glob $written *.mag]
    puts "layout: wrote [join $files {, }] and [llength $trees] .mag files in [file dirname [lindex $trees 0]]"
    puts [format "layout: %s %.3f x %.3f um, area %.1f um2, aspect %.3f (width / height)" $cell \
        $width $height $placed [expr {$width / $height}]]
} msg]} {
    puts stderr "layout: $msg"
    exit 1
}
exit 0
