# Swaps the labels of the ports s and d3 of the mirror FT_CELL (mirror_112), at both ends of
# their straps: each label keeps its port number and its place, and takes the other's name. The
# netlist that LVS reads then has s and d3 swapped at the cell's ports.
if {[catch {
    source [file join [file dirname [info script]] damage.tcl]
    load $cell
    set boxes {}
    foreach port [property ft_ports] {
        lassign $port name - - x0 y0 x1 y1
        dict lappend boxes $name [lmap v [list $x0 $y0 $x1 $y1] {ft::U $v}]
    }
    # by way of a third name, as two labels of one name would join the nets of s and d3
    foreach {port from to} {s s port_swap d3 d3 s s port_swap d3} {
        foreach portbox [dict get $boxes $port] {
            box values {*}$portbox
            select clear
            select area labels
            set labels [lindex [what -list] 1]
            if {[llength $labels] != 1 || [lindex $labels 0 0] ne $from} {
                error "no single label $from at the port box of $port (found: $labels)"
            }
            setlabel text $to
            select clear
        }
    }
    save_changed $cell
} msg]} {
    puts stderr "damage_port_swap: $msg"
    exit 1
}
exit 0
