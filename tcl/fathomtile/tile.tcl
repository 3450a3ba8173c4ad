# Pattern parsing and finger order. No Magic command is called here, so that tclsh can run
# these procedures too.

namespace eval ft::tile {}

# ft::tile::rows PATTERN LETTERS FINGERS -> the unit rows, the tile repeated along each row
# until each device of LETTERS has FINGERS gate fingers. Every bad input is an error.
# A pattern is a tile of rows separated by '/', each row a string of device letters. One letter
# is one unit: two gate fingers of that device around its own drain, with the source on both
# outer sides, so that neighbouring units share a source column. A row string ABBA is therefore
# the gate order A A B B B B A A, and its contact columns read S Da S Db S Db S Da S.
proc ft::tile::rows {pattern letters fingers} {
    # Decimal digits without a leading zero only: Tcl reads 010 as eight.
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "fingers must be a positive whole number in decimal without leading zeros, not '$fingers'"
    }
    if {$pattern eq ""} {
        error "the pattern is empty: give rows of [join $letters {, }] separated by '/', e.g. ABBA/BAAB"
    }
    set rows [split $pattern /]
    set width [string length [lindex $rows 0]]
    foreach row $rows {
        if {$row eq ""} {
            error "pattern '$pattern' has an empty row"
        }
        if {![regexp "^\[[join $letters {}]\]+\$" $row]} {
            error "pattern '$pattern': row '$row' has a letter other than [join $letters {, }]"
        }
        if {[string length $row] != $width} {
            error "pattern '$pattern': rows differ in length; every row of the tile must be as long"
        }
    }
    set counts {}
    foreach letter $letters {
        dict set counts $letter [regexp -all $letter $pattern]
    }
    foreach letter $letters {
        if {[dict get $counts $letter] != [dict get $counts [lindex $letters 0]]} {
            set units {}
            dict for {name count} $counts { lappend units "$count $name" }
            error "pattern '$pattern' holds [join $units { and }] units: every device needs as many"
        }
    }
    # fingers a device from one tile, two a unit
    set per_tile [expr {2 * [dict get $counts [lindex $letters 0]]}]
    if {$fingers % $per_tile != 0} {
        error "pattern '$pattern' gives each device $per_tile fingers a tile (two a letter):\
               $fingers fingers is not a whole number of tiles; use a multiple of $per_tile"
    }
    set tiles [expr {$fingers / $per_tile}]
    return [lmap row $rows {string repeat $row $tiles}]
}

# ft::tile::gates ROW DUMMIES -> the gate order along one row, D for a dummy finger.
proc ft::tile::gates {row dummies} {
    set order [string repeat D $dummies]
    foreach unit [split $row {}] {
        append order $unit$unit
    }
    append order [string repeat D $dummies]
    return $order
}

# ft::tile::columns ROW DUMMIES -> the net letter of each contact column along one row, left to
# right: S for the common source (dummies are tied to it), or the letter of the unit whose drain
# it is. There is one column more than there are gates.
proc ft::tile::columns {row dummies} {
    set columns [lrepeat [expr {$dummies + 1}] S]
    foreach unit [split $row {}] {
        lappend columns $unit S
    }
    lappend columns {*}[lrepeat $dummies S]
    return $columns
}

# ft::tile::centroid ROW_LIST LETTER DUMMIES -> {x y} of LETTER's gate fingers, in finger
# pitches from the left end of the first gate and in rows from the first row.
proc ft::tile::centroid {rows letter dummies} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    set y 0
    foreach row $rows {
        set x 0
        foreach gate [split [gates $row $dummies] {}] {
            if {$gate eq $letter} {
                set sum_x [expr {$sum_x + $x}]
                set sum_y [expr {$sum_y + $y}]
                incr count
            }
            incr x
        }
        incr y
    }
    if {$count == 0} { error "no finger of $letter in [join $rows /]" }
    list [expr {$sum_x / $count}] [expr {$sum_y / $count}]
}

# MIRROR ORDER

namespace eval ft::tile {
    variable mirror_devices 8    ;# devices of one mirror
    variable mirror_fingers 2048 ;# fingers of its one row, dummies not counted
}

# ft::tile::mirror RATIO WIDTH LEAF -> a dict of the mirror's tiling:
#   split     0 for whole units, 1 for half-units
#   finger_w  the gate width of one finger, um, as leaf names write it
#   order     the device (1 to k) of each unit or half-unit along the row, left to right
#   fingers   the gate fingers of each device
#   leaf      the finger leaf's file
#   single    1 for a ratio of one entry, which is tiled as plain fingers (ft::tile::single)
# RATIO is the units of each device joined by ':' (1:1:2), WIDTH the width of one unit in um.
# LEAF is a command prefix that is called with a finger width and returns the finger leaf's file.
# A unit is two fingers of WIDTH/2 around its own drain. Whole units are kept when at most one
# device has an odd count: the row is then a palindrome, that device's odd unit in the middle,
# so every device's centroid is the row's centre. Otherwise every unit splits into two
# half-units of two fingers of WIDTH/4, every count is even, and the palindrome always exists.
proc ft::tile::mirror {ratio width leaf} {
    variable mirror_fingers
    set counts [ratio $ratio]
    set unit [divide $width 1]
    if {[llength $counts] == 1} {
        return [single $ratio $unit $leaf]
    }

    # split
    set odd 0
    foreach count $counts {
        if {$count % 2} { incr odd }
    }
    set split [expr {$odd > 1}]
    set finger_w [divide $unit [expr {$split ? 4 : 2}]]
    set per_unit [expr {$split ? 4 : 2}]
    set total 0
    foreach count $counts { incr total [expr {$count * $per_unit}] }
    if {$total > $mirror_fingers} {
        error "ratio '$ratio' takes $total fingers[expr {$split ? " once its units split" : ""}],\
               more than the $mirror_fingers that one row holds"
    }
    set file [{*}$leaf $finger_w]
    if {![file readable $file]} {
        set why [expr {$split ? "its units split into half-units of two fingers of $finger_w um (W/4), because whole units cannot centre every device"
                              : "a unit is two fingers of $finger_w um (W/2)"}]
        error "ratio '$ratio' of W $unit um needs the leaf [file rootname [file tail $file]]: $why; draw $file"
    }

    # palindrome
    set pieces [lmap count $counts {expr {$split ? 2 * $count : $count}}]
    set middle {}
    set half {}
    set i 0
    foreach count $pieces {
        incr i
        if {$count % 2} { set middle $i }
        lappend half [expr {$count / 2}]
    }
    set left [spread $half $pieces]
    set order [concat $left $middle [lreverse $left]]
    set fingers [lmap count $pieces {expr {2 * $count}}]
    return [dict create split $split finger_w $finger_w order $order fingers $fingers leaf $file single 0]
}

# ft::tile::single COUNT WIDTH LEAF -> the tiling of one device of COUNT units of WIDTH um (a
# ratio of one entry), as ft::tile::mirror gives it. A single device shares its drain with no
# other, so it is plain fingers of the widest drawn leaf (LEAF answers a readable file) whose
# width divides COUNT x WIDTH, any count, odd included. Its order is the device of each finger.
proc ft::tile::single {count width leaf} {
    variable mirror_fingers
    set total [expr {$count * [thousandths $width]}]
    # Past the bound the search goes on a little, so that a device that a drawn leaf would tile
    # in too many fingers is told so.
    for {set n 1} {$n <= 4 * $mirror_fingers} {incr n} {
        if {$total % $n} continue
        set finger_w [fromthousandths [expr {$total / $n}]]
        set file [{*}$leaf $finger_w]
        if {![file readable $file]} continue
        if {$n > $mirror_fingers} {
            error "ratio '$count' of W $width um takes $n fingers of $finger_w um, more than the\
                   $mirror_fingers that one row holds"
        }
        return [dict create split 0 finger_w $finger_w order [lrepeat $n 1] fingers [list $n] \
                    leaf $file single 1]
    }
    set file [{*}$leaf $width]
    error "ratio '$count' of W $width um is one device of [fromthousandths $total] um, and no drawn\
           finger leaf's width divides it into $mirror_fingers fingers or fewer; draw $file"
}

# ft::tile::thousandths NUMBER -> a positive decimal NUMBER in thousandths (6 -> 6000). The
# kit's grid is 0.005 um, so a fourth decimal is an error.
proc ft::tile::thousandths {number} {
    if {![regexp {^([0-9]*)(?:\.([0-9]{0,3}))?$} $number -> whole fraction] || "$whole$fraction" eq ""} {
        error "'$number' is not a positive decimal number of at most three decimals"
    }
    set whole [string trimleft $whole 0]
    set fraction [string trimleft [string range "${fraction}000" 0 2] 0]
    set value [expr {[if {$whole eq ""} {list 0} {set whole}] * 1000 + [if {$fraction eq ""} {list 0} {set fraction}]}]
    if {$value <= 0} { error "'$number' is not a positive decimal number" }
    return $value
}

# ft::tile::fromthousandths VALUE -> VALUE thousandths as decimal text in its shortest form.
proc ft::tile::fromthousandths {value} {
    set whole [expr {$value / 1000}]
    set fraction [string trimright [format %03d [expr {$value % 1000}]] 0]
    return [expr {$fraction eq "" ? $whole : "$whole.$fraction"}]
}

# ft::tile::ratio RATIO -> the unit count of each device. Every entry is a whole number in
# decimal (01 is one), at least 1; a ratio has 1 to 8 entries.
proc ft::tile::ratio {ratio} {
    variable mirror_devices
    set entries [split $ratio :]
    if {$ratio eq "" || [llength $entries] > $mirror_devices} {
        error "ratio '$ratio' must give 1 to $mirror_devices devices, whole numbers of units joined by ':' (1:1:2)"
    }
    set counts {}
    set i 0
    foreach entry $entries {
        incr i
        if {![regexp {^[0-9]{1,9}$} $entry]} {
            error "ratio '$ratio': device $i has '$entry' units; each entry must be a whole number in decimal"
        }
        set count [string trimleft $entry 0]
        if {$count eq ""} {
            error "ratio '$ratio': device $i has no units; every device needs at least one"
        }
        lappend counts $count
    }
    return $counts
}

# ft::tile::divide NUMBER N -> NUMBER / N (N 1, 2 or 4) as exact decimal text in its shortest
# form: 4 / 4 -> 1, 3 / 4 -> 0.75, 6.0 / 2 -> 3. NUMBER must be a positive decimal number.
proc ft::tile::divide {number n} {
    if {![regexp {^([0-9]*)(?:\.([0-9]*))?$} $number -> whole fraction] || "$whole$fraction" eq ""} {
        error "'$number' is not a positive decimal number"
    }
    set factor [dict get {1 1 2 5 4 25} $n]
    set places [expr {[string length $fraction] + [dict get {1 0 2 1 4 2} $n]}]
    set digits [string trimleft "$whole$fraction" 0]
    if {$digits eq ""} { error "'$number' is not a positive decimal number" }
    set digits [expr {$digits * $factor}]
    if {[string length $digits] <= $places} {
        set digits [string repeat 0 [expr {$places - [string length $digits] + 1}]]$digits
    }
    set text [string range $digits 0 end-$places]
    set fraction [string trimright [string range $digits end-[expr {$places - 1}] end] 0]
    if {$places == 0} { set fraction "" }
    return [expr {$fraction eq "" ? $text : "$text.$fraction"}]
}

# ft::tile::spread HALF TOTAL -> one half of the palindrome: HALF(i) pieces of each device i,
# each device spread as evenly along it as whole pieces allow. Each place takes the device that
# lags most behind its even share; a tie goes to the larger device (TOTAL), then the lower number.
proc ft::tile::spread {half total} {
    set length 0
    foreach count $half { incr length $count }
    set placed [lrepeat [llength $half] 0]
    set out {}
    for {set j 1} {$j <= $length} {incr j} {
        set best -1
        for {set i 0} {$i < [llength $half]} {incr i} {
            if {[lindex $placed $i] >= [lindex $half $i]} continue
            # lag behind the even share, times LENGTH to stay in whole numbers
            set lag [expr {[lindex $half $i] * $j - [lindex $placed $i] * $length}]
            if {$best < 0 || $lag > $best_lag
                || ($lag == $best_lag && [lindex $total $i] > [lindex $total $best])} {
                set best $i
                set best_lag $lag
            }
        }
        lset placed $best [expr {[lindex $placed $best] + 1}]
        lappend out [expr {$best + 1}]
    }
    return $out
}

# ft::tile::mirror_gates ORDER DUMMIES -> the device of each gate along the row, 0 for a dummy.
proc ft::tile::mirror_gates {order dummies} {
    set gates [lrepeat $dummies 0]
    foreach device $order {
        lappend gates $device $device
    }
    lappend gates {*}[lrepeat $dummies 0]
    return $gates
}

# ft::tile::mirror_columns ORDER DUMMIES -> the net of each contact column along the row: s, or
# d1 ... dk for the drain inside a unit of that device. There is one column more than gates.
proc ft::tile::mirror_columns {order dummies} {
    set columns [lrepeat [expr {$dummies + 1}] s]
    foreach device $order {
        lappend columns d$device s
    }
    lappend columns {*}[lrepeat $dummies s]
    return $columns
}

# ft::tile::single_gates FINGERS DUMMIES -> the device of each gate along the row of a single
# device, 0 for a dummy.
proc ft::tile::single_gates {fingers dummies} {
    concat [lrepeat $dummies 0] [lrepeat $fingers 1] [lrepeat $dummies 0]
}

# ft::tile::single_columns FINGERS DUMMIES -> the net of each contact column along the row of a
# single device: s and d1 in turn from s. An odd count ends on a drain column, so the dummies
# at that end are strapped to d1: a dummy whose gate and far side sat on d1 and s would be a
# live diode beside the device.
proc ft::tile::single_columns {fingers dummies} {
    set columns [lrepeat $dummies s]
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {$i % 2 ? "d1" : "s"}]
    }
    lappend columns {*}[lrepeat $dummies [lindex $columns end]]
    return $columns
}

# CAP ARRAY ORDER

namespace eval ft::tile {
    variable cap_units 1024 ;# units of one array, dummies not counted
}

# ft::tile::capcounts UNITS RATIO -> the units of each capacitor: UNITS for RATIO "", or UNITS
# shared by two capacitors in RATIO (R1:R2), which must split them into whole units.
proc ft::tile::capcounts {units ratio} {
    if {$ratio eq ""} { return [list $units] }
    set parts [ratio $ratio]
    if {[llength $parts] != 2} {
        error "ratio '$ratio' must give two capacitors (R1:R2); an array has one bus for each of its two top plates in every gap"
    }
    set sum [expr {[lindex $parts 0] + [lindex $parts 1]}]
    if {$units % $sum} {
        error "ratio '$ratio' does not fit $units units: it splits an array into $sum parts, so -n must be a multiple of $sum"
    }
    return [lmap part $parts {expr {$units / $sum * $part}}]
}

# ft::tile::caparray COUNTS CENTROID -> a dict of the array's tiling:
#   columns rows  the grid of unit places
#   grid          a list for each row, bottom row first, of the capacitor of each place from the
#                 left (1 or 2), or 0 for a place left empty
#   holes         the places left empty
# COUNTS are the units of each capacitor. The grid is the smallest of at most three times as
# many columns as rows that holds them, the squarer first. Without CENTROID the places are filled row
# by row, capacitor 1 first. With CENTROID the grid is symmetric under a half turn about its
# centre, so that every capacitor's centroid is the centre (see symmetric).
proc ft::tile::caparray {counts centroid} {
    variable cap_units
    if {![llength $counts]} { error "no capacitor: an array needs the units of one or two" }
    set total 0
    foreach count $counts {
        if {![string is digit -strict $count] || $count < 1} {
            error "a capacitor of '$count' units: every capacitor needs a whole number of at least one"
        }
        incr total $count
    }
    if {$total > $cap_units} {
        error "$total units are more than the $cap_units that one array holds"
    }
    set odd [llength [lmap count $counts {if {$count % 2} {set count} else continue}]]
    if {$centroid && $odd > 1} {
        error "capacitors of [join $counts { and }] units cannot all be centred: a half turn about the\
               centre keeps only one place, so at most one capacitor may have an odd count"
    }
    for {set area $total} {$area <= 4 * $total + 4} {incr area} {
        foreach shape [shapes $area] {
            lassign $shape columns rows
            if {!$centroid} {
                set grid [fill $counts $columns $rows]
            } elseif {[catch {symmetric $counts $columns $rows} grid]} {
                continue
            }
            return [dict create columns $columns rows $rows grid $grid holes [expr {$area - $total}]]
        }
    }
    error "no grid holds capacitors of [join $counts { and }] units"
}

# ft::tile::shapes AREA -> every grid {columns rows} of AREA places with rows <= columns <= 3 rows,
# the squarer first.
proc ft::tile::shapes {area} {
    set out {}
    for {set rows [expr {int(sqrt($area))}]} {$rows >= 1} {incr rows -1} {
        if {$area % $rows} continue
        set columns [expr {$area / $rows}]
        if {$columns < $rows} continue
        if {$columns > 3 * $rows} break
        lappend out [list $columns $rows]
    }
    return $out
}

# ft::tile::fill COUNTS COLUMNS ROWS -> the grid filled row by row from the bottom left,
# capacitor 1 first, the places left over empty.
proc ft::tile::fill {counts columns rows} {
    set places {}
    set i 0
    foreach count $counts {
        incr i
        lappend places {*}[lrepeat $count $i]
    }
    lappend places {*}[lrepeat [expr {$columns * $rows - [llength $places]}] 0]
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $places [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# ft::tile::symmetric COUNTS COLUMNS ROWS -> a grid that a half turn about its centre keeps, or
# an error when the counts cannot be laid so. Places pair with their images under the half turn
# (place k with place COLUMNS x ROWS - 1 - k, raster order from the bottom left). A grid of an odd
# number of places has a centre that is its own image, which the capacitor of odd count takes;
# empty places never take it. The empty pairs are the ones farthest from the centre (corners
# first). The other pairs of the lower half are taken in serpentine order (left to right on
# even rows, right to left on odd ones) and dealt to the capacitors as ft::tile::spread deals
# the mirror's units, each capacitor as evenly spread as whole pairs allow.
proc ft::tile::symmetric {counts columns rows} {
    set places [expr {$columns * $rows}]
    set total 0
    foreach count $counts { incr total $count }
    set holes [expr {$places - $total}]
    set centre [expr {$places % 2 ? ($places - 1) / 2 : -1}]
    set odd {}
    set i 0
    foreach count $counts {
        incr i
        if {$count % 2} { lappend odd $i }
    }
    if {$centre < 0 && [llength $odd]} {
        error "a grid of $columns x $rows has no centre place for capacitor [lindex $odd 0]'s odd unit"
    }
    if {$centre >= 0 && [llength $odd] != 1} {
        error "a grid of $columns x $rows has a centre place that no capacitor of odd count takes"
    }

    # lower half, farthest from the centre first
    set half {}
    for {set k 0} {$k < $places / 2} {incr k} {
        set col [expr {$k % $columns}]
        set row [expr {$k / $columns}]
        set dx [expr {2 * $col - ($columns - 1)}]
        set dy [expr {2 * $row - ($rows - 1)}]
        lappend half [list $k [expr {$dx * $dx + $dy * $dy}] $row [expr {$row % 2 ? -$col : $col}]]
    }
    set by_distance [lsort -integer -decreasing -index 1 [lsort -integer -index 0 $half]]
    set empty [lmap item [lrange $by_distance 0 [expr {$holes / 2 - 1}]] {lindex $item 0}]

    # the other pairs, serpentine
    set rest {}
    foreach item $half {
        if {[lindex $item 0] ni $empty} { lappend rest $item }
    }
    set rest [lmap item [lsort -integer -index 2 [lsort -integer -index 3 $rest]] {lindex $item 0}]
    set pairs [lmap count $counts {expr {$count / 2}}]
    set order [spread $pairs $counts]

    set places_list [lrepeat $places 0]
    foreach k $rest capacitor $order {
        lset places_list $k $capacitor
        lset places_list [expr {$places - 1 - $k}] $capacitor
    }
    if {$centre >= 0} {
        lset places_list $centre [lindex $odd 0]
    }
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $places_list [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# ft::tile::capgaps GRID -> a dict:
#   gap   a list for each row like GRID: the gap (0 at the left edge of the grid to COLUMNS at
#         its right edge) whose bus each unit's top plate reaches, -1 for an empty place
#   bus   the capacitor of each gap's bus, 0 for a gap without one
# A single capacitor's units reach inwards, those of the left half to the gap on their right
# and the others to the gap on their left, so that a grid of two or more columns uses no outer
# gap. Of two capacitors, capacitor 1 has the even gaps and capacitor 2 the odd ones, and each
# unit reaches the one of its two gaps that carries its own bus, so that no bus passes a unit of
# the other capacitor on a metal4 path.
proc ft::tile::capgaps {grid} {
    set columns [llength [lindex $grid 0]]
    set two 0
    foreach row $grid {
        if {2 in $row} { set two 1 }
    }
    set bus [lrepeat [expr {$columns + 1}] 0]
    set gaps {}
    foreach row $grid {
        set out {}
        set col 0
        foreach capacitor $row {
            if {$capacitor == 0} {
                lappend out -1
            } else {
                if {!$two} {
                    set gap [expr {2 * $col < $columns ? $col + 1 : $col}]
                } else {
                    set gap [expr {$col % 2 == $capacitor - 1 ? $col : $col + 1}]
                }
                lset bus $gap $capacitor
                lappend out $gap
            }
            incr col
        }
        lappend gaps $out
    }
    return [dict create gap $gaps bus $bus]
}

# ft::tile::capcentroid GRID CAPACITOR -> {x y} of CAPACITOR's units, in unit pitches from the
# grid's lower left corner to the centres of the units.
proc ft::tile::capcentroid {grid capacitor} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    set y 0
    foreach row $grid {
        set x 0
        foreach place $row {
            if {$place == $capacitor} {
                set sum_x [expr {$sum_x + $x + 0.5}]
                set sum_y [expr {$sum_y + $y + 0.5}]
                incr count
            }
            incr x
        }
        incr y
    }
    if {$count == 0} { error "no unit of capacitor $capacitor in the grid" }
    list [expr {$sum_x / $count}] [expr {$sum_y / $count}]
}
