# kit: sky130A
package require fathomtile
ft::kit sky130A

# Builds NAME as a ringed pair and flattens it into NAME_flat, which is left loaded.
# Returns {box ties}: the ring's outer box (internal units) and the strip bands (um).
proc ringed {name pattern fingers dummies} {
    ft::pair $name -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers $fingers -pattern $pattern -dummies $dummies
    ft::guardring $name -tap psub
    load $name
    set box [property FIXED_BBOX]
    set ties [property ft_ties]
    select clear
    flatten ${name}_flat
    load ${name}_flat
    list $box $ties
}

# Builds NAME as a mirror (ARGS of ft::mirror) in its ring of TAP and flattens it into
# NAME_flat, which is left loaded. Returns {box ties} as ringed does.
proc ringed_mirror {name tap args} {
    ft::mirror $name {*}$args
    ft::guardring $name -tap $tap
    load $name
    set box [property FIXED_BBOX]
    set ties [property ft_ties]
    select clear
    flatten ${name}_flat
    load ${name}_flat
    list $box $ties
}

# Erases LAYERS in the clearance between the ring's inner edge and the primitive's box, where
# every tie from a strip to the ring crosses. TAP is the ring's tap.
proc cut_clearance {name box layers {tap psub}} {
    load $name
    lassign [property FIXED_BBOX] px0 py0 px1 py1
    load ${name}_flat
    lassign $box rx0 ry0 rx1 ry1
    set width [ft::U [dict get [ft::Kit test] taps $tap width]]
    set x0 [expr {$rx0 + $width}]
    set y0 [expr {$ry0 + $width}]
    set x1 [expr {$rx1 - $width}]
    set y1 [expr {$ry1 - $width}]
    foreach frame [list "$x0 $y0 $px0 $y1" "$px1 $y0 $x1 $y1" "$x0 $y0 $x1 $py0" "$x0 $py1 $x1 $y1"] {
        box values {*}$frame
        foreach layer $layers { erase $layer }
    }
}

# The bounding box of the net through the metal1 of each strip band, in the loaded cell.
# Magic's net selection follows paint and contacts only, never the substrate. An empty
# selection is an error, because Magic's select bbox then answers the whole cell.
proc strip_nets {box ties} {
    set xc [expr {([lindex $box 0] + [lindex $box 2]) / 2}]
    set out {}
    foreach {y0 y1} [lmap v $ties {ft::U $v}] {
        set yc [expr {($y0 + $y1) / 2}]
        box values $xc $yc [expr {$xc + 2}] [expr {$yc + 2}]
        select clear
        select net
        if {[lindex [what -list] 0] eq ""} {
            error "no paint at $xc $yc, where a strip was expected"
        }
        lappend out [select bbox]
        select clear
    }
    return $out
}

# The via1 areas of cell NAME by the number of cuts that Magic's GDS output puts in each, as
# {cuts areas ...} sorted by cuts. The areas are read from the saved text of the cell and its
# touching rectangles merged (Magic splits an area where it lies over a contact of a subcell),
# so an area without a cut counts under 0. Each area is taken as its bounding box, which holds
# for the rectangles that the tiler paints. A cut lies inside its
# area by the cut border; feedback that does not is Magic's "no room for contacts" error, which
# covers the whole area and is not a cut.
proc via_cuts {name} {
    set dir [file join [tcltest::temporaryDirectory] vias]
    file mkdir $dir
    set here [pwd]
    load $name
    cd $dir
    save $name
    cd $here
    set h [open [file join $dir $name.mag]]
    set text [read $h]
    close $h
    set scale 1
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> a b]} { set scale [expr {double($a) / $b}] }
    set k [expr {0.01 * $scale / [dict get [ft::Kit test] grid]}]

    # rectangles to areas
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "<< *" $line]} { set inside [expr {$line eq "<< via1 >>"}]; continue }
        if {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend rects [lmap v [list $x0 $y0 $x1 $y1] {expr {int(round($v * $k))}}]
        }
    }
    if {![llength $rects]} { error "$name has no via1" }
    set areas {}
    foreach r $rects {
        set merged [list $r]
        set rest {}
        foreach area $areas {
            set touch 0
            foreach a $area {
                lassign $a ax0 ay0 ax1 ay1
                foreach m $merged {
                    lassign $m x0 y0 x1 y1
                    if {$x0 <= $ax1 && $ax0 <= $x1 && $y0 <= $ay1 && $ay0 <= $y1} { set touch 1 }
                }
            }
            if {$touch} { lappend merged {*}$area } else { lappend rest $area }
        }
        set areas [linsert $rest end $merged]
    }

    # cuts
    select top cell
    box values {*}[select bbox]
    select clear
    feedback clear
    cif see VIA1
    set counts [lrepeat [llength $areas] 0]
    for {set i 1} {$i <= [feedback count]} {incr i} {
        feedback find $i
        lassign [box values] cx0 cy0 cx1 cy1
        set j 0
        foreach area $areas {
            set x0 [tcl::mathfunc::min {*}[lmap a $area {lindex $a 0}]]
            set y0 [tcl::mathfunc::min {*}[lmap a $area {lindex $a 1}]]
            set x1 [tcl::mathfunc::max {*}[lmap a $area {lindex $a 2}]]
            set y1 [tcl::mathfunc::max {*}[lmap a $area {lindex $a 3}]]
            if {$cx0 > $x0 && $cx1 < $x1 && $cy0 > $y0 && $cy1 < $y1} {
                lset counts $j [expr {[lindex $counts $j] + 1}]
            }
            incr j
        }
    }
    feedback clear
    set out {}
    foreach n $counts { dict incr out $n }
    return [lsort -integer -stride 2 $out]
}

# RING AND STRIP TIES

test layout.tie.ring {with the local interconnect across the clearance erased, the strip's net still reaches the ring} -setup {
    lassign [ringed tie_abba ABBA/BAAB 8 2] box ties
    cut_clearance tie_abba $box locali
} -body {
    expr {[strip_nets $box $ties] eq [list $box]}
} -result 1

test layout.tie.strips {every strip of a four-row pair reaches the ring on metal alone} -setup {
    lassign [ringed tie_row4 ABBA/BAAB/ABBA/BAAB 16 1] box ties
    cut_clearance tie_row4 $box locali
} -body {
    set nets [strip_nets $box $ties]
    list [llength $nets] [expr {[lsort -unique $nets] eq [list $box]}]
} -result {2 1}

test layout.tie.untied {the same trace finds a ring untied when the metal2 across the clearance is erased too} -setup {
    lassign [ringed tie_cut ABBA/BAAB 8 2] box ties
    cut_clearance tie_cut $box {locali metal2}
} -body {
    set nets [strip_nets $box $ties]
    list [llength $nets] [expr {[lindex $nets 0] ne $box}]
} -result {1 1}

test layout.tie.nopaint {a strip band where there is no paint is an error, never the ring's net} -setup {
    lassign [ringed tie_none ABBA/BAAB 8 2] box ties
} -body {
    list [catch {strip_nets $box {-50 -49}} msg] [string match "no paint at *" $msg]
} -result {1 1}

# Magic's net selection joins an n-tap to its n-well, so the n-well is erased in the clearance
# as well, and the trace follows paint and contacts alone as for psub.
test layout.tie.mirror {a mirror's strip reaches its n-well or psub ring on metal alone} -setup {
    lassign [ringed_mirror tie_ld nwell -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2] box_ld ties_ld
    cut_clearance tie_ld $box_ld {locali nwell} nwell
    lassign [ringed_mirror tie_tail psub -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2] box_tail ties_tail
    cut_clearance tie_tail $box_tail locali psub
} -body {
    load tie_ld_flat
    set ld [expr {[strip_nets $box_ld $ties_ld] eq [list $box_ld]}]
    load tie_tail_flat
    set tail [expr {[strip_nets $box_tail $ties_tail] eq [list $box_tail]}]
    list $ld $tail
} -result {1 1}

test layout.tie.mirror_untied {the same trace finds a mirror's n-well ring untied when the metal2 across the clearance is erased too} -setup {
    lassign [ringed_mirror tie_cut_ld nwell -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2] box ties
    cut_clearance tie_cut_ld $box {locali metal2 nwell} nwell
} -body {
    set nets [strip_nets $box $ties]
    list [llength $nets] [expr {[lindex $nets 0] ne $box}]
} -result {1 1}

# VIAS

test layout.vias.abba {pair_abba: 54 crossings of two cuts, no single cut, two 3 x 2 arrays on the strip and two 2 x 2 on the ring} -setup {
    # From the geometry: each row has 13 contact columns and 8 gates of A or B, each column or
    # gate meets its strap once; 6 spines meet 2 straps each. 26 + 16 + 12 = 54.
    ringed via_abba ABBA/BAAB 8 2
} -body {
    via_cuts via_abba_flat
} -result {2 54 4 2 6 2}

foreach {name pattern fingers dummies} {
    row1  ABBA                 4 1
    row3  AB/BA/AB             6 1
    row4  ABBA/BAAB/ABBA/BAAB 16 1
    bare  ABBA/BAAB            8 0
    twice ABBA/BAAB           16 2
} {
    test layout.vias.$name "pair $pattern, $fingers fingers, $dummies dummies, in its ring: no via1 of one cut" -setup {
        ringed via_$name $pattern $fingers $dummies
    } -body {
        set cuts [via_cuts via_${name}_flat]
        list [dict exists $cuts 1] [dict exists $cuts 0] [expr {[dict size $cuts] > 0}]
    } -result {0 0 1}
}

foreach {name tap args result} {
    mirror_112  nwell {-dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1} {2 35 4 2 6 2}
    mirror_tail psub  {-dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2} {2 41 4 2 6 2}
} {
    test layout.vias.$name "$name in its $tap ring: a crossing of two cuts at every column and gate, the strip's and ring's arrays" -setup {
        # From the geometry: mirror_112 has 18 gates (19 columns), 16 of them fingers; mirror_tail
        # 22 gates (23 columns), 18 of them fingers. Each column and finger meets its strap once.
        ringed_mirror via_$name $tap {*}$args
    } -body {
        via_cuts via_${name}_flat
    } -result $result
}

test layout.vias.limit {areas of 0.26 x 0.57 um and 0.26 x 0.58 um take one and two cuts; an area too small for a cut counts under 0} -setup {
    cellname create via_limit
    load via_limit
    foreach {x w h} {0 0.26 0.57  2 0.26 0.58  4 0.58 0.26  6 0.58 0.58  8 0.9 0.58  10 0.2 0.2} {
        box values [ft::U $x] 0 [ft::U [expr {$x + $w}]] [ft::U $h]
        paint via1
    }
} -body {
    via_cuts via_limit
} -result {0 1 1 1 2 2 4 1 6 1}

test layout.vias.none {a cell without via1 is an error, never a count of nothing} -setup {
    cellname create via_empty
    load via_empty
    box values 0 0 100 100
    paint metal1
} -body {
    list [catch {via_cuts via_empty} msg] $msg
} -result {1 {via_empty has no via1}}

# PORTS

# RECT {x0 y0 x1 y1} turned by half a turn about the middle of BOX.
proc half_turn {box rect} {
    lassign $box bx0 by0 bx1 by1
    lassign $rect x0 y0 x1 y1
    list [expr {$bx0 + $bx1 - $x1}] [expr {$by0 + $by1 - $y1}] [expr {$bx0 + $bx1 - $x0}] [expr {$by0 + $by1 - $y0}]
}

test layout.ports.turn {da, ga and s at both ends of their top straps, db and gb at both ends of their bottom straps, where a half turn of the box puts da and ga} -setup {
    ft::pair turn_abba -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    load turn_abba
    set box [property FIXED_BBOX]
    set ports {}
    foreach p [property ft_ports] {
        dict lappend ports [lindex $p 0] [lmap v [lrange $p 3 6] {ft::U $v}]
    }
} -body {
    set turned [list apply {{box rects} {lsort [lmap r $rects {half_turn $box $r}]}}]
    list [expr {[lsort -integer -unique [lmap r [dict get $ports da] {lindex $r 0}]] eq [list 0 [expr {[lindex $box 2] - [ft::U 0.5]}]]}] \
         [expr {[lindex [dict get $ports db] 1 2] == [lindex $box 2]}] \
         [expr {[lindex [dict get $ports gb] 1 2] == [lindex $box 2]}] \
         [expr {[{*}$turned $box [dict get $ports da]] eq [lsort [dict get $ports db]]}] \
         [expr {[{*}$turned $box [dict get $ports ga]] eq [lsort [dict get $ports gb]]}] \
         [llength [dict get $ports s]]
} -result {1 1 1 1 1 2}
