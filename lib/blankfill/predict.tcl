# Cell transient predictor

namespace eval ::blankfill::predict {
    variable step_limit 20000
    variable newton_limit 25
    # Largest Newton update at which a step is taken as converged, in volts. Newton
    # converges quadratically, so the update just applied leaves an error near 1e-8 V,
    # far below the error target of a step.
    variable newton_tolerance 1e-4
    variable dc_limit 200
    variable dv_max 0.1
    # Error target of one step: the voltage that a node moving at its present slope
    # covers in lte_time, so that a slow edge is held to the same timing error as a
    # fast one, kept between a hundredth of lte_target and lte_target itself.
    variable lte_target 2e-4
    variable lte_time 0.002e-12
    variable gmin_steps {1e-3 1e-5 1e-7 1e-9 1e-11 0.0}

    # Conductance across every drain and source junction to its bulk, ngspice's default
    # gmin. A net between two devices that are both off (sndPSb of hdll mux2_1) then
    # settles where its wells hold it instead of leaving the DC Jacobian singular.
    variable junction_gmin 1e-12
    variable source_steps {0.1 0.2 0.35 0.5 0.65 0.8 0.9 1.0}

    # dV step of the one extra prediction per entry, in volts
    variable dv_step 0.002

    # tables of the group edges of the cell being characterised, and predictions by key
    variable tables
    variable cache

    # DC solutions by circuit, parameters, input and guess (see settle); a circuit is
    # named by its assembly procedure, which no other circuit of the process shares
    variable solved

    # predictions made and their CPU seconds, by the group edge they served
    variable spent {}
    variable current {}

    # device evaluations so far
    variable evaluations 0

    # assembly procedures written so far, one a circuit (see assembler)
    variable assemblers 0
}
namespace eval ::blankfill::predict::assembly {}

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

    # Map each terminal to an unknown index, a fixed net or the input (-1)
    set devices {}
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        if {![dict exists $models $name]} {
            error "no ACM parameters for device $name of [dict get $cell cell]"
        }
        set slots {}
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {$net eq $pin} {
                lappend slots [list input -1]
            } elseif {[dict exists $known $net]} {
                lappend slots [list known $net]
            } else {
                lappend slots [list unknown [lsearch -exact $unknown $net]]
            }
        }
        set prepared [::blankfill::acm::prepare [dict get $models $name]]
        lappend devices [list $name $prepared $slots [expr {[dict get $device g] eq $pin}]]
    }

    set plans [plans $devices $known]
    set output_index [lsearch -exact $unknown $output]
    return [dict create cell [dict get $cell cell] arc $arc library $library known $known \
        unknown $unknown output $output_index devices $devices plans $plans \
        assembler [assembler $plans [llength $unknown] $output_index]]
}

# Stamp plans of the devices, so that assembly needs no lookups or branches per entry
# Each plan holds the prepared model, the source of each terminal voltage (an unknown
# index, the input, or a fixed voltage to be scaled), whether the gate is the switching
# input, and lists of stamps in the order that assembly adds them:
#   currents     {sense k}                     rows d (+) and s (-) that are unknowns
#   conductance  {k j column sense}            current rows by unknown columns
#   capacitance  {k j entry overlap}           charge rows by unknown columns
#   coupling     {k entry overlap}             charge rows by the input column
#   pin_row      {j entry overlap}             the input's charge row by unknown columns
#   pin_self     {entry overlap}               the input's charge row by its own column
#   junctions    {k bulk}                      drain and source unknowns and their bulk voltage
# The overlap is the constant that the gate overlaps add to that matrix entry.
proc ::blankfill::predict::plans {devices known} {
    set plans {}
    foreach device $devices {
        lassign $device name prepared slots switching
        set cov [lindex $prepared end]
        set overlaps [list $cov [expr {-$cov}] 0.0 0.0 [expr {-$cov}] [expr {2.0 * $cov}] [expr {-$cov}] 0.0 \
            0.0 [expr {-$cov}] $cov 0.0 0.0 0.0 0.0 0.0]
        set sources {}
        foreach slot $slots {
            lassign $slot kind where
            switch -- $kind {
                unknown {lappend sources [list unknown $where]}
                input {lappend sources {input 0}}
                default {lappend sources [list known [dict get $known $where]]}
            }
        }
        set currents {}
        set conductance {}
        set capacitance {}
        set coupling {}
        set pin_row {}
        set pin_self {}
        foreach row {0 1 2 3} slot $slots {
            lassign $slot kind k
            if {$kind eq "input"} {
                foreach column {0 1 2 3} other $slots {
                    lassign $other kind_j j
                    set entry [expr {4 * $row + $column}]
                    if {$kind_j eq "unknown"} {
                        lappend pin_row [list $j $entry [lindex $overlaps $entry]]
                    } elseif {$kind_j eq "input"} {
                        lappend pin_self [list $entry [lindex $overlaps $entry]]
                    }
                }
                continue
            }
            if {$kind ne "unknown"} {
                continue
            }
            set sense [expr {$row == 0 ? 1.0 : $row == 2 ? -1.0 : 0.0}]
            if {$sense != 0.0} {
                lappend currents [list $sense $k]
            }
            foreach column {0 1 2 3} other $slots {
                lassign $other kind_j j
                set entry [expr {4 * $row + $column}]
                if {$kind_j eq "unknown"} {
                    lappend capacitance [list $k $j $entry [lindex $overlaps $entry]]
                    if {$sense != 0.0} {
                        lappend conductance [list $k $j $column $sense]
                    }
                } elseif {$kind_j eq "input"} {
                    lappend coupling [list $k $entry [lindex $overlaps $entry]]
                }
            }
        }
        # drain and source nets with their bulk voltage, for the junction conductance
        set junctions {}
        lassign [lindex $slots 3] bulk_kind bulk_where
        if {$bulk_kind eq "known"} {
            foreach row {0 2} {
                lassign [lindex $slots $row] kind k
                if {$kind eq "unknown"} {
                    lappend junctions [list $k [dict get $known $bulk_where]]
                }
            }
        }
        lappend plans [list $prepared $sources $switching $currents $conductance $capacitance $coupling $pin_row $pin_self $junctions]
    }
    return $plans
}

# Input ramp of one point
# Returns {start end}: the full swing lasts transition x derate / (upper - lower).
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

# Currents, conductances and charge derivatives at one state
# Returns {currents conductance capacitance coupling pin_row pin_self}: the current
# leaving each unknown net into the devices, its derivative by each unknown, dQ/dV
# of each unknown net by each unknown and by the input, and the input net's own row.
#   scale  multiplies every fixed voltage (source stepping)
# The work is done by the circuit's own procedure, written from its plans by assembler.
proc ::blankfill::predict::assemble {circuit volts input params {scale 1.0}} {
    return [[dict get $circuit assembler] $circuit $volts $input $params $scale]
}

# Write the assembly procedure of one circuit's plans and return its name
# The procedure is straight-line Tcl with one variable per matrix entry: it adds the
# stamps of each device in plan order, as the plans list them, so every entry gets the
# same sums in the same order as a loop over the plans would give. Constants of the
# plans (senses, overlaps, fixed voltages) are written as literals, which Tcl reads back
# as the same doubles.
#   count   number of unknowns
#   output  index of the output among them
proc ::blankfill::predict::assembler {plans count output} {
    variable assemblers
    set name ::blankfill::predict::assembly::c[incr assemblers]
    set body {}
    append body "variable ::blankfill::predict::evaluations\n"
    append body "variable ::blankfill::predict::junction_gmin\n"
    append body "incr evaluations [llength $plans]\n"
    append body "set kappa \[dict get \$params kappa\]\n"
    append body "set shift \[dict get \$params dV\]\n"
    append body "set plans \[dict get \$circuit plans\]\n"
    # every entry that a stamp reaches starts at 0.0, the others stay 0.0
    set used {}
    set index 0
    foreach plan $plans {
        lassign $plan prepared sources switching current_stamps conductance_stamps capacitance_stamps \
            coupling_stamps pin_row_stamps pin_self_stamps junctions
        append body "# device $index\n"
        set values {}
        foreach source $sources {
            lassign $source kind where
            switch -- $kind {
                unknown {lappend values "\[lindex \$volts $where\]"}
                input {lappend values "\$input"}
                default {lappend values "\[expr {\$scale * ([literal $where])}\]"}
            }
        }
        lassign $values vd vg vs vb
        append body "set vd $vd\nset vg $vg\nset vs $vs\nset vb $vb\n"
        if {$switching} {
            append body "set vg \[expr {\$vg - \$shift}\]\n"
        }
        append body "lassign \[::blankfill::acm::evaluate \[lindex \$plans $index 0\] \$vg \$vs \$vd \$vb\] id gd gg gs gb matrix\n"
        append body "set k0 \[expr {\$kappa * \$gd}\]\nset k1 \[expr {\$kappa * \$gg}\]\nset k2 \[expr {\$kappa * \$gs}\]\nset k3 \[expr {\$kappa * \$gb}\]\n"
        foreach stamp $current_stamps {
            lassign $stamp sense k
            append body [accumulate i_$k "([literal $sense]) * \$kappa * \$id" used]
        }
        foreach stamp $capacitance_stamps {
            lassign $stamp k j entry overlap
            append body [accumulate c_${k}_$j "(\[lindex \$matrix $entry\] + ([literal $overlap]))" used]
        }
        foreach stamp $conductance_stamps {
            lassign $stamp k j column sense
            append body [accumulate g_${k}_$j "([literal $sense]) * \$k$column" used]
        }
        foreach stamp $coupling_stamps {
            lassign $stamp k entry overlap
            append body [accumulate u_$k "(\[lindex \$matrix $entry\] + ([literal $overlap]))" used]
        }
        foreach stamp $pin_row_stamps {
            lassign $stamp j entry overlap
            append body [accumulate p_$j "(\[lindex \$matrix $entry\] + ([literal $overlap]))" used]
        }
        foreach stamp $pin_self_stamps {
            lassign $stamp entry overlap
            append body [accumulate pin_self "(\[lindex \$matrix $entry\] + ([literal $overlap]))" used]
        }
        # A junction's capacitance is stamped only where the device has one, so that a fit
        # without junctions assembles exactly as before.
        set sign [lindex $prepared 0]
        set charged [expr {[lindex $prepared end-3] > 0.0}]
        foreach junction $junctions {
            lassign $junction k bulk
            append body [accumulate i_$k "\$junction_gmin * (\[lindex \$volts $k\] - \$scale * ([literal $bulk]))" used]
            append body [accumulate g_${k}_$k "\$junction_gmin" used]
            if {$charged} {
                set reverse "\[expr {([literal $sign]) * (\[lindex \$volts $k\] - \$scale * ([literal $bulk]))}\]"
                append body [accumulate c_${k}_$k "\[lindex \[::blankfill::acm::junction \[lindex \$plans $index 0\] $reverse 0\] 0\]" used]
            }
        }
        incr index
    }
    # the load and parasitic at the output
    append body "set load \[expr {\[dict get \$params load\] + \[dict get \$params Cp\]}\]\n"
    append body [accumulate c_${output}_$output "\$load" used]

    # gather the entries into the lists of the result
    set initial {}
    foreach variable $used {
        append initial "set $variable 0.0\n"
    }
    set lists {}
    foreach prefix {i u p} {
        set row {}
        for {set k 0} {$k < $count} {incr k} {
            lappend row [expr {"${prefix}_$k" in $used ? "\$${prefix}_$k" : "0.0"}]
        }
        dict set lists $prefix "\[list [join $row]\]"
    }
    foreach prefix {g c} {
        set matrix_rows {}
        for {set k 0} {$k < $count} {incr k} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                lappend row [expr {"${prefix}_${k}_$j" in $used ? "\$${prefix}_${k}_$j" : "0.0"}]
            }
            lappend matrix_rows "\[list [join $row]\]"
        }
        dict set lists $prefix "\[list [join $matrix_rows]\]"
    }
    set self [expr {"pin_self" in $used ? "\$pin_self" : "0.0"}]
    append body "return \[list [dict get $lists i] [dict get $lists g] [dict get $lists c] [dict get $lists u] [dict get $lists p] $self\]\n"
    proc $name {circuit volts input params scale} $initial$body
    return $name
}

# One line of an assembly procedure that adds a term to an entry, noting the entry
proc ::blankfill::predict::accumulate {variable term usedName} {
    upvar 1 $usedName used
    if {$variable ni $used} {
        lappend used $variable
    }
    return "set $variable \[expr {\$$variable + $term}\]\n"
}

# A number of the plans as a literal that Tcl reads back as the same double
proc ::blankfill::predict::literal {value} {
    if {![string is double -strict $value]} {
        error "plan constant $value is not a number"
    }
    return $value
}

# Solve a small dense system by Gaussian elimination with partial pivoting
# Each elimination works on whole rows: the entries left of the pivot column are never
# read again, so they are updated along with the rest, and every entry that is read
# gets the same operations in the same order as a loop over the columns from the pivot.
proc ::blankfill::predict::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set largest [expr {abs([lindex $matrix $column $column])}]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set magnitude [expr {abs([lindex $matrix $row $column])}]
            if {$magnitude > $largest} {
                set pivot $row
                set largest $magnitude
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
        set top [lindex $matrix $column]
        set head [lindex $top $column]
        set head_value [lindex $vector $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set current [lindex $matrix $row]
            set factor [expr {[lindex $current $column] / $head}]
            if {$factor == 0.0} {
                continue
            }
            lset matrix $row [lmap a $current b $top {expr {$a - $factor * $b}}]
            lset vector $row [expr {[lindex $vector $row] - $factor * $head_value}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set current [lindex $matrix $row]
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $current $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $current $row]}]
    }
    return $result
}

# Start of Newton at t(n+1) from the voltages at t(n), t(n-1) and t(n-2)
# The parabola through three points, the line through two, or the last voltages.
#   points  {volts(n) volts(n-1) volts(n-2)}, as many as are known
#   steps   {h(n+1) h(n) h(n-1)}
proc ::blankfill::predict::start {points steps} {
    lassign $steps step previous earlier
    lassign $points now before oldest
    if {[llength $points] >= 3 && $earlier ne ""} {
        set span [expr {$previous + $earlier}]
        set l0 [expr {($step + $previous) * ($step + $span) / ($previous * $span)}]
        set l1 [expr {-$step * ($step + $span) / ($previous * $earlier)}]
        set l2 [expr {$step * ($step + $previous) / ($span * $earlier)}]
        return [lmap a $now b $before c $oldest {expr {$l0 * $a + $l1 * $b + $l2 * $c}}]
    }
    if {[llength $points] >= 2 && $previous ne ""} {
        set weight [expr {$step / $previous}]
        return [lmap a $now b $before {expr {$a + $weight * ($a - $b)}}]
    }
    return $now
}

# Take one step of the second-order backward difference with Newton iterations
# The charge moves through the capacitance matrix at the end of the step, so the
# gate row of (C.6) acts on every node. The formula is that of a variable step
# (Gear 2, as in the direct decks); without an older point it is backward Euler.
#   history  {volts input ...} states at t(n) and, when given, t(n-1) and t(n-2)
#   steps    {h(n+1) h(n) h(n-1)}, h(n) empty for backward Euler, h(n-1) given with t(n-2)
proc ::blankfill::predict::advance {circuit params history input_new steps} {
    variable newton_limit
    variable newton_tolerance
    lassign $steps step previous earlier
    set state [lindex $history 0]
    set volts [lindex $state 0]
    set input_old [lindex $state 1]
    set count [llength $volts]
    if {$previous eq "" || [llength $history] < 2} {
        set a0 [expr {1.0 / $step}]
        set a1 [expr {-$a0}]
        set a2 0.0
        set older $volts
    } else {
        set ratio [expr {$step / $previous}]
        set a0 [expr {(1.0 + 2.0 * $ratio) / ($step * (1.0 + $ratio))}]
        set a1 [expr {-(1.0 + $ratio) / $step}]
        set a2 [expr {$ratio * $ratio / ($step * (1.0 + $ratio))}]
        set older [lindex $history 1 0]
    }
    set slope [expr {($input_new - $input_old) / $step}]

    # Start Newton from the parabola through the last three points, or the line through
    # the last two after a restart. The parabola's error is of the order of a step's
    # truncation error, so most steps take one Newton iteration; the convergence test
    # is the same whatever the start.
    set next [start [lmap state $history {lindex $state 0}] $steps]
    for {set iteration 0} {$iteration < $newton_limit} {incr iteration} {
        set assembled [assemble $circuit $next $input_new $params]
        lassign $assembled currents conductance capacitance coupling

        # form the residual and Jacobian of the step
        set derivative {}
        foreach x $next y $volts z $older {
            lappend derivative [expr {$a0 * $x + $a1 * $y + $a2 * $z}]
        }
        set residual {}
        set jacobian {}
        for {set k 0} {$k < $count} {incr k} {
            set sum [expr {[lindex $currents $k] + [lindex $coupling $k] * $slope}]
            set row {}
            foreach farads [lindex $capacitance $k] rate $derivative conductance_kj [lindex $conductance $k] {
                set sum [expr {$sum + $farads * $rate}]
                lappend row [expr {$a0 * $farads + $conductance_kj}]
            }
            lappend residual [expr {-$sum}]
            lappend jacobian $row
        }
        set update [solve $jacobian $residual]

        # limit the update to keep Newton in range
        set largest 0.0
        foreach value $update {
            set largest [expr {max($largest, abs($value))}]
        }
        set scale [expr {$largest > 0.2 ? 0.2 / $largest : 1.0}]
        set next [lmap value $next change $update {expr {$value + $scale * $change}}]
        if {$largest < $newton_tolerance} {
            set derivative [lmap x $next y $volts z $older {expr {$a0 * $x + $a1 * $y + $a2 * $z}}]
            return [list [list $next $input_new {*}[lrange $assembled 0 3] {*}[lrange $assembled 4 5]] $derivative $iteration]
        }
    }
    error "Newton did not converge"
}

# Newton on the static equations, with a conductance to ground of gmin at each net
proc ::blankfill::predict::newton_dc {circuit params input guess gmin scale} {
    variable dc_limit
    set volts $guess
    set count [llength $volts]
    for {set iteration 0} {$iteration < $dc_limit} {incr iteration} {
        lassign [assemble $circuit $volts [expr {$scale * $input}] $params $scale] currents conductance
        set residual {}
        set jacobian {}
        for {set k 0} {$k < $count} {incr k} {
            lappend residual [expr {-([lindex $currents $k] + $gmin * [lindex $volts $k])}]
            set row [lindex $conductance $k]
            lset row $k [expr {[lindex $row $k] + $gmin}]
            lappend jacobian $row
        }
        if {[catch {solve $jacobian $residual} update]} {
            return [list 0 $volts]
        }
        set largest 0.0
        foreach value $update {
            set largest [expr {max($largest, abs($value))}]
        }
        set limit [expr {$largest > 0.1 ? 0.1 / $largest : 1.0}]
        for {set k 0} {$k < $count} {incr k} {
            lset volts $k [expr {[lindex $volts $k] + $limit * [lindex $update $k]}]
        }
        if {$largest < 1e-9} {
            return [list 1 $volts]
        }
    }
    return [list 0 $volts]
}

# Solve the unknowns with the input held, from logic-level guesses
# The solved voltages depend only on the devices, kappa, dV, the input, the guess and
# the solver's settings, not on the load or Cp, so every point of a table that shares
# them reuses one solve; a failed solve is never kept.
proc ::blankfill::predict::settle {circuit params input guess} {
    variable gmin_steps
    variable source_steps
    variable dc_limit
    variable junction_gmin
    variable solved
    set key [list [dict get $circuit assembler] [dict get $params kappa] [dict get $params dV] $input $guess \
        $dc_limit $gmin_steps $source_steps $junction_gmin]
    if {![info exists solved($key)]} {
        set solved($key) [dc_start $circuit $params $input $guess]
    }
    set volts $solved($key)
    return [list $volts $input {*}[assemble $circuit $volts $input $params]]
}

# The static solve of settle: plain Newton first, then gmin stepping, then source
# stepping; an error when all three fail
proc ::blankfill::predict::dc_start {circuit params input guess} {
    variable gmin_steps
    variable source_steps
    lassign [newton_dc $circuit $params $input $guess 0.0 1.0] converged volts
    if {!$converged} {
        set volts $guess
        set converged 1
        foreach gmin $gmin_steps {
            lassign [newton_dc $circuit $params $input $volts $gmin 1.0] converged volts
            if {!$converged} {
                break
            }
        }
    }
    if {!$converged} {
        set volts [lmap value $guess {expr {0.0}}]
        set converged 1
        foreach scale $source_steps {
            lassign [newton_dc $circuit $params $input $volts 1e-12 $scale] converged volts
            if {!$converged} {
                break
            }
        }
        if {$converged} {
            lassign [newton_dc $circuit $params $input $volts 0.0 1.0] converged volts
        }
    }
    if {!$converged} {
        error "DC start of [dict get $circuit cell] failed after Newton, gmin and source stepping"
    }
    return $volts
}

# Crossing time of a level between two points with their slopes
# A cubic Hermite segment is searched by bisection, so the measured times keep the
# integrator's second order rather than that of a straight chord.
proc ::blankfill::predict::hermite_crossing {t0 v0 d0 t1 v1 d1 level} {
    set h [expr {$t1 - $t0}]
    set low 0.0
    set high 1.0
    set rising [expr {$v1 > $v0}]
    for {set k 0} {$k < 50} {incr k} {
        set s [expr {0.5 * ($low + $high)}]
        set s2 [expr {$s * $s}]
        set s3 [expr {$s2 * $s}]
        set value [expr {(2.0 * $s3 - 3.0 * $s2 + 1.0) * $v0 + ($s3 - 2.0 * $s2 + $s) * $h * $d0
                         + (3.0 * $s2 - 2.0 * $s3) * $v1 + ($s3 - $s2) * $h * $d1}]
        if {($value < $level) == $rising} {
            set low $s
        } else {
            set high $s
        }
    }
    return [expr {$t0 + 0.5 * ($low + $high) * $h}]
}

# First time a sampled waveform with slopes crosses a level in one direction
proc ::blankfill::predict::smooth_crossing {times values slopes level rising} {
    for {set k 1} {$k < [llength $times]} {incr k} {
        set v0 [lindex $values $k-1]
        set v1 [lindex $values $k]
        if {($rising && $v0 < $level && $v1 >= $level) || (!$rising && $v0 > $level && $v1 <= $level)} {
            return [hermite_crossing [lindex $times $k-1] $v0 [lindex $slopes $k-1] \
                [lindex $times $k] $v1 [lindex $slopes $k] $level]
        }
    }
    return {}
}

# Predict delay, slew and input charge of one point
#   point   {transition T load C ?settle 0|1? ?probe_at TIME?}; with settle 0 the
#           integration stops at the output's last threshold, so the input charge it
#           returns is partial. With probe_at it returns the voltage of every unknown net
#           at that time, counted from the start of the input ramp, as probes. With
#           cross_net NET it returns as cross the time from the input's threshold to the
#           net's first crossing of mid-rail. With trace 1 it runs on until settled and
#           returns as trace a row {t v1 v2 ...} of the unknown nets at the DC start (t = 0)
#           and at every accepted step, t counted from the start of the input ramp
#   params  {kappa K dV V Cp C}
#   guess   initial voltages of the unknowns, in order
proc ::blankfill::predict::point {circuit point params guess} {
    variable evaluations
    set evaluations_before $evaluations
    variable step_limit
    variable lte_target
    variable lte_time
    variable dv_max
    set library [dict get $circuit library]
    set vdd [dict get $library vdd]
    set rising [expr {[dict get $circuit arc edge] eq "rise"}]
    set transition [dict get $point transition]
    set params [dict merge $params [list load [dict get $point load]]]
    set settled [expr {[dict exists $point settle] ? [dict get $point settle] : 1}]
    set tracing [expr {[dict exists $point trace] && [dict get $point trace]}]
    if {$tracing} {
        set settled 1
    }
    set probe_at [expr {[dict exists $point probe_at] ? [dict get $point probe_at] : ""}]
    set probes {}
    set cross_index [expr {[dict exists $point cross_net] ? [lsearch -exact [dict get $circuit unknown] [dict get $point cross_net]] : -1}]
    if {[dict exists $point cross_net] && $cross_index < 0} {
        error "[dict get $point cross_net] is no internal net of [dict get $circuit cell]"
    }
    set cross_at {}
    lassign [ramp $library $transition] start full

    # start from the solved state before the edge
    set before [expr {$rising ? 0.0 : $vdd}]
    set state [settle $circuit $params $before $guess]
    set output [dict get $circuit output]
    set begin [lindex $state 0 $output]
    set out_rising [expr {$begin < 0.5 * $vdd}]
    set count [llength [lindex $state 0]]
    if {$probe_at ne "" && $probe_at <= 0.0} {
        set probes [lindex $state 0]
    }
    if {$tracing} {
        set trace [list [list 0.0 {*}[lindex $state 0]]]
    }

    # integrate through the edge
    set time 0.0
    set step [expr {max(1e-14, $full / 50.0)}]
    set history [list $state]
    set intervals {}
    set points [list [list 0.0 [lindex $state 0]]]
    set times [list 0.0]
    set outputs [list $begin]
    set slopes [list 0.0]
    set charge 0.0
    set last [expr {$out_rising ? [dict get $library upper] * $vdd : [dict get $library lower] * $vdd}]
    set done_at {}
    set total 0
    set rejected 0
    while {1} {
        if {[incr total] > $step_limit} {
            error "prediction of [dict get $circuit cell] stopped at the step limit of $step_limit"
        }

        # land exactly on the end of the ramp
        set next_time [expr {$time + $step}]
        if {$time < $full && $next_time > $full} {
            set next_time $full
        }
        set interval [expr {$next_time - $time}]
        set input_new [input_volts $library $rising $full $next_time]

        if {[catch {advance $circuit $params $history $input_new [list $interval {*}$intervals]} result]} {
            set step [expr {$interval / 4.0}]
            if {$step < 1e-18} {
                error "prediction of [dict get $circuit cell] failed: $result"
            }
            continue
        }
        lassign $result next_state derivative
        set volts [lindex $state 0]
        set next [lindex $next_state 0]

        # estimate the local truncation error from the third divided difference
        set largest 0.0
        foreach old $volts new $next {
            set largest [expr {max($largest, abs($new - $old))}]
        }
        set error 0.0
        set estimated [expr {[llength $points] >= 3}]
        if {$estimated} {
            lassign [lindex $points end-2] ta va
            lassign [lindex $points end-1] tb vb
            lassign [lindex $points end] tc vc
            set td $next_time
            foreach a $va b $vb c $vc d $next rate $derivative {
                set ab [expr {($b - $a) / ($tb - $ta)}]
                set bc [expr {($c - $b) / ($tc - $tb)}]
                set cd [expr {($d - $c) / ($td - $tc)}]
                set abc [expr {($bc - $ab) / ($tc - $ta)}]
                set bcd [expr {($cd - $bc) / ($td - $tb)}]
                set third [expr {($bcd - $abc) / ($td - $ta)}]
                set local [expr {4.0 / 3.0 * $interval * $interval * $interval * abs($third)}]
                set error [expr {max($error, $local / min($lte_target, max(0.01 * $lte_target, $lte_time * abs($rate))))}]
            }
        }
        if {($error > 1.0 || $largest > $dv_max) && $interval > 1e-15} {
            set factor [expr {$error > 0.0 ? 0.9 * pow($error, -1.0 / 3.0) : 0.5}]
            if {$largest > $dv_max} {
                set factor [expr {min($factor, 0.5 * $dv_max / $largest)}]
            }
            set step [expr {$interval * max(0.2, min(0.9, $factor))}]
            incr rejected
            continue
        }

        # add the charge drawn from the input driver
        set input_old [lindex $state 1]
        set moved [expr {0.5 * ([lindex $state 7] + [lindex $next_state 7]) * ($input_new - $input_old)}]
        foreach a [lindex $state 6] b [lindex $next_state 6] old $volts new $next {
            set moved [expr {$moved + 0.5 * ($a + $b) * ($new - $old)}]
        }
        set charge [expr {$charge + $moved}]

        # time the first mid-rail crossing of the asked net, straight between the two steps
        if {$cross_index >= 0 && $cross_at eq ""} {
            set old [lindex $volts $cross_index]
            set new [lindex $next $cross_index]
            set half_rail [expr {0.5 * $vdd}]
            if {($old - $half_rail) * ($new - $half_rail) <= 0.0 && $old != $new} {
                set cross_at [expr {$time + ($half_rail - $old) / ($new - $old) * ($next_time - $time)}]
            }
        }

        # keep the voltages at the probe time, straight between the two steps
        if {$probe_at ne "" && ![llength $probes] && $next_time >= $probe_at} {
            set share [expr {($probe_at - $time) / ($next_time - $time)}]
            set probes [lmap old $volts new $next {expr {$old + $share * ($new - $old)}}]
        }

        # accept the step and restart the formula at the end of the ramp
        set time $next_time
        set state $next_state
        if {$time == $full} {
            set history [list $state]
            set intervals {}
            set points {}
            set interval [expr {$interval / 4.0}]
        } else {
            set history [lrange [list $state {*}$history] 0 2]
            set intervals [lrange [list $interval {*}$intervals] 0 1]
        }
        lappend points [list $time $next]
        if {[llength $points] > 3} {
            set points [lrange $points end-2 end]
        }
        lappend times $time
        lappend outputs [lindex $next $output]
        lappend slopes [lindex $derivative $output]
        if {$tracing} {
            lappend trace [list $time {*}$next]
        }

        # stop once the output has passed its last threshold and, for the charge, settled
        set out [lindex $next $output]
        set passed [expr {($out_rising && $out >= $last) || (!$out_rising && $out <= $last)}]
        if {$passed && !$settled && ($probe_at eq "" || [llength $probes]) && ($cross_index < 0 || $cross_at ne "")} {
            break
        }
        if {$done_at eq "" && $time >= $full && $passed} {
            set done_at $time
        }
        if {$done_at ne "" && $largest < 1e-3 && (($out_rising && $out > 0.98 * $vdd) || (!$out_rising && $out < 0.02 * $vdd))} {
            break
        }
        # Grow gently while too few points follow the last restart to estimate the error,
        # because those steps are backward Euler and only first order.
        if {!$estimated} {
            set factor 1.25
        } else {
            set factor [expr {$error > 0.0 ? 0.9 * pow($error, -1.0 / 3.0) : 2.0}]
        }
        set step [expr {$interval * max(0.5, min(2.0, $factor))}]
    }

    # measure delay and slew at the library thresholds
    # The input ramp is straight, so its crossing is exact.
    set half [expr {[dict get $library input] * $vdd}]
    set t_in [expr {$full * ($rising ? [dict get $library input] : 1.0 - [dict get $library input])}]
    set level [expr {[dict get $library output] * $vdd}]
    set t_out [smooth_crossing $times $outputs $slopes $level $out_rising]
    set low [expr {[dict get $library lower] * $vdd}]
    set high [expr {[dict get $library upper] * $vdd}]
    if {$out_rising} {
        set t_first [smooth_crossing $times $outputs $slopes $low 1]
        set t_second [smooth_crossing $times $outputs $slopes $high 1]
    } else {
        set t_first [smooth_crossing $times $outputs $slopes $high 0]
        set t_second [smooth_crossing $times $outputs $slopes $low 0]
    }
    if {$t_out eq "" || $t_first eq "" || $t_second eq ""} {
        error "predicted output of [dict get $circuit cell] never crossed its thresholds"
    }
    set slew [expr {($t_second - $t_first) / [dict get $library derate]}]
    set result_probes {}
    foreach net [dict get $circuit unknown] volts $probes {
        lappend result_probes $net $volts
    }
    set result [dict create delay [expr {$t_out - $t_in}] slew $slew charge $charge probes $result_probes \
        cross [expr {$cross_at eq "" ? "" : $cross_at - $t_in}] \
        capacitance [expr {abs($charge) / $vdd}] output_rising $out_rising steps $total rejected $rejected \
        evaluations [expr {$evaluations - $evaluations_before}]]
    if {$tracing} {
        dict set result trace $trace
    }
    return $result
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

# Empty the tables, the prediction cache and the counts before the next cell
proc ::blankfill::predict::reset {} {
    variable cache
    variable tables
    variable spent
    variable current
    variable solved
    array unset cache
    array unset tables
    array unset solved
    set spent {}
    set current {}
}

# Predictor circuit of one side state
proc ::blankfill::predict::side_circuit {context group state edge} {
    set arc [::blankfill::logic::arc $group $state $edge]
    set circuit_arc [dict create pin [dict get $arc pin] output [dict get $arc output] \
        state $state edge [dict get $arc input_edge]]
    set cell [dict get $context cell]
    set circuit [circuit $cell [dict get $context models] $circuit_arc [dict get $context library]]
    dict set circuit guess [guess $circuit $cell]
    return $circuit
}

# Predict one point with a cache, counting predictions and their CPU
#   settle  1 to integrate until the output settles, which the input charge needs
proc ::blankfill::predict::cached {circuit params transition load {settle 0}} {
    variable cache
    variable spent
    set key [list [dict get $circuit cell] [dict get $circuit arc] [dict get $circuit devices] $params $transition $load $settle]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    variable current
    set started [::blankfill::util::own_cpu]
    set result [point $circuit [dict create transition $transition load $load settle $settle] \
        [dict create kappa [lindex $params 0] dV [lindex $params 1] Cp [lindex $params 2]] [dict get $circuit guess]]
    set who [expr {$current eq "" ? "other" : $current}]
    dict incr spent $who
    dict incr spent $who,evaluations [dict get $result evaluations]
    dict set spent $who,cpu [expr {([dict exists $spent $who,cpu] ? [dict get $spent $who,cpu] : 0.0) + [::blankfill::util::own_cpu] - $started}]
    set cache($key) $result
    return $result
}

# Slowest predicted side state at a point, the states within two tie bands of it and their slew weights
#   among  state indices to rank, every state when empty
proc ::blankfill::predict::rank {work params transition load {among {}}} {
    variable current
    set current [dict get $work name]
    set circuits [dict get $work circuits]
    if {![llength $among]} {
        set among [::blankfill::util::range [llength $circuits]]
    }
    set delays {}
    foreach index $among {
        lappend delays [dict get [cached [lindex $circuits $index] $params $transition $load] delay]
    }
    set library [dict get $work library]
    set ramp [expr {$transition * [dict get $library derate] / ([dict get $library upper] - [dict get $library lower])}]
    set positions [::blankfill::calibrate::tied $delays $ramp [dict get $library vdd]]
    set weights [::blankfill::calibrate::weights $delays $ramp [dict get $library vdd]]
    set tied [lmap position $positions {lindex $among $position}]
    set slowest [lindex $tied 0]
    foreach index $tied {
        if {[lindex $delays [lsearch -exact $among $index]] > [lindex $delays [lsearch -exact $among $slowest]]} {
            set slowest $index
        }
    }
    return [list $slowest $tied [lmap position $positions {lindex $weights $position}]]
}

# Start the table of a group edge at an origin of the arc parameters
# The table holds, for each grid point it was asked for, the slowest side state at
# the origin, its predicted delay and slew, and their slopes by dV. At the first
# origin each kit entry takes one more prediction with dV raised, and keeps its slopes
# and the states within two tie bands for every later origin, where only those are
# predicted again and the slopes are carried over. Slopes by transition and load come from
# splines along the axes.
proc ::blankfill::predict::table_start {work origin} {
    variable tables
    set name [dict get $work name]
    set axes [list [dict get $work grid transitions] [dict get $work grid loads]]
    set first 1
    set ties {}
    set slopes {}
    if {[info exists tables($name)]} {
        set axes [dict get $tables($name) axes]
        set first 0
        set ties [dict get $tables($name) ties]
        set slopes [dict get $tables($name) slopes]
    }
    set tables($name) [dict create origin $origin axes $axes entries {} lines {} first $first ties $ties slopes $slopes]
}

proc ::blankfill::predict::table_origin {work} {
    variable tables
    return [dict get $tables([dict get $work name]) origin]
}

proc ::blankfill::predict::table_axes {work} {
    variable tables
    return [dict get $tables([dict get $work name]) axes]
}

# Start the table at an origin and predict every point of the kit grid
proc ::blankfill::predict::table_fill {work origin} {
    set grid [dict get $work grid]
    table_start $work $origin
    foreach transition [dict get $grid transitions] {
        foreach load [dict get $grid loads] {
            table_entry $work $transition $load
        }
    }
}

# Set one axis of the table, dropping the splines that no longer fit
proc ::blankfill::predict::table_grow {work axis values} {
    variable tables
    set name [dict get $work name]
    dict set tables($name) axes [lreplace [dict get $tables($name) axes] $axis-1 $axis-1 $values]
    dict set tables($name) lines {}
}

# Raw entry {state delay slew delay_dv slew_dv delay_cp slew_cp delay_cpp slew_cpp slew_state} at one grid point, predicted once
# The delay is the slowest state's and the slew the largest weighted slew over the states
# within two tie bands of it, by the rule of calibrate::combine.
proc ::blankfill::predict::table_entry {work transition load} {
    variable current
    set current [dict get $work name]
    variable tables
    set name [dict get $work name]
    set key [list $transition $load]
    if {[dict exists $tables($name) entries $key]} {
        return [dict get $tables($name) entries $key]
    }
    set origin [dict get $tables($name) origin]
    set first [dict get $tables($name) first]
    set circuits [dict get $work circuits]

    # rank the states, at later origins only those within two bands at the first
    set state 0
    set tied {0}
    set weights {1.0}
    if {[llength $circuits] > 1} {
        set among {}
        if {!$first && [dict exists $tables($name) ties $key]} {
            set among [dict get $tables($name) ties $key]
        }
        lassign [rank $work $origin $transition $load $among] state tied weights
        if {$first} {
            dict set tables($name) ties $key $tied
        }
    }

    # take the delay of the slowest state and the largest weighted slew w S over the states
    set base [cached [lindex $circuits $state] $origin $transition $load]
    set slew_state $state
    set slew_base $base
    set slew_weight 1.0
    set largest [dict get $base slew]
    foreach index $tied weight $weights {
        set result [cached [lindex $circuits $index] $origin $transition $load]
        if {$weight * [dict get $result slew] > $largest} {
            set largest [expr {$weight * [dict get $result slew]}]
            set slew_state $index
            set slew_base $result
            set slew_weight $weight
        }
    }

    # Take the dV and Cp slopes from more predictions at the first origin, and carry them
    # later. A group edge held at an earlier run's parameters, standard errors and
    # estimates is never fitted and needs no slopes, so it predicts each entry once.
    set kit_loads [dict get $work grid loads]
    set kit [expr {[lsearch -exact -real [dict get $work grid transitions] $transition] >= 0
        && [lsearch -exact -real $kit_loads $load] >= 0}]
    if {[dict exists $work fixed]} {
        set slope {0.0 0.0 0.0 0.0 0.0 0.0}
    } elseif {$first || ($kit && ![dict exists $tables($name) slopes $key])} {
        set far [expr {[lsearch -exact -real [lrange $kit_loads 0 1] $load] >= 0}]
        lassign [shifts $work [lindex $circuits $state] $origin $transition $load $base $far] delay_dv delay_cp delay_cpp
        lassign [shifts $work [lindex $circuits $slew_state] $origin $transition $load $slew_base $far slew] slew_dv slew_cp slew_cpp
        # The weight is held, because the linear model needs the slopes of the written slew alone.
        set slope [list $delay_dv [expr {$slew_weight * $slew_dv}] $delay_cp [expr {$slew_weight * $slew_cp}] \
            $delay_cpp [expr {$slew_weight * $slew_cpp}]]
        dict set tables($name) slopes $key $slope
    } else {
        set slope [carried_slopes $work $transition $load]
    }
    set entry [list $state [dict get $base delay] $largest {*}$slope $slew_state]
    dict set tables($name) entries $key $entry
    return $entry
}

# Slopes of one figure by dV and by Cp, and its second difference by Cp, from shifted predictions
# The second difference is taken only where far is set, at the two smallest loads,
# because there Cp changes the load several times over and a straight line misses.
#   kind  delay or slew
proc ::blankfill::predict::shifts {work circuit origin transition load base far {kind delay}} {
    variable dv_step
    set step [::blankfill::calibrate::cp_range [dict get $work grid]]
    set shifted [cached $circuit [lreplace $origin 1 1 [expr {[lindex $origin 1] + $dv_step}]] $transition $load]
    set loaded [cached $circuit [lreplace $origin 2 2 [expr {[lindex $origin 2] + $step}]] $transition $load]
    set value [dict get $base $kind]
    set result [list [expr {([dict get $shifted $kind] - $value) / $dv_step}] [expr {([dict get $loaded $kind] - $value) / $step}] 0.0]
    if {$far} {
        set farther [cached $circuit [lreplace $origin 2 2 [expr {[lindex $origin 2] + 2.0 * $step}]] $transition $load]
        lset result 2 [expr {([dict get $farther $kind] - 2.0 * [dict get $loaded $kind] + $value) / ($step * $step)}]
    }
    return $result
}

# dV and Cp slopes at any point of a table, from those of the kit grid at the first origin
# A kit point takes its own, predicted at the present origin if the first had none.
# Elsewhere a spline along the transitions at every kit load, then along the loads, both
# in the logarithm of the axis, gives each slope. The slopes act only in the linear
# model and the parameter term of the estimate, never in a written value.
proc ::blankfill::predict::carried_slopes {work transition load} {
    variable tables
    set name [dict get $work name]
    set key [list $transition $load]
    if {[dict exists $tables($name) slopes $key]} {
        return [dict get $tables($name) slopes $key]
    }
    set transitions [dict get $work grid transitions]
    set loads [dict get $work grid loads]
    set logs_t [lmap value $transitions {expr {log($value)}}]
    set logs_c [lmap value $loads {expr {log($value)}}]
    set result {}
    foreach kind {0 1 2 3 4 5} {
        set column {}
        foreach kit_load $loads {
            set values [lmap kit_transition $transitions {
                if {![dict exists $tables($name) slopes [list $kit_transition $kit_load]]} {
                    table_entry $work $kit_transition $kit_load
                }
                lindex [dict get $tables($name) slopes [list $kit_transition $kit_load]] $kind
            }]
            lappend column [::blankfill::calibrate::spline_at $logs_t $values \
                [::blankfill::calibrate::spline_slopes $logs_t $values] [expr {log($transition)}]]
        }
        lappend result [::blankfill::calibrate::spline_at $logs_c $column \
            [::blankfill::calibrate::spline_slopes $logs_c $column] [expr {log($load)}]]
    }
    return $result
}

# Derivatives of the raw delay and slew along one axis line
# Along the transitions they are by ln(T), first and second; along the loads by C.
#   axis   1 to vary the transition at a fixed load, 2 to vary the load at a fixed transition
proc ::blankfill::predict::table_line {work axis fixed} {
    variable current
    set current [dict get $work name]
    variable tables
    set name [dict get $work name]
    if {[dict exists $tables($name) lines [list $axis $fixed]]} {
        return [dict get $tables($name) lines [list $axis $fixed]]
    }
    set values [lindex [dict get $tables($name) axes] $axis-1]
    set delays {}
    set slews {}
    foreach value $values {
        set entry [expr {$axis == 1 ? [table_entry $work $value $fixed] : [table_entry $work $fixed $value]}]
        lappend delays [lindex $entry 1]
        lappend slews [lindex $entry 2]
    }

    # spline both figures in the logarithm of the axis
    set logs [lmap value $values {expr {log($value)}}]
    set line {}
    if {$axis == 1 && [dict get $tables($name) first] && ![dict exists $work fixed]} {
        # Predict one guard transition a quarter beyond each end of the axis, so that the
        # end nodes get the slope and curvature of an inner node: kappa moves the
        # transition off the end of the grid, where the table curves most. At a later
        # origin, and for a group edge held at an earlier run's parameters, the slopes
        # serve only the parameter term, so the ends go unguarded.
        set guarded_logs [list [expr {[lindex $logs 0] - log(1.25)}] {*}$logs [expr {[lindex $logs end] + log(1.25)}]]
        set guarded_delays $delays
        set guarded_slews $slews
        foreach end {0 end} scale {0.8 1.25} {
            set entry [table_entry $work [lindex $values $end] $fixed]
            set guard_at [expr {[lindex $values $end] * $scale}]
            set origin [dict get $tables($name) origin]
            set delay_guard [cached [lindex [dict get $work circuits] [lindex $entry 0]] $origin $guard_at $fixed]
            set slew_guard [cached [lindex [dict get $work circuits] [lindex $entry end]] $origin $guard_at $fixed]
            set position [expr {$end eq "0" ? 0 : [llength $guarded_delays]}]
            set guarded_delays [linsert $guarded_delays $position [dict get $delay_guard delay]]
            set guarded_slews [linsert $guarded_slews $position [dict get $slew_guard slew]]
        }
        set delay_slopes [::blankfill::calibrate::spline_slopes $guarded_logs $guarded_delays]
        set slew_slopes [::blankfill::calibrate::spline_slopes $guarded_logs $guarded_slews]
        set delay_curves [::blankfill::calibrate::spline_curvatures $guarded_logs $guarded_delays $delay_slopes]
        set slew_curves [::blankfill::calibrate::spline_curvatures $guarded_logs $guarded_slews $slew_slopes]
        foreach delay_slope [lrange $delay_slopes 1 end-1] slew_slope [lrange $slew_slopes 1 end-1] \
                delay_curve [lrange $delay_curves 1 end-1] slew_curve [lrange $slew_curves 1 end-1] {
            lappend line [list $delay_slope $delay_curve $slew_slope $slew_curve]
        }
    } elseif {$axis == 1} {
        set delay_slopes [::blankfill::calibrate::spline_slopes $logs $delays]
        set slew_slopes [::blankfill::calibrate::spline_slopes $logs $slews]
        foreach delay_slope $delay_slopes slew_slope $slew_slopes \
                delay_curve [::blankfill::calibrate::spline_curvatures $logs $delays $delay_slopes] \
                slew_curve [::blankfill::calibrate::spline_curvatures $logs $slews $slew_slopes] {
            lappend line [list $delay_slope $delay_curve $slew_slope $slew_curve]
        }
    } else {
        foreach delay_slope [::blankfill::calibrate::spline_slopes $logs $delays] \
                slew_slope [::blankfill::calibrate::spline_slopes $logs $slews] value $values {
            lappend line [list [expr {$delay_slope / $value}] [expr {$slew_slope / $value}]]
        }
    }
    dict set tables($name) lines [list $axis $fixed] $line
    return $line
}

# Entries of the sensitivity model at one grid point, {delay-entry slew-entry}
# Slopes by ln(T) come from the splines of the table's transition lines. Slopes by Cp
# come from predictions with the grid's first load interval added, because a spline
# through the kit's loads, 3.6 times apart, gives the slope at the smallest loads 40 %
# wrong.
proc ::blankfill::predict::model_entries {work transition load} {
    lassign [table_entry $work $transition $load] state delay slew delay_dv slew_dv delay_c slew_c delay_cc slew_cc slew_state
    lassign [table_axes $work] transitions loads
    lassign [lindex [table_line $work 1 $load] [lsearch -exact -real $transitions $transition]] delay_x delay_xx slew_x slew_xx
    set step [::blankfill::calibrate::cp_range [dict get $work grid]]
    return [list [list $delay $delay_x $delay_xx $delay_c $delay_dv $delay_cc $step] \
        [list $slew $slew_x $slew_xx $slew_c $slew_dv $slew_cc $step]]
}

# Delay and slew of the sensitivity model at some arc parameters
proc ::blankfill::predict::model_value {work params transition load} {
    set origin [table_origin $work]
    lassign [model_entries $work $transition $load] delay_entry slew_entry
    return [dict create delay [::blankfill::calibrate::entry_value $delay_entry $origin $params] \
        slew [::blankfill::calibrate::entry_value $slew_entry $origin $params]]
}

# Model value of a calibration point, as the arc fit asks for it
proc ::blankfill::predict::model_point {work params point} {
    return [model_value $work $params [dict get $point transition] [dict get $point load]]
}

# Worst difference between the linear model and full predictions at some parameters
# Returns the largest difference in tolerance units of the full prediction, over the
# pairs and both figures, and refuses parameters past the model's range.
proc ::blankfill::predict::model_check {work params pairs} {
    set origin [table_origin $work]
    set reasons [::blankfill::calibrate::model_range $origin $params [::blankfill::calibrate::cp_range [dict get $work grid]]]
    if {[llength $reasons]} {
        error "[dict get $work name]: the linear model about {$origin} can't stand in at {$params}: [join $reasons {, }]"
    }
    set worst 0.0
    foreach pair $pairs {
        lassign $pair transition load
        set entry [table_entry $work $transition $load]
        set model [model_value $work $params $transition $load]
        foreach kind {delay slew} state [list [lindex $entry 0] [lindex $entry end]] {
            set full [cached [lindex [dict get $work circuits] $state] $params $transition $load]
            set worst [expr {max($worst, abs([::blankfill::calibrate::residual [dict get $full $kind] [dict get $model $kind]]))}]
        }
    }
    return $worst
}
