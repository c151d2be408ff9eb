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
    variable sources_bulk
    variable output_gates
    variable gate_step
    variable drain_step
    set type [dict get $geometry type]
    set fields [dict create GEOMETRY [key $geometry] CORNER $corner \
        MODELS [::blankfill::deck::models $corner] OPTIONS [::blankfill::deck::options] TEMP $temp \
        CARD [::blankfill::netlist::card $geometry 1 d g s b] \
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
    dict set deck name dc_[key $geometry]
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

# Bulk-referred nfet-form bias to card voltages for the model
proc ::blankfill::devfit::card_bias {type vdd gate source drain} {
    if {$type eq "n"} {
        return [list $gate $source $drain 0.0]
    }
    return [list [expr {$vdd - $gate}] [expr {$vdd - $source}] [expr {$vdd - $drain}] $vdd]
}

# Device parameters from a parameter vector
proc ::blankfill::devfit::params_of {base vector} {
    lassign $vector log_ish slope vt0 zeta sigma lambda vclm
    return [dict merge $base [dict create Ish [expr {exp($log_ish)}] n $slope VT0 $vt0 \
        zeta $zeta sigma $sigma lambda $lambda Vclm $vclm]]
}

# Relative current errors of a parameter vector
proc ::blankfill::devfit::current_residuals {base data vdd vector} {
    set params [params_of $base $vector]
    set type [dict get $params type]
    set residuals {}
    foreach point $data {
        lassign $point gate source drain measured
        lassign [card_bias $type $vdd $gate $source $drain] vg vs vd vb
        set model [dict get [::blankfill::acm::eval $params $vg $vs $vd $vb] id]
        lappend residuals [expr {($model - $measured) / abs($measured)}]
    }
    return $residuals
}

# Capacitance errors of Coxp and Cov
proc ::blankfill::devfit::cap_residuals {base data vdd vector} {
    lassign $vector coxp_scaled cov_scaled
    set params [dict merge $base [dict create Coxp [expr {$coxp_scaled * 1e-3}] Cov [expr {$cov_scaled * 1e-10}]]]
    set type [dict get $params type]
    set residuals {}
    foreach point $data {
        lassign $point kind gate source drain measured
        set model [cap_model $params $type $vdd $kind $gate $source $drain]
        lappend residuals [expr {($model - $measured) / $measured}]
    }
    return $residuals
}

proc ::blankfill::devfit::cap_model {params type vdd kind gate source drain} {
    lassign [card_bias $type $vdd $gate $source $drain] vg vs vd vb
    set result [::blankfill::acm::eval $params $vg $vs $vd $vb]
    set overlap [dict get $result cov]
    switch -- $kind {
        cgg {return [expr {[dict get $result cgs] + [dict get $result cgd] + [dict get $result cgb] + 2.0 * $overlap}]}
        cgs {return [expr {[dict get $result cgs] + $overlap}]}
        cgd {return [expr {[dict get $result cgd] + $overlap}]}
    }
    error "unknown capacitance $kind"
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

# Fit one geometry from its bench results
proc ::blankfill::devfit::fit {geometry dc_values dc_biases ac_values ac_biases vdd temp} {
    variable floor
    variable fit_floor
    set type [dict get $geometry type]
    set width [dict get $geometry w]
    set length [dict get $geometry l]
    set base [dict create type $type W $width L $length nf 1 temp $temp \
        Ish 1e-6 n 1.3 VT0 0.4 zeta 0.05 sigma 0.02 lambda 0.1 Vclm 0.5 Coxp 8e-3 Cov 2e-10]
    set phit [::blankfill::acm::phit $temp]

    # collect currents in the card's sense
    set data {}
    set transfer {}
    foreach bias $dc_biases {
        lassign $bias point name gate source drain
        set value [dict get $dc_values ${name}_$point]
        set current [expr {$type eq "n" ? -$value : $value}]
        if {$source == 0.0 && abs($drain - $vdd) < 1e-9 && $point < 6} {
            lappend transfer [list $gate $current]
        }
        if {$current > $floor} {
            lappend data [list $gate $source $drain [expr {$type eq "n" ? $current : -$current}]]
        }
    }
    if {[llength $data] < 20} {
        error "[key $geometry]: only [llength $data] bench points above $floor A"
    }

    # fit the DC parameters above the fit floor
    # A constant slope factor can't follow weak and strong inversion of these
    # short devices at once, so the fit takes the points that carry a cell's
    # switching current and the errors below are still reported over all.
    lassign [start_values $transfer $width $length $phit] log_ish slope vt0
    set start [list $log_ish $slope $vt0 0.05 0.02 0.1 0.5]
    set strong {}
    foreach point $data {
        if {abs([lindex $point 3]) > $fit_floor} {
            lappend strong $point
        }
    }
    # Bound lambda below 1 / ln(1 + VDD / Vclm) at the least Vclm, so that no trial step
    # shortens the channel to nothing.
    set result [::blankfill::lm::fit [list ::blankfill::devfit::current_residuals $base $strong $vdd] $start \
        -maxiter 400 -lower {-30 1.0 -0.2 0.0 0.0 0.0 0.01} -upper {0 3.0 1.5 2.0 0.3 0.15 5.0}]
    if {[dict get $result status] eq "singular"} {
        error "[key $geometry]: DC fit stopped on a singular Jacobian (condition [dict get $result condition])"
    }
    set params [params_of $base [dict get $result params]]

    # fit the capacitances
    set caps {}
    foreach bias $ac_biases {
        lassign $bias name kind gate source drain
        set value [dict get $ac_values $name]
        if {$kind eq "cgg" && $gate < [dict get $params VT0] + 0.3} {
            continue
        }
        lappend caps [list $kind $gate $source $drain $value]
    }
    set cap_fit [::blankfill::lm::fit [list ::blankfill::devfit::cap_residuals $params $caps $vdd] {8.0 2.0} \
        -maxiter 100 -lower {0.5 0.0} -upper {50.0 20.0}]
    lassign [dict get $cap_fit params] coxp_scaled cov_scaled
    dict set params Coxp [expr {$coxp_scaled * 1e-3}]
    dict set params Cov [expr {$cov_scaled * 1e-10}]

    # report errors by inversion level
    set errors [dict create weak {} moderate {} strong {} capacitance {}]
    foreach point $data residual [current_residuals $base $data $vdd [dict get $result params]] {
        lassign $point gate source drain
        lassign [card_bias $type $vdd $gate $source $drain] vg vs vd vb
        set level [dict get [::blankfill::acm::eval $params $vg $vs $vd $vb] i_f]
        set region [expr {$level < 1 ? "weak" : $level < 100 ? "moderate" : "strong"}]
        dict lappend errors $region [expr {abs($residual)}]
    }
    foreach residual [cap_residuals $params $caps $vdd [dict get $cap_fit params]] {
        dict lappend errors capacitance [expr {abs($residual)}]
    }
    set summary {}
    dict for {region values} $errors {
        if {[llength $values]} {
            dict set summary $region [dict create points [llength $values] \
                median [::blankfill::util::median $values] worst [::blankfill::util::largest_abs $values]]
        } else {
            dict set summary $region [dict create points 0]
        }
    }

    # take the on-current of one finger
    lassign [card_bias $type $vdd $vdd 0.0 $vdd] vg vs vd vb
    set on_model [expr {abs([dict get [::blankfill::acm::eval $params $vg $vs $vd $vb] id])}]
    set on_bench {}
    foreach point $data {
        lassign $point gate source drain current
        if {abs($gate - $vdd) < 1e-9 && $source == 0.0 && abs($drain - $vdd) < 1e-9} {
            set on_bench [expr {abs($current)}]
        }
    }
    if {$on_bench eq ""} {
        error "[key $geometry]: the bench gave no on-current"
    }

    # split the Early voltage into DIBL and CLM parts
    lassign [card_bias $type $vdd $vdd 0.0 $vdd] vg vs vd vb
    set early {}
    dict for {part volts} [::blankfill::acm::early $params $vg $vd $vs $vb] {
        dict set early $part [expr {[string is double -strict $volts] && $volts < 1e30 ? $volts : {@string infinite}}]
    }
    return [dict create key [key $geometry] geometry $geometry params $params \
        fit [dict create dc [dict remove $result params] ac [dict remove $cap_fit params]] \
        errors $summary on_current $on_bench on_current_model $on_model early $early]
}

# Run the benches of every geometry and fit them
proc ::blankfill::devfit::run {geometries corner vdd temp folder} {
    set decks {}
    set plans {}
    foreach geometry $geometries {
        lassign [dc_deck $geometry $corner $vdd $temp] dc dc_biases
        lassign [ac_deck $geometry $corner $vdd $temp] ac ac_biases
        lappend decks $dc $ac
        lappend plans [list $geometry $dc_biases $ac_biases]
    }
    ::blankfill::util::log "devices: [llength $geometries] geometries, [llength $decks] decks"
    set results [::blankfill::pool::run $decks]

    set fits {}
    foreach plan $plans {dc_result ac_result} $results {
        lassign $plan geometry dc_biases ac_biases
        foreach result [list $dc_result $ac_result] {
            if {[dict get $result status] eq "failed"} {
                error "device bench failed: [dict get $result error]"
            }
        }
        set fitted [fit $geometry [dict get $dc_result values] $dc_biases [dict get $ac_result values] $ac_biases $vdd $temp]
        ::blankfill::util::write_json [file join $folder [key $geometry].json] $fitted
        set errors [dict get $fitted errors]
        ::blankfill::util::log [format "devices: %s DC fit %s after %d iterations, strong median %.1f %% worst %.1f %%, moderate median %.1f %%, weak median %.1f %%, capacitance median %.1f %%" \
            [key $geometry] [dict get $fitted fit dc status] [dict get $fitted fit dc iterations] \
            [expr {100 * [dict get $errors strong median]}] [expr {100 * [dict get $errors strong worst]}] \
            [expr {100 * [dict get $errors moderate median]}] [expr {100 * [dict get $errors weak median]}] \
            [expr {100 * [dict get $errors capacitance median]}]]
        lappend fits $fitted
    }
    return $fits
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
