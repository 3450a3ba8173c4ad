# kit: sky130A
package require fathomtile
ft::kit sky130A
set root [file normalize [file join [file dirname [info script]] .. ..]]

# The W 6 um leaf families that amp_fc2 adds: device, L (um) and the tap of its ring.
set families {
    nfet_g5v0d10v5_w6_l0p5 {dev nfet_g5v0d10v5 l 0.5 tap psub}
    nfet_g5v0d10v5_w6_l4   {dev nfet_g5v0d10v5 l 4   tap psub}
    pfet_g5v0d10v5_w6_l1   {dev pfet_g5v0d10v5 l 1   tap nwell}
    pfet_g5v0d10v5_w6_l4   {dev pfet_g5v0d10v5 l 4   tap nwell}
}

proc cells {} { lsort [cellname list allcells] }

# A new empty cell NAME, loaded as the edit cell.
proc home {name} {
    if {[cellname list exists $name] eq "0"} { cellname create $name }
    load $name
    return $name
}

# Cells that a case built, deleted again; a cell shown in the window is left for the next load.
proc drop {args} {
    foreach c $args {
        if {[cellname list exists $c] ne "0" && [cellname list window] ne $c} {
            cellname delete $c -noprompt
        }
    }
}

proc readfile {path} {
    set h [open $path]
    set text [read $h]
    close $h
    return $text
}

# LEAF PORTS

# Every way in which the leaf text TEXT of KIND (finger, dummy or end) fails to give the tiler
# its terminals where the record MOS of its family says: the labels (sd and g on a finger, s on
# a dummy and an end, all on metal1) over their stubs at sd_x and g_x, metal1 at sd_x on every
# source/drain strap, and at g_x on every gate strap for a finger and on none for a dummy,
# whose gate would otherwise short the gate strap to the source.
proc leafports {text kind mos} {
    if {![regexp -line {^magscale 1 2$} $text]} {
        return [list "not written with magscale 1 2"]
    }
    set metal {}
    set in_metal 0
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set in_metal [expr {$section eq "metal1"}]
        } elseif {$in_metal && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend metal [list $x0 $y0 $x1 $y1]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            lappend labels $name [list $layer $x0 $y0 $x1 $y1]
        }
    }
    set sd_x [ft::U [dict get $mos sd_x]]
    set g_x [ft::U [dict get $mos g_x]]
    set column [expr {$kind eq "finger" ? "sd" : "s"}]
    set wanted [expr {$kind eq "finger" ? [list $column $sd_x g $g_x] : [list $column $sd_x]}]

    set problems {}
    if {[lsort [dict keys $labels]] ne [lsort [dict keys $wanted]]} {
        lappend problems "labels [dict keys $labels], not [dict keys $wanted]"
    }
    dict for {name x} $wanted {
        if {![dict exists $labels $name]} continue
        lassign [dict get $labels $name] layer x0 y0 x1 y1
        if {$layer ne "metal1"} { lappend problems "$name is labelled on $layer" }
        if {$x0 + $x1 != 2 * $x} { lappend problems "$name is labelled at x [ft::Length [expr {($x0 + $x1) / 2.0}]], not [ft::Length $x]" }
        if {![covers $metal [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]} { lappend problems "$name is labelled off metal1" }
    }
    foreach y [dict get $mos sd_straps] {
        if {![covers $metal $sd_x [ft::U $y]]} { lappend problems "no metal1 at x [dict get $mos sd_x] on the strap at y $y" }
    }
    foreach y [dict get $mos g_straps] {
        set reached [covers $metal $g_x [ft::U $y]]
        if {$kind eq "finger" && !$reached} { lappend problems "no gate metal1 at x [dict get $mos g_x] on the strap at y $y" }
        if {$kind eq "dummy" && $reached} { lappend problems "the dummy reaches the gate strap at y $y" }
    }
    return $problems
}

# 1 when the point X Y lies on one of RECTS (edges included).
proc covers {rects x y} {
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} { return 1 }
    }
    return 0
}

# EXTRACTION

# The fingers of CELL as Magic extracts its flattened copy, grouped and counted:
# {drain gate source bulk model w l count ...} sorted, w and l in um, drain "-" for a finger whose
# two diffusion terminals are one net (a dummy). An extraction that finds no device is an error.
proc fingers {cell} {
    set dir [file join [tcltest::temporaryDirectory] leaves_amp $cell]
    file delete -force $dir
    file mkdir $dir
    set prev [cellname list window]
    load $cell
    select top cell
    flatten ${cell}_xflat
    load ${cell}_xflat
    set here [pwd]
    cd $dir
    extract style ngspice
    extract no all
    extract all
    cd $here
    load $prev
    cellname delete ${cell}_xflat -noprompt
    set groups {}
    foreach line [split [readfile [file join $dir ${cell}_xflat.ext]] \n] {
        if {![regexp {^device msubckt (\S+) -?\d+ -?\d+ \S+ \S+ l=(\d+) w=(\d+) "([^"]*)" "([^"]*)" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)"} $line -> model l w bulk gate t1 t2]} continue
        if {$t1 eq $t2} {
            set drain -
            set source $t1
        } elseif {$t1 eq "s"} {
            set drain $t2
            set source $t1
        } else {
            set drain $t1
            set source $t2
        }
        dict incr groups [list $drain $gate $source $bulk $model [ft::Length $w] [ft::Length $l]]
    }
    if {![dict size $groups]} { error "no device extracted from $cell" }
    set out {}
    dict for {key count} $groups { lappend out [list {*}$key $count] }
    lsort $out
}

# The fingers that the mirror call CALL (-dev D -w W -l L -ratio R -dummies K) must give in the
# same form, with fingers of W 6 um: device i of R_i units has R_i x W / 6 fingers on drain d_i,
# gate g and source s, and 2K dummies have gate, drain and source on s.
proc wanted {call} {
    set finger_w 6
    set model [dict get [ft::Kit test] devices [dict get $call -dev] model]
    set l [dict get $call -l]
    set out {}
    set i 0
    foreach units [split [dict get $call -ratio] :] {
        set count [expr {$units * [dict get $call -w] / $finger_w}]
        lappend out [list d[incr i] g s b $model $finger_w $l $count]
    }
    lappend out [list - s s b $model $finger_w $l [expr {2 * [dict get $call -dummies]}]]
    lsort $out
}

# Magic's full rule deck over CELL's abutment box: {rule (count) ...}, empty when clean.
proc drcfull {cell} {
    set prev [cellname list window]
    load $cell
    drc on
    drc style drc(full)
    box values {*}[property FIXED_BBOX]
    drc check
    drc catchup
    set why [drc listall why]
    load $prev
    set out {}
    foreach {w boxes} $why { lappend out "$w ([llength $boxes])" }
    return $out
}

# THE KIT RECORD

dict for {family entry} $families {
    test leaves_amp.record.$family "the kit record has $family: pitch L + end, row box and straps of the W 6 um leaves, gate at the middle of L" -setup {
        ft::kit sky130A
    } -body {
        set mos [dict get [ft::Kit test] mos $family]
        set base [dict get [ft::Kit test] mos nfet_g5v0d10v5_w6_l1]
        set l [dict get $entry l]
        set end [dict get $mos end]
        list [expr {[ft::U [dict get $mos pitch]] == [ft::U $l] + [ft::U $end]}] \
             [expr {[ft::U [dict get $mos g_x]] * 2 == 2 * [ft::U $end] + [ft::U $l]}] \
             [expr {[lmap k {end ybox sd_x sd_straps g_straps strap_w} {dict get $mos $k}] eq [lmap k {end ybox sd_x sd_straps g_straps strap_w} {dict get $base $k}]}] \
             [dict get $mos device_layer] [dict exists $mos well_layer]
    } -result [list 1 1 1 [expr {[dict get $entry dev] eq "nfet_g5v0d10v5" ? "mvnmos" : "mvpmos"}] [expr {[dict get $entry tap] eq "nwell"}]]
}

# THE LEAF CHECK

dict for {family entry} $families {
    foreach kind {finger dummy end} {
        test leaves_amp.leaf.${family}_$kind "${family}_$kind passes ft::kit's leaf check (box, layers[expr {[dict get $entry tap] eq "nwell" ? ", n-well over the box" : ""}])" -setup {
            ft::kit sky130A
            home leaf_home
            dict unset ::ft::checked ${family}_$kind
        } -body {
            ft::CheckLeaf test ${family}_$kind $kind [list mos $family]
            list [dict get $::ft::checked ${family}_$kind kind] [lmap v [dict get $::ft::checked ${family}_$kind box] {ft::Length $v}]
        } -result [list $kind [list 0 -2.7 [expr {$kind eq "end" ? 0.6 : [ft::Length [ft::U [expr {[dict get $entry l] + 0.6}]]]}] 8.4]]

        test leaves_amp.ports.${family}_$kind "${family}_$kind has its labels and stubs where the kit record puts the straps" -setup {
            ft::kit sky130A
        } -body {
            leafports [readfile [file join $root kits sky130A leaf ${family}_$kind.mag]] $kind [dict get [ft::Kit test] mos $family]
        } -result {}
    }
}

test leaves_amp.ports.short_stub {the same reading finds a finger whose gate stub stops below the upper gate strap} -setup {
    ft::kit sky130A
    set text [readfile [file join $root kits sky130A leaf nfet_g5v0d10v5_w6_l0p5_finger.mag]]
    regsub -line {^rect 141 1304 199 1640$} $text {rect 141 1304 199 1560} text
    regsub -line {^rlabel metal1 141 1600 199 1640 0 g$} $text {rlabel metal1 141 1500 199 1540 0 g} text
} -body {
    leafports $text finger [dict get [ft::Kit test] mos nfet_g5v0d10v5_w6_l0p5]
} -result {{no gate metal1 at x 0.85 on the strap at y 7.95}}

test leaves_amp.ports.dummy_gate {the same reading finds a dummy with a gate stub onto the gate strap and a label off its column} -setup {
    ft::kit sky130A
    set text [readfile [file join $root kits sky130A leaf pfet_g5v0d10v5_w6_l4_dummy.mag]]
    regsub -line {^rect 31 1180 89 1192$} $text "rect 31 1180 89 1192\nrect 491 1304 549 1640" text
    regsub -line {^rlabel metal1 31 -500 89 -460 0 s$} $text {rlabel metal1 33 -500 89 -460 0 s} text
} -body {
    leafports $text dummy [dict get [ft::Kit test] mos pfet_g5v0d10v5_w6_l4]
} -result {{s is labelled at x 0.305, not 0.3} {the dummy reaches the gate strap at y 7.15} {the dummy reaches the gate strap at y 7.95}}

# BUILT AND EXTRACTED

# A mirror of two devices of two units each, in its ring: four fingers of W 6 um a device.
dict for {family entry} $families {
    set call [list -dev [dict get $entry dev] -w 12 -l [dict get $entry l] -ratio 2:2 -dummies 2]
    test leaves_amp.extract.$family "ft::mirror $call in its [dict get $entry tap] ring: the extracted fingers have the call's model, W, L and count" -setup {
        ft::kit sky130A
        home extract_home
        ft::mirror x_$family {*}$call
        ft::guardring x_$family -tap [dict get $entry tap]
    } -body {
        set got [fingers x_$family]
        list [expr {$got eq [wanted $call]}] $got
    } -cleanup {
        drop x_$family x_${family}_ring
    } -result [list 1 [wanted $call]]
}

# The amplifier's own calls of these families (sizes_sky130.json), each in its ring.
foreach {name call tap} {
    drv       {-dev nfet_g5v0d10v5 -w 12 -l 0.5 -ratio 5 -dummies 2}       psub
    cbn_level {-dev nfet_g5v0d10v5 -w 12 -l 4 -ratio 1 -dummies 2}         psub
    pcas_a    {-dev pfet_g5v0d10v5 -w 12 -l 1 -ratio 6 -dummies 2}         nwell
    ld_out    {-dev pfet_g5v0d10v5 -w 12 -l 1 -ratio 20 -dummies 2}        nwell
    ld        {-dev pfet_g5v0d10v5 -w 12 -l 1 -ratio 2:3:2 -dummies 2}     nwell
    fold      {-dev pfet_g5v0d10v5 -w 12 -l 4 -ratio 8:16:16 -dummies 2}   nwell
    cbp_diode {-dev pfet_g5v0d10v5 -w 12 -l 4 -ratio 1 -dummies 2}         nwell
} {
    test leaves_amp.extract.amp_$name "amp_fc2's $name, ft::mirror $call in its $tap ring: the extracted fingers have the call's model, W, L and count" -setup {
        ft::kit sky130A
        home extract_home
        ft::mirror amp_$name {*}$call
        ft::guardring amp_$name -tap $tap
    } -body {
        set got [fingers amp_$name]
        list [expr {$got eq [wanted $call]}] $got
    } -cleanup {
        drop amp_$name amp_${name}_ring
    } -result [list 1 [wanted $call]]
}

test leaves_amp.extract.other_l {the same comparison tells a mirror of L 1 um from the call of L 0.5 um} -setup {
    ft::kit sky130A
    home extract_home
    ft::mirror other_l -dev nfet_g5v0d10v5 -w 12 -l 1 -ratio 2:2 -dummies 2
} -body {
    expr {[fingers other_l] eq [wanted {-dev nfet_g5v0d10v5 -w 12 -l 0.5 -ratio 2:2 -dummies 2}]}
} -cleanup {
    drop other_l
} -result 0

test leaves_amp.extract.other_count {the same comparison tells a 2:2 mirror from the call of 2:3} -setup {
    ft::kit sky130A
    home extract_home
    ft::mirror other_count -dev pfet_g5v0d10v5 -w 12 -l 4 -ratio 2:2 -dummies 2
} -body {
    expr {[fingers other_count] eq [wanted {-dev pfet_g5v0d10v5 -w 12 -l 4 -ratio 2:3 -dummies 2}]}
} -cleanup {
    drop other_count
} -result 0

test leaves_amp.extract.none {a cell with no device is an error, never an empty list} -setup {
    ft::kit sky130A
    home extract_home
    cellname create extract_none
    load extract_none
    box values 0 0 100 100
    paint metal1
} -body {
    list [catch {fingers extract_none} msg] $msg
} -cleanup {
    load extract_home
    drop extract_none
} -result {1 {no device extracted from extract_none}}

# MAGIC FULL DRC

dict for {family entry} $families {
    set l [dict get $entry l]
    set dev [dict get $entry dev]
    set tap [dict get $entry tap]
    test leaves_amp.drc.mirror_$family "ft::mirror -dev $dev -w 12 -l $l -ratio 2:2 -dummies 2 in its $tap ring: Magic full DRC clean" -setup {
        ft::kit sky130A
        home drc_home
    } -body {
        ft::mirror v_$family -dev $dev -w 12 -l $l -ratio 2:2 -dummies 2
        ft::guardring v_$family -tap $tap
        drcfull v_$family
    } -cleanup {
        drop v_$family v_${family}_ring
    } -result {}

    test leaves_amp.drc.pair_$family "ft::pair -dev $dev -w 6 -l $l -fingers 8 -pattern ABBA/BAAB -dummies 2 in its $tap ring: Magic full DRC clean" -setup {
        ft::kit sky130A
        home drc_home
    } -body {
        ft::pair vp_$family -dev $dev -w 6 -l $l -fingers 8 -pattern ABBA/BAAB -dummies 2
        ft::guardring vp_$family -tap $tap
        drcfull vp_$family
    } -cleanup {
        drop vp_$family vp_${family}_ring
    } -result {}
}

# A pfet primitive holds its own n-well, so that it is legal without a ring.
foreach l {1 4} {
    test leaves_amp.drc.bare_pfet_l$l "ft::mirror -dev pfet_g5v0d10v5 -w 12 -l $l -ratio 2:2 -dummies 2 without a ring: Magic full DRC clean" -setup {
        ft::kit sky130A
        home drc_home
    } -body {
        ft::mirror vb_$l -dev pfet_g5v0d10v5 -w 12 -l $l -ratio 2:2 -dummies 2
        drcfull vb_$l
    } -cleanup {
        drop vb_$l
    } -result {}
}

test leaves_amp.drc.planted {the same DRC run finds a poly sliver painted into a built mirror of L 0.5 um} -setup {
    ft::kit sky130A
    home drc_home
    ft::mirror planted_drv -dev nfet_g5v0d10v5 -w 12 -l 0.5 -ratio 2:2 -dummies 2
    ft::guardring planted_drv -tap psub
} -body {
    load planted_drv
    box values 10 1000 20 1010
    paint poly
    load drc_home
    expr {[llength [drcfull planted_drv]] > 0}
} -cleanup {
    drop planted_drv planted_drv_ring
} -result 1

file delete -force [file join [tcltest::temporaryDirectory] leaves_amp]
