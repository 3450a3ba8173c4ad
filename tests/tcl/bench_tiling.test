# kit: sky130A
set root [file normalize [file join [file dirname [info script]] .. ..]]
set ::bench_procs_only 1
source [file join $root tools bench_tiling.tcl]

# Runs tools/bench_tiling.tcl in a magic of its own with the environment ENVIRONMENT (name
# value ...); returns its exit status and what it printed.
proc run_bench {environment} {
    set dir [file join [tcltest::temporaryDirectory] bench_tiling]
    file delete -force $dir
    file mkdir $dir
    set saved [array get ::env]
    array set ::env $environment
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec magic -dnull -noconsole [file join $::root tools bench_tiling.tcl] </dev/null 2>@1} output]
    } finally {
        cd $here
        foreach {name -} $environment { unset ::env($name) }
        array set ::env $saved
    }
    list $status $output
}

# MEDIAN

test bench_tiling.median.odd {the median of three runs is the middle one, in any order} -body {
    list [bench::median {3 1 2}] [bench::median {1 2 3}] [bench::median {2 3 1}]
} -result {2 2 2}

test bench_tiling.median.even {the median of an even count is the mean of the middle two} -body {
    bench::median {4 1 3 2}
} -result 2.5

test bench_tiling.median.empty {no runs give no median: an error} -body {
    bench::median {}
} -returnCodes error -result {no values to take the median of}

test bench_tiling.median.garbled {a time that is no number is an error} -body {
    bench::median {1.5 ms 2}
} -returnCodes error -result {'ms' is not a number}

# SPREAD

test bench_tiling.spread.orders {the largest over the smallest, in both orders} -body {
    list [bench::spread {0.2 0.25}] [bench::spread {0.25 0.2}] [bench::spread {0.2 0.3 0.25}]
} -result {1.25 1.25 1.4999999999999998}

test bench_tiling.spread.zero {a time of zero cannot be compared: an error} -body {
    bench::spread {0.2 0}
} -returnCodes error -result {'0' is not a positive number}

test bench_tiling.spread.empty {no rows give no spread: an error} -body {
    bench::spread {}
} -returnCodes error -result {no values to compare}

# VERDICT

test bench_tiling.verdict.met {a spread of 1.25 and a ratio of 0.1 are met} -body {
    bench::verdict {0.2 0.25} {0.05 0.1}
} -result {{time a finger, largest over smallest: 1.250 (met: at most 1.25)} {ratio to the generator, largest: 0.100 (met: at most 0.1)}}

test bench_tiling.verdict.past {a spread just past 1.25 and a ratio just past 0.1 are not met} -body {
    bench::verdict {0.2 0.2504} {0.101 0.05}
} -result {{time a finger, largest over smallest: 1.252 (not met: at most 1.25)} {ratio to the generator, largest: 0.101 (not met: at most 0.1)}}

# THE SCRIPT'S INPUT

test bench_tiling.fingers.garbled {finger counts out of order fail before anything is built} -body {
    lassign [run_bench {FT_BENCH_FINGERS {200 48}}] status output
    list $status [string match "*bench_tiling: FT_BENCH_FINGERS must hold positive whole numbers in ascending order, not '200 48'*" $output]
} -result {1 1}

test bench_tiling.runs.zero {zero runs fail before anything is built} -body {
    lassign [run_bench {FT_BENCH_RUNS 0}] status output
    list $status [string match "*bench_tiling: FT_BENCH_RUNS must be a positive whole number, not '0'*" $output]
} -result {1 1}
