namespace eval ft {
    # option    default allowed meaning
    variable wire_options {
        -rails {""  nets    {nets drawn at the kit's rail width; default the ports named vdd and vss}}
        -fixed {0   flag    {keep the floorplan: a channel too small for its tracks is an error}}
    }
}

# ft::Wire TOP NETS PORTS ?-rails NETS? ?-fixed?
# Wires the placed cell TOP: NETS is a dict net -> list of {block port} terminals, PORTS the
# subcircuit's ports in order, each a net of NETS. ft::route calls it once the binding holds.
# Returns a dict net -> {length um layers N}. Every check is made before TOP is changed.
proc ft::Wire {top nets ports args} {
    variable wire_options
    set kit [Kit ft::route]
    set options [Options ft::route $wire_options $kit $args]
    set rules [WireRules $kit]
    set floor [WireFloor $top]
    set rails [WireRails $nets $ports [dict get $options -rails]]
    set terms [WireTerms $floor $nets $ports $rules]

    # channels, ends and branches
    set terms [WireChannels $floor $terms]
    set sides [WireSides $floor $nets $ports $terms]
    set terms [WireEnds $floor $terms $sides]
    set terms [WireBranches $floor $terms $rails $rules]

    # trunks by left edge, rows moved apart where a channel is short
    lassign [WireTrunks $floor $nets $ports $terms $sides $rails $rules] trunks risers
    set floor [WireRows $floor $trunks $rules [dict get $options -fixed]]
    set shapes [WireShapes $floor $terms $trunks $risers $ports $rails $rules]

    # drawing
    WireDraw $top $floor $shapes $ports $rules
    set report [WireReport $floor $nets $terms $trunks $risers $rules]
    load $top
    property ft_wire $report
    return $report
}

# The wire record of KIT in internal units, with the pads that vias need.
proc ft::WireRules {kit} {
    set wire [dict get $kit wire]
    if {![dict size $wire]} {
        error "ft::route: kit [dict get $kit name] has no wire record yet; add it to [dict get $kit file]"
    }
    set rules {}
    foreach key {width space pitch rail_w wide_space via2_size via2_below via2_above
                 via3_size via3_below via3_above} {
        dict set rules $key [U [dict get $wire $key]]
    }
    foreach key {horizontal vertical via2 via3} {
        dict set rules $key [dict get $wire $key]
    }
    dict set rules via2_layers [list [dict get $kit route strap] [dict get $wire horizontal]]
    dict set rules via3_layers [list [dict get $wire horizontal] [dict get $wire vertical]]
    # pads are square, the enclosure that one direction needs taken on every side
    set pads {}
    foreach via {via2 via3} {
        foreach side {below above} {
            lappend pads [expr {[dict get $rules ${via}_size] + 2 * [dict get $rules ${via}_$side]}]
        }
    }
    dict set rules half [expr {max([dict get $rules width], [lindex $pads 1], [lindex $pads 2], [lindex $pads 3]) / 2}]
    dict set rules rail_half [expr {[dict get $rules rail_w] / 2}]
    if {[dict get $rules rail_w] < 2 * [dict get $rules width]} {
        error "ft::route: [dict get $kit file]: wire rail_w is [Length [dict get $rules rail_w]] um,\
               less than twice the wire width"
    }
    # a track and its pads, next to a wire on the next track
    if {[dict get $rules pitch] < 2 * [dict get $rules half] + [dict get $rules space]} {
        error "ft::route: [dict get $kit file]: wire pitch [Length [dict get $rules pitch]] um leaves less than\
               [Length [dict get $rules space]] um between the via pads of two tracks"
    }
    set min_length [expr {[dict get $wire min_area] / [dict get $wire width]}]
    dict set rules min_length [U $min_length]
    dict set rules grid [U [dict get $kit place grid]]
    # MIM keep-out: the largest of the units' keepouts and the wide-metal space
    set keepout [dict get $rules wide_space]
    dict for {unit record} [dict get $kit units] {
        if {[dict exists $record keepout]} {
            set keepout [expr {max($keepout, [U [dict get $record keepout]])}]
        }
    }
    dict set rules keepout $keepout
    return $rules
}

# The floorplan that ft::place wrote on TOP, in internal units: rows, and for each block its cell
# box, placed box, orientation, row, kind and ports.
proc ft::WireFloor {top} {
    if {[cellname list exists $top] eq "0"} {
        error "ft::route: no cell $top in memory; place the primitives with ft::place first"
    }
    set properties [PropertiesOf $top]
    foreach key {ft_rows ft_blocks} {
        if {![dict exists $properties $key]} {
            error "ft::route: $top has no $key; it is not a placement of ft::place"
        }
    }
    if {[dict exists $properties ft_wire]} {
        error "ft::route: $top is wired already; place the primitives again to wire them anew"
    }
    set blocks {}
    dict for {name entry} [dict get $properties ft_blocks] {
        set cell [PropertiesOf $name]
        set own [lmap v [dict get $cell FIXED_BBOX] {expr {$v}}]
        set ports {}
        foreach record [expr {[dict exists $cell ft_ports] ? [dict get $cell ft_ports] : {}}] {
            lassign $record port index layer x0 y0 x1 y1
            dict lappend ports $port [list $layer [lmap v [list $x0 $y0 $x1 $y1] {U $v}]]
        }
        set kind [expr {[dict exists $cell ft_kind] ? [dict get $cell ft_kind] : ""}]
        set fingers [expr {[dict exists $cell ft_fingers] ? [dict get $cell ft_fingers] : {}}]
        dict set blocks $name [dict create own $own box [lmap v [dict get $entry box] {U $v}] \
            orient [dict get $entry orient] row [dict get $entry row] kind $kind ports $ports \
            fingers $fingers mim [expr {$kind eq "caparray"}]]
    }
    return [dict create top $top rows [dict get $properties ft_rows] blocks $blocks shift {}]
}

# The nets drawn as rails: GIVEN, or the ports named vdd and vss.
proc ft::WireRails {nets ports given} {
    if {$given eq ""} {
        return [lsearch -all -inline -regexp $ports {(?i)^(vdd|vss)$}]
    }
    foreach net $given {
        if {![dict exists $nets $net]} {
            error "ft::route: -rails names $net, which is no net of the netlist"
        }
    }
    return $given
}

# Point (X, Y) of block BLOCK's own cell in the top cell, before rows move.
proc ft::WirePoint {block x y} {
    lassign [dict get $block own] ox0 oy0 ox1 oy1
    lassign [dict get $block box] px0 py0
    if {[dict get $block orient] eq "FN"} {
        return [list [expr {$px0 + $ox1 - $x}] [expr {$py0 + $y - $oy0}]]
    }
    return [list [expr {$px0 + $x - $ox0}] [expr {$py0 + $y - $oy0}]]
}

# Every terminal of NETS with both its port ends in the top cell: a list of dicts.
proc ft::WireTerms {floor nets ports rules} {
    if {![IsRecord $nets] || ![dict size $nets]} {
        error "ft::route: the nets are not a dict of net names and terminal lists: '$nets'"
    }
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "ft::route: port $port is no net of the netlist"
        }
    }
    set blocks [dict get $floor blocks]
    set seen {}
    set terms {}
    dict for {net list} $nets {
        foreach terminal $list {
            lassign $terminal name port
            if {[llength $terminal] != 2 || ![dict exists $blocks $name]} {
                error "ft::route: net $net: terminal '$terminal' names no placed block\
                       ([join [dict keys $blocks] {, }])"
            }
            set block [dict get $blocks $name]
            if {![dict exists $block ports $port]} {
                error "ft::route: net $net: block $name has no port $port\
                       ([join [dict keys [dict get $block ports]] {, }])"
            }
            if {[dict exists $seen $terminal]} {
                error "ft::route: terminal $name $port is on nets [dict get $seen $terminal] and $net"
            }
            dict set seen $terminal $net
            set ends {}
            set layer ""
            foreach end [dict get $block ports $port] {
                lassign $end layer box
                lassign $box x0 y0 x1 y1
                lassign [WirePoint $block $x0 $y0] a b
                lassign [WirePoint $block $x1 $y1] c d
                lappend ends [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]]
            }
            if {$layer ni {metal1 metal2 metal3 metal4}} {
                error "ft::route: port $port of $name is on $layer; the wiring lifts ports from metal1 to metal4"
            }
            if {[dict get $block mim] && $layer ni [list [dict get $rules horizontal] [dict get $rules vertical]]} {
                error "ft::route: port $port of the MIM array $name is on $layer, not on a routing layer"
            }
            lappend terms [dict create net $net block $name port $port layer $layer ends $ends \
                row [dict get $block row] mim [dict get $block mim]]
        }
    }
    return $terms
}

# Each terminal's channel: channel r lies below row r, channel r + 1 above it. A MIM array's top
# leaves upwards and its bottom downwards, since nothing may cross the array. The other
# terminals of a net take the channel that most of them can reach, then the next.
proc ft::WireChannels {floor terms} {
    set choices {}
    set index 0
    foreach term $terms {
        set row [dict get $term row]
        if {[dict get $term mim]} {
            set y [lindex [dict get $term ends] 0 1]
            lassign [dict get $floor blocks [dict get $term block] box] - y0 - y1
            set choice [expr {$y > ($y0 + $y1) / 2 ? [list [expr {$row + 1}]] : [list $row]}]
        } else {
            set choice [list $row [expr {$row + 1}]]
        }
        dict lappend choices [dict get $term net] [list $index $choice]
        incr index
    }
    dict for {net list} $choices {
        while {[llength $list]} {
            set count {}
            foreach item $list {
                foreach channel [lindex $item 1] { dict incr count $channel }
            }
            set best ""
            dict for {channel n} $count {
                if {$best eq "" || $n > [dict get $count $best] || ($n == [dict get $count $best] && $channel < $best)} {
                    set best $channel
                }
            }
            set rest {}
            foreach item $list {
                lassign $item index choice
                if {$best in $choice} {
                    lset terms $index [dict replace [lindex $terms $index] channel $best]
                } else {
                    lappend rest $item
                }
            }
            set list $rest
        }
    }
    return $terms
}

# The side (left or right) of each net's riser: nets that span channels or are ports rise beside
# the blocks on the side nearer their terminals.
proc ft::WireSides {floor nets ports terms} {
    lassign [WireExtent $floor] xmin - xmax -
    set middle [expr {($xmin + $xmax) / 2.0}]
    set channels {}
    set xs {}
    foreach term $terms {
        dict lappend channels [dict get $term net] [dict get $term channel]
        dict lappend xs [dict get $term net] [lindex [dict get $term ends] 0 0]
    }
    set sides {}
    dict for {net list} $channels {
        if {[llength [lsort -unique $list]] > 1 || $net in $ports} {
            set mean [expr {[tcl::mathop::+ {*}[dict get $xs $net]] / double([llength [dict get $xs $net]])}]
            dict set sides $net [expr {$mean < $middle ? "left" : "right"}]
        }
    }
    return $sides
}

# The box around all blocks (internal units).
proc ft::WireExtent {floor} {
    set box ""
    dict for {name block} [dict get $floor blocks] {
        set box [expr {$box eq "" ? [dict get $block box] : [BoxUnion $box [dict get $block box]]}]
    }
    return $box
}

# Each terminal's end: the one nearer the net's other terminals in its channel, or its riser.
# A matched pair's two ports face the same way, so both take the same end.
proc ft::WireEnds {floor terms sides} {
    lassign [WireExtent $floor] xmin - xmax -
    set index 0
    foreach term $terms {
        set net [dict get $term net]
        set others {}
        foreach other $terms {
            if {[dict get $other net] eq $net && [dict get $other channel] == [dict get $term channel]
                && [dict get $other block] ne [dict get $term block]} {
                lassign [dict get $floor blocks [dict get $other block] box] x0 - x1 -
                lappend others [expr {($x0 + $x1) / 2}]
            }
        }
        if {[dict exists $sides $net]} {
            lappend others [expr {[dict get $sides $net] eq "left" ? $xmin : $xmax}]
        }
        if {![llength $others]} {
            lassign [dict get $floor blocks [dict get $term block] box] x0 - x1 -
            lappend others [expr {($x0 + $x1) / 2}]
        }
        set target [expr {[tcl::mathop::+ {*}$others] / double([llength $others])}]
        set best ""
        foreach end [dict get $term ends] {
            if {$best eq "" || abs([lindex $end 0] - $target) < abs([lindex $best 0] - $target)} {
                set best $end
            }
        }
        lset terms $index [dict replace $term end $best]
        incr index
    }
    return $terms
}

# Each terminal's branch x: a MIM array's port rises at its own x, any other port gets the
# track nearest its end over its own block that keeps clear of every branch of the same block
# whose height it shares and of every branch in the same channel.
proc ft::WireBranches {floor terms rails rules} {
    set pitch [dict get $rules pitch]
    set space [dict get $rules space]
    set placed {}
    set index 0
    foreach term $terms {
        set net [dict get $term net]
        set half [expr {$net in $rails ? [dict get $rules rail_half] : [dict get $rules half]}]
        lassign [dict get $term end] cx cy
        set block [dict get $floor blocks [dict get $term block]]
        set up [expr {[dict get $term channel] > [dict get $term row]}]
        if {[dict get $term mim]} {
            set candidates [list $cx]
        } else {
            lassign [dict get $block box] x0 - x1 -
            set first [expr {int(ceil(double($x0 + $half) / $pitch))}]
            set last [expr {int(floor(double($x1 - $half) / $pitch))}]
            set candidates {}
            for {set j $first} {$j <= $last} {incr j} {
                # the via3 keeps off the via2 of its own port
                if {abs($j * $pitch - $cx) >= $pitch} { lappend candidates [expr {$j * $pitch}] }
            }
            set candidates [lsort -command [list apply {{cx a b} {
                expr {abs($a - $cx) - abs($b - $cx)}
            }} $cx] $candidates]
        }
        set found ""
        foreach x $candidates {
            set clear 1
            foreach other $placed {
                lassign $other ox ohalf oblock ochannel oup oy
                set same_block [expr {$oblock eq [dict get $term block]}]
                set same_channel [expr {$ochannel == [dict get $term channel]}]
                if {!$same_block && !$same_channel} continue
                # two branches of one block going opposite ways share no height when the
                # upward one starts above the downward one
                if {$same_block && !$same_channel} {
                    set top_down [expr {$up ? $oy : $cy}]
                    set bottom_up [expr {$up ? $cy : $oy}]
                    if {$bottom_up - $top_down >= 2 * [dict get $rules half] + $space} continue
                }
                if {abs($x - $ox) < $half + $ohalf + $space} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                set found $x
                break
            }
        }
        if {$found eq ""} {
            error "ft::route: net $net cannot be routed in channel [dict get $term channel]\
                   ([WireChannelName $floor [dict get $term channel]]): no branch track over block\
                   [dict get $term block] is free for its port [dict get $term port]"
        }
        lappend placed [list $found $half [dict get $term block] [dict get $term channel] $up $cy]
        lset terms $index [dict replace $term x $found half $half up $up]
        incr index
    }
    return $terms
}

# Channel C in words, for messages.
proc ft::WireChannelName {floor channel} {
    set rows [llength [dict get $floor rows]]
    if {$channel == 0} { return "below row 0" }
    if {$channel == $rows} { return "above row [expr {$rows - 1}]" }
    return "between rows [expr {$channel - 1}] and $channel"
}

# Trunks: for each net and channel an interval of x, given tracks by left edge; and risers: for
# each net that spans channels or is a port, an x beside the blocks.
# Returns {trunks risers}; a trunk is {net channel x0 x1 tracks track}, a riser {net side x}.
proc ft::WireTrunks {floor nets ports terms sides rails rules} {
    set pitch [dict get $rules pitch]
    set space [dict get $rules space]
    lassign [WireExtent $floor] xmin - xmax -
    set clear [expr {[WireKeep $floor [dict keys [dict get $floor blocks]] $rules] + [dict get $rules half]}]

    # risers, one track each (two for a rail), outwards from the blocks
    set risers {}
    set next [dict create left 0 right 0]
    foreach net [dict keys $nets] {
        if {![dict exists $sides $net]} continue
        set side [dict get $sides $net]
        set tracks [expr {$net in $rails ? 2 : 1}]
        set k [dict get $next $side]
        set offset [expr {$clear + $k * $pitch + ($tracks - 1) * $pitch / 2.0}]
        set x [expr {$side eq "left" ? int($xmin - $offset) : int($xmax + $offset)}]
        dict set next $side [expr {$k + $tracks}]
        dict set risers $net [list $side $x $tracks]
    }

    # trunk intervals
    set spans {}
    foreach term $terms {
        set key [list [dict get $term net] [dict get $term channel]]
        dict lappend spans $key [dict get $term x]
    }
    set items {}
    dict for {key xs} $spans {
        lassign $key net channel
        if {[dict exists $risers $net]} { lappend xs [lindex [dict get $risers $net] 1] }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        set rail [expr {$net in $rails}]
        set half [expr {$rail ? [dict get $rules rail_half] : [dict get $rules half]}]
        # a trunk of one branch is still a shape of the least area
        set short [expr {[dict get $rules min_length] - ($x1 - $x0 + 2 * $half)}]
        if {$short > 0} {
            set x0 [expr {$x0 - ($short + 1) / 2}]
            set x1 [expr {$x1 + ($short + 1) / 2}]
        }
        lappend items [list $net $channel $x0 $x1 [expr {$rail ? 2 : 1}] $half]
    }

    # left edge, channel by channel
    set trunks {}
    foreach item [lsort -integer -index 2 $items] {
        lassign $item net channel x0 x1 tracks half
        if {![info exists ends($channel)]} { set ends($channel) {} }
        set k 0
        while 1 {
            set free 1
            for {set t $k} {$t < $k + $tracks} {incr t} {
                set last [lindex $ends($channel) $t]
                if {$last ne "" && $last + $space > $x0 - $half} { set free 0 }
            }
            if {$free} break
            incr k
        }
        for {set t $k} {$t < $k + $tracks} {incr t} {
            while {[llength $ends($channel)] <= $t} { lappend ends($channel) "" }
            lset ends($channel) $t [expr {$x1 + $half}]
        }
        lappend trunks [list $net $channel $x0 $x1 $tracks $k]
    }
    return [list $trunks $risers]
}

# The clearance that the wiring keeps from the blocks NAMES: the MIM keep-out beside a MIM
# array, the wire space beside any other block.
proc ft::WireKeep {floor names rules} {
    set keep [dict get $rules space]
    foreach name $names {
        if {[dict get $floor blocks $name mim]} {
            set keep [expr {max($keep, [dict get $rules keepout])}]
        }
    }
    return $keep
}

# The rows of FLOOR moved up so that every channel holds its tracks (a multiple of the routing
# grid), and each channel's first track and direction. With FIXED a short channel is an error
# naming the first net that does not fit.
proc ft::WireRows {floor trunks rules fixed} {
    set pitch [dict get $rules pitch]
    set half [dict get $rules half]
    set grid [dict get $rules grid]
    set rows [dict get $floor rows]
    set count [llength $rows]
    set blocks [dict get $floor blocks]

    # tracks each channel needs
    set needed {}
    foreach trunk $trunks {
        lassign $trunk net channel x0 x1 tracks k
        set top [expr {$k + $tracks}]
        if {![dict exists $needed $channel] || [dict get $needed $channel] < $top} {
            dict set needed $channel $top
        }
    }

    set shift 0
    set shifts {}
    set channels {}
    for {set c 0} {$c <= $count} {incr c} {
        set below [expr {$c > 0 ? [lindex $rows $c-1] : {}}]
        set above [expr {$c < $count ? [lindex $rows $c] : {}}]
        set clear_low [expr {[WireKeep $floor $below $rules] + $half}]
        set clear_high [expr {[WireKeep $floor $above $rules] + $half}]
        set n [expr {[dict exists $needed $c] ? [dict get $needed $c] : 0}]
        if {$c == 0} {
            # below the bottom row the tracks go downwards
            set bottom [tcl::mathfunc::min {*}[lmap name $above {lindex [dict get $blocks $name box] 1}]]
            dict set channels 0 [list [expr {$bottom - $clear_high}] -1]
        } else {
            set low [expr {[tcl::mathfunc::max {*}[lmap name $below {lindex [dict get $blocks $name box] 3}]] + $shift}]
            dict set channels $c [list [expr {$low + $clear_low}] 1]
            if {$c < $count && $n > 0} {
                set high [expr {[tcl::mathfunc::min {*}[lmap name $above {lindex [dict get $blocks $name box] 1}]] + $shift}]
                set room [expr {$high - $clear_high - ($low + $clear_low)}]
                set fit [expr {$room < 0 ? 0 : $room / $pitch + 1}]
                if {$n > $fit} {
                    if {$fixed} {
                        foreach trunk [lsort -integer -index 5 $trunks] {
                            lassign $trunk net channel x0 x1 tracks k
                            if {$channel == $c && $k + $tracks > $fit} break
                        }
                        error "ft::route: net $net cannot be routed in channel $c ([WireChannelName $floor $c]):\
                               the channel holds $fit tracks of [Length $pitch] um and its nets need $n;\
                               leave out -fixed to move the rows apart"
                    }
                    set more [expr {($n - 1) * $pitch - $room}]
                    incr shift [expr {($more + $grid - 1) / $grid * $grid}]
                }
            }
        }
        if {$c < $count} { dict set shifts $c $shift }
    }

    # blocks moved with their rows
    dict for {name block} $blocks {
        set dy [dict get $shifts [dict get $block row]]
        lassign [dict get $block box] x0 y0 x1 y1
        dict set blocks $name box [list $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]]
    }
    dict set floor blocks $blocks
    dict set floor shift $shifts
    dict set floor channels $channels
    return $floor
}

# The y of track K of CHANNEL (the centre of the pair of tracks K, K + 1 for a rail).
proc ft::WireTrackY {floor channel k tracks pitch} {
    lassign [dict get $floor channels $channel] first direction
    return [expr {int($first + $direction * ($k * $pitch + ($tracks - 1) * $pitch / 2.0))}]
}

# Every shape of the wiring: {layer x0 y0 x1 y1 net} for metals, vias as {via x y net}.
proc ft::WireShapes {floor terms trunks risers ports rails rules} {
    set pitch [dict get $rules pitch]
    set horizontal [dict get $rules horizontal]
    set vertical [dict get $rules vertical]
    set metals {}
    set vias {}

    # trunks
    set trunk_y {}
    foreach trunk $trunks {
        lassign $trunk net channel x0 x1 tracks k
        set y [WireTrackY $floor $channel $k $tracks $pitch]
        set half [expr {$net in $rails ? [dict get $rules rail_half] : [dict get $rules width] / 2}]
        set end [expr {$net in $rails ? [dict get $rules rail_half] : [dict get $rules half]}]
        lappend metals [list $horizontal [expr {$x0 - $end}] [expr {$y - $half}] [expr {$x1 + $end}] [expr {$y + $half}] $net]
        dict set trunk_y [list $net $channel] $y
    }

    # terminals: the lift from the port, the stub and the branch
    foreach term $terms {
        set net [dict get $term net]
        set dy [dict get $floor shift [dict get $term row]]
        lassign [dict get $term end] cx cy
        incr cy $dy
        set x [dict get $term x]
        set y [dict get $trunk_y [list $net [dict get $term channel]]]
        set half [expr {$net in $rails ? [dict get $rules rail_half] : [dict get $rules width] / 2}]
        set layer [dict get $term layer]
        if {$layer in {metal1 metal2}} {
            lappend vias [list via2 $cx $cy $net]
        }
        if {$layer ne $vertical} {
            if {$x != $cx} {
                set stub [expr {[dict get $rules width] / 2}]
                set end [dict get $rules half]
                lappend metals [list $horizontal [expr {min($x, $cx) - $end}] [expr {$cy - $stub}] \
                    [expr {max($x, $cx) + $end}] [expr {$cy + $stub}] $net]
            }
            lappend vias [list via3 $x $cy $net]
        }
        set end [dict get $rules half]
        lappend metals [list $vertical [expr {$x - $half}] [expr {min($y, $cy) - $end}] \
            [expr {$x + $half}] [expr {max($y, $cy) + $end}] $net]
        lappend vias [list via3 $x $y $net]
    }

    # risers, and the ports' pins at the bottom edge
    set low ""
    foreach shape $metals {
        set y0 [lindex $shape 2]
        if {$low eq "" || $y0 < $low} { set low $y0 }
    }
    lassign [WireExtent $floor] - block_low
    set low [expr {min($low, $block_low)}]
    set pin_low [expr {$low - $pitch}]
    set pins {}
    dict for {net riser} $risers {
        lassign $riser side x tracks
        set ys [lmap trunk $trunks {
            if {[lindex $trunk 0] ne $net} continue
            dict get $trunk_y [list $net [lindex $trunk 1]]
        }]
        foreach y $ys { lappend vias [list via3 $x $y $net] }
        if {$net in $ports} {
            lappend ys $pin_low
            lappend pins [list $net $x $pin_low]
        }
        set half [expr {$net in $rails ? [dict get $rules rail_half] : [dict get $rules width] / 2}]
        set end [dict get $rules half]
        set top [expr {[tcl::mathfunc::max {*}$ys] + $end}]
        set bottom [expr {$net in $ports ? $pin_low : [tcl::mathfunc::min {*}$ys] - $end}]
        lappend metals [list $vertical [expr {$x - $half}] $bottom [expr {$x + $half}] $top $net]
    }

    # via pads
    foreach via $vias {
        lassign $via kind x y net
        set size [dict get $rules ${kind}_size]
        foreach side {below above} layer [dict get $rules ${kind}_layers] {
            set half [expr {$size / 2 + [dict get $rules ${kind}_$side]}]
            lappend metals [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net]
        }
    }
    return [dict create metals $metals vias $vias pins $pins]
}

# Moves the blocks of TOP to FLOOR's boxes and paints SHAPES, each layer in one batch; on any
# error the wiring is erased and the blocks go back, so that TOP is as it was.
proc ft::WireDraw {top floor shapes ports rules} {
    set previous [EditCell]
    set before [PropertiesOf $top]
    load $top
    if {[catch {
        WireMove [dict get $floor blocks] [dict get $floor shift]
        set layers {}
        foreach shape [dict get $shapes metals] {
            lassign $shape layer x0 y0 x1 y1
            dict lappend layers $layer [list $x0 $y0 $x1 $y1]
        }
        dict for {layer boxes} $layers {
            foreach box $boxes {
                box values {*}$box
                paint $layer
            }
        }
        foreach via [dict get $shapes vias] {
            lassign $via kind x y
            set half [expr {[dict get $rules ${kind}_size] / 2}]
            box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            paint [dict get $rules $kind]
        }

        # pins
        set half [expr {[dict get $rules width] / 2}]
        foreach pin [dict get $shapes pins] {
            lassign $pin net x y
            box values [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 2 * $half}]
            label $net c [dict get $rules vertical]
            port make [expr {[lsearch -exact $ports $net] + 1}]
        }

        # outline and floorplan
        select top cell
        set outline [select bbox]
        select clear
        property FIXED_BBOX $outline
        set blocks [dict get $before ft_blocks]
        dict for {name block} [dict get $floor blocks] {
            dict set blocks $name box [lmap v [dict get $block box] {Um $v}]
        }
        property ft_blocks $blocks
    } msg return_options]} {
        catch {
            select top cell
            box values {*}[select bbox]
            select clear
            erase *
            set blocks [dict get $floor blocks]
            dict for {name block} $blocks {
                dict set blocks $name box [lmap v [dict get $before ft_blocks $name box] {U $v}]
            }
            WireMove $blocks [dict get $floor shift]
            property FIXED_BBOX [dict get $before FIXED_BBOX]
        }
        load $previous
        return -options $return_options "ft::route: drawing the wiring of $top failed: $msg"
    }
    load $previous
}

# Puts every block of BLOCKS whose row SHIFTS moves at its box (the edit cell is the top cell).
proc ft::WireMove {blocks shifts} {
    dict for {name block} $blocks {
        if {[dict get $shifts [dict get $block row]] == 0} continue
        select clear
        select cell $name
        delete
        PlaceBlock $name [dict get $block own] [dict get $block box] [dict get $block orient]
        select clear
    }
}

# The lengths (um) and layer counts of each net, printed, and the two lengths of each matched
# pair; returns net -> {length L layers N}.
proc ft::WireReport {floor nets terms trunks risers rules} {
    set pitch [dict get $rules pitch]
    set lengths {}
    set layers {}
    foreach term $terms {
        set net [dict get $term net]
        lassign [dict get $term end] cx cy
        incr cy [dict get $floor shift [dict get $term row]]
        dict incr lengths $net [expr {abs([dict get $term x] - $cx)}]
        dict lappend layers $net metal4
        if {[dict get $term x] != $cx} { dict lappend layers $net metal3 }
        set y ""
        foreach trunk $trunks {
            lassign $trunk tnet channel x0 x1 tracks k
            if {$tnet eq $net && $channel == [dict get $term channel]} {
                set y [WireTrackY $floor $channel $k $tracks $pitch]
            }
        }
        dict incr lengths $net [expr {abs($y - $cy)}]
    }
    set ys {}
    foreach trunk $trunks {
        lassign $trunk net channel x0 x1 tracks k
        dict incr lengths $net [expr {$x1 - $x0}]
        dict lappend layers $net metal3
        dict lappend ys $net [WireTrackY $floor $channel $k $tracks $pitch]
    }
    dict for {net riser} $risers {
        set list [dict get $ys $net]
        dict incr lengths $net [expr {[tcl::mathfunc::max {*}$list] - [tcl::mathfunc::min {*}$list]}]
    }
    set report {}
    foreach net [dict keys $nets] {
        if {![dict exists $lengths $net]} continue
        set length [Um [dict get $lengths $net]]
        set count [llength [lsort -unique [dict get $layers $net]]]
        puts "ft::route: net $net: $length um on $count layers"
        dict set report $net [list length $length layers $count]
    }

    # matched pairs: the pair's drains and gates, a mirror's devices of equal fingers
    set owner {}
    foreach term $terms {
        dict set owner [list [dict get $term block] [dict get $term port]] [dict get $term net]
    }
    dict for {name block} [dict get $floor blocks] {
        set couples {}
        if {[dict get $block kind] eq "pair"} {
            set couples {{da db} {ga gb}}
        } elseif {[dict get $block kind] eq "mirror"} {
            set fingers [dict get $block fingers]
            for {set i 0} {$i < [llength $fingers]} {incr i} {
                for {set j [expr {$i + 1}]} {$j < [llength $fingers]} {incr j} {
                    if {[lindex $fingers $i] == [lindex $fingers $j]} {
                        lappend couples [list d[expr {$i + 1}] d[expr {$j + 1}]]
                    }
                }
            }
        }
        foreach couple $couples {
            lassign $couple a b
            if {![dict exists $owner [list $name $a]] || ![dict exists $owner [list $name $b]]} continue
            set na [dict get $owner [list $name $a]]
            set nb [dict get $owner [list $name $b]]
            if {$na eq $nb} continue
            puts "ft::route: matched $name $a $b: $na [dict get $report $na length] um, $nb [dict get $report $nb length] um"
        }
    }
    return $report
}
