# Sensitivity model tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util pool deck netlist acm lm logic liberty predict calibrate trust verify devfit flow

namespace eval ::sensitivitytest {
    namespace path ::blankfill

    # Device parameters of the order of the tt fits, as in the predictor tests
    variable nfet [acm::core_params {type n Ish 8.8e-8 n 1.22 VT0 0.73 zeta 0.027 sigma 0.04 lambda 0.1 Vclm 0.05
        Coxp 6.7e-3 Cov 2.5e-10 Cj 0.0 mj 0.5 pbj 1.0 W 0.65e-6 L 0.15e-6 nf 1 temp 25}]
    variable pfet [acm::core_params {type p Ish 1.9e-8 n 1.23 VT0 0.84 zeta 0.005 sigma 0.038 lambda 0.1 Vclm 0.05
        Coxp 8.4e-3 Cov 7.5e-11 Cj 0.0 mj 0.5 pbj 1.0 W 1.0e-6 L 0.15e-6 nf 1 temp 25}]
    variable library {kit sky130hd corner tt_025C_1v80 vdd 1.8 derate 1.0 lower 0.2 upper 0.8 input 0.5 output 0.5}
    variable cell [netlist::read sky130hd sky130_fd_sc_hd__inv_8]
    variable grid [flow::grid sky130hd tt_025C_1v80 sky130_fd_sc_hd__inv_8]

    # ACM parameters for each merged device, with an optional threshold offset on the nfet
    proc models {{nfet_shift 0.0}} {
        variable cell
        variable nfet
        variable pfet
        set models {}
        foreach device [dict get $cell devices] {
            set p [set [dict get $device type]fet]
            if {[dict get $device type] eq "n"} {
                dict set p VT0 [expr {[dict get $p VT0] + $nfet_shift}]
            }
            dict set p nf [dict get $device nf]
            dict set models [dict get $device name] $p
        }
        return $models
    }

    # Work item of the output fall of hd inv_8, its table started at the origin
    proc work {name {nfet_shift 0.0}} {
        variable cell
        variable library
        variable grid
        set context [dict create cell $cell library $library models [models $nfet_shift]]
        set group [lindex [logic::arcs $cell] 0]
        set circuit [predict::side_circuit $context $group {} fall]
        set work [dict create name $name group $group edge fall states [list {}] circuits [list $circuit] \
            grid $grid library $library params {1.0 0.0 0.0} recomputed 0]
        predict::table_start $work {1.0 0.0 0.0}
        return $work
    }

    # Nine grid points, the corners, edge centres and centre
    proc nine {} {
        variable grid
        set points {}
        foreach i {0 3 6} {
            foreach j {0 3 6} {
                lappend points [list [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
            }
        }
        return $points
    }

    test sensitivity-model-1 {the model reproduces a full prediction within 0.1 tolerance units for steps of a tenth of each range} -body {
        variable grid
        set work [work model-1]
        set cp_step [expr {0.1 * ([lindex [dict get $grid loads] 1] - [lindex [dict get $grid loads] 0])}]
        set worst 0.0
        foreach params [list {1.0833 0.0 0.0} {0.9167 0.0 0.0} {1.0 0.010 0.0} {1.0 -0.010 0.0} [list 1.0 0.0 $cp_step]] {
            foreach pair [nine] {
                set model [predict::model_value $work $params {*}$pair]
                set full [predict::cached [lindex [dict get $work circuits] 0] $params {*}$pair]
                foreach kind {delay slew} {
                    set error [expr {abs([calibrate::residual [dict get $full $kind] [dict get $model $kind]])}]
                    if {$error > 0.1} {
                        puts [format "    %s %s at %s: %.3f units" $params $kind $pair $error]
                    }
                    set worst [expr {max($worst, $error)}]
                }
            }
        }
        puts [format "    worst %.3f tolerance units over 45 points and both figures" $worst]
        expr {$worst <= 0.1}
    } -result 1

    test sensitivity-kappa-1 {the identity-based kappa sensitivity matches a full prediction at kappa 1.05 within 0.05 tolerance units at three grid points} -body {
        variable grid
        set work [work kappa-1]
        set worst 0.0
        foreach key {{1 1} {3 3} {5 5}} {
            lassign $key i j
            set pair [list [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
            set origin [predict::model_value $work {1.0 0.0 0.0} {*}$pair]
            set full [predict::cached [lindex [dict get $work circuits] 0] {1.05 0.0 0.0} {*}$pair]
            foreach kind {delay slew} entry [predict::model_entries $work {*}$pair] {
                set slope [lindex [calibrate::entry_sensitivity $entry {1.0 0.0 0.0} {1.0 0.0 0.0}] 0]
                set linear [expr {[dict get $origin $kind] + 0.05 * $slope}]
                set error [expr {abs([calibrate::residual [dict get $full $kind] $linear])}]
                puts [format "    %s at %s: %.2f ps from the identity, %.2f ps predicted, %.3f units" $kind $pair \
                    [expr {1e12 * $linear}] [expr {1e12 * [dict get $full $kind]}] $error]
                set worst [expr {max($worst, $error)}]
            }
        }
        expr {$worst <= 0.05}
    } -result 1

    test sensitivity-recompute-1 {a fit that moves dV by 30 mV predicts the table again, and one of 5 mV does not} -body {
        variable grid
        set result {}
        foreach shift {0.030 0.005} {
            set work [work recompute-[expr {int($shift * 1000)}]]
            set direct [dict create]
            set used [calibrate::first_round 7 7]
            foreach key $used {
                lassign $key i j
                dict set direct $key [predict::cached [lindex [dict get $work circuits] 0] [list 1.0 $shift 0.0] \
                    [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
            }
            set fitted [calibrate::fit_edge $work $used $direct]
            lappend result [expr {[dict get $fitted recomputed] > 0}] [format %.1f [expr {1e3 * [lindex [dict get $fitted params] 1]}]]
        }
        set result
    } -result {1 30.0 0 5.0}

    test sensitivity-flag-1 {a table with a 20 mV threshold error is flagged near its slow-ramp light-load corner and the next point goes there} -body {
        variable grid
        set work [work flag-1]
        set truth [work flag-1-truth 0.020]
        set used [calibrate::first_round 7 7]
        set direct [dict create]
        foreach key $used {
            lassign $key i j
            dict set direct $key [predict::cached [lindex [dict get $truth circuits] 0] {1.0 0.0 0.0} \
                [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
        }
        set work [calibrate::fit_edge $work $used $direct]
        dict set work direct $direct
        set work [calibrate::surfaces $work $used]
        set estimates [trust::kit_estimates $work]
        set all [calibrate::all_points $grid]
        set next [lindex [calibrate::next_candidates $all $used {} $estimates] 0]
        set flagged {}
        foreach key $all estimate $estimates {
            if {$estimate > 1.0 && $key ni $used} {
                lappend flagged $key
            }
        }
        puts [format "    dV %.1f mV with standard error %.2f mV, flagged %s, next %s" [expr {1e3 * [lindex [dict get $work params] 1]}] \
            [expr {1e3 * [lindex [dict get $work errors] 1]}] $flagged $next]

        # the slow-ramp light-load corner is {6 0}; its neighbours are within two steps
        lassign $next i j
        list [expr {[llength $flagged] > 0}] [expr {$i >= 4 && $j <= 2}]
    } -result {1 1}

    test sensitivity-terms-1 {a coverage round keeps the leave-one-out refits and every term, a normal round only what its estimator reads} -body {
        variable grid
        set used [calibrate::first_round 7 7]
        set out {}
        foreach terms {all estimator} {
            predict::reset
            set work [work terms-$terms]
            set truth [work terms-$terms-truth 0.010]
            set direct [dict create]
            foreach key $used {
                lassign $key i j
                dict set direct $key [predict::cached [lindex [dict get $truth circuits] 0] {1.0 0.0 0.0} \
                    [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
            }
            set work [calibrate::fit_edge $work $used $direct]
            dict set work direct $direct
            dict set work terms $terms
            set work [calibrate::surfaces $work $used]
            set transition [lindex [dict get $grid transitions] 2]
            set load [lindex [dict get $grid loads] 4]
            set refits [expr {[llength [dict get $work jackknife]] ? [dict get $work jackknife count] : 0}]
            lappend out $refits [catch {trust::entry_terms $work $transition $load} message]
            if {$terms eq "all"} {
                lappend out [lsort [dict keys $message]] [expr {[dict get $message jackknife] > 0.0}]
            } else {
                lappend out [string match "*has no leave-one-out refits*" $message]
            }
        }
        set out
    } -cleanup {predict::reset} -result {5 0 {bend jackknife parameter spatial_bend spatial_largest spatial_rms} 1 0 1 1}

    # Work item of one edge of either inv_8, its table filled at the first origin
    proc edge_work {name cell_name edge} {
        variable nfet
        variable pfet
        set kit [flow::kit_of $cell_name]
        set cell [netlist::read $kit $cell_name]
        set grid [flow::grid $kit tt_025C_1v80 $cell_name]
        set library [flow::library $kit tt_025C_1v80]
        set models {}
        foreach device [dict get $cell devices] {
            set p [set [dict get $device type]fet]
            dict set p nf [dict get $device nf]
            dict set models [dict get $device name] $p
        }
        set context [dict create cell $cell library $library models $models]
        set group [lindex [logic::arcs $cell] 0]
        set circuit [predict::side_circuit $context $group {} $edge]
        set work [dict create name $name group $group edge $edge states [list {}] circuits [list $circuit] \
            grid $grid library $library params {1.0 0.0 0.0} recomputed 0]
        predict::table_fill $work {1.0 0.0 0.0}
        return $work
    }

    test sensitivity-final-1 {the linear model about the first origin reproduces a full prediction at final parameters within 0.1 tolerance units at nine grid points of each inv_8 edge} -body {
        # final parameters as the make run at commit 8e26a2a fitted them on each edge
        set worst {}
        foreach {cell_name edge params} {
            sky130_fd_sc_hd__inv_8 rise {1.000 -0.0031 1.61e-15}
            sky130_fd_sc_hd__inv_8 fall {1.023 0.0026 1.65e-15}
            sky130_fd_sc_hdll__inv_8 rise {0.988 -0.0020 1.68e-15}
            sky130_fd_sc_hdll__inv_8 fall {1.024 0.0050 1.49e-15}
        } {
            set work [edge_work final-$cell_name-$edge $cell_name $edge]
            set grid [dict get $work grid]
            set pairs {}
            foreach i {0 3 6} {
                foreach j {0 3 6} {
                    lappend pairs [list [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
                }
            }
            set error [predict::model_check $work $params $pairs]
            puts [format "    %s %s at {%s}: worst %.3f tolerance units" $cell_name $edge $params $error]
            lappend worst [expr {$error <= 0.1}]
        }
        set worst
    } -result {1 1 1 1}

    test sensitivity-final-2 {a step past the model's range fails the check and names the parameter} -body {
        set work [edge_work final-range sky130_fd_sc_hd__inv_8 fall]
        predict::model_check $work {1.0 0.030 0.0} [list [list 1e-11 5e-16]]
    } -returnCodes error -match glob -result {*can't stand in at {1.0 0.030 0.0}: dV 30.0 mV is more than 25 mV from 0.0 mV}

    # A two-state work item whose predictions are canned delays, by state and origin
    proc canned_work {name delays} {
        variable grid
        variable library
        set ::sensitivitytest::canned $delays
        set ::sensitivitytest::asked {}
        set work [dict create name $name group {pin A output Y sense negative_unate} edge fall states {{B 0} {B 1}} \
            circuits {{state 0} {state 1}} grid $grid library $library params {1.0 0.0 0.0} recomputed 0]
        return $work
    }

    test sensitivity-ties-1 {at the final origin only the states tied at the first are predicted again, in both orders} -setup {
        rename ::blankfill::predict::cached ::sensitivitytest::real_cached
        proc ::blankfill::predict::cached {circuit params transition load {settle 0}} {
            set state [dict get $circuit state]
            lappend ::sensitivitytest::asked [list $state $params]
            set delay [lindex $::sensitivitytest::canned $state]
            return [dict create delay $delay slew 2e-11]
        }
    } -body {
        set out {}
        # 100 and 50 ps on a 10 ps ramp are not tied, 100 and 95 ps are
        foreach delays {{100e-12 50e-12} {50e-12 100e-12} {100e-12 95e-12}} {
            set work [canned_work ties $delays]
            predict::reset
            predict::table_start $work {1.0 0.0 0.0}
            set first [predict::table_entry $work 1e-11 5e-16]
            predict::table_start $work {1.02 0.003 1.5e-15}
            set ::sensitivitytest::asked {}
            set final [predict::table_entry $work 1e-11 5e-16]
            lappend out [lindex $first 0] [lsort -unique [lmap ask $::sensitivitytest::asked {lindex $ask 0}]]
        }
        set out
    } -cleanup {
        rename ::blankfill::predict::cached {}
        rename ::sensitivitytest::real_cached ::blankfill::predict::cached
        predict::reset
    } -result {0 0 1 1 0 {0 1}}

    test sensitivity-fixed-1 {a group edge held at earlier parameters predicts an entry at its origin alone, where a fitted one also predicts its dV, Cp and second Cp shifts, and carries zero slopes} -setup {
        rename ::blankfill::predict::cached ::sensitivitytest::real_cached
        proc ::blankfill::predict::cached {circuit params transition load {settle 0}} {
            lappend ::sensitivitytest::asked [list [dict get $circuit state] $params]
            return [dict create delay [lindex $::sensitivitytest::canned [dict get $circuit state]] slew 2e-11]
        }
    } -body {
        set out {}
        foreach held {0 1} {
            set work [canned_work fixed-$held {100e-12 95e-12}]
            if {$held} {
                dict set work fixed {params {1.02 0.003 1.5e-15}}
            }
            predict::reset
            predict::table_start $work {1.02 0.003 1.5e-15}
            set ::sensitivitytest::asked {}
            set entry [predict::table_entry $work 1e-11 5e-16]
            lappend out [llength [lsort -unique [lmap ask $::sensitivitytest::asked {lindex $ask 1}]]] [lrange $entry 3 8]
        }
        set out
    } -cleanup {
        rename ::blankfill::predict::cached {}
        rename ::sensitivitytest::real_cached ::blankfill::predict::cached
        predict::reset
    } -match glob -result {4 * 1 {0.0 0.0 0.0 0.0 0.0 0.0}}

    test sensitivity-fixed-2 {a held group edge keeps its earlier standard errors while its residuals, and so its physics residual, are those of the present predictor} -body {
        variable grid
        set used [calibrate::first_round 7 7]
        set out {}
        foreach held {0 1} {
            predict::reset
            set work [work fixed-surfaces-$held]
            if {$held} {
                dict set work fixed [dict create params {1.0 0.0 0.0} errors {0.5 0.1 1e-15}]
            }
            set direct [dict create]
            foreach key $used {
                lassign $key i j
                dict set direct $key [predict::cached [lindex [dict get $work circuits] 0] {1.0 0.020 0.0} \
                    [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
            }
            dict set work direct $direct
            set work [calibrate::surfaces $work $used]
            lappend out [expr {[dict get $work errors] eq {0.5 0.1 1e-15}}] [expr {[dict get $work physics] > 0.5}]
        }
        set out
    } -cleanup {predict::reset} -result {0 1 1 1}
}

cleanupTests
