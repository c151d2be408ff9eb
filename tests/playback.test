# ACM playback tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util pool deck netlist acm devfit calibrate playback

# build the model into an empty scratch folder
set scratch [file join $::root build tests playback]
file delete -force $scratch
file mkdir $scratch
::blankfill::pool::configure -build $scratch
puts "compiling models/acm.va into $scratch"
set osdi [::blankfill::playback::compile [file join $::root models acm.va] [file join $scratch acm.osdi]]
set loader [::blankfill::playback::loader $osdi]

# parameters with every refinement away from its neutral value
set nfet_refined [::blankfill::acm::core_params {type n Ish 0.6e-6 n 1.0 VT0 0.45 gamma 0.55 phi0 0.85
    zeta 0.05 sigma 0.02 sigma_w 0.05 dVw 0.08 qc 2.0 theta 0.04 theta2 0.002 delta 0.02
    lambda 0.1 Vclm 0.3 Coxp 8.5e-3 Cov 2e-10 Cj 0.0 mj 0.5 pbj 1.0 W 0.65e-6 L 0.15e-6 nf 1 temp 25}]
set pfet_refined [::blankfill::acm::core_params {type p Ish 0.2e-6 n 1.0 VT0 0.65 gamma 0.45 phi0 0.8
    zeta 0.03 sigma 0.015 sigma_w 0.04 dVw 0.06 qc 1.5 theta 0.03 theta2 0.001 delta 0.03
    lambda 0.08 Vclm 0.3 Coxp 8.2e-3 Cov 2.2e-10 Cj 0.0 mj 0.5 pbj 1.0 W 1.0e-6 L 0.15e-6 nf 1 temp 25}]

# Deck body of one ACM device between four sources
proc device_body {params} {
    return [join [list $::loader [::blankfill::deck::options] ".temp [dict get $params temp]" \
        [::blankfill::playback::card dev $params] \
        [::blankfill::playback::instance 1 d g s b dev [dict get $params W] [dict get $params L] [dict get $params nf]] \
        "vd d 0 0" "vg g 0 0" "vs s 0 0" "vb b 0 0"] \n]
}

# Drain currents of ACM devices in ngspice at card biases {VG VS VD VB}
# Each point is a one-value DC sweep of the gate source.
proc ngspice_currents {name params biases} {
    set points {}
    foreach {VG VS VD VB} $biases {
        lappend points [dict create \
            commands [list "alter vd dc = $VD" "alter vs dc = $VS" "alter vb dc = $VB"] \
            analysis "dc vg $VG $VG 0.1" measures {{id "-i(vd)" let}}]
    }
    set result [::blankfill::pool::run_one [::blankfill::deck::build "ACM playback test $name" [device_body $params] $points]]
    if {[dict get $result status] ni {ok cached}} {
        error [dict get $result error]
    }
    set currents {}
    for {set index 0} {$index < [llength $biases] / 4} {incr index} {
        lappend currents [dict get $result values id_$index]
    }
    return $currents
}

# Region of a bias as the Tcl model labels it
proc region {params VG VS VD VB} {
    set result [::blankfill::acm::eval $params $VG $VS $VD $VB]
    set level [dict get $result i_f]
    set name [expr {$level < 0.1 ? "weak" : $level > 10.0 ? "strong" : "moderate"}]
    return "$name [expr {[dict get $result saturated] ? "saturated" : "linear"}]"
}

# Fit dict of one parameter set as devfit writes it
proc fit_of {key model params} {
    return [dict create key $key params $params geometry [dict create model $model \
        type [dict get $params type] w [dict get $params W] l [dict get $params L] params {}]]
}

# Error message of a script, or ok
proc message {script} {
    if {[catch {uplevel 1 $script} text]} {
        return $text
    }
    return ok
}

# Compiled model against the Tcl evaluation

test playback-model-1 {the compiled model gives the Tcl current within 0.5 % in every region, both types} -body {
    puts "checks: weak, moderate and strong inversion, linear and saturated, nfet and pfet, every refinement active"
    set nfet_biases {0.1 0 0.05 0  0.1 0 1.8 0  0.3 0 0.05 0  0.3 0 1.8 0  1.8 0 0.05 0  1.8 0 1.8 0  1.5 0.3 1.2 -0.2}
    set pfet_biases {1.6 1.8 1.75 1.8  1.6 1.8 0 1.8  1.2 1.8 1.75 1.8  1.2 1.8 0 1.8  0 1.8 1.75 1.8  0 1.8 0 1.8  0.3 1.5 0.6 2.0}
    set worst 0.0
    set regions {}
    foreach type {nfet pfet} params [list $::nfet_refined $::pfet_refined] biases [list $nfet_biases $pfet_biases] {
        set currents [ngspice_currents $type $params $biases]
        foreach {VG VS VD VB} $biases simulated $currents {
            set reference [dict get [::blankfill::acm::eval $params $VG $VS $VD $VB] id]
            set error [expr {abs($simulated - $reference) / abs($reference)}]
            set label [region $params $VG $VS $VD $VB]
            puts [format "  %s %-18s VG %-4s VS %-4s VD %-4s VB %-4s ngspice %-12.6g Tcl %-12.6g error %.2e" \
                $type $label $VG $VS $VD $VB $simulated $reference $error]
            set worst [expr {max($worst, $error)}]
            lappend regions "$type $label"
        }
    }
    puts "  worst [format %.2e $worst]"
    list [expr {$worst < 0.005}] [llength [lsort -unique $regions]]
} -result {1 12}

test playback-model-2 {exchanging source and drain negates the ngspice current as it does the Tcl one} -body {
    puts "checks: nfet at VG 1.2 V with 1.0 V across, pfet mirrored, both orientations"
    set result {}
    foreach type {nfet pfet} params [list $::nfet_refined $::pfet_refined] \
            biases {{1.2 0 1.0 0  1.2 1.0 0 0} {0.6 1.8 0.8 1.8  0.6 0.8 1.8 1.8}} {
        lassign [ngspice_currents $type-swap $params $biases] forward reverse
        set tcl_forward [dict get [::blankfill::acm::eval $params {*}[lrange $biases 0 3]] id]
        set tcl_reverse [dict get [::blankfill::acm::eval $params {*}[lrange $biases 4 7]] id]
        puts "  $type: ngspice $forward and $reverse, Tcl $tcl_forward and $tcl_reverse"
        lappend result [expr {$forward == -$reverse}] [expr {$tcl_forward == -$tcl_reverse}] \
            [expr {abs($forward - $tcl_forward) / abs($tcl_forward) < 0.005}]
    }
    set result
} -result {1 1 1 1 1 1}

test playback-model-3 {the neutral branches of the refinements agree as well} -body {
    puts "checks: the core nfet and pfet (gamma, delta, dVw 0, sigma_w = sigma), and the nfet with zeta 0 and lambda 0"
    set core_nfet [::blankfill::acm::core_params [dict merge [dict remove $::nfet_refined gamma phi0 sigma_w dVw qc theta theta2 delta] {n 1.3}]]
    set core_pfet [::blankfill::acm::core_params [dict merge [dict remove $::pfet_refined gamma phi0 sigma_w dVw qc theta theta2 delta] {n 1.4}]]
    set plain_nfet [dict merge $core_nfet {zeta 0.0 lambda 0.0}]
    set worst 0.0
    foreach name {core_nfet core_pfet plain_nfet} params [list $core_nfet $core_pfet $plain_nfet] \
            biases {{0.3 0 1.8 0  0.6 0 0.05 0  1.8 0 1.8 0} {1.5 1.8 0 1.8  1.2 1.8 1.75 1.8  0 1.8 0 1.8}
                {0.3 0 1.8 0  0.6 0 0.05 0  1.8 0 1.8 0}} {
        foreach {VG VS VD VB} $biases simulated [ngspice_currents $name $params $biases] {
            set reference [dict get [::blankfill::acm::eval $params $VG $VS $VD $VB] id]
            set error [expr {abs($simulated - $reference) / abs($reference)}]
            puts [format "  %-10s VG %-4s VS %-4s VD %-4s ngspice %-12.6g Tcl %-12.6g error %.2e" \
                $name $VG $VS $VD $simulated $reference $error]
            set worst [expr {max($worst, $error)}]
        }
    }
    expr {$worst < 0.005}
} -result 1

test playback-charge-1 {the gate charge of one inverter ramp equals the Tcl charge difference within 0.5 %} -body {
    puts "checks: nfet gate 0 to 1.8 V while the drain falls 1.8 to 0 V in 1 ns, overlaps included, half way and at the end"
    set params $::nfet_refined
    set fields [dict create GEOMETRY dev CORNER tt MODELS $::loader OPTIONS [::blankfill::deck::options] TEMP 25 \
        CARD [::blankfill::playback::card dev $params]\n[::blankfill::playback::instance 1 d g s b dev \
            [dict get $params W] [dict get $params L] [dict get $params nf]] \
        GATE 0 DRAIN 1.8 SOURCE 0 BULK 0]
    set point [dict create \
        commands {{alter @vg[pwl] = [ 0 0 5e-11 0 1.05e-09 1.8 1.3e-09 1.8 ]} {alter @vd[pwl] = [ 0 1.8 5e-11 1.8 1.05e-09 0 1.3e-09 0 ]}} \
        analysis "tran 1e-12 1.3e-09 0 2.5e-12" \
        measures {{half "INTEG i(vg) FROM=0 TO=5.5e-10"} {full "INTEG i(vg) FROM=0 TO=1.3e-09"}}]
    set result [::blankfill::pool::run_one [::blankfill::deck::compose gate_charge $fields [list $point]]]
    set prepared [::blankfill::acm::prepare $params]
    set errors {}
    foreach name {half full} end {{0.9 0 0.9 0} {1.8 0 0 0}} {
        set simulated [expr {-[dict get $result values ${name}_0]}]
        set reference [::blankfill::devfit::cap_model $prepared [list charge {0 0 1.8 0} $end $simulated]]
        set error [expr {abs($simulated - $reference) / abs($reference)}]
        puts [format "  %s: ngspice %.6g C, Tcl %.6g C, error %.2e" $name $simulated $reference $error]
        lappend errors [expr {$error < 0.005}]
    }
    set errors
} -result {1 1}

test playback-junction-1 {the drain-to-bulk capacitance of an off device equals the Tcl junction plus intrinsic term within 0.5 %, both types} -body {
    puts "checks: an AC source on the drain, the current into the bulk, at three reverse biases of each type"
    set errors {}
    foreach params [list [dict replace $::nfet_refined Cj 2.4e-10 mj 0.8 pbj 0.96] [dict replace $::pfet_refined Cj 2.1e-10 mj 0.64 pbj 0.98]] {
        set type [dict get $params type]
        set rail [expr {$type eq "n" ? 0.0 : 1.8}]
        set fields [dict create GEOMETRY dev CORNER tt MODELS $::loader OPTIONS [::blankfill::deck::options] TEMP 25 \
            CARD [::blankfill::playback::card dev $params]\n[::blankfill::playback::instance 1 d g s b dev \
                [dict get $params W] [dict get $params L] [dict get $params nf]] \
            GATE $rail DRAIN $rail SOURCE $rail BULK $rail]
        set points {}
        set biases {}
        foreach reverse {0.0 0.9 1.8} {
            set drain [expr {$type eq "n" ? $reverse : 1.8 - $reverse}]
            lappend biases [list $rail $rail $drain $rail]
            lappend points [dict create commands [list "alter vd dc = $drain" "alter @vd\[acmag\] = 1"] \
                analysis "ac lin 1 1e6 1e6" measures {{cbd "abs(imag(i(vb)))/(2*pi*1e6)" let}}]
        }
        set result [::blankfill::pool::run_one [::blankfill::deck::compose ac_bench $fields $points]]
        set prepared [::blankfill::acm::prepare $params]
        foreach bias $biases index {0 1 2} {
            set simulated [dict get $result values cbd_$index]
            lassign $bias VG VS VD VB
            set matrix [lindex [::blankfill::acm::evaluate $prepared $VG $VS $VD $VB] 5]
            set reference [expr {-[lindex $matrix 12] + [::blankfill::devfit::junction_model $prepared $bias]}]
            set error [expr {abs($simulated - $reference) / $reference}]
            puts [format "  %sfet drain %.1f V: ngspice %.6g F, Tcl %.6g F, error %.2e" $type [lindex $bias 2] $simulated $reference $error]
            lappend errors [expr {$error < 0.005}]
        }
    }
    set errors
} -result {1 1 1 1 1 1}

# Card and instance lines

test playback-card-1 {the card holds every model parameter in order, type as +1 or -1} -body {
    puts "checks: the nfet card in full and the type of the pfet card"
    set line [::blankfill::playback::card nfet_acm $::nfet_refined]
    puts "  $line"
    list $line [lindex [::blankfill::playback::card pfet_acm $::pfet_refined] 3]
} -result {{.model nfet_acm acm type=1 Ish=6e-7 n=1.0 VT0=0.45 gamma=0.55 phi0=0.85 zeta=0.05 sigma=0.02 sigma_w=0.05 dVw=0.08 qc=2.0 theta=0.04 theta2=0.002 delta=0.02 lambda=0.1 Vclm=0.3 Coxp=0.0085 Cov=2e-10 Cj=0.0 mj=0.5 pbj=1.0} type=-1}

test playback-card-2 {a parameter missing from the dict fails with its name} -body {
    puts "checks: theta2 and Cov left out in turn"
    list [message {::blankfill::playback::card dev [dict remove $::nfet_refined theta2]}] \
        [message {::blankfill::playback::card dev [dict remove $::nfet_refined Cov]}]
} -result {{parameter "theta2" is missing from model dev} {parameter "Cov" is missing from model dev}}

test playback-card-3 {a parameter that the model does not know fails with its name} -body {
    puts "checks: an added Rs, and a lower-case vt0 beside VT0"
    list [message {::blankfill::playback::card dev [dict replace $::nfet_refined Rs 10.0]}] \
        [message {::blankfill::playback::card dev [dict replace $::nfet_refined vt0 0.45]}]
} -result {{parameter "Rs" of model dev is not a parameter of the ACM model} {parameter "vt0" of model dev is not a parameter of the ACM model}}

test playback-card-4 {a garbled value or type fails with the parameter} -body {
    puts "checks: VT0 as text and type x"
    list [message {::blankfill::playback::card dev [dict replace $::nfet_refined VT0 abc]}] \
        [message {::blankfill::playback::card dev [dict replace $::nfet_refined type x]}]
} -result {{parameter VT0 of model dev "abc" is not a finite number} {device type "x" of model dev is neither n nor p}}

test playback-instance-1 {the instance line takes the N prefix, W, L and nf, and no m} -body {
    puts "checks: a two-finger device and a zero width"
    list [::blankfill::playback::instance 3 y a vss vss nfet_acm 0.65e-6 0.15e-6 2] \
        [message {::blankfill::playback::instance 3 y a vss vss nfet_acm 0 0.15e-6 2}]
} -result {{N3 y a vss vss nfet_acm W=6.5e-7 L=1.5e-7 nf=2.0} {instance 3 W = 0 must be positive}}

# Loading and compiling

test playback-loader-1 {the deck loads the OSDI file before the circuit and carries its hash} -body {
    puts "checks: a pre_osdi control block, and a changed OSDI file changes the deck text"
    set copy [file join $::scratch changed.osdi]
    file copy -force $::osdi $copy
    set first [::blankfill::playback::loader $copy]
    set channel [open $copy ab]
    puts -nonewline $channel x
    close $channel
    set second [::blankfill::playback::loader $copy]
    puts "  [join [split $first \n] "\n  "]"
    list [lrange [split $first \n] 1 end] [expr {$first ne $second}] [regexp {^\* changed.osdi sha256 [0-9a-f]{64}$} [lindex [split $first \n] 0]]
} -result [list [list .control "pre_osdi [file join $::scratch changed.osdi]" .endc] 1 1]

test playback-compile-1 {a Verilog-A file that openvaf cannot compile fails with its first error} -body {
    puts "checks: tests/cases/playback_broken.va uses an undeclared variable"
    set target [file join $::scratch broken.osdi]
    set text [message {::blankfill::playback::compile [file join $::root tests cases playback_broken.va] $target}]
    puts "  $text"
    list [string match "openvaf cannot compile *playback_broken.va: error: 'resistance' was not found in the current scope" $text] \
        [file exists $target]
} -result {1 0}

test playback-compile-2 {a missing openvaf fails with a clear message} -body {
    puts "checks: PATH without openvaf"
    set saved $::env(PATH)
    set ::env(PATH) [file join $::scratch empty]
    auto_reset
    try {
        message {::blankfill::playback::compile models/acm.va [file join $::scratch none.osdi]}
    } finally {
        set ::env(PATH) $saved
        auto_reset
    }
} -result {openvaf is not on the PATH, so models/acm.va cannot be compiled}

# Worst point and limit

test playback-worst-1 {the worst pick takes the larger figure in either order} -body {
    puts "checks: 0.1 % and 0.3 % in both orders, and three points with the largest in the middle"
    list [lindex [::blankfill::playback::worst {{0.001 0.005 a} {0.003 0.005 b}}] 2] \
        [lindex [::blankfill::playback::worst {{0.003 0.005 b} {0.001 0.005 a}}] 2] \
        [lindex [::blankfill::playback::worst {{0.001 0.005 a} {0.004 0.005 c} {0.002 0.005 b}}] 2]
} -result {b b c}

test playback-limit-1 {a point just inside 0.5 % passes and one just outside fails, naming the bias} -body {
    puts "checks: 0.499 % and 0.501 % relative error"
    set inside [::blankfill::playback::summary geo [list \
        [list {*}[::blankfill::playback::difference 1.00499e-5 1e-5 1] "DC point 0 id1" 1.00499e-5 1e-5] \
        [list {*}[::blankfill::playback::difference 2e-5 2e-5 1] "DC point 0 id2" 2e-5 2e-5]]]
    puts "  inside: $inside"
    set outside [message {::blankfill::playback::summary geo [list \
        [list {*}[::blankfill::playback::difference 1.00501e-5 1e-5 1] "DC point 0 id1, VG 0.5" 1.00501e-5 1e-5] \
        [list {*}[::blankfill::playback::difference 2e-5 2e-5 1] "DC point 0 id2" 2e-5 2e-5]]}]
    puts "  outside: $outside"
    list [dict get $inside points] [format %.5f [dict get $inside worst]] $outside
} -result {2 0.00499 {geo: ngspice and the Tcl model differ by 0.501 % at DC point 0 id1, VG 0.5 (ngspice 1.00501e-05, Tcl 1e-05), limit 0.5 %}}

test playback-limit-2 {below 1 nA a point is held to 1e-12 A, not to 0.5 %} -body {
    puts "checks: 0.9 pA off at 0.1 nA (0.9 %) passes, 1.1 pA off at 0.5 nA (0.22 %) fails, at 1 nA the figure is relative"
    set good [::blankfill::playback::difference 0.1009e-9 0.1e-9 1]
    set bad [::blankfill::playback::difference 0.5011e-9 0.5e-9 1]
    set relative [::blankfill::playback::difference 1.0011e-9 1e-9 1]
    list [expr {[lindex $good 0] <= [lindex $good 1]}] [expr {[lindex $bad 0] <= [lindex $bad 1]}] \
        [lindex $relative 1] \
        [message {::blankfill::playback::summary geo [list {0.001 0.005 "DC point 1 id0" 1 1} \
            [list {*}$bad "DC point 2 id0" 0.5011e-9 0.5e-9]]}]
} -result {1 0 0.005 {geo: ngspice and the Tcl model differ by 1.1e-12 A at DC point 2 id0 (ngspice 5.011e-10, Tcl 5e-10), more than 1e-12 A below 1 nA}}

# Device playback

test playback-devices-1 {the DC and gate-charge benches of one fitted geometry agree within 0.5 %} -body {
    puts "checks: devices on the refined nfet, both benches through the pool"
    set summaries [::blankfill::playback::devices [list [fit_of nfet_refined sky130_fd_pr__nfet_01v8 $::nfet_refined]] \
        tt 1.8 25 $::osdi]
    set summary [lindex $summaries 0]
    puts "  $summary"
    list [llength $summaries] [dict get $summary key] [dict get $summary points] \
        [expr {[dict get $summary worst] < 0.005}] [expr {[dict get $summary median] <= [dict get $summary worst]}]
} -result {1 nfet_refined 863 1 1}

# Cells of ACM devices

# Output of an ACM inverter of one nfet and one pfet, sampled after a stepped input
# The input steps in 1 ps at 10 ps, the output starts at its rail (uic) and the load
# is 1 pF, so the devices' own output capacitance is under 1 % of it.
proc inverter_slope {rising} {
    set vdd 1.8
    set from [expr {$rising ? 0.0 : $vdd}]
    set to [expr {$rising ? $vdd : 0.0}]
    set start [expr {$rising ? $vdd : 0.0}]
    set nfet [dict replace $::nfet_refined nf 8]
    set pfet [dict replace $::pfet_refined nf 8]
    set body [join [list $::loader [::blankfill::deck::options] ".temp 25" \
        [::blankfill::playback::card nmodel $nfet] [::blankfill::playback::card pmodel $pfet] \
        [::blankfill::playback::instance n1 y a 0 0 nmodel 0.65e-6 0.15e-6 8] \
        [::blankfill::playback::instance p1 y a vdd vdd pmodel 1e-6 0.15e-6 8] \
        "vdd vdd 0 $vdd" "va a 0 pwl(0 $from 10p $from 11p $to 1n $to)" "cload y 0 1p" \
        ".ic v(y)=$start v(a)=$from v(vdd)=$vdd"] \n]
    set point [dict create analysis "tran 0.1p 60p 0 0.2p uic" \
        measures {{early "FIND v(y) AT=15p"} {late "FIND v(y) AT=35p"}}]
    set result [::blankfill::pool::run_one [::blankfill::deck::build "ACM inverter step $rising" $body [list $point]]]
    if {[dict get $result status] ni {ok cached}} {
        error [dict get $result error]
    }
    set early [dict get $result values early_0]
    set late [dict get $result values late_0]
    return [list [expr {($late - $early) / 20e-12}] [expr {0.5 * ($early + $late)}]]
}

test playback-cell-1 {an ACM inverter's output slope after a stepped input is ID / C within 2 %, both edges, a hand calculation} -body {
    set faults {}
    foreach rising {1 0} {
        lassign [inverter_slope $rising] slope middle

        # The conducting device alone drives 1 pF: dV/dt = -ID / C with ID taken at the
        # mean output voltage of the measured window.
        if {$rising} {
            set id [dict get [::blankfill::acm::eval [dict replace $::nfet_refined nf 8] 1.8 0 $middle 0] id]
            set expected [expr {-$id / 1e-12}]
        } else {
            set id [dict get [::blankfill::acm::eval [dict replace $::pfet_refined nf 8] 0 1.8 $middle 1.8] id]
            set expected [expr {-$id / 1e-12}]
        }
        puts [format "  input %s: slope %.4g V/s in ngspice, ID / C %.4g V/s" [expr {$rising ? "rise" : "fall"}] $slope $expected]
        if {abs($slope - $expected) > 0.02 * abs($expected)} {
            lappend faults $rising
        }
    }
    set faults
} -result {}

test playback-cell-2 {tolerance errors pick the larger of unequal errors in both orders} -body {
    list [format %.3f [dict get [::blankfill::playback::tolerance_errors {{102e-12 100e-12} {110e-12 100e-12}} 0.01 0.4e-12] worst]] \
        [format %.3f [dict get [::blankfill::playback::tolerance_errors {{110e-12 100e-12} {102e-12 100e-12}} 0.01 0.4e-12] worst]]
} -result {10.000 10.000}

test playback-cell-3 {each limit passes just inside and misses just outside} -body {
    set result {}
    foreach {value reference share floor} {
        100.99e-12 100e-12 0.01 0.4e-12   101.01e-12 100e-12 0.01 0.4e-12
        10.39e-12 10e-12 0.01 0.4e-12     10.41e-12 10e-12 0.01 0.4e-12
        104.99e-12 100e-12 0.05 2e-12     105.01e-12 100e-12 0.05 2e-12
        11.99e-12 10e-12 0.05 2e-12       12.01e-12 10e-12 0.05 2e-12
    } {
        lappend result [expr {[dict get [::blankfill::playback::tolerance_errors [list [list $value $reference]] $share $floor] worst] <= 1.0}]
    }
    set result
} -result {1 0 1 0 1 0 1 0}

test playback-cell-4 {a garbled figure or no points at all fails} -body {
    list [message {::blankfill::playback::tolerance_errors {{NaN 1e-12}} 0.01 0.4e-12}] \
        [message {::blankfill::playback::tolerance_errors {} 0.01 0.4e-12}]
} -result {{playback figure "NaN" is not a number} {no points to compare}}

test playback-cell-5 {the worst of unequal errors is named by its label in both orders} -body {
    set pairs {{102e-12 100e-12 {delay at a}} {110e-12 100e-12 {slew at b}}}
    list [dict get [::blankfill::playback::tolerance_errors $pairs 0.05 2e-12] where] \
        [dict get [::blankfill::playback::tolerance_errors [lreverse $pairs] 0.05 2e-12] where]
} -result {{slew at b} {slew at b}}

test playback-between-1 {the points between kit grid points are the written entries off the kit grid in both axes, and a table on the kit grid has none} -body {
    set grid {transitions {1e-11 5e-11 1.5e-9} loads {5e-16 2e-15 7e-14}}
    set refined {index_1 {1e-11 3e-11 5e-11 1.5e-9} index_2 {5e-16 1.1e-15 2e-15 3e-15 7e-14}}
    list [::blankfill::playback::between_values $refined $grid] \
        [::blankfill::playback::between_values {index_1 {1e-11 5e-11 1.5e-9} index_2 {5e-16 2e-15 7e-14}} $grid] \
        [::blankfill::playback::between_values {index_1 {1e-11 3e-11 5e-11 1.5e-9} index_2 {5e-16 2e-15 7e-14}} $grid]
} -result {{{3e-11 1.1e-15} {3e-11 3e-15}} {} {}}

test playback-kit-1 {a kit value comes from the verification's direct run at that entry, to 1e-9, and an entry with none fails} -body {
    set group {name A-Y/negative/fall verification {direct {{1e-11 5e-16 2e-11 1e-11} {1.5e-9 5e-16 4e-10 3e-10}}}}
    list [::blankfill::playback::kit_value $group {1.5000000001e-9 5e-16}] [message {::blankfill::playback::kit_value $group {1e-11 2e-15}}]
} -result {{4e-10 3e-10} {A-Y/negative/fall: verification holds no direct run at 0.01 ns, 0.002 pF, so the playback has no kit value there}}

test playback-kit-2 {a state's kit figures at a point are found to 1e-9, not another state's there, and a point not simulated has none} -body {
    set kit {{1e-11 5e-16 0 2e-11 1e-11} {1.5e-9 5e-16 1 4e-10 3e-10} {1.5e-9 5e-16 0 3.9e-10 2.9e-10}}
    list [::blankfill::playback::state_figures $kit 1.5000000001e-9 5e-16 1] [::blankfill::playback::state_figures $kit 1.5e-9 5e-16 0] \
        [::blankfill::playback::state_figures $kit 1e-11 5e-16 1] [::blankfill::playback::state_figures $kit 1e-11 2e-15 0]
} -result {{4e-10 3e-10} {3.9e-10 2.9e-10} {} {}}

test playback-unsimulated-1 {the played figures that the kit lacks are listed by point and state, and no others} -body {
    set played {{1e-11 5e-16 0 2e-11 1e-11} {1e-11 5e-16 1 2e-11 1e-11} {3e-11 1e-15 0 2e-11 1e-11} {3e-11 1e-15 1 2e-11 1e-11}}
    set kit {{1e-11 5e-16 0 2e-11 1e-11} {1e-11 5e-16 1 2e-11 1e-11} {3e-11 1e-15 1 2e-11 1e-11}}
    list [::blankfill::playback::unsimulated $played $kit] [::blankfill::playback::unsimulated $played $played]
} -result {{{3e-11 1e-15 0}} {}}

# hdll a21oi_1 B1-Y/negative/fall at 0.6507 ns and 0.5 fF, each side state played back
# and on the kit transistors, with the verification's direct entry, as the playback and
# verification of a make of commit 0491652 gave them; the library holds the derate,
# thresholds and supply of the hdll header
variable a21oi_states {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}
variable a21oi_played {{6.50743e-10 5e-16 0 3.70011e-11 7.899466666666666e-11} {6.50743e-10 5e-16 1 3.70514e-11 7.861199999999995e-11}
    {6.50743e-10 5e-16 2 3.76716e-11 1.0842799999999999e-10}}
variable a21oi_kit {{6.50743e-10 5e-16 0 3.58629e-11 7.443866666666659e-11} {6.50743e-10 5e-16 1 3.60149e-11 7.403733333333333e-11}
    {6.50743e-10 5e-16 2 3.76855e-11 1.0575200000000005e-10}}
variable a21oi_group {name B1-Y/negative/fall verification {direct {{6.50743e-10 5e-16 3.76855e-11 1.0575200000000005e-10}}}}

test playback-state-1 {hdll a21oi_1 B1 fall misses in A1=0 A2=1, which its table entry, that of A1=1 A2=0, hides} -body {
    set library {derate 0.75 lower 0.2 upper 0.8 vdd 1.8}
    set state [::blankfill::playback::tolerance_errors [::blankfill::playback::state_pairs $a21oi_played $a21oi_kit $a21oi_states] 0.05 2e-12]
    set entry [::blankfill::playback::tolerance_errors [::blankfill::playback::entry_pairs $a21oi_played $a21oi_group $library] 0.05 2e-12]
    list [format %.2f [dict get $state worst]] [dict get $state where] [format %.2f [dict get $entry worst]] [dict get $entry where]
} -result {1.24 {slew at 0.6507 ns, 0.0005 pF, A1=0 A2=1} 0.51 {slew of the table entry at 0.6507 ns, 0.0005 pF}}

test playback-entry-1 {the table entry of two states within one band is the slower state's delay and the faster state's larger slew, in both orders, against verification's entry} -body {
    set library {derate 1.0 lower 0.2 upper 0.8 vdd 1.8}
    set group {name A-Y/negative/fall verification {direct {{1e-11 5e-16 100e-12 60e-12}}}}
    set out {}
    foreach played [list {{1e-11 5e-16 0 195e-12 70e-12} {1e-11 5e-16 1 200e-12 63e-12}} \
            {{1e-11 5e-16 1 200e-12 63e-12} {1e-11 5e-16 0 195e-12 70e-12}}] {
        lappend out [lmap pair [::blankfill::playback::entry_pairs $played $group $library] {
            list [format %.3g [lindex $pair 0]] [format %.3g [lindex $pair 1]] [lindex $pair 2]
        }]
    }
    set out
} -result {{{2e-10 1e-10 {delay of the table entry at 0.01 ns, 0.0005 pF}} {7e-11 6e-11 {slew of the table entry at 0.01 ns, 0.0005 pF}}} {{2e-10 1e-10 {delay of the table entry at 0.01 ns, 0.0005 pF}} {7e-11 6e-11 {slew of the table entry at 0.01 ns, 0.0005 pF}}}}

test playback-state-2 {each state is compared with the same state, and the worst of unequal errors is named by its point and state in both orders} -body {
    set states {{A1 1 A2 0} {A1 0 A2 1}}
    set kit {{1e-11 5e-16 0 100e-12 50e-12} {1e-11 5e-16 1 90e-12 50e-12}}
    set out {}
    foreach played [list {{1e-11 5e-16 0 101e-12 50e-12} {1e-11 5e-16 1 97e-12 50e-12}} \
            {{1e-11 5e-16 1 97e-12 50e-12} {1e-11 5e-16 0 101e-12 50e-12}}] {
        set figures [::blankfill::playback::tolerance_errors [::blankfill::playback::state_pairs $played $kit $states] 0.05 2e-12]
        lappend out [format %.3f [dict get $figures worst]] [dict get $figures where] [dict get $figures points]
    }
    set out
} -result {1.556 {delay at 0.01 ns, 0.0005 pF, A1=0 A2=1} 4 1.556 {delay at 0.01 ns, 0.0005 pF, A1=0 A2=1} 4}

test playback-state-3 {a played state with no kit figures of its own fails, though another state has them there} -body {
    message {::blankfill::playback::state_pairs {{1e-11 5e-16 1 97e-12 50e-12}} {{1e-11 5e-16 0 90e-12 50e-12}} {{A1 1 A2 0} {A1 0 A2 1}}}
} -result {no kit transient at 0.01 ns, 0.0005 pF, A1=0 A2=1}

test playback-state-4 {a group with no side input is named by its point alone} -body {
    dict get [::blankfill::playback::tolerance_errors [::blankfill::playback::state_pairs {{1e-11 5e-16 0 97e-12 50e-12}} \
        {{1e-11 5e-16 0 90e-12 50e-12}} {{}}] 0.05 2e-12] where
} -result {delay at 0.01 ns, 0.0005 pF}

test playback-export-1 {the export leaves out a cell with one edge just outside the kit bound and writes one just inside} -body {
    set fits {}
    foreach {key model params} [list \
            nfet_01v8_w0.65_l0.15 sky130_fd_pr__nfet_01v8 [dict replace $::nfet_refined W 0.65e-6 L 0.15e-6] \
            pfet_01v8_hvt_w1_l0.15 sky130_fd_pr__pfet_01v8_hvt [dict replace $::pfet_refined W 1e-6 L 0.15e-6] \
            nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28 sky130_fd_pr__nfet_01v8 [dict replace $::nfet_refined W 0.65e-6 L 0.15e-6] \
            pfet_01v8_hvt_w1_l0.18_sa0.265_sb0.265_sd0.28 sky130_fd_pr__pfet_01v8_hvt [dict replace $::pfet_refined W 1e-6 L 0.18e-6]] {
        lappend fits [fit_of $key $model $params]
    }
    set played [list \
        [dict create name sky130_fd_sc_hd__inv_8 kit sky130hd groups [list \
            {name A-Y/negative/rise predictor {worst 0.2} kit {worst 0.99}} \
            {name A-Y/negative/fall predictor {worst 0.2} kit {worst 1.01 where {delay at 1.5 ns, 0.5 fF}}}]] \
        [dict create name sky130_fd_sc_hdll__inv_8 kit sky130hdll groups [list \
            {name A-Y/negative/rise predictor {worst 0.2} kit {worst 0.99}} \
            {name A-Y/negative/fall predictor {worst 0.2} kit {worst 0.99}}]]]
    set path [file join $::scratch acm_test.spice]
    set written [::blankfill::playback::export $path test tt_025C_1v80 $played $fits "run of the test"]
    set text [::blankfill::util::read_file $path]
    list $written [::blankfill::playback::kit_misses $played tt_025C_1v80] \
        [regexp -line {^\.subckt sky130_fd_sc_hdll__inv_8 } $text] [regexp {sky130_fd_sc_hd__inv_8} $text] \
        [regexp -all -line {^\.model } $text] [regexp {\sm=} $text]
} -result {sky130_fd_sc_hdll__inv_8 {{blank-fill:playback:sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/fall 1.01 {delay at 1.5 ns, 0.5 fF}}} 1 0 2 0}

test playback-export-2 {a predictor comparison outside its bound is named, one inside is not} -body {
    set played [list [dict create name cell_a groups [list {name A-Y/negative/rise predictor {worst 1.01} kit {worst 0.1}} \
        {name A-Y/negative/fall predictor {worst 0.99} kit {worst 0.1}}]]]
    ::blankfill::playback::predictor_misses $played
} -result {{cell_a A-Y/negative/rise: the ACM cell and the predictor differ by 1.01 units of 1 % or 0.4 ps}}

cleanupTests
