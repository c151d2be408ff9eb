# ACM transistor model

namespace eval ::blankfill::acm {
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
    variable xi 0.01
    variable keys {type Ish n VT0 gamma phi0 zeta sigma sigma_w dVw qc theta theta2 delta
        lambda Vclm Coxp Cov Cj mj pbj W L nf temp}

    # Forward bias, as a share of pbj, past which the junction capacitance is carried on
    # along its tangent, as SPICE's FC does, so that it stays finite.
    variable junction_knee 0.5

    # refinements at these values give the core model
    variable neutral {gamma 0.0 phi0 0.8 sigma_w {} dVw 0.0 qc 1.0 theta 0.0 theta2 0.0 delta 0.0}

    # Floor of the body-effect root, in volts
    # Below it the device is far off; the floor keeps n and its derivative finite.
    variable pinch_floor 0.02

    # charge table grid in x = (Vp - V) / phit
    # Each segment holds {q0 d0 q1 d1}, the end levels and their slopes times the step.
    variable table_low -40.0
    variable table_high 200.0
    variable table_step 0.05
    variable table_segments {}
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

# Core parameters with every refinement neutral
proc ::blankfill::acm::core_params {p} {
    variable neutral
    set result [dict merge $neutral $p]
    if {[dict get $result sigma_w] eq ""} {
        dict set result sigma_w [dict get $result sigma]
    }
    return $result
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

# Fill the charge table with levels and scaled slopes
proc ::blankfill::acm::build_table {} {
    variable table_low
    variable table_high
    variable table_step
    variable table_segments
    set count [expr {int(round(($table_high - $table_low) / $table_step))}]
    set table_segments {}
    for {set k 0} {$k <= $count} {incr k} {
        set q [charge_exact [expr {$table_low + $k * $table_step}]]
        set d [expr {$q / (1.0 + $q) * $table_step}]
        if {$k > 0} {
            lappend table_segments [list $q0 $d0 $q $d]
        }
        set q0 $q
        set d0 $d
    }
}

proc ::blankfill::acm::charge {x} {
    variable table_low
    variable table_high
    variable table_step
    variable table_segments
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
    lassign [lindex $table_segments $k] q0 d0 q1 d1
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2.0 * $t3 - 3.0 * $t2 + 1.0) * $q0 + ($t3 - 2.0 * $t2 + $t) * $d0
                  + (3.0 * $t2 - 2.0 * $t3) * $q1 + ($t3 - $t2) * $d1}]
}

# Check a parameter dict and flatten it for evaluation
# The list order is the one that evaluate unpacks.
proc ::blankfill::acm::prepare {p} {
    variable keys
    if {[catch {dict size $p}]} {
        error "device parameters are not a dict"
    }
    set values {}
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
        set $key $value
    }
    foreach key {Ish n phi0 qc W L Vclm} {
        if {[set $key] <= 0} {
            error "device parameter $key = [dict get $p $key] must be positive"
        }
    }
    foreach key {gamma zeta delta Coxp Cov Cj} {
        if {[set $key] < 0} {
            error "device parameter $key = [dict get $p $key] must not be negative"
        }
    }
    if {$mj <= 0.0 || $mj >= 1.0} {
        error "device parameter mj = [dict get $p mj] must lie between 0 and 1"
    }
    if {$pbj <= 0.0} {
        error "device parameter pbj = [dict get $p pbj] must be positive"
    }
    if {$nf < 1} {
        error "device parameter nf = [dict get $p nf] must be at least 1"
    }
    set thermal [phit $temp]
    set sign [expr {$type eq "p" ? -1.0 : 1.0}]
    set specific [expr {$Ish / $n * $W / $L * $nf}]
    set cox [expr {$Coxp * $W * $L * $nf}]
    # Keep the overlap last, where the predictor and the fit read it.
    set root0 [expr {sqrt($phi0)}]
    return [list $sign $thermal $specific $n $VT0 $gamma $phi0 $root0 $zeta \
        $sigma $sigma_w $dVw $qc $theta $theta2 $delta $lambda $Vclm $cox \
        [expr {$dVw != 0.0 || $sigma_w != $sigma}] [expr {$n * $phi0}] [expr {$gamma * $root0}] [expr {$gamma * $gamma}] \
        [expr {4.0 * $n}] [expr {1.0 + $zeta}] [expr {(1.0 + $zeta) * (1.0 + $zeta)}] [expr {log(100.0)}] \
        [expr {$Cj * $W * $nf}] $mj $pbj [expr {$Cov * $W * $nf}]]
}

# Capacitance and charge of one drain or source junction at a reverse bias
# The junction is the diffusion's edge along the gate, W wide on each finger, which the
# kit's devices keep although the plain netlists give no area or perimeter. Beyond
# junction_knee of pbj in forward bias the capacitance follows its tangent.
#   prepared  a prepared device
#   reverse   diffusion voltage above the bulk for an nfet, below it for a pfet
#   charges   0 to leave the charge out, as the predictor's assembly does on its hot path
# Returns {capacitance charge}, the charge counted from zero bias as reverse bias grows,
# or {capacitance} with charges 0.
proc ::blankfill::acm::junction {prepared reverse {charges 1}} {
    variable junction_knee
    lassign [lrange $prepared end-3 end-1] zero grading potential
    set forward [expr {-$reverse}]
    set knee [expr {$junction_knee * $potential}]
    if {$forward < $knee} {
        set base [expr {1.0 - $forward / $potential}]
        set capacitance [expr {$zero * pow($base, -$grading)}]
        if {!$charges} {
            return [list $capacitance]
        }
        set charge [expr {$zero * $potential / (1.0 - $grading) * (1.0 - pow($base, 1.0 - $grading))}]
    } else {
        set slope [expr {$zero * pow(1.0 - $junction_knee, -1.0 - $grading)}]
        set start [expr {1.0 - $junction_knee * (1.0 + $grading)}]
        set capacitance [expr {$slope * ($start + $grading * $forward / $potential)}]
        if {!$charges} {
            return [list $capacitance]
        }
        set charge [expr {$zero * $potential / (1.0 - $grading) * (1.0 - pow(1.0 - $junction_knee, 1.0 - $grading))
            + $slope * ($start * ($forward - $knee) + 0.5 * $grading / $potential * ($forward * $forward - $knee * $knee))}]
    }
    return [list $capacitance [expr {-$charge}]]
}

# Evaluate one device at card terminal voltages
# Returns a list: id, dId/d(VD VG VS VB), the charge matrix dQ_i/dV_j with i and j in
# card order d g s b (16 values), then qf qr vp n is swapped cgs cgd and the terminal
# charges qd qg qs qb. With charges 0 the matrix and everything after swapped is left out.
# The pinch-off, table lookup, saturation level, smooth minimum and gate capacitance
# steps are written out in place, because a proc call costs more here than the
# arithmetic. Each lookup repeats the interpolation of charge term for term, so both
# give the same bits. Change them together.
proc ::blankfill::acm::evaluate {prepared VG VS VD VB {charges 1}} {
    variable pinch_floor
    variable table_low
    variable table_high
    variable table_step
    variable table_segments
    lassign $prepared sign phit specific n0 VT0 gamma phi0 root0 zeta sigma sigma_w dVw qc \
        theta theta2 delta lambda Vclm cox weak n0phi0 groot gamma2 four_n0 zeta1 zeta1sq log100 \
        junction grading potential cov

    # refer to bulk and orient by charge
    set vg [expr {$sign * ($VG - $VB)}]
    set vs [expr {$sign * ($VS - $VB)}]
    set vd [expr {$sign * ($VD - $VB)}]
    set swapped [expr {$vd < $vs}]
    if {$swapped} {
        set low $vd
        set vd $vs
        set vs $low
    }
    set vsum [expr {$vs + $vd}]

    # weight of weak inversion from a first evaluation without the offset
    set w 0.0
    set wg 0.0
    set ws 0.0
    set wd 0.0
    if {$weak} {
        set drive [expr {$vg - $VT0 + $sigma * $vsum}]
        if {$gamma == 0.0} {
            set vp_weak [expr {$drive / $n0}]
            set dvp_weak [expr {1.0 / $n0}]
        } else {
            set y [expr {$drive + $n0phi0 + $groot}]
            set floor_slope 1.0
            if {$y < 2.0 * $pinch_floor} {
                set floor_slope [expr {exp(($y - 2.0 * $pinch_floor) / $pinch_floor)}]
                set y [expr {$pinch_floor * (1.0 + $floor_slope)}]
            }
            set u_weak [expr {2.0 * $y / (sqrt($gamma2 + $four_n0 * $y) + $gamma)}]
            set vp_weak [expr {$u_weak * $u_weak - $phi0}]
            set dvp_weak [expr {$floor_slope / ($n0 + 0.5 * $gamma / $u_weak)}]
        }

        # look up the level in the table, or call charge outside it
        set x [expr {($vp_weak - $vs) / $phit}]
        if {$x >= $table_low && $x < $table_high} {
            set position [expr {($x - $table_low) / $table_step}]
            set k [expr {int($position)}]
            set t [expr {$position - $k}]
            lassign [lindex $table_segments $k] q0 d0 q1 d1
            set t2 [expr {$t * $t}]
            set t3 [expr {$t2 * $t}]
            set q_weak [expr {(2.0 * $t3 - 3.0 * $t2 + 1.0) * $q0 + ($t3 - 2.0 * $t2 + $t) * $d0
                              + (3.0 * $t2 - 2.0 * $t3) * $q1 + ($t3 - $t2) * $d1}]
        } else {
            set q_weak [charge $x]
        }

        set slope [expr {-$qc / (($q_weak + $qc) * ($q_weak + $qc)) * $q_weak / (1.0 + $q_weak) / $phit}]
        set w [expr {$qc / ($q_weak + $qc)}]
        set wg [expr {$slope * $dvp_weak}]
        set ws [expr {$slope * ($dvp_weak * $sigma - 1.0)}]
        set wd [expr {$slope * $dvp_weak * $sigma}]
    }

    # pinch-off voltage with DIBL by level and the weak-inversion offset
    # With gamma = 0 this is Vp = X / n0 of (2.9f). Otherwise X = n0 Vp + gamma
    # (sqrt(phi0 + Vp) - sqrt(phi0)), the exact relation of Section 2.2 for n0 = 1, and
    # n = dX/dVp. Below the floor the root is held up, which keeps n and dn finite.
    set dibl [expr {$sigma + ($sigma_w - $sigma) * $w}]
    set lever [expr {$dVw + ($sigma_w - $sigma) * $vsum}]
    set drive [expr {$vg - $VT0 + $dVw * $w + $dibl * $vsum}]
    if {$gamma == 0.0} {
        set vp [expr {$drive / $n0}]
        set dvp [expr {1.0 / $n0}]
        set n $n0
        set dn 0.0
        set u 0.0
    } else {
        set y [expr {$drive + $n0phi0 + $groot}]
        set floor_slope 1.0
        if {$y < 2.0 * $pinch_floor} {
            set floor_slope [expr {exp(($y - 2.0 * $pinch_floor) / $pinch_floor)}]
            set y [expr {$pinch_floor * (1.0 + $floor_slope)}]
        }
        set u [expr {2.0 * $y / (sqrt($gamma2 + $four_n0 * $y) + $gamma)}]
        set n [expr {$n0 + 0.5 * $gamma / $u}]
        set vp [expr {$u * $u - $phi0}]
        set dvp [expr {$floor_slope / $n}]
        set dn [expr {-0.25 * $gamma / ($u * $u * $u)}]
    }
    set vpg [expr {$dvp * (1.0 + $lever * $wg)}]
    set vps [expr {$dvp * ($dibl + $lever * $ws)}]
    set vpd [expr {$dvp * ($dibl + $lever * $wd)}]

    # look up the source-end level
    set x [expr {($vp - $vs) / $phit}]
    if {$x >= $table_low && $x < $table_high} {
        set position [expr {($x - $table_low) / $table_step}]
        set k [expr {int($position)}]
        set t [expr {$position - $k}]
        lassign [lindex $table_segments $k] q0 d0 q1 d1
        set t2 [expr {$t * $t}]
        set t3 [expr {$t2 * $t}]
        set qf [expr {(2.0 * $t3 - 3.0 * $t2 + 1.0) * $q0 + ($t3 - 2.0 * $t2 + $t) * $d0
                      + (3.0 * $t2 - 2.0 * $t3) * $q1 + ($t3 - $t2) * $d1}]
    } else {
        set qf [charge $x]
    }

    # look up the drain-end level
    set x [expr {($vp - $vd) / $phit}]
    if {$x >= $table_low && $x < $table_high} {
        set position [expr {($x - $table_low) / $table_step}]
        set k [expr {int($position)}]
        set t [expr {$position - $k}]
        lassign [lindex $table_segments $k] q0 d0 q1 d1
        set t2 [expr {$t * $t}]
        set t3 [expr {$t2 * $t}]
        set qr [expr {(2.0 * $t3 - 3.0 * $t2 + 1.0) * $q0 + ($t3 - 2.0 * $t2 + $t) * $d0
                      + (3.0 * $t2 - 2.0 * $t3) * $q1 + ($t3 - $t2) * $d1}]
    } else {
        set qr [charge $x]
    }

    # differentiate the levels
    set kf [expr {$qf / (1.0 + $qf) / $phit}]
    set kr [expr {$qr / (1.0 + $qr) / $phit}]
    set qfg [expr {$kf * $vpg}]
    set qfs [expr {$kf * ($vps - 1.0)}]
    set qfd [expr {$kf * $vpd}]
    set qrg [expr {$kr * $vpg}]
    set qrs [expr {$kr * $vps}]
    set qrd [expr {$kr * ($vpd - 1.0)}]
    set vds [expr {$vd - $vs}]

    # drain level under velocity saturation
    # The saturation level of (2.56) is written without subtracting large terms, so
    # zeta = 0 gives exactly 0 and a small zeta keeps full precision.
    set qe $qr
    set qeg $qrg
    set qes $qrs
    set qed $qrd
    if {$zeta > 0.0} {
        set e [expr {2.0 * $qf * $zeta / $zeta1sq}]
        set root [expr {sqrt(1.0 + $e)}]
        set qdsat [expr {$qf * ($zeta * (1.0 + $root) + $e / (1.0 + $root)) / ($zeta1 * (1.0 + $root))}]
        set qdsat_slope [expr {1.0 - 1.0 / ($zeta1 * $root)}]
        if {$delta == 0.0} {
            if {$qr < $qdsat} {
                set qe $qdsat
                set qeg [expr {$qdsat_slope * $qfg}]
                set qes [expr {$qdsat_slope * $qfs}]
                set qed [expr {$qdsat_slope * $qfd}]
            }
        } else {
            set vsat [expr {$phit * ($qf - $qdsat + log($qf / $qdsat))}]
            set vsat_slope [expr {$phit * (1.0 - $qdsat_slope + 1.0 / $qf - $qdsat_slope / $qdsat)}]

            # take the smooth minimum of VDS and vsat, with a = d/dVDS and b = d/dvsat
            # It is written as a quotient that is exactly zero at VDS = 0 and keeps its
            # slope there, so the drain conductance never vanishes.
            set v1 [expr {$vsat - $vds - $delta}]
            set root [expr {sqrt($v1 * $v1 + 4.0 * $delta * $vsat)}]
            set veff [expr {2.0 * $vsat * $vds / ($vsat + $vds + $delta + $root)}]
            set a [expr {0.5 * (1.0 + $v1 / $root)}]
            set b [expr {0.5 * (1.0 - ($v1 + 2.0 * $delta) / $root)}]
            set veffg [expr {$b * $vsat_slope * $qfg}]
            set veffs [expr {-$a + $b * $vsat_slope * $qfs}]
            set veffd [expr {$a + $b * $vsat_slope * $qfd}]

            # look up the level at the effective drain
            set x [expr {($vp - $vs - $veff) / $phit}]
            if {$x >= $table_low && $x < $table_high} {
                set position [expr {($x - $table_low) / $table_step}]
                set k [expr {int($position)}]
                set t [expr {$position - $k}]
                lassign [lindex $table_segments $k] q0 d0 q1 d1
                set t2 [expr {$t * $t}]
                set t3 [expr {$t2 * $t}]
                set qe [expr {(2.0 * $t3 - 3.0 * $t2 + 1.0) * $q0 + ($t3 - 2.0 * $t2 + $t) * $d0
                              + (3.0 * $t2 - 2.0 * $t3) * $q1 + ($t3 - $t2) * $d1}]
            } else {
                set qe [charge $x]
            }

            set ke [expr {$qe / (1.0 + $qe) / $phit}]
            set qeg [expr {$ke * ($vpg - $veffg)}]
            set qes [expr {$ke * ($vps - 1.0 - $veffs)}]
            set qed [expr {$ke * ($vpd - $veffd)}]
        }
    }

    # channel-length modulation past the (2.29) saturation voltage
    # This smooth minimum is the one above, and delta = 0 gives the plain minimum.
    set shrink 0.0
    set shrinkg 0.0
    set shrinks 0.0
    set shrinkd 0.0
    if {$lambda != 0.0} {
        set vsat [expr {$phit * ($qf + $log100)}]
        if {$delta == 0.0} {
            set excess [expr {$vds <= $vsat ? 0.0 : $vds - $vsat}]
            set a 0.0
            set b 1.0
        } else {
            set v1 [expr {$vsat - $vds - $delta}]
            set root [expr {sqrt($v1 * $v1 + 4.0 * $delta * $vsat)}]
            set excess [expr {$vds - 2.0 * $vsat * $vds / ($vsat + $vds + $delta + $root)}]
            set a [expr {0.5 * (1.0 + $v1 / $root)}]
            set b [expr {0.5 * (1.0 - ($v1 + 2.0 * $delta) / $root)}]
        }
        if {$excess > 0.0} {
            set factor [expr {$lambda / ($Vclm + $excess)}]
            set shrink [expr {$lambda * log(1.0 + $excess / $Vclm)}]
            set shrinkg [expr {-$factor * $b * $phit * $qfg}]
            set shrinks [expr {$factor * (-1.0 + $a - $b * $phit * $qfs)}]
            set shrinkd [expr {$factor * (1.0 - $a - $b * $phit * $qfd)}]
            if {$shrink >= 1.0} {
                error "channel-length modulation leaves no channel at VDS = $vds (lambda = $lambda)"
            }
        }
    }

    # mobility degradation by the mean level
    set qm [expr {0.5 * ($qf + $qe)}]
    set mobility [expr {1.0 + $theta * $qm + $theta2 * $qm * $qm}]
    if {$mobility <= 0.0} {
        error "mobility factor $mobility is not positive at a mean level of $qm"
    }
    set mslope [expr {0.5 * ($theta + 2.0 * $theta2 * $qm) / $mobility}]

    # drain current, (2.13) with (2.54)
    set remaining [expr {1.0 - $shrink}]
    set is [expr {$specific * $n / $remaining / $mobility}]
    set diff [expr {$qf - $qe}]
    set span [expr {$qf + $qe + 2.0}]
    set denominator [expr {1.0 + $zeta * $diff}]
    set current [expr {$is * $diff * $span / $denominator}]
    set ratio [expr {$is / $denominator}]
    set damping [expr {$diff * $span * $zeta}]

    # differentiate the current through n, the shrink and the levels
    set dng [expr {$dn * $vpg}]
    set dns [expr {$dn * $vps}]
    set dnd [expr {$dn * $vpd}]
    set sumg [expr {$qfg + $qeg}]
    set sums [expr {$qfs + $qes}]
    set sumd [expr {$qfd + $qed}]
    set diffg [expr {$qfg - $qeg}]
    set diffs [expr {$qfs - $qes}]
    set diffd [expr {$qfd - $qed}]
    set dg [expr {$current * ($dng / $n + $shrinkg / $remaining - $mslope * $sumg)
                  + $ratio * ($diffg * $span + $diff * $sumg - $damping * $diffg / $denominator)}]
    set ds [expr {$current * ($dns / $n + $shrinks / $remaining - $mslope * $sums)
                  + $ratio * ($diffs * $span + $diff * $sums - $damping * $diffs / $denominator)}]
    set dd [expr {$current * ($dnd / $n + $shrinkd / $remaining - $mslope * $sumd)
                  + $ratio * ($diffd * $span + $diff * $sumd - $damping * $diffd / $denominator)}]

    # return the current to the card orientation and polarity
    set flip [expr {$swapped ? -1.0 : 1.0}]
    set id [expr {$sign * $flip * $current}]
    set gd [expr {$flip * ($swapped ? $ds : $dd)}]
    set gg [expr {$flip * $dg}]
    set gs [expr {$flip * ($swapped ? $dd : $ds)}]
    set gb [expr {-($gd + $gg + $gs)}]
    if {!$charges} {
        return [list $id $gd $gg $gs $gb {} $qf $qr $vp $n $is $swapped]
    }

    # charges of Table 2.1 from the unclamped levels
    set sf [expr {1.0 + $qf}]
    set sr [expr {1.0 + $qr}]
    set ss [expr {$sf + $sr}]
    set ss2 [expr {$ss * $ss}]
    set ss3 [expr {$ss2 * $ss}]
    set shape [expr {2.0 / 3.0 * ($sf * $sf + $sf * $sr + $sr * $sr) / $ss - 1.0}]
    set drain_shape [expr {(8.0 * $sf * $sf * $sf + 16.0 * $sf * $sf * $sr - 15.0 * $sf * $sf
        + 24.0 * $sf * $sr * $sr - 30.0 * $sf * $sr + 12.0 * $sr * $sr * $sr - 15.0 * $sr * $sr) / (30.0 * $ss2)}]
    set shape_f [expr {2.0 / 3.0 * $sf * ($sf + 2.0 * $sr) / $ss2}]
    set shape_r [expr {2.0 / 3.0 * $sr * (2.0 * $sf + $sr) / $ss2}]
    set drain_f [expr {4.0 * $sf * ($sf * $sf + 3.0 * $sf * $sr + $sr * $sr) / (15.0 * $ss3)}]
    set drain_r [expr {2.0 * $sr * (8.0 * $sf * $sf + 9.0 * $sf * $sr + 3.0 * $sr * $sr) / (15.0 * $ss3)}]
    set scale [expr {$cox * $phit}]
    set bulk_term [expr {($n0 - 1.0) * $vp + ($gamma > 0.0 ? $gamma * ($u - $root0) : 0.0)}]
    set qi [expr {-$n * $scale * $shape}]
    set qd [expr {-$n * $scale * $drain_shape}]
    set qg [expr {$scale * $shape + $cox * $bulk_term}]
    set qs [expr {$qi - $qd}]
    set qb [expr {-$qg - $qi}]

    # intrinsic gate capacitance to each channel end, (C.6)
    set root_f [expr {sqrt(1.0 + $qf * ($qf + 2.0))}]
    set root_r [expr {sqrt(1.0 + $qr * ($qr + 2.0))}]
    set gate_scale [expr {2.0 / 3.0 * $cox}]
    set root_square [expr {($root_f + $root_r) * ($root_f + $root_r)}]
    set cgs [expr {$gate_scale * ($root_f - 1.0) * ($root_f + 2.0 * $root_r) / $root_square}]
    set cgd [expr {$gate_scale * ($root_r - 1.0) * ($root_r + 2.0 * $root_f) / $root_square}]
    set channel [expr {$cgs + $cgd + ($n - 1.0) * $cox}]

    # gate row from (C.6), other rows by the chain through the levels and n
    set QIg [expr {-$scale * ($dng * $shape + $n * ($shape_f * $qfg + $shape_r * $qrg))}]
    set QIs [expr {-$scale * ($dns * $shape + $n * ($shape_f * $qfs + $shape_r * $qrs))}]
    set QId [expr {-$scale * ($dnd * $shape + $n * ($shape_f * $qfd + $shape_r * $qrd))}]
    set QDg [expr {-$scale * ($dng * $drain_shape + $n * ($drain_f * $qfg + $drain_r * $qrg))}]
    set QDs [expr {-$scale * ($dns * $drain_shape + $n * ($drain_f * $qfs + $drain_r * $qrs))}]
    set QDd [expr {-$scale * ($dnd * $drain_shape + $n * ($drain_f * $qfd + $drain_r * $qrd))}]
    set QGg [expr {$channel * $vpg}]
    set QGs [expr {$channel * $vps - $cgs}]
    set QGd [expr {$channel * $vpd - $cgd}]
    set QSg [expr {$QIg - $QDg}]
    set QSs [expr {$QIs - $QDs}]
    set QSd [expr {$QId - $QDd}]
    set QBg [expr {-$QGg - $QIg}]
    set QBs [expr {-$QGs - $QIs}]
    set QBd [expr {-$QGd - $QId}]

    # return the matrix and charges in card order, the bulk column closing each row
    if {$swapped} {
        set matrix [list \
            $QSs $QSg $QSd [expr {-($QSs + $QSg + $QSd)}] \
            $QGs $QGg $QGd [expr {-($QGs + $QGg + $QGd)}] \
            $QDs $QDg $QDd [expr {-($QDs + $QDg + $QDd)}] \
            $QBs $QBg $QBd [expr {-($QBs + $QBg + $QBd)}]]
        return [list $id $gd $gg $gs $gb $matrix $qf $qr $vp $n $is $swapped $cgd $cgs \
            [expr {$sign * $qs}] [expr {$sign * $qg}] [expr {$sign * $qd}] [expr {$sign * $qb}]]
    }
    set matrix [list \
        $QDd $QDg $QDs [expr {-($QDd + $QDg + $QDs)}] \
        $QGd $QGg $QGs [expr {-($QGd + $QGg + $QGs)}] \
        $QSd $QSg $QSs [expr {-($QSd + $QSg + $QSs)}] \
        $QBd $QBg $QBs [expr {-($QBd + $QBg + $QBs)}]]
    return [list $id $gd $gg $gs $gb $matrix $qf $qr $vp $n $is $swapped $cgs $cgd \
        [expr {$sign * $qd}] [expr {$sign * $qg}] [expr {$sign * $qs}] [expr {$sign * $qb}]]
}

proc ::blankfill::acm::eval {p VG VS VD {VB 0}} {
    variable xi
    foreach name {VG VS VD VB} {
        finite $name [set $name]
    }
    set prepared [prepare $p]
    lassign [evaluate $prepared $VG $VS $VD $VB] id gd gg gs gb matrix qf qr vp n is swapped cgs cgd
    set thermal [lindex $prepared 1]
    set cox [expr {[dict get $p Coxp] * [dict get $p W] * [dict get $p L] * [dict get $p nf]}]
    set vds [expr {abs($VD - $VS)}]
    set vdsat [expr {$thermal * ($qf + log(1.0 / $xi))}]

    # report the oriented levels and the two-terminal forms of (C.10) and (C.16)
    return [dict create id $id gd $gd gg $gg gs $gs gb $gb matrix $matrix \
        i_f [expr {$qf * ($qf + 2.0)}] i_r [expr {$qr * ($qr + 2.0)}] q_f $qf q_r $qr vp $vp n $n \
        vdsat $vdsat saturated [expr {$vds > $vdsat}] swapped $swapped is $is \
        gms [expr {2.0 * $is * $qf / $thermal}] cgs $cgs cgd $cgd \
        cgb [expr {($n - 1.0) / $n * ($cox - $cgs - $cgd)}] \
        cbs [expr {($n - 1.0) * $cgs}] cbd [expr {($n - 1.0) * $cgd}] \
        cov [lindex $prepared end]]
}

proc ::blankfill::acm::charges {p VG VS VD {VB 0}} {
    foreach name {VG VS VD VB} {
        finite $name [set $name]
    }
    lassign [evaluate [prepare $p] $VG $VS $VD $VB] id gd gg gs gb matrix qf qr vp n is swapped cgs cgd qd qg qs qb
    return [dict create qi [expr {$qs + $qd}] qg $qg qb $qb qs $qs qd $qd]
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
    prepare $p
    foreach name {VG VD VS VB} {
        finite $name [set $name]
    }
    if {$VD == $VS} {
        error "Early voltage needs VD different from VS"
    }
    set id [expr {abs([dict get [eval $p $VG $VS $VD $VB] id])}]

    # Separate the DIBL and CLM conductances
    set dibl_conductance [conductance [dict replace $p lambda 0.0] $VG $VD $VS $VB]
    set clm_conductance [conductance [dict replace $p sigma 0.0 sigma_w 0.0] $VG $VD $VS $VB]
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
