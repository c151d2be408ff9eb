# Flow and list check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util netlist logic calibrate trust liberty verify report flow

namespace eval ::flowtest {
    namespace path ::blankfill
    variable scratch [file join $::root build tests flow-[pid]]
    file mkdir $scratch

    proc pending {text} {
        variable scratch
        set path [file join $scratch pending-[incr ::flowtest::count]]
        util::write_file $path $text
        return $path
    }

    # Table correction

    test flow-corrected-1 {a residual of +1 on 100 ps gives 105.26 ps, one tolerance of the result} -body {
        format %.2f [expr {[calibrate::corrected 100e-12 1.0] * 1e12}]
    } -result 105.26

    test flow-corrected-2 {a residual of -1 on -73 ps gives -76.84 ps} -body {
        format %.2f [expr {[calibrate::corrected -73e-12 -1.0] * 1e12}]
    } -result -76.84

    test flow-corrected-3 {below 40 ps the 2 ps floor applies: +0.5 on 1 ps gives 2 ps} -body {
        format %.2f [expr {[calibrate::corrected 1e-12 0.5] * 1e12}]
    } -result 2.00

    test flow-corrected-4 {each corrected value gives back its residual, across the floor and both signs} -body {
        set faults {}
        foreach predicted {-73e-12 -2.6e-12 0.2e-12 3e-12 39e-12 41e-12 300e-12} {
            foreach residual {-1.5 -0.3 0.0 0.4 2.0} {
                set value [calibrate::corrected $predicted $residual]
                set back [calibrate::residual $value $predicted]
                if {abs($back - $residual) > 1e-9} {
                    lappend faults "$predicted $residual -> $back"
                }
            }
        }
        set faults
    } -result {}

    # Library check

    test flow-check-1 {an arc missing from the library and not listed fails, naming it} -body {
        report::compare_misses {sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise} {}
    } -result {{sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise is missing from the library and not listed in signoff/pending}}

    test flow-check-2 {a listed arc that is present fails too} -body {
        report::compare_misses {} {sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/fall}
    } -result {{sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/fall is listed in signoff/pending but is not a miss of this run}}

    test flow-check-3 {misses that are all listed pass} -body {
        report::compare_misses {b a} {a b}
    } -result {}

    test flow-check-4 {pending_arcs takes the cell rows and leaves the others} -body {
        report::pending_arcs [pending "sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise worst error 6 %\nblank-fill:twin-report not built yet here\nhd:liberty:ss_n40C_1v44/present corner not characterised yet\nsky130_fd_sc_hdll__inv_8/tt_025C_1v80/A/capacitance/rise predicted 12 % low\n"]
    } -result {sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise sky130_fd_sc_hdll__inv_8/tt_025C_1v80/A/capacitance/rise}

    test flow-check-5 {a row without a reason fails naming its line} -body {
        report::pending_rows [pending "blank-fill:one has a reason here\nblank-fill:two\n"]
    } -returnCodes error -match glob -result {*:2: row has no reason*}

    test flow-check-6 {a reason of two words fails} -body {
        report::pending_rows [pending "blank-fill:one too short\n"]
    } -returnCodes error -match glob -result {*shorter than three words*}

    test flow-check-7 {a missing pending list fails} -body {
        report::pending_rows [file join $scratch no-such-file]
    } -returnCodes error -match glob -result {*}

    test flow-check-8 {accuracy rows are found whatever their case, other rows are not} -body {
        report::accuracy_rows [pending "hd:reference:tt_025C_1v80 kit median not met\nblank-fill:Timed-Paths chain decks not built\nblank-fill:twin-report not built yet here\n"]
    } -result {hd:reference:tt_025C_1v80 blank-fill:Timed-Paths}


    # A build folder with device fits, each missing the named bounds
    proc fits {label args} {
        variable scratch
        set build [file join $scratch build-$label]
        file delete -force $build
        foreach {key misses} $args {
            util::write_json [file join $build tt_025C_1v80 devices $key.json] [dict create key $key misses [list @list {*}$misses]]
        }
        return $build
    }

    test flow-devices-1 {a device fit that misses a bound and is not listed fails, naming it} -body {
        set build [fits a nfet_a {{moderate_worst 0.34 0.30}} pfet_b {}]
        report::check_devices [pending "blank-fill:devices:other-geometries only the inv_8 geometries\n"] $build tt_025C_1v80
    } -result {{blank-fill:devices:nfet_a misses a bound of the device fit and not listed in signoff/pending}}

    test flow-devices-2 {a listed geometry whose fit meets every bound fails too} -body {
        set build [fits b nfet_a {} pfet_b {{strong_median 0.03 0.025}}]
        report::check_devices [pending "blank-fill:devices:nfet_a moderate worst 33 %\nblank-fill:devices:pfet_b strong median 3 %\n"] $build tt_025C_1v80
    } -result {{blank-fill:devices:nfet_a is listed in signoff/pending but is not a miss of this run}}

    test flow-devices-3 {fits that miss and are listed pass, and rows of geometries not fitted here are left alone} -body {
        set build [fits c nfet_a {{moderate_worst 0.34 0.30}} pfet_b {}]
        report::check_devices [pending "blank-fill:devices:nfet_a moderate worst 34 %\nblank-fill:devices:nfet_z not fitted in this build\n"] $build tt_025C_1v80
    } -result {}

    test flow-devices-4 {a build without device fits fails} -body {
        report::check_devices [pending "blank-fill:devices:nfet_a moderate worst 34 %\n"] [fits d] tt_025C_1v80
    } -result {{no device fits in */tt_025C_1v80/devices}} -match glob


    # A build folder with playback misses of the kit comparison
    proc played {label lines} {
        variable scratch
        set build [file join $scratch played-$label]
        file delete -force $build
        if {$lines ne "none"} {
            util::write_file [file join $build tt_025C_1v80 playback misses.txt] $lines
        }
        return $build
    }

    test flow-playback-1 {a played-back group edge that misses the kit and is not listed fails, naming it} -body {
        report::check_playback [pending "blank-fill:playback:other/ss_n40C_1v44/A-Y/negative/rise at another corner\n"] \
            [played a "blank-fill:playback:cell_a/tt_025C_1v80/A-Y/negative/rise 3.1\n"] tt_025C_1v80
    } -result {{blank-fill:playback:cell_a/tt_025C_1v80/A-Y/negative/rise misses the kit transistors in the ACM playback and not listed in signoff/pending}}

    test flow-playback-2 {a listed group edge that now passes fails too} -body {
        report::check_playback [pending "blank-fill:playback:cell_a/tt_025C_1v80/A-Y/negative/rise worst 3.1 units\n"] \
            [played b ""] tt_025C_1v80
    } -result {{blank-fill:playback:cell_a/tt_025C_1v80/A-Y/negative/rise is listed in signoff/pending but is not a miss of this run}}

    test flow-playback-3 {a build without playback results fails} -body {
        report::check_playback [pending "blank-fill:twin-report not built here at all\n"] [played c none] tt_025C_1v80
    } -result {{no playback results in */tt_025C_1v80/playback: run the playback step first}} -match glob

    # Rows that a build decides

    # A build with one arc miss, one device fit short of a bound, one that meets
    # every bound and one played-back group edge short of the kit
    proc decided {label {arcs default} {playback default}} {
        variable scratch
        set build [file join $scratch decided-$label]
        file delete -force $build
        if {$arcs ne "none"} {
            util::write_file [file join $build misses.txt] [expr {$arcs eq "default" ?
                "sky130_fd_sc_hd__nand3_1/tt_025C_1v80/B-Y/negative/fall        interpolation misses by 1.00 tolerance units\n" : $arcs}]
        }
        util::write_json [file join $build tt_025C_1v80 devices nfet_a.json] [dict create key nfet_a misses [list @list {moderate_worst 0.327 0.30}]]
        util::write_json [file join $build tt_025C_1v80 devices pfet_b.json] [dict create key pfet_b misses [list @list]]
        util::write_file [file join $build tt_025C_1v80 playback misses.txt] [expr {$playback eq "default" ?
            "blank-fill:playback:cell_a/tt_025C_1v80/A-Y/negative/rise 3.21 (slew at 1.5 ns, 0.0005 pF)\n" : $playback}]
        util::write_json [file join $build tt_025C_1v80 playback cell_a.json] [dict create groups [list @list \
            [dict create name A-Y/negative/fall kit [dict create worst 0.4 median 0.2]] \
            [dict create name A-Y/negative/rise kit [dict create worst 3.21 median 0.57]]]]
        return $build
    }

    test flow-rows-1 {a build gives its arc, device and playback rows, with the run named in each header} -body {
        lsearch -all -inline -not [report::build_rows [decided a] tt_025C_1v80 "run of X at commit Y"] {}
    } -result [list \
        "# arcs left out of the libraries at tt_025C_1v80 (written by `tclsh bin/blank-fill pending-rows` from the build of the run of X at commit Y)" \
        "sky130_fd_sc_hd__nand3_1/tt_025C_1v80/B-Y/negative/fall interpolation misses by 1.00 tolerance units" \
        "# device fits short of a bound at tt_025C_1v80 (written by `tclsh bin/blank-fill pending-rows` from the build of the run of X at commit Y)" \
        "blank-fill:devices:nfet_a moderate worst 32.7 % against 30 %" \
        "# ACM cells that miss the kit transistors, left out of build/models, at tt_025C_1v80 (written by `tclsh bin/blank-fill pending-rows` from the build of the run of X at commit Y)" \
        "blank-fill:playback:cell_a/tt_025C_1v80/A-Y/negative/rise worst error 3.21 units of max(5 %, 2 ps) against the kit transistors (slew at 1.5 ns, 0.0005 pF), median 0.57"]

    test flow-rows-2 {a build without its list of misses fails} -body {
        report::build_rows [decided b none] tt_025C_1v80 "run"
    } -returnCodes error -result {no list of misses in * run the liberty step first} -match glob

    test flow-rows-3 {a garbled playback line, or one that does not say where its worst error lies, fails} -body {
        list [catch {report::build_rows [decided c default "blank-fill:playback:cell_a/tt_025C_1v80/A-Y/negative/rise lots\n"] tt_025C_1v80 "run"} first] \
            [string match "*line not understood*" $first] \
            [catch {report::build_rows [decided c2 default "blank-fill:playback:cell_a/tt_025C_1v80/A-Y/negative/rise 3.21\n"] tt_025C_1v80 "run"} second] \
            [string match "*line not understood*" $second]
    } -result {1 1 1 1}

    test flow-rows-4 {an arc miss without a reason fails} -body {
        report::build_rows [decided d "sky130_fd_sc_hd__nand3_1/tt_025C_1v80/B-Y/negative/fall\n"] tt_025C_1v80 "run"
    } -returnCodes error -result {*a miss has no reason*} -match glob

    test flow-rows-5 {replacing drops the old rows of the corner and its generated headers, keeps the rest, and inserts before the parts not built} -body {
        set text [join {
            "# Open items"
            ""
            "hd:liberty:ss_n40C_1v44/present the ss corner has no library yet"
            ""
            "# arcs left out of the libraries at tt_025C_1v80 (written by `tclsh bin/blank-fill pending-rows` from the build of an old run)"
            "sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise old reason of it"
            "sky130_fd_sc_hd__inv_8/ss_n40C_1v44/A-Y/negative/rise kept since not decided here"
            ""
            "blank-fill:devices:nfet_old moderate worst 40 % against 30 %"
            "blank-fill:devices:other-geometries kept as the brief's row"
            "blank-fill:playback:cell_b/tt_025C_1v80/A-Y/negative/fall worst error 2 units"
            "blank-fill:playback:cell_b/ff_100C_1v95/A-Y/negative/fall worst error 2 units"
            ""
            "# parts of the method not built yet"
            "blank-fill:twin-report the twin report is not built"
        } \n]
        report::replace_build_rows $text {{# new header at tt_025C_1v80 here} {sky130_fd_sc_hdll__inv_8/tt_025C_1v80/A-Y/negative/fall new reason here}} tt_025C_1v80
    } -result [join {
            "# Open items"
            ""
            "hd:liberty:ss_n40C_1v44/present the ss corner has no library yet"
            ""
            "sky130_fd_sc_hd__inv_8/ss_n40C_1v44/A-Y/negative/rise kept since not decided here"
            ""
            "blank-fill:devices:other-geometries kept as the brief's row"
            "blank-fill:playback:cell_b/ff_100C_1v95/A-Y/negative/fall worst error 2 units"
            ""
            "# new header at tt_025C_1v80 here"
            "sky130_fd_sc_hdll__inv_8/tt_025C_1v80/A-Y/negative/fall new reason here"
            ""
            "# parts of the method not built yet"
            "blank-fill:twin-report the twin report is not built"
            ""
        } \n]

    # Pin capacitance and groups in the library

    # A group edge as the characterisation leaves it
    #   trusted  1 for a trusted edge, 0 for a model miss at kappa 1.6, partly for one flagged entry
    proc group {name edge worst trusted {interpolation 0.2}} {
        set kappa [expr {$trusted eq "0" ? 1.6 : 1.0}]
        set flagged [expr {$trusted eq "partly" ? 1 : 0}]
        set check [expr {$interpolation eq "none" ? {} : [dict create transition 5.5e-11 load 1e-15 error $interpolation]}]
        dict create name $name pin A output Y sense negative_unate edge $edge short 0 \
            trust [calibrate::trust $kappa 0.0 0.5 $flagged] \
            index_1 {1e-11 1e-10} index_2 {1e-15 1e-14} delays {{1e-11 2e-11} {3e-11 4e-11}} slews {{1e-11 2e-11} {3e-11 4e-11}} \
            estimates [list {0.0 0.3} [list 0.4 [expr {$flagged ? 1.2 : 0.5}]]] \
            verification [dict create points 2 failed {} worst [dict create tolerance $worst kind delay written 2.2e-11 direct 2e-11 transition 1e-10 load 1e-15] \
                interpolation $check calibration {{0 0 0.1}} held [list [list 1 1 $worst 0.5]] mode all escalated {}]
    }

    #   pin_rise, pin_fall  side state error of each input edge
    #   written             error of the written value against the largest direct one
    proc result {rise fall pin_rise pin_fall {written 0.0}} {
        set pins {}
        foreach edge {rise fall} error [list $pin_rise $pin_fall] {
            dict set pins A $edge [dict create predicted [expr {1e-14 * (1.0 + $written)}] direct 1e-14 written $written \
                worst $error state_predicted [expr {1e-14 * (1.0 + $error)}] state_direct 1e-14]
        }
        dict create cell sky130_fd_sc_hd__inv_8 kit sky130hd corner tt_025C_1v80 inputs A outputs Y \
            function {Y (!A)} max_capacitance 1.035471e-12 groups [list $rise $fall] pins $pins
    }

    test flow-cell-1 {a cell whose groups pass and whose pin is within 10 % is present with no misses} -body {
        lassign [liberty::assemble [result [group A-Y/negative/rise rise 0.9 1] [group A-Y/negative/fall fall 0.5 1] 0.099 -0.099]] cell present misses
        list $present $misses
    } -result {1 {}}

    test flow-cell-2 {a pin capacitance 10.1 % off leaves the cell out and names the pin and edge} -body {
        lassign [liberty::assemble [result [group A-Y/negative/rise rise 0.9 1] [group A-Y/negative/fall fall 0.5 1] 0.099 -0.101]] cell present misses
        list $present [lmap miss $misses {lindex $miss 0}]
    } -result {0 sky130_fd_sc_hd__inv_8/tt_025C_1v80/A/capacitance/fall}

    test flow-pin-1 {a written capacitance 10.1 % above the largest direct value leaves the cell out although each side state is within 10 %} -body {
        lassign [liberty::assemble [result [group A-Y/negative/rise rise 0.9 1] [group A-Y/negative/fall fall 0.5 1] 0.05 -0.05 0.101]] cell present misses
        list $present [lmap miss $misses {lindex $miss 0}] [lindex $misses 0 1]
    } -result {0 {sky130_fd_sc_hd__inv_8/tt_025C_1v80/A/capacitance/rise sky130_fd_sc_hd__inv_8/tt_025C_1v80/A/capacitance/fall} {predicted 11.010 fF against 10.000 fF direct, largest over side states (+10.1 %); side state of largest error 10.500 fF against 10.000 fF (+5.0 %)}}

    test flow-pin-2 {a written capacitance 9.9 % below the largest direct value is kept} -body {
        lassign [liberty::assemble [result [group A-Y/negative/rise rise 0.9 1] [group A-Y/negative/fall fall 0.5 1] 0.05 -0.05 -0.099]] cell present misses
        list $present $misses
    } -result {1 {}}

    # Count the timing groups written on output Y
    proc timings {cell} {
        foreach pin [dict get $cell pins] {
            if {[dict get $pin name] eq "Y"} {
                return [llength [dict get $pin timing]]
            }
        }
        error "no pin Y"
    }

    test flow-cell-3 {a held-out error of 1.01 tolerance units leaves the timing group out, rise or fall, names both edges and keeps the cell} -body {
        set out {}
        foreach {rise fall} {1.01 0.5 0.5 1.01 0.5 0.5} {
            lassign [liberty::assemble [result [group A-Y/negative/rise rise $rise 1] [group A-Y/negative/fall fall $fall 1] 0 0]] cell present misses
            lappend out $present [timings $cell] [lmap miss $misses {lindex $miss 0}]
        }
        set out
    } -result {1 0 {sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/fall} 1 0 {sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/fall sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise} 1 1 {}}

    test flow-cell-15 {each edge left out only with its group carries its own worst held-out error, and a group whose two edges miss names each once with its own reason} -body {
        lassign [liberty::assemble [result [group A-Y/negative/rise rise 0.42 1] [group A-Y/negative/fall fall 1.2 1] 0 0]] - - one
        lassign [liberty::assemble [result [group A-Y/negative/rise rise 1.3 1] [group A-Y/negative/fall fall 1.2 1] 0 0]] - - both
        list [lindex $one 1] [lmap miss $both {string range [lindex $miss 1] 0 32}]
    } -result {{sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise {left out with its group, whose fall edge misses; worst held-out error 0.42 tolerance units}} {{worst held-out delay error 1.30 t} {worst held-out delay error 1.20 t}}}

    test flow-cell-4 {a model miss is left out with its reason even when every held-out point passes} -body {
        lassign [liberty::assemble [result [group A-Y/negative/rise rise 0.2 0] [group A-Y/negative/fall fall 0.2 1] 0 0]] cell present misses
        list [timings $cell] [lindex $misses 0 1]
    } -result {0 {model miss: kappa 1.6 outside 2/3 to 3/2; worst held-out delay error 0.20 tolerance units, within tolerance}}

    test flow-cell-9 {a verified partly trusted group is written, and the report counts its flagged entry} -body {
        set rise [group A-Y/negative/rise rise 0.4 partly]
        set result [result $rise [group A-Y/negative/fall fall 0.3 1] 0 0]
        lassign [liberty::assemble $result] cell present misses
        list $present [timings $cell] $misses [dict get $rise trust level] [report::flagged $rise] [report::written $result]
    } -result {1 1 {} {partly trusted} {1 4} {A-Y/negative/rise 1 A-Y/negative/fall 1}}

    test flow-cell-10 {a calibration point that misses its slowest simulated state by 1.01 units leaves the group out, 0.99 keeps it} -body {
        set out {}
        foreach error {1.01 0.99} {
            set rise [group A-Y/negative/rise rise 0.3 1]
            dict set rise verification calibration [list [list 0 1 $error]]
            lassign [liberty::assemble [result $rise [group A-Y/negative/fall fall 0.3 1] 0 0]] cell present misses
            lappend out [timings $cell] [lmap miss $misses {lindex $miss 1}]
        }
        set out
    } -result {0 {{calibration point at 0.01 ns, 0.01 pF misses its slowest side state by 1.01 tolerance units; worst held-out delay error 0.30 tolerance units, within tolerance} {left out with its group, whose rise edge misses; worst held-out error 0.30 tolerance units}} 1 {}}

    test flow-cell-12 {a short table left without an interpolation check is listed as short alone} -body {
        set rise [group A-Y/negative/rise rise 0.3 1 none]
        dict set rise short 1
        lassign [liberty::assemble [result $rise [group A-Y/negative/fall fall 0.3 1] 0 0]] cell present misses
        list [timings $cell] [lindex $misses 0 1]
    } -result {0 {interpolation still misses 1 % or 0.4 ps at 24 index values on an axis; worst held-out delay error 0.30 tolerance units, within tolerance}}

    test flow-cell-13 {a table whose refinement stalled is listed with the stall as its reason} -body {
        set rise [group A-Y/negative/rise rise 0.3 1 none]
        dict set rise short 1
        dict set rise stalled 1
        lassign [liberty::assemble [result $rise [group A-Y/negative/fall fall 0.3 1] 0 0]] cell present misses
        lindex $misses 0 1
    } -match glob -result {interpolation misses 1 % or 0.4 ps and three passes of refinement left the largest chord excess above half*}

    test flow-cell-14 {a stalled table names where the chord misses most and gives its held-out error} -body {
        set rise [group A-Y/negative/rise rise 0.3 1 none]
        dict set rise short 1
        dict set rise stalled 1
        dict set rise centre {6.5e-10 5e-16 2.5}
        lassign [liberty::assemble [result $rise [group A-Y/negative/fall fall 0.3 1] 0 0]] cell present misses
        lindex $misses 0 1
    } -result {interpolation misses 1 % or 0.4 ps and three passes of refinement left the largest chord excess above half of its value, as a step or a bend narrower than the grid's intervals does (largest chord excess 2.50 times the bound at 0.65 ns, 0.0005 pF); worst held-out delay error 0.30 tolerance units, within tolerance}

    test flow-failure-1 {the predictor's own failures leave a unit out, other errors stop the run} -body {
        lmap message {{prediction of sky130_fd_sc_hdll__mux2_1 failed: Newton did not converge}
                {DC start of sky130_fd_sc_hd__mux2_1 failed after Newton, gmin and source stepping}
                {predicted output of sky130_fd_sc_hd__inv_8 never crossed its thresholds}
                {prediction of sky130_fd_sc_hd__inv_8 stopped at the step limit of 20000}
                {can't read "work": no such variable} {missing file build/x}} {flow::prediction_failure $message}
    } -result {1 1 1 1 0 0}

    test flow-failure-2 {a unit whose prediction failed is left out with its message and its pins without a capacitance} -body {
        set grid [dict create transitions {1e-11 1e-10} loads {1e-15 1e-14}]
        set work [dict create name A-Y/negative/rise group {pin A output Y sense negative_unate} edge rise]
        set rise [flow::failed_group $work $grid "the prediction failed: Newton did not converge"]
        dict set work name A-Y/negative/fall
        dict set work edge fall
        set fall [flow::failed_group $work $grid "the prediction failed: Newton did not converge"]
        set result [dict create cell sky130_fd_sc_hd__inv_8 kit sky130hd corner tt_025C_1v80 inputs A outputs Y \
            function {Y (!A)} max_capacitance 1e-12 groups [list $rise $fall] \
            pins {A {rise {failed {the prediction failed: Newton did not converge}} fall {failed {the prediction failed: Newton did not converge}}}}]
        lassign [liberty::assemble $result] cell present misses
        list $present [lmap miss $misses {lindex $miss 0}] [lindex $misses 0 1]
    } -result {0 {sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/fall sky130_fd_sc_hd__inv_8/tt_025C_1v80/A/capacitance/rise sky130_fd_sc_hd__inv_8/tt_025C_1v80/A/capacitance/fall} {the prediction failed: Newton did not converge}}

    test flow-cell-11 {a group left out is reported as not written, with its timing-group twin} -body {
        set result [result [group A-Y/negative/rise rise 1.2 1] [group A-Y/negative/fall fall 0.3 1] 0 0]
        report::written $result
    } -result {A-Y/negative/rise 0 A-Y/negative/fall 0}

    test flow-cell-5 {the miss reason quotes the worst error in tolerance units and percent} -body {
        lassign [liberty::assemble [result [group A-Y/negative/rise rise 1.5 1] [group A-Y/negative/fall fall 0.5 1] 0 0]] cell present misses
        lindex $misses 0 1
    } -match glob -result {worst held-out delay error 1.50 tolerance units (10.0 %, 22.00 ps written against 20.00 ps*}

    test flow-cell-6 {a group with a held-out point that could not be simulated is left out} -body {
        set rise [group A-Y/negative/rise rise 0.2 1]
        dict set rise verification failed {{{1 1} {no convergence}}}
        lassign [liberty::assemble [result $rise [group A-Y/negative/fall fall 0.2 1] 0 0]] cell present misses
        list [timings $cell] [lindex $misses 0 0]
    } -result {0 sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise}

    test flow-units-1 {units are one per input with a timing group, the dearest first and the cheapest fourth} -body {
        flow::units {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hdll__a21oi_1}
    } -result {sky130_fd_sc_hdll__a21oi_1/B1 sky130_fd_sc_hdll__a21oi_1/A1 sky130_fd_sc_hdll__a21oi_1/A2 sky130_fd_sc_hd__inv_8/A}

    test flow-units-2 {with more units, every fourth is the cheapest left and the rest go dearest first} -body {
        flow::units {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hdll__inv_8 sky130_fd_sc_hd__o22ai_2 sky130_fd_sc_hd__nand3_1}
    } -result {sky130_fd_sc_hd__o22ai_2/A1 sky130_fd_sc_hd__o22ai_2/A2 sky130_fd_sc_hd__o22ai_2/B1 sky130_fd_sc_hdll__inv_8/A sky130_fd_sc_hd__o22ai_2/B2 sky130_fd_sc_hd__nand3_1/A sky130_fd_sc_hd__nand3_1/B sky130_fd_sc_hd__inv_8/A sky130_fd_sc_hd__nand3_1/C}

    test flow-merge-1 {merge joins the inputs' results in the cell's input order, sums the predictions and writes arcs.json} -body {
        set build [file join $scratch merge]
        set folder [file join $build tt_025C_1v80 cells sky130_fd_sc_hdll__a21oi_1]
        foreach pin {B1 A2 A1} count {3 2 1} {
            set group [dict create name $pin-Y/negative/rise pin $pin sense negative_unate index_1 {1e-11} index_2 {5e-16} sources {{0 0 0 0}}]
            util::write_file [file join $folder result.$pin.tcl] [dict create cell sky130_fd_sc_hdll__a21oi_1 groups [list $group] \
                pins [dict create $pin {rise {predicted 1e-15}}] predictions [dict create $pin-Y/negative/rise $count other $count]]\n
        }
        set merged [flow::merge $build tt_025C_1v80 sky130_fd_sc_hdll__a21oi_1]
        list [lmap group [dict get $merged groups] {dict get $group pin}] [dict keys [dict get $merged pins]] \
            [dict get $merged predictions other] [file exists [file join $folder arcs.json]] [file exists [file join $folder result.tcl]]
    } -result {{A1 A2 B1} {A1 A2 B1} 6 1 1}

    test flow-merge-2 {merge fails when an input's result is missing} -body {
        set build [file join $scratch merge-missing]
        set folder [file join $build tt_025C_1v80 cells sky130_fd_sc_hdll__a21oi_1]
        util::write_file [file join $folder result.A1.tcl] [dict create groups {} pins {} predictions {}]\n
        flow::merge $build tt_025C_1v80 sky130_fd_sc_hdll__a21oi_1
    } -returnCodes error -match glob -result {missing file *result.A2.tcl}

    file delete -force $scratch

    test flow-cell-7 {an interpolation check of 1.01 tolerance units leaves the group out, and the other edge, whose check is 0.99, is named as left out with it} -body {
        lassign [liberty::assemble [result [group A-Y/negative/rise rise 0.3 1 1.01] [group A-Y/negative/fall fall 0.3 1 0.99] 0.01 0.01]] cell present misses
        list $present [lmap miss $misses {lindex $miss 0}] [string match "*interpolation between grid points misses by 1.01*" [lindex $misses 0 1]] [lindex $misses 1 1]
    } -result {1 {sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/fall} 1 {left out with its group, whose rise edge misses; worst held-out error 0.30 tolerance units}}

    test flow-cell-8 {an interpolation check that could not be simulated leaves the group out} -body {
        lassign [liberty::assemble [result [group A-Y/negative/rise rise 0.3 1] [group A-Y/negative/fall fall 0.3 1 none] 0.01 0.01]] cell present misses
        list [lmap miss $misses {lindex $miss 0}] [lindex $misses 0 1]
    } -result {{sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/fall sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/rise} {the interval centre that checks the interpolation could not be simulated}}
}


test flow-miss-text-1 {a device-fit miss reads as a share against its bound, or as a state against the one wanted} -body {
    list [::blankfill::report::miss_text {moderate_worst 0.327 0.30}] \
        [::blankfill::report::miss_text {junction_fit iteration_limit converged}] \
        [::blankfill::report::miss_text {junction_mj {at its bound 0.95} {inside 0.05 to 0.95}}]
} -result {{moderate worst 32.7 % against 30 %} {junction fit iteration_limit, not converged} {junction mj at its bound 0.95, not inside 0.05 to 0.95}}

cleanupTests
