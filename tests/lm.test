# Levenberg-Marquardt tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use acm lm

namespace eval ::lmtest {
    namespace path ::blankfill

    # Decaying exponential a exp(-b t) + c sampled at 20 points
    variable times {}
    variable samples {}
    for {set k 0} {$k < 20} {incr k} {
        set t [expr {$k * 0.25}]
        lappend times $t
        lappend samples [expr {2.5 * exp(-1.3 * $t) + 0.4}]
    }

    proc exponential {params} {
        variable times
        variable samples
        lassign $params a b c
        lmap t $times y $samples {expr {$a * exp(-$b * $t) + $c - $y}}
    }

    proc rosenbrock {params} {
        lassign $params x y
        list [expr {10.0 * ($y - $x * $x)}] [expr {1.0 - $x}]
    }

    # Second parameter never reaches the residuals
    proc idle {params} {
        lassign $params x y
        list [expr {$x - 1.0}] [expr {2.0 * $x - 3.0}]
    }

    # Linear residuals with unit columns at cosine c, so cond(J^T J) = (1 + c) / (1 - c)
    proc tilted {c s params} {
        lassign $params a b
        list [expr {$a + $c * $b - 1.0 - $c}] [expr {$s * $b - $s}]
    }
    proc tilted_jacobian {c s params} {
        list [list 1.0 $c] [list 0.0 $s]
    }
    proc tilt {condition} {
        set c [expr {1.0 - 2.0 / ($condition + 1.0)}]
        list $c [expr {sqrt((1.0 - $c) * (1.0 + $c))}]
    }

    # Record every parameter list handed to a residual command
    variable seen {}
    proc recorded {command params} {
        variable seen
        lappend seen $params
        {*}$command $params
    }

    # Parabola with its minimum at target, answering NaN on chosen calls
    variable calls 0
    proc parabola {target bad params} {
        variable calls
        incr calls
        if {$calls in $bad} {
            return [list NaN 0.0]
        }
        list [expr {[lindex $params 0] - $target}] [expr {0.1 * ([lindex $params 0] - $target) ** 2}]
    }

    # ACM drain current curve against VG at two drain voltages
    variable device [acm::core_params {type n Ish 0.6e-6 n 1.3 VT0 0.45 zeta 0.05 sigma 0.02 lambda 0.1 Vclm 0.3
        Coxp 8.5e-3 Cov 2e-10 Cj 0.0 mj 0.5 pbj 1.0 W 0.65e-6 L 0.15e-6 nf 1 temp 25}]
    variable biases {}
    variable currents {}
    foreach VD {0.05 1.8} {
        for {set VG 0.1} {$VG <= 1.8} {set VG [expr {$VG + 0.1}]} {
            lappend biases [list $VG $VD]
            lappend currents [dict get [acm::eval $device $VG 0 $VD] id]
        }
    }
    proc drain_error {params} {
        variable device
        variable biases
        variable currents
        lassign $params ish n vt0
        set p [dict replace $device Ish [expr {$ish * 1e-6}] n $n VT0 $vt0]
        lmap bias $biases id $currents {
            lassign $bias VG VD
            expr {[dict get [acm::eval $p $VG 0 $VD] id] / $id - 1.0}
        }
    }

    proc close_to {values expected tolerance} {
        foreach value $values target $expected {
            if {abs($value - $target) > $tolerance * max(1.0, abs($target))} {
                return 0
            }
        }
        return 1
    }
}

namespace eval ::lmtest {

    # Fits with known answers

    test lm-fit-1 {exponential fit recovers a = 2.5, b = 1.3, c = 0.4 within 1e-6} -body {
        set result [lm::fit exponential {1.0 1.0 0.0}]
        list [dict get $result status] [close_to [dict get $result params] {2.5 1.3 0.4} 1e-6]
    } -result {converged 1}

    test lm-fit-2 {ACM current curve recovers Ish, n and VT0 within 1e-6 from a start 20 % off} -body {
        set result [lm::fit drain_error {0.72 1.5 0.36}]
        puts "    ACM fit: [dict remove $result params] params [dict get $result params]"
        list [dict get $result status] [close_to [dict get $result params] {0.6 1.3 0.45} 1e-6]
    } -result {converged 1}

    test lm-fit-3 {Rosenbrock valley fit reaches (1, 1) within 1e-6} -body {
        set result [lm::fit rosenbrock {-1.2 1.0}]
        list [dict get $result status] [close_to [dict get $result params] {1.0 1.0} 1e-6]
    } -result {converged 1}

    test lm-fit-4 {rms and cost agree with the residuals at the result} -body {
        set result [lm::fit rosenbrock {-1.2 1.0} -maxiter 3]
        set residuals [rosenbrock [dict get $result params]]
        set cost [expr {[lindex $residuals 0] ** 2 + [lindex $residuals 1] ** 2}]
        list [expr {abs([dict get $result cost] - $cost) <= 1e-12 * $cost}] \
            [expr {abs([dict get $result rms] - sqrt($cost / 2.0)) <= 1e-12 * sqrt($cost)}]
    } -result {1 1}

    test lm-fit-5 {a Jacobian command gives the same answer with fewer evaluations} -body {
        lassign [tilt 10.0] c s
        set plain [lm::fit [list tilted $c $s] {0.0 0.0}]
        set given [lm::fit [list tilted $c $s] {0.0 0.0} -jacobian_cmd [list tilted_jacobian $c $s]]
        list [close_to [dict get $given params] {1.0 1.0} 1e-9] \
            [expr {[dict get $given evaluations] < [dict get $plain evaluations]}]
    } -result {1 1}

    # Iteration limit

    test lm-limit-1 {Rosenbrock with -maxiter 2 stops with status iteration_limit after 2 iterations} -body {
        set result [lm::fit rosenbrock {-1.2 1.0} -maxiter 2]
        list [dict get $result status] [dict get $result iterations]
    } -result {iteration_limit 2}

    test lm-limit-2 {the count that a fit needs converges, one fewer reaches the limit} -body {
        set needed [dict get [lm::fit exponential {1.0 1.0 0.0}] iterations]
        set enough [lm::fit exponential {1.0 1.0 0.0} -maxiter $needed]
        set short [lm::fit exponential {1.0 1.0 0.0} -maxiter [expr {$needed - 1}]]
        list [dict get $enough status] [dict get $short status] \
            [expr {[dict get $short iterations] == $needed - 1}]
    } -result {converged iteration_limit 1}

    # Singular Jacobian

    test lm-singular-1 {a parameter that never reaches the residuals gives status singular} -body {
        set result [lm::fit idle {0.0 0.0}]
        list [dict get $result status] [dict get $result condition] \
            [close_to [dict get $result params] {1.4 0.0} 1e-9]
    } -result {singular Inf 1}

    test lm-singular-2 {condition 1.1e12 is singular and 0.9e12 is not} -body {
        set status {}
        foreach condition {1.1e12 0.9e12} {
            lassign [tilt $condition] c s
            set result [lm::fit [list tilted $c $s] {0.0 0.0} -jacobian_cmd [list tilted_jacobian $c $s]]
            lappend status [dict get $result status]
        }
        set status
    } -result {singular converged}

    test lm-singular-3 {a fit in units a million times smaller recovers the answer with the same condition} -body {
        set result [lm::fit exponential {1.0 1.0 0.0}]
        set scaled [lm::fit [list apply {{params} {
            lassign $params a b c
            ::lmtest::exponential [list [expr {$a * 1e6}] $b [expr {$c * 1e6}]]
        }}] {1e-6 1.0 0.0} -floor {1e-12 1e-6 1e-12}]
        list [close_to [dict get $scaled params] {2.5e-6 1.3 0.4e-6} 1e-6] \
            [expr {abs([dict get $scaled condition] / [dict get $result condition] - 1.0) < 1e-3}]
    } -result {1 1}

    # Bounds

    test lm-bounds-1 {an upper bound below the optimum holds the result and every call} -body {
        variable seen {}
        set result [lm::fit [list recorded [list parabola 3.0 {}]] {0.0} -upper {2.0}]
        set outside [lsearch -all -inline -not [lmap params $seen {expr {[lindex $params 0] <= 2.0}}] 1]
        list [dict get $result params] [llength $outside]
    } -result {2.0 0}

    test lm-bounds-2 {a lower bound above the optimum holds the result and every call} -body {
        variable seen {}
        set result [lm::fit [list recorded [list parabola -3.0 {}]] {0.0} -lower {-1.0}]
        set outside [lsearch -all -inline -not [lmap params $seen {expr {[lindex $params 0] >= -1.0}}] 1]
        list [dict get $result params] [llength $outside]
    } -result {-1.0 0}

    test lm-bounds-3 {a start outside the bounds is clamped} -body {
        variable seen {}
        lm::fit [list recorded [list parabola 0.5 {}]] {5.0} -lower {-1.0} -upper {1.0}
        lindex $seen 0
    } -result {1.0}

    # A steep valley y = x whose minimum along it lies beyond the bound x >= 0
    proc valley {params} {
        lassign $params x y
        list [expr {10.0 * ($y - $x)}] [expr {$x + 1.0}] [expr {0.1 * ($y - 2.0)}]
    }

    # The same valley mirrored, with its minimum beyond the bound x <= 0
    proc mirrored {params} {
        lassign $params x y
        valley [list [expr {-$x}] [expr {-$y}]]
    }

    test lm-bounds-4 {a parameter on its bound whose descent points outside is held, and the other reaches the bounded minimum, at a lower and at an upper bound} -body {
        # At x = 0 the cost 100 y^2 + 1 + 0.01 (y - 2)^2 is least at y = 0.04 / 200.02.
        # A step cut by the clamp alone stops at y = -0.48, cost 24.6.
        set out {}
        foreach command {valley mirrored} start {{0.0 1.0} {0.0 -1.0}} lower {{0.0 {}} {}} upper {{} {0.0 {}}} sign {1 -1} {
            set result [lm::fit $command $start -lower $lower -upper $upper -maxiter 200]
            lassign [dict get $result params] x y
            lappend out $x [expr {abs($y - $sign * 0.04 / 200.02) < 1e-9}] [dict get $result status] [expr {[dict get $result iterations] <= 10}]
        }
        set out
    } -result {0.0 1 converged 1 0.0 1 converged 1}

    test lm-bounds-5 {a parameter on its bound whose descent points inside leaves the bound} -body {
        set result [lm::fit [list parabola 0.5 {}] {-1.0} -lower {-1.0}]
        expr {abs([lindex [dict get $result params] 0] - 0.5) < 1e-9}
    } -result 1

    # Non-finite residuals

    test lm-nan-1 {a non-finite residual at the start fails} -body {
        variable calls 0
        lm::fit [list parabola 1.0 {1}] {0.0}
    } -returnCodes error -match glob -result {residual command returned "NaN"*}

    test lm-nan-2 {a non-finite residual in the finite-difference Jacobian fails} -body {
        variable calls 0
        lm::fit [list parabola 1.0 {2}] {0.0}
    } -returnCodes error -match glob -result {residual command returned "NaN"*}

    test lm-nan-3 {a non-finite residual on a trial step rejects the step and the fit still converges} -body {
        variable calls 0
        set result [lm::fit [list parabola 1.0 {3}] {0.0}]
        list [dict get $result status] [close_to [dict get $result params] {1.0} 1e-9]
    } -result {converged 1}

    # Linear algebra

    test lm-solve-1 {solve needs a row exchange and returns 5 3 -1} -body {
        lm::solve {{0 1 2} {1 0 3} {4 -3 8}} {1 2 3}
    } -result {5.0 3.0 -1.0}

    test lm-solve-2 {solve on a singular matrix fails} -body {
        lm::solve {{1 2} {2 4}} {1 2}
    } -returnCodes error -match glob -result {singular matrix*}

    test lm-solve-3 {solve with a garbled entry fails} -body {
        lm::solve {{1 x} {2 4}} {1 2}
    } -returnCodes error -match glob -result {*not a finite number}

    test lm-solve-4 {solve with a short row fails} -body {
        lm::solve {{1 2} {2}} {1 2}
    } -returnCodes error -match glob -result {*expected 2}

    test lm-cond-1 {condition of diag(1, 1e-12) and diag(1e-12, 1) is 1e12} -body {
        list [lm::cond {{1 0} {0 1e-12}}] [lm::cond {{1e-12 0} {0 1}}]
    } -result {1000000000000.0 1000000000000.0}

    test lm-cond-2 {condition of a tall matrix is its singular-value ratio} -body {
        expr {abs([lm::cond {{1 0} {0 2} {0 0}}] - 2.0) < 1e-12}
    } -result 1

    test lm-cond-3 {condition of a singular matrix is Inf} -body {
        lm::cond {{1 2} {2 4}}
    } -result Inf

    test lm-cond-4 {condition of a 12 by 12 symmetric matrix matches its known eigenvalues} -body {
        # Rotate diag(1 .. 12) by a Householder reflection
        set size 12
        set v {}
        for {set i 0} {$i < $size} {incr i} {
            lappend v [expr {1.0 + $i % 3}]
        }
        set norm [expr {[tcl::mathop::+ {*}[lmap x $v {expr {$x * $x}}]]}]
        set A {}
        for {set i 0} {$i < $size} {incr i} {
            set row {}
            for {set j 0} {$j < $size} {incr j} {
                set sum 0.0
                for {set k 0} {$k < $size} {incr k} {
                    set hik [expr {($i == $k) - 2.0 * [lindex $v $i] * [lindex $v $k] / $norm}]
                    set hjk [expr {($j == $k) - 2.0 * [lindex $v $j] * [lindex $v $k] / $norm}]
                    set sum [expr {$sum + $hik * ($k + 1) * $hjk}]
                }
                lappend row $sum
            }
            lappend A $row
        }
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $i} {incr j} {
                lset A $i $j [lindex $A $j $i]
            }
        }
        expr {abs([lm::cond $A] - 12.0) < 1e-9}
    } -result 1

    # Garbled input

    test lm-input-1 {unknown option fails} -body {
        lm::fit exponential {1 1 0} -tries 4
    } -returnCodes error -match glob -result {unknown option "-tries"*}

    test lm-input-2 {-maxiter 0 fails} -body {
        lm::fit exponential {1 1 0} -maxiter 0
    } -returnCodes error -match glob -result {-maxiter "0"*}

    test lm-input-3 {non-numeric start value fails} -body {
        lm::fit exponential {1 one 0}
    } -returnCodes error -match glob -result {start holds "one"*}

    test lm-input-4 {bounds of the wrong length fail} -body {
        lm::fit exponential {1 1 0} -lower {0 0}
    } -returnCodes error -result {-lower has 2 values for 3 parameters}

    test lm-input-5 {lower bound above upper bound fails} -body {
        lm::fit exponential {1 1 0} -lower {0 2 {}} -upper {3 1 {}}
    } -returnCodes error -result {lower bound 2 lies above upper bound 1}

    test lm-input-6 {a residual list that changes length fails} -body {
        lm::fit [list apply {{params} {lrepeat [expr {[lindex $params 0] > 0 ? 3 : 2}] 1.0}}] {0.0}
    } -returnCodes error -result {residual command returned 3 values, expected 2}

    test lm-input-7 {a Jacobian command with the wrong shape fails} -body {
        lm::fit rosenbrock {0 0} -jacobian_cmd [list apply {{params} {list {1 0} {0 1} {1 1}}}]
    } -returnCodes error -result {Jacobian command returned 3 rows, expected 2}

    test lm-input-8 {a residual command that returns nothing fails} -body {
        lm::fit [list apply {{params} {list}}] {0.0}
    } -returnCodes error -result {residual command returned no residuals}
}

cleanupTests
