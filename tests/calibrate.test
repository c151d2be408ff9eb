source [file join [file dirname [file normalize [info script]]] common.tcl]
use util lm calibrate trust

# compare two lists within an absolute bound
proc near {expected actual bound} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {abs($e - $a) > $bound} {
            return 0
        }
    }
    return 1
}

# synthetic arc predictor
# delay = a + b T - g T dV + (C + Cp) / kappa (Q + P T), slew = s0 + e T + (C + Cp) / kappa R
# The constants put -73, -2.6, +0.2 and +3.0 ps on the corners at kappa 1.2, dV 20 mV, Cp 3 fF.
proc synthetic {parameters point} {
    lassign $parameters kappa dv cp
    set t [dict get $point transition]
    set c [dict get $point load]
    set g [expr {1.0 / (0.6 * 1.8)}]
    set drive [expr {($c + $cp) / $kappa}]
    set delay [expr {-1.7315436e-13 - 0.04732394 * $t - $g * $t * $dv
        + $drive * (296.375839 + 5.73083716e12 * $t)}]
    set slew [expr {5e-12 + 0.3 * $t + $drive * 650.0}]
    return [dict create delay $delay slew $slew]
}

set transitions {0.01e-9 0.12e-9 1.5e-9}
set loads {0.5e-15 2.2e-15 10e-15}

# grid points and direct results from known parameters
proc table {parameters} {
    set points {}
    set direct {}
    foreach t $::transitions {
        foreach c $::loads {
            set point [dict create transition $t load $c]
            lappend points $point
            lappend direct [synthetic $parameters $point]
        }
    }
    return [list $points $direct]
}

lassign [table {1.2 0.020 3e-15}] points direct
set corners {}
foreach k {0 2 6 8} {
    lappend corners [expr {[dict get [lindex $direct $k] delay] * 1e12}]
}

# tolerance and residuals

test tolerance-1 {tolerance is 5 % of -73 ps, that is 3.65 ps} -body {
    expr {abs([blankfill::calibrate::tolerance -73e-12] - 3.65e-12) < 1e-18}
} -result 1

test tolerance-2 {tolerance of -2.6, +0.2 and +3.0 ps is the 2 ps floor} -body {
    set result {}
    foreach measured {-2.6e-12 0.2e-12 3.0e-12} {
        lappend result [blankfill::calibrate::tolerance $measured]
    }
    set result
} -result {2e-12 2e-12 2e-12}

test tolerance-3 {tolerance just past 40 ps leaves the floor} -body {
    list [blankfill::calibrate::tolerance 40e-12] \
        [expr {abs([blankfill::calibrate::tolerance -40.2e-12] - 2.01e-12) < 1e-18}]
} -result {2e-12 1}

test tolerance-4 {garbled direct value is an error} -body {
    blankfill::calibrate::tolerance 3ps
} -returnCodes error -match glob -result {*not a number*}

test residual-1 {residuals on -73, -2.6, +0.2, +3.0 ps are in tolerance units} -body {
    set result {}
    foreach {measured predicted} {-73e-12 -70e-12 -2.6e-12 1.4e-12 0.2e-12 -0.8e-12 3.0e-12 3.5e-12} {
        lappend result [blankfill::calibrate::residual $measured $predicted]
    }
    near {-0.821918 -2.0 0.5 -0.25} $result 1e-6
} -result 1

test residual-2 {NaN predicted value is an error} -body {
    blankfill::calibrate::residual 1e-12 NaN
} -returnCodes error -match glob -result {*not a number*}

# residual surface

test surface-1 {synthetic table corners hold -73, +0.2, -2.6 and +3.0 ps} -body {
    near {0.2 3.0 -73.0 -2.6} $corners 0.01
} -result 1

test surface-2 {spline of the residuals is exact at every calibration point} -body {
    set xy {}
    set values {}
    foreach point $points measured $direct {
        lappend xy [list [expr {log([dict get $point transition])}] [expr {log([dict get $point load])}]]
        set predicted [synthetic {1.0 0.0 0.0} $point]
        lappend values [blankfill::calibrate::residual [dict get $measured delay] [dict get $predicted delay]]
    }
    set model [blankfill::calibrate::tps_fit $xy $values]
    set result {}
    foreach p $xy {
        lappend result [blankfill::calibrate::tps_eval $model {*}$p]
    }
    near $values $result 1e-9
} -result 1

test surface-3 {spline reproduces an affine surface between its points} -body {
    set xy {{0 0} {1 0} {0 1} {1 1} {0.3 0.8}}
    set values {}
    foreach p $xy {
        lassign $p x y
        lappend values [expr {2.0 - 3.0 * $x + 0.5 * $y}]
    }
    set model [blankfill::calibrate::tps_fit $xy $values]
    near {-2.35} [list [blankfill::calibrate::tps_eval $model 1.5 0.3]] 1e-9
} -result 1

test surface-4 {spline with two points is an error} -body {
    blankfill::calibrate::tps_fit {{0 0} {1 1}} {1 2}
} -returnCodes error -match glob -result {*at least 3 points*}

test surface-5 {spline on collinear points is an error} -body {
    blankfill::calibrate::tps_fit {{0 0} {1 1} {2 2} {3 3}} {1 2 3 4}
} -returnCodes error -match glob -result {*one line*}

test surface-6 {spline with a repeated point is an error} -body {
    blankfill::calibrate::tps_fit {{0 0} {1 0} {0 1} {1 0}} {1 2 3 4}
} -returnCodes error -match glob -result {*twice*}

test surface-7 {spline with a garbled point or a missing value is an error} -body {
    list [catch {blankfill::calibrate::tps_fit {{0 0} {1 x} {0 1}} {1 2 3}}] \
        [catch {blankfill::calibrate::tps_fit {{0 0} {1 0} {0 1}} {1 2}}]
} -result {1 1}

# leave-one-out errors

test loo-1 {three points fall back to the mean of the other two} -body {
    blankfill::calibrate::loo {{0 0} {1 0} {0 1}} {1.0 2.0 6.0}
} -result {3.0 1.5 4.5}

test loo-2 {affine residuals give zero leave-one-out error} -body {
    set xy {{0 0} {2 0} {0 2} {2 2} {1 1}}
    set values {}
    foreach p $xy {
        lassign $p x y
        lappend values [expr {0.4 + 0.1 * $x - 0.2 * $y}]
    }
    near {0 0 0 0 0} [blankfill::calibrate::loo $xy $values] 1e-9
} -result 1

test loo-3 {an outlying centre misses by its full offset} -body {
    set errors [blankfill::calibrate::loo {{0 0} {2 0} {0 2} {2 2} {1 1}} {0 0 0 0 1}]
    near {1.0} [list [lindex $errors 4]] 1e-9
} -result 1

test loo-4 {leave-one-out with two points is an error} -body {
    blankfill::calibrate::loo {{0 0} {1 0}} {1 2}
} -returnCodes error -match glob -result {*at least 3 points*}

# point choice

test first-1 {first round of a 7 x 7 grid is the corners and {3 3}} -body {
    blankfill::calibrate::first_round 7 7
} -result {{0 0} {0 6} {6 0} {6 6} {3 3}}

test first-2 {first round centre rounds down on an odd by even grid} -body {
    blankfill::calibrate::first_round 5 8
} -result {{0 0} {0 7} {4 0} {4 7} {2 4}}

test first-3 {first round of a 2 x 2 grid holds each corner once} -body {
    blankfill::calibrate::first_round 2 2
} -result {{0 0} {0 1} {1 0} {1 1}}

test first-4 {first round with one transition or a garbled count is an error} -body {
    list [catch {blankfill::calibrate::first_round 1 7}] [catch {blankfill::calibrate::first_round 7 seven}]
} -result {1 1}

test next-1 {next point takes the larger estimate, second candidate larger} -body {
    blankfill::calibrate::next_point {{1 2} {3 4}} {0.7 0.9}
} -result {3 4}

test next-2 {next point takes the larger estimate, first candidate larger} -body {
    blankfill::calibrate::next_point {{1 2} {3 4}} {0.9 0.7}
} -result {1 2}

test next-3 {exact tie goes to the lower transition index} -body {
    list [blankfill::calibrate::next_point {{4 0} {2 5}} {0.6 0.6}] \
        [blankfill::calibrate::next_point {{2 5} {4 0}} {0.6 0.6}]
} -result {{2 5} {2 5}}

test next-4 {exact tie on the transition index goes to the lower load index} -body {
    list [blankfill::calibrate::next_point {{2 5} {2 1}} {0.6 0.6}] \
        [blankfill::calibrate::next_point {{2 1} {2 5}} {0.6 0.6}]
} -result {{2 1} {2 1}}

test next-5 {failed run is replaced by the next candidate} -body {
    set grid {{0 0} {0 1} {0 2} {1 0} {1 1} {1 2}}
    set estimates {0.0 0.9 0.4 0.5 0.0 0.9}
    set first [blankfill::calibrate::next_candidates $grid {{0 0} {1 1}} {} $estimates]
    set second [blankfill::calibrate::next_candidates $grid {{0 0} {1 1}} {{0 1}} $estimates]
    list $first [lindex $second 0]
} -result {{{0 1} {1 2} {1 0} {0 2}} {1 2}}

test next-6 {no candidates, mismatched lists or garbled points are errors} -body {
    list [catch {blankfill::calibrate::next_point {} {}}] \
        [catch {blankfill::calibrate::next_point {{0 1}} {}}] \
        [catch {blankfill::calibrate::next_point {{0 x}} {0.5}}] \
        [catch {blankfill::calibrate::next_candidates {{0 1} {0 2}} {} {} {0.5}}] \
        [catch {blankfill::calibrate::next_candidates {{0 1} {0}} {} {} {0.5 0.4}}]
} -result {1 1 1 1 1}

# point budget and stop rule

test limit-1 {limits are twelve and five points} -body {
    list [blankfill::calibrate::limit] [blankfill::calibrate::minimum] \
        $blankfill::calibrate::limit $blankfill::calibrate::minimum
} -result {12 5 12 5}

test admit-1 {twelfth point is admitted} -body {
    blankfill::calibrate::admit 11
} -result 12

test admit-2 {thirteenth point is refused} -body {
    blankfill::calibrate::admit 12
} -returnCodes error -result {calibration limit of 12 points reached}

test admit-3 {garbled or negative count is an error} -body {
    list [catch {blankfill::calibrate::admit twelve}] [catch {blankfill::calibrate::admit -1}]
} -result {1 1}

test stop-1 {stop at five points with every open estimate at 0.5} -body {
    blankfill::calibrate::stop {0.1 0.5 0.3 0.2 0.4} 5
} -result 1

test stop-2 {at five points 0.501 goes on and 0.499 stops, beside 0.2 in both orders} -body {
    lmap estimates {{0.501 0.2} {0.2 0.501} {0.499 0.2} {0.2 0.499}} {
        blankfill::calibrate::stop $estimates 5
    }
} -result {0 0 1 1}

test stop-3 {no stop at four points, with small estimates or none left} -body {
    list [blankfill::calibrate::stop {0.1 0.2 0.3 0.4} 4] [blankfill::calibrate::stop {} 4]
} -result {0 0}

test stop-4 {stop at twelve points with a large estimate, not at eleven} -body {
    list [blankfill::calibrate::stop {0.9 0.1} 12] [blankfill::calibrate::stop {0.9 0.1} 11] \
        [blankfill::calibrate::stop {7.5} 12]
} -result {1 0 1}

test stop-5 {garbled estimates or a garbled count fail} -body {
    list [catch {blankfill::calibrate::stop {0.1 bad} 5}] [catch {blankfill::calibrate::stop {0.1 {0.2 0.3}} 5}] \
        [catch {blankfill::calibrate::stop {0.1} five}]
} -result {1 1 1}

test stop-6 {stop at five points with no open estimate left} -body {
    blankfill::calibrate::stop {} 5
} -result 1

# side states of a direct point

test combine-1 {three tied states give the slowest delay and the largest slew, in both orders} -body {
    # delays of 74, 73 and 72 ps on a 2.5 ns ramp at 1.8 V are tied; slews 128, 189 and 150 ps
    set figures {{0 {delay 74e-12 slew 128e-12}} {1 {delay 73e-12 slew 189e-12}} {2 {delay 72e-12 slew 150e-12}}}
    set forward [blankfill::calibrate::combine $figures 2.5e-9 1.8]
    set reverse [blankfill::calibrate::combine [lreverse $figures] 2.5e-9 1.8]
    list $forward $reverse
} -result {{delay 74e-12 slew 189e-12 delay_state 0 slew_state 1} {delay 74e-12 slew 189e-12 delay_state 0 slew_state 1}}

test combine-2 {a state two bands behind the slowest gives no slew, however large} -body {
    # on a 10 ps ramp 80 ps is 20 % faster than 100 ps, two bands of 10 %
    blankfill::calibrate::combine {{0 {delay 100e-12 slew 50e-12}} {1 {delay 80e-12 slew 90e-12}}} 1.667e-11 1.8
} -result {delay 100e-12 slew 50e-12 delay_state 0 slew_state 0}

test combine-3 {no state, a state without its slew or a garbled delay fails} -body {
    list [catch {blankfill::calibrate::combine {} 1e-9 1.8}] \
        [catch {blankfill::calibrate::combine {{0 {delay 1e-11}}} 1e-9 1.8}] \
        [catch {blankfill::calibrate::combine {{0 {delay x slew 1e-11}}} 1e-9 1.8}]
} -result {1 1 1}

test combine-4 {two states give the same entry in either order, and an exact tie gives the larger slew} -body {
    set figures {{0 {delay 100e-12 slew 50e-12}} {1 {delay 100e-12 slew 70e-12}}}
    set forward [blankfill::calibrate::combine $figures 1.667e-11 1.8]
    set reverse [blankfill::calibrate::combine [lreverse $figures] 1.667e-11 1.8]
    list [dict get $forward delay] [dict get $forward slew] [dict get $reverse delay] [dict get $reverse slew] \
        [dict get $forward slew_state] [dict get $reverse slew_state]
} -result {100e-12 70e-12 100e-12 70e-12 1 1}

test combine-5 {a state 1.5 bands behind counts with half its slew, and the slowest's slew wins when larger} -body {
    # band 10 ps at 100 ps on a 10 ps ramp
    set half [blankfill::calibrate::combine {{0 {delay 100e-12 slew 50e-12}} {1 {delay 85e-12 slew 140e-12}}} 1.667e-11 1.8]
    set small [blankfill::calibrate::combine {{1 {delay 85e-12 slew 90e-12}} {0 {delay 100e-12 slew 50e-12}}} 1.667e-11 1.8]
    list [format %.4g [dict get $half slew]] [dict get $half slew_state] [dict get $half delay_state] \
        [format %.4g [dict get $small slew]] [dict get $small slew_state]
} -result {7e-11 1 0 5e-11 0}

# slew rule weights

test weight-1 {the weight is 1 at one band, 0.5 at one and a half and 0 at two} -body {
    lmap behind {0.0 10e-12 15e-12 20e-12 25e-12} {format %.6f [blankfill::calibrate::slew_weight $behind 10e-12]}
} -result {1.000000 1.000000 0.500000 0.000000 0.000000}

test weight-2 {just inside and just past two bands, and a zero band} -body {
    list [expr {[blankfill::calibrate::slew_weight 19.9e-12 10e-12] > 0.0}] \
        [blankfill::calibrate::slew_weight 20.1e-12 10e-12] \
        [blankfill::calibrate::slew_weight 0.0 0.0] [blankfill::calibrate::slew_weight 1e-15 0.0]
} -result {1 0.0 1.0 0.0}

test weight-3 {a negative distance, a garbled value or an empty list fails} -body {
    list [catch {blankfill::calibrate::slew_weight -1e-12 10e-12}] \
        [catch {blankfill::calibrate::slew_weight x 10e-12}] \
        [catch {blankfill::calibrate::weights {} 1e-9 1.8}] \
        [catch {blankfill::calibrate::weights {1e-12 y} 1e-9 1.8}]
} -result {1 1 1 1}

test weight-4 {weights follow the delays in either order} -body {
    list [lmap w [blankfill::calibrate::weights {100e-12 85e-12 95e-12 70e-12} 1.667e-11 1.8] {format %.2f $w}] \
        [lmap w [blankfill::calibrate::weights {70e-12 95e-12 85e-12 100e-12} 1.667e-11 1.8] {format %.2f $w}]
} -result {{1.00 0.50 1.00 0.00} {0.00 1.00 0.50 1.00}}

# Slew of the rule that this one replaced: the largest over the states within one band.
proc banded_slew {delays slews ramp} {
    set slowest [::tcl::mathfunc::max {*}$delays]
    set band [blankfill::calibrate::tie_band $slowest $ramp 1.8]
    set largest -Inf
    foreach delay $delays slew $slews {
        if {$slowest - $delay <= $band} {
            set largest [expr {max($largest, $slew)}]
        }
    }
    return $largest
}

# Three states along a path: A and B swap near s = 0.3 while C counts in part, and C
# reaches full weight near s = 0.7.
proc path_states {s} {
    set delays [list [expr {100e-12 - 10e-12 * $s}] 97e-12 [expr {75e-12 + 25e-12 * $s}]]
    set slews [list [expr {50e-12 + 10e-12 * $s}] [expr {70e-12 - 10e-12 * $s}] 110e-12]
    return [list $delays $slews]
}

proc path_step {count rule} {
    set largest 0.0
    set previous {}
    for {set k 0} {$k <= $count} {incr k} {
        lassign [path_states [expr {double($k) / $count}]] delays slews
        if {$rule eq "weighted"} {
            set figures [lmap delay $delays slew $slews state {0 1 2} {list $state [dict create delay $delay slew $slew]}]
            set value [dict get [blankfill::calibrate::combine $figures 1.667e-11 1.8] slew]
        } else {
            set value [banded_slew $delays $slews 1.667e-11]
        }
        if {$previous ne ""} {
            set largest [expr {max($largest, abs($value - $previous))}]
        }
        set previous $value
    }
    return $largest
}

test combine-6 {on a three-state path the weighted slew has no jump and the banded one does} -body {
    set coarse [path_step 100 weighted]
    set fine [path_step 1000 weighted]
    set old_coarse [path_step 100 banded]
    set old_fine [path_step 1000 banded]
    puts [format "    largest change between neighbours: weighted %.3f and %.3f ps, banded %.3f and %.3f ps (100 and 1000 steps)" \
        [expr {1e12 * $coarse}] [expr {1e12 * $fine}] [expr {1e12 * $old_coarse}] [expr {1e12 * $old_fine}]]
    list [expr {$coarse / $fine > 8.0}] [expr {$old_coarse / $old_fine < 2.0}] [expr {$old_fine > 10e-12}]
} -result {1 1 1}

test ramp-1 {the full swing of a 1.5 ns index is 2.5 ns in hd and 1.875 ns in hdll} -body {
    list [format %.4g [blankfill::calibrate::ramp {derate 1.0 lower 0.2 upper 0.8} 1.5e-9]] \
        [format %.4g [blankfill::calibrate::ramp {derate 0.75 lower 0.2 upper 0.8} 1.5e-9]]
} -result {2.5e-09 1.875e-09}

# table interpolation

set index_1 {1.0 2.0 4.0}
set index_2 {10.0 20.0 40.0}
set values {{-5.0 -1.0 3.0} {-2.0 4.0 9.0} {6.0 11.0 -7.0}}

test bilinear-1 {interpolation off the grid in both axes} -body {
    blankfill::calibrate::bilinear $index_1 $index_2 $values 1.5 15.0
} -result -1.0

test bilinear-2 {interpolation in the last interval of both axes} -body {
    blankfill::calibrate::bilinear $index_1 $index_2 $values 3.0 30.0
} -result 4.25

test bilinear-3 {interpolation with unequal fractions across a sign change} -body {
    blankfill::calibrate::bilinear $index_1 $index_2 $values 1.25 35.0
} -result 3.4375

test bilinear-4 {extrapolation beyond the last index of each axis} -body {
    list [blankfill::calibrate::bilinear $index_1 $index_2 $values 5.0 40.0] \
        [blankfill::calibrate::bilinear $index_1 $index_2 $values 4.0 50.0]
} -result {-15.0 -16.0}

test bilinear-5 {extrapolation below the first index} -body {
    blankfill::calibrate::bilinear $index_1 $index_2 $values 0.0 10.0
} -result -8.0

test bilinear-6 {grid points are returned exactly} -body {
    list [blankfill::calibrate::bilinear $index_1 $index_2 $values 4.0 40.0] \
        [blankfill::calibrate::bilinear $index_1 $index_2 $values 2.0 10.0]
} -result {-7.0 -2.0}

test bilinear-7 {unsorted axis, short row or garbled value is an error} -body {
    list [catch {blankfill::calibrate::bilinear {1.0 4.0 2.0} $index_2 $values 1.5 15.0}] \
        [catch {blankfill::calibrate::bilinear $index_1 $index_2 {{1 2 3} {4 5} {6 7 8}} 1.5 15.0}] \
        [catch {blankfill::calibrate::bilinear $index_1 $index_2 {{1 2 3} {4 x 6} {6 7 8}} 1.5 15.0}]
} -result {1 1 1}

# group trust

proc level {args} {
    dict get [blankfill::calibrate::trust {*}$args] level
}

test trust-1 {kappa 0.667 is trusted and 0.666 a model miss} -body {
    list [level 0.667 0.0 1.0 0] [level 0.666 0.0 1.0 0]
} -result {trusted {model miss}}

test trust-2 {kappa 1.499 is trusted and 1.501 a model miss} -body {
    list [level 1.499 0.0 1.0 0] [level 1.501 0.0 1.0 0]
} -result {trusted {model miss}}

test trust-3 {dV of 49.9 mV is trusted and 50.1 mV a model miss, both signs} -body {
    list [level 1.0 0.0499 1.0 0] [level 1.0 -0.0499 1.0 0] \
        [level 1.0 0.0501 1.0 0] [level 1.0 -0.0501 1.0 0]
} -result {trusted trusted {model miss} {model miss}}

test trust-4 {physics residual 3.99 is trusted and 4.01 a model miss} -body {
    list [level 1.0 0.0 3.99 0] [level 1.0 0.0 4.01 0]
} -result {trusted {model miss}}

test trust-5 {flagged entries make a fit partly trusted and leave a model miss as it is} -body {
    list [blankfill::calibrate::trust 1.0 0.0 1.0 0] [level 1.0 0.0 1.0 1] [level 1.0 0.0 1.0 30] \
        [level 1.6 0.0 1.0 0] [level 1.6 0.0 1.0 1]
} -result {{level trusted model_miss 0 reasons {} flagged 0} {partly trusted} {partly trusted} {model miss} {model miss}}

test trust-6 {each reason names its figure and limit} -body {
    set verdict [blankfill::calibrate::trust 0.5 -0.06 4.5 2]
    list [dict get $verdict model_miss] [dict get $verdict flagged] [dict get $verdict reasons]
} -result {1 2 {{kappa 0.5 outside 2/3 to 3/2} {abs(dV) 60 mV above 50 mV} {physics residual 4.5 above 4 tolerance units}}}

test trust-7 {garbled kappa is an error} -body {
    blankfill::calibrate::trust one 0.0 1.0 0
} -returnCodes error -match glob -result {*kappa*}

test trust-8 {garbled dV, physics residual or flagged count is an error} -body {
    list [catch {blankfill::calibrate::trust 1.0 20mV 1.0 0}] [catch {blankfill::calibrate::trust 1.0 0.0 NaN 0}] \
        [catch {blankfill::calibrate::trust 1.0 0.0 1.0 -1}] [catch {blankfill::calibrate::trust 1.0 0.0 1.0 two}]
} -result {1 1 1 1}

test miss-1 {model_miss gives no reason just inside every bound} -body {
    list [blankfill::calibrate::model_miss 0.667 0.0499 3.99] [blankfill::calibrate::model_miss 1.499 -0.0499 0.0]
} -result {{} {}}

test miss-2 {model_miss gives one reason for each bound just outside} -body {
    list [blankfill::calibrate::model_miss 0.666 0.0 1.0] [blankfill::calibrate::model_miss 1.501 0.0 1.0] \
        [blankfill::calibrate::model_miss 1.0 -0.0501 1.0] [blankfill::calibrate::model_miss 1.0 0.0 4.01]
} -result {{{kappa 0.666 outside 2/3 to 3/2}} {{kappa 1.501 outside 2/3 to 3/2}} {{abs(dV) 50.1 mV above 50 mV}} {{physics residual 4.01 above 4 tolerance units}}}

test miss-3 {garbled model_miss input is an error} -body {
    blankfill::calibrate::model_miss 1.0 {} 1.0
} -returnCodes error -match glob -result {dV is not a number*}

# arc parameter fit

test fit-1 {fit recovers kappa, Cp and a 20 mV threshold shift to 2 mV} -body {
    set fit [blankfill::calibrate::fit_arc synthetic $points $direct]
    puts "    fit: kappa [dict get $fit kappa] dV [dict get $fit dV] Cp [dict get $fit Cp]\
        physics [dict get $fit physics_residual] [dict get $fit status]"
    list [expr {abs([dict get $fit dV] - 0.020) < 0.002}] \
        [expr {abs([dict get $fit kappa] - 1.2) < 0.01}] \
        [expr {abs([dict get $fit Cp] - 3e-15) < 0.1e-15}] \
        [expr {[dict get $fit physics_residual] < 0.1}] \
        [llength [dict get $fit delay_residuals]] [llength [dict get $fit slew_residuals]]
} -result {1 1 1 1 9 9}

test fit-2 {a 60 mV threshold shift is recovered and is a model miss} -body {
    lassign [table {1.2 0.060 3e-15}] shifted_points shifted_direct
    set fit [blankfill::calibrate::fit_arc synthetic $shifted_points $shifted_direct]
    set verdict [blankfill::calibrate::trust [dict get $fit kappa] [dict get $fit dV] \
        [dict get $fit physics_residual] 0]
    puts "    fit: dV [dict get $fit dV], [dict get $verdict reasons]"
    list [expr {abs([dict get $fit dV] - 0.060) < 0.002}] [dict get $verdict level] [dict get $verdict model_miss]
} -result {1 {model miss} 1}

test fit-3 {Cp stops at minus the smallest load} -body {
    lassign [table {1.0 0.0 -2e-15}] low_points low_direct
    set fit [blankfill::calibrate::fit_arc synthetic $low_points $low_direct]
    list [expr {[dict get $fit Cp] >= -0.5e-15 * (1 + 1e-9)}] \
        [expr {[dict get $fit Cp] < -0.45e-15}] [expr {[dict get $fit physics_residual] > 0.1}]
} -result {1 1 1}

test fit-4 {mismatched or garbled fit inputs are errors} -body {
    list [catch {blankfill::calibrate::fit_arc synthetic $points [lrange $direct 1 end]}] \
        [catch {blankfill::calibrate::fit_arc synthetic $points [lreplace $direct 0 0 {delay 1e-12}]}] \
        [catch {blankfill::calibrate::fit_arc synthetic [lreplace $points 0 0 {transition 1e-11}] $direct}] \
        [catch {blankfill::calibrate::fit_arc synthetic {} {}}]
} -result {1 1 1 1}

test fit-5 {failing prediction is an error} -body {
    proc broken {parameters point} {
        error "prediction did not converge"
    }
    blankfill::calibrate::fit_arc broken $points $direct
} -returnCodes error -result {prediction did not converge}

test fit-6 {a table at kappa 8 stops the fit at the kappa bound of 5 and is a model miss} -body {
    lassign [table {8.0 0.020 3e-15}] fast_points fast_direct
    set fit [blankfill::calibrate::fit_arc synthetic $fast_points $fast_direct]
    set verdict [blankfill::calibrate::trust [dict get $fit kappa] [dict get $fit dV] \
        [dict get $fit physics_residual] 0]
    puts "    fit: kappa [dict get $fit kappa] physics [dict get $fit physics_residual]\
        [dict get $fit status], [dict get $verdict reasons]"
    list [expr {abs([dict get $fit kappa] - 5.0) < 1e-9}] [llength [dict get $fit delay_residuals]] \
        [dict get $verdict level] [lindex [dict get $verdict reasons] 0]
} -result {1 9 {model miss} {kappa 5 outside 2/3 to 3/2}}

# side state ties

test tied-1 {+2 and -3 ps on a 2.5 ns ramp at 1.8 V are both tied} -body {
    list [blankfill::calibrate::tied {2e-12 -3e-12} 2.5e-9 1.8] \
        [blankfill::calibrate::tied {-3e-12 2e-12} 2.5e-9 1.8]
} -result {{0 1} {0 1}}

test tied-2 {on a fast ramp 9.9 % slower is tied, slowest second} -body {
    blankfill::calibrate::tied {90.1e-12 100e-12} 10e-12 1.8
} -result {0 1}

test tied-3 {on a fast ramp 19.9 % slower is within two bands and 20.1 % is not, both orders} -body {
    list [blankfill::calibrate::tied {100e-12 80.1e-12} 10e-12 1.8] \
        [blankfill::calibrate::tied {80.1e-12 100e-12} 10e-12 1.8] \
        [blankfill::calibrate::tied {100e-12 79.9e-12} 10e-12 1.8] \
        [blankfill::calibrate::tied {79.9e-12 100e-12} 10e-12 1.8]
} -result {{0 1} {0 1} 0 1}

test tied-4 {negative slowest on a fast ramp keeps a band of 10 % of its magnitude} -body {
    blankfill::calibrate::tied {-60.1e-12 -50e-12 -54.9e-12 -59.9e-12} 10e-12 1.8
} -result {1 2 3}

test tied-5 {empty list, zero supply or garbled delay is an error} -body {
    list [catch {blankfill::calibrate::tied {} 1e-9 1.8}] \
        [catch {blankfill::calibrate::tied {1e-12} 1e-9 0}] \
        [catch {blankfill::calibrate::tied {1e-12 fast} 1e-9 1.8}]
} -result {1 1 1}

# grid refinement

set inv_transitions {0.01e-9 0.0230506e-9 0.0531329e-9 0.122474e-9 0.282311e-9 0.650743e-9 1.5e-9}
set inv_loads {0.0005e-12 0.00178511e-12 0.00637323e-12 0.0227538e-12 0.081236e-12 0.29003e-12 1.03547e-12}
set calls 0

proc concave {x y} {
    incr ::calls
    list [expr {100e-12 * sqrt($x / 1e-9) + 400.0 * $y}] [expr {20e-12 + 300.0 * $y}]
}

proc linear {x y} {
    list [expr {-30e-12 + 0.05 * $x + 400.0 * $y}]
}

proc kinked {x y} {
    list [expr {50e-12 * tanh(($x - 0.4e-9) / 1e-12) + 400.0 * $y}]
}

# chord excess of every interval along the transition axis at the smallest load
proc transition_misses {axis} {
    set misses {}
    set y [lindex $::inv_loads 0]
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        set middle [expr {0.5 * ($low + $high)}]
        set value [lindex [concave $middle $y] 0]
        set chord [expr {0.5 * ([lindex [concave $low $y] 0] + [lindex [concave $high $y] 0])}]
        if {abs($value - $chord) > max(0.01 * abs($value), 0.4e-12)} {
            lappend misses [list $low $high]
        }
    }
    return $misses
}

test refine-1 {concave table gets transition values only where the chord misses} -body {
    set result [blankfill::calibrate::refine $inv_transitions $inv_loads concave]
    set axis [dict get $result index_1]
    set inside 1
    foreach value [lrange $axis 0 end] {
        if {$value in $inv_transitions} {
            continue
        }
        set found 0
        foreach interval [transition_misses $inv_transitions] {
            lassign $interval low high
            if {$value > $low && $value < $high} {
                set found 1
            }
        }
        set inside [expr {$inside && $found}]
    }
    puts "    added [dict get $result added_1] transitions, [dict get $result added_2] loads"
    list [expr {[dict get $result added_1] >= 1 && [dict get $result added_1] <= 17}] \
        [dict get $result added_2] [dict get $result short] $inside \
        [llength [transition_misses $axis]] [expr {[llength $axis] == 7 + [dict get $result added_1]}]
} -result {1 0 0 1 0 1}

test refine-2 {every original interval that missed gets a value} -body {
    set axis [dict get [blankfill::calibrate::refine $inv_transitions $inv_loads concave] index_1]
    set covered 1
    foreach interval [transition_misses $inv_transitions] {
        lassign $interval low high
        set found 0
        foreach value $axis {
            if {$value > $low && $value < $high} {
                set found 1
            }
        }
        set covered [expr {$covered && $found}]
    }
    list [expr {[llength [transition_misses $inv_transitions]] > 0}] $covered
} -result {1 1}

test refine-3 {evaluations are cached by point} -body {
    set ::calls 0
    set result [blankfill::calibrate::refine $inv_transitions $inv_loads concave]
    set n1 [llength [dict get $result index_1]]
    set n2 [llength [dict get $result index_2]]
    # grid points plus the midpoints of the final grid along both axes
    set bound [expr {$n1 * $n2 + ($n1 - 1) * $n2 + $n1 * ($n2 - 1)}]
    expr {$::calls <= $bound}
} -result 1

test refine-4 {linear table gets no added values} -body {
    set result [blankfill::calibrate::refine $inv_transitions $inv_loads linear]
    list [dict get $result added_1] [dict get $result added_2] [dict get $result short] \
        [expr {[dict get $result index_1] eq $inv_transitions}]
} -result {0 0 0 1}

test refine-5 {a table with a step stalls after three passes and is short before 24 values} -body {
    set result [blankfill::calibrate::refine $inv_transitions $inv_loads kinked]
    list [dict get $result added_1] [llength [dict get $result index_1]] [dict get $result added_2] [dict get $result short] [dict get $result stalled]
} -result {3 10 0 1 1}

proc corner {x y} {
    list [expr {50e-12 + 0.5 * abs($x - 0.4e-9) + 400.0 * $y}]
}
test refine-12 {a kink, whose excess halves with each pass, refines without stalling until interpolation holds} -body {
    set result [blankfill::calibrate::refine $inv_transitions $inv_loads corner]
    puts "    [llength [dict get $result index_1]] transition values"
    list [expr {[llength [dict get $result index_1]] > 10}] [dict get $result short] [dict get $result stalled]
} -result {1 0 0}

proc stepped {x y} {
    list [expr {$x < 0.4e-9 ? 60e-12 : 90e-12}]
}
test refine-13 {a step stalls the refinement on its fourth pass, after three added values} -body {
    set result [blankfill::calibrate::refine {1e-11 1e-10 1e-9 1.5e-9} {1e-15 1e-14} stepped]
    list [dict get $result short] [dict get $result stalled] [dict get $result added_1]
} -result {1 1 3}

test refine-6 {concave table with a limit of nine values is short after two added} -body {
    set result [blankfill::calibrate::refine $inv_transitions $inv_loads concave 9]
    list [dict get $result added_1] [dict get $result short]
} -result {2 1}

proc bowed {offset curve x y} {
    list [expr {$offset + $curve * $x * $x}]
}

test refine-7 {chord error of 0.39 ps adds nothing and 0.41 ps adds the midpoint} -body {
    set below [blankfill::calibrate::refine {0.0 2.0} {0.0 1.0} {bowed 0.0 0.39e-12}]
    set above [blankfill::calibrate::refine {0.0 2.0} {0.0 1.0} {bowed 0.0 0.41e-12}]
    list [dict get $below index_1] [dict get $above index_1] [dict get $above short]
} -result {{0.0 2.0} {0.0 1.0 2.0} 0}

test refine-8 {chord error just under and just over 1 % of a 100 ps value} -body {
    set below [blankfill::calibrate::refine {0.0 2.0} {0.0 1.0} {bowed 100e-12 1.0e-12}]
    set above [blankfill::calibrate::refine {0.0 2.0} {0.0 1.0} {bowed 100e-12 1.03e-12}]
    list [dict get $below added_1] [dict get $above added_1] [dict get $above added_2]
} -result {0 1 0}

test refine-9 {failing, garbled or ragged evaluation is an error} -body {
    proc failing {x y} {
        error "prediction failed at $x $y"
    }
    proc garbled {x y} {
        list 1e-12 late
    }
    proc ragged {x y} {
        if {$x > 0.1e-9} {
            return {1e-12 2e-12}
        }
        return {1e-12}
    }
    list [catch {blankfill::calibrate::refine $inv_transitions $inv_loads failing}] \
        [catch {blankfill::calibrate::refine $inv_transitions $inv_loads garbled}] \
        [catch {blankfill::calibrate::refine $inv_transitions $inv_loads ragged}] \
        [catch {blankfill::calibrate::refine {1e-9 0.5e-9} $inv_loads linear}]
} -result {1 1 1 1}

# Axis parts of a table that needs a known count of values
# A bend of 50 ps curvature after x = 1 on {0 1 2} needs eight intervals on [1, 2], ten
# values in all; a parabola c (x^2 - x) with c = 200 ps on {0 1} needs sixteen
# intervals, 17 values; c = 2 ns needs 25, because the 1 % bound spares the middle.
proc bend {x} {
    expr {$x > 1.0 ? 50e-12 * ($x - 1.0) ** 2 : 0.0}
}
proc bowl {curve x} {
    expr {$curve * ($x * $x - $x)}
}
proc ten_seventeen {x y} {
    list [expr {[bend $x] + [bowl 200e-12 $y]}]
}
proc seventeen_ten {x y} {
    list [expr {[bowl 200e-12 $x] + [bend $y]}]
}
proc ten_too_many {x y} {
    list [expr {[bend $x] + [bowl 2e-9 $y]}]
}
proc too_many_ten {x y} {
    list [expr {[bowl 2e-9 $x] + [bend $y]}]
}

test refine-10 {a table that needs 10 values on one axis and 17 on the other gets them, both axes} -body {
    set a [blankfill::calibrate::refine {0.0 1.0 2.0} {0.0 1.0} ten_seventeen]
    set b [blankfill::calibrate::refine {0.0 1.0} {0.0 1.0 2.0} seventeen_ten]
    list [llength [dict get $a index_1]] [llength [dict get $a index_2]] [dict get $a short] \
        [llength [dict get $b index_1]] [llength [dict get $b index_2]] [dict get $b short]
} -result {10 17 0 17 10 0}

test refine-11 {a table that needs 25 values on one axis is reported short at 24, both axes} -body {
    set needed [blankfill::calibrate::refine {0.0 1.0 2.0} {0.0 1.0} ten_too_many 100]
    set a [blankfill::calibrate::refine {0.0 1.0 2.0} {0.0 1.0} ten_too_many]
    set b [blankfill::calibrate::refine {0.0 1.0} {0.0 1.0 2.0} too_many_ten]
    list [llength [dict get $needed index_2]] [dict get $needed short] \
        [llength [dict get $a index_1]] [llength [dict get $a index_2]] [dict get $a short] \
        [llength [dict get $b index_1]] [llength [dict get $b index_2]] [dict get $b short]
} -result {25 0 10 24 1 24 10 1}

# Two side states whose delays cross at 0.3 ns, both slews linear in transition and load;
# the table is the slowest delay and the largest weighted slew, as the writer takes them.
proc crossing {x y} {
    set delays [list [expr {40e-12 + 0.1 * $x + 400.0 * $y}] [expr {10e-12 + 0.2 * $x + 400.0 * $y}]]
    set slews [list [expr {20e-12 + 300.0 * $y}] [expr {30e-12 + 0.3 * $x + 280.0 * $y}]]
    set figures [lmap delay $delays slew $slews state {0 1} {list $state [dict create delay $delay slew $slew]}]
    set entry [blankfill::calibrate::combine $figures [expr {$x / 0.6}] 1.8]
    list [dict get $entry delay] [dict get $entry slew]
}

test refine-14 {a table of two states whose delays cross inside the grid refines with no step and interpolates within 1 % or 0.4 ps off the grid} -body {
    set result [blankfill::calibrate::refine $inv_transitions $inv_loads crossing]
    set index_1 [dict get $result index_1]
    set index_2 [dict get $result index_2]
    set tables {{} {}}
    foreach x $index_1 {
        set rows {{} {}}
        foreach y $index_2 {
            foreach value [crossing $x $y] kind {0 1} {
                lset rows $kind [linsert [lindex $rows $kind] end $value]
            }
        }
        foreach kind {0 1} {
            lset tables $kind [linsert [lindex $tables $kind] end [lindex $rows $kind]]
        }
    }

    # check the centre of every cell, the last interval of both axes among them
    set worst 0.0
    set where {}
    foreach low_x [lrange $index_1 0 end-1] high_x [lrange $index_1 1 end] {
        foreach low_y [lrange $index_2 0 end-1] high_y [lrange $index_2 1 end] {
            set x [expr {sqrt($low_x * $high_x)}]
            set y [expr {sqrt($low_y * $high_y)}]
            foreach value [crossing $x $y] kind {0 1} {
                set between [blankfill::calibrate::bilinear $index_1 $index_2 [lindex $tables $kind] $x $y]
                set excess [expr {abs($between - $value) / max(0.01 * abs($value), 0.4e-12)}]
                if {$excess > $worst} {
                    set worst $excess
                    set where [list $x $y $kind]
                }
            }
        }
    }
    puts [format "    %d by %d values, short %d, stalled %d, worst cell-centre excess %.2f of 1 %% or 0.4 ps at %.4g ns, %.4g pF (%s)" \
        [llength $index_1] [llength $index_2] [dict get $result short] [dict get $result stalled] $worst \
        [expr {1e9 * [lindex $where 0]}] [expr {1e12 * [lindex $where 1]}] [expr {[lindex $where 2] ? "slew" : "delay"}]]
    list [dict get $result short] [dict get $result stalled] [expr {$worst <= 1.0}]
} -result {0 0 1}

# The same crossing with slews that differ by half, as the tied states of hdll a21oi_1 B1 do
# (128 and 189 ps at 1.5 ns and 0.5 fF).
proc crossing_mild {x y} {
    set delays [list [expr {40e-12 + 0.1 * $x + 400.0 * $y}] [expr {10e-12 + 0.2 * $x + 400.0 * $y}]]
    set slews [list [expr {20e-12 + 0.25 * $x + 300.0 * $y}] [expr {30e-12 + 0.375 * $x + 450.0 * $y}]]
    set figures [lmap delay $delays slew $slews state {0 1} {list $state [dict create delay $delay slew $slew]}]
    set entry [blankfill::calibrate::combine $figures [expr {$x / 0.6}] 1.8]
    list [dict get $entry delay] [dict get $entry slew]
}

# Worst excess of bilinear interpolation over 1 % or 0.4 ps at every cell centre of a refined table
proc centre_excess {result eval_cmd} {
    set index_1 [dict get $result index_1]
    set index_2 [dict get $result index_2]
    set tables {{} {}}
    foreach x $index_1 {
        set rows {{} {}}
        foreach y $index_2 {
            foreach value [{*}$eval_cmd $x $y] kind {0 1} {
                lset rows $kind [linsert [lindex $rows $kind] end $value]
            }
        }
        foreach kind {0 1} {
            lset tables $kind [linsert [lindex $tables $kind] end [lindex $rows $kind]]
        }
    }
    set worst 0.0
    set where {}
    foreach low_x [lrange $index_1 0 end-1] high_x [lrange $index_1 1 end] {
        foreach low_y [lrange $index_2 0 end-1] high_y [lrange $index_2 1 end] {
            set x [expr {sqrt($low_x * $high_x)}]
            set y [expr {sqrt($low_y * $high_y)}]
            foreach value [{*}$eval_cmd $x $y] kind {0 1} {
                set between [blankfill::calibrate::bilinear $index_1 $index_2 [lindex $tables $kind] $x $y]
                set excess [expr {abs($between - $value) / max(0.01 * abs($value), 0.4e-12)}]
                if {$excess > $worst} {
                    set worst $excess
                    set where [list $x $y [expr {$kind ? "slew" : "delay"}]]
                }
            }
        }
    }
    return [list $worst {*}$where]
}

test refine-15 {the crossing with slews that differ by half refines with no step and interpolates within 1 % or 0.4 ps at every cell centre} -body {
    set result [blankfill::calibrate::refine $inv_transitions $inv_loads crossing_mild]
    lassign [centre_excess $result crossing_mild] worst x y kind
    puts [format "    %d by %d values, short %d, stalled %d, worst cell-centre excess %.2f of 1 %% or 0.4 ps at %.4g ns, %.4g pF (%s)" \
        [llength [dict get $result index_1]] [llength [dict get $result index_2]] [dict get $result short] [dict get $result stalled] \
        $worst [expr {1e9 * $x}] [expr {1e12 * $y}] $kind]
    list [dict get $result short] [dict get $result stalled] [expr {$worst <= 1.0}]
} -result {0 0 1}

# splines along one axis

proc cubic {x} {
    expr {0.5 * $x ** 3 - 2.0 * $x * $x + $x - 3.0}
}
proc cubic_slope {x} {
    expr {1.5 * $x * $x - 4.0 * $x + 1.0}
}

test spline-1 {a not-a-knot spline gives the slopes of a cubic exactly on uneven nodes, ends included} -body {
    set xs {-1.0 -0.2 0.5 1.7 2.0 3.4}
    set slopes [blankfill::calibrate::spline_slopes $xs [lmap x $xs {cubic $x}]]
    set worst 0.0
    foreach x $xs slope $slopes {
        set worst [expr {max($worst, abs($slope - [cubic_slope $x]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test spline-2 {the spline reproduces the cubic between nodes and in the last interval, off the nodes} -body {
    set xs {-1.0 -0.2 0.5 1.7 2.0 3.4}
    set ys [lmap x $xs {cubic $x}]
    set slopes [blankfill::calibrate::spline_slopes $xs $ys]
    lmap x {-0.7 1.1 3.0} {format %.9f [expr {[blankfill::calibrate::spline_at $xs $ys $slopes $x] - [cubic $x]}]}
} -result {0.000000000 0.000000000 0.000000000}

test spline-3 {three nodes give the parabola and two a line} -body {
    list [blankfill::calibrate::spline_slopes {0.0 1.0 3.0} {0.0 1.0 9.0}] [blankfill::calibrate::spline_slopes {0.0 2.0} {1.0 5.0}]
} -result {{0.0 2.0 6.0} {2.0 2.0}}

test spline-4 {unsorted nodes, one node or a garbled value fails} -body {
    list [catch {blankfill::calibrate::spline_slopes {1.0 0.0 2.0} {1 2 3}}] [catch {blankfill::calibrate::spline_slopes {1.0} {1}}] \
        [catch {blankfill::calibrate::spline_slopes {0.0 1.0 2.0} {1 x 3}}]
} -result {1 1 1}

# sensitivity model of an entry

test entry-1 {an entry at its origin gives its raw value} -body {
    set entry {50e-12 20e-12 5e-12 3e3 -1.2e-9}
    format %.6g [blankfill::calibrate::entry_value $entry {1.02 0.004 1e-15} {1.02 0.004 1e-15}]
} -result 5e-11

test entry-2 {a delay that scales as 1/kappa is exact in kappa, and each slope acts alone} -body {
    # A load-dominated delay of 80 ps does not change with the transition.
    set slowed [blankfill::calibrate::entry_value {80e-12 0.0 0.0 0.0 0.0} {1.0 0.0 0.0} {0.8 0.0 0.0}]
    set loaded [blankfill::calibrate::entry_value {80e-12 0.0 0.0 2e3 0.0} {1.0 0.0 0.0} {1.0 0.0 1e-15}]
    set shifted [blankfill::calibrate::entry_value {80e-12 0.0 0.0 0.0 -1.4e-9} {1.0 0.0 0.0} {1.0 0.01 0.0}]
    list [format %.4g $slowed] [format %.4g $loaded] [format %.4g $shifted]
} -result {1e-10 8.2e-11 6.6e-11}

test entry-3 {a delay quadratic in ln(T) is followed exactly through a change of kappa} -body {
    # D(T) = a + b ln(T / T0) + c ln(T / T0)^2 predicted at kappa 1 and T0, then kappa 1.2
    set a 100e-12
    set b 30e-12
    set c 8e-12
    set entry [list $a $b [expr {2.0 * $c}] 0.0 0.0]
    set u [expr {log(1.2)}]
    set exact [expr {($a + $b * $u + $c * $u * $u) / 1.2}]
    format %.6f [expr {([blankfill::calibrate::entry_value $entry {1.0 0.0 0.0} {1.2 0.0 0.0}] - $exact) * 1e12}]
} -result 0.000000

test entry-4 {the sensitivities are the derivatives of the value, by central differences} -body {
    set entry {120e-12 25e-12 6e-12 4e3 -2e-9}
    set origin {1.02 0.001 0.2e-15}
    set params {1.05 0.003 0.4e-15}
    set analytic [blankfill::calibrate::entry_sensitivity $entry $origin $params]
    set faults {}
    foreach index {0 1 2} step {1e-6 1e-6 1e-19} {
        set up $params
        set down $params
        lset up $index [expr {[lindex $params $index] + $step}]
        lset down $index [expr {[lindex $params $index] - $step}]
        set numeric [expr {([blankfill::calibrate::entry_value $entry $origin $up] - [blankfill::calibrate::entry_value $entry $origin $down]) / (2.0 * $step)}]
        if {abs($numeric - [lindex $analytic $index]) > 1e-6 * abs($numeric)} {
            lappend faults $index
        }
    }
    set faults
} -result {}

test spline-5 {curvatures at the nodes of a not-a-knot spline are those of the cubic, ends included} -body {
    set xs {-1.0 -0.2 0.5 1.7 2.0 3.4}
    set ys [lmap x $xs {cubic $x}]
    set curves [blankfill::calibrate::spline_curvatures $xs $ys [blankfill::calibrate::spline_slopes $xs $ys]]
    set worst 0.0
    foreach x $xs curve $curves {
        set worst [expr {max($worst, abs($curve - (3.0 * $x - 4.0)))}]
    }
    expr {$worst < 1e-8}
} -result 1

test range-1 {the linear model holds just inside each range and not just outside, on both sides} -body {
    set result {}
    set origin {1.0 0.002 1e-15}
    foreach params [list [list [expr {exp(0.199)}] 0.002 1e-15] [list [expr {exp(0.201)}] 0.002 1e-15] \
            [list [expr {exp(-0.199)}] 0.002 1e-15] [list [expr {exp(-0.201)}] 0.002 1e-15] \
            {1.0 0.0269 1e-15} {1.0 0.0271 1e-15} {1.0 -0.0229 1e-15} {1.0 -0.0231 1e-15} \
            {1.0 0.002 2.99e-15} {1.0 0.002 3.01e-15} {1.0 0.002 -0.99e-15} {1.0 0.002 -1.01e-15}] {
        lappend result [llength [blankfill::calibrate::model_range $origin $params 1e-15]]
    }
    set result
} -result {0 1 0 1 0 1 0 1 0 1 0 1}

test range-2 {each reason names its parameter and its range} -body {
    blankfill::calibrate::model_range {1.0 0.0 0.0} {1.3 0.03 3e-15} 1e-15
} -result {{kappa 1.3 is more than a factor of exp(0.2) from 1} {dV 30.0 mV is more than 25 mV from 0.0 mV} {Cp 3 fF is more than two first load intervals (2 fF) from 0 fF}}

test range-3 {a garbled origin, a short parameter list or a kappa of zero fails} -body {
    list [catch {blankfill::calibrate::model_range {1.0 x 0.0} {1.0 0.0 0.0} 1e-15}] \
        [catch {blankfill::calibrate::model_range {1.0 0.0 0.0} {1.0 0.0} 1e-15}] \
        [catch {blankfill::calibrate::model_range {1.0 0.0 0.0} {0.0 0.0 0.0} 1e-15}]
} -result {1 1 1}

# points a round

test round-1 {a round of transients that cost less than half a model load takes three points, less than one two, else one} -body {
    # 4 s a load and 0.124 s a transient: 16 transients cost 1.98 s, 17 cost 2.11 s, 33 cost 4.09 s
    list [blankfill::calibrate::per_round 1] [blankfill::calibrate::per_round 16] [blankfill::calibrate::per_round 17] \
        [blankfill::calibrate::per_round 32] [blankfill::calibrate::per_round 33]
} -result {3 3 2 2 1}

test round-2 {a garbled transient count fails} -body {
    blankfill::calibrate::per_round two
} -returnCodes error -match glob -result {*not a count*}

test spaced-1 {points are taken in estimate order, each at least a third of a 7 x 7 grid from the others} -body {
    # {6 1} is one step from {6 0}, {4 0} two steps; {3 3} is far from both
    list [blankfill::calibrate::spaced {{6 0} {6 1} {4 0} {3 3}} 3 7 7] \
        [blankfill::calibrate::spaced {{4 0} {6 1} {6 0} {3 3}} 3 7 7]
} -result {{{6 0} {4 0} {3 3}} {{4 0} {6 1} {3 3}}}

test spaced-2 {a count of one takes the first candidate, and too few spaced candidates give fewer points} -body {
    list [blankfill::calibrate::spaced {{2 2} {0 0}} 1 7 7] [blankfill::calibrate::spaced {{2 2} {2 3} {3 2}} 3 7 7]
} -result {{{2 2}} {{2 2}}}

cleanupTests
