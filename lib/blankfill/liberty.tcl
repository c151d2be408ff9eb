# Liberty reader and writer

namespace eval ::blankfill::liberty {
    variable kits {
        sky130hd {
            prefix sky130_fd_sc_hd__
            liberty {sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__CORNER.lib}
            lef {sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef}
        }
        sky130hdll {
            prefix sky130_fd_sc_hdll__
            liberty {sky130_fd_sc_hdll nldm sky130_fd_sc_hdll__CORNER.lib.gz}
            lef {sky130_fd_sc_hdll lef sky130_fd_sc_hdll_merged.lef}
        }
    }
    variable corners {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95}

    # kit file text, read once per process
    variable text
    array set text {}
    variable headers
    array set headers {}

    variable table_kinds {cell_rise cell_fall rise_transition fall_transition}
}

# Parsing

# Split Liberty text into tokens, dropping comments and line continuations
proc ::blankfill::liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    if {[string first "/*" $text] >= 0} {
        error "liberty: unterminated comment"
    }
    regsub -all {\\\r?\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    if {"\"" in $tokens} {
        error "liberty: unterminated string"
    }
    return $tokens
}

proc ::blankfill::liberty::unquote {token} {
    if {[string index $token 0] eq "\"" && [string length $token] >= 2} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc ::blankfill::liberty::parse {text} {
    set tokens [tokens $text]
    set position 0
    set tree [parse_statement $tokens position]
    if {[dict get $tree kind] ne "group"} {
        error "liberty: text does not start with a group"
    }
    if {$position < [llength $tokens]} {
        error "liberty: unbalanced braces, text continues after the top group at\
            '[join [lrange $tokens $position [expr {$position + 5}]] " "]'"
    }
    dict unset tree kind
    return $tree
}

# Read one attribute or group starting at the token index in positionVar
proc ::blankfill::liberty::parse_statement {tokens positionVar} {
    upvar 1 $positionVar position
    set count [llength $tokens]
    if {$position >= $count} {
        error "liberty: no group found"
    }
    set name [lindex $tokens $position]
    if {[regexp {^[(){}:;,"]} $name]} {
        error "liberty: expected a name, found '$name' near\
            '[join [lrange $tokens [expr {$position - 4}] [expr {$position + 4}]] " "]'"
    }
    incr position
    set next [lindex $tokens $position]
    incr position

    # simple attribute
    if {$next eq ":"} {
        set words {}
        while {1} {
            if {$position >= $count} {
                error "liberty: attribute $name has no closing ';'"
            }
            set token [lindex $tokens $position]
            incr position
            if {$token eq ";"} {
                break
            }
            if {$token in {"{" "}" "(" ")"}} {
                error "liberty: attribute $name has '$token' in its value"
            }
            lappend words [unquote $token]
        }
        if {[llength $words] == 0} {
            error "liberty: attribute $name has no value"
        }
        return [list kind attribute key $name value [join $words " "]]
    }

    if {$next ne "("} {
        error "liberty: expected ':' or '(' after '$name', found '$next'"
    }

    # argument list
    set arguments {}
    set words {}
    while {1} {
        if {$position >= $count} {
            error "liberty: '$name(' has no closing ')'"
        }
        set token [lindex $tokens $position]
        incr position
        if {$token eq ")"} {
            if {[llength $words] > 0} {
                lappend arguments [join $words " "]
            }
            break
        }
        if {$token eq ","} {
            lappend arguments [join $words " "]
            set words {}
            continue
        }
        if {$token in {"{" "}" "(" ";" ":"}} {
            error "liberty: '$name(' has '$token' in its arguments"
        }
        lappend words [unquote $token]
    }

    # complex attribute
    set next [lindex $tokens $position]
    if {$next ne "\{"} {
        if {$next eq ";"} {
            incr position
        }
        return [list kind attribute key $name value $arguments]
    }

    # group body
    incr position
    set attributes {}
    set groups {}
    while {1} {
        if {$position >= $count} {
            error "liberty: unbalanced braces, group $name ($arguments) is not closed"
        }
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            incr position
            break
        }
        if {$token eq ";"} {
            incr position
            continue
        }
        set item [parse_statement $tokens position]
        if {[dict get $item kind] eq "group"} {
            dict unset item kind
            lappend groups $item
        } else {
            lappend attributes [list [dict get $item key] [dict get $item value]]
        }
    }
    set label [expr {[llength $arguments] == 1 ? [lindex $arguments 0] : $arguments}]
    return [list kind group type $name name $label attributes $attributes groups $groups]
}

# Tree access

proc ::blankfill::liberty::attribute {group key} {
    foreach pair [dict get $group attributes] {
        if {[lindex $pair 0] eq $key} {
            return [lindex $pair 1]
        }
    }
    error "liberty: $key missing from [dict get $group type] [dict get $group name]"
}

proc ::blankfill::liberty::has_attribute {group key} {
    foreach pair [dict get $group attributes] {
        if {[lindex $pair 0] eq $key} {
            return 1
        }
    }
    return 0
}

proc ::blankfill::liberty::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

# Turn a complex attribute such as index_1("1, 2") into a flat list of numbers
proc ::blankfill::liberty::numbers {arguments} {
    set result {}
    foreach item [split [join $arguments ","] ","] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![string is double -strict $item]} {
            error "liberty: '$item' is not a number"
        }
        lappend result [expr {double($item)}]
    }
    return $result
}

proc ::blankfill::liberty::rows {arguments} {
    lmap row $arguments {numbers [list $row]}
}

proc ::blankfill::liberty::number {group key} {
    set value [attribute $group $key]
    if {![string is double -strict $value]} {
        error "liberty: $key of [dict get $group type] [dict get $group name] is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Kit files

proc ::blankfill::liberty::kit_info {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "liberty: unknown kit '$kit' (known: [dict keys $kits])"
    }
    return [dict get $kits $kit]
}

proc ::blankfill::liberty::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "liberty: PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc ::blankfill::liberty::kit_path {kit corner} {
    variable corners
    set info [kit_info $kit]
    if {$corner ni $corners} {
        error "liberty: unknown corner '$corner' for kit $kit (known: $corners)"
    }
    set parts [lmap part [dict get $info liberty] {string map [list CORNER $corner] $part}]
    set path [file join [pdk_root] {*}$parts]
    if {![file isfile $path]} {
        error "liberty: kit $kit corner $corner file $path is missing"
    }
    return $path
}

proc ::blankfill::liberty::full_name {kit cell} {
    set prefix [dict get [kit_info $kit] prefix]
    if {[string match ${prefix}* $cell]} {
        return $cell
    }
    return $prefix$cell
}

# Return the whole kit Liberty text, reading and unzipping it only once
proc ::blankfill::liberty::kit_text {kit corner} {
    variable text
    if {[info exists text($kit,$corner)]} {
        return $text($kit,$corner)
    }
    set path [kit_path $kit $corner]
    set channel [open $path rb]
    try {
        set data [read $channel]
    } finally {
        close $channel
    }
    if {[string match *.gz $path]} {
        if {[catch {zlib gunzip $data} data]} {
            error "liberty: cannot unzip $path: $data"
        }
    }
    set text($kit,$corner) [encoding convertfrom utf-8 $data]
    return $text($kit,$corner)
}

# Return the group text from first to the brace that closes the one at brace
proc ::blankfill::liberty::group_text {text first brace label} {
    set depth 0
    set index $brace
    while {[regexp -start $index -indices {[{}"]|/\*} $text match]} {
        set at [lindex $match 0]
        set token [string range $text $at [lindex $match 1]]
        switch -- $token {
            "\{" {
                incr depth
                set index [expr {$at + 1}]
            }
            "\}" {
                incr depth -1
                set index [expr {$at + 1}]
                if {$depth == 0} {
                    return [string range $text $first $at]
                }
            }
            "\"" {
                set close [string first "\"" $text [expr {$at + 1}]]
                if {$close < 0} {
                    error "liberty: unterminated string in $label"
                }
                set index [expr {$close + 1}]
            }
            default {
                set close [string first "*/" $text [expr {$at + 2}]]
                if {$close < 0} {
                    error "liberty: unterminated comment in $label"
                }
                set index [expr {$close + 2}]
            }
        }
    }
    error "liberty: unbalanced braces, $label is not closed"
}

proc ::blankfill::liberty::kit_header {kit corner} {
    variable headers
    if {[info exists headers($kit,$corner)]} {
        return $headers($kit,$corner)
    }
    set text [kit_text $kit $corner]

    # cut the library attributes ahead of the first cell
    if {![regexp -indices {\n\s*cell\s*\(} $text match]} {
        error "liberty: kit $kit corner $corner has no cell group"
    }
    set library [parse "[string range $text 0 [lindex $match 0]]\n\}"]
    if {[dict get $library type] ne "library"} {
        error "liberty: kit $kit corner $corner does not start with a library group"
    }

    # units and thresholds
    set header [dict create library [dict get $library name]]
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        dict set header $key [attribute $library $key]
    }
    set load [attribute $library capacitive_load_unit]
    if {[llength $load] != 2} {
        error "liberty: capacitive_load_unit of kit $kit is '$load'"
    }
    dict set header capacitive_load_unit [list [format %g [lindex $load 0]] [string tolower [lindex $load 1]]]
    set thresholds {}
    foreach kind {input_threshold output_threshold slew_lower_threshold slew_upper_threshold} {
        foreach edge {rise fall} {
            dict set thresholds ${kind}_pct_$edge [number $library ${kind}_pct_$edge]
        }
    }
    dict set header thresholds $thresholds
    dict set header slew_derate [number $library slew_derate_from_library]
    foreach key {nom_process nom_temperature nom_voltage default_max_transition} {
        dict set header $key [number $library $key]
    }

    # operating conditions and supplies
    set default [attribute $library default_operating_conditions]
    set conditions {}
    foreach group [children $library operating_conditions] {
        if {[dict get $group name] eq $default} {
            set conditions [dict create name $default]
            foreach key {voltage process temperature} {
                dict set conditions $key [number $group $key]
            }
            dict set conditions tree_type [attribute $group tree_type]
        }
    }
    if {$conditions eq ""} {
        error "liberty: kit $kit corner $corner has no operating_conditions group $default"
    }
    dict set header operating_conditions $conditions
    dict set header default_operating_conditions $default
    set supplies {}
    foreach pair [dict get $library attributes] {
        lassign $pair key value
        if {$key eq "voltage_map"} {
            if {[llength $value] != 2 || ![string is double -strict [lindex $value 1]]} {
                error "liberty: voltage_map '$value' in kit $kit"
            }
            lappend supplies [list [lindex $value 0] [expr {double([lindex $value 1])}]]
        }
    }
    if {[llength $supplies] == 0} {
        error "liberty: kit $kit corner $corner has no voltage_map"
    }
    dict set header voltage_map $supplies
    dict set header driver_model [attribute $library driver_model]

    set headers($kit,$corner) $header
    return $header
}

# Cut one cell group out of the kit text and parse it
proc ::blankfill::liberty::kit_cell_tree {kit corner cell} {
    set name [full_name $kit $cell]
    set text [kit_text $kit $corner]
    set pattern "\\ycell\\s*\\(\\s*\"?[regsub -all {\W} $name {\\&}]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $pattern $text match]} {
        error "liberty: cell $name not found in kit $kit corner $corner"
    }
    set first [lindex $match 0]
    set brace [lindex $match 1]
    return [parse [group_text $text $first $brace "cell $name"]]
}

proc ::blankfill::liberty::kit_cell {kit corner cell} {
    variable table_kinds
    set tree [kit_cell_tree $kit $corner $cell]
    set result [dict create area [number $tree area] pins {} tables {}]
    set tables {}
    foreach pin [children $tree pin] {
        set pinName [dict get $pin name]
        set fields {}
        foreach key {direction function} {
            if {[has_attribute $pin $key]} {
                dict set fields $key [attribute $pin $key]
            }
        }
        foreach key {capacitance rise_capacitance fall_capacitance max_capacitance} {
            if {[has_attribute $pin $key]} {
                dict set fields $key [number $pin $key]
            }
        }
        dict set result pins $pinName $fields

        # delay and slew tables
        foreach timing [children $pin timing] {
            set related [attribute $timing related_pin]
            set sense [expr {[has_attribute $timing timing_sense] ? [attribute $timing timing_sense] : ""}]
            set type [expr {[has_attribute $timing timing_type] ? [attribute $timing timing_type] : "combinational"}]
            set when [expr {[has_attribute $timing when] ? [attribute $timing when] : ""}]
            foreach table [dict get $timing groups] {
                set kind [dict get $table type]
                if {$kind ni $table_kinds} {
                    continue
                }
                lappend tables [dict create related_pin $related output $pinName kind $kind \
                    timing_sense $sense timing_type $type when $when \
                    index_1 [numbers [attribute $table index_1]] \
                    index_2 [numbers [attribute $table index_2]] \
                    values [rows [attribute $table values]]]
            }
        }
    }
    dict set result tables $tables
    return $result
}

proc ::blankfill::liberty::merge_index {values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "liberty: index value '$value' is not a number"
        }
    }
    set merged {}
    set start ""
    foreach value [lsort -real $values] {
        if {$start ne "" && abs($value - $start) <= 1e-5 * max(abs($value), abs($start))} {
            lset merged end $value
            continue
        }
        lappend merged $value
        set start $value
    }
    return $merged
}

# Collect the index values of every table below groups of the given types
proc ::blankfill::liberty::collect_index {group inside firstVar secondVar {types {timing internal_power}}} {
    upvar 1 $firstVar first $secondVar second
    if {$inside} {
        foreach pair [dict get $group attributes] {
            lassign $pair key value
            switch -- $key {
                index_1 {lappend first {*}[numbers $value]}
                index_2 {lappend second {*}[numbers $value]}
            }
        }
    }
    set type [dict get $group type]
    set below [expr {$inside || $type in $types}]
    foreach child [dict get $group groups] {
        collect_index $child $below first second $types
    }
}

# The grid is that of the kit's timing tables; the power tables of the hdll
# kit carry load values that differ from them in the seventh digit, so they
# set only max_capacitance, the last load index over all tables.
proc ::blankfill::liberty::kit_grid {kit corner cell} {
    set tree [kit_cell_tree $kit $corner $cell]
    set first {}
    set second {}
    collect_index $tree 0 first second timing
    if {[llength $first] == 0 || [llength $second] == 0} {
        error "liberty: cell [full_name $kit $cell] in kit $kit has no two-axis timing tables"
    }
    set all_first {}
    set all_second {}
    collect_index $tree 0 all_first all_second
    set loads [merge_index $second]
    set largest [lindex [merge_index $all_second] end]
    return [dict create index_1 [merge_index $first] index_2 $loads max_capacitance $largest]
}

proc ::blankfill::liberty::lef_area {kit cell} {
    variable text
    set info [kit_info $kit]
    set name [full_name $kit $cell]
    if {![info exists text($kit,lef)]} {
        set path [file join [pdk_root] {*}[dict get $info lef]]
        if {![file isfile $path]} {
            error "liberty: LEF $path of kit $kit is missing"
        }
        set channel [open $path r]
        set text($kit,lef) [read $channel]
        close $channel
    }
    set lef $text($kit,lef)

    # find SIZE inside the macro
    set escaped [regsub -all {\W} $name {\\&}]
    if {![regexp -indices "\nMACRO\\s+$escaped\\s*\n" $lef match]} {
        error "liberty: cell $name not found in LEF of kit $kit"
    }
    set start [lindex $match 0]
    if {![regexp -start $start -indices "\nEND\\s+$escaped\\s*\n" $lef match]} {
        error "liberty: macro $name in LEF of kit $kit has no END"
    }
    set macro [string range $lef $start [lindex $match 0]]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "liberty: macro $name in LEF of kit $kit has no readable SIZE"
    }
    # Round to 1e-6 um^2 to drop floating-point residue (4.14 x 2.72 would read 11.260800000000001).
    return [expr {round($width * $height * 1e6) / 1e6}]
}

# Writer

# Times of the 0, 50 and 100 % points of a linear ramp for each index
proc ::blankfill::liberty::waveform_values {index_1 derate lower upper} {
    foreach {label value} [list derate $derate lower $lower upper $upper] {
        if {![string is double -strict $value]} {
            error "liberty: waveform $label '$value' is not a number"
        }
    }
    if {$derate <= 0 || $lower < 0 || $upper > 1 || $upper <= $lower} {
        error "liberty: waveform needs derate > 0 and 0 <= lower < upper <= 1,\
            got derate $derate lower $lower upper $upper"
    }
    set rows {}
    foreach transition $index_1 {
        if {![string is double -strict $transition] || $transition < 0} {
            error "liberty: waveform index '$transition' is not a transition"
        }
        set swing [expr {$transition * $derate / ($upper - $lower)}]
        lappend rows [list 0.0 [expr {$swing / 2.0}] $swing]
    }
    return $rows
}

proc ::blankfill::liberty::unit_scale {unit kind} {
    set units [dict create \
        time {1ps 1e-12 10ps 1e-11 100ps 1e-10 1ns 1e-9 1us 1e-6} \
        capacitance {ff 1e-15 pf 1e-12 nf 1e-9}]
    if {$kind eq "capacitance"} {
        lassign $unit factor name
        set name [string tolower $name]
        if {![string is double -strict $factor] || ![dict exists $units capacitance $name]} {
            error "liberty: capacitive_load_unit '$unit' is not supported"
        }
        return [expr {$factor * [dict get $units capacitance $name]}]
    }
    if {![dict exists $units time $unit]} {
        error "liberty: time_unit '$unit' is not supported"
    }
    return [dict get $units time $unit]
}

proc ::blankfill::liberty::quantity {value scale label} {
    if {![string is double -strict $value]} {
        error "liberty: $label '$value' is not a number"
    }
    return [format %.10g [expr {$value / $scale}]]
}

proc ::blankfill::liberty::quoted_list {values} {
    return "\"[join $values ", "]\""
}

proc ::blankfill::liberty::check_table {table label} {
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "liberty: $label has no $key"
        }
    }
    set rows [dict get $table values]
    set columns [llength [dict get $table index_2]]
    if {[llength $rows] != [llength [dict get $table index_1]] || $columns == 0} {
        error "liberty: $label has [llength $rows] rows for [llength [dict get $table index_1]] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "liberty: $label has a row of [llength $row] values for $columns index_2 values"
        }
    }
}

proc ::blankfill::liberty::write {path header cells args} {
    variable table_kinds
    set options [dict create -transitions {}]
    if {[llength $args] % 2} {
        error "liberty: option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "liberty: unknown option '$option' (known: [dict keys $options])"
        }
        dict set options $option $value
    }
    set time [unit_scale [dict get $header time_unit] time]
    set load [unit_scale [dict get $header capacitive_load_unit] capacitance]

    # check tables and gather sizes and transitions
    set sizes {}
    set transitions {}
    foreach cell $cells {
        foreach pin [dict get $cell pins] {
            if {![dict exists $pin timing]} {
                continue
            }
            foreach timing [dict get $pin timing] {
                foreach kind $table_kinds {
                    if {![dict exists $timing $kind]} {
                        continue
                    }
                    set table [dict get $timing $kind]
                    set label "[dict get $cell name] [dict get $pin name] $kind"
                    check_table $table $label
                    set size [llength [dict get $table index_1]]x[llength [dict get $table index_2]]
                    if {$size ni $sizes} {
                        lappend sizes $size
                    }
                    foreach value [dict get $table index_1] {
                        lappend transitions [quantity $value $time "$label index_1"]
                    }
                }
            }
        }
    }
    foreach value [dict get $options -transitions] {
        lappend transitions [quantity $value $time "-transitions"]
    }
    set transitions [merge_index $transitions]

    # library header
    set thresholds [dict get $header thresholds]
    set out {}
    lappend out "library (\"[dict get $header library]\") \{"
    lappend out "    technology (\"cmos\");"
    lappend out "    delay_model : \"table_lookup\";"
    foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit} {
        lappend out "    $key : \"[dict get $header $key]\";"
    }
    lassign [dict get $header capacitive_load_unit] factor unit
    lappend out "    capacitive_load_unit ($factor, \"$unit\");"
    foreach key [lsort [dict keys $thresholds]] {
        lappend out "    $key : [format %.10g [dict get $thresholds $key]];"
    }
    lappend out "    slew_derate_from_library : [format %.10g [dict get $header slew_derate]];"
    foreach key {nom_process nom_temperature nom_voltage} {
        lappend out "    $key : [format %.10g [dict get $header $key]];"
    }
    if {[dict exists $header default_max_transition]} {
        lappend out "    default_max_transition : [format %.10g [dict get $header default_max_transition]];"
    }
    set conditions [dict get $header operating_conditions]
    lappend out "    operating_conditions (\"[dict get $conditions name]\") \{"
    foreach key {process temperature voltage} {
        lappend out "        $key : [format %.10g [dict get $conditions $key]];"
    }
    lappend out "        tree_type : \"[dict get $conditions tree_type]\";"
    lappend out "    \}"
    lappend out "    default_operating_conditions : \"[dict get $header default_operating_conditions]\";"
    set supplies {}
    foreach supply [dict get $header voltage_map] {
        lassign $supply name volts
        lappend supplies $name
        lappend out "    voltage_map (\"$name\", [format %.10g $volts]);"
    }

    # table templates
    foreach size $sizes {
        lassign [split $size x] rows columns
        set first {}
        for {set i 1} {$i <= $rows} {incr i} {lappend first $i}
        set second {}
        for {set i 1} {$i <= $columns} {incr i} {lappend second $i}
        lappend out "    lu_table_template (\"delay_$size\") \{"
        lappend out "        variable_1 : input_net_transition;"
        lappend out "        variable_2 : total_output_net_capacitance;"
        lappend out "        index_1 ([quoted_list $first]);"
        lappend out "        index_2 ([quoted_list $second]);"
        lappend out "    \}"
    }

    # input ramp shared by every cell
    set lower [dict get $thresholds slew_lower_threshold_pct_rise]
    set upper [dict get $thresholds slew_upper_threshold_pct_rise]
    if {$lower != [dict get $thresholds slew_lower_threshold_pct_fall]
            || $upper != [dict get $thresholds slew_upper_threshold_pct_fall]} {
        error "liberty: one ramp waveform cannot serve rise and fall slew thresholds that differ"
    }
    # Name the ramp as driver_model in both libraries, because it replaces the hdll predriver.
    # OpenSTA and Yosys read the attribute without the define() that the kit carries.
    set ramp [expr {[llength $transitions] > 0}]
    if {$ramp} {
        lappend out "    driver_model : \"ramp\";"
        lappend out "    lu_table_template (\"driver_waveform_template\") \{"
        lappend out "        variable_1 : input_net_transition;"
        lappend out "        variable_2 : normalized_voltage;"
        lappend out "        index_1 (\"1, 2\");"
        lappend out "        index_2 (\"1, 2\");"
        lappend out "    \}"
        set rows [waveform_values $transitions [dict get $header slew_derate] \
            [expr {$lower / 100.0}] [expr {$upper / 100.0}]]
        lappend out "    normalized_driver_waveform (\"driver_waveform_template\") \{"
        lappend out "        driver_waveform_name : \"ramp\";"
        lappend out "        index_1 ([quoted_list $transitions]);"
        lappend out "        index_2 (\"0, 0.5, 1\");"
        lappend out [table_values $rows "        "]
        lappend out "    \}"
    }

    foreach cell $cells {
        lappend out {*}[cell_lines $cell $supplies $ramp $time $load]
    }
    lappend out "\}"

    # write through a temporary file
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    try {
        fconfigure $channel -translation lf -encoding utf-8
        puts $channel [join $out \n]
        close $channel
    } on error {message options} {
        catch {close $channel}
        file delete -force $temporary
        return -options $options $message
    }
    file rename -force $temporary $path
    return $path
}

proc ::blankfill::liberty::table_values {rows indent} {
    set lines {}
    foreach row $rows {
        lappend lines [quoted_list [lmap value $row {format %.10g $value}]]
    }
    return "${indent}values ([join $lines ", \\\n$indent        "]);"
}

proc ::blankfill::liberty::cell_lines {cell supplies ramp time load} {
    variable table_kinds
    set name [dict get $cell name]
    set out {}
    lappend out "    cell (\"$name\") \{"
    lappend out "        area : [format %.10g [dict get $cell area]];"
    if {$ramp} {
        lappend out "        driver_waveform_rise : \"ramp\";"
        lappend out "        driver_waveform_fall : \"ramp\";"
    }

    # supply pins
    set types {}
    foreach item [dict get $cell pg_pins] {
        lassign $item pgName type
        dict set types $type $pgName
    }
    foreach item [dict get $cell pg_pins] {
        lassign $item pgName type
        if {$pgName ni $supplies} {
            error "liberty: pg_pin $pgName of cell $name is not in the library voltage_map"
        }
        lappend out "        pg_pin (\"$pgName\") \{"
        lappend out "            pg_type : \"$type\";"
        lappend out "            voltage_name : \"$pgName\";"
        switch -- $type {
            primary_power {
                if {[dict exists $types nwell]} {
                    lappend out "            related_bias_pin : \"[dict get $types nwell]\";"
                }
            }
            primary_ground {
                if {[dict exists $types pwell]} {
                    lappend out "            related_bias_pin : \"[dict get $types pwell]\";"
                }
            }
            nwell - pwell {
                lappend out "            physical_connection : \"device_layer\";"
            }
        }
        lappend out "        \}"
    }

    # signal pins
    foreach pin [dict get $cell pins] {
        set pinName [dict get $pin name]
        set label "cell $name pin $pinName"
        lappend out "        pin (\"$pinName\") \{"
        lappend out "            direction : \"[dict get $pin direction]\";"
        foreach key {capacitance rise_capacitance fall_capacitance max_capacitance} {
            if {[dict exists $pin $key]} {
                lappend out "            $key : [quantity [dict get $pin $key] $load "$label $key"];"
            }
        }
        foreach key {function related_power_pin related_ground_pin} {
            if {[dict exists $pin $key]} {
                lappend out "            $key : \"[dict get $pin $key]\";"
            }
        }
        if {[dict exists $pin timing]} {
            foreach timing [dict get $pin timing] {
                lappend out "            timing () \{"
                lappend out "                related_pin : \"[dict get $timing related_pin]\";"
                foreach key {timing_sense timing_type when sdf_cond} {
                    if {[dict exists $timing $key]} {
                        lappend out "                $key : \"[dict get $timing $key]\";"
                    }
                }
                foreach kind $table_kinds {
                    if {![dict exists $timing $kind]} {
                        continue
                    }
                    set table [dict get $timing $kind]
                    set first [lmap value [dict get $table index_1] {quantity $value $time "$label index_1"}]
                    set second [lmap value [dict get $table index_2] {quantity $value $load "$label index_2"}]
                    set rows [lmap row [dict get $table values] {
                        lmap value $row {quantity $value $time "$label $kind"}
                    }]
                    lappend out "                $kind (\"delay_[llength $first]x[llength $second]\") \{"
                    lappend out "                    index_1 ([quoted_list $first]);"
                    lappend out "                    index_2 ([quoted_list $second]);"
                    lappend out [table_values $rows "                    "]
                    lappend out "                \}"
                }
                lappend out "            \}"
            }
        }
        lappend out "        \}"
    }
    lappend out "    \}"
    return $out
}

# Reasons why a group edge stays out of the library
proc ::blankfill::liberty::group_misses {group} {
    if {[dict exists $group failure]} {
        return [list [dict get $group failure]]
    }
    set reasons {}
    set verification [dict get $group verification]
    set worst [dict get $verification worst]
    if {[dict get $worst tolerance] > 1.0} {
        lappend reasons [format "worst held-out %s error %.2f tolerance units (%.1f %%, %.2f ps written against %.2f ps at %.4g ns, %.4g pF)" \
            [dict get $worst kind] [dict get $worst tolerance] \
            [expr {100.0 * abs([dict get $worst written] - [dict get $worst direct]) / max(abs([dict get $worst direct]), 1e-15)}] \
            [expr {1e12 * [dict get $worst written]}] [expr {1e12 * [dict get $worst direct]}] \
            [expr {1e9 * [dict get $worst transition]}] [expr {1e12 * [dict get $worst load]}]]
    }
    if {[llength [dict get $verification failed]]} {
        lappend reasons "[llength [dict get $verification failed]] verification points could not be simulated"
    }
    foreach entry [dict get $verification calibration] {
        lassign $entry i j error
        if {$error > 1.0} {
            lappend reasons [format "calibration point at %.4g ns, %.4g pF misses its slowest side state by %.2f tolerance units" \
                [expr {1e9 * [lindex [dict get $group index_1] $i]}] [expr {1e12 * [lindex [dict get $group index_2] $j]}] $error]
        }
    }
    if {[dict get $group trust model_miss]} {
        lappend reasons "model miss: [join [dict get $group trust reasons] {, }]"
    }
    # name where the chord misses most, as the centre check found it
    set where ""
    if {[dict exists $group centre] && [llength [dict get $group centre]] == 3} {
        lassign [dict get $group centre] transition load excess
        set where [format " (largest chord excess %.2f times the bound at %.4g ns, %.4g pF)" $excess [expr {1e9 * $transition}] [expr {1e12 * $load}]]
    }
    if {[dict exists $group stalled] && [dict get $group stalled]} {
        lappend reasons "interpolation misses 1 % or 0.4 ps and three passes of refinement left the largest chord excess above half of its value, as a step or a bend narrower than the grid's intervals does$where"
    } elseif {[dict get $group short]} {
        lappend reasons "interpolation still misses 1 % or 0.4 ps at 24 index values on an axis$where"
    }
    set interpolation [dict get $verification interpolation]

    # give the measured error of a group edge left out for other reasons
    if {[llength $reasons] && [dict get $worst tolerance] <= 1.0 && [dict exists $worst kind]} {
        lappend reasons [format "worst held-out %s error %.2f tolerance units, within tolerance" [dict get $worst kind] [dict get $worst tolerance]]
    }
    if {$interpolation eq ""} {
        # A short table's centre is never simulated, because the table is left out anyway.
        if {![dict get $group short]} {
            lappend reasons "the interval centre that checks the interpolation could not be simulated"
        }
    } elseif {[dict get $interpolation error] > 1.0} {
        lappend reasons [format "interpolation between grid points misses by %.2f tolerance units at %.4g ns, %.4g pF" \
            [dict get $interpolation error] [expr {1e9 * [dict get $interpolation transition]}] [expr {1e12 * [dict get $interpolation load]}]]
    }
    return $reasons
}

# Liberty cell and misses of one characterised cell
# A group is written when it is no model miss, every point that verification simulated
# passes, the interpolation check passes and refinement was not short.
proc ::blankfill::liberty::assemble {result} {
    set name [dict get $result cell]
    set corner [dict get $result corner]
    set misses {}

    # decide which groups are kept
    set kept [dict create]
    set left [dict create]
    foreach group [dict get $result groups] {
        set key "[dict get $group pin]-[dict get $group output]/[dict get $group sense]"
        set reasons [group_misses $group]
        if {[llength $reasons]} {
            lappend misses [list "$name/$corner/[dict get $group name]" [join $reasons "; "]]
            dict lappend left $key [dict get $group edge]
        }
        dict lappend kept $key $group
    }

    # name each edge that is left out only because another edge of its group misses
    dict for {key groups} $kept {
        if {![dict exists $left $key]} {
            continue
        }
        foreach group $groups {
            if {[dict get $group edge] in [dict get $left $key]} {
                continue
            }
            lappend misses [list "$name/$corner/[dict get $group name]" [format \
                "left out with its group, whose %s edge misses; worst held-out error %.2f tolerance units" \
                [join [dict get $left $key] " and "] [dict get $group verification worst tolerance]]]
        }
    }

    # check pin capacitance
    set pin_ok 1
    dict for {pin edges} [dict get $result pins] {
        dict for {edge figures} $edges {
            if {[dict exists $figures failed]} {
                lappend misses [list "$name/$corner/$pin/capacitance/$edge" [dict get $figures failed]]
                set pin_ok 0
            } elseif {abs([dict get $figures written]) > 0.10 || abs([dict get $figures worst]) > 0.10} {
                lappend misses [list "$name/$corner/$pin/capacitance/$edge" [::blankfill::verify::pin_text $figures]]
                set pin_ok 0
            }
        }
    }

    # build pins
    set pins {}
    foreach input [dict get $result inputs] {
        set pin [dict create name $input direction input related_power_pin VPWR related_ground_pin VGND]
        if {[dict exists $result pins $input rise predicted] && [dict exists $result pins $input fall predicted]} {
            set rise [dict get $result pins $input rise predicted]
            set fall [dict get $result pins $input fall predicted]
            dict set pin rise_capacitance $rise
            dict set pin fall_capacitance $fall
            dict set pin capacitance [expr {0.5 * ($rise + $fall)}]
        }
        lappend pins $pin
    }
    foreach output [dict get $result outputs] {
        set timings {}
        dict for {key groups} $kept {
            if {[dict exists $left $key]} {
                continue
            }
            set first [lindex $groups 0]
            if {[dict get $first output] ne $output} {
                continue
            }
            set timing [dict create related_pin [dict get $first pin] timing_sense [dict get $first sense] timing_type combinational]
            set other [expr {[dict get $first sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
            if {[dict exists $kept "[dict get $first pin]-$output/$other"]} {
                lassign [condition [dict get $result inputs] [dict get $result function $output] [dict get $first pin] \
                    [dict get $first sense]] when sdf_cond
                dict set timing when $when
                dict set timing sdf_cond $sdf_cond
            }
            foreach group $groups {
                set edge [dict get $group edge]
                set axes [dict create index_1 [dict get $group index_1] index_2 [dict get $group index_2]]
                dict set timing cell_$edge [dict merge $axes [dict create values [dict get $group delays]]]
                dict set timing ${edge}_transition [dict merge $axes [dict create values [dict get $group slews]]]
            }
            lappend timings $timing
        }
        lappend pins [dict create name $output direction output function [dict get $result function $output] \
            max_capacitance [dict get $result max_capacitance] related_power_pin VPWR related_ground_pin VGND timing $timings]
    }

    set kit [dict get $result kit]
    set cell [dict create name $name area [lef_area $kit $name] \
        pg_pins {{VGND primary_ground} {VNB pwell} {VPB nwell} {VPWR primary_power}} pins $pins]
    # A cell whose timing groups all missed is still written with its pins and
    # function, because each group left out is listed by name.
    set present $pin_ok
    return [list $cell $present $misses]
}

# Side condition of one sense of a pin that is unate in neither sense, as {when sdf_cond}
# Both timing groups of such a pin go to the same output, so SDF can only tell them
# apart by condition: write_sdf otherwise writes two IOPATH lines for one pin pair and
# read_sdf keeps the second.
proc ::blankfill::liberty::condition {inputs function pin sense} {
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set minterms {}
    set code 0
    foreach side [::blankfill::logic::vectors $others] {
        set low [::blankfill::logic::expr_value $function [dict replace $side $pin 0]]
        set high [::blankfill::logic::expr_value $function [dict replace $side $pin 1]]
        if {$low != $high && ($high == 1) == ($sense eq "positive_unate")} {
            lappend minterms $code
        }
        incr code
    }
    if {![llength $minterms]} {
        error "liberty: $pin is never $sense in \"$function\""
    }
    set when [::blankfill::logic::minimise $others $minterms]
    set terms {}
    foreach term [split [string map {( "" ) ""} $when] |] {
        set literals {}
        foreach literal [split [string trim $term] &] {
            set literal [string trim $literal]
            if {[string index $literal 0] eq "!"} {
                lappend literals "[string range $literal 1 end] == 1'b0"
            } else {
                lappend literals "$literal == 1'b1"
            }
        }
        lappend terms [join $literals " && "]
    }
    return [list $when [join $terms " || "]]
}

# Write the library of one kit and corner
proc ::blankfill::liberty::write_library {kit corner results path} {
    set cells {}
    set misses {}
    set absent {}
    foreach result $results {
        lassign [assemble $result] cell present cell_misses
        lappend misses {*}$cell_misses
        if {$present} {
            lappend cells $cell
        } else {
            lappend absent [dict get $result cell]
        }
    }
    set header [kit_header $kit $corner]
    if {[llength $cells]} {
        write $path $header $cells
    } else {
        file delete -force $path
    }
    return [list $misses $absent]
}
