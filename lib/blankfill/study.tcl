# trust study

namespace eval ::blankfill::study {
    namespace path ::blankfill::calibrate

    # Share of the flagged entries within which the simpler estimator is taken
    variable margin 0.02
}

# Read the coverage data of a coverage run, one file a cell
# Returns the group edges, each {name cell library pair kit snapshots run commit}, with
# every snapshot {used entries} and every entry {i j error terms}.
proc ::blankfill::study::load {folder} {
    if {![file isdirectory $folder]} {
        error "no coverage data in $folder: run `make coverage` first"
    }
    set paths [lsort [glob -nocomplain -directory $folder *.tcl]]
    if {![llength $paths]} {
        error "no coverage data in $folder: run `make coverage` first"
    }
    set groups {}
    foreach path $paths {
        set data [::blankfill::util::read_file $path]
        if {[catch {dict size $data}]} {
            error "coverage data $path is not a dict"
        }
        foreach key {cell corner run groups} {
            if {![dict exists $data $key]} {
                error "coverage data $path has no $key"
            }
        }
        set cell [dict get $data cell]
        if {![regexp {^sky130_fd_sc_(hd|hdll)__(\S+)$} $cell -> library pair]} {
            error "coverage data $path names the cell '$cell', which belongs to neither hd nor hdll"
        }
        foreach group [dict get $data groups] {
            if {[dict exists $group failed]} {
                continue
            }
            lappend groups [group $path $group $cell $library $pair [dict get $data run]]
        }
    }
    return $groups
}

# Check one stored group edge and give it its cell, library and pair
proc ::blankfill::study::group {path group cell library pair run} {
    foreach key {name kit snapshots} {
        if {![dict exists $group $key]} {
            error "coverage data $path holds a group edge without its $key"
        }
    }
    set name [dict get $group name]
    count [dict get $group kit] "$name kit entry count"
    if {![llength [dict get $group snapshots]]} {
        error "coverage data $path holds no round of $name"
    }
    foreach snapshot [dict get $group snapshots] {
        if {![dict exists $snapshot used] || ![dict exists $snapshot entries]} {
            error "coverage data $path holds a round of $name without its points or entries"
        }
        foreach entry [dict get $snapshot entries] {
            foreach key {i j error terms} {
                if {![dict exists $entry $key]} {
                    error "coverage data $path holds an entry of $name at [llength [dict get $snapshot used]] points without its $key"
                }
            }
            number [dict get $entry error] "measured error of $name"
            dict for {term value} [dict get $entry terms] {
                number $value "$term term of $name"
            }
        }
    }
    return [dict create name $name cell $cell library $library pair $pair kit [dict get $group kit] \
        snapshots [dict get $group snapshots] run $run]
}

# Factor each calibration-point count needs so that no entry of a group edge outgrows its estimate
# An entry needs nothing where its unscaled terms already cover its error.
# Returns a dict from count to the largest need of the group edge's rounds of that count.
proc ::blankfill::study::needs {name group} {
    set rule [dict get $::blankfill::trust::estimators $name]
    set scaled [dict get $rule scaled]
    set floors [dict get $rule floors]
    set needs [dict create]
    foreach snapshot [dict get $group snapshots] {
        set count [llength [dict get $snapshot used]]
        set need 0.0
        foreach entry [dict get $snapshot entries] {
            set error [dict get $entry error]
            set terms [dict get $entry terms]
            set floor [expr {[dict exists $rule least] ? [dict get $rule least] : 0.0}]
            foreach term $floors {
                set floor [expr {max($floor, [dict get $terms $term])}]
            }
            if {$error <= $floor} {
                continue
            }
            set term [dict get $terms $scaled]
            set need [expr {$term > 0.0 ? max($need, $error / $term) : Inf}]
        }
        if {![dict exists $needs $count] || $need > [dict get $needs $count]} {
            dict set needs $count $need
        }
    }
    return $needs
}

# Coverage factors set on some group edges: the largest need of each count, never below 1
proc ::blankfill::study::factors {name groups} {
    if {![llength $groups]} {
        error "no group edge to set the factors of $name on"
    }
    set largest [dict create]
    foreach group $groups {
        dict for {count need} [needs $name $group] {
            if {![dict exists $largest $count] || $need > [dict get $largest $count]} {
                dict set largest $count $need
            }
        }
    }
    set factors [dict create]
    foreach count [lsort -integer [dict keys $largest]] {
        dict set factors $count [expr {max(1.0, [dict get $largest $count])}]
    }
    return $factors
}

# Judge an estimator with given factors on some group edges
# Calibration of each group edge is taken to stop where calibrate::stop stops it, at the
# first kept round whose open entries all have estimates of at most its threshold, or at
# its last round. The flagged entries,
# silent misses and entries above their estimates are those of that round; the largest
# ratio of error to estimate is taken over every round, since a run may stop at any.
proc ::blankfill::study::judge {name factors groups} {
    set flagged 0
    set entries 0
    set silent 0
    set above 0
    set largest 0.0
    set stops {}
    foreach group $groups {
        set stop {}
        set last [expr {[llength [dict get $group snapshots]] - 1}]
        foreach snapshot [dict get $group snapshots] index [::blankfill::util::range [expr {$last + 1}]] {
            set count [llength [dict get $snapshot used]]
            if {![dict exists $factors $count]} {
                error "the factors of $name have none for $count calibration points, which [dict get $group name] reached"
            }
            set factor [dict get $factors $count]
            set figures [dict create flagged 0 silent 0 above 0]
            set estimates {}
            foreach entry [dict get $snapshot entries] {
                set estimate [::blankfill::trust::combined $name $factor [dict get $entry terms]]
                set error [dict get $entry error]
                lappend estimates $estimate
                if {$estimate > 1.0} {
                    dict incr figures flagged
                } elseif {$error > 1.0} {
                    dict incr figures silent
                }
                if {$error > $estimate} {
                    dict incr figures above
                }
                set ratio [expr {$estimate > 0.0 ? $error / $estimate : ($error > 0.0 ? Inf : 0.0)}]
                set largest [expr {max($largest, $ratio)}]
            }
            if {$stop eq "" && ([stop $estimates $count] || $index == $last)} {
                set stop [dict replace $figures count $count]
            }
        }
        incr flagged [dict get $stop flagged]
        incr silent [dict get $stop silent]
        incr above [dict get $stop above]
        incr entries [dict get $group kit]
        lappend stops [dict get $stop count]
    }
    return [dict create edges [llength $groups] entries $entries flagged $flagged \
        share [expr {$entries ? double($flagged) / $entries : 0.0}] silent $silent above $above \
        largest $largest median [::blankfill::util::median $stops]]
}

proc ::blankfill::study::of_library {groups library} {
    set chosen {}
    foreach group $groups {
        if {[dict get $group library] eq $library} {
            lappend chosen $group
        }
    }
    return $chosen
}

# Both directions of the library split, and the split that leaves out one cell pair at a time
# Each direction sets the factors on one library's group edges and judges the other's,
# so its largest ratio of error to estimate is that direction's transfer ratio.
proc ::blankfill::study::library_split {name groups} {
    set directions [dict create]
    foreach {from to} {hd hdll hdll hd} {
        set setting [of_library $groups $from]
        set judged [of_library $groups $to]
        if {![llength $setting] || ![llength $judged]} {
            error "the split of $name needs group edges of both libraries, got [llength [of_library $groups hd]] of hd and [llength [of_library $groups hdll]] of hdll"
        }
        dict set directions $from-$to [judge $name [factors $name $setting] $judged]
    }
    set pairs [dict create]
    foreach pair [lsort -unique [lmap group $groups {dict get $group pair}]] {
        set setting {}
        set judged {}
        foreach group $groups {
            if {[dict get $group pair] eq $pair} {
                lappend judged $group
            } else {
                lappend setting $group
            }
        }
        if {[llength $setting]} {
            dict set pairs $pair [judge $name [factors $name $setting] $judged]
        }
    }
    return [dict create directions $directions pairs $pairs]
}

# Factors of an estimator set from every group edge and raised by both transfer ratios
proc ::blankfill::study::final_factors {name groups directions} {
    set raise 1.0
    dict for {direction figures} $directions {
        set raise [expr {max($raise, [dict get $figures largest])}]
    }
    set factors [dict create]
    dict for {count factor} [factors $name $groups] {
        dict set factors $count [expr {$factor * $raise}]
    }
    return [list $factors $raise]
}

# Every estimator's split, final factors and judgement over all group edges
proc ::blankfill::study::compare {groups} {
    set results [dict create]
    foreach name [dict keys $::blankfill::trust::estimators] {
        set split [library_split $name $groups]
        lassign [final_factors $name $groups [dict get $split directions]] factors raise
        dict set results $name [dict create directions [dict get $split directions] pairs [dict get $split pairs] \
            factors $factors raise $raise final [judge $name $factors $groups]]
    }
    return $results
}

# Choose an estimator from the comparison
# Only estimators with no silent miss in either direction of the library split count.
# Of those, the smallest flagged share over every group edge wins, except that an
# estimator earlier in the list, which is simpler, wins when its share is within the
# margin of the smallest.
# Returns {name reason}.
proc ::blankfill::study::choose {results} {
    variable margin
    set eligible {}
    set reasons {}
    foreach name [dict keys $::blankfill::trust::estimators] {
        if {![dict exists $results $name]} {
            continue
        }
        set result [dict get $results $name]
        set silent 0
        dict for {direction figures} [dict get $result directions] {
            incr silent [dict get $figures silent]
        }
        if {$silent} {
            lappend reasons "$name has $silent silent misses in the split"
            continue
        }
        lappend eligible $name [dict get $result final share]
    }
    if {![llength $eligible]} {
        error "no estimator is free of silent misses in both directions of the split: [join $reasons {; }]"
    }
    set smallest [::tcl::mathfunc::min {*}[dict values $eligible]]
    foreach {name share} $eligible {
        if {$share <= $smallest + $margin + 1e-12} {
            set best [lindex [lsort -real -stride 2 -index 1 $eligible] 0]
            set reason [expr {$name eq $best ? "it has the smallest flagged share of the estimators with no silent miss"
                : [format "it is the simplest estimator within %.0f points of the smallest flagged share (%s, %.1f %%)" \
                    [expr {100.0 * $margin}] $best [expr {100.0 * $smallest}]]}]
            if {[llength $reasons]} {
                append reason ", and [join $reasons {; }]"
            }
            return [list $name $reason]
        }
    }
}

proc ::blankfill::study::percent {share} {
    return [format "%.1f %%" [expr {100.0 * $share}]]
}

proc ::blankfill::study::ratio {value} {
    return [expr {$value == Inf ? "inf" : [format %.2f $value]}]
}

# The committed coverage table of the chosen estimator
proc ::blankfill::study::table_text {name factors raise run command} {
    set lines [list "# Coverage factors of the trust map's scaled term, by calibration-point count" \
        "# Generated by `$command` from the coverage data of the $run." \
        "# The estimator was chosen by the trust study in doc/trust.md. Each factor is the largest" \
        [format "# need of the count over the twelve cells, never below 1, times %.3f, the larger of 1 and" $raise] \
        "# the transfer ratios of the library split." \
        "estimator $name"]
    dict for {count factor} $factors {
        lappend lines [format "%d %.3f" $count $factor]
    }
    return [join $lines \n]\n
}

# doc/trust.md from the comparison
proc ::blankfill::study::document {results groups choice run command} {
    lassign $choice chosen reason
    set cells [lsort -unique [lmap group $groups {dict get $group cell}]]
    set lines [list "# Trust study" ""]
    lappend lines "The trust map flags an entry when its error estimate exceeds 1 tolerance unit. The estimate is the largest of a term scaled by a coverage factor, one factor per calibration-point count, and terms that stand unscaled. This document compares the candidate estimators on the coverage data of the $run and gives the choice that lib/blankfill/coverage.txt carries. It was written by `$command`." ""
    lappend lines "## Data" ""
    lappend lines "The coverage run calibrated every group edge of [llength $cells] cells ([llength $groups] group edges) to twelve points, one point a round, with the points chosen by the estimator committed at the time, and verified each kit grid in full. Every round from the fifth kept each entry's terms, and the entry's measured error is that of the round's calibrated value against the full verification. The flagged share and the silent misses below count kit grid entries at the round where calibration would have stopped under each estimator, the first round whose open entries all have estimates of at most 0.5, or the twelfth. Added index values are not in the coverage data, so a production run's share is measured by its own verification." ""
    lappend lines "## Candidates" ""
    lappend lines "| estimator | scaled term | unscaled terms |" "|---|---|---|"
    set meaning {spatial_rms {power function of the residual surface, scaled by the root mean square of the standardized leave-one-out residuals}
        spatial_largest {the same power function, scaled by the largest standardized leave-one-out residual}
        parameter {sensitivity to kappa, dV and Cp times their standard errors, in quadrature}
        spatial_bend {the spatial root-mean-square term times one plus the bend term}
        bend {slew difference of a side state near one or two tie bands, or near a change of the slowest state, in tolerance units}
        jackknife {spread of the calibrated tables with each calibration point left out in turn, refitted through the linear model}}
    dict for {name rule} $::blankfill::trust::estimators {
        set unscaled [lmap term [dict get $rule floors] {dict get $meaning $term}]
        if {[dict exists $rule least]} {
            lappend unscaled "[dict get $rule least] units, the stop threshold"
        }
        lappend lines "| $name | [dict get $meaning [dict get $rule scaled]] | [join $unscaled {; }] |"
    }
    lappend lines "" "The estimators are listed from the simplest, and each floor variant never estimates less than the stop threshold, so that entries whose errors lie within half a unit set no factor. Each factor is the largest need over the rounds of its count, never less than 1, where an entry needs the ratio of its error to the scaled term unless the unscaled terms already cover the error." ""
    lappend lines "## Library split" ""
    lappend lines "Factors set on one library's group edges are judged on the other's. The transfer ratio is the judged library's largest ratio of error to estimate over every kept round." ""
    lappend lines "| estimator | factors from | judged on | flagged share | silent misses | entries above estimate | transfer ratio | median calibration points |" \
        "|---|---|---|---|---|---|---|---|"
    dict for {name result} $results {
        dict for {direction figures} [dict get $result directions] {
            lassign [::split $direction -] from to
            lappend lines [format "| %s | %s | %s | %s | %d | %d | %s | %s |" $name $from $to [percent [dict get $figures share]] \
                [dict get $figures silent] [dict get $figures above] [ratio [dict get $figures largest]] [dict get $figures median]]
        }
    }
    lappend lines "" "## One cell pair left out" ""
    lappend lines "Each pair is judged with factors set on the other five pairs. The table gives the largest ratio of error to estimate and the silent misses over the six pairs, and the pair that reached the ratio." ""
    lappend lines "| estimator | largest ratio | pair | silent misses |" "|---|---|---|---|"
    dict for {name result} $results {
        set worst 0.0
        set where {}
        set silent 0
        dict for {pair figures} [dict get $result pairs] {
            incr silent [dict get $figures silent]
            if {$where eq "" || [dict get $figures largest] > $worst} {
                set worst [dict get $figures largest]
                set where $pair
            }
        }
        lappend lines "| $name | [ratio $worst] | $where | $silent |"
    }
    lappend lines "" "## All twelve cells" ""
    lappend lines "Factors are set from every group edge and multiplied by the larger of 1 and both transfer ratios, and the estimator is judged on every group edge." ""
    lappend lines "| estimator | multiplier | flagged share | silent misses | entries above estimate | median calibration points |" \
        "|---|---|---|---|---|---|"
    dict for {name result} $results {
        set final [dict get $result final]
        lappend lines [format "| %s | %.3f | %s | %d | %d | %s |" $name [dict get $result raise] [percent [dict get $final share]] \
            [dict get $final silent] [dict get $final above] [dict get $final median]]
    }
    lappend lines "" "## Choice" ""
    lappend lines "An estimator with a silent miss in either direction of the library split is not taken. Of the others the one with the smallest flagged share over the twelve cells is chosen, and the simpler of two within 2 points of share." ""
    set final [dict get $results $chosen final]
    lappend lines [format "The choice is %s, because %s. Over the twelve cells it flags %s of the kit grid entries at the stop, with a median of %s calibration points per group edge, against targets of 10 %% and 8 points." \
        $chosen $reason [percent [dict get $final share]] [dict get $final median]]
    lappend lines "" "| points | factor |" "|---|---|"
    dict for {count factor} [dict get $results $chosen factors] {
        lappend lines [format "| %d | %.3f |" $count $factor]
    }
    return [join $lines \n]\n
}
