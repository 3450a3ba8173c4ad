# A batch script whose body raises a Tcl error, in the wrapper every batch entry point uses
# (design review O2): magic must exit 1, not read stdin and exit 0.
if {[catch {
    error "boom: a deliberate error of this test case"
} msg]} {
    puts stderr $msg
    exit 1
}
exit 0
