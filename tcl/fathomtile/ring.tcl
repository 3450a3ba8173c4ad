namespace eval ft {
    # option default   allowed     meaning
    variable ring_options {
        -tap {required {kit taps} {the tap of the ring, by its name in the kit record}}
    }
}

# ft::guardring NAME -tap T
# The ring is drawn in its own cell NAME_ring and placed into NAME, whose abutment box grows to
# the ring's outer edge.
proc ft::guardring {args} {
    variable ring_options
    set kit [Kit ft::guardring]
    set name [CellName ft::guardring $ring_options $args]
    set options [Options ft::guardring $ring_options $kit [lrange $args 1 end]]
    set tap [dict get $options -tap]
    if {[cellname list exists $name] eq "0"} {
        error "ft::guardring: no cell named $name; build it first with ft::pair or ft::mirror"
    }

    # the primitive's properties
    set previous [EditCell]
    load $name
    set properties [dict filter [CellProperties] script {key value} {
        expr {$key in {ft_kind ft_ring FIXED_BBOX ft_ties ft_dev} && $value ne ""}
    }]
    load $previous
    if {![dict exists $properties ft_kind]} {
        error "ft::guardring: $name is not a fathom-tile primitive (it has no ft_kind)"
    }
    if {[dict exists $properties ft_ring]} {
        error "ft::guardring: $name has a ring already ([dict get $properties ft_ring])"
    }
    if {![dict exists $properties ft_ties] || ![dict exists $properties FIXED_BBOX]} {
        error "ft::guardring: $name has no tap strip to tie a $tap ring to (no ft_ties)"
    }
    # The ring is tied to the primitive's strip, so a ring of another tap would short the
    # strip's supply to its own (an n-well tap at vdd to the substrate at vss).
    if {[dict exists $properties ft_dev] && [dict exists $kit devices [dict get $properties ft_dev]]} {
        set dev [dict get $properties ft_dev]
        set own [dict get $kit devices $dev tap]
        if {$own ne $tap} {
            error "ft::guardring: $name is made of $dev, whose tap is $own; its ring must be -tap $own, not -tap $tap"
        }
    }

    # ring leaves
    set ring ${name}_ring
    CheckNewName ft::guardring $ring
    set tap_record [dict get $kit taps $tap]
    set loaded [CheckLeaves ft::guardring [lmap part {corner edge_h edge_v} {
        list [dict get $tap_record $part] $part [list taps $tap]
    }]]

    Build ft::guardring $ring {
        DrawRing $kit $tap_record [dict get $properties FIXED_BBOX] [dict get $properties ft_ties]
        Property ft_kind ring
        Property ft_tap $tap
    } $loaded

    # the ring into the primitive
    load $ring
    set outer [property FIXED_BBOX]
    set count [property ft_ring_count]
    load $name
    PlaceCell $ring ring
    select clear
    property FIXED_BBOX $outer
    property ft_ring $tap
    property ft_ring_count $count
    load $previous
    return $name
}

# Draws the ring around BOX {x0 y0 x1 y1} (internal units) into the edit cell and ties it to
# the primitive's strips (TIES: y bands in um).
proc ft::DrawRing {kit tap box ties} {
    lassign $box bx0 by0 bx1 by1
    set clearance [U [dict get $tap clearance]]
    set width [U [dict get $tap width]]
    set pitch [U [dict get $tap pitch]]

    # inner edge
    # The smallest whole number of edge leaves a side that keeps the clearance; the slack is
    # split between both sides.
    set inside_x [expr {$bx1 - $bx0 + 2 * $clearance}]
    set inside_y [expr {$by1 - $by0 + 2 * $clearance}]
    set horizontal [expr {int(ceil(double($inside_x) / $pitch))}]
    set vertical [expr {int(ceil(double($inside_y) / $pitch))}]
    set x0 [expr {$bx0 - $clearance - ($horizontal * $pitch - $inside_x) / 2}]
    set y0 [expr {$by0 - $clearance - ($vertical * $pitch - $inside_y) / 2}]
    set x1 [expr {$x0 + $horizontal * $pitch}]
    set y1 [expr {$y0 + $vertical * $pitch}]

    # well
    # A ring in a well draws it from its outer edge over everything inside, so that ring,
    # strip and devices sit in one well.
    if {[dict exists $tap well]} {
        Paint [dict get $tap well] [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]
    }

    # corners
    # The corner leaf is drawn for the lower left and flipped into the other three, because a
    # corner whose tap must keep off the ring's outer edges (an n-well tap) is not symmetric.
    Place [dict get $tap corner] [expr {$x0 - $width}] [expr {$y0 - $width}]
    Place [dict get $tap corner] [expr {$x1 + $width}] [expr {$y0 - $width}] h
    Place [dict get $tap corner] [expr {$x0 - $width}] [expr {$y1 + $width}] v
    Place [dict get $tap corner] [expr {$x1 + $width}] [expr {$y1 + $width}] 180

    # edges
    for {set i 0} {$i < $horizontal} {incr i} {
        Place [dict get $tap edge_h] [expr {$x0 + $i * $pitch}] [expr {$y0 - $width}]
        Place [dict get $tap edge_h] [expr {$x0 + $i * $pitch}] $y1
    }
    for {set i 0} {$i < $vertical} {incr i} {
        Place [dict get $tap edge_v] [expr {$x0 - $width}] [expr {$y0 + $i * $pitch}]
        Place [dict get $tap edge_v] $x1 [expr {$y0 + $i * $pitch}]
    }

    # TIES
    # Each strip band gets local interconnect across the clearance and a metal2 bridge that
    # lands on the ring's metal1 on a via1 array, to meet the primitive's bridge at its edge.
    set route [dict get $kit route]
    set tie [dict get $route tie]
    set bridge [dict get $tap bridge]
    set cut [U [dict get $route via_size]]
    set cut_pitch [U [dict get $route via_pitch]]
    lassign [dict get $tap ring_cuts] along across
    set via_x [expr {$cut + ($across - 1) * $cut_pitch}]
    set landing [ViaCell $kit $across $along]
    set bridge_half [BridgeHalf $kit $tap]
    set left [expr {$x0 - $width / 2}]
    set right [expr {$x1 + $width / 2}]
    foreach {ty0 ty1} [lmap v $ties {U $v}] {
        Paint $tie $x0 $ty0 $bx0 $ty1
        Paint $tie $bx1 $ty0 $x1 $ty1

        set yc [expr {($ty0 + $ty1) / 2}]
        Via $landing $left $yc
        Via $landing $right $yc
        Paint $bridge [expr {$left - $via_x / 2}] [expr {$yc - $bridge_half}] $bx0 [expr {$yc + $bridge_half}]
        Paint $bridge $bx1 [expr {$yc - $bridge_half}] [expr {$right + $via_x / 2}] [expr {$yc + $bridge_half}]
    }

    Property FIXED_BBOX "[expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]"
    Property ft_ring_count "$horizontal $vertical"
}
