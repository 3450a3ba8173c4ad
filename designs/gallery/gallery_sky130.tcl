# The gallery on sky130A: the primitives of the user's example script, each built alone.
# Run by the Makefile, in the folder that takes the .mag files, as
#   magic -dnull -noconsole designs/gallery/gallery_sky130.tcl </dev/null   (TCLLIBPATH=tcl)
if {[catch {
    package require fathomtile
    ft::kit sky130A
    # The user's lines, verbatim:
    ft::pair inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    ft::guardring inp -tap psub
    ft::mirror ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    ft::guardring ld -tap nwell
    # The amplifier's bias diode and tail at their ratio, 2 and 16 fingers of W 6 um, L 2 um.
    # The amplifier's own mirror, snapped to whole units, is twice this and has four more
    # outputs (nb in sizes_sky130.json, -ratio 2:16:8:6:4:6).
    ft::mirror tail -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 1:8 -dummies 2
    ft::guardring tail -tap psub
    # The user's lines, verbatim:
    ft::caparray cc -unit cap_mim_m3_1 -n 4 -centroid
    ft::resarray rz -dev res_xhigh_po -w 1 -segments 6
    # The user's lines end in a block placed and routed against a netlist of the project's own
    # (the pair loaded by the mirror, Rz and Cc in series to the output), named user_example.
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    ft::place {inp ld cc rz} -cell user_example
    ft::route -cell user_example -netlist [file join $root designs gallery user_example.spice]
    # The amplifier's primitives, each built alone from its call in sizes_sky130.json (never
    # retyped) and named amp_<primitive>, in the ring of its device's tap. Its Cc and Rz keep
    # their gallery names cc_amp and rz_amp: Magic refuses to rename a cell to the name that a
    # renamed cell had, so cc and rz cannot be built a second time here.
    package require json
    set h [open [file join $root designs amp_fc2 sizing sizes_sky130.json]]
    set sizes [json::json2dict [read $h]]
    close $h
    set amp_cells {}
    dict for {primitive entry} [dict get $sizes primitives] {
        set call [dict get $entry call]
        ft::[lindex $call 0] amp_$primitive {*}[lrange $call 1 end]
        set tap [dict get [ft::Kit gallery] devices [dict get [lrange $call 1 end] -dev] tap]
        ft::guardring amp_$primitive -tap $tap
        lappend amp_cells amp_$primitive
    }
    foreach {array cell} {cc cc_amp rz rz_amp} {
        set call [dict get $sizes arrays $array call]
        ft::[lindex $call 0] $cell {*}[lrange $call 1 end]
    }
    # Each gallery cell is the primitive under its gallery name, ringed where it has a ring. The
    # leaves stay in the kit; every other cell of each tree (its ring and its via cells) is
    # written to the current folder, children before their parents, each once.
    foreach {built gallery} {inp pair_abba ld mirror_112 tail mirror_tail cc cc4 rz rz6} {
        cellname rename $built $gallery
        if {[cellname list exists $gallery] eq "0"} { error "cannot rename $built to $gallery" }
    }
    set leafdir [file normalize [file join [file dirname [info script]] .. .. kits sky130A leaf]]
    proc tree {cell {seen {}}} {
        foreach child [cellname list children $cell] {
            if {$child ni $seen} { set seen [tree $child $seen] }
        }
        lappend seen $cell
    }
    set saved {}
    foreach gallery [list pair_abba mirror_112 mirror_tail cc4 rz6 cc_amp rz_amp {*}$amp_cells user_example] {
        if {[cellname list exists $gallery] eq "0"} { error "no cell $gallery was built" }
        foreach c [tree $gallery] {
            if {$c in $saved || [file dirname [cellname list filepath $c]] eq $leafdir} continue
            load $c
            save $c
            if {![file readable $c.mag]} { error "Magic wrote no $c.mag" }
            lappend saved $c
        }
    }
    puts "gallery_sky130: saved [join $saved {, }]"
} msg]} {
    puts stderr "gallery_sky130: $msg"
    exit 1
}
exit 0
