namespace eval ft {
    # option     default allowed meaning
    variable route_options {
        -netlist {""      file    {the schematic netlist; without it, the one subcircuit on netlist_path that covers the placement}}
        -cell    {""      name    {the placement to route; needed only when more than one is in memory}}
    }
    # key          default                    meaning
    variable config_keys {
        netlist_path {{. build/<kit>/netlist} {folders that ft::route searches for the netlist; <kit> stands for the current kit's name}}
    }
    variable config {}                            ;# values given to ft::config
    variable netlist_files {*.spice *.sp *.cir *.spi} ;# files that ft::route reads in a folder of netlist_path
}

# CONFIGURATION

# ft::config KEY ?VALUE?: the value of KEY, after setting it to VALUE when given.
proc ft::config {args} {
    variable config_keys
    variable config
    if {[llength $args] < 1 || [llength $args] > 2} {
        error "ft::config: usage: ft::config KEY ?VALUE?; keys: [join [dict keys $config_keys] {, }]"
    }
    set key [lindex $args 0]
    if {![dict exists $config_keys $key]} {
        error "ft::config: unknown key '$key'; keys: [join [dict keys $config_keys] {, }]"
    }
    if {[llength $args] == 2} {
        set value [lindex $args 1]
        switch -- $key {
            netlist_path {
                if {![string is list $value] || ![llength $value]} {
                    error "ft::config: netlist_path must be a Tcl list of one folder or more, not '$value'"
                }
                foreach folder $value {
                    if {[string trim $folder] eq ""} {
                        error "ft::config: netlist_path holds an empty folder name: '$value'"
                    }
                }
            }
        }
        dict set config $key $value
    }
    if {[dict exists $config $key]} {
        return [dict get $config $key]
    }
    return [lindex [dict get $config_keys $key] 0]
}

proc ft::ConfigUsage {} {
    variable config_keys
    set rows {}
    dict for {key entry} $config_keys {
        lassign $entry default meaning
        lappend rows [format "    %-12s %s" $key "$meaning (default: $default)"]
    }
    return [join [list "usage: ft::config KEY ?VALUE?" {*}$rows] \n]
}

proc ft::RouteUsage {} {
    variable route_options
    return [CommandUsage ft::route "?-netlist FILE? ?-cell NAME?" $route_options]
}

# ft::route ?-netlist FILE? ?-cell NAME?
# The placement is bound to its netlist first; the wiring follows only a binding without a
# difference, so that a netlist that does not fit leaves the placement untouched.
proc ft::route {args} {
    variable route_options
    set kit [Kit ft::route]
    set options [Options ft::route $route_options $kit $args]
    if {[catch {
        set top [RouteTop [dict get $options -cell]]
        set binding [RouteBinding $kit $top [dict get $options -netlist]]
        RouteWire $kit $top $binding
    } msg return_options]} {
        return -options $return_options "ft::route: $msg"
    }
    return $top
}

# The binding of placement TOP to its netlist: FILE, or the one subcircuit on netlist_path that
# covers the placement. An error lists every difference.
proc ft::RouteBinding {kit top file} {
    set primitives [PlacedPrimitives $kit $top]
    if {$file eq ""} {
        set subckt [FindSubckt $kit [dict keys $primitives]]
    } else {
        set subckt [FileSubckt $file [dict keys $primitives]]
    }
    Bind $kit $top $primitives $subckt
}

# The wiring of a binding without a difference: every net of the subcircuit between the
# terminals that the binding puts on it, and a pin for each of its ports (wire.tcl).
proc ft::RouteWire {kit top binding} {
    set ports [lmap port [dict get $binding ports] {string tolower $port}]
    Wire $top [dict get $binding nets] $ports
}

# PLACEMENT

# The placement to route: CELL, or the one cell in memory that ft::place made.
proc ft::RouteTop {cell} {
    if {$cell ne ""} {
        if {[cellname list exists $cell] eq "0"} {
            error "-cell names $cell, which is not in memory; place the primitives first (ft::place LIST -cell $cell)"
        }
        if {![dict exists [PropertiesOf $cell] ft_blocks]} {
            error "$cell is no placement (it has no ft_blocks); place the primitives with ft::place LIST"
        }
        return $cell
    }
    set placements {}
    foreach c [CellsInMemory] {
        foreach entry [cellname property $c] {
            if {[lindex $entry 0] eq "ft_blocks"} {
                lappend placements $c
                break
            }
        }
    }
    if {![llength $placements]} {
        error "no placement is in memory; place the primitives first (ft::place LIST), then route"
    }
    if {[llength $placements] > 1} {
        error "[llength $placements] placements are in memory ([join $placements {, }]); name the one to\
               route with -cell NAME"
    }
    return [lindex $placements 0]
}

# The placed primitives of TOP: name -> record, in the order of its blocks. A record holds the
# primitive's kind, its device's name in the kit, and its devices, each with its size and the
# primitive's terminals that its own terminals take.
proc ft::PlacedPrimitives {kit top} {
    set blocks [dict get [PropertiesOf $top] ft_blocks]
    if {![IsRecord $blocks] || ![dict size $blocks]} {
        error "the placement $top has no blocks in ft_blocks: '$blocks'"
    }
    set primitives {}
    foreach name [dict keys $blocks] {
        if {[cellname list exists $name] eq "0"} {
            error "the placement $top holds $name, which is no longer in memory"
        }
        dict set primitives $name [PrimitiveRecord $kit $name]
    }
    return $primitives
}

# The record of primitive NAME from its cell's properties.
proc ft::PrimitiveRecord {kit name} {
    set properties [PropertiesOf $name]
    set need [list ft_kind ft_ports]
    if {![dict exists $properties ft_kind]} {
        error "the placed block $name is no fathom-tile primitive (it has no ft_kind)"
    }
    set kind [dict get $properties ft_kind]
    switch -- $kind {
        pair     { lappend need ft_dev ft_w ft_l ft_fingers }
        mirror   { lappend need ft_dev ft_w ft_l ft_ratio }
        caparray { lappend need ft_unit ft_counts }
        resarray { lappend need ft_dev ft_w ft_segments ft_join }
        default  { error "the placed block $name is a primitive of kind '$kind', which ft::route does not bind" }
    }
    foreach key $need {
        if {![dict exists $properties $key] || [dict get $properties $key] eq ""} {
            error "primitive $name ($kind) has no property $key"
        }
    }
    set p [dict filter $properties key ft_*]
    set ports [lmap port [dict get $p ft_ports] {lindex $port 0}]

    set devices {}
    switch -- $kind {
        pair {
            set dev [KitEntry $kit devices [dict get $p ft_dev] $name]
            foreach device {A B} drain {da db} gate {ga gb} {
                lappend devices [dict create name $device fingers [dict get $p ft_fingers] \
                    finger_w [dict get $p ft_w] l [dict get $p ft_l] \
                    terminals [list d $drain g $gate s s b b]]
            }
        }
        mirror {
            set dev [KitEntry $kit devices [dict get $p ft_dev] $name]
            set i 0
            foreach units [split [dict get $p ft_ratio] :] {
                incr i
                lappend devices [dict create name d$i width [Figure [expr {$units * [dict get $p ft_w]}]] \
                    l [dict get $p ft_l] terminals [list d d$i g g s s b b]]
            }
        }
        caparray {
            set dev [KitEntry $kit units [dict get $p ft_unit] $name]
            set plate [dict get $kit units [dict get $p ft_unit] plate]
            set counts [dict get $p ft_counts]
            set i 0
            foreach units $counts {
                set top [expr {[llength $counts] == 1 ? "top" : "top[incr i]"}]
                lappend devices [dict create name $top units $units w $plate l $plate \
                    terminals [list top $top bottom bottom]]
            }
        }
        resarray {
            set dev [KitEntry $kit resistors [dict get $p ft_dev] $name]
            set family [dict get $kit resistors [dict get $p ft_dev] stem]_w[SizeName [dict get $p ft_w]]
            if {![dict exists $kit segments $family length]} {
                error "primitive $name: kit [dict get $kit name] gives no length for segments $family in\
                       [dict get $kit file]"
            }
            lappend devices [dict create name $name segments [dict get $p ft_segments] \
                w [dict get $p ft_w] l [dict get $kit segments $family length] \
                join [dict get $p ft_join] terminals {p p m m}]
        }
    }
    foreach device $devices {
        foreach {own terminal} [dict get $device terminals] {
            if {$terminal ni $ports} {
                error "primitive $name ($kind) has no port $terminal in ft_ports"
            }
        }
    }
    dict create kind $kind device $dev devices $devices
}

# NAME, an entry of the kit record's KEY that primitive OWNER names; an error when the kit has none.
proc ft::KitEntry {kit key name owner} {
    if {![dict exists $kit $key $name model]} {
        error "primitive $owner names [Noun $key] $name, which kit [dict get $kit name] does not have"
    }
    return $name
}

# NETLIST

# The subcircuits of FILE, a SPICE netlist: a list of records {name ports devices file line}.
# A device is {name line letter nodes model params}, params in lower case. Lines that go on
# with '+', comment lines ('*') and comments after ';' or ' $' are read as SPICE reads them;
# names are kept as written and compared without case. An error names FILE and the line.
proc ft::ReadNetlist {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "cannot read the netlist $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # lines, joined where they go on
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set raw [string trimright $raw \r]
        if {[string trim $raw] eq "" || [regexp {^\s*\*} $raw]} continue
        if {[regexp {^\s*\+(.*)$} $raw -> rest]} {
            if {![llength $lines]} {
                error "$file, line $number: a continuation line (+) with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] $rest"
            continue
        }
        lappend lines [list $number $raw]
    }

    # subcircuits
    set subckts {}
    set open ""
    set control 0
    foreach item $lines {
        lassign $item number line
        # ngspice's commands between .control and .endc are no circuit
        if {$control} {
            if {[regexp -nocase {^\s*\.endc\M} $line]} { set control 0 }
            continue
        }
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set control 1
            continue
        }
        set tokens [SpiceTokens $file $number $line]
        if {![llength $tokens]} continue
        set first [lindex $tokens 0]
        set word [string tolower $first]
        if {[string index $word 0] eq "."} {
            switch -- $word {
                .subckt {
                    if {$open ne ""} {
                        error "$file, line $number: a .subckt inside subcircuit [dict get $open name] (line\
                               [dict get $open line]), which is not read"
                    }
                    set name [lindex $tokens 1]
                    if {$name eq "" || [string first = $name] >= 0} {
                        error "$file, line $number: .subckt names no subcircuit"
                    }
                    foreach subckt $subckts {
                        if {[string equal -nocase [dict get $subckt name] $name]} {
                            error "$file, line $number: subcircuit $name is defined twice (lines [dict get $subckt line] and $number)"
                        }
                    }
                    set ports {}
                    foreach token [lrange $tokens 2 end] {
                        if {[string first = $token] >= 0 || [string equal -nocase $token params:]} break
                        lappend ports $token
                    }
                    set open [dict create name $name ports $ports devices {} file $file line $number]
                    set names {}
                }
                .ends {
                    if {$open eq ""} {
                        error "$file, line $number: .ends without a .subckt before it"
                    }
                    lappend subckts $open
                    set open ""
                }
                .end break
            }
            continue
        }
        if {![string is alpha [string index $first 0]]} {
            error "$file, line $number: the line does not read as SPICE (an instance starts with a letter,\
                   a command with '.'): '[string range $line 0 59]'"
        }
        set device [SpiceDevice $file $number $tokens]
        if {$open ne ""} {
            set key [string tolower $first]
            if {[dict exists $names $key]} {
                error "$file, line $number: a second instance named $first (the first is on line [dict get $names $key])"
            }
            dict set names $key $number
            dict lappend open devices $device
        }
    }
    if {$open ne ""} {
        error "$file, line [dict get $open line]: subcircuit [dict get $open name] has no .ends"
    }
    return $subckts
}

# The words of LINE: runs of characters between blanks, where a quoted ('' or "") or braced
# value is one word, and "key = value" is read as key=value.
proc ft::SpiceTokens {file number line} {
    regsub {(^|\s)[;$].*$} $line "" line
    regsub -all {\s*=\s*} $line = line
    set tokens [regexp -all -inline {(?:[^\s'"{}]+|'[^']*'|"[^"]*"|\{[^{}]*\})+} $line]
    if {[string length [regsub -all {\s} [join $tokens ""] ""]] != [string length [regsub -all {\s} $line ""]]} {
        error "$file, line $number: a quote or brace is not closed: '[string range [string trim $line] 0 59]'"
    }
    return $tokens
}

# The device of the instance line TOKENS: its nodes and model by its SPICE letter, and its
# parameters. A line that has too few nodes is an error.
proc ft::SpiceDevice {file number tokens} {
    set name [lindex $tokens 0]
    set letter [string tolower [string index $name 0]]
    set positional {}
    set params {}
    foreach token [lrange $tokens 1 end] {
        if {[string equal -nocase $token params:]} continue
        set at [string first = $token]
        if {$at < 0} {
            if {[dict size $params]} {
                error "$file, line $number: '$token' follows the parameters of $name without a name (key=value)"
            }
            lappend positional $token
            continue
        }
        set key [string tolower [string range $token 0 $at-1]]
        if {![regexp {^[a-z_][a-z0-9_]*$} $key]} {
            error "$file, line $number: '$token' is no parameter of $name (key=value)"
        }
        dict set params $key [string range $token $at+1 end]
    }
    set count [llength $positional]
    switch -- $letter {
        x {
            if {$count < 2} {
                error "$file, line $number: $name calls a subcircuit with no node or no subcircuit name"
            }
            set nodes [lrange $positional 0 end-1]
            set model [lindex $positional end]
        }
        m {
            if {$count < 5} {
                error "$file, line $number: $name is a MOS with [expr {max($count - 1, 0)}] nodes; it needs\
                       drain, gate, source, body and a model"
            }
            set nodes [lrange $positional 0 3]
            set model [lindex $positional 4]
        }
        c - r {
            if {$count < 3} {
                error "$file, line $number: $name needs two nodes and a value or a model"
            }
            set nodes [lrange $positional 0 1]
            set model ""
            foreach word [lrange $positional 2 end] {
                if {[SpiceNumber $word] eq ""} {
                    set model $word
                    break
                }
            }
        }
        default {
            if {$count < 1} {
                error "$file, line $number: $name has no node"
            }
            set nodes $positional
            set model ""
        }
    }
    dict create name $name line $number letter $letter nodes $nodes model $model params $params
}

# A SPICE number with its scale factor (6u, 1meg, 2.5e-3); "" for anything else.
proc ft::SpiceNumber {text} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    set factor 1
    if {[string match meg* $suffix]} {
        set factor 1e6
    } elseif {[string match mil* $suffix]} {
        set factor 25.4e-6
    } elseif {$suffix ne ""} {
        set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
        if {[dict exists $scales [string index $suffix 0]]} {
            set factor [dict get $scales [string index $suffix 0]]
        }
    }
    expr {double($number) * $factor}
}

# A length parameter in um. The kits' MOS, MIM and resistor models take W and L in um, and a
# netlist that writes them in metres (6u, 6e-06) gives a value below 0.001, which no drawn
# size is. "" when TEXT is no positive number.
proc ft::SpiceLength {text} {
    set value [SpiceNumber $text]
    if {$value eq "" || $value <= 0} { return "" }
    if {$value < 1e-3} { set value [expr {$value * 1e6}] }
    return [Figure $value]
}

# A count parameter (nf, m): a positive whole number, or "".
proc ft::SpiceCount {text} {
    set value [SpiceNumber $text]
    if {$value eq "" || $value < 1 || abs($value - round($value)) > 1e-9} { return "" }
    return [expr {round($value)}]
}

# A number as messages and comparisons write it: 6, 0.825, 9.64.
proc ft::Figure {value} {
    set text [format %.6g $value]
    if {[string first e $text] < 0 && [string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# SEARCH

# The subcircuit of FILE that covers the primitives NAMES.
proc ft::FileSubckt {file names} {
    set found {}
    set covering {}
    foreach subckt [ReadNetlist $file] {
        set missing [Uncovered $subckt $names]
        lappend found [SubcktFound $subckt $missing]
        if {![llength $missing]} { lappend covering $subckt }
    }
    if {[llength $covering] == 1} {
        return [lindex $covering 0]
    }
    if {![llength $covering]} {
        set what [expr {[llength $found] ? "it holds [join $found {; }]" : "it holds no subcircuit"}]
        error "no subcircuit of $file covers the placed primitives [join $names {, }]; $what"
    }
    error "[llength $covering] subcircuits of $file cover the placed primitives [join $names {, }]:\
           [join [lmap s $covering {dict get $s name}] {, }]; give a file that holds one of them"
}

# The one subcircuit on netlist_path that covers the primitives NAMES.
proc ft::FindSubckt {kit names} {
    variable netlist_files
    set folders [lmap folder [config netlist_path] {string map [list <kit> [dict get $kit name]] $folder}]
    set searched {}
    set found {}
    set covering {}
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            lappend searched "$folder (no such folder)"
            continue
        }
        lappend searched $folder
        set files {}
        foreach pattern $netlist_files {
            lappend files {*}[glob -nocomplain -types f -directory $folder $pattern]
        }
        foreach file [lsort -unique $files] {
            foreach subckt [ReadNetlist $file] {
                set missing [Uncovered $subckt $names]
                lappend found "$file: [SubcktFound $subckt $missing]"
                if {![llength $missing]} { lappend covering $subckt }
            }
        }
    }
    if {[llength $covering] == 1} {
        return [lindex $covering 0]
    }
    set where "netlist_path ([join $searched {, }])"
    if {![llength $covering]} {
        set what [expr {[llength $found] ? "found [join $found {; }]"
                                         : "found no subcircuit in [join $netlist_files {, }]"}]
        error "no subcircuit on $where covers the placed primitives [join $names {, }]; $what;\
               give the netlist with -netlist FILE"
    }
    error "[llength $covering] subcircuits on $where cover the placed primitives [join $names {, }]:\
           [join [lmap s $covering {string cat [dict get $s file] ": " [dict get $s name]}] {; }];\
           give the one to route with -netlist FILE"
}

# The primitives of NAMES to which no device of SUBCKT binds.
proc ft::Uncovered {subckt names} {
    set covered {}
    foreach device [dict get $subckt devices] {
        set owner [Owner [dict get $device name] $names]
        if {$owner ne ""} { dict set covered $owner 1 }
    }
    lmap name $names {expr {[dict exists $covered $name] ? [continue] : $name}}
}

proc ft::SubcktFound {subckt missing} {
    set text "[dict get $subckt name] ([llength [dict get $subckt devices]] devices"
    append text [expr {[llength $missing] ? ", none of [join $missing {, }])" : ")"}]
}

# BINDING

# The name of instance NAME without its bus index ([31]).
proc ft::Stem {name} {
    regsub {\[[^\]]*\]$} $name "" stem
    return $stem
}

# The primitive of NAMES that instance NAME belongs to, or "". Its base name is its stem without
# its SPICE letter. A subcircuit call (X), as xschem writes every device of a kit, is X and the
# schematic's own name, whose first letter is a SPICE letter too (XMinp_a, but XCc and XRz for
# the arrays cc and rz), so both XMinp_a's minp_a and its inp_a are tried. The longest name of
# NAMES that equals a base name, or is followed in it by '_', wins, so that XMld_out binds to
# ld_out where both ld and ld_out are placed.
proc ft::Owner {name names} {
    set stem [string tolower [Stem $name]]
    set bases [list [string range $stem 1 end]]
    if {[string index $stem 0] eq "x"} {
        lappend bases [string range $stem 2 end]
    }
    set owner ""
    foreach primitive $names {
        set key [string tolower $primitive]
        if {[string length $key] <= [string length $owner]} continue
        foreach base $bases {
            if {$base eq $key || [string match ${key}_* $base]} {
                set owner $primitive
                break
            }
        }
    }
    return $owner
}

# The binding of the PRIMITIVES of placement TOP to SUBCKT: a dict of the file, the subcircuit,
# its ports, and for each primitive its devices (each layout device with the netlist device
# that it is, and its instances) and its terminals' nets. Every difference is gathered, and an
# error lists them all.
proc ft::Bind {kit top primitives subckt} {
    set names [dict keys $primitives]
    set models [KitModels $kit]

    # netlist devices: the instances of each stem, in the order of their first line
    set groups {}
    foreach device [dict get $subckt devices] {
        set key [string tolower [Stem [dict get $device name]]]
        dict lappend groups $key $device
    }
    set owned {}
    set stray {}
    dict for {key instances} $groups {
        set owner [Owner [dict get [lindex $instances 0] name] $names]
        set group [Group $models $instances]
        if {$owner eq ""} {
            set count [llength $instances]
            lappend stray "[dict get $group name] ($count instance[expr {$count == 1 ? "" : "s"}])"
        } else {
            dict lappend owned $owner $group
        }
    }

    # each primitive against its devices
    set differences {}
    set bound {}
    dict for {name record} $primitives {
        set mine [expr {[dict exists $owned $name] ? [dict get $owned $name] : {}}]
        set result [Match $name $record $mine]
        if {[dict exists $result difference]} {
            lappend differences [dict get $result difference]
            continue
        }
        set terminals [Terminals $name $record [dict get $result pairs] $subckt]
        if {[dict exists $terminals difference]} {
            lappend differences [dict get $terminals difference]
            continue
        }
        dict set bound $name [dict create kind [dict get $record kind] devices [dict get $result pairs] \
            terminals [dict get $terminals nets]]
    }
    if {[llength $stray]} {
        lappend differences "devices of the netlist that bind to no placed primitive: [join $stray {, }]"
    }

    # ports of the subcircuit, once every primitive is bound
    set nets {}
    dict for {name entry} $bound {
        dict for {terminal net} [dict get $entry terminals] {
            dict lappend nets [string tolower $net] [list $name $terminal]
        }
    }
    if {![llength $differences]} {
        foreach port [dict get $subckt ports] {
            if {![dict exists $nets [string tolower $port]]} {
                lappend differences "port $port of [dict get $subckt name] is reached by no terminal of a placed primitive"
            }
        }
    }

    if {[llength $differences]} {
        error "the placement $top does not match subcircuit [dict get $subckt name] of [dict get $subckt file],\
               so nothing is routed:\n  [join $differences "\n  "]"
    }
    dict create top $top file [dict get $subckt file] subckt [dict get $subckt name] \
        ports [dict get $subckt ports] primitives $bound nets $nets
}

# Model (lower case) -> {key name} of every device, unit and resistor of the kit.
proc ft::KitModels {kit} {
    set models {}
    foreach key {devices units resistors} {
        dict for {name entry} [dict get $kit $key] {
            dict set models [string tolower [dict get $entry model]] [list $key $name]
        }
    }
    return $models
}

# The netlist device made of INSTANCES (one stem): its name, kind (the kit's name of its model,
# or the model as written), nodes, sizes and counts. A value that the instances do not agree on
# is the values joined by '/', so that it differs from any layout value; a value that does not
# read as a number is '?' and the reason goes to problems.
proc ft::Group {models instances} {
    set first [lindex $instances 0]
    set kinds {}
    set nodes {}
    set widths {}
    set finger_ws {}
    set ls {}
    set fingers 0
    set width 0
    set units 0
    set problems {}
    set shared 1
    foreach instance $instances {
        set model [string tolower [dict get $instance model]]
        set kind [expr {[dict exists $models $model] ? [lindex [dict get $models $model] 1]
                        : ($model eq "" ? "[string toupper [dict get $instance letter]] element" : [dict get $instance model])}]
        if {$kind ni $kinds} { lappend kinds $kind }
        set these [lmap n [dict get $instance nodes] {string tolower $n}]
        if {$nodes eq ""} {
            set nodes $these
        } elseif {$these ne $nodes} {
            set shared 0
        }
        set params [dict get $instance params]
        set where "[dict get $instance name] (line [dict get $instance line])"
        foreach key {w l} {
            set $key ?
            if {![dict exists $params $key]} {
                lappend problems "$where has no [string toupper $key]"
            } elseif {[set $key [SpiceLength [dict get $params $key]]] eq ""} {
                set $key ?
                lappend problems "$where has [string toupper $key]=[dict get $params $key], which is no length"
            }
        }
        set nf 1
        if {[dict exists $params nf] && [set nf [SpiceCount [dict get $params nf]]] eq ""} {
            lappend problems "$where has nf=[dict get $params nf], which is no count"
        }
        set m ""
        foreach key {m mult mf} {
            if {![dict exists $params $key]} continue
            set value [SpiceCount [dict get $params $key]]
            if {$value eq ""} {
                lappend problems "$where has $key=[dict get $params $key], which is no count"
                set m ?
            } elseif {$m eq ""} {
                set m $value
            } elseif {$m ne "?" && $value != $m} {
                lappend problems "$where has multipliers that differ ([join [lmap k {m mult mf} {expr {[dict exists $params $k] ? "$k=[dict get $params $k]" : [continue]}}] {, }])"
                set m ?
            }
        }
        if {$m eq ""} { set m 1 }
        if {$l ni $ls} { lappend ls $l }
        if {$w eq "?" || $nf eq "" || $m eq "?"} {
            set w ?
            set fingers ?
            set width ?
            set units ?
            if {"?" ni $finger_ws} { lappend finger_ws ? }
            continue
        }
        set finger_w [Figure [expr {double($w) / $nf}]]
        if {$finger_w ni $finger_ws} { lappend finger_ws $finger_w }
        if {$w ni $widths} { lappend widths $w }
        if {$fingers ne "?"} {
            incr fingers [expr {$nf * $m}]
            set width [Figure [expr {$width + $w * $m}]]
            incr units $m
        }
    }
    dict create name [Stem [dict get $first name]] instances $instances kind [join $kinds /] \
        nodes $nodes shared $shared w [join $widths /] finger_w [join $finger_ws /] l [join $ls /] \
        fingers $fingers width $width units $units problems $problems
}

# Two figures alike to a millionth.
proc ft::Same {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b]} {
        return [expr {$a eq $b}]
    }
    expr {abs($a - $b) <= 1e-6 * max(1.0, abs($a), abs($b))}
}

# The layout's devices of primitive NAME (RECORD) against its netlist devices GROUPS: a dict of
# pairs {layout-device group ...} in the layout's order, or of the difference, which names the
# primitive and describes both sides.
proc ft::Match {name record groups} {
    set kind [dict get $record kind]
    set devices [dict get $record devices]
    set device [dict get $record device]
    set layout [join [lmap d $devices {Describe $kind $device $d}] ", "]
    if {![llength $groups]} {
        return [dict create difference "$name ($kind): the layout has $layout; no device of the netlist binds to it"]
    }
    # a resistor array is one resistor: every device bound to it is one of its segments
    if {$kind eq "resarray"} {
        set groups [list [Segments $groups]]
    }
    set netlist [join [lmap g $groups {Describe $kind "" $g}] ", "]
    set difference [dict create difference "$name ($kind): the layout has $layout; the netlist has $netlist"]
    set problems {}
    foreach g $groups {
        lappend problems {*}[dict get $g problems]
        if {![dict get $g shared] && $kind ne "resarray"} {
            lappend problems "the instances of [dict get $g name] do not share their nodes"
        }
    }
    if {[llength $problems]} {
        dict append difference difference " ([join $problems {; }])"
        return $difference
    }
    if {[llength $groups] != [llength $devices]} {
        return $difference
    }

    # order: a pair's A and B in netlist order, a mirror's devices and an array's capacitors by
    # width or units, equal ones in netlist order
    set order [dict get {pair {} mirror width caparray units resarray {}} $kind]
    set sorted_devices $devices
    set sorted_groups $groups
    if {$order ne ""} {
        # lsort is a merge sort, so equal keys keep their order
        set sorted_devices [lsort -command [list ft::ByKey $order] $devices]
        set sorted_groups [lsort -command [list ft::ByKey $order] $groups]
    }
    set pairs {}
    foreach d $sorted_devices g $sorted_groups {
        if {![string equal -nocase [dict get $g kind] $device]} { return $difference }
        set keys [dict get {pair {fingers finger_w l} mirror {width l} caparray {units w l} resarray {segments w l}} $kind]
        foreach key $keys {
            if {![Same [dict get $d $key] [dict get $g $key]]} { return $difference }
        }
        # one segment is joined either way
        if {$kind eq "resarray" && [dict get $g join] ni [list any [dict get $d join]]} { return $difference }
        dict set pairs [dict get $d name] $g
    }
    # back in the layout's order
    set ordered {}
    foreach d $devices {
        dict set ordered [dict get $d name] [dict get $pairs [dict get $d name]]
    }
    dict create pairs $ordered
}

proc ft::ByKey {key a b} {
    set x [dict get $a $key]
    set y [dict get $b $key]
    if {![string is double -strict $x] || ![string is double -strict $y]} { return 0 }
    expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
}

# The GROUPS bound to a resistor array as one resistor: its segments, W, L, and how they are
# joined, read from their first two nodes (the third, the body, is left to the substrate).
# Segments in parallel all join the same two nets; segments in series form one chain, whose
# inner nets are its own. ends are the nets of p and m.
proc ft::Segments {groups} {
    set instances {}
    foreach g $groups { lappend instances {*}[dict get $g instances] }
    set names [join [lmap g $groups {dict get $g name}] /]
    set merged [lindex $groups 0]
    foreach key {kind w l problems} {
        set values {}
        foreach g $groups {
            foreach v [expr {$key eq "problems" ? [dict get $g $key] : [list [dict get $g $key]]}] {
                if {$v ni $values} { lappend values $v }
            }
        }
        dict set merged $key [expr {$key eq "problems" ? $values : [join $values /]}]
    }
    set segments 0
    set edges {}
    foreach g $groups {
        if {[dict get $g units] eq "?"} { set segments ? }
    }
    foreach instance $instances {
        set params [dict get $instance params]
        set m 1
        foreach key {m mult mf} {
            if {[dict exists $params $key]} { set m [SpiceCount [dict get $params $key]] }
        }
        if {$m eq ""} { set m 1 }
        if {$segments ne "?"} { incr segments $m }
        lassign [lmap n [lrange [dict get $instance nodes] 0 1] {string tolower $n}] a b
        for {set i 0} {$i < $m} {incr i} { lappend edges [list $a $b] }
    }
    dict set merged name $names
    dict set merged instances $instances
    dict set merged segments $segments
    dict set merged shared 1
    lassign [Chain $edges] join ends inner
    dict set merged join $join
    dict set merged ends $ends
    dict set merged inner $inner
    return $merged
}

# How the segments EDGES ({a b} each) are joined: {parallel|series|mixed ends inner}.
proc ft::Chain {edges} {
    if {[llength $edges] == 1} {
        return [list any [lindex $edges 0] {}]
    }
    set pairs [lsort -unique [lmap e $edges {lsort $e}]]
    if {[llength $pairs] == 1 && [lindex $pairs 0 0] ne [lindex $pairs 0 1]} {
        return [list parallel [lindex $edges 0] {}]
    }
    set degree {}
    foreach e $edges {
        lassign $e a b
        if {$a eq $b} { return {mixed {} {}} }
        dict incr degree $a
        dict incr degree $b
    }
    set ends {}
    set inner {}
    dict for {net count} $degree {
        if {$count == 1} {
            lappend ends $net
        } elseif {$count == 2} {
            lappend inner $net
        } else {
            return {mixed {} {}}
        }
    }
    if {[llength $ends] != 2 || [dict size $degree] != [llength $edges] + 1} {
        return {mixed {} {}}
    }
    # one chain: walk from the first end through every segment
    set here [lindex $ends 0]
    set left $edges
    for {set i 0} {$i < [llength $edges]} {incr i} {
        set next ""
        foreach e $left {
            if {$here in $e} {
                set next [expr {[lindex $e 0] eq $here ? [lindex $e 1] : [lindex $e 0]}]
                set left [lreplace $left [lsearch -exact $left $e] [lsearch -exact $left $e]]
                break
            }
        }
        if {$next eq ""} { return {mixed {} {}} }
        set here $next
    }
    # the first end, in the order the netlist names it, is p
    set first [lindex $edges 0 0]
    if {$first ni $ends} { set first [lindex $edges 0 1] }
    if {$first ni $ends} { set first [lindex $ends 0] }
    set other [lindex $ends [expr {[lindex $ends 0] eq $first}]]
    list series [list $first $other] $inner
}

# A layout device (DEV the kit's device name) or a netlist group (DEV "") as messages write it.
proc ft::Describe {kind dev d} {
    set what [expr {$dev eq "" ? [dict get $d kind] : $dev}]
    set size "W [dict get $d [expr {$kind eq "pair" ? "finger_w" : ($kind eq "mirror" ? "width" : "w")}]] um, L [dict get $d l] um"
    switch -- $kind {
        pair     { set text "[dict get $d fingers] fingers of $size" }
        mirror   { set text $size }
        caparray { set text "[dict get $d units] units of $size" }
        resarray {
            set text "[dict get $d segments] segments of $size"
            switch -- [dict get $d join] {
                any     {}
                mixed   { append text ", joined neither in series nor in parallel" }
                default { append text ", in [dict get $d join]" }
            }
        }
    }
    return "[dict get $d name] ($what, $text)"
}

# The nets of primitive NAME's terminals from its bound devices PAIRS: a dict with nets
# (terminal -> net), or with the difference when one terminal would join two nets, or a
# resistor's inner net is taken by anything else of SUBCKT.
proc ft::Terminals {name record pairs subckt} {
    set kind [dict get $record kind]
    set nets {}
    set whose {}
    set clashes {}
    foreach d [dict get $record devices] {
        set g [dict get $pairs [dict get $d name]]
        set nodes [dict get $g nodes]
        switch -- $kind {
            pair - mirror {
                if {[llength $nodes] != 4} {
                    return [dict create difference "$name ($kind): [dict get $g name] has [llength $nodes] nodes;\
                                                    a MOS of a primitive has four (drain, gate, source, body)"]
                }
                set own [dict create d [lindex $nodes 0] g [lindex $nodes 1] s [lindex $nodes 2] b [lindex $nodes 3]]
            }
            caparray {
                if {[llength $nodes] < 2} {
                    return [dict create difference "$name ($kind): [dict get $g name] has [llength $nodes] node;\
                                                    a capacitor has two (top, bottom)"]
                }
                set own [dict create top [lindex $nodes 0] bottom [lindex $nodes 1]]
            }
            resarray {
                if {[dict get $g join] eq "any"} {
                    set own [dict create p [lindex $nodes 0] m [lindex $nodes 1]]
                } else {
                    set own [dict create p [lindex [dict get $g ends] 0] m [lindex [dict get $g ends] 1]]
                }
                foreach net [dict get $g inner] {
                    set users [NetUsers $subckt $net [dict get $g instances]]
                    if {[llength $users]} {
                        lappend clashes "its inner net $net also reaches [join $users {, }]"
                    }
                }
            }
        }
        foreach {terminal primitive_terminal} [dict get $d terminals] {
            set net [dict get $own $terminal]
            if {[dict exists $nets $primitive_terminal]} {
                if {![string equal -nocase [dict get $nets $primitive_terminal] $net]} {
                    lappend clashes "$primitive_terminal takes [dict get $nets $primitive_terminal]\
                                     ([dict get $whose $primitive_terminal]) and $net ([dict get $g name])"
                }
                continue
            }
            dict set nets $primitive_terminal $net
            dict set whose $primitive_terminal [dict get $g name]
        }
    }
    if {[llength $clashes]} {
        return [dict create difference "$name ($kind): [join $clashes {; }]"]
    }
    dict create nets $nets
}

# The instances of SUBCKT other than OWN, and its ports, that reach NET.
proc ft::NetUsers {subckt net own} {
    set own_names [lmap i $own {dict get $i name}]
    set users {}
    foreach port [dict get $subckt ports] {
        if {[string equal -nocase $port $net]} { lappend users "port $port" }
    }
    foreach device [dict get $subckt devices] {
        if {[dict get $device name] in $own_names} continue
        foreach node [dict get $device nodes] {
            if {[string equal -nocase $node $net]} {
                lappend users [dict get $device name]
                break
            }
        }
    }
    return $users
}
