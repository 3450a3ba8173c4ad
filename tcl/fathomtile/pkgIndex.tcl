# Found through TCLLIBPATH (the Makefile sets it to tcl/); the kits are in ../../kits.
package ifneeded fathomtile 0.1 [list apply {{dir} {
    if {[info commands ::magic::tech] eq "" && [info commands tech] eq ""} {
        error "fathomtile runs inside Magic (magic -dnull -noconsole); tclsh has no layout database"
    }
    foreach f {kit tile build pair mirror ring caparray resarray check place route wire write} {
        uplevel #0 [list source [file join $dir $f.tcl]]
    }
    package provide fathomtile 0.1
}} $dir]
