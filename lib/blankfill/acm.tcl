# ACM transistor model

namespace eval ::blankfill::acm {
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
    variable xi 0.01
    variable keys {type Ish n VT0 zeta sigma lambda Vclm Coxp Cov W L nf temp}

    # charge table grid in x = (Vp - V) / phit
    variable table_low -40.0
    variable table_high 200.0
    variable table_step 0.05
    variable table_charge {}
    variable table_slope {}

    # three-point Gauss-Legendre nodes and weights on [0, 1]
    variable gauss_nodes [list [expr {0.5 - 0.5 * sqrt(0.6)}] 0.5 [expr {0.5 + 0.5 * sqrt(0.6)}]]
    variable gauss_weights [list [expr {5.0 / 18}] [expr {8.0 / 18}] [expr {5.0 / 18}]]
}

proc ::blankfill::acm::phit {temp} {
    variable boltzmann
    variable electron
    if {![string is double -strict $temp] || $temp <= -273.15} {
        error "temperature \"$temp\" is not a number above absolute zero"
    }
    return [expr {$boltzmann * ($temp + 273.15) / $electron}]
}

proc ::blankfill::acm::level {q} {
    return [expr {$q * ($q + 2.0)}]
}

proc ::blankfill::acm::gm_over_id {n phit i_f} {
    return [expr {2.0 / ($n * $phit * (1.0 + sqrt(1.0 + $i_f)))}]
}

# Check one bias or argument value
proc ::blankfill::acm::finite {name value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) > 1.7976931348623157e308} {
        error "$name \"$value\" is not a finite number"
    }
    return $value
}

# Solve q - 1 + ln(q) = x by Newton iteration on u = ln(q)
proc ::blankfill::acm::charge_exact {x} {
    finite x $x
    if {$x < 0} {
        set u [expr {$x + 1.0}]
    } else {
        set u [expr {log(1.0 + $x)}]
    }

    # Start right of the root, so the steps on this convex, increasing residual shrink
    # monotonically.
    for {set k 0} {$k < 100} {incr k} {
        set e [expr {exp($u)}]
        set step [expr {($e + $u - 1.0 - $x) / ($e + 1.0)}]
        set u [expr {$u - $step}]
        if {abs($step) <= 1e-15 * max(1.0, abs($u))} {
            return [expr {exp($u)}]
        }
    }
    error "charge solve did not converge at x = $x"
}

# Fill the charge table with values and slopes
proc ::blankfill::acm::build_table {} {
    variable table_low
    variable table_high
    variable table_step
    variable table_charge
    variable table_slope
    set count [expr {int(round(($table_high - $table_low) / $table_step))}]
    set table_charge {}
    set table_slope {}
    for {set k 0} {$k <= $count} {incr k} {
        set q [charge_exact [expr {$table_low + $k * $table_step}]]
        lappend table_charge $q
        lappend table_slope [expr {$q / (1.0 + $q)}]
    }
}

proc ::blankfill::acm::charge {x} {
    variable table_low
    variable table_high
    variable table_step
    variable table_charge
    variable table_slope
    if {![string is double -strict $x] || $x != $x} {
        error "x \"$x\" is not a number"
    }

    # Use the weak-inversion limit below the table
    if {$x < $table_low} {
        set z [expr {exp($x + 1.0)}]
        return [expr {$z * exp(-$z)}]
    }

    # Use the Lambert W series above the table, then one Newton step
    if {$x >= $table_high} {
        if {$x > 1e300} {
            error "x \"$x\" is out of range"
        }
        set l1 [expr {$x + 1.0}]
        set l2 [expr {log($l1)}]
        set q [expr {$l1 - $l2 + $l2 / $l1 + $l2 * ($l2 - 2.0) / (2.0 * $l1 * $l1)}]
        return [expr {$q - ($q - 1.0 + log($q) - $x) * $q / ($q + 1.0)}]
    }

    # Interpolate with cubic Hermite segments
    set position [expr {($x - $table_low) / $table_step}]
    set k [expr {int($position)}]
    set t [expr {$position - $k}]
    set q0 [lindex $table_charge $k]
    set q1 [lindex $table_charge $k+1]
    set d0 [expr {[lindex $table_slope $k] * $table_step}]
    set d1 [expr {[lindex $table_slope $k+1] * $table_step}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2.0 * $t3 - 3.0 * $t2 + 1.0) * $q0 + ($t3 - 2.0 * $t2 + $t) * $d0
                  + (3.0 * $t2 - 2.0 * $t3) * $q1 + ($t3 - $t2) * $d1}]
}

# Check a parameter dict and copy it into the caller
proc ::blankfill::acm::unpack {p} {
    variable keys
    if {[catch {dict size $p}]} {
        error "device parameters are not a dict"
    }
    foreach key $keys {
        if {![dict exists $p $key]} {
            error "device parameter \"$key\" is missing"
        }
        set value [dict get $p $key]
        if {$key eq "type"} {
            if {$value ni {n p}} {
                error "device type \"$value\" is neither n nor p"
            }
        } else {
            set value [expr {double([finite $key $value])}]
        }
        upvar 1 $key local
        set local $value
    }
    foreach key {Ish n W L Vclm} {
        if {[dict get $p $key] <= 0} {
            error "device parameter $key = [dict get $p $key] must be positive"
        }
    }
    foreach key {zeta Coxp Cov} {
        if {[dict get $p $key] < 0} {
            error "device parameter $key = [dict get $p $key] must not be negative"
        }
    }
    if {[dict get $p nf] < 1} {
        error "device parameter nf = [dict get $p nf] must be at least 1"
    }
}

# Refer the terminals to bulk and orient the channel
proc ::blankfill::acm::bias {type VG VS VD VB} {
    foreach name {VG VS VD VB} {
        finite $name [set $name]
    }
    set sign [expr {$type eq "p" ? -1.0 : 1.0}]
    set vg [expr {$sign * ($VG - $VB)}]
    set vs [expr {$sign * ($VS - $VB)}]
    set vd [expr {$sign * ($VD - $VB)}]
    if {$vd >= $vs} {
        return [list $sign $vg $vs $vd $vs $vd 0]
    }
    return [list $sign $vg $vs $vd $vd $vs 1]
}

proc ::blankfill::acm::eval {p VG VS VD {VB 0}} {
    variable xi
    unpack $p
    lassign [bias $type $VG $VS $VD $VB] sign vg vs vd vsource vdrain swapped
    set thermal [phit $temp]

    # Find the levels at both channel ends
    set vp [expr {($vg - $VT0 + $sigma * ($vs + $vd)) / $n}]
    set qf [charge [expr {($vp - $vsource) / $thermal}]]
    set qr [charge [expr {($vp - $vdrain) / $thermal}]]
    set i_f [expr {$qf * ($qf + 2.0)}]
    set i_r [expr {$qr * ($qr + 2.0)}]

    # Apply the saturation voltage and CLM
    set vds [expr {$vdrain - $vsource}]
    set vdsat [expr {$thermal * ($qf + log(1.0 / $xi))}]
    set saturated [expr {$vds > $vdsat}]
    set leff $L
    if {$saturated} {
        set leff [expr {$L * (1.0 - $lambda * log(1.0 + ($vds - $vdsat) / $Vclm))}]
        if {$leff <= 0} {
            error "channel-length modulation leaves no channel at VDS = $vds (lambda = $lambda)"
        }
    }
    set is [expr {$Ish * $W / $leff * $nf}]

    # Clamp the drain charge at velocity saturation
    # Evaluate (2.56) without subtracting large terms, so zeta = 0 gives exactly 0 and a
    # small zeta keeps full precision.
    set e [expr {2.0 * $qf * $zeta / ((1.0 + $zeta) * (1.0 + $zeta))}]
    set root [expr {sqrt(1.0 + $e)}]
    set q_dsat [expr {$qf * ($zeta * (1.0 + $root) + $e / (1.0 + $root))
                      / ((1.0 + $zeta) * (1.0 + $root))}]
    set qclamp [expr {max($qr, $q_dsat)}]

    # Orient the drain current to the card
    set current [expr {$is * ($qf - $qclamp) * ($qf + $qclamp + 2.0)
                       / (1.0 + $zeta * ($qf - $qclamp))}]
    if {$swapped} {
        set current [expr {-$current}]
    }
    set id [expr {$sign * $current}]

    # Form the capacitances from the unclamped levels
    set cox [expr {$Coxp * $W * $L * $nf}]
    set sum [expr {($qf + $qr + 2.0) * ($qf + $qr + 2.0)}]
    set csource [expr {2.0 / 3.0 * $cox * $qf * ($qf + 2.0 * $qr + 3.0) / $sum}]
    set cdrain [expr {2.0 / 3.0 * $cox * $qr * ($qr + 2.0 * $qf + 3.0) / $sum}]
    if {$swapped} {
        lassign [list $cdrain $csource] csource cdrain
    }

    # Gate-to-bulk capacitance of (C.16), equal to Cbg with n taken as constant
    set cgate_bulk [expr {($n - 1.0) / $n * ($cox - $csource - $cdrain)}]

    return [dict create id $id i_f $i_f i_r $i_r q_f $qf q_r $qr vp $vp \
                vdsat $vdsat saturated $saturated swapped $swapped is $is \
                gms [expr {2.0 * $is * $qf / $thermal}] \
                cgs $csource cgd $cdrain cgb $cgate_bulk \
                cbs [expr {($n - 1.0) * $csource}] cbd [expr {($n - 1.0) * $cdrain}] \
                cov [expr {$Cov * $W * $nf}]]
}

proc ::blankfill::acm::charges {p VG VS VD {VB 0}} {
    variable gauss_nodes
    variable gauss_weights
    unpack $p
    lassign [bias $type $VG $VS $VD $VB] sign vg vs vd vsource vdrain swapped
    set thermal [phit $temp]

    set vp [expr {($vg - $VT0 + $sigma * ($vs + $vd)) / $n}]
    set qf [charge [expr {($vp - $vsource) / $thermal}]]
    set qr [charge [expr {($vp - $vdrain) / $thermal}]]

    # Integrate along the channel with q = qf - (qf - qr) u
    # Take the position as x/L = u (qf + q + 2) / (qf + qr + 2) to avoid dividing by
    # i_f - i_r, which vanishes at VDS = 0. The integrands are polynomials of degree 4
    # at most, so three Gauss nodes are exact.
    set span [expr {$qf + $qr + 2.0}]
    set total 0.0
    set drain 0.0
    foreach u $gauss_nodes weight $gauss_weights {
        set q [expr {$qf - ($qf - $qr) * $u}]
        set density [expr {2.0 * $q * ($q + 1.0) / $span}]
        set total [expr {$total + $weight * $density}]
        set drain [expr {$drain + $weight * $density * $u * ($qf + $q + 2.0) / $span}]
    }

    # Scale to coulombs and split the terminals
    set cox [expr {$Coxp * $W * $L * $nf}]
    set scale [expr {-$n * $cox * $thermal}]
    set qi [expr {$scale * $total}]
    set qd [expr {$scale * $drain}]
    set qs [expr {$qi - $qd}]
    if {$swapped} {
        lassign [list $qd $qs] qs qd
    }
    set gate [expr {$cox * ($n - 1.0) / $n * ($vg - $VT0)}]
    set qg [expr {-$qi / $n + $gate}]
    set qb [expr {-($n - 1.0) / $n * $qi - $gate}]

    set result {}
    foreach {key value} [list qi $qi qg $qg qb $qb qs $qs qd $qd] {
        dict set result $key [expr {$sign * $value}]
    }
    return $result
}

# Output conductance for one parameter set by central difference
proc ::blankfill::acm::conductance {p VG VD VS VB} {
    set direction [expr {$VD > $VS ? 1.0 : -1.0}]
    set h 1e-4
    set high [dict get [eval $p $VG $VS [expr {$VD + $direction * $h}] $VB] id]
    set low [dict get [eval $p $VG $VS [expr {$VD - $direction * $h}] $VB] id]
    return [expr {(abs($high) - abs($low)) / (2.0 * $h)}]
}

proc ::blankfill::acm::early {p VG VD {VS 0} {VB 0}} {
    unpack $p
    foreach name {VG VD VS VB} {
        finite $name [set $name]
    }
    if {$VD == $VS} {
        error "Early voltage needs VD different from VS"
    }
    set id [expr {abs([dict get [eval $p $VG $VS $VD $VB] id])}]

    # Separate the DIBL and CLM conductances
    set dibl_conductance [conductance [dict replace $p lambda 0.0] $VG $VD $VS $VB]
    set clm_conductance [conductance [dict replace $p sigma 0.0] $VG $VD $VS $VB]
    # Report a zero conductance as an infinite Early voltage
    foreach part {dibl clm} {
        set conductance [set ${part}_conductance]
        if {$conductance < 0} {
            error "negative [string toupper $part] output conductance $conductance S at VG = $VG, VD = $VD"
        }
        set $part [expr {$conductance > 0 ? $id / $conductance : Inf}]
    }
    return [dict create dibl $dibl clm $clm total [expr {1.0 / (1.0 / $dibl + 1.0 / $clm)}]]
}

::blankfill::acm::build_table
