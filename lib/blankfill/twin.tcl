# Twin grid, sample and report

namespace eval ::blankfill::twin {
    # bin edges of the held-out error histograms, in tolerance units and in percent
    variable unit_edges {-1.0 -0.8 -0.6 -0.4 -0.2 0.0 0.2 0.4 0.6 0.8 1.0}
    variable percent_edges {-5 -4 -3 -2 -1 0 1 2 3 4 5}

    # delays at or below this are left out of the delay ratios
    variable ratio_floor 20e-12
}

# Pair name and both cells of a twin pair, hd first
proc ::blankfill::twin::pair {name} {
    if {![regexp {^sky130_fd_sc_(?:hd|hdll)__(\S+)$} $name -> base]} {
        error "$name is no cell of sky130_fd_sc_hd or sky130_fd_sc_hdll, so it has no twin"
    }
    return [list $base sky130_fd_sc_hd__$base sky130_fd_sc_hdll__$base]
}

# 20 to 80 % time of a linear input ramp at a transition index
proc ::blankfill::twin::ramp {library index} {
    return [expr {0.6 * [::blankfill::calibrate::ramp $library $index]}]
}

# Transition index at which a library's input ramp has a 20 to 80 % time
proc ::blankfill::twin::index {library ramp} {
    return [expr {$ramp * ([dict get $library upper] - [dict get $library lower]) / (0.6 * [dict get $library derate])}]
}

# 20 to 80 % time of a written output slew
# An output edge is no straight line, so only a slew measured from 20 to 80 % converts exactly.
proc ::blankfill::twin::slew_time {library slew} {
    if {abs([dict get $library lower] - 0.2) > 1e-9 || abs([dict get $library upper] - 0.8) > 1e-9} {
        error [format "%s measures slews from %g to %g %%, so its output slews have no exact 20 to 80 %% time" \
            [dict get $library kit] [expr {100.0 * [dict get $library lower]}] [expr {100.0 * [dict get $library upper]}]]
    }
    return [expr {$slew * [dict get $library derate]}]
}

# Twin grid of a pair, in seconds and farads
# The ramps are hd's transition indices as 20 to 80 % times, up to the longest that
# hdll's last index reaches, and the loads both kits' load indices up to the smaller
# max_capacitance. Values within 1e-5 relative are taken as one.
#   hd, hdll  {library grid} of each cell
proc ::blankfill::twin::grid {hd hdll} {
    lassign $hd hd_library hd_grid
    lassign $hdll hdll_library hdll_grid
    set longest [ramp $hdll_library [lindex [dict get $hdll_grid transitions] end]]
    set ramps {}
    foreach transition [dict get $hd_grid transitions] {
        set value [ramp $hd_library $transition]
        if {$value <= $longest * (1.0 + 1e-5)} {
            lappend ramps $value
        }
    }
    set largest [expr {min([dict get $hd_grid max_capacitance], [dict get $hdll_grid max_capacitance])}]
    set loads {}
    foreach load [lsort -real [concat [dict get $hd_grid loads] [dict get $hdll_grid loads]]] {
        if {$load > $largest * (1.0 + 1e-5) || ([llength $loads] && $load <= [lindex $loads end] * (1.0 + 1e-5))} {
            continue
        }
        lappend loads $load
    }
    if {[llength $ramps] < 3 || [llength $loads] < 3} {
        error "the twin grid needs three ramps and three loads for its sample, got [llength $ramps] and [llength $loads]"
    }
    return [dict create ramps $ramps loads $loads]
}

# Twin grid of the pair of a cell at a corner
proc ::blankfill::twin::pair_grid {name corner} {
    lassign [pair $name] base hd hdll
    set sides {}
    foreach cell [list $hd $hdll] {
        set kit [::blankfill::flow::kit_of $cell]
        lappend sides [list [::blankfill::flow::library $kit $corner] [::blankfill::flow::grid $kit $corner $cell]]
    }
    return [grid {*}$sides]
}

# Sample positions on an axis: first, middle and last
proc ::blankfill::twin::sample_positions {count} {
    if {![string is integer -strict $count] || $count < 3} {
        error "a twin axis needs three values for its sample, got '$count'"
    }
    return [list 0 [expr {$count / 2}] [expr {$count - 1}]]
}

# Written delay and slew of a group edge at one point of its own kit's axes
# Every side state is predicted at the final arc parameters, those within two tie bands
# of the slowest are combined by the library's slew rule, and the residual surfaces of
# calibration are added, as in the written tables.
#   work  a work item with params, surface_delay and surface_slew
proc ::blankfill::twin::entry {work transition load} {
    set ::blankfill::predict::current twin
    set params [dict get $work params]
    set library [dict get $work library]
    set figures {}
    set delays {}
    set state 0
    foreach circuit [dict get $work circuits] {
        set result [::blankfill::predict::cached $circuit $params $transition $load]
        lappend figures [list $state $result]
        lappend delays [dict get $result delay]
        incr state
    }
    set full [::blankfill::calibrate::ramp $library $transition]
    set tied [::blankfill::calibrate::tied $delays $full [dict get $library vdd]]
    set combined [::blankfill::calibrate::combine [lmap position $tied {lindex $figures $position}] \
        $full [dict get $library vdd]]

    # add the residual surfaces
    set x [expr {log($transition)}]
    set y [expr {log($load)}]
    set delay_residual [::blankfill::calibrate::tps_eval [dict get $work surface_delay] $x $y]
    set slew_residual [::blankfill::calibrate::tps_eval [dict get $work surface_slew] $x $y]
    return [dict create delay [::blankfill::calibrate::corrected [dict get $combined delay] $delay_residual] \
        slew [::blankfill::calibrate::corrected [dict get $combined slew] $slew_residual] \
        predicted_delay [dict get $combined delay] predicted_slew [dict get $combined slew] \
        delay_state [dict get $combined delay_state] slew_state [dict get $combined slew_state] states $tied \
        delay_residual $delay_residual slew_residual $slew_residual]
}

# Work items of a cell's group edges at the final parameters of its result
# A group edge without tables keeps the result's failure.
proc ::blankfill::twin::cell_works {works result} {
    set groups [dict create]
    foreach group [dict get $result groups] {
        dict set groups [dict get $group name] $group
    }
    return [lmap work $works {
        set name [dict get $work name]
        if {![dict exists $groups $name]} {
            error "the result of [dict get $result cell] has no group edge $name"
        }
        set group [dict get $groups $name]
        if {[dict exists $group failure]} {
            dict set work failure [dict get $group failure]
        } else {
            foreach key {params used residuals} {
                if {![dict exists $group $key]} {
                    error "group edge $name of [dict get $result cell] has no $key, so its result comes from an older version: run the cell again"
                }
            }
            set xy [lmap key [dict get $group used] {::blankfill::calibrate::plane [dict get $work grid] $key}]
            dict set work params [dict get $group params]
            dict set work calibration [lmap key [dict get $group used] {
                lassign $key i j
                list [lindex [dict get $work grid transitions] $i] [lindex [dict get $work grid loads] $j]
            }]
            dict set work surface_delay [::blankfill::calibrate::tps_fit $xy [dict get $group residuals delay]]
            dict set work surface_slew [::blankfill::calibrate::tps_fit $xy [dict get $group residuals slew]]
        }
        set work
    }]
}

# Twin values of every group edge of a cell
# Returns one dict per group edge with its rows by ramp: the written delays and slews,
# the slews as 20 to 80 % times, and the prediction behind each entry.
proc ::blankfill::twin::predict {works twin} {
    set groups {}
    foreach work $works {
        if {[dict exists $work failure]} {
            lappend groups [dict create name [dict get $work name] failure [dict get $work failure]]
            continue
        }
        set library [dict get $work library]
        set transitions [lmap ramp [dict get $twin ramps] {index $library $ramp}]
        set rows [dict create delays {} slews {} slew_times {} sources {}]
        try {
            foreach transition $transitions {
                set row [dict create delays {} slews {} slew_times {} sources {}]
                foreach load [dict get $twin loads] {
                    set entry [entry $work $transition $load]
                    dict lappend row delays [dict get $entry delay]
                    dict lappend row slews [dict get $entry slew]
                    dict lappend row slew_times [slew_time $library [dict get $entry slew]]
                    dict lappend row sources [dict remove $entry delay slew]
                }
                dict for {key value} $row {
                    dict lappend rows $key $value
                }
            }
        } on error {message options} {
            # Keep a failed prediction as the group edge's failure, which the twin check
            # fails on where the group is written.
            if {![::blankfill::flow::prediction_failure $message]} {
                return -options $options $message
            }
            lappend groups [dict create name [dict get $work name] failure "the twin prediction failed: $message"]
            continue
        }
        lappend groups [dict merge [dict create name [dict get $work name] params [dict get $work params] \
            calibration [dict get $work calibration] transitions $transitions loads [dict get $twin loads] \
            ramps [dict get $twin ramps]] $rows]
    }
    return $groups
}

# Simulate the 3 by 3 sample of every group edge of a cell in one deck
# Each sample point gets the side states that the prediction tied there, and is judged
# by the library's rules against the predicted twin value.
#   groups  the twin values of twin::predict, in the order of the works
proc ::blankfill::twin::sample {context works groups} {
    set keys {}
    set points {}
    foreach work $works group $groups {
        if {[dict exists $group failure]} {
            continue
        }
        foreach i [sample_positions [llength [dict get $group ramps]]] {
            foreach j [sample_positions [llength [dict get $group loads]]] {
                set transition [lindex [dict get $group transitions] $i]
                set load [lindex [dict get $group loads] $j]
                foreach state [dict get [lindex [dict get $group sources] $i $j] states] {
                    lappend points [dict create arc [::blankfill::logic::arc [dict get $work group] \
                        [lindex [dict get $work states] $state] [dict get $work edge]] transition $transition load $load]
                    lappend keys [list [dict get $group name] $i $j $transition $load $state]
                }
            }
        }
    }
    set results [expr {[llength $points] ? [::blankfill::verify::simulate_cell $context twin $points] : {}}]

    # combine the simulated states of each point and compare
    set library [dict get $context library]
    return [lmap group $groups {
        if {![dict exists $group failure]} {
            dict set group sample [judge $group $keys $results $library]
        }
        set group
    }]
}

# Sample entries of one group edge from the keyed results of a cell's twin deck
proc ::blankfill::twin::judge {group keys results library} {
    set own_keys {}
    set own_results {}
    foreach key $keys result $results {
        if {[lindex $key 0] eq [dict get $group name]} {
            lappend own_keys [lrange $key 3 5]
            lappend own_results $result
        }
    }
    lassign [::blankfill::verify::slowest_of $own_keys $own_results $library] direct failed
    set sampled {}
    foreach i [sample_positions [llength [dict get $group ramps]]] {
        foreach j [sample_positions [llength [dict get $group loads]]] {
            set pair [list [lindex [dict get $group transitions] $i] [lindex [dict get $group loads] $j]]
            set point [dict create i $i j $j calibration [calibration_point $group {*}$pair]]
            if {![dict exists $direct $pair]} {
                set message "not simulated"
                foreach item $failed {
                    if {[lindex $item 0] eq $pair} {
                        set message [lindex $item 1]
                    }
                }
                lappend sampled [dict merge $point [dict create failed $message]]
                continue
            }
            set figures [dict get $direct $pair]
            set delay [lindex [dict get $group delays] $i $j]
            set slew [lindex [dict get $group slews] $i $j]
            lappend sampled [dict merge $point [dict create delay [dict get $figures delay] slew [dict get $figures slew] \
                slew_time [slew_time $library [dict get $figures slew]] \
                delay_error [::blankfill::calibrate::residual [dict get $figures delay] $delay] \
                slew_error [::blankfill::calibrate::residual [dict get $figures slew] $slew] \
                delay_state [dict get $figures delay_state] slew_state [dict get $figures slew_state]]]
        }
    }
    return $sampled
}

# Whether a value is one of an axis's values, to 1e-5 relative
proc ::blankfill::twin::on_axis {axis value} {
    foreach item $axis {
        if {abs($item - $value) <= 1e-5 * abs($value)} {
            return 1
        }
    }
    return 0
}

# Whether a point is one of a group edge's calibration points, to 1e-5 relative
proc ::blankfill::twin::calibration_point {group transition load} {
    foreach pair [dict get $group calibration] {
        lassign $pair used_transition used_load
        if {[on_axis [list $used_transition] $transition] && [on_axis [list $used_load] $load]} {
            return 1
        }
    }
    return 0
}

# Predict and sample the twin grid of one characterised cell
# Returns the dict that build/CORNER/twin/CELL.tcl holds.
proc ::blankfill::twin::cell {name corner fits result label} {
    lassign [::blankfill::flow::works $name $corner $fits] context works
    set twin [pair_grid $name $corner]
    set works [cell_works $works $result]
    set groups [sample $context $works [predict $works $twin]]
    set spent $::blankfill::predict::spent
    return [dict create cell $name pair [lindex [pair $name] 0] corner $corner run $label \
        ramps [dict get $twin ramps] loads [dict get $twin loads] groups $groups \
        predictions [expr {[dict exists $spent twin] ? [dict get $spent twin] : 0}] \
        cpu [expr {[dict exists $spent twin,cpu] ? [dict get $spent twin,cpu] : 0.0}]]
}

# Least, median and greatest of some values
proc ::blankfill::twin::spread {values} {
    if {![llength $values]} {
        error "no values to take the least, median and greatest of"
    }
    ::blankfill::calibrate::numbers $values "values"
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [::blankfill::util::median $sorted] [lindex $sorted end]]
}

# Ratios of hdll to hd delay where both exceed the ratio floor
proc ::blankfill::twin::delay_ratios {hd hdll} {
    variable ratio_floor
    if {[llength $hd] != [llength $hdll]} {
        error "[llength $hd] hd delays against [llength $hdll] hdll delays"
    }
    set ratios {}
    foreach a $hd b $hdll {
        if {$a > $ratio_floor && $b > $ratio_floor} {
            lappend ratios [expr {$b / $a}]
        }
    }
    return $ratios
}

# Counts of values in the bins between edges, with one bin below the first edge and one above the last
# A value on an inner edge counts in the bin above it, and the last edge closes the last inner bin.
# Returns {label count} of each bin.
proc ::blankfill::twin::histogram {values edges} {
    ::blankfill::calibrate::numbers $values "histogram values"
    ::blankfill::calibrate::numbers $edges "bin edges"
    if {[llength $edges] < 2} {
        error "a histogram needs at least two bin edges, got [llength $edges]"
    }
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        if {$high <= $low} {
            error "bin edges must increase, got $low before $high"
        }
    }
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    set last [expr {[llength $edges] - 1}]
    foreach value $values {
        if {$value < [lindex $edges 0]} {
            set bin 0
        } elseif {$value > [lindex $edges end]} {
            set bin [expr {$last + 1}]
        } else {
            set bin $last
            for {set k 1} {$k < $last} {incr k} {
                if {$value < [lindex $edges $k]} {
                    set bin $k
                    break
                }
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set labels [list "< [lindex $edges 0]"]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels "> [lindex $edges end]"
    return [lmap label $labels count $counts {list $label $count}]
}

# Held-out errors of a group edge, signed, in tolerance units and in percent of the direct value
proc ::blankfill::twin::held_errors {group} {
    if {[dict exists $group failure] || ![dict exists $group verification errors]} {
        return [list {} {}]
    }
    set units {}
    set percent {}
    foreach error [dict get $group verification errors] share [dict get $group verification percent] {
        set value [lindex $error 2]
        lappend units $value
        lappend percent [expr {$value < 0 ? -$share : $share}]
    }
    return [list $units $percent]
}

# Check the twin samples of the written group edges of some cells
# Returns the problems of twin::check_cell, and a cell whose twin values are missing.
proc ::blankfill::twin::check {build corner cells} {
    set problems {}
    foreach name $cells {
        set result [::blankfill::util::read_file [file join $build $corner cells $name result.tcl]]
        set path [file join $build $corner twin $name.tcl]
        if {![file exists $path]} {
            lappend problems "$name has no twin values in $path"
            continue
        }
        lappend problems {*}[check_cell $result [::blankfill::util::read_file $path] [::blankfill::report::written $result]]
    }
    return $problems
}

# Problems of the twin sample of one cell's written group edges
# A sample entry over 1 tolerance unit, a sample point that was not simulated, and a
# written group edge whose twin values are missing, failed or belong to other arc
# parameters are each a problem.
#   written  dict from group edge name to 1 where the group edge is written
proc ::blankfill::twin::check_cell {result twin written} {
    set problems {}
    set name [dict get $result cell]
    set twins [dict create]
    foreach group [dict get $twin groups] {
        dict set twins [dict get $group name] $group
    }
    foreach group [dict get $result groups] {
        set label "$name [dict get $group name]"
        if {![dict get $written [dict get $group name]]} {
            continue
        }
        if {![dict exists $twins [dict get $group name]]} {
            lappend problems "$label is written but has no twin values"
            continue
        }
        set values [dict get $twins [dict get $group name]]
        if {[dict exists $values failure]} {
            lappend problems "$label is written but its twin values failed: [dict get $values failure]"
            continue
        }
        if {[dict get $values params] ne [dict get $group params]} {
            lappend problems "$label has twin values at the arc parameters {[dict get $values params]}, its result {[dict get $group params]}"
            continue
        }
        set sample [dict get $values sample]
        if {[llength $sample] != 9} {
            lappend problems "$label has [llength $sample] twin sample points, not 9"
        }
        foreach point $sample {
            set at [format "%.4g ns, %.4g pF" [expr {1e9 * [lindex [dict get $values ramps] [dict get $point i]]}] \
                [expr {1e12 * [lindex [dict get $values loads] [dict get $point j]]}]]
            if {[dict exists $point failed]} {
                lappend problems "$label twin sample at $at was not simulated: [dict get $point failed]"
                continue
            }
            foreach kind {delay slew} {
                set error [dict get $point ${kind}_error]
                ::blankfill::calibrate::number $error "twin sample $kind error"
                if {abs($error) > 1.0} {
                    lappend problems [format "%s twin sample %s at %s is %.3f tolerance units from its direct run" $label $kind $at $error]
                }
            }
        }
    }
    return $problems
}

# File name part of a group edge
proc ::blankfill::twin::arc_file {name} {
    return [string map {/ _} $name]
}

# Largest absolute sample error of a twin group edge, or a word where there is none
proc ::blankfill::twin::sample_worst {values} {
    if {$values eq "" || [dict exists $values failure]} {
        return "none"
    }
    set errors {}
    foreach point [dict get $values sample] {
        if {[dict exists $point failed]} {
            return "not simulated"
        }
        lappend errors [dict get $point delay_error] [dict get $point slew_error]
    }
    return [format %.2f [::blankfill::util::largest_abs $errors]]
}

# State of a group edge in its library, as the report gives it
proc ::blankfill::twin::status {group written} {
    if {$group eq ""} {
        return "no such arc"
    }
    if {[dict exists $group failure]} {
        return "not written ([dict get $group failure])"
    }
    if {$written} {
        return "written"
    }
    lassign [held_errors $group] units
    if {[llength $units]} {
        return [format "not written (worst held-out error %.2f tol)" [::blankfill::util::largest_abs $units]]
    }
    return "not written (no held-out error measured)"
}

# Reason why a group edge is left out, as a clause after its status
# A group edge with no miss of its own is left out with the other edge of its timing group.
proc ::blankfill::twin::why {group status} {
    if {$group eq "" || [dict exists $group failure] || ![string match "not written*" $status]} {
        return ""
    }
    set reasons [::blankfill::liberty::group_misses $group]
    if {[llength $reasons]} {
        return ", because [join $reasons {, and }]"
    }
    return ", with the other edge of its timing group"
}

# Write the twin report of every pair whose cells are both among the cells
# Returns the paths of the reports.
proc ::blankfill::twin::report {build corner cells} {
    set paths {}
    set done {}
    foreach name $cells {
        lassign [pair $name] base hd hdll
        if {$base in $done || $hd ni $cells || $hdll ni $cells} {
            continue
        }
        lappend done $base
        lappend paths [pair_report $build $corner $base $hd $hdll]
    }
    return $paths
}

# Write build/report/PAIR.md and its charts for one pair
proc ::blankfill::twin::pair_report {build corner base hd hdll} {
    set folder [file join $build report]
    set sides [dict create]
    foreach cell [list $hd $hdll] side {hd hdll} {
        set result [::blankfill::util::read_file [file join $build $corner cells $cell result.tcl]]
        set twin [::blankfill::util::read_file [file join $build $corner twin $cell.tcl]]
        set groups [dict create]
        foreach group [dict get $result groups] {
            dict set groups [dict get $group name] $group
        }
        set values [dict create]
        foreach group [dict get $twin groups] {
            dict set values [dict get $group name] $group
        }
        dict set sides $side [dict create cell $cell result $result twin $twin groups $groups values $values \
            written [::blankfill::report::written $result] library [::blankfill::flow::library [::blankfill::flow::kit_of $cell] $corner]]
    }
    set twin [dict get $sides hd twin]
    if {[dict get $twin ramps] ne [dict get $sides hdll twin ramps] || [dict get $twin loads] ne [dict get $sides hdll twin loads]} {
        error "the twin values of $hd and $hdll lie on different twin grids"
    }
    set ramps [dict get $twin ramps]
    set loads [dict get $twin loads]
    foreach side {hd hdll} {
        set library [dict get $sides $side library]
        set kit_grid [::blankfill::flow::grid [dict get $library kit] $corner [dict get $sides $side cell]]
        set on_kit 0
        foreach i [sample_positions [llength $ramps]] {
            foreach j [sample_positions [llength $loads]] {
                incr on_kit [expr {[on_axis [dict get $kit_grid transitions] [index $library [lindex $ramps $i]]]
                    && [on_axis [dict get $kit_grid loads] [lindex $loads $j]]}]
            }
        }
        dict set sides $side on_kit $on_kit
    }
    set arcs [dict keys [dict get $sides hd groups]]
    foreach name [dict keys [dict get $sides hdll groups]] {
        if {$name ni $arcs} {
            lappend arcs $name
        }
    }

    # introduction
    set runs [lsort -unique [list [dict get $twin run] [dict get $sides hdll twin run]]]
    set lines [list "# $base: $hdll against $hd at $corner" ""]
    lappend lines "Made by the [join $runs { and the }]." ""
    lappend lines "Both cells are compared at equal physical conditions on the twin grid. Its input ramps are the hd transition indices taken as 20 to 80 % times, up to the longest that the hdll index reaches, so hdll is driven at index T / [dict get $sides hdll library derate]. Its loads are both kits' load indices up to the smaller max_capacitance. Every value is predicted at the group edge's final arc parameters, with every side state within two tie bands of the slowest and the residual surfaces of calibration, and both cells' slews are given as 20 to 80 % times. Delay differences are hdll minus hd, and delay ratios are taken only where both delays exceed 20 ps. The sample is simulated directly for both cells at the first, middle and last ramp and load, and its errors are in tolerance units (tol = max(5 %, 2 ps)) of the written value against the direct one. A sample point that is one of a cell's calibration points is marked, because the fit saw it. Of the nine sample points, [dict get $sides hd on_kit] lie on the hd kit grid and [dict get $sides hdll on_kit] on the hdll kit grid. The histograms count each arc's held-out errors of delay and slew against its own direct runs of the written table." ""
    lappend lines "| twin axis | values |" "|---|---|"
    lappend lines "| 20 to 80 % ramp (ps) | [join [lmap value $ramps {format %.4g [expr {1e12 * $value}]}] {, }] |"
    lappend lines "| load (fF) | [join [lmap value $loads {format %.4g [expr {1e15 * $value}]}] {, }] |" ""

    # summary of every arc
    lappend lines "## Arcs" ""
    lappend lines "| arc | hd | hdll | delay difference (ps) least / median / greatest | 20 to 80 % slew ratio least / median / greatest | delay ratio least / median / greatest | largest sample error hd (tol) | largest sample error hdll (tol) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    set sections {}
    foreach arc $arcs {
        set entries [dict create]
        foreach side {hd hdll} {
            set group [expr {[dict exists $sides $side groups $arc] ? [dict get $sides $side groups $arc] : ""}]
            set values [expr {[dict exists $sides $side values $arc] ? [dict get $sides $side values $arc] : ""}]
            set written [expr {$group ne "" && [dict get $sides $side written $arc]}]
            dict set entries $side [dict create group $group values $values status [status $group $written]]
        }
        set both [expr {[dict get $entries hd values] ne "" && ![dict exists [dict get $entries hd values] failure]
            && [dict get $entries hdll values] ne "" && ![dict exists [dict get $entries hdll values] failure]}]
        set figures [list "not predicted for both" "" ""]
        if {$both} {
            set figures [comparison [dict get $entries hd values] [dict get $entries hdll values]]
        }
        lappend lines "| $arc | [dict get $entries hd status] | [dict get $entries hdll status] | [join $figures { | }] | [sample_worst [dict get $entries hd values]] | [sample_worst [dict get $entries hdll values]] |"
        lappend sections {*}[arc_section $folder $base $arc $entries $ramps $loads $both]
    }
    lappend lines "" {*}$sections
    set path [file join $folder $base.md]
    ::blankfill::util::write_file $path [join $lines \n]\n
    return $path
}

# Delay difference, slew ratio and delay ratio of an arc over the twin grid, as report cells
proc ::blankfill::twin::comparison {hd hdll} {
    set differences {}
    set slew_ratios {}
    set hd_delays [concat {*}[dict get $hd delays]]
    set hdll_delays [concat {*}[dict get $hdll delays]]
    foreach a $hd_delays b $hdll_delays {
        lappend differences [expr {1e12 * ($b - $a)}]
    }
    foreach a [concat {*}[dict get $hd slew_times]] b [concat {*}[dict get $hdll slew_times]] {
        lappend slew_ratios [expr {$b / $a}]
    }
    set ratios [delay_ratios $hd_delays $hdll_delays]
    set cells [list [join [lmap value [spread $differences] {format %+.2f $value}] { / }] \
        [join [lmap value [spread $slew_ratios] {format %.3f $value}] { / }]]
    if {[llength $ratios]} {
        lappend cells "[join [lmap value [spread $ratios] {format %.3f $value}] { / }] ([llength $ratios] of [llength $hd_delays] points)"
    } else {
        lappend cells "no point with both delays above 20 ps"
    }
    return $cells
}

# Section of one arc: charts, sample and held-out error histograms
proc ::blankfill::twin::arc_section {folder base arc entries ramps loads both} {
    variable unit_edges
    variable percent_edges
    set stem "$base-[arc_file $arc]"
    set lines [list "## $arc" ""]
    foreach side {hd hdll} {
        lappend lines "The $side arc is [dict get $entries $side status][why [dict get $entries $side group] [dict get $entries $side status]]."
    }
    lappend lines ""

    # curves against load at the shortest, middle and longest ramp
    if {$both} {
        set picked [sample_positions [llength $ramps]]
        set colours {#1f77b4 #d62728 #2ca02c}
        foreach kind {delay slew} table {delays slew_times} direct {delay slew_time} title {"delay" "20 to 80 % slew"} {
            set series {}
            set marks {}
            foreach side {hd hdll} dash {0 1} shape {circle square} {
                set values [dict get $entries $side values]
                foreach i $picked colour $colours {
                    set points [lmap load $loads value [lindex [dict get $values $table] $i] {
                        list [expr {1e15 * $load}] [expr {1e12 * $value}]
                    }]
                    lappend series [dict create name [format "%s at %.4g ps" $side [expr {1e12 * [lindex $ramps $i]}]] \
                        colour $colour dash $dash points $points]
                }
                set sampled {}
                foreach point [dict get $values sample] {
                    if {![dict exists $point failed]} {
                        lappend sampled [list [expr {1e15 * [lindex $loads [dict get $point j]]}] [expr {1e12 * [dict get $point $direct]}]]
                    }
                }
                if {[llength $sampled]} {
                    lappend marks [dict create name "$side direct sample" colour #000000 shape $shape points $sampled]
                }
            }
            set file "$stem-$kind.svg"
            ::blankfill::svg::lines [file join $folder $file] "$base $arc $title" "load (fF)" "$title (ps)" $series $marks 1
            lappend lines "!\[$title of $arc against load\]($file)" ""
        }

        # sample beside the predicted values
        lappend lines "| ramp (ps) | load (fF) | calibration point of | hd delay written / direct (ps) | error (tol) | hdll delay written / direct (ps) | error (tol) | hd slew written / direct (ps) | error (tol) | hdll slew written / direct (ps) | error (tol) |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach hd_point [dict get $entries hd values sample] hdll_point [dict get $entries hdll values sample] {
            set i [dict get $hd_point i]
            set j [dict get $hd_point j]
            set seen [lmap side {hd hdll} point [list $hd_point $hdll_point] {
                expr {[dict get $point calibration] ? $side : [continue]}
            }]
            set row [list [format %.4g [expr {1e12 * [lindex $ramps $i]}]] [format %.4g [expr {1e15 * [lindex $loads $j]}]] \
                [expr {[llength $seen] ? [join $seen " and "] : "neither"}]]
            foreach kind {delay slew} table {delays slew_times} direct {delay slew_time} {
                foreach side {hd hdll} point [list $hd_point $hdll_point] {
                    set written [lindex [dict get $entries $side values $table] $i $j]
                    if {[dict exists $point failed]} {
                        lappend row [format "%.2f / not simulated" [expr {1e12 * $written}]] [dict get $point failed]
                    } else {
                        lappend row [format "%.2f / %.2f" [expr {1e12 * $written}] [expr {1e12 * [dict get $point $direct]}]] \
                            [format %+.2f [dict get $point ${kind}_error]]
                    }
                }
            }
            lappend lines "| [join $row { | }] |"
        }
        lappend lines ""
    }

    # held-out error histograms
    set panels {}
    set counted 0
    foreach side {hd hdll} {
        lassign [held_errors [dict get $entries $side group]] units percent
        incr counted [llength $units]
        lappend panels [dict create title "$side, [llength $units] held-out errors" unit tol bins [histogram $units $unit_edges]] \
            [dict create title "$side, in percent" unit % bins [histogram $percent $percent_edges]]
    }
    if {$counted} {
        set file "$stem-errors.svg"
        ::blankfill::svg::histogram [file join $folder $file] "$base $arc held-out errors" $panels
        lappend lines "!\[held-out errors of $arc\]($file)" ""
    } else {
        lappend lines "Neither cell has a held-out error of this arc." ""
    }
    return $lines
}
