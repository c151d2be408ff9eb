# Cell analysis tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use netlist logic liberty
package require json


set cases [file join $::root tests cases]
set names {a21oi_1 mux2_1 o22ai_2 xor2_1 nand3_1 inv_8}

# Read each kit cell once
set cells {}
foreach {kit library} {sky130hd hd sky130hdll hdll} {
    foreach name $names {
        dict set cells $library/$name [blankfill::netlist::read $kit sky130_fd_sc_${library}__$name]
    }
}

proc cell {key} {
    dict get $::cells $key
}

proc case {name {path netlist_switch.sp}} {
    blankfill::netlist::read sky130hd $name [file join $::cases $path]
}

proc senses {cell pin} {
    set result {}
    foreach group [blankfill::logic::arcs $cell] {
        if {[dict get $group pin] eq $pin} {
            lappend result [dict get $group sense]
        }
    }
    return $result
}

proc states {cell pin sense} {
    foreach group [blankfill::logic::arcs $cell] {
        if {[dict get $group pin] eq $pin && [dict get $group sense] eq $sense} {
            return [dict get $group states]
        }
    }
    error "no $sense group for $pin"
}

# Functions against the switch network
foreach key [dict keys $cells] {
    test logic-function-$key "$key function evaluates to its switch-level truth table on every vector" -body {
        set cell [cell $key]
        set output [lindex [dict get $cell outputs] 0]
        set function [blankfill::logic::function $cell $output]
        set mismatches 0
        foreach row [blankfill::logic::truth $cell $output] {
            lassign $row vector value
            if {[blankfill::logic::expr_value $function $vector] != $value} {
                incr mismatches
            }
        }
        list [expr {[llength [blankfill::logic::truth $cell $output]] == (1 << [llength [dict get $cell inputs]])}] $mismatches
    } -result {1 0}
}

# Kit Liberty functions of the six cells, as the hd library writes them
set kit_functions {
    a21oi_1 "(!A1&!B1) | (!A2&!B1)"
    mux2_1 "(A0&!S) | (A1&S)"
    o22ai_2 "(!B1&!B2) | (!A1&!A2)"
    xor2_1 "(A&!B) | (!A&B)"
    nand3_1 "(!A) | (!B) | (!C)"
    inv_8 "(!A)"
}
foreach key [dict keys $cells] {
    test logic-kit-$key "$key switch network matches the kit Liberty function" -body {
        set cell [cell $key]
        set function [dict get $kit_functions [lindex [split $key /] 1]]
        set mismatches 0
        foreach row [blankfill::logic::truth $cell [lindex [dict get $cell outputs] 0]] {
            lassign $row vector value
            if {[blankfill::logic::expr_value $function $vector] != $value} {
                incr mismatches
            }
        }
        set mismatches
    } -result 0
}

# Functions and timing arcs against the kit Liberty, read for names only
foreach key [dict keys $cells] {
    test logic-kit-arcs-$key "$key function and timing arcs agree with the kit Liberty at tt_025C_1v80" -body {
        set cell [cell $key]
        set kit [dict get $cell kit]
        set kit_cell [blankfill::liberty::kit_cell $kit tt_025C_1v80 [dict get $cell cell]]
        set output [lindex [dict get $cell outputs] 0]
        set function [dict get $kit_cell pins $output function]
        set mismatches 0
        foreach row [blankfill::logic::truth $cell $output] {
            lassign $row vector value
            if {[blankfill::logic::expr_value $function $vector] != $value} {
                incr mismatches
            }
        }
        set kit_arcs [lsort -unique [lmap table [dict get $kit_cell tables] {list [dict get $table related_pin] [dict get $table timing_sense]}]]
        set arcs [lsort -unique [lmap group [blankfill::logic::arcs $cell] {list [dict get $group pin] [dict get $group sense]}]]
        puts "    kit function $function, kit arcs $kit_arcs"
        list $mismatches [expr {$arcs eq $kit_arcs}]
    } -result {0 1}
}

test logic-function-1 {inv_8 of both kits gives (!A)} -body {
    list [blankfill::logic::function [cell hd/inv_8] Y] [blankfill::logic::function [cell hdll/inv_8] Y]
} -result {(!A) (!A)}

test logic-function-2 {a21oi_1, mux2_1 and xor2_1 functions are written in the kit form} -body {
    list [blankfill::logic::function [cell hd/a21oi_1] Y] \
        [blankfill::logic::function [cell hdll/mux2_1] X] \
        [blankfill::logic::function [cell hd/xor2_1] X]
} -result {{(!A1&!B1) | (!A2&!B1)} {(A0&!S) | (A1&S)} {(A&!B) | (!A&B)}}

test logic-function-3 {asking for the function of an input fails} -body {
    blankfill::logic::function [cell hd/inv_8] A
} -returnCodes error -match glob -result {*A is not an output*}

test logic-function-4 {an output that floats for some vector has no function} -body {
    blankfill::logic::function [case float_pair] Y
} -returnCodes error -match glob -result {*Y is X*}

# Quine-McCluskey choices
test logic-minimise-1 {the consensus term of a mux is left out} -body {
    blankfill::logic::minimise {A0 A1 S} {3 4 6 7}
} -result {(A0&!S) | (A1&S)}

test logic-minimise-2 {a cyclic cover picks the same three products whatever the minterm order} -body {
    list [blankfill::logic::minimise {A B C} {0 1 2 5 6 7}] [blankfill::logic::minimise {A B C} {7 6 5 2 1 0}]
} -result {{(A&B) | (!A&!C) | (!B&C)} {(A&B) | (!A&!C) | (!B&C)}}

test logic-minimise-3 {an empty on-set is 0 and a full one is 1} -body {
    list [blankfill::logic::minimise {A B} {}] [blankfill::logic::minimise {A B} {0 1 2 3}]
} -result {0 1}

test logic-minimise-4 {a minterm just past the last vector fails} -body {
    blankfill::logic::minimise {A B} {0 4}
} -returnCodes error -match glob -result {*minterm "4"*}

test logic-minimise-5 {a product of two literals is preferred to three single-literal products} -body {
    blankfill::logic::minimise {A B} {3}
} -result {(A&B)}

test logic-order-1 {implicant order puts the earlier pin first in either comparison order} -body {
    list [blankfill::logic::compare_terms 0-0 -00] [blankfill::logic::compare_terms -00 0-0]
} -result {-1 1}

test logic-order-2 {implicant order puts a positive literal before a negative one in either order} -body {
    list [blankfill::logic::compare_terms 10 01] [blankfill::logic::compare_terms 01 10]
} -result {-1 1}

# Liberty expression evaluator
test logic-expr-1 {expr_value handles !, &, |, +, * and a postfix quote} -body {
    set inputs {A 1 B 0 C 1}
    list [blankfill::logic::expr_value {(A&!B) | (!A&B)} $inputs] \
        [blankfill::logic::expr_value {A * B + C} $inputs] \
        [blankfill::logic::expr_value {B'} $inputs] \
        [blankfill::logic::expr_value {!(A&C)} $inputs]
} -result {1 1 1 0}

test logic-expr-5 {^ binds tighter than & and |} -body {
    set inputs {A 0 B 1 C 1}
    list [blankfill::logic::expr_value {A&B^C} $inputs] \
        [blankfill::logic::expr_value {B|A^C} $inputs] \
        [blankfill::logic::expr_value {A B^C} $inputs] \
        [blankfill::logic::expr_value {(A|B)^C} $inputs]
} -result {0 1 0 0}

test logic-expr-2 {an unclosed parenthesis fails} -body {
    blankfill::logic::expr_value {(A&B} {A 1 B 1}
} -returnCodes error -match glob -result {*missing ")"*}

test logic-expr-3 {a pin without a value fails} -body {
    blankfill::logic::expr_value {(A&D)} {A 1 B 1}
} -returnCodes error -match glob -result {*uses D*}

test logic-expr-4 {a trailing operator fails} -body {
    blankfill::logic::expr_value {A &} {A 1}
} -returnCodes error -match glob -result {*garbled function*}

# Switch-level evaluation
test logic-evaluate-1 {hd a21oi_1 with A1=0 A2=1 B1=0 drives Y to 1 and its nfet stack node a_199_47# to 0} -body {
    set values [blankfill::logic::evaluate [cell hd/a21oi_1] {A1 0 A2 1 B1 0}]
    list [dict get $values Y] [dict get $values a_199_47#] [dict get $values a_113_297#]
} -result {1 0 1}

test logic-evaluate-2 {hd a21oi_1 with A1=1 A2=0 B1=0 leaves a_199_47# hanging on Y, so it is 1} -body {
    set values [blankfill::logic::evaluate [cell hd/a21oi_1] {A1 1 A2 0 B1 0}]
    list [dict get $values Y] [dict get $values a_199_47#]
} -result {1 1}

test logic-evaluate-3 {hdll a21oi_1 with A1=0 leaves sndA1 cut off from both rails, so it is X} -body {
    set values [blankfill::logic::evaluate [cell hdll/a21oi_1] {A1 0 A2 0 B1 1}]
    list [dict get $values Y] [dict get $values sndA1] [dict get $values pndA]
} -result {0 X 1}

test logic-evaluate-4 {a net left floating evaluates to X, a fight between rails too} -body {
    set cell [case float_pair]
    list [dict get [blankfill::logic::evaluate $cell {A 0 B 1}] Y] \
        [dict get [blankfill::logic::evaluate $cell {A 1 B 0}] Y] \
        [dict get [blankfill::logic::evaluate $cell {A 1 B 1}] Y] \
        [dict get [blankfill::logic::evaluate $cell {A 0 B 0}] Y]
} -result {X X 0 1}

test logic-evaluate-5 {an inverter driven by a floating net gives X while its neighbour settles} -body {
    set values [blankfill::logic::evaluate [case float_gate] {A 0}]
    list [dict get $values n1] [dict get $values Y] [dict get $values Z]
} -result {X X 1}

test logic-evaluate-6 {a missing input value fails} -body {
    blankfill::logic::evaluate [cell hd/a21oi_1] {A1 1 A2 0}
} -returnCodes error -match glob -result {*no value for input B1*}

test logic-evaluate-7 {an input value of 2 fails} -body {
    blankfill::logic::evaluate [cell hd/inv_8] {A 2}
} -returnCodes error -match glob -result {*input A is "2"*}

test logic-evaluate-8 {a value for a pin that is not an input fails} -body {
    blankfill::logic::evaluate [cell hd/inv_8] {A 1 Y 0}
} -returnCodes error -match glob -result {*Y is not an input*}

test logic-evaluate-9 {cross-coupled inverters with no input stay X} -body {
    set values [blankfill::logic::evaluate [case latch_loop] {}]
    list [dict get $values Q] [dict get $values QN]
} -result {X X}

# Input count limit
test logic-limit-1 {a NAND with 8 inputs, the most that is enumerated, gives its function} -body {
    blankfill::logic::function [case nand8 netlist_wide.sp] Y
} -result {(!A1) | (!A2) | (!A3) | (!A4) | (!A5) | (!A6) | (!A7) | (!A8)}

test logic-limit-2 {a NAND with 9 inputs, one past the limit, fails} -body {
    blankfill::logic::truth [case nand9 netlist_wide.sp] Y
} -returnCodes error -match glob -result {*9 inputs*}

# Stages
test logic-stages-1 {inv_8 and a21oi_1 are one stage each} -body {
    list [llength [blankfill::logic::stages [cell hd/inv_8]]] [llength [blankfill::logic::stages [cell hdll/a21oi_1]]]
} -result {1 1}

test logic-stages-2 {hdll mux2_1 splits into select inverter, mux and buffer, in that order} -body {
    set result {}
    foreach stage [blankfill::logic::stages [cell hdll/mux2_1]] {
        lappend result [list [lsort [dict get $stage nets]] [dict get $stage devices] [dict get $stage outputs]]
    }
    set result
} -result {{Sb {MMIN1 MMIP1} Sb} {{smdNA0 sndNA1 sndPS sndPSb xb} {MMNA00 MMNA01 MMNA10 MMNA11 MMPA00 MMPA01 MMPA10 MMPA11} xb} {X {MMIN2 MMIP2} X}}

test logic-stages-3 {hd xor2_1 has a NOR stage driving a_35_297# and an output stage with X} -body {
    set result {}
    foreach stage [blankfill::logic::stages [cell hd/xor2_1]] {
        lappend result [list [lsort [dict get $stage nets]] [dict get $stage outputs]]
    }
    set result
} -result {{{a_117_297# a_35_297#} a_35_297#} {{X a_285_297# a_285_47#} X}}

test logic-stages-4 {rails bound the stages, so no stage lists VPWR or VGND} -body {
    set found 0
    foreach key [dict keys $cells] {
        foreach stage [blankfill::logic::stages [cell $key]] {
            if {"VPWR" in [dict get $stage nets] || "VGND" in [dict get $stage nets]} {
                incr found
            }
        }
    }
    set found
} -result 0

test logic-stages-5 {cross-coupled inverters form a loop that cannot be ordered} -body {
    blankfill::logic::stages [case latch_loop]
} -returnCodes error -match glob -result {*loop*}

# Timing groups and side states
test logic-arcs-1 {inv_8 has one negative_unate group with one empty side state} -body {
    set groups [blankfill::logic::arcs [cell hdll/inv_8]]
    list [llength $groups] [dict get [lindex $groups 0] sense] [dict get [lindex $groups 0] type] \
        [dict get [lindex $groups 0] states]
} -result {1 negative_unate combinational {{}}}

test logic-arcs-2 {xor2_1 A has a positive group with B=0 and a negative group with B=1 in both kits} -body {
    list [senses [cell hd/xor2_1] A] [states [cell hd/xor2_1] A positive_unate] \
        [states [cell hd/xor2_1] A negative_unate] [senses [cell hdll/xor2_1] A]
} -result {{positive_unate negative_unate} {{B 0}} {{B 1}} {positive_unate negative_unate}}

test logic-arcs-3 {a21oi_1 B1 has side states A1A2 = 00, 01, 10 in both kits} -body {
    list [states [cell hd/a21oi_1] B1 negative_unate] [states [cell hdll/a21oi_1] B1 negative_unate]
} -result {{{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}} {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}}

test logic-arcs-4 {mux2_1 S has both senses, A0 and A1 are positive only} -body {
    set cell [cell hdll/mux2_1]
    list [senses $cell S] [states $cell S positive_unate] [states $cell S negative_unate] \
        [senses $cell A0] [senses [cell hd/mux2_1] S]
} -result {{positive_unate negative_unate} {{A0 0 A1 1}} {{A0 1 A1 0}} positive_unate {positive_unate negative_unate}}

test logic-arcs-5 {groups are ordered by pin in port order, positive before negative} -body {
    set result {}
    foreach group [blankfill::logic::arcs [cell hd/mux2_1]] {
        lappend result [dict get $group output]/[dict get $group pin]/[dict get $group sense]
    }
    set result
} -result {X/A0/positive_unate X/A1/positive_unate X/S/positive_unate X/S/negative_unate}

test logic-arcs-6 {every side state of every twelve-cell group flips the output as its sense says} -body {
    set bad 0
    foreach key [dict keys $cells] {
        set cell [cell $key]
        foreach group [blankfill::logic::arcs $cell] {
            set pin [dict get $group pin]
            foreach state [dict get $group states] {
                set low [dict get [blankfill::logic::evaluate $cell [dict replace $state $pin 0]] [dict get $group output]]
                set high [dict get [blankfill::logic::evaluate $cell [dict replace $state $pin 1]] [dict get $group output]]
                if {[dict get $group sense] eq "positive_unate" ? !($low == 0 && $high == 1) : !($low == 1 && $high == 0)} {
                    incr bad
                }
            }
        }
    }
    set bad
} -result 0

test logic-arcs-8 {a pin that the output does not depend on gets no timing group} -body {
    lmap group [blankfill::logic::arcs [case unused_pin]] {list [dict get $group pin] [dict get $group sense]}
} -result {{A negative_unate}}

test logic-arcs-7 {a cell whose output floats for some vector has no arcs} -body {
    blankfill::logic::arcs [case float_pair]
} -returnCodes error -match glob -result {*Y is X*}

# arcs.json
test logic-json-1 {write_arcs writes functions, groups with states and stages for hd mux2_1} -setup {
    set directory [makeDirectory arcs_mux2]
} -body {
    set path [blankfill::logic::write_arcs [cell hd/mux2_1] $directory]
    set channel [open $path r]
    set data [json::json2dict [read $channel]]
    close $channel
    set groups [dict get $data groups]
    list [file tail $path] [dict get $data functions] [llength $groups] \
        [dict get [lindex $groups 3] sense] [dict get [lindex $groups 3] states] \
        [llength [dict get $data stages]] [glob -nocomplain -directory $directory *.tmp]
} -cleanup {
    removeDirectory arcs_mux2
} -result {arcs.json {X {(A0&!S) | (A1&S)}} 4 negative_unate {{A0 1 A1 0}} 3 {}}

test logic-json-3 {write_arcs records the side state of each written delay and slew} -setup {
    set directory [makeDirectory arcs_a21oi]
} -body {
    # hdll a21oi_1 B1 output fall: delay from A1=1 A2=0 (state 2), slew from A1=0 A2=0 (state 0)
    set written [list [dict create name B1-Y/negative/fall pin B1 sense negative_unate index_1 {1e-11 1.5e-9} index_2 {5e-16 1e-14} \
        sources {{0 0 2 2} {1 0 2 0}}]]
    set path [blankfill::logic::write_arcs [cell hdll/a21oi_1] $directory $written]
    set channel [open $path r]
    set data [json::json2dict [read $channel]]
    close $channel
    set entries [dict get $data tables B1-Y/negative/fall]
    lmap entry $entries {list [dict get $entry transition] [dict get $entry load] [dict get $entry delay_state] [dict get $entry slew_state]}
} -cleanup {
    removeDirectory arcs_a21oi
} -result {{1e-11 5e-16 {A1 1 A2 0} {A1 1 A2 0}} {1.5e-9 5e-16 {A1 1 A2 0} {A1 0 A2 0}}}

test logic-json-4 {write_arcs of an edge whose pin and sense have no group fails} -setup {
    set directory [makeDirectory arcs_bad]
} -body {
    blankfill::logic::write_arcs [cell hdll/a21oi_1] $directory [list [dict create name B1-Y/positive/fall pin B1 sense positive_unate \
        index_1 {1e-11} index_2 {5e-16} sources {{0 0 0 0}}]]
} -cleanup {
    removeDirectory arcs_bad
} -returnCodes error -match glob -result {*has no group of B1 positive_unate*}

test logic-json-2 {write_arcs of a cell with a floating output fails and leaves no file} -setup {
    set directory [makeDirectory arcs_float]
} -body {
    set code [catch {blankfill::logic::write_arcs [case float_pair] [file join $directory arcs.json]}]
    list $code [glob -nocomplain -directory $directory *]
} -cleanup {
    removeDirectory arcs_float
} -result {1 {}}

cleanupTests
