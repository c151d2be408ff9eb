# Direct transient decks and held-out checks

package require sha256

namespace eval ::blankfill::verify {
    variable lead 2e-11
    variable settle_factor 10.0

    # most transients in one deck of a verification
    variable deck_points 400

    # samples of every net in a diagnosis, spread evenly from the start of the input
    # ramp to the stop of the transient
    variable sample_count 400

    # shares of a net's swing that a diagnosis times, and the smallest swing it times,
    # as a share of vdd
    variable crossing_levels {0.2 0.5 0.8}
    variable swing_floor 0.05

    # largest difference between the direct output's threshold crossing from the samples
    # and the deck's own delay, in seconds
    variable check_limit 1e-12

    # decks and transients sent to the pool, for the cost figures
    variable decks 0
    variable transients 0

    # Transients asked for by each group edge and the batches it took part in, keyed by
    # pin, output, sense and edge, and the batches of all group edges. Reruns of
    # unfinished or failed points are not counted.
    variable asked_transients [dict create]
    variable asked_batches [dict create]
    variable batches 0
}

# Decks and transients sent to the pool so far, as {decks transients}
proc ::blankfill::verify::counts {} {
    variable decks
    variable transients
    return [list $decks $transients]
}

# Transients asked for so far, as {batches N edges {KEY {transients T batches B} ...}}
proc ::blankfill::verify::asked {} {
    variable asked_transients
    variable asked_batches
    variable batches
    set edges [dict create]
    dict for {key count} $asked_transients {
        dict set edges $key [dict create transients $count batches [dict get $asked_batches $key]]
    }
    return [dict create batches $batches edges $edges]
}

# Key of a group edge in the tally of asked transients
proc ::blankfill::verify::edge_key {pin output sense edge} {
    return [list $pin $output $sense $edge]
}

# Input and output edges of a group edge
# edge names the output transition (rise for cell_rise and rise_transition).
proc ::blankfill::verify::input_edge {sense edge} {
    if {$sense eq "negative_unate"} {
        return [expr {$edge eq "rise" ? "fall" : "rise"}]
    }
    return $edge
}

# Stop time of a direct transient
# Set from the bench on-current of the weaker rail device so that the deck
# text depends only on netlist, corner, state, edge, transition and load.
proc ::blankfill::verify::stop_time {library transition load on_current} {
    variable lead
    variable settle_factor
    set full [expr {$transition * [dict get $library derate] / ([dict get $library upper] - [dict get $library lower])}]
    return [expr {$lead + $full + $settle_factor * $load * [dict get $library vdd] / $on_current + 1e-10}]
}

# Node name of a port in the testbench
proc ::blankfill::verify::node {port} {
    return [string tolower $port]
}

# Build one deck of direct points for a cell
#   points  list of dicts {arc {pin P output O state S edge E sense S} transition T load C charge 0|1 stretch N
#           ?probe_nets {NET ...} probe_at TIME? ?cross_net NET? ?sample_nets {NET ...}
#           sample_times {TIME ...}?}, where the probe gives the voltage of each internal net
#           at that time, cross the time from the input's threshold to the internal net's
#           first crossing of mid-rail, and the samples the voltage of each sampled net at
#           each sample time, counted from the start of the input ramp
#   models  model lines in place of the kit's library section, for cells of other devices
#   uic     1 to start every transient from the deck's .ic lines instead of an operating point
# Returns the deck dict for the pool and the list of measurement names per point.
proc ::blankfill::verify::deck {name cell library corner temp on_current points {models ""} {uic 0}} {
    variable lead
    set vdd [dict get $library vdd]
    set ports [dict get $cell ports]

    # testbench around the cell
    set supplies {}
    foreach {rail volts} [list power $vdd nwell $vdd ground 0 pwell 0] {
        set port [dict get $cell $rail]
        lappend supplies "v[node $port] [node $port] 0 $volts"
    }
    set inputs {}
    foreach input [dict get $cell inputs] {
        lappend inputs "v[node $input] [node $input] 0 pwl(0 0 1 0)"
    }
    set loads {}
    foreach output [dict get $cell outputs] {
        lappend loads "cload_[node $output] [node $output] 0 1f"
    }
    if {$models eq ""} {
        set models [::blankfill::deck::models $corner]
    }
    set fields [dict create NAME $name MODELS $models \
        OPTIONS [::blankfill::deck::options] TEMP $temp CELL [string trim [dict get $cell text]] \
        PINS [join [lmap port $ports {node $port}]] SUBCKT [dict get $cell cell] \
        SUPPLIES [join $supplies \n] INPUTS [join $inputs \n] LOADS [join $loads \n]]

    # one transient per point
    set control {}
    set index 0
    set plan {}
    foreach point $points {
        set arc [dict get $point arc]
        set pin [dict get $arc pin]
        set output [dict get $arc output]
        set out_edge [dict get $arc edge]
        set in_edge [input_edge [dict get $arc sense] $out_edge]
        set transition [dict get $point transition]
        set load [dict get $point load]
        set stretch [expr {[dict exists $point stretch] ? [dict get $point stretch] : 1}]
        set full [expr {$transition * [dict get $library derate] / ([dict get $library upper] - [dict get $library lower])}]
        set stop [expr {$stretch * [stop_time $library $transition $load $on_current]}]

        # set every input source
        set commands {}
        foreach input [dict get $cell inputs] {
            if {$input eq $pin} {
                set from [expr {$in_edge eq "rise" ? 0.0 : $vdd}]
                set to [expr {$in_edge eq "rise" ? $vdd : 0.0}]
                set wave [format "0 %g %.6e %g %.6e %g %.6e %g" $from $lead $from [expr {$lead + $full}] $to [expr {10.0 * $stop}] $to]
            } else {
                set level [dict get $arc state $input]
                set volts [expr {$level ? $vdd : 0.0}]
                set wave [format "0 %g %.6e %g" $volts [expr {10.0 * $stop}] $volts]
            }
            lappend commands "alter @v[node $input]\[pwl\] = \[ $wave \]"
        }
        foreach other [dict get $cell outputs] {
            lappend commands [format "alter cload_%s = %.6e" [node $other] [expr {$other eq $output ? $load : 1e-15}]]
        }

        # measure at the library thresholds
        set in_node v([node $pin])
        set out_node v([node $output])
        set in_word [expr {$in_edge eq "rise" ? "RISE" : "FALL"}]
        set out_word [expr {$out_edge eq "rise" ? "RISE" : "FALL"}]
        set half_in [expr {[dict get $library input] * $vdd}]
        set half_out [expr {[dict get $library output] * $vdd}]
        set low [expr {[dict get $library lower] * $vdd}]
        set high [expr {[dict get $library upper] * $vdd}]
        set measures [list \
            [list d "TRIG $in_node VAL=$half_in $in_word=1 TARG $out_node VAL=$half_out $out_word=1"] \
            [list tl "WHEN $out_node=$low $out_word=1"] \
            [list th "WHEN $out_node=$high $out_word=1"]]
        if {[dict exists $point charge] && [dict get $point charge]} {
            lappend measures [list q "INTEG i(v[node $pin]) FROM=0 TO=[format %.6e $stop]"]
        }

        # time an internal net's first crossing of mid-rail from the input's threshold
        if {[dict exists $point cross_net]} {
            lappend measures [list c "TRIG $in_node VAL=$half_in $in_word=1 TARG [probe_node $cell [dict get $point cross_net]] VAL=[expr {0.5 * $vdd}] CROSS=1"]
        }

        # probe internal nets at one time
        if {[dict exists $point probe_nets]} {
            set at [format %.6e [dict get $point probe_at]]
            foreach net [dict get $point probe_nets] number [::blankfill::util::range [llength [dict get $point probe_nets]]] {
                lappend measures [list v$number "FIND [probe_node $cell $net] AT=$at"]
            }
        }

        # sample nets at times counted from the start of the ramp
        if {[dict exists $point sample_nets] || [dict exists $point sample_times]} {
            lappend measures {*}[sample_measures $cell $point $stop]
        }
        set maximum [expr {min($full / 20.0, $stop / 200.0)}]
        lappend control [dict create commands $commands \
            analysis [format "tran %.4e %.6e 0 %.4e%s" [expr {$stop / 2000.0}] $stop [expr {max($maximum, 1e-13)}] [expr {$uic ? " uic" : ""}]] \
            measures $measures]
        lappend plan [list $index [lmap item $measures {lindex $item 0}]]
        incr index
    }
    set built [::blankfill::deck::compose direct $fields $control]
    dict set built name $name
    return [list $built $plan]
}

# FIND measurements of the sampled nets of one point
# The deck's ramp starts at lead, so every time is shifted by it. A time must lie before
# the stop as the tran line writes it, because ngspice 45 finds no value at the stop
# itself ("out of interval").
proc ::blankfill::verify::sample_measures {cell point stop} {
    variable lead
    foreach key {sample_nets sample_times} {
        if {![dict exists $point $key]} {
            error "a sampled point needs both sample_nets and sample_times, and $key is missing"
        }
    }
    set nets [dict get $point sample_nets]
    set times [dict get $point sample_times]
    if {![llength $nets] || ![llength $times]} {
        error "a sampled point needs at least one net and one time"
    }
    set ats {}
    set written [format %.6e $stop]
    foreach time $times {
        ::blankfill::calibrate::number $time "sample time"
        set at [format %.6e [expr {$lead + $time}]]
        if {$at < 0.0 || $at >= $written} {
            error [format "sample time %.6e s lies outside the transient, which runs from %.6e s up to but not including %.6e s of the ramp" \
                $time [expr {-$lead}] [expr {$written - $lead}]]
        }
        lappend ats $at
    }
    set measures {}
    foreach net $nets n [::blankfill::util::range [llength $nets]] {
        set node [probe_node $cell $net]
        foreach at $ats k [::blankfill::util::range [llength $ats]] {
            lappend measures [list n${n}s$k "FIND $node AT=$at"]
        }
    }
    return $measures
}

# Sampled nets and sample count of a point, {} when it samples none
proc ::blankfill::verify::sample_plan {point} {
    if {![dict exists $point sample_nets]} {
        return {}
    }
    return [list [dict get $point sample_nets] [llength [dict get $point sample_times]]]
}

# Read the figures of one point from a pool result
#   nets     internal nets probed at this point, returned as probes {NET volts ...}
#   sampled  {nets count} of a sampled point, returned as samples {NET {volts ...} ...}
proc ::blankfill::verify::figures {values index library {nets {}} {sampled {}}} {
    set delay [dict get $values d_$index]
    set low [dict get $values tl_$index]
    set high [dict get $values th_$index]
    set result [dict create delay $delay slew [expr {abs($high - $low) / [dict get $library derate]}]]
    if {[dict exists $values q_$index]} {
        dict set result capacitance [expr {abs([dict get $values q_$index]) / [dict get $library vdd]}]
    }
    if {[dict exists $values c_$index]} {
        dict set result cross [dict get $values c_$index]
    }
    if {[llength $nets]} {
        set probes {}
        foreach net $nets number [::blankfill::util::range [llength $nets]] {
            lappend probes $net [dict get $values v${number}_$index]
        }
        dict set result probes $probes
    }
    if {[llength $sampled]} {
        lassign $sampled sample_nets count
        set samples {}
        foreach net $sample_nets n [::blankfill::util::range [llength $sample_nets]] {
            dict set samples $net [lmap k [::blankfill::util::range $count] {dict get $values n${n}s${k}_$index}]
        }
        dict set result samples $samples
    }
    return $result
}

# Voltage of a net in the testbench: a port is a node of its own, an internal net is inside xdut
proc ::blankfill::verify::probe_node {cell net} {
    if {$net in [dict get $cell ports]} {
        return "v([node $net])"
    }
    return "v(xdut.[node $net])"
}

proc ::blankfill::verify::probe_nets {point} {
    return [expr {[dict exists $point probe_nets] ? [dict get $point probe_nets] : {}}]
}

# Simulate points directly, rerunning unfinished ones once with four times the stop time
# Returns a list, in point order, of figure dicts or {failed MESSAGE}.
proc ::blankfill::verify::simulate {name cell library corner temp on_current points {models ""} {uic 0}} {
    variable decks
    variable transients
    variable asked_transients
    variable asked_batches
    variable batches

    # tally what each group edge asks for
    if {[llength $points]} {
        incr batches
        set seen {}
        foreach point $points {
            set arc [dict get $point arc]
            set key [edge_key [dict get $arc pin] [dict get $arc output] [dict get $arc sense] [dict get $arc edge]]
            dict incr asked_transients $key
            if {$key ni $seen} {
                lappend seen $key
                dict incr asked_batches $key
            }
        }
    }

    set results [lrepeat [llength $points] {}]
    set pending [::blankfill::util::range [llength $points]]
    foreach stretch {1 4} {
        if {![llength $pending]} {
            break
        }
        set batch {}
        foreach index $pending {
            set point [lindex $points $index]
            dict set point stretch $stretch
            lappend batch $point
        }
        lassign [deck $name-x$stretch $cell $library $corner $temp $on_current $batch $models $uic] built plan
        incr decks
        incr transients [llength $batch]
        set outcome [::blankfill::pool::run_one $built]
        set again {}
        if {[dict get $outcome status] ne "failed"} {
            foreach index $pending position [::blankfill::util::range [llength $pending]] {
                set point [lindex $points $index]
                lset results $index [figures [dict get $outcome values] $position $library [probe_nets $point] [sample_plan $point]]
            }
            set pending {}
            break
        }

        # split a failed batch into single points to find which ones failed
        foreach index $pending {
            set point [lindex $points $index]
            dict set point stretch $stretch
            lassign [deck $name-p$index-x$stretch $cell $library $corner $temp $on_current [list $point] $models $uic] single
            incr decks
            incr transients
            set outcome [::blankfill::pool::run_one $single]
            if {[dict get $outcome status] eq "failed"} {
                lset results $index [list failed [dict get $outcome error]]
                lappend again $index
            } else {
                lset results $index [figures [dict get $outcome values] 0 $library [probe_nets $point] [sample_plan $point]]
            }
        }
        set pending $again
    }
    return $results
}

# Verify the written tables of every group edge of a cell
#   mode  all to simulate every entry, flagged to simulate the flagged entries, the model
#         misses, the first-round points and an audit sample
proc ::blankfill::verify::run {context works mode} {
    if {$mode ni {all flagged}} {
        error "unknown verification mode $mode: use all or flagged"
    }
    if {$mode eq "flagged"} {
        return [lmap work $works {flagged_edge $context $work}]
    }

    # keep what a flagged run would simulate, for the production accounting
    return [lmap work [full_edges $context $works] {
        set plan [flagged_plan $work]
        dict set work verification selection [dict get $plan selection]
        dict set work verification selection_states [dict get $plan states]
        set work
    }]
}

# Deck points of one group edge at some pairs of transition and load
# Each pair gets every side state when every is set, and otherwise the slowest state
# predicted at the table's origin with the states within two tie bands of it.
proc ::blankfill::verify::edge_points {work pairs every} {
    set states [dict get $work states]
    set keys {}
    set points {}
    foreach pair $pairs {
        lassign $pair transition load
        if {$every || [llength $states] == 1} {
            set chosen [::blankfill::util::range [llength $states]]
        } else {
            lassign [::blankfill::predict::rank $work [::blankfill::predict::table_origin $work] $transition $load] slowest chosen
        }
        foreach state_index $chosen {
            lappend points [dict create arc [::blankfill::logic::arc [dict get $work group] [lindex $states $state_index] \
                [dict get $work edge]] transition $transition load $load]
            lappend keys [list $transition $load $state_index]
        }
    }
    return [list $keys $points]
}

# Simulate points of a cell, returning figure dicts or {failed MESSAGE}
# Points go into decks of at most deck_points transients, so that a long verification
# holds an ngspice slot of the run for half a minute at most and the calibration
# rounds of other cells pass between its decks.
proc ::blankfill::verify::simulate_cell {context label points} {
    variable deck_points
    set library [dict get $context library]
    set unit [expr {[dict exists $context unit] ? [dict get $context unit] : [dict get $context cell cell]}]
    set results {}
    set part 0
    for {set first 0} {$first < [llength $points]} {incr first $deck_points} {
        set name "$unit-$label[expr {[llength $points] > $deck_points ? "-part[incr part]" : ""}]"
        lappend results {*}[simulate $name [dict get $context cell] $library [dict get $library process] \
            [dict get $library temp] [dict get $context on_current] [lrange $points $first [expr {$first + $deck_points - 1}]]]
    }
    return $results
}

# Delay and slew of each pair from keyed results of its simulated states
# The delay is the slowest state's and the slew the largest weighted slew over the
# states, by calibrate::combine. A pair with a failed state is failed whole.
# Returns {figures failed states}: a dict from pair to {delay slew delay_state
# slew_state}, a list of {pair message}, and {transition load state delay slew} of each
# key whose run did not fail, state being the index of the side state in its group's list.
proc ::blankfill::verify::slowest_of {keys results library} {
    set states [dict create]
    set failed {}
    set values {}
    foreach key $keys result $results {
        lassign $key transition load state
        set pair [list $transition $load]
        if {[lindex $result 0] eq "failed"} {
            lappend failed [list $pair [lindex $result 1]]
            continue
        }
        dict lappend states $pair [list $state $result]
        lappend values [list {*}$key [dict get $result delay] [dict get $result slew]]
    }
    set figures [dict create]
    set failed_pairs [lmap item $failed {lindex $item 0}]
    dict for {pair simulated} $states {
        if {$pair in $failed_pairs} {
            continue
        }
        dict set figures $pair [::blankfill::calibrate::combine $simulated \
            [::blankfill::calibrate::ramp $library [lindex $pair 0]] [dict get $library vdd]]
    }
    return [list $figures $failed $values]
}

# Simulate keyed points of a cell and keep the slowest simulated state of each pair
# Returns {slowest failed count states}: a dict from pair to figures, a list of {pair
# message}, the number of transients and the figures of each state, as slowest_of
# gives them.
proc ::blankfill::verify::slowest_states {context label keys points} {
    lassign [slowest_of $keys [simulate_cell $context $label $points] [dict get $context library]] slowest failed states
    return [list $slowest $failed [llength $points] $states]
}

# Written entries of a group edge that are kit grid points, and the kit pairs calibration used
proc ::blankfill::verify::used_pairs {work} {
    set grid [dict get $work grid]
    return [lmap key [dict get $work used] {
        lassign $key i j
        list [lindex [dict get $grid transitions] $i] [lindex [dict get $grid loads] $j]
    }]
}

# Compare the written tables with the slowest simulated states
# Every simulated entry that calibration did not use is held out. An entry's error is
# the larger of its delay and slew errors, in tolerance units of the direct value, and
# it is kept beside the entry's error estimate for the coverage of the trust map. A
# calibration point simulated again is checked too, because verification may simulate
# side states there that calibration did not.
proc ::blankfill::verify::judge {work slowest failed} {
    set transitions [dict get $work axes index_1]
    set loads [dict get $work axes index_2]
    set used [used_pairs $work]
    set errors {}
    set percent {}
    set direct {}
    set held {}
    set calibration {}
    set worst [dict create tolerance 0.0]
    for {set i 0} {$i < [llength $transitions]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set pair [list [lindex $transitions $i] [lindex $loads $j]]
            if {![dict exists $slowest $pair]} {
                continue
            }
            set result [dict get $slowest $pair]
            lappend direct [list {*}$pair [dict get $result delay] [dict get $result slew]]
            set entry_error 0.0
            set entry_errors {}
            foreach kind {delay slew} table {delays slews} {
                set written [lindex [dict get $work $table] $i $j]
                set value [dict get $result $kind]
                set error [::blankfill::calibrate::residual $value $written]
                set entry_error [expr {max($entry_error, abs($error))}]
                lappend entry_errors [list $kind $written $value $error]
            }
            if {$pair in $used} {
                lappend calibration [list $i $j $entry_error]
                continue
            }
            lappend held [list $i $j $entry_error [lindex [dict get $work estimates] $i $j]]
            foreach item $entry_errors {
                lassign $item kind written value error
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
    lassign [dict get $work centre] centre_transition centre_load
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
    # Count calibration points that this verification did not simulate again as simulated,
    # since calibration did.
    set simulated [llength $direct]
    set calibrated 0
    foreach pair $used {
        if {![dict exists $slowest $pair]} {
            incr calibrated
        }
    }
    return [dict create points [llength $held] failed $failed errors $errors percent $percent worst $worst \
        direct $direct interpolation $interpolation held $held calibration $calibration \
        simulated $simulated unsimulated [expr {[llength $transitions] * [llength $loads] - $simulated - $calibrated}]]
}

# Verify every entry of some group edges of a cell directly
# The kit's grid points of every group edge and side state go into one deck, so its
# text depends only on netlist, corner, arcs and grid and a patched copy of the
# project finds it in the cache. The added index values and the worst interval centre
# of every group edge go into a second deck, with the slowest predicted state and its
# ties. Points that calibration used are simulated again and not held out.
#   label  added to the deck names, to tell a single group edge's decks from the cell's
proc ::blankfill::verify::full_edges {context works {label ""}} {
    set grid [dict get $context grid]
    set kit_points {}
    set added_points {}
    set parts {}
    foreach work $works {
        set group [dict get $work group]
        set edge [dict get $work edge]

        # kit grid, every side state
        set kit_keys {}
        foreach state_index [::blankfill::util::range [llength [dict get $work states]]] {
            foreach transition [dict get $grid transitions] {
                foreach load [dict get $grid loads] {
                    lappend kit_points [dict create arc [::blankfill::logic::arc $group [lindex [dict get $work states] $state_index] $edge] \
                        transition $transition load $load]
                    lappend kit_keys [list $transition $load $state_index]
                }
            }
        }

        # Take the added values and the worst centre, the slowest state and its ties. A
        # table still short at 24 values is left out whatever they show, so only its kit
        # grid is simulated, which measures its error.
        set extra {}
        if {![dict get $work axes short]} {
            foreach transition [dict get $work axes index_1] {
                foreach load [dict get $work axes index_2] {
                    if {[lsearch -exact -real [dict get $grid transitions] $transition] < 0
                            || [lsearch -exact -real [dict get $grid loads] $load] < 0} {
                        lappend extra [list $transition $load]
                    }
                }
            }
            lappend extra [lrange [dict get $work centre] 0 1]
        }
        lassign [edge_points $work $extra 0] added_keys points
        lappend added_points {*}$points
        lappend parts [list $kit_keys $added_keys]
        ::blankfill::util::log "verify [dict get $work name]: [llength $kit_keys] kit grid and [llength $added_keys] added transients"
    }
    set kit_results [simulate_cell $context verify-kit$label $kit_points]
    set added_results [simulate_cell $context verify-added$label $added_points]

    # judge each group edge on its share of both decks
    set outcome {}
    set kit_at 0
    set added_at 0
    foreach work $works part $parts {
        lassign $part kit_keys added_keys
        set kit_part [lrange $kit_results $kit_at [expr {$kit_at + [llength $kit_keys] - 1}]]
        set added_part [lrange $added_results $added_at [expr {$added_at + [llength $added_keys] - 1}]]
        incr kit_at [llength $kit_keys]
        incr added_at [llength $added_keys]
        lassign [slowest_of $kit_keys $kit_part [dict get $context library]] slowest failed kit_states
        lassign [slowest_of $added_keys $added_part [dict get $context library]] added added_failed added_states
        set verification [judge $work [dict merge $added $slowest] [concat $failed $added_failed]]
        dict set verification state_direct [concat $kit_states $added_states]
        dict set verification mode all
        dict set verification escalated {}
        dict set verification transients [expr {[llength $kit_keys] + [llength $added_keys]}]
        dict set verification kit_transients [llength $kit_keys]
        dict set verification added_transients [llength $added_keys]
        dict set work verification $verification
        lappend outcome $work
    }
    return $outcome
}

# Kit grid positions of the audit sample along an axis of count values: first, middle and last
proc ::blankfill::verify::audit_positions {count} {
    return [lsort -unique -integer [list 0 [expr {($count - 1) / 2}] [expr {$count - 1}]]]
}

# Kit entry nearest to a position that calibration did not use, as {i j}
# Distance is counted in index steps; ties go to the lower transition index, then the
# lower load index.
proc ::blankfill::verify::nearest_unused {i0 j0 ni nj used} {
    set best {}
    for {set i 0} {$i < $ni} {incr i} {
        for {set j 0} {$j < $nj} {incr j} {
            if {[list $i $j] in $used} {
                continue
            }
            set distance [expr {($i - $i0) ** 2 + ($j - $j0) ** 2}]
            if {$best eq "" || $distance < [lindex $best 2]} {
                set best [list $i $j $distance]
            }
        }
    }
    if {$best eq ""} {
        error "calibration used every kit grid entry, so the audit sample has none left"
    }
    return [lrange $best 0 1]
}

# Entries that flagged verification simulates for one group edge
# Returns a dict of pair lists: flagged (estimate above 1), miss (every entry of a model
# miss), first (the first-round kit points, every side state), audit (the nearest unused
# kit entry to each audit position) and centre (the interval centre of the interpolation
# check). Calibration points are left out of flagged, since they were simulated.
proc ::blankfill::verify::flagged_selection {work} {
    set grid [dict get $work grid]
    set kit_t [dict get $grid transitions]
    set kit_c [dict get $grid loads]
    set transitions [dict get $work axes index_1]
    set loads [dict get $work axes index_2]
    set used_pairs [used_pairs $work]
    set estimates [dict get $work estimates]
    if {[llength $estimates] != [llength $transitions]} {
        error "[dict get $work name]: [llength $estimates] rows of estimates for [llength $transitions] transitions"
    }
    set selection [dict create flagged {} miss {} first {} audit {} centre {}]
    for {set i 0} {$i < [llength $transitions]} {incr i} {
        set row [lindex $estimates $i]
        if {[llength $row] != [llength $loads]} {
            error "[dict get $work name]: row $i of the estimates has [llength $row] values for [llength $loads] loads"
        }
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set pair [list [lindex $transitions $i] [lindex $loads $j]]
            set estimate [::blankfill::calibrate::number [lindex $row $j] "error estimate"]
            if {[dict get $work trust model_miss]} {
                dict lappend selection miss $pair
            }
            if {$estimate > 1.0 && $pair ni $used_pairs} {
                dict lappend selection flagged $pair
            }
        }
    }
    foreach key [::blankfill::calibrate::first_round [llength $kit_t] [llength $kit_c]] {
        lassign $key i j
        dict lappend selection first [list [lindex $kit_t $i] [lindex $kit_c $j]]
    }
    foreach i0 [audit_positions [llength $kit_t]] {
        foreach j0 [audit_positions [llength $kit_c]] {
            lassign [nearest_unused $i0 $j0 [llength $kit_t] [llength $kit_c] [dict get $work used]] i j
            set pair [list [lindex $kit_t $i] [lindex $kit_c $j]]
            if {$pair ni [dict get $selection audit]} {
                dict lappend selection audit $pair
            }
        }
    }
    dict set selection centre [list [lrange [dict get $work centre] 0 1]]
    return $selection
}

# Deck points of flagged verification for one group edge
# Returns {selection S keys K points P states {{transition load count} ...}}. The
# first-round pairs take every side state and the others the slowest predicted state
# with its ties, and states gives the count of each pair once, first-round pairs first.
proc ::blankfill::verify::flagged_plan {work} {
    set selection [flagged_selection $work]
    set every [dict get $selection first]
    set others {}
    foreach part {flagged miss audit centre} {
        foreach pair [dict get $selection $part] {
            if {$pair ni $every && $pair ni $others} {
                lappend others $pair
            }
        }
    }
    lassign [edge_points $work $every 1] keys points
    lassign [edge_points $work $others 0] more_keys more_points

    # count the states of each pair
    set counts [dict create]
    foreach key [concat $keys $more_keys] {
        dict incr counts [lrange $key 0 1]
    }
    set states [lmap pair [concat $every $others] {list {*}$pair [dict get $counts $pair]}]
    return [dict create selection $selection keys [concat $keys $more_keys] points [concat $points $more_points] states $states]
}

# Verify one group edge in flagged mode
# An audit entry whose error exceeds its estimate shows that the map does not bound
# this edge, so the whole edge goes to full verification in the same run.
proc ::blankfill::verify::flagged_edge {context work} {
    set name [string map {/ _} [dict get $work name]]
    set decks_before [lindex [counts] 0]
    set plan [flagged_plan $work]
    set selection [dict get $plan selection]
    ::blankfill::util::log "verify [dict get $work name]: flagged mode, [llength [dict get $selection flagged]] flagged, [llength [dict get $selection miss]] of a model miss, [llength [dict get $selection first]] first-round and [llength [dict get $selection audit]] audit entries, [llength [dict get $plan points]] transients"
    lassign [slowest_states $context verify-flagged-$name [dict get $plan keys] [dict get $plan points]] slowest failed count states
    set verification [judge $work $slowest $failed]
    dict set verification transients $count
    dict set verification state_direct $states

    # audit entries against their estimates
    set above {}
    foreach entry [dict get $verification held] {
        lassign $entry i j error estimate
        set pair [list [lindex [dict get $work axes index_1] $i] [lindex [dict get $work axes index_2] $j]]
        if {$pair in [dict get $selection audit] && $error > $estimate} {
            lappend above [format "%.4g ns, %.4g pF: error %.2f above estimate %.2f" [expr {1e9 * [lindex $pair 0]}] \
                [expr {1e12 * [lindex $pair 1]}] $error $estimate]
        }
    }
    if {[llength $above]} {
        ::blankfill::util::log "verify [dict get $work name]: audit entry above its estimate ([join $above {; }]), so the whole group edge goes to full verification"
        set work [lindex [full_edges $context [list $work] -$name] 0]
        set verification [dict get $work verification]
        dict set verification escalated $above
        dict set verification transients [expr {$count + [dict get $verification transients]}]
    } else {
        dict set verification mode flagged
        dict set verification escalated {}
    }
    dict set verification selection $selection
    dict set verification selection_states [dict get $plan states]
    dict set verification decks [expr {[lindex [counts] 0] - $decks_before}]
    dict set work verification $verification
    return $work
}

# Coverage of the trust map over the held-out entries of one group edge
# Returns the count of held-out entries, the count whose error exceeds its estimate,
# the largest and 99th percentile ratio of error to estimate, and the silent misses
# (entries over 1 unit whose estimate is at most 1) as {i j error estimate}.
proc ::blankfill::verify::coverage {held} {
    set ratios {}
    set above 0
    set silent {}
    foreach entry $held {
        if {[llength $entry] != 4} {
            error "held-out entry is not {i j error estimate}: '$entry'"
        }
        lassign $entry i j error estimate
        ::blankfill::calibrate::number $error "held-out error"
        ::blankfill::calibrate::number $estimate "error estimate"
        if {$error > $estimate} {
            incr above
        }
        if {$error > 1.0 && $estimate <= 1.0} {
            lappend silent $entry
        }
        lappend ratios [expr {$estimate > 0.0 ? $error / $estimate : ($error > 0.0 ? Inf : 0.0)}]
    }
    set sorted [lsort -real $ratios]
    set count [llength $sorted]
    set largest [expr {$count ? [lindex $sorted end] : 0.0}]
    set p99 [expr {$count ? [lindex $sorted [expr {int(ceil(0.99 * $count)) - 1}]] : 0.0}]
    return [dict create held $count above $above largest $largest p99 $p99 silent $silent]
}

# Silent misses of the characterised cells, each named with its entry
proc ::blankfill::verify::silent_misses {results} {
    set names {}
    foreach result $results {
        foreach group [dict get $result groups] {
            set figures [coverage [dict get $group verification held]]
            foreach entry [dict get $figures silent] {
                lassign $entry i j error estimate
                lappend names [format "%s/%s/%s at %.4g ns, %.4g pF: held-out error %.2f tolerance units, estimate %.2f" \
                    [dict get $result cell] [dict get $result corner] [dict get $group name] \
                    [expr {1e9 * [lindex [dict get $group index_1] $i]}] [expr {1e12 * [lindex [dict get $group index_2] $j]}] \
                    $error $estimate]
            }
        }
    }
    return $names
}

# Version of the project that the coverage record belongs to, from its sources
proc ::blankfill::verify::version {root} {
    set files [lsort [concat [glob -nocomplain -directory [file join $root lib blankfill] *.tcl *.txt] \
        [glob -nocomplain -directory [file join $root decks] *.sp] [list [file join $root bin blank-fill] [file join $root models acm.va]]]]
    set text {}
    foreach path $files {
        if {![file exists $path]} {
            error "source file $path is missing"
        }
        append text [file tail $path] \n [::blankfill::util::read_file $path]
    }
    return [sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# Coverage record of a full verification of one corner
proc ::blankfill::verify::record {results corner version commit label} {
    set held 0
    set above 0
    set largest 0.0
    set groups {}
    foreach result $results {
        foreach group [dict get $result groups] {
            set verification [dict get $group verification]
            if {[dict get $verification mode] ne "all"} {
                error "[dict get $result cell] [dict get $group name] had [dict get $verification mode] verification, so it can't enter a coverage record"
            }
            set figures [coverage [dict get $verification held]]
            incr held [dict get $figures held]
            incr above [dict get $figures above]
            set largest [expr {max($largest, [dict get $figures largest])}]
            lappend groups [dict create cell [dict get $result cell] group [dict get $group name] \
                calibration_points [llength [dict get $group used]] held [dict get $figures held] above [dict get $figures above] \
                largest [dict get $figures largest] p99 [dict get $figures p99] silent [llength [dict get $figures silent]]]
        }
    }
    set factors {}
    foreach count [::blankfill::util::range [expr {[::blankfill::calibrate::limit] + 1}]] {
        if {$count >= [::blankfill::calibrate::minimum]} {
            lappend factors [list $count [::blankfill::trust::coverage_factor $count]]
        }
    }
    return [dict create corner $corner version $version commit $commit run $label written [clock seconds] \
        cells [lmap result $results {dict get $result cell}] estimator [::blankfill::trust::estimator] coverage $factors \
        held $held above $above largest_ratio $largest silent [silent_misses $results] groups $groups]
}

# Refuse flagged verification without a clean coverage record of this version
# The newest record of this version decides. It must show no held-out entry above its
# estimate, because a flagged run writes unsimulated entries on the map's word alone.
proc ::blankfill::verify::gate {build version} {
    set newest {}
    foreach path [glob -nocomplain -directory $build */coverage.json] {
        if {[catch {::blankfill::util::read_json $path} record]} {
            error "coverage record $path can't be read: $record"
        }
        foreach key {version written corner held above largest_ratio} {
            if {![dict exists $record $key]} {
                error "coverage record $path has no $key"
            }
        }
        if {[dict get $record version] ne $version} {
            continue
        }
        if {$newest eq "" || [dict get $record written] > [dict get $newest written]} {
            set newest $record
        }
    }
    if {$newest eq ""} {
        error "no coverage record of this version of the project under $build: run a full verification (--verify all) first"
    }
    if {[dict get $newest above] > 0 || [dict get $newest largest_ratio] > 1.0} {
        error [format "the coverage record of %s shows %d of %d held-out entries above their estimate (largest ratio %.2f), so a flagged run would write entries that the trust map does not bound" \
            [dict get $newest corner] [dict get $newest above] [dict get $newest held] [dict get $newest largest_ratio]]
    }
    return $newest
}

# Internal nets of a model miss at its worst calibration point, predicted and direct
# The worst point is the calibration point of the largest residual, and every unknown
# net of the slowest side state there is probed at the input's 50 % point, so that the
# physics the device fit lacks can be named.
# Returns {transition T load C state S nets {NET {predicted P direct D} ...}}.
proc ::blankfill::verify::miss_probe {context work} {
    variable lead
    set grid [dict get $work grid]
    lassign [largest_residual $work] at worst
    lassign $at i j
    set transition [lindex [dict get $grid transitions] $i]
    set load [lindex [dict get $grid loads] $j]
    set state [lindex [::blankfill::predict::table_entry $work $transition $load] 0]
    set circuit [lindex [dict get $work circuits] $state]
    set nets [dict get $circuit unknown]

    # probe both at the input's 50 % point
    set library [dict get $context library]
    set full [::blankfill::calibrate::ramp $library $transition]
    set rising [expr {[input_edge [dict get $work group sense] [dict get $work edge]] eq "rise"}]
    set share [expr {$rising ? [dict get $library input] : 1.0 - [dict get $library input]}]
    lassign [dict get $work params] kappa dV Cp
    set predicted [::blankfill::predict::point $circuit [dict create transition $transition load $load settle 0 \
        probe_at [expr {$share * $full}]] [dict create kappa $kappa dV $dV Cp $Cp] [dict get $circuit guess]]
    set point [dict create arc [::blankfill::logic::arc [dict get $work group] [lindex [dict get $work states] $state] [dict get $work edge]] \
        transition $transition load $load probe_nets $nets probe_at [expr {$lead + $share * $full}]]
    set result [lindex [simulate_cell $context miss-[string map {/ _} [dict get $work name]] [list $point]] 0]
    if {[lindex $result 0] eq "failed"} {
        error "[dict get $work name]: the direct run that probes the model miss failed: [lindex $result 1]"
    }
    set probes {}
    foreach net $nets {
        dict set probes $net [dict create predicted [dict get $predicted probes $net] direct [dict get $result probes $net]]
    }
    return [dict create transition $transition load $load state [lindex [dict get $work states] $state] residual $worst nets $probes]
}

# Calibration point of the largest residual, as {key size kind}
# size is the larger of abs(delay) and abs(slew) residual, and kind names the one that
# gave it. The first of equal sizes is kept.
proc ::blankfill::verify::largest_residual {work} {
    set residuals [dict get $work residuals]
    set used [dict get $work used]
    foreach kind {delay slew} {
        if {[llength [dict get $residuals $kind]] != [llength $used]} {
            error "[dict get $work name]: [llength [dict get $residuals $kind]] $kind residuals for [llength $used] calibration points"
        }
    }
    if {![llength $used]} {
        error "[dict get $work name] has no calibration point"
    }
    set worst -1.0
    set at {}
    set kind {}
    foreach key $used delay [dict get $residuals delay] slew [dict get $residuals slew] {
        ::blankfill::calibrate::number $delay "delay residual"
        ::blankfill::calibrate::number $slew "slew residual"
        set size [expr {max(abs($delay), abs($slew))}]
        if {$size > $worst} {
            set worst $size
            set at $key
            set kind [expr {abs($delay) >= abs($slew) ? "delay" : "slew"}]
        }
    }
    return [list $at $worst $kind]
}

# Initial and final value of every net of a sampled waveform and its first crossings
#   times   sample times, increasing
#   waves   NET -> volts at those times
#   vdd     supply voltage, which sets the smallest swing that is timed
#   levels  shares of each net's own swing to time, crossing_levels when empty
#   ends    NET -> {FROM TO}, the swing of a net whose levels are set elsewhere
# Returns NET -> {initial V final V swing 0|1 times {T ...}}. The initial and final
# values are the first and last samples, and each time is the first crossing of
# from + share (to - from) in the direction of the swing, on the straight line between
# the two samples around it, where from and to are the initial and final values unless
# ends gives them. A net whose swing is less than swing_floor of vdd has swing 0 and no
# times. A level that is never crossed has an empty time.
proc ::blankfill::verify::crossings {times waves vdd {levels {}} {ends {}}} {
    variable crossing_levels
    variable swing_floor
    if {![llength $levels]} {
        set levels $crossing_levels
    }
    ::blankfill::calibrate::numbers $levels "crossing level"
    ::blankfill::calibrate::number $vdd "supply voltage"
    if {$vdd <= 0.0} {
        error "supply voltage $vdd V is not positive"
    }

    # check the times
    if {[catch {llength $times} count]} {
        error "sample times are not a list"
    }
    if {$count < 2} {
        error "a waveform needs at least two samples, got $count"
    }
    set previous {}
    foreach time $times {
        ::blankfill::calibrate::number $time "sample time"
        if {$previous ne "" && $time <= $previous} {
            error "sample times must increase, but $time s follows $previous s"
        }
        set previous $time
    }
    if {[catch {dict size $waves} nets]} {
        error "nets of a waveform must be pairs of a net and its volts"
    }
    if {!$nets} {
        error "a waveform needs at least one net"
    }

    # time every net
    set result {}
    dict for {net volts} $waves {
        if {[catch {llength $volts} length]} {
            error "volts of net $net are not a list"
        }
        if {$length != $count} {
            error "net $net has $length samples against $count sample times"
        }
        foreach value $volts {
            ::blankfill::calibrate::number $value "voltage of net $net"
        }
        set initial [lindex $volts 0]
        set final [lindex $volts end]
        set from $initial
        set to $final
        if {[dict exists $ends $net]} {
            if {[llength [dict get $ends $net]] != 2} {
                error "the swing of net $net is not {from to}: [dict get $ends $net]"
            }
            lassign [dict get $ends $net] from to
            ::blankfill::calibrate::number $from "start of the swing of net $net"
            ::blankfill::calibrate::number $to "end of the swing of net $net"
        }
        set swing [expr {$to - $from}]
        if {abs($swing) < $swing_floor * $vdd} {
            dict set result $net [dict create initial $initial final $final swing 0 times {}]
            continue
        }
        set crossed [lmap share $levels {
            first_crossing $times $volts [expr {$from + $share * $swing}] [expr {$swing > 0.0}]
        }]
        dict set result $net [dict create initial $initial final $final swing 1 times $crossed]
    }
    return $result
}

# First time a sampled waveform reaches a level from below (rising) or above, on the
# straight line between samples, or empty when it never does
proc ::blankfill::verify::first_crossing {times volts level rising} {
    set before [lindex $volts 0]
    for {set k 1} {$k < [llength $volts]} {incr k} {
        set after [lindex $volts $k]
        if {$rising ? ($before < $level && $after >= $level) : ($before > $level && $after <= $level)} {
            set start [lindex $times $k-1]
            return [expr {$start + ($level - $before) / ($after - $before) * ([lindex $times $k] - $start)}]
        }
        set before $after
    }
    return {}
}

# Crossing figures with every time counted from a reference time
proc ::blankfill::verify::refer {figures reference} {
    dict for {net values} $figures {
        dict set figures $net times [lmap time [dict get $values times] {
            expr {$time eq "" ? "" : $time - $reference}
        }]
    }
    return $figures
}

# Check the direct output's threshold crossing from the samples against the deck's delay
#   what     names the output in the message
#   sampled  crossing from the samples, empty when the samples show none
proc ::blankfill::verify::check_delay {what sampled delay} {
    variable check_limit
    ::blankfill::calibrate::number $delay "measured delay"
    if {$sampled eq ""} {
        error [format "%s: the samples show no threshold crossing, so they can't be checked against the measured delay of %.3f ps" \
            $what [expr {1e12 * $delay}]]
    }
    ::blankfill::calibrate::number $sampled "sampled crossing"
    if {abs($sampled - $delay) > $check_limit} {
        error [format "%s: the samples cross the threshold %.3f ps after the input, but the deck measured a delay of %.3f ps" \
            $what [expr {1e12 * $sampled}] [expr {1e12 * $delay}]]
    }
    return [expr {$sampled - $delay}]
}

# Every net of a group edge's worst point, predicted and direct, timed at shares of its swing
# The point is the worst held-out entry of verification, or without one the calibration
# point of the largest residual. Each side state within two tie bands of the slowest
# there, as the predictor ranks them at the fitted parameters, is predicted with a
# trace and simulated with sample_count samples of every unknown net of its circuit,
# in one deck for the group edge. Times are counted from the input's threshold, as delay is. Both runs of a
# net are timed at the same voltages, the shares of the swing that the settled
# prediction gives it, and the output's at shares of the rails, because a direct run
# stops before the output has settled and its last sample is no end of the swing.
# Returns {transition T load C kind delay|slew source held-out|calibration states LIST},
# each state {state S slowest 0|1 delay D sampled X nets {NET {predicted P direct Q} ...}}
# with P and Q as crossings gives them, D the deck's own delay and X the direct output's
# crossing of the output threshold from the samples. X must lie within check_limit of
# D. A failed direct run raises an error with the code {BLANKFILL DIRECT}.
proc ::blankfill::verify::diagnose {context work} {
    variable lead
    variable sample_count
    variable crossing_levels
    set name [dict get $work name]
    set library [dict get $context library]
    set vdd [dict get $library vdd]

    # pick the point
    set worst [dict get $work verification worst]
    if {[dict exists $worst transition]} {
        set transition [dict get $worst transition]
        set load [dict get $worst load]
        set kind [dict get $worst kind]
        set source held-out
    } else {
        lassign [largest_residual $work] key size kind
        lassign $key i j
        set transition [lindex [dict get $work grid transitions] $i]
        set load [lindex [dict get $work grid loads] $j]
        set source calibration
    }
    set middle [lsearch -exact -real $crossing_levels [dict get $library output]]
    if {$middle < 0} {
        error "the output threshold [dict get $library output] is none of the crossing levels $crossing_levels, so the delay can't be checked"
    }

    # rank the side states at the fitted parameters
    set params [dict get $work params]
    lassign [::blankfill::predict::rank $work $params $transition $load] slowest states

    # Sample evenly from the start of the ramp, the last sample one spacing short of the
    # stop, where FIND has no value.
    set stop [stop_time $library $transition $load [dict get $context on_current]]
    set times [lmap k [::blankfill::util::range $sample_count] {
        expr {($stop - $lead) * $k / $sample_count}
    }]

    # predict every state with a trace
    lassign $params kappa dV Cp
    set predictions {}
    set swings {}
    set points {}
    foreach state $states {
        set circuit [lindex [dict get $work circuits] $state]
        set nets [dict get $circuit unknown]
        set predicted [::blankfill::predict::point $circuit [dict create transition $transition load $load trace 1] \
            [dict create kappa $kappa dV $dV Cp $Cp] [dict get $circuit guess]]
        set rows [dict get $predicted trace]
        set waves {}
        set ends {}
        foreach net $nets column [::blankfill::util::range [llength $nets]] {
            dict set waves $net [lmap row $rows {lindex $row $column+1}]
            dict set ends $net [list [lindex $rows 0 $column+1] [lindex $rows end $column+1]]
        }
        dict set ends [lindex $nets [dict get $circuit output]] [expr {[dict get $predicted output_rising] ? [list 0.0 $vdd] : [list $vdd 0.0]}]
        lappend swings $ends
        lappend predictions [crossings [lmap row $rows {lindex $row 0}] $waves $vdd {} $ends]
        lappend points [dict create arc [::blankfill::logic::arc [dict get $work group] [lindex [dict get $work states] $state] \
            [dict get $work edge]] transition $transition load $load sample_nets $nets sample_times $times]
    }

    # simulate every state in one deck
    set results [simulate_cell $context diagnose-[string map {/ _} $name] $points]
    foreach result $results {
        if {[lindex $result 0] eq "failed"} {
            return -code error -errorcode {BLANKFILL DIRECT} [format "%s: the direct run of the diagnosis at %.4g ns, %.4g pF failed: %s" \
                $name [expr {1e9 * $transition}] [expr {1e12 * $load}] [lindex $result 1]]
        }
    }

    # refer both to the input's threshold and check the sampled output against the delay
    set rising [expr {[dict get [lindex [dict get $work circuits] [lindex $states 0]] arc edge] eq "rise"}]
    set threshold [expr {[::blankfill::calibrate::ramp $library $transition] \
        * ($rising ? [dict get $library input] : 1.0 - [dict get $library input])}]
    set diagnosed {}
    foreach state $states predicted $predictions result $results ends $swings {
        set circuit [lindex [dict get $work circuits] $state]
        set output [lindex [dict get $circuit unknown] [dict get $circuit output]]
        set predicted [refer $predicted $threshold]
        set direct [refer [crossings $times [dict get $result samples] $vdd {} $ends] $threshold]
        set sampled [lindex [dict get $direct $output times] $middle]
        set delay [dict get $result delay]
        check_delay "$name, side state {[lindex [dict get $work states] $state]}, output $output" $sampled $delay
        set nets {}
        dict for {net figures} $predicted {
            dict set nets $net [dict create predicted $figures direct [dict get $direct $net]]
        }
        lappend diagnosed [dict create state [lindex [dict get $work states] $state] slowest [expr {$state == $slowest}] \
            delay $delay sampled $sampled nets $nets]
    }
    return [dict create transition $transition load $load kind $kind source $source states $diagnosed]
}

# Predicted and direct input capacitance of every pin, edge and side state
proc ::blankfill::verify::pin_capacitance {context works} {
    set ::blankfill::predict::current "pin capacitance"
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
            set arc [::blankfill::logic::arc $group $state [dict get $work edge]]
            set result [::blankfill::predict::cached $circuit [dict get $work params] $transition $load 1]
            lappend points [dict create arc $arc transition $transition load $load charge 1]
            lappend predicted [list [dict get $group pin] [dict get $arc input_edge] $state [dict get $result capacitance]]
        }
    }
    ::blankfill::util::log "pin capacitance [dict get $context cell cell]: [llength $points] transients"
    set results [simulate "[dict get $context cell cell]-capacitance" [dict get $context cell] $library \
        [dict get $library process] [dict get $library temp] [dict get $context on_current] $points]

    return [pin_figures $predicted $results]
}

# Pin and input-edge figures from the predicted capacitance of each side state
# and its direct transient
#   predicted  list of {pin edge state value}
#   results    direct results in the same order, each a dict with capacitance
#              or a list {failed reason}
# Each pin and edge gets predicted, the largest predicted value over its side
# states (the value that the library writes), direct, the largest direct value,
# written, the error of the one against the other, and worst, the side state
# error of largest magnitude, with state_predicted and state_direct of that state
proc ::blankfill::verify::pin_figures {predicted results} {
    if {[llength $predicted] != [llength $results]} {
        error "pin capacitance: [llength $predicted] predicted values against [llength $results] direct results"
    }
    set pins [dict create]
    foreach entry $predicted result $results {
        lassign $entry pin edge state value
        if {[lindex $result 0] eq "failed"} {
            dict set pins $pin $edge failed "direct run failed: [lindex $result 1]"
            continue
        }
        set direct [dict get $result capacitance]
        if {![string is double -strict $direct] || $direct <= 0.0} {
            error "pin capacitance of $pin $edge, state $state: direct value '$direct' is not a positive number"
        }
        set error [expr {($value - $direct) / $direct}]
        if {![dict exists $pins $pin $edge predicted] || $value > [dict get $pins $pin $edge predicted]} {
            dict set pins $pin $edge predicted $value
        }
        if {![dict exists $pins $pin $edge direct] || $direct > [dict get $pins $pin $edge direct]} {
            dict set pins $pin $edge direct $direct
        }
        if {![dict exists $pins $pin $edge worst] || abs($error) > abs([dict get $pins $pin $edge worst])} {
            dict set pins $pin $edge worst $error
            dict set pins $pin $edge state_predicted $value
            dict set pins $pin $edge state_direct $direct
        }
    }
    dict for {pin edges} $pins {
        dict for {edge figures} $edges {
            if {![dict exists $figures failed]} {
                dict set pins $pin $edge written [expr {([dict get $figures predicted] - [dict get $figures direct]) / [dict get $figures direct]}]
            }
        }
    }
    return $pins
}

# One line of a pin and input edge's capacitance figures
proc ::blankfill::verify::pin_text {figures} {
    format "predicted %.3f fF against %.3f fF direct, largest over side states (%+.1f %%); side state of largest error %.3f fF against %.3f fF (%+.1f %%)" \
        [expr {1e15 * [dict get $figures predicted]}] [expr {1e15 * [dict get $figures direct]}] [expr {100.0 * [dict get $figures written]}] \
        [expr {1e15 * [dict get $figures state_predicted]}] [expr {1e15 * [dict get $figures state_direct]}] [expr {100.0 * [dict get $figures worst]}]
}
