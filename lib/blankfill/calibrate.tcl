# calibration

namespace eval ::blankfill::calibrate {
    variable limit 12
    variable minimum 5

    # largest error estimate over the open kit entries at which calibration stops
    variable threshold 0.5

    # Costs that decide how many points a round takes: the model load of one deck and
    # the dearest transient, hd inv_8 with its 16 kit devices (run at commit ac28ba7).
    variable load_seconds 4.0
    variable transient_seconds 0.124
}

# calibration point counts
proc ::blankfill::calibrate::limit {} {
    variable limit
    return $limit
}

proc ::blankfill::calibrate::minimum {} {
    variable minimum
    return $minimum
}

# check that a value is a finite number
proc ::blankfill::calibrate::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value))}} size]
            || $size == Inf} {
        error "$what is not a number: '$value'"
    }
    return $value
}

proc ::blankfill::calibrate::count {value what} {
    if {![string is entier -strict $value] || $value < 0} {
        error "$what is not a count: '$value'"
    }
    return $value
}

proc ::blankfill::calibrate::numbers {values what} {
    if {[catch {llength $values}]} {
        error "$what is not a list"
    }
    foreach value $values {
        number $value $what
    }
    return $values
}

# tolerance and residual
proc ::blankfill::calibrate::tolerance {direct} {
    number $direct "direct value"
    return [expr {max(0.05 * abs($direct), 2e-12)}]
}

proc ::blankfill::calibrate::residual {direct predicted} {
    number $predicted "predicted value"
    return [expr {($direct - $predicted) / [tolerance $direct]}]
}

# dense solve with partial pivoting
proc ::blankfill::calibrate::solve {matrix rhs} {
    set n [llength $rhs]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {$scale == 0.0} {
        error "singular linear system"
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) <= 1e-12 * $scale} {
            error "singular linear system"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        set top [lindex $matrix $k]
        set diagonal [lindex $top $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set row [lindex $matrix $i]
            set factor [expr {[lindex $row $k] / $diagonal}]
            if {$factor == 0.0} {
                continue
            }
            for {set j $k} {$j < $n} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $top $j]}]
            }
            lset matrix $i $row
            lset rhs $i [expr {[lindex $rhs $i] - $factor * [lindex $rhs $k]}]
        }
    }

    # back substitution
    set solution [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# thin-plate kernel
proc ::blankfill::calibrate::kernel {dx dy} {
    set square [expr {$dx * $dx + $dy * $dy}]
    if {$square == 0.0} {
        return 0.0
    }
    return [expr {0.5 * $square * log($square)}]
}

# check that points span the plane
proc ::blankfill::calibrate::planar {xy} {
    lassign [lindex $xy 0] x0 y0
    set far 0.0
    foreach point $xy {
        lassign $point x y
        set distance [expr {hypot($x - $x0, $y - $y0)}]
        if {$distance > $far} {
            set far $distance
            set ux [expr {$x - $x0}]
            set uy [expr {$y - $y0}]
        }
    }
    if {$far == 0.0} {
        return 0
    }
    foreach point $xy {
        lassign $point x y
        set offset [expr {abs($ux * ($y - $y0) - $uy * ($x - $x0)) / $far}]
        if {$offset > 1e-9 * $far} {
            return 1
        }
    }
    return 0
}

proc ::blankfill::calibrate::points {xy what} {
    if {[catch {llength $xy}]} {
        error "$what is not a list"
    }
    foreach point $xy {
        if {[catch {llength $point} size] || $size != 2} {
            error "$what holds a point that is not {x y}: '$point'"
        }
        numbers $point $what
    }
    return $xy
}

# residual surface
proc ::blankfill::calibrate::tps_fit {xy values} {
    points $xy "spline points"
    numbers $values "spline values"
    set n [llength $xy]
    if {[llength $values] != $n} {
        error "spline has [llength $xy] points and [llength $values] values"
    }
    if {$n < 3} {
        error "spline needs at least 3 points, got $n"
    }
    set seen {}
    foreach point $xy {
        lassign $point x y
        set key [list [expr {double($x)}] [expr {double($y)}]]
        if {[dict exists $seen $key]} {
            error "spline point {$x $y} appears twice"
        }
        dict set seen $key 1
    }
    if {![planar $xy]} {
        error "spline points lie on one line"
    }

    # build the bordered kernel system
    set matrix {}
    foreach point $xy {
        lassign $point xi yi
        set row {}
        foreach other $xy {
            lassign $other xj yj
            lappend row [kernel [expr {$xi - $xj}] [expr {$yi - $yj}]]
        }
        lappend row 1.0 $xi $yi
        lappend matrix $row
    }
    foreach column {0 1 2} {
        set row {}
        foreach point $xy {
            lappend row [expr {$column == 0 ? 1.0 : [lindex $point [expr {$column - 1}]]}]
        }
        lappend row 0.0 0.0 0.0
        lappend matrix $row
    }
    set rhs [concat $values {0.0 0.0 0.0}]

    set solution [solve $matrix $rhs]
    return [dict create points $xy \
        weights [lrange $solution 0 [expr {$n - 1}]] \
        affine [lrange $solution $n end]]
}

proc ::blankfill::calibrate::tps_eval {model x y} {
    foreach key {points weights affine} {
        if {[catch {dict exists $model $key} found] || !$found} {
            error "spline model has no $key"
        }
    }
    number $x "spline x"
    number $y "spline y"
    lassign [dict get $model affine] a0 a1 a2
    set sum [expr {$a0 + $a1 * $x + $a2 * $y}]
    foreach point [dict get $model points] weight [dict get $model weights] {
        lassign $point px py
        set sum [expr {$sum + $weight * [kernel [expr {$x - $px}] [expr {$y - $py}]]}]
    }
    return $sum
}

# leave-one-out errors
proc ::blankfill::calibrate::loo {xy values} {
    tps_fit $xy $values
    set errors {}
    set n [llength $xy]
    for {set k 0} {$k < $n} {incr k} {
        set rest [lreplace $xy $k $k]
        set others [lreplace $values $k $k]
        lassign [lindex $xy $k] x y

        # Fall back to the mean when the rest cannot carry a plane (three points, or the rest on one line).
        if {[llength $rest] < 3 || ![planar $rest]} {
            set sum 0.0
            foreach value $others {
                set sum [expr {$sum + $value}]
            }
            set guess [expr {$sum / [llength $others]}]
        } else {
            set guess [tps_eval [tps_fit $rest $others] $x $y]
        }
        lappend errors [expr {abs([lindex $values $k] - $guess)}]
    }
    return $errors
}

# point choice
proc ::blankfill::calibrate::first_round {ni nj} {
    foreach {value what} [list $ni "transition count" $nj "load count"] {
        count $value $what
        if {$value < 2} {
            error "$what must be at least 2, got $value"
        }
    }
    set last_i [expr {$ni - 1}]
    set last_j [expr {$nj - 1}]
    set chosen {}
    foreach point [list {0 0} [list 0 $last_j] [list $last_i 0] [list $last_i $last_j] \
            [list [expr {$ni / 2}] [expr {$nj / 2}]]] {
        if {$point ni $chosen} {
            lappend chosen $point
        }
    }
    return $chosen
}

proc ::blankfill::calibrate::rank {candidates estimates} {
    if {[catch {llength $candidates}] || [catch {llength $estimates}]
            || [llength $candidates] != [llength $estimates]} {
        error "candidates and estimates must be lists of equal length"
    }
    set rows {}
    foreach candidate $candidates estimate $estimates {
        if {[catch {llength $candidate} size] || $size != 2} {
            error "candidate is not an {i j} pair: '$candidate'"
        }
        lassign $candidate i j
        count $i "candidate index"
        count $j "candidate index"
        number $estimate "estimate of {$i $j}"
        lappend rows [list $i $j $estimate]
    }

    # Sort by load index first and estimate last, because lsort is stable and the last sort decides.
    set rows [lsort -integer -index 1 $rows]
    set rows [lsort -integer -index 0 $rows]
    set rows [lsort -real -decreasing -index 2 $rows]
    set order {}
    foreach row $rows {
        lappend order [lrange $row 0 1]
    }
    return $order
}

proc ::blankfill::calibrate::next_point {candidates estimates} {
    set order [rank $candidates $estimates]
    if {[llength $order] == 0} {
        error "no candidate points left"
    }
    return [lindex $order 0]
}

proc ::blankfill::calibrate::next_candidates {grid_points tried failed estimates} {
    if {[catch {llength $grid_points}] || [catch {llength $estimates}]
            || [llength $grid_points] != [llength $estimates]} {
        error "grid points and estimates must be lists of equal length"
    }
    set skip {}
    foreach point [concat $tried $failed] {
        if {[catch {llength $point} size] || $size != 2} {
            error "tried or failed point is not an {i j} pair: '$point'"
        }
        dict set skip [list {*}$point] 1
    }
    set candidates {}
    set kept {}
    foreach point $grid_points estimate $estimates {
        if {[catch {llength $point} size] || $size != 2} {
            error "grid point is not an {i j} pair: '$point'"
        }
        if {[dict exists $skip [list {*}$point]]} {
            continue
        }
        lappend candidates $point
        lappend kept $estimate
    }
    return [rank $candidates $kept]
}

# point budget and stop rule
proc ::blankfill::calibrate::admit {used} {
    variable limit
    count $used "calibration points used"
    if {$used >= $limit} {
        error "calibration limit of $limit points reached"
    }
    return [expr {$used + 1}]
}

# Whether calibration of a group edge stops
#   estimates  error estimates of the kit grid entries not simulated yet
proc ::blankfill::calibrate::stop {estimates used} {
    variable limit
    variable minimum
    variable threshold
    count $used "calibration points used"
    numbers $estimates "error estimates"
    if {$used >= $limit} {
        return 1
    }
    if {$used < $minimum} {
        return 0
    }
    foreach estimate $estimates {
        if {$estimate > $threshold} {
            return 0
        }
    }
    return 1
}

# arc parameter fit
proc ::blankfill::calibrate::measure {predict_cmd parameters point} {
    set result [{*}$predict_cmd $parameters $point]
    foreach key {delay slew} {
        if {[catch {dict get $result $key} value]} {
            error "prediction at $point has no $key: '$result'"
        }
        number $value "predicted $key"
    }
    return $result
}

proc ::blankfill::calibrate::physical {scaled} {
    lassign $scaled kappa dv cp
    return [list $kappa [expr {$dv * 0.01}] [expr {$cp * 1e-15}]]
}

proc ::blankfill::calibrate::arc_residuals {predict_cmd points direct scaled} {
    set parameters [physical $scaled]
    set residuals {}
    foreach point $points measured $direct {
        set predicted [measure $predict_cmd $parameters $point]
        foreach key {delay slew} {
            lappend residuals [residual [dict get $measured $key] [dict get $predicted $key]]
        }
    }
    return $residuals
}

proc ::blankfill::calibrate::fit_arc {predict_cmd points direct {start {1.0 0.0 0.0}}} {
    if {[catch {llength $points}] || [catch {llength $direct}]} {
        error "points and direct values must be lists"
    }
    if {[llength $points] == 0} {
        error "no calibration points to fit"
    }
    if {[llength $points] != [llength $direct]} {
        error "[llength $points] points but [llength $direct] direct results"
    }
    set smallest Inf
    foreach point $points measured $direct {
        foreach key {transition load} {
            if {[catch {dict get $point $key} value]} {
                error "calibration point has no $key: '$point'"
            }
            number $value "point $key"
        }
        if {[dict get $point load] < 0.0} {
            error "calibration point has a negative load: '$point'"
        }
        set smallest [expr {min($smallest, [dict get $point load])}]
        foreach key {delay slew} {
            if {[catch {dict get $measured $key} value]} {
                error "direct result has no $key: '$measured'"
            }
            number $value "direct $key"
        }
    }
    numbers $start "start parameters"
    if {[llength $start] != 3} {
        error "start must be {kappa dV Cp}, got '$start'"
    }

    # Scale dV to 10 mV and Cp to fF, and difference by at least 0.001, 0.1 mV and 0.01 fF.
    # A smaller step would drown in the integration noise of a real predictor.
    lassign $start kappa dv cp
    set scaled [list $kappa [expr {$dv / 0.01}] [expr {$cp / 1e-15}]]
    set lower [list 0.2 -30.0 [expr {-$smallest / 1e-15}]]
    set upper [list 5.0 30.0 50.0]
    set clamped {}
    foreach value $scaled low $lower high $upper {
        lappend clamped [expr {min($high, max($low, $value))}]
    }

    set command [list ::blankfill::calibrate::arc_residuals $predict_cmd $points $direct]
    set result [::blankfill::lm::fit $command $clamped -lower $lower -upper $upper \
        -step 1e-3 -floor {1e-3 1e-2 1e-2}]
    set best [dict get $result params]

    # residuals at the fitted parameters
    set residuals [arc_residuals $predict_cmd $points $direct $best]
    set delays {}
    set slews {}
    set worst 0.0
    foreach {delay slew} $residuals {
        lappend delays $delay
        lappend slews $slew
        set worst [expr {max($worst, abs($delay), abs($slew))}]
    }
    lassign [physical $best] kappa dv cp
    return [dict create kappa $kappa dV $dv Cp $cp physics_residual $worst \
        delay_residuals $delays slew_residuals $slews \
        status [dict get $result status] iterations [dict get $result iterations]]
}

# Reasons why the device fit no longer explains a group edge
proc ::blankfill::calibrate::model_miss {kappa dV physics} {
    number $kappa "kappa"
    number $dV "dV"
    number $physics "physics residual"
    set reasons {}
    if {$kappa < 2.0 / 3.0 || $kappa > 1.5} {
        lappend reasons [format "kappa %.4g outside 2/3 to 3/2" $kappa]
    }
    if {abs($dV) > 0.050} {
        lappend reasons [format "abs(dV) %.4g mV above 50 mV" [expr {abs($dV) * 1e3}]]
    }
    if {$physics > 4.0} {
        lappend reasons [format "physics residual %.4g above 4 tolerance units" $physics]
    }
    return $reasons
}

# Trust of a group edge at the stop
# A model miss is left out whatever verification shows. Otherwise the edge is trusted
# when no kit grid entry is flagged, and partly trusted when some are.
#   flagged  kit grid entries whose error estimate exceeds 1
proc ::blankfill::calibrate::trust {kappa dV physics flagged} {
    set reasons [model_miss $kappa $dV $physics]
    count $flagged "flagged entries"
    if {[llength $reasons]} {
        set level "model miss"
    } elseif {$flagged} {
        set level "partly trusted"
    } else {
        set level trusted
    }
    return [dict create level $level model_miss [expr {[llength $reasons] > 0}] reasons $reasons flagged $flagged]
}

# Tie band of a point, from the slowest side state's delay
# The band is widened to 50 mV of threshold on the input ramp, so that a near-zero
# slowest delay still ties the states that a small threshold error could reorder.
proc ::blankfill::calibrate::tie_band {slowest ramp vdd} {
    return [expr {max(0.10 * abs($slowest), 0.05 / $vdd * $ramp)}]
}

# Weight of a side state in the slew rule, d behind the slowest in a band b
# A state counts fully within one band, with its slew scaled down between one and two
# bands, and not at all beyond two, so the written slew has no step where a state
# crosses a band's edge.
proc ::blankfill::calibrate::slew_weight {behind band} {
    number $behind "delay behind the slowest"
    number $band "tie band"
    if {$behind < 0.0} {
        error "a side state can't be faster than the slowest by a negative delay, got $behind"
    }
    if {$band <= 0.0} {
        return [expr {$behind == 0.0 ? 1.0 : 0.0}]
    }
    return [expr {min(1.0, max(0.0, 2.0 - $behind / $band))}]
}

# Slew-rule weight of every side state, in the order of the delays
proc ::blankfill::calibrate::weights {delays ramp vdd} {
    numbers $delays "side state delays"
    number $ramp "ramp"
    number $vdd "vdd"
    if {[llength $delays] == 0} {
        error "no side state delays"
    }
    if {$vdd <= 0.0} {
        error "vdd must be positive, got $vdd"
    }
    if {$ramp < 0.0} {
        error "ramp must not be negative, got $ramp"
    }
    set slowest [::tcl::mathfunc::max {*}$delays]
    set band [tie_band $slowest $ramp $vdd]
    return [lmap delay $delays {slew_weight [expr {$slowest - $delay}] $band}]
}

# Side states within two tie bands of the slowest, the ones the slew rule counts
proc ::blankfill::calibrate::tied {delays ramp vdd} {
    set indices {}
    set index 0
    foreach weight [weights $delays $ramp $vdd] {
        if {$weight > 0.0} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

# Delay and slew of one point from the directly simulated side states
# The delay is the slowest state's, and the slew the largest weighted slew w S over
# the states, the same rule that builds the predicted table.
#   figures  {state {delay D slew S}} of each simulated state
#   ramp     full swing time of the input, for the tie band
proc ::blankfill::calibrate::combine {figures ramp vdd} {
    if {![llength $figures]} {
        error "no simulated side state to combine"
    }
    set states {}
    set delays {}
    set slews {}
    foreach item $figures {
        if {[llength $item] != 2} {
            error "simulated state is not {state figures}: '$item'"
        }
        lassign $item state result
        foreach key {delay slew} {
            if {![dict exists $result $key]} {
                error "simulated state $state has no $key"
            }
            number [dict get $result $key] "simulated $key"
        }
        lappend states $state
        lappend delays [dict get $result delay]
        lappend slews [dict get $result slew]
    }
    lassign [weighted $delays $slews [weights $delays $ramp $vdd]] slowest widest slew
    return [dict create delay [lindex $delays $slowest] slew $slew \
        delay_state [lindex $states $slowest] slew_state [lindex $states $widest]]
}

# Positions of the slowest state and of the largest weighted slew, and that slew
# Ties go to the earlier position, so the pick does not depend on the order of equal states.
proc ::blankfill::calibrate::weighted {delays slews weights} {
    set slowest 0
    set widest 0
    set largest -Inf
    foreach delay $delays slew $slews weight $weights position [::blankfill::util::range [llength $delays]] {
        if {$delay > [lindex $delays $slowest]} {
            set slowest $position
        }
        set value [expr {$weight == 1.0 ? $slew : $weight * $slew}]
        if {$value > $largest} {
            set largest $value
            set widest $position
        }
    }
    return [list $slowest $widest $largest]
}

# Full swing time of the input ramp at one transition index
proc ::blankfill::calibrate::ramp {library transition} {
    return [expr {$transition * [dict get $library derate] / ([dict get $library upper] - [dict get $library lower])}]
}

# table interpolation
proc ::blankfill::calibrate::axis_check {axis what} {
    numbers $axis $what
    if {[llength $axis] == 0} {
        error "$what is empty"
    }
    for {set k 1} {$k < [llength $axis]} {incr k} {
        if {[lindex $axis $k] <= [lindex $axis [expr {$k - 1}]]} {
            error "$what is not strictly increasing: $axis"
        }
    }
}

# locate the interval and fraction, extrapolating from the end intervals
proc ::blankfill::calibrate::locate {axis value} {
    set n [llength $axis]
    if {$n == 1} {
        return {0 0.0}
    }
    set k 0
    while {$k < $n - 2 && $value > [lindex $axis [expr {$k + 1}]]} {
        incr k
    }
    set low [lindex $axis $k]
    set high [lindex $axis [expr {$k + 1}]]
    return [list $k [expr {($value - $low) / ($high - $low)}]]
}

proc ::blankfill::calibrate::bilinear {index_1 index_2 values x y} {
    axis_check $index_1 "index_1"
    axis_check $index_2 "index_2"
    number $x "x"
    number $y "y"
    if {[catch {llength $values}] || [llength $values] != [llength $index_1]} {
        error "table needs [llength $index_1] rows"
    }
    foreach row $values {
        numbers $row "table row"
        if {[llength $row] != [llength $index_2]} {
            error "table row has [llength $row] values, index_2 has [llength $index_2]"
        }
    }
    lassign [locate $index_1 $x] i s
    lassign [locate $index_2 $y] j t
    set i1 [expr {min($i + 1, [llength $index_1] - 1)}]
    set j1 [expr {min($j + 1, [llength $index_2] - 1)}]
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i $j1]
    set v10 [lindex $values $i1 $j]
    set v11 [lindex $values $i1 $j1]
    return [expr {(1 - $s) * (1 - $t) * $v00 + (1 - $s) * $t * $v01
        + $s * (1 - $t) * $v10 + $s * $t * $v11}]
}

# grid refinement
proc ::blankfill::calibrate::sample {cache_name eval_cmd x y} {
    upvar 1 $cache_name cache
    set key [list $x $y]
    if {![dict exists $cache $key]} {
        set result [{*}$eval_cmd $x $y]
        numbers $result "evaluation at ($x, $y)"
        if {[llength $result] == 0} {
            error "evaluation at ($x, $y) returned no values"
        }
        if {[dict exists $cache width] && [llength $result] != [dict get $cache width]} {
            error "evaluation at ($x, $y) returned [llength $result] values, expected [dict get $cache width]"
        }
        dict set cache width [llength $result]
        dict set cache $key $result
    }
    return [dict get $cache $key]
}

# worst chord excess of each interval along one axis, in units of its bound
proc ::blankfill::calibrate::chord_misses {cache_name eval_cmd axis across swap} {
    upvar 1 $cache_name cache
    set misses {}
    for {set k 0} {$k < [llength $axis] - 1} {incr k} {
        set low [lindex $axis $k]
        set high [lindex $axis [expr {$k + 1}]]
        set middle [expr {0.5 * ($low + $high)}]
        set worst 0.0
        foreach other $across {
            set results {}
            foreach along [list $low $high $middle] {
                if {$swap} {
                    lappend results [sample cache $eval_cmd $other $along]
                } else {
                    lappend results [sample cache $eval_cmd $along $other]
                }
            }
            lassign $results ends_low ends_high centre
            foreach v0 $ends_low v1 $ends_high value $centre {
                set bound [expr {max(0.01 * abs($value), 0.4e-12)}]
                set excess [expr {abs($value - 0.5 * ($v0 + $v1)) / $bound}]
                set worst [expr {max($worst, $excess)}]
            }
        }
        if {$worst > 1.0} {
            lappend misses [list $middle $worst]
        }
    }
    return [lsort -real -decreasing -index 1 $misses]
}

# Add interval centres to each axis where bilinear interpolation misses 1 % or 0.4 ps
# An axis grows to at most limit index values in all; a table that still misses, or
# whose largest excess stalls, is short.
# grow_cmd, when given, is called with the axis and its new values after it grows, and
# every value is then asked for again, because the table behind eval_cmd has changed.
proc ::blankfill::calibrate::refine {index_1 index_2 eval_cmd {limit 24} {grow_cmd {}}} {
    axis_check $index_1 "index_1"
    axis_check $index_2 "index_2"
    count $limit "refinement limit"
    set cache {}
    set added {1 0 2 0}
    set short 0
    set stalled 0
    set history {}
    while 1 {
        set misses [dict create \
            1 [chord_misses cache $eval_cmd $index_1 $index_2 0] \
            2 [chord_misses cache $eval_cmd $index_2 $index_1 1]]
        if {[llength [dict get $misses 1]] == 0 && [llength [dict get $misses 2]] == 0} {
            break
        }

        # Stop as short once three passes have left the largest excess above half of what
        # it was, because halving an interval quarters a smooth table's chord error and
        # halves a kink's, while a step in the table never shrinks.
        set worst 0.0
        foreach axis {1 2} {
            foreach miss [dict get $misses $axis] {
                set worst [expr {max($worst, [lindex $miss 1])}]
            }
        }
        lappend history $worst
        if {[llength $history] >= 4 && $worst >= 0.5 * [lindex $history end-3]} {
            set short 1
            set stalled 1
            break
        }

        # add the worst midpoints each axis still has room for
        set grew 0
        foreach axis {1 2} {
            set room [expr {$limit - [llength [set index_$axis]]}]
            set chosen [lrange [dict get $misses $axis] 0 [expr {$room - 1}]]
            if {[llength $chosen] == 0} {
                continue
            }
            set values [set index_$axis]
            foreach miss $chosen {
                lappend values [lindex $miss 0]
            }
            set index_$axis [lsort -real $values]
            dict incr added $axis [llength $chosen]
            set grew 1
            if {$grow_cmd ne ""} {
                {*}$grow_cmd $axis [set index_$axis]
                set cache {}
            }
        }
        if {!$grew} {
            set short 1
            break
        }
    }
    return [dict create index_1 $index_1 index_2 $index_2 \
        added_1 [dict get $added 1] added_2 [dict get $added 2] short $short stalled $stalled]
}

# cubic splines along one axis

# Slopes at the nodes of a not-a-knot cubic spline
# Not-a-knot ends follow a curving table to its last node, where a natural end
# would force the curvature to zero and get the end slope wrong.
proc ::blankfill::calibrate::spline_slopes {xs ys} {
    axis_check $xs "spline nodes"
    numbers $ys "spline values"
    set n [llength $xs]
    if {[llength $ys] != $n} {
        error "spline has [llength $xs] nodes and [llength $ys] values"
    }
    if {$n < 2} {
        error "spline needs at least 2 nodes, got $n"
    }
    set h {}
    set d {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set step [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        lappend h $step
        lappend d [expr {([lindex $ys $i+1] - [lindex $ys $i]) / $step}]
    }

    # take a straight line through two nodes and the parabola through three
    if {$n == 2} {
        return [list [lindex $d 0] [lindex $d 0]]
    }
    if {$n == 3} {
        lassign $h h0 h1
        lassign $d d0 d1
        set curve [expr {($d1 - $d0) / ($h0 + $h1)}]
        return [list [expr {$d0 - $curve * $h0}] [expr {($d0 * $h1 + $d1 * $h0) / ($h0 + $h1)}] [expr {$d1 + $curve * $h1}]]
    }

    # solve for the slopes, the end rows from the not-a-knot condition
    set zero [lrepeat $n 0.0]
    set matrix {}
    set rhs {}
    lassign $h h0 h1
    lassign $d d0 d1
    set row $zero
    lset row 0 $h1
    lset row 1 [expr {$h0 + $h1}]
    lappend matrix $row
    lappend rhs [expr {(($h0 + 2.0 * ($h0 + $h1)) * $h1 * $d0 + $h0 * $h0 * $d1) / ($h0 + $h1)}]
    for {set i 1} {$i < $n - 1} {incr i} {
        set left [lindex $h $i-1]
        set right [lindex $h $i]
        set row $zero
        lset row $i-1 $right
        lset row $i [expr {2.0 * ($left + $right)}]
        lset row $i+1 $left
        lappend matrix $row
        lappend rhs [expr {3.0 * ($right * [lindex $d $i-1] + $left * [lindex $d $i])}]
    }
    set hb [lindex $h end-1]
    set ha [lindex $h end]
    set db [lindex $d end-1]
    set da [lindex $d end]
    set row $zero
    lset row end-1 [expr {$ha + $hb}]
    lset row end $hb
    lappend matrix $row
    lappend rhs [expr {($ha * $ha * $db + (2.0 * ($hb + $ha) + $ha) * $hb * $da) / ($hb + $ha)}]
    return [solve $matrix $rhs]
}

# Value of the spline with those slopes at any x, cubic on the end segments beyond the nodes
proc ::blankfill::calibrate::spline_at {xs ys slopes x} {
    number $x "spline x"
    lassign [locate $xs $x] k s
    set h [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    set m0 [expr {[lindex $slopes $k] * $h}]
    set m1 [expr {[lindex $slopes $k+1] * $h}]
    set s2 [expr {$s * $s}]
    set s3 [expr {$s2 * $s}]
    return [expr {(2.0 * $s3 - 3.0 * $s2 + 1.0) * $y0 + ($s3 - 2.0 * $s2 + $s) * $m0
                  + (3.0 * $s2 - 2.0 * $s3) * $y1 + ($s3 - $s2) * $m1}]
}

# Second derivatives at the nodes of a spline with those slopes
proc ::blankfill::calibrate::spline_curvatures {xs ys slopes} {
    set n [llength $xs]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set k [expr {$i < $n - 1 ? $i : $i - 1}]
        set h [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
        set y0 [lindex $ys $k]
        set y1 [lindex $ys $k+1]
        set m0 [expr {[lindex $slopes $k] * $h}]
        set m1 [expr {[lindex $slopes $k+1] * $h}]
        if {$i < $n - 1} {
            lappend result [expr {(6.0 * ($y1 - $y0) - 4.0 * $m0 - 2.0 * $m1) / ($h * $h)}]
        } else {
            lappend result [expr {(6.0 * ($y0 - $y1) + 2.0 * $m0 + 4.0 * $m1) / ($h * $h)}]
        }
    }
    return $result
}

# sensitivity model of one table entry

# Value of one entry at the arc parameters
# Scaling every current by kappa scales time, so a prediction at (kappa, T, C) is the
# one at (1, kappa T, C) divided by kappa, and Cp adds to the load. The entry is
# expanded about the origin where its raw value was predicted: to second order in
# ln(kappa) along the logarithm of the transition, to first order in dV, and in Cp by
# the parabola through predictions at steps 0, s and 2 s of added load (a straight line
# where no third prediction was made). The division by kappa is kept exact.
#   entry   {raw d/dlnT d2/dlnT2 secant-by-Cp d/ddV ?second-difference-by-Cp step?} of one
#           quantity, at the origin
#   origin  {kappa dV Cp} of the raw prediction
#   params  {kappa dV Cp}
proc ::blankfill::calibrate::entry_value {entry origin params} {
    lassign $entry raw slope_x curve_x slope_c slope_v curve_c step
    if {$curve_c eq ""} {
        set curve_c 0.0
        set step 0.0
    }
    lassign $origin kappa0 dv0 cp0
    lassign $params kappa dv cp
    set u [expr {log($kappa / $kappa0)}]
    set x [expr {$cp - $cp0}]
    return [expr {$kappa0 * ($raw + $slope_x * $u + 0.5 * $curve_x * $u * $u
                             + $slope_c * $x + 0.5 * $curve_c * $x * ($x - $step) + $slope_v * ($dv - $dv0)) / $kappa}]
}

# Derivatives of one entry's value by kappa, dV and Cp at some parameters
proc ::blankfill::calibrate::entry_sensitivity {entry origin params} {
    lassign $entry raw slope_x curve_x slope_c slope_v curve_c step
    if {$curve_c eq ""} {
        set curve_c 0.0
        set step 0.0
    }
    lassign $origin kappa0 dv0 cp0
    set kappa [lindex $params 0]
    set x [expr {[lindex $params 2] - $cp0}]
    set u [expr {log($kappa / $kappa0)}]
    set value [entry_value $entry $origin $params]
    return [list [expr {($kappa0 * ($slope_x + $curve_x * $u) / $kappa - $value) / $kappa}] \
        [expr {$kappa0 * $slope_v / $kappa}] [expr {$kappa0 * ($slope_c + 0.5 * $curve_c * (2.0 * $x - $step)) / $kappa}]]
}

# Reasons why the linear model of a table can't stand in for a prediction at some parameters
# The model holds kappa within a factor of exp(0.2) of its origin, dV within 25 mV and
# Cp within two of the grid's first load intervals. Past that the table is predicted
# again at the parameters.
#   cp_range  the grid's first load interval
proc ::blankfill::calibrate::model_range {origin params cp_range} {
    numbers $origin "origin"
    numbers $params "parameters"
    number $cp_range "Cp range"
    if {[llength $origin] != 3 || [llength $params] != 3} {
        error "origin and parameters must be {kappa dV Cp}, got '$origin' and '$params'"
    }
    lassign $origin kappa0 dv0 cp0
    lassign $params kappa dv cp
    if {$kappa <= 0.0 || $kappa0 <= 0.0} {
        error "kappa must be positive, got $kappa0 and $kappa"
    }
    set reasons {}
    if {abs(log($kappa / $kappa0)) > 0.2} {
        lappend reasons [format "kappa %.4g is more than a factor of exp(0.2) from %.4g" $kappa $kappa0]
    }
    if {abs($dv - $dv0) > 0.025} {
        lappend reasons [format "dV %.1f mV is more than 25 mV from %.1f mV" [expr {1e3 * $dv}] [expr {1e3 * $dv0}]]
    }
    if {abs($cp - $cp0) > 2.0 * $cp_range} {
        lappend reasons [format "Cp %.3g fF is more than two first load intervals (%.3g fF) from %.3g fF" \
            [expr {1e15 * $cp}] [expr {2e15 * $cp_range}] [expr {1e15 * $cp0}]]
    }
    return $reasons
}

# Value written back from a residual in tolerance units
# The tolerance belongs to the corrected value itself, so both branches of
# max(5 %, 2 ps) are tried and the consistent one is kept.
proc ::blankfill::calibrate::corrected {predicted residual} {
    set flat [expr {$predicted + $residual * 2e-12}]
    if {0.05 * abs($flat) <= 2e-12} {
        return $flat
    }
    foreach sign {1 -1} {
        set denominator [expr {1.0 - $sign * 0.05 * $residual}]
        if {$denominator <= 0} {
            continue
        }
        set value [expr {$predicted / $denominator}]
        if {$value * $sign > 0 && 0.05 * abs($value) >= 2e-12} {
            return $value
        }
    }
    return $flat
}

# Calibrated delay and slew at one grid point: model value and residual surface
proc ::blankfill::calibrate::calibrated {work transition load} {
    set ::blankfill::predict::current [dict get $work name]
    set values [::blankfill::predict::model_value $work [dict get $work params] $transition $load]
    set x [expr {log($transition)}]
    set y [expr {log($load)}]
    set delay [corrected [dict get $values delay] [tps_eval [dict get $work surface_delay] $x $y]]
    set slew [corrected [dict get $values slew] [tps_eval [dict get $work surface_slew] $x $y]]
    return [list $delay $slew]
}

# Calibrated values anywhere on a grid line, for the refinement's interval centres
# A point on the grid is calibrated directly; a point between grid values on one axis
# is read from a spline of the calibrated values along that axis, so no candidate
# centre needs a prediction of its own.
proc ::blankfill::calibrate::refine_value {work transition load} {
    namespace upvar ::blankfill::predict tables tables
    set name [dict get $work name]
    lassign [::blankfill::predict::table_axes $work] transitions loads
    set on_1 [expr {[lsearch -exact -real $transitions $transition] >= 0}]
    set on_2 [expr {[lsearch -exact -real $loads $load] >= 0}]
    if {$on_1 && $on_2} {
        return [calibrated $work $transition $load]
    }
    if {!$on_1 && !$on_2} {
        error "refinement asked for $transition, $load, which lies on no grid line"
    }
    set axis [expr {$on_2 ? 1 : 2}]
    set fixed [expr {$on_2 ? $load : $transition}]
    set at [expr {$on_2 ? $transition : $load}]
    set key [list calibrated $axis $fixed]
    if {![dict exists $tables($name) lines $key]} {
        set values [lindex [::blankfill::predict::table_axes $work] $axis-1]
        set logs [lmap value $values {expr {log($value)}}]
        set delays {}
        set slews {}
        foreach value $values {
            lassign [expr {$axis == 1 ? [calibrated $work $value $fixed] : [calibrated $work $fixed $value]}] delay slew
            lappend delays $delay
            lappend slews $slew
        }
        dict set tables($name) lines $key [list $logs $delays [spline_slopes $logs $delays] \
            $slews [spline_slopes $logs $slews]]
    }
    lassign [dict get $tables($name) lines $key] logs delays delay_slopes slews slew_slopes
    set x [expr {log($at)}]
    return [list [spline_at $logs $delays $delay_slopes $x] \
        [spline_at $logs $slews $slew_slopes $x]]
}

# Fit kappa, dV and Cp of one group edge on the sensitivity model
# The table is predicted again at the fitted parameters when they leave the linear
# model's range about its origin, at most twice in one fit.
proc ::blankfill::calibrate::fit_edge {work used direct} {
    set grid [dict get $work grid]
    set points [lmap key $used {
        lassign $key i j
        dict create transition [lindex [dict get $grid transitions] $i] load [lindex [dict get $grid loads] $j]
    }]
    set targets [lmap key $used {dict get $direct $key}]
    set params [dict get $work params]
    set again 0
    while 1 {
        set fitted [fit_arc [list ::blankfill::predict::model_point $work] $points $targets $params]
        set params [list [dict get $fitted kappa] [dict get $fitted dV] [dict get $fitted Cp]]
        set reasons [model_range [::blankfill::predict::table_origin $work] $params [cp_range $grid]]
        if {$again >= 2 || ![llength $reasons]} {
            break
        }
        incr again
        dict incr work recomputed
        ::blankfill::util::log [format "calibrate %s: table predicted again at kappa %.3f dV %.1f mV Cp %.2f fF, because %s" \
            [dict get $work name] [lindex $params 0] [expr {1e3 * [lindex $params 1]}] [expr {1e15 * [lindex $params 2]}] \
            [join $reasons {, }]]
        ::blankfill::predict::table_fill $work $params
    }
    dict set work params $params
    return $work
}

# First load interval of a grid, the unit of Cp's model range
proc ::blankfill::calibrate::cp_range {grid} {
    set loads [dict get $grid loads]
    return [expr {[lindex $loads 1] - [lindex $loads 0]}]
}

# Every {i j} of a grid
proc ::blankfill::calibrate::all_points {grid} {
    set points {}
    foreach i [::blankfill::util::range [llength [dict get $grid transitions]]] {
        foreach j [::blankfill::util::range [llength [dict get $grid loads]]] {
            lappend points [list $i $j]
        }
    }
    return $points
}

proc ::blankfill::calibrate::plane {grid key} {
    lassign $key i j
    return [list [expr {log([lindex [dict get $grid transitions] $i])}] [expr {log([lindex [dict get $grid loads] $j])}]]
}

# Residuals of delay and slew at the calibration points and their Jacobian by the arc parameters
proc ::blankfill::calibrate::residuals {work used direct} {
    set grid [dict get $work grid]
    set params [dict get $work params]
    set origin [::blankfill::predict::table_origin $work]
    set delay {}
    set slew {}
    set jacobian {}
    foreach key $used {
        lassign $key i j
        set transition [lindex [dict get $grid transitions] $i]
        set load [lindex [dict get $grid loads] $j]
        set measured [dict get $direct $key]
        foreach kind {delay slew} entry [::blankfill::predict::model_entries $work $transition $load] {
            set value [entry_value $entry $origin $params]
            lappend $kind [residual [dict get $measured $kind] $value]
            set tolerance [tolerance [dict get $measured $kind]]
            lappend jacobian [lmap slope [entry_sensitivity $entry $origin $params] {
                expr {-$slope / $tolerance}
            }]
        }
    }
    return [list $delay $slew $jacobian]
}

# Simulate grid points of several group edges in one deck
# requests: list of {work_index key state_index}
proc ::blankfill::calibrate::simulate {context label requests works} {
    set library [dict get $context library]
    set grid [dict get $context grid]
    set points {}
    foreach request $requests {
        lassign $request index key state
        set work [lindex $works $index]
        lassign $key i j
        lappend points [dict create arc [::blankfill::logic::arc [dict get $work group] [lindex [dict get $work states] $state] [dict get $work edge]] \
            transition [lindex [dict get $grid transitions] $i] load [lindex [dict get $grid loads] $j]]
    }
    if {![llength $points]} {
        return {}
    }
    set unit [expr {[dict exists $context unit] ? [dict get $context unit] : [dict get $context cell cell]}]
    return [::blankfill::verify::simulate "$unit-$label" [dict get $context cell] $library \
        [dict get $library process] [dict get $library temp] [dict get $context on_current] $points]
}

# Calibrate every group edge of a cell in rounds
#   mode  normal; coverage to go on to the point limit one point a round and keep a
#         snapshot of every round from the fifth point, for the coverage table; or fixed
#         to take each group edge's parameters, points, standard errors and trust from
#         its key fixed, simulate the points once and fit nothing
proc ::blankfill::calibrate::rounds {context works {mode normal}} {
    set grid [dict get $context grid]
    set all_points [all_points $grid]

    # predict the kit grid and start every group edge on the first round
    set first [first_round [llength [dict get $grid transitions]] [llength [dict get $grid loads]]]
    set active {}
    for {set index 0} {$index < [llength $works]} {incr index} {
        set work [lindex $works $index]
        dict set work used {}
        dict set work failed {}
        dict set work direct [dict create]
        dict set work wanted $first
        dict set work params {1.0 0.0 0.0}
        dict set work recomputed 0
        dict set work terms [expr {$mode eq "coverage" ? "all" : "estimator"}]

        # Hold the parameters and points of an earlier run where asked, so that a changed
        # predictor is judged without a fit that could absorb the change.
        if {$mode eq "fixed"} {
            if {![dict exists $work fixed]} {
                error "[dict get $work name] has no earlier parameters to hold"
            }
            dict set work params [dict get $work fixed params]
            dict set work wanted [dict get $work fixed used]
        }
        ::blankfill::predict::table_fill $work [dict get $work params]
        lset works $index $work
        lappend active $index
    }

    set round 0
    while {[llength $active]} {
        incr round

        # simulate the wanted points of every active group edge and its states within two bands
        set requests {}
        foreach index $active {
            set work [lindex $works $index]
            foreach key [dict get $work wanted] {
                foreach state [tied_states $work $key] {
                    lappend requests [list $index $key $state]
                }
            }
        }
        ::blankfill::util::log "calibrate [dict get $context cell cell]: round $round, [llength $requests] transients"
        set results [simulate $context calibrate-r$round $requests $works]

        # combine the simulated states of each point
        set found [dict create]
        foreach request $requests result $results {
            lassign $request index key state
            if {[lindex $result 0] eq "failed"} {
                dict lappend found $index [list $key failed [lindex $result 1]]
                continue
            }
            dict lappend found $index [list $key ok $result $state]
        }
        set still {}
        foreach index $active {
            set work [lindex $works $index]
            set merged [dict create]
            foreach entry [expr {[dict exists $found $index] ? [dict get $found $index] : {}}] {
                lassign $entry key status result state
                if {$status eq "failed"} {
                    dict set merged $key failed
                    ::blankfill::util::log "calibrate [dict get $work name]: point $key failed: $result"
                    continue
                }
                if {[dict exists $merged $key] && [dict get $merged $key] eq "failed"} {
                    continue
                }
                dict lappend merged $key [list $state $result]
            }
            dict for {key figures} $merged {
                if {$figures eq "failed"} {
                    dict lappend work failed $key
                } else {
                    lassign $key i j
                    set ramp [ramp [dict get $context library] [lindex [dict get $grid transitions] $i]]
                    dict set work direct $key [combine $figures $ramp [dict get $context library vdd]]
                    dict set work used [linsert [dict get $work used] end $key]
                }
            }
            dict set work wanted {}

            # take another candidate where a first-round point failed
            set used [dict get $work used]
            if {[llength $used] < [minimum]} {
                set candidates [next_candidates $all_points $used [dict get $work failed] \
                    [lrepeat [llength $all_points] 0.0]]
                if {![llength $candidates]} {
                    error "[dict get $work name]: no grid point left to calibrate on"
                }
                dict set work wanted [list [lindex $candidates 0]]
                lset works $index $work
                lappend still $index
                continue
            }

            # fit the arc parameters, the residual surfaces and the parameters' errors
            if {$mode eq "fixed"} {
                set work [surfaces $work $used]
                dict set work trust [dict get $work fixed trust]
                dict set work done 1
                lset works $index $work
                continue
            }
            set work [surfaces [fit_edge $work $used [dict get $work direct]] $used]
            set estimates [::blankfill::trust::kit_estimates $work]
            set stopping [expr {$mode eq "coverage" ? [llength $used] >= [limit] : [stop [::blankfill::trust::open_estimates $work $estimates] [llength $used]]}]

            # Before stopping, predict the table at the fitted parameters themselves, so
            # that the surfaces and the estimates hold no linearisation error.
            if {($stopping || $mode eq "coverage") && [::blankfill::predict::table_origin $work] ne [dict get $work params]} {
                ::blankfill::util::log "calibrate [dict get $work name]: table predicted at the fitted parameters"
                ::blankfill::predict::table_fill $work [dict get $work params]
                set work [surfaces $work $used]
                set estimates [::blankfill::trust::kit_estimates $work]
                if {$mode ne "coverage"} {
                    set stopping [stop [::blankfill::trust::open_estimates $work $estimates] [llength $used]]
                }
            }
            if {$mode eq "coverage"} {
                dict lappend work snapshots [::blankfill::trust::snapshot $work]
            }
            if {$stopping} {
                set work [stopped $work $estimates]
                lset works $index $work
                continue
            }

            # rank the candidates by the largest error estimate
            set candidates [next_candidates $all_points $used [dict get $work failed] $estimates]
            if {![llength $candidates]} {
                set work [stopped $work $estimates]
                lset works $index $work
                continue
            }
            dict set work candidates $candidates
            lset works $index $work
            lappend still $index
        }

        # take two or three points a round where the model load outweighs the transients
        set transients 0
        foreach index $still {
            set work [lindex $works $index]
            if {![dict exists $work candidates]} {
                continue
            }
            incr transients [llength [tied_states $work [lindex [dict get $work candidates] 0]]]
        }
        set take [expr {$mode eq "coverage" ? 1 : [per_round $transients]}]
        foreach index $still {
            set work [lindex $works $index]
            if {![dict exists $work candidates]} {
                continue
            }
            set room [expr {[limit] - [llength [dict get $work used]]}]
            set chosen [spaced [dict get $work candidates] [expr {min($take, $room)}] \
                [llength [dict get $grid transitions]] [llength [dict get $grid loads]]]
            admit [expr {[llength [dict get $work used]] + [llength $chosen] - 1}]
            dict set work wanted $chosen
            dict unset work candidates
            lset works $index $work
        }
        set active $still
    }
    return $works
}

# Points a round takes for each group edge
# A round is one deck and one model load. Where the transients of one point per group
# edge cost less than the load, two or three points are taken, so that fewer loads are
# paid for the same points.
#   transients  transients of one point for every active group edge of the cell
proc ::blankfill::calibrate::per_round {transients} {
    variable load_seconds
    variable transient_seconds
    count $transients "transients"
    set cost [expr {$transients * $transient_seconds}]
    if {$cost >= $load_seconds} {
        return 1
    }
    if {2.0 * $cost >= $load_seconds} {
        return 2
    }
    return 3
}

# Up to count candidates in their order, each at least a third of the grid from those taken
# The distance is the larger of the index steps on the two axes, as a share of each axis.
proc ::blankfill::calibrate::spaced {candidates count ni nj} {
    count $count "points to take"
    set chosen {}
    foreach candidate $candidates {
        if {[llength $chosen] >= $count} {
            break
        }
        lassign $candidate i j
        set far 1
        foreach taken $chosen {
            lassign $taken ti tj
            set share [expr {max(abs($i - $ti) / double(max(1, $ni - 1)), abs($j - $tj) / double(max(1, $nj - 1)))}]
            if {$share < 1.0 / 3.0 - 1e-12} {
                set far 0
                break
            }
        }
        if {$far} {
            lappend chosen $candidate
        }
    }
    return $chosen
}

# Mark a group edge stopped, with its trust at the stop
proc ::blankfill::calibrate::stopped {work estimates} {
    set flagged 0
    foreach estimate $estimates {
        if {$estimate > 1.0} {
            incr flagged
        }
    }
    lassign [dict get $work params] kappa dV
    dict set work trust [trust $kappa $dV [dict get $work physics] $flagged]
    dict set work done 1
    return $work
}


# Residual surfaces, leave-one-out and standard errors of a group edge at its fitted parameters
proc ::blankfill::calibrate::surfaces {work used} {
    set grid [dict get $work grid]
    lassign [residuals $work $used [dict get $work direct]] delay_r slew_r jacobian
    set xy [lmap key $used {plane $grid $key}]
    dict set work xy $xy
    dict set work surface_delay [tps_fit $xy $delay_r]
    dict set work surface_slew [tps_fit $xy $slew_r]
    set loo {}
    foreach a [loo $xy $delay_r] b [loo $xy $slew_r] {
        lappend loo [expr {max($a, $b)}]
    }
    dict set work power [::blankfill::trust::power_model $xy]
    lassign [::blankfill::trust::loo_scales $xy $delay_r] delay_scale delay_largest
    lassign [::blankfill::trust::loo_scales $xy $slew_r] slew_scale slew_largest
    dict set work scale [expr {max($delay_scale, $slew_scale)}]
    dict set work scale_largest [expr {max($delay_largest, $slew_largest)}]
    dict set work coverage [::blankfill::trust::coverage_factor [llength $used]]
    set physics 0.0
    set combined {}
    foreach a $delay_r b $slew_r {
        set physics [expr {max($physics, abs($a), abs($b))}]
        lappend combined $a $b
    }
    dict set work physics $physics
    dict set work loo $loo
    # A group edge held at an earlier run's parameters keeps that run's standard errors,
    # since it is not fitted, and has no leave-one-out refits. The refits are made only
    # where the estimator or a coverage run reads them, because each takes two splines.
    dict set work jackknife {}
    if {[dict exists $work fixed errors]} {
        dict set work errors [dict get $work fixed errors]
    } else {
        dict set work errors [::blankfill::trust::standard_errors $jacobian $combined]
        if {[dict exists $work terms] && ([dict get $work terms] eq "all"
                || "jackknife" in [::blankfill::trust::needed [::blankfill::trust::estimator]])} {
            dict set work jackknife [::blankfill::trust::jackknife_model $xy $delay_r $slew_r $jacobian]
        }
    }
    dict set work residuals [dict create delay $delay_r slew $slew_r]
    set params [dict get $work params]
    set errors [dict get $work errors]
    ::blankfill::util::log [format "calibrate %s: %d points, kappa %.3f dV %.1f mV Cp %.2f fF, physics %.2f, loo max %.2f, scale %.3f times %.3g, standard errors %.3f %.2f mV %.2f fF" \
        [dict get $work name] [llength $used] [lindex $params 0] [expr {1e3 * [lindex $params 1]}] \
        [expr {1e15 * [lindex $params 2]}] $physics [::blankfill::util::largest_abs $loo] \
        [dict get $work scale] [dict get $work coverage] \
        [lindex $errors 0] [expr {1e3 * [lindex $errors 1]}] [expr {1e15 * [lindex $errors 2]}]]
    return $work
}

# Side states simulated at a calibration point: the slowest at the origin and those within two bands of it
proc ::blankfill::calibrate::tied_states {work key} {
    set states [dict get $work states]
    if {[llength $states] == 1} {
        return {0}
    }
    set grid [dict get $work grid]
    lassign $key i j
    lassign [::blankfill::predict::rank $work [::blankfill::predict::table_origin $work] [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]] slowest tied
    return $tied
}

# Interval centre with the largest chord excess left after refinement, as {transition load excess}
proc ::blankfill::calibrate::worst_centre {work} {
    lassign [::blankfill::predict::table_axes $work] transitions loads
    set best {}
    foreach axis {1 2} along [list $transitions $loads] across [list $loads $transitions] {
        foreach low [lrange $along 0 end-1] high [lrange $along 1 end] {
            set middle [expr {0.5 * ($low + $high)}]
            foreach other $across {
                set points [expr {$axis == 1 ? [list $low $other $high $other $middle $other] : [list $other $low $other $high $other $middle]}]
                lassign [refine_value $work {*}[lrange $points 0 1]] d0 s0
                lassign [refine_value $work {*}[lrange $points 2 3]] d1 s1
                lassign [refine_value $work {*}[lrange $points 4 5]] dm sm
                foreach v0 [list $d0 $s0] v1 [list $d1 $s1] value [list $dm $sm] {
                    set excess [expr {abs($value - 0.5 * ($v0 + $v1)) / max(0.01 * abs($value), 0.4e-12)}]
                    if {$best eq "" || $excess > [lindex $best 2]} {
                        set best [list {*}[lrange $points 4 5] $excess]
                    }
                }
            }
        }
    }
    return $best
}

# Trust, refinement and tables of one group edge
proc ::blankfill::calibrate::finish {context work} {
    set grid [dict get $work grid]
    set used [dict get $work used]

    # Refine the axes where interpolation misses, predicting only the added grid lines. A
    # group edge held at an earlier run's parameters keeps that run's axes and centre,
    # so that its verification decks are the earlier ones.
    if {[dict exists $work fixed axes]} {
        set refined [dict get $work fixed axes]
        foreach axis {1 2} {
            ::blankfill::predict::table_grow $work $axis [dict get $refined index_$axis]
        }
        dict set work axes $refined
        dict set work centre [dict get $work fixed centre]
    } else {
        set refined [refine [dict get $grid transitions] [dict get $grid loads] \
            [list ::blankfill::calibrate::refine_value $work] 24 [list ::blankfill::predict::table_grow $work]]
        dict set work axes $refined
        dict set work centre [worst_centre $work]
    }
    set transitions [dict get $refined index_1]
    set loads [dict get $refined index_2]

    # fill the tables and the error estimate of every entry
    set delays {}
    set slews {}
    set estimates {}
    foreach transition $transitions {
        set delay_row {}
        set slew_row {}
        set estimate_row {}
        foreach load $loads {
            lassign [calibrated $work $transition $load] delay slew
            lappend delay_row $delay
            lappend slew_row $slew
            if {![dict exists $work fixed estimates]} {
                lappend estimate_row [::blankfill::trust::entry_estimate $work $transition $load]
            }
        }
        lappend delays $delay_row
        lappend slews $slew_row
        lappend estimates $estimate_row
    }
    dict set work delays $delays
    dict set work slews $slews
    dict set work estimates [expr {[dict exists $work fixed estimates] ? [dict get $work fixed estimates] : $estimates}]
    return $work
}
