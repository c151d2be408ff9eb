# Stack cell tests against direct ngspice runs

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util pool deck netlist acm lm logic liberty predict calibrate trust verify devfit flow

namespace eval ::stacktest {
    namespace path ::blankfill
    variable scratch [file join $::root build tests stack-[pid]]
    variable corner tt_025C_1v80
    file delete -force $scratch
    pool::configure -build $scratch
    variable fits [lmap path [lsort [glob -directory [file join $::root tests cases fits_tt_025C_1v80] *.json]] {util::read_json $path}]

    # Context and group edges of one cell, predicted from the committed fits
    proc cell {name} {
        variable corner
        variable fits
        variable scratch
        predict::reset
        return [flow::prepare $name $corner $fits $scratch]
    }

    # Group edge of a pin and output edge
    proc edge {works pin edge} {
        foreach work $works {
            if {[dict get $work group pin] eq $pin && [dict get $work edge] eq $edge} {
                return $work
            }
        }
        error "no group edge $pin $edge"
    }

    # Direct figures of some side states of a group edge at one point
    proc direct {context work states transition load {extra {}}} {
        set points [lmap state $states {
            dict merge [dict create arc [logic::arc [dict get $work group] [lindex [dict get $work states] $state] [dict get $work edge]] \
                transition $transition load $load] $extra
        }]
        set results [verify::simulate_cell $context test [list {*}$points]]
        foreach result $results {
            if {[lindex $result 0] eq "failed"} {
                error "direct run failed: [lindex $result 1]"
            }
        }
        return $results
    }

    proc state_index {work state} {
        set index [lsearch -exact [dict get $work states] $state]
        if {$index < 0} {
            error "no side state $state in [dict get $work name]"
        }
        return $index
    }

    test stack-rank-1 {hdll a21oi_1 B1 rising output at 10 ps and 0.5 fF: A1=1 A2=0 is predicted slowest by over 20 % against A1=0 A2=1, and ngspice agrees} -body {
        lassign [cell sky130_fd_sc_hdll__a21oi_1] context works
        set work [edge $works B1 rise]
        set slow [state_index $work {A1 1 A2 0}]
        set fast [state_index $work {A1 0 A2 1}]
        set predicted [lmap state [list $slow $fast] {
            dict get [predict::cached [lindex [dict get $work circuits] $state] {1.0 0.0 0.0} 1e-11 5e-16] delay
        }]
        set measured [lmap result [direct $context $work [list $slow $fast] 1e-11 5e-16] {dict get $result delay}]
        puts [format "    predicted %.2f and %.2f ps, direct %.2f and %.2f ps" {*}[lmap value [concat $predicted $measured] {expr {1e12 * $value}}]]
        lassign $predicted p_slow p_fast
        lassign $measured d_slow d_fast
        list [expr {$p_slow > 1.2 * $p_fast}] [expr {$d_slow > $d_fast}]
    } -result {1 1}

    test stack-slew-1 {hdll a21oi_1 B1 falling output at 1.5 ns and 0.5 fF: the states are tied, the written slew is the largest weighted slew, and its calibration residual is under 1 unit} -body {
        lassign [cell sky130_fd_sc_hdll__a21oi_1] context works
        set work [edge $works B1 fall]
        predict::table_fill $work {1.0 0.0 0.0}
        set entry [predict::table_entry $work 1.5e-9 5e-16]
        lassign [predict::rank $work {1.0 0.0 0.0} 1.5e-9 5e-16] slowest tied weights
        set slews [lmap state $tied weight $weights {
            expr {$weight * [dict get [predict::cached [lindex [dict get $work circuits] $state] {1.0 0.0 0.0} 1.5e-9 5e-16] slew]}
        }]

        # calibrate on the first round, every tied state simulated at each point
        set grid [dict get $work grid]
        set used [calibrate::first_round 7 7]
        set direct [dict create]
        foreach key $used {
            lassign $key i j
            set transition [lindex [dict get $grid transitions] $i]
            set load [lindex [dict get $grid loads] $j]
            set states [calibrate::tied_states $work $key]
            set results [direct $context $work $states $transition $load]
            dict set direct $key [calibrate::combine [lmap state $states result $results {list $state $result}] \
                [calibrate::ramp [dict get $context library] $transition] [dict get $context library vdd]]
        }
        dict set work params {1.0 0.0 0.0}
        dict set work recomputed 0
        set work [calibrate::fit_edge $work $used $direct]
        dict set work direct $direct
        lassign [calibrate::residuals $work $used $direct] delay_r slew_r
        set residual [lindex $slew_r [lsearch -exact $used {6 0}]]
        puts [format "    states within two bands %s, weights %s, weighted slews %s ps, written %.1f ps, direct %.1f ps, slew residual after the fit %.2f units" $tied \
            [lmap value $weights {format %.2f $value}] [lmap value $slews {format %.1f [expr {1e12 * $value}]}] [expr {1e12 * [lindex $entry 2]}] \
            [expr {1e12 * [dict get $direct {6 0} slew]}] $residual]
        list [llength $tied] [expr {abs([lindex $entry 2] - [::tcl::mathfunc::max {*}$slews]) <= 1e-6 * [lindex $entry 2]}] [expr {abs($residual) < 1.0}]
    } -result {3 1 1}

    test stack-ties-1 {o22ai_2 A1 at 1.5 ns: every state within two bands of the slowest is simulated, none beyond} -body {
        lassign [cell sky130_fd_sc_hd__o22ai_2] context works
        set work [edge $works A1 fall]
        set delays [lmap circuit [dict get $work circuits] {dict get [predict::cached $circuit {1.0 0.0 0.0} 1.5e-9 5e-16] delay}]
        lassign [predict::rank $work {1.0 0.0 0.0} 1.5e-9 5e-16] slowest tied
        set ramp [calibrate::ramp [dict get $context library] 1.5e-9]
        set band [expr {max(0.1 * abs([lindex $delays $slowest]), 0.05 / 1.8 * $ramp)}]
        set expected {}
        foreach delay $delays index [util::range [llength $delays]] {
            if {[lindex $delays $slowest] - $delay <= 2.0 * $band} {
                lappend expected $index
            }
        }
        predict::table_start $work {1.0 0.0 0.0}
        set simulated [calibrate::tied_states $work {6 0}]
        puts [format "    delays %s ps, band %.1f ps, tied %s, simulated at the calibration point %s" \
            [lmap value $delays {format %.2f [expr {1e12 * $value}]}] [expr {1e12 * $band}] $tied $simulated]
        list [expr {$tied eq $expected}] [expr {$simulated eq $tied}]
    } -result {1 1}

    test stack-dc-1 {nand3_1 with A and B on and C off: the stack nodes start within 20 mV of ngspice} -body {
        lassign [cell sky130_fd_sc_hd__nand3_1] context works
        set work [edge $works C fall]
        set circuit [lindex [dict get $work circuits] 0]
        set nets {a_193_47# a_109_47#}
        set predicted [dict get [predict::point $circuit {transition 1e-11 load 5e-16 settle 0 probe_at 0.0} \
            {kappa 1.0 dV 0.0 Cp 0.0} [dict get $circuit guess]] probes]
        set result [lindex [direct $context $work {0} 1e-11 5e-16 [dict create probe_nets $nets probe_at 0.0]] 0]
        set worst 0.0
        foreach net $nets {
            set difference [expr {[dict get $predicted $net] - [dict get $result probes $net]}]
            puts [format "    %s predicted %.4f V, ngspice %.4f V, difference %.1f mV" $net [dict get $predicted $net] \
                [dict get $result probes $net] [expr {1e3 * $difference}]]
            set worst [expr {max($worst, abs($difference))}]
        }
        expr {$worst <= 0.020}
    } -result 1

    test stack-dc-2 {a stack whose DC solve fails reports it and gives no default} -body {
        lassign [cell sky130_fd_sc_hd__nand3_1] context works
        set circuit [lindex [dict get [edge $works C fall] circuits] 0]
        set saved $predict::dc_limit
        set predict::dc_limit 0
        try {
            predict::point $circuit {transition 1e-11 load 5e-16 settle 0} {kappa 1.0 dV 0.0 Cp 0.0} [dict get $circuit guess]
        } finally {
            set predict::dc_limit $saved
        }
    } -returnCodes error -match glob -result {*}

    test stack-reverse-1 {the nand3_1 middle device at VDS 0.1 V keeps its reverse current and agrees with the kit device} -body {
        lassign [cell sky130_fd_sc_hd__nand3_1] context works
        set geometry {model sky130_fd_pr__nfet_01v8 type n w 6.5e-07 l 1.5e-07 params {}}
        set key [devfit::key $geometry]
        set models [devfit::device_models [dict get $context cell] $fits]
        set prepared [acm::prepare [dict get $models X1]]

        # bias of the middle device as the stack discharges: gate 1.8 V, source 0.3 V, drain 0.4 V
        lassign [acm::evaluate $prepared 1.8 0.3 0.4 0.0 0] id gd gg gs gb matrix qf qr vp n is
        set zeta [lindex $prepared 8]
        set forward [expr {$is * $qf * ($qf + 2.0) / (1.0 + $zeta * $qf)}]

        # kit device at the same bias from the DC bench
        lassign [devfit::dc_deck $geometry tt 1.8 25] deck biases
        set outcome [pool::run_one $deck]
        if {[dict get $outcome status] eq "failed"} {
            error "DC bench failed: [dict get $outcome error]"
        }
        set kit {}
        foreach bias $biases {
            lassign $bias point measure gate source drain
            if {abs($gate - 1.8) < 1e-6 && abs($source - 0.3) < 1e-6 && abs($drain - 0.4) < 1e-6} {
                set kit [expr {abs([dict get $outcome values ${measure}_$point])}]
            }
        }
        if {$kit eq ""} {
            error "the DC bench has no point at gate 1.8 V, source 0.3 V, drain 0.4 V"
        }
        set nf [dict get [lindex [dict get $context cell devices] 1] nf]
        puts [format "    ACM %.1f uA, without the reverse term %.1f uA, kit device %.1f uA (nf %d)" \
            [expr {1e6 * $id}] [expr {1e6 * $forward}] [expr {1e6 * $kit * $nf}] $nf]
        list [expr {abs($id - $kit * $nf) / ($kit * $nf) < 0.10}] [expr {$forward > 1.5 * $id}]
    } -result {1 1}

    test stack-stage-1 {hd mux2_1 S rising: the select inverter's output crosses mid-rail within 5 % or 2 ps of ngspice at 0.12 ns and 6.4 fF} -body {
        lassign [cell sky130_fd_sc_hd__mux2_1] context works
        set work [edge $works S rise]
        set circuit [lindex [dict get $work circuits] 0]
        set transition [lindex [dict get $work grid transitions] 3]
        set load [lindex [dict get $work grid loads] 2]
        set predicted [dict get [predict::point $circuit [dict create transition $transition load $load settle 0 cross_net a_505_21#] \
            {kappa 1.0 dV 0.0 Cp 0.0} [dict get $circuit guess]] cross]
        set result [lindex [direct $context $work {0} $transition $load [dict create cross_net a_505_21#]] 0]
        set measured [dict get $result cross]
        set error [calibrate::residual $measured $predicted]
        puts [format "    a_505_21# crosses %.2f ps after the input predicted, %.2f ps direct, %.2f units" \
            [expr {1e12 * $predicted}] [expr {1e12 * $measured}] $error]
        expr {abs($error) <= 1.0}
    } -result 1

    test stack-pin-1 {hd mux2_1 S: the predicted pin capacitance agrees within 10 % with a hand sum of the gate charges of the four devices on S} -body {
        lassign [cell sky130_fd_sc_hd__mux2_1] context works
        set work [edge $works S rise]
        set circuit [lindex [dict get $work circuits] 0]
        set params {kappa 1.0 dV 0.0 Cp 0.0 load 5e-16}
        set vdd [dict get $context library vdd]

        # gate charge of every device on S in the DC states before and after the edge
        set before [lindex [predict::settle $circuit $params 0.0 [dict get $circuit guess]] 0]
        set after [lindex [predict::settle $circuit $params $vdd $before] 0]
        set known [dict get $circuit known]
        set charge 0.0
        set on_s {}
        foreach device [dict get $context cell devices] {
            if {[dict get $device g] ne "S"} {
                continue
            }
            lappend on_s [dict get $device name]
            set prepared [acm::prepare [dict get $context models [dict get $device name]]]
            foreach volts [list $before $after] input {0.0 1.8} sign {-1.0 1.0} {
                set terminal {}
                foreach key {d g s b} {
                    set net [dict get $device $key]
                    if {$net eq "S"} {
                        lappend terminal $input
                    } elseif {[dict exists $known $net]} {
                        lappend terminal [dict get $known $net]
                    } else {
                        lappend terminal [lindex $volts [lsearch -exact [dict get $circuit unknown] $net]]
                    }
                }
                lassign $terminal vd vg vs vb
                set qg [lindex [acm::evaluate $prepared $vg $vs $vd $vb] 15]
                set overlap [expr {[lindex $prepared end] * (2.0 * $vg - $vs - $vd)}]
                set charge [expr {$charge + $sign * ($qg + $overlap)}]
            }
        }
        set hand [expr {$charge / $vdd}]
        set predicted [dict get [predict::point $circuit {transition 1.22474e-10 load 6.37323e-15 settle 1} \
            {kappa 1.0 dV 0.0 Cp 0.0} [dict get $circuit guess]] capacitance]
        puts [format "    devices on S %s, hand sum %.3f fF, predicted %.3f fF" $on_s [expr {1e15 * $hand}] [expr {1e15 * $predicted}]]
        list [llength $on_s] [expr {abs($predicted - $hand) <= 0.10 * $hand}]
    } -result {4 1}

    file delete -force $scratch
}

cleanupTests
