# Characterisation flow

namespace eval ::blankfill::flow {
    variable kits {sky130hd sky130_fd_sc_hd__ sky130hdll sky130_fd_sc_hdll__}
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25}
        ss_n40C_1v44 {process ss vdd 1.44 temp -40}
        ff_100C_1v95 {process ff vdd 1.95 temp 100}
    }
    variable edges {rise fall}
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

# Predict one point with a cache
proc ::blankfill::flow::predict {circuit params transition load} {
    variable cache
    set key [list [dict get $circuit cell] [dict get $circuit arc] $params $transition $load]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set result [::blankfill::predict::point $circuit [dict create transition $transition load $load] \
        [dict create kappa [lindex $params 0] dV [lindex $params 1] Cp [lindex $params 2]] [dict get $circuit guess]]
    set cache($key) $result
    return $result
}

# Slowest predicted side state at a point, with its tied states
proc ::blankfill::flow::rank {work params transition load} {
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

# Linear surrogate of the predictor around the current parameters
# Sensitivities come from one extra prediction per parameter and point, so
# the arc fit costs four predictions a point per round.
proc ::blankfill::flow::surrogate_predict {base sensitivities origin params point} {
    set key [dict get $point key]
    lassign [dict get $base $key] delay slew
    foreach value $params start $origin derivative [dict get $sensitivities $key] {
        lassign $derivative d_delay d_slew
        set delay [expr {$delay + $d_delay * ($value - $start)}]
        set slew [expr {$slew + $d_slew * ($value - $start)}]
    }
    return [dict create delay $delay slew $slew]
}

# Fit kappa, dV and Cp of one group edge
proc ::blankfill::flow::fit_arc {work used direct params} {
    set steps {0.01 0.002 1e-15}
    set grid [dict get $work grid]
    set transitions [dict get $grid transitions]
    set loads [dict get $grid loads]

    # linearise twice around the moving parameters
    foreach pass {1 2} {
        set base [dict create]
        set sensitivities [dict create]
        set points {}
        foreach key $used {
            lassign $key i j
            set transition [lindex $transitions $i]
            set load [lindex $loads $j]
            set circuit [point_circuit $work $key]
            set origin [predict $circuit $params $transition $load]
            dict set base $key [list [dict get $origin delay] [dict get $origin slew]]
            set derivatives {}
            foreach index {0 1 2} step $steps {
                set moved $params
                lset moved $index [expr {[lindex $params $index] + $step}]
                set shifted [predict $circuit $moved $transition $load]
                lappend derivatives [list [expr {([dict get $shifted delay] - [dict get $origin delay]) / $step}] \
                    [expr {([dict get $shifted slew] - [dict get $origin slew]) / $step}]]
            }
            dict set sensitivities $key $derivatives
            lappend points [dict create transition $transition load $load key $key]
        }
        set targets [lmap key $used {dict get $direct $key}]
        set fitted [::blankfill::calibrate::fit_arc \
            [list ::blankfill::flow::surrogate_predict $base $sensitivities $params] $points $targets $params]
        set params [list [dict get $fitted kappa] [dict get $fitted dV] [dict get $fitted Cp]]
    }
    return $params
}

# Circuit of the state predicted slowest at a grid point
proc ::blankfill::flow::point_circuit {work key} {
    return [lindex [dict get $work circuits] [dict get $work slowest $key]]
}

# Residuals of delay and slew at the calibration points
proc ::blankfill::flow::residuals {work used direct params} {
    set grid [dict get $work grid]
    set delay {}
    set slew {}
    foreach key $used {
        lassign $key i j
        set predicted [predict [point_circuit $work $key] $params [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
        set measured [dict get $direct $key]
        lappend delay [::blankfill::calibrate::residual [dict get $measured delay] [dict get $predicted delay]]
        lappend slew [::blankfill::calibrate::residual [dict get $measured slew] [dict get $predicted slew]]
    }
    return [list $delay $slew]
}

proc ::blankfill::flow::plane {grid key} {
    lassign $key i j
    return [list [expr {log([lindex [dict get $grid transitions] $i])}] [expr {log([lindex [dict get $grid loads] $j])}]]
}

# Calibrated value at any transition and load
proc ::blankfill::flow::calibrated {work transition load} {
    set circuits [dict get $work circuits]
    set params [dict get $work params]
    if {[llength $circuits] == 1} {
        set circuit [lindex $circuits 0]
    } else {
        lassign [rank $work $params $transition $load] slowest
        set circuit [lindex $circuits $slowest]
    }
    set predicted [predict $circuit $params $transition $load]
    set x [expr {log($transition)}]
    set y [expr {log($load)}]
    set delay [corrected [dict get $predicted delay] [::blankfill::calibrate::tps_eval [dict get $work surface_delay] $x $y]]
    set slew [corrected [dict get $predicted slew] [::blankfill::calibrate::tps_eval [dict get $work surface_slew] $x $y]]
    return [list $delay $slew]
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
    set corner [dict get $library corner]
    return [::blankfill::verify::simulate "[dict get $context cell cell]-$label" [dict get $context cell] $library \
        [dict get $library process] [dict get $library temp] [dict get $context on_current] $points]
}

# Calibrate every group edge of a cell in rounds
proc ::blankfill::flow::calibrate {context works} {
    set grid [dict get $context grid]
    set count_i [llength [dict get $grid transitions]]
    set count_j [llength [dict get $grid loads]]
    set all_points {}
    for {set i 0} {$i < $count_i} {incr i} {
        for {set j 0} {$j < $count_j} {incr j} {
            lappend all_points [list $i $j]
        }
    }

    # start every group edge on the first round
    set first [::blankfill::calibrate::first_round $count_i $count_j]
    set active {}
    for {set index 0} {$index < [llength $works]} {incr index} {
        set work [lindex $works $index]
        dict set work used {}
        dict set work failed {}
        dict set work direct [dict create]
        dict set work wanted $first
        dict set work params {1.0 0.0 0.0}
        dict set work done 0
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
                lassign $key i j
                set states [tied_states $work [dict get $work params] $key]
                dict set work tied $key $states
                foreach state $states {
                    lappend requests [list $index $key $state]
                }
            }
            lset works $index $work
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

            # fit the arc parameters and the residual surfaces
            set params [fit_arc $work $used [dict get $work direct] [dict get $work params]]
            dict set work params $params
            lassign [residuals $work $used [dict get $work direct] $params] delay_r slew_r
            set xy [lmap key $used {plane $grid $key}]
            dict set work surface_delay [::blankfill::calibrate::tps_fit $xy $delay_r]
            dict set work surface_slew [::blankfill::calibrate::tps_fit $xy $slew_r]
            set loo {}
            foreach a [::blankfill::calibrate::loo $xy $delay_r] b [::blankfill::calibrate::loo $xy $slew_r] {
                lappend loo [expr {max($a, $b)}]
            }
            set physics 0.0
            foreach value [concat $delay_r $slew_r] {
                set physics [expr {max($physics, abs($value))}]
            }
            dict set work physics $physics
            dict set work loo $loo
            dict set work residuals [dict create delay $delay_r slew $slew_r]
            ::blankfill::util::log [format "calibrate %s: %d points, kappa %.3f dV %.1f mV Cp %.2f fF, physics %.2f, loo max %.2f" \
                [dict get $work name] [llength $used] [lindex $params 0] [expr {1e3 * [lindex $params 1]}] \
                [expr {1e15 * [lindex $params 2]}] $physics [::blankfill::util::largest_abs $loo]]

            if {[::blankfill::calibrate::stop $loo [llength $used]]} {
                dict set work done 1
                lset works $index $work
                continue
            }

            # pick the next point by the largest error estimate
            set estimates {}
            foreach key $all_points {
                lassign [plane $grid $key] x y
                lappend estimates [::blankfill::calibrate::estimate $xy $loo $x $y]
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

# Side states simulated at a point
# Every state is simulated at the first-round points; elsewhere the slowest
# predicted state and those tied with it.
proc ::blankfill::flow::tied_states {work params key} {
    set states [dict get $work states]
    if {[llength $states] == 1} {
        return {0}
    }
    set grid [dict get $work grid]
    lassign $key i j
    lassign [rank $work $params [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]] slowest tied
    return $tied
}

# Trust, refinement and verification of one group edge
proc ::blankfill::flow::finish {context work} {
    set grid [dict get $work grid]
    set library [dict get $context library]
    set used [dict get $work used]
    set params [dict get $work params]
    lassign $params kappa dV Cp
    set loo_max [::blankfill::util::largest_abs [dict get $work loo]]
    set trust [::blankfill::calibrate::trust $kappa $dV [dict get $work physics] $loo_max [llength $used]]
    dict set work trust $trust

    # refine the axes where interpolation misses
    set refined [::blankfill::calibrate::refine [dict get $grid transitions] [dict get $grid loads] \
        [list ::blankfill::flow::calibrated $work]]
    dict set work axes $refined
    set transitions [dict get $refined index_1]
    set loads [dict get $refined index_2]

    # fill the tables
    set delays {}
    set slews {}
    foreach transition $transitions {
        set delay_row {}
        set slew_row {}
        foreach load $loads {
            lassign [calibrated $work $transition $load] delay slew
            lappend delay_row $delay
            lappend slew_row $slew
        }
        lappend delays $delay_row
        lappend slews $slew_row
    }
    dict set work delays $delays
    dict set work slews $slews
    return $work
}

# Held-out points of one group edge on its refined grid
proc ::blankfill::flow::held_out {work} {
    set grid [dict get $work grid]
    set used_values {}
    foreach key [dict get $work used] {
        lassign $key i j
        lappend used_values [list [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]]
    }
    set points {}
    set transitions [dict get $work axes index_1]
    set loads [dict get $work axes index_2]
    for {set i 0} {$i < [llength $transitions]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set pair [list [lindex $transitions $i] [lindex $loads $j]]
            set seen 0
            foreach value $used_values {
                if {abs([lindex $value 0] - [lindex $pair 0]) <= 1e-6 * [lindex $pair 0] && abs([lindex $value 1] - [lindex $pair 1]) <= 1e-6 * [lindex $pair 1]} {
                    set seen 1
                }
            }
            if {!$seen} {
                lappend points [list $i $j]
            }
        }
    }
    return $points
}

# Verify every held-out point of every group edge directly
proc ::blankfill::flow::verify {context works} {
    set library [dict get $context library]
    set outcome {}
    foreach work $works {
        set transitions [dict get $work axes index_1]
        set loads [dict get $work axes index_2]
        set points {}
        set keys {}
        foreach key [held_out $work] {
            lassign $key i j
            set transition [lindex $transitions $i]
            set load [lindex $loads $j]
            if {[llength [dict get $work states]] == 1} {
                set states {0}
            } else {
                lassign [rank $work [dict get $work params] $transition $load] slowest states
            }
            foreach state $states {
                lappend points [dict create arc [arc [dict get $work group] [lindex [dict get $work states] $state] [dict get $work edge]] \
                    transition $transition load $load]
                lappend keys [list $key $state]
            }
        }
        ::blankfill::util::log "verify [dict get $work name]: [llength $points] held-out transients"
        set label "verify-[string map {/ _} [dict get $work name]]"
        set results [::blankfill::verify::simulate "[dict get $context cell cell]-$label" [dict get $context cell] $library \
            [dict get $library process] [dict get $library temp] [dict get $context on_current] $points]

        # compare with the slowest simulated state at each point
        set slowest [dict create]
        set failed {}
        foreach entry $keys result $results {
            lassign $entry key state
            if {[lindex $result 0] eq "failed"} {
                lappend failed [list $key [lindex $result 1]]
                continue
            }
            if {![dict exists $slowest $key] || [dict get $result delay] > [dict get $slowest $key delay]} {
                dict set slowest $key $result
            }
        }
        set errors {}
        set percent {}
        set worst [dict create tolerance 0.0]
        dict for {key result} $slowest {
            lassign $key i j
            set written_delay [lindex [dict get $work delays] $i $j]
            set written_slew [lindex [dict get $work slews] $i $j]
            foreach kind {delay slew} written [list $written_delay $written_slew] {
                set direct [dict get $result $kind]
                set error [::blankfill::calibrate::residual $written $direct]
                lappend errors [list $kind $key $error]
                lappend percent [expr {100.0 * abs($written - $direct) / max(abs($direct), 1e-15)}]
                if {abs($error) > [dict get $worst tolerance]} {
                    set worst [dict create tolerance [expr {abs($error)}] kind $kind key $key \
                        written $written direct $direct transition [lindex $transitions $i] load [lindex $loads $j]]
                }
            }
        }
        # keep the direct figures by transition and load for the playback
        set direct {}
        dict for {key result} $slowest {
            lassign $key i j
            lappend direct [list [lindex $transitions $i] [lindex $loads $j] [dict get $result delay] [dict get $result slew]]
        }
        dict set work verification [dict create points [dict size $slowest] failed $failed errors $errors percent $percent \
            worst $worst direct $direct]
        lappend outcome $work
    }
    return $outcome
}

# Predicted and direct input capacitance of every pin, edge and side state
proc ::blankfill::flow::pin_capacitance {context works} {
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
            set result [predict $circuit [dict get $work params] $transition $load]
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

# Characterise one cell at one corner
proc ::blankfill::flow::characterise {name corner_name fits build} {
    variable cache
    array unset cache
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
        set work [dict merge $item [dict create states [dict get $group states] circuits $circuits \
            grid $grid library $library slowest [dict create]]]

        # rank side states once with the raw model
        foreach i [::blankfill::util::range [llength [dict get $grid transitions]]] {
            foreach j [::blankfill::util::range [llength [dict get $grid loads]]] {
                if {[llength $circuits] == 1} {
                    dict set work slowest [list $i $j] 0
                } else {
                    lassign [rank $work {1.0 0.0 0.0} [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]] slowest
                    dict set work slowest [list $i $j] $slowest
                }
            }
        }
        lappend works $work
    }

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
            delays [dict get $work delays] slews [dict get $work slews] verification [dict get $work verification]]
    }
    set result [dict create cell $name kit $kit corner $corner_name function [dict create] \
        inputs [dict get $cell inputs] outputs [dict get $cell outputs] \
        max_capacitance [dict get $grid max_capacitance] groups $groups pins $pins]
    foreach output [dict get $cell outputs] {
        dict set result function $output [::blankfill::logic::function $cell $output]
    }
    set channel [open [file join $folder result.tcl] w]
    puts $channel $result
    close $channel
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
        lappend reasons "interpolation still misses 1 % or 0.4 ps after six added values on an axis"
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
