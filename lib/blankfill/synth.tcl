# Gate mapping with Yosys

namespace eval ::blankfill::synth {
    # ABC gates, as Yosys names them, with their pins and functions
    variable gates {
        NOT  {cell $_NOT_  inputs {A}       function {!A}}
        NAND {cell $_NAND_ inputs {A B}     function {!(A&B)}}
        XOR  {cell $_XOR_  inputs {A B}     function {A^B}}
        MUX  {cell $_MUX_  inputs {A B S}   function {(A&!S) | (B&S)}}
        AOI3 {cell $_AOI3_ inputs {A B C}   function {!((A&B) | C)}}
        OAI4 {cell $_OAI4_ inputs {A B C D} function {!((A|B) & (C|D))}}
    }

    # Among cells that match a gate with the same number of inputs, one whose
    # base name starts with the gate's family is taken first.
    variable families {NOT inv NAND nand XOR xor MUX mux AOI3 a21oi OAI4 o22ai}

    variable max_inputs 6
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc ::blankfill::synth::root {} {
    variable home
    if {[info exists ::blankfill::root]} {
        return $::blankfill::root
    }
    return $home
}

# Truth table of a function, with the first input as the top bit of the row
proc ::blankfill::synth::truth {function inputs} {
    return [lmap vector [::blankfill::logic::vectors $inputs] {::blankfill::logic::expr_value $function $vector}]
}

proc ::blankfill::synth::read_library {path} {
    if {![file isfile $path]} {
        error "no Liberty file $path"
    }
    return [::blankfill::liberty::parse [::blankfill::util::read_file $path]]
}

# Single-output combinational cells of a parsed library
proc ::blankfill::synth::cells {tree} {
    variable max_inputs

    set found {}
    foreach cell [::blankfill::liberty::children $tree cell] {
        set name [dict get $cell name]

        # skip cells that are not plain logic
        if {[::blankfill::liberty::has_attribute $cell dont_use]
                && [::blankfill::liberty::attribute $cell dont_use] eq "true"} {
            continue
        }
        set stored 0
        foreach type {ff latch statetable bus bundle} {
            incr stored [llength [::blankfill::liberty::children $cell $type]]
        }
        if {$stored} {
            continue
        }

        # sort the pins
        set inputs {}
        set outputs {}
        set plain 1
        foreach pin [::blankfill::liberty::children $cell pin] {
            if {[llength [dict get $pin name]] != 1
                    || ![::blankfill::liberty::has_attribute $pin direction]} {
                set plain 0
                break
            }
            switch -- [::blankfill::liberty::attribute $pin direction] {
                input {lappend inputs [dict get $pin name]}
                output {lappend outputs $pin}
                default {set plain 0}
            }
        }
        if {!$plain || [llength $outputs] != 1 || [llength $inputs] > $max_inputs} {
            continue
        }
        set output [lindex $outputs 0]
        if {![::blankfill::liberty::has_attribute $output function]} {
            continue
        }
        set function [::blankfill::liberty::attribute $output function]

        # A function of a pin that is not an input, such as an internal state, is left out.
        set strangers 0
        foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
            if {$word ni $inputs} {
                incr strangers
            }
        }
        if {$strangers} {
            continue
        }
        if {[catch {truth $function $inputs} table]} {
            error "cell $name: $table"
        }
        lappend found [dict create name $name inputs $inputs output [dict get $output name] \
            function $function table $table]
    }
    return $found
}

# Ordered picks of take items from a list
proc ::blankfill::synth::arrangements {items take} {
    if {$take == 0} {
        return {{}}
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -exact -not $items $item]
        foreach tail [arrangements $rest [expr {$take - 1}]] {
            lappend result [list $item {*}$tail]
        }
    }
    return $result
}

# First binding of a gate onto a cell, one value per cell input: a gate pin, 0 or 1
# Every gate pin drives exactly one cell input and the other inputs are tied.
# An empty list means that no binding gives the gate's truth table.
proc ::blankfill::synth::binding {inputs table cell} {
    set count [llength $inputs]
    set width [llength [dict get $cell inputs]]
    set cell_table [dict get $cell table]
    set spare [expr {$width - $count}]
    if {$spare < 0} {
        return {}
    }
    foreach positions [arrangements [::blankfill::util::range $width] $count] {
        for {set ties 0} {$ties < (1 << $spare)} {incr ties} {

            # place the gate pins, then the ties in the order of the free inputs
            set values [lrepeat $width {}]
            foreach pin $inputs position $positions {
                lset values $position $pin
            }
            set tie 0
            for {set position 0} {$position < $width} {incr position} {
                if {[lindex $values $position] eq ""} {
                    lset values $position [expr {($ties >> ($spare - 1 - $tie)) & 1}]
                    incr tie
                }
            }

            # compare every row of the gate
            set same 1
            for {set row 0} {$row < (1 << $count)} {incr row} {
                set index 0
                for {set position 0} {$position < $width} {incr position} {
                    set value [lindex $values $position]
                    if {$value ni {0 1}} {
                        set value [expr {($row >> ($count - 1 - [lsearch -exact $inputs $value])) & 1}]
                    }
                    set index [expr {($index << 1) | $value}]
                }
                if {[lindex $cell_table $index] != [lindex $table $row]} {
                    set same 0
                    break
                }
            }
            if {$same} {
                return $values
            }
        }
    }
    return {}
}

# Library cell for each ABC gate, with its pin connections
proc ::blankfill::synth::choose {tree} {
    variable gates
    variable families

    set library [dict get $tree name]
    set cells [cells $tree]
    set chosen {}
    dict for {gate spec} $gates {
        set inputs [dict get $spec inputs]
        set table [truth [dict get $spec function] $inputs]

        # collect every matching cell
        set candidates {}
        foreach cell $cells {
            set values [binding $inputs $table $cell]
            if {![llength $values]} {
                continue
            }
            set base [regsub {^.*__} [dict get $cell name] ""]
            set family [expr {[string match [dict get $families $gate]* $base] ? 0 : 1}]
            lappend candidates [list [llength [dict get $cell inputs]] $family [dict get $cell name] $cell $values]
        }
        if {![llength $candidates]} {
            error "library $library has no cell for the ABC gate $gate (Y = [dict get $spec function])"
        }

        # fewest inputs, then family, then name
        set candidates [lsort -dictionary -index 2 $candidates]
        set candidates [lsort -integer -index 1 $candidates]
        set candidates [lsort -integer -index 0 $candidates]
        lassign [lindex $candidates 0] - - name cell values

        set connections {}
        foreach pin [dict get $cell inputs] value $values {
            if {$value in {0 1}} {
                set value 1'b$value
            }
            lappend connections $pin $value
        }
        lappend connections [dict get $cell output] Y
        dict set chosen $gate [dict create cell $name connections $connections]
    }
    return $chosen
}

# Yosys techmap text that puts library cells in place of the ABC gates
proc ::blankfill::synth::techmap_text {tree} {
    variable gates

    set lines [list "// [dict get $tree name] cells for the ABC gates"]
    dict for {gate choice} [choose $tree] {
        set name [dict get $choice cell]
        foreach word [list $name {*}[dict keys [dict get $choice connections]]] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $word]} {
                error "cell $name: \"$word\" is not a plain Verilog name"
            }
        }
        set ports [lmap pin [dict get $gates $gate inputs] {string cat "input " $pin}]
        lappend ports "output Y"
        set pins [lmap {pin value} [dict get $choice connections] {string cat . $pin ( $value )}]

        lappend lines "module \\[dict get $gates $gate cell] ([join $ports {, }]);"
        lappend lines "  $name _TECHMAP_REPLACE_ ([join $pins {, }]);"
        lappend lines endmodule
    }
    return [join $lines \n]\n
}

proc ::blankfill::synth::techmap {liberty} {
    return [techmap_text [read_library $liberty]]
}

# Library cells picked for the ABC gates
proc ::blankfill::synth::gate_cells {liberty} {
    set names {}
    dict for {gate choice} [choose [read_library $liberty]] {
        dict set names $gate [dict get $choice cell]
    }
    return $names
}

# Cell counts of a stored Yosys stat report
proc ::blankfill::synth::counts {text cells} {
    set lines [split $text \n]
    set starts [lsearch -all -regexp $lines {^\s*\d+\s+cells\s*$}]
    if {![llength $starts]} {
        error "stat report has no line with the number of cells"
    } elseif {[llength $starts] > 1} {
        error "stat report holds [llength $starts] modules, expected one flat module"
    }
    set start [lindex $starts 0]
    regexp {\d+} [lindex $lines $start] total

    # read the rows below the total, up to a blank line
    set counts {}
    set sum 0
    set number [expr {$start + 1}]
    foreach line [lrange $lines $start+1 end] {
        incr number
        if {[string trim $line] eq ""} {
            break
        }
        if {![regexp {^\s+(\d+)\s+(\S+)\s*$} $line -> count cell]} {
            error "stat line $number is garbled: \"[string trim $line]\""
        }
        if {$cell ni $cells} {
            error "stat line $number counts $cell, which is not a cell of the library"
        }
        if {[dict exists $counts $cell]} {
            error "stat line $number counts $cell a second time"
        }
        dict set counts $cell [scan $count %d]
        incr sum [dict get $counts $cell]
    }
    if {$sum != $total} {
        error "stat rows add up to $sum cells, but the report gives $total"
    }
    return $counts
}

# Expected cells that the mapping left unused
proc ::blankfill::synth::check_used {counts expected} {
    set unused {}
    foreach cell $expected {
        if {![dict exists $counts $cell] || [dict get $counts $cell] < 1} {
            lappend unused $cell
        }
    }
    return $unused
}

proc ::blankfill::synth::require_used {counts expected} {
    set unused [check_used $counts $expected]
    if {[llength $unused] == 1} {
        error "the mapping used no $unused"
    } elseif {[llength $unused]} {
        error "the mapping used none of [join $unused {, }]"
    }
}

# Last lines of a log, or of the given text when there is no log
proc ::blankfill::synth::log_end {path text} {
    if {[file isfile $path]} {
        set text [::blankfill::util::read_file $path]
    }
    set lines [split [string trimright $text \n] \n]
    return [join [lrange $lines end-11 end] \n]
}

# Map a design onto a library with Yosys and ABC
proc ::blankfill::synth::map {design top liberty folder} {
    foreach {label path} [list design $design Liberty $liberty] {
        if {![file isfile $path]} {
            error "no $label file $path"
        }
    }
    set design [file normalize $design]
    set liberty [file normalize $liberty]
    set folder [file normalize $folder]
    foreach path [list $design $liberty $folder] {
        if {[regexp {["\n]} $path]} {
            error "path $path has a quote or a line break, which a Yosys script cannot hold"
        }
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} {
        error "top module name \"$top\" is not a plain Verilog name"
    }
    set yosys [auto_execok yosys]
    if {$yosys eq ""} {
        error "yosys is not on the PATH"
    }

    # write the techmap and the script
    file mkdir $folder
    set tree [read_library $liberty]
    set techmap [file join $folder map.v]
    set script [file join $folder map.ys]
    set stat [file join $folder stat.txt]
    set netlist [file join $folder netlist.v]
    set log [file join $folder yosys.log]
    ::blankfill::util::write_file $techmap [techmap_text $tree]
    set values [dict create DESIGN $design TOP $top TECHMAP $techmap LIBERTY $liberty STAT $stat NETLIST $netlist]
    ::blankfill::util::write_file $script [::blankfill::deck::fill [file join [root] synth map.ys] $values]

    # run yosys
    file delete $stat $netlist $log
    if {[catch {exec {*}$yosys -q -l $log -s $script 2>@1} output]} {
        error "yosys failed to map $design onto $liberty, the end of $log:\n[log_end $log $output]"
    }
    foreach path [list $stat $netlist] {
        if {![file isfile $path]} {
            error "yosys wrote no [file tail $path] for $design, the end of $log:\n[log_end $log $output]"
        }
    }

    set names [lmap cell [::blankfill::liberty::children $tree cell] {dict get $cell name}]
    return [dict create netlist $netlist cells [counts [::blankfill::util::read_file $stat] $names]]
}

# Map synth/blend.v and require every gate cell in the netlist
proc ::blankfill::synth::blend {liberty folder} {
    set result [map [file join [root] synth blend.v] blend $liberty $folder]
    require_used [dict get $result cells] [lsort -unique [dict values [gate_cells $liberty]]]
    return $result
}
