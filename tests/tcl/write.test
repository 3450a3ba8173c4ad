# kit: sky130A
package require fathomtile
ft::kit sky130A
set root $ft::root

proc cells {} { lsort [cellname list allcells] }

proc home {name} {
    if {[cellname list exists $name] eq "0"} { cellname create $name }
    load $name
    return $name
}

# Cells that a case built, deleted again.
proc drop {args} {
    home write_home
    foreach c $args {
        if {[cellname list exists $c] ne "0"} { cellname delete $c -noprompt }
    }
}

# The user's four primitives under the names PREFIX_inp, PREFIX_ld, PREFIX_cc and PREFIX_rz.
proc user4 {prefix} {
    ft::pair ${prefix}_inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    ft::mirror ${prefix}_ld -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio 1:1:2 -dummies 1
    ft::guardring ${prefix}_inp -tap psub
    ft::caparray ${prefix}_cc -unit cap_mim_m3_1 -n 4 -centroid
    ft::resarray ${prefix}_rz -dev res_xhigh_po -w 1 -segments 6
    return [lmap n {inp ld cc rz} {set n ${prefix}_$n}]
}

proc drop4 {prefix args} {
    drop {*}$args {*}[lmap n {inp ld cc rz inp_ring} {set n ${prefix}_$n}]
}

# A port labelled NAME on LAYER in a 1 um square at X Y (um) of the top cell TOP, as ft::route
# will label the block's ports.
proc pin {top name layer x y} {
    set previous [cellname list window]
    load $top
    box values [ft::U $x] [ft::U $y] [ft::U [expr {$x + 1}]] [ft::U [expr {$y + 1}]]
    paint $layer
    label $name c $layer
    port make
    select clear
    load $previous
}

# An emptied folder NAME in the suite's temporary folder, made the current folder; the folder
# that was current before is kept in ::before_dir.
proc into {name} {
    set dir [file join [tcltest::temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    set ::before_dir [pwd]
    cd $dir
    return $dir
}

proc back {} {
    cd $::before_dir
}

# Every file under DIR, relative to it, sorted.
proc tree {dir} {
    set out {}
    foreach path [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $path]} {
            foreach sub [tree $path] { lappend out [file join [file tail $path] $sub] }
        } else {
            lappend out [file tail $path]
        }
    }
    lsort $out
}

proc slurp {file} {
    set h [open $file]
    fconfigure $h -translation binary
    set text [read $h]
    close $h
    return $text
}

# THE FILES

test write.files.all {-gds -lef -spice write CELL.gds, .lef and .spice in build/sky130A/ of the current folder, and the .mag tree of every built cell under build/sky130A/mag/} -setup {
    home write_home
    set names [user4 wf]
    ft::place $names -cell wf_top
    pin wf_top out metal3 1 1
    set dir [into files]
} -body {
    set written [ft::write wf_top -gds -lef -spice]
    list [lsort $written] [tree build]
} -cleanup {
    back
    drop4 wf wf_top
} -result {{build/sky130A/mag/ft_via_1x2_via1_metal2.mag build/sky130A/mag/ft_via_2x1_via1_metal1.mag build/sky130A/mag/ft_via_2x2_via1.mag build/sky130A/mag/ft_via_2x6_via1.mag build/sky130A/mag/ft_via_3x2_via1.mag build/sky130A/mag/wf_cc.mag build/sky130A/mag/wf_inp.mag build/sky130A/mag/wf_inp_ring.mag build/sky130A/mag/wf_ld.mag build/sky130A/mag/wf_rz.mag build/sky130A/mag/wf_top.mag build/sky130A/wf_top.gds build/sky130A/wf_top.lef build/sky130A/wf_top.spice} {sky130A/mag/ft_via_1x2_via1_metal2.mag sky130A/mag/ft_via_2x1_via1_metal1.mag sky130A/mag/ft_via_2x2_via1.mag sky130A/mag/ft_via_2x6_via1.mag sky130A/mag/ft_via_3x2_via1.mag sky130A/mag/wf_cc.mag sky130A/mag/wf_inp.mag sky130A/mag/wf_inp_ring.mag sky130A/mag/wf_ld.mag sky130A/mag/wf_rz.mag sky130A/mag/wf_top.mag sky130A/wf_top.gds sky130A/wf_top.lef sky130A/wf_top.spice}}

test write.files.contents {the GDS is a stream with the top cell, the LEF a macro with the pin, the netlist a subcircuit of the top cell with the primitives' devices} -setup {
    home write_home
    set names [user4 wc]
    ft::place $names -cell wc_top
    pin wc_top out metal3 1 1
    set dir [into contents]
} -body {
    set start [::tcl::clock::seconds]
    ft::write wc_top -gds -lef -spice
    set stale [lmap f [glob -nocomplain -directory [file join $root kits sky130A leaf] *.ext] {
        expr {[file mtime $f] >= $start ? [file tail $f] : [continue]}
    }]
    set gds [slurp build/sky130A/wc_top.gds]
    binary scan $gds SS size type
    set lef [slurp build/sky130A/wc_top.lef]
    set spice [slurp build/sky130A/wc_top.spice]
    set models {}
    foreach m {nfet_g5v0d10v5 pfet_g5v0d10v5 cap_mim_m3_1 res_xhigh_po} {
        lappend models [regexp "sky130_fd_pr__$m" $spice]
    }
    list $size $type [expr {[string first wc_top $gds] >= 0}] \
        [regexp {MACRO wc_top\n} $lef] [regexp {PIN out\n} $lef] [regexp {SIZE 114\.600 BY 25\.700 ;} $lef] \
        [regexp -line {^\.subckt wc_top} $spice] $models $stale
} -cleanup {
    back
    drop4 wc wc_top
} -result {6 2 1 1 1 1 1 {1 1 1 1} {}}

test write.files.only {only the files asked for are written; the .mag tree always} -setup {
    home write_home
    ft::resarray wo_rz -dev res_xhigh_po -w 1 -segments 6
    set dir [into only]
} -body {
    ft::write wo_rz -gds
    tree build
} -cleanup {
    back
    drop wo_rz
} -result {sky130A/mag/ft_via_2x6_via1.mag sky130A/mag/wo_rz.mag sky130A/wo_rz.gds}

test write.files.again {a second write of the same cell replaces the files, and Magic's cells then name the .mag tree as their files} -setup {
    home write_home
    ft::resarray wa_rz -dev res_xhigh_po -w 1 -segments 6
    set dir [into again]
} -body {
    ft::write wa_rz -gds -lef -spice
    set first [file mtime build/sky130A/wa_rz.lef]
    ft::write wa_rz -gds -lef -spice
    list [tree build] [file normalize [cellname list filepath wa_rz]] [file normalize [file join $dir build sky130A mag wa_rz]] \
        [cellname list filepath res_xhigh_po_w1_seg]
} -cleanup {
    back
    drop wa_rz
} -match glob -result {{sky130A/mag/ft_via_2x6_via1.mag sky130A/mag/wa_rz.mag sky130A/wa_rz.gds sky130A/wa_rz.lef sky130A/wa_rz.spice} * * */kits/sky130A/leaf/res_xhigh_po_w1_seg}

test write.files.same {after a write the cell names its file in the .mag tree} -setup {
    home write_home
    ft::resarray ws_rz -dev res_xhigh_po -w 1 -segments 6
    set dir [into same]
} -body {
    ft::write ws_rz
    expr {[file normalize [cellname list filepath ws_rz]] eq [file normalize [file join $dir build sky130A mag ws_rz]]}
} -cleanup {
    back
    drop ws_rz
} -result 1

test write.files.editcell {ft::write gives back the edit cell and the current folder it found} -setup {
    ft::resarray we_rz -dev res_xhigh_po -w 1 -segments 6
    home we_home
    set dir [into editcell]
} -body {
    ft::write we_rz -gds -spice
    list [cellname list window] [expr {[pwd] eq $dir}]
} -cleanup {
    back
    drop we_rz we_home
} -result {we_home 1}

# THE UNNAMED PLACEMENT

test write.unnamed {ft::write CELL names the unnamed placement CELL and writes it under that name} -setup {
    home write_home
    set names [user4 wu]
    ft::place $names
    set dir [into unnamed]
} -body {
    set written [ft::write wu_amp -gds]
    list [cellname list exists ft_placed] [cellname list exists wu_amp] [lsort [cellname list children wu_amp]] \
        [expr {"build/sky130A/wu_amp.gds" in $written}] [file exists build/sky130A/mag/wu_amp.mag] \
        [regexp -line {^string ft_rows } [slurp build/sky130A/mag/wu_amp.mag]]
} -cleanup {
    back
    drop4 wu wu_amp ft_placed
} -result {0 wu_amp {wu_cc wu_inp wu_ld wu_rz} 1 1 1}

# THE .MAG TREE

test write.mag.relative {the .mag tree names the kit's leaf folder relatively, never by an absolute path: ../../../kits/sky130A/leaf when run at the project's root} -setup {
    home write_home
    ft::pair wr_inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    ft::guardring wr_inp -tap psub
    set before_dir [pwd]
    cd $root
} -body {
    ft::write wr_inp
    set folders {}
    foreach c {wr_inp wr_inp_ring} {
        foreach {- folder} [regexp -all -inline -line {^use \S+ +\S+ (\S+)$} [slurp [file join build sky130A mag $c.mag]]] {
            lappend folders $folder
        }
    }
    lsort -unique $folders
} -cleanup {
    cd $before_dir
    foreach c {wr_inp wr_inp_ring} { file delete [file join $root build sky130A mag $c.mag] }
    drop wr_inp wr_inp_ring
} -result ../../../kits/sky130A/leaf

test write.mag.elsewhere {run in another folder, the tree names the leaf folder by a relative path that leads there} -setup {
    home write_home
    ft::pair we_inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    ft::guardring we_inp -tap psub
    set dir [into elsewhere]
} -body {
    ft::write we_inp
    set folders {}
    foreach c {we_inp we_inp_ring} {
        foreach {- folder} [regexp -all -inline -line {^use \S+ +\S+ (\S+)$} [slurp [file join build sky130A mag $c.mag]]] {
            lappend folders $folder
        }
    }
    set folders [lsort -unique $folders]
    list [llength $folders] [file pathtype [lindex $folders 0]] \
        [expr {[file normalize [file join $dir build sky130A mag [lindex $folders 0]]] eq [file normalize [file join $root kits sky130A leaf]]}]
} -cleanup {
    back
    drop we_inp we_inp_ring
} -result {1 relative 1}

test write.mag.readback {a fresh magic, with no search path, reads the written tree back whole: every leaf found in the kit's leaf folder, the floorplan's properties as written} -setup {
    home write_home
    set names [user4 wb]
    ft::place $names -cell wb_top -rows [list [lrange $names 0 1] [lrange $names 2 3]] -mirror [lrange $names 1 1]
    set blocks [cellname property wb_top ft_blocks]
    set dir [into readback]
} -body {
    ft::write wb_top
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set h [open read.tcl w]
    puts $h [list set tech $tech]
    puts $h {
        if {[catch {
            tech load $tech -noprompt
            scalegrid 1 2
            load build/sky130A/mag/wb_top.mag
            # Magic reads the cells under the top cell when they are expanded.
            select top cell
            expand
            set bad {}
            set leaves {}
            foreach c [cellname list allcells] {
                if {$c eq "(UNNAMED)"} continue
                if {"not-found" in [cellname list flags $c]} { lappend bad $c }
                if {[string match *_finger $c] || [string match ring_* $c]} {
                    lappend leaves [file normalize [file dirname [cellname list filepath $c]]]
                }
            }
            puts "bad [list $bad]"
            puts "leaves [list [lsort -unique $leaves]]"
            puts "blocks [list [cellname property wb_top ft_blocks]]"
        } msg]} { puts "error $msg"; exit 1 }
        exit 0
    }
    close $h
    catch {exec magic -dnull -noconsole read.tcl </dev/null 2>@1} output
    set got {}
    foreach line [split $output \n] {
        if {[regexp {^(bad|leaves|blocks|error) (.*)$} $line -> key value]} { dict set got $key $value }
    }
    list [lindex [dict get $got bad] 0] [lindex [dict get $got leaves] 0] [expr {[lindex [dict get $got blocks] 0] eq $blocks}]
} -cleanup {
    back
    drop4 wb wb_top
} -result [list {} [list [file normalize [file join $root kits sky130A leaf]]] 1]

# ATOMIC WRITE

test write.atomic.lef {a LEF step that fails (a port label on local interconnect) after the GDS and the netlist were written leaves no file and no scratch folder, and says why} -setup {
    home write_home
    set names [user4 wl]
    ft::place $names -cell wl_top
    pin wl_top out metal3 1 1
    pin wl_top inp locali 4 1
    set dir [into atomic_lef]
} -body {
    set rc [catch {ft::write wl_top -gds -lef -spice} msg]
    list $rc [string match "ft::write: -lef: port labels of wl_top lie on layers that are no metal: inp on locali*" $msg] [tree $dir]
} -cleanup {
    back
    drop4 wl wl_top
} -result {1 1 {}}

test write.atomic.spice {an extraction that fails (its magic finds no tech file) after the .mag tree and the GDS were written leaves no file and no scratch folder} -setup {
    home write_home
    ft::resarray wt_rz -dev res_xhigh_po -w 1 -segments 6
    set dir [into atomic_spice]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $dir nokit]
} -body {
    set rc [catch {ft::write wt_rz -gds -spice} msg]
    list $rc [string match "ft::write: the extraction of wt_rz failed:*" $msg] [tree $dir]
} -cleanup {
    set ::env(PDK_ROOT) $saved
    back
    drop wt_rz
} -result {1 1 {}}

test write.atomic.blocked {a target in the way (CELL.lef a folder) fails before anything is written, and leaves the files there as they were} -setup {
    home write_home
    ft::resarray wk_rz -dev res_xhigh_po -w 1 -segments 6
    set dir [into atomic_blocked]
    file mkdir build/sky130A/wk_rz.lef
} -body {
    set rc [catch {ft::write wk_rz -gds -lef -spice} msg]
    list $rc [string match "ft::write: build/sky130A/wk_rz.lef is in the way: it exists and is not a file" $msg] [tree $dir] \
        [file isdirectory build/sky130A/wk_rz.lef]
} -cleanup {
    back
    drop wk_rz
} -result {1 1 {} 1}

test write.atomic.keep {a failed write keeps the files of an earlier write as they were, and the cells' files as Magic knew them} -setup {
    home write_home
    set names [user4 wk]
    ft::place $names -cell wk_top
    pin wk_top out metal3 1 1
    set dir [into atomic_keep]
    ft::write wk_top -gds -lef
    set before [lmap f [tree build] {list $f [file size [file join build $f]] [file mtime [file join build $f]]}]
    set paths [lmap c [list {*}$names wk_top] {cellname list filepath $c}]
    pin wk_top inn poly 4 1
} -body {
    set rc [catch {ft::write wk_top -gds -lef -spice} msg]
    set after [lmap f [tree build] {list $f [file size [file join build $f]] [file mtime [file join build $f]]}]
    list $rc [expr {$after eq $before}] [expr {[lmap c [list {*}$names wk_top] {cellname list filepath $c}] eq $paths}] \
        [llength [glob -nocomplain -directory build/sky130A *.writing.*]]
} -cleanup {
    back
    drop4 wk wk_top
} -result {1 1 1 0}

test write.atomic.restore {a failed write of cells that had no file leaves them with none} -setup {
    home write_home
    set names [user4 wn]
    ft::place $names -cell wn_top
    pin wn_top inn poly 4 1
    set dir [into atomic_restore]
} -body {
    catch {ft::write wn_top -lef}
    lmap c [list {*}$names wn_top] {cellname list filepath $c}
} -cleanup {
    back
    drop4 wn wn_top
} -result {default default default default default}

# THE LEF

test write.lef.nodate {the LEF holds no date, time or path of this machine} -setup {
    home write_home
    set names [user4 wd]
    ft::place $names -cell wd_top
    pin wd_top out metal3 1 1
    set dir [into nodate]
} -body {
    ft::write wd_top -lef
    set lef [slurp build/sky130A/wd_top.lef]
    set words {}
    foreach pattern {{\m(19|20)[0-9][0-9]\M} {[0-9]:[0-9]} {(?i)\m(jan|feb|mar|apr|may|jun|jul|aug|sep|oct|nov|dec)[a-z]*\M} {(?i)date|created|generated}} {
        if {[regexp $pattern $lef found]} { lappend words $found }
    }
    set paths [regexp -all -inline {(?:^|\s)[~/$][^\s;]*} $lef]
    list $words $paths [string first $dir $lef] [string first $root $lef]
} -cleanup {
    back
    drop4 wd wd_top
} -result {{} {} -1 -1}

test write.lef.twice {the same cell written into two folders gives two LEFs equal byte for byte} -setup {
    home write_home
    set names [user4 w2]
    ft::place $names -cell w2_top -mirror [lrange $names 1 1]
    pin w2_top out metal3 1 1
    pin w2_top vdd metal4 3 1
} -body {
    set one [into twice_one]
    ft::write w2_top -lef
    back
    set two [into twice_two]
    ft::write w2_top -gds -lef -spice
    back
    set a [slurp [file join $one build sky130A w2_top.lef]]
    set b [slurp [file join $two build sky130A w2_top.lef]]
    list [expr {$a eq $b}] [expr {[string length $a] > 1000}] [regexp {PIN vdd} $a]
} -result {1 1 1}

test write.lef.primitive {a primitive's LEF has a pin for every port of the primitive} -setup {
    home write_home
    ft::pair wp_inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    set dir [into primitive]
} -body {
    ft::write wp_inp -lef
    regexp -all -inline -line {^  PIN \S+} [slurp build/sky130A/wp_inp.lef]
} -cleanup {
    back
    drop wp_inp
} -result {{  PIN da} {  PIN db} {  PIN ga} {  PIN gb} {  PIN s} {  PIN b}}

test write.lef.noport {-lef on a cell without a port label fails (no pin), and writes nothing} -setup {
    home write_home
    set names [user4 wp]
    ft::place $names -cell wp_top
    set dir [into noport]
} -body {
    list [catch {ft::write wp_top -gds -lef} msg] [string match "*-lef: wp_top has no port label, so its LEF would have no pin*" $msg] [tree $dir]
} -cleanup {
    back
    drop4 wp wp_top
} -result {1 1 {}}

test write.lef.nometals {-lef in a kit that names no metals fails and names its kit.tcl} -setup {
    home write_home
    ft::resarray wm_rz -dev res_xhigh_po -w 1 -segments 6
    set saved $::ft::kit
    dict set ::ft::kit metals {}
    set dir [into nometals]
} -body {
    list [catch {ft::write wm_rz -lef} msg] [string match "*kit sky130A names no metal layers (metals) in *kit.tcl" $msg] [tree $dir]
} -cleanup {
    set ::ft::kit $saved
    back
    drop wm_rz
} -result {1 1 {}}

# BAD INPUT

foreach {name call pattern} {
    nocell   {ft::write wx_nothere -gds}   {ft::write: no cell named wx_nothere is in memory*}
    noname   {ft::write -gds}              {ft::write: the cell name is missing*usage: ft::write CELL ?-gds? ?-lef? ?-spice?*}
    option   {ft::write wx_rz -oas}        {ft::write: unknown option '-oas'; allowed: -gds, -lef, -spice}
    twice    {ft::write wx_rz -gds -gds}   {ft::write: option -gds is given twice}
    path     {ft::write ../wx_rz -gds}     {ft::write: '../wx_rz' cannot name a file of build/<kit>*}
    leaf     {ft::write res_xhigh_po_w1_seg -gds} {ft::write: res_xhigh_po_w1_seg is a leaf of kit sky130A*}
} {
    test write.bad.$name "ft::write with bad input ($name) fails, says why and writes nothing" -setup {
        home write_home
        ft::resarray wx_rz -dev res_xhigh_po -w 1 -segments 6
        set dir [into bad_$name]
        set before [cells]
    } -body {
        list [catch $call msg] [string match $pattern $msg] [tree $dir] [expr {[cells] eq $before}]
    } -cleanup {
        back
        drop wx_rz
    } -result {1 1 {} 1}
}

test write.bad.nokit {ft::write before ft::kit fails and asks for ft::kit} -setup {
    set saved $::ft::kit
    set ::ft::kit {}
} -body {
    list [catch {ft::write amp -gds} msg] [string match "ft::write: no kit is loaded; run ft::kit*" $msg]
} -cleanup {
    set ::ft::kit $saved
} -result {1 1}
