# trust map

namespace eval ::blankfill::trust {
    namespace path ::blankfill::calibrate
    variable coverage_path [file join [file dirname [file normalize [info script]]] coverage.txt]

    # Estimators the coverage study compares, each a term that the coverage factor
    # scales and the terms that stand beside it unscaled, in order of growing complexity.
    # A floor variant never estimates less than the stop threshold, so that entries
    # whose errors lie within half a unit set no factor.
    variable threshold $::blankfill::calibrate::threshold
    variable estimators {
        present {scaled spatial_rms floors parameter}
        largest-loo {scaled spatial_largest floors parameter}
        bend {scaled spatial_rms floors {parameter bend}}
        spatial-bend {scaled spatial_bend floors parameter}
        largest-loo-bend {scaled spatial_largest floors {parameter bend}}
        jackknife {scaled jackknife floors parameter}
        jackknife-bend {scaled jackknife floors {parameter bend}}
    }
    foreach {name rule} $estimators {
        dict set estimators $name-floor [dict replace $rule least $threshold]
    }
    unset name rule
}

# Bordered kernel system of thin-plate interpolation, inverted once
# The kernel is r^2 ln r with a linear trend, in one or two coordinates, so that the
# power function needs only a product with the inverse at each point asked for.
proc ::blankfill::trust::power_model {xy} {
    if {[catch {llength $xy} count] || $count == 0} {
        error "power function needs a list of points"
    }
    set dimension [llength [lindex $xy 0]]
    if {$dimension < 1 || $dimension > 2} {
        error "power function takes points of one or two coordinates, got '[lindex $xy 0]'"
    }
    foreach point $xy {
        if {[catch {llength $point} size] || $size != $dimension} {
            error "power function points differ in dimension: '$point'"
        }
        numbers $point "power function point"
    }
    if {$count < $dimension + 1} {
        error "power function needs at least [expr {$dimension + 1}] points in $dimension dimensions, got $count"
    }
    set seen {}
    foreach point $xy {
        set key [lmap value $point {expr {double($value)}}]
        if {[dict exists $seen $key]} {
            error "power function point {$point} appears twice"
        }
        dict set seen $key 1
    }

    # build the bordered system
    set size [expr {$count + $dimension + 1}]
    set matrix {}
    foreach point $xy {
        set row {}
        foreach other $xy {
            lappend row [radial [distance2 $point $other]]
        }
        lappend matrix [concat $row 1.0 $point]
    }
    for {set column 0} {$column <= $dimension} {incr column} {
        set row {}
        foreach point $xy {
            lappend row [expr {$column == 0 ? 1.0 : [lindex $point $column-1]}]
        }
        lappend matrix [concat $row [lrepeat [expr {$dimension + 1}] 0.0]]
    }

    # invert it one column at a time
    set columns {}
    for {set column 0} {$column < $size} {incr column} {
        set unit [lrepeat $size 0.0]
        lset unit $column 1.0
        if {[catch {solve $matrix $unit} solution]} {
            error "power function points do not fix a linear trend: $xy"
        }
        lappend columns $solution
    }
    return [dict create points $xy dimension $dimension inverse $columns]
}

proc ::blankfill::trust::distance2 {a b} {
    set sum 0.0
    foreach u $a v $b {
        set sum [expr {$sum + ($u - $v) * ($u - $v)}]
    }
    return $sum
}

# r^2 ln r from the squared distance
proc ::blankfill::trust::radial {square} {
    if {$square == 0.0} {
        return 0.0
    }
    return [expr {0.5 * $square * log($square)}]
}

# Power function at one point: zero at a calibration point, growing away from them
# It is sqrt(phi(0) - b' M^-1 b) with b the kernel values and trend terms at the point.
proc ::blankfill::trust::power_at {model point} {
    numbers $point "power function point"
    if {[llength $point] != [dict get $model dimension]} {
        error "power function point '$point' has not [dict get $model dimension] coordinates"
    }
    set vector {}
    foreach other [dict get $model points] {
        set square [distance2 $point $other]
        if {$square == 0.0} {
            return 0.0
        }
        lappend vector [radial $square]
    }
    lappend vector 1.0 {*}$point
    set sum 0.0
    foreach column [dict get $model inverse] b $vector {
        set dot 0.0
        foreach m $column a $vector {
            set dot [expr {$dot + $m * $a}]
        }
        set sum [expr {$sum + $b * $dot}]
    }
    return [expr {sqrt(max(0.0, -$sum))}]
}

proc ::blankfill::trust::power {xy point} {
    return [power_at [power_model $xy] $point]
}

# Leave-one-out residuals of a surface, each divided by the power function of the rest
# Each calibration point is left out in turn and its residual predicted by the spline
# of the others. Residuals that lie on a plane leave nothing to scale, so misses at
# rounding level fail.
proc ::blankfill::trust::loo_standardized {xy values} {
    points $xy "calibration points"
    numbers $values "residuals"
    set count [llength $xy]
    if {[llength $values] != $count} {
        error "$count calibration points but [llength $values] residuals"
    }
    if {$count < 4} {
        error "the leave-one-out scale needs at least 4 calibration points, got $count"
    }
    set standardized {}
    set largest_miss 0.0
    for {set k 0} {$k < $count} {incr k} {
        set rest [lreplace $xy $k $k]
        set point [lindex $xy $k]
        if {![planar $rest]} {
            error "calibration points other than {$point} lie on one line, so the leave-one-out scale has no spline"
        }
        set miss [expr {[lindex $values $k] - [tps_eval [tps_fit $rest [lreplace $values $k $k]] {*}$point]}]
        set largest_miss [expr {max($largest_miss, abs($miss))}]
        lappend standardized [expr {$miss / [power $rest $point]}]
    }

    set largest_value 0.0
    foreach value $values {
        set largest_value [expr {max($largest_value, abs($value))}]
    }
    if {$largest_miss <= 1e-9 * $largest_value || $largest_miss == 0.0} {
        error "every leave-one-out residual is zero, so the spatial term has no scale"
    }
    return $standardized
}

# Scales of the spatial term, {root-mean-square largest}, of the standardized residuals
proc ::blankfill::trust::loo_scales {xy values} {
    set sum 0.0
    set standardized [loo_standardized $xy $values]
    foreach value $standardized {
        set sum [expr {$sum + $value * $value}]
    }
    return [list [expr {sqrt($sum / [llength $standardized])}] [::blankfill::util::largest_abs $standardized]]
}

proc ::blankfill::trust::loo_scale {xy values} {
    return [lindex [loo_scales $xy $values] 0]
}

# Estimator and coverage factors from lib/blankfill/coverage.txt
proc ::blankfill::trust::table {} {
    variable coverage
    variable coverage_path
    if {![info exists coverage]} {
        set coverage [read_coverage $coverage_path]
    }
    return $coverage
}

proc ::blankfill::trust::estimator {} {
    return [dict get [table] estimator]
}

# Coverage factor of the estimator's scaled term at one calibration-point count
proc ::blankfill::trust::coverage_factor {used} {
    count $used "calibration points used"
    set factors [dict get [table] factors]
    if {![dict exists $factors $used]} {
        error "the coverage table has no factor for $used calibration points"
    }
    return [dict get $factors $used]
}

# Read a coverage table: one estimator line, then a count and a factor a line
proc ::blankfill::trust::read_coverage {path} {
    variable estimators
    if {![file exists $path]} {
        error "missing coverage table $path"
    }
    set text [::blankfill::util::read_file $path]
    set factors [dict create]
    set estimator {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[lindex $line 0] eq "estimator"} {
            if {[llength $line] != 2 || ![dict exists $estimators [lindex $line 1]]} {
                error "$path:$number: not one of the estimators [join [dict keys $estimators] {, }]: $line"
            }
            if {$estimator ne ""} {
                error "$path:$number: a second estimator line"
            }
            set estimator [lindex $line 1]
            continue
        }
        if {[catch {llength $line} size] || $size != 2 || ![string is entier -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]] || [lindex $line 1] <= 0} {
            error "$path:$number: not a count and a positive factor: $line"
        }
        dict set factors [lindex $line 0] [lindex $line 1]
    }
    if {![dict size $factors]} {
        error "coverage table $path holds no factor"
    }
    if {$estimator eq ""} {
        error "coverage table $path names no estimator"
    }
    return [dict create estimator $estimator factors $factors]
}

# Estimate of one entry from its terms under an estimator and a coverage factor
#   terms  dict of the entry's terms in tolerance units, as entry_terms returns them
proc ::blankfill::trust::combined {name factor terms} {
    variable estimators
    if {![dict exists $estimators $name]} {
        error "unknown estimator $name: use one of [join [dict keys $estimators] {, }]"
    }
    number $factor "coverage factor"
    set rule [dict get $estimators $name]
    set estimate [expr {[dict exists $rule least] ? [dict get $rule least] : 0.0}]
    foreach term [list [dict get $rule scaled] {*}[dict get $rule floors]] {
        if {![dict exists $terms $term]} {
            error "estimator $name needs the term $term, which the entry lacks"
        }
        set value [number [dict get $terms $term] "term $term"]
        if {$term eq [dict get $rule scaled]} {
            set value [expr {$factor * $value}]
        }
        set estimate [expr {max($estimate, $value)}]
    }
    return $estimate
}

# Terms an estimator reads
proc ::blankfill::trust::needed {name} {
    variable estimators
    if {![dict exists $estimators $name]} {
        error "unknown estimator $name: use one of [join [dict keys $estimators] {, }]"
    }
    set rule [dict get $estimators $name]
    return [list [dict get $rule scaled] {*}[dict get $rule floors]]
}

# Standard errors of the fitted parameters from the residuals and their Jacobian
# The covariance is s^2 (J^T J)^-1 with s^2 the residual sum of squares over the
# degrees of freedom.
proc ::blankfill::trust::standard_errors {jacobian residuals} {
    numbers $residuals "residuals"
    set rows [llength $residuals]
    if {[llength $jacobian] != $rows} {
        error "Jacobian has [llength $jacobian] rows for $rows residuals"
    }
    set count [llength [lindex $jacobian 0]]
    if {$rows <= $count} {
        error "$rows residuals leave no degree of freedom for $count parameters"
    }
    set sum 0.0
    foreach value $residuals {
        set sum [expr {$sum + $value * $value}]
    }
    set variance [expr {$sum / ($rows - $count)}]

    # scale every column to unit norm, so parameters in volts and farads invert alike
    set norms [column_norms $jacobian $count]

    # invert J^T J one column at a time
    set normal {}
    for {set a 0} {$a < $count} {incr a} {
        set row {}
        for {set b 0} {$b < $count} {incr b} {
            set total 0.0
            foreach line $jacobian {
                set total [expr {$total + [lindex $line $a] * [lindex $line $b]}]
            }
            lappend row [expr {$total / ([lindex $norms $a] * [lindex $norms $b])}]
        }
        lappend normal $row
    }
    set errors {}
    for {set a 0} {$a < $count} {incr a} {
        set unit [lrepeat $count 0.0]
        lset unit $a 1.0
        set column [solve $normal $unit]
        lappend errors [expr {sqrt(max(0.0, $variance * [lindex $column $a])) / [lindex $norms $a]}]
    }
    return $errors
}

# Euclidean norm of each of the first count columns of a Jacobian
proc ::blankfill::trust::column_norms {jacobian count} {
    set norms {}
    for {set column 0} {$column < $count} {incr column} {
        set total 0.0
        foreach row $jacobian {
            set total [expr {$total + [lindex $row $column] ** 2}]
        }
        if {$total == 0.0} {
            error "parameter $column has no effect on the residuals"
        }
        lappend norms [expr {sqrt($total)}]
    }
    return $norms
}

# Parameter term of the error estimate at one entry, in tolerance units
#   sensitivities  {d/dkappa d/ddV d/dCp} of the entry, in seconds per unit
#   errors         standard errors of kappa, dV and Cp
proc ::blankfill::trust::parameter_term {sensitivities errors tolerance} {
    numbers $sensitivities "sensitivities"
    numbers $errors "standard errors"
    number $tolerance "tolerance"
    set sum 0.0
    foreach sensitivity $sensitivities error $errors {
        set sum [expr {$sum + ($sensitivity * $error / $tolerance) ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Leave-one-out refits of a group edge through its linear model
# Each calibration point is left out in turn. The arc parameters move by the least
# squares step of the remaining residual rows on the fit's Jacobian, and the residual
# surfaces are fitted again through the remaining points' residuals after that step.
#   xy        calibration points in (ln transition, ln load)
#   jacobian  rows by kappa, dV and Cp of the delay and slew residuals, point by point
# Returns {count N steps {parameter steps} delay {surfaces} slew {surfaces}}.
proc ::blankfill::trust::jackknife_model {xy delay_residuals slew_residuals jacobian} {
    points $xy "calibration points"
    numbers $delay_residuals "delay residuals"
    numbers $slew_residuals "slew residuals"
    set count [llength $xy]
    if {$count < 4} {
        error "the jackknife needs at least 4 calibration points, got $count"
    }
    if {[llength $delay_residuals] != $count || [llength $slew_residuals] != $count} {
        error "$count calibration points but [llength $delay_residuals] delay and [llength $slew_residuals] slew residuals"
    }
    if {[catch {llength $jacobian} rows] || $rows != 2 * $count} {
        error "the jackknife needs a Jacobian of [expr {2 * $count}] rows, got '$jacobian'"
    }
    foreach row $jacobian {
        if {[catch {llength $row} size] || $size != 3} {
            error "Jacobian row is not three slopes: '$row'"
        }
        numbers $row "Jacobian row"
    }

    # scale every column to unit norm, so parameters in volts and farads solve alike
    set norms [column_norms $jacobian 3]
    set residuals {}
    foreach delay $delay_residuals slew $slew_residuals {
        lappend residuals $delay $slew
    }

    set steps {}
    set delay_surfaces {}
    set slew_surfaces {}
    for {set k 0} {$k < $count} {incr k} {
        # solve the normal equations of the rows that remain
        set normal [lrepeat 3 [lrepeat 3 0.0]]
        set gradient {0.0 0.0 0.0}
        foreach row $jacobian residual $residuals index [::blankfill::util::range [expr {2 * $count}]] {
            if {$index / 2 == $k} {
                continue
            }
            foreach a {0 1 2} {
                set scaled_a [expr {[lindex $row $a] / [lindex $norms $a]}]
                lset gradient $a [expr {[lindex $gradient $a] + $scaled_a * $residual}]
                foreach b {0 1 2} {
                    lset normal $a $b [expr {[lindex $normal $a $b] + $scaled_a * [lindex $row $b] / [lindex $norms $b]}]
                }
            }
        }
        if {[catch {solve $normal [lmap value $gradient {expr {-$value}}]} scaled]} {
            error "the calibration points other than {[lindex $xy $k]} do not fix kappa, dV and Cp"
        }
        set step [lmap value $scaled norm $norms {expr {$value / $norm}}]
        lappend steps $step

        # fit the surfaces again through the residuals after the step
        set rest [lreplace $xy $k $k]
        if {![planar $rest]} {
            error "calibration points other than {[lindex $xy $k]} lie on one line, so the jackknife has no spline"
        }
        set delays {}
        set slews {}
        for {set j 0} {$j < $count} {incr j} {
            if {$j == $k} {
                continue
            }
            lappend delays [expr {[lindex $delay_residuals $j] + [dot [lindex $jacobian [expr {2 * $j}]] $step]}]
            lappend slews [expr {[lindex $slew_residuals $j] + [dot [lindex $jacobian [expr {2 * $j + 1}]] $step]}]
        }
        lappend delay_surfaces [tps_fit $rest $delays]
        lappend slew_surfaces [tps_fit $rest $slews]
    }
    return [dict create count $count steps $steps delay $delay_surfaces slew $slew_surfaces]
}

proc ::blankfill::trust::dot {a b} {
    set sum 0.0
    foreach u $a v $b {
        set sum [expr {$sum + $u * $v}]
    }
    return $sum
}

# Jackknife spread of leave-one-out values of one entry
# It is sqrt((n - 1) / n * sum((v - mean)^2)), the jackknife's standard error.
proc ::blankfill::trust::jackknife_spread {values} {
    numbers $values "leave-one-out values"
    set count [llength $values]
    if {$count < 2} {
        error "the jackknife spread needs at least two leave-one-out tables, got $count"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt(($count - 1.0) / $count * $sum)}]
}

# Jackknife term of one entry in tolerance units, the larger of delay and slew
# Each leave-one-out table differs from the written one by the entry's sensitivity
# times the parameter step, over its tolerance, and by the change of the surface.
#   sensitivities  {delay slew}, each {d/dkappa d/ddV d/dCp} in seconds per unit
#   tolerances     {delay slew} in seconds
#   surfaces       {delay slew} residual surfaces of the written table
proc ::blankfill::trust::jackknife_term {model surfaces sensitivities tolerances x y} {
    set term 0.0
    foreach kind {delay slew} surface $surfaces sensitivity $sensitivities tolerance $tolerances {
        set full [tps_eval $surface $x $y]
        set changes {}
        foreach step [dict get $model steps] refit [dict get $model $kind] {
            lappend changes [expr {[dot $sensitivity $step] / $tolerance + [tps_eval $refit $x $y] - $full}]
        }
        set term [expr {max($term, [jackknife_spread $changes])}]
    }
    return $term
}

# Bend term of one entry from the side states within two tie bands, in tolerance units
# The written slew bends where a state crosses one or two bands behind the slowest,
# and the delay where the slowest state changes. A state at one of those crossings
# counts fully, and half a band from them not at all, scaled by how far its slew
# stands from the slowest state's.
proc ::blankfill::trust::bend {delays slews ramp vdd} {
    numbers $delays "side state delays"
    numbers $slews "side state slews"
    if {[llength $delays] == 0 || [llength $delays] != [llength $slews]} {
        error "bend needs one slew for every delay, got [llength $delays] delays and [llength $slews] slews"
    }
    if {[llength $delays] == 1} {
        return 0.0
    }
    set slowest 0
    foreach delay $delays index [::blankfill::util::range [llength $delays]] {
        if {$delay > [lindex $delays $slowest]} {
            set slowest $index
        }
    }
    set weights [weights $delays $ramp $vdd]
    set written [::tcl::mathfunc::max {*}[lmap weight $weights slew $slews {expr {$weight * $slew}}]]
    set tolerance [tolerance $written]
    set band [tie_band [lindex $delays $slowest] $ramp $vdd]
    set term 0.0
    foreach delay $delays slew $slews index [::blankfill::util::range [llength $delays]] {
        if {$index == $slowest || $band <= 0.0} {
            continue
        }
        set behind [expr {([lindex $delays $slowest] - $delay) / $band}]
        if {$behind > 2.5} {
            continue
        }
        set near [expr {min($behind, abs($behind - 1.0), abs($behind - 2.0))}]
        set weight [expr {max(0.0, 1.0 - 2.0 * $near)}]
        set term [expr {max($term, $weight * abs($slew - [lindex $slews $slowest]) / $tolerance)}]
    }
    return $term
}

# Bend term at one entry of a group edge, from the states predicted at its origin
proc ::blankfill::trust::bend_term {work transition load} {
    namespace upvar ::blankfill::predict tables tables
    set circuits [dict get $work circuits]
    if {[llength $circuits] == 1} {
        return 0.0
    }
    ::blankfill::predict::table_entry $work $transition $load
    set key [list $transition $load]
    set name [dict get $work name]
    set among [expr {[dict exists $tables($name) ties $key] ? [dict get $tables($name) ties $key]
        : [::blankfill::util::range [llength $circuits]]}]
    set origin [::blankfill::predict::table_origin $work]
    set delays {}
    set slews {}
    foreach index $among {
        set predicted [::blankfill::predict::cached [lindex $circuits $index] $origin $transition $load]
        lappend delays [dict get $predicted delay]
        lappend slews [dict get $predicted slew]
    }
    set library [dict get $work library]
    return [bend $delays $slews [ramp $library $transition] [dict get $library vdd]]
}

# Terms of one entry's error estimate, in tolerance units
# The spatial terms are the power function of the calibration points scaled by the
# root mean square or the largest of the standardized leave-one-out residuals, and
# the first of them grown by the bend term as well. The parameter term is the entry's
# sensitivity to kappa, dV and Cp times their standard errors, summed in quadrature.
#   wanted  the terms to work out, all of them when empty
proc ::blankfill::trust::entry_terms {work transition load {wanted {}}} {
    if {![llength $wanted]} {
        set wanted {spatial_rms spatial_largest parameter bend jackknife spatial_bend}
    }
    if {"spatial_bend" in $wanted} {
        lappend wanted spatial_rms bend
    }
    set x [expr {log($transition)}]
    set y [expr {log($load)}]
    set terms [dict create]
    if {"spatial_rms" in $wanted || "spatial_largest" in $wanted} {
        set power [power_at [dict get $work power] [list $x $y]]
        dict set terms spatial_rms [expr {[dict get $work scale] * $power}]
        dict set terms spatial_largest [expr {[dict get $work scale_largest] * $power}]
    }
    if {"parameter" in $wanted || "jackknife" in $wanted} {
        set origin [::blankfill::predict::table_origin $work]
        set params [dict get $work params]
        set term 0.0
        set sensitivities {}
        set tolerances {}
        foreach entry [::blankfill::predict::model_entries $work $transition $load] {
            set value [entry_value $entry $origin $params]
            set sensitivity [entry_sensitivity $entry $origin $params]
            lappend sensitivities $sensitivity
            lappend tolerances [tolerance $value]
            set term [expr {max($term, [parameter_term $sensitivity [dict get $work errors] [tolerance $value]])}]
        }
        dict set terms parameter $term
        if {"jackknife" in $wanted} {
            if {![llength [dict get $work jackknife]]} {
                error "[dict get $work name] has no leave-one-out refits, because it is held at an earlier run's parameters or its estimator needs none"
            }
            dict set terms jackknife [jackknife_term [dict get $work jackknife] \
                [list [dict get $work surface_delay] [dict get $work surface_slew]] $sensitivities $tolerances $x $y]
        }
    }
    if {"bend" in $wanted} {
        dict set terms bend [bend_term $work $transition $load]
    }
    if {"spatial_bend" in $wanted} {
        dict set terms spatial_bend [expr {[dict get $terms spatial_rms] * (1.0 + [dict get $terms bend])}]
    }
    return $terms
}

# Error estimate of one entry in tolerance units, by the committed estimator
proc ::blankfill::trust::entry_estimate {work transition load} {
    set name [estimator]
    return [combined $name [dict get $work coverage] [entry_terms $work $transition $load [needed $name]]]
}

# Error estimates of every kit grid entry, in the order of all_points
proc ::blankfill::trust::kit_estimates {work} {
    set grid [dict get $work grid]
    set estimates {}
    foreach key [all_points $grid] {
        lassign $key i j
        lappend estimates [entry_estimate $work [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
    }
    return $estimates
}

# Estimates of the kit grid entries that have not been simulated
proc ::blankfill::trust::open_estimates {work estimates} {
    set open {}
    foreach key [all_points [dict get $work grid]] estimate $estimates {
        if {$key ni [dict get $work used]} {
            lappend open $estimate
        }
    }
    return $open
}

# Calibrated kit grid with every term of its estimates, at one round
proc ::blankfill::trust::snapshot {work} {
    set grid [dict get $work grid]
    set entries {}
    foreach key [all_points $grid] {
        lassign $key i j
        set transition [lindex [dict get $grid transitions] $i]
        set load [lindex [dict get $grid loads] $j]
        lassign [calibrated $work $transition $load] delay slew
        lappend entries [list $key $transition $load $delay $slew [entry_terms $work $transition $load]]
    }
    return [dict create used [dict get $work used] coverage [dict get $work coverage] entries $entries]
}

# Coverage data of one characterised cell, every round from the fifth with its measured errors
# Each group edge's snapshots are joined with the direct values of its full
# verification. An entry whose direct run failed has no error, so it is left out and
# counted.
# Returns {cell C corner X groups {{name N kit K missing M snapshots {{used U entries {...}}}}}}
# with each entry {i I j J error E terms {...}}.
proc ::blankfill::trust::coverage_data {result} {
    foreach key {cell corner groups} {
        if {![dict exists $result $key]} {
            error "characterised result has no $key"
        }
    }
    set groups {}
    foreach group [dict get $result groups] {
        set name [dict get $result cell]/[dict get $group name]
        if {[dict exists $group failure]} {
            lappend groups [dict create name $name failed [dict get $group failure]]
            continue
        }
        if {![llength [dict get $group snapshots]]} {
            error "$name has no calibration rounds kept, so it was not calibrated for the coverage data"
        }
        if {[dict get $group verification mode] ne "all"} {
            error "$name had [dict get $group verification mode] verification, so its kit grid has no direct value at every entry"
        }
        set direct [dict create]
        foreach item [dict get $group verification direct] {
            lassign $item transition load delay slew
            dict set direct [format "%.6e %.6e" $transition $load] [list $delay $slew]
        }
        set missing 0
        set snapshots {}
        foreach snapshot [dict get $group snapshots] {
            set used [dict get $snapshot used]
            set entries {}
            foreach entry [dict get $snapshot entries] {
                lassign $entry key transition load delay slew terms
                if {$key in $used} {
                    continue
                }
                set pair [format "%.6e %.6e" $transition $load]
                if {![dict exists $direct $pair]} {
                    incr missing
                    continue
                }
                lassign [dict get $direct $pair] direct_delay direct_slew
                set error [expr {max(abs([residual $direct_delay $delay]), abs([residual $direct_slew $slew]))}]
                lappend entries [dict create i [lindex $key 0] j [lindex $key 1] error $error terms $terms]
            }
            lappend snapshots [dict create used $used entries $entries]
        }
        lappend groups [dict create name $name kit [llength [dict get $snapshot entries]] missing $missing snapshots $snapshots]
    }
    return [dict create cell [dict get $result cell] corner [dict get $result corner] groups $groups]
}
