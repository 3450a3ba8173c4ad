# kit: sky130A
package require fathomtile
set root [file normalize [file join [file dirname [info script]] .. ..]]

# The cells in memory, sorted, to see that a failed command leaves none behind.
proc cells {} { lsort [cellname list allcells] }

# Instances of CELL as {child x y} from the .mag text that Magic writes for it.
proc uses {cell} {
    set d [file join [tcltest::temporaryDirectory] uses]
    file mkdir $d
    set prev [cellname list window]
    set here [pwd]
    load $cell
    cd $d
    save
    cd $here
    load $prev
    set h [open [file join $d $cell.mag]]
    set text [read $h]
    close $h
    set out {}
    foreach {- child x y} [regexp -all -inline -line {^use (\S+) .*\n(?:timestamp .*\n)?transform -?\d+ 0 (-?\d+) 0 -?\d+ (-?\d+)} $text] {
        lappend out [list $child $x $y]
    }
    return $out
}

# Cells that a case built, deleted again; a cell shown in the window is left for the next load.
proc drop {args} {
    foreach c $args {
        if {[cellname list exists $c] ne "0" && [cellname list window] ne $c} {
            cellname delete $c -noprompt
        }
    }
}

# A new empty cell NAME, loaded as the edit cell.
proc home {name} {
    if {[cellname list exists $name] eq "0"} { cellname create $name }
    load $name
    return $name
}

# The gallery's pair under NAME.
proc pair8 {name} {
    ft::pair $name -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
}

# Counts of ITEMS grouped by the value at INDEX.
proc countby {items index} {
    set c {}
    foreach i $items { dict incr c [lindex $i $index] }
    return $c
}

# FT::KIT

test sky130A.kit.nokit {ft::kit nokit fails and names the files it tried} -body {
    list [catch {ft::kit nokit} msg] \
        [string match "*kits/nokit/kit.tcl*" $msg] [string match "*nokit/libs.tech/magic/nokit.tech*" $msg]
} -result {1 1 1}

test sky130A.kit.badname {a kit name with a path in it fails} -body {
    list [catch {ft::kit ../sky130A} msg] [string match "*not a kit name*" $msg]
} -result {1 1}

test sky130A.kit.nokit_before {ft::pair before any kit fails and asks for ft::kit} -setup {
    set saved $::ft::kit
    set ::ft::kit {}
} -body {
    list [catch {ft::pair early -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB} msg] \
        [string match "*run ft::kit*" $msg] [cellname list exists early]
} -cleanup {
    set ::ft::kit $saved
} -result {1 1 0}

test sky130A.kit.export {namespace import ft::* brings every public command but help, and keeps Magic's own help} -body {
    set before [namespace origin ::help]
    namespace import ft::*
    set imported [lmap c {kit pair mirror guardring caparray resarray check} {
        expr {[namespace origin $c] eq "::ft::$c"}
    }]
    list $imported [expr {[namespace origin ::help] eq $before && $before ne "::ft::help"}]
} -cleanup {
    foreach c {kit pair mirror guardring caparray resarray check} { namespace forget ::ft::$c }
} -result {{1 1 1 1 1 1 1} 1}

test sky130A.kit.help {ft::help gives the usage line and the options of every command, from its option table} -body {
    set text [ft::help]
    list [regexp {usage: ft::kit NAME} $text] \
        [regexp {usage: ft::pair NAME -dev device -w um -l um -fingers 1\.\.1024 -pattern pattern \?-dummies 0\.\.8\?} $text] \
        [regexp {usage: ft::mirror NAME -dev device -w um -l um -ratio ratio} $text] \
        [regexp {usage: ft::guardring NAME -tap tap} $text] \
        [regexp {usage: ft::caparray NAME -unit unit} $text] \
        [regexp {usage: ft::resarray NAME -dev resistor} $text] \
        [regexp {usage: ft::check CELL \?-tol um\? \?-strict\?} $text] \
        [regexp {\n    -fingers  required  gate fingers of each device} $text]
} -result {1 1 1 1 1 1 1 1}

test sky130A.kit.load {ft::kit sky130A loads the tech and the record} -body {
    list [ft::kit sky130A] [tech name] [dict get [ft::Kit test] name]
} -result {sky130A sky130A sky130A}

test sky130A.kit.again {the same kit again is a no-op that keeps the cells in memory} -setup {
    ft::kit sky130A
    cellname create again_keep
} -body {
    list [ft::kit sky130A] [tech name] [cellname list exists again_keep]
} -cleanup {
    drop again_keep
} -result {sky130A sky130A again_keep}

test sky130A.kit.switch {another kit with a cell in memory fails, names the loaded kit, keeps the tech} -setup {
    ft::kit sky130A
    cellname create switch_keep
} -body {
    list [catch {ft::kit ihp-sg13g2} msg] [string match "*kit sky130A is loaded*switch_keep*new magic process*" $msg] \
        [tech name] [dict get [ft::Kit test] name]
} -cleanup {
    drop switch_keep
} -result {1 1 sky130A sky130A}

# TILE ROUTINES

test sky130A.tile.rows {ABBA/BAAB with 8 fingers a device: one tile, the rows as written} -body {
    ft::tile::rows ABBA/BAAB {A B} 8
} -result {ABBA BAAB}

test sky130A.tile.rows16 {16 fingers a device: the tile twice along each row} -body {
    ft::tile::rows ABBA/BAAB {A B} 16
} -result {ABBAABBA BAABBAAB}

test sky130A.tile.gates {gate order of both rows with 2 dummies at each end, as written in the test} -body {
    lmap r {ABBA BAAB} {ft::tile::gates $r 2}
} -result {DDAABBBBAADD DDBBAAAABBDD}

test sky130A.tile.columns {contact columns of row ABBA: source between units, a drain inside each} -body {
    ft::tile::columns ABBA 2
} -result {S S S A S B S B S A S S S}

test sky130A.tile.centroid {ABBA/BAAB puts both centroids on the same point; AABB on one row does not} -body {
    list [ft::tile::centroid {ABBA BAAB} A 2] [ft::tile::centroid {ABBA BAAB} B 2] \
         [ft::tile::centroid {AABB} A 2] [ft::tile::centroid {AABB} B 2]
} -result {{5.5 0.5} {5.5 0.5} {3.5 0.0} {7.5 0.0}}

# FT::PAIR: BAD INPUT

foreach {name args pattern} {
    letter    {-dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABCA/BAAB -dummies 2} {*letter other than A, B*}
    unfilled  {-dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 12 -pattern ABBA/BAAB -dummies 2} {*12 fingers is not a whole number of tiles*}
    unequal   {-dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern AAB -dummies 2} {*every device needs as many*}
    device    {-dev nfet_nokit -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2} {*unknown device 'nfet_nokit'*known: nfet_g5v0d10v5*}
    noleaf    {-dev nfet_g5v0d10v5 -w 5 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2} {*draw */kits/sky130A/leaf/nfet_g5v0d10v5_w5_l1_finger.mag*}
    option    {-dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dumies 2} {*unknown option '-dumies'*}
    missing   {-dev nfet_g5v0d10v5 -w 6 -l 1 -pattern ABBA/BAAB} {*option -fingers is missing*}
    novalue   {-dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern} {*option -pattern has no value*}
    dummies   {-dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies -1} {*-dummies must be*}
    width     {-dev nfet_g5v0d10v5 -w six -l 1 -fingers 8 -pattern ABBA/BAAB} {*not a positive size*}
    zerowidth {-dev nfet_g5v0d10v5 -w 0.0 -l 1 -fingers 8 -pattern ABBA/BAAB} {*-w '0.0' is not a positive size*}
} {
    test sky130A.pair.bad.$name "ft::pair with bad input ($name) fails and leaves no cell" -setup {
        ft::kit sky130A
    } -body {
        set before [cells]
        set rc [catch {ft::pair bad_$name {*}$args} msg]
        list $rc [string match $pattern $msg] [expr {[cells] eq $before}]
    } -result {1 1 1}
}

test sky130A.pair.bad.leafname {a pair named like a leaf of the kit fails and leaves no cell} -setup {
    ft::kit sky130A
} -body {
    set before [cells]
    set rc [catch {ft::pair tap_psub_strip -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB} msg]
    list $rc [string match "*name of a leaf*" $msg] [expr {[cells] eq $before}]
} -result {1 1 1}

test sky130A.pair.bad.midway {an error while drawing deletes the scratch cell and gives the edit cell back} -setup {
    ft::kit sky130A
    set saved $::ft::kit
    dict unset ::ft::kit mos nfet_g5v0d10v5_w6_l1 sd_straps
    home midway_home
} -body {
    set before [cells]
    set rc [catch {ft::pair midway -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB} msg]
    list $rc [string match "ft::pair: *sd_straps*" $msg] [expr {[cells] eq $before}] [cellname list window]
} -cleanup {
    set ::ft::kit $saved
} -result {1 1 1 midway_home}

# OPTIONS

# The value of each property in KEYS of CELL.
proc props {cell keys} {
    set prev [cellname list window]
    load $cell
    set out [lmap k $keys {property $k}]
    load $prev
    return $out
}

# Counts of the finger and dummy leaves of CELL.
proc fingers {cell} {
    set c [countby [uses $cell] 0]
    lmap k {nfet_g5v0d10v5_w6_l1_finger nfet_g5v0d10v5_w6_l1_dummy} {
        expr {[dict exists $c $k] ? [dict get $c $k] : 0}
    }
}

test sky130A.pair.opt.decimal010 {-fingers 010 is ten, not eight: not a whole number of ABBA/BAAB tiles} -setup {
    ft::kit sky130A
} -body {
    set before [cells]
    list [catch {ft::pair dec010 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 010 -pattern ABBA/BAAB} msg] \
        [string match "*10 fingers is not a whole number of tiles*" $msg] [expr {[cells] eq $before}]
} -result {1 1 1}

test sky130A.pair.opt.decimal016 {-fingers 016 builds 16 fingers a device and records 16} -setup {
    ft::kit sky130A
} -body {
    ft::pair dec016 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 016 -pattern ABBA/BAAB -dummies 1
    list [fingers dec016] [props dec016 {ft_fingers ft_dummies}]
} -cleanup {
    drop dec016
} -result {{32 4} {16 1}}

test sky130A.pair.opt.decimal08 {-fingers 08 and -dummies 02 build 8 fingers a device and 2 dummies a row end, recorded so} -setup {
    ft::kit sky130A
} -body {
    ft::pair dec08 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 08 -pattern ABBA/BAAB -dummies 02
    list [fingers dec08] [props dec08 {ft_fingers ft_dummies}]
} -cleanup {
    drop dec08
} -result {{16 8} {8 2}}

test sky130A.pair.opt.dummies08 {-dummies 08 is eight, the upper bound: 8 dummies at each of 4 row ends} -setup {
    ft::kit sky130A
} -body {
    ft::pair dum08 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 08
    list [fingers dum08] [props dum08 ft_dummies]
} -cleanup {
    drop dum08
} -result {{16 32} 8}

test sky130A.pair.opt.dummies010 {-dummies 010 is ten, not eight: past the bound of 8, an error} -setup {
    ft::kit sky130A
} -body {
    set before [cells]
    list [catch {ft::pair dum010 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 010} msg] \
        [string match "*-dummies must be a whole number from 0 to 8, not '010'*" $msg] [expr {[cells] eq $before}]
} -result {1 1 1}

test sky130A.pair.opt.dummies9 {-dummies 9, just past the bound of 8, is an error} -setup {
    ft::kit sky130A
} -body {
    set before [cells]
    list [catch {ft::pair dum9 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 9} msg] \
        [string match "*-dummies must be a whole number from 0 to 8*" $msg] [expr {[cells] eq $before}]
} -result {1 1 1}

test sky130A.pair.opt.fingers1024 {-fingers 1024, the upper bound, builds: 2048 fingers on one row of ABBA} -setup {
    ft::kit sky130A
} -body {
    ft::pair f1024 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 1024 -pattern ABBA -dummies 1
    list [fingers f1024] [props f1024 ft_fingers]
} -cleanup {
    drop f1024
} -result {{2048 2} 1024}

test sky130A.pair.opt.fingers1032 {-fingers 1032, the first multiple of the tile past the bound of 1024, is an error} -setup {
    ft::kit sky130A
} -body {
    set before [cells]
    list [catch {ft::pair f1032 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 1032 -pattern ABBA/BAAB} msg] \
        [string match "*-fingers must be a whole number from 1 to 1024, not '1032'*" $msg] [expr {[cells] eq $before}]
} -result {1 1 1}

test sky130A.pair.opt.fingers100000 {-fingers 100000 is an error at once (under a second), before anything is tiled} -setup {
    ft::kit sky130A
} -body {
    set before [cells]
    set t0 [::tcl::clock::milliseconds]
    set rc [catch {ft::pair f100000 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 100000 -pattern ABBA/BAAB} msg]
    set ms [expr {[::tcl::clock::milliseconds] - $t0}]
    list $rc [string match "*-fingers must be a whole number from 1 to 1024*" $msg] [expr {$ms < 1000}] \
        [expr {[cells] eq $before}]
} -result {1 1 1 1}

test sky130A.pair.opt.fingers0 {-fingers 0, just past the lower bound of 1, is an error} -setup {
    ft::kit sky130A
} -body {
    list [catch {ft::pair f0 -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 0 -pattern ABBA/BAAB} msg] \
        [string match "*-fingers must be a whole number from 1 to 1024, not '0'*" $msg]
} -result {1 1}

foreach {name w l} {
    w6p0004 6.0004 1
    l1p00001 6 1.00001
} {
    test sky130A.pair.opt.size_$name "-w $w -l $l names no drawn leaf exactly: an error that lists the drawn sizes" -setup {
        ft::kit sky130A
    } -body {
        set before [cells]
        list [catch {ft::pair size_$name -dev nfet_g5v0d10v5 -w $w -l $l -fingers 8 -pattern ABBA/BAAB} msg] \
            [string match "*no leaf nfet_g5v0d10v5_w*_finger*" $msg] [string match "*drawn for nfet_g5v0d10v5 (W x L, um): 6 x 0.5, 6 x 1, 6 x 2, 6 x 4" $msg] \
            [expr {[cells] eq $before}]
    } -result {1 1 1 1}
}

test sky130A.pair.opt.sizename {-w 6.0 -l 1.00 build the leaves of 6 x 1 and record 6 and 1, as the leaf name writes them} -setup {
    ft::kit sky130A
} -body {
    ft::pair sizename -dev nfet_g5v0d10v5 -w 6.0 -l 1.00 -fingers 8 -pattern ABBA/BAAB
    props sizename {ft_w ft_l}
} -cleanup {
    drop sizename
} -result {6 1}

test sky130A.pair.opt.twice {an option given twice is an error naming the option} -setup {
    ft::kit sky130A
} -body {
    set before [cells]
    list [catch {ft::pair twice -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -fingers 16 -pattern ABBA/BAAB} msg] \
        [string match "*option -fingers is given twice*" $msg] [expr {[cells] eq $before}]
} -result {1 1 1}

test sky130A.pair.opt.noname {the name left out gives the usage, not 'option ABBA/BAAB has no value'} -setup {
    ft::kit sky130A
} -body {
    set before [cells]
    list [catch {ft::pair -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB} msg] \
        [string match "*usage: ft::pair NAME -dev *" $msg] [string match "*has no value*" $msg] \
        [expr {[cells] eq $before}]
} -result {1 1 0 1}

test sky130A.pair.opt.dashname {a name that starts with '-' is never taken as a name, even with a full set of options} -setup {
    ft::kit sky130A
} -body {
    set before [cells]
    list [catch {ft::pair -x -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB} msg] \
        [string match "*usage: ft::pair NAME*" $msg] [expr {[cells] eq $before}]
} -result {1 1 1}

test sky130A.pair.opt.usage {the usage names every option of the table, with the default of the optional one} -setup {
    ft::kit sky130A
} -body {
    catch {ft::pair} msg
    set missing {}
    dict for {option entry} $::ft::pair_options {
        if {[string first $option $msg] < 0} { lappend missing $option }
    }
    list $missing [regexp -line {^\s*-dummies\s+1\s} $msg]
} -result {{} 1}

test sky130A.pair.opt.nopattern {a call without -pattern names -pattern as missing and no other option} -setup {
    ft::kit sky130A
} -body {
    list [catch {ft::pair nopattern -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -dummies 2} msg] \
        [string match "*option -pattern is missing*" $msg] [string match "*-dummies*" $msg]
} -result {1 1 0}

test sky130A.pair.opt.twomissing {two options left out are both named} -setup {
    ft::kit sky130A
} -body {
    list [catch {ft::pair twomissing -dev nfet_g5v0d10v5 -w 6 -l 1} msg] \
        [string match "*options -fingers and -pattern are missing*" $msg]
} -result {1 1}

test sky130A.pair.opt.shifted {a value left out in the middle names the option without its value} -setup {
    ft::kit sky130A
} -body {
    list [catch {ft::pair shifted -dev nfet_g5v0d10v5 -w -l 1 -fingers 8 -pattern ABBA/BAAB} msg] \
        [string match "*option -w has no value*" $msg]
} -result {1 1}

test sky130A.pair.opt.selected {with an instance selected in the edit cell, ft::pair still gives that edit cell back} -setup {
    ft::kit sky130A
    home selected_home
    getcell tap_psub_strip child 0 0 parent 0 0
} -body {
    pair8 selected_pair
    cellname list window
} -cleanup {
    drop selected_pair
} -result selected_home

test sky130A.ring.opt.noname {ft::guardring without its name gives the usage} -setup {
    ft::kit sky130A
} -body {
    list [catch {ft::guardring -tap psub} msg] [string match "*usage: ft::guardring NAME -tap *" $msg]
} -result {1 1}

test sky130A.ring.opt.twice {ft::guardring with -tap twice is an error naming -tap, and draws no ring} -setup {
    ft::kit sky130A
    pair8 ringtwice_pair
} -body {
    set before [cells]
    list [catch {ft::guardring ringtwice_pair -tap psub -tap psub} msg] \
        [string match "*option -tap is given twice*" $msg] [expr {[cells] eq $before}]
} -cleanup {
    drop ringtwice_pair
} -result {1 1 1}

# THE GALLERY PAIR AND ITS RING

test sky130A.pair.build {the user's line builds inp with its properties} -setup {
    ft::kit sky130A
    home build_home
} -body {
    ft::pair inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    load inp
    set p [lmap k {ft_kind ft_pattern ft_dummies ft_fingers ft_split} {property $k}]
    load build_home
    set p
} -cleanup {
    drop inp
} -result {pair ABBA/BAAB 2 8 0}

test sky130A.pair.editcell {ft::pair gives back the edit cell it found} -setup {
    ft::kit sky130A
    home editcell_home
} -body {
    pair8 editcell_pair
    cellname list window
} -cleanup {
    drop editcell_pair
} -result editcell_home

test sky130A.pair.leaves {the pair is 16 fingers, 8 dummies (2 a row end), 2 end leaves} -setup {
    ft::kit sky130A
    pair8 leaves_pair
} -body {
    set c [countby [uses leaves_pair] 0]
    lmap k {nfet_g5v0d10v5_w6_l1_finger nfet_g5v0d10v5_w6_l1_dummy nfet_g5v0d10v5_w6_l1_end} {dict get $c $k}
} -cleanup {
    drop leaves_pair
} -result {16 8 2}

test sky130A.pair.rowends {each row end has its 2 dummies: 4 dummy instances left of the fingers, 4 right} -setup {
    ft::kit sky130A
    pair8 rowends_pair
} -body {
    set u [uses rowends_pair]
    set xs [lmap i $u {if {[lindex $i 0] eq "nfet_g5v0d10v5_w6_l1_finger"} {lindex $i 1} else continue}]
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set left 0; set right 0
    foreach i $u {
        if {[lindex $i 0] ne "nfet_g5v0d10v5_w6_l1_dummy"} continue
        if {[lindex $i 1] < $xmin} { incr left } elseif {[lindex $i 1] > $xmax} { incr right }
    }
    list $left $right
} -cleanup {
    drop rowends_pair
} -result {4 4}

test sky130A.pair.ports {the terminals are ports on metal in the order da db ga gb s b} -setup {
    ft::kit sky130A
    home ports_home
    pair8 ports_pair
} -body {
    load ports_pair
    set out {}
    for {set i 1} {$i <= 6} {incr i} { lappend out [port $i name] }
    load ports_home
    set out
} -cleanup {
    drop ports_pair
} -result {da db ga gb s b}

test sky130A.pair.again {a name already used fails and leaves the first cell as it was} -setup {
    ft::kit sky130A
    pair8 again_pair
} -body {
    set before [countby [uses again_pair] 0]
    set rc [catch {ft::pair again_pair -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 16 -pattern ABBA/BAAB -dummies 2} msg]
    list $rc [string match "*again_pair already exists*" $msg] [expr {[countby [uses again_pair] 0] eq $before}]
} -cleanup {
    drop again_pair
} -result {1 1 1}

test sky130A.ring.bad {a ring around no cell, or with an unknown tap, fails and leaves no cell} -setup {
    ft::kit sky130A
    pair8 ringbad_pair
} -body {
    set before [cells]
    list [catch {ft::guardring nothere -tap psub} m1] [string match "*no cell named nothere*" $m1] \
         [catch {ft::guardring ringbad_pair -tap nokit} m2] [string match "*unknown tap 'nokit'*" $m2] \
         [catch {ft::guardring ringbad_pair} m3] [string match "*option -tap is missing*" $m3] \
         [expr {[cells] eq $before}]
} -cleanup {
    drop ringbad_pair
} -result {1 1 1 1 1 1 1}

test sky130A.ring.count {the gallery ring has the edge leaves counted from the geometry} -setup {
    ft::kit sky130A
    pair8 count_pair
} -body {
    # From the geometry, not from the tiler: the pair's abutment box is 23.8 x 23.4 um (3 spines
    # a side, 12 gates of 1.6 um and an end of 0.6 um a row; two rows of 11.1 um and a 1.2 um
    # strip band). With 0.5 um clearance on each side the ring encloses 24.8 x 24.4 um, which
    # edge leaves of 0.5 um close with ceil(49.6) = 50 a horizontal side and ceil(48.8) = 49 a
    # vertical side; 4 corners.
    ft::guardring count_pair -tap psub
    set u [uses count_pair_ring]
    set h [lmap i $u {if {[lindex $i 0] eq "ring_psub_edge_h"} {set i} else continue}]
    set v [lmap i $u {if {[lindex $i 0] eq "ring_psub_edge_v"} {set i} else continue}]
    list [lsort -integer [dict values [countby $h 2]]] [lsort -integer [dict values [countby $v 1]]] \
         [dict get [countby $u 0] ring_psub_corner]
} -cleanup {
    drop count_pair count_pair_ring
} -result {{50 50} {49 49} 4}

test sky130A.ring.twice {a second ring around the same cell fails} -setup {
    ft::kit sky130A
    pair8 twice_pair
    ft::guardring twice_pair -tap psub
} -body {
    list [catch {ft::guardring twice_pair -tap psub} msg] [string match "*has a ring already*" $msg]
} -cleanup {
    drop twice_pair twice_pair_ring
} -result {1 1}

test sky130A.ring.props {the ringed cell keeps its properties and records the ring} -setup {
    ft::kit sky130A
    home props_home
    pair8 props_pair
    ft::guardring props_pair -tap psub
} -body {
    load props_pair
    set p [lmap k {ft_kind ft_pattern ft_dummies ft_fingers ft_ring ft_ring_count} {property $k}]
    load props_home
    set p
} -cleanup {
    drop props_pair props_pair_ring
} -result {pair ABBA/BAAB 2 8 psub {50 49}}

# Magic's full rule deck on pairs of other shapes than the gallery's (one row, three and four
# rows, no dummies, the tile twice), each in its ring: the tiler's own output, judged by Magic.
proc drcfull {cell} {
    set prev [cellname list window]
    load $cell
    drc on
    drc style drc(full)
    box values {*}[property FIXED_BBOX]
    drc check
    drc catchup
    set why [drc listall why]
    load $prev
    set out {}
    foreach {w boxes} $why { lappend out "$w ([llength $boxes])" }
    return $out
}

foreach {name pattern fingers dummies} {
    row1  ABBA                 4 1
    row3  AB/BA/AB             6 1
    row4  ABBA/BAAB/ABBA/BAAB 16 1
    bare  ABBA/BAAB            8 0
    twice ABBA/BAAB           16 2
} {
    test sky130A.pair.drc.$name "pair $pattern, $fingers fingers, $dummies dummies, in its ring: Magic full DRC clean" -setup {
        ft::kit sky130A
    } -body {
        ft::pair v_$name -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers $fingers -pattern $pattern -dummies $dummies
        ft::guardring v_$name -tap psub
        drcfull v_$name
    } -cleanup {
        drop v_$name v_${name}_ring
    } -result {}
}

# Pairs of the mirrors' leaves: nfet_g5v0d10v5 of L 2 um, and pfet_g5v0d10v5 of W 1 um, L 2 um
# with and without its n-well ring.
foreach {name dev w tap} {
    l2         nfet_g5v0d10v5 6 psub
    pfet_ring  pfet_g5v0d10v5 1 nwell
    pfet_bare  pfet_g5v0d10v5 1 {}
} {
    test sky130A.pair.drc.$name "pair of $dev W $w L 2[expr {$tap eq "" ? " without a ring" : " in its $tap ring"}]: Magic full DRC clean" -setup {
        ft::kit sky130A
    } -body {
        ft::pair v_$name -dev $dev -w $w -l 2 -fingers 8 -pattern ABBA/BAAB -dummies 1
        if {$tap ne ""} { ft::guardring v_$name -tap $tap }
        drcfull v_$name
    } -cleanup {
        drop v_$name v_${name}_ring
    } -result {}
}

test sky130A.pair.drc.planted {the same DRC run finds a metal1 sliver painted into a built pair} -setup {
    ft::kit sky130A
    home planted_home
    ft::pair planted_pair -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 4 -pattern ABBA -dummies 1
    ft::guardring planted_pair -tap psub
} -body {
    load planted_pair
    box values 2000 2000 2010 2010
    paint metal1
    load planted_home
    expr {[llength [drcfull planted_pair]] > 0}
} -cleanup {
    drop planted_pair planted_pair_ring
} -result 1

# PLACEMENT

# Instances of CELL as {child name left bottom}, the lower-left corner of each instance's
# abutment box in um, from the .mag text that Magic writes and the leaf's own FIXED_BBOX text.
proc placed {cell} {
    set d [file join [tcltest::temporaryDirectory] placed]
    file mkdir $d
    set prev [cellname list window]
    set here [pwd]
    load $cell
    cd $d
    save
    cd $here
    load $prev
    set h [open [file join $d $cell.mag]]
    set text [read $h]
    close $h
    # Magic writes the file in lambda (0.01 um) unless a magscale line says otherwise.
    set scale 1.0
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> m n]} { set scale [expr {double($m) / $n}] }
    set k [expr {0.01 * $scale / [dict get [ft::Kit test] grid]}]
    set out {}
    foreach {- child name a b c e f g} [regexp -all -inline -line {^use (\S+) +(\S+).*\n(?:timestamp .*\n)?transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text] {
        set c [expr {int(round($c * $k))}]
        set g [expr {int(round($g * $k))}]
        if {[catch {ft::LeafBox test $child} box]} {
            lappend out [list $child $name {} {}]
            continue
        }
        lassign $box x0 y0 x1 y1
        set xs {}; set ys {}
        foreach {x y} [list $x0 $y0 $x1 $y1] {
            lappend xs [expr {$a * $x + $b * $y + $c}]
            lappend ys [expr {$e * $x + $f * $y + $g}]
        }
        lappend out [list $child $name [ft::Length [tcl::mathfunc::min {*}$xs]] [ft::Length [tcl::mathfunc::min {*}$ys]]]
    }
    return $out
}

# The name that an instance at LEFT BOTTOM (um) of KIND must have.
proc placename {kind left bottom} {
    return ${kind}_[string map {. p - m} $left]_[string map {. p - m} $bottom]
}

test sky130A.place.names {every leaf of a pair and its ring is named by its kind and its place, never by its leaf's name} -setup {
    ft::kit sky130A
    pair8 names_pair
    ft::guardring names_pair -tap psub
} -body {
    set kinds {
        nfet_g5v0d10v5_w6_l1_finger finger nfet_g5v0d10v5_w6_l1_dummy dummy nfet_g5v0d10v5_w6_l1_end end
        tap_psub_strip strip ring_psub_corner corner ring_psub_edge_h edge_h ring_psub_edge_v edge_v
    }
    set bad {}
    set count 0
    foreach cell {names_pair names_pair_ring} {
        foreach i [placed $cell] {
            lassign $i child name left bottom
            if {$child eq "names_pair_ring"} {
                if {$name ne "ring"} { lappend bad $i }
                continue
            }
            # a via cell's instance is named after its stack (the cell's name without ft_)
            if {[string match ft_via_* $child]} {
                if {![regexp "^[string range $child 3 end]_m?\[0-9p\]+_m?\[0-9p\]+\$" $name]} { lappend bad $i }
                continue
            }
            incr count
            if {$name ne [placename [dict get $kinds $child] $left $bottom] || [string match ${child}* $name]} {
                lappend bad $i
            }
        }
    }
    list $count [lrange $bad 0 4]
} -cleanup {
    drop names_pair names_pair_ring
} -result {267 {}}

test sky130A.place.sample {two instances of the gallery pair have the names that the geometry gives} -setup {
    ft::kit sky130A
    pair8 sample_pair
} -body {
    # From the geometry: the bottom row is the flipped one, its box from y 0, and its first gate
    # stands at x 2 um (edge 0.2, three spines of 0.3 with two spaces of 0.3, the spine gap 0.3).
    # The strip between the rows is at y 11.4 um (a row of 11.1 and the strip gap 0.3); a row of
    # 12 gates of 1.6 and an end of 0.6 (19.8 um) holds 39 strip leaves of 0.5 um, centred, so
    # the first one stands at x 2.15 um.
    set names [lmap i [placed sample_pair] {lindex $i 1}]
    list [expr {"dummy_2_0" in $names}] [expr {"strip_2p15_11p4" in $names}]
} -cleanup {
    drop sample_pair
} -result {1 1}

test sky130A.place.same {a leaf placed twice at the same spot is an error, not a silent skip} -setup {
    ft::kit sky130A
    pair8 same_pair
    home same_home
} -body {
    # Place composes the sheet of the cell being built; the edit cell is left as it was.
    ft::NewSheet
    ft::Place tap_psub_strip 0 0
    list [catch {ft::Place tap_psub_strip 0 0} msg] [string match "*tap_psub_strip*0 0*" $msg] \
        [llength [array names ::ft::sheet name,*]] [llength [placed same_home]]
} -cleanup {
    ft::NewSheet
    load same_pair
    drop same_home same_pair
} -result {1 1 1 0}

test sky130A.place.unchecked {a leaf that no check has passed is never placed} -setup {
    ft::kit sky130A
    home unchecked_home
} -body {
    list [catch {ft::Place unchecked_nowhere 0 0} msg] [string match "*unchecked_nowhere*not been checked*" $msg] \
        [placed unchecked_home]
} -cleanup {
    cellname create unchecked_other
    load unchecked_other
    drop unchecked_home
} -result {1 1 {}}

# LEAVES

test sky130A.leaf.original {no leaf names a kit cell, a PCell or a generator, and none has subcells} -body {
    set bad {}
    foreach f [glob [file join $root kits sky130A leaf *.mag]] {
        set h [open $f]; set text [read $h]; close $h
        if {[regexp -line {^use |GDS_FILE|GDS_START|parameters|gencell|sky130_fd_pr__|sky130_fd_sc_} $text]} {
            lappend bad [file tail $f]
        }
    }
    set bad
} -result {}

test sky130A.leaf.geometry {the kit record's pitch, end and row box agree with the leaves' FIXED_BBOX} -setup {
    ft::kit sky130A
} -body {
    set g [dict get [ft::Kit test] mos nfet_g5v0d10v5_w6_l1]
    lassign [ft::LeafBox test nfet_g5v0d10v5_w6_l1_finger] fx0 fy0 fx1 fy1
    lassign [ft::LeafBox test nfet_g5v0d10v5_w6_l1_dummy] dx0 dy0 dx1 dy1
    lassign [ft::LeafBox test nfet_g5v0d10v5_w6_l1_end] ex0 ey0 ex1 ey1
    list [expr {$fx1 - $fx0 == [ft::U [dict get $g pitch]]}] [expr {$dx1 - $dx0 == [ft::U [dict get $g pitch]]}] \
         [expr {$ex1 - $ex0 == [ft::U [dict get $g end]]}] \
         [expr {[list $fy0 $fy1] eq [lmap v [dict get $g ybox] {ft::U $v}] && [list $fy0 $fy1] eq [list $dy0 $dy1] && [list $ey0 $ey1] eq [list $fy0 $fy1]}]
} -result {1 1 1 1}

test sky130A.leaf.grid {every leaf's abutment box lies on the kit's abutment grid} -setup {
    ft::kit sky130A
} -body {
    set g [ft::U [dict get [ft::Kit test] abut_grid]]
    set off {}
    foreach f [lsort [glob [file join $root kits sky130A leaf *.mag]]] {
        foreach v [ft::LeafBox test [file rootname [file tail $f]]] {
            if {$v % $g != 0} { lappend off [file tail $f]; break }
        }
    }
    set off
} -result {}

test sky130A.leaf.labels {every leaf labels its terminals on metal: metal1 on the MOS, tap and resistor leaves, p on metal4 (top plate) and m on metal3 (bottom plate) on the cap units} -body {
    set bad {}
    foreach f [lsort [glob [file join $root kits sky130A leaf *.mag]]] {
        set h [open $f]; set text [read $h]; close $h
        set labels {}
        foreach {- layer name} [regexp -all -inline -line {^rlabel (\S+) .* (\S+)$} $text] {
            lappend labels $layer $name
        }
        switch -glob -- [file tail $f] {
            cap_*_unit.mag       { set ok [expr {$labels eq {metal4 p metal3 m}}] }
            cap_*_unit_dummy.mag { set ok [expr {$labels eq {metal3 m}}] }
            res_*_seg.mag        { set ok [expr {$labels eq {metal1 p metal1 m}}] }
            res_*_seg_dummy.mag  { set ok [expr {$labels eq {metal1 p}}] }
            default {
                set ok [expr {[llength $labels] > 0}]
                foreach {layer name} $labels {
                    if {$layer ne "metal1"} { set ok 0 }
                }
            }
        }
        if {!$ok} { lappend bad [file tail $f] $labels }
    }
    set bad
} -result {}

# BATCH RUNS

test sky130A.batch.error {a script that raises a Tcl error, run as the Makefile runs magic, exits 1} -body {
    set f [file join $root tests cases batch_error.tcl]
    list [catch {exec magic -dnull -noconsole $f </dev/null >/dev/null 2>@1} msg opts] \
         [lindex [dict get $opts -errorcode] 0] [lindex [dict get $opts -errorcode] 2]
} -result {1 CHILDSTATUS 1}

test sky130A.batch.ok {the same wrapper around a body that works exits 0} -body {
    set f [file join $root tests cases batch_ok.tcl]
    catch {exec magic -dnull -noconsole $f </dev/null >/dev/null 2>@1}
} -result 0


