# kit: sky130A
# ft::kit with a kit record whose tech name is not the one the tech file loads as: an error that
# names the file, and the tech that was loaded before is loaded again. In a fresh magic.
package require fathomtile

test kitname.mismatch {a tech that loads as another name fails and puts the earlier tech back} -setup {
    set saved $::ft::root
    set d [file join [tcltest::temporaryDirectory] fakeroot]
    file mkdir [file join $d kits sky130A leaf]
    set h [open [file join $saved kits sky130A kit.tcl]]
    set text [read $h]
    close $h
    regsub -line {^set tech sky130A$} $text {set tech nokit} text
    set h [open [file join $d kits sky130A kit.tcl] w]
    puts $h $text
    close $h
    set ::ft::root $d
    set before [tech name]
} -body {
    list [catch {ft::kit sky130A} msg] [string match "*sky130A.tech loaded as 'sky130A', not 'nokit'*" $msg] \
        [expr {[tech name] eq $before}] [catch {ft::Kit test}]
} -cleanup {
    set ::ft::root $saved
} -result {1 1 1 1}
