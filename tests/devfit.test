# Device fit tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util pool deck netlist acm lm devfit

namespace eval ::devfittest {
    namespace path ::blankfill
    variable vdd 1.8

    # Known parameters with every refinement away from its neutral value
    variable known [acm::core_params {type n Ish 9e-8 n 1.0 VT0 0.62 gamma 0.5 phi0 0.85 zeta 0.04
        sigma 0.04 sigma_w 0.06 dVw 0.05 qc 1.5 theta 0.05 theta2 0.002 delta 0.03 lambda 0.06 Vclm 0.2
        Coxp 7e-3 Cov 2.8e-10 Cj 2.4e-10 mj 0.8 pbj 0.96 W 0.65e-6 L 0.15e-6 nf 1 temp 25}]
    variable geometry {model sky130_fd_pr__nfet_01v8 type n w 0.65e-6 l 0.15e-6 params {}}

    # Bench results that the model itself gives, in the layout of the benches
    proc synthetic_bench {params} {
        variable vdd
        set prepared [acm::prepare $params]
        set dc_values {}
        set dc_biases {}
        set point 0
        foreach source {0.0 0.3} {
            foreach drain {0.05 0.4 1.8} {
                set drain [expr {min($vdd, $source + $drain)}]
                for {set k 0} {$source + 0.1 * $k <= $vdd + 1e-9} {incr k} {
                    set gate [expr {$source + 0.1 * $k}]
                    set id [lindex [acm::evaluate $prepared $gate $source $drain 0.0] 0]
                    dict set dc_values id${k}_$point [expr {-$id}]
                    lappend dc_biases [list $point id$k $gate $source $drain]
                }
                incr point
            }
        }
        foreach gate {0.8 1.2 1.8} {
            for {set k 1} {0.1 * $k <= $vdd + 1e-9} {incr k} {
                set drain [expr {0.1 * $k}]
                set id [lindex [acm::evaluate $prepared $gate 0.0 $drain 0.0] 0]
                dict set dc_values id${k}_$point [expr {-$id}]
                lappend dc_biases [list $point id$k $gate 0.0 $drain]
            }
            incr point
        }

        # capacitances and gate charges with the overlaps added
        set overlap [lindex $prepared end]
        set ac_values {}
        set ac_biases {}
        foreach gate {0.2 0.6 1.0 1.4 1.8} {
            set matrix [lindex [acm::evaluate $prepared $gate 0.0 0.0 0.0] 5]
            dict set ac_values cgg_$gate [expr {[lindex $matrix 5] + 2.0 * $overlap}]
            lappend ac_biases [list cgg_$gate cgg $gate 0.0 0.0]
        }
        foreach reverse {0.0 0.3 0.6 0.9 1.2 1.5 1.8} {
            dict set ac_values cbd_$reverse [lindex [acm::junction $prepared $reverse] 0]
            lappend ac_biases [list cbd_$reverse cbd 0.0 0.0 $reverse]
        }
        set qg_values {}
        set qg_records {}
        foreach {name start end} {qa {0 0 1.8 0} {1.8 0 0 0}  qb {1.8 0 0 0} {0.9 0 0.9 0}  qc {0 0 0 0} {1.8 0 0 0}} {
            set charge 0.0
            foreach bias [list $end $start] sign {1.0 -1.0} {
                lassign $bias VG VS VD VB
                set qg [lindex [acm::evaluate $prepared $VG $VS $VD $VB] 15]
                set charge [expr {$charge + $sign * ($qg + $overlap * (2.0 * $VG - $VS - $VD))}]
            }
            dict set qg_values $name [expr {-$charge}]
            lappend qg_records [dict create key $name start $start end $end]
        }
        return [list $dc_values $dc_biases $ac_values $ac_biases $qg_values $qg_records]
    }

    # Summary of fit errors, each figure set to one value
    proc summary {figure value} {
        set result [dict create weak {points 5 median 0.1 worst 0.2} moderate {points 5 median 0.05 worst 0.2} \
            strong {points 5 median 0.01 worst 0.1} switching {points -1 weighted 0.01} junction {points 18 median 0.001 worst 0.004}]
        if {$figure eq "switching"} {
            dict set result switching weighted $value
        } else {
            lassign [split $figure _] region statistic
            dict set result $region $statistic $value
        }
        return $result
    }

    test devfit-recover-1 {the fit recovers known parameters from a table that the model generated, every refinement active} -body {
        variable known
        variable geometry
        variable vdd
        set started [clock seconds]
        set fitted [devfit::fit $geometry {*}[synthetic_bench $known] $vdd 25]
        set params [dict get $fitted params]
        puts "    fit [dict get $fitted fit dc status] after [dict get $fitted fit dc iterations] iterations in [expr {[clock seconds] - $started}] s"
        set faults {}
        foreach name {Ish VT0 gamma phi0 zeta sigma sigma_w dVw qc theta theta2 delta lambda Vclm Coxp Cov Cj mj pbj} {
            set want [dict get $known $name]
            set got [dict get $params $name]
            puts "    $name [format %.5g $got] against [format %.5g $want]"
            if {abs($got - $want) > 0.02 * abs($want)} {
                lappend faults $name
            }
        }
        set worst [dict get $fitted errors strong worst]
        puts "    strong-inversion worst error [format %.2g $worst]"
        list $faults [expr {$worst < 1e-4}] [dict get $fitted misses]
    } -result {{} 1 {}}

    test devfit-judge-1 {each bound just met passes and just missed is reported with its figure} -body {
        set faults {}
        foreach {figure limit} {strong_median 0.025 strong_worst 0.15 moderate_median 0.08 moderate_worst 0.30
                switching 0.03 weak_median 0.25 junction_worst 0.02} {
            set met [devfit::judge sky130_fd_pr__nfet_01v8 [summary $figure [expr {$limit * 0.999}]]]
            set missed [devfit::judge sky130_fd_pr__nfet_01v8 [summary $figure [expr {$limit * 1.001}]]]
            if {[llength $met] || [llength $missed] != 1 || [lindex $missed 0 0] ne $figure} {
                lappend faults "$figure: $met / $missed"
            }
        }
        set faults
    } -result {}

    test devfit-judge-2 {the weak-inversion median bound is 25 % for nfet_01v8 and 60 % for pfet_01v8_hvt} -body {
        list [llength [devfit::judge sky130_fd_pr__nfet_01v8 [summary weak_median 0.3]]] \
            [llength [devfit::judge sky130_fd_pr__pfet_01v8_hvt [summary weak_median 0.3]]] \
            [llength [devfit::judge sky130_fd_pr__pfet_01v8_hvt [summary weak_median 0.61]]]
    } -result {1 0 1}

    test devfit-judge-3 {a region with no bench point is a miss, not a pass} -body {
        set summary [summary strong_median 0.01]
        dict set summary moderate {points 0}
        lmap miss [devfit::judge sky130_fd_pr__nfet_01v8 $summary] {lindex $miss 0}
    } -result {moderate_median moderate_worst}

    test devfit-judge-4 {a model without a weak-inversion bound fails naming it} -body {
        devfit::judge sky130_fd_pr__nokit_fet [summary strong_median 0.01]
    } -returnCodes error -result {no weak-inversion bound for model sky130_fd_pr__nokit_fet}

    test devfit-spread-1 {the worst error is the larger, unequal values in both orders} -body {
        list [dict get [devfit::spread {0.02 0.31}] worst] [dict get [devfit::spread {0.31 0.02}] worst] \
            [dict get [devfit::spread {0.02 0.31 0.05}] median]
    } -result {0.31 0.31 0.05}

    test devfit-start-1 {gm/ID start values from a core-model transfer curve give n and VT0 near their values} -body {
        set p [acm::core_params {type n Ish 1e-7 n 1.35 VT0 0.5 zeta 0.0 sigma 0.0 lambda 0.0 Vclm 0.3
            Coxp 8e-3 Cov 0 Cj 0.0 mj 0.5 pbj 1.0 W 1e-6 L 1e-6 nf 1 temp 25}]
        set transfer {}
        for {set k 0} {$k <= 36} {incr k} {
            set gate [expr {0.05 * $k}]
            lappend transfer [list $gate [dict get [acm::eval $p $gate 0 1.8] id]]
        }
        lassign [devfit::start_values $transfer 1e-6 1e-6 [acm::phit 25]] log_is slope gate
        puts "    n [format %.3f $slope], VT0 [format %.3f $gate], Is [format %.3g [expr {exp($log_is)}]]"
        list [expr {abs($slope - 1.35) < 0.05}] [expr {abs($gate - 0.5) < 0.06}]
    } -result {1 1}

    test devfit-junction-1 {a bench with three drain-to-bulk points fails, and one with four is fitted} -body {
        variable known
        variable geometry
        variable vdd
        lassign [synthetic_bench $known] dc_values dc_biases ac_values ac_biases qg_values qg_records
        set junction_biases [lsearch -all -inline -index 1 $ac_biases cbd]
        set other_biases [lsearch -all -inline -not -index 1 $ac_biases cbd]
        set short [concat $other_biases [lrange $junction_biases 0 2]]
        set enough [concat $other_biases [lrange $junction_biases 0 3]]
        catch {devfit::fit $geometry $dc_values $dc_biases $ac_values $short $qg_values $qg_records $vdd 25} message
        set fitted [devfit::fit $geometry $dc_values $dc_biases $ac_values $enough $qg_values $qg_records $vdd 25]
        puts "    four points: Cj [format %.4g [dict get $fitted params Cj]] mj [format %.3f [dict get $fitted params mj]] pbj [format %.3f [dict get $fitted params pbj]]"
        list $message [expr {abs([dict get $fitted params Cj] / 2.4e-10 - 1.0) < 0.02}] [dict get $fitted errors junction points]
    } -result {{nfet_01v8_w0.65_l0.15: only 3 drain-to-bulk capacitance points, 4 at least} 1 4}

    test devfit-junction-2 {a junction fit that rests on a bound is a miss, and a judge of a junction just past 2 % is one too} -body {
        variable known
        variable geometry
        variable vdd
        # A grading of 0.97 lies past the fit's upper bound of 0.95.
        lassign [synthetic_bench [dict replace $known mj 0.97]] dc_values dc_biases ac_values ac_biases qg_values qg_records
        set fitted [devfit::fit $geometry $dc_values $dc_biases $ac_values $ac_biases $qg_values $qg_records $vdd 25]
        set names [lmap miss [dict get $fitted misses] {lindex $miss 0}]
        list [expr {"junction_mj" in $names}] [lmap miss [devfit::judge sky130_fd_pr__nfet_01v8 [summary junction_worst 0.0201]] {lindex $miss 0}]
    } -result {1 junction_worst}

    test devfit-bench-1 {a bench value missing from the saved results fails naming the geometry and the key} -body {
        variable known
        variable geometry
        lassign [synthetic_bench $known] dc_values dc_biases ac_values ac_biases qg_values qg_records
        set result [dict create status ok values [dict remove $dc_values id3_1] error {}]
        devfit::bench_values $geometry $result [lmap bias $dc_biases {string cat [lindex $bias 1] _ [lindex $bias 0]}]
    } -returnCodes error -match glob -result {nfet_01v8_w0.65_l0.15: *id3_1 (point 1)*}
}

cleanupTests
