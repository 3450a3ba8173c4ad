# ft::guardring: a closed ring of tap leaves around a primitive, tied to it on metal.

# ft::guardring NAME -tap psub
# The ring is drawn in its own cell NAME_ring (built in a scratch cell, renamed at the end) and
# placed into NAME, whose abutment box grows to the ring's outer edge. The ring is the smallest
# closed ring of corner and edge leaves whose inner edge stands at least the kit's clearance off
# the primitive's abutment box. It is tied by local interconnect to the primitive's tap strips
# (property ft_ties), so that it reaches the body terminal b through metal and contacts, and not
# only through the substrate.
proc ft::guardring {name args} {
    set kit [Kit ft::guardring]
    set o [Options ft::guardring {-tap ""} {*}$args]
    set tap [dict get $o -tap]
    if {![dict exists $kit taps $tap]} {
        error "ft::guardring: unknown tap '$tap' in kit [dict get $kit name];\
               known: [join [dict keys [dict get $kit taps]] {, }]"
    }
    if {[cellname list exists $name] eq "0"} {
        error "ft::guardring: no cell named $name; build it first with ft::pair"
    }
    set prev [cellname list self]
    load $name
    set props [dict create]
    foreach key {ft_kind ft_ring FIXED_BBOX ft_ties} {
        set v [property $key]
        if {$v ne ""} { dict set props $key $v }
    }
    load $prev
    if {![dict exists $props ft_kind]} {
        error "ft::guardring: $name is not a fathom-tile primitive (it has no ft_kind)"
    }
    if {[dict exists $props ft_ring]} {
        error "ft::guardring: $name has a ring already ([dict get $props ft_ring])"
    }
    if {![dict exists $props ft_ties] || ![dict exists $props FIXED_BBOX]} {
        error "ft::guardring: $name has no tap strip to tie a $tap ring to (no ft_ties)"
    }
    set ring ${name}_ring
    CheckNewName ft::guardring $ring
    set t [dict get $kit taps $tap]
    foreach part {corner edge_h edge_v} {
        LeafFile ft::guardring [dict get $t $part]
    }
    Build ft::guardring $ring {
        DrawRing $kit $t [dict get $props FIXED_BBOX] [dict get $props ft_ties]
        property ft_kind ring
        property ft_tap $tap
    }
    load $ring
    set outer [property FIXED_BBOX]
    set count [property ft_ring_count]
    load $name
    Place $ring 0 0
    select clear
    property FIXED_BBOX $outer
    property ft_ring $tap
    property ft_ring_count $count
    load $prev
    return $name
}

# Draws the ring around BOX {x0 y0 x1 y1} (internal units) into the edit cell and ties it to
# the primitive's strips (TIES: y bands in um).
proc ft::DrawRing {kit t box ties} {
    lassign $box bx0 by0 bx1 by1
    set c [U [dict get $t clearance]]
    set T [U [dict get $t width]]
    set q [U [dict get $t pitch]]
    set nh [expr {int(ceil(double($bx1 - $bx0 + 2 * $c) / $q))}]
    set nv [expr {int(ceil(double($by1 - $by0 + 2 * $c) / $q))}]
    set ix0 [expr {$bx0 - $c - ($nh * $q - ($bx1 - $bx0 + 2 * $c)) / 2}]
    set iy0 [expr {$by0 - $c - ($nv * $q - ($by1 - $by0 + 2 * $c)) / 2}]
    set ix1 [expr {$ix0 + $nh * $q}]
    set iy1 [expr {$iy0 + $nv * $q}]
    Place [dict get $t corner] [expr {$ix0 - $T}] [expr {$iy0 - $T}]
    Place [dict get $t corner] $ix1 [expr {$iy0 - $T}]
    Place [dict get $t corner] [expr {$ix0 - $T}] $iy1
    Place [dict get $t corner] $ix1 $iy1
    for {set i 0} {$i < $nh} {incr i} {
        Place [dict get $t edge_h] [expr {$ix0 + $i * $q}] [expr {$iy0 - $T}]
        Place [dict get $t edge_h] [expr {$ix0 + $i * $q}] $iy1
    }
    for {set i 0} {$i < $nv} {incr i} {
        Place [dict get $t edge_v] [expr {$ix0 - $T}] [expr {$iy0 + $i * $q}]
        Place [dict get $t edge_v] $ix1 [expr {$iy0 + $i * $q}]
    }
    # The tie: local interconnect from each strip band across the clearance to the ring.
    set tie [dict get $kit route tie]
    foreach {y0 y1} [lmap v $ties {U $v}] {
        Paint $tie $ix0 $y0 $bx0 $y1
        Paint $tie $bx1 $y0 $ix1 $y1
    }
    property FIXED_BBOX "[expr {$ix0 - $T}] [expr {$iy0 - $T}] [expr {$ix1 + $T}] [expr {$iy1 + $T}]"
    property ft_ring_count "$nh $nv"
}
