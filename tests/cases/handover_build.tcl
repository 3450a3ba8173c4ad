# Builds each call of $FT_CALLS (lines "NAME CALL", CALL a Tcl list as sizes_sky130.json writes
# it) in this magic and writes to $FT_OUT, for each: its ports, the leaves it places and every
# finger that Magic extracts from its flattened copy, or the tiler's error.
#   FT_CALLS=calls FT_OUT=cells magic -dnull -noconsole handover_build.tcl </dev/null
if {[catch {
    package require fathomtile
    ft::kit sky130A
    set in [open $::env(FT_CALLS)]
    set lines [split [string trim [read $in]] \n]
    close $in
    set out [open $::env(FT_OUT) w]

    foreach line $lines {
        lassign $line name call
        if {[catch {ft::[lindex $call 0] $name {*}[lrange $call 1 end]} msg]} {
            puts $out "error $name [string map {\n { }} $msg]"
            continue
        }
        load $name
        puts $out [list cell $name]

        # ports
        # `port N name` prints a warning and returns nothing past the last port.
        set ports {}
        for {set i 1} {$i <= 64} {incr i} {
            set port [port $i name]
            if {$port eq ""} break
            lappend ports $port
        }
        puts $out [list ports {*}$ports]
        # the via cells of the crossings are no leaves
        set leaves [lmap c [cellname list children $name] {expr {[file exists [ft::LeafPath $c]] ? $c : [continue]}}]
        puts $out [list leaves {*}[lsort $leaves]]

        # fingers as extracted
        select top cell
        flatten ${name}_flat
        load ${name}_flat
        extract style ngspice
        extract no all
        extract all
        set h [open ${name}_flat.ext]
        set text [read $h]
        close $h
        set count 0
        foreach record [split $text \n] {
            if {![regexp {^device msubckt (\S+) -?\d+ -?\d+ \S+ \S+ l=(\d+) w=(\d+) "([^"]*)" "([^"]*)" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)"} $record -> model l w bulk gate t1 t2]} continue
            puts $out [list finger $model $gate $t1 $t2 $bulk [ft::Length $w] [ft::Length $l]]
            incr count
        }
        if {!$count} { error "no device extracted from ${name}_flat" }
        puts $out end
        load $name
        cellname delete ${name}_flat -noprompt
    }
    close $out
} msg]} {
    puts stderr "handover_build: $msg"
    exit 1
}
exit 0
