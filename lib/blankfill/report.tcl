# Reports and list checks

namespace eval ::blankfill::report {
    variable arc_prefixes {sky130_fd_sc_hd__ sky130_fd_sc_hdll__}
    variable accuracy_words {:reference :arcs held-out heldout median timed-path paths accuracy}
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
    set lines [list "# Accuracy at $corner" "" "Made by the [run_label]." ""]
    lappend lines "Errors are held-out errors against direct ngspice transients of the grid points that calibration did not use, in tolerance units (tol = max(5 %, 2 ps)) and in percent, and an entry's error is the larger of its delay and slew errors. A group edge is a model miss when kappa lies outside 2/3 to 3/2, abs(dV) exceeds 50 mV or the physics residual exceeds 4, and it is left out of the library whatever verification shows. Otherwise it is trusted when no kit grid entry is flagged at the stop of calibration, and partly trusted when some are. An entry is flagged when its error estimate exceeds 1. The estimate is the larger of the spatial term (scale times coverage factor times the power function of the calibration points) and the parameter term. A held-out entry is above its estimate when its error exceeds the estimate, and a silent miss is a held-out entry over 1 unit whose estimate is at most 1. The index values are those of the written table (transition by load), refined from the kit's grid until bilinear interpolation holds 1 % or 0.4 ps, and the interpolation check is one direct run at the interval centre with the largest remaining chord excess." ""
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
            set check [expr {$interpolation eq "" ? "not simulated" : [format %.2f [dict get $interpolation error]]}]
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
    lappend lines "Cells built from the exported ACM devices are simulated in ngspice at every kit grid point. Against the predictor (kappa 1, dV 0, Cp 0) the errors are in units of max(1 %, 0.4 ps), and a miss fails the run. Against the kit transistors, at every kit grid point that calibration did not use, they are in units of max(5 %, 2 ps), and a miss leaves the cell out of build/models and stands in signoff/pending. The calibrated held-out errors of the written tables are in units of max(5 %, 2 ps)." ""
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
        if {![regexp {^blank-fill:playback:([^/]+)/[^/]+/(\S+)\s+([0-9.]+)$} $text -> cell name worst]} {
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
        lappend lines "[lindex $text 0] worst error $worst units of max(5 %, 2 ps) against the kit transistors$median"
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
