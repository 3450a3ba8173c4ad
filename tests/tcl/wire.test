# kit: sky130A
package require fathomtile
ft::kit sky130A

proc home {name} {
    if {[cellname list exists $name] eq "0"} { cellname create $name }
    load $name
    return $name
}

proc drop {args} {
    home wire_home
    foreach c $args {
        if {[cellname list exists $c] ne "0"} { cellname delete $c -noprompt }
    }
}

# The user's four primitives under the names PREFIX_inp, PREFIX_ld, PREFIX_cc and PREFIX_rz.
proc user4 {prefix} {
    ft::pair ${prefix}_inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    ft::mirror ${prefix}_ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    ft::guardring ${prefix}_inp -tap psub
    ft::caparray ${prefix}_cc -unit cap_mim_m3_1 -n 4 -centroid
    ft::resarray ${prefix}_rz -dev res_xhigh_po -w 1 -segments 6
    return [lmap n {inp ld cc rz} {set n ${prefix}_$n}]
}

proc drop4 {prefix args} {
    drop {*}$args {*}[lmap n {inp ld cc rz inp_ring} {set n ${prefix}_$n}]
}

# A plausible front end on the user's four blocks: the pair's drains to the mirror's drains,
# cc and rz in series to the output, vdd and vss to the sources, bodies and ring.
proc front {prefix} {
    set p $prefix
    dict create \
        vdd   [list [list ${p}_ld s] [list ${p}_ld b]] \
        vss   [list [list ${p}_inp b]] \
        tail  [list [list ${p}_inp s]] \
        inp   [list [list ${p}_inp ga]] \
        inn   [list [list ${p}_inp gb]] \
        x     [list [list ${p}_inp da] [list ${p}_ld d1] [list ${p}_ld d3] [list ${p}_ld g]] \
        out   [list [list ${p}_inp db] [list ${p}_ld d2] [list ${p}_cc top]] \
        mid   [list [list ${p}_cc bottom] [list ${p}_rz p]] \
        ibias [list [list ${p}_rz m]]
}
set ports {vdd vss inp inn out ibias}

# Magic's full rule deck over TOP's box: {rule count ...}.
proc drcfull {top} {
    set previous [cellname list window]
    load $top
    drc on
    drc style drc(full)
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    box values [expr {$x0 - 400}] [expr {$y0 - 400}] [expr {$x1 + 400}] [expr {$y1 + 400}]
    drc check
    drc catchup
    set out {}
    foreach {why boxes} [drc listall why] { lappend out $why [llength $boxes] }
    load $previous
    return $out
}

# The netlist that Magic extracts from TOP (ft::write -spice into the test's folder), read as
# {block port} -> node of the top cell, with the top cell's ports under {"" port}.
proc extracted {top} {
    set here [pwd]
    set folder [file join [tcltest::temporaryDirectory] extract_$top]
    file delete -force $folder
    file mkdir $folder
    cd $folder
    set failed [catch {ft::write $top -spice} msg]
    cd $here
    if {$failed} { error "extraction of $top failed: $msg" }
    set h [open [file join $folder build sky130A $top.spice]]
    set text [string map {"\n+" " "} [read $h]]
    close $h
    set subckts {}
    set nodes {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            dict set subckts $name $pins
            set current $name
            if {$name eq $top} {
                foreach pin $pins { dict set nodes [list "" $pin] $pin }
            }
        } elseif {$current eq $top && [regexp {^X(\S+)\s+(.*)$} $line -> instance rest]} {
            set words [regexp -all -inline {\S+} $rest]
            set cell [lindex $words end]
            foreach pin [dict get $subckts $cell] node [lrange $words 0 end-1] {
                dict set nodes [list $instance $pin] $node
            }
        }
    }
    return $nodes
}

# The faults of TOP's extracted connectivity against NETS: a net whose terminals sit on two
# nodes, a node that holds terminals of two nets, a port that is not its net's node.
proc connectivity {top nets ports} {
    set nodes [extracted $top]
    set faults {}
    set owner {}
    dict for {net terminals} $nets {
        set found [lsort -unique [lmap t $terminals {
            if {![dict exists $nodes $t]} { lappend faults "$net: $t not extracted"; continue }
            dict get $nodes $t
        }]]
        if {[llength $found] != 1} { lappend faults "$net: on nodes $found" }
        foreach node $found {
            if {[dict exists $owner $node] && [dict get $owner $node] ne $net} {
                lappend faults "$net and [dict get $owner $node] share node $node"
            }
            dict set owner $node $net
        }
        if {$net in $ports && $found ne [list $net]} { lappend faults "port $net: node $found" }
    }
    return $faults
}

# The width (um) of the metal on LAYER under the pin label NAME of TOP, measured across it.
proc pinwidth {top name layer} {
    set previous [cellname list window]
    load $top
    set box ""
    foreach {x0 y0 x1 y1} [label_box $top $name] {}
    set y [expr {($y0 + $y1) / 2}]
    set x [expr {($x0 + $x1) / 2}]
    # 0.44 um either side: less than any neighbour's edge, which keeps the space (0.3 um) off a
    # wire of at most 0.3 um half-width
    box values [expr {$x - 88}] $y [expr {$x + 88}] [expr {$y + 1}]
    select clear
    select area $layer
    lassign [select bbox] a - b -
    select clear
    load $previous
    return [ft::Length [expr {$b - $a}]]
}

# The box (internal units) and the layer of the port label NAME of TOP, and its port index,
# read from the saved .mag of TOP.
proc label_record {top name} {
    set folder [file join [tcltest::temporaryDirectory] labels_$top]
    file mkdir $folder
    set here [pwd]
    set previous [cellname list window]
    load $top
    cd $folder
    save $top
    cd $here
    load $previous
    set h [open [file join $folder $top.mag]]
    set text [read $h]
    close $h
    set scale 1.0
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> m n]} { set scale [expr {double($m) / $n}] }
    set k [expr {0.01 * $scale / [dict get [ft::Kit test] grid]}]
    if {![regexp -line "^rlabel (\\S+) (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \\d+ $name\\n(?:port (\\d+))?" $text -> layer x0 y0 x1 y1 index]} {
        return {}
    }
    list [lmap v [list $x0 $y0 $x1 $y1] {expr {int(round($v * $k))}}] $layer $index
}

proc label_box {top name} { lindex [label_record $top $name] 0 }

# THE USER'S BLOCKS IN ONE ROW

test wire.row.drc {the user's four blocks in one row, wired with the front end's nets: Magic's full DRC clean} -setup {
    home wire_home
    user4 r1
    ft::place {r1_inp r1_ld r1_cc r1_rz} -cell r1_top
} -body {
    ft::Wire r1_top [front r1] $ports
    drcfull r1_top
} -cleanup {
    drop4 r1 r1_top
} -result {}

test wire.row.nets {the extracted netlist of the wired row joins each net's terminals in one node, and no two nets} -setup {
    home wire_home
    user4 r2
    ft::place {r2_inp r2_ld r2_cc r2_rz} -cell r2_top
} -body {
    ft::Wire r2_top [front r2] $ports
    connectivity r2_top [front r2] $ports
} -cleanup {
    drop4 r2 r2_top
} -result {}

test wire.row.report {every net has its length and layer count, and the matched pairs print both lengths} -setup {
    home wire_home
    user4 r3
    ft::place {r3_inp r3_ld r3_cc r3_rz} -cell r3_top
} -body {
    set report [ft::Wire r3_top [front r3] $ports]
    list [lsort [dict keys $report]] [lsort -unique [lmap {n r} $report {dict get $r layers}]] \
        [expr {[llength [lmap {n r} $report {if {[dict get $r length] > 0} {set n} else continue}]] == [dict size $report]}]
} -cleanup {
    drop4 r3 r3_top
} -output {*matched r3_inp da db: x * um, out * um*matched r3_inp ga gb: inp * um, inn * um*} -match glob \
  -result {{ibias inn inp mid out tail vdd vss x} 2 1}

# THREE ROWS

test wire.rows.drc {three rows (cc rz / inp / ld, ld mirrored): Magic's full DRC clean, and the nets extract as given} -setup {
    home wire_home
    user4 m1
    ft::place {m1_inp m1_ld m1_cc m1_rz} -cell m1_top -rows {{m1_cc m1_rz} {m1_inp} {m1_ld}} -mirror {m1_ld}
} -body {
    ft::Wire m1_top [front m1] $ports
    list [drcfull m1_top] [connectivity m1_top [front m1] $ports]
} -cleanup {
    drop4 m1 m1_top
} -result {{} {}}

test wire.rows.apart {rows move apart to fit the tracks, never closer, and the floorplan records the new boxes} -setup {
    home wire_home
    user4 m2
    ft::place {m2_inp m2_ld} -cell m2_top -rows {{m2_inp} {m2_ld}}
    set before [cellname property m2_top ft_blocks]
    set nets [dict create \
        n1 {{m2_inp da} {m2_ld g}} n2 {{m2_inp db} {m2_ld s}} n3 {{m2_inp ga} {m2_ld d1}} \
        n4 {{m2_inp gb} {m2_ld d2}} n5 {{m2_inp s} {m2_ld d3}} n6 {{m2_inp b} {m2_ld b}}]
} -body {
    ft::Wire m2_top $nets {n1 n2 n3 n4 n5 n6} -rails {n1 n2 n3}
    set after [cellname property m2_top ft_blocks]
    set y0 [lindex [dict get $before m2_ld box] 1]
    set y1 [lindex [dict get $after m2_ld box] 1]
    list [expr {$y1 > $y0}] [expr {[dict get $before m2_inp] eq [dict get $after m2_inp]}] \
        [drcfull m2_top] [connectivity m2_top $nets {n1 n2 n3 n4 n5 n6}]
} -cleanup {
    drop4 m2 m2_top
} -result {1 1 {} {}}

# RAILS, PINS, THE MIM ARRAY

test wire.rails.width {vdd and vss are drawn at the kit's rail width (0.6 um, twice the least), the signals at 0.3 um} -setup {
    home wire_home
    user4 w1
    ft::place {w1_inp w1_ld w1_cc w1_rz} -cell w1_top
} -body {
    ft::Wire w1_top [front w1] $ports
    lmap port $ports { pinwidth w1_top $port metal4 }
} -cleanup {
    drop4 w1 w1_top
} -result {0.6 0.6 0.3 0.3 0.3 0.3}

test wire.pins.edge {a pin per port, on metal4, at the bottom edge of the wired cell, numbered in the order of the ports} -setup {
    home wire_home
    user4 p1
    ft::place {p1_inp p1_ld p1_cc p1_rz} -cell p1_top
} -body {
    ft::Wire p1_top [front p1] $ports
    set bottom [lindex [cellname property p1_top FIXED_BBOX] 1]
    lmap port $ports {
        lassign [label_record p1_top $port] box layer index
        list $layer $index [expr {[lindex $box 1] == $bottom}]
    }
} -cleanup {
    drop4 p1 p1_top
} -result {{metal4 1 1} {metal4 2 1} {metal4 3 1} {metal4 4 1} {metal4 5 1} {metal4 6 1}}

test wire.mim.clear {no wire of the top cell crosses the cap array: metal3 and metal4 over its box lie only at its own ports' corners} -setup {
    home wire_home
    user4 c1
    ft::place {c1_inp c1_ld c1_cc c1_rz} -cell c1_top -rows {{c1_inp c1_ld} {c1_cc c1_rz}}
} -body {
    ft::Wire c1_top [front c1] $ports
    load c1_top
    lassign [lmap v [dict get [cellname property c1_top ft_blocks] c1_cc box] {ft::U $v}] x0 y0 x1 y1
    # the box shrunk by 1 um clears the port patches at the corners
    box values [expr {$x0 + 200}] [expr {$y0 + 200}] [expr {$x1 - 200}] [expr {$y1 - 200}]
    set found {}
    foreach layer {metal3 metal4 via2 via3} {
        select clear
        select area $layer
        if {[llength [lindex [what -list] 0]]} { lappend found $layer }
    }
    select clear
    list $found [drcfull c1_top]
} -cleanup {
    drop4 c1 c1_top
} -result {{} {}}

test wire.mim.keepout {the kit gives the MIM unit's keep-out (0.66 um) and the wide-metal space (0.4 um); the trunks keep the larger from the array} -body {
    list [dict get $ft::kit units cap_mim_m3_1 keepout] [dict get $ft::kit wire wide_space] \
        [ft::Length [dict get [ft::WireRules $ft::kit] keepout]]
} -result {0.66 0.4 0.66}

# BAD INPUT

test wire.bad.fixed {with -fixed, nets that need more tracks than the channel holds are an error naming the net and the channel, and the cell is left as it was} -setup {
    home wire_home
    user4 f1
    ft::place {f1_inp f1_ld} -cell f1_top -rows {{f1_inp} {f1_ld}}
    set before [list [cellname property f1_top ft_blocks] [cellname property f1_top FIXED_BBOX]]
    set nets [dict create \
        n1 {{f1_inp da} {f1_ld g}} n2 {{f1_inp db} {f1_ld s}} n3 {{f1_inp ga} {f1_ld d1}} \
        n4 {{f1_inp gb} {f1_ld d2}} n5 {{f1_inp s} {f1_ld d3}} n6 {{f1_inp b} {f1_ld b}}]
} -body {
    set failed [catch {ft::Wire f1_top $nets {n1 n2 n3 n4 n5 n6} -rails {n1 n2 n3} -fixed} msg]
    load f1_top
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    box values [expr {$x0 - 2000}] [expr {$y0 - 2000}] [expr {$x1 + 2000}] [expr {$y1 + 2000}]
    set paint {}
    foreach layer {metal3 metal4 via2 via3} {
        select clear
        select area $layer
        if {[llength [lindex [what -list] 0]]} { lappend paint $layer }
    }
    select clear
    list $failed [regexp {net n\d cannot be routed in channel 1 \(between rows 0 and 1\)} $msg] \
        [expr {[list [cellname property f1_top ft_blocks] [cellname property f1_top FIXED_BBOX]] eq $before}] $paint
} -cleanup {
    drop4 f1 f1_top
} -result {1 1 1 {}}

test wire.bad.terminal {a terminal of no placed block, a port the block lacks, a terminal on two nets, a port that is no net: each an error naming it, before anything is drawn} -setup {
    home wire_home
    user4 b1
    ft::place {b1_inp b1_ld b1_cc b1_rz} -cell b1_top
    set good [front b1]
    set box [cellname property b1_top FIXED_BBOX]
} -body {
    set out {}
    foreach {nets ports} [list \
        [dict replace $good x {{b1_nope da}}] $ports \
        [dict replace $good x {{b1_inp dz}}] $ports \
        [dict replace $good tail {{b1_inp s} {b1_inp da}}] $ports \
        $good {vdd vss inp inn out nope} \
        {garbled} $ports] {
        catch {ft::Wire b1_top $nets $ports} msg
        lappend out $msg
    }
    lappend out [expr {[cellname property b1_top FIXED_BBOX] eq $box}]
    join $out \n
} -cleanup {
    drop4 b1 b1_top
} -match glob -result {ft::route: net x: terminal 'b1_nope da' names no placed block*
ft::route: net x: block b1_inp has no port dz*
ft::route: terminal b1_inp da is on nets * and *
ft::route: port nope is no net of the netlist
ft::route: the nets are not a dict*
1}

test wire.bad.twice {a cell wired once is an error the second time} -setup {
    home wire_home
    user4 t1
    ft::place {t1_inp t1_ld t1_cc t1_rz} -cell t1_top
    ft::Wire t1_top [front t1] $ports
} -body {
    ft::Wire t1_top [front t1] $ports
} -cleanup {
    drop4 t1 t1_top
} -returnCodes error -result {ft::route: t1_top is wired already; place the primitives again to wire them anew}

test wire.bad.kit {a kit without a wire record is an error naming its kit.tcl} -body {
    ft::WireRules [dict replace $ft::kit wire {}]
} -returnCodes error -match glob -result {ft::route: kit sky130A has no wire record yet; add it to *kit.tcl}

test wire.bad.rail {a rail narrower than twice the wire width is an error naming kit.tcl} -body {
    ft::WireRules [dict replace $ft::kit wire [dict replace [dict get $ft::kit wire] rail_w 0.55]]
} -returnCodes error -match glob -result {ft::route: *kit.tcl: wire rail_w is 0.55 um, less than twice the wire width}

test wire.bad.pitch {a pitch that leaves less than the space between two tracks' via pads is an error} -body {
    ft::WireRules [dict replace $ft::kit wire [dict replace [dict get $ft::kit wire] pitch 0.6]]
} -returnCodes error -match glob -result {ft::route: *kit.tcl: wire pitch 0.6 um leaves less than 0.3 um between the via pads of two tracks}

# THE AMPLIFIER

test wire.amp {amp_fc2 built from sizes_sky130.json and placed as designs/amp_fc2/layout.tcl places it, wired with the nets of its schematic: Magic's full DRC clean, every net one extracted node} -setup {
    home wire_home
    source [file join $ft::root tests cases amp_fc2_nets.tcl]
    package require json
    set h [open [file join $ft::root designs amp_fc2 sizing sizes_sky130.json]]
    set sizes [json::json2dict [read $h]]
    close $h
    set built {}
    foreach group {primitives arrays} {
        dict for {name entry} [dict get $sizes $group] {
            set call [dict get $entry call]
            ft::[lindex $call 0] $name {*}[lrange $call 1 end]
            lappend built $name
            if {$group eq "primitives"} {
                set dev [dict get [lrange $call 1 end] -dev]
                ft::guardring $name -tap [dict get $ft::kit devices $dev tap]
                lappend built ${name}_ring
            }
        }
    }
    ft::place [dict keys [dict merge [dict get $sizes primitives] [dict get $sizes arrays]]] -cell amp_wired -rows {
        {cbn_replica cbn_level nb cbp_diode drv rz}
        {ncas_b sink ncas_a}
        {ld_out cbn_follower pcas_b inp pcas_a cc ld}
        {fold}
    } -mirror {pcas_b ncas_b}
} -body {
    ft::Wire amp_wired $amp_nets $amp_ports
    list [drcfull amp_wired] [connectivity amp_wired $amp_nets $amp_ports]
} -cleanup {
    drop amp_wired {*}$built
} -match glob -output {*matched inp da db: fa * um, fb * um*} -result {{} {}}
