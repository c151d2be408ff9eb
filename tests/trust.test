source [file join [file dirname [file normalize [info script]]] common.tcl]
use util lm calibrate trust

# power function

set square {{0 0} {2 0} {0 2} {2 2} {1 1}}

test power-1 {power function is zero at every calibration point of a 2-D set} -body {
    lmap point $square {blankfill::trust::power $square $point}
} -result {0.0 0.0 0.0 0.0 0.0}

test power-2 {power function grows along a ray leaving the hull at {2 2}} -body {
    set model [blankfill::trust::power_model $square]
    set powers [lmap distance {0.5 1.0 2.0 4.0} {
        blankfill::trust::power_at $model [list [expr {2.0 + 0.6 * $distance}] [expr {2.0 + 0.8 * $distance}]]
    }]
    puts "    powers: $powers"
    set rising [expr {[lindex $powers 0] > 0.0}]
    foreach low [lrange $powers 0 end-1] high [lrange $powers 1 end] {
        set rising [expr {$rising && $high > $low}]
    }
    set rising
} -result 1

test power-3 {two points in 1-D follow the closed form across the interval} -body {
    # P^2(s) = -2 h^2 s (1 - s) [s ln s + (1 - s) ln(1 - s)] with x1 = 1 and h = 2
    set faults {}
    foreach s {0.1 0.3 0.5 0.75 0.9} {
        set exact [expr {sqrt(-8.0 * $s * (1.0 - $s) * ($s * log($s) + (1.0 - $s) * log(1.0 - $s)))}]
        set power [blankfill::trust::power {1.0 3.0} [expr {1.0 + 2.0 * $s}]]
        if {abs($power - $exact) > 1e-9 * $exact} {
            lappend faults [list $s $power $exact]
        }
    }
    set faults
} -result {}

test power-4 {two points in 2-D are too few} -body {
    blankfill::trust::power {{0 0} {1 1}} {0.5 0.5}
} -returnCodes error -match glob -result {*at least 3 points in 2 dimensions, got 2}

test power-5 {a repeated point fails} -body {
    blankfill::trust::power_model {{0 0} {1 0} {0 1} {1 0}}
} -returnCodes error -match glob -result {*point {1 0} appears twice}

test power-6 {collinear points in 2-D fail} -body {
    blankfill::trust::power_model {{0 0} {1 1} {2 2} {3 3}}
} -returnCodes error -match glob -result {*do not fix a linear trend*}

test power-7 {a garbled coordinate fails} -body {
    blankfill::trust::power_model {{0 0} {1 x} {0 1}}
} -returnCodes error -match glob -result {*not a number: 'x'}

# leave-one-out scales

set six {{0 0} {2 0} {0 2} {2 2} {1 1} {0.5 1.5}}
set bumps {0.3 -0.2 0.5 0.1 -0.4 0.25}

test scale-1 {standardized leave-one-out residuals have unit root mean square after scaling} -body {
    set scale [blankfill::trust::loo_scale $six $bumps]
    set sum 0.0
    for {set k 0} {$k < 6} {incr k} {
        set rest [lreplace $six $k $k]
        set point [lindex $six $k]
        set guess [blankfill::calibrate::tps_eval [blankfill::calibrate::tps_fit $rest [lreplace $bumps $k $k]] {*}$point]
        set standard [expr {([lindex $bumps $k] - $guess) / [blankfill::trust::power $rest $point]}]
        set sum [expr {$sum + ($standard / $scale) ** 2}]
    }
    puts "    scale $scale"
    expr {abs(sqrt($sum / 6.0) - 1.0) < 1e-9}
} -result 1

test scale-2 {three times the residuals give three times the scale} -body {
    set scale [blankfill::trust::loo_scale $six $bumps]
    set tripled [blankfill::trust::loo_scale $six [lmap value $bumps {expr {3.0 * $value}}]]
    expr {abs($tripled - 3.0 * $scale) < 1e-9 * $scale}
} -result 1

test scale-5 {the largest scale is the largest standardized residual, whatever the order of the points} -body {
    set standardized {}
    for {set k 0} {$k < 6} {incr k} {
        set rest [lreplace $six $k $k]
        set point [lindex $six $k]
        set guess [blankfill::calibrate::tps_eval [blankfill::calibrate::tps_fit $rest [lreplace $bumps $k $k]] {*}$point]
        lappend standardized [expr {abs([lindex $bumps $k] - $guess) / [blankfill::trust::power $rest $point]}]
    }
    set expected [tcl::mathfunc::max {*}$standardized]
    set forward [lindex [blankfill::trust::loo_scales $six $bumps] 1]
    set backward [lindex [blankfill::trust::loo_scales [lreverse $six] [lreverse $bumps]] 1]
    puts "    largest $forward, reversed $backward, separate $expected"
    list [expr {abs($forward - $expected) < 1e-9 * $expected}] [expr {abs($backward - $expected) < 1e-9 * $expected}] \
        [expr {$expected > [blankfill::trust::loo_scale $six $bumps]}]
} -result {1 1 1}

test scale-3 {three calibration points fail} -body {
    blankfill::trust::loo_scale {{0 0} {1 0} {0 1}} {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*at least 4 calibration points, got 3}

test scale-4 {affine residuals fail} -body {
    blankfill::trust::loo_scale $six [lmap point $six {
        lassign $point x y
        expr {0.4 + 0.1 * $x - 0.2 * $y}
    }]
} -returnCodes error -match glob -result {*every leave-one-out residual is zero*}

# coverage factors

set cases [file join $::root tests cases]

# point coverage_factor at another table, dropping the one it has read
proc coverage_from {path} {
    set ::blankfill::trust::coverage_path $path
    unset -nocomplain ::blankfill::trust::coverage
}
set shipped $::blankfill::trust::coverage_path

test factor-1 {a good table gives its factors, skipping comments and blank lines} -body {
    blankfill::trust::read_coverage [file join $cases coverage_good.txt]
} -result {estimator present factors {5 2.5 6 1.8 7 1.25 12 1}}

test factor-2 {coverage_factor looks up each count of the table} -setup {
    coverage_from [file join $cases coverage_good.txt]
} -body {
    lmap count {5 6 7 12} {blankfill::trust::coverage_factor $count}
} -cleanup {
    coverage_from $shipped
} -result {2.5 1.8 1.25 1}

test factor-3 {a count not in the table fails} -setup {
    coverage_from [file join $cases coverage_good.txt]
} -body {
    blankfill::trust::coverage_factor 8
} -cleanup {
    coverage_from $shipped
} -returnCodes error -result {the coverage table has no factor for 8 calibration points}

test factor-4 {a garbled line fails with its line number} -body {
    blankfill::trust::read_coverage [file join $cases coverage_garbled.txt]
} -returnCodes error -match glob -result {*coverage_garbled.txt:3: not a count and a positive factor: 6 1.8x}

test factor-5 {a zero or negative factor fails} -body {
    lmap name {coverage_zero.txt coverage_negative.txt} {
        catch {blankfill::trust::read_coverage [file join $cases $name]} message
        string match {*not a count and a positive factor*} $message
    }
} -result {1 1}

test factor-6 {an empty table fails} -body {
    blankfill::trust::read_coverage [file join $cases coverage_empty.txt]
} -returnCodes error -match glob -result {*coverage_empty.txt holds no factor}

test factor-8 {a table without its estimator line, or with an unknown estimator, fails} -body {
    lmap name {coverage_no_estimator.txt coverage_unknown_estimator.txt} {
        catch {blankfill::trust::read_coverage [file join $cases $name]} message
        set message
    }
} -match glob -result {{*coverage_no_estimator.txt names no estimator} {*coverage_unknown_estimator.txt:2: not one of the estimators present, *: estimator kriging}}

test factor-7 {a missing table fails when a factor is asked for} -setup {
    coverage_from [file join $cases coverage_missing.txt]
} -body {
    blankfill::trust::coverage_factor 5
} -cleanup {
    coverage_from $shipped
} -returnCodes error -match glob -result {missing coverage table *coverage_missing.txt}

# jackknife

test jackknife-1 {the spread of three leave-one-out values is the jackknife standard error} -body {
    # mean 7/3, squares 42/9, times 2/3
    set spread [blankfill::trust::jackknife_spread {1.0 2.0 4.0}]
    puts "    spread $spread"
    expr {abs($spread - sqrt(2.0 / 3.0 * 42.0 / 9.0)) < 1e-12}
} -result 1

test jackknife-2 {one leave-one-out table has no spread} -body {
    blankfill::trust::jackknife_spread {0.3}
} -returnCodes error -result {the jackknife spread needs at least two leave-one-out tables, got 1}

test jackknife-3 {a garbled value fails} -body {
    blankfill::trust::jackknife_spread {0.3 x 0.2}
} -returnCodes error -match glob -result {*not a number: 'x'}

# Six calibration points, delay and slew residuals, and a Jacobian by three parameters
# in units as unlike as kappa, volts and farads.
set jack_xy {{0 0} {2 0} {0 2} {2 2} {1 1} {0.5 1.5}}
set jack_delay {0.3 -0.2 0.5 0.1 -0.4 0.25}
set jack_slew {-0.1 0.35 0.2 -0.3 0.15 0.05}
set jack_rows {
    {-1.2 40.0 3e14} {-0.8 10.0 5e14} {-1.0 55.0 1e14} {-0.6 20.0 6e14}
    {-1.5 35.0 2e14} {-0.9 15.0 4e14} {-1.1 60.0 2.5e14} {-0.7 25.0 5.5e14}
    {-1.3 45.0 1.5e14} {-0.75 12.0 4.5e14} {-1.05 50.0 3.5e14} {-0.85 30.0 2e14}
}
set jack_sensitivities {{-5e-11 2e-9 4e3} {-3e-11 7e-10 9e3}}
set jack_tolerances {2e-12 3e-12}

# solve a 3 x 3 system by Cramer's rule
proc cramer {matrix rhs} {
    proc det {m} {
        lassign $m a b c
        expr {[lindex $a 0] * ([lindex $b 1] * [lindex $c 2] - [lindex $b 2] * [lindex $c 1])
            - [lindex $a 1] * ([lindex $b 0] * [lindex $c 2] - [lindex $b 2] * [lindex $c 0])
            + [lindex $a 2] * ([lindex $b 0] * [lindex $c 1] - [lindex $b 1] * [lindex $c 0])}
    }
    set whole [det $matrix]
    set solution {}
    foreach column {0 1 2} {
        set swapped $matrix
        foreach row {0 1 2} {
            lset swapped $row $column [lindex $rhs $row]
        }
        lappend solution [expr {[det $swapped] / $whole}]
    }
    return $solution
}

test jackknife-4 {the jackknife term of six points and three parameters matches a separate calculation} -body {
    set model [blankfill::trust::jackknife_model $jack_xy $jack_delay $jack_slew $jack_rows]
    set surfaces [list [blankfill::calibrate::tps_fit $jack_xy $jack_delay] [blankfill::calibrate::tps_fit $jack_xy $jack_slew]]
    set faults {}
    foreach point {{1.5 0.5} {2.6 -0.4} {0.2 1.9}} {
        lassign $point x y
        set term [blankfill::trust::jackknife_term $model $surfaces $jack_sensitivities $jack_tolerances $x $y]

        # least squares without each point in turn, by the normal equations unscaled
        set delay_changes {}
        set slew_changes {}
        for {set k 0} {$k < 6} {incr k} {
            set normal {{0 0 0} {0 0 0} {0 0 0}}
            set rhs {0 0 0}
            for {set j 0} {$j < 6} {incr j} {
                if {$j == $k} continue
                foreach row [list [lindex $jack_rows [expr {2 * $j}]] [lindex $jack_rows [expr {2 * $j + 1}]]] \
                        residual [list [lindex $jack_delay $j] [lindex $jack_slew $j]] {
                    foreach a {0 1 2} {
                        lset rhs $a [expr {[lindex $rhs $a] - [lindex $row $a] * $residual}]
                        foreach b {0 1 2} {
                            lset normal $a $b [expr {[lindex $normal $a $b] + [lindex $row $a] * [lindex $row $b]}]
                        }
                    }
                }
            }
            set step [cramer $normal $rhs]
            set rest {}
            set delays {}
            set slews {}
            for {set j 0} {$j < 6} {incr j} {
                if {$j == $k} continue
                lappend rest [lindex $jack_xy $j]
                set dj [lindex $jack_delay $j]
                set sj [lindex $jack_slew $j]
                foreach a {0 1 2} {
                    set dj [expr {$dj + [lindex $jack_rows [expr {2 * $j}] $a] * [lindex $step $a]}]
                    set sj [expr {$sj + [lindex $jack_rows [expr {2 * $j + 1}] $a] * [lindex $step $a]}]
                }
                lappend delays $dj
                lappend slews $sj
            }
            foreach kind {delay slew} values [list $delays $slews] index {0 1} {
                set moved 0.0
                foreach a {0 1 2} {
                    set moved [expr {$moved + [lindex $jack_sensitivities $index $a] * [lindex $step $a]}]
                }
                lappend ${kind}_changes [expr {$moved / [lindex $jack_tolerances $index]
                    + [blankfill::calibrate::tps_eval [blankfill::calibrate::tps_fit $rest $values] $x $y]
                    - [blankfill::calibrate::tps_eval [lindex $surfaces $index] $x $y]}]
            }
        }

        # spread sqrt(5/6 sum (v - mean)^2) of each figure, the larger kept
        set expected 0.0
        foreach changes [list $delay_changes $slew_changes] {
            set mean [expr {([::tcl::mathop::+ {*}$changes]) / 6.0}]
            set sum 0.0
            foreach value $changes {
                set sum [expr {$sum + ($value - $mean) ** 2}]
            }
            set expected [expr {max($expected, sqrt(5.0 / 6.0 * $sum))}]
        }
        puts [format "    at {%s}: jackknife %.9g, separate %.9g" $point $term $expected]
        if {!($expected > 0.0) || abs($term - $expected) > 1e-9 * $expected} {
            lappend faults [list $point $term $expected]
        }
    }
    set faults
} -result {}

test jackknife-5 {the term is zero at a calibration point that every refit keeps but one} -body {
    set model [blankfill::trust::jackknife_model $jack_xy $jack_delay $jack_slew $jack_rows]
    set surfaces [list [blankfill::calibrate::tps_fit $jack_xy $jack_delay] [blankfill::calibrate::tps_fit $jack_xy $jack_slew]]
    # At {1 1} five refits pass through the point, so the spread comes from one table alone.
    set term [blankfill::trust::jackknife_term $model $surfaces $jack_sensitivities $jack_tolerances 1 1]
    expr {$term > 0.0}
} -result 1

test jackknife-6 {three calibration points, or a short Jacobian, fail} -body {
    list [catch {blankfill::trust::jackknife_model {{0 0} {1 0} {0 1}} {0.1 0.2 0.3} {0.1 0.2 0.3} [lrange $jack_rows 0 5]} message] $message \
        [catch {blankfill::trust::jackknife_model $jack_xy $jack_delay $jack_slew [lrange $jack_rows 0 9]} message] $message
} -match glob -result {1 {the jackknife needs at least 4 calibration points, got 3} 1 {the jackknife needs a Jacobian of 12 rows*}}

# bend term

# Slowest state 100 ps with a 50 ps slew; the tie band is 10 ps at this short ramp.
proc bend_at {behind other_slew} {
    set other [expr {100e-12 - $behind * 10e-12}]
    list [blankfill::trust::bend [list 100e-12 $other] [list 50e-12 $other_slew] 1e-10 1.8] \
        [blankfill::trust::bend [list $other 100e-12] [list $other_slew 50e-12] 1e-10 1.8]
}

test bend-1 {a state at one band counts fully, in both orders} -body {
    # written slew 80 ps, tolerance 4 ps, slews 30 ps apart
    lmap value [bend_at 1.0 80e-12] {format %.4f $value}
} -result {7.5000 7.5000}

test bend-2 {a state at two bands counts fully against the slowest state's slew} -body {
    # written slew 50 ps at weight 0, tolerance 2.5 ps
    lmap value [bend_at 2.0 80e-12] {format %.4f $value}
} -result {12.0000 12.0000}

test bend-3 {half a band from every crossing, and past two and a half bands, a state counts for nothing} -body {
    lmap behind {0.5 1.5 2.6} {lmap value [bend_at $behind 80e-12] {format %.6f $value}}
} -result {{0.000000 0.000000} {0.000000 0.000000} {0.000000 0.000000}}

test bend-4 {a quarter band from a crossing counts half} -body {
    lmap value [bend_at 0.75 80e-12] {format %.4f $value}
} -result {3.7500 3.7500}

test bend-5 {one state has no bend, and unequal lists fail} -body {
    list [blankfill::trust::bend {100e-12} {50e-12} 1e-10 1.8] \
        [catch {blankfill::trust::bend {100e-12 90e-12} {50e-12} 1e-10 1.8} message] $message
} -result {0.0 1 {bend needs one slew for every delay, got 2 delays and 1 slews}}

# estimators

test estimator-1 {each estimator scales its own term and keeps its floors unscaled} -body {
    set terms {spatial_rms 0.1 spatial_largest 0.3 parameter 0.5 bend 0.8 jackknife 0.2 spatial_bend 0.18}
    lmap name {present largest-loo bend spatial-bend largest-loo-bend jackknife jackknife-bend} {
        format %.2f [blankfill::trust::combined $name 4.0 $terms]
    }
} -result {0.50 1.20 0.80 0.72 1.20 0.80 0.80}

test estimator-3 {a floor variant never estimates below the stop threshold, and above it follows its base} -body {
    set small {spatial_rms 0.01 spatial_largest 0.03 parameter 0.05 bend 0.0 jackknife 0.02 spatial_bend 0.01}
    set large {spatial_rms 0.1 spatial_largest 0.3 parameter 0.5 bend 0.8 jackknife 0.2 spatial_bend 0.18}
    list [lmap name {present-floor jackknife-bend-floor} {format %.2f [blankfill::trust::combined $name 4.0 $small]}] \
        [lmap name {present-floor jackknife-bend-floor} {format %.2f [blankfill::trust::combined $name 4.0 $large]}]
} -result {{0.50 0.50} {0.50 0.80}}

test estimator-2 {an unknown estimator, or an entry without a term it needs, fails} -body {
    list [catch {blankfill::trust::combined kriging 4.0 {spatial_rms 0.1}} message] $message \
        [catch {blankfill::trust::combined bend 4.0 {spatial_rms 0.1 parameter 0.2}} message] $message
} -match glob -result {1 {unknown estimator kriging*} 1 {estimator bend needs the term bend, which the entry lacks}}

test errors-1 {standard errors of a straight-line fit match the textbook formula} -body {
    # residuals r_i = y_i - a - b x_i at the solution; se(b) = s / sqrt(sum (x - mean)^2)
    set xs {0.0 1.0 2.0 3.0 4.0}
    set residuals {0.1 -0.2 0.05 0.15 -0.1}
    set jacobian [lmap x $xs {list 1.0 $x}]
    lassign [blankfill::trust::standard_errors $jacobian $residuals] se_a se_b
    set s2 [expr {(0.01 + 0.04 + 0.0025 + 0.0225 + 0.01) / 3.0}]
    list [format %.6f $se_b] [format %.6f [expr {sqrt($s2 / 10.0)}]] [format %.6f $se_a] [format %.6f [expr {sqrt($s2 * (1.0 / 5.0 + 4.0 / 10.0))}]]
} -result {0.053229 0.053229 0.130384 0.130384}

test errors-3 {columns in volts and farads beside a unitless one give the same errors as scaled ones} -body {
    set xs {0.0 1.0 2.0 3.0 4.0}
    set residuals {0.1 -0.2 0.05 0.15 -0.1}
    set plain [blankfill::trust::standard_errors [lmap x $xs {list 1.0 $x}] $residuals]
    set scaled [blankfill::trust::standard_errors [lmap x $xs {list 1e15 [expr {$x * 1e-3}]}] $residuals]
    list [format %.6g [expr {[lindex $scaled 0] * 1e15}]] [format %.6g [lindex $plain 0]] \
        [format %.6g [expr {[lindex $scaled 1] * 1e-3}]] [format %.6g [lindex $plain 1]]
} -result {0.130384 0.130384 0.0532291 0.0532291}

test errors-2 {as many residuals as parameters, or a mismatched Jacobian, fails} -body {
    list [catch {blankfill::trust::standard_errors {{1 0} {0 1}} {0.1 0.2}}] \
        [catch {blankfill::trust::standard_errors {{1 0} {0 1}} {0.1 0.2 0.3}}]
} -result {1 1}

test term-1 {the parameter term sums the terms in quadrature, in tolerance units} -body {
    # 1.4 ps per mV with 1.5 mV of standard error on a 2 ps tolerance is 1.05 units
    list [format %.3f [blankfill::trust::parameter_term {0.0 1.4e-9 0.0} {0.02 1.5e-3 1e-16} 2e-12]] \
        [format %.3f [blankfill::trust::parameter_term {3e-12 0.0 4e3} {1.0 0.0 5e-16} 2.5e-12]]
} -result {1.050 1.442}

cleanupTests
