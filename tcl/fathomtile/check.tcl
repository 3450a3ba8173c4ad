namespace eval ft {
    # option   default allowed  meaning
    variable check_options {
        -tol    {0.01   decimal {largest offset of a device's centroid from its group's, in x and in y, um}}
        -strict {off    flag    {a FAIL is a Tcl error}}
    }
    # Primitive kinds that ft::check reads, each with its reader, which sits beside the kind's
    # drawing code. A ring (ft_kind ring) is read with the primitive that holds it.
    variable check_kinds {pair CheckPair mirror CheckMirror caparray CheckCapArray resarray CheckResArray}
    # Device classes of the .ext records that ft::check reads.
    variable check_classes {msubckt csubckt rsubckt}
    # Sections of a .mag file that hold no layer of the tech.
    variable mag_sections {checkpaint labels properties end}
    # Layer tables of the tech files read (types, planes, contact residues), by file.
    variable tech_tables {}
    # What one run of ft::check has worked out per cell definition: trace summaries, diffusion
    # pieces and device regions. Emptied at the start and end of every run.
    variable check_cache {}
    # Side of a bucket of the spatial index, um.
    variable bucket_um 2.0
}

# ft::check CELL ?-tol um? ?-strict?
proc ft::check {args} {
    set kit [Kit ft::check]
    lassign [CheckOptions $args] cell tol strict
    set cell [PlacedTop $cell ft::check]
    set report [CheckCell $kit $cell $tol]
    foreach line [dict get $report lines] {
        puts $line
    }
    set verdict [dict get $report verdict]
    if {$strict && $verdict ne "PASS"} {
        error "ft::check $cell: $verdict"
    }
    return $verdict
}

# OPTIONS

proc ft::CheckUsage {} {
    variable check_options
    set line "usage: ft::check CELL"
    set rows {}
    dict for {option entry} $check_options {
        lassign $entry default allowed meaning
        append line [expr {$allowed eq "flag" ? " ?$option?" : " ?$option um?"}]
        lappend rows [format "    %-9s %-9s %s" $option $default $meaning]
    }
    return [join [list $line {*}$rows] \n]
}

# ARGUMENTS of ft::check -> {cell tol strict}, tol in um. Every bad option is an error.
proc ft::CheckOptions {arguments} {
    variable check_options
    set cell [lindex $arguments 0]
    if {![llength $arguments] || [string match -* $cell]} {
        error "ft::check: the cell name is missing (a name never starts with '-')\n[CheckUsage]"
    }
    set tol [lindex [dict get $check_options -tol] 0]
    set strict 0
    set given {}
    set count [llength $arguments]
    for {set i 1} {$i < $count} {incr i} {
        set option [lindex $arguments $i]
        if {![dict exists $check_options $option]} {
            error "ft::check: unknown option '$option'; allowed: [join [dict keys $check_options] {, }]"
        }
        if {[lindex [dict get $check_options $option] 1] eq "flag"} {
            if {[dict exists $given $option]} {
                error "ft::check: option $option is given twice"
            }
            dict set given $option 1
            set strict 1
            continue
        }
        set value [lindex $arguments [incr i]]
        if {$i >= $count || [dict exists $check_options $value]} {
            error "ft::check: option $option has no value"
        }
        if {[dict exists $given $option]} {
            error "ft::check: option $option is given twice ([dict get $given $option] and $value)"
        }
        dict set given $option $value
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
            error "ft::check: $option must be a decimal number of at least 0 (um), such as 0.01, not '$value'"
        }
        set tol $value
    }
    return [list $cell [expr {double($tol)}] $strict]
}

# THE CHECK

# Writes CELL's hierarchy into an emptied build/<kit>/check/CELL/, reads it back, extracts it
# there and checks every primitive in it from the .mag and .ext text. Returns a dict: lines (one
# a group, then the verdict line), verdict (PASS or FAIL: reasons), groups (primitive -> its
# figures) and files (cell -> the .mag file read back). Every cell written gets its path back.
proc ft::CheckCell {kit cell tol} {
    variable root
    variable check_kinds
    variable check_cache
    # The name becomes a folder under build/, which a name such as ../x would leave.
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*$} $cell]} {
        error "ft::check: '$cell' cannot name a folder of build/<kit>/check (letters, digits, '_', '.', '+', '-')"
    }
    if {[cellname list exists $cell] eq "0"} {
        error "ft::check: no cell named $cell is in memory; build it, or load it from its .mag tree\
               (make check-layout reads a built tree)"
    }
    set previous [EditCell]
    set dir [file join $root build [dict get $kit name] check $cell]
    set here [pwd]
    set check_cache {}
    set before {}
    try {
        # what was read
        # Magic reads a child's file only when the child is needed, and a child that is not
        # read yet lists no children of its own, so the whole hierarchy is expanded first.
        load $cell
        select top cell
        expand
        select clear
        set cells [CheckTree $cell]
        foreach c $cells {
            CheckSource $kit $c
        }

        # write, then read back
        set leafdir [file normalize [dict get $kit leafdir]]
        set written {}
        set leaves {}
        foreach c $cells {
            if {[file dirname [CellFile $c]] eq $leafdir} {
                lappend leaves $c
            } else {
                lappend written $c
            }
        }
        foreach c $written {
            dict set before $c [list [cellname list filepath $c] [cellname list timestamp $c] \
                                    [expr {"modified" in [cellname list flags $c]}]]
        }
        CheckFolder $dir
        set token "[pid] [::tcl::clock::microseconds]"
        set channel [open [file join $dir owner] w]
        puts $channel $token
        close $channel
        cd $dir
        # Children are written before their parents, so that every use line names the copy here.
        foreach c $written {
            CheckOwner $dir $token
            load $c
            save $c
            if {![file readable [file join $dir $c.mag]]} {
                error "ft::check: Magic wrote no [file join $dir $c.mag]; Magic does not save a cell\
                       that it read as read-only, as it does a file that another magic holds locked"
            }
            cellname filepath $c $dir
        }
        foreach c [concat $written $leaves] {
            flush $c
        }
        CheckOwner $dir $token
        set cells [CheckTree $cell]
        set tree {}
        set files {}
        foreach c $cells {
            dict set tree $c mag [CheckSource $kit $c]
            dict set files $c [CellFile $c]
        }

        # primitives
        set primitives {}
        foreach c $cells {
            if {$c in $leaves} continue
            load $c
            set properties [CellProperties]
            if {![dict exists $properties ft_kind]} continue
            set kind [dict get $properties ft_kind]
            if {$kind eq "ring"} continue
            if {![dict exists $check_kinds $kind]} {
                error "ft::check: cell $c is a primitive of kind '$kind', which ft::check does not read\
                       (it reads [Alternatives [dict keys $check_kinds] and])"
            }
            lappend primitives $c $properties
        }
        if {![llength $primitives]} {
            error "ft::check: $cell holds no fathom-tile primitive (no cell of its hierarchy has an ft_kind\
                   of [Alternatives [dict keys $check_kinds] or])"
        }

        # extraction of the whole hierarchy, read back as text
        CheckExtract $cell $dir
        foreach c $cells {
            dict set tree $c ext [ReadExt $kit [file join $dir $c.ext]]
            CheckUses $tree $c
        }

        set lines {}
        set reasons {}
        set groups {}
        foreach {c properties} $primitives {
            set reader [dict get $check_kinds [dict get $properties ft_kind]]
            set group [$reader $kit $tree $c $properties $tol]
            dict set groups $c $group
            lappend lines "ft::check $cell: [dict get $group line]"
            lappend reasons {*}[dict get $group reasons]
        }
        CheckOwner $dir $token
    } finally {
        set check_cache {}
        cd $here
        CheckGiveBack $before
        load $previous
    }
    set verdict [expr {[llength $reasons] ? "FAIL: [join $reasons {; }]" : "PASS"}]
    lappend lines "ft::check $cell: $verdict"
    return [dict create lines $lines verdict $verdict groups $groups files $files]
}

# Gives every cell that the check wrote the path, timestamp and state that it had before
# (BEFORE: cell -> {path timestamp modified}), so that no cell points into the check's folder,
# which the next check of that name empties, and a `save` writes where it did before the check.
# A via cell is shared by every tree of the process, and it would otherwise point into the
# folder of whichever check wrote it last. Magic has no command that marks a cell modified, so
# a property is set and removed again on each cell that was modified before.
proc ft::CheckGiveBack {before} {
    dict for {c state} $before {
        lassign $state path stamp modified
        if {[cellname list exists $c] eq "0"} continue
        # Magic lists the path of a child that it has not read yet with .mag, of one read without.
        if {$path in {"" default}} {
            cellname filepath $c default
        } else {
            if {[file extension $path] eq ".mag"} { set path [file rootname $path] }
            cellname filepath $c [expr {[file tail $path] eq $c ? [file dirname $path] : $path}]
        }
        cellname timestamp $c $stamp
        if {$modified} {
            load $c
            property ft_check_pending 1
            property ft_check_pending {}
        }
    }
}

# WORDS, a list, as "a, b and c" with CONJUNCTION.
proc ft::Alternatives {words conjunction} {
    if {[llength $words] < 2} { return [join $words] }
    return "[join [lrange $words 0 end-1] {, }] $conjunction [lindex $words end]"
}

# Empties the folder DIR of the check. A plain file in its place or above it would give Tcl's
# own message, which names no command, so that file is named instead.
proc ft::CheckFolder {dir} {
    if {![catch {file delete -force $dir; file mkdir $dir} msg]} return
    set path $dir
    while {$path ne [file dirname $path]} {
        if {[file exists $path] && ![file isdirectory $path]} {
            error "ft::check: cannot make the folder $dir, because $path is a file, not a folder;\
                   delete or move $path and run the check again"
        }
        set path [file dirname $path]
    }
    error "ft::check: cannot empty or make the folder $dir ($msg); clear $dir and run the check again"
}

# Another ft::check of a cell of the same name uses the same folder DIR, and one that empties it
# while this one runs would leave this one reading its files. The file owner holds the TOKEN of
# the run that made the folder, and a run that finds another token stops.
proc ft::CheckOwner {dir token} {
    set file [file join $dir owner]
    set found ""
    if {![catch {open $file r} channel]} {
        set found [string trim [read $channel]]
        close $channel
    }
    if {$found ne $token} {
        error "ft::check: another ft::check emptied or wrote into $dir while this one ran;\
               run one check of a cell name at a time"
    }
}

# CELL and every cell under it, each once, children before their parents.
proc ft::CheckTree {cell {seen {}}} {
    foreach child [cellname list children $cell] {
        if {$child in $seen} continue
        set seen [CheckTree $child $seen]
    }
    lappend seen $cell
    return $seen
}

# The .mag file that CELL was read from or written to, or "" for a cell that has none.
proc ft::CellFile {cell} {
    set path [cellname list filepath $cell]
    if {$path in {"" default}} { return "" }
    if {[file isdirectory $path]} {
        set path [file join $path $cell]
    }
    if {[file extension $path] ne ".mag"} {
        append path .mag
    }
    return [file normalize $path]
}

# CELL must have been read whole: Magic found its file, and the file reads as a Magic layout.
# Returns the file as ReadMag reads it ("" for a cell that has no file). Magic reads a child
# only when it is needed, so a child whose file is gone is found here, not by Magic's flag.
proc ft::CheckSource {kit cell} {
    set file [CellFile $cell]
    if {"not-found" in [cellname list flags $cell] || ($file ne "" && ![file isfile $file])} {
        error "ft::check: cannot read $file (cell $cell): Magic did not find it"
    }
    if {$file eq ""} { return "" }
    return [ReadMag $kit $file]
}

# Extracts CELL and every cell under it into DIR, the kit's leaves too, with every option of
# the extraction off (no capacitance, resistance or lengths). Magic cannot report its options,
# so its defaults and an empty extraction path are set again afterwards.
proc ft::CheckExtract {cell dir} {
    load $cell
    extract path $dir
    extract no all
    try {
        extract all
    } finally {
        extract path ""
        foreach option {adjust capacitance coupling length lumped} {
            extract do $option
        }
    }
}

# The uses of CELL in its .ext must be those of its .mag, instance by instance.
proc ft::CheckUses {tree cell} {
    set mag [dict get $tree $cell mag]
    set ext [dict get $tree $cell ext]
    set listed [dict get $ext uses]
    set uses [dict get $mag uses]
    foreach use $uses {
        lassign $use child id
        if {![dict exists $listed $id] || [dict get $listed $id] ne $child} {
            error "ft::check: [dict get $ext file] does not hold the use $id of $child that the layout of $cell holds"
        }
    }
    if {[dict size $listed] != [llength $uses]} {
        error "ft::check: [dict get $ext file] holds [dict size $listed] uses, the layout of $cell [llength $uses]"
    }
}

# HIERARCHY

# The instances of CELL's hierarchy in TREE, CELL first: one {path def transform} each, the path
# of instance names from CELL ("" for CELL itself, "ring/edge_h_0_0" two levels down) and the
# transform to CELL's coordinates ({a b c d e f}: x' = a x + b y + c, y' = d x + e y + f).
proc ft::Instances {tree cell} {
    set out {}
    InstancesUnder $tree $cell "" {1 0 0 0 1 0} out
    return $out
}

proc ft::InstancesUnder {tree def path transform var} {
    upvar 1 $var out
    lappend out [list $path $def $transform]
    foreach use [dict get $tree $def mag uses] {
        lassign $use child id t
        if {![dict exists $tree $child]} {
            error "ft::check: cell $def places $child, which is not in the hierarchy read"
        }
        InstancesUnder $tree $child [expr {$path eq "" ? $id : "$path/$id"}] [Compose $transform $t] out
    }
}

# The transform OUTER applied after INNER.
proc ft::Compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner A B C D E F
    list [expr {$a * $A + $b * $D}] [expr {$a * $B + $b * $E}] [expr {$a * $C + $b * $F + $c}] \
         [expr {$d * $A + $e * $D}] [expr {$d * $B + $e * $E}] [expr {$d * $C + $e * $F + $f}]
}

# RECTS ({x0 y0 x1 y1} ...) through TRANSFORM, each as {x0 y0 x1 y1} again.
proc ft::TransformRects {transform rects} {
    lassign $transform a b c d e f
    if {$b == 0 && $d == 0} {
        return [lmap r $rects {
            lassign $r x0 y0 x1 y1
            set u0 [expr {$a * $x0 + $c}]
            set u1 [expr {$a * $x1 + $c}]
            set v0 [expr {$e * $y0 + $f}]
            set v1 [expr {$e * $y1 + $f}]
            list [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]
        }]
    }
    return [lmap r $rects {
        lassign $r x0 y0 x1 y1
        set u0 [expr {$a * $x0 + $b * $y0 + $c}]
        set u1 [expr {$a * $x1 + $b * $y1 + $c}]
        set v0 [expr {$d * $x0 + $e * $y0 + $f}]
        set v1 [expr {$d * $x1 + $e * $y1 + $f}]
        list [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]
    }]
}

# The nets of CELL from the equiv and merge records of every instance's .ext (INSTANCES): a dict
# of roots (every joined node name -> the first name of its net, by name) and labels (a root ->
# the first port of CELL on that net, in the order of PORTS, then of the .ext). Node names are
# paths from CELL, as "finger_0_0/sd".
proc ft::CheckNets {tree cell instances {ports {}}} {
    array set parent {}
    foreach instance $instances {
        lassign $instance path def
        set joins [dict get $tree $def ext joins]
        if {![llength $joins]} continue
        set prefix [expr {$path eq "" ? "" : "$path/"}]
        foreach {a b} $joins {
            set ra [NetFind parent $prefix$a]
            set rb [NetFind parent $prefix$b]
            if {$ra eq $rb} continue
            if {[string compare $ra $rb] < 0} {
                set parent($rb) $ra
            } else {
                set parent($ra) $rb
            }
        }
    }
    set roots {}
    foreach name [array names parent] {
        dict set roots $name [NetFind parent $name]
    }
    set labels {}
    foreach port [concat $ports [dict get $tree $cell ext ports]] {
        set root [expr {[dict exists $roots $port] ? [dict get $roots $port] : $port}]
        if {![dict exists $labels $root]} { dict set labels $root $port }
    }
    return [dict create roots $roots labels $labels]
}

proc ft::NetFind {var name} {
    upvar 1 $var parent
    set root $name
    while {[info exists parent($root)]} {
        set root $parent($root)
    }
    while {$name ne $root} {
        set next $parent($name)
        set parent($name) $root
        set name $next
    }
    return $root
}

# The net of node NAME in NETS (CheckNets): the port of the cell on it, or the first name of it.
proc ft::NetName {nets name} {
    set root [expr {[dict exists $nets roots $name] ? [dict get $nets roots $name] : $name}]
    if {[dict exists $nets labels $root]} { return [dict get $nets labels $root] }
    return $root
}

# Every port of PORTS (names) must be a terminal of CELL's .ext in TREE.
proc ft::CheckTerminals {tree cell ports} {
    set ext [dict get $tree $cell ext]
    foreach name $ports {
        if {![dict exists $ext nodes $name] && $name ni [dict get $ext ports]} {
            error "ft::check: [dict get $ext file] has no terminal $name of $cell"
        }
    }
}

# The ports of ft_ports of primitive CELL (its PROPERTIES): a dict of name -> {layer x0 y0 x1 y1},
# internal units. Each name of NEEDED must be there.
proc ft::CheckPortRecords {cell properties needed} {
    set ports {}
    foreach port [dict get $properties ft_ports] {
        lassign $port name - layer x0 y0 x1 y1
        dict set ports $name [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {U $v}]]
    }
    foreach name $needed {
        if {![dict exists $ports $name]} {
            error "ft::check: primitive $cell has no port $name in ft_ports"
        }
    }
    return $ports
}

# DEVICES

# The region of LAYERS in cell DEF of TREE that holds the point X Y (a device record's corner):
# the box {x0 y0 x1 y1} of the rects of LAYERS joined to the one under the point. "" when no
# rect of LAYERS lies under it.
proc ft::DeviceRegion {tree def layers x y} {
    variable check_cache
    set key [list region $def $layers $x $y]
    if {[dict exists $check_cache $key]} { return [dict get $check_cache $key] }
    set rects {}
    set all [dict get $tree $def mag rects]
    foreach layer $layers {
        if {[dict exists $all $layer]} { lappend rects {*}[dict get $all $layer] }
    }
    set region ""
    set start [lsearch -all -inline -index 0 [lmap r $rects {
        lassign $r x0 y0 x1 y1
        expr {$x0 <= $x && $x < $x1 && $y0 <= $y && $y < $y1 ? [list 1 {*}$r] : [list 0]}
    }] 1]
    if {[llength $start]} {
        set region [lrange [lindex $start 0] 1 4]
        set left $rects
        set grown 1
        while {$grown} {
            set grown 0
            set keep {}
            foreach r $left {
                lassign $r x0 y0 x1 y1
                lassign $region rx0 ry0 rx1 ry1
                if {max($x0, $rx0) <= min($x1, $rx1) && max($y0, $ry0) <= min($y1, $ry1)
                    && (max($x0, $rx0) < min($x1, $rx1) || max($y0, $ry0) < min($y1, $ry1))} {
                    set region [list [expr {min($x0, $rx0)}] [expr {min($y0, $ry0)}] [expr {max($x1, $rx1)}] [expr {max($y1, $ry1)}]]
                    set grown 1
                } else {
                    lappend keep $r
                }
            }
            set left $keep
        }
    }
    dict set check_cache $key $region
    return $region
}

# The device records of CLASS and MODEL under CELL (INSTANCES, NETS), each a dict of instance
# (its path from CELL), file and line of its record, model, x y (the lower left corner of its
# region of LAYER in CELL's coordinates), w l (of the record), gate and terminals (nets). Any
# other device is an error naming its file and line.
proc ft::ArrayDevices {kit tree cell instances nets class model layer} {
    set layer [TechType $layer]
    set out {}
    foreach instance $instances {
        lassign $instance path def transform
        set ext [dict get $tree $def ext]
        set file [dict get $ext file]
        set prefix [expr {$path eq "" ? "" : "$path/"}]
        foreach record [dict get $ext devices] {
            if {[dict get $record class] ne $class || [dict get $record model] ne $model} {
                error "ft::check: $file holds a device of model [dict get $record model] (line\
                       [dict get $record line]); the primitive is made of $model"
            }
            set region [DeviceRegion $tree $def $layer [dict get $record x] [dict get $record y]]
            if {$region eq ""} {
                error "ft::check: $file line [dict get $record line]: the device at [dict get $record x]\
                       [dict get $record y] lies on no $layer of $def"
            }
            lassign [lindex [TransformRects $transform [list $region]] 0] x0 y0
            lappend out [dict create instance $path file $file line [dict get $record line] \
                model $model x $x0 y $y0 w [dict get $record w] l [dict get $record l] \
                gate [NetName $nets $prefix[dict get $record gate]] \
                terminals [lmap t [dict get $record terminals] {NetName $nets $prefix$t}]]
        }
    }
    return $out
}

# The properties KEYS of primitive CELL (its PROPERTIES), each a whole number of at least 0 or a
# list of them: an error names the first that is missing or garbled.
proc ft::WholeProperties {cell properties keys} {
    foreach key $keys {
        if {![dict exists $properties $key]} {
            error "ft::check: primitive $cell has no property $key"
        }
        set value [dict get $properties $key]
        set whole [expr {[string is list $value] && [llength $value]}]
        if {$whole} {
            foreach v $value {
                if {![regexp {^(0|[1-9][0-9]*)$} $v]} { set whole 0 }
            }
        }
        if {!$whole} {
            error "ft::check: primitive $cell has a property $key of '$value', which is not whole numbers of at least 0"
        }
    }
}

# The properties KEYS of primitive CELL must be there.
proc ft::NeedProperties {cell properties keys} {
    foreach key $keys {
        if {![dict exists $properties $key]} {
            error "ft::check: primitive $cell has no property $key"
        }
    }
}

# PORTS

# The breaches of the ports rule, each naming a port: every port of PORTS (names, in order) on a
# net of its own (NETS); each of DRAINS the drain of exactly one device of DEVICES (device name
# -> {its drain nets, its gate net}); no device's drain on the net of SOURCE or BODY ("" for
# none).
proc ft::PortBreaches {nets ports drains devices source body} {
    set breaches {}
    set by_net {}
    foreach port $ports {
        dict lappend by_net [NetName $nets $port] $port
    }
    dict for {net names} $by_net {
        if {[llength $names] > 1} {
            lappend breaches "[Alternatives $names and] are one net"
        }
    }
    foreach port $drains {
        set net [NetName $nets $port]
        set of {}
        dict for {device record} $devices {
            if {$net in [lindex $record 0]} { lappend of $device }
        }
        if {![llength $of]} {
            lappend breaches "$port is the drain of no device"
        } elseif {[llength $of] > 1} {
            lappend breaches "$port is the drain of [llength $of] devices ([join $of {, }])"
        }
    }
    foreach port [list $source $body] {
        if {$port eq ""} continue
        set net [NetName $nets $port]
        dict for {device record} $devices {
            lassign $record drain gate
            if {$net in $drain} { lappend breaches "a device of gate $gate has its drain on $port" }
        }
    }
    return $breaches
}

# TRACE
# Ring and strip ties are traced through metal, contacts and local interconnect by a pass of
# the check's own over the rects of the .mag text, never through well or substrate, which
# Magic's extraction joins to every psub tap. A type is traced when it lies on a plane of the
# kit's routing layers or is the tap diffusion of a kit tap; each traced type has keys (its
# plane, or the tap type itself, and for a contact the keys of its residues), and two rects
# that touch along an edge or overlap are joined when they share a key.

# The layer table of the loaded tech, read from its file: names (every name of a type -> the
# type's first name, as Magic writes it in a .mag), planes (type -> plane) and residues
# (contact -> its residues).
proc ft::TechTables {} {
    variable tech_tables
    set file [tech filename]
    if {[dict exists $tech_tables $file]} { return [dict get $tech_tables $file] }
    if {[catch {open $file r} channel]} {
        error "ft::check: cannot read the tech file $file for its layer table"
    }
    set text [read $channel]
    close $channel
    set names {}
    set planes {}
    set contacts {}
    set section ""
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {$section eq ""} {
            if {$line in {types contact}} { set section $line }
            continue
        }
        if {$line eq "end"} {
            set section ""
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$section eq "types"} {
            lassign $words plane list
            set plane [string trimleft $plane -]
            set aliases [split $list ,]
            set first [lindex $aliases 0]
            foreach alias $aliases { dict set names $alias $first }
            dict set planes $first $plane
        } elseif {[lindex $words 0] ne "stackable"} {
            lappend contacts $words
        }
    }
    set residues {}
    foreach words $contacts {
        set list {}
        foreach name $words {
            if {![dict exists $names $name]} {
                error "ft::check: the contact line '$words' of $file names a type '$name' that its types section lacks"
            }
            lappend list [dict get $names $name]
        }
        dict set residues [lindex $list 0] [lrange $list 1 end]
    }
    if {![dict size $planes] || ![dict size $residues]} {
        error "ft::check: $file has no types or no contact section for a layer table"
    }
    set tables [dict create names $names planes $planes residues $residues]
    dict set tech_tables $file $tables
    return $tables
}

# The first name of the tech's type NAME.
proc ft::TechType {name} {
    set names [dict get [TechTables] names]
    if {![dict exists $names $name]} {
        error "ft::check: '$name' is not a type of tech [tech name]"
    }
    return [dict get $names $name]
}

# The traced types of KIT and their keys: a dict of type -> keys.
proc ft::TraceKeys {kit} {
    variable check_cache
    if {[dict exists $check_cache trace_keys]} { return [dict get $check_cache trace_keys] }
    set tables [TechTables]
    set route [dict get $kit route]
    set routing [lmap key {tie strap spine stub via} {
        expr {[dict exists $route $key] ? [dict get $route $key] : [continue]}
    }]
    set taps {}
    dict for {name tap} [dict get $kit taps] {
        lappend routing [dict get $tap metal] [dict get $tap bridge]
        lappend taps [TechType [dict get $tap tap_layer]]
    }
    set wiring [lsort -unique [lmap layer $routing {dict get $tables planes [TechType $layer]}]]
    set keys {}
    dict for {type plane} [dict get $tables planes] {
        if {[dict exists $tables residues $type]} {
            set list {}
            foreach residue [dict get $tables residues $type] {
                set key [TraceKey $tables $wiring $taps $residue]
                if {$key ne "" && $key ni $list} { lappend list $key }
            }
        } else {
            set key [TraceKey $tables $wiring $taps $type]
            set list [expr {$key eq "" ? {} : [list $key]}]
        }
        if {[llength $list]} { dict set keys $type $list }
    }
    dict set check_cache trace_keys $keys
    return $keys
}

proc ft::TraceKey {tables wiring taps type} {
    set plane [dict get $tables planes $type]
    if {$plane in $wiring} { return $plane }
    if {$type in $taps} { return $type }
    return ""
}

# The items of the own paint of cell MAG (ReadMag) whose types have KEYS (type -> keys): one
# {piece key x0 y0 x1 y1} for each rect and key, the rects numbered as pieces from 0. Returns
# {count items}, count the number of pieces.
proc ft::OwnItems {mag keys} {
    set tables [TechTables]
    set items {}
    set piece 0
    dict for {layer rects} [dict get $mag rects] {
        set type [expr {[dict exists $tables names $layer] ? [dict get $tables names $layer] : $layer}]
        if {![dict exists $keys $type]} continue
        set list [dict get $keys $type]
        foreach r $rects {
            foreach key $list {
                lappend items [list $piece $key {*}$r]
            }
            incr piece
        }
    }
    return [list $piece $items]
}

# ITEMS ({piece key x0 y0 x1 y1} ...) through TRANSFORM, their pieces moved on by BASE.
proc ft::TransformItems {transform items base} {
    lassign $transform a b c d e f
    if {$a == 1 && $b == 0 && $d == 0 && $e == 1} {
        return [lmap item $items {
            lassign $item p k x0 y0 x1 y1
            list [expr {$p + $base}] $k [expr {$x0 + $c}] [expr {$y0 + $f}] [expr {$x1 + $c}] [expr {$y1 + $f}]
        }]
    }
    return [lmap item $items {
        lassign $item p k x0 y0 x1 y1
        set u0 [expr {$a * $x0 + $b * $y0 + $c}]
        set u1 [expr {$a * $x1 + $b * $y1 + $c}]
        set v0 [expr {$d * $x0 + $e * $y0 + $f}]
        set v1 [expr {$d * $x1 + $e * $y1 + $f}]
        list [expr {$p + $base}] $k [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]
    }]
}

# The items of cell DEF of TREE and of its children, in DEF's coordinates: {count items} as
# OwnItems gives, each child piece one piece.
proc ft::TraceItems {kit tree def} {
    set mag [dict get $tree $def mag]
    lassign [OwnItems $mag [TraceKeys $kit]] base items
    foreach use [dict get $mag uses] {
        lassign $use child - transform
        lassign [TraceSummary $kit $tree $child] count list
        lappend items {*}[TransformItems $transform $list $base]
        incr base $count
    }
    return [list $base $items]
}

# The traced pieces of cell DEF of TREE, its own paint and its children's pieces joined:
# {count items} as OwnItems gives, in DEF's coordinates. Worked out once a definition.
proc ft::TraceSummary {kit tree def} {
    variable check_cache
    set key [list summary $def]
    if {[dict exists $check_cache $key]} { return [dict get $check_cache $key] }
    set summary [TracePieces [lindex [TraceItems $kit $tree $def] 1]]
    dict set check_cache $key $summary
    return $summary
}

# ITEMS ({piece key x0 y0 x1 y1} ...) joined into pieces: {count items}, the pieces numbered
# from 0 again. Rects of one key that abut in a row or a column are merged first, which leaves
# few rects of a ring or a strip of leaves.
proc ft::TracePieces {items} {
    variable bucket_um
    array set parent {}
    set by_key {}
    foreach item $items {
        lassign $item piece key x0 y0 x1 y1
        dict lappend by_key $key [list $x0 $y0 $x1 $y1 $piece]
    }
    set size [U $bucket_um]
    set merged {}
    dict for {key rects} $by_key {
        set rects [MergeIds $rects parent]
        array unset bucket
        array set bucket {}
        set i 0
        foreach r $rects {
            lassign $r ax0 ay0 ax1 ay1 aid
            foreach other [BucketFind bucket $size "" $r] {
                lassign [lindex $rects $other] bx0 by0 bx1 by1 bid
                if {max($ax0, $bx0) <= min($ax1, $bx1) && max($ay0, $by0) <= min($ay1, $by1)
                    && (max($ax0, $bx0) < min($ax1, $bx1) || max($ay0, $by0) < min($ay1, $by1))} {
                    IdUnion parent $aid $bid
                }
            }
            BucketAdd bucket $size "" $i $r
            incr i
        }
        dict set merged $key $rects
    }
    set number {}
    set out {}
    dict for {key rects} $merged {
        foreach r $rects {
            lassign $r x0 y0 x1 y1 id
            set root [IdFind parent $id]
            if {![dict exists $number $root]} { dict set number $root [dict size $number] }
            lappend out [list [dict get $number $root] $key $x0 $y0 $x1 $y1]
        }
    }
    return [list [dict size $number] $out]
}

# ITEMS ({piece key x0 y0 x1 y1} ...) as a list of pieces, each a dict of key -> rects.
proc ft::ItemPieces {items} {
    set pieces {}
    foreach item $items {
        lassign $item piece key x0 y0 x1 y1
        dict lappend pieces $piece $key [list $x0 $y0 $x1 $y1]
    }
    set out {}
    foreach piece [lsort -integer [dict keys $pieces]] {
        set dict {}
        foreach {key rect} [dict get $pieces $piece] {
            dict lappend dict $key $rect
        }
        lappend out $dict
    }
    return $out
}

proc ft::IdFind {var id} {
    upvar 1 $var parent
    set root $id
    while {[info exists parent($root)]} { set root $parent($root) }
    while {$id != $root} {
        set next $parent($id)
        set parent($id) $root
        set id $next
    }
    return $root
}

proc ft::IdUnion {var a b} {
    upvar 1 $var parent
    set ra [IdFind parent $a]
    set rb [IdFind parent $b]
    if {$ra != $rb} { set parent($rb) $ra }
}

# RECTS ({x0 y0 x1 y1 id} ...) with the rects that share a row span and touch or overlap along
# it merged, then those that share a column span, until nothing merges; the ids of merged rects
# are joined in the array VAR.
proc ft::MergeIds {rects var} {
    upvar 1 $var parent
    set count [llength $rects]
    for {set round 0} {$round < 8} {incr round} {
        foreach axis {0 1} {
            set groups {}
            foreach r $rects {
                lassign $r x0 y0 x1 y1 id
                if {$axis == 0} {
                    dict lappend groups "$y0 $y1" [list $x0 $x1 $id]
                } else {
                    dict lappend groups "$x0 $x1" [list $y0 $y1 $id]
                }
            }
            set rects {}
            dict for {span list} $groups {
                lassign $span s0 s1
                if {[llength $list] > 1} { set list [lsort -integer -index 0 $list] }
                lassign [lindex $list 0] a0 a1 aid
                foreach item [lrange $list 1 end] {
                    lassign $item b0 b1 bid
                    if {$b0 <= $a1} {
                        if {$b1 > $a1} { set a1 $b1 }
                        if {$bid != $aid} { IdUnion parent $aid $bid }
                    } else {
                        lappend rects [expr {$axis == 0 ? [list $a0 $s0 $a1 $s1 $aid] : [list $s0 $a0 $s1 $a1 $aid]}]
                        lassign $item a0 a1 aid
                    }
                }
                lappend rects [expr {$axis == 0 ? [list $a0 $s0 $a1 $s1 $aid] : [list $s0 $a0 $s1 $a1 $aid]}]
            }
        }
        if {[llength $rects] == $count} break
        set count [llength $rects]
    }
    return $rects
}

# RECTS ({x0 y0 x1 y1} ...) merged as MergeIds merges them: the same area in fewer rects.
proc ft::MergeRects {rects} {
    array set parent {}
    lmap r [MergeIds [lmap r $rects {list {*}$r 0}] parent] {lrange $r 0 3}
}

# SPATIAL INDEX
# Buckets of SIZE internal units in the array VAR, keyed PREFIX "i,j". A rect goes into every
# bucket that its closed box meets, so that two rects that touch share a bucket.

proc ft::BucketAdd {var size prefix id rect} {
    upvar 1 $var bucket
    lassign $rect x0 y0 x1 y1
    set j0 [expr {$y0 / $size}]
    set j1 [expr {$y1 / $size}]
    for {set i [expr {$x0 / $size}]} {$i <= $x1 / $size} {incr i} {
        for {set j $j0} {$j <= $j1} {incr j} {
            lappend bucket($prefix$i,$j) $id
        }
    }
}

# The ids of the array VAR in the buckets of PREFIX that RECT meets, each once.
proc ft::BucketFind {var size prefix rect} {
    upvar 1 $var bucket
    lassign $rect x0 y0 x1 y1
    set j0 [expr {$y0 / $size}]
    set j1 [expr {$y1 / $size}]
    set found {}
    for {set i [expr {$x0 / $size}]} {$i <= $x1 / $size} {incr i} {
        for {set j $j0} {$j <= $j1} {incr j} {
            if {[info exists bucket($prefix$i,$j)]} { lappend found {*}$bucket($prefix$i,$j) }
        }
    }
    return [lsort -integer -unique $found]
}

# THE TRACE OF A PRIMITIVE
# The primitive's own paint and its children's pieces are the items of a world, held in the
# arrays trace_item (id -> {piece key x0 y0 x1 y1}), trace_piece (piece -> item ids),
# trace_inside (piece -> 1 when the piece lies within the box of the primitive's own paint)
# and trace_bucket (by key). The children that hold tap diffusion (strip leaves, the ring) are
# read in at once and their rects of one key merged, as in a summary, but a piece within the
# box is never merged with one that is not, because the strips' ties to the side edges are
# traced within the box alone. Any other child's pieces are brought in only when the trace
# comes near the child's box (trace_use, trace_use_bucket), so that the fingers that no tie
# comes near are never read.

# Sets up the world of CELL of TREE, OWN the box of its own paint.
proc ft::TraceWorld {kit tree cell own} {
    variable bucket_um
    variable trace_item
    variable trace_piece
    variable trace_inside
    variable trace_bucket
    variable trace_use
    variable trace_use_bucket
    variable trace_near
    variable trace_state
    foreach name {trace_item trace_piece trace_inside trace_bucket trace_near trace_use trace_use_bucket} {
        array unset $name
    }
    set size [U $bucket_um]
    set taps [TraceTaps $kit]
    set trace_state [dict create kit $kit tree $tree own $own size $size items 0 pieces 0 taps {}]
    set mag [dict get $tree $cell mag]
    lassign [OwnItems $mag [TraceKeys $kit]] count items
    TraceAdd $items $count

    # children with tap diffusion, merged
    set eager {}
    set base 0
    set u 0
    array set tapped {}
    foreach use [dict get $mag uses] {
        lassign $use child - transform
        if {![info exists tapped($child)]} {
            lassign [TraceSummary $kit $tree $child] count list
            set tapped($child) [expr {[llength $list] ? 0 : -1}]
            foreach item $list {
                if {[lindex $item 1] in $taps} {
                    set tapped($child) 1
                    break
                }
            }
            if {!$tapped($child)} { set near($child) [TraceBox $kit $tree $child] }
        }
        if {$tapped($child) < 0} continue
        if {$tapped($child)} {
            lassign [TraceSummary $kit $tree $child] count list
            lappend eager {*}[TransformItems $transform $list $base]
            incr base $count
            continue
        }
        set box [lindex [TransformRects $transform [list $near($child)]] 0]
        set trace_use($u) [list $child $transform $box]
        BucketAdd trace_use_bucket $size "" $u $box
        incr u
    }
    lassign $own ox0 oy0 ox1 oy1
    array set inside {}
    foreach item $eager {
        lassign $item piece key x0 y0 x1 y1
        if {![info exists inside($piece)]} { set inside($piece) 1 }
        if {$x0 < $ox0 || $y0 < $oy0 || $x1 > $ox1 || $y1 > $oy1} { set inside($piece) 0 }
    }
    set groups {}
    foreach item $eager {
        lassign $item piece key x0 y0 x1 y1
        dict lappend groups [list $key $inside($piece)] [list $x0 $y0 $x1 $y1 $piece]
    }
    array set parent {}
    set merged {}
    dict for {group rects} $groups {
        lappend merged [lindex $group 0] [MergeIds $rects parent]
    }
    set number {}
    set items {}
    foreach {key rects} $merged {
        foreach r $rects {
            lassign $r x0 y0 x1 y1 piece
            set root [IdFind parent $piece]
            if {![dict exists $number $root]} { dict set number $root [dict size $number] }
            lappend items [list [dict get $number $root] $key $x0 $y0 $x1 $y1]
        }
    }
    TraceAdd $items [dict size $number]
}

# The tap types of KIT, which are keys of their own.
proc ft::TraceTaps {kit} {
    set taps {}
    dict for {name tap} [dict get $kit taps] {
        lappend taps [TechType [dict get $tap tap_layer]]
    }
    return [lsort -unique $taps]
}

# The box of the traced pieces of cell DEF, or "" when it has none.
proc ft::TraceBox {kit tree def} {
    variable check_cache
    set key [list box $def]
    if {[dict exists $check_cache $key]} { return [dict get $check_cache $key] }
    set items [lindex [TraceSummary $kit $tree $def] 1]
    set box ""
    if {[llength $items]} {
        set box [list [lindex [lsort -integer -index 2 $items] 0 2] [lindex [lsort -integer -index 3 $items] 0 3] \
                      [lindex [lsort -integer -index 4 $items] end 4] [lindex [lsort -integer -index 5 $items] end 5]]
    }
    dict set check_cache $key $box
    return $box
}

# Adds ITEMS ({piece key x0 y0 x1 y1}, their COUNT pieces numbered from 0) to the world as new
# pieces.
proc ft::TraceAdd {items count} {
    variable trace_item
    variable trace_piece
    variable trace_inside
    variable trace_bucket
    variable trace_state
    lassign [dict get $trace_state own] ox0 oy0 ox1 oy1
    set size [dict get $trace_state size]
    set base [dict get $trace_state pieces]
    set id [dict get $trace_state items]
    set taps [TraceTaps [dict get $trace_state kit]]
    set tap_rects [dict get $trace_state taps]
    foreach item $items {
        lassign $item piece key x0 y0 x1 y1
        set piece [expr {$piece + $base}]
        set trace_item($id) [list $piece $key $x0 $y0 $x1 $y1]
        lappend trace_piece($piece) $id
        if {![info exists trace_inside($piece)]} { set trace_inside($piece) 1 }
        if {$x0 < $ox0 || $y0 < $oy0 || $x1 > $ox1 || $y1 > $oy1} { set trace_inside($piece) 0 }
        # BucketAdd, written out: the primitive's own paint is most of the world
        set j0 [expr {$y0 / $size}]
        set j1 [expr {$y1 / $size}]
        for {set i [expr {$x0 / $size}]} {$i <= $x1 / $size} {incr i} {
            for {set j $j0} {$j <= $j1} {incr j} {
                lappend trace_bucket($key,$i,$j) $id
            }
        }
        if {$key in $taps} { dict lappend tap_rects $key [list $x0 $y0 $x1 $y1] }
        incr id
    }
    dict set trace_state items $id
    dict set trace_state taps $tap_rects
    dict set trace_state pieces [expr {$base + $count}]
}

# Brings the pieces of every child whose box meets BOX into the world, once each.
proc ft::TraceNear {box} {
    variable trace_use
    variable trace_use_bucket
    variable trace_state
    set size [dict get $trace_state size]
    lassign $box ax0 ay0 ax1 ay1
    foreach u [BucketFind trace_use_bucket $size "" $box] {
        set use $trace_use($u)
        if {$use eq ""} continue
        lassign $use child transform near
        lassign $near bx0 by0 bx1 by1
        if {max($ax0, $bx0) > min($ax1, $bx1) || max($ay0, $by0) > min($ay1, $by1)} continue
        set trace_use($u) ""
        lassign [TraceSummary [dict get $trace_state kit] [dict get $trace_state tree] $child] count items
        TraceAdd [TransformItems $transform $items 0] $count
    }
}

# The items of KEY in the world that overlap BOX with some area (a port's box).
proc ft::TraceUnder {key box} {
    variable trace_item
    variable trace_bucket
    variable trace_state
    TraceNear $box
    lassign $box bx0 by0 bx1 by1
    set found {}
    foreach id [BucketFind trace_bucket [dict get $trace_state size] $key, $box] {
        lassign $trace_item($id) - - x0 y0 x1 y1
        if {max($x0, $bx0) < min($x1, $bx1) && max($y0, $by0) < min($y1, $by1)} {
            lappend found $id
        }
    }
    return $found
}

# The items of KEY in the world under POINT {x y}, taken as the unit square above and right of it.
proc ft::TraceAt {key point} {
    lassign $point x y
    return [TraceUnder $key [list $x $y [expr {$x + 1}] [expr {$y + 1}]]]
}

# The pieces joined to the items START, as a dict of piece -> 1; with INSIDE only through
# pieces within the box of the primitive's own paint.
proc ft::TraceFrom {start inside} {
    variable trace_item
    variable trace_piece
    variable trace_inside
    variable trace_bucket
    variable trace_near
    variable trace_state
    set size [dict get $trace_state size]
    set seen {}
    set queue {}
    foreach id $start {
        set piece [lindex $trace_item($id) 0]
        if {$inside && !$trace_inside($piece)} continue
        if {![dict exists $seen $piece]} {
            dict set seen $piece 1
            lappend queue $piece
        }
    }
    while {[llength $queue]} {
        set next {}
        foreach piece $queue {
            foreach id $trace_piece($piece) {
                lassign $trace_item($id) - key ax0 ay0 ax1 ay1
                set box [list $ax0 $ay0 $ax1 $ay1]
                if {![info exists trace_near($id)]} {
                    set trace_near($id) 1
                    TraceNear $box
                }
                foreach other [BucketFind trace_bucket $size $key, $box] {
                    lassign $trace_item($other) p - bx0 by0 bx1 by1
                    if {[dict exists $seen $p] || ($inside && !$trace_inside($p))} continue
                    if {max($ax0, $bx0) <= min($ax1, $bx1) && max($ay0, $by0) <= min($ay1, $by1)
                        && (max($ax0, $bx0) < min($ax1, $bx1) || max($ay0, $by0) < min($ay1, $by1))} {
                        dict set seen $p 1
                        lappend next $p
                    }
                }
            }
        }
        set queue $next
    }
    return $seen
}

# The x range {x0 x1} of the items of the pieces PIECES (a dict as TraceFrom gives), or {"" ""}.
proc ft::TraceSpan {pieces} {
    variable trace_item
    variable trace_piece
    set x0 ""
    set x1 ""
    foreach piece [dict keys $pieces] {
        foreach id $trace_piece($piece) {
            lassign $trace_item($id) - - ax0 - ax1 -
            if {$x0 eq "" || $ax0 < $x0} { set x0 $ax0 }
            if {$x1 eq "" || $ax1 > $x1} { set x1 $ax1 }
        }
    }
    return [list $x0 $x1]
}

# The rects of the tap type KEY in the world: a layout dict as ReadMag gives, of the one layer
# KEY. The children that hold them are read in whole by TraceWorld.
proc ft::TraceRects {key} {
    variable trace_state
    set rects [expr {[dict exists $trace_state taps $key] ? [dict get $trace_state taps $key] : {}}]
    return [dict create rects [dict create $key $rects]]
}

# CENTROIDS

# Each device's centroid offset from the group's, from FINGERS (devices or units, each a dict
# with point, device and dummy; dummies left out), in internal units: a dict of offsets
# (device -> {dx dy}) and worst {device axis value}, the largest magnitude over every device
# and both axes. Every finger has the same size, so each weighs the same.
proc ft::Offsets {fingers} {
    set sums {}
    set total_x 0
    set total_y 0
    set count 0
    foreach f $fingers {
        if {[dict get $f dummy]} continue
        lassign [dict get $f point] x y
        set device [dict get $f device]
        if {![dict exists $sums $device]} { dict set sums $device {0 0 0} }
        lassign [dict get $sums $device] sx sy n
        dict set sums $device [list [expr {$sx + $x}] [expr {$sy + $y}] [expr {$n + 1}]]
        incr total_x $x
        incr total_y $y
        incr count
    }
    set gx [expr {double($total_x) / $count}]
    set gy [expr {double($total_y) / $count}]
    set offsets {}
    set worst {}
    foreach device [lsort [dict keys $sums]] {
        lassign [dict get $sums $device] sx sy n
        set dx [expr {double($sx) / $n - $gx}]
        set dy [expr {double($sy) / $n - $gy}]
        dict set offsets $device [list $dx $dy]
        foreach axis {x y} value [list $dx $dy] {
            if {$worst eq "" || abs($value) > abs([lindex $worst 2])} {
                set worst [list $device $axis $value]
            }
        }
    }
    return [dict create offsets $offsets worst $worst]
}

# The centroid part of a group's line and its reasons to fail: {text reasons}, from CENTROID
# (Offsets) against TOL (um).
proc ft::CentroidReport {cell centroid tol} {
    set reasons {}
    set limit [expr {$tol / [dict get [Kit ft::check] grid]}]
    set parts {}
    dict for {device offset} [dict get $centroid offsets] {
        lassign $offset dx dy
        lappend parts "$device [CheckUm $dx] [CheckUm $dy]"
    }
    lassign [dict get $centroid worst] device axis value
    set text "centroid x y (um) [join $parts {, }], worst [CheckUm [expr {abs($value)}]] (tol [format %.3f $tol])"
    # The offsets are exact multiples of a grid unit divided by a device count; the margin
    # keeps an offset equal to the tolerance from failing on the rounding of tol / grid.
    if {abs($value) > $limit + 1e-6} {
        lappend reasons "centroid ($cell: $device [CheckUm [expr {abs($value)}]] um off in $axis, tol [format %.3f $tol])"
    }
    return [list $text $reasons]
}

# Internal units -> um with three decimals, as the report writes them (never -0.000).
proc ft::CheckUm {units} {
    set text [format %.3f [expr {$units * [dict get [Kit ft::check] grid]}]]
    if {$text eq "-0.000"} { return 0.000 }
    return $text
}

# READERS

# Reads the .mag FILE and checks every line against Magic's format. Returns a dict: rects
# (layer -> {x0 y0 x1 y1} ..., internal units) for the layers of LAYERS ("*" for every layer),
# bbox, the box of those rects ("" for none), and uses ({cell id transform} ..., the transform
# in internal units). A file that cannot be read, a line of another form, a layer that the tech
# does not know, an arrayed use or a file without its end is an error naming FILE.
proc ft::ReadMag {kit file {layers *}} {
    variable mag_sections
    if {[catch {open $file r} channel]} {
        error "ft::check: cannot read $file"
    }
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic"} {
        error "ft::check: $file does not read as a Magic layout (its first line is not 'magic')"
    }
    set state [dict create file $file layers $layers tech [dict get $kit tech] scale 1.0 section "" \
                   keep 0 paint 0 ended 0 use ""]
    array set raw {}
    set uses {}

    # The uses of a parent cell, four lines each, are most of its lines: read at once where
    # every line of them has the form that Magic writes, else line by line.
    set first ""
    set last ""
    if {[regexp -indices -line {^use } $text start]} {
        set s [lindex $start 0]
        set e [string length $text]
        if {[regexp -indices -line -start $s {^<< } $text next]} { set e [lindex $next 0] }
        set region [split [string range $text $s [expr {$e - 1}]] \n]
        set count [llength $region]
        if {[lindex $region end] eq ""} { incr count -1 }
        set i 0
        while {$i < $count} {
            set line [lindex $region $i]
            if {[string range $line 0 3] ne "use " || [scan $line "use %s %s %s%c" cell id path extra] ni {2 3}} break
            incr i
            if {[scan [lindex $region $i] "timestamp %d%c" stamp extra] == 1} { incr i }
            if {[scan [lindex $region $i] "transform %d %d %d %d %d %d%c" a b c d f g extra] != 6} break
            incr i
            if {[scan [lindex $region $i] "box %d %d %d %d%c" x0 y0 x1 y1 extra] != 4} break
            incr i
            lappend uses [list $cell $id [list $a $b $c $d $f $g]]
        }
        if {$i == $count} {
            set first [regexp -all \n [string range $text 0 [expr {$s - 1}]]]
            set last [expr {$first + $count}]
        } else {
            set uses {}
        }
    }
    if {$first eq ""} {
        MagLines state raw uses [lrange $lines 1 end] 2
    } else {
        MagLines state raw uses [lrange $lines 1 [expr {$first - 1}]] 2
        MagLines state raw uses [lrange $lines $last end] [expr {$last + 1}]
    }
    if {![dict get $state ended]} {
        error "ft::check: $file ends before its '<< end >>' line"
    }
    if {[dict get $state use] ne ""} {
        error "ft::check: $file: the use [lindex [dict get $state use] 1] has no transform line"
    }

    # file units -> internal units, as for a leaf (a lambda is 0.01 um)
    set factor [expr {0.01 * [dict get $state scale] / [dict get $kit grid]}]
    set whole [expr {int(round($factor))}]
    set rects {}
    set xs {}
    set ys {}
    foreach layer [lsort [array names raw]] {
        set list $raw($layer)
        if {$factor != 1.0} {
            if {$factor == $whole} {
                set list [lmap r $list {lmap v $r {expr {$v * $whole}}}]
            } else {
                set list [lmap r $list {lmap v $r {expr {int(round($v * $factor))}}}]
            }
        }
        dict set rects $layer $list
        lappend xs [lindex [lsort -integer -index 0 $list] 0 0] [lindex [lsort -integer -index 2 $list] end 2]
        lappend ys [lindex [lsort -integer -index 1 $list] 0 1] [lindex [lsort -integer -index 3 $list] end 3]
    }
    set bbox ""
    if {[llength $xs]} {
        set bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                       [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    set uses [lmap u $uses {
        lassign $u cell id t
        lassign $t a b c d e f
        list $cell $id [list $a $b [expr {int(round($c * $factor))}] $d $e [expr {int(round($f * $factor))}]]
    }]
    return [dict create rects $rects bbox $bbox uses $uses]
}

# Reads LINES of a .mag file, the first of them line number N, for ReadMag: STATE (a dict of
# file, layers, tech, scale, section, keep, paint, ended and use) and the arrays RAW (layer ->
# rects) and USES go on from line to line. A line of another form is an error.
proc ft::MagLines {state_var raw_var uses_var lines n} {
    variable mag_sections
    upvar 1 $state_var state $raw_var raw $uses_var uses
    dict with state {}
    foreach line $lines {
        if {$line eq ""} {
            incr n
            continue
        }
        if {$ended} {
            error "ft::check: $file line $n: text after '<< end >>'"
        }
        if {[string match "rect *" $line]} {
            if {[scan $line "rect %d %d %d %d%c" x0 y0 x1 y1 extra] != 4 || !$paint} {
                error "ft::check: $file line $n does not read as a line of a Magic layout: '$line'"
            }
            if {$keep} { lappend raw($section) [list $x0 $y0 $x1 $y1] }
            incr n
            continue
        }
        set word [string range $line 0 [expr {[string first " " $line] - 1}]]
        switch -- $word {
            tri {
                set ok [expr {[regexp {^tri (-?\d+) (-?\d+) (-?\d+) (-?\d+) [nsew]+$} $line -> x0 y0 x1 y1] && $paint}]
                if {$ok && $keep} { lappend raw($section) [list $x0 $y0 $x1 $y1] }
            }
            << {
                set ok [regexp {^<< (\S+) >>$} $line -> name]
                if {$ok} {
                    set section $name
                    if {$section eq "end"} {
                        set ended 1
                    } elseif {$section ni $mag_sections && ![string match error_* $section] && [tech layers $section] eq ""} {
                        error "ft::check: $file line $n: layer '$section' is not a layer of tech [tech name]"
                    }
                    set keep [expr {$section ni $mag_sections && ![string match error_* $section]
                                    && ($layers eq "*" || $section in $layers)}]
                    set paint [expr {$section ni {labels properties}}]
                }
            }
            use {
                set ok [regexp {^use (\S+) +(\S+)( \S+)?$} $line -> cell id]
                if {$ok} {
                    if {$use ne ""} {
                        error "ft::check: $file line $n: the use [lindex $use 1] before it has no transform line"
                    }
                    set use [list $cell $id]
                }
            }
            transform {
                set ok [expr {[scan $line "transform %d %d %d %d %d %d%c" a b c d e f extra] == 6}]
                if {$ok} {
                    if {$use eq ""} {
                        error "ft::check: $file line $n: a transform line that follows no use"
                    }
                    lappend uses [list {*}$use [list $a $b $c $d $e $f]]
                    set use ""
                }
            }
            array {
                if {[regexp {^array( -?\d+){6}$} $line]} {
                    error "ft::check: $file line $n: an arrayed use, which ft::check does not read"
                }
                set ok 0
            }
            timestamp {
                set ok [expr {[scan $line "timestamp %d%c" a extra] == 1}]
            }
            box {
                set ok [expr {[scan $line "box %d %d %d %d%c" a b c d extra] == 4}]
            }
            tech {
                set ok [regexp {^tech (\S+)$} $line -> name]
                if {$ok && $name ne $tech} {
                    error "ft::check: $file is a layout of tech $name, not of $tech"
                }
            }
            magscale {
                set ok [expr {[regexp {^magscale ([1-9]\d*) ([1-9]\d*)$} $line -> numerator denominator]}]
                if {$ok} { set scale [expr {double($numerator) / $denominator}] }
            }
            default {
                set ok [expr {[regexp {^rlabel \S+( s)?( -?\d+){4} \d+ \S} $line]
                              || [regexp {^flabel \S+( s)?( -?\d+){4} \d+ \S} $line]
                              || [regexp {^port \d+ [nsewc]+( \S+)*$} $line]
                              || [regexp {^string \S+} $line]}]
            }
        }
        if {!$ok} {
            error "ft::check: $file line $n does not read as a line of a Magic layout: '$line'"
        }
        incr n
    }
    foreach key {scale section keep paint ended use} {
        dict set state $key [set $key]
    }
}

# Reads the extraction FILE of one cell: a dict of file, nodes (name -> {x y type}, the corner
# of the node's first tile and its type), ports (names), joins (equiv and merge records, a flat
# list of name pairs), uses (instance -> cell) and devices (ReadDevice). A line of another form,
# a device without a gate or a diffusion terminal, an arrayed use or lengths in other units than
# the kit's grid is an error naming FILE.
proc ft::ReadExt {kit file} {
    if {[catch {open $file r} channel]} {
        error "ft::check: cannot read $file"
    }
    set text [read $channel]
    close $channel
    set nodes {}
    set ports {}
    set joins {}
    set uses {}
    set devices {}
    set unit ""
    set n 0
    foreach line [split $text \n] {
        incr n
        # A merge record, the most common line of a parent's .ext: merge "a" "b" and numbers.
        if {[string match {merge "*} $line]} {
            set parts [split $line \"]
            if {[llength $parts] != 5 || [lindex $parts 2] ne " " || [lindex $parts 1] eq "" || [lindex $parts 3] eq ""
                || [string trim [lindex $parts 4] " -0123456789"] ne ""
                || ([lindex $parts 4] ne "" && [string index [lindex $parts 4] 0] ne " ")} {
                error "ft::check: $file line $n does not read as an extraction record: '$line'"
            }
            lappend joins [lindex $parts 1] [lindex $parts 3]
            continue
        }
        if {$line eq ""} continue
        set word [string range $line 0 [expr {[string first " " $line] - 1}]]
        switch -- $word {
            timestamp - version - tech - style - resistclasses - parameters - cap -
            killnode - attr - subcap - distance - resist - abstract {
                continue
            }
            scale {
                if {![regexp {^scale \d+ \d+ (\d+)$} $line -> unit]} {
                    error "ft::check: $file line $n does not read as an extraction record: '$line'"
                }
            }
            node - substrate {
                if {![regexp "^$word \"(\[^\"\]+)\" \\S+ \\S+ (-?\\d+) (-?\\d+) (\\S+)" $line -> name x y type]} {
                    error "ft::check: $file line $n does not read as an extraction record: '$line'"
                }
                dict set nodes $name [list $x $y $type]
            }
            port {
                if {![regexp {^port "([^"]+)" \d+( -?\d+){4} \S+$} $line -> name]} {
                    error "ft::check: $file line $n does not read as an extraction record: '$line'"
                }
                lappend ports $name
            }
            equiv - merge {
                if {![regexp "^$word \"(\[^\"\]+)\" \"(\[^\"\]+)\"( \\S+)*\$" $line -> a b]} {
                    error "ft::check: $file line $n does not read as an extraction record: '$line'"
                }
                lappend joins $a $b
            }
            use {
                if {[scan $line "use %s %s %d %d %d %d %d %d%c" cell id a b c d e f extra] != 8} {
                    error "ft::check: $file line $n does not read as an extraction record: '$line'"
                }
                if {[string match {*\[*} $id]} {
                    error "ft::check: $file line $n: an arrayed use, which ft::check does not read: '$line'"
                }
                dict set uses $id $cell
            }
            device {
                lappend devices [ReadDevice $file $n $line]
            }
            default {
                error "ft::check: $file line $n does not read as an extraction record: '$line'"
            }
        }
    }
    if {$unit eq ""} {
        error "ft::check: $file has no scale line"
    }
    # lscale is in units of 1e-8 um: 500000 is 5 nm
    if {abs($unit * 1e-8 - [dict get $kit grid]) > 1e-12} {
        error "ft::check: $file gives lengths in units of [expr {$unit * 1e-8}] um, not the kit's grid of [dict get $kit grid] um"
    }
    return [dict create file $file nodes $nodes ports $ports joins $joins uses $uses devices $devices]
}

# One device record of line N of FILE:
#   device CLASS MODEL x y x y l=L w=W ... "substrate" "gate" length attributes "terminal" ...
# The "gate" of a capacitor (csubckt) is its top plate, and that of a resistor (rsubckt) is its
# body, between the two terminals.
proc ft::ReadDevice {file n line} {
    variable check_classes
    set bad "ft::check: $file line $n does not read as a device record"
    if {![regexp {^device (\S+) (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$} $line -> class model x y rest]} {
        error "$bad: '$line'"
    }
    if {$class ni $check_classes} {
        error "ft::check: $file line $n: a device of class $class, which ft::check does not read\
               (it reads [Alternatives $check_classes and])"
    }
    set tokens [regexp -all -inline {"[^"]*"|\S+} $rest]
    set parameters {}
    while {[llength $tokens] && [regexp {^([a-z0-9]+)=(\S+)$} [lindex $tokens 0] -> key value]} {
        dict set parameters $key $value
        set tokens [lrange $tokens 1 end]
    }
    foreach key {l w} {
        if {![dict exists $parameters $key] || ![regexp {^\d+$} [dict get $parameters $key]]} {
            error "$bad (no whole number $key=): '$line'"
        }
    }
    set quoted {^"([^"]*)"$}
    if {![regexp $quoted [lindex $tokens 0] -> substrate]} {
        error "$bad (no substrate terminal): '$line'"
    }
    set tokens [lrange $tokens 1 end]
    if {[llength $tokens] % 3 != 0} {
        error "$bad (a terminal is not a name, a length and attributes): '$line'"
    }
    set names {}
    foreach {name length attributes} $tokens {
        if {![regexp $quoted $name -> node] || ![regexp {^-?\d+$} $length]} {
            error "$bad (a terminal is not a name, a length and attributes): '$line'"
        }
        lappend names $node
    }
    if {[llength $names] < 2} {
        error "ft::check: $file line $n: the device lacks a terminal (a gate and at least one\
               diffusion terminal): '$line'"
    }
    return [dict create line $n class $class model $model x $x y $y w [dict get $parameters w] \
                l [dict get $parameters l] gate [lindex $names 0] terminals [lrange $names 1 end]]
}
