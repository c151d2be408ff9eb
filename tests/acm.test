# ACM model tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use acm

namespace eval ::acmtest {
    namespace path ::blankfill
    variable nfet [acm::core_params {type n Ish 0.6e-6 n 1.3 VT0 0.45 zeta 0.05 sigma 0.02 lambda 0.1 Vclm 0.3
        Coxp 8.5e-3 Cov 2e-10 W 0.65e-6 L 0.15e-6 nf 1 temp 25}]
    variable pfet [acm::core_params {type p Ish 0.2e-6 n 1.4 VT0 0.65 zeta 0.03 sigma 0.015 lambda 0.08 Vclm 0.3
        Coxp 8.2e-3 Cov 2.2e-10 W 1.0e-6 L 0.15e-6 nf 1 temp 25}]
    variable vdd 1.8

    # every refinement away from its neutral value
    variable nfet_refined [dict merge $nfet {n 1.0 gamma 0.55 phi0 0.85 sigma 0.02 sigma_w 0.05
        dVw 0.08 qc 2.0 theta 0.04 theta2 0.002 delta 0.02}]
    variable pfet_refined [dict merge $pfet {n 1.0 gamma 0.45 phi0 0.8 sigma 0.015 sigma_w 0.04
        dVw 0.06 qc 1.5 theta 0.03 theta2 0.001 delta 0.03}]

    # Core model of the ACM chapter, kept apart from the package to compare with
    proc core_model {p VG VS VD VB} {
        dict with p {}
        set sign [expr {$type eq "p" ? -1.0 : 1.0}]
        set thermal [acm::phit $temp]
        set vg [expr {$sign * ($VG - $VB)}]
        set vs [expr {$sign * ($VS - $VB)}]
        set vd [expr {$sign * ($VD - $VB)}]
        set flip 1.0
        if {$vd < $vs} {
            lassign [list $vd $vs] vs vd
            set flip -1.0
        }
        set vp [expr {($vg - $VT0 + $sigma * ($vs + $vd)) / $n}]
        set qf [acm::charge [expr {($vp - $vs) / $thermal}]]
        set qr [acm::charge [expr {($vp - $vd) / $thermal}]]
        set vdsat [expr {$thermal * ($qf + log(100.0))}]
        set leff $L
        if {$vd - $vs > $vdsat} {
            set leff [expr {$L * (1.0 - $lambda * log(1.0 + ($vd - $vs - $vdsat) / $Vclm))}]
        }
        set is [expr {$Ish * $W / $leff * $nf}]

        # (2.56) written without the cancellation of its usual form
        set e [expr {2.0 * $qf * $zeta / (1.0 + $zeta) ** 2}]
        set root [expr {sqrt(1.0 + $e)}]
        set clamp [expr {max($qr, $qf * ($zeta * (1.0 + $root) + $e / (1.0 + $root)) / ((1.0 + $zeta) * (1.0 + $root)))}]
        set id [expr {$sign * $flip * $is * ($qf - $clamp) * ($qf + $clamp + 2.0) / (1.0 + $zeta * ($qf - $clamp))}]

        # charges of Table 2.1 in closed form
        set cox [expr {$Coxp * $W * $L * $nf}]
        set span [expr {$qf + $qr + 2.0}]
        set total [expr {(2.0 * $qf * $qf + 2.0 * $qf * $qr + 3.0 * $qf + 2.0 * $qr * $qr + 3.0 * $qr) / (3.0 * $span)}]
        set drain [expr {(8.0 * $qf ** 3 + 16.0 * $qf * $qf * $qr + 25.0 * $qf * $qf + 24.0 * $qf * $qr * $qr + 50.0 * $qf * $qr
            + 20.0 * $qf + 12.0 * $qr ** 3 + 45.0 * $qr * $qr + 40.0 * $qr) / (30.0 * $span * $span)}]
        set qi [expr {-$n * $cox * $thermal * $total}]
        set qd [expr {-$n * $cox * $thermal * $drain}]
        set qs [expr {$qi - $qd}]
        if {$flip < 0} {
            lassign [list $qd $qs] qs qd
        }
        set qg [expr {-$qi / $n + $cox * ($n - 1.0) * $vp}]
        list $id [expr {$sign * $qg}] [expr {$sign * $qs}] [expr {$sign * $qd}]
    }

    # Biases of both types across the regions, VB away from the source in some
    proc bias_set {type} {
        if {$type eq "n"} {
            return {0.2 0 1.8 0  0.2 0 0.05 0  0.5 0 1.8 0  0.5 0 0.1 0  0.9 0 1.8 0  1.2 0 0.05 0
                1.8 0 1.8 0  1.8 0 0.3 0  1.8 0.4 1.2 0  1.0 0.3 0.35 0  1.5 0.2 1.8 -0.3  0.7 1.8 0.1 0
                1.8 1.2 0.6 -0.2}
        }
        return {1.6 1.8 0 1.8  1.6 1.8 1.75 1.8  1.2 1.8 0 1.8  1.2 1.8 1.7 1.8  0.8 1.8 0 1.8  0.4 1.8 1.75 1.8
            0 1.8 0 1.8  0 1.8 1.5 1.8  0 1.4 0.6 1.8  0.6 1.5 1.45 1.8  0.2 1.6 0 1.9  1.0 0 1.7 1.8
            0 0.6 1.2 2.0}
    }

    # Central difference of one output of evaluate against one terminal
    proc numeric {p index terminal VG VS VD VB {h 1e-5}} {
        set prepared [acm::prepare $p]
        set plus [dict create VG $VG VS $VS VD $VD VB $VB]
        set minus $plus
        dict set plus $terminal [expr {[dict get $plus $terminal] + $h}]
        dict set minus $terminal [expr {[dict get $minus $terminal] - $h}]
        set high [lindex [acm::evaluate $prepared {*}[dict values $plus]] $index]
        set low [lindex [acm::evaluate $prepared {*}[dict values $minus]] $index]
        expr {($high - $low) / (2.0 * $h)}
    }

    proc cox {p} {
        expr {[dict get $p Coxp] * [dict get $p W] * [dict get $p L] * [dict get $p nf]}
    }

    # Numerical -dQG/dV at one terminal by central difference
    proc gate_derivative {p terminal VG VS VD {VB 0}} {
        set h 1e-4
        set plus [list VG $VG VS $VS VD $VD VB $VB]
        set minus $plus
        dict set plus $terminal [expr {[dict get $plus $terminal] + $h}]
        dict set minus $terminal [expr {[dict get $minus $terminal] - $h}]
        set high [dict get [acm::charges $p {*}[dict values $plus]] qg]
        set low [dict get [acm::charges $p {*}[dict values $minus]] qg]
        expr {-($high - $low) / (2.0 * $h)}
    }

    # Agreement within a relative tolerance, with an absolute floor for values below precision
    proc near {a b relative {floor 0.0}} {
        expr {abs($a - $b) <= $relative * max(abs($a), abs($b)) || (abs($a) <= $floor && abs($b) <= $floor)}
    }

    # Inversion charge and Ward-Dutton drain charge by midpoint sums over x
    proc channel_sums {qf qr steps} {
        set i_f [expr {$qf * ($qf + 2.0)}]
        set i_r [expr {$qr * ($qr + 2.0)}]
        set total 0.0
        set drain 0.0
        for {set k 0} {$k < $steps} {incr k} {
            set x [expr {($k + 0.5) / $steps}]
            set q [expr {sqrt(1.0 + $i_f - $x * ($i_f - $i_r)) - 1.0}]
            set total [expr {$total + $q / $steps}]
            set drain [expr {$drain + $x * $q / $steps}]
        }
        list $total $drain
    }
}

namespace eval ::acmtest {

    # Charge solve

    test acm-charge-1 {charge table agrees with the exact solve within 1e-6 from x = -45 to 210} -body {
        set worst 0.0
        for {set x -45.0} {$x <= 210.0} {set x [expr {$x + 0.0173}]} {
            set exact [acm::charge_exact $x]
            set worst [expr {max($worst, abs([acm::charge $x] - $exact) / $exact)}]
        }
        expr {$worst < 1e-6}
    } -result 1

    test acm-charge-2 {charge table agrees at the table edges -40 and 200 and just past them} -body {
        set worst 0.0
        foreach x {-40.0 -40.000001 -39.999999 200.0 199.999999 200.000001} {
            set exact [acm::charge_exact $x]
            set worst [expr {max($worst, abs([acm::charge $x] - $exact) / $exact)}]
        }
        expr {$worst < 1e-6}
    } -result 1

    test acm-charge-3 {exact charge satisfies q - 1 + ln(q) = x to 1e-13} -body {
        set worst 0.0
        foreach x {-60 -40 -5 -1e-3 0 1e-3 0.7 3 50 200 1000} {
            set q [acm::charge_exact $x]
            set worst [expr {max($worst, abs($q - 1.0 + log($q) - $x) / max(1.0, abs($x)))}]
        }
        expr {$worst < 1e-13}
    } -result 1

    test acm-charge-4 {exact charge at x = 0 is 1} -body {
        acm::charge_exact 0
    } -result 1.0

    test acm-charge-5 {level of q = 0.5 is 1.25} -body {
        acm::level 0.5
    } -result 1.25

    test acm-charge-6 {non-numeric x fails in the table and the exact solve} -body {
        list [catch {acm::charge fast} one] [catch {acm::charge_exact {}} two] [catch {acm::charge NaN}]
    } -result {1 1 1}

    test acm-phit-1 {thermal voltage at 25 C is 25.693 mV} -body {
        expr {abs([acm::phit 25] - 0.0256926) < 1e-7}
    } -result 1

    test acm-phit-2 {temperature below absolute zero fails} -body {
        acm::phit -300
    } -returnCodes error -match glob -result {*absolute zero*}

    # Source and drain symmetry

    foreach {label device} {nfet n pfet p} {
        foreach zeta {nominal 0.027 0.1} {
            test acm-swap-$label-$zeta "swapping source and drain negates id exactly, $label, zeta $zeta" -body {
                set p [set $label]
                if {$zeta ne "nominal"} {
                    dict set p zeta $zeta
                }
                set faults {}
                foreach VG {0.0 0.3 0.6 0.9 1.2 1.8} {
                    foreach VA {0.0 0.05 0.4 0.9 1.8} {
                        foreach VB {0.0 0.3 1.0 1.8} {
                            if {$device eq "n"} {
                                set bulk 0.0
                                set vg $VG
                            } else {
                                set bulk $vdd
                                set vg [expr {$vdd - $VG}]
                            }
                            set forward [acm::eval $p $vg $VA $VB $bulk]
                            set reverse [acm::eval $p $vg $VB $VA $bulk]
                            if {[dict get $forward id] != -[dict get $reverse id]
                                    || [dict get $forward cgs] != [dict get $reverse cgd]
                                    || [dict get $forward cbd] != [dict get $reverse cbs]} {
                                lappend faults "$vg $VA $VB"
                            }
                        }
                    }
                }
                set faults
            } -result {}
        }
    }

    test acm-swap-flag {the card's source at the higher voltage is reported swapped, nfet} -body {
        list [dict get [acm::eval $nfet 1.2 0 1.8] swapped] [dict get [acm::eval $nfet 1.2 1.8 0] swapped]
    } -result {0 1}

    test acm-sign-1 {nfet with VD above VS carries positive drain current} -body {
        expr {[dict get [acm::eval $nfet 1.8 0 1.8] id] > 0}
    } -result 1

    test acm-sign-2 {pfet with VS at VDD and VD at 0 carries negative drain current} -body {
        expr {[dict get [acm::eval $pfet 0 $vdd 0 $vdd] id] < 0}
    } -result 1

    test acm-sign-3 {equal source and drain voltages give zero current} -body {
        expr {[dict get [acm::eval $nfet 1.2 0.4 0.4] id] == 0}
    } -result 1

    # Velocity saturation and CLM

    test acm-zeta-1 {zeta = 0 evaluates and matches zeta = 1e-12 within 1e-9} -body {
        set long [dict replace $nfet zeta 0.0]
        set near [dict replace $nfet zeta 1e-12]
        set worst 0.0
        foreach VG {0.3 0.9 1.8} VD {1.8 0.05 1.8} {
            set a [dict get [acm::eval $long $VG 0 $VD] id]
            set b [dict get [acm::eval $near $VG 0 $VD] id]
            set worst [expr {max($worst, abs($a - $b) / abs($a))}]
        }
        expr {$worst < 1e-9}
    } -result 1

    test acm-zeta-2 {below velocity saturation the current uses the unclamped reverse level} -body {
        set e [acm::eval $nfet 1.8 0 0.05]
        set qf [dict get $e q_f]
        set qr [dict get $e q_r]
        set is [expr {0.6e-6 * 0.65 / 0.15}]
        set expected [expr {$is * ([acm::level $qf] - [acm::level $qr]) / (1.0 + 0.05 * ($qf - $qr))}]
        list [dict get $e saturated] [near [dict get $e id] $expected 1e-12]
    } -result {0 1}

    test acm-zeta-3 {in saturation the clamp at q_dsat sets the current, not the reverse level} -body {
        set e [acm::eval [dict replace $nfet lambda 0.0] 1.8 0 1.8]
        set qf [dict get $e q_f]
        set zeta 0.05
        set q_dsat [expr {$qf + 1 + 1 / $zeta - sqrt((1 + 1 / $zeta) ** 2 + 2 * $qf / $zeta)}]
        set is [expr {0.6e-6 * 0.65 / 0.15}]
        set expected [expr {$is * ([acm::level $qf] - [acm::level $q_dsat]) / (1.0 + $zeta * ($qf - $q_dsat))}]
        list [expr {$q_dsat > [dict get $e q_r]}] [near [dict get $e id] $expected 1e-9]
    } -result {1 1}

    test acm-clm-1 {saturated flag changes just past VDSsat and id stays continuous} -body {
        set vdsat 0.5
        for {set k 0} {$k < 40} {incr k} {
            set vdsat [dict get [acm::eval $nfet 1.0 0 $vdsat] vdsat]
        }
        set below [acm::eval $nfet 1.0 0 [expr {$vdsat - 1e-9}]]
        set above [acm::eval $nfet 1.0 0 [expr {$vdsat + 1e-9}]]
        list [dict get $below saturated] [dict get $above saturated] \
            [near [dict get $below id] [dict get $above id] 1e-6]
    } -result {0 1 1}

    test acm-clm-2 {CLM raises id at VDS = VDD by shortening L} -body {
        set with [dict get [acm::eval $nfet 1.2 0 1.8] id]
        set without [dict get [acm::eval [dict replace $nfet lambda 0.0] 1.2 0 1.8] id]
        expr {$with > $without}
    } -result 1

    test acm-clm-3 {CLM that leaves no channel fails} -body {
        acm::eval [dict replace $nfet lambda 5.0] 1.2 0 1.8
    } -returnCodes error -match glob -result {*no channel*}

    # Transconductance

    test acm-gms-1 {gms within 1 % of IF/phit with IF = Is i_f at i_f = 1e-4, VS = 0, VD = 1.8} -body {
        set thermal [acm::phit 25]
        set qf [expr {sqrt(1.0 + 1e-4) - 1.0}]
        set vp [expr {$thermal * ($qf - 1.0 + log($qf))}]
        set VG [expr {1.3 * $vp + 0.45 - 0.02 * 1.8}]
        set e [acm::eval $nfet $VG 0 1.8]
        set ratio [expr {[dict get $e gms] * $thermal / ([dict get $e is] * [dict get $e i_f])}]
        list [near [dict get $e i_f] 1e-4 1e-5] [dict get $e saturated] [expr {abs($ratio - 1.0) < 0.01}]
    } -result {1 1 1}

    test acm-gms-3 {in weak-inversion saturation the q_dsat clamp gives ID = IF / (1 + zeta) within 0.1 %} -body {
        set e [acm::eval $nfet 0.2 0 1.8]
        set forward [expr {[dict get $e is] * [dict get $e i_f]}]
        near [expr {[dict get $e id] * 1.05}] $forward 1e-3
    } -result 1

    test acm-gms-2 {gm/ID matches the numerical derivative in long-channel saturation} -body {
        set long [dict replace $nfet zeta 0.0 sigma 0.0 sigma_w 0.0 lambda 0.0]
        set thermal [acm::phit 25]
        set worst 0.0
        foreach VG {0.2 0.45 0.7 1.2 1.8} {
            set h 1e-5
            set high [dict get [acm::eval $long [expr {$VG + $h}] 0 1.8] id]
            set low [dict get [acm::eval $long [expr {$VG - $h}] 0 1.8] id]
            set e [acm::eval $long $VG 0 1.8]
            set numeric [expr {($high - $low) / (2.0 * $h) / [dict get $e id]}]
            set formula [acm::gm_over_id 1.3 $thermal [dict get $e i_f]]
            set worst [expr {max($worst, abs($numeric / $formula - 1.0))}]
        }
        expr {$worst < 1e-4}
    } -result 1

    # Capacitances

    test acm-cap-1 {deep saturation gives Cgd below 0.01 Cox and Cgs above 0.6 Cox, nfet} -body {
        set e [acm::eval $nfet 1.8 0 1.8]
        list [expr {[dict get $e cgd] < 0.01 * [cox $nfet]}] [expr {[dict get $e cgs] > 0.6 * [cox $nfet]}]
    } -result {1 1}

    test acm-cap-2 {deep saturation gives Cgd below 0.01 Cox and Cgs above 0.6 Cox, pfet} -body {
        set e [acm::eval $pfet 0 $vdd 0 $vdd]
        list [expr {[dict get $e cgd] < 0.01 * [cox $pfet]}] [expr {[dict get $e cgs] > 0.6 * [cox $pfet]}]
    } -result {1 1}

    test acm-cap-3 {bulk capacitances are n - 1 times the gate ones and overlap is Cov W nf} -body {
        set p [dict replace $nfet nf 3]
        set e [acm::eval $p 1.0 0.1 0.6]
        list [near [dict get $e cbs] [expr {0.3 * [dict get $e cgs]}] 1e-12] \
            [near [dict get $e cbd] [expr {0.3 * [dict get $e cgd]}] 1e-12] \
            [near [dict get $e cov] [expr {2e-10 * 0.65e-6 * 3}] 1e-12]
    } -result {1 1 1}

    test acm-cap-4 {(C.6) equals -dQG/dVS and -dQG/dVD within 1 % without DIBL, nfet} -body {
        set p [dict replace $nfet sigma 0.0 sigma_w 0.0]
        set floor [expr {1e-6 * [cox $p]}]
        set faults {}
        foreach {VG VS VD} {0.6 0 0.05  0.6 0 1.8  0.9 0 0.2  1.2 0 0.1  1.8 0 0.3  1.8 0 1.8  1.8 0.5 0.2  0.5 0 0.02} {
            set e [acm::eval $p $VG $VS $VD]
            set cgs [gate_derivative $p VS $VG $VS $VD]
            set cgd [gate_derivative $p VD $VG $VS $VD]
            if {![near [dict get $e cgs] $cgs 0.01 $floor] || ![near [dict get $e cgd] $cgd 0.01 $floor]} {
                lappend faults "$VG $VS $VD: [dict get $e cgs] $cgs [dict get $e cgd] $cgd"
            }
        }
        set faults
    } -result {}

    test acm-cap-5 {(C.6) equals -dQG/dVS and -dQG/dVD within 1 % without DIBL, pfet} -body {
        set p [dict replace $pfet sigma 0.0 sigma_w 0.0]
        set floor [expr {1e-6 * [cox $p]}]
        set faults {}
        foreach {VG VS VD} {1.0 1.8 1.75  1.0 1.8 0  0.4 1.8 1.5  0 1.8 0  0 1.8 1.7  0 1.3 1.6} {
            set e [acm::eval $p $VG $VS $VD 1.8]
            set cgs [gate_derivative $p VS $VG $VS $VD 1.8]
            set cgd [gate_derivative $p VD $VG $VS $VD 1.8]
            if {![near [dict get $e cgs] $cgs 0.01 $floor] || ![near [dict get $e cgd] $cgd 0.01 $floor]} {
                lappend faults "$VG $VS $VD: [dict get $e cgs] $cgs [dict get $e cgd] $cgd"
            }
        }
        set faults
    } -result {}

    test acm-cap-6 {with DIBL -dQG/dVS is Cgs less sigma/n of Cgs + Cgd + (n - 1) Cox, and the mirror at the drain} -body {
        set k [expr {0.02 / 1.3}]
        set floor [expr {1e-6 * [cox $nfet]}]
        set faults {}
        foreach {VG VS VD} {0.6 0 0.05  0.9 0 1.8  1.2 0 0.1  1.8 0 1.8} {
            set e [acm::eval $nfet $VG $VS $VD]
            set cgs [dict get $e cgs]
            set cgd [dict get $e cgd]
            set channel [expr {$cgs + $cgd + 0.3 * [cox $nfet]}]
            set source [expr {$cgs - $k * $channel}]
            set drain [expr {$cgd - $k * $channel}]
            if {![near $source [gate_derivative $nfet VS $VG $VS $VD] 0.01 $floor]
                    || ![near $drain [gate_derivative $nfet VD $VG $VS $VD] 0.01 $floor]} {
                lappend faults "$VG $VS $VD"
            }
        }
        set faults
    } -result {}

    test acm-cap-8 {(C.16) Cgb equals -dQG/dVB within 1 % without DIBL, nfet and pfet, off to strong inversion} -body {
        set faults {}
        foreach {label p VB points} [list nfet [dict replace $nfet sigma 0.0 sigma_w 0.0] 0.0 {0.0 0 1.8  0.4 0 0.05  0.9 0 1.8  1.8 0 0.1  1.8 0 1.8} \
                                        pfet [dict replace $pfet sigma 0.0 sigma_w 0.0] 1.8 {1.8 1.8 0  1.2 1.8 1.75  0 1.8 0  0 1.8 1.7}] {
            foreach {VG VS VD} $points {
                set e [acm::eval $p $VG $VS $VD $VB]
                set numeric [gate_derivative $p VB $VG $VS $VD $VB]
                puts "    $label $VG $VS $VD: Cgb [format %.4g [dict get $e cgb]] F, -dQG/dVB [format %.4g $numeric] F"
                if {![near [dict get $e cgb] $numeric 0.01 [expr {1e-6 * [cox $p]}]]} {
                    lappend faults "$label $VG $VS $VD"
                }
            }
        }
        set faults
    } -result {}

    test acm-cap-7 {a Cgs and Cgd exchange is caught by the charge derivative} -body {
        set p [dict replace $nfet sigma 0.0 sigma_w 0.0]
        set e [acm::eval $p 1.2 0 1.8]
        near [dict get $e cgd] [gate_derivative $p VS 1.2 0 1.8] 0.01
    } -result 0

    # Terminal charges

    test acm-charges-1 {QI and the Ward-Dutton QD match a 4000-point sum over the channel} -body {
        set faults {}
        foreach {VG VS VD} {0.3 0 1.8  0.6 0 0.05  1.2 0 0.1  1.8 0 1.8  1.8 0.6 0.2  0.9 0.3 0.3} {
            set e [acm::eval $nfet $VG $VS $VD]
            set c [acm::charges $nfet $VG $VS $VD]
            set scale [expr {-1.3 * [cox $nfet] * [acm::phit 25]}]
            lassign [channel_sums [dict get $e q_f] [dict get $e q_r] 4000] total drain
            if {[dict get $e swapped]} {
                set drain [expr {$total - $drain}]
            }
            if {![near [dict get $c qi] [expr {$scale * $total}] 1e-6]
                    || ![near [dict get $c qd] [expr {$scale * $drain}] 1e-6]} {
                lappend faults "$VG $VS $VD: [dict get $c qi] [expr {$scale * $total}] [dict get $c qd] [expr {$scale * $drain}]"
            }
        }
        set faults
    } -result {}

    test acm-charges-2 {QI matches the closed form of the level integral} -body {
        set c [acm::charges $nfet 1.1 0.1 0.5]
        set e [acm::eval $nfet 1.1 0.1 0.5]
        set qf [dict get $e q_f]
        set qr [dict get $e q_r]
        set closed [expr {-1.3 * [cox $nfet] * [acm::phit 25]
                          * (2.0 / 3.0 * ($qf * $qf + $qf * $qr + $qr * $qr) + $qf + $qr) / ($qf + $qr + 2.0)}]
        near [dict get $c qi] $closed 1e-12
    } -result 1

    test acm-charges-3 {source charge is 60 % of QI in strong saturation and 2/3 in weak saturation} -body {
        set long [dict replace $nfet sigma 0.0 sigma_w 0.0]
        set strong [acm::charges $long 3.5 0 3.5]
        set weak [acm::charges $long 0.1 0 1.8]
        list [near [expr {[dict get $strong qs] / [dict get $strong qi]}] 0.6 0.01] \
            [near [expr {[dict get $weak qs] / [dict get $weak qi]}] [expr {2.0 / 3.0}] 1e-4]
    } -result {1 1}

    test acm-charges-4 {at VDS = 0 the channel charge splits in halves} -body {
        set c [acm::charges $nfet 1.2 0.3 0.3]
        near [dict get $c qs] [dict get $c qd] 1e-12
    } -result 1

    test acm-charges-5 {charges are conserved and QS + QD = QI, both device types} -body {
        set faults {}
        foreach {p VG VS VD VB} [list $nfet 1.2 0.2 1.0 0 $pfet 0.3 1.8 0.4 1.8] {
            set c [acm::charges $p $VG $VS $VD $VB]
            set sum [expr {[dict get $c qg] + [dict get $c qb] + [dict get $c qi]}]
            if {abs($sum) > 1e-12 * abs([dict get $c qg])
                    || ![near [expr {[dict get $c qs] + [dict get $c qd]}] [dict get $c qi] 1e-12]} {
                lappend faults [dict get $p type]
            }
        }
        set faults
    } -result {}

    test acm-charges-6 {pfet charges are the negated charges of the mirrored bias} -body {
        set mirror [dict replace $pfet type n]
        set p [acm::charges $pfet 0.3 1.8 0.4 1.8]
        set n [acm::charges $mirror 1.5 0 1.4 0]
        set faults {}
        foreach key {qi qg qb qs qd} {
            if {![near [dict get $p $key] [expr {-[dict get $n $key]}] 1e-9]} {
                lappend faults $key
            }
        }
        set faults
    } -result {}

    test acm-charges-7 {swapping source and drain exchanges QS and QD} -body {
        set a [acm::charges $nfet 1.0 0.1 0.9]
        set b [acm::charges $nfet 1.0 0.9 0.1]
        list [expr {[dict get $a qs] == [dict get $b qd]}] [expr {[dict get $a qd] == [dict get $b qs]}]
    } -result {1 1}

    # Hand calculation

    test acm-hand-1 {ID, gm/ID, VDSsat and Cgs at VG = 0.9, VS = 0, VD = 1.8 against a worked calculation} -body {
        set thermal [expr {1.380649e-23 * 298.15 / 1.602176634e-19}]
        set vp [expr {(0.9 - 0.45 + 0.02 * (0.0 + 1.8)) / 1.3}]

        # Source level from five Newton steps on q - 1 + ln(q) = x
        set x [expr {$vp / $thermal}]
        set q [expr {$x + 1.0 - log($x + 1.0)}]
        set q [expr {$q - ($q - 1.0 + log($q) - $x) / (1.0 + 1.0 / $q)}]
        set q [expr {$q - ($q - 1.0 + log($q) - $x) / (1.0 + 1.0 / $q)}]
        set q [expr {$q - ($q - 1.0 + log($q) - $x) / (1.0 + 1.0 / $q)}]
        set q [expr {$q - ($q - 1.0 + log($q) - $x) / (1.0 + 1.0 / $q)}]
        set qf [expr {$q - ($q - 1.0 + log($q) - $x) / (1.0 + 1.0 / $q)}]
        set i_f [expr {$qf * $qf + 2.0 * $qf}]

        # Drain level from the weak-inversion limit q = exp(x + 1)
        set qr [expr {exp(($vp - 1.8) / $thermal + 1.0)}]

        set vdsat [expr {$thermal * (sqrt(1.0 + $i_f) - 1.0 + log(1.0 / 0.01))}]
        set leff [expr {0.15e-6 * (1.0 - 0.1 * log(1.0 + (1.8 - $vdsat) / 0.3))}]
        set is [expr {0.6e-6 * 0.65e-6 / $leff}]
        set q_dsat [expr {$qf + 1.0 + 1.0 / 0.05 - sqrt((1.0 + 1.0 / 0.05) ** 2 + 2.0 * $qf / 0.05)}]
        set i_dsat [expr {$q_dsat * $q_dsat + 2.0 * $q_dsat}]
        set id [expr {$is * ($i_f - $i_dsat) / (1.0 + 0.05 * ($qf - $q_dsat))}]
        set gm_over_id [expr {(2.0 * $is * $qf / $thermal) / (1.3 * $is * $i_f)}]
        set sf [expr {sqrt(1.0 + $i_f)}]
        set sr [expr {sqrt(1.0 + $qr * $qr + 2.0 * $qr)}]
        set cox [expr {8.5e-3 * 0.65e-6 * 0.15e-6}]
        set cgs [expr {2.0 / 3.0 * $cox * ($sf - 1.0) * ($sf + 2.0 * $sr) / ($sf + $sr) ** 2}]
        puts "    worked values: qf $qf i_f $i_f VDSsat $vdsat ID $id gm/ID $gm_over_id Cgs $cgs"

        set e [acm::eval $nfet 0.9 0 1.8]
        list [near [dict get $e id] $id 1e-6] \
            [near [acm::gm_over_id 1.3 [acm::phit 25] [dict get $e i_f]] $gm_over_id 1e-6] \
            [near [dict get $e vdsat] $vdsat 1e-6] \
            [near [dict get $e cgs] $cgs 1e-6] \
            [dict get $e saturated]
    } -result {1 1 1 1 1}


    # Refinements

    # Each case leaves one refinement at its neutral value while its other
    # parameters take values that must then have no effect.
    foreach {name neutral} {
        body-effect {gamma 0.0 phi0 0.35}
        weak-offset {dVw 0.0 qc 3.7}
        dibl-by-level {sigma_w {} qc 0.4}
        mobility {theta 0.0 theta2 0.0}
        smooth-saturation {delta 0.0}
    } {
        test acm-neutral-$name "$name at its neutral value gives the core model to 1e-12, both types, every region" -body {
            set faults {}
            foreach base [list $nfet $pfet] {
                set p [dict merge $base $neutral]
                if {[dict get $p sigma_w] eq ""} {
                    dict set p sigma_w [dict get $p sigma]
                }
                foreach {VG VS VD VB} [bias_set [dict get $p type]] {
                    set model [acm::evaluate [acm::prepare $p] $VG $VS $VD $VB]
                    lassign [lrange $model 14 17] qd qg qs
                    set values [list [lindex $model 0] $qg $qs $qd]
                    foreach value $values reference [core_model $p $VG $VS $VD $VB] label {id qg qs qd} {
                        if {abs($value - $reference) > 1e-12 * abs($reference) + 1e-30} {
                            lappend faults "[dict get $p type] $VG $VS $VD $VB $label $value $reference"
                        }
                    }
                }
            }
            set faults
        } -result {}
    }

    test acm-refined-swap-1 {exchanging source and drain negates ID exactly with every refinement active, both types} -body {
        set faults {}
        foreach {label p VB cases} [list \
                nfet $nfet_refined 0.0 {1.8 0 1.8  1.8 0 0.01  0.15 0 1.8  0.15 0 0.01  0.9 0.3 1.5} \
                pfet $pfet_refined 1.8 {0 1.8 0  0 1.8 1.79  1.65 1.8 0  1.65 1.8 1.79  0.9 1.5 0.3}] {
            foreach {VG VS VD} $cases {
                set forward [dict get [acm::eval $p $VG $VS $VD $VB] id]
                set reverse [dict get [acm::eval $p $VG $VD $VS $VB] id]
                if {$forward != -$reverse || $forward == 0.0} {
                    lappend faults "$label $VG $VS $VD: $forward $reverse"
                }
            }
        }
        set faults
    } -result {}

    test acm-refined-derivative-1 {closed-form dID/dV match central differences within 1e-4, every region, both types} -body {
        set faults {}
        set count 0
        foreach p [list $nfet_refined $pfet_refined] {
            foreach {VG VS VD VB} [bias_set [dict get $p type]] {
                set model [acm::evaluate [acm::prepare $p] $VG $VS $VD $VB]
                set largest [tcl::mathfunc::max {*}[lmap value [lrange $model 1 4] {expr {abs($value)}}]]
                foreach terminal {VD VG VS VB} index {1 2 3 4} {
                    set closed [lindex $model $index]
                    set central [numeric $p 0 $terminal $VG $VS $VD $VB]
                    incr count
                    if {![near $closed $central 1e-4 [expr {1e-6 * $largest}]]} {
                        lappend faults "[dict get $p type] $VG $VS $VD $VB d/d$terminal $closed $central"
                    }
                }
            }
        }
        puts "    $count derivatives compared"
        set faults
    } -result {}

    test acm-refined-derivative-2 {a derivative with a planted factor of 1.001 is seen by the comparison} -body {
        set model [acm::evaluate [acm::prepare $nfet_refined] 0.9 0 1.8 0]
        set central [numeric $nfet_refined 0 VG 0.9 0 1.8 0]
        near [expr {1.001 * [lindex $model 2]}] $central 1e-4
    } -result 0

    test acm-refined-gms-1 {with refinements active the reported gms is within 1 % of IF/phit at i_f = 1e-4} -body {
        set low -0.5
        set high 0.6
        foreach step [lrepeat 40 {}] {
            set VG [expr {0.5 * ($low + $high)}]
            if {[dict get [acm::eval $nfet_refined $VG 0 1.8] i_f] > 1e-4} {
                set high $VG
            } else {
                set low $VG
            }
        }
        set e [acm::eval $nfet_refined $VG 0 1.8]
        set forward [expr {[dict get $e is] * [dict get $e i_f]}]
        puts "    i_f [format %.3g [dict get $e i_f]] at VG = [format %.4f $VG] V"
        near [dict get $e gms] [expr {$forward / [acm::phit 25]}] 0.01
    } -result 1

    test acm-refined-gms-2 {without DIBL and CLM, -dID/dVS of the refined model tends to ID/phit deep in weak inversion} -body {
        set p [dict replace $nfet_refined sigma 0.0 sigma_w 0.0 lambda 0.0]
        set e [acm::eval $p 0.05 0 1.8]
        set gms [expr {-[dict get $e gs]}]
        puts "    i_f [format %.3g [dict get $e i_f]], gms phit / ID [format %.5f [expr {$gms * [acm::phit 25] / [dict get $e id]}]]"
        expr {[dict get $e i_f] < 1e-3 && [near $gms [expr {[dict get $e id] / [acm::phit 25]}] 0.01]}
    } -result 1

    test acm-refined-cap-1 {with refinements active Cgd tends to zero while Cgs stays finite in saturation, both types} -body {
        set n [acm::eval $nfet_refined 1.8 0 1.8 0]
        set p [acm::eval $pfet_refined 0 1.8 0 1.8]
        list [expr {[dict get $n cgd] < 0.01 * [cox $nfet_refined]}] [expr {[dict get $n cgs] > 0.6 * [cox $nfet_refined]}] \
            [expr {[dict get $p cgd] < 0.01 * [cox $pfet_refined]}] [expr {[dict get $p cgs] > 0.6 * [cox $pfet_refined]}]
    } -result {1 1 1 1}

    test acm-matrix-1 {the capacitance matrix equals the numerical derivative of the Table 2.1 charges within 1 %, every region, both types} -body {
        set faults {}
        set count 0
        foreach p [list $nfet_refined $pfet_refined $nfet $pfet] {
            set floor [expr {1e-4 * [cox $p]}]
            foreach {VG VS VD VB} [bias_set [dict get $p type]] {
                set matrix [lindex [acm::evaluate [acm::prepare $p] $VG $VS $VD $VB] 5]
                foreach row {qd qg qs qb} index {14 15 16 17} k {0 1 2 3} {
                    foreach terminal {VD VG VS VB} j {0 1 2 3} {
                        set closed [lindex $matrix [expr {4 * $k + $j}]]
                        set central [numeric $p $index $terminal $VG $VS $VD $VB 1e-4]
                        incr count
                        if {![near $closed $central 0.01 $floor]} {
                            lappend faults "[dict get $p type] $VG $VS $VD $VB d$row/d$terminal $closed $central"
                        }
                    }
                }
            }
        }
        puts "    $count entries compared"
        set faults
    } -result {}

    test acm-matrix-2 {deep saturation drain-gate entry is within 10 % of 4/15 Cox for a long channel, a hand calculation} -body {
        set long [dict replace $nfet L 2e-6 zeta 0.0 sigma 0.0 sigma_w 0.0 lambda 0.0 n 1.3]
        set matrix [dict get [acm::eval $long 1.8 0 1.8 0] matrix]

        # In saturation q_r = 0 and dQD/dVG = -Cox (4/15) s (s^2 + 3 s + 1) / (s + 1)^3 (s - 1) / s
        # with s = 1 + q_f, which tends to -4/15 Cox for a large q_f.
        set cox [cox $long]
        set entry [expr {-[lindex $matrix 1]}]
        puts "    -dQD/dVG [format %.4g $entry] F, 4/15 Cox [format %.4g [expr {4.0 / 15.0 * $cox}]] F"
        near $entry [expr {4.0 / 15.0 * $cox}] 0.10
    } -result 1

    test acm-matrix-3 {the gate row is the (C.6) pair, so exchanging the levels in it is seen against the charge derivative} -body {
        set e [acm::eval [dict replace $nfet sigma 0.0 sigma_w 0.0] 1.2 0 1.8 0]
        set matrix [dict get $e matrix]
        list [near [expr {-[lindex $matrix 6]}] [dict get $e cgs] 1e-9] [near [expr {-[lindex $matrix 4]}] [dict get $e cgd] 1e-9 1e-25] \
            [near [expr {-[lindex $matrix 6]}] [dict get $e cgd] 0.01]
    } -result {1 1 0}

    # Early voltage

    test acm-early-1 {Early voltage parts are positive and combine as a parallel sum} -body {
        set v [acm::early $nfet 1.2 1.8]
        set total [expr {1.0 / (1.0 / [dict get $v dibl] + 1.0 / [dict get $v clm])}]
        list [expr {[dict get $v dibl] > 0}] [expr {[dict get $v clm] > 0}] [near [dict get $v total] $total 1e-12]
    } -result {1 1 1}

    test acm-early-2 {sigma = 0 gives an infinite DIBL Early voltage and total equals CLM} -body {
        set v [acm::early [dict replace $nfet sigma 0.0 sigma_w 0.0] 1.2 1.8]
        list [dict get $v dibl] [near [dict get $v total] [dict get $v clm] 1e-12]
    } -result {Inf 1}

    test acm-early-3 {larger lambda lowers the CLM Early voltage, in both orders} -body {
        set small [dict get [acm::early [dict replace $nfet lambda 0.05] 1.2 1.8] clm]
        set large [dict get [acm::early [dict replace $nfet lambda 0.2] 1.2 1.8] clm]
        list [expr {$large < $small}] [expr {$small > $large}]
    } -result {1 1}

    test acm-early-4 {pfet Early voltage at VS = VDD is positive} -body {
        set v [acm::early $pfet 0.6 0.0 1.8 1.8]
        expr {[dict get $v total] > 0}
    } -result 1

    test acm-early-5 {Early voltage at VD = VS fails} -body {
        acm::early $nfet 1.2 0.5 0.5
    } -returnCodes error -match glob -result {*VD different from VS*}

    # Garbled input

    test acm-input-1 {missing parameter key fails} -body {
        acm::eval [dict remove $nfet Ish] 1.2 0 1.8
    } -returnCodes error -result {device parameter "Ish" is missing}

    test acm-input-2 {non-numeric voltage fails} -body {
        acm::eval $nfet 1.2 0 1.8V
    } -returnCodes error -result {VD "1.8V" is not a finite number}

    test acm-input-3 {device type other than n or p fails} -body {
        acm::eval [dict replace $nfet type x] 1.2 0 1.8
    } -returnCodes error -result {device type "x" is neither n nor p}

    test acm-input-4 {non-numeric parameter value fails} -body {
        acm::charges [dict replace $nfet n fast] 1.2 0 1.8
    } -returnCodes error -result {n "fast" is not a finite number}

    test acm-input-5 {zero width fails} -body {
        acm::eval [dict replace $nfet W 0] 1.2 0 1.8
    } -returnCodes error -result {device parameter W = 0 must be positive}

    test acm-input-6 {parameter list that is not a dict fails} -body {
        acm::eval {type n Ish} 1.2 0 1.8
    } -returnCodes error -result {device parameters are not a dict}

    test acm-input-7 {finger count below one fails} -body {
        acm::eval [dict replace $nfet nf 0.5] 1.2 0 1.8
    } -returnCodes error -match glob -result {*nf*at least 1}
}

cleanupTests
