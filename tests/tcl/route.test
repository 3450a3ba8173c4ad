# kit: sky130A
package require fathomtile
package require json
ft::kit sky130A
set root $ft::root
set cases [file join $root tests cases]

# The cells in memory, sorted, to see that a failed command leaves none behind.
proc cells {} { lsort [cellname list allcells] }

# A new empty cell NAME, loaded as the edit cell.
proc home {name} {
    if {[cellname list exists $name] eq "0"} { cellname create $name }
    load $name
    return $name
}

# Cells that a case built, deleted again, placements first.
proc drop {args} {
    home route_home
    foreach c $args {
        if {[cellname list exists $c] ne "0"} { cellname delete $c -noprompt }
    }
}

# The user's four primitives under their own names, inp in its ring; returns their names.
proc user4 {} {
    ft::pair inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    ft::mirror ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    ft::guardring inp -tap psub
    ft::caparray cc -unit cap_mim_m3_1 -n 4 -centroid
    ft::resarray rz -dev res_xhigh_po -w 1 -segments 6
    return {inp ld cc rz}
}

# TOPS, then the user's four primitives and inp's ring.
proc drop4 {args} {
    drop {*}$args inp ld cc rz inp_ring
}

# A scratch folder NAME, empty.
proc scratch {name} {
    set dir [file join [tcltest::temporaryDirectory] route $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# The lines of tests/cases/NAME.
proc case_lines {name} {
    set h [open [file join $::cases $name]]
    set text [read $h]
    close $h
    split [string trimright $text \n] \n
}

# A copy of tests/cases/NAME at PATH in which each line number of CHANGES is replaced by its
# text (several lines joined by \n, or none for ""); returns PATH.
proc edited {name path changes} {
    set lines [case_lines $name]
    foreach number [lsort -integer -decreasing [dict keys $changes]] {
        set text [dict get $changes $number]
        set new [expr {$text eq "" ? {} : [split $text \n]}]
        set lines [lreplace $lines $number-1 $number-1 {*}$new]
    }
    file mkdir [file dirname $path]
    set h [open $path w]
    puts $h [join $lines \n]
    close $h
    return $path
}

# tests/cases/NAME copied to PATH; returns PATH.
proc copied {name path} {
    edited $name $path {}
}

# The binding of placement TOP to FILE (ft::route's own step).
proc bind {top file} {
    ft::RouteBinding [ft::Kit route.test] $top $file
}

# Each primitive's layout devices and the netlist devices bound to them: {prim {dev group ...} ...}.
proc bound {binding} {
    set result {}
    dict for {name entry} [dict get $binding primitives] {
        lappend result $name [lmap {device group} [dict get $entry devices] {list $device [dict get $group name]}]
    }
    return $result
}

# The error message of SCRIPT, run in the caller, or "no error".
proc failure {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# The amplifier's schematic netlist, made by `make netlist` as the pytest suites make it.
proc amp_netlist {} {
    global root
    exec -ignorestderr make -s --no-print-directory -C $root netlist KIT=sky130A
    set file [file join $root build sky130A netlist amp_fc2.spice]
    if {![file readable $file]} { error "make netlist wrote no $file" }
    return $file
}

# THE NETLIST READER

test route.read.user {the project's netlist reads as one subcircuit: its ports, its 22 instances, and a line joined with its '+' line} -body {
    set subckts [ft::ReadNetlist [file join $cases route_user.spice]]
    set subckt [lindex $subckts 0]
    set first [lindex [dict get $subckt devices] 0]
    list [llength $subckts] [dict get $subckt name] [dict get $subckt ports] [llength [dict get $subckt devices]] \
        [dict get $first name] [dict get $first line] [dict get $first nodes] [dict get $first model] \
        [dict get $first params as] [dict get $first params m]
} -result {1 amp_fc2 {vdd vss inp inn tail out} 22 {XMinp_a[7]} 3 {x inp tail vss} sky130_fd_pr__nfet_g5v0d10v5 {'int((nf+2)/2) * W/nf * 0.29'} 1}

test route.read.letters {nodes and model by the SPICE letter: X (nodes, then the subcircuit), M (four nodes and a model), C and R (two nodes, then a value or a model)} -setup {
    set file [file join [scratch letters] letters.spice]
    set h [open $file w]
    puts $h ".SUBCKT top a b c d\nXMone a b c d sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1\nMtwo a b c d nch W = 2u L = 1u\nCthree a b 1p\nRfour a b rmodel 1k w=1\n.ENDS top"
    close $h
} -body {
    lmap device [dict get [lindex [ft::ReadNetlist $file] 0] devices] {
        list [dict get $device letter] [dict get $device nodes] [dict get $device model] [dict get $device params]
    }
} -result {{x {a b c d} sky130_fd_pr__nfet_g5v0d10v5 {w 6 l 1}} {m {a b c d} nch {w 2u l 1u}} {c {a b} {} {}} {r {a b} rmodel {w 1}}}

test route.read.numbers {lengths in um from um or metres, counts that must be whole, and the scale factors} -body {
    list [lmap v {6 6u 6e-06 0.825 9.64 6um 1.0} {ft::SpiceLength $v}] \
        [lmap v {0 -1 x 'W*2'} {ft::SpiceLength $v}] \
        [lmap v {1 8 2.0 1.5 0 x} {ft::SpiceCount $v}] \
        [lmap v {1meg 2k 3m 4mil 5p} {ft::SpiceNumber $v}]
} -result {{6 6 6 0.825 9.64 6 1} {{} {} {} {}} {1 8 2 {} {} {}} {1000000.0 2000.0 0.003 0.0001016 5e-12}}

test route.read.control {an ngspice .control block, a title-less bench around the subcircuit and comments after ';' are no circuit} -setup {
    set dir [scratch control]
    set file [file join $dir bench.spice]
    set lines [case_lines route_user.spice]
    set h [open $file w]
    puts $h "Vdd vdd 0 3.3 ; the supply\nXamp vdd 0 a b c d amp_fc2"
    puts $h [join $lines \n]
    puts $h ".control\nlet gain = v(out) / v(inp)\nprint gain\n.endc\n.end"
    close $h
} -body {
    set subckts [ft::ReadNetlist $file]
    list [llength $subckts] [dict get [lindex $subckts 0] name] [llength [dict get [lindex $subckts 0] devices]]
} -result {1 amp_fc2 22}

test route.read.missing {a netlist that does not exist is an error naming it} -body {
    failure { ft::ReadNetlist [file join [tcltest::temporaryDirectory] route no_such.spice] }
} -match glob -result {cannot read the netlist *no_such.spice}

# Each garbled netlist: {line text} replacing lines of route_user.spice, the line that the
# error must name, and what it must say.
set garbled {
    quote     {3 {XMinp_a[7] x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 ad='int((nf+1)/2)}}
              3 {*a quote or brace is not closed*}
    plus      {1 {+ W=6}}
              1 {*a continuation line (+) with no line before it}
    ends      {2 {.ends}}
              2 {*.ends without a .subckt before it}
    noends    {34 {}}
              2 {*subcircuit amp_fc2 has no .ends}
    mos       {21 {MMld_a x x vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4}}
              21 {*MMld_a is a MOS with 3 nodes*}
    call      {21 {XMld_a L=2 W=4}}
              21 {*XMld_a calls a subcircuit with no node or no subcircuit name}
    capacitor {24 {Cc a}}
              24 {*Cc needs two nodes and a value or a model}
    start     {22 {4MLD_b out1 x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4}}
              22 {*does not read as SPICE*}
    trailing  {23 {XMld_c out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=1 mult}}
              23 {*'mult' follows the parameters of XMld_c without a name (key=value)}
    parameter {23 {XMld_c out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 2w=8}}
              23 {*'2w=8' is no parameter of XMld_c (key=value)}
    twice     {22 {XMld_a out1 x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4}}
              22 {*a second instance named XMld_a (the first is on line 21)}
    nested    {25 {.subckt inner a b}}
              25 {*a .subckt inside subcircuit amp_fc2 (line 2), which is not read}
    defined   {34 ".ends\n.subckt AMP_FC2 a\n.ends"}
              35 {*subcircuit AMP_FC2 is defined twice (lines 2 and 35)}
    noname    {2 {.subckt}}
              2 {*.subckt names no subcircuit}
}
foreach {name changes number pattern} $garbled {
    test route.read.garbled.$name "a garbled netlist ($name) is an error naming the file and the line" -setup {
        set file [edited route_user.spice [file join [scratch garbled_$name] garbled.spice] $changes]
    } -body {
        set msg [failure { ft::ReadNetlist $file }]
        list [string match "$file, line $number: *" $msg] [string match $pattern $msg] $msg
    } -match glob -result {1 1 *}
}

# THE BINDING RULE

test route.owner.names {a device belongs to the longest placed name that equals its base name or is followed in it by '_', whatever the order of the names} -body {
    lmap names {{inp ld ld_out cc rz ncas_a ncas_b} {ncas_b ncas_a rz cc ld_out ld inp}} {
        lmap device {XMinp_a[31] XMinp_b XCc[46] XRz[1] XMld_out[3] XMld_ref[2] XMncas_a[2] XMncas_b XMINP_A[0] Minp_a Ccc[1]} {
            ft::Owner $device $names
        }
    }
} -result {{inp inp cc rz ld_out ld ncas_a ncas_b inp inp cc} {inp inp cc rz ld_out ld ncas_a ncas_b inp inp cc}}

test route.owner.boundary {a base name that runs on without '_' (XMldx, XMinpa) or is shorter (XMl) binds to nothing; without ld_out, XMld_out binds to ld} -body {
    list [lmap device {XMldx[0] XMinpa XMl XMfold_a Xld_out} {ft::Owner $device {inp ld ld_out}}] \
        [ft::Owner {XMld_out[0]} {inp ld}]
} -result {{{} {} {} {} ld_out} ld}

test route.bind.user {the user's four primitives bind to the project's netlist: each device, the pair's A and B in netlist order, the mirror's d1 d2 d3, and each terminal's net} -setup {
    home route_home
    ft::place [user4] -cell rb_user
} -body {
    set binding [bind rb_user [file join $cases route_user.spice]]
    list [dict get $binding subckt] [bound $binding] \
        [lmap name {inp ld cc rz} {dict get $binding primitives $name terminals}]
} -cleanup {
    drop4 rb_user
} -result {amp_fc2 {inp {{A XMinp_a} {B XMinp_b}} ld {{d1 XMld_a} {d2 XMld_b} {d3 XMld_c}} cc {{top XCc}} rz {{rz XRz}}} {{da x ga inp s tail b vss db out1 gb inn} {d1 x g x s vdd b vdd d2 out1 d3 out} {top nz bottom out} {p out1 m nz}}}

test route.bind.ld_out {XMld_out binds to ld_out, not to ld, when both are placed, in either order; XMld_a ... to ld} -setup {
    home route_home
    ft::mirror ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    ft::mirror ld_out -dev pfet_g5v0d10v5 -w 6 -l 1 -ratio 2 -dummies 1
    ft::place {ld ld_out} -cell rb_ldout
    ft::place {ld_out ld} -cell rb_outld
} -body {
    list [bound [bind rb_ldout [file join $cases route_ld.spice]]] [bound [bind rb_outld [file join $cases route_ld.spice]]]
} -cleanup {
    drop rb_ldout rb_outld ld ld_out
} -result {{ld {{d1 XMld_a} {d2 XMld_b} {d3 XMld_c}} ld_out {{d1 XMld_out}}} {ld_out {{d1 XMld_out}} ld {{d1 XMld_a} {d2 XMld_b} {d3 XMld_c}}}}

test route.bind.ld_alone {without ld_out placed, XMld_out goes to ld, which then differs: the error names ld and both sides, and the subcircuit} -setup {
    home route_home
    ft::mirror ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    ft::place {ld} -cell rb_ldalone
    set before [cells]
} -body {
    set msg [failure { ft::route -netlist [file join $cases route_ld.spice] }]
    list [string match "ft::route: the placement rb_ldalone does not match subcircuit ld_load of *route_ld.spice, so nothing is routed:\n  ld (mirror): the layout has d1 (pfet_g5v0d10v5, W 4 um, L 2 um), d2 (pfet_g5v0d10v5, W 4 um, L 2 um), d3 (pfet_g5v0d10v5, W 8 um, L 2 um); the netlist has XMld_a (pfet_g5v0d10v5, W 4 um, L 2 um), XMld_b (pfet_g5v0d10v5, W 4 um, L 2 um), XMld_c (pfet_g5v0d10v5, W 8 um, L 2 um), XMld_out (pfet_g5v0d10v5, W 12 um, L 1 um)" $msg] \
        [expr {[cells] eq $before}] $msg
} -cleanup {
    drop rb_ldalone ld
} -match glob -result {1 1 *}

test route.bind.single {a single device named exactly like its primitive (XMncas_a[2]) binds to it, and the file's other subcircuit is left} -setup {
    home route_home
    ft::mirror ncas_a -dev nfet_g5v0d10v5 -w 6 -l 1 -ratio 6 -dummies 1
    ft::place {ncas_a} -cell rb_single
} -body {
    set binding [bind rb_single [file join $cases route_ld.spice]]
    list [dict get $binding subckt] [bound $binding] [dict get $binding primitives ncas_a terminals]
} -cleanup {
    drop rb_single ncas_a
} -result {cascode {ncas_a {{d1 XMncas_a}}} {d1 d g vbnc s s b vss}}

test route.bind.stray {a device whose name binds to no placed primitive (XMldx, XMfoo) is a difference of its own, and the rest binds} -setup {
    home route_home
    ft::place [user4] -cell rb_stray
    set file [edited route_user.spice [file join [scratch stray] stray.spice] {
        34 "XMldx out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4\nXMfoo[1] out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4\nXMfoo[0] out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4\n.ends"
    }]
} -body {
    set msg [failure { bind rb_stray $file }]
    set lines [split $msg \n]
    list [llength $lines] [lindex $lines 1]
} -cleanup {
    drop4 rb_stray
} -result {2 {  devices of the netlist that bind to no placed primitive: XMldx (1 instance), XMfoo (2 instances)}}

test route.bind.two {two primitives that differ (inp's fingers, cc's units) are both named, each with the layout's and the netlist's side, and the two that match are not} -setup {
    home route_home
    ft::place [user4] -cell rb_two
    set changes {20 {XMinp_b out1 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=54 nf=9 mult=1 m=1}}
    dict set changes 27 {XCc[0] nz out sky130_fd_pr__cap_mim_m3_1 W=9.64 L=9.64 MF=2 m=2}
    set file [edited route_user.spice [file join [scratch two] two.spice] $changes]
    set before [cells]
} -body {
    set msg [failure { ft::route -netlist $file }]
    set lines [lrange [split $msg \n] 1 end]
    list [llength $lines] \
        [lindex $lines 0] [lindex $lines 1] [expr {[cells] eq $before}]
} -cleanup {
    drop4 rb_two
} -result {2 {  inp (pair): the layout has A (nfet_g5v0d10v5, 8 fingers of W 6 um, L 1 um), B (nfet_g5v0d10v5, 8 fingers of W 6 um, L 1 um); the netlist has XMinp_a (nfet_g5v0d10v5, 8 fingers of W 6 um, L 1 um), XMinp_b (nfet_g5v0d10v5, 9 fingers of W 6 um, L 1 um)} {  cc (caparray): the layout has top (cap_mim_m3_1, 4 units of W 9.64 um, L 9.64 um); the netlist has XCc (cap_mim_m3_1, 5 units of W 9.64 um, L 9.64 um)} 1}

test route.bind.pair_order {a pair's A is the device that the netlist names first: inp_b before inp_a makes inp_b A} -setup {
    home route_home
    ft::place [user4] -cell rb_order
    set lines [case_lines route_user.spice]
    set changes [dict create 3 "[lindex $lines 19]\n[lindex $lines 2]" 20 {}]
    set file [edited route_user.spice [file join [scratch pair_order] order.spice] $changes]
} -body {
    set binding [bind rb_order $file]
    list [dict get [bound $binding] inp] [dict get $binding primitives inp terminals]
} -cleanup {
    drop4 rb_order
} -result {{{A XMinp_b} {B XMinp_a}} {da out1 ga inn s tail b vss db x gb inp}}

# ld is 1:1:2 of W 4: d1 and d2 4 um wide, d3 8 um. Lines 21, 22, 23 of route_user.spice are
# XMld_a (4), XMld_b (4) and XMld_c (8).
foreach {name order expected} {
    wide_last   {21 22 23} {{d1 XMld_a} {d2 XMld_b} {d3 XMld_c}}
    wide_first  {23 21 22} {{d1 XMld_a} {d2 XMld_b} {d3 XMld_c}}
    wide_middle {21 23 22} {{d1 XMld_a} {d2 XMld_b} {d3 XMld_c}}
    equal_swap  {22 21 23} {{d1 XMld_b} {d2 XMld_a} {d3 XMld_c}}
    equal_last  {23 22 21} {{d1 XMld_b} {d2 XMld_a} {d3 XMld_c}}
} {
    test route.bind.mirror_order.$name "a mirror's devices bind by width, equal widths in netlist order (lines $order)" -setup {
        home route_home
        ft::place [user4] -cell rb_mo_$name
        set lines [case_lines route_user.spice]
        set changes {}
        foreach at {21 22 23} from $order {
            dict set changes $at [lindex $lines $from-1]
        }
        set file [edited route_user.spice [file join [scratch mirror_$name] mirror.spice] $changes]
    } -body {
        dict get [bound [bind rb_mo_$name $file]] ld
    } -cleanup {
        drop4 rb_mo_$name
    } -result $expected
}

# A value of one device just past the layout's, and just inside it, in both directions.
foreach {name line text differs} {
    width_up      23 {XMld_c out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8.0001} ld
    width_down    23 {XMld_c out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=7.9999} ld
    width_same    23 {XMld_c out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2u W=8e-6} {}
    length_up     21 {XMld_a x x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2.0001 W=4} ld
    length_down   21 {XMld_a x x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.9999 W=4} ld
    kind          22 {XMld_b out1 x vdd vdd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4} ld
    finger_w      20 {XMinp_b out1 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=48 nf=4 m=2} inp
    fingers_same  20 {XMinp_b out1 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=24 nf=4 mult=2 m=2} {}
    unit_w        25 {XCc[2] nz out sky130_fd_pr__cap_mim_m3_1 W=9.65 L=9.64 MF=1 m=1} cc
    segment_l     30 {XRz[3] r2 r3 vss sky130_fd_pr__res_xhigh_po W=1 L=0.826} rz
    segment_w     30 {XRz[3] r2 r3 vss sky130_fd_pr__res_xhigh_po W=0.99 L=0.825} rz
} {
    test route.bind.value.$name "a device's value ($name) past the layout's is a difference naming [expr {$differs eq "" ? "no primitive" : $differs}]" -setup {
        home route_home
        ft::place [user4] -cell rb_v_$name
        set file [edited route_user.spice [file join [scratch value_$name] value.spice] [list $line $text]]
    } -body {
        set msg [failure { bind rb_v_$name $file }]
        set named {}
        foreach row [lrange [split $msg \n] 1 end] {
            regexp {^  (\S+) } $row -> primitive
            lappend named $primitive
        }
        set named
    } -cleanup {
        drop4 rb_v_$name
    } -result $differs
}

test route.bind.problems {a multiplier that disagrees (m and mult), a W that is no number and a missing L are named with their lines} -setup {
    home route_home
    ft::place [user4] -cell rb_problems
    set changes {}
    dict set changes 20 {XMinp_b out1 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=48 nf=8 mult=1 m=2}
    dict set changes 21 {XMld_a x x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W='wld'}
    dict set changes 26 {XCc[1] nz out sky130_fd_pr__cap_mim_m3_1 W=9.64 MF=1 m=1}
    set file [edited route_user.spice [file join [scratch problems] problems.spice] $changes]
} -body {
    set msg [failure { bind rb_problems $file }]
    list [string match "*XMinp_b (line 20) has multipliers that differ (m=2, mult=1)*" $msg] \
        [string match "*XMld_a (line 21) has W='wld', which is no length*" $msg] \
        [string match "*XCc\\\[1\\\] (line 26) has no L*" $msg] [llength [split $msg \n]]
} -cleanup {
    drop4 rb_problems
} -result {1 1 1 4}

test route.bind.shared {the instances of one device must share their nodes: one finger of XMinp_a on another drain is named} -setup {
    home route_home
    ft::place [user4] -cell rb_shared
    set file [edited route_user.spice [file join [scratch shared] shared.spice] \
        {5 {XMinp_a[6] y inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1}}]
} -body {
    failure { bind rb_shared $file }
} -cleanup {
    drop4 rb_shared
} -match glob -result {*inp (pair): the layout has *(the instances of XMinp_a do not share their nodes)}

test route.bind.gate {a mirror's devices share one gate: a second gate net is named with both devices} -setup {
    home route_home
    ft::place [user4] -cell rb_gate
    set file [edited route_user.spice [file join [scratch gate] gate.spice] \
        {22 {XMld_b out1 y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4}}]
} -body {
    lindex [split [failure { bind rb_gate $file }] \n] 1
} -cleanup {
    drop4 rb_gate
} -result {  ld (mirror): g takes x (XMld_a) and y (XMld_b)}

test route.bind.join {rz of 6 segments in series against 6 in parallel, and against a chain that forks, names rz} -setup {
    home route_home
    ft::place [user4] -cell rb_join
    set parallel {}
    foreach line {28 29 30 31 32 33} index {5 4 3 2 1 0} {
        dict set parallel $line "XRz\[$index\] out1 nz vss sky130_fd_pr__res_xhigh_po W=1 L=0.825"
    }
    set a [edited route_user.spice [file join [scratch join_parallel] join.spice] $parallel]
    set b [edited route_user.spice [file join [scratch join_fork] join.spice] \
        {31 {XRz[2] r2 r4 vss sky130_fd_pr__res_xhigh_po W=1 L=0.825}}]
} -body {
    lmap file [list $a $b] {lindex [split [failure { bind rb_join $file }] \n] 1}
} -cleanup {
    drop4 rb_join
} -result {{  rz (resarray): the layout has rz (res_xhigh_po, 6 segments of W 1 um, L 0.825 um, in series); the netlist has XRz (res_xhigh_po, 6 segments of W 1 um, L 0.825 um, in parallel)} {  rz (resarray): the layout has rz (res_xhigh_po, 6 segments of W 1 um, L 0.825 um, in series); the netlist has XRz (res_xhigh_po, 6 segments of W 1 um, L 0.825 um, joined neither in series nor in parallel)}}

test route.bind.inner {an inner net of rz's chain that another device reaches cannot be wired to it, and is named} -setup {
    home route_home
    ft::place [user4] -cell rb_inner
    set file [edited route_user.spice [file join [scratch inner] inner.spice] \
        {23 {XMld_c r3 x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8}}]
} -body {
    lindex [split [failure { bind rb_inner $file }] \n] 1
} -cleanup {
    drop4 rb_inner
} -result {  rz (resarray): its inner net r3 also reaches XMld_c}

test route.bind.port {a port of the subcircuit that no terminal of a placed primitive reaches is named} -setup {
    home route_home
    ft::place [user4] -cell rb_port
    set file [edited route_user.spice [file join [scratch port] port.spice] {2 {.subckt amp_fc2 vdd vss inp inn tail out ibias}}]
    set before [cells]
} -body {
    list [lindex [split [failure { ft::route -netlist $file }] \n] 1] [expr {[cells] eq $before}]
} -cleanup {
    drop4 rb_port
} -result {{  port ibias of amp_fc2 is reached by no terminal of a placed primitive} 1}

test route.bind.amp {every primitive of sizes_sky130.json, placed, binds to the amplifier's netlist: every device of the subcircuit, ld and ld_out apart, each in the order of its call; from the project's root the default netlist_path finds that netlist alone} -setup {
    home route_home
    set netlist [amp_netlist]
    set h [open [file join $root designs amp_fc2 sizing sizes_sky130.json]]
    set sizes [json::json2dict [read $h]]
    close $h
    set names {}
    set expected {}
    dict for {primitive entry} [dict get $sizes primitives] {
        set call [dict get $entry call]
        ft::[lindex $call 0] $primitive {*}[lrange $call 1 end]
        lappend names $primitive
        set roles [expr {[lindex $call 0] eq "pair" ? {A B} : [lmap d [dict get $entry devices] {string cat d [incr i]}]}]
        unset -nocomplain i
        lappend expected $primitive [lmap role $roles device [dict get $entry devices] {list $role XM$device}]
    }
    foreach array {cc rz} {
        set call [dict get $sizes arrays $array call]
        ft::[lindex $call 0] $array {*}[lrange $call 1 end]
        lappend names $array
    }
    lappend expected cc {{top XCc}} rz {{rz XRz}}
    ft::place $names -cell rb_amp
} -body {
    set binding [bind rb_amp $netlist]
    set instances 0
    dict for {name entry} [dict get $binding primitives] {
        foreach {device group} [dict get $entry devices] {
            incr instances [llength [dict get $group instances]]
        }
    }
    set all [llength [dict get [lindex [ft::ReadNetlist $netlist] 0] devices]]
    set here [pwd]
    cd $root
    set found [dict get [ft::RouteBinding [ft::Kit test] rb_amp ""] file]
    cd $here
    list [expr {[bound $binding] eq $expected}] [expr {$instances == $all}] $all [llength $names] \
        [dict get $binding primitives ld_out terminals] [lsort [dict keys [dict get $binding nets]]] $found
} -cleanup {
    cd $here
    drop rb_amp {*}$names
} -result {1 1 399 17 {d1 out g vbl s vdd b vdd} {fa fb ibias inn inp mir nz out out1 sa sb tail vbl vbnc vbp vbpc vdd vlevel vrep vss} build/sky130A/netlist/amp_fc2.spice}

# THE SEARCH

# A scratch folder NAME holding the netlists FILES ({name text} ...).
proc folder {name files} {
    set dir [scratch $name]
    foreach {file text} $files {
        set h [open [file join $dir $file] w]
        puts $h $text
        close $h
    }
    return $dir
}

proc user_text {} { join [case_lines route_user.spice] \n }

# route_user.spice with its arrays left out: it covers inp and ld only.
proc partial_text {} {
    join [lmap line [case_lines route_user.spice] {expr {[regexp {^X[CR]} $line] ? [continue] : $line}}] \n
}

test route.search.one {without -netlist the one subcircuit on netlist_path that covers the placement is bound; a partial one beside it is left} -setup {
    home route_home
    ft::place [user4] -cell rb_search
    set saved [ft::config netlist_path]
    set dir [folder search_one [list a.spice [partial_text] b.sp [string map {amp_fc2 amp_user} [user_text]]]]
    ft::config netlist_path [list $dir [file join $dir missing]]
} -body {
    set binding [ft::RouteBinding [ft::Kit test] rb_search ""]
    list [dict get $binding subckt] [file tail [dict get $binding file]]
} -cleanup {
    ft::config netlist_path $saved
    drop4 rb_search
} -result {amp_user b.sp}

test route.search.none {no subcircuit covering the placement is an error that lists the folders searched and every subcircuit found, with what it lacks} -setup {
    home route_home
    ft::place [user4] -cell rb_none
    set saved [ft::config netlist_path]
    set dir [folder search_none [list a.spice [partial_text] notes.txt [user_text]]]
    ft::config netlist_path [list $dir [file join $dir missing]]
    set before [cells]
} -body {
    set msg [failure { ft::route }]
    list [string match "ft::route: no subcircuit on netlist_path ($dir, $dir/missing (no such folder)) covers the placed\
                        primitives inp, ld, cc, rz; found $dir/a.spice: amp_fc2 (12 devices, none of cc, rz); give the\
                        netlist with -netlist FILE" $msg] [expr {[cells] eq $before}] $msg
} -cleanup {
    ft::config netlist_path $saved
    drop4 rb_none
} -match glob -result {1 1 *}

test route.search.empty {netlist_path with no netlist in it says that it found no subcircuit, and names the files it reads} -setup {
    home route_home
    ft::place [user4] -cell rb_empty
    set saved [ft::config netlist_path]
    set dir [folder search_empty {}]
    ft::config netlist_path [list $dir]
} -body {
    failure { ft::route }
} -cleanup {
    ft::config netlist_path $saved
    drop4 rb_empty
} -match glob -result {ft::route: no subcircuit on netlist_path (*search_empty) covers the placed primitives inp, ld, cc, rz; found no subcircuit in *.spice, *.sp, *.cir, *.spi; give the netlist with -netlist FILE}

test route.search.two {two subcircuits that cover the placement, in two files or in one, are an error that lists them} -setup {
    home route_home
    ft::place [user4] -cell rb_two_found
    set saved [ft::config netlist_path]
    set dir [folder search_two [list a.spice [user_text] b.cir [string map {amp_fc2 amp_copy} [user_text]]]]
    set one [folder search_two_one [list ab.spice "[user_text]\n[string map {amp_fc2 amp_copy} [user_text]]"]]
    ft::config netlist_path [list $dir]
    set before [cells]
} -body {
    list [failure { ft::route }] [failure { ft::route -netlist [file join $one ab.spice] }] [expr {[cells] eq $before}]
} -cleanup {
    ft::config netlist_path $saved
    drop4 rb_two_found
} -match glob -result {{ft::route: 2 subcircuits on netlist_path (*search_two) cover the placed primitives inp, ld, cc, rz: *search_two/a.spice: amp_fc2; *search_two/b.cir: amp_copy; give the one to route with -netlist FILE} {ft::route: 2 subcircuits of *ab.spice cover the placed primitives inp, ld, cc, rz: amp_fc2, amp_copy; give a file that holds one of them} 1}

test route.search.nofile {-netlist with a file that holds no covering subcircuit lists what it holds} -setup {
    home route_home
    ft::place [user4] -cell rb_nofile
    set dir [folder search_nofile [list a.spice [partial_text]]]
} -body {
    failure { ft::route -netlist [file join $dir a.spice] }
} -cleanup {
    drop4 rb_nofile
} -match glob -result {ft::route: no subcircuit of *a.spice covers the placed primitives inp, ld, cc, rz; it holds amp_fc2 (12 devices, none of cc, rz)}

test route.search.garbled {a garbled netlist on netlist_path stops the search with its file and line} -setup {
    home route_home
    ft::place [user4] -cell rb_sgarbled
    set saved [ft::config netlist_path]
    set dir [folder search_garbled [list a.spice [user_text] z.spice ".subckt broken a b\nXMone a\n.ends"]]
    ft::config netlist_path [list $dir]
} -body {
    failure { ft::route }
} -cleanup {
    ft::config netlist_path $saved
    drop4 rb_sgarbled
} -match glob -result {ft::route: *search_garbled/z.spice, line 2: XMone calls a subcircuit with no node or no subcircuit name}

test route.search.missing {-netlist with a file that does not exist names it} -setup {
    home route_home
    ft::place [user4] -cell rb_smissing
} -body {
    failure { ft::route -netlist no_such_netlist.spice }
} -cleanup {
    drop4 rb_smissing
} -result {ft::route: cannot read the netlist no_such_netlist.spice}

test route.search.default {the default netlist_path finds a netlist in build/<kit>/netlist under the current folder} -setup {
    home route_home
    ft::place [user4] -cell rb_default
    set saved [ft::config netlist_path]
    set dir [scratch search_default]
    copied route_user.spice [file join $dir build sky130A netlist amp_fc2.spice]
    set here [pwd]
    cd $dir
} -body {
    set binding [ft::RouteBinding [ft::Kit test] rb_default ""]
    list $saved [dict get $binding file]
} -cleanup {
    cd $here
    drop4 rb_default
} -result {{. build/<kit>/netlist} build/sky130A/netlist/amp_fc2.spice}

# FT::CONFIG

test route.config.default {netlist_path defaults to the current folder and build/<kit>/netlist} -body {
    ft::config netlist_path
} -result {. build/<kit>/netlist}

test route.config.set {a value set is given back, and kept until set again} -setup {
    set saved [ft::config netlist_path]
} -body {
    list [ft::config netlist_path {netlists {build/<kit>/netlist}}] [ft::config netlist_path]
} -cleanup {
    ft::config netlist_path $saved
} -result {{netlists {build/<kit>/netlist}} {netlists {build/<kit>/netlist}}}

test route.config.bad {an unknown key, a value that is no list or an empty one, and a wrong count of words are errors that keep the value} -setup {
    set saved [ft::config netlist_path]
} -body {
    list [failure { ft::config netlists }] [failure { ft::config netlist_path {a "b} }] \
        [failure { ft::config netlist_path {} }] [failure { ft::config netlist_path {a {}} }] \
        [failure { ft::config }] [failure { ft::config netlist_path a b }] [expr {[ft::config netlist_path] eq $saved}]
} -result {{ft::config: unknown key 'netlists'; keys: netlist_path} {ft::config: netlist_path must be a Tcl list of one folder or more, not 'a "b'} {ft::config: netlist_path must be a Tcl list of one folder or more, not ''} {ft::config: netlist_path holds an empty folder name: 'a {}'} {ft::config: usage: ft::config KEY ?VALUE?; keys: netlist_path} {ft::config: usage: ft::config KEY ?VALUE?; keys: netlist_path} 1}

# FT::ROUTE

test route.bad.noplace {ft::route before ft::place is an error that asks for ft::place, and leaves the cells as they were} -setup {
    home route_home
    user4
    set before [cells]
} -body {
    list [failure { ft::route -netlist [file join $cases route_user.spice] }] [expr {[cells] eq $before}]
} -cleanup {
    drop4
} -result {{ft::route: no placement is in memory; place the primitives first (ft::place LIST), then route} 1}

test route.bad.nokit {ft::route before ft::kit asks for ft::kit} -setup {
    set saved $::ft::kit
    set ::ft::kit {}
} -body {
    failure { ft::route }
} -cleanup {
    set ::ft::kit $saved
} -result {ft::route: no kit is loaded; run ft::kit sky130A (or ihp-sg13g2) first}

test route.bad.options {an unknown option, a missing value and an option given twice are errors naming the option} -body {
    list [failure { ft::route -net a.spice }] [failure { ft::route -netlist }] \
        [failure { ft::route -netlist a.spice -netlist b.spice }] [failure { ft::route a.spice }]
} -result {{ft::route: unknown option '-net'; allowed: -netlist, -cell} {ft::route: option -netlist has no value} {ft::route: option -netlist is given twice (a.spice and b.spice)} {ft::route: unknown option 'a.spice'; allowed: -netlist, -cell}}

test route.bad.cell {-cell naming no cell, or a cell that is no placement, is an error naming it} -setup {
    home route_home
    user4
} -body {
    list [failure { ft::route -cell rb_nowhere }] [failure { ft::route -cell inp }]
} -cleanup {
    drop4
} -result {{ft::route: -cell names rb_nowhere, which is not in memory; place the primitives first (ft::place LIST -cell rb_nowhere)} {ft::route: inp is no placement (it has no ft_blocks); place the primitives with ft::place LIST}}

test route.bad.placements {two placements in memory without -cell are an error naming both; -cell picks one} -setup {
    home route_home
    ft::place [user4] -cell rb_first
    ft::place {inp ld cc rz} -cell rb_second
} -body {
    list [failure { ft::route -netlist [file join $cases route_user.spice] }] \
        [ft::route -cell rb_second -netlist [file join $cases route_user.spice]]
} -cleanup {
    drop4 rb_first rb_second
} -result {{ft::route: 2 placements are in memory (rb_first, rb_second); name the one to route with -cell NAME} rb_second}

test route.bad.record {a placed primitive whose kit entry is gone, or that lacks a property that binding reads, is named} -setup {
    home route_home
    ft::place [user4] -cell rb_record
    set saved $::ft::kit
} -body {
    dict unset ::ft::kit units cap_mim_m3_1
    set a [failure { ft::route -netlist [file join $cases route_user.spice] }]
    set ::ft::kit $saved
    dict unset ::ft::kit segments res_xhigh_po_w1 length
    set b [failure { ft::route -netlist [file join $cases route_user.spice] }]
    set ::ft::kit $saved
    load rz
    property ft_join ""
    load route_home
    list $a $b [failure { ft::route -netlist [file join $cases route_user.spice] }]
} -cleanup {
    set ::ft::kit $saved
    drop4 rb_record
} -match glob -result {{ft::route: primitive cc names unit cap_mim_m3_1, which kit sky130A does not have} {ft::route: primitive rz: kit sky130A gives no length for segments res_xhigh_po_w1 in *kit.tcl} {ft::route: primitive rz (resarray) has no property ft_join}}

test route.wire.done {after a binding without a difference, ft::route wires every net of the subcircuit into the placement and returns it} -setup {
    home route_home
    ft::place [user4] -cell rb_wire
} -body {
    set top [ft::route -netlist [file join $cases route_user.spice]]
    load rb_wire
    set wired [lsort [dict keys [property ft_wire]]]
    load route_home
    list $top $wired
} -cleanup {
    drop4 rb_wire
} -result {rb_wire {inn inp nz out out1 tail vdd vss x}}

test route.help {ft::help lists ft::route and ft::config} -body {
    set text [ft::help]
    list [regexp {usage: ft::route \?-netlist FILE\? \?-cell NAME\?} $text] [regexp {usage: ft::config KEY \?VALUE\?} $text] \
        [regexp {\n    netlist_path } $text]
} -result {1 1 1}

test route.export {namespace import ft::* brings ft::config but keeps Magic's own route} -setup {
    set before [namespace origin ::route]
} -body {
    namespace eval ::route_import { namespace import ::ft::* }
    list [namespace origin ::route_import::config] [expr {[info commands ::route_import::route] eq ""}] \
        [expr {[namespace origin ::route] eq $before && $before ne "::ft::route"}]
} -cleanup {
    namespace delete ::route_import
} -result {::ft::config 1 1}

# THE USER'S LINES

# The user's lines: the README's block "Using the package", from `package require` on.
proc user_lines {} {
    global root
    set h [open [file join $root README.md]]
    set text [read $h]
    close $h
    if {![regexp {## Using the package[^\n]*\n(.*?)\n## } $text -> section]} {
        error "README.md has no section 'Using the package'"
    }
    set lines {}
    set on 0
    foreach line [split $section \n] {
        if {[regexp {^    package require fathomtile} $line]} { set on 1 }
        if {$on && [regexp {^    (\S.*)$} $line -> code]} { lappend lines $code }
        if {$on && ![regexp {^    } $line]} break
    }
    return $lines
}

# The user's lines run in a fresh magic in folder DIR, each in turn; the first that fails stops
# the run. Returns the lines that the run prints: 'stop LINE' and 'error MESSAGE' then (the
# message's lines each as 'error LINE'), or 'whole' when every line ran, the lines of ft::check,
# and 'file NAME' for each file that ft::write left in build/sky130A.
proc run_user {dir} {
    set script [file join $dir user.tcl]
    set h [open $script w]
    puts $h "set lines [list [user_lines]]"
    puts $h {
        set stopped ""
        foreach line $lines {
            if {[catch {uplevel #0 $line} msg]} {
                puts "stop $line"
                foreach part [split $msg \n] { puts "error $part" }
                set stopped 1
                break
            }
        }
        if {$stopped eq ""} { puts whole }
        foreach f [lsort [glob -nocomplain -types f -directory build/sky130A *]] { puts "file [file tail $f]" }
        exit 0
    }
    close $h
    set here [pwd]
    cd $dir
    catch {exec magic -dnull -noconsole $script </dev/null 2>@1} output
    cd $here
    return [lmap line [split $output \n] {expr {[regexp {^(stop|error|whole|file|ft::check|ft::route:) } $line] || $line eq "whole" ? $line : [continue]}}]
}

test route.user.lines {the README's block holds the user's nine lines, ft::route without -netlist among them} -body {
    set lines [user_lines]
    list [llength $lines] [lindex $lines 7]
} -result {9 {ft::place {inp ld cc rz}; ft::route; ft::check amp_fc2}}

test route.user.whole {the user's nine lines with the project's netlist in their folder run whole: ft::check passes and ft::write leaves the GDS, LEF and netlist} -setup {
    set dir [scratch user_whole]
    copied route_user.spice [file join $dir amp_fc2.spice]
} -body {
    set out [run_user $dir]
    list [expr {"whole" in $out}] [expr {"ft::check amp_fc2: PASS" in $out}] \
        [lmap f {amp_fc2.gds amp_fc2.lef amp_fc2.spice} {expr {"file $f" in $out}}]
} -cleanup {
    file delete -force $dir
} -result {1 1 {1 1 1}}

test route.user.routed {the user's nine lines with the project's netlist in their folder bind and wire at ft::route, which prints each net's length and layer count} -setup {
    set dir [scratch user_routed]
    copied route_user.spice [file join $dir amp_fc2.spice]
} -body {
    set out [run_user $dir]
    set nets [lmap line $out {expr {[regexp {^ft::route: net (\S+): [0-9.]+ um on [0-9]+ layers$} $line -> net] ? $net : [continue]}}]
    list [expr {"whole" in $out}] [lsort $nets]
} -cleanup {
    file delete -force $dir
} -result {1 {inn inp nz out out1 tail vdd vss x}}

test route.user.amp {the user's nine lines against the amplifier's own netlist (in build/sky130A/netlist) fail at ft::route, naming inp, ld, cc and rz with both sides} -setup {
    set dir [scratch user_amp]
    set netlist [amp_netlist]
    file mkdir [file join $dir build sky130A netlist]
    file copy $netlist [file join $dir build sky130A netlist amp_fc2.spice]
} -body {
    set out [run_user $dir]
    set named {}
    foreach line $out {
        if {[regexp {^error   (\S+) \((\w+)\): the layout has (.*); the netlist has (.*)$} $line -> name kind layout netlist]} {
            lappend named $name
        }
    }
    list [lindex $out 0] [lindex $out 1] $named \
        [expr {[lsearch -glob $out "error   inp (pair): the layout has A (nfet_g5v0d10v5, 8 fingers of W 6 um, L 1 um), *; the netlist has XMinp_a (nfet_g5v0d10v5, 32 fingers of W 6 um, L 1 um), *"] >= 0}] \
        [expr {[lsearch -glob $out "error   cc (caparray): the layout has top (cap_mim_m3_1, 4 units of *; the netlist has XCc (cap_mim_m3_1, 47 units of *"] >= 0}] \
        [expr {[lsearch -glob $out "error   rz (resarray): * 6 segments of * in series); the netlist has XRz (res_xhigh_po, 2 segments of * in parallel)"] >= 0}] \
        [expr {[lsearch -glob $out "error   ld (mirror): * XMld_out (pfet_g5v0d10v5, W 240 um, L 1 um)*"] >= 0}]
} -cleanup {
    file delete -force $dir
} -result {{stop ft::place {inp ld cc rz}; ft::route; ft::check amp_fc2} {error ft::route: the placement ft_placed does not match subcircuit amp_fc2 of build/sky130A/netlist/amp_fc2.spice, so nothing is routed:} {inp ld cc rz} 1 1 1 1}

file delete -force [file join [tcltest::temporaryDirectory] route]
