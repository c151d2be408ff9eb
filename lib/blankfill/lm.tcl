# Levenberg-Marquardt fit

namespace eval ::blankfill::lm {
    variable singular_condition 1e12
}

proc ::blankfill::lm::finite {value} {
    expr {[string is double -strict $value] && $value == $value
          && abs($value) <= 1.7976931348623157e308}
}

# Check a list of numbers and return it
proc ::blankfill::lm::numbers {name values {count {}}} {
    if {[catch {llength $values} length]} {
        error "$name is not a list"
    }
    if {$count ne {} && $length != $count} {
        error "$name has $length values, expected $count"
    }
    foreach value $values {
        if {![finite $value]} {
            error "$name holds \"$value\", which is not a finite number"
        }
    }
    return $values
}

proc ::blankfill::lm::solve {A b} {
    set size [llength $b]
    if {[llength $A] != $size || $size == 0} {
        error "matrix has [llength $A] rows for [llength $b] right-hand values"
    }
    set largest 0.0
    foreach row $A {
        numbers "matrix row" $row $size
        foreach value $row {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    numbers "right-hand side" $b

    # Work in doubles so integer entries never divide as integers
    set A [lmap row $A {lmap value $row {expr {double($value)}}}]
    set b [lmap value $b {expr {double($value)}}]
    set tolerance [expr {1e-14 * $largest}]

    # Eliminate with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $A $i $k]) > abs([lindex $A $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $A $pivot $k]) <= $tolerance} {
            error "singular matrix (pivot [lindex $A $pivot $k] in column $k)"
        }
        if {$pivot != $k} {
            set row [lindex $A $k]
            lset A $k [lindex $A $pivot]
            lset A $pivot $row
            set value [lindex $b $k]
            lset b $k [lindex $b $pivot]
            lset b $pivot $value
        }
        set diagonal [lindex $A $k $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $A $i $k] / $diagonal}]
            if {$factor == 0} {
                continue
            }
            for {set j $k} {$j < $size} {incr j} {
                lset A $i $j [expr {[lindex $A $i $j] - $factor * [lindex $A $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $b $k]}]
        }
    }

    # Substitute back
    set x [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $A $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $A $i $i]}]
    }
    return $x
}

# Eigenvalues of a symmetric matrix by cyclic Jacobi rotations
proc ::blankfill::lm::eigenvalues {S} {
    set size [llength $S]
    for {set sweep 0} {$sweep < 100} {incr sweep} {
        set off 0.0
        set scale 0.0
        for {set p 0} {$p < $size} {incr p} {
            set scale [expr {$scale + [lindex $S $p $p] ** 2}]
            for {set q [expr {$p + 1}]} {$q < $size} {incr q} {
                set off [expr {$off + [lindex $S $p $q] ** 2}]
            }
        }
        if {$off <= 1e-32 * $scale || $off == 0} {
            set values {}
            for {set p 0} {$p < $size} {incr p} {
                lappend values [lindex $S $p $p]
            }
            return $values
        }
        for {set p 0} {$p < $size - 1} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $size} {incr q} {
                set apq [lindex $S $p $q]
                if {$apq == 0} {
                    continue
                }
                set app [lindex $S $p $p]
                set aqq [lindex $S $q $q]
                set theta [expr {($aqq - $app) / (2.0 * $apq)}]
                set t [expr {($theta >= 0 ? 1.0 : -1.0) / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                for {set k 0} {$k < $size} {incr k} {
                    set akp [lindex $S $k $p]
                    set akq [lindex $S $k $q]
                    lset S $k $p [expr {$c * $akp - $s * $akq}]
                    lset S $k $q [expr {$s * $akp + $c * $akq}]
                }
                for {set k 0} {$k < $size} {incr k} {
                    set apk [lindex $S $p $k]
                    set aqk [lindex $S $q $k]
                    lset S $p $k [expr {$c * $apk - $s * $aqk}]
                    lset S $q $k [expr {$s * $apk + $c * $aqk}]
                }
            }
        }
    }
    error "Jacobi eigenvalue sweep did not converge in 100 sweeps"
}

proc ::blankfill::lm::transpose_product {A B} {
    set columns [llength [lindex $A 0]]
    set width [llength [lindex $B 0]]
    set product {}
    for {set i 0} {$i < $columns} {incr i} {
        set row {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach arow $A brow $B {
                set sum [expr {$sum + [lindex $arow $i] * [lindex $brow $j]}]
            }
            lappend row $sum
        }
        lappend product $row
    }
    return $product
}

# Ratio of largest to smallest eigenvalue magnitude
proc ::blankfill::lm::spread {values} {
    set high 0.0
    set low Inf
    foreach value $values {
        set high [expr {max($high, abs($value))}]
        set low [expr {min($low, abs($value))}]
    }
    if {$low == 0} {
        return Inf
    }
    return [expr {$high / $low}]
}

proc ::blankfill::lm::cond {A} {
    set rows [llength $A]
    if {$rows == 0} {
        error "empty matrix"
    }
    set columns [llength [lindex $A 0]]
    foreach row $A {
        numbers "matrix row" $row $columns
    }
    if {$rows < $columns} {
        error "matrix has fewer rows ($rows) than columns ($columns)"
    }

    # Use the eigenvalues directly for a symmetric matrix
    set symmetric [expr {$rows == $columns}]
    for {set i 0} {$i < $rows && $symmetric} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            if {[lindex $A $i $j] != [lindex $A $j $i]} {
                set symmetric 0
                break
            }
        }
    }
    if {$symmetric} {
        return [spread [eigenvalues $A]]
    }
    return [expr {sqrt([spread [eigenvalues [transpose_product $A $A]]])}]
}

# Call the residual command and check its answer
proc ::blankfill::lm::residuals {command params count trial} {
    upvar 1 evaluations evaluations
    incr evaluations
    set values [{*}$command $params]
    if {[catch {llength $values} length]} {
        error "residual command returned a value that is not a list"
    }
    if {$count ne {} && $length != $count} {
        error "residual command returned $length values, expected $count"
    }
    foreach value $values {
        if {![finite $value]} {
            if {$trial} {
                return {}
            }
            error "residual command returned \"$value\" at parameters {$params}"
        }
    }
    return $values
}

proc ::blankfill::lm::sum_of_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

proc ::blankfill::lm::clamp {params lower upper} {
    set result {}
    foreach value $params low $lower high $upper {
        if {$low ne {} && $value < $low} {
            set value $low
        }
        if {$high ne {} && $value > $high} {
            set value $high
        }
        lappend result $value
    }
    return $result
}

# Build the Jacobian as a list of rows
proc ::blankfill::lm::jacobian {command params values options} {
    upvar 1 evaluations evaluations
    set count [llength $params]
    set rows [llength $values]

    # Take the Jacobian command when one is given
    if {[dict get $options jacobian_cmd] ne {}} {
        set matrix [{*}[dict get $options jacobian_cmd] $params]
        if {[catch {llength $matrix} length]} {
            error "Jacobian command returned a value that is not a list"
        }
        if {$length != $rows} {
            error "Jacobian command returned $length rows, expected $rows"
        }
        foreach row $matrix {
            numbers "Jacobian row" $row $count
        }
        return $matrix
    }

    # Difference each parameter forward, or backward at an upper bound
    set matrix [lrepeat $rows [lrepeat $count 0.0]]
    for {set j 0} {$j < $count} {incr j} {
        set value [lindex $params $j]
        set h [expr {max([dict get $options step] * abs($value), [lindex [dict get $options floor] $j])}]
        set high [lindex [dict get $options upper] $j]
        if {$high ne {} && $value + $h > $high} {
            set h [expr {-$h}]
        }
        set shifted [lreplace $params $j $j [expr {$value + $h}]]
        set moved [residuals $command $shifted $rows 0]
        for {set i 0} {$i < $rows} {incr i} {
            lset matrix $i $j [expr {([lindex $moved $i] - [lindex $values $i]) / $h}]
        }
    }
    return $matrix
}

# Condition of J^T J with every column scaled to unit norm
proc ::blankfill::lm::scaled_condition {matrix} {
    set normal [transpose_product $matrix $matrix]
    set size [llength $normal]
    set norms {}
    for {set j 0} {$j < $size} {incr j} {
        set diagonal [lindex $normal $j $j]
        if {$diagonal == 0} {
            return Inf
        }
        lappend norms [expr {sqrt($diagonal)}]
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            lset normal $i $j [expr {[lindex $normal $i $j] / ([lindex $norms $i] * [lindex $norms $j])}]
        }
    }
    return [spread [eigenvalues $normal]]
}

proc ::blankfill::lm::qualify {command} {
    if {[catch {llength $command} length] || $length == 0} {
        error "empty or garbled command prefix \"$command\""
    }
    set name [uplevel 1 [list namespace which -command [lindex $command 0]]]
    if {$name eq {}} {
        error "unknown command \"[lindex $command 0]\""
    }
    return [lreplace $command 0 0 $name]
}

proc ::blankfill::lm::options {start arguments} {
    set count [llength $start]
    set options [dict create maxiter 100 step 1e-6 floor {} xtol 1e-10 gtol 1e-10 \
                     lambda 1e-3 lower {} upper {} jacobian_cmd {}]
    if {[llength $arguments] % 2} {
        error "options must come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $options $key]} {
            error "unknown option \"$name\" (known: -maxiter -step -floor -xtol -gtol -lambda -lower -upper -jacobian_cmd)"
        }
        dict set options $key $value
    }

    # Check the scalar options
    set maxiter [dict get $options maxiter]
    if {![string is entier -strict $maxiter] || $maxiter < 1} {
        error "-maxiter \"$maxiter\" must be a positive count"
    }
    foreach key {step xtol gtol lambda} {
        set value [dict get $options $key]
        if {![finite $value] || $value < 0 || ($key in {step lambda} && $value == 0)} {
            error "-$key \"$value\" must be a positive number"
        }
    }

    # Fill the step floor from the start values
    if {[dict get $options floor] eq {}} {
        set floor {}
        foreach value $start {
            lappend floor [expr {$value == 0 ? [dict get $options step] : [dict get $options step] * abs($value)}]
        }
        dict set options floor $floor
    }
    foreach value [numbers -floor [dict get $options floor] $count] {
        if {$value <= 0} {
            error "-floor values must be positive"
        }
    }

    # Pad the bounds and check their order
    foreach key {lower upper} {
        set bounds [dict get $options $key]
        if {$bounds eq {}} {
            set bounds [lrepeat $count {}]
        }
        if {[llength $bounds] != $count} {
            error "-$key has [llength $bounds] values for $count parameters"
        }
        foreach value $bounds {
            if {$value ne {} && ![finite $value]} {
                error "-$key holds \"$value\", which is not a finite number"
            }
        }
        dict set options $key $bounds
    }
    foreach low [dict get $options lower] high [dict get $options upper] {
        if {$low ne {} && $high ne {} && $low > $high} {
            error "lower bound $low lies above upper bound $high"
        }
    }
    return $options
}

proc ::blankfill::lm::fit {residual_cmd start args} {
    variable singular_condition
    numbers "start" $start
    set count [llength $start]
    if {$count == 0} {
        error "no parameters to fit"
    }
    set options [options $start $args]

    # Resolve command names in the caller's namespace
    set residual_cmd [uplevel 1 [list ::blankfill::lm::qualify $residual_cmd]]
    if {[dict get $options jacobian_cmd] ne {}} {
        dict set options jacobian_cmd [uplevel 1 [list ::blankfill::lm::qualify [dict get $options jacobian_cmd]]]
    }
    set lower [dict get $options lower]
    set upper [dict get $options upper]
    set floor [dict get $options floor]
    set damping [dict get $options lambda]
    set evaluations 0
    set iterations 0
    set status converged

    # Evaluate the start
    set params [clamp $start $lower $upper]
    set values [residuals $residual_cmd $params {} 0]
    set rows [llength $values]
    if {$rows == 0} {
        error "residual command returned no residuals"
    }
    set cost [sum_of_squares $values]
    set matrix [jacobian $residual_cmd $params $values $options]

    while {1} {
        if {$cost == 0} {
            break
        }

        # Form the normal equations
        set normal [transpose_product $matrix $matrix]
        set gradient {}
        foreach column [transpose_product $matrix [lmap value $values {list $value}]] {
            lappend gradient [lindex $column 0]
        }

        # Hold a parameter that sits on a bound while the descent direction points
        # outside it, so that the clamp does not cut every trial step
        set held {}
        foreach value $params low $lower high $upper g $gradient {
            lappend held [expr {($low ne {} && $value <= $low && $g > 0) || ($high ne {} && $value >= $high && $g < 0)}]
        }

        # Stop when the residual is orthogonal to every free column
        set cosine 0.0
        set norm [expr {sqrt($cost)}]
        for {set j 0} {$j < $count} {incr j} {
            set diagonal [lindex $normal $j $j]
            if {$diagonal > 0 && ![lindex $held $j]} {
                set cosine [expr {max($cosine, abs([lindex $gradient $j]) / (sqrt($diagonal) * $norm))}]
            }
        }
        if {$cosine <= [dict get $options gtol]} {
            break
        }
        if {$iterations >= [dict get $options maxiter]} {
            set status iteration_limit
            break
        }
        incr iterations

        # Solve the damped system in unit-diagonal scaling
        # Give a zero column scale 1, so its parameter stays put and the system stays
        # solvable.
        set scales {}
        for {set j 0} {$j < $count} {incr j} {
            set diagonal [lindex $normal $j $j]
            lappend scales [expr {$diagonal > 0 ? sqrt($diagonal) : 1.0}]
        }
        set system {}
        set right {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                if {[lindex $held $i] || [lindex $held $j]} {
                    set value [expr {$i == $j ? 1.0 : 0.0}]
                } else {
                    set value [expr {[lindex $normal $i $j] / ([lindex $scales $i] * [lindex $scales $j])}]
                    if {$i == $j} {
                        set value [expr {$value + $damping}]
                    }
                }
                lappend row $value
            }
            lappend system $row
            lappend right [expr {[lindex $held $i] ? 0.0 : -[lindex $gradient $i] / [lindex $scales $i]}]
        }
        if {[catch {solve $system $right} scaled]} {
            set damping [expr {$damping * 10.0}]
            continue
        }

        # Clamp the trial point and test the step size
        set trial {}
        foreach value $params y $scaled scale $scales {
            lappend trial [expr {$value + $y / $scale}]
        }
        set trial [clamp $trial $lower $upper]
        set largest 0.0
        foreach value $params moved $trial base $floor {
            set largest [expr {max($largest, abs($moved - $value) / (abs($value) + $base))}]
        }
        if {$largest <= [dict get $options xtol]} {
            break
        }

        # Accept a lower cost, otherwise raise the damping
        set candidate [residuals $residual_cmd $trial $rows 1]
        if {$candidate ne {} && [set trial_cost [sum_of_squares $candidate]] < $cost} {
            set params $trial
            set values $candidate
            set cost $trial_cost
            set damping [expr {max($damping / 10.0, 1e-12)}]
            set matrix [jacobian $residual_cmd $params $values $options]
        } else {
            set damping [expr {$damping * 10.0}]

            # Stop once no damping finds a lower cost
            if {$damping > 1e20} {
                break
            }
        }
    }

    # Judge the final Jacobian
    set condition [scaled_condition $matrix]
    if {$condition > $singular_condition} {
        set status singular
    }
    return [dict create params $params cost $cost rms [expr {sqrt($cost / $rows)}] \
                iterations $iterations status $status condition $condition \
                evaluations $evaluations]
}
