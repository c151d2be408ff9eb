# Device benches and ACM fit

namespace eval ::blankfill::devfit {
    variable sources_bulk {0.0 0.3 0.6}
    variable transfer_vds {0.05 0.1 0.2 0.4 0.7 1.0 1.4}
    variable output_gates {0.6 0.8 1.0 1.2 1.5 1.8}
    variable gate_step 0.05
    variable drain_step 0.1
    variable ac_gate_step 0.1
    variable charge_lead 50e-12
    variable charge_ramp 1e-9
    variable charge_hold 250e-12
    variable charge_steps 8
    variable floor 1e-9
    variable fit_floor 1e-6
}

# File name of a geometry
proc ::blankfill::devfit::key {geometry} {
    set model [string map {sky130_fd_pr__ {}} [dict get $geometry model]]
    set text [format "%s_w%g_l%g" $model [expr {[dict get $geometry w] * 1e6}] [expr {[dict get $geometry l] * 1e6}]]
    foreach {name value} [dict get $geometry params] {
        append text _$name$value
    }
    return $text
}

# Bias of one bench point in the card's own polarity
# The sweep is written for an nfet with bulk at 0. A pfet gets the mirror
# image about its bulk at vdd, so both fit the same bulk-referred form.
proc ::blankfill::devfit::terminal {type vdd volts} {
    if {$type eq "n"} {
        return $volts
    }
    return [expr {$vdd - $volts}]
}

# Write the DC bench of one geometry
proc ::blankfill::devfit::dc_deck {geometry corner vdd temp} {
    return [dc_bench [key $geometry] $corner [::blankfill::deck::models $corner] \
        [::blankfill::netlist::card $geometry 1 d g s b] [dict get $geometry type] $vdd $temp]
}

# DC bench around one card
# The card's drain, gate, source and bulk nodes are d, g, s and b.
proc ::blankfill::devfit::dc_bench {name corner models card type vdd temp} {
    variable sources_bulk
    variable output_gates
    variable gate_step
    variable drain_step
    set fields [dict create GEOMETRY $name CORNER $corner \
        MODELS $models OPTIONS [::blankfill::deck::options] TEMP $temp CARD $card \
        DRAIN 0 GATE 0 SOURCE 0 BULK [volts [terminal $type $vdd 0.0]]]

    # sweep the transfer curves
    # Sweep VDS = vdd first at each source voltage, because fit takes its
    # start values from point 0.
    set points {}
    set biases {}
    foreach source $sources_bulk {
        foreach drain [lreverse [transfer_drains $source $vdd]] {
            set measures {}
            for {set k 0} {$source + $k * $gate_step <= $vdd + 1e-9} {incr k} {
                set gate [expr {$source + $k * $gate_step}]
                lappend measures [list id$k "FIND i(vd) AT=[volts [terminal $type $vdd $gate]]"]
                lappend biases [list [llength $points] id$k $gate $source $drain]
            }
            set increment [expr {$type eq "n" ? $gate_step : -$gate_step}]
            lappend points [dict create \
                commands [list "alter vs dc = [volts [terminal $type $vdd $source]]" \
                    "alter vd dc = [volts [terminal $type $vdd $drain]]"] \
                analysis "dc vg [volts [terminal $type $vdd $source]] [volts [terminal $type $vdd $vdd]] $increment" \
                measures $measures]
        }
    }

    # sweep the output curves at six gate voltages
    foreach gate $output_gates {
        set measures {}
        for {set k 1} {$k * $drain_step <= $vdd + 1e-9} {incr k} {
            set drain [expr {$k * $drain_step}]
            lappend measures [list id$k "FIND i(vd) AT=[volts [terminal $type $vdd $drain]]"]
            lappend biases [list [llength $points] id$k $gate 0.0 $drain]
        }
        set increment [expr {$type eq "n" ? $drain_step : -$drain_step}]
        lappend points [dict create \
            commands [list "alter vs dc = [volts [terminal $type $vdd 0.0]]" \
                "alter vg dc = [volts [terminal $type $vdd $gate]]"] \
            analysis "dc vd [volts [terminal $type $vdd $drain_step]] [volts [terminal $type $vdd $vdd]] $increment" \
            measures $measures]
    }

    set deck [::blankfill::deck::compose dc_bench $fields $points]
    dict set deck name dc_$name
    return [list $deck $biases]
}

# Write the AC bench of one geometry
# Capacitances come from the imaginary part of the gate current at 1 MHz,
# with the AC source moved between gate, drain and source by alter. meas
# can't read a one-frequency sweep, so each value is taken with let.
proc ::blankfill::devfit::ac_deck {geometry corner vdd temp} {
    variable ac_gate_step
    set type [dict get $geometry type]
    set zero [volts [terminal $type $vdd 0.0]]
    set fields [dict create GEOMETRY [key $geometry] CORNER $corner \
        MODELS [::blankfill::deck::models $corner] OPTIONS [::blankfill::deck::options] TEMP $temp \
        CARD [::blankfill::netlist::card $geometry 1 d g s b] \
        DRAIN $zero GATE $zero SOURCE $zero BULK $zero]

    # measure one capacitance per gate voltage
    set points {}
    set biases {}
    foreach {kind drain excited} [list cgg 0.0 vg cgs $vdd vs cgd $vdd vd] {
        for {set k 0} {$k * $ac_gate_step <= $vdd + 1e-9} {incr k} {
            set gate [expr {$k * $ac_gate_step}]
            set commands [list "alter vd dc = [volts [terminal $type $vdd $drain]]"]
            foreach source {vg vs vd} {
                lappend commands "alter @$source\[acmag\] = [expr {$source eq $excited ? 1 : 0}]"
            }
            lappend commands "alter vg dc = [volts [terminal $type $vdd $gate]]"
            lappend biases [list ${kind}_[llength $points] $kind $gate 0.0 $drain]
            lappend points [dict create commands $commands analysis "ac lin 1 1e6 1e6" \
                measures [list [list $kind "abs(imag(i(vg)))/(2*pi*1e6)" let]]]
        }
    }

    # Measure the drain's capacitance to the bulk with the device off, from the current
    # that the drain's AC source drives into the bulk. The reverse biases sit half a
    # step off the grid, because at exactly zero bias the kit's junction capacitance
    # comes out 15 to 38 % below the trend of the biases beside it.
    for {set k 0} {($k + 0.5) * $ac_gate_step <= $vdd + 1e-9} {incr k} {
        set reverse [expr {($k + 0.5) * $ac_gate_step}]
        set commands [list "alter vd dc = [volts [terminal $type $vdd $reverse]]"]
        foreach source {vg vs vd} {
            lappend commands "alter @$source\[acmag\] = [expr {$source eq "vd" ? 1 : 0}]"
        }
        lappend commands "alter vg dc = $zero"
        lappend biases [list cbd_[llength $points] cbd 0.0 0.0 $reverse]
        lappend points [dict create commands $commands analysis "ac lin 1 1e6 1e6" \
            measures [list [list cbd "abs(imag(i(vb)))/(2*pi*1e6)" let]]]
    }

    set deck [::blankfill::deck::compose ac_bench $fields $points]
    dict set deck name ac_[key $geometry]
    return [list $deck $biases]
}

# Drain voltages of the transfer sweeps at one source voltage
# VDS is taken from the source and capped at vdd, and a drain voltage that
# the cap repeats is written once.
proc ::blankfill::devfit::transfer_drains {source vdd} {
    variable transfer_vds
    set drains {}
    foreach vds [list {*}$transfer_vds $vdd] {
        set drain [expr {double([volts [expr {min($vdd, $source + $vds)}]])}]
        set repeated 0
        foreach seen $drains {
            if {abs($seen - $drain) < 1e-9} {
                set repeated 1
            }
        }
        if {!$repeated} {
            lappend drains $drain
        }
    }
    return $drains
}

# Voltage as written in a deck
proc ::blankfill::devfit::volts {value} {
    return [format %.6g $value]
}

# Card terminal voltages {VG VS VD VB} of an nfet-form bias with bulk at 0
proc ::blankfill::devfit::card_volts {type vdd gate source drain} {
    return [lmap level [list $gate $source $drain 0.0] {expr {double([volts [terminal $type $vdd $level]])}}]
}

# Gate-charge bench around one card
# The card's gate, drain, source and bulk nodes are g, d, s and b. Paths are
# written in nfet form and mirrored for a pfet like the DC bench.
proc ::blankfill::devfit::qg_bench {name corner models card type vdd temp} {
    variable charge_lead
    variable charge_ramp
    variable charge_hold
    variable charge_steps
    set rail [volts [terminal $type $vdd 0.0]]
    set fields [dict create GEOMETRY $name CORNER $corner MODELS $models \
        OPTIONS [::blankfill::deck::options] TEMP $temp CARD $card \
        GATE $rail DRAIN $rail SOURCE $rail BULK $rail]

    # measure at every eighth of the ramp and once after it
    set finish [expr {$charge_lead + $charge_ramp}]
    set stop [expr {$finish + $charge_hold}]
    set times {}
    for {set k 1} {$k <= $charge_steps} {incr k} {
        lappend times [expr {$charge_lead + $k * $charge_ramp / $charge_steps}]
    }
    lappend times $stop

    # list the inverter paths up and down, then the gate ramps at drain 0 and vdd
    set paths [list [list 0.0 $vdd $vdd 0.0] [list $vdd 0.0 0.0 $vdd] \
        [list 0.0 $vdd 0.0 0.0] [list 0.0 $vdd $vdd $vdd]]

    set points {}
    set records {}
    foreach path $paths {
        lassign $path gate_from gate_to drain_from drain_to
        set index [llength $points]

        # set both ramps
        set commands {}
        foreach source {vg vd} from [list $gate_from $drain_from] to [list $gate_to $drain_to] {
            set from [volts [terminal $type $vdd $from]]
            set to [volts [terminal $type $vdd $to]]
            lappend commands [format "alter @%s\[pwl\] = \[ 0 %s %.6e %s %.6e %s %.6e %s \]" \
                $source $from $charge_lead $from $finish $to $stop $to]
        }

        # measure the gate charge and note the card voltages
        # Each value is INTEG i(vg), minus the charge delivered into the gate, for both device types.
        set measures {}
        set k 0
        foreach time $times {
            incr k
            set along [expr {min(1.0, ($time - $charge_lead) / $charge_ramp)}]
            set gate [expr {$gate_from + $along * ($gate_to - $gate_from)}]
            set drain [expr {$drain_from + $along * ($drain_to - $drain_from)}]
            lappend measures [list q$k [format "INTEG i(vg) FROM=0 TO=%.6e" $time]]
            lappend records [dict create key q${k}_$index time $time \
                start [card_volts $type $vdd $gate_from 0.0 $drain_from] \
                end [card_volts $type $vdd $gate 0.0 $drain]]
        }
        # Hold the step to 1/400 of the ramp, because the step after a ramp
        # corner leaves a charge error that grows with it (0.4 % of the first
        # eighth on an ideal capacitor at 1/100 of the ramp).
        lappend points [dict create commands $commands measures $measures \
            analysis [format "tran %.4e %.6e 0 %.4e" [expr {$charge_ramp / 1000.0}] $stop [expr {$charge_ramp / 400.0}]]]
    }

    set deck [::blankfill::deck::compose gate_charge $fields $points]
    dict set deck name qg_$name
    return [list $deck $records]
}

# Write the gate-charge bench of one geometry
proc ::blankfill::devfit::qg_deck {geometry corner vdd temp} {
    return [qg_bench [key $geometry] $corner [::blankfill::deck::models $corner] \
        [::blankfill::netlist::card $geometry 1 d g s b] [dict get $geometry type] $vdd $temp]
}

# Values of a bench result that the fit reads
# A failed run, a missing value and a value that is not a finite number each
# raise an error naming the geometry, and the key and point where there is one.
proc ::blankfill::devfit::bench_values {geometry result keys} {
    set name [key $geometry]
    if {[catch {dict size $result}] || ![dict exists $result status] || ![dict exists $result values]} {
        error "$name: bench result is not a pool result: [string range $result 0 80]"
    }

    # check the run
    set status [dict get $result status]
    if {$status eq "failed"} {
        set message "no error line"
        if {[dict exists $result error] && [dict get $result error] ne ""} {
            set message [dict get $result error]
        }
        error "$name: bench failed: $message"
    }
    if {$status ni {ok cached}} {
        error "$name: bench result has status \"$status\", expected ok, cached or failed"
    }

    # check each value
    set values [dict get $result values]
    foreach wanted $keys {
        set where $wanted
        if {[regexp {_([0-9]+)$} $wanted -> point]} {
            set where "$wanted (point $point)"
        }
        if {![dict exists $values $wanted]} {
            error "$name: bench result has no value for $where"
        }
        set value [dict get $values $wanted]
        if {![::blankfill::pool::number [string trim $value]]} {
            error "$name: bench result has a garbled value for $where: \"$value\""
        }
    }
    return $values
}

namespace eval ::blankfill::devfit {
    variable current_floor 1e-9
    variable weight_current 20e-9
    variable fit_iterations {60 200}

    # fitted DC parameters: name, scale (log or linear), start, lower and upper bound
    variable dc_params {
        Ish     log 1e-7  1e-12 1e-3
        VT0     lin 0.5   -0.3  1.5
        gamma   lin 0.5   0.0   3.0
        phi0    lin 0.8   0.2   2.0
        zeta    lin 0.05  0.0   3.0
        sigma   lin 0.02  0.0   0.3
        sigma_w lin 0.02  -0.1  0.4
        dVw     lin 0.0   -0.3  0.3
        qc      log 2.0   0.05  20.0
        theta   lin 0.0   0.0   2.0
        theta2  lin 0.0   0.0   0.5
        delta   lin 0.01  0.0   0.3
        lambda  lin 0.1   0.0   0.5
        Vclm    lin 0.3   0.01  5.0
    }

    # the first stage fits the core with the body effect, the second every parameter
    variable first_stage {Ish VT0 gamma zeta sigma lambda Vclm}

    # bounds of the device fit, as fractions
    variable limits {
        strong_median 0.025 strong_worst 0.15 moderate_median 0.08 moderate_worst 0.30 switching 0.03
        junction_worst 0.02
    }
    variable weak_limits {nfet_01v8 0.25 pfet_01v8_hvt 0.60}
}

# Bulk-referred nfet-form bias to card voltages {VG VS VD VB}
proc ::blankfill::devfit::card_bias {type vdd gate source drain} {
    if {$type eq "n"} {
        return [list $gate $source $drain 0.0]
    }
    return [list [expr {$vdd - $gate}] [expr {$vdd - $source}] [expr {$vdd - $drain}] $vdd]
}

# Parameters of the base set with the named values of a fit vector
# A name not in the vector keeps its base value; sigma_w follows sigma when it is
# not fitted, so the first stage has DIBL without the blend.
proc ::blankfill::devfit::params_of {base names vector} {
    set params $base
    set table [table]
    foreach name $names value $vector {
        if {![dict exists $table $name]} {
            error "unknown fit parameter $name"
        }
        set scale [lindex [dict get $table $name] 0]
        dict set params $name [expr {$scale eq "log" ? exp($value) : $value}]
    }
    if {"sigma_w" ni $names} {
        dict set params sigma_w [dict get $params sigma]
    }
    return $params
}

# Parameter table as a dict of {scale start lower upper}
proc ::blankfill::devfit::table {} {
    variable dc_params
    set result {}
    foreach {name scale start lower upper} $dc_params {
        dict set result $name [list $scale $start $lower $upper]
    }
    return $result
}

# Fit vector of some parameters, with bounds
proc ::blankfill::devfit::vector {params names} {
    set vector {}
    set lower {}
    set upper {}
    foreach name $names {
        lassign [dict get [table] $name] scale start low high
        set value [dict get $params $name]
        if {$scale eq "log"} {
            lappend vector [expr {log($value)}]
            lappend lower [expr {log($low)}]
            lappend upper [expr {log($high)}]
        } else {
            lappend vector $value
            lappend lower $low
            lappend upper $high
        }
    }
    return [list $vector $lower $upper]
}

# Weighted relative current errors of a fit vector
# A trial that leaves the model's range gives non-finite residuals, which the
# fitter takes as a rejected step.
proc ::blankfill::devfit::current_residuals {base names points weights vector} {
    set params [params_of $base $names $vector]
    if {[catch {
        set prepared [::blankfill::acm::prepare $params]
        set residuals {}
        foreach point $points weight $weights {
            lassign $point VG VS VD VB measured
            set model [lindex [::blankfill::acm::evaluate $prepared $VG $VS $VD $VB 0] 0]
            lappend residuals [expr {$weight * ($model - $measured) / abs($measured)}]
        }
    }]} {
        return [lrepeat [llength $points] NaN]
    }
    return $residuals
}

# Drain-to-bulk capacitance of the model at one junction point {VG VS VD VB measured}
# The junction alone is compared. The off device's intrinsic bulk-drain term of the
# ACM charges moves charge between gate and bulk and never loads the drain, while the
# kit's is below 1e-19 F, so counting it would shrink the fitted junction by 8 to 22 %.
proc ::blankfill::devfit::junction_model {prepared point} {
    lassign $point VG VS VD VB
    set reverse [expr {[lindex $prepared 0] * ($VD - $VB)}]
    return [lindex [::blankfill::acm::junction $prepared $reverse 0] 0]
}

# Relative drain-to-bulk capacitance errors of the junction parameters
proc ::blankfill::devfit::junction_residuals {base points vector} {
    lassign $vector cj_scaled grading builtin
    set prepared [::blankfill::acm::prepare [dict merge $base [dict create Cj [expr {$cj_scaled * 1e-10}] mj $grading pbj $builtin]]]
    set residuals {}
    foreach point $points {
        set measured [lindex $point end]
        lappend residuals [expr {([junction_model $prepared $point] - $measured) / abs($measured)}]
    }
    return $residuals
}

# Gate capacitance or gate charge of the model for one capacitance point
#   point {kind ...}: {ac KIND VG VS VD VB measured} or {charge START END measured}
proc ::blankfill::devfit::cap_model {prepared point} {
    set overlap [lindex $prepared end]
    if {[lindex $point 0] eq "charge"} {
        lassign $point kind start end
        set total 0.0
        foreach bias [list $end $start] sign {1.0 -1.0} {
            lassign $bias VG VS VD VB
            set qg [lindex [::blankfill::acm::evaluate $prepared $VG $VS $VD $VB] 15]
            set total [expr {$total + $sign * ($qg + $overlap * (2.0 * $VG - $VS - $VD))}]
        }
        return $total
    }
    lassign $point kind which VG VS VD VB
    set matrix [lindex [::blankfill::acm::evaluate $prepared $VG $VS $VD $VB] 5]
    switch -- $which {
        cgg {return [expr {[lindex $matrix 5] + 2.0 * $overlap}]}
        cgs {return [expr {-[lindex $matrix 6] + $overlap}]}
        cgd {return [expr {-[lindex $matrix 4] + $overlap}]}
    }
    error "unknown capacitance $which"
}

# Relative capacitance and charge errors of C'ox and the overlap
proc ::blankfill::devfit::cap_residuals {base points vector} {
    lassign $vector coxp_scaled cov_scaled
    set prepared [::blankfill::acm::prepare [dict merge $base [dict create Coxp [expr {$coxp_scaled * 1e-3}] Cov [expr {$cov_scaled * 1e-10}]]]]
    set residuals {}
    foreach point $points {
        set measured [lindex $point end]
        lappend residuals [expr {([cap_model $prepared $point] - $measured) / abs($measured)}]
    }
    return $residuals
}

# Starting values from gm/ID
# The weak-inversion maximum of gm/ID gives n, and gm/ID at two thirds of it
# marks i_f = 3, where Is = ID / 3 and VG = VT0 at VS = 0.
proc ::blankfill::devfit::start_values {transfer width length phit} {
    set best 0.0
    set best_index -1
    set ratios {}
    for {set k 1} {$k < [llength $transfer]} {incr k} {
        lassign [lindex $transfer [expr {$k - 1}]] gate_a current_a
        lassign [lindex $transfer $k] gate_b current_b
        if {$current_a <= 0 || $current_b <= 0} {
            lappend ratios 0.0
            continue
        }
        set ratio [expr {log($current_b / $current_a) / ($gate_b - $gate_a)}]
        lappend ratios $ratio
        if {$ratio > $best} {
            set best $ratio
            set best_index [llength $ratios]
        }
    }
    if {$best_index < 0} {
        error "transfer curve holds no positive current"
    }
    set slope [expr {1.0 / ($phit * $best)}]
    for {set k $best_index} {$k < [llength $ratios]} {incr k} {
        if {[lindex $ratios $k] <= 2.0 / 3.0 * $best} {
            lassign [lindex $transfer $k] gate current
            set specific [expr {$current / 3.0}]
            return [list [expr {log($specific * $length / $width)}] $slope $gate]
        }
    }
    error "gm/ID never falls to two thirds of its maximum"
}

# Bench points of one geometry in the card's polarity
# Returns {dc transfer capacitances junctions}: dc holds {VG VS VD VB current
# bulk-form-bias}, transfer the nfet-form {gate current} curve at VS = 0 and VDS = VDD,
# and junctions {VG VS VD VB capacitance} the drain-to-bulk points with the device off.
proc ::blankfill::devfit::bench_points {geometry dc_values dc_biases ac_values ac_biases qg_values qg_records vdd} {
    variable current_floor
    set type [dict get $geometry type]
    set dc {}
    set transfer {}
    foreach bias $dc_biases {
        lassign $bias point name gate source drain
        set current [expr {-[dict get $dc_values ${name}_$point]}]
        if {$source == 0.0 && abs($drain - $vdd) < 1e-9 && [string match id* $name]} {
            dict set transfer $gate [expr {abs($current)}]
        }
        if {abs($current) > $current_floor} {
            lappend dc [list {*}[card_bias $type $vdd $gate $source $drain] $current [list $gate $source $drain]]
        }
    }
    set transfer [lsort -real -index 0 [lmap {gate current} $transfer {list $gate $current}]]

    set caps {}
    set junctions {}
    foreach bias $ac_biases {
        lassign $bias name kind gate source drain
        if {$kind eq "cbd"} {
            lappend junctions [list {*}[card_bias $type $vdd $gate $source $drain] [dict get $ac_values $name]]
        } else {
            lappend caps [list ac $kind {*}[card_bias $type $vdd $gate $source $drain] [dict get $ac_values $name]]
        }
    }
    foreach record $qg_records {
        set key [dict get $record key]
        lappend caps [list charge [dict get $record start] [dict get $record end] [expr {-[dict get $qg_values $key]}]]
    }
    return [list $dc $transfer $caps $junctions]
}

# Errors of the fitted model by region, over the switching range and for the capacitances
proc ::blankfill::devfit::figures {params dc caps junctions} {
    set prepared [::blankfill::acm::prepare $params]
    set regions [dict create weak {} moderate {} strong {}]
    set difference 0.0
    set current 0.0
    foreach point $dc {
        lassign $point VG VS VD VB measured bias
        lassign $bias gate source drain
        set result [::blankfill::acm::evaluate $prepared $VG $VS $VD $VB 0]
        set model [lindex $result 0]
        set qf [lindex $result 6]
        set level [expr {$qf * ($qf + 2.0)}]
        set region [expr {$level < 0.1 ? "weak" : $level > 10.0 ? "strong" : "moderate"}]
        dict lappend regions $region [expr {abs($model - $measured) / abs($measured)}]
        if {$gate - $source >= 0.4 - 1e-9 && $drain - $source >= 0.05 - 1e-9} {
            set difference [expr {$difference + abs($model - $measured)}]
            set current [expr {$current + abs($measured)}]
        }
    }
    set summary [dict create]
    dict for {region values} $regions {
        dict set summary $region [spread $values]
    }
    if {$current == 0.0} {
        error "no bench point lies in the switching range"
    }
    dict set summary switching [dict create points -1 weighted [expr {$difference / $current}]]

    # capacitances of the AC bench and charges of the gate-charge bench
    set ac {}
    set charge {}
    foreach point $caps {
        set error [expr {abs(([cap_model $prepared $point] - [lindex $point end]) / [lindex $point end])}]
        if {[lindex $point 0] eq "charge"} {
            lappend charge $error
        } else {
            lappend ac $error
        }
    }
    dict set summary capacitance [spread $ac]
    dict set summary gate_charge [spread $charge]
    dict set summary junction [spread [lmap point $junctions {
        expr {abs(([junction_model $prepared $point] - [lindex $point end]) / [lindex $point end])}
    }]]
    return $summary
}

# Count, median and worst of absolute errors
proc ::blankfill::devfit::spread {values} {
    if {![llength $values]} {
        return [dict create points 0]
    }
    return [dict create points [llength $values] median [::blankfill::util::median $values] \
        worst [::blankfill::util::largest_abs $values]]
}

# Figures of a fit that miss their bounds, as {figure value limit}
proc ::blankfill::devfit::judge {model summary} {
    variable limits
    variable weak_limits
    set name [string map {sky130_fd_pr__ {}} $model]
    if {![dict exists $weak_limits $name]} {
        error "no weak-inversion bound for model $model"
    }
    set bounds [dict merge $limits [dict create weak_median [dict get $weak_limits $name]]]
    set misses {}
    dict for {figure limit} $bounds {
        if {$figure eq "switching"} {
            set value [dict get $summary switching weighted]
        } else {
            lassign [split $figure _] region statistic
            if {[dict get $summary $region points] == 0} {
                lappend misses [list $figure none $limit]
                continue
            }
            set value [dict get $summary $region $statistic]
        }
        if {$value > $limit} {
            lappend misses [list $figure $value $limit]
        }
    }
    return $misses
}

# Fit one geometry from its bench results
proc ::blankfill::devfit::fit {geometry dc_values dc_biases ac_values ac_biases qg_values qg_records vdd temp} {
    variable weight_current
    variable first_stage
    variable dc_params
    variable fit_iterations
    set type [dict get $geometry type]
    set width [dict get $geometry w]
    set length [dict get $geometry l]
    lassign [bench_points $geometry $dc_values $dc_biases $ac_values $ac_biases $qg_values $qg_records $vdd] dc transfer caps junctions
    if {[llength $dc] < 20} {
        error "[key $geometry]: only [llength $dc] bench points above 1 nA"
    }
    if {[llength $junctions] < 4} {
        error "[key $geometry]: only [llength $junctions] drain-to-bulk capacitance points, 4 at least"
    }
    set phit [::blankfill::acm::phit $temp]

    # start from gm/ID with n carried by the body effect at phi0 = 0.8 V
    lassign [start_values $transfer $width $length $phit] log_is slope gate
    set base [dict create type $type W $width L $length nf 1 temp $temp n 1.0 Coxp 8e-3 Cov 2e-10 Cj 0.0 mj 0.5 pbj 1.0]
    foreach {name scale start lower upper} $dc_params {
        dict set base $name $start
    }
    dict set base Ish [expr {exp($log_is) / $slope}]
    dict set base gamma [expr {2.0 * max($slope - 1.0, 0.05) * sqrt(0.8)}]
    dict set base VT0 [expr {$gate + [dict get $base sigma] * $vdd}]
    dict set base sigma_w [dict get $base sigma]

    # weight each point so that weak inversion counts without dominating
    set weights {}
    set points {}
    foreach point $dc {
        set measured [lindex $point 4]
        lappend weights [expr {sqrt(abs($measured) / (abs($measured) + $weight_current * $width / $length))}]
        lappend points $point
    }

    # fit the core first, then every parameter
    set params $base
    set stages {}
    set names_all [dict keys [table]]
    foreach names [list $first_stage $names_all] iterations $fit_iterations {
        lassign [vector $params $names] start lower upper
        set result [::blankfill::lm::fit [list ::blankfill::devfit::current_residuals $params $names $points $weights] $start \
            -maxiter $iterations -lower $lower -upper $upper -xtol 1e-7]
        if {[dict get $result status] eq "singular" && $names eq $first_stage} {
            error "[key $geometry]: DC fit stopped on a singular Jacobian (condition [dict get $result condition])"
        }
        set params [params_of $params $names [dict get $result params]]
        lappend stages [dict remove $result params]
    }

    # fit C'ox and the overlap to the AC and gate-charge points
    set cap_fit [::blankfill::lm::fit [list ::blankfill::devfit::cap_residuals $params $caps] {8.0 2.0} \
        -maxiter 100 -lower {0.5 0.0} -upper {50.0 20.0}]
    lassign [dict get $cap_fit params] coxp_scaled cov_scaled
    dict set params Coxp [expr {$coxp_scaled * 1e-3}]
    dict set params Cov [expr {$cov_scaled * 1e-10}]

    # fit the drain and source junctions, from the capacitance nearest zero bias
    set nearest [lindex [lsort -real -index 1 [lmap point $junctions {
        list [lindex $point 4] [expr {abs([lindex $point 2] - [lindex $point 3])}]
    }]] 0]
    set zero_bias [lindex $nearest 0]
    # bounds of Cj in 1e-10 F/m, mj and pbj in volts
    set junction_lower {0.0 0.05 0.1}
    set junction_upper {100.0 0.95 5.0}
    set junction_fit [::blankfill::lm::fit [list ::blankfill::devfit::junction_residuals $params $junctions] \
        [list [expr {max(0.1, $zero_bias / $width * 1e10)}] 0.5 1.0] -maxiter 100 -lower $junction_lower -upper $junction_upper]
    lassign [dict get $junction_fit params] cj_scaled grading builtin
    dict set params Cj [expr {$cj_scaled * 1e-10}]
    dict set params mj $grading
    dict set params pbj $builtin

    set summary [figures $params $dc $caps $junctions]
    set misses [judge [dict get $geometry model] $summary]

    # A junction fit that did not converge, or that rests on a bound, is a miss of its own.
    if {[dict get $junction_fit status] ne "converged"} {
        lappend misses [list junction_fit [dict get $junction_fit status] converged]
    }
    foreach name {Cj mj pbj} value [list $cj_scaled $grading $builtin] low $junction_lower high $junction_upper {
        if {$value <= $low || $value >= $high} {
            lappend misses [list junction_$name "at its bound $value" "inside $low to $high"]
        }
    }

    # take the on-current of one finger
    lassign [card_bias $type $vdd $vdd 0.0 $vdd] vg vs vd vb
    set on_model [expr {abs([dict get [::blankfill::acm::eval $params $vg $vs $vd $vb] id])}]
    set on_bench {}
    foreach point $dc {
        lassign [lindex $point 5] gate source drain
        if {abs($gate - $vdd) < 1e-9 && $source == 0.0 && abs($drain - $vdd) < 1e-9} {
            set on_bench [expr {abs([lindex $point 4])}]
        }
    }
    if {$on_bench eq ""} {
        error "[key $geometry]: the bench gave no on-current"
    }

    # split the Early voltage into DIBL and CLM parts
    set early {}
    dict for {part volts} [::blankfill::acm::early $params $vg $vd $vs $vb] {
        dict set early $part [expr {[string is double -strict $volts] && $volts < 1e30 ? $volts : {@string infinite}}]
    }
    return [dict create key [key $geometry] geometry $geometry params $params \
        fit [dict create dc [lindex $stages end] core [lindex $stages 0] ac [dict remove $cap_fit params] \
            junction [dict remove $junction_fit params]] \
        errors $summary misses $misses on_current $on_bench on_current_model $on_model early $early]
}

# Run the benches of every geometry and keep their results
proc ::blankfill::devfit::benches {geometries corner vdd temp folder} {
    set decks {}
    set plans {}
    foreach geometry $geometries {
        lassign [dc_deck $geometry $corner $vdd $temp] dc dc_biases
        lassign [ac_deck $geometry $corner $vdd $temp] ac ac_biases
        lassign [qg_deck $geometry $corner $vdd $temp] qg qg_records
        lappend decks $dc $ac $qg
        lappend plans [list $geometry $dc_biases $ac_biases $qg_records]
    }
    ::blankfill::util::log "devices: [llength $geometries] geometries, [llength $decks] decks"
    set results [::blankfill::pool::run $decks]

    set keys {}
    foreach plan $plans {dc_result ac_result qg_result} $results {
        lassign $plan geometry dc_biases ac_biases qg_records
        set dc_values [bench_values $geometry $dc_result [lmap bias $dc_biases {string cat [lindex $bias 1] _ [lindex $bias 0]}]]
        set ac_values [bench_values $geometry $ac_result [lmap bias $ac_biases {lindex $bias 0}]]
        set qg_values [bench_values $geometry $qg_result [lmap record $qg_records {dict get $record key}]]
        set bench [dict create geometry $geometry vdd $vdd temp $temp \
            dc [list $dc_values $dc_biases] ac [list $ac_values $ac_biases] qg [list $qg_values $qg_records]]
        ::blankfill::util::write_file [file join $folder [key $geometry].bench] $bench\n
        lappend keys [key $geometry]
    }
    return $keys
}

# Fit one geometry from its saved bench results and write its JSON
proc ::blankfill::devfit::fit_saved {folder key} {
    set bench [::blankfill::util::read_file [file join $folder $key.bench]]
    set started [clock milliseconds]
    lassign [dict get $bench dc] dc_values dc_biases
    lassign [dict get $bench ac] ac_values ac_biases
    lassign [dict get $bench qg] qg_values qg_records
    set fitted [fit [dict get $bench geometry] $dc_values $dc_biases $ac_values $ac_biases $qg_values $qg_records \
        [dict get $bench vdd] [dict get $bench temp]]
    ::blankfill::util::write_json [file join $folder $key.json] [dict replace $fitted misses [list @list {*}[dict get $fitted misses]]]
    set errors [dict get $fitted errors]
    ::blankfill::util::log [format "devices: %s fit %s after %d iterations in %.0f s, strong median %.1f %% worst %.1f %%, moderate median %.1f %% worst %.1f %%, weak median %.1f %%, switching %.1f %%, gate charge median %.1f %% worst %.1f %%, junction median %.1f %% worst %.1f %%" \
        $key [dict get $fitted fit dc status] [dict get $fitted fit dc iterations] [expr {([clock milliseconds] - $started) / 1000.0}] \
        [expr {100 * [dict get $errors strong median]}] [expr {100 * [dict get $errors strong worst]}] \
        [expr {100 * [dict get $errors moderate median]}] [expr {100 * [dict get $errors moderate worst]}] \
        [expr {100 * [dict get $errors weak median]}] [expr {100 * [dict get $errors switching weighted]}] \
        [expr {100 * [dict get $errors gate_charge median]}] [expr {100 * [dict get $errors gate_charge worst]}] \
        [expr {100 * [dict get $errors junction median]}] [expr {100 * [dict get $errors junction worst]}]]
    foreach miss [dict get $fitted misses] {
        ::blankfill::util::log "devices: $key misses [lindex $miss 0]: [lindex $miss 1] against [lindex $miss 2]"
    }
    return $fitted
}

# ACM parameters of every device of a cell
proc ::blankfill::devfit::device_models {cell fits} {
    set models [dict create]
    foreach device [dict get $cell devices] {
        set wanted [dict create model [dict get $device model] type [dict get $device type] \
            w [dict get $device w] l [dict get $device l] params [dict get $device params]]
        set found {}
        foreach fitted $fits {
            if {[dict get $fitted key] eq [key $wanted]} {
                set found [dict get $fitted params]
            }
        }
        if {$found eq ""} {
            error "no device fit for [key $wanted] of [dict get $cell cell]"
        }
        dict set found nf [dict get $device nf]
        dict set models [dict get $device name] $found
    }
    return $models
}
