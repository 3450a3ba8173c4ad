# Paints a bar of metal1 from the drain column of the mirror FT_CELL's device 2 (mirror_112: the
# third unit of the order 3 1 2 3 3 2 1 3) to the source column on its right, in the channel
# below the row, between the stubs' ends at the row and the source strap. The drain of device 2
# is then on s.
if {[catch {
    source [file join [file dirname [info script]] damage.tcl]
    load $cell
    set record [ft::Kit damage]
    set stem [dict get $record devices [property ft_dev] stem]
    set family [dict get $record mos ${stem}_w[ft::SizeName [property ft_finger_w]]_l[ft::SizeName [property ft_l]]]
    set fingers [bottom_row $cell finger]
    set sd [dict get $family sd_x]
    # the drain of unit p is the column between its fingers 2p and 2p + 1, a source column beside it
    set drain [expr {[lindex $fingers 5 1] + $sd}]
    set source [expr {[lindex $fingers 6 1] + $sd}]
    # The row's origin is the bottom of the leaves' boxes less their ybox; the source strap lies
    # at the first of sd_straps below it.
    set origin [expr {[lindex $fingers 0 2] - [lindex [dict get $family ybox] 0]}]
    set y [expr {$origin + ([lindex [dict get $family sd_straps] 0] / 2.0)}]
    set half [expr {[dict get $record route stub_w] / 2.0}]
    box values [ft::U [expr {$drain - $half}]] [ft::U [expr {$y - $half}]] [ft::U [expr {$source + $half}]] [ft::U [expr {$y + $half}]]
    paint [dict get $record route stub]
    save_changed $cell
} msg]} {
    puts stderr "damage_port_short: $msg"
    exit 1
}
exit 0
