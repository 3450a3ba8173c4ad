namespace eval bench {
    variable flat 1.25  ;# largest over smallest time a finger, at most
    variable ratio 0.1  ;# fathom-tile's time over the generator's, at most
}

# The median of VALUES (numbers): the middle one of an odd count, the mean of the middle two of
# an even count.
proc bench::median {values} {
    if {![llength $values]} { error "no values to take the median of" }
    foreach v $values {
        if {![string is double -strict $v]} { error "'$v' is not a number" }
    }
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n % 2} { return [lindex $sorted [expr {$n / 2}]] }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# The largest of VALUES over the smallest; every value must be a positive number.
proc bench::spread {values} {
    if {![llength $values]} { error "no values to compare" }
    foreach v $values {
        if {![string is double -strict $v] || $v <= 0} { error "'$v' is not a positive number" }
    }
    return [expr {double([tcl::mathfunc::max {*}$values]) / [tcl::mathfunc::min {*}$values]}]
}

# The verdict lines of the table: the spread of MS_A_FINGER (ms a finger of each row) and the
# largest of RATIOS, each against its bound.
proc bench::verdict {ms_a_finger ratios} {
    variable flat
    variable ratio
    set spread [spread $ms_a_finger]
    set worst [tcl::mathfunc::max {*}$ratios]
    list "time a finger, largest over smallest: [format %.3f $spread]\
          ([expr {$spread <= $flat ? "met" : "not met"}]: at most $flat)" \
         "ratio to the generator, largest: [format %.3f $worst]\
          ([expr {$worst <= $ratio ? "met" : "not met"}]: at most $ratio)"
}

if {[info exists ::bench_procs_only]} return

if {[catch {
    package require fathomtile

    # The generator reports a bad parameter on stderr and draws with a value of its own choice,
    # and catches its own drawing errors. Its cell is held against what was asked for instead.
    proc CheckGenerated {cell made want} {
        if {[llength $made] != 1} {
            error "$cell: the generator made [llength $made] cells ([join $made {, }]), not one"
        }
        set device [lindex $made 0]
        if {[cellname list children $cell] ne [list $device]} {
            error "$cell: its child cells are '[cellname list children $cell]', not $device alone"
        }
        set got [cellname list property $device parameters]
        dict for {k v} $want {
            if {![dict exists $got $k] || [dict get $got $k] != $v} {
                error "$cell: $device has parameters '$got'; $k must be $v"
            }
        }
        select top cell
        set width [lindex [box size] 0]
        select clear
        set least [ft::U [expr {[dict get $want nf] * [dict get $want l]}]]
        if {$width < $least} {
            error "$cell: $device is [ft::Um $width] um wide, less than nf x l ([ft::Um $least] um)"
        }
    }

    # PARAMETERS
    set dev nfet_g5v0d10v5
    set w 6                  ;# gate width a finger, um
    set l 1                  ;# gate length, um
    set pattern ABBA/BAAB
    set dummies 2            ;# dummy fingers at each end of each row
    set tap psub
    set generator sky130::sky130_fd_pr__nfet_g5v0d10v5
    set sizes {48 200 400 800} ;# fingers a device, small to large
    set runs 3
    if {[info exists ::env(FT_BENCH_FINGERS)]} {
        set sizes $::env(FT_BENCH_FINGERS)
    }
    if {[info exists ::env(FT_BENCH_RUNS)]} {
        set runs $::env(FT_BENCH_RUNS)
    }
    set table table.md       ;# written to the current folder

    # Checked before anything is built: whole numbers, ascending. ft::pair judges the rest.
    if {![string is list $sizes] || [llength $sizes] == 0} {
        error "FT_BENCH_FINGERS must be a list of fingers a device, such as '8 64', not '$sizes'"
    }
    set last 0
    foreach n $sizes {
        if {![string is integer -strict $n] || $n <= $last} {
            error "FT_BENCH_FINGERS must hold positive whole numbers in ascending order, not '$sizes'"
        }
        set last $n
    }
    if {![string is integer -strict $runs] || $runs < 1} {
        error "FT_BENCH_RUNS must be a positive whole number, not '$runs'"
    }

    # KIT AND GENERATOR
    ft::kit sky130A
    # ft::kit loads the tech only; the kit's device generator is its own Tcl file.
    set gendir [file join $::env(PDK_ROOT) sky130A libs.tech magic]
    source [file join $gendir sky130A.tcl]
    if {[info commands ::${generator}_draw] eq ""} {
        error "[file join $gendir sky130A.tcl] defines no generator ${generator}_draw"
    }
    cellname create bench
    load bench

    # RUNS
    # Each run builds every size once, small to large, so that a run's first build, which reads
    # the leaf files, is one of the three of its size and not the median.
    set times {}
    set counts {}
    for {set run 1} {$run <= $runs} {incr run} {
        foreach n $sizes {
            set total [expr {2 * $n}]

            # fathom-tile
            set t0 [::tcl::clock::microseconds]
            ft::pair pair_$total -dev $dev -w $w -l $l -fingers $n -pattern $pattern -dummies $dummies
            set t1 [::tcl::clock::microseconds]
            ft::guardring pair_$total -tap $tap
            set t2 [::tcl::clock::microseconds]
            load pair_$total
            set built [list [property ft_fingers] [property ft_ring]]
            load bench
            set instances [expr {[llength [cellname list childinst pair_$total]]
                                 + [llength [cellname list childinst pair_${total}_ring]]}]
            if {$built ne [list $n $tap]} {
                error "pair_$total: ft_fingers and ft_ring read '$built', not '$n $tap'"
            }

            # the kit's generator
            set before [cellname list allcells]
            cellname create gen_$total
            load gen_$total
            set t3 [::tcl::clock::microseconds]
            magic::gencell $generator dev w $w l $l nf $total guard 1
            set made {}
            foreach c [cellname list allcells] {
                if {$c ni $before && $c ne "gen_$total"} { lappend made $c }
            }
            # Under -dnull, gencell draws the device cell but does not place it when the box was
            # last set in another cell, because its getcell follows the box. The device is then
            # placed here as the tiler places a leaf, and that time is counted with the generator's.
            if {[llength $made] == 1 && [lindex $made 0] ni [cellname list children gen_$total]} {
                getcell [lindex $made 0] child 0 0 parent 0 0
            }
            set t4 [::tcl::clock::microseconds]
            CheckGenerated gen_$total $made [dict create w $w l $l nf $total guard 1]
            load bench

            foreach {key value} [list pair [expr {$t1 - $t0}] ring [expr {$t2 - $t1}] \
                                      tile [expr {$t2 - $t0}] generator [expr {$t4 - $t3}]] {
                dict lappend times $total $key [expr {$value / 1000.0}]
            }
            dict set counts $total $instances

            # Each build is deleted once it is timed, so that every build starts with the same
            # cells in memory (the bench cell, the leaves and the via cells).
            foreach c [list pair_$total pair_${total}_ring gen_$total {*}$made] {
                cellname delete $c -noprompt
            }
        }
    }

    # TABLE
    set lines {}
    lappend lines "| fingers | instances | pair ms | ring ms | fathom-tile ms | generator ms | ratio | fathom-tile ms a finger |"
    lappend lines "|---:|---:|---:|---:|---:|---:|---:|---:|"
    set each {}
    set ratios {}
    dict for {total record} $times {
        set median {}
        foreach key {pair ring tile generator} {
            dict set median $key [bench::median [lmap {k v} $record {expr {$k eq $key ? $v : [continue]}}]]
        }
        set tile [dict get $median tile]
        if {[dict get $median generator] <= 0} {
            error "the generator's time at $total fingers is [dict get $median generator] ms; no ratio can be taken"
        }
        set ratio [expr {$tile / [dict get $median generator]}]
        lappend each [expr {$tile / $total}]
        lappend ratios $ratio
        lappend lines [format "| %d | %d | %.1f | %.1f | %.1f | %.1f | %.3f | %.3f |" $total [dict get $counts $total] \
                           [dict get $median pair] [dict get $median ring] $tile [dict get $median generator] $ratio \
                           [lindex $each end]]
    }
    lappend lines "" "Medians of $runs runs." {*}[bench::verdict $each $ratios]
    set h [open $table w]
    puts $h [join $lines \n]
    close $h
    puts [join $lines \n]
} msg]} {
    puts stderr "bench_tiling: $msg"
    exit 1
}
exit 0
