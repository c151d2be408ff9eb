# Predictor tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util acm netlist logic predict

namespace eval ::predicttest {
    namespace path ::blankfill

    # Device parameters of the order of the tt fits; the tests need fixed values, not the fits
    variable nfet [acm::core_params {type n Ish 8.8e-8 n 1.22 VT0 0.73 zeta 0.027 sigma 0.04 lambda 0.1 Vclm 0.05
        Coxp 6.7e-3 Cov 2.5e-10 Cj 0.0 mj 0.5 pbj 1.0 W 0.65e-6 L 0.15e-6 nf 1 temp 25}]
    variable pfet [acm::core_params {type p Ish 1.9e-8 n 1.23 VT0 0.84 zeta 0.005 sigma 0.038 lambda 0.1 Vclm 0.05
        Coxp 8.4e-3 Cov 7.5e-11 Cj 0.0 mj 0.5 pbj 1.0 W 1.0e-6 L 0.15e-6 nf 1 temp 25}]
    variable hd {vdd 1.8 derate 1.0 lower 0.2 upper 0.8 input 0.5 output 0.5}
    variable hdll {vdd 1.8 derate 0.75 lower 0.2 upper 0.8 input 0.5 output 0.5}
    variable cases [file join $::root tests cases]

    # ACM parameters for each merged device of a cell
    proc models {cell} {
        variable nfet
        variable pfet
        set models {}
        foreach device [dict get $cell devices] {
            set p [set [dict get $device type]fet]
            dict set p nf [dict get $device nf]
            dict set models [dict get $device name] $p
        }
        return $models
    }

    proc run {cell edge transition load {library ""}} {
        variable hd
        if {$library eq ""} {
            set library $hd
        }
        set arc [dict create pin A output Y state {} edge $edge]
        set circuit [predict::circuit $cell [models $cell] $arc $library]
        predict::point $circuit [dict create transition $transition load $load] \
            {kappa 1.0 dV 0.0 Cp 0.0} [predict::guess $circuit $cell]
    }

    variable kit [netlist::read sky130hd sky130_fd_sc_hd__inv_8]
    variable reordered [netlist::read sky130hd sky130_fd_sc_hd__inv_8 [file join $cases netlist_inv8_reordered.sp]]

    test predict-order-1 {hd inv_8 merged from either card order gives the same delay and slew, both input edges} -body {
        set faults {}
        foreach edge {rise fall} {
            foreach {transition load} {1e-11 5e-16  1.5e-9 5e-16  1.2e-10 2.3e-14} {
                set a [run $kit $edge $transition $load]
                set b [run $reordered $edge $transition $load]
                puts "    $edge $transition $load: delay [format %.4g [dict get $a delay]] and [format %.4g [dict get $b delay]] s"
                foreach key {delay slew charge} {
                    if {abs([dict get $a $key] - [dict get $b $key]) > 1e-9 * abs([dict get $a $key])} {
                        lappend faults "$edge $transition $load $key"
                    }
                }
            }
        }
        set faults
    } -result {}

    test predict-negative-1 {hd inv_8 output falls before the input midpoint at 1.5 ns and 0.5 fF} -body {
        set result [run $kit rise 1.5e-9 5e-16]
        puts "    delay [format %.4g [dict get $result delay]] s, output rising [dict get $result output_rising]"
        list [expr {[dict get $result delay] < -20e-12}] [dict get $result output_rising]
    } -result {1 0}

    test predict-negative-2 {the same inverter at 10 ps and 23 fF has a positive delay of some ps} -body {
        set result [run $kit rise 1e-11 2.3e-14]
        set delay [dict get $result delay]
        puts "    delay [format %.4g $delay] s"
        expr {$delay > 2e-12 && $delay < 1e-10}
    } -result 1

    test predict-ramp-1 {the full input swing is T x derate / (upper - lower): 1.667 T in hd and 1.25 T in hdll} -body {
        list [format %.4f [expr {[lindex [predict::ramp $hd 1e-9] 1] / 1e-9}]] \
            [format %.4f [expr {[lindex [predict::ramp $hdll 1e-9] 1] / 1e-9}]]
    } -result {1.6667 1.2500}

    test predict-ramp-2 {input volts at the 20 and 80 % times of a rising and a falling ramp} -body {
        set full [lindex [predict::ramp $hdll 1e-9] 1]
        lmap {rising share} {1 0.2 1 0.8 0 0.2 0 0.8} {
            format %.3f [predict::input_volts $hdll $rising $full [expr {$share * $full}]]
        }
    } -result {0.360 1.440 1.440 0.360}

    test predict-slew-1 {hd index T and hdll index T / 0.75 give one delay, and slews that differ by the derate} -body {
        # hdll index T / 0.75 is the same physical ramp as hd index T; the reported hdll slew is the 20 to 80 % time / 0.75
        set a [run $kit rise 3e-10 2.3e-14 $hd]
        set b [run $kit rise 4e-10 2.3e-14 $hdll]
        puts "    hd slew [format %.4g [dict get $a slew]], hdll slew x 0.75 [format %.4g [expr {0.75 * [dict get $b slew]}]]"
        expr {abs([dict get $a slew] - 0.75 * [dict get $b slew]) < 1e-3 * [dict get $a slew]
              && abs([dict get $a delay] - [dict get $b delay]) < 1e-3 * abs([dict get $a delay])}
    } -result 1

    test predict-charge-1 {input charge over swing lies between the gate capacitance of the channels and twice it with overlap} -body {
        # A hand bound: the channels hold Coxp W L nf of each type; the Miller share of Cgd
        # and the overlaps at most double that, so the pin capacitance must lie in between.
        variable nfet
        variable pfet
        set channels [expr {8 * ([dict get $nfet Coxp] * 0.65e-6 * 0.15e-6 + [dict get $pfet Coxp] * 1.0e-6 * 0.15e-6)}]
        set overlaps [expr {8 * 2 * ([dict get $nfet Cov] * 0.65e-6 + [dict get $pfet Cov] * 1.0e-6)}]
        set faults {}
        foreach edge {rise fall} {
            set result [run $kit $edge 1e-10 5e-15]
            set c [dict get $result capacitance]
            puts "    $edge: [format %.4g $c] F against channels [format %.4g $channels] F and overlaps [format %.4g $overlaps] F"
            if {$c < 0.6 * $channels || $c > 2.0 * ($channels + $overlaps)} {
                lappend faults $edge
            }
        }
        set faults
    } -result {}

    test predict-limit-1 {a step limit of 5 fails, naming the limit} -body {
        set saved $::blankfill::predict::step_limit
        set ::blankfill::predict::step_limit 5
        try {
            run $kit rise 1e-10 5e-15
        } finally {
            set ::blankfill::predict::step_limit $saved
        }
    } -returnCodes error -match regexp -result {step limit of 5|within 5 steps}

    test predict-input-1 {a device without parameters fails naming it} -body {
        set arc {pin A output Y state {} edge rise}
        predict::circuit $kit {} $arc $hd
    } -returnCodes error -match glob -result {no ACM parameters for device *}

    test predict-input-2 {an output that no device drives fails} -body {
        set arc {pin A output Z state {} edge rise}
        predict::circuit $kit [models $kit] $arc $hd
    } -returnCodes error -match glob -result {output Z *not driven*}

    # Delay and slew at nine grid points of both inv_8 edges
    proc nine_points {} {
        variable kit
        set result {}
        foreach edge {rise fall} {
            foreach transition {1e-11 1.2e-10 1.5e-9} {
                foreach load {5e-16 2.3e-14 1e-12} {
                    set point [run $kit $edge $transition $load]
                    lappend result [dict get $point delay] [dict get $point slew]
                }
            }
        }
        return $result
    }

    test predict-lte-1 {halving the truncation-error target moves no delay or slew by more than 0.1 ps at nine grid points of each edge} -body {
        set saved [list $::blankfill::predict::lte_target $::blankfill::predict::lte_time]
        try {
            set coarse [nine_points]
            set ::blankfill::predict::lte_target [expr {[lindex $saved 0] / 2.0}]
            set ::blankfill::predict::lte_time [expr {[lindex $saved 1] / 2.0}]
            set fine [nine_points]
        } finally {
            lassign $saved ::blankfill::predict::lte_target ::blankfill::predict::lte_time
        }
        set worst 0.0
        foreach a $coarse b $fine {
            set worst [expr {max($worst, abs($a - $b))}]
        }
        puts [format "    largest change %.3f ps over 36 delays and slews" [expr {1e12 * $worst}]]
        expr {$worst <= 0.1e-12}
    } -result 1

    variable a21oi [netlist::read sky130hd sky130_fd_sc_hd__a21oi_1]

    test predict-dc-1 {the DC start reaches the same node voltages from logic-level and from mid-rail guesses} -body {
        variable a21oi
        variable hd
        set faults {}
        foreach state {{A1 1 A2 0} {A1 0 A2 1} {A1 0 A2 0}} {
            set arc [dict create pin B1 output Y state $state edge rise]
            set circuit [predict::circuit $a21oi [models $a21oi] $arc $hd]
            set params {kappa 1.0 dV 0.0 Cp 0.0 load 1e-15}
            set logic [lindex [predict::settle $circuit $params 0.0 [predict::guess $circuit $a21oi]] 0]
            set middle [lindex [predict::settle $circuit $params 0.0 [lrepeat [llength $logic] 0.9]] 0]
            puts "    $state: [dict get $circuit unknown] at $logic and $middle"
            foreach a $logic b $middle {
                if {abs($a - $b) > 1e-6} {
                    lappend faults $state
                }
            }
        }
        set faults
    } -result {}

    test predict-dc-2 {a circuit whose static equations have no unique solution fails after every fallback, saying so} -body {
        variable hd
        set cell [netlist::read sky130hd floating_gate [file join $cases netlist_floating_gate.sp]]
        set arc [dict create pin A output Y state {} edge rise]
        set circuit [predict::circuit $cell [models $cell] $arc $hd]
        predict::settle $circuit {kappa 1.0 dV 0.0 Cp 0.0 load 1e-15} 0.0 [predict::guess $circuit $cell]
    } -returnCodes error -result {DC start of floating_gate failed after Newton, gmin and source stepping}

    test predict-dc-3 {a second DC start of the same circuit, parameters, input and guess reuses the first solve at another load, and gives the same state as a fresh solve} -body {
        variable a21oi
        variable hd
        predict::reset
        set arc [dict create pin B1 output Y state {A1 1 A2 0} edge rise]
        set circuit [predict::circuit $a21oi [models $a21oi] $arc $hd]
        set guess [predict::guess $circuit $a21oi]
        predict::settle $circuit {kappa 1.0 dV 0.0 Cp 0.0 load 1e-15} 0.0 $guess
        set before $::blankfill::predict::evaluations
        set reused [predict::settle $circuit {kappa 1.0 dV 0.0 Cp 2e-16 load 4e-15} 0.0 $guess]
        set count [expr {($::blankfill::predict::evaluations - $before) / [llength [dict get $circuit plans]]}]
        predict::reset
        set fresh [predict::settle $circuit {kappa 1.0 dV 0.0 Cp 2e-16 load 4e-15} 0.0 $guess]
        # a changed kappa, dV or input is solved again
        set before $::blankfill::predict::evaluations
        predict::settle $circuit {kappa 1.0 dV 0.001 Cp 2e-16 load 4e-15} 0.0 $guess
        set again [expr {($::blankfill::predict::evaluations - $before) / [llength [dict get $circuit plans]]}]
        list $count [expr {$reused eq $fresh}] [expr {$again > 1}]
    } -result {1 1 1}

    test predict-dc-4 {a failed DC start is not kept, so the same start fails again} -body {
        variable hd
        predict::reset
        set cell [netlist::read sky130hd floating_gate [file join $cases netlist_floating_gate.sp]]
        set arc [dict create pin A output Y state {} edge rise]
        set circuit [predict::circuit $cell [models $cell] $arc $hd]
        set outcomes {}
        foreach attempt {1 2} {
            lappend outcomes [catch {predict::settle $circuit {kappa 1.0 dV 0.0 Cp 0.0 load 1e-15} 0.0 [predict::guess $circuit $cell]}]
        }
        set kept [array size ::blankfill::predict::solved]
        # a start that succeeds is kept, so the count above can see one
        variable a21oi
        set good [predict::circuit $a21oi [models $a21oi] [dict create pin B1 output Y state {A1 1 A2 0} edge rise] $hd]
        predict::settle $good {kappa 1.0 dV 0.0 Cp 0.0 load 1e-15} 0.0 [predict::guess $good $a21oi]
        list $outcomes $kept [array size ::blankfill::predict::solved]
    } -result {{1 1} 0 1}

    # Assembly procedures

    test predict-assemble-1 {the written assembly of a21oi_1 B1 gives each unknown's current as the hand sum of its devices' currents and junctions, with kappa, the dV shift and the load in place} -body {
        variable a21oi
        variable hd
        set arc [dict create pin B1 output Y state {A1 1 A2 0} edge rise]
        set circuit [predict::circuit $a21oi [models $a21oi] $arc $hd]
        set unknown [dict get $circuit unknown]
        set volts [lmap net $unknown {expr {0.3 + 0.2 * [lsearch -exact $unknown $net]}}]
        set params {kappa 1.1 dV 0.02 Cp 3e-16 load 2e-15}
        lassign [predict::assemble $circuit $volts 0.7 $params] currents conductance capacitance
        set hand [lrepeat [llength $unknown] 0.0]
        foreach device [dict get $a21oi devices] {
            set v {}
            foreach terminal {d g s b} {
                set net [dict get $device $terminal]
                if {$net eq "B1"} {
                    dict set v $terminal [expr {$terminal eq "g" ? 0.7 - 0.02 : 0.7}]
                } elseif {[dict exists $circuit known $net]} {
                    dict set v $terminal [dict get $circuit known $net]
                } else {
                    dict set v $terminal [lindex $volts [lsearch -exact $unknown $net]]
                }
            }
            set prepared [acm::prepare [dict get [models $a21oi] [dict get $device name]]]
            set id [lindex [acm::evaluate $prepared [dict get $v g] [dict get $v s] [dict get $v d] [dict get $v b]] 0]
            foreach terminal {d s} sense {1.0 -1.0} {
                set k [lsearch -exact $unknown [dict get $device $terminal]]
                if {$k >= 0} {
                    lset hand $k [expr {[lindex $hand $k] + $sense * 1.1 * $id + 1e-12 * ([dict get $v $terminal] - [dict get $v b])}]
                }
            }
        }
        set worst 0.0
        foreach a $currents b $hand {
            set worst [expr {max($worst, abs($a - $b) / max(abs($b), 1e-12))}]
        }
        # the output's own capacitance holds the load and Cp: 2.3 fF more than at no load
        set bare [lindex [predict::assemble $circuit $volts 0.7 [dict replace $params load 0.0 Cp 0.0]] 2]
        set output [dict get $circuit output]
        set added [expr {[lindex $capacitance $output $output] - [lindex $bare $output $output]}]
        list [expr {$worst < 1e-9}] [expr {abs($added - 2.3e-15) < 1e-21}]
    } -result {1 1}

    test predict-junction-1 {the written assembly of a21oi_1 B1 adds to each unknown's own capacitance the sum of its drain and source junctions, taken device by device, nfet and pfet alike} -body {
        variable a21oi
        variable hd
        set arc [dict create pin B1 output Y state {A1 1 A2 0} edge rise]
        set plain [models $a21oi]
        set junctions {}
        dict for {name params} $plain {
            dict set junctions $name [dict merge $params [expr {[dict get $params type] eq "n" ? {Cj 2.4e-10 mj 0.8 pbj 0.96} : {Cj 2.1e-10 mj 0.64 pbj 0.98}}]]
        }
        set with [predict::circuit $a21oi $junctions $arc $hd]
        set without [predict::circuit $a21oi $plain $arc $hd]
        set unknown [dict get $with unknown]
        set volts [lmap net $unknown {expr {0.3 + 0.2 * [lsearch -exact $unknown $net]}}]
        set params {kappa 1.0 dV 0.0 Cp 0.0 load 1e-15}
        set added [lindex [predict::assemble $with $volts 0.7 $params] 2]
        set bare [lindex [predict::assemble $without $volts 0.7 $params] 2]
        set hand [lrepeat [llength $unknown] 0.0]
        foreach device [dict get $a21oi devices] {
            set prepared [acm::prepare [dict get $junctions [dict get $device name]]]
            set bulk [dict get $with known [dict get $device b]]
            foreach terminal {d s} {
                set k [lsearch -exact $unknown [dict get $device $terminal]]
                if {$k >= 0} {
                    # reverse bias: above the bulk for an nfet, below it for a pfet
                    set reverse [expr {[dict get $device type] eq "n" ? [lindex $volts $k] - $bulk : $bulk - [lindex $volts $k]}]
                    lset hand $k [expr {[lindex $hand $k] + [lindex [acm::junction $prepared $reverse] 0]}]
                }
            }
        }
        set worst 0.0
        set off_diagonal 0.0
        foreach k [util::range [llength $unknown]] {
            set difference [expr {[lindex $added $k $k] - [lindex $bare $k $k]}]
            puts [format "    %s: %.4g F added against %.4g F summed device by device" [lindex $unknown $k] $difference [lindex $hand $k]]
            set worst [expr {max($worst, abs($difference - [lindex $hand $k]) / max([lindex $hand $k], 1e-18))}]
            foreach j [util::range [llength $unknown]] {
                if {$j != $k} {
                    set off_diagonal [expr {max($off_diagonal, abs([lindex $added $k $j] - [lindex $bare $k $j]))}]
                }
            }
        }
        list [expr {$worst < 1e-9}] [expr {$off_diagonal == 0.0}] [expr {[::tcl::mathfunc::min {*}$hand] > 0.0}]
    } -result {1 1 1}

    test predict-assemble-2 {a plan constant that is not a number fails when the assembly is written} -body {
        predict::assembler [list [list {} {{unknown 0} {known 1.8} {known x} {known 0.0}} 0 {} {} {} {} {} {} {}]] 1 0
    } -returnCodes error -result {plan constant x is not a number}

    # Start of Newton

    test predict-start-1 {three points of a parabola at unequal steps extrapolate to it exactly, and in reverse order of steps} -body {
        proc parabola {t} {expr {0.3 - 2.0 * $t + 5.0 * $t * $t}}
        set result {}
        foreach steps {{0.25 0.1 0.4} {0.4 0.1 0.25}} {
            lassign $steps h1 h2 h3
            set t 1.0
            set points [list [list [parabola $t]] [list [parabola [expr {$t - $h2}]]] [list [parabola [expr {$t - $h2 - $h3}]]]]
            set start [lindex [predict::start $points $steps] 0]
            lappend result [expr {abs($start - [parabola [expr {$t + $h1}]]) < 1e-12}]
        }
        set result
    } -result {1 1}

    test predict-start-2 {two points extrapolate along their line, and one point stays where it is} -body {
        list [predict::start {{2.0 1.0} {1.0 3.0}} {0.5 0.25}] [predict::start {{2.0 1.0}} {0.5}]
    } -result {{4.0 -3.0} {2.0 1.0}}
}

cleanupTests
