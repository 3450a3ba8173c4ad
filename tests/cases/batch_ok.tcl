# The batch wrapper around a body that works: magic exits 0.
if {[catch {
    set x [expr {1 + 1}]
} msg]} {
    puts stderr $msg
    exit 1
}
exit 0
