source [file join [file dirname [file normalize [info script]]] common.tcl]
use util liberty logic


set cases [file join $::root tests cases]
# scratch files under the ignored build folder
set scratch [file join $::root build tests liberty-[pid]]
file mkdir $scratch

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc close_to {a b {relative 1e-9}} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b), 1e-30)}
}

proc find_group {group type {name ""}} {
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [dict get $child name] eq $name)} {
            return $child
        }
    }
    error "no $type $name below [dict get $group type] [dict get $group name]"
}

# Build a 3x3 SI table whose entries are 11, 12, ... ps from the start value on
proc test_table {start} {
    set rows {}
    set value $start
    foreach i {0 1 2} {
        set row {}
        foreach j {0 1 2} {
            lappend row [expr {$value * 1e-12}]
            incr value
        }
        lappend rows $row
    }
    return [list index_1 {1e-11 1e-10 1e-9} index_2 {5e-16 1e-14 1e-13} values $rows]
}

set supplyPins {{VGND primary_ground} {VNB pwell} {VPB nwell} {VPWR primary_power}}

proc test_inverter {{name blankfill_inv}} {
    set timing [list related_pin A timing_sense negative_unate timing_type combinational \
        cell_rise [test_table 12] cell_fall [test_table 21] \
        rise_transition [test_table 30] fall_transition [test_table 39]]
    set input {name A direction input capacitance 1.7e-15 rise_capacitance 1.8e-15
        fall_capacitance 1.6e-15 related_power_pin VPWR related_ground_pin VGND}
    set output [list name Y direction output function "(!A)" max_capacitance 1e-13 \
        related_power_pin VPWR related_ground_pin VGND timing [list $timing]]
    return [list name $name area 11.2608 pg_pins $::supplyPins pins [list $input $output]]
}

# Run OpenSTA on a library and return the lines that warn or fail
proc sta_complaints {path} {
    set script [file join $::scratch sta-[file rootname [file tail $path]].tcl]
    set channel [open $script w]
    puts $channel "read_liberty $path"
    puts $channel "puts \"blankfill cells \[llength \[get_lib_cells */*\]\]\""
    close $channel
    set output [exec sta -no_init -exit $script 2>@1]
    set complaints [lsearch -all -inline -regexp -nocase [split $output \n] {\y(warning|error)}]
    if {![regexp {blankfill cells ([1-9][0-9]*)} $output]} {
        lappend complaints "OpenSTA loaded no cell"
    }
    return $complaints
}

proc yosys_complaints {path} {
    set output [exec yosys -p "read_liberty -lib $path" 2>@1]
    set complaints [lsearch -all -inline -regexp -nocase [split $output \n] {\y(warning|error)}]
    if {![regexp {Imported [1-9][0-9]* cell types} $output]} {
        lappend complaints "Yosys imported no cell"
    }
    return $complaints
}

# Times at which a written waveform reaches a fraction of the swing
proc waveform_time {index_2 row fraction} {
    for {set i 1} {$i < [llength $index_2]} {incr i} {
        set v0 [lindex $index_2 [expr {$i - 1}]]
        set v1 [lindex $index_2 $i]
        if {$fraction >= $v0 && $fraction <= $v1} {
            set t0 [lindex $row [expr {$i - 1}]]
            set t1 [lindex $row $i]
            return [expr {$t0 + ($fraction - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    error "fraction $fraction outside the waveform"
}

# Every kit index value must appear among the written waveform indices
proc merge_index_contains {written wanted} {
    foreach value $wanted {
        set found 0
        foreach candidate $written {
            if {[close_to $candidate $value]} {
                set found 1
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

# Parser

test liberty-parse-1 {parse reads groups, simple and complex attributes of a small library} -body {
    set tree [::blankfill::liberty::parse [read_case liberty_small.lib]]
    set cell [find_group $tree cell demo_inv]
    list [dict get $tree type] [dict get $tree name] \
        [::blankfill::liberty::attribute $tree time_unit] \
        [::blankfill::liberty::attribute $tree capacitive_load_unit] \
        [::blankfill::liberty::attribute $tree define] \
        [::blankfill::liberty::attribute $tree slew_upper_threshold_pct_rise] \
        [::blankfill::liberty::attribute $tree default_wire_load] \
        [::blankfill::liberty::attribute $cell area] \
        [llength [dict get $cell groups]]
} -result {library demo_lib 1ns {1.0000000000 pf} {driver_model library string} 80.00000000 Small 3.7536 2}

test liberty-parse-2 {parse keeps every voltage_map entry in order} -body {
    set tree [::blankfill::liberty::parse [read_case liberty_small.lib]]
    lmap pair [dict get $tree attributes] {
        if {[lindex $pair 0] ne "voltage_map"} continue
        lindex $pair 1
    }
} -result {{VPWR 1.8000000000} {VGND 0.0000000000}}

test liberty-parse-3 {parse joins continued index and values lines into numbers} -body {
    set tree [::blankfill::liberty::parse [read_case liberty_small.lib]]
    set pin [find_group [find_group $tree cell demo_inv] pin Y]
    set table [find_group [find_group $pin timing] cell_rise]
    list [::blankfill::liberty::attribute $pin function] \
        [::blankfill::liberty::numbers [::blankfill::liberty::attribute $table index_1]] \
        [::blankfill::liberty::numbers [::blankfill::liberty::attribute $table index_2]] \
        [::blankfill::liberty::rows [::blankfill::liberty::attribute $table values]]
} -result {{(!A&!B) | C} {0.01 0.15} {0.0005 0.0012 0.048} {{0.011 0.012 0.013} {-0.021 0.022 0.023}}}

test liberty-parse-4 {parse fails on a group that is never closed} -body {
    ::blankfill::liberty::parse [read_case liberty_unclosed.lib]
} -returnCodes error -match glob -result {*unbalanced braces*}

test liberty-parse-5 {parse fails on an extra closing brace} -body {
    ::blankfill::liberty::parse [read_case liberty_extra_brace.lib]
} -returnCodes error -match glob -result {*unbalanced braces*}

test liberty-parse-6 {parse fails on an attribute without its semicolon} -body {
    ::blankfill::liberty::parse [read_case liberty_no_semicolon.lib]
} -returnCodes error -match glob -result {*time_unit*}

test liberty-parse-7 {parse fails on an unterminated comment} -body {
    ::blankfill::liberty::parse "library (x) \{ /* open comment \}"
} -returnCodes error -match glob -result {*unterminated comment*}

test liberty-parse-8 {parse fails on an unterminated string} -body {
    ::blankfill::liberty::parse "library (x) \{ time_unit : \"1ns; \}"
} -returnCodes error -match glob -result {*unterminated string*}

test liberty-parse-9 {parse fails on empty text} -body {
    ::blankfill::liberty::parse "  /* nothing */ "
} -returnCodes error -match glob -result {*no group*}

test liberty-parse-10 {numbers fails on a value that is not a number} -body {
    ::blankfill::liberty::numbers {{0.01, 0.0x2}}
} -returnCodes error -match glob -result {*0.0x2*}

# Kit lookups

test liberty-kit-1 {kit_header fails naming an unknown kit} -body {
    ::blankfill::liberty::kit_header nokit tt_025C_1v80
} -returnCodes error -match glob -result {*nokit*}

test liberty-kit-2 {kit_cell, kit_grid and lef_area fail naming an unknown kit} -body {
    set messages {}
    foreach command {
        {::blankfill::liberty::kit_cell nokit tt_025C_1v80 inv_8}
        {::blankfill::liberty::kit_grid nokit tt_025C_1v80 inv_8}
        {::blankfill::liberty::lef_area nokit inv_8}
    } {
        lappend messages [expr {[catch $command message] && [string match *nokit* $message]}]
    }
    set messages
} -result {1 1 1}

test liberty-kit-3 {kit_header fails naming a corner outside the three} -body {
    ::blankfill::liberty::kit_header sky130hd tt_100C_1v80
} -returnCodes error -match glob -result {*tt_100C_1v80*}

test liberty-kit-4 {kit_header fails naming a corner file that is missing} -setup {
    set savedRoot $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch empty-pdk]
} -body {
    ::blankfill::liberty::kit_header sky130hdll ff_100C_1v95
} -cleanup {
    set ::env(PDK_ROOT) $savedRoot
} -returnCodes error -match glob -result {*ff_100C_1v95*missing*}

test liberty-kit-5 {kit_header of hd tt reads the kit units, thresholds, derate 1.0 and driver_model ramp} -body {
    set header [::blankfill::liberty::kit_header sky130hd tt_025C_1v80]
    list [dict get $header library] [dict get $header time_unit] [dict get $header capacitive_load_unit] \
        [dict get $header slew_derate] [dict get $header driver_model] \
        [dict get $header thresholds slew_lower_threshold_pct_rise] \
        [dict get $header thresholds slew_upper_threshold_pct_fall] \
        [dict get $header operating_conditions] [dict get $header default_max_transition]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1ns {1 pf} 1.0 ramp 20.0 80.0 {name tt_025C_1v80 voltage 1.8 process 1.0 temperature 25.0 tree_type balanced_tree} 1.5}

test liberty-kit-6 {kit_header of hdll tt reads derate 0.75 and driver_model snps_predriver from the gzipped kit} -body {
    set header [::blankfill::liberty::kit_header sky130hdll tt_025C_1v80]
    list [dict get $header library] [dict get $header slew_derate] [dict get $header driver_model] \
        [dict get $header voltage_map]
} -result {sky130_fd_sc_hdll__tt_025C_1v80 0.75 snps_predriver {{VPWR 1.8} {VGND 0.0} {VNB 0.0} {VPB 1.8}}}

test liberty-kit-7 {kit_header of hd ss reads the ss operating conditions} -body {
    set header [::blankfill::liberty::kit_header sky130hd ss_n40C_1v44]
    list [dict get $header default_operating_conditions] [dict get $header nom_voltage] [dict get $header nom_temperature]
} -result {ss_n40C_1v44 1.44 -40.0}

test liberty-kit-8 {kit_cell fails naming a cell that is not in the kit} -body {
    ::blankfill::liberty::kit_cell sky130hd tt_025C_1v80 inv_99
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_99*}

test liberty-kit-9 {kit_grid fails naming a cell that is not in the kit} -body {
    ::blankfill::liberty::kit_grid sky130hdll tt_025C_1v80 inv_99
} -returnCodes error -match glob -result {*sky130_fd_sc_hdll__inv_99*}

test liberty-kit-10 {lef_area fails naming a cell that is not in the LEF} -body {
    ::blankfill::liberty::lef_area sky130hd inv_99
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_99*}

test liberty-kit-11 {kit_cell of hd inv_8 gives area, pin capacitance and the four tables in ns and pF} -body {
    set cell [::blankfill::liberty::kit_cell sky130hd tt_025C_1v80 inv_8]
    set fall [lsearch -inline -index 5 [lmap table [dict get $cell tables] {
        list [dict get $table related_pin] [dict get $table output] [dict get $table timing_sense] \
            [lindex [dict get $table values] 0 0] [lindex [dict get $table index_2] end] [dict get $table kind]
    }] cell_fall]
    list [dict get $cell area] [dict get $cell pins A capacitance] [dict get $cell pins Y function] \
        [lsort [lmap table [dict get $cell tables] {dict get $table kind}]] $fall
} -result {11.2608 0.017653 (!A) {cell_fall cell_rise fall_transition rise_transition} {A Y negative_unate 0.0123297 1.03547 cell_fall}}

test liberty-kit-12 {kit_cell accepts the full kit cell name as well as the short one} -body {
    expr {[::blankfill::liberty::kit_cell sky130hdll tt_025C_1v80 sky130_fd_sc_hdll__inv_8]
        eq [::blankfill::liberty::kit_cell sky130hdll tt_025C_1v80 inv_8]}
} -result 1

# Grids

test liberty-grid-1 {max_capacitance of hd inv_8 is 1.0354710 pF} -body {
    dict get [::blankfill::liberty::kit_grid sky130hd tt_025C_1v80 inv_8] max_capacitance
} -result 1.035471

test liberty-grid-2 {max_capacitance of hdll inv_8 is 0.711374 pF} -body {
    dict get [::blankfill::liberty::kit_grid sky130hdll tt_025C_1v80 inv_8] max_capacitance
} -result 0.711374

test liberty-grid-3 {max_capacitance of hdll a21oi_1 is 0.0487618 pF, not the hd value} -body {
    dict get [::blankfill::liberty::kit_grid sky130hdll tt_025C_1v80 a21oi_1] max_capacitance
} -result 0.0487618

test liberty-grid-4 {hd inv_8 transition axis is the seven values of the timing tables} -body {
    dict get [::blankfill::liberty::kit_grid sky130hd tt_025C_1v80 inv_8] index_1
} -result {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}

test liberty-grid-5 {hdll inv_8 load axis takes the timing tables only: seven loads, no 0.001676839 beside 0.0016768} -body {
    dict get [::blankfill::liberty::kit_grid sky130hdll tt_025C_1v80 inv_8] index_2
} -result {0.0005 0.0016768 0.0056236 0.0188597 0.0632492 0.212118 0.711374}

test liberty-merge-1 {merge_index takes 1.000009 and 1.0 as one value, keeping the larger} -body {
    ::blankfill::liberty::merge_index {1.0 1.000009}
} -result 1.000009

test liberty-merge-2 {merge_index takes 1.000009 and 1.0 as one value in the other order} -body {
    ::blankfill::liberty::merge_index {1.000009 1.0}
} -result 1.000009

test liberty-merge-3 {merge_index keeps 1.0 and 1.000011 apart} -body {
    ::blankfill::liberty::merge_index {1.0 1.000011}
} -result {1.0 1.000011}

test liberty-merge-4 {merge_index keeps 1.000011 and 1.0 apart in the other order} -body {
    ::blankfill::liberty::merge_index {1.000011 1.0}
} -result {1.0 1.000011}

test liberty-merge-5 {merge_index sorts and merges a mixed list, including repeated zeros} -body {
    ::blankfill::liberty::merge_index {0.5 0 0.0123 0.01230001 0 0.4999999}
} -result {0 0.01230001 0.5}

test liberty-merge-6 {merge_index fails on a value that is not a number} -body {
    ::blankfill::liberty::merge_index {0.1 ramp}
} -returnCodes error -match glob -result {*ramp*}

test liberty-lef-1 {lef_area of hd inv_8 is 4.14 x 2.72 = 11.2608 um^2} -body {
    ::blankfill::liberty::lef_area sky130hd inv_8
} -result 11.2608

test liberty-lef-2 {lef_area of hdll inv_8 is 4.6 x 2.72 = 12.512 um^2} -body {
    ::blankfill::liberty::lef_area sky130hdll inv_8
} -result 12.512

# Driver waveform

test liberty-waveform-1 {waveform_values gives a full swing of 1.667 T at derate 1.0 and 20 to 80 %} -body {
    lmap row [::blankfill::liberty::waveform_values {0.01 1.5} 1.0 0.2 0.8] {
        lmap value $row {format %.6f $value}
    }
} -result {{0.000000 0.008333 0.016667} {0.000000 1.250000 2.500000}}

test liberty-waveform-2 {waveform_values gives a full swing of 1.25 T at derate 0.75} -body {
    lmap row [::blankfill::liberty::waveform_values {0.01 1.5} 0.75 0.2 0.8] {
        lmap value $row {format %.6f $value}
    }
} -result {{0.000000 0.006250 0.012500} {0.000000 0.937500 1.875000}}

test liberty-waveform-3 {waveform_values fails when the upper threshold is not above the lower} -body {
    ::blankfill::liberty::waveform_values {0.01} 1.0 0.8 0.8
} -returnCodes error -match glob -result {*lower*upper*}

test liberty-waveform-4 {waveform_values fails on a zero derate} -body {
    ::blankfill::liberty::waveform_values {0.01} 0 0.2 0.8
} -returnCodes error -match glob -result {*derate*}

test liberty-waveform-5 {waveform_values fails on a transition that is not a number} -body {
    ::blankfill::liberty::waveform_values {0.01 fast} 1.0 0.2 0.8
} -returnCodes error -match glob -result {*fast*}

foreach {kit derate} {sky130hd 1.0 sky130hdll 0.75} {
    test liberty-waveform-$kit "t80 - t20 of the written $kit waveform is index x $derate at every index_1, and 0 at 0 %" -body {
        set header [::blankfill::liberty::kit_header $kit tt_025C_1v80]
        set grid [::blankfill::liberty::kit_grid $kit tt_025C_1v80 inv_8]
        set transitions [lmap value [dict get $grid index_1] {expr {$value * 1e-9}}]
        set path [file join $scratch waveform-$kit.lib]
        ::blankfill::liberty::write $path $header [list [test_inverter]] -transitions $transitions
        set channel [open $path r]
        set tree [::blankfill::liberty::parse [read $channel]]
        close $channel
        set waveform [find_group $tree normalized_driver_waveform]
        set index_1 [::blankfill::liberty::numbers [::blankfill::liberty::attribute $waveform index_1]]
        set index_2 [::blankfill::liberty::numbers [::blankfill::liberty::attribute $waveform index_2]]
        set rows [::blankfill::liberty::rows [::blankfill::liberty::attribute $waveform values]]
        set wrong {}
        foreach transition $index_1 row $rows {
            set slew [expr {[waveform_time $index_2 $row 0.8] - [waveform_time $index_2 $row 0.2]}]
            if {![close_to $slew [expr {$transition * $derate}]] || [waveform_time $index_2 $row 0.0] != 0} {
                lappend wrong [list $transition $slew]
            }
        }
        list [::blankfill::liberty::attribute $waveform driver_waveform_name] \
            [expr {[::blankfill::liberty::attribute $tree slew_derate_from_library] == $derate}] \
            [expr {[merge_index_contains $index_1 [dict get $grid index_1]]}] $wrong
    } -result {ramp 1 1 {}}
}

# Written library

set smallPath [file join $scratch small.lib]

test liberty-write-1 {a small written library loads in OpenSTA with no warning or error} -body {
    ::blankfill::liberty::write $smallPath [::blankfill::liberty::kit_header sky130hd tt_025C_1v80] [list [test_inverter]]
    sta_complaints $smallPath
} -result {}

test liberty-write-2 {a small written library loads in Yosys read_liberty -lib with no warning or error} -body {
    yosys_complaints $smallPath
} -result {}

test liberty-write-3 {the OpenSTA check reports a table row that is too long} -body {
    set channel [open $smallPath r]
    set text [read $channel]
    close $channel
    set broken [file join $scratch broken.lib]
    set channel [open $broken w]
    puts $channel [regsub {values \("0.012, } $text {values ("0.012, 0.5, }]
    close $channel
    llength [sta_complaints $broken]
} -result 1

test liberty-write-4 {the written library re-parses to the same numbers in ns and pF (12 ps reads 0.012)} -body {
    set channel [open $smallPath r]
    set tree [::blankfill::liberty::parse [read $channel]]
    close $channel
    set cell [find_group $tree cell blankfill_inv]
    set input [find_group $cell pin A]
    set output [find_group $cell pin Y]
    set timing [find_group $output timing]
    set tables {}
    foreach {kind start} {cell_rise 12 cell_fall 21 rise_transition 30 fall_transition 39} {
        set table [find_group $timing $kind]
        set expected [lmap row [dict get [test_table $start] values] {lmap value $row {expr {$value * 1e9}}}]
        set written [::blankfill::liberty::rows [::blankfill::liberty::attribute $table values]]
        set same 1
        foreach want [concat {*}$expected] got [concat {*}$written] {
            set same [expr {$same && [close_to $want $got]}]
        }
        lappend tables $kind $same
    }
    set cellRise [find_group $timing cell_rise]
    list [::blankfill::liberty::rows [::blankfill::liberty::attribute $cellRise values]] \
        [::blankfill::liberty::numbers [::blankfill::liberty::attribute $cellRise index_1]] \
        [::blankfill::liberty::numbers [::blankfill::liberty::attribute $cellRise index_2]] \
        $tables \
        [::blankfill::liberty::attribute $input capacitance] \
        [::blankfill::liberty::attribute $input rise_capacitance] \
        [::blankfill::liberty::attribute $input fall_capacitance] \
        [::blankfill::liberty::attribute $output max_capacitance] \
        [::blankfill::liberty::attribute $cell area]
} -result {{{0.012 0.013 0.014} {0.015 0.016 0.017} {0.018 0.019 0.02}} {0.01 0.1 1.0} {0.0005 0.01 0.1} {cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1} 0.0017 0.0018 0.0016 0.1 11.2608}

test liberty-write-5 {the written header carries the kit library name, units, thresholds and supplies but no define} -body {
    set channel [open $smallPath r]
    set text [read $channel]
    close $channel
    set tree [::blankfill::liberty::parse $text]
    list [dict get $tree name] [::blankfill::liberty::attribute $tree capacitive_load_unit] \
        [::blankfill::liberty::attribute $tree slew_lower_threshold_pct_fall] \
        [::blankfill::liberty::attribute $tree default_operating_conditions] \
        [::blankfill::liberty::attribute $tree driver_model] \
        [string match *define* $text] [string match *predriver* $text] \
        [llength [lsearch -all -index 0 [dict get $tree attributes] voltage_map]]
} -result {sky130_fd_sc_hd__tt_025C_1v80 {1 pf} 20 tt_025C_1v80 ramp 0 0 8}

test liberty-write-6 {the hdll library names the ramp, not the kit predriver, and loads in OpenSTA} -body {
    set path [file join $scratch hdll.lib]
    ::blankfill::liberty::write $path [::blankfill::liberty::kit_header sky130hdll tt_025C_1v80] [list [test_inverter]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [string match *snps_predriver* $text] [sta_complaints $path] [yosys_complaints $path]
} -result {0 {} {}}

test liberty-write-7 {a cell without timing and a timing group with only the rise tables are written as given} -body {
    set tie [list name blankfill_buffer area 3.7536 pg_pins $supplyPins pins [list \
        {name A direction input capacitance 2e-15 related_power_pin VPWR related_ground_pin VGND} \
        [list name X direction output function "(A)" max_capacitance 5e-14 related_power_pin VPWR related_ground_pin VGND \
            timing [list [list related_pin A timing_sense positive_unate timing_type combinational \
                cell_rise [test_table 50] rise_transition [test_table 60]]]]]]
    set quiet [list name blankfill_quiet area 2.5 pg_pins $supplyPins pins [list \
        {name A direction input capacitance 1e-15 related_power_pin VPWR related_ground_pin VGND}]]
    set path [file join $scratch partial.lib]
    ::blankfill::liberty::write $path [::blankfill::liberty::kit_header sky130hd tt_025C_1v80] [list $tie $quiet]
    set channel [open $path r]
    set tree [::blankfill::liberty::parse [read $channel]]
    close $channel
    set timing [find_group [find_group [find_group $tree cell blankfill_buffer] pin X] timing]
    list [lmap group [dict get $timing groups] {dict get $group type}] \
        [llength [dict get [find_group $tree cell blankfill_quiet] groups]] \
        [sta_complaints $path] [yosys_complaints $path]
} -result {{cell_rise rise_transition} 5 {} {}}

test liberty-write-8 {write fails on a table with a missing row and leaves no file} -body {
    set cell [test_inverter]
    set pins [dict get $cell pins]
    set output [lindex $pins 1]
    set timing [lindex [dict get $output timing] 0]
    dict set timing cell_rise values [lrange [dict get $timing cell_rise values] 0 1]
    dict set output timing [list $timing]
    dict set cell pins [list [lindex $pins 0] $output]
    set path [file join $scratch short-row.lib]
    list [catch {::blankfill::liberty::write $path [::blankfill::liberty::kit_header sky130hd tt_025C_1v80] [list $cell]} message] \
        [string match {*blankfill_inv Y cell_rise*rows*} $message] [file exists $path] \
        [llength [glob -nocomplain -directory $scratch *.tmp]]
} -result {1 1 0 0}

test liberty-write-9 {write fails on a pg_pin that the kit voltage_map lacks} -body {
    set cell [test_inverter]
    dict set cell pg_pins {{VGND primary_ground} {VPWRIN primary_power}}
    ::blankfill::liberty::write [file join $scratch supply.lib] \
        [::blankfill::liberty::kit_header sky130hdll tt_025C_1v80] [list $cell]
} -returnCodes error -match glob -result {*VPWRIN*voltage_map*}

test liberty-write-10 {write fails on an unknown option} -body {
    ::blankfill::liberty::write [file join $scratch option.lib] \
        [::blankfill::liberty::kit_header sky130hd tt_025C_1v80] [list [test_inverter]] -derate 0.5
} -returnCodes error -match glob -result {*-derate*}

test liberty-write-11 {write fails on a delay that is not a number} -body {
    set cell [test_inverter]
    set pins [dict get $cell pins]
    set output [lindex $pins 1]
    set timing [lindex [dict get $output timing] 0]
    dict set timing cell_fall values {{1e-12 2e-12 3e-12} {4e-12 nan? 6e-12} {7e-12 8e-12 9e-12}}
    dict set output timing [list $timing]
    dict set cell pins [list [lindex $pins 0] $output]
    ::blankfill::liberty::write [file join $scratch garbled.lib] \
        [::blankfill::liberty::kit_header sky130hd tt_025C_1v80] [list $cell]
} -returnCodes error -match glob -result {*cell_fall*nan?*}

test liberty-write-12 {rewriting a library replaces it through a temporary file that is gone afterwards} -body {
    ::blankfill::liberty::write $smallPath [::blankfill::liberty::kit_header sky130hdll tt_025C_1v80] [list [test_inverter]]
    set channel [open $smallPath r]
    set tree [::blankfill::liberty::parse [read $channel]]
    close $channel
    list [dict get $tree name] [llength [glob -nocomplain -directory $scratch *.tmp]]
} -result {sky130_fd_sc_hdll__tt_025C_1v80 0}

# Conditions of pins unate in neither sense

test liberty-condition-1 {each sense of xor2's A and mux2's S gets the side condition under which it holds, as when and sdf_cond} -body {
    list [::blankfill::liberty::condition {A B} "(A&!B) | (!A&B)" A positive_unate] \
        [::blankfill::liberty::condition {A B} "(A&!B) | (!A&B)" A negative_unate] \
        [::blankfill::liberty::condition {A0 A1 S} "(A0&!S) | (A1&S)" S positive_unate] \
        [::blankfill::liberty::condition {A0 A1 S} "(A0&!S) | (A1&S)" S negative_unate]
} -result {{(!B) {B == 1'b0}} {(B) {B == 1'b1}} {(!A0&A1) {A0 == 1'b0 && A1 == 1'b1}} {(A0&!A1) {A0 == 1'b1 && A1 == 1'b0}}}

test liberty-condition-2 {a sense the function never has, or a garbled function, fails} -body {
    list [catch {::blankfill::liberty::condition {A B} "(!A&!B)" A positive_unate} message] $message \
        [catch {::blankfill::liberty::condition {A B} "(A&&B)" A positive_unate}]
} -result {1 {liberty: A is never positive_unate in "(!A&!B)"} 1}

test liberty-condition-3 {an xor with both sense groups of each pin, conditions written, loads in OpenSTA and Yosys with no warning or error} -body {
    set timings {}
    foreach pin {A B} other {B A} {
        foreach sense {positive_unate negative_unate} start {12 21} {
            lassign [::blankfill::liberty::condition {A B} "(A&!B) | (!A&B)" $pin $sense] when sdf_cond
            lappend timings [list related_pin $pin timing_sense $sense timing_type combinational when $when sdf_cond $sdf_cond \
                cell_rise [test_table $start] cell_fall [test_table $start] rise_transition [test_table 30] fall_transition [test_table 39]]
        }
    }
    set inputs [lmap pin {A B} {list name $pin direction input capacitance 1.7e-15 related_power_pin VPWR related_ground_pin VGND}]
    set output [list name X direction output function "(A&!B) | (!A&B)" max_capacitance 1e-13 \
        related_power_pin VPWR related_ground_pin VGND timing $timings]
    set path [file join $scratch xor.lib]
    ::blankfill::liberty::write $path [::blankfill::liberty::kit_header sky130hd tt_025C_1v80] \
        [list [list name blankfill_xor area 8.7 pg_pins $::supplyPins pins [concat $inputs [list $output]]]]
    set text [::blankfill::util::read_file $path]
    list [regexp -all {sdf_cond : "B == 1'b0";} $text] [regexp -all {when : "\(B\)";} $text] [sta_complaints $path] [yosys_complaints $path]
} -result {1 1 {} {}}

file delete -force $scratch
cleanupTests
