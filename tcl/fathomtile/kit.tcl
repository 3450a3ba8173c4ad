namespace eval ft {
    # The repository root: tcl/fathomtile/../..
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # The current kit record (a dict), empty until ft::kit succeeds.
    variable kit {}
    # Leaves that passed their check in this process: name -> {file kind box}, box in internal units.
    variable checked {}
    # Every public command but help and route, which Magic has in the global namespace already,
    # so that `namespace import ft::*` works; ft::help and ft::route are called by their full names.
    namespace export kit pair mirror guardring caparray resarray check place write config

    # KIT RECORD SCHEMA
    # Every variable of kit.tcl and every key of its records, with what its value must be:
    # length (a positive number, um), number, span (two numbers, the lower first), {numbers N},
    # {wholes N} (N positive whole numbers), word, words (one or more words), record (keys and
    # values), records (named records). {optional KIND} is a key that a record may leave out.
    # Keys that are not listed are kept and not checked.
    variable schema {
        top {
            tech word scalegrid {wholes 2} grid length abut_grid length
            devices records mos records route record taps records
            units {optional records} resistors {optional records} segments {optional records}
            place {optional record} metals {optional words} wire {optional record}
        }
        devices {magic word model word stem word tap word}
        mos {
            pitch length end length ybox span sd_x number g_x number
            sd_straps {numbers 3} g_straps {numbers 2} strap_w length
            device_layer word contact_layer word well_layer {optional word}
        }
        taps {
            corner word edge_h word edge_v word strip word
            width length pitch length clearance length strip_gap length
            metal word tie_w length tap_layer word contact_layer word
            bridge word strip_cuts {wholes 2} ring_cuts {wholes 2} well {optional word}
        }
        route {
            strap word spine word via word via_size length tie word
            spine_w length spine_space length spine_gap length edge length
            stub word via_pitch length via_surround length
            strap_pitch length stub_w length row_margin length
        }
        units {
            model word pitch length plate length
            plate_layer word contact_layer word tie_layer word bottom word top word
            strip_y length strip_w length strip_inset length
            bus_w length join_w length space length edge length keepout {optional length}
        }
        resistors {model word stem word}
        segments {
            pitch length ybox span body_layer word contact_layer word
            p_head span m_head span head_x span head_cuts {wholes 2} length length
        }
        place {grid length spacing length gap length channel length}
        wire {
            horizontal word vertical word width length space length pitch length rail_w length
            wide_space length via2 word via2_size length via2_below length via2_above length
            via3 word via3_size length via3_below length via3_above length min_area length
        }
    }
}

# Paths that ft::kit checks for NAME, before anything is loaded.
proc ft::KitFiles {name} {
    variable root
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    if {$pdk eq ""} {
        error "ft::kit: PDK_ROOT is not set; it must name the folder that holds $name"
    }
    list [file join $pdk $name libs.tech magic $name.tech] [file join $root kits $name kit.tcl]
}

# Reads kit.tcl in a safe interpreter that knows only set, list and dict: data, no drawing.
proc ft::ReadKit {name file} {
    variable schema
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        if {$command ni {set list dict}} { $reader hide $command }
    }
    if {[catch {$reader eval $text} msg]} {
        interp delete $reader
        error "ft::kit: $file does not read as data: $msg"
    }
    set record [dict create name $name file $file leafdir [file join [file dirname $file] leaf]]
    foreach {key kind} [dict get $schema top] {
        if {[catch {$reader eval [list set $key]} value]} {
            # A kit without cap or resistor leaves leaves their records out.
            if {[lindex $kind 0] eq "optional"} {
                dict set record $key {}
                continue
            }
            interp delete $reader
            error "ft::kit: $file sets no '$key'"
        }
        dict set record $key $value
    }
    interp delete $reader
    CheckKit $record
    return $record
}

# The kit record KIT against the schema. An error names the file, the record and the key.
proc ft::CheckKit {kit} {
    variable schema
    set file [dict get $kit file]
    foreach {key kind} [dict get $schema top] {
        if {[lindex $kind 0] eq "optional"} {
            if {[dict get $kit $key] eq ""} continue
            set kind [lrange $kind 1 end]
        }
        CheckValue $file "" $key [dict get $kit $key] $kind
    }
    dict for {dev device} [dict get $kit devices] {
        CheckRecord $file "devices $dev" $device [dict get $schema devices]
        if {![dict exists $kit taps [dict get $device tap]]} {
            error "ft::kit: $file: devices $dev: its tap '[dict get $device tap]' has no record in taps"
        }
    }
    dict for {family geometry} [dict get $kit mos] {
        CheckRecord $file "mos $family" $geometry [dict get $schema mos]
    }
    dict for {tap record} [dict get $kit taps] {
        CheckRecord $file "taps $tap" $record [dict get $schema taps]
    }
    foreach key {units resistors segments} {
        dict for {entry record} [dict get $kit $key] {
            CheckRecord $file "$key $entry" $record [dict get $schema $key]
        }
    }
    # A kit without devices draws nothing yet: its route may lack keys, but those it has are checked.
    set whole [expr {[dict size [dict get $kit devices]] > 0}]
    CheckRecord $file route [dict get $kit route] [dict get $schema route] $whole

    # A kit without wiring leaves its wire record out; one that has it gives every key.
    if {[dict size [dict get $kit wire]]} {
        CheckRecord $file wire [dict get $kit wire] [dict get $schema wire]
    }

    # A kit without placement leaves its place record out; one that has it gives every key.
    set place [dict get $kit place]
    if {[dict size $place]} {
        CheckRecord $file place $place [dict get $schema place]
        foreach key {gap channel} {
            if {[dict get $place $key] < [dict get $place spacing]} {
                error "ft::kit: $file: place: $key is [dict get $place $key] um, less than the spacing\
                       between blocks, [dict get $place spacing] um"
            }
        }
    }
}

# RECORD, named NAME in FILE, against KEYS (key kind ...); WHOLE asks for every key.
proc ft::CheckRecord {file name record keys {whole 1}} {
    if {![IsRecord $record]} {
        error "ft::kit: $file: $name is not a record of keys and values"
    }
    foreach {key kind} $keys {
        set optional [expr {[lindex $kind 0] eq "optional"}]
        if {$optional} { set kind [lrange $kind 1 end] }
        if {![dict exists $record $key]} {
            if {!$whole || $optional} continue
            error "ft::kit: $file: $name has no key '$key'"
        }
        CheckValue $file $name $key [dict get $record $key] $kind
    }
}

proc ft::IsRecord {value} {
    return [expr {[string is list $value] && [llength $value] % 2 == 0}]
}

# A number as kit.tcl writes one: decimal digits, no exponent, never Inf or NaN.
proc ft::IsNumber {value} {
    return [regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]
}

proc ft::CheckValue {file name key value kind} {
    switch -- [lindex $kind 0] {
        length {
            set ok [expr {[IsNumber $value] && $value > 0}]
            set expected "a positive length in um"
        }
        number {
            set ok [IsNumber $value]
            set expected "a number"
        }
        span {
            set ok [expr {[string is list $value] && [llength $value] == 2
                          && [IsNumber [lindex $value 0]] && [IsNumber [lindex $value 1]]
                          && [lindex $value 0] < [lindex $value 1]}]
            set expected "two numbers, the lower first"
        }
        numbers {
            set count [lindex $kind 1]
            set ok [expr {[string is list $value] && [llength $value] == $count}]
            foreach number [expr {$ok ? $value : {}}] {
                if {![IsNumber $number]} { set ok 0 }
            }
            set expected "$count numbers"
        }
        wholes {
            set count [lindex $kind 1]
            set ok [expr {[string is list $value] && [llength $value] == $count}]
            foreach number [expr {$ok ? $value : {}}] {
                if {![regexp {^[1-9][0-9]*$} $number]} { set ok 0 }
            }
            set expected "$count positive whole numbers"
        }
        word {
            set ok [regexp {^[A-Za-z0-9_.+-]+$} $value]
            set expected "one word of letters, digits and '_', '.', '+' or '-'"
        }
        words {
            set ok [expr {[string is list $value] && [llength $value] > 0}]
            foreach word [expr {$ok ? $value : {}}] {
                if {![regexp {^[A-Za-z0-9_.+-]+$} $word]} { set ok 0 }
            }
            set expected "one or more words of letters, digits and '_', '.', '+' or '-'"
        }
        record - records {
            if {![IsRecord $value]} {
                error "ft::kit: $file: [expr {$name eq "" ? $key : "$name: $key"}] is not a record of keys and values"
            }
            return
        }
    }
    if {!$ok} {
        error "ft::kit: $file: [expr {$name eq "" ? "" : "$name: "}]$key is '$value', not $expected"
    }
}

# Layout cells in memory, other than Magic's empty (UNNAMED).
proc ft::CellsInMemory {} {
    set cells {}
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} { lappend cells $cell }
    }
    return $cells
}

# ft::kit NAME: load the kit NAME (its Magic tech and its kit record) and make it current.
proc ft::kit {args} {
    variable kit
    variable checked
    if {[llength $args] != 1} {
        error "ft::kit: usage: ft::kit NAME (a folder of kits/, such as sky130A or ihp-sg13g2)"
    }
    set name [lindex $args 0]
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.-]*$} $name]} {
        error "ft::kit: '$name' is not a kit name (letters, digits, '.', '_' and '-')"
    }
    if {[dict exists $kit name] && [dict get $kit name] eq $name} {
        return $name
    }
    lassign [KitFiles $name] tech_file kit_file
    set missing {}
    foreach path [list $tech_file $kit_file] {
        if {![file readable $path]} { lappend missing $path }
    }
    if {[llength $missing]} {
        error "ft::kit: no kit '$name': cannot read [join $missing { and }]"
    }
    set record [ReadKit $name $kit_file]
    set cells [CellsInMemory]
    if {[llength $cells]} {
        set loaded [expr {[dict exists $kit name] ? "kit [dict get $kit name]" : "tech [tech name]"}]
        error "ft::kit: $loaded is loaded and cells are in memory ([join $cells {, }]);\
               Magic cannot switch to $name under them: start a new magic process for $name"
    }
    set before [tech name]
    if {[catch {tech load $tech_file -noprompt} msg]} {
        error "ft::kit: tech load $tech_file failed: $msg"
    }
    if {[tech name] ne [dict get $record tech]} {
        set got [tech name]
        # Put the tech that was loaded back, so that a failed switch leaves nothing changed:
        # the earlier kit's tech file, or Magic's own tech of that name.
        set back [expr {[dict exists $kit name] ? [lindex [KitFiles [dict get $kit name]] 0] : $before}]
        catch {tech load $back -noprompt}
        error "ft::kit: $tech_file loaded as '$got', not '[dict get $record tech]';\
               tech '[tech name]' is loaded again"
    }
    scalegrid {*}[dict get $record scalegrid]
    snap internal
    # Leaves of the kit are found by name on Magic's search path; drop an earlier kit's folder.
    if {[dict exists $kit leafdir]} {
        set keep {}
        foreach folder [path search] {
            if {$folder ne [dict get $kit leafdir]} { lappend keep $folder }
        }
        path search $keep
    }
    addpath [dict get $record leafdir]
    set kit $record
    set checked {}
    return $name
}

# The current kit record, or an error naming COMMAND when none is loaded.
proc ft::Kit {command} {
    variable kit
    if {![dict exists $kit name]} {
        error "$command: no kit is loaded; run ft::kit sky130A (or ihp-sg13g2) first"
    }
    return $kit
}

# um -> Magic internal units on the kit's grid.
proc ft::U {um} {
    variable kit
    return [expr {int(round(double($um) / [dict get $kit grid]))}]
}

# Magic internal units -> um, as properties store lengths (they must not depend on the grid).
proc ft::Um {units} {
    variable kit
    return [format %.3f [expr {$units * [dict get $kit grid]}]]
}

# A size in um as leaf names write it: 6 -> 6, 0.5 -> 0p5, 1.50 -> 1p5.
proc ft::SizeName {um} {
    set number [Decimal $um]
    if {$number eq ""} {
        error "not a positive size in um: '$um'"
    }
    return [string map {. p} $number]
}

# The path of leaf NAME in the current kit, whether or not it exists.
proc ft::LeafPath {name} {
    return [file join [dict get [Kit ft::kit] leafdir] $name.mag]
}

# The path of leaf NAME in the current kit; an error naming the file to draw when it is missing.
proc ft::LeafFile {command name} {
    set kit [Kit $command]
    set path [LeafPath $name]
    if {![file readable $path]} {
        error "$command: no leaf $name for kit [dict get $kit name]: draw $path"
    }
    return $path
}

# The sizes "W x L" (um) that have a finger leaf of STEM in the current kit.
proc ft::LeafSizes {stem} {
    set sizes {}
    foreach path [lsort [glob -nocomplain -directory [dict get [Kit ft::kit] leafdir] ${stem}_w*_l*_finger.mag]] {
        if {[regexp "^[string map {. \\.} $stem]_w(\[0-9p\]+)_l(\[0-9p\]+)_finger\\.mag\$" [file tail $path] -> w l]} {
            lappend sizes "[string map {p .} $w] x [string map {p .} $l]"
        }
    }
    return $sizes
}

# The widths (um) that have a segment leaf of STEM in the current kit.
proc ft::SegmentWidths {stem} {
    set widths {}
    foreach path [lsort [glob -nocomplain -directory [dict get [Kit ft::kit] leafdir] ${stem}_w*_seg.mag]] {
        if {[regexp "^[string map {. \\.} $stem]_w(\[0-9p\]+)_seg\\.mag\$" [file tail $path] -> w]} {
            lappend widths [string map {p .} $w]
        }
    }
    return $widths
}

# The FIXED_BBOX of a leaf file in internal units, read from its text (the file is the source).
proc ft::LeafBox {command name} {
    set path [LeafFile $command $name]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale 1
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> numerator denominator]} {
        set scale [expr {double($numerator) / $denominator}]
    }
    if {![regexp -line {^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $text -> x1 y1 x2 y2]} {
        error "$command: leaf $path has no FIXED_BBOX"
    }
    # A file unit is one lambda (0.01 um in both kits) times magscale; internal units are the grid.
    set factor [expr {0.01 * $scale / [dict get [Kit $command] grid]}]
    return [lmap value [list $x1 $y1 $x2 $y2] {expr {int(round($value * $factor))}}]
}

# LEAF CHECK

# A length in internal units as messages write it, in um: 1.7, -2.7, 0.
proc ft::Length {units} {
    set text [string trimright [string trimright [Um $units] 0] .]
    return [expr {$text eq "-0" ? 0 : $text}]
}

# What a leaf of KIND must be, from the RECORD of its MOS family, tap, unit or segment family:
# its abutment box in um, the keys of the layers it must hold, its name in messages, and the
# keys of the layers that must reach every side of its box (the well of a pfet family or of a
# tap in a well).
proc ft::LeafSpec {kind record} {
    set device_layers {device_layer contact_layer}
    set tap_layers {tap_layer contact_layer}
    switch -- $kind {
        finger - dummy - end {
            set covers [expr {[dict exists $record well_layer] ? "well_layer" : ""}]
            lassign [dict get $record ybox] y0 y1
            if {$kind eq "end"} {
                return [list [list 0 $y0 [dict get $record end] $y1] contact_layer "an end" $covers]
            }
            return [list [list 0 $y0 [dict get $record pitch] $y1] $device_layers "a $kind" $covers]
        }
        unit - unit_dummy {
            set pitch [dict get $record pitch]
            set layers {plate_layer contact_layer}
            if {$kind eq "unit_dummy"} {
                return [list [list 0 0 $pitch $pitch] [concat $layers tie_layer] "a dummy unit" ""]
            }
            return [list [list 0 0 $pitch $pitch] $layers "a unit" ""]
        }
        seg - seg_dummy {
            lassign [dict get $record ybox] y0 y1
            set noun [expr {$kind eq "seg" ? "a segment" : "a dummy segment"}]
            return [list [list 0 $y0 [dict get $record pitch] $y1] {body_layer contact_layer} $noun ""]
        }
        strip  { set box {0 0 pitch width}; set noun "a tap strip" }
        edge_h { set box {0 0 pitch width}; set noun "a horizontal ring edge" }
        edge_v { set box {0 0 width pitch}; set noun "a vertical ring edge" }
        corner { set box {0 0 width width}; set noun "a ring corner" }
        default { error "no leaf kind '$kind'" }
    }
    set box [lmap v $box {expr {[string is double -strict $v] ? $v : [dict get $record $v]}}]
    set covers [expr {[dict exists $record well] ? "well" : ""}]
    return [list $box $tap_layers $noun $covers]
}

# Checks leaf LEAF of KIND against OWNER, the kit record's entry it belongs to ("mos FAMILY" or
# "taps TAP"), once a process: its FIXED_BBOX in the text and as Magic reads it, then every layer
# it must hold, selected inside that box after Magic has loaded it. On a failure the leaf is
# taken out of memory again, the edit cell is given back, and the error names the file.
proc ft::CheckLeaf {command leaf kind owner} {
    variable checked
    set kit [Kit $command]
    if {[dict exists $checked $leaf] && [cellname list exists $leaf] ne "0"} return
    set file [LeafFile $command $leaf]
    set record [dict get $kit {*}$owner]
    lassign [LeafSpec $kind $record] expected keys noun covers
    set whose [dict get {mos "of" taps "of tap" units "of unit" segments "of"} [lindex $owner 0]]
    append whose " [lindex $owner 1]"

    # layers the tech knows
    foreach key [concat $keys $covers] {
        set layer [dict get $record $key]
        if {[tech layers $layer] eq ""} {
            error "$command: [dict get $kit file] names layer '$layer' ($key of $owner),\
                   which tech [tech name] does not know"
        }
    }

    # abutment box, as the text writes it
    set box [LeafBox $command $leaf]
    set wanted [lmap v $expected {U $v}]
    if {$box ne $wanted} {
        lassign $box x0 y0 x1 y1
        lassign $wanted w0 v0 w1 v1
        error "$command: leaf $file: its abutment box is [Length [expr {$x1 - $x0}]] x\
               [Length [expr {$y1 - $y0}]] um ([join [lmap v $box {Length $v}]]); $noun $whose must be\
               [Length [expr {$w1 - $w0}]] x [Length [expr {$v1 - $v0}]] um ([join [lmap v $wanted {Length $v}]])"
    }

    # what Magic reads: the same box, and each layer inside it
    set previous [EditCell]
    set in_memory [expr {[cellname list exists $leaf] ne "0"}]
    set problem ""
    if {[catch {load $file} msg]} {
        set problem "Magic cannot load it: $msg"
    } elseif {[cellname list window] ne $leaf} {
        set problem "Magic loaded it as [cellname list window], not as $leaf"
    } else {
        set read [property FIXED_BBOX]
        if {$read eq ""} {
            set problem "Magic reads no FIXED_BBOX from it (the text does not read as a Magic cell)"
        } elseif {[lmap v $read {expr {$v}}] ne $box} {
            set problem "Magic reads its FIXED_BBOX as '$read', its text says '$box'"
        } else {
            foreach key $keys {
                set layer [dict get $record $key]
                box values {*}$box
                select clear
                select area $layer
                set found [lindex [what -list] 0]
                select clear
                if {![llength $found]} {
                    set layers [join [lmap key $keys {set text "[dict get $record $key] ($key)"}] { and }]
                    set problem "holds no $layer inside its abutment box; $noun must hold $layers"
                    break
                }
            }
            # A well must reach every side of the box, so that abutted leaves share it.
            foreach key [expr {$problem eq "" ? $covers : {}}] {
                set layer [dict get $record $key]
                box values {*}$box
                select clear
                select area $layer
                set found [lindex [what -list] 0]
                set reach [expr {[llength $found] ? [select bbox] : {}}]
                select clear
                if {$reach ne $box} {
                    set problem "draws its $layer ($key) [expr {[llength $found] ? "over [join [lmap v $reach {Length $v}]] um" : "nowhere"}];\
                                 $noun $whose must draw it over its whole abutment box ([join [lmap v $box {Length $v}]] um)"
                    break
                }
            }
        }
    }
    load $previous
    if {$problem ne ""} {
        if {!$in_memory && [cellname list exists $leaf] ne "0"} {
            cellname delete $leaf -noprompt
        }
        set separator [expr {[string match "holds *" $problem] ? " " : ": "}]
        error "$command: leaf $file$separator$problem"
    }
    dict set checked $leaf [dict create file $file kind $kind box $box]
}

# Checks every leaf of LEAVES ({leaf kind owner} ...) and returns those that it loaded. When one
# fails, the leaves that this call loaded are taken out of memory again, so that the command
# leaves no cell behind.
proc ft::CheckLeaves {command leaves} {
    variable checked
    set before {}
    foreach item $leaves {
        set leaf [lindex $item 0]
        if {[cellname list exists $leaf] ne "0"} { lappend before $leaf }
    }
    if {[catch {
        foreach item $leaves {
            CheckLeaf $command {*}$item
        }
    } msg return_options]} {
        foreach item $leaves {
            set leaf [lindex $item 0]
            if {$leaf ni $before && [cellname list exists $leaf] ne "0"} {
                cellname delete $leaf -noprompt
                dict unset checked $leaf
            }
        }
        return -options $return_options $msg
    }
    set loaded {}
    foreach item $leaves {
        set leaf [lindex $item 0]
        if {$leaf ni $before && $leaf ni $loaded} { lappend loaded $leaf }
    }
    return $loaded
}

# Takes the leaves LEAVES out of memory and out of the checked list (after a failed build).
proc ft::DropLeaves {leaves} {
    variable checked
    foreach leaf $leaves {
        if {[cellname list exists $leaf] ne "0"} {
            cellname delete $leaf -noprompt
        }
        dict unset checked $leaf
    }
}
