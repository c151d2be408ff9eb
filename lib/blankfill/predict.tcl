# Cell transient predictor

namespace eval ::blankfill::predict {
    variable step_limit 20000
    variable newton_limit 25
    variable dv_max 0.03
}

# Build the circuit of one arc
#   cell      netlist::read dict
#   models    device name -> ACM parameter dict (geometry fit merged with W L nf)
#   arc       {pin P output O state {PIN 0|1 ...} edge rise|fall}
#   library   {vdd V derate D lower L upper U input I output O}
proc ::blankfill::predict::circuit {cell models arc library} {
    set vdd [dict get $library vdd]
    set pin [dict get $arc pin]
    set output [dict get $arc output]

    # fix the rails and side inputs
    set known [dict create]
    foreach rail {power nwell} {
        dict set known [dict get $cell $rail] $vdd
    }
    foreach rail {ground pwell} {
        dict set known [dict get $cell $rail] 0.0
    }
    foreach {side level} [dict get $arc state] {
        dict set known $side [expr {$level ? $vdd : 0.0}]
    }
    dict set known $pin 0.0

    # number the unknown nets
    set unknown {}
    foreach device [dict get $cell devices] {
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {![dict exists $known $net] && $net ni $unknown} {
                lappend unknown $net
            }
        }
    }
    if {$output ni $unknown} {
        error "output $output of [dict get $cell cell] is not driven by any device"
    }

    # list devices with terminal slots
    set slots [dict create]
    set index 0
    foreach net $unknown {
        dict set slots $net [list unknown $index]
        incr index
    }
    dict for {net volts} $known {
        dict set slots $net [list known $net]
    }
    set devices {}
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        if {![dict exists $models $name]} {
            error "no ACM parameters for device $name of [dict get $cell cell]"
        }
        set terminals {}
        foreach terminal {d g s b} {
            lappend terminals [dict get $slots [dict get $device $terminal]]
        }
        lappend devices [list $name [dict get $models $name] $terminals [expr {[dict get $device g] eq $pin}]]
    }

    return [dict create cell [dict get $cell cell] arc $arc library $library known $known \
        unknown $unknown output [lsearch -exact $unknown $output] devices $devices]
}

# Input ramp of one point
# Returns {start end rising}: the full swing lasts transition x derate / (upper - lower).
proc ::blankfill::predict::ramp {library transition} {
    set full [expr {$transition * [dict get $library derate] / ([dict get $library upper] - [dict get $library lower])}]
    return [list 0.0 $full]
}

proc ::blankfill::predict::input_volts {library rising full time} {
    set vdd [dict get $library vdd]
    if {$time <= 0.0} {
        set share 0.0
    } elseif {$time >= $full} {
        set share 1.0
    } else {
        set share [expr {$time / $full}]
    }
    return [expr {$rising ? $share * $vdd : (1.0 - $share) * $vdd}]
}

# Evaluate currents and capacitances at one state
# Returns {currents caps}: currents leaving each unknown net, and a list of
# {slotA slotB farads} two-terminal capacitances.
proc ::blankfill::predict::evaluate {circuit volts input params} {
    set kappa [dict get $params kappa]
    set shift [dict get $params dV]
    set count [llength $volts]
    set currents [lrepeat $count 0.0]
    set caps {}
    set known [dict get $circuit known]

    foreach device [dict get $circuit devices] {
        lassign $device name model terminals switching
        set values {}
        foreach slot $terminals {
            lassign $slot kind where
            if {$kind eq "unknown"} {
                lappend values [lindex $volts $where]
            } elseif {$where eq [dict get $circuit arc pin]} {
                lappend values $input
            } else {
                lappend values [dict get $known $where]
            }
        }
        lassign $values vd vg vs vb

        # shift the switching gate to move the effective threshold
        if {$switching} {
            set vg [expr {$vg - $shift}]
        }
        set result [::blankfill::acm::eval $model $vg $vs $vd $vb]
        set current [expr {$kappa * [dict get $result id]}]

        # add drain current to its nets
        lassign [lindex $terminals 0] kind where
        if {$kind eq "unknown"} {
            lset currents $where [expr {[lindex $currents $where] + $current}]
        }
        lassign [lindex $terminals 2] kind where
        if {$kind eq "unknown"} {
            lset currents $where [expr {[lindex $currents $where] - $current}]
        }

        # collect capacitances
        lassign $terminals drain gate source bulk
        set overlap [dict get $result cov]
        lappend caps [list $gate $source [expr {[dict get $result cgs] + $overlap}]]
        lappend caps [list $gate $drain [expr {[dict get $result cgd] + $overlap}]]
        lappend caps [list $gate $bulk [dict get $result cgb]]
        lappend caps [list $bulk $source [dict get $result cbs]]
        lappend caps [list $bulk $drain [dict get $result cbd]]
    }

    # add the load and parasitic at the output
    set load [expr {[dict get $params load] + [dict get $params Cp]}]
    lappend caps [list [list unknown [dict get $circuit output]] {known ground} $load]
    return [list $currents $caps]
}

# Capacitance matrix of the unknowns and coupling to the moving input
proc ::blankfill::predict::matrix {circuit caps count} {
    set pin [dict get $circuit arc pin]
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    set coupling [lrepeat $count 0.0]
    set input_caps {}
    foreach cap $caps {
        lassign $cap first second farads
        lassign $first kind_a a
        lassign $second kind_b b
        if {$kind_a eq "unknown"} {
            lset matrix $a $a [expr {[lindex $matrix $a $a] + $farads}]
        }
        if {$kind_b eq "unknown"} {
            lset matrix $b $b [expr {[lindex $matrix $b $b] + $farads}]
        }
        if {$kind_a eq "unknown" && $kind_b eq "unknown"} {
            lset matrix $a $b [expr {[lindex $matrix $a $b] - $farads}]
            lset matrix $b $a [expr {[lindex $matrix $b $a] - $farads}]
        }

        # keep what ties the input to each net
        if {$kind_a eq "unknown" && $kind_b eq "known" && $b eq $pin} {
            lset coupling $a [expr {[lindex $coupling $a] + $farads}]
        }
        if {$kind_b eq "unknown" && $kind_a eq "known" && $a eq $pin} {
            lset coupling $b [expr {[lindex $coupling $b] + $farads}]
        }
        if {($kind_a eq "known" && $a eq $pin) || ($kind_b eq "known" && $b eq $pin)} {
            lappend input_caps $cap
        }
    }
    return [list $matrix $coupling $input_caps]
}

# Solve a small dense system by Gaussian elimination
proc ::blankfill::predict::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "singular node matrix"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0.0} {
                continue
            }
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Take one trapezoidal step with Newton iterations
# Returns {volts currents caps} at the end of the step, or an error when
# Newton does not converge within the count limit.
proc ::blankfill::predict::advance {circuit params volts currents caps input_old input_new step} {
    variable newton_limit
    set count [llength $volts]
    lassign [matrix $circuit $caps $count] matrix_old coupling_old
    set next $volts
    set change [expr {$input_new - $input_old}]

    for {set iteration 0} {$iteration < $newton_limit} {incr iteration} {
        lassign [evaluate $circuit $next $input_new $params] currents_new caps_new
        lassign [matrix $circuit $caps_new $count] matrix_new coupling_new

        # form the residual with capacitances averaged over the step
        set residual {}
        for {set k 0} {$k < $count} {incr k} {
            set sum [expr {0.5 * ([lindex $currents $k] + [lindex $currents_new $k])}]
            for {set j 0} {$j < $count} {incr j} {
                set farads [expr {0.5 * ([lindex $matrix_old $k $j] + [lindex $matrix_new $k $j])}]
                set sum [expr {$sum + $farads * ([lindex $next $j] - [lindex $volts $j]) / $step}]
            }
            set coupled [expr {0.5 * ([lindex $coupling_old $k] + [lindex $coupling_new $k])}]
            lappend residual [expr {$sum - $coupled * $change / $step}]
        }

        # differentiate the currents numerically
        set jacobian {}
        for {set k 0} {$k < $count} {incr k} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                lappend row [expr {0.5 * ([lindex $matrix_old $k $j] + [lindex $matrix_new $k $j]) / $step}]
            }
            lappend jacobian $row
        }
        for {set j 0} {$j < $count} {incr j} {
            set probe $next
            lset probe $j [expr {[lindex $next $j] + 1e-6}]
            set moved [lindex [evaluate $circuit $probe $input_new $params] 0]
            for {set k 0} {$k < $count} {incr k} {
                lset jacobian $k $j [expr {[lindex $jacobian $k $j] + 0.5 * ([lindex $moved $k] - [lindex $currents_new $k]) / 1e-6}]
            }
        }

        set negative {}
        foreach value $residual {
            lappend negative [expr {-$value}]
        }
        set update [solve $jacobian $negative]

        # limit the update to keep Newton in range
        set largest 0.0
        foreach value $update {
            set largest [expr {max($largest, abs($value))}]
        }
        set scale [expr {$largest > 0.2 ? 0.2 / $largest : 1.0}]
        for {set k 0} {$k < $count} {incr k} {
            lset next $k [expr {[lindex $next $k] + $scale * [lindex $update $k]}]
        }
        if {$largest < 1e-7} {
            lassign [evaluate $circuit $next $input_new $params] currents_new caps_new
            return [list $next $currents_new $caps_new]
        }
    }
    error "Newton did not converge"
}

# Settle the unknowns with the input held, from logic-level guesses
proc ::blankfill::predict::settle {circuit params input guess} {
    variable step_limit
    set volts $guess
    lassign [evaluate $circuit $volts $input $params] currents caps
    set step 1e-13
    for {set count 0} {$count < $step_limit} {incr count} {
        if {[catch {advance $circuit $params $volts $currents $caps $input $input $step} result]} {
            set step [expr {$step / 4.0}]
            continue
        }
        lassign $result next currents caps
        set largest 0.0
        foreach old $volts new $next {
            set largest [expr {max($largest, abs($new - $old))}]
        }
        set volts $next
        if {$largest < 1e-9 && $step > 1e-9} {
            return [list $volts $currents $caps]
        }
        set step [expr {min($step * 2.0, 1e-6)}]
    }
    error "DC start of [dict get $circuit cell] did not settle within $step_limit steps"
}

# First time a waveform crosses a level in one direction
proc ::blankfill::predict::crossing {times values level rising {after -1e99}} {
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $after} {
            if {$rising && $previous_value < $level && $value >= $level} {
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
            if {!$rising && $previous_value > $level && $value <= $level} {
                return [expr {$previous_time + ($previous_value - $level) * ($time - $previous_time) / ($previous_value - $value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return {}
}

# Predict delay, slew and input charge of one point
#   point   {transition T load C}
#   params  {kappa K dV V Cp C}
#   guess   initial voltages of the unknowns, in order
proc ::blankfill::predict::point {circuit point params guess} {
    variable step_limit
    variable dv_max
    set library [dict get $circuit library]
    set vdd [dict get $library vdd]
    set rising [expr {[dict get $circuit arc edge] eq "rise"}]
    set transition [dict get $point transition]
    set params [dict merge $params [list load [dict get $point load]]]
    lassign [ramp $library $transition] start full

    # start from the settled state before the edge
    set before [expr {$rising ? 0.0 : $vdd}]
    lassign [settle $circuit $params $before $guess] volts currents caps
    set output [dict get $circuit output]
    set begin [lindex $volts $output]
    set out_rising [expr {$begin < 0.5 * $vdd}]

    # integrate through the edge
    set time 0.0
    set step [expr {max(1e-14, $full / 200.0)}]
    set step_cap [expr {max($full, 1e-12) / 20.0 + 1e-9}]
    set times [list 0.0]
    set inputs [list $before]
    set outputs [list $begin]
    set charge 0.0
    set last [expr {$out_rising ? [dict get $library upper] * $vdd : [dict get $library lower] * $vdd}]
    set done_at {}
    set count 0
    while {1} {
        if {[incr count] > $step_limit} {
            error "prediction of [dict get $circuit cell] stopped at the step limit of $step_limit"
        }

        # land exactly on the end of the ramp
        set next_time [expr {$time + $step}]
        if {$time < $full && $next_time > $full} {
            set next_time $full
        }
        set interval [expr {$next_time - $time}]
        set input_old [input_volts $library $rising $full $time]
        set input_new [input_volts $library $rising $full $next_time]

        if {[catch {advance $circuit $params $volts $currents $caps $input_old $input_new $interval} result]} {
            set step [expr {$step / 4.0}]
            if {$step < 1e-18} {
                error "prediction of [dict get $circuit cell] failed: $result"
            }
            continue
        }
        lassign $result next currents_new caps_new

        # reject steps that move a net too far
        set largest 0.0
        foreach old $volts new $next {
            set largest [expr {max($largest, abs($new - $old))}]
        }
        if {$largest > $dv_max && $interval > 1e-15} {
            set step [expr {$interval / 2.0}]
            continue
        }

        # add the charge drawn from the input driver
        set pin [dict get $circuit arc pin]
        foreach cap_set [list $caps $caps_new] weight {0.5 0.5} {
            foreach cap $cap_set {
                lassign $cap first second farads
                if {[lindex $first 1] eq $pin && [lindex $first 0] eq "known"} {
                    set other $second
                } elseif {[lindex $second 1] eq $pin && [lindex $second 0] eq "known"} {
                    set other $first
                } else {
                    continue
                }
                lassign $other kind where
                set moved [expr {$kind eq "unknown" ? [lindex $next $where] - [lindex $volts $where] : 0.0}]
                set charge [expr {$charge + $weight * $farads * ($input_new - $input_old - $moved)}]
            }
        }

        set time $next_time
        set volts $next
        set currents $currents_new
        set caps $caps_new
        lappend times $time
        lappend inputs $input_new
        lappend outputs [lindex $volts $output]

        # stop once the output has passed its last threshold and settled
        set out [lindex $volts $output]
        if {$done_at eq "" && $time >= $full && (($out_rising && $out >= $last) || (!$out_rising && $out <= $last))} {
            set done_at $time
        }
        if {$done_at ne "" && $largest < 1e-4 && (($out_rising && $out > 0.98 * $vdd) || (!$out_rising && $out < 0.02 * $vdd))} {
            break
        }
        if {$largest < $dv_max / 3.0} {
            set step [expr {min($step * 1.5, $step_cap)}]
        }
    }

    # measure delay and slew at the library thresholds
    set half [expr {[dict get $library input] * $vdd}]
    set t_in [crossing $times $inputs $half $rising]
    set level [expr {[dict get $library output] * $vdd}]
    set t_out [crossing $times $outputs $level $out_rising]
    set low [expr {[dict get $library lower] * $vdd}]
    set high [expr {[dict get $library upper] * $vdd}]
    if {$out_rising} {
        set t_first [crossing $times $outputs $low 1]
        set t_second [crossing $times $outputs $high 1]
    } else {
        set t_first [crossing $times $outputs $high 0]
        set t_second [crossing $times $outputs $low 0]
    }
    if {$t_in eq "" || $t_out eq "" || $t_first eq "" || $t_second eq ""} {
        error "predicted output of [dict get $circuit cell] never crossed its thresholds"
    }
    set slew [expr {($t_second - $t_first) / [dict get $library derate]}]
    return [dict create delay [expr {$t_out - $t_in}] slew $slew charge $charge \
        capacitance [expr {abs($charge) / $vdd}] output_rising $out_rising steps $count]
}

# Initial guesses from logic levels
proc ::blankfill::predict::guess {circuit cell} {
    set arc [dict get $circuit arc]
    set inputs [dict get $arc state]
    dict set inputs [dict get $arc pin] [expr {[dict get $arc edge] eq "rise" ? 0 : 1}]
    set levels [::blankfill::logic::evaluate $cell $inputs]
    set vdd [dict get $circuit library vdd]
    set guess {}
    foreach net [dict get $circuit unknown] {
        set level X
        if {[dict exists $levels $net]} {
            set level [dict get $levels $net]
        }
        lappend guess [expr {$level eq "1" ? $vdd : $level eq "0" ? 0.0 : 0.5 * $vdd}]
    }
    return $guess
}
