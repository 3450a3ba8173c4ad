namespace eval ft {
    # option     default   allowed          meaning
    variable pair_options {
        -dev     {required {kit devices}  {the device, by its name in the kit record}}
        -w       {required size           {gate width of one finger, um, a width with drawn leaves}}
        -l       {required size           {gate length, um, a length with drawn leaves}}
        -fingers {required {count 1 1024} {gate fingers of each device}}
        -pattern {required pattern        {rows of A and B units separated by /, top row first}}
        -dummies {1        {count 0 8}    {dummy fingers at each end of each row}}
    }
}

# ft::pair NAME -dev D -w W -l L -fingers N -pattern P ?-dummies K?
proc ft::pair {args} {
    variable pair_options
    set kit [Kit ft::pair]
    set name [CellName ft::pair $pair_options $args]
    set options [Options ft::pair $pair_options $kit [lrange $args 1 end]]
    CheckNewName ft::pair $name
    set dev [dict get $options -dev]
    set dummies [dict get $options -dummies]

    # leaves of the size asked
    set stem [dict get $kit devices $dev stem]
    set family ${stem}_w[SizeName [dict get $options -w]]_l[SizeName [dict get $options -l]]
    if {![file readable [LeafPath ${family}_finger]]} {
        set sizes [LeafSizes $stem]
        set drawn [expr {[llength $sizes] ? "leaves are drawn for $stem (W x L, um): [join $sizes {, }]"
                                            : "no leaves are drawn for $stem yet"}]
        error "ft::pair: no leaf ${family}_finger for kit [dict get $kit name]:\
               draw [LeafPath ${family}_finger]; $drawn"
    }
    foreach part {dummy end} {
        LeafFile ft::pair ${family}_$part
    }
    if {![dict exists $kit mos $family]} {
        error "ft::pair: kit [dict get $kit name] has leaves $family but no geometry for them in\
               [dict get $kit file] (mos $family)"
    }
    set tap [dict get $kit devices $dev tap]
    LeafFile ft::pair [dict get $kit taps $tap strip]

    if {[catch {ft::tile::rows [dict get $options -pattern] {A B} [dict get $options -fingers]} rows]} {
        error "ft::pair: $rows"
    }

    # leaf check, the last step before drawing
    set leaves {}
    foreach part {finger dummy end} {
        lappend leaves [list ${family}_$part $part [list mos $family]]
    }
    lappend leaves [list [dict get $kit taps $tap strip] strip [list taps $tap]]
    set loaded [CheckLeaves ft::pair $leaves]

    Build ft::pair $name {
        DrawPair $kit $family $tap $rows $dummies
        property ft_kind pair
        property ft_pattern [dict get $options -pattern]
        property ft_dummies $dummies
        property ft_fingers [dict get $options -fingers]
        property ft_split 0
        property ft_dev $dev
        property ft_w [dict get $options -w]
        property ft_l [dict get $options -l]
    } $loaded
}

# Draws the pair into the edit cell: rows from the bottom up, the first pattern row on top.
# Rows alternate in orientation, so that two rows face each other across a shared tap strip
# with their source/drain channels, and their gate channels face outwards.
proc ft::DrawPair {kit family tap rows dummies} {
    set mos [dict get $kit mos $family]
    set route [dict get $kit route]
    set strip [dict get $kit taps $tap]

    # leaf geometry
    set pitch [U [dict get $mos pitch]]
    set end [U [dict get $mos end]]
    lassign [lmap v [dict get $mos ybox] {U $v}] row_y0 row_y1
    set row_height [expr {$row_y1 - $row_y0}]
    set column_x [U [dict get $mos sd_x]]
    set gate_x [U [dict get $mos g_x]]
    set strap_half [expr {[U [dict get $mos strap_w]] / 2}]

    # routing
    set strap_layer [dict get $route strap]
    set spine_layer [dict get $route spine]
    set stub_layer [dict get $route stub]
    set via [dict get $route via]
    set spine_width [U [dict get $route spine_w]]
    set spine_space [U [dict get $route spine_space]]
    set spine_gap [U [dict get $route spine_gap]]
    set edge [U [dict get $route edge]]
    set cut [U [dict get $route via_size]]
    set cut_pitch [U [dict get $route via_pitch]]
    set surround [U [dict get $route via_surround]]
    set two_cuts [expr {$cut + $cut_pitch}]

    # tap strip
    set strip_height [U [dict get $strip width]]
    set strip_pitch [U [dict get $strip pitch]]
    set strip_gap [U [dict get $strip strip_gap]]

    # SPINES
    # Three spines a side, inner to outer: s, da, ga on the left and s, db, gb on the right.
    set nrows [llength $rows]
    set ngates [string length [ft::tile::gates [lindex $rows 0] $dummies]]
    set row_width [expr {$ngates * $pitch + $end}]
    set side_width [expr {3 * $spine_width + 2 * $spine_space + $spine_gap}]
    set row_x0 [expr {$edge + $side_width}]
    set row_x1 [expr {$row_x0 + $row_width}]
    set width [expr {$row_x1 + $side_width + $edge}]
    set spines {}
    foreach net {s da ga} i {0 1 2} {
        set x [expr {$row_x0 - $spine_gap - $spine_width - $i * ($spine_width + $spine_space)}]
        lappend spines [list $net $x [expr {$x + $spine_width}]]
    }
    foreach net {s db gb} i {0 1 2} {
        set x [expr {$row_x1 + $spine_gap + $i * ($spine_width + $spine_space)}]
        lappend spines [list $net $x [expr {$x + $spine_width}]]
    }

    # ROWS
    # Pattern row j (0 = top) is upright when j is even; the stack is built from the bottom.
    set y 0
    set strips {}
    set straps {}
    for {set j [expr {$nrows - 1}]} {$j >= 0} {incr j -1} {
        set upright [expr {$j % 2 == 0}]

        # An upright row has its source/drain channel below: it needs a strip there, shared
        # with the row below if that one is flipped (its channel faces up).
        if {$upright} {
            lappend strips [expr {$y + $strip_gap}]
            incr y [expr {$strip_height + 2 * $strip_gap}]
        }

        # leaf to cell y
        if {$upright} {
            set origin [expr {$y - $row_y0}]
            set ymap [list apply {{origin v} {expr {$origin + $v}}} $origin]
        } else {
            set origin [expr {$y + $row_y1}]
            set ymap [list apply {{origin v} {expr {$origin - $v}}} $origin]
        }

        # metal2 straps
        set sd_nets [expr {$upright ? {da s db} : {db s da}}]
        set gate_nets [expr {$upright ? {ga gb} : {gb ga}}]
        set sd_y {}
        foreach net $sd_nets c [dict get $mos sd_straps] {
            dict set sd_y $net [{*}$ymap [U $c]]
        }
        set gate_y {}
        foreach net $gate_nets c [dict get $mos g_straps] {
            dict set gate_y $net [{*}$ymap [U $c]]
        }
        dict for {net yc} [dict merge $sd_y $gate_y] {
            dict lappend straps $net $yc
            Paint $strap_layer 0 [expr {$yc - $strap_half}] $width [expr {$yc + $strap_half}]
        }

        # fingers and gate vias
        # A two-cut via lies across the stub, and a metal1 pad under it gives the stub's
        # enclosure, because the stub (0.29 um) is narrower than the via.
        set orient [expr {$upright ? "" : "v"}]
        set gates [ft::tile::gates [lindex $rows $j] $dummies]
        set columns [ft::tile::columns [lindex $rows $j] $dummies]
        set x $row_x0
        foreach letter [split $gates {}] {
            Place ${family}_[expr {$letter eq "D" ? "dummy" : "finger"}] $x $origin $orient
            if {$letter ne "D"} {
                set xc [expr {$x + $gate_x}]
                set yc [dict get $gate_y g[string tolower $letter]]
                PaintAt $stub_layer $xc $yc $two_cuts [expr {$cut + 2 * $surround}]
                PaintAt $via $xc $yc $two_cuts $cut
            }
            incr x $pitch
        }
        Place ${family}_end $x $origin $orient

        # column vias
        set x $row_x0
        foreach c $columns {
            set net [expr {$c eq "S" ? "s" : "d[string tolower $c]"}]
            set xc [expr {$x + $column_x}]
            set yc [dict get $sd_y $net]
            PaintAt $stub_layer $xc $yc $two_cuts [expr {$cut + 2 * $surround}]
            PaintAt $via $xc $yc $two_cuts $cut
            incr x $pitch
        }
        incr y $row_height

        # A flipped row on top (its channel faces up) takes the strip above it.
        if {!$upright && $j == 0} {
            lappend strips [expr {$y + $strip_gap}]
            incr y [expr {$strip_height + 2 * $strip_gap}]
        }
    }
    set height $y

    # spine vias
    # The via stands along the spine, so a metal2 pad taller than the strap encloses it and
    # the spine runs on past the outer straps by the same amount.
    set pad_half [expr {$two_cuts / 2 + $surround}]
    foreach spine $spines {
        lassign $spine net x0 x1
        set ys [lsort -integer [dict get $straps $net]]
        Paint $spine_layer $x0 [expr {[lindex $ys 0] - $pad_half}] $x1 [expr {[lindex $ys end] + $pad_half}]
        set xc [expr {($x0 + $x1) / 2}]
        foreach yc $ys {
            Paint $strap_layer $x0 [expr {$yc - $pad_half}] $x1 [expr {$yc + $pad_half}]
            PaintAt $via $xc $yc $cut $two_cuts
        }
    }

    # TAP STRIPS
    # Each strip is tied to both side edges of the cell, where a guard ring meets it, by local
    # interconnect under the spines and by a metal2 bridge over them. The spines cross the strip
    # band on metal1, so the strip's metal1 cannot run out to the ring itself.
    foreach ys $strips {
        set strip_x0 [DrawStrip $kit $strip $ys $row_x0 $row_width $width]
    }

    # PORTS
    # The pair is close to symmetric under a half turn that swaps A and B, so da and ga sit at
    # the left edge on their top straps and db and gb at the right edge on their bottom straps,
    # where the half turn puts them. The common source s is on the left with da; b is on the
    # first strip.
    set port_length [U 0.5]
    set i 0
    set ports {}
    foreach net {da db ga gb s} {
        set ys [lsort -integer [dict get $straps $net]]
        if {$net in {db gb}} {
            set yc [lindex $ys 0]
            set x0 [expr {$width - $port_length}]
            set x1 $width
        } else {
            set yc [lindex $ys end]
            set x0 0
            set x1 $port_length
        }
        lappend ports [Port $net [incr i] $strap_layer $x0 [expr {$yc - $strap_half}] $x1 [expr {$yc + $strap_half}]]
    }
    set ys [lindex $strips 0]
    lappend ports [Port b [incr i] [dict get $strip metal] $strip_x0 $ys [expr {$strip_x0 + $strip_pitch}] [expr {$ys + $strip_height}]]

    # A pfet pair is one well over its whole box, as a mirror is, so that it is legal without a ring.
    if {[dict exists $strip well]} {
        Paint [dict get $strip well] 0 0 $width $height
    }

    property FIXED_BBOX "0 0 $width $height"
    property ft_ports $ports
    property ft_ties [join [lmap ys $strips {list [Um $ys] [Um [expr {$ys + $strip_height}]]}]]
}

# Paints LAYER over a WIDTH x HEIGHT box centred on XC YC (internal units, even sizes).
proc ft::PaintAt {layer xc yc width height} {
    Paint $layer [expr {$xc - $width / 2}] [expr {$yc - $height / 2}] [expr {$xc + $width / 2}] [expr {$yc + $height / 2}]
}

# CHECK
# The reader of ft::check for a pair, and the reader of a group of fingers that a pair and a
# mirror share (CheckGroup, Fingers, RowEnds, GroupReport).

# Checks pair CELL (its PROPERTIES) in the extracted TREE: a group whose drain ports are da and
# db, tiled of fingers of the width ft_w.
proc ft::CheckPair {kit tree cell properties tol} {
    CheckGroup $kit $tree $cell $properties $tol ft_w {da db}
}

# Checks the group of fingers CELL (its PROPERTIES) in TREE: the centroids, the dummies at each
# row end, the ports, its ring and its strips. WIDTH names the property that gives the width of
# one finger (um), DRAINS the drain ports. Returns a dict: line, reasons, centroid, ends, ring,
# strips, breaches and fingers (Fingers).
proc ft::CheckGroup {kit tree cell properties tol width drains} {
    NeedProperties $cell $properties [list ft_kind ft_dev ft_dummies ft_ports ft_ties FIXED_BBOX ft_l $width]
    set kind [dict get $properties ft_kind]
    set dev [dict get $properties ft_dev]
    if {![dict exists $kit devices $dev]} {
        error "ft::check: primitive $cell is made of '$dev', which kit [dict get $kit name] does not know"
    }
    set strip_tap [dict get $kit taps [dict get $kit devices $dev tap]]
    set ports [CheckPortRecords $cell $properties [list s b {*}$drains]]
    set ring_tap ""
    if {[dict exists $properties ft_ring]} {
        set tap [dict get $properties ft_ring]
        if {![dict exists $kit taps $tap]} {
            error "ft::check: primitive $cell has a ring of tap '$tap', which kit [dict get $kit name] does not know"
        }
        set ring_tap [dict get $kit taps $tap]
    }
    set outer [dict get $properties FIXED_BBOX]
    set interior $outer
    if {$ring_tap ne ""} {
        set ring_width [U [dict get $ring_tap width]]
        lassign $outer x0 y0 x1 y1
        set interior [list [expr {$x0 + $ring_width}] [expr {$y0 + $ring_width}] [expr {$x1 - $ring_width}] [expr {$y1 - $ring_width}]]
    }
    set stem [dict get $kit devices $dev stem]
    if {[catch {string cat ${stem}_w[SizeName [dict get $properties $width]]_l[SizeName [dict get $properties ft_l]]} name]
        || ![dict exists $kit mos $name]} {
        error "ft::check: primitive $cell has $width '[dict get $properties $width]' and ft_l\
               '[dict get $properties ft_l]', which name no leaf family of $stem in kit [dict get $kit name]"
    }

    # nets and fingers
    set instances [Instances $tree $cell]
    set nets [CheckNets $tree $cell $instances [dict keys $ports]]
    CheckTerminals $tree $cell [dict keys $ports]
    set fingers [MosFingers $kit $tree $cell $instances $nets $dev [dict get $kit mos $name]]
    set fingers [Fingers $cell $fingers [NetName $nets s]]

    # ports
    set devices {}
    foreach f $fingers {
        if {![dict get $f dummy]} { dict set devices [dict get $f device] [list [dict get $f drains] [dict get $f gate]] }
    }
    set breaches [PortBreaches $nets [dict keys $ports] $drains $devices s b]
    if {![dict size $devices]} {
        if {![llength $breaches]} {
            error "ft::check: primitive $cell holds no finger of [dict get $kit devices $dev model] that is not a dummy"
        }
        return [dict create line "$cell ($kind): no finger that is not a dummy; ports [join $breaches {, }]" \
                    reasons [list "ports ($cell: [join $breaches {, }])"] centroid "" ends {} ring {} strips {} \
                    breaches $breaches fingers $fingers]
    }

    # ring and strips
    set own [dict get $tree $cell mag bbox]
    if {$own eq ""} {
        error "ft::check: [CellFile $cell] holds no paint of its own"
    }
    TraceWorld $kit $tree $cell $own
    set strip_key [TechType [dict get $strip_tap tap_layer]]
    set strips [StripPieces [TraceRects $strip_key] [list $strip_key] $interior [dict get $properties ft_ties]]
    set ring ""
    set ring_key ""
    if {$ring_tap ne ""} {
        set ring_key [TechType [dict get $ring_tap tap_layer]]
        set ring [RingPieces [TraceRects $ring_key] [list $ring_key] $interior $fingers]
    }
    lassign [TraceTies [dict get $ports b] $ring $ring_key $strips $strip_key $own] ring strips
    if {$ring_tap eq ""} {
        set ring {}
    }

    # centroids and dummies
    set centroid [Offsets $fingers]
    set ends [RowEnds $fingers]
    set group [GroupReport $cell $kind $properties $centroid $ends $ring $ring_tap $strips $tol $breaches]
    dict set group fingers $fingers
    return $group
}

# FINGERS (MosFingers) of primitive CELL, SOURCE the net of the common source, each with dummy
# (its gate and every diffusion terminal on one net), drains (the diffusion nets that are not
# SOURCE, or SOURCE alone when it has no other), point (a corner of its gate) and device, the
# name of its drain nets, with the gate where two devices share a drain. Fingers of unequal
# size among those that are not dummies are an error naming each finger of a size that fewer
# fingers have.
proc ft::Fingers {cell fingers source} {
    set out {}
    foreach f $fingers {
        set gate [dict get $f gate]
        set terminals [dict get $f terminals]
        set dummy [expr {[llength $terminals] > 0}]
        foreach t $terminals {
            if {$t ne $gate} { set dummy 0 }
        }
        set drains [lsort -unique [lmap t $terminals {expr {$t eq $source ? [continue] : $t}}]]
        if {![llength $drains]} { set drains [list $source] }
        dict set f dummy $dummy
        dict set f drains $drains
        dict set f drain [join $drains +]
        dict set f point [list [expr {[dict get $f x] + 1}] [expr {[dict get $f y] + 1}]]
        lappend out $f
    }
    set active [lmap f $out {expr {[dict get $f dummy] ? [continue] : $f}}]
    if {![llength $active]} { return $out }

    # sizes
    set sizes {}
    foreach f $active {
        dict lappend sizes [list [dict get $f w] [dict get $f l]] $f
    }
    if {[dict size $sizes] > 1} {
        set common [lindex [lsort -integer -decreasing -index 1 [lmap {size list} $sizes {list $size [llength $list]}]] 0 0]
        set odd {}
        dict for {size list} $sizes {
            if {$size eq $common} continue
            lassign $size w l
            foreach f $list {
                lappend odd "[FingerName $f] has W [Length $w] um and L [Length $l] um"
            }
        }
        set shown [lrange $odd 0 3]
        if {[llength $odd] > 4} { lappend shown "and [expr {[llength $odd] - 4}] more" }
        lassign $common w l
        error "ft::check: the fingers of $cell that are not dummies are of [dict size $sizes] sizes:\
               [join $shown {; }]; the other [llength [dict get $sizes $common]] have W [Length $w] um\
               and L [Length $l] um"
    }

    # device names: the drain, and the gate as well where two devices share a drain
    set keys [lsort -unique [lmap f $active {list [dict get $f drain] [dict get $f gate]}]]
    set drains [lmap k $keys {lindex $k 0}]
    return [lmap f $out {
        if {[dict get $f dummy]} {
            dict set f device ""
        } elseif {[llength [lsearch -all -exact $drains [dict get $f drain]]] > 1} {
            dict set f device "[dict get $f drain]/[dict get $f gate]"
        } else {
            dict set f device [dict get $f drain]
        }
        set f
    }]
}

# The dummies at each end of each row of FINGERS: one {y left right} a row, from the top row
# down. A row is the fingers whose gates have the same corner y; its end counts are the runs
# of dummies from either end, in x.
proc ft::RowEnds {fingers} {
    set rows {}
    foreach f $fingers {
        lassign [dict get $f point] x y
        dict lappend rows $y [list $x [dict get $f dummy]]
    }
    set ends {}
    foreach y [lsort -integer -decreasing [dict keys $rows]] {
        set flags [lmap item [lsort -integer -index 0 [dict get $rows $y]] {lindex $item 1}]
        set left 0
        foreach flag $flags {
            if {!$flag} break
            incr left
        }
        set right 0
        foreach flag [lreverse $flags] {
            if {!$flag} break
            incr right
        }
        lappend ends [list $y $left $right]
    }
    return $ends
}

# The group's line and its reasons to fail, from the figures of CheckGroup. BREACHES of the
# ports rule are named in the line only when there are any.
proc ft::GroupReport {cell kind properties centroid ends ring ring_tap strips tol breaches} {
    # centroid
    lassign [CentroidReport $cell $centroid $tol] text reasons

    # dummies
    set expected [dict get $properties ft_dummies]
    set parts {}
    set row 0
    foreach end $ends {
        lassign $end y left right
        incr row
        lappend parts "row $row $left $right"
        foreach side {left right} count [list $left $right] {
            if {$count != $expected} {
                lappend reasons "dummies ($cell: row $row $side end has $count, ft_dummies $expected)"
            }
        }
    }
    append text "; dummies at the row ends (left right, top row first) [join $parts {, }] of $expected"

    # ring
    if {$ring_tap eq ""} {
        append text "; no ring (no ft_ring)"
    } else {
        set tap [dict get $properties ft_ring]
        set closed [expr {[dict get $ring pieces] == 1 && [dict get $ring outside] == 0}]
        append text "; ring $tap [expr {$closed ? "closed" : "open"}] ([dict get $ring pieces] piece[expr {[dict get $ring pieces] == 1 ? "" : "s"}],\
                     [dict get $ring outside] of [dict get $ring fingers] fingers outside),\
                     [expr {[dict get $ring tied] ? "tied" : "untied"}]"
        if {!$closed} {
            lappend reasons "ring open ($cell: the $tap ring's tap diffusion is in [dict get $ring pieces] piece[expr {[dict get $ring pieces] == 1 ? "" : "s"}]\
                             and leaves [dict get $ring outside] of [dict get $ring fingers] fingers outside)"
        }
        if {![dict get $ring tied]} {
            lappend reasons "ring untied ($cell: no path from b to the ring through metal, contacts and local interconnect)"
        }
    }

    # strips
    set parts {}
    set i 0
    foreach strip $strips {
        incr i
        set faults {}
        if {[dict get $strip pieces] != 1} {
            lappend faults "in [dict get $strip pieces] pieces"
        }
        if {![dict get $strip tied]} {
            lappend faults "not on b"
        }
        foreach side {left right} {
            if {[dict get $strip pieces] && ![dict get $strip $side]} {
                lappend faults "not tied at its $side end"
            }
        }
        if {[llength $faults]} {
            lappend parts "strip $i [join $faults {, }]"
            lappend reasons "strip open ($cell: strip $i [join $faults {, }])"
        } else {
            lappend parts "strip $i whole and tied"
        }
    }
    append text "; [join $parts {, }]"

    # ports
    if {[llength $breaches]} {
        append text "; ports [join $breaches {, }]"
        lappend reasons "ports ($cell: [join $breaches {, }])"
    }

    return [dict create line "$cell ($kind): $text" reasons $reasons centroid $centroid ends $ends \
                ring $ring strips $strips breaches $breaches]
}
