namespace eval ft {
    # option     default   allowed          meaning
    variable pair_options {
        -dev     {required {kit devices}  {the device, by its name in the kit record}}
        -w       {required size           {gate width of one finger, um (a device is W x fingers wide), a width with drawn leaves}}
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
        Property ft_kind pair
        Property ft_pattern [dict get $options -pattern]
        Property ft_dummies $dummies
        Property ft_fingers [dict get $options -fingers]
        Property ft_split 0
        Property ft_dev $dev
        Property ft_w [dict get $options -w]
        Property ft_l [dict get $options -l]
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
    set spine_width [U [dict get $route spine_w]]
    set spine_space [U [dict get $route spine_space]]
    set spine_gap [U [dict get $route spine_gap]]
    set edge [U [dict get $route edge]]
    set cut [U [dict get $route via_size]]
    set cut_pitch [U [dict get $route via_pitch]]
    set surround [U [dict get $route via_surround]]
    set two_cuts [expr {$cut + $cut_pitch}]
    # A two-cut via lies across the stub, and a metal1 pad under it gives the stub's enclosure,
    # because the stub (0.29 um) is narrower than the via.
    set crossing [ViaCell $kit 2 1 [list $stub_layer $two_cuts [expr {$cut + 2 * $surround}]]]
    # A spine's via stands along the spine, so a metal2 pad taller than the strap encloses it,
    # and the spine runs on past the outer straps by as much.
    set pad_half [expr {$two_cuts / 2 + $surround}]
    set spine_via [ViaCell $kit 1 2 [list $strap_layer $spine_width [expr {2 * $pad_half}]]]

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
        set orient [expr {$upright ? "" : "v"}]
        set gates [ft::tile::gates [lindex $rows $j] $dummies]
        set columns [ft::tile::columns [lindex $rows $j] $dummies]
        set x $row_x0
        foreach letter [split $gates {}] {
            Place ${family}_[expr {$letter eq "D" ? "dummy" : "finger"}] $x $origin $orient
            if {$letter ne "D"} {
                set xc [expr {$x + $gate_x}]
                Via $crossing $xc [dict get $gate_y g[string tolower $letter]]
            }
            incr x $pitch
        }
        Place ${family}_end $x $origin $orient

        # column vias
        set x $row_x0
        foreach c $columns {
            set net [expr {$c eq "S" ? "s" : "d[string tolower $c]"}]
            Via $crossing [expr {$x + $column_x}] [dict get $sd_y $net]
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
    foreach spine $spines {
        lassign $spine net x0 x1
        set ys [lsort -integer [dict get $straps $net]]
        Paint $spine_layer $x0 [expr {[lindex $ys 0] - $pad_half}] $x1 [expr {[lindex $ys end] + $pad_half}]
        set xc [expr {($x0 + $x1) / 2}]
        foreach yc $ys {
            Via $spine_via $xc $yc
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
    # The pair is close to symmetric under a half turn that swaps A and B, so da, ga and s sit
    # on their top straps and db and gb on their bottom straps, where the half turn puts them.
    # Each is labelled at both ends of its strap, so that a router can take the end that faces
    # the port's partner. b is on the first strip.
    set port_length [U 0.5]
    set i 0
    set ports {}
    foreach net {da db ga gb s} {
        set ys [lsort -integer [dict get $straps $net]]
        set yc [expr {$net in {db gb} ? [lindex $ys 0] : [lindex $ys end]}]
        incr i
        foreach x0 [list 0 [expr {$width - $port_length}]] {
            lappend ports [Port $net $i $strap_layer $x0 [expr {$yc - $strap_half}] [expr {$x0 + $port_length}] [expr {$yc + $strap_half}]]
        }
    }
    set ys [lindex $strips 0]
    lappend ports [Port b [incr i] [dict get $strip metal] $strip_x0 $ys [expr {$strip_x0 + $strip_pitch}] [expr {$ys + $strip_height}]]

    # A pfet pair is one well over its whole box, as a mirror is, so that it is legal without a ring.
    if {[dict exists $strip well]} {
        Paint [dict get $strip well] 0 0 $width $height
    }

    Property FIXED_BBOX "0 0 $width $height"
    Property ft_ports $ports
    Property ft_ties [join [lmap ys $strips {list [Um $ys] [Um [expr {$ys + $strip_height}]]}]]
}

# CHECK
# The reader of ft::check for a pair, and what a pair and a mirror share of it: the group of
# fingers (CheckGroup, Fingers, RowEnds, GroupReport), the fingers read from the extraction with
# the diffusion beside their gates, and the ring and strips with their ties.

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

# FINGERS

# The fingers of MOS FAMILY (kit mos record) of device DEV under CELL (INSTANCES, NETS). A finger
# is a device record of the device's model; its gate is the region of the device's layer under
# the record's corner, and its diffusion terminals are the diffusion beside the gate, from any
# cell: a finger leaf holds its own diffusion on one side only, so that its record in the leaf's
# .ext gives one side twice, and the other side is a column of the leaf beside it. Each finger is
# a dict of instance, file, line, model, x y (the gate's lower left corner), w l (the gate's width
# and length), gate (its net) and terminals (the nets on either side; one for a side without
# diffusion). A finger whose gate lies over diffusion or over another gate, a finger that is not
# a dummy with a side of its gate not wholly beside diffusion, or a device of another model is an
# error.
proc ft::MosFingers {kit tree cell instances nets dev family} {
    variable bucket_um
    set device [dict get $kit devices $dev]
    set model [dict get $device model]
    set gate_layer [TechType [dict get $device magic]]
    set contact [TechType [dict get $family contact_layer]]
    set tables [TechTables]
    set plane [dict get $tables planes $gate_layer]
    set diffusion ""
    foreach residue [dict get $tables residues $contact] {
        if {[dict get $tables planes $residue] eq $plane} { set diffusion $residue }
    }
    if {$diffusion eq ""} {
        error "ft::check: the contact $contact of the fingers of $dev has no residue on the plane $plane of its gate $gate_layer"
    }

    # the diffusion of every cell, in CELL's coordinates, and the gates of its records
    set size [U $bucket_um]
    array set bucket {}
    array set diffusion_of {}
    array set gates_of {}
    set pieces {}
    set fingers {}
    foreach instance $instances {
        lassign $instance path def transform
        if {![info exists diffusion_of($def)]} {
            set diffusion_of($def) [DefDiffusion $kit $tree $def $diffusion $contact]
            set gates_of($def) [DefGates $tree $def $model $gate_layer]
        }
        if {![llength $diffusion_of($def)] && ![llength $gates_of($def)]} continue
        set prefix [expr {$path eq "" ? "" : "$path/"}]
        foreach piece $diffusion_of($def) {
            lassign $piece rects node
            set net [NetName $nets $prefix$node]
            foreach r [TransformRects $transform $rects] {
                set id [llength $pieces]
                lappend pieces [list {*}$r $path $net]
                BucketAdd bucket $size "" $id $r
            }
        }
        foreach gate $gates_of($def) {
            lassign $gate file line node region
            lappend fingers [list $path $file $line [lindex [TransformRects $transform [list $region]] 0] \
                                 [NetName $nets $prefix$node]]
        }
    }
    array set gates {}
    set i 0
    foreach f $fingers {
        BucketAdd gates $size "" $i [lindex $f 3]
        incr i
    }

    # diffusion beside each gate
    set problems {}
    set out {}
    set i -1
    foreach f $fingers {
        incr i
        lassign $f path file line box gate
        lassign $box gx0 gy0 gx1 gy1
        foreach id [BucketFind gates $size "" $box] {
            if {$id <= $i} continue
            lassign [lindex $fingers $id 3] x0 y0 x1 y1
            if {max($x0, $gx0) < min($x1, $gx1) && max($y0, $gy0) < min($y1, $gy1)} {
                lappend problems "the gate of [FingerName $f] lies over the gate of [FingerName [lindex $fingers $id]]"
            }
        }
        set left {}
        set right {}
        set bottom {}
        set top {}
        set terminals {}
        foreach id [BucketFind bucket $size "" $box] {
            lassign [lindex $pieces $id] x0 y0 x1 y1 where net
            if {max($x0, $gx0) < min($x1, $gx1) && max($y0, $gy0) < min($y1, $gy1)} {
                lappend problems "the gate of [FingerName $f] lies over the diffusion of [expr {$where eq $path ? "its own cell" : [PathName $where]}]"
                continue
            }
            if {$x1 == $gx0 && max($y0, $gy0) < min($y1, $gy1)} {
                lappend left [expr {max($y0, $gy0)}] [expr {min($y1, $gy1)}] $net
            } elseif {$x0 == $gx1 && max($y0, $gy0) < min($y1, $gy1)} {
                lappend right [expr {max($y0, $gy0)}] [expr {min($y1, $gy1)}] $net
            } elseif {$y1 == $gy0 && max($x0, $gx0) < min($x1, $gx1)} {
                lappend bottom [expr {max($x0, $gx0)}] [expr {min($x1, $gx1)}] $net
            } elseif {$y0 == $gy1 && max($x0, $gx0) < min($x1, $gx1)} {
                lappend top [expr {max($x0, $gx0)}] [expr {min($x1, $gx1)}] $net
            }
        }
        set across [expr {[llength $left] || [llength $right]}]
        set along [expr {[llength $bottom] || [llength $top]}]
        if {$across && $along} {
            lappend problems "[FingerName $f] has diffusion beside its gate on sides of both axes"
            continue
        }
        if {!$across && !$along} {
            lappend problems "[FingerName $f] has no diffusion beside its gate"
            continue
        }
        if {$across} {
            set ends {left right}
            set length [expr {$gy1 - $gy0}]
            set l [expr {$gx1 - $gx0}]
        } else {
            set ends {bottom top}
            set length [expr {$gx1 - $gx0}]
            set l [expr {$gy1 - $gy0}]
        }
        set faults {}
        foreach side $ends {
            set intervals {}
            foreach {a b net} [set $side] {
                lappend intervals [list $a $b]
                if {$net ni $terminals} { lappend terminals $net }
            }
            set covered [Covered $intervals]
            if {$covered == 0} {
                set meets [GateBeside gates $size $fingers $i $side]
                lappend faults "has no diffusion beside its gate on its $side[expr {$meets eq "" ? "" : ", where it meets the gate of $meets"}]"
            } elseif {$covered < $length} {
                lappend faults "meets diffusion along [Length $covered] um of the [Length $length] um of its gate's $side side"
            }
        }
        set dummy [expr {[llength $terminals] > 0}]
        foreach t $terminals {
            if {$t ne $gate} { set dummy 0 }
        }
        if {[llength $faults] && !$dummy} {
            foreach fault $faults { lappend problems "[FingerName $f] $fault" }
        }
        lappend out [dict create instance $path file $file line $line model $model box $box x $gx0 y $gy0 \
                         w $length l $l gate $gate terminals $terminals]
    }
    if {[llength $problems]} {
        set shown [lrange $problems 0 3]
        if {[llength $problems] > 4} { lappend shown "and [expr {[llength $problems] - 4}] more" }
        error "ft::check: the fingers of $cell cannot be read as devices: [join $shown {; }]"
    }
    return $out
}

# The MOS gates of the records of cell DEF of TREE, each {file line gate-node region}: the
# region of GATE_LAYER under the record's corner. A record of another class or model than MODEL,
# or one on no gate, is an error naming the file and line.
proc ft::DefGates {tree def model gate_layer} {
    set ext [dict get $tree $def ext]
    set file [dict get $ext file]
    set out {}
    foreach record [dict get $ext devices] {
        if {[dict get $record class] ne "msubckt" || [dict get $record model] ne $model} {
            error "ft::check: $file holds a device of model [dict get $record model] (line\
                   [dict get $record line]); the primitive is made of $model"
        }
        set region [DeviceRegion $tree $def $gate_layer [dict get $record x] [dict get $record y]]
        if {$region eq ""} {
            error "ft::check: $file line [dict get $record line]: the device at [dict get $record x]\
                   [dict get $record y] lies on no $gate_layer of $def"
        }
        lappend out [list $file [dict get $record line] [dict get $record gate] $region]
    }
    return $out
}

# A finger's instance and position as messages name it: "finger_3p2_0 at 3.8 0.4 um". FINGER
# is a dict of instance and box, or a list of path, file, line and box.
proc ft::FingerName {finger} {
    if {[dict exists $finger instance]} {
        set path [dict get $finger instance]
        set box [dict get $finger box]
    } else {
        lassign $finger path - - box
    }
    lassign $box x0 y0
    return "[PathName $path] at [Length $x0] [Length $y0] um"
}

proc ft::PathName {path} {
    return [expr {$path eq "" ? "the primitive's own paint" : $path}]
}

# The length covered by the intervals ALONG ({a b} ...), overlaps counted once.
proc ft::Covered {along} {
    set total 0
    set end ""
    foreach interval [lsort -integer -index 0 $along] {
        lassign $interval a b
        if {$end ne "" && $a < $end} { set a $end }
        if {$b > $a} {
            incr total [expr {$b - $a}]
            set end $b
        }
    }
    return $total
}

# The instance whose gate meets the SIDE of the gate of finger I of FINGERS (lists of path,
# file, line and box; GATES their bucket index of SIZE), or "".
proc ft::GateBeside {var size fingers i side} {
    upvar 1 $var gates
    lassign [lindex $fingers $i 3] gx0 gy0 gx1 gy1
    foreach id [BucketFind gates $size "" [list $gx0 $gy0 $gx1 $gy1]] {
        if {$id == $i} continue
        lassign [lindex $fingers $id 3] x0 y0 x1 y1
        set meets [switch -- $side {
            left   { expr {$x1 == $gx0 && max($y0, $gy0) < min($y1, $gy1)} }
            right  { expr {$x0 == $gx1 && max($y0, $gy0) < min($y1, $gy1)} }
            bottom { expr {$y1 == $gy0 && max($x0, $gx0) < min($x1, $gx1)} }
            top    { expr {$y0 == $gy1 && max($x0, $gx0) < min($x1, $gx1)} }
        }]
        if {$meets} { return [PathName [lindex $fingers $id 0]] }
    }
    return ""
}

# The diffusion pieces of cell DEF of TREE, of the types DIFFUSION and CONTACT, that are its own
# paint: one {rects node} a piece, the node of DEF's .ext that the piece is on. A node's corner
# in the .ext (the first tile Magic found of it) lies on the paint of the node's type, which is
# joined to the piece through the cell's contacts.
proc ft::DefDiffusion {kit tree def diffusion contact} {
    variable check_cache
    set key [list diffusion $def $diffusion]
    if {[dict exists $check_cache $key]} { return [dict get $check_cache $key] }
    set mag [dict get $tree $def mag]
    set rects [dict get $mag rects]
    if {![dict exists $rects $diffusion] && ![dict exists $rects $contact]} {
        dict set check_cache $key {}
        return {}
    }
    set keys [TraceKeys $kit]
    dict set keys $diffusion [list $diffusion]
    dict set keys $contact [lsort -unique [concat [expr {[dict exists $keys $contact] ? [dict get $keys $contact] : {}}] $diffusion]]
    set pieces [ItemPieces [lindex [TracePieces [lindex [OwnItems $mag $keys] 1]] 1]]

    set tables [TechTables]
    set ext [dict get $tree $def ext]
    set out {}
    foreach piece $pieces {
        if {![dict exists $piece $diffusion]} continue
        set node ""
        dict for {name record} [dict get $ext nodes] {
            lassign $record x y type
            if {![dict exists $tables names $type]} continue
            set type [dict get $tables names $type]
            if {![dict exists $keys $type]} continue
            foreach k [dict get $keys $type] {
                if {![dict exists $piece $k]} continue
                foreach r [dict get $piece $k] {
                    lassign $r x0 y0 x1 y1
                    if {$x0 <= $x && $x < $x1 && $y0 <= $y && $y < $y1} { set node $name }
                }
            }
            if {$node ne ""} break
        }
        if {$node eq ""} {
            lassign [lindex [dict get $piece $diffusion] 0] x0 y0
            error "ft::check: [dict get $ext file] has no node on the diffusion of $def at $x0 $y0"
        }
        lappend out [list [dict get $piece $diffusion] $node]
    }
    dict set check_cache $key $out
    return $out
}

# RING AND STRIPS

# The ring and strip ties of a primitive in its world (TraceWorld): RING (RingPieces, or "" for
# none) and STRIPS (StripPieces), each piece's point traced from PORT ({layer x0 y0 x1 y1}, the
# port b) through the whole world, and each strip's pieces traced within the box OWN to its side
# edges. RING gets tied, each strip tied, left and right.
proc ft::TraceTies {port ring ring_key strips strip_key own} {
    lassign $port layer px0 py0 px1 py1
    set start {}
    foreach key [dict get [TraceKeys [Kit ft::check]] [TechType $layer]] {
        lappend start {*}[TraceUnder $key [list $px0 $py0 $px1 $py1]]
    }
    set found [expr {[llength $start] > 0}]
    set reached [TraceFrom $start 0]

    if {$ring ne ""} {
        dict set ring tied [expr {$found && [llength [dict get $ring points]]}]
        foreach point [dict get $ring points] {
            if {![TraceReached $reached [TraceAt $ring_key $point]]} { dict set ring tied 0 }
        }
    }
    lassign $own ox0 - ox1 -
    set strips [lmap strip $strips {
        dict set strip tied [expr {$found && [llength [dict get $strip points]]}]
        dict set strip left 0
        dict set strip right 0
        foreach point [dict get $strip points] {
            set at [TraceAt $strip_key $point]
            if {![TraceReached $reached $at]} { dict set strip tied 0 }
            lassign [TraceSpan [TraceFrom $at 1]] nx0 nx1
            if {$nx0 ne "" && $nx0 <= $ox0} { dict set strip left 1 }
            if {$nx1 ne "" && $nx1 >= $ox1} { dict set strip right 1 }
        }
        set strip
    }]
    return [list $ring $strips]
}

# Some item of ITEMS is in a piece of REACHED (TraceFrom).
proc ft::TraceReached {reached items} {
    variable trace_item
    foreach id $items {
        if {[dict exists $reached [lindex $trace_item($id) 0]]} { return 1 }
    }
    return 0
}

# The ring's tap diffusion of LAYERS in LAYOUT, the paint that does not lie inside INTERIOR: a
# dict of points (one a piece), pieces, outside (the FINGERS that can be reached from outside
# it) and fingers. The ring is closed when it is one piece and leaves no finger outside. Only
# a shared edge joins two rects of tap, so a gap of one corner point opens the ring.
proc ft::RingPieces {layout layers interior fingers} {
    set rects {}
    foreach layer $layers {
        if {![dict exists $layout rects $layer]} continue
        foreach r [dict get $layout rects $layer] {
            if {![Within $r $interior]} { lappend rects $r }
        }
    }
    set result [dict create points {} pieces 0 outside [llength $fingers] fingers [llength $fingers]]
    if {![llength $rects]} { return $result }
    set grid [CoverGrid [MergeRects $rects]]
    set points [Pieces $grid]
    set reached [Outside $grid]
    set outside 0
    foreach finger $fingers {
        set cell [GridCell $grid {*}[dict get $finger point]]
        if {$cell < 0 || [lindex $reached $cell]} { incr outside }
    }
    dict set result points $points
    dict set result pieces [llength $points]
    dict set result outside $outside
    return $result
}

# RECT {x0 y0 x1 y1} lies inside BOX.
proc ft::Within {rect box} {
    lassign $rect x0 y0 x1 y1
    lassign $box bx0 by0 bx1 by1
    expr {$x0 >= $bx0 && $y0 >= $by0 && $x1 <= $bx1 && $y1 <= $by1}
}

# The tap diffusion of LAYERS in LAYOUT inside INTERIOR in each strip band of TIES (um): one dict
# a strip, with points (one a piece) and pieces.
proc ft::StripPieces {layout layers interior ties} {
    set strips {}
    foreach {ty0 ty1} [lmap v $ties {U $v}] {
        set rects {}
        foreach layer $layers {
            if {![dict exists $layout rects $layer]} continue
            foreach r [dict get $layout rects $layer] {
                lassign $r x0 y0 x1 y1
                if {[Within $r $interior] && $y0 < $ty1 && $y1 > $ty0} { lappend rects $r }
            }
        }
        set points [expr {[llength $rects] ? [Pieces [CoverGrid [MergeRects $rects]]] : {}}]
        lappend strips [dict create points $points pieces [llength $points]]
    }
    return $strips
}

# GRID

# A grid on the distinct edges of RECTS (internal units), one free column and row kept around
# them: a dict of xs, ys, nx, ny and cover, the cells that a rect covers (1) as one list, row
# by row from the bottom.
proc ft::CoverGrid {rects} {
    set xs {}
    set ys {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set cover [lrepeat [expr {$nx * $ny}] 0]
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set i0 [lsearch -sorted -integer -exact $xs $x0]
        set i1 [lsearch -sorted -integer -exact $xs $x1]
        set j0 [lsearch -sorted -integer -exact $ys $y0]
        set j1 [lsearch -sorted -integer -exact $ys $y1]
        for {set j $j0} {$j < $j1} {incr j} {
            for {set i $i0} {$i < $i1} {incr i} {
                lset cover [expr {$j * $nx + $i}] 1
            }
        }
    }
    return [dict create xs $xs ys $ys nx $nx ny $ny cover $cover]
}

# The index of the cell of GRID that holds X Y, or -1 outside the grid.
proc ft::GridCell {grid x y} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set i [lsearch -sorted -integer -bisect $xs $x]
    set j [lsearch -sorted -integer -bisect $ys $y]
    if {$i < 0 || $j < 0 || $i >= [dict get $grid nx] || $j >= [dict get $grid ny]} { return -1 }
    return [expr {$j * [dict get $grid nx] + $i}]
}

# The covered pieces of GRID, cells joined across shared edges: one point {x y} a piece, the
# lower-left corner of its first cell, which lies on the piece's paint.
proc ft::Pieces {grid} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set cover [dict get $grid cover]
    set seen [lrepeat [llength $cover] 0]
    set points {}
    for {set start 0} {$start < [llength $cover]} {incr start} {
        if {![lindex $cover $start] || [lindex $seen $start]} continue
        lappend points [list [lindex [dict get $grid xs] [expr {$start % $nx}]] \
                             [lindex [dict get $grid ys] [expr {$start / $nx}]]]
        lset seen $start 1
        set queue [list $start]
        while {[llength $queue]} {
            set next {}
            foreach cell $queue {
                set i [expr {$cell % $nx}]
                set j [expr {$cell / $nx}]
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    set ii [expr {$i + $di}]
                    set jj [expr {$j + $dj}]
                    if {$ii < 0 || $jj < 0 || $ii >= $nx || $jj >= $ny} continue
                    set n [expr {$jj * $nx + $ii}]
                    if {[lindex $cover $n] && ![lindex $seen $n]} {
                        lset seen $n 1
                        lappend next $n
                    }
                }
            }
            set queue $next
        }
    }
    return $points
}

# The free cells of GRID that can be reached from its border, as a list of 0 and 1 a cell.
# A step may go to any of the eight neighbours, so that two covered cells that touch at one
# corner only do not close the way between them.
proc ft::Outside {grid} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set cover [dict get $grid cover]
    set reached [lrepeat [llength $cover] 0]
    lset reached 0 1
    set queue {0}
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            set i [expr {$cell % $nx}]
            set j [expr {$cell / $nx}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set ii [expr {$i + $di}]
                set jj [expr {$j + $dj}]
                if {$ii < 0 || $jj < 0 || $ii >= $nx || $jj >= $ny} continue
                set n [expr {$jj * $nx + $ii}]
                if {![lindex $cover $n] && ![lindex $reached $n]} {
                    lset reached $n 1
                    lappend next $n
                }
            }
        }
        set queue $next
    }
    return $reached
}
