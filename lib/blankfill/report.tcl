# Reports and list checks

namespace eval ::blankfill::report {
    variable arc_prefixes {sky130_fd_sc_hd__ sky130_fd_sc_hdll__}
    variable accuracy_words {:reference :arcs held-out heldout median timed-path paths accuracy}

    # kit transients per written entry that a flagged run may spend, calibration included
    variable production_target 0.35

    # categories of a table entry in the production accounting
    variable production_categories {calibration flagged miss first audit}
}

# Rows of a pending list as {key reason}
# A row with no reason, or a key with spaces around its parts, is an error.
proc ::blankfill::report::pending_rows {path} {
    set rows {}
    set number 0
    foreach line [split [::blankfill::util::read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> key reason]} {
            error "$path:$number: row has no reason: $text"
        }
        if {[llength [split [string trim $reason]]] < 3} {
            error "$path:$number: reason of $key is shorter than three words"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Arc rows of a pending list
proc ::blankfill::report::pending_arcs {path} {
    variable arc_prefixes
    set keys {}
    foreach row [pending_rows $path] {
        set key [lindex $row 0]
        foreach prefix $arc_prefixes {
            if {[string match $prefix* $key]} {
                lappend keys $key
            }
        }
    }
    return $keys
}

# Differences between misses and listed rows
proc ::blankfill::report::compare_misses {misses listed {what "is missing from the library"}} {
    set problems {}
    foreach key [lsort -unique $misses] {
        if {$key ni $listed} {
            lappend problems "$key $what and not listed in signoff/pending"
        }
    }
    foreach key [lsort -unique $listed] {
        if {$key ni $misses} {
            lappend problems "$key is listed in signoff/pending but is not a miss of this run"
        }
    }
    return $problems
}

# Rows that name an accuracy check
proc ::blankfill::report::accuracy_rows {path} {
    variable accuracy_words
    set found {}
    foreach row [pending_rows $path] {
        set key [string tolower [lindex $row 0]]
        foreach word $accuracy_words {
            if {[string first $word $key] >= 0} {
                lappend found [lindex $row 0]
                break
            }
        }
    }
    return $found
}

# Run label for reports
proc ::blankfill::report::run_label {} {
    set label "run of [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    if {![catch {exec git -C $::blankfill::root rev-parse --short HEAD 2>/dev/null} commit]} {
        set dirty [expr {[catch {exec git -C $::blankfill::root diff --quiet HEAD 2>/dev/null}] ? ", with uncommitted changes" : ""}]
        append label " at commit $commit$dirty"
    } else {
        append label " outside a git checkout"
    }
    return $label
}

# Entries of a group edge that the trust map flags
proc ::blankfill::report::flagged {group} {
    set count 0
    set total 0
    foreach row [dict get $group estimates] {
        foreach value $row {
            incr total
            if {$value > 1.0} {
                incr count
            }
        }
    }
    return [list $count $total]
}

# Whether each group edge of a result is written, by its name
# Both edges of a timing group are written or left out together, and a cell whose
# pin capacitance misses is left out whole.
proc ::blankfill::report::written {result} {
    lassign [::blankfill::liberty::assemble $result] cell present misses
    set out [lmap miss $misses {lindex $miss 0}]
    set written [dict create]
    foreach group [dict get $result groups] {
        set key "[dict get $group pin]-[dict get $group output]/[dict get $group sense]"
        dict set written [dict get $group name] [expr {$present ? 1 : 0}]
        foreach other [dict get $result groups] {
            set other_key "[dict get $other pin]-[dict get $other output]/[dict get $other sense]"
            if {$other_key eq $key && "[dict get $result cell]/[dict get $result corner]/[dict get $other name]" in $out} {
                dict set written [dict get $group name] 0
            }
        }
    }
    return $written
}

# Accuracy report of every group edge
proc ::blankfill::report::accuracy {build corner cells} {
    set estimator [::blankfill::trust::estimator]
    set lines [list "# Accuracy at $corner" "" "Made by the [run_label]." ""]
    lappend lines "Errors are held-out errors against direct ngspice transients of the grid points that calibration did not use, in tolerance units (tol = max(5 %, 2 ps)) and in percent, and an entry's error is the larger of its delay and slew errors. A group edge is a model miss when kappa lies outside 2/3 to 3/2, abs(dV) exceeds 50 mV or the physics residual exceeds 4, and it is left out of the library whatever verification shows. Otherwise it is trusted when no kit grid entry is flagged at the stop of calibration, and partly trusted when some are. An entry is flagged when its error estimate exceeds 1. The estimate is that of the estimator $estimator, which lib/blankfill/coverage.txt names with its coverage factor for each calibration-point count, and doc/trust.md describes each estimator and the study that chose it. A held-out entry is above its estimate when its error exceeds the estimate, and a silent miss is a held-out entry over 1 unit whose estimate is at most 1. The index values are those of the written table (transition by load), refined from the kit's grid until bilinear interpolation holds 1 % or 0.4 ps, and the interpolation check is one direct run at the interval centre with the largest remaining chord excess." ""
    lappend lines "| cell | group edge | calibration points | kappa | dV (mV) | Cp (fF) | physics residual | scale | coverage factor | index values | flagged entries | verification | held-out entries | worst (tol) | median (tol) | worst (%) | median (%) | interpolation check (tol) | above estimate | largest ratio | 99th percentile ratio | silent misses | trust | written |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set capacitance {}
    foreach name $cells {
        set result [::blankfill::util::read_file [file join $build $corner cells $name result.tcl]]
        set written [written $result]
        foreach group [dict get $result groups] {
            if {[dict exists $group failure]} {
                lappend lines "| $name | [dict get $group name] | [dict get $group failure] |||||||||||||||||||||| no |"
                continue
            }
            lassign [dict get $group params] kappa dV Cp
            set verification [dict get $group verification]
            set tolerances [lmap error [dict get $verification errors] {expr {abs([lindex $error 2])}}]
            set percent [dict get $verification percent]
            set figures [::blankfill::verify::coverage [dict get $verification held]]
            lassign [flagged $group] flagged total
            set trust [dict get $group trust level]
            if {[llength [dict get $group trust reasons]]} {
                append trust ": [join [dict get $group trust reasons] {, }]"
            }
            if {[llength $tolerances]} {
                set worst [format %.2f [::blankfill::util::largest_abs $tolerances]]
                set median [format %.2f [::blankfill::util::median $tolerances]]
                set worst_percent [format %.1f [::blankfill::util::largest_abs $percent]]
                set median_percent [format %.1f [::blankfill::util::median $percent]]
            } else {
                lassign {none none none none} worst median worst_percent median_percent
            }
            set mode [dict get $verification mode]
            if {$mode eq "flagged"} {
                append mode ", [dict get $verification unsimulated] entries written without a direct run"
            } elseif {[llength [dict get $verification escalated]]} {
                append mode ", sent from flagged by an audit entry above its estimate"
            }
            set interpolation [dict get $verification interpolation]
            set check "not simulated"
            if {$interpolation ne ""} {
                set check [format %.2f [dict get $interpolation error]]
            }
            set held [dict get $figures held]
            lappend lines [format "| %s | %s | %d | %.3f | %.1f | %.2f | %.2f | %.3f | %.2f | %d x %d | %d of %d (%.1f %%) | %s | %d | %s | %s | %s | %s | %s | %d (%.1f %%) | %.2f | %.2f | %d | %s | %s |" \
                $name [dict get $group name] [llength [dict get $group used]] $kappa [expr {1e3 * $dV}] [expr {1e15 * $Cp}] \
                [dict get $group physics] [dict get $group scale] [dict get $group coverage] \
                [llength [dict get $group index_1]] [llength [dict get $group index_2]] \
                $flagged $total [expr {$total ? 100.0 * $flagged / $total : 0.0}] $mode $held \
                $worst $median $worst_percent $median_percent $check \
                [dict get $figures above] [expr {$held ? 100.0 * [dict get $figures above] / $held : 0.0}] \
                [dict get $figures largest] [dict get $figures p99] [llength [dict get $figures silent]] $trust \
                [expr {[dict get $written [dict get $group name]] ? "yes" : "no"}]]
        }
        dict for {pin edges} [dict get $result pins] {
            dict for {edge figures} $edges {
                if {[dict exists $figures failed]} {
                    lappend capacitance "| $name | $pin | $edge | failed | | | | | |"
                } else {
                    lappend capacitance [format "| %s | %s | %s | %.3f | %.3f | %+.1f | %.3f | %.3f | %+.1f |" $name $pin $edge \
                        [expr {1e15 * [dict get $figures predicted]}] [expr {1e15 * [dict get $figures direct]}] [expr {100.0 * [dict get $figures written]}] \
                        [expr {1e15 * [dict get $figures state_predicted]}] [expr {1e15 * [dict get $figures state_direct]}] [expr {100.0 * [dict get $figures worst]}]]
                }
            }
        }
    }
    lappend lines "" "## Model misses" "" "For every group edge whose kappa, dV or physics residual is out of range, the calibration point of its largest residual, with the predicted (at the fitted parameters) and direct voltage of every internal net at the input's 50 % point." ""
    lappend lines "| cell | group edge | transition (ns) | load (pF) | side state | residual (tol) | net | predicted (V) | direct (V) |" "|---|---|---|---|---|---|---|---|---|"
    set probed 0
    foreach name $cells {
        set result [::blankfill::util::read_file [file join $build $corner cells $name result.tcl]]
        foreach group [dict get $result groups] {
            set probe [dict get $group miss_probe]
            if {$probe eq ""} {
                continue
            }
            incr probed
            dict for {net figures} [dict get $probe nets] {
                lappend lines [format "| %s | %s | %.4g | %.4g | %s | %.2f | %s | %.3f | %.3f |" $name [dict get $group name] \
                    [expr {1e9 * [dict get $probe transition]}] [expr {1e12 * [dict get $probe load]}] \
                    [expr {[dict size [dict get $probe state]] ? [dict get $probe state] : "none"}] [dict get $probe residual] \
                    $net [dict get $figures predicted] [dict get $figures direct]]
            }
        }
    }
    if {!$probed} {
        lappend lines "| none | | | | | | | | |"
    }
    lappend lines {*}[diagnosis_section $build $corner $cells]
    lappend lines "" "## Pin capacitance" "" "Predicted charge over swing against one direct transient per pin, input edge and side state, at the centre of the grid. The written value is the largest predicted over the side states, compared with the largest direct value; the side state of largest error is given beside it. The limit, 10 %, holds for both errors." ""
    lappend lines "| cell | pin | input edge | written (fF) | largest direct (fF) | error (%) | side state predicted (fF) | side state direct (fF) | side state error (%) |" "|---|---|---|---|---|---|---|---|---|"
    lappend lines {*}$capacitance
    lappend lines {*}[device_section $build $corner]
    lappend lines {*}[playback_section $build $corner $cells]
    set path [file join $build report accuracy.md]
    ::blankfill::util::write_file $path [join $lines \n]\n
    puts [join $lines \n]
    return $path
}

# Diagnosis table of the group edges left out of the library, under Model misses
proc ::blankfill::report::diagnosis_section {build corner cells} {
    set shares [lmap share $::blankfill::verify::crossing_levels {format "%g %%" [expr {100.0 * $share}]}]
    set lines [list "" "Every group edge left out of the library for a reason of its own is diagnosed at its worst held-out point (the calibration point of largest residual when none was held out), for every side state within two tie bands of the slowest there. Each net of the predictor's circuit is timed where it crosses [join $shares {, }] of its swing, predicted at the fitted parameters and read from $::blankfill::verify::sample_count samples of the direct transient, in ps after the input's threshold, so the net and the moment where the prediction departs from ngspice can be read off. Both runs of a net are timed at the same voltages: the output's swing is rail to rail and an internal net's runs from its first to its last value in the settled prediction. A net that moves less than [format %g [expr {100.0 * $::blankfill::verify::swing_floor}]] % of VDD has no swing. The last column is the predicted minus the direct time of largest magnitude over the levels of that net." ""]
    set header "| cell | group edge | transition (ns) | load (pF) | worst point | side state | net | predicted initial (V) | direct initial (V) | predicted final (V) | direct final (V) |"
    foreach share $shares {
        append header " predicted $share (ps) | direct $share (ps) |"
    }
    append header " largest difference (ps) |"
    lappend lines $header "|[string repeat ---| [expr {12 + 2 * [llength $shares]}]]"
    set diagnosed 0
    foreach name $cells {
        set result [::blankfill::util::read_file [file join $build $corner cells $name result.tcl]]
        foreach group [dict get $result groups] {
            set rows [diagnosis_rows $name $group]
            incr diagnosed [expr {[llength $rows] > 0}]
            lappend lines {*}$rows
        }
    }
    if {!$diagnosed} {
        lappend lines "| none |[string repeat " |" [expr {11 + 2 * [llength $shares]}]]"
    }
    return $lines
}

# Rows of the diagnosis table for one group edge, none when it has no diagnosis
proc ::blankfill::report::diagnosis_rows {name group} {
    if {![dict exists $group diagnosis]} {
        error "$name [dict get $group name]: the result has no diagnosis, so it was written by an older version"
    }
    set diagnosis [dict get $group diagnosis]
    if {$diagnosis eq ""} {
        return {}
    }
    set levels [llength $::blankfill::verify::crossing_levels]
    if {[dict exists $diagnosis failed]} {
        return [list "| $name | [dict get $group name] | [string map {| /} [dict get $diagnosis failed]] |[string repeat " |" [expr {9 + 2 * $levels}]]"]
    }
    set rows {}
    foreach state [dict get $diagnosis states] {
        set side [expr {[dict size [dict get $state state]] ? [dict get $state state] : "none"}]
        if {[dict get $state slowest]} {
            append side " (slowest)"
        }
        dict for {net figures} [dict get $state nets] {
            set predicted [dict get $figures predicted]
            set direct [dict get $figures direct]
            set row [format "| %s | %s | %.4g | %.4g | %s %s | %s | %s | %.3f | %.3f | %.3f | %.3f |" $name [dict get $group name] \
                [expr {1e9 * [dict get $diagnosis transition]}] [expr {1e12 * [dict get $diagnosis load]}] \
                [dict get $diagnosis source] [dict get $diagnosis kind] $side $net \
                [dict get $predicted initial] [dict get $direct initial] [dict get $predicted final] [dict get $direct final]]
            set largest {}
            for {set k 0} {$k < $levels} {incr k} {
                set times {}
                foreach timed [list $predicted $direct] {
                    set time [lindex [dict get $timed times] $k]
                    lappend times $time
                    if {![dict get $timed swing]} {
                        append row " no swing |"
                    } elseif {$time eq ""} {
                        append row " not crossed |"
                    } else {
                        append row [format " %.2f |" [expr {1e12 * $time}]]
                    }
                }
                lassign $times predicted_time direct_time
                if {$predicted_time ne "" && $direct_time ne ""} {
                    set difference [expr {$predicted_time - $direct_time}]
                    if {$largest eq "" || abs($difference) > abs($largest)} {
                        set largest $difference
                    }
                }
            }
            append row [expr {$largest eq "" ? " none |" : [format " %+.2f |" [expr {1e12 * $largest}]]}]
            lappend rows $row
        }
    }
    return $rows
}

# One miss of a device fit {figure value limit}, a share against its bound or a state against the one wanted
proc ::blankfill::report::miss_text {miss} {
    lassign $miss figure value limit
    set figure [string map {_ " "} $figure]
    if {[string is double -strict $value] && [string is double -strict $limit]} {
        return [format "%s %.1f %% against %g %%" $figure [expr {100.0 * $value}] [expr {100.0 * $limit}]]
    }
    return "$figure $value, not $limit"
}

# Device fit figures of a corner against their bounds
proc ::blankfill::report::device_section {build corner} {
    set lines [list "" "## Device fits" ""]
    lappend lines "Relative errors of the fitted ACM drain current against the DC bench at every point above 1 nA, by the model's forward level (weak below 0.1, strong above 10), the current-weighted error over the switching range (VGS 0.4 V to VDD, VDS 50 mV to VDD), and the errors of the AC capacitances, of the gate charge and of the drain-to-bulk junction. The bounds are those of the architecture's Limits table, and 2 % for the junction's worst error." ""
    lappend lines "| geometry | fit | strong median / worst (%) | moderate median / worst (%) | weak median (%) | switching (%) | AC capacitance median / worst (%) | gate charge median / worst (%) | junction median / worst (%) | misses |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    set paths [lsort [glob -nocomplain -directory [file join $build $corner devices] *.json]]
    if {![llength $paths]} {
        error "no device fits in [file join $build $corner devices]"
    }
    foreach path $paths {
        set fitted [::blankfill::util::read_json $path]
        set errors [dict get $fitted errors]
        set cells {}
        foreach {region statistics} {strong {median worst} moderate {median worst} weak median capacitance {median worst} gate_charge {median worst} junction {median worst}} {
            set values {}
            foreach statistic $statistics {
                lappend values [expr {[dict get $errors $region points] ? [format %.1f [expr {100.0 * [dict get $errors $region $statistic]}]] : "none"}]
            }
            dict set cells $region [join $values " / "]
        }
        set misses [lmap miss [dict get $fitted misses] {miss_text $miss}]
        lappend lines [format "| %s | %s after %d iterations | %s | %s | %s | %.1f | %s | %s | %s | %s |" [dict get $fitted key] \
            [dict get $fitted fit dc status] [dict get $fitted fit dc iterations] [dict get $cells strong] [dict get $cells moderate] \
            [dict get $cells weak] [expr {100.0 * [dict get $errors switching weighted]}] [dict get $cells capacitance] \
            [dict get $cells gate_charge] [dict get $cells junction] [expr {[llength $misses] ? [join $misses ", "] : "none"}]]
    }
    return $lines
}

# Differences between the device fits that miss and their pending rows
# A row blank-fill:devices:KEY of a fitted geometry must name exactly the fits
# that miss a bound; rows of geometries not fitted in this build are left alone.
proc ::blankfill::report::check_devices {pending build corner} {
    set fitted [lmap path [glob -nocomplain -directory [file join $build $corner devices] *.json] {file rootname [file tail $path]}]
    if {![llength $fitted]} {
        return [list "no device fits in [file join $build $corner devices]"]
    }
    set rows {}
    foreach row [pending_rows $pending] {
        set key [lindex $row 0]
        if {[string match blank-fill:devices:* $key] && [string range $key 19 end] in $fitted} {
            lappend rows $key
        }
    }
    set misses [lmap key [device_misses $build $corner] {string cat blank-fill:devices: $key}]
    return [compare_misses $misses $rows "misses a bound of the device fit"]
}

# Differences between the played-back group edges that miss the kit and their pending rows
proc ::blankfill::report::check_playback {pending build corner} {
    set path [file join $build $corner playback misses.txt]
    if {![file exists $path]} {
        return [list "no playback results in [file dirname $path]: run the playback step first"]
    }
    set misses {}
    foreach line [split [::blankfill::util::read_file $path] \n] {
        if {[string trim $line] ne ""} {
            lappend misses [lindex $line 0]
        }
    }
    set rows {}
    foreach row [pending_rows $pending] {
        if {[string match "blank-fill:playback:*/$corner/*" [lindex $row 0]]} {
            lappend rows [lindex $row 0]
        }
    }
    return [compare_misses $misses $rows "misses the kit transistors in the ACM playback"]
}

# Geometries whose fit misses a bound
proc ::blankfill::report::device_misses {build corner} {
    set misses {}
    foreach path [lsort [glob -nocomplain -directory [file join $build $corner devices] *.json]] {
        set fitted [::blankfill::util::read_json $path]
        if {[llength [dict get $fitted misses]]} {
            lappend misses [dict get $fitted key]
        }
    }
    return $misses
}

# ACM playback figures beside the calibrated held-out errors
proc ::blankfill::report::playback_section {build corner cells} {
    set folder [file join $build $corner playback]
    set lines [list "" "## ACM playback" ""]
    lappend lines "Cells built from the exported ACM devices are simulated in ngspice at every kit grid point. Against the predictor (kappa 1, dV 0, Cp 0) the errors are in units of max(1 %, 0.4 ps), and a miss fails the run. Against the kit transistors, each side state against the same state and, for a group of several side states, the table entry that they make (the slowest state's delay and the largest weighted slew) against verification's, at every kit grid point, calibration points included, and at every written entry whose transition and load both lie between kit grid points (a table whose refinement fell short, left out of the library, on the kit grid alone), they are in units of max(5 %, 2 ps), and a miss leaves the cell out of build/models and stands in signoff/pending. The calibrated held-out errors of the written tables are in units of max(5 %, 2 ps)." ""
    lappend lines "| cell | group edge | against the predictor, worst / median | against the kit, worst / median | calibrated tables, worst / median |"
    lappend lines "|---|---|---|---|---|"
    foreach name $cells {
        set path [file join $folder $name.json]
        if {![file exists $path]} {
            error "no playback results for $name in $folder"
        }
        set played [::blankfill::util::read_json $path]
        set result [::blankfill::util::read_file [file join $build $corner cells $name result.tcl]]
        foreach group [dict get $played groups] {
            set held {none}
            foreach characterised [dict get $result groups] {
                if {[dict get $characterised name] eq [dict get $group name]} {
                    set tolerances [lmap error [dict get $characterised verification errors] {expr {abs([lindex $error 2])}}]
                    if {[llength $tolerances]} {
                        set held [format "%.2f / %.2f" [::blankfill::util::largest_abs $tolerances] [::blankfill::util::median $tolerances]]
                    }
                }
            }
            lappend lines [format "| %s | %s | %.2f / %.2f | %.2f / %.2f | %s |" $name [dict get $group name] \
                [dict get $group predictor worst] [dict get $group predictor median] \
                [dict get $group kit worst] [dict get $group kit median] $held]
        }
    }
    lappend lines "" "Each fitted device is also run through the DC and gate-charge benches in ngspice and compared with the Tcl evaluation at every bias point. The limit is 0.5 %." ""
    lappend lines "| geometry | points | worst (%) | median (%) |" "|---|---|---|---|"
    set path [file join $folder devices.json]
    if {![file exists $path]} {
        error "no device playback results in $folder"
    }
    foreach summary [::blankfill::util::read_json $path] {
        lappend lines [format "| %s | %d | %.4f | %.4f |" [dict get $summary key] [dict get $summary points] \
            [expr {100.0 * [dict get $summary worst]}] [expr {100.0 * [dict get $summary median]}]]
    }
    return $lines
}

# Trimmed lines of a file that are not blank, or the error message when it is missing
proc ::blankfill::report::filled_lines {path missing} {
    if {![file exists $path]} {
        error $missing
    }
    return [lsearch -all -inline -not [lmap line [split [::blankfill::util::read_file $path] \n] {string trim $line}] {}]
}

# Rows of the pending list that a build decides: arcs left out of the libraries,
# device fits short of a bound and played-back group edges short of the kit.
# Returns the lines of three sections, each headed by a comment that names the
# build and the run. A build without one of its files is an error.
proc ::blankfill::report::build_rows {build corner label} {
    set origin "written by `tclsh bin/blank-fill pending-rows` from the build of the $label"
    set lines [list "# arcs left out of the libraries at $corner ($origin)"]
    set path [file join $build misses.txt]
    foreach text [filled_lines $path "no list of misses in $build: run the liberty step first"] {
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> key reason]} {
            error "$path: a miss has no reason: $text"
        }
        lappend lines "$key $reason"
    }

    lappend lines "" "# device fits short of a bound at $corner ($origin)"
    set paths [lsort [glob -nocomplain -directory [file join $build $corner devices] *.json]]
    if {![llength $paths]} {
        error "no device fits in [file join $build $corner devices]"
    }
    foreach path $paths {
        set fitted [::blankfill::util::read_json $path]
        set misses [lmap miss [dict get $fitted misses] {miss_text $miss}]
        if {[llength $misses]} {
            lappend lines "blank-fill:devices:[dict get $fitted key] [join $misses {, }]"
        }
    }

    lappend lines "" "# ACM cells that miss the kit transistors, left out of build/models, at $corner ($origin)"
    set folder [file join $build $corner playback]
    set path [file join $folder misses.txt]
    foreach text [filled_lines $path "no playback results in $folder: run the playback step first"] {
        if {![regexp {^blank-fill:playback:([^/]+)/[^/]+/(\S+)\s+([0-9.]+)\s+\(([^()]+)\)$} $text -> cell name worst where]} {
            error "$path: line not understood: $text"
        }
        set median ""
        set cell_path [file join $folder $cell.json]
        if {[file exists $cell_path]} {
            foreach group [dict get [::blankfill::util::read_json $cell_path] groups] {
                if {[dict get $group name] eq $name} {
                    set median [format ", median %.2f" [dict get $group kit median]]
                }
            }
        }
        lappend lines "[lindex $text 0] worst error $worst units of max(5 %, 2 ps) against the kit transistors ($where)$median"
    }
    return $lines
}

# A pending list with the rows that a build decides replaced by those of build_rows:
# rows of cells of both libraries and of playback at the corner, and of device fits, go,
# with the headers that an earlier pending-rows wrote, and the new sections go in
# before the header of the parts not built yet, or at the end.
proc ::blankfill::report::replace_build_rows {text rows corner} {
    variable arc_prefixes
    set kept {}
    foreach line [split [string trimright $text \n] \n] {
        set key [lindex [split [string trim $line]] 0]
        set drop [expr {[string match "#*bin/blank-fill pending-rows*" $line] && [string match "* at $corner *" $line]}]
        foreach prefix $arc_prefixes {
            if {[string match $prefix*/$corner/* $key]} {
                set drop 1
            }
        }
        if {([string match blank-fill:devices:* $key] && $key ne "blank-fill:devices:other-geometries")
                || [string match blank-fill:playback:*/$corner/* $key]} {
            set drop 1
        }
        if {!$drop} {
            lappend kept $line
        }
    }
    # fold runs of blank lines left by the dropped sections
    set folded {}
    foreach line $kept {
        if {[string trim $line] eq "" && [llength $folded] && [string trim [lindex $folded end]] eq ""} {
            continue
        }
        lappend folded $line
    }
    set at [lsearch -glob $folded "# parts of the method not built yet*"]
    if {$at < 0} {
        set at [llength $folded]
        lappend folded ""
        incr at
    }
    return [join [linsert $folded $at {*}$rows ""] \n]\n
}

# Fail unless a dict holds every key
#   what  names the dict in the message
proc ::blankfill::report::require {what value keys} {
    foreach key $keys {
        if {[catch {dict exists $value $key} present] || !$present} {
            error "$what has no $key, so it was written by an older version or is garbled"
        }
    }
}

# Table entry {i j} at a pair of transition and load, or an error naming the pair
proc ::blankfill::report::entry_at {what transitions loads pair label} {
    if {[catch {llength $pair} size] || $size != 2} {
        error "$what: the $label is not {transition load}: '$pair'"
    }
    lassign $pair transition load
    ::blankfill::calibrate::number $transition "transition of the $label of $what"
    ::blankfill::calibrate::number $load "load of the $label of $what"
    set i [lsearch -exact -real $transitions $transition]
    set j [lsearch -exact -real $loads $load]
    if {$i < 0 || $j < 0} {
        error [format "%s: the %s at %.4g ns, %.4g pF is no entry of the table" $what $label \
            [expr {1e9 * $transition}] [expr {1e12 * $load}]]
    }
    return [list $i $j]
}

# Calibration figures of a group edge as the result carries them
proc ::blankfill::report::calibration_figures {what group} {
    require $what $group calibration_runs
    set runs [dict get $group calibration_runs]
    require "$what calibration_runs" $runs {unit rounds unit_rounds transients points}
    foreach key {rounds unit_rounds transients} {
        ::blankfill::calibrate::count [dict get $runs $key] "$key of the calibration of $what"
    }
    return [dict create unit [dict get $runs unit] unit_rounds [dict get $runs unit_rounds] \
        rounds [dict get $runs rounds] calibration_transients [dict get $runs transients]]
}

# Plain data of one group edge of a full verification, for production_edge
#   cell   names the cell in messages
#   group  a group of result.tcl written by a run with --verify all
# Returns the calibration figures and {cell C name N table 0|1 short 0|1 model_miss 0|1
# entries {{i j categories error estimate states} ...} centre_states K kit_transients K
# added_transients A}. The categories of an entry are those of production_categories
# that apply, error is its measured error in tolerance units (empty where the full run
# has none) and states the side states that a flagged run simulates there.
proc ::blankfill::report::production_data {cell group} {
    require "a group of $cell" $group name
    set what "$cell [dict get $group name]"
    set edge [dict merge [dict create cell $cell name [dict get $group name] table 0 short 0 model_miss 0 \
        entries {} centre_states 0 kit_transients 0 added_transients 0] [calibration_figures $what $group]]
    if {[dict exists $group failure]} {
        return $edge
    }

    # check the verification
    require $what $group {index_1 index_2 estimates trust short verification}
    set verification [dict get $group verification]
    require "the verification of $what" $verification {mode escalated held calibration selection selection_states kit_transients added_transients}
    if {[dict get $verification mode] ne "all" || [llength [dict get $verification escalated]]} {
        error "$what has no full verification (--verify all), so a flagged run's share can't be counted from it"
    }
    set transitions [dict get $group index_1]
    set loads [dict get $group index_2]
    set estimates [dict get $group estimates]
    if {[llength $estimates] != [llength $transitions]} {
        error "$what: [llength $estimates] rows of estimates for [llength $transitions] transitions"
    }
    foreach row $estimates i [::blankfill::util::range [llength $estimates]] {
        if {[llength $row] != [llength $loads]} {
            error "$what: row $i of the estimates has [llength $row] values for [llength $loads] loads"
        }
    }

    # measured errors of the simulated entries
    set errors [dict create]
    foreach {key kind fields form} {held held-out 4 {i j error estimate} calibration calibration 3 {i j error}} {
        foreach entry [dict get $verification $key] {
            if {[catch {llength $entry} size] || $size != $fields} {
                error "$what: $kind entry is not {$form}: '$entry'"
            }
            lassign $entry i j error
            ::blankfill::calibrate::count $i "transition index of a $kind entry of $what"
            ::blankfill::calibrate::count $j "load index of a $kind entry of $what"
            dict set errors [list $i $j] [::blankfill::calibrate::number $error "$kind error of $what"]
        }
    }

    # categories of the entries
    set categories [dict create]
    foreach pair [dict get $group calibration_runs points] {
        dict lappend categories [entry_at $what $transitions $loads $pair "calibration point"] calibration
    }
    set selection [dict get $verification selection]
    require "the selection of $what" $selection {flagged miss first audit centre}
    foreach part {flagged miss first audit} {
        foreach pair [dict get $selection $part] {
            dict lappend categories [entry_at $what $transitions $loads $pair "$part entry"] $part
        }
    }

    # side states of the selected entries and of the centre
    set centre [dict get $selection centre]
    if {[llength $centre] != 1 || [llength [lindex $centre 0]] != 2} {
        error "$what: the selection's centre is not one {transition load} pair: '$centre'"
    }
    lassign [lindex $centre 0] centre_transition centre_load
    set states [dict create]
    foreach item [dict get $verification selection_states] {
        if {[catch {llength $item} size] || $size != 3} {
            error "$what: selected pair is not {transition load states}: '$item'"
        }
        lassign $item transition load count
        ::blankfill::calibrate::count $count "side states of a selected pair of $what"
        if {$transition == $centre_transition && $load == $centre_load} {
            dict set edge centre_states $count
            continue
        }
        dict set states [entry_at $what $transitions $loads [list $transition $load] "selected pair"] $count
    }

    set entries {}
    foreach row $estimates i [::blankfill::util::range [llength $transitions]] {
        foreach estimate $row j [::blankfill::util::range [llength $loads]] {
            set key [list $i $j]
            lappend entries [list $i $j [expr {[dict exists $categories $key] ? [lsort -unique [dict get $categories $key]] : {}}] \
                [expr {[dict exists $errors $key] ? [dict get $errors $key] : ""}] $estimate \
                [expr {[dict exists $states $key] ? [dict get $states $key] : 0}]]
        }
    }
    return [dict merge $edge [dict create table 1 short [dict get $group short] model_miss [dict get $group trust model_miss] \
        entries $entries kit_transients [dict get $verification kit_transients] added_transients [dict get $verification added_transients]]]
}

# Decks of at most deck_points transients that a count of transients fills
proc ::blankfill::report::decks {transients deck_points} {
    return [expr {($transients + $deck_points - 1) / $deck_points}]
}

# What a flagged run spends and writes unchecked on one group edge
#   edge         plain data as production_data gives it
#   deck_points  most transients in one verification deck
# A flagged run simulates the entries of every category but calibration, with the side
# states given, and the centre. An audit entry whose measured error exceeds its estimate
# sends the edge to full verification, which simulates the kit and added transients on
# top. The entries of a model miss, a short table or an edge without a table are never
# written. Returns {cell unit unit_rounds rounds calibration_transients entries
# unchecked largest unmeasured silent escalated undecided verification_transients
# verification_decks transients}, where unchecked counts the written entries that
# neither calibration nor the flagged run simulates, largest is their largest measured
# error (empty when none has one), unmeasured counts those without a measured error,
# silent and escalated list entries as {i j error estimate}, and undecided lists the
# audit entries {i j} that the full run could not simulate, which send no edge to full
# verification in this count.
proc ::blankfill::report::production_edge {edge deck_points} {
    variable production_categories
    require "plain data of a group edge" $edge name
    set name [dict get $edge name]
    require "the plain data of $name" $edge {cell unit unit_rounds rounds calibration_transients table short model_miss \
        entries centre_states kit_transients added_transients}
    ::blankfill::calibrate::count $deck_points "points per deck"
    if {$deck_points < 1} {
        error "a deck must hold at least one point"
    }
    foreach key {unit_rounds rounds calibration_transients centre_states kit_transients added_transients} {
        ::blankfill::calibrate::count [dict get $edge $key] "$key of $name"
    }
    set figures [dict create cell [dict get $edge cell] name $name unit [dict get $edge unit] \
        unit_rounds [dict get $edge unit_rounds] rounds [dict get $edge rounds] \
        calibration_transients [dict get $edge calibration_transients] entries 0 unchecked 0 largest {} \
        unmeasured 0 silent {} escalated {} undecided {} verification_transients 0 verification_decks 0 \
        transients [dict get $edge calibration_transients]]
    if {![dict get $edge table]} {
        return $figures
    }

    # check and sort the entries
    set seen [dict create]
    set selected [dict get $edge centre_states]
    set above {}
    set open {}
    foreach entry [dict get $edge entries] {
        if {[catch {llength $entry} size] || $size != 6} {
            error "$name: entry is not {i j categories error estimate states}: '$entry'"
        }
        lassign $entry i j categories error estimate states
        ::blankfill::calibrate::count $i "transition index of an entry of $name"
        ::blankfill::calibrate::count $j "load index of an entry of $name"
        if {[dict exists $seen [list $i $j]]} {
            error "$name: entry {$i $j} is given twice"
        }
        dict set seen [list $i $j] 1
        foreach category $categories {
            if {$category ni $production_categories} {
                error "$name: entry {$i $j} has the unknown category '$category'"
            }
        }
        if {$error ne ""} {
            ::blankfill::calibrate::number $error "error of entry {$i $j} of $name"
        }
        ::blankfill::calibrate::number $estimate "estimate of entry {$i $j} of $name"
        ::blankfill::calibrate::count $states "side states of entry {$i $j} of $name"
        set simulated [llength [lsearch -all -inline -not -exact $categories calibration]]
        if {$simulated && !$states} {
            error "$name: entry {$i $j} is selected ([join $categories {, }]) but simulates no side state"
        }
        if {!$simulated && $states} {
            error "$name: entry {$i $j} is not selected but simulates $states side states"
        }
        if {$estimate > 1.0 && "flagged" ni $categories && "calibration" ni $categories} {
            error "$name: entry {$i $j} has an estimate of $estimate, above 1, but is neither flagged nor a calibration point"
        }
        if {[dict get $edge model_miss] && "miss" ni $categories} {
            error "$name: entry {$i $j} of a model miss is not selected as one"
        }
        incr selected $states
        if {"audit" in $categories && $error eq ""} {
            dict lappend figures undecided [list $i $j]
        } elseif {"audit" in $categories && $error > $estimate} {
            lappend above [list $i $j $error $estimate]
        }
        if {![llength $categories]} {
            lappend open [list $i $j $error $estimate]
        }
    }

    # add the full verification of an escalated edge
    set verification $selected
    set decks [decks $selected $deck_points]
    if {[llength $above]} {
        incr verification [expr {[dict get $edge kit_transients] + [dict get $edge added_transients]}]
        incr decks [expr {[decks [dict get $edge kit_transients] $deck_points] + [decks [dict get $edge added_transients] $deck_points]}]
        set open {}
    }
    dict set figures escalated $above
    dict set figures verification_transients $verification
    dict set figures verification_decks $decks
    dict incr figures transients $verification

    # entries written without a direct run, and the largest error among them
    if {[dict get $edge model_miss] || [dict get $edge short]} {
        return $figures
    }
    dict set figures entries [dict size $seen]
    dict set figures unchecked [llength $open]
    foreach entry $open {
        lassign $entry i j error estimate
        if {$error eq ""} {
            dict incr figures unmeasured
            continue
        }
        if {[dict get $figures largest] eq "" || $error > [dict get $figures largest]} {
            dict set figures largest $error
        }
        if {$error > 1.0} {
            dict lappend figures silent $entry
        }
    }
    return $figures
}

# Totals of the production figures of some group edges
# Every unit's calibration rounds count once, because its group edges share one deck
# in each round. Returns {edges entries unchecked largest unmeasured silent escalated
# undecided calibration_transients verification_transients transients calibration_decks
# verification_decks decks units transients_per_entry decks_per_entry met}, where silent
# counts entries, escalated and undecided count group edges, the ratios are empty when
# there is no entry, and met is 1 when the transients per entry are at most
# production_target.
proc ::blankfill::report::production_total {figures} {
    variable production_target
    set total [dict create edges 0 entries 0 unchecked 0 largest {} unmeasured 0 silent 0 escalated 0 undecided 0 \
        calibration_transients 0 verification_transients 0 transients 0 calibration_decks 0 verification_decks 0]
    set units [dict create]
    foreach item $figures {
        require "production figures" $item {unit unit_rounds entries unchecked largest unmeasured silent escalated undecided \
            calibration_transients verification_transients verification_decks}
        set unit [dict get $item unit]
        if {[dict exists $units $unit] && [dict get $units $unit] != [dict get $item unit_rounds]} {
            error "unit $unit shows [dict get $units $unit] calibration rounds on one group edge and [dict get $item unit_rounds] on another"
        }
        dict set units $unit [dict get $item unit_rounds]
        dict incr total edges
        foreach key {entries unchecked unmeasured calibration_transients verification_transients verification_decks} {
            dict incr total $key [dict get $item $key]
        }
        dict incr total silent [llength [dict get $item silent]]
        dict incr total escalated [expr {[llength [dict get $item escalated]] > 0}]
        dict incr total undecided [expr {![llength [dict get $item escalated]] && [llength [dict get $item undecided]] > 0}]
        set largest [dict get $item largest]
        if {$largest ne "" && ([dict get $total largest] eq "" || $largest > [dict get $total largest])} {
            dict set total largest $largest
        }
    }
    dict for {unit rounds} $units {
        dict incr total calibration_decks $rounds
    }
    dict set total units [dict size $units]
    dict set total transients [expr {[dict get $total calibration_transients] + [dict get $total verification_transients]}]
    dict set total decks [expr {[dict get $total calibration_decks] + [dict get $total verification_decks]}]
    set entries [dict get $total entries]
    dict set total transients_per_entry [expr {$entries ? double([dict get $total transients]) / $entries : ""}]
    dict set total decks_per_entry [expr {$entries ? double([dict get $total decks]) / $entries : ""}]
    dict set total met [expr {$entries && [dict get $total transients_per_entry] <= $production_target}]
    return $total
}

# Whether a flagged run sends a group edge to full verification, in words
proc ::blankfill::report::escalation {figures} {
    if {[llength [dict get $figures escalated]]} {
        return "yes, audit entry above its estimate"
    }
    if {[llength [dict get $figures undecided]]} {
        return "not known, [llength [dict get $figures undecided]] audit entries not measured"
    }
    return no
}

# A figure to some places, or none when it is empty
# The branches are kept out of expr, which would turn "0.60" back into 0.6.
proc ::blankfill::report::figure {value {places 3}} {
    if {$value eq ""} {
        return none
    }
    return [format %.${places}f $value]
}

# Tables of a group edge as production_compare takes them
proc ::blankfill::report::production_tables {group} {
    return [lmap key {index_1 index_2 delays slews} {expr {[dict exists $group $key] ? [dict get $group $key] : {}}}]
}

# Characterised results of some cells, as {name result} pairs
proc ::blankfill::report::cell_results {build corner cells} {
    return [concat {*}[lmap name $cells {
        set result [::blankfill::util::read_file [file join $build $corner cells $name result.tcl]]
        require "the result of $name" $result groups
        list $name $result
    }]]
}

# Production figures of every group edge of some cells of a full verification
# Returns a list of {cell name figures tables}.
proc ::blankfill::report::production_counts {build corner cells} {
    set counted {}
    foreach {name result} [cell_results $build $corner $cells] {
        foreach group [dict get $result groups] {
            set figures [production_edge [production_data $name $group] $::blankfill::verify::deck_points]
            lappend counted [list $name [dict get $group name] $figures [production_tables $group]]
        }
    }
    return $counted
}

# Production report of a full verification
proc ::blankfill::report::production {build corner cells} {
    variable production_target
    set deck_points $::blankfill::verify::deck_points
    set lines [list "# Production cost at $corner" "" \
        "Generated by `tclsh bin/blank-fill run --verify all`, the [run_label]." ""]
    lappend lines "A flagged run (`--verify flagged`) writes most table entries on the word of the trust map. It simulates the flagged entries (error estimate above 1), every entry of a model miss, the first-round kit points with every side state, the audit sample and the interval centre of the interpolation check. A group edge whose audit entry has a measured error above its estimate goes to full verification in the same run. This report takes the selection and the measured errors of this run's full verification and counts, for each group edge, what a flagged run of the same version would spend and what it would write without a direct run, so you can see the cost and the risk of a production run before you make one. `make production` runs the flagged run itself and compares its counts with these." ""
    lappend lines "An entry is written without a direct run when neither calibration nor the flagged run simulates it. Its error is the one measured in the full verification, in tolerance units (max(5 %, 2 ps)), and an entry over 1 unit among them is a silent miss, which the trust check already fails. An entry that the full verification could not simulate is counted as not measured, and an audit entry among them leaves it open whether the group edge goes to full verification, which the row then says. Entries are counted on every group edge whose place in the library verification decides, so a model miss, a table still short at 24 index values and a unit whose prediction failed count none, because they are left out before verification. The last column gives whether the full run wrote the group edge to the library." ""
    lappend lines "Transients are ngspice runs on the kit devices. Calibration transients are every calibration point times its simulated side states, as calibration asked for them, and verification transients are every selected entry times the side states that flagged verification simulates there, with the full verification of an escalated group edge added. Reruns of unfinished or failed points are not counted, and neither are the device benches, the pin-capacitance transients, the direct runs that probe a model miss or diagnose a group edge left out, and the kit transients that the ACM playback runs for side states that verification did not simulate. Model loads are decks: one per calibration round of a unit, shared by the unit's group edges, and the verification decks of at most $deck_points transients each. A row gives the rounds its group edge took part in, so the total, which counts every unit's rounds once, is less than the sum of the rows. The target is at most $production_target transients per written entry, calibration included." ""
    lappend lines "| cell | group edge | entries | written without a direct run | largest error among them (tol) | not measured | silent misses | full verification | calibration transients | verification transients | transients per entry | calibration rounds | verification decks | model loads per entry | in the library |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set all {}
    set silent {}
    set written_edges 0
    foreach {name result} [cell_results $build $corner $cells] {
        set written [written $result]
        foreach group [dict get $result groups] {
            set edge [production_data $name $group]
            set figures [production_edge $edge $deck_points]
            lappend all $figures
            incr written_edges [dict get $written [dict get $group name]]
            set entries [dict get $figures entries]
            if {![dict get $edge table]} {
                set entries "none, no table"
            } elseif {[dict get $edge model_miss]} {
                set entries "none, model miss"
            } elseif {[dict get $edge short]} {
                set entries "none, short"
            }
            set loads [expr {[dict get $figures rounds] + [dict get $figures verification_decks]}]
            lappend lines [format "| %s | %s | %s | %d | %s | %d | %d | %s | %d | %d | %s | %d | %d | %s | %s |" \
                $name [dict get $group name] $entries [dict get $figures unchecked] \
                [figure [dict get $figures largest] 2] \
                [dict get $figures unmeasured] [llength [dict get $figures silent]] \
                [escalation $figures] \
                [dict get $figures calibration_transients] [dict get $figures verification_transients] \
                [figure [expr {[dict get $figures entries] ? double([dict get $figures transients]) / [dict get $figures entries] : ""}]] \
                [dict get $figures rounds] [dict get $figures verification_decks] \
                [figure [expr {[dict get $figures entries] ? double($loads) / [dict get $figures entries] : ""}]] \
                [expr {[dict get $written [dict get $group name]] ? "yes" : "no"}]]
            foreach entry [dict get $figures silent] {
                lassign $entry i j error estimate
                lappend silent [format "| %s | %s | %.4g | %.4g | %.2f | %.2f |" $name [dict get $group name] \
                    [expr {1e9 * [lindex [dict get $group index_1] $i]}] [expr {1e12 * [lindex [dict get $group index_2] $j]}] $error $estimate]
            }
        }
    }
    set total [production_total $all]
    set per_entry [dict get $total transients_per_entry]
    set verdict [expr {$per_entry eq "" ? "no entry" : ([dict get $total met] ? "met" : "missed")}]
    set units [dict get $total units]
    set sent [dict get $total escalated]
    if {[dict get $total undecided]} {
        append sent " ([dict get $total undecided] not known)"
    }
    lappend lines [format "| total | %d group edges | %d | %d | %s | %d | %d | %s | %d | %d | %s against at most %s, %s | %d (%d unit%s) | %d | %s | %d of %d |" \
        [dict get $total edges] [dict get $total entries] [dict get $total unchecked] \
        [figure [dict get $total largest] 2] \
        [dict get $total unmeasured] [dict get $total silent] $sent \
        [dict get $total calibration_transients] [dict get $total verification_transients] \
        [figure $per_entry] $production_target $verdict [dict get $total calibration_decks] $units [expr {$units == 1 ? "" : "s"}] \
        [dict get $total verification_decks] [figure [dict get $total decks_per_entry]] $written_edges [dict get $total edges]]
    lappend lines "" "## Silent misses" ""
    if {[llength $silent]} {
        lappend lines "Entries that a flagged run would write without a direct run and that the full verification measured over 1 tolerance unit." ""
        lappend lines "| cell | group edge | transition (ns) | load (pF) | error (tol) | estimate |" "|---|---|---|---|---|---|" {*}$silent
    } else {
        lappend lines "None of the entries that a flagged run would write without a direct run is over 1 tolerance unit."
    }
    set path [file join $build report production.md]
    ::blankfill::util::write_file $path [join $lines \n]\n
    puts [join $lines \n]
    return $path
}

# Production figures of one group edge of a flagged run, as it spent and wrote them
# Returns the keys of production_edge. unchecked counts the written entries that
# neither calibration nor the flagged verification simulated, a point that failed
# counting as simulated, and largest, unmeasured and silent stay empty, because a
# flagged run does not measure the entries it leaves.
proc ::blankfill::report::production_run {cell group} {
    require "a group of $cell" $group name
    set what "$cell [dict get $group name]"
    set figures [dict merge [dict create cell $cell name [dict get $group name] entries 0 unchecked 0 largest {} \
        unmeasured 0 silent {} escalated {} undecided {} verification_transients 0 verification_decks 0] [calibration_figures $what $group]]
    dict set figures transients [dict get $figures calibration_transients]
    if {[dict exists $group failure]} {
        return $figures
    }

    require $what $group {index_1 index_2 trust short verification}
    set verification [dict get $group verification]
    require "the verification of $what" $verification {mode escalated}
    set escalated [dict get $verification escalated]
    if {[dict get $verification mode] ni {flagged all} || ([dict get $verification mode] eq "all") != ([llength $escalated] > 0)} {
        error "$what does not come from a flagged run (mode [dict get $verification mode], [llength $escalated] audit entries above their estimates)"
    }
    require "the verification of $what" $verification {direct failed transients decks}
    foreach key {transients decks} {
        ::blankfill::calibrate::count [dict get $verification $key] "verification $key of $what"
    }
    dict set figures escalated $escalated
    dict set figures verification_transients [dict get $verification transients]
    dict set figures verification_decks [dict get $verification decks]
    dict incr figures transients [dict get $verification transients]
    if {[dict get $group trust model_miss] || [dict get $group short]} {
        return $figures
    }

    # entries that no run simulated
    set transitions [dict get $group index_1]
    set loads [dict get $group index_2]
    set simulated [dict create]
    foreach pair [dict get $group calibration_runs points] {
        dict set simulated [entry_at $what $transitions $loads $pair "calibration point"] 1
    }
    foreach item [dict get $verification direct] {
        if {[catch {llength $item} size] || $size != 4} {
            error "$what: simulated entry is not {transition load delay slew}: '$item'"
        }
        dict set simulated [entry_at $what $transitions $loads [lrange $item 0 1] "simulated entry"] 1
    }
    foreach item [dict get $verification failed] {
        if {[catch {llength $item} size] || $size != 2} {
            error "$what: failed point is not {pair message}: '$item'"
        }
        lassign [lindex $item 0] transition load
        set i [lsearch -exact -real $transitions $transition]
        set j [lsearch -exact -real $loads $load]
        if {$i >= 0 && $j >= 0} {
            dict set simulated [list $i $j] 1
        }
    }
    set entries [expr {[llength $transitions] * [llength $loads]}]
    dict set figures entries $entries
    dict set figures unchecked [expr {$entries - [dict size $simulated]}]
    return $figures
}

# Production figures of every group edge of some cells of a flagged run, as {cell name figures}
proc ::blankfill::report::production_runs {build corner cells} {
    set runs {}
    foreach {name result} [cell_results $build $corner $cells] {
        foreach group [dict get $result groups] {
            lappend runs [list $name [dict get $group name] [production_run $name $group] [production_tables $group]]
        }
    }
    return $runs
}

# One figure of a group edge in the accounting and in the flagged run, as a pair
proc ::blankfill::report::production_pair {counted run key} {
    return [lmap side [list $counted $run] {
        switch -- $key {
            loads {expr {[dict get $side rounds] + [dict get $side verification_decks]}}
            escalated {expr {[llength [dict get $side escalated]] ? "yes" : "no"}}
            default {dict get $side $key}
        }
    }]
}

# Counts of the accounting beside those of the flagged run
#   counted  {cell name figures tables} of each group edge of the full run
#   run      the same of the flagged run
# tables is {index_1 index_2 delays slews}. Returns {lines differences}: table lines
# for every group edge and the total, and the number of figures that differ.
proc ::blankfill::report::production_compare {counted run} {
    set lines [list "| cell | group edge | written without a direct run, counted / flagged run | transients, counted / flagged run | model loads, counted / flagged run | full verification, counted / flagged run | tables | differences |" \
        "|---|---|---|---|---|---|---|---|"]
    set differences 0
    set found [dict create]
    foreach item $run {
        lassign $item cell name figures tables
        dict set found [list $cell $name] [list $figures $tables]
    }
    set matched {}
    foreach item $counted {
        lassign $item cell name figures tables
        if {![dict exists $found [list $cell $name]]} {
            lappend lines "| $cell | $name | | | | | | the flagged run has no such group edge |"
            incr differences
            continue
        }
        lappend matched [list $cell $name]
        lassign [dict get $found [list $cell $name]] other other_tables
        set differ {}
        set cells {}
        foreach label {{written without a direct run} transients {model loads} {full verification}} \
                values [list [production_pair $figures $other unchecked] [production_pair $figures $other transients] \
                    [production_pair $figures $other loads] [production_pair $figures $other escalated]] {
            lappend cells [join $values " / "]
            if {[lindex $values 0] ne [lindex $values 1]} {
                lappend differ $label
            }
        }
        set same [expr {$tables eq $other_tables}]
        if {!$same} {
            lappend differ tables
        }
        incr differences [llength $differ]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s |" $cell $name {*}$cells \
            [expr {$same ? "same" : "differ"}] [expr {[llength $differ] ? [join $differ ", "] : "none"}]]
    }
    foreach item $run {
        lassign $item cell name
        if {[list $cell $name] ni $matched} {
            lappend lines "| $cell | $name | | | | | | the full run has no such group edge |"
            incr differences
        }
    }

    # totals, each unit's calibration rounds once
    set totals {}
    foreach side [list $counted $run] {
        lappend totals [production_total [lmap item $side {lindex $item 2}]]
    }
    lassign $totals full flagged
    set cells {}
    set differ {}
    foreach key {unchecked transients decks escalated} label {{written without a direct run} transients {model loads} {full verification}} {
        lappend cells "[dict get $full $key] / [dict get $flagged $key]"
        if {[dict get $full $key] != [dict get $flagged $key]} {
            lappend differ $label
        }
    }
    incr differences [llength $differ]
    lappend lines [format "| total | %d / %d group edges | %s | %s | %s | %s | | %s |" [dict get $full edges] [dict get $flagged edges] {*}$cells \
        [expr {[llength $differ] ? [join $differ ", "] : "none"}]]
    lappend lines "" [format "Transients per written entry: %s counted, %s in the flagged run. Model loads per written entry: %s counted, %s in the flagged run." \
        [figure [dict get $full transients_per_entry]] [figure [dict get $flagged transients_per_entry]] \
        [figure [dict get $full decks_per_entry]] [figure [dict get $flagged decks_per_entry]]]
    return [list $lines $differences]
}
