# Characterisation flow

namespace eval ::blankfill::flow {
    variable kits {sky130hd sky130_fd_sc_hd__ sky130hdll sky130_fd_sc_hdll__}
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25}
        ss_n40C_1v44 {process ss vdd 1.44 temp -40}
        ff_100C_1v95 {process ff vdd 1.95 temp 100}
    }
    variable edges {rise fall}

    # dV step of the one extra prediction per entry, in volts
    variable dv_step 0.002

    # tables of the group edges of the cell being characterised
    variable tables

    # predictions made and their CPU seconds, by the group edge they served
    variable spent {}
    variable current {}
}

# Kit of a cell from its prefix
proc ::blankfill::flow::kit_of {cell} {
    variable kits
    foreach {kit prefix} $kits {
        if {[string match $prefix* $cell]} {
            return $kit
        }
    }
    error "cell $cell belongs to no kit of this flow"
}

proc ::blankfill::flow::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    return [dict get $corners $name]
}

# Library conditions from the kit header
proc ::blankfill::flow::library {kit corner_name} {
    set header [::blankfill::liberty::kit_header $kit $corner_name]
    set thresholds [dict get $header thresholds]
    set corner [corner $corner_name]
    set vdd [dict get $header operating_conditions voltage]
    if {abs($vdd - [dict get $corner vdd]) > 1e-6} {
        error "kit header of $kit $corner_name gives $vdd V, the corner $corner_name [dict get $corner vdd] V"
    }
    return [dict create kit $kit corner $corner_name process [dict get $corner process] vdd $vdd \
        temp [dict get $header operating_conditions temperature] derate [dict get $header slew_derate] \
        lower [expr {[dict get $thresholds slew_lower_threshold_pct_rise] / 100.0}] \
        upper [expr {[dict get $thresholds slew_upper_threshold_pct_rise] / 100.0}] \
        input [expr {[dict get $thresholds input_threshold_pct_rise] / 100.0}] \
        output [expr {[dict get $thresholds output_threshold_pct_rise] / 100.0}] header $header]
}

# Grid of a cell in seconds and farads
proc ::blankfill::flow::grid {kit corner cell} {
    set grid [::blankfill::liberty::kit_grid $kit $corner $cell]
    return [dict create \
        transitions [lmap value [dict get $grid index_1] {expr {$value * 1e-9}}] \
        loads [lmap value [dict get $grid index_2] {expr {$value * 1e-12}}] \
        max_capacitance [expr {[dict get $grid max_capacitance] * 1e-12}]]
}

# Bench on-current of the weaker rail device of a cell
proc ::blankfill::flow::on_current {cell fits} {
    set weakest {}
    foreach device [dict get $cell devices] {
        set key [::blankfill::devfit::key [dict create model [dict get $device model] type [dict get $device type] \
            w [dict get $device w] l [dict get $device l] params [dict get $device params]]]
        foreach fitted $fits {
            if {[dict get $fitted key] eq $key} {
                set current [expr {[dict get $fitted on_current] * [dict get $device nf]}]
                if {$weakest eq "" || $current < $weakest} {
                    set weakest $current
                }
            }
        }
    }
    if {$weakest eq ""} {
        error "no bench on-current for [dict get $cell cell]"
    }
    return $weakest
}

# Value written back from a residual in tolerance units
# The tolerance belongs to the corrected value itself, so both branches of
# max(5 %, 2 ps) are tried and the consistent one is kept.
proc ::blankfill::flow::corrected {predicted residual} {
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

# One group edge under characterisation
proc ::blankfill::flow::group_edges {groups} {
    variable edges
    set result {}
    foreach group $groups {
        foreach edge $edges {
            lappend result [dict create group $group edge $edge \
                name "[dict get $group pin]-[dict get $group output]/[string map {_unate {}} [dict get $group sense]]/$edge"]
        }
    }
    return $result
}

# Arc of one side state for the predictor and the decks
proc ::blankfill::flow::arc {group state edge} {
    set sense [dict get $group sense]
    return [dict create pin [dict get $group pin] output [dict get $group output] state $state \
        sense $sense edge $edge input_edge [::blankfill::verify::input_edge $sense $edge]]
}

# Predictor circuit of one side state
proc ::blankfill::flow::predictor {context group state edge} {
    set arc [arc $group $state $edge]
    set circuit_arc [dict create pin [dict get $arc pin] output [dict get $arc output] \
        state $state edge [dict get $arc input_edge]]
    set cell [dict get $context cell]
    set circuit [::blankfill::predict::circuit $cell [dict get $context models] $circuit_arc [dict get $context library]]
    dict set circuit guess [::blankfill::predict::guess $circuit $cell]
    return $circuit
}

# Predict one point with a cache, counting predictions and their CPU
#   settle  1 to integrate until the output settles, which the input charge needs
proc ::blankfill::flow::predict {circuit params transition load {settle 0}} {
    variable cache
    variable spent
    set key [list [dict get $circuit cell] [dict get $circuit arc] [dict get $circuit devices] $params $transition $load $settle]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    variable current
    set started [::blankfill::util::own_cpu]
    set result [::blankfill::predict::point $circuit [dict create transition $transition load $load settle $settle] \
        [dict create kappa [lindex $params 0] dV [lindex $params 1] Cp [lindex $params 2]] [dict get $circuit guess]]
    set who [expr {$current eq "" ? "other" : $current}]
    dict incr spent $who
    dict set spent $who,cpu [expr {([dict exists $spent $who,cpu] ? [dict get $spent $who,cpu] : 0.0) + [::blankfill::util::own_cpu] - $started}]
    set cache($key) $result
    return $result
}

# Slowest predicted side state at a point, with its tied states
proc ::blankfill::flow::rank {work params transition load} {
    variable current
    set current [dict get $work name]
    set delays {}
    foreach circuit [dict get $work circuits] {
        lappend delays [dict get [predict $circuit $params $transition $load] delay]
    }
    set library [dict get $work library]
    set ramp [expr {$transition * [dict get $library derate] / ([dict get $library upper] - [dict get $library lower])}]
    set tied [::blankfill::calibrate::tied $delays $ramp [dict get $library vdd]]
    set slowest [lindex $tied 0]
    foreach index $tied {
        if {[lindex $delays $index] > [lindex $delays $slowest]} {
            set slowest $index
        }
    }
    return [list $slowest $tied]
}

# table of one group edge

# Start the table of a group edge at an origin of the arc parameters
# The table holds, for each grid point it was asked for, the slowest side state at
# the origin, its predicted delay and slew, and their slopes by dV from one more
# prediction. Slopes by transition and load come from splines along the axes.
proc ::blankfill::flow::table_start {work origin} {
    variable tables
    set name [dict get $work name]
    set axes [list [dict get $work grid transitions] [dict get $work grid loads]]
    if {[info exists tables($name)]} {
        set axes [dict get $tables($name) axes]
    }
    set tables($name) [dict create origin $origin axes $axes entries {} lines {}]
}

proc ::blankfill::flow::table_origin {work} {
    variable tables
    return [dict get $tables([dict get $work name]) origin]
}

proc ::blankfill::flow::table_axes {work} {
    variable tables
    return [dict get $tables([dict get $work name]) axes]
}

# Start the table at an origin and predict every point of the kit grid
proc ::blankfill::flow::table_fill {work origin} {
    set grid [dict get $work grid]
    table_start $work $origin
    foreach transition [dict get $grid transitions] {
        foreach load [dict get $grid loads] {
            table_entry $work $transition $load
        }
    }
}

# Set one axis of the table, dropping the splines that no longer fit
proc ::blankfill::flow::table_grow {work axis values} {
    variable tables
    set name [dict get $work name]
    dict set tables($name) axes [lreplace [dict get $tables($name) axes] $axis-1 $axis-1 $values]
    dict set tables($name) lines {}
}

# Raw entry {state delay slew delay_dv slew_dv} at one grid point, predicted once
proc ::blankfill::flow::table_entry {work transition load} {
    variable current
    set current [dict get $work name]
    variable tables
    variable dv_step
    set name [dict get $work name]
    set key [list $transition $load]
    if {[dict exists $tables($name) entries $key]} {
        return [dict get $tables($name) entries $key]
    }
    set origin [dict get $tables($name) origin]
    set circuits [dict get $work circuits]
    set state 0
    if {[llength $circuits] > 1} {
        lassign [rank $work $origin $transition $load] state
    }
    set circuit [lindex $circuits $state]
    set base [predict $circuit $origin $transition $load]
    set shifted [predict $circuit [lreplace $origin 1 1 [expr {[lindex $origin 1] + $dv_step}]] $transition $load]
    set entry [list $state [dict get $base delay] [dict get $base slew] \
        [expr {([dict get $shifted delay] - [dict get $base delay]) / $dv_step}] \
        [expr {([dict get $shifted slew] - [dict get $base slew]) / $dv_step}]]
    dict set tables($name) entries $key $entry
    return $entry
}

# Derivatives of the raw delay and slew along one axis line
# Along the transitions they are by ln(T), first and second; along the loads by C.
#   axis   1 to vary the transition at a fixed load, 2 to vary the load at a fixed transition
proc ::blankfill::flow::table_line {work axis fixed} {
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
    if {$axis == 1} {
        # Predict one guard transition a quarter beyond each end of the axis, so that the
        # end nodes get the slope and curvature of an inner node: kappa moves the
        # transition off the end of the grid, where the table curves most.
        set guarded_logs [list [expr {[lindex $logs 0] - log(1.25)}] {*}$logs [expr {[lindex $logs end] + log(1.25)}]]
        set guarded_delays $delays
        set guarded_slews $slews
        foreach end {0 end} scale {0.8 1.25} {
            set state [lindex [table_entry $work [lindex $values $end] $fixed] 0]
            set guard [predict [lindex [dict get $work circuits] $state] [dict get $tables($name) origin] \
                [expr {[lindex $values $end] * $scale}] $fixed]
            set position [expr {$end eq "0" ? 0 : [llength $guarded_delays]}]
            set guarded_delays [linsert $guarded_delays $position [dict get $guard delay]]
            set guarded_slews [linsert $guarded_slews $position [dict get $guard slew]]
        }
        set delay_slopes [::blankfill::calibrate::spline_slopes $guarded_logs $guarded_delays]
        set slew_slopes [::blankfill::calibrate::spline_slopes $guarded_logs $guarded_slews]
        set delay_curves [::blankfill::calibrate::spline_curvatures $guarded_logs $guarded_delays $delay_slopes]
        set slew_curves [::blankfill::calibrate::spline_curvatures $guarded_logs $guarded_slews $slew_slopes]
        foreach delay_slope [lrange $delay_slopes 1 end-1] slew_slope [lrange $slew_slopes 1 end-1] \
                delay_curve [lrange $delay_curves 1 end-1] slew_curve [lrange $slew_curves 1 end-1] {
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
proc ::blankfill::flow::model_entries {work transition load} {
    lassign [table_entry $work $transition $load] state delay slew delay_dv slew_dv
    lassign [table_axes $work] transitions loads
    lassign [lindex [table_line $work 1 $load] [lsearch -exact -real $transitions $transition]] delay_x delay_xx slew_x slew_xx
    lassign [lindex [table_line $work 2 $transition] [lsearch -exact -real $loads $load]] delay_c slew_c
    return [list [list $delay $delay_x $delay_xx $delay_c $delay_dv] [list $slew $slew_x $slew_xx $slew_c $slew_dv]]
}

# Delay and slew of the sensitivity model at some arc parameters
proc ::blankfill::flow::model_value {work params transition load} {
    set origin [table_origin $work]
    lassign [model_entries $work $transition $load] delay_entry slew_entry
    return [dict create delay [::blankfill::calibrate::entry_value $delay_entry $origin $params] \
        slew [::blankfill::calibrate::entry_value $slew_entry $origin $params]]
}

# Model value of a calibration point, as the arc fit asks for it
proc ::blankfill::flow::model_point {work params point} {
    return [model_value $work $params [dict get $point transition] [dict get $point load]]
}

# Calibrated delay and slew at one grid point: model value and residual surface
proc ::blankfill::flow::calibrated {work transition load} {
    variable current
    set current [dict get $work name]
    set values [model_value $work [dict get $work params] $transition $load]
    set x [expr {log($transition)}]
    set y [expr {log($load)}]
    set delay [corrected [dict get $values delay] [::blankfill::calibrate::tps_eval [dict get $work surface_delay] $x $y]]
    set slew [corrected [dict get $values slew] [::blankfill::calibrate::tps_eval [dict get $work surface_slew] $x $y]]
    return [list $delay $slew]
}

# Calibrated values anywhere on a grid line, for the refinement's interval centres
# A point on the grid is calibrated directly; a point between grid values on one axis
# is read from a spline of the calibrated values along that axis, so no candidate
# centre needs a prediction of its own.
proc ::blankfill::flow::refine_value {work transition load} {
    variable tables
    set name [dict get $work name]
    lassign [table_axes $work] transitions loads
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
        set values [lindex [table_axes $work] $axis-1]
        set logs [lmap value $values {expr {log($value)}}]
        set delays {}
        set slews {}
        foreach value $values {
            lassign [expr {$axis == 1 ? [calibrated $work $value $fixed] : [calibrated $work $fixed $value]}] delay slew
            lappend delays $delay
            lappend slews $slew
        }
        dict set tables($name) lines $key [list $logs $delays [::blankfill::calibrate::spline_slopes $logs $delays] \
            $slews [::blankfill::calibrate::spline_slopes $logs $slews]]
    }
    lassign [dict get $tables($name) lines $key] logs delays delay_slopes slews slew_slopes
    set x [expr {log($at)}]
    return [list [::blankfill::calibrate::spline_at $logs $delays $delay_slopes $x] \
        [::blankfill::calibrate::spline_at $logs $slews $slew_slopes $x]]
}

# Fit kappa, dV and Cp of one group edge on the sensitivity model
# The table is predicted again at the fitted parameters when they move more than a
# tenth of their range from its origin, at most twice in one fit.
proc ::blankfill::flow::fit_arc {work used direct} {
    set grid [dict get $work grid]
    set points [lmap key $used {
        lassign $key i j
        dict create transition [lindex [dict get $grid transitions] $i] load [lindex [dict get $grid loads] $j]
    }]
    set targets [lmap key $used {dict get $direct $key}]
    set loads [dict get $grid loads]
    set cp_range [expr {[lindex $loads 1] - [lindex $loads 0]}]
    set params [dict get $work params]
    set again 0
    while 1 {
        set fitted [::blankfill::calibrate::fit_arc [list ::blankfill::flow::model_point $work] $points $targets $params]
        set params [list [dict get $fitted kappa] [dict get $fitted dV] [dict get $fitted Cp]]
        if {$again >= 2 || ![::blankfill::calibrate::moved [table_origin $work] $params $cp_range]} {
            break
        }
        incr again
        dict incr work recomputed
        ::blankfill::util::log [format "calibrate %s: table predicted again at kappa %.3f dV %.1f mV Cp %.2f fF" \
            [dict get $work name] [lindex $params 0] [expr {1e3 * [lindex $params 1]}] [expr {1e15 * [lindex $params 2]}]]
        table_fill $work $params
    }
    dict set work params $params
    return $work
}

# Every {i j} of a grid
proc ::blankfill::flow::all_points {grid} {
    set points {}
    foreach i [::blankfill::util::range [llength [dict get $grid transitions]]] {
        foreach j [::blankfill::util::range [llength [dict get $grid loads]]] {
            lappend points [list $i $j]
        }
    }
    return $points
}

proc ::blankfill::flow::plane {grid key} {
    lassign $key i j
    return [list [expr {log([lindex [dict get $grid transitions] $i])}] [expr {log([lindex [dict get $grid loads] $j])}]]
}

# Residuals of delay and slew at the calibration points and their Jacobian by the arc parameters
proc ::blankfill::flow::residuals {work used direct} {
    set grid [dict get $work grid]
    set params [dict get $work params]
    set origin [table_origin $work]
    set delay {}
    set slew {}
    set jacobian {}
    foreach key $used {
        lassign $key i j
        set transition [lindex [dict get $grid transitions] $i]
        set load [lindex [dict get $grid loads] $j]
        set measured [dict get $direct $key]
        foreach kind {delay slew} entry [model_entries $work $transition $load] {
            set value [::blankfill::calibrate::entry_value $entry $origin $params]
            lappend $kind [::blankfill::calibrate::residual [dict get $measured $kind] $value]
            set tolerance [::blankfill::calibrate::tolerance [dict get $measured $kind]]
            lappend jacobian [lmap slope [::blankfill::calibrate::entry_sensitivity $entry $origin $params] {
                expr {-$slope / $tolerance}
            }]
        }
    }
    return [list $delay $slew $jacobian]
}

# Error estimate at one grid point, the larger of the spatial and the parameter term
proc ::blankfill::flow::estimate {work transition load} {
    set spatial [::blankfill::calibrate::estimate [dict get $work xy] [dict get $work loo] \
        [expr {log($transition)}] [expr {log($load)}]]
    set origin [table_origin $work]
    set params [dict get $work params]
    set term 0.0
    foreach entry [model_entries $work $transition $load] {
        set value [::blankfill::calibrate::entry_value $entry $origin $params]
        set term [expr {max($term, [::blankfill::calibrate::parameter_term \
            [::blankfill::calibrate::entry_sensitivity $entry $origin $params] [dict get $work errors] \
            [::blankfill::calibrate::tolerance $value]])}]
    }
    return [expr {max($spatial, $term)}]
}

# Simulate grid points of several group edges in one deck
# requests: list of {work_index key state_index}
proc ::blankfill::flow::simulate {context label requests works} {
    set library [dict get $context library]
    set grid [dict get $context grid]
    set points {}
    foreach request $requests {
        lassign $request index key state
        set work [lindex $works $index]
        lassign $key i j
        lappend points [dict create arc [arc [dict get $work group] [lindex [dict get $work states] $state] [dict get $work edge]] \
            transition [lindex [dict get $grid transitions] $i] load [lindex [dict get $grid loads] $j]]
    }
    if {![llength $points]} {
        return {}
    }
    return [::blankfill::verify::simulate "[dict get $context cell cell]-$label" [dict get $context cell] $library \
        [dict get $library process] [dict get $library temp] [dict get $context on_current] $points]
}

# Calibrate every group edge of a cell in rounds
proc ::blankfill::flow::calibrate {context works} {
    set grid [dict get $context grid]
    set all_points [all_points $grid]

    # predict the kit grid and start every group edge on the first round
    set first [::blankfill::calibrate::first_round [llength [dict get $grid transitions]] [llength [dict get $grid loads]]]
    set active {}
    for {set index 0} {$index < [llength $works]} {incr index} {
        set work [lindex $works $index]
        dict set work used {}
        dict set work failed {}
        dict set work direct [dict create]
        dict set work wanted $first
        dict set work params {1.0 0.0 0.0}
        dict set work recomputed 0
        table_fill $work {1.0 0.0 0.0}
        lset works $index $work
        lappend active $index
    }

    set round 0
    while {[llength $active]} {
        incr round

        # simulate the wanted points of every active group edge and its tied states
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

        # keep the slowest simulated state of each point
        set found [dict create]
        foreach request $requests result $results {
            lassign $request index key state
            if {[lindex $result 0] eq "failed"} {
                dict lappend found $index [list $key failed [lindex $result 1]]
                continue
            }
            dict lappend found $index [list $key ok $result]
        }
        set still {}
        foreach index $active {
            set work [lindex $works $index]
            set merged [dict create]
            foreach entry [expr {[dict exists $found $index] ? [dict get $found $index] : {}}] {
                lassign $entry key status result
                if {$status eq "failed"} {
                    dict set merged $key failed
                    ::blankfill::util::log "calibrate [dict get $work name]: point $key failed: $result"
                    continue
                }
                if {[dict exists $merged $key] && [dict get $merged $key] eq "failed"} {
                    continue
                }
                if {![dict exists $merged $key] || [dict get $result delay] > [dict get $merged $key delay]} {
                    dict set merged $key $result
                }
            }
            dict for {key result} $merged {
                if {$result eq "failed"} {
                    dict lappend work failed $key
                } else {
                    dict set work direct $key $result
                    dict set work used [linsert [dict get $work used] end $key]
                }
            }
            dict set work wanted {}

            # take another candidate where a first-round point failed
            set used [dict get $work used]
            if {[llength $used] < [::blankfill::calibrate::minimum]} {
                set candidates [::blankfill::calibrate::next_candidates $all_points $used [dict get $work failed] \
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
            set work [surfaces [fit_arc $work $used [dict get $work direct]] $used]

            # Before stopping, predict the table at the fitted parameters themselves, so
            # that the surfaces and their leave-one-out errors hold no linearisation error.
            set stopping [::blankfill::calibrate::stop [dict get $work loo] [llength $used]]
            if {$stopping && [table_origin $work] ne [dict get $work params]} {
                ::blankfill::util::log "calibrate [dict get $work name]: table predicted at the fitted parameters before stopping"
                table_fill $work [dict get $work params]
                set work [surfaces $work $used]
                set stopping [::blankfill::calibrate::stop [dict get $work loo] [llength $used]]
            }
            if {$stopping} {
                dict set work done 1
                lset works $index $work
                continue
            }

            # pick the next point by the largest error estimate
            set estimates {}
            foreach key $all_points {
                lassign $key i j
                lappend estimates [estimate $work [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
            }
            set candidates [::blankfill::calibrate::next_candidates $all_points $used [dict get $work failed] $estimates]
            if {![llength $candidates]} {
                dict set work done 1
                lset works $index $work
                continue
            }
            ::blankfill::calibrate::admit [llength $used]
            dict set work wanted [list [lindex $candidates 0]]
            lset works $index $work
            lappend still $index
        }
        set active $still
    }
    return $works
}

# Residual surfaces, leave-one-out and standard errors of a group edge at its fitted parameters
proc ::blankfill::flow::surfaces {work used} {
    set grid [dict get $work grid]
    lassign [residuals $work $used [dict get $work direct]] delay_r slew_r jacobian
    set xy [lmap key $used {plane $grid $key}]
    dict set work xy $xy
    dict set work surface_delay [::blankfill::calibrate::tps_fit $xy $delay_r]
    dict set work surface_slew [::blankfill::calibrate::tps_fit $xy $slew_r]
    set loo {}
    foreach a [::blankfill::calibrate::loo $xy $delay_r] b [::blankfill::calibrate::loo $xy $slew_r] {
        lappend loo [expr {max($a, $b)}]
    }
    set physics 0.0
    set combined {}
    foreach a $delay_r b $slew_r {
        set physics [expr {max($physics, abs($a), abs($b))}]
        lappend combined $a $b
    }
    dict set work physics $physics
    dict set work loo $loo
    dict set work errors [::blankfill::calibrate::standard_errors $jacobian $combined]
    dict set work residuals [dict create delay $delay_r slew $slew_r]
    set params [dict get $work params]
    set errors [dict get $work errors]
    ::blankfill::util::log [format "calibrate %s: %d points, kappa %.3f dV %.1f mV Cp %.2f fF, physics %.2f, loo max %.2f, standard errors %.3f %.2f mV %.2f fF" \
        [dict get $work name] [llength $used] [lindex $params 0] [expr {1e3 * [lindex $params 1]}] \
        [expr {1e15 * [lindex $params 2]}] $physics [::blankfill::util::largest_abs $loo] \
        [lindex $errors 0] [expr {1e3 * [lindex $errors 1]}] [expr {1e15 * [lindex $errors 2]}]]
    return $work
}

# Side states simulated at a calibration point: the slowest at the origin and those tied with it
proc ::blankfill::flow::tied_states {work key} {
    set states [dict get $work states]
    if {[llength $states] == 1} {
        return {0}
    }
    set grid [dict get $work grid]
    lassign $key i j
    lassign [rank $work [table_origin $work] [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]] slowest tied
    return $tied
}

# Interval centre with the largest chord excess left after refinement, as {transition load excess}
proc ::blankfill::flow::worst_centre {work} {
    lassign [table_axes $work] transitions loads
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
proc ::blankfill::flow::finish {context work} {
    set grid [dict get $work grid]
    set used [dict get $work used]
    lassign [dict get $work params] kappa dV Cp
    set loo_max [::blankfill::util::largest_abs [dict get $work loo]]
    set trust [::blankfill::calibrate::trust $kappa $dV [dict get $work physics] $loo_max [llength $used]]
    dict set work trust $trust

    # refine the axes where interpolation misses, predicting only the added grid lines
    set refined [::blankfill::calibrate::refine [dict get $grid transitions] [dict get $grid loads] \
        [list ::blankfill::flow::refine_value $work] 24 [list ::blankfill::flow::table_grow $work]]
    dict set work axes $refined
    set transitions [dict get $refined index_1]
    set loads [dict get $refined index_2]
    dict set work centre [worst_centre $work]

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
            lappend estimate_row [estimate $work $transition $load]
        }
        lappend delays $delay_row
        lappend slews $slew_row
        lappend estimates $estimate_row
    }
    dict set work delays $delays
    dict set work slews $slews
    dict set work estimates $estimates
    return $work
}

# Verify every grid point of every group edge directly
# The kit's grid points go into one deck per group edge that holds every side state,
# so its text depends only on netlist, corner, arc and grid and a patched copy of the
# project finds it in the cache. The added index values and the worst interval
# centre go into a second deck. Points that calibration used are simulated again and
# not counted.
proc ::blankfill::flow::verify {context works} {
    set library [dict get $context library]
    set grid [dict get $context grid]
    set outcome {}
    foreach work $works {
        set transitions [dict get $work axes index_1]
        set loads [dict get $work axes index_2]
        set group [dict get $work group]
        set edge [dict get $work edge]
        set name [string map {/ _} [dict get $work name]]

        # kit grid, every side state
        set kit_points {}
        set kit_keys {}
        foreach state_index [::blankfill::util::range [llength [dict get $work states]]] {
            foreach transition [dict get $grid transitions] {
                foreach load [dict get $grid loads] {
                    lappend kit_points [dict create arc [arc $group [lindex [dict get $work states] $state_index] $edge] \
                        transition $transition load $load]
                    lappend kit_keys [list $transition $load $state_index]
                }
            }
        }

        # added values and the worst centre, the slowest state and its ties
        set added_points {}
        set added_keys {}
        set extra {}
        foreach transition $transitions {
            foreach load $loads {
                if {[lsearch -exact -real [dict get $grid transitions] $transition] < 0
                        || [lsearch -exact -real [dict get $grid loads] $load] < 0} {
                    lappend extra [list $transition $load]
                }
            }
        }
        lassign [dict get $work centre] centre_transition centre_load
        lappend extra [list $centre_transition $centre_load]
        foreach pair $extra {
            lassign $pair transition load
            set states {0}
            if {[llength [dict get $work states]] > 1} {
                lassign [rank $work [table_origin $work] $transition $load] slowest states
            }
            foreach state_index $states {
                lappend added_points [dict create arc [arc $group [lindex [dict get $work states] $state_index] $edge] \
                    transition $transition load $load]
                lappend added_keys [list $transition $load $state_index]
            }
        }
        ::blankfill::util::log "verify [dict get $work name]: [llength $kit_points] kit grid and [llength $added_points] added transients"
        set cell_name [dict get $context cell cell]
        set results [::blankfill::verify::simulate "$cell_name-verify-kit-$name" [dict get $context cell] $library \
            [dict get $library process] [dict get $library temp] [dict get $context on_current] $kit_points]
        lappend results {*}[::blankfill::verify::simulate "$cell_name-verify-added-$name" [dict get $context cell] $library \
            [dict get $library process] [dict get $library temp] [dict get $context on_current] $added_points]

        # take the slowest simulated state of each point
        set slowest [dict create]
        set failed {}
        foreach entry [concat $kit_keys $added_keys] result $results {
            lassign $entry transition load state_index
            set pair [list $transition $load]
            if {[lindex $result 0] eq "failed"} {
                lappend failed [list $pair [lindex $result 1]]
                continue
            }
            if {![dict exists $slowest $pair] || [dict get $result delay] > [dict get $slowest $pair delay]} {
                dict set slowest $pair $result
            }
        }

        # compare the written tables at every grid point that calibration did not use
        set used_pairs [lmap key [dict get $work used] {
            lassign $key i j
            list [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]
        }]
        set errors {}
        set percent {}
        set direct {}
        set worst [dict create tolerance 0.0]
        for {set i 0} {$i < [llength $transitions]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set pair [list [lindex $transitions $i] [lindex $loads $j]]
                if {![dict exists $slowest $pair]} {
                    continue
                }
                set result [dict get $slowest $pair]
                lappend direct [list {*}$pair [dict get $result delay] [dict get $result slew]]
                if {$pair in $used_pairs} {
                    continue
                }
                foreach kind {delay slew} table {delays slews} {
                    set written [lindex [dict get $work $table] $i $j]
                    set value [dict get $result $kind]
                    set error [::blankfill::calibrate::residual $value $written]
                    lappend errors [list $kind [list $i $j] $error]
                    lappend percent [expr {100.0 * abs($written - $value) / max(abs($value), 1e-15)}]
                    if {abs($error) > [dict get $worst tolerance]} {
                        set worst [dict create tolerance [expr {abs($error)}] kind $kind key [list $i $j] \
                            written $written direct $value transition [lindex $pair 0] load [lindex $pair 1]]
                    }
                }
            }
        }

        # check the interpolation at the worst interval centre
        set centre_pair [list $centre_transition $centre_load]
        set interpolation {}
        if {[dict exists $slowest $centre_pair]} {
            set result [dict get $slowest $centre_pair]
            set worst_interpolation 0.0
            foreach kind {delay slew} table {delays slews} {
                set between [::blankfill::calibrate::bilinear $transitions $loads [dict get $work $table] $centre_transition $centre_load]
                set worst_interpolation [expr {max($worst_interpolation, abs([::blankfill::calibrate::residual [dict get $result $kind] $between]))}]
            }
            set interpolation [dict create transition $centre_transition load $centre_load error $worst_interpolation]
        }
        dict set work verification [dict create points [expr {[llength [lsort -unique [lmap e $errors {lindex $e 1}]]]}] \
            failed $failed errors $errors percent $percent worst $worst direct $direct interpolation $interpolation]
        lappend outcome $work
    }
    return $outcome
}

# Predicted and direct input capacitance of every pin, edge and side state
proc ::blankfill::flow::pin_capacitance {context works} {
    variable current
    set current "pin capacitance"
    set library [dict get $context library]
    set grid [dict get $context grid]
    set ci [expr {[llength [dict get $grid transitions]] / 2}]
    set cj [expr {[llength [dict get $grid loads]] / 2}]
    set transition [lindex [dict get $grid transitions] $ci]
    set load [lindex [dict get $grid loads] $cj]

    set points {}
    set predicted {}
    foreach work $works {
        set group [dict get $work group]
        foreach state [dict get $work states] circuit [dict get $work circuits] {
            set arc [arc $group $state [dict get $work edge]]
            set result [predict $circuit [dict get $work params] $transition $load 1]
            lappend points [dict create arc $arc transition $transition load $load charge 1]
            lappend predicted [list [dict get $group pin] [dict get $arc input_edge] $state [dict get $result capacitance]]
        }
    }
    ::blankfill::util::log "pin capacitance [dict get $context cell cell]: [llength $points] transients"
    set results [::blankfill::verify::simulate "[dict get $context cell cell]-capacitance" [dict get $context cell] $library \
        [dict get $library process] [dict get $library temp] [dict get $context on_current] $points]

    # keep the largest of each pin and input edge
    set pins [dict create]
    foreach entry $predicted result $results {
        lassign $entry pin edge state value
        if {[lindex $result 0] eq "failed"} {
            dict set pins $pin $edge failed [lindex $result 1]
            continue
        }
        set direct [dict get $result capacitance]
        set error [expr {($value - $direct) / $direct}]
        if {![dict exists $pins $pin $edge predicted] || $value > [dict get $pins $pin $edge predicted]} {
            dict set pins $pin $edge predicted $value
        }
        if {![dict exists $pins $pin $edge worst] || abs($error) > abs([dict get $pins $pin $edge worst])} {
            dict set pins $pin $edge worst $error
            dict set pins $pin $edge direct $direct
        }
    }
    return $pins
}

# Context and work items of one cell at one corner, with the caches emptied
proc ::blankfill::flow::prepare {name corner_name fits build} {
    variable cache
    variable tables
    variable spent
    array unset cache
    array unset tables
    set spent {}
    set kit [kit_of $name]
    set library [library $kit $corner_name]
    set cell [::blankfill::netlist::read $kit $name]
    set grid [grid $kit $corner_name $name]
    set folder [file join $build $corner_name cells $name]
    file mkdir $folder
    ::blankfill::logic::write_arcs $cell [file join $folder arcs.json]
    set context [dict create cell $cell library $library grid $grid \
        models [::blankfill::devfit::device_models $cell $fits] on_current [on_current $cell $fits]]

    # set up one work item per group edge
    set works {}
    foreach item [group_edges [::blankfill::logic::arcs $cell]] {
        set group [dict get $item group]
        set circuits {}
        foreach state [dict get $group states] {
            lappend circuits [predictor $context $group $state [dict get $item edge]]
        }
        lappend works [dict merge $item [dict create states [dict get $group states] circuits $circuits \
            grid $grid library $library]]
    }
    return [list $context $works]
}

# Characterise one cell at one corner
proc ::blankfill::flow::characterise {name corner_name fits build} {
    variable spent
    lassign [prepare $name $corner_name $fits $build] context works
    set kit [dict get $context library kit]
    set cell [dict get $context cell]
    set grid [dict get $context grid]
    set works [calibrate $context $works]
    set finished {}
    foreach work $works {
        lappend finished [finish $context $work]
    }
    set works [verify $context $finished]
    set pins [pin_capacitance $context $works]

    # keep what the writer and the report need
    set groups {}
    foreach work $works {
        lappend groups [dict create name [dict get $work name] pin [dict get $work group pin] \
            output [dict get $work group output] sense [dict get $work group sense] edge [dict get $work edge] \
            used [dict get $work used] failed [dict get $work failed] params [dict get $work params] \
            physics [dict get $work physics] loo [dict get $work loo] trust [dict get $work trust] \
            index_1 [dict get $work axes index_1] index_2 [dict get $work axes index_2] \
            added_1 [dict get $work axes added_1] added_2 [dict get $work axes added_2] short [dict get $work axes short] \
            delays [dict get $work delays] slews [dict get $work slews] estimates [dict get $work estimates] \
            errors [dict get $work errors] recomputed [dict get $work recomputed] verification [dict get $work verification]]
    }
    set result [dict create cell $name kit $kit corner $corner_name function [dict create] \
        inputs [dict get $cell inputs] outputs [dict get $cell outputs] \
        max_capacitance [dict get $grid max_capacitance] groups $groups pins $pins predictions $spent]
    foreach output [dict get $cell outputs] {
        dict set result function $output [::blankfill::logic::function $cell $output]
    }
    ::blankfill::util::write_file [file join $build $corner_name cells $name result.tcl] $result\n
    return $result
}

# Reasons why a group edge stays out of the library
proc ::blankfill::flow::group_misses {group} {
    set reasons {}
    set verification [dict get $group verification]
    set worst [dict get $verification worst]
    if {[dict get $worst tolerance] > 1.0} {
        lappend reasons [format "worst held-out %s error %.2f tolerance units (%.1f %%, %.2f ps written against %.2f ps at %.4g ns, %.4g pF)" \
            [dict get $worst kind] [dict get $worst tolerance] \
            [expr {100.0 * abs([dict get $worst written] - [dict get $worst direct]) / max(abs([dict get $worst direct]), 1e-15)}] \
            [expr {1e12 * [dict get $worst written]}] [expr {1e12 * [dict get $worst direct]}] \
            [expr {1e9 * [dict get $worst transition]}] [expr {1e12 * [dict get $worst load]}]]
    }
    if {[llength [dict get $verification failed]]} {
        lappend reasons "[llength [dict get $verification failed]] held-out points could not be simulated"
    }
    if {![dict get $group trust trusted]} {
        lappend reasons "untrusted: [join [dict get $group trust reasons] {, }]"
    }
    if {[dict get $group short]} {
        lappend reasons "interpolation still misses 1 % or 0.4 ps at 24 index values on an axis"
    }
    set interpolation [dict get $verification interpolation]
    if {$interpolation eq ""} {
        lappend reasons "the interval centre that checks the interpolation could not be simulated"
    } elseif {[dict get $interpolation error] > 1.0} {
        lappend reasons [format "interpolation between grid points misses by %.2f tolerance units at %.4g ns, %.4g pF" \
            [dict get $interpolation error] [expr {1e9 * [dict get $interpolation transition]}] [expr {1e12 * [dict get $interpolation load]}]]
    }
    return $reasons
}

# Liberty cell and misses of one characterised cell
proc ::blankfill::flow::liberty_cell {result} {
    set name [dict get $result cell]
    set corner [dict get $result corner]
    set misses {}

    # decide which groups are kept
    set kept [dict create]
    set left [dict create]
    foreach group [dict get $result groups] {
        set key "[dict get $group pin]-[dict get $group output]/[dict get $group sense]"
        set reasons [group_misses $group]
        if {[llength $reasons]} {
            lappend misses [list "$name/$corner/[dict get $group name]" [join $reasons "; "]]
            dict set left $key 1
        }
        dict lappend kept $key $group
    }

    # check pin capacitance
    set pin_ok 1
    dict for {pin edges} [dict get $result pins] {
        dict for {edge figures} $edges {
            if {[dict exists $figures failed]} {
                lappend misses [list "$name/$corner/$pin/capacitance/$edge" "direct run failed: [dict get $figures failed]"]
                set pin_ok 0
            } elseif {abs([dict get $figures worst]) > 0.10} {
                lappend misses [list "$name/$corner/$pin/capacitance/$edge" [format "predicted %.3f fF against %.3f fF direct (%+.1f %%)" \
                    [expr {1e15 * [dict get $figures predicted]}] [expr {1e15 * [dict get $figures direct]}] [expr {100.0 * [dict get $figures worst]}]]]
                set pin_ok 0
            }
        }
    }

    # build pins
    set pins {}
    foreach input [dict get $result inputs] {
        set pin [dict create name $input direction input related_power_pin VPWR related_ground_pin VGND]
        if {[dict exists $result pins $input]} {
            set rise [dict get $result pins $input rise predicted]
            set fall [dict get $result pins $input fall predicted]
            dict set pin rise_capacitance $rise
            dict set pin fall_capacitance $fall
            dict set pin capacitance [expr {0.5 * ($rise + $fall)}]
        }
        lappend pins $pin
    }
    foreach output [dict get $result outputs] {
        set timings {}
        dict for {key groups} $kept {
            if {[dict exists $left $key]} {
                continue
            }
            set first [lindex $groups 0]
            if {[dict get $first output] ne $output} {
                continue
            }
            set timing [dict create related_pin [dict get $first pin] timing_sense [dict get $first sense] timing_type combinational]
            foreach group $groups {
                set edge [dict get $group edge]
                set axes [dict create index_1 [dict get $group index_1] index_2 [dict get $group index_2]]
                dict set timing cell_$edge [dict merge $axes [dict create values [dict get $group delays]]]
                dict set timing ${edge}_transition [dict merge $axes [dict create values [dict get $group slews]]]
            }
            lappend timings $timing
        }
        lappend pins [dict create name $output direction output function [dict get $result function $output] \
            max_capacitance [dict get $result max_capacitance] related_power_pin VPWR related_ground_pin VGND timing $timings]
    }

    set kit [dict get $result kit]
    set cell [dict create name $name area [::blankfill::liberty::lef_area $kit $name] \
        pg_pins {{VGND primary_ground} {VNB pwell} {VPB nwell} {VPWR primary_power}} pins $pins]
    # A cell whose timing groups all missed is still written with its pins and
    # function, because each group left out is listed by name.
    set present $pin_ok
    return [list $cell $present $misses]
}

# Write the library of one kit and corner
proc ::blankfill::flow::write_library {kit corner results path} {
    set cells {}
    set misses {}
    set absent {}
    foreach result $results {
        lassign [liberty_cell $result] cell present cell_misses
        lappend misses {*}$cell_misses
        if {$present} {
            lappend cells $cell
        } else {
            lappend absent [dict get $result cell]
        }
    }
    set header [::blankfill::liberty::kit_header $kit $corner]
    if {[llength $cells]} {
        ::blankfill::liberty::write $path $header $cells
    } else {
        file delete -force $path
    }
    return [list $misses $absent]
}
