# kit: sky130A
# The gallery's pair bench against a second simulation: its gm against ngspice's operating point
# of one device, and its offset against one planted at the gate of device A (sense and scale).
# The bench runs on the schematic with the kit's typical models, outside signoff.
set root [file normalize [file join [file dirname [info script]] .. ..]]

# Runs designs/gallery/benches/pair_offset.sp with models, schematic and vdd = 3.3 V, and after
# its control lines an operating point that prints device A's gm; with PLANT, device A's gate
# sits 1 mV above the bench's ga. Returns the "name = value" pairs that ngspice printed.
proc runbench {{plant 0} {schematic ""}} {
    global root env
    if {$schematic eq ""} { set schematic [file join $root designs gallery pair_abba.spice] }
    set h [open [file join $root designs gallery benches pair_offset.sp]]
    set deck [read $h]
    close $h
    set lines [split $deck \n]
    # Drop the title line and the closing .end; the wrapper writes its own.
    set body [join [lrange $lines 1 end] \n]
    regsub -line {^\.end\s*$} $body {} body
    if {$plant} {
        regsub {Xdut da db ga gb s 0 pair_abba} $body "Xdut da db gai gb s 0 pair_abba\nVplant gai ga 1m" body
    }
    set more {op
let gm_op_us = 1e6 * @m.xdut.xa.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo "gm_op_us = $&gm_op_us"
.endc}
    set body [string map [list .endc $more] $body]
    set d [file join [tcltest::temporaryDirectory] bench]
    file mkdir $d
    set f [file join $d bench.sp]
    set h [open $f w]
    puts $h "* pair bench under test"
    puts $h ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $h ".include $schematic"
    puts $h ".param vdd=3.3"
    puts $h $body
    puts $h ".end"
    close $h
    catch {exec ngspice -b $f 2>@1} out
    set vals {}
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] { dict set vals $k $v }
    foreach k {vos_uv gm_us gm_op_us} {
        if {![dict exists $vals $k] || ![string is double -strict [dict get $vals $k]]} {
            error "ngspice printed no number for $k:\n$out"
        }
    }
    return $vals
}

test bench.gm {the bench's gm is ngspice's operating-point gm of device A, within 2%} -body {
    set v [runbench]
    set r [expr {[dict get $v gm_us] / [dict get $v gm_op_us]}]
    expr {$r > 0.98 && $r < 1.02 ? "ok" : "gm_us [dict get $v gm_us] against op [dict get $v gm_op_us]"}
} -result ok

test bench.vos.zero {on the schematic the pair has no offset (under 0.01 uV)} -body {
    expr {abs([dict get [runbench] vos_uv]) < 0.01}
} -result 1

test bench.vos.planted {1 mV planted on device A's gate reads -1000 uV, within 2%} -body {
    set v [dict get [runbench 1] vos_uv]
    expr {$v < -980 && $v > -1020 ? "ok" : $v}
} -result ok

test bench.garbled {with a schematic that defines no pair_abba the bench gives no figure: an error} -body {
    set f [file join [tcltest::temporaryDirectory] empty.spice]
    set h [open $f w]; puts $h "* no subcircuit here"; close $h
    list [catch {runbench 0 $f} msg] [string match "ngspice printed no number for vos_uv*" $msg]
} -result {1 1}
