# kit: sky130A
package require fathomtile
ft::kit sky130A
set root $ft::root

# The cells in memory, sorted, to see that a failed command leaves none behind.
proc cells {} { lsort [cellname list allcells] }

# A new empty cell NAME, loaded as the edit cell.
proc home {name} {
    if {[cellname list exists $name] eq "0"} { cellname create $name }
    load $name
    return $name
}

# Cells that a case built, deleted again.
proc drop {args} {
    home place_home
    foreach c $args {
        if {[cellname list exists $c] ne "0"} { cellname delete $c -noprompt }
    }
}

# The user's four primitives under the names PREFIX_inp, PREFIX_ld, PREFIX_cc and PREFIX_rz;
# returns their names.
proc user4 {prefix} {
    ft::pair ${prefix}_inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    ft::mirror ${prefix}_ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    ft::guardring ${prefix}_inp -tap psub
    ft::caparray ${prefix}_cc -unit cap_mim_m3_1 -n 4 -centroid
    ft::resarray ${prefix}_rz -dev res_xhigh_po -w 1 -segments 6
    return [lmap n {inp ld cc rz} {set n ${prefix}_$n}]
}

# The cells that user4 PREFIX built, rings included, and TOPS.
proc drop4 {prefix args} {
    drop {*}$args {*}[lmap n {inp ld cc rz inp_ring} {set n ${prefix}_$n}]
}

# The abutment box (internal units) of every instance of TOP: id -> box. It is read from the
# .mag text that Magic writes for TOP (each use line's transform applied to its cell's
# FIXED_BBOX), not from ft::place's properties. Magic's `instance list abutment` answers nothing
# for some instances of a cell that has several parents.
proc instboxes {top} {
    dict map {id entry} [placement $top] {lindex $entry 0}
}

# Every instance of TOP as id -> {box orientation}, orientation N, or FN when flipped in x.
proc placement {top} {
    set d [file join [tcltest::temporaryDirectory] placement]
    file mkdir $d
    set previous [cellname list window]
    set here [pwd]
    load $top
    cd $d
    save $top
    cd $here
    load $previous
    set h [open [file join $d $top.mag]]
    set text [read $h]
    close $h
    set scale 1.0
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> m n]} { set scale [expr {double($m) / $n}] }
    set k [expr {0.01 * $scale / [dict get [ft::Kit test] grid]}]
    set out {}
    foreach {- child id a b c e f g} [regexp -all -inline -line {^use (\S+) +(\S+).*\n(?:timestamp .*\n)?transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text] {
        set c [expr {$c * $k}]
        set g [expr {$g * $k}]
        lassign [ownbox $child] x0 y0 x1 y1
        set xs {}
        set ys {}
        foreach {x y} [list $x0 $y0 $x1 $y1] {
            lappend xs [expr {int(round($a * $x + $b * $y + $c))}]
            lappend ys [expr {int(round($e * $x + $f * $y + $g))}]
        }
        set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        set orient [expr {$a == 1 && $b == 0 && $e == 0 && $f == 1 ? "N" : $a == -1 && $b == 0 && $e == 0 && $f == 1 ? "FN" : "$a $b $e $f"}]
        dict set out $id [list $box $orient]
    }
    return $out
}

# The FIXED_BBOX of CELL in internal units.
proc ownbox {cell} {
    lmap v [cellname property $cell FIXED_BBOX] {expr {$v}}
}

proc width {box} { expr {[lindex $box 2] - [lindex $box 0]} }
proc height {box} { expr {[lindex $box 3] - [lindex $box 1]} }

# Distance between two boxes (internal units): the larger of the gaps in x and in y, negative
# when they overlap.
proc apart {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {max(max($bx0 - $ax1, $ax0 - $bx1), max($by0 - $ay1, $ay0 - $by1))}
}

set grid [ft::U [dict get $ft::kit place grid]]
set gap [ft::U [dict get $ft::kit place gap]]
set channel [ft::U [dict get $ft::kit place channel]]
set spacing [ft::U [dict get $ft::kit place spacing]]

# Magic's full rule deck over TOP's box: {rule count ...}.
proc drcfull {top} {
    set previous [cellname list window]
    load $top
    drc on
    drc style drc(full)
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    box values [expr {$x0 - 400}] [expr {$y0 - 400}] [expr {$x1 + 400}] [expr {$y1 + 400}]
    drc check
    drc catchup
    set out {}
    foreach {why boxes} [drc listall why] { lappend out $why [llength $boxes] }
    load $previous
    return $out
}

# THE DEFAULT ROW

test place.row.order {one row, left to right in the order of the list, every block's bottom on the row's} -setup {
    home place_home
    set names [user4 ro]
} -body {
    ft::place $names -cell ro_top
    set boxes [instboxes ro_top]
    set lefts [lmap n $names {lindex [dict get $boxes $n] 0}]
    list [expr {$lefts eq [lsort -integer $lefts]}] [lsort -unique [lmap n $names {lindex [dict get $boxes $n] 1}]] \
        [lsort [dict keys $boxes]] [lsort $names]
} -cleanup {
    drop4 ro ro_top
} -result {1 0 {ro_cc ro_inp ro_ld ro_rz} {ro_cc ro_inp ro_ld ro_rz}}

test place.row.grid {every block's box starts on the routing grid (0.6 um) in x and y} -setup {
    home place_home
    set names [user4 gr]
} -body {
    ft::place $names -cell gr_top -rows [list [lrange $names 0 1] [lrange $names 2 3]]
    set off {}
    dict for {n box} [instboxes gr_top] {
        if {[lindex $box 0] % $grid || [lindex $box 1] % $grid} { lappend off "$n $box" }
    }
    set off
} -cleanup {
    drop4 gr gr_top
} -result {}

test place.row.gap {blocks of a row are at least the kit's gap (3 um) apart, and less than one grid step more} -setup {
    home place_home
    set names [user4 ga]
} -body {
    ft::place $names -cell ga_top
    set boxes [instboxes ga_top]
    set bad {}
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        set d [expr {[lindex [dict get $boxes $b] 0] - [lindex [dict get $boxes $a] 2]}]
        if {$d < $gap || $d >= $gap + $grid} { lappend bad "$a $b [ft::Length $d]" }
    }
    set bad
} -cleanup {
    drop4 ga ga_top
} -result {}

test place.row.size {each block's box is its primitive's FIXED_BBOX moved, the ring included} -setup {
    home place_home
    set names [user4 sz]
} -body {
    ft::place $names -cell sz_top
    set boxes [instboxes sz_top]
    lmap n $names {
        set own [ownbox $n]
        set box [dict get $boxes $n]
        expr {[width $own] == [width $box] && [height $own] == [height $box]}
    }
} -cleanup {
    drop4 sz sz_top
} -result {1 1 1 1}

test place.row.overlap {no two blocks overlap, and every two are at least the kit's spacing apart, in one row and in rows} -setup {
    home place_home
    set names [user4 ov]
} -body {
    ft::place $names -cell ov_one
    ft::place $names -cell ov_rows -rows [list [lrange $names 0 0] [lrange $names 1 2] [lrange $names 3 3]]
    set bad {}
    foreach top {ov_one ov_rows} {
        set boxes [instboxes $top]
        foreach a $names {
            foreach b $names {
                if {$a ne $b && [apart [dict get $boxes $a] [dict get $boxes $b]] < $spacing} {
                    lappend bad "$top $a $b"
                }
            }
        }
    }
    set bad
} -cleanup {
    drop4 ov ov_one ov_rows
} -result {}

# ROWS

test place.rows.order {-rows from the bottom up: each row above the one before by at least the channel (6 um), less one grid step more} -setup {
    home place_home
    set names [user4 rw]
} -body {
    lassign $names inp ld cc rz
    ft::place $names -cell rw_top -rows [list [list $cc $rz] [list $inp] [list $ld]]
    set b [instboxes rw_top]
    set row0 [expr {max([lindex [dict get $b $cc] 3], [lindex [dict get $b $rz] 3])}]
    set up1 [expr {[lindex [dict get $b $inp] 1] - $row0}]
    set up2 [expr {[lindex [dict get $b $ld] 1] - [lindex [dict get $b $inp] 3]}]
    list [lindex [dict get $b $cc] 1] [lindex [dict get $b $rz] 1] \
        [expr {$up1 >= $channel && $up1 < $channel + $grid}] [expr {$up2 >= $channel && $up2 < $channel + $grid}] \
        [expr {[lindex [dict get $b $cc] 0] < [lindex [dict get $b $rz] 0]}]
} -cleanup {
    drop4 rw rw_top
} -result {0 0 1 1 1}

test place.rows.centre {every row is centred on the widest row, to within half a grid step} -setup {
    home place_home
    set names [user4 ce]
} -body {
    lassign $names inp ld cc rz
    ft::place $names -cell ce_top -rows [list [list $inp $ld] [list $cc] [list $rz]]
    set b [instboxes ce_top]
    set axis [expr {([lindex [dict get $b $inp] 0] + [lindex [dict get $b $ld] 2]) / 2.0}]
    set bad {}
    foreach n [list $cc $rz] {
        set centre [expr {([lindex [dict get $b $n] 0] + [lindex [dict get $b $n] 2]) / 2.0}]
        if {abs($centre - $axis) > $grid / 2.0} { lappend bad "$n [expr {$centre - $axis}]" }
    }
    list [lindex [dict get $b $inp] 0] $bad
} -cleanup {
    drop4 ce ce_top
} -result {0 {}}

# MIRROR

test place.mirror.flip {-mirror flips the named block about its own vertical axis, in its own box; the others stay upright} -setup {
    home place_home
    set names [user4 mi]
} -body {
    lassign $names inp ld cc rz
    ft::place $names -cell mi_flip -mirror [list $ld]
    ft::place $names -cell mi_flat
    set flip [instboxes mi_flip]
    set flat [instboxes mi_flat]
    set p [placement mi_flip]
    set orients [lmap n $names {lindex [dict get $p $n] 1}]
    list [expr {[dict get $flip $ld] eq [dict get $flat $ld]}] $orients
} -cleanup {
    drop4 mi mi_flip mi_flat
} -result {1 {N FN N N}}

test place.mirror.halves {two halves, one mirrored, face each other across the row's axis: their ports lie at mirror places} -setup {
    home place_home
    ft::mirror mh_a -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    ft::mirror mh_b -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
} -body {
    ft::place {mh_a mh_b} -cell mh_top -mirror mh_b
    set b [instboxes mh_top]
    set axis [expr {([lindex [dict get $b mh_a] 0] + [lindex [dict get $b mh_b] 2]) / 2.0}]
    # Port g of each half, from its own record (um, in the primitive), taken to the top cell.
    set port [lsearch -inline -index 0 [cellname property mh_a ft_ports] g]
    lassign [lmap v [lrange $port 3 end] {ft::U $v}] px0 py0 px1 py1
    lassign [ownbox mh_a] ox0
    set a_centre [expr {[lindex [dict get $b mh_a] 0] + ($px0 + $px1) / 2.0 - $ox0}]
    set b_centre [expr {[lindex [dict get $b mh_b] 2] - ($px0 + $px1) / 2.0 + $ox0}]
    expr {abs(($a_centre + $b_centre) / 2.0 - $axis) < 1e-6}
} -cleanup {
    drop mh_top mh_a mh_b
} -result 1

# PROPERTIES

test place.props.values {the floorplan is recorded on the top cell: rows, each block's row, box (um) and orientation, grid, spacing, gap and channel} -setup {
    home place_home
    set names [user4 pv]
} -body {
    lassign $names inp ld cc rz
    set rows [list [list $inp $ld] [list $cc $rz]]
    ft::place $names -cell pv_top -rows $rows -mirror [list $ld]
    set p [ft::PropertiesOf pv_top]
    set boxes [instboxes pv_top]
    set ok {}
    dict for {n record} [dict get $p ft_blocks] {
        lappend ok [expr {[lmap v [dict get $record box] {ft::U $v}] eq [dict get $boxes $n]}]
    }
    list [expr {[dict get $p ft_rows] eq $rows}] [lsort [dict keys [dict get $p ft_blocks]]] \
        [lmap n $names {dict get $p ft_blocks $n row}] [lmap n $names {dict get $p ft_blocks $n orient}] $ok \
        [dict get $p ft_route_grid] [dict get $p ft_spacing] [dict get $p ft_gap] [dict get $p ft_channel]
} -cleanup {
    drop4 pv pv_top
} -result {1 {pv_cc pv_inp pv_ld pv_rz} {0 0 1 1} {N FN N N} {1 1 1 1} 0.600 2.000 3.000 6.000}

test place.props.readback {the properties parse back from the saved .mag as they were written} -setup {
    home place_home
    set names [user4 pr]
} -body {
    lassign $names inp ld cc rz
    ft::place $names -cell pr_top -rows [list [list $inp $ld] [list $cc $rz]] -mirror [list $ld]
    set keys {FIXED_BBOX ft_rows ft_blocks ft_route_grid ft_spacing ft_gap ft_channel}
    set before [lmap k $keys {cellname property pr_top $k}]
    set d [file join [tcltest::temporaryDirectory] readback]
    file delete -force $d
    file mkdir $d
    set here [pwd]
    cd $d
    foreach c [list {*}$names ${inp}_ring pr_top] {
        load $c
        save $c
    }
    cd $here
    home place_home
    drop pr_top
    load [file join $d pr_top.mag]
    home place_home
    set after [lmap k $keys {cellname property pr_top $k}]
    set blocks [cellname property pr_top ft_blocks]
    list [expr {$before eq $after}] [dict get $blocks $ld orient] [llength [dict get $blocks $cc box]] \
        [string is double -strict [lindex [dict get $blocks $cc box] 2]]
} -cleanup {
    drop4 pr pr_top
} -result {1 FN 4 1}

test place.props.outline {the top cell's FIXED_BBOX is the box around all blocks} -setup {
    home place_home
    set names [user4 ol]
} -body {
    ft::place $names -cell ol_top -rows [list [lrange $names 0 1] [lrange $names 2 3]]
    set all {}
    dict for {n box} [instboxes ol_top] {
        set all [expr {$all eq "" ? $box : [ft::BoxUnion $all $box]}]
    }
    expr {$all eq [ownbox ol_top]}
} -cleanup {
    drop4 ol ol_top
} -result 1

# UNNAMED TOP CELL

test place.unnamed.scratch {without -cell the top cell is ft_placed until it is named, and ft::place returns that name} -setup {
    home place_home
    set names [user4 un]
} -body {
    list [ft::place $names] [cellname list exists ft_placed]
} -cleanup {
    drop4 un ft_placed
} -result {ft_placed ft_placed}

test place.unnamed.second {a second unnamed placement is an error that asks to name the first, and leaves no cell} -setup {
    home place_home
    set names [user4 us]
    ft::place $names
} -body {
    set before [cells]
    list [catch {ft::place $names} msg] [string match "*unnamed placement (ft_placed) is in memory already*ft::write CELL*-cell NAME*" $msg] \
        [expr {[cells] eq $before}]
} -cleanup {
    drop4 us ft_placed
} -result {1 1 1}

test place.unnamed.name {ft::PlacedTop CELL renames the unnamed placement to CELL, keeping its blocks and properties} -setup {
    home place_home
    set names [user4 um]
    ft::place $names
    set rows [cellname property ft_placed ft_rows]
} -body {
    list [ft::PlacedTop um_amp] [cellname list exists ft_placed] [lsort [cellname list children um_amp]] \
        [expr {[cellname property um_amp ft_rows] eq $rows}]
} -cleanup {
    drop4 um um_amp ft_placed
} -result {um_amp 0 {um_cc um_inp um_ld um_rz} 1}

test place.unnamed.existing {ft::PlacedTop names nothing when CELL is in memory, or when no unnamed placement is} -setup {
    home place_home
    set names [user4 ue]
    ft::place $names -cell ue_top
} -body {
    set a [ft::PlacedTop ue_top]
    set b [ft::PlacedTop ue_none]
    ft::place $names
    set c [ft::PlacedTop ue_top]
    list $a $b [cellname list exists ue_none] $c [cellname list exists ft_placed]
} -cleanup {
    drop4 ue ue_top ft_placed
} -result {ue_top ue_none 0 ue_top ft_placed}

test place.unnamed.badname {ft::PlacedTop with a name that is no cell name keeps the placement unnamed and says why} -setup {
    home place_home
    set names [user4 ub]
    ft::place $names
} -body {
    list [catch {ft::PlacedTop 9amp} msg] [string match "*'9amp' is not a cell name*" $msg] [cellname list exists ft_placed]
} -cleanup {
    drop4 ub ft_placed
} -result {1 1 ft_placed}

test place.unnamed.check {ft::place without -cell, then ft::check NAME: the check names the placement NAME and reads it, a verdict and never the error that no cell NAME is in memory} -setup {
    home place_home
    set names [user4 uk]
    ft::place $names
} -body {
    set status [catch {ft::check uk_amp} verdict]
    list $status [regexp {^(PASS|FAIL: .+)$} $verdict] [cellname list exists ft_placed] [cellname list exists uk_amp] $verdict
} -cleanup {
    drop4 uk uk_amp ft_placed
    file delete -force [file join $root build sky130A check uk_amp]
} -match glob -result {0 1 0 uk_amp *}

# BAD INPUT

# Each bad call fails with a message that says what is wrong, and leaves the cells as they were.
foreach {name call pattern} {
    unknown    {ft::place {bi_inp bi_nothere}}                         {*no primitive named bi_nothere; build it first*}
    plain      {ft::place {bi_inp bi_plain}}                           {*bi_plain is not a fathom-tile primitive (it has no ft_kind)*}
    ring       {ft::place {bi_inp bi_inp_ring}}                        {*bi_inp_ring is a guard ring; place the primitive that holds it*}
    twice      {ft::place {bi_inp bi_ld bi_inp}}                       {*the list of primitives names bi_inp twice*}
    tworows    {ft::place {bi_inp bi_ld} -rows {{bi_inp bi_ld} {bi_inp}}} {*-rows names bi_inp in two rows*}
    rowtwice   {ft::place {bi_inp bi_ld} -rows {{bi_inp bi_inp bi_ld}}} {*a row of -rows names bi_inp twice*}
    empty      {ft::place {}}                                          {*the list of primitives is empty*}
    leaves     {ft::place {bi_inp bi_ld bi_cc} -rows {{bi_inp bi_ld}}} {*-rows leaves out bi_cc of the list of primitives*}
    adds       {ft::place {bi_inp bi_ld} -rows {{bi_inp bi_ld} {bi_cc}}} {*-rows names bi_cc, which is not in the list of primitives (bi_inp, bi_ld)*}
    emptyrow   {ft::place {bi_inp bi_ld} -rows {{bi_inp bi_ld} {}}}    {*-rows holds an empty row*}
    exists     {ft::place {bi_inp bi_ld} -cell bi_cc}                  {*a cell named bi_cc already exists; choose another name*}
    leafname   {ft::place {bi_inp bi_ld} -cell tap_psub_strip}         {*tap_psub_strip is the name of a leaf of kit sky130A*}
    badname    {ft::place {bi_inp bi_ld} -cell 9top}                   {*'9top' is not a cell name*}
    mirror     {ft::place {bi_inp bi_ld} -mirror bi_cc}                {*-mirror names bi_cc, which is not in the list of primitives*}
    option     {ft::place {bi_inp bi_ld} -flip bi_ld}                  {*unknown option '-flip'; allowed: -cell, -rows, -mirror*}
    optwice    {ft::place {bi_inp bi_ld} -cell a1 -cell a2}            {*option -cell is given twice*}
    novalue    {ft::place {bi_inp bi_ld} -rows}                        {*option -rows has no value*}
    nolist     {ft::place -cell bi_top}                                {*the list of primitives is missing*usage: ft::place LIST*}
    notalist   {ft::place "bi_inp \{bi_ld"}                            {*is not a Tcl list of names*}
    notname    {ft::place {bi_inp bi-ld}}                              {*holds 'bi-ld', which is not a cell name*}
} {
    test place.bad.$name "ft::place with bad input ($name) fails, says why and leaves the cells as they were" -setup {
        home place_home
        user4 bi
        cellname create bi_plain
        set before [cells]
    } -body {
        list [catch $call msg] [string match $pattern $msg] [string match "ft::place: *" $msg] [expr {[cells] eq $before}]
    } -cleanup {
        drop4 bi bi_plain
    } -result {1 1 1 1}
}

test place.bad.nokit {ft::place before ft::kit fails and asks for ft::kit} -setup {
    set saved $::ft::kit
    set ::ft::kit {}
    set before [cells]
} -body {
    list [catch {ft::place {a b}} msg] [string match "ft::place: no kit is loaded; run ft::kit*" $msg] [expr {[cells] eq $before}]
} -cleanup {
    set ::ft::kit $saved
} -result {1 1 1}

test place.bad.noplace {a kit without a place record fails and names its kit.tcl} -setup {
    home place_home
    user4 np
    set saved $::ft::kit
    dict set ::ft::kit place {}
    set before [cells]
} -body {
    list [catch {ft::place {np_inp np_ld}} msg] [string match "*kit sky130A has no place record yet; add it to *kit.tcl*" $msg] \
        [expr {[cells] eq $before}]
} -cleanup {
    set ::ft::kit $saved
    drop4 np
} -result {1 1 1}

test place.bad.editcell {ft::place gives back the edit cell it found, on success and on failure} -setup {
    set names [user4 ec]
    home ec_home
} -body {
    ft::place $names -cell ec_top
    set a [cellname list window]
    catch {ft::place $names -cell ec_top}
    list $a [cellname list window]
} -cleanup {
    drop4 ec ec_top ec_home
} -result {ec_home ec_home}

# KIT RECORD

# Every key of the schema's place record, so that a key added to it is tested too.
foreach key [dict keys [dict get $::ft::schema place]] {
    test place.kit.$key "a place record without $key fails at ft::kit and names the key" -body {
        set kit $::ft::kit
        dict unset kit place $key
        list [catch {ft::CheckKit $kit} msg] [string match "ft::kit: *kit.tcl: place has no key '$key'" $msg]
    } -result {1 1}
    test place.kit.${key}_zero "a place $key of 0 fails at ft::kit and names the key" -body {
        set kit $::ft::kit
        dict set kit place $key 0
        list [catch {ft::CheckKit $kit} msg] [string match "ft::kit: *kit.tcl: place: $key is '0', not a positive length in um" $msg]
    } -result {1 1}
    test place.kit.${key}_text "a place $key that is no number fails at ft::kit" -body {
        set kit $::ft::kit
        dict set kit place $key 3um
        list [catch {ft::CheckKit $kit} msg] [string match "*place: $key is '3um', not a positive length in um" $msg]
    } -result {1 1}
}

foreach key {gap channel} {
    test place.kit.${key}_below "a place $key just under the spacing fails, and one equal to it passes" -body {
        set kit $::ft::kit
        set s [dict get $kit place spacing]
        dict set kit place $key [expr {$s - 0.005}]
        set under [catch {ft::CheckKit $kit} msg]
        dict set kit place $key $s
        list $under [string match "*place: $key is * um, less than the spacing between blocks, $s um" $msg] [catch {ft::CheckKit $kit}]
    } -result {1 1 0}
}

test place.kit.metals {the metals of the kit must be words, and there must be one at least} -body {
    set kit $::ft::kit
    dict set kit metals {metal1 {metal 2}}
    set a [catch {ft::CheckKit $kit} m1]
    list $a [string match "*metals is 'metal1 {metal 2}', not one or more words*" $m1]
} -result {1 1}

test place.kit.optional {a kit without a place record and metals (ihp-sg13g2 today) passes the schema} -body {
    set kit $::ft::kit
    dict set kit place {}
    dict set kit metals {}
    ft::CheckKit $kit
} -result {}

# DRC

test place.drc.user {the user's four blocks placed in one row and in two rows: Magic full DRC clean} -setup {
    home place_home
    set names [user4 dr]
} -body {
    ft::place $names -cell dr_one
    ft::place $names -cell dr_two -rows [list [lrange $names 0 1] [lrange $names 2 3]] -mirror [lrange $names 1 1]
    list [drcfull dr_one] [drcfull dr_two]
} -cleanup {
    drop4 dr dr_one dr_two
} -result {{} {}}

# Blocks of every kind that the tiler builds, two of each: a pair in its psub ring and without,
# a pfet mirror without a ring (its n-well reaches its box) and in its n-well ring, an nfet
# mirror, the cap array and the resistor array.
proc kinds {} {
    foreach i {1 2} {
        ft::pair k${i}_pr -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
        ft::guardring k${i}_pr -tap psub
        ft::pair k${i}_pb -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
        ft::mirror k${i}_mb -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
        ft::mirror k${i}_mr -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
        ft::guardring k${i}_mr -tap nwell
        ft::mirror k${i}_mn -dev nfet_g5v0d10v5 -w 12 -l 2 -ratio 2:2 -dummies 1
        ft::caparray k${i}_cc -unit cap_mim_m3_1 -n 4 -centroid
        ft::resarray k${i}_rz -dev res_xhigh_po -w 1 -segments 6
    }
    return {pr pb mb mr mn cc rz}
}

proc dropkinds {} {
    foreach i {1 2} {
        drop k${i}_pr k${i}_pb k${i}_mb k${i}_mr k${i}_mn k${i}_cc k${i}_rz k${i}_pr_ring k${i}_mr_ring
    }
}

# The kit record with every distance between blocks set to D um on a grid of 0.1 um (the
# abutment grid), so that two blocks sit exactly D apart.
proc tight {d} {
    dict set ::ft::kit place [dict create grid 0.1 spacing $d gap $d channel $d]
}

test place.drc.spacing {every two kinds of block, side by side and one above the other, exactly the kit's spacing apart: Magic full DRC clean} -setup {
    home place_home
    set kinds [kinds]
    set saved $::ft::kit
    tight [dict get $saved place spacing]
} -body {
    set dirty {}
    foreach a $kinds {
        foreach b $kinds {
            ft::place [list k1_$a k2_$b] -cell sp_beside
            ft::place [list k1_$a k2_$b] -cell sp_above -rows [list k1_$a k2_$b]
            foreach top {sp_beside sp_above} {
                set found [drcfull $top]
                if {[llength $found]} { lappend dirty "$a $b $top: $found" }
                drop $top
            }
        }
    }
    set dirty
} -cleanup {
    set ::ft::kit $saved
    drop sp_beside sp_above
    dropkinds
} -result {}

test place.drc.past {two pfet mirrors without rings 0.1 um closer than the kit's spacing break the n-well spacing (nwell.8), side by side and one above the other} -setup {
    home place_home
    ft::mirror pp_a -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    ft::mirror pp_b -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    set saved $::ft::kit
    tight [expr {[dict get $saved place spacing] - 0.1}]
} -body {
    ft::place {pp_a pp_b} -cell pp_beside
    ft::place {pp_a pp_b} -cell pp_above -rows {pp_a pp_b}
    lmap top {pp_beside pp_above} {
        expr {[lsearch -glob [drcfull $top] "*nwell.8*"] >= 0}
    }
} -cleanup {
    set ::ft::kit $saved
    drop pp_beside pp_above pp_a pp_b
} -result {1 1}

# HELP AND EXPORT

test place.help {ft::help lists ft::place and ft::write with their options} -body {
    set text [ft::help]
    list [regexp {usage: ft::place LIST \?-cell NAME\? \?-rows \{ROW \.\.\.\}\? \?-mirror \{NAME \.\.\.\}\?} $text] \
        [regexp {\n    -rows  } $text] [regexp {usage: ft::write CELL \?-gds\? \?-lef\? \?-spice\?} $text]
} -result {1 1 1}

test place.export {namespace import ft::* brings ft::place and ft::write} -body {
    namespace eval ::place_import { namespace import ::ft::* }
    lmap c {place write} { namespace origin ::place_import::$c }
} -cleanup {
    namespace delete ::place_import
} -result {::ft::place ::ft::write}

# THE USER'S LINES

# The user's lines: the README's block "Using the package", from `package require` on.
proc user_lines {} {
    global root
    set h [open [file join $root README.md]]
    set text [read $h]
    close $h
    if {![regexp {## Using the package[^\n]*\n(.*?)\n## } $text -> section]} {
        error "README.md has no section 'Using the package'"
    }
    set lines {}
    set on 0
    foreach line [split $section \n] {
        if {[regexp {^    package require fathomtile} $line]} { set on 1 }
        if {$on && [regexp {^    (\S.*)$} $line -> code]} { lappend lines $code }
        if {$on && ![regexp {^    } $line]} break
    }
    return $lines
}

# The user's lines run in a fresh magic in folder DIR, each in turn; the first that fails stops
# the run. Returns the lines that the run prints: 'stop LINE' and 'error MESSAGE' then, or
# 'whole' when every line ran, the lines of ft::check, and 'file NAME' for each file that
# ft::write left in build/sky130A.
proc run_user {dir} {
    set script [file join $dir user.tcl]
    set h [open $script w]
    puts $h "set lines [list [user_lines]]"
    puts $h {
        set stopped ""
        foreach line $lines {
            if {[catch {uplevel #0 $line} msg]} {
                puts "stop $line"
                puts "error $msg"
                set stopped 1
                break
            }
        }
        if {$stopped eq ""} { puts whole }
        foreach f [lsort [glob -nocomplain -directory build/sky130A *]] { puts "file [file tail $f]" }
        exit 0
    }
    close $h
    set here [pwd]
    cd $dir
    catch {exec magic -dnull -noconsole $script </dev/null 2>@1} output
    cd $here
    return [lmap line [split $output \n] {expr {[regexp {^(stop|error|whole|file|ft::check) } $line] || $line eq "whole" ? $line : [continue]}}]
}

test place.user.lines {the README's block holds the user's nine lines, from package require to ft::write} -body {
    set lines [user_lines]
    list [llength $lines] [lindex $lines 0] [lindex $lines 7] [lindex $lines end]
} -result {9 {package require fathomtile} {ft::place {inp ld cc rz}; ft::route; ft::check amp_fc2} {ft::write amp_fc2 -gds -lef -spice}}

test place.user.stop {the user's lines fail nowhere but at ft::route: they run whole, or stop there with an error of ft::route} -setup {
    set dir [file join [tcltest::temporaryDirectory] user_stop]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root tests cases route_user.spice] [file join $dir amp_fc2.spice]
} -body {
    set out [run_user $dir]
    expr {"whole" in $out || ([lsearch -exact $out "stop ft::place {inp ld cc rz}; ft::route; ft::check amp_fc2"] >= 0
                              && [lsearch -glob $out {error ft::route: *}] >= 0)}
} -cleanup {
    file delete -force $dir
} -result 1

test place.user.whole {the user's nine lines run whole on sky130A, with the project's netlist of them in their folder: ft::check passes and ft::write leaves the GDS, LEF and netlist} -setup {
    set dir [file join [tcltest::temporaryDirectory] user_whole]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root tests cases route_user.spice] [file join $dir amp_fc2.spice]
} -body {
    set out [run_user $dir]
    list [expr {"whole" in $out}] [expr {"ft::check amp_fc2: PASS" in $out}] \
        [lmap f {amp_fc2.gds amp_fc2.lef amp_fc2.spice} {expr {"file $f" in $out}}]
} -cleanup {
    file delete -force $dir
} -result {1 1 {1 1 1}}
