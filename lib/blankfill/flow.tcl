# Characterisation flow

namespace eval ::blankfill::flow {
    variable asked {}
    variable kits {sky130hd sky130_fd_sc_hd__ sky130hdll sky130_fd_sc_hdll__}
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25}
        ss_n40C_1v44 {process ss vdd 1.44 temp -40}
        ff_100C_1v95 {process ff vdd 1.95 temp 100}
    }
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

# Context and work items of one cell at one corner, with the cell's arcs.json written
#   pin  the input whose group edges are characterised, every input when empty
proc ::blankfill::flow::prepare {name corner_name fits build {pin ""}} {
    lassign [works $name $corner_name $fits $pin] context works
    set folder [file join $build $corner_name cells $name]
    file mkdir $folder
    ::blankfill::logic::write_arcs [dict get $context cell] [file join $folder arcs.json]
    return [list $context $works]
}

# Context and work items of one cell at one corner, with the caches emptied and no file written
proc ::blankfill::flow::works {name corner_name fits {pin ""}} {
    ::blankfill::predict::reset
    set kit [kit_of $name]
    set library [library $kit $corner_name]
    set cell [::blankfill::netlist::read $kit $name]
    set grid [grid $kit $corner_name $name]
    set context [dict create cell $cell library $library grid $grid unit [expr {$pin eq "" ? $name : "$name-$pin"}] \
        models [::blankfill::devfit::device_models $cell $fits] on_current [on_current $cell $fits]]

    # set up one work item per group edge
    set works {}
    foreach item [::blankfill::logic::group_edges [::blankfill::logic::arcs $cell]] {
        set group [dict get $item group]
        if {$pin ne "" && [dict get $group pin] ne $pin} {
            continue
        }
        set circuits {}
        foreach state [dict get $group states] {
            lappend circuits [::blankfill::predict::side_circuit $context $group $state [dict get $item edge]]
        }
        lappend works [dict merge $item [dict create states [dict get $group states] circuits $circuits \
            grid $grid library $library]]
    }
    if {![llength $works]} {
        error "$name has no timing group on input [expr {$pin eq "" ? "any" : $pin}]"
    }
    return [list $context $works]
}

# Characterise one cell at one corner
#   verify       all or flagged
#   calibration  normal; coverage to calibrate every group edge to the point limit and
#                keep each round for the coverage table; or fixed to hold the arc
#                parameters, calibration points, axes, interval centre, standard errors,
#                error estimates and trust of the result already in the build
#   pin          one input whose group edges alone are characterised, into result.PIN.tcl
proc ::blankfill::flow::characterise {name corner_name fits build {verify all} {calibration normal} {pin ""}} {
    lassign [prepare $name $corner_name $fits $build $pin] context works
    set kit [dict get $context library kit]

    # hold the parameters and points of the result already in the build
    if {$calibration eq "fixed"} {
        set earlier [::blankfill::util::read_file [file join $build $corner_name cells $name \
            [expr {$pin eq "" ? "result.tcl" : "result.$pin.tcl"}]]]
        set works [lmap work $works {
            foreach group [dict get $earlier groups] {
                if {[dict get $group name] eq [dict get $work name] && ![dict exists $group failure]} {
                    dict set work fixed [dict create params [dict get $group params] used [dict get $group used] \
                        axes [dict create index_1 [dict get $group index_1] index_2 [dict get $group index_2] \
                            added_1 [dict get $group added_1] added_2 [dict get $group added_2] \
                            short [dict get $group short] stalled [dict get $group stalled]] \
                        centre [dict get $group centre] errors [dict get $group errors] \
                        estimates [dict get $group estimates] trust [dict get $group trust]]
                }
            }
            set work
        }]
    }
    set cell [dict get $context cell]
    set grid [dict get $context grid]

    # Calibrate, refine, verify and measure the pins. A prediction that fails leaves every
    # group edge of the unit out with its message, because no table can be written
    # without it, and its pins without a capacitance.
    if {[catch {characterise_works $context $works $calibration $verify} outcome options]} {
        if {![prediction_failure $outcome]} {
            return -options $options $outcome
        }
        ::blankfill::util::log "cell [dict get $context unit]: the prediction failed: $outcome"
        # take the tally as it stands when the rounds themselves failed
        variable asked
        set after [lindex $asked 1]
        if {[llength $asked] < 2} {
            set after [::blankfill::verify::asked]
        }
        set groups [lmap work $works {
            failed_group $work $grid "the prediction failed: $outcome" \
                [calibration_runs $context $work [lindex $asked 0] $after]
        }]
        set pins [dict create]
        foreach work $works {
            foreach edge {rise fall} {
                dict set pins [dict get $work group pin] $edge failed "the prediction failed: $outcome"
            }
        }
    } else {
        lassign $outcome groups pins
    }
    set result [dict create cell $name kit $kit corner $corner_name function [dict create] \
        inputs [dict get $cell inputs] outputs [dict get $cell outputs] \
        max_capacitance [dict get $grid max_capacitance] groups $groups pins $pins predictions $::blankfill::predict::spent]
    foreach output [dict get $cell outputs] {
        dict set result function $output [::blankfill::logic::function $cell $output]
    }
    set file [expr {$pin eq "" ? "result.tcl" : "result.$pin.tcl"}]
    ::blankfill::util::write_file [file join $build $corner_name cells $name $file] $result\n
    if {$pin eq ""} {
        ::blankfill::logic::write_arcs $cell [file join $build $corner_name cells $name arcs.json] $groups
    }
    return $result
}

# Calibrate, refine, verify and measure the pins of a unit's group edges
# Returns {groups pins} as the result keeps them.
proc ::blankfill::flow::characterise_works {context works calibration verify} {
    variable asked
    set grid [dict get $context grid]

    # Tally the transients that calibration asks for before and after its rounds. A unit
    # whose prediction fails reads the tally from here, so it is kept in the namespace.
    set asked [list [::blankfill::verify::asked]]
    set works [::blankfill::calibrate::rounds $context $works $calibration]
    lappend asked [::blankfill::verify::asked]
    set finished {}
    foreach work $works {
        lappend finished [::blankfill::calibrate::finish $context $work]
    }
    set works [::blankfill::verify::run $context $finished $verify]
    set pins [::blankfill::verify::pin_capacitance $context $works]

    # probe the internal nets of every model miss at its worst point
    set works [lmap work $works {
        if {[dict get $work trust model_miss]} {
            dict set work miss_probe [::blankfill::verify::miss_probe $context $work]
        }
        set work
    }]

    # keep what the writer and the report need, with the side state of every entry and the
    # predictions of every state at the kit grid at kappa 1, dV 0 and Cp 0 for the playback
    set groups {}
    foreach work $works {
        set origin_predictions {}
        foreach circuit [dict get $work circuits] {
            set values {}
            foreach transition [dict get $grid transitions] {
                foreach load [dict get $grid loads] {
                    set predicted [::blankfill::predict::cached $circuit {1.0 0.0 0.0} $transition $load]
                    lappend values [list [dict get $predicted delay] [dict get $predicted slew]]
                }
            }
            lappend origin_predictions $values
        }
        set sources {}
        for {set i 0} {$i < [llength [dict get $work axes index_1]]} {incr i} {
            for {set j 0} {$j < [llength [dict get $work axes index_2]]} {incr j} {
                set entry [::blankfill::predict::table_entry $work [lindex [dict get $work axes index_1] $i] [lindex [dict get $work axes index_2] $j]]
                lappend sources [list $i $j [lindex $entry 0] [lindex $entry end]]
            }
        }
        lappend groups [dict create name [dict get $work name] pin [dict get $work group pin] \
            output [dict get $work group output] sense [dict get $work group sense] edge [dict get $work edge] \
            used [dict get $work used] failed [dict get $work failed] params [dict get $work params] \
            physics [dict get $work physics] residuals [dict get $work residuals] loo [dict get $work loo] trust [dict get $work trust] \
            index_1 [dict get $work axes index_1] index_2 [dict get $work axes index_2] \
            added_1 [dict get $work axes added_1] added_2 [dict get $work axes added_2] short [dict get $work axes short] \
            stalled [dict get $work axes stalled] \
            delays [dict get $work delays] slews [dict get $work slews] estimates [dict get $work estimates] \
            errors [dict get $work errors] recomputed [dict get $work recomputed] verification [dict get $work verification] \
            scale [dict get $work scale] coverage [dict get $work coverage] sources $sources centre [dict get $work centre] \
            origin_predictions $origin_predictions \
            calibration_runs [calibration_runs $context $work {*}$asked] \
            miss_probe [expr {[dict exists $work miss_probe] ? [dict get $work miss_probe] : {}}] \
            snapshots [expr {[dict exists $work snapshots] ? [dict get $work snapshots] : {}}]]
    }

    # diagnose the group edges left out
    return [list [diagnose_groups $context $groups $works] $pins]
}

# Calibration transients and rounds of a group edge, from the tallies of verify::asked
# before and after the rounds of its unit
# Returns {unit U rounds R unit_rounds N transients T points {{transition load} ...}},
# with the rounds that the group edge took part in, the rounds of its unit, and its
# calibration points as the transition and load of each.
proc ::blankfill::flow::calibration_runs {context work before after} {
    set key [::blankfill::verify::edge_key [dict get $work group pin] [dict get $work group output] \
        [dict get $work group sense] [dict get $work edge]]
    set figures [dict create transients 0 batches 0]
    foreach name {transients batches} {
        foreach tally [list $after $before] sign {1 -1} {
            if {[dict exists $tally edges $key]} {
                dict incr figures $name [expr {$sign * [dict get $tally edges $key $name]}]
            }
        }
    }
    set grid [dict get $context grid]
    set points {}
    if {[dict exists $work used]} {
        set points [lmap key [dict get $work used] {
            lassign $key i j
            list [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]
        }]
    }
    return [dict create unit [dict get $context unit] rounds [dict get $figures batches] \
        unit_rounds [expr {[dict get $after batches] - [dict get $before batches]}] \
        transients [dict get $figures transients] points $points]
}

# Groups with the diagnosis of every group edge that misses for a reason of its own,
# and an empty one for the others
#   works  the work items of the groups, in the same order
proc ::blankfill::flow::diagnose_groups {context groups works} {
    if {[llength $groups] != [llength $works]} {
        error "[llength $groups] groups against [llength $works] work items"
    }
    return [lmap group $groups work $works {
        set diagnosis {}
        if {[llength [::blankfill::liberty::group_misses $group]]} {
            set diagnosis [diagnosis $context $work]
        }
        dict set group diagnosis $diagnosis
        set group
    }]
}

# Diagnosis of a group edge left out of the library
# A failed direct run, or a prediction that fails in the predictor's own way, is kept as
# the diagnosis's failed message instead of stopping the cell, because the diagnosis
# only explains a miss that is already recorded. The unit's other group edges would
# otherwise be left out as failed predictions too.
proc ::blankfill::flow::diagnosis {context work} {
    try {
        return [::blankfill::verify::diagnose $context $work]
    } trap {BLANKFILL DIRECT} message {
        ::blankfill::util::log "diagnose $message"
        return [dict create failed $message]
    } on error {message options} {
        if {![prediction_failure $message]} {
            return -options $options $message
        }
        ::blankfill::util::log "diagnose [dict get $work name]: $message"
        return [dict create failed "[dict get $work name]: $message"]
    }
}

# Whether an error is one of the predictor's own failures, which leave a unit out, rather
# than a fault of the code, which stops the run
proc ::blankfill::flow::prediction_failure {message} {
    foreach pattern {{prediction of * failed: *} {prediction of * stopped at the step limit*}
            {predicted output of * never crossed its thresholds} {DC start of * failed after *}} {
        if {[string match $pattern $message]} {
            return 1
        }
    }
    return 0
}

# Group edge as the result keeps it when its unit could not be characterised
proc ::blankfill::flow::failed_group {work grid message {runs {}}} {
    return [dict create name [dict get $work name] pin [dict get $work group pin] output [dict get $work group output] \
        sense [dict get $work group sense] edge [dict get $work edge] failure $message used {} failed {} \
        params {1.0 0.0 0.0} physics 0.0 loo {} trust [dict create level failed model_miss 0 reasons {} flagged 0] \
        index_1 [dict get $grid transitions] index_2 [dict get $grid loads] added_1 0 added_2 0 short 0 stalled 0 \
        delays {} slews {} estimates {} errors {0.0 0.0 0.0} recomputed 0 \
        verification [dict create points 0 failed {} errors {} percent {} worst [dict create tolerance 0.0] direct {} \
            interpolation {} held {} calibration {} mode all escalated {} transients 0 simulated 0 unsimulated 0] \
        scale 0.0 coverage 0.0 sources {} centre {} origin_predictions {} calibration_runs $runs miss_probe {} snapshots {} diagnosis {}]
}

# Units of work of some cells, one per input with a timing group, dearest first except
# that every fourth is the cheapest left
# A unit's cost is taken as its group-edge side states times the cell's devices.
proc ::blankfill::flow::units {cells} {
    set units {}
    foreach name $cells {
        set cell [::blankfill::netlist::read [kit_of $name] $name]
        set costs [dict create]
        foreach group [::blankfill::logic::arcs $cell] {
            dict incr costs [dict get $group pin] [expr {[llength [dict get $group states]] * [llength [dict get $cell devices]]}]
        }
        dict for {pin cost} $costs {
            lappend units [list $name/$pin $cost]
        }
    }
    # Every fourth unit is the cheapest left, so that the transients of small units keep
    # the pool busy while the dearest ones are still predicting their first tables.
    set sorted [lmap unit [lsort -integer -decreasing -index 1 $units] {lindex $unit 0}]
    set order {}
    set front 0
    set back [expr {[llength $sorted] - 1}]
    while {$front <= $back} {
        if {[llength $order] % 4 == 3} {
            lappend order [lindex $sorted $back]
            incr back -1
        } else {
            lappend order [lindex $sorted $front]
            incr front
        }
    }
    return $order
}

# Join the results of a cell's inputs into its result.tcl, in the cell's input order
proc ::blankfill::flow::merge {build corner_name name} {
    set folder [file join $build $corner_name cells $name]
    set cell [::blankfill::netlist::read [kit_of $name] $name]
    set pins {}
    foreach group [::blankfill::logic::arcs $cell] {
        if {[dict get $group pin] ni $pins} {
            lappend pins [dict get $group pin]
        }
    }
    set merged {}
    foreach pin [dict get $cell inputs] {
        if {$pin ni $pins} {
            continue
        }
        set part [::blankfill::util::read_file [file join $folder result.$pin.tcl]]
        if {$merged eq ""} {
            set merged $part
            continue
        }
        dict set merged groups [concat [dict get $merged groups] [dict get $part groups]]
        dict set merged pins [dict merge [dict get $merged pins] [dict get $part pins]]
        dict for {key value} [dict get $part predictions] {
            if {[dict exists $merged predictions $key]} {
                dict set merged predictions $key [expr {[dict get $merged predictions $key] + $value}]
            } else {
                dict set merged predictions $key $value
            }
        }
    }
    if {$merged eq ""} {
        error "$name has no timing group to merge"
    }
    ::blankfill::util::write_file [file join $folder result.tcl] $merged\n
    ::blankfill::logic::write_arcs $cell [file join $folder arcs.json] [dict get $merged groups]
    return $merged
}

