# Held-out verification tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util calibrate trust logic predict verify

namespace eval ::verifytest {
    namespace path ::blankfill
    variable scratch [file join $::root build tests verify-[pid]]
    file mkdir $scratch

    # Kit grid of 7 x 7 and table axes with one added value each
    # The added values sit at axes index 3, so kit index k >= 3 is axes index k + 1.
    variable kit_t {1e-11 3e-11 1e-10 3e-10 6e-10 1e-09 1.5e-09}
    variable kit_c {5e-16 1e-15 2e-15 5e-15 1e-14 2e-14 5e-14}
    variable axis_t {1e-11 3e-11 1e-10 2e-10 3e-10 6e-10 1e-09 1.5e-09}
    variable axis_c {5e-16 1e-15 2e-15 3e-15 5e-15 1e-14 2e-14 5e-14}
    variable centre {1.5e-10 7e-15}
    variable context [dict create cell [dict create cell sky130_fd_sc_hd__inv_8] \
        library [dict create process tt temp 25 vdd 1.8 derate 1.0 lower 0.2 upper 0.8] grid [dict create transitions $kit_t loads $kit_c] on_current 1e-4]

    # Group edge calibrated at the nine audit positions
    # Written values stay below 40 ps, so one tolerance unit is the 2 ps floor.
    proc work {{model_miss 0}} {
        variable kit_t
        variable kit_c
        variable axis_t
        variable axis_c
        variable centre
        set delays {}
        set slews {}
        set estimates {}
        foreach i [util::range 8] {
            lappend delays [lmap j [util::range 8] {expr {(10.0 + $i + 0.5 * $j) * 1e-12}}]
            lappend slews [lmap j [util::range 8] {expr {(20.0 + $i + $j) * 1e-12}}]
            lappend estimates [lrepeat 8 0.5]
        }

        # estimates around 1 over kit, added and calibration entries
        foreach {key value} {{0 2} 1.2 {1 1} 1.5 {3 3} 2.0 {4 4} 3.0 {2 5} 1.0 {5 6} 1.01} {
            lset estimates {*}$key $value
        }
        set used {}
        foreach i {0 3 6} {
            foreach j {0 3 6} {
                lappend used [list $i $j]
            }
        }
        return [dict create name A-Y/negative/fall group {pin A output Y sense negative_unate} edge fall \
            states {{}} library [dict create process tt temp 25] \
            grid [dict create transitions $kit_t loads $kit_c] axes [dict create index_1 $axis_t index_2 $axis_c short 0] \
            used $used trust [dict create model_miss $model_miss] centre [list {*}$centre 4.2] \
            delays $delays slews $slews estimates $estimates]
    }

    # Index pairs of value pairs on two axes, the value pair itself where it is off them
    proc indices {pairs transitions loads} {
        lsort [lmap pair $pairs {
            lassign $pair transition load
            set i [lsearch -exact $transitions $transition]
            set j [lsearch -exact $loads $load]
            expr {$i < 0 || $j < 0 ? $pair : [list $i $j]}
        }]
    }

    # Figures of one pair, the written values moved by some tolerance units of delay
    proc figures {work pair miss} {
        variable axis_t
        variable axis_c
        set delay [calibrate::bilinear $axis_t $axis_c [dict get $work delays] {*}$pair]
        set slew [calibrate::bilinear $axis_t $axis_c [dict get $work slews] {*}$pair]
        return [dict create delay [expr {$delay + $miss * 2e-12}] slew $slew]
    }

    # Replace the direct transient with written values and chosen misses
    # A canned list, where one is set, is returned once in place of the figures.
    variable calls {}
    variable misses {}
    variable canned {}
    variable fake_work {}
    proc fake {points} {
        variable calls
        variable misses
        variable canned
        variable fake_work
        set pairs [lmap point $points {list [dict get $point transition] [dict get $point load]}]
        lappend calls $pairs
        if {[llength $canned]} {
            set results $canned
            set canned {}
            return $results
        }
        return [lmap pair $pairs {
            figures $fake_work $pair [expr {[dict exists $misses $pair] ? [dict get $misses $pair] : 0.0}]
        }]
    }
    proc ::blankfill::verify::simulate {name cell library corner temp on_current points {models ""} {uic 0}} {
        return [::verifytest::fake $points]
    }

    proc prepare {work misses} {
        set ::verifytest::calls {}
        set ::verifytest::misses $misses
        set ::verifytest::fake_work $work
    }

    # Coverage of held-out entries

    test verify-coverage-1 {limits: 1.01 on 1.0 is silent, 1.01 on 1.01 is not above, 0.99 on 0.5 is above and not silent} -body {
        set figures [verify::coverage {{0 0 1.01 1.0} {0 1 1.01 1.01} {1 0 0.99 0.5}}]
        puts "    held [dict get $figures held], above [dict get $figures above], largest [dict get $figures largest]"
        list [dict get $figures held] [dict get $figures above] [dict get $figures silent] \
            [format %.2f [dict get $figures largest]] [format %.2f [dict get $figures p99]]
    } -result {3 2 {{0 0 1.01 1.0}} 1.98 1.98}

    test verify-coverage-2 {the largest ratio is found in both orders of two entries} -body {
        set out {}
        foreach held [list {{0 0 0.2 0.4} {0 1 1.5 0.5}} {{0 1 1.5 0.5} {0 0 0.2 0.4}}] {
            set figures [verify::coverage $held]
            lappend out [dict get $figures largest] [dict get $figures p99]
        }
        set out
    } -result {3.0 3.0 3.0 3.0}

    test verify-coverage-3 {over 100 entries the 99th percentile ratio is the 99th value, in both orders} -body {
        set held {}
        foreach k [util::range 100] {
            lappend held [list 0 $k [expr {($k + 1) / 100.0}] 1.0]
        }
        set out {}
        foreach entries [list $held [lreverse $held]] {
            set figures [verify::coverage $entries]
            lappend out [dict get $figures largest] [dict get $figures p99] [dict get $figures above]
        }
        set out
    } -result {1.0 0.99 0 1.0 0.99 0}

    test verify-coverage-4 {an error on an estimate of zero is an infinite ratio and above it, none on zero is not} -body {
        set figures [verify::coverage {{0 0 0.0 0.0} {0 1 0.3 0.0} {0 2 0.2 0.5}}]
        list [dict get $figures above] [dict get $figures largest] [dict get $figures silent]
    } -result {1 Inf {}}

    test verify-coverage-5 {an entry of three fields fails} -body {
        verify::coverage {{0 0 0.5 0.6} {0 1 0.5}}
    } -returnCodes error -match glob -result {held-out entry is not {i j error estimate}: '0 1 0.5'}

    test verify-coverage-6 {an error that is not a number fails} -body {
        verify::coverage {{0 0 large 0.6}}
    } -returnCodes error -match glob -result {*held-out error is not a number*}

    # Silent misses

    test verify-silent-1 {an unflagged entry over 1 unit is named with ns and pF, a flagged one is not} -body {
        set group [dict create name A-Y/negative/fall index_1 $axis_t index_2 $axis_c \
            verification [dict create held {{1 2 1.4 0.6} {3 3 1.6 1.8} {0 0 0.4 0.5}}]]
        verify::silent_misses [list [dict create cell sky130_fd_sc_hd__inv_8 corner tt_025C_1v80 groups [list $group]]]
    } -result {{sky130_fd_sc_hd__inv_8/tt_025C_1v80/A-Y/negative/fall at 0.03 ns, 0.002 pF: held-out error 1.40 tolerance units, estimate 0.60}}

    # Audit sample

    test verify-audit-1 {audit positions along 7 kit values are first, middle and last} -body {
        verify::audit_positions 7
    } -result {0 3 6}

    # Kit keys of a 7 x 7 grid other than the free ones, in grid order
    proc taken {free} {
        set used {}
        foreach i [util::range 7] {
            foreach j [util::range 7] {
                if {[list $i $j] ni $free} {
                    lappend used [list $i $j]
                }
            }
        }
        return $used
    }

    test verify-audit-2 {ties go to the lower transition index whichever load index it has, in both orders of used} -body {
        set out {}
        foreach free {{{2 4} {4 2}} {{4 4} {2 2}} {{1 0} {0 1}}} position {{3 3} {3 3} {0 0}} {
            set used [taken $free]
            lappend out [verify::nearest_unused {*}$position 7 7 $used] [verify::nearest_unused {*}$position 7 7 [lreverse $used]]
        }
        set out
    } -result {{2 4} {2 4} {2 2} {2 2} {0 1} {0 1}}

    test verify-audit-3 {at equal transition index the lower load index wins, in both orders of used} -body {
        set used [taken {{3 4} {3 2}}]
        list [verify::nearest_unused 3 3 7 7 $used] [verify::nearest_unused 3 3 7 7 [lreverse $used]]
    } -result {{3 2} {3 2}}

    test verify-audit-4 {a grid whose every entry was used fails} -body {
        verify::nearest_unused 3 3 7 7 [taken {}]
    } -returnCodes error -result {calibration used every kit grid entry, so the audit sample has none left}

    # Flagged selection

    test verify-selection-1 {flagged entries are the unused ones above 1, added entries included} -body {
        set selection [verify::flagged_selection [work]]
        indices [dict get $selection flagged] $axis_t $axis_c
    } -result {{0 2} {1 1} {3 3} {5 6}}

    test verify-selection-2 {first-round and audit pairs, as kit indices, and the centre} -body {
        set selection [verify::flagged_selection [work]]
        list [indices [dict get $selection first] $kit_t $kit_c] [indices [dict get $selection audit] $kit_t $kit_c] \
            [dict get $selection miss] [dict get $selection centre]
    } -result {{{0 0} {0 6} {3 3} {6 0} {6 6}} {{0 1} {0 2} {0 5} {2 0} {2 3} {2 6} {5 0} {5 3} {5 6}} {} {{1.5e-10 7e-15}}}

    test verify-selection-3 {a model miss selects every entry of the edge} -body {
        set miss [dict get [verify::flagged_selection [work 1]] miss]
        list [llength $miss] [llength [lsort -unique $miss]] [llength [lsearch -all -glob [indices $miss $axis_t $axis_c] *e*]]
    } -result {64 64 0}

    test verify-selection-4 {an estimate row one value short fails} -body {
        set work [work]
        dict set work estimates [lreplace [dict get $work estimates] 2 2 [lrepeat 7 0.5]]
        verify::flagged_selection $work
    } -returnCodes error -result {A-Y/negative/fall: row 2 of the estimates has 7 values for 8 loads}

    test verify-selection-5 {estimates one row short fail} -body {
        set work [work]
        dict set work estimates [lrange [dict get $work estimates] 0 end-1]
        verify::flagged_selection $work
    } -returnCodes error -result {A-Y/negative/fall: 7 rows of estimates for 8 transitions}

    # Flagged verification of one edge

    test verify-flagged-1 {the deck holds exactly the flagged, first-round, audit and centre points} -body {
        prepare [work] {}
        set work [verify::flagged_edge $context [work]]
        puts "    [llength $calls] deck of [llength [lindex $calls 0]] points"
        list [llength $calls] [indices [lindex $calls 0] $axis_t $axis_c] [dict get $work verification transients]
    } -result {1 {{0 0} {0 1} {0 2} {0 6} {0 7} {1 1} {1.5e-10 7e-15} {2 0} {2 4} {2 7} {3 3} {4 4} {5 6} {6 0} {6 4} {6 7} {7 0} {7 7}} 18}

    test verify-flagged-2 {an audit entry above its estimate verifies the whole group edge} -body {
        prepare [work] {{1e-10 5e-15} 0.8}
        set verification [dict get [verify::flagged_edge $context [work]] verification]
        set grid {}
        foreach i [util::range 7] {
            foreach j [util::range 7] {
                lappend grid [list $i $j]
            }
        }
        puts "    escalated: [dict get $verification escalated], [dict get $verification transients] transients"
        list [dict get $verification mode] [dict get $verification escalated] [llength $calls] \
            [expr {[indices [lindex $calls 1] $kit_t $kit_c] eq [lsort $grid]}] [dict get $verification transients]
    } -result {all {{0.1 ns, 0.005 pF: error 0.80 above estimate 0.50}} 3 1 83}

    # 64 entries less 17 simulated and the 4 calibration points that the run did not simulate again
    test verify-flagged-3 {audit entries within their estimates keep flagged mode and count the unsimulated entries} -body {
        prepare [work] {{1e-10 5e-15} 0.4 {3e-11 1e-15} 1.3}
        set verification [dict get [verify::flagged_edge $context [work]] verification]
        puts "    [dict get $verification simulated] simulated, [dict get $verification unsimulated] written without a direct run"
        list [dict get $verification mode] [dict get $verification escalated] [llength $calls] \
            [dict get $verification unsimulated] [format %.2f [dict get $verification worst tolerance]]
    } -result {flagged {} 1 43 1.30}

    test verify-run-1 {full verification of two edges simulates both kit grids in one deck, then the added entries and centres in a second} -body {
        prepare [work] {}
        set works [verify::run $context [list [work] [work]] all]
        list [lmap work $works {dict get $work verification mode}] [lmap work $works {dict get $work verification transients}] \
            [lmap points $calls {llength $points}] [dict get [lindex $works 0] verification unsimulated]
    } -result {{all all} {65 65} {98 32} 0}

    test verify-run-3 {a short table has only its kit grid verified, with no interpolation check} -body {
        prepare [work] {}
        set short [work]
        dict set short axes short 1
        set works [verify::run $context [list $short [work]] all]
        list [lmap work $works {dict get $work verification transients}] [lmap points $calls {llength $points}] \
            [dict get [lindex $works 0] verification interpolation]
    } -result {{49 65} {98 16} {}}

    test verify-run-4 {with decks of at most 8 points, 49 kit points take seven decks and 16 added points two} -body {
        prepare [work] {}
        set saved $::blankfill::verify::deck_points
        set ::blankfill::verify::deck_points 8
        try {
            verify::run $context [list [work]] all
        } finally {
            set ::blankfill::verify::deck_points $saved
        }
        lmap points $calls {llength $points}
    } -result {8 8 8 8 8 8 1 8 8}

    test verify-run-2 {an unknown mode fails} -body {
        verify::run $context [list [work]] some
    } -returnCodes error -result {unknown verification mode some: use all or flagged}

    test verify-slowest-1 {the slower of two side states is kept in both orders, a failed point is listed} -body {
        set keys {{1e-11 5e-16 0} {1e-11 5e-16 1} {3e-11 5e-16 0}}
        set out {}
        foreach canned [list {{delay 2e-11 slew 1e-11} {delay 3e-11 slew 4e-11} {failed {no convergence}}} \
                {{delay 3e-11 slew 4e-11} {delay 2e-11 slew 1e-11} {failed {no convergence}}}] {
            set ::verifytest::canned $canned
            lassign [verify::slowest_states $context label $keys [lrepeat 3 {transition 1e-11 load 5e-16}]] slowest failed count
            lappend out $slowest $failed $count
        }
        set out
    } -result {{{1e-11 5e-16} {delay 3e-11 slew 4e-11 delay_state 1 slew_state 1}} {{{3e-11 5e-16} {no convergence}}} 3 {{1e-11 5e-16} {delay 3e-11 slew 4e-11 delay_state 0 slew_state 0}} {{{3e-11 5e-16} {no convergence}}} 3}

    test verify-states-1 {each simulated side state keeps its own figures beside the slowest, and a failed run none} -body {
        set keys {{1e-11 5e-16 0} {1e-11 5e-16 1} {3e-11 5e-16 0}}
        set ::verifytest::canned {{delay 2e-11 slew 1e-11} {delay 3e-11 slew 4e-11} {failed {no convergence}}}
        lindex [verify::slowest_states $context label $keys [lrepeat 3 {transition 1e-11 load 5e-16}]] 3
    } -result {{1e-11 5e-16 0 2e-11 1e-11} {1e-11 5e-16 1 3e-11 4e-11}}

    test verify-states-2 {full verification of two edges keeps each edge's own state figures from its share of the kit deck} -body {
        prepare [work] {}
        set ::verifytest::canned [lmap k [util::range 98] {dict create delay [expr {($k + 1) * 1e-12}] slew 2e-11}]
        set works [verify::run $context [list [work] [work]] all]
        lmap work $works {
            set figures [dict get $work verification state_direct]
            list [llength $figures] [lindex $figures 0] [lindex $figures 48 3]
        }
    } -result {{65 {1e-11 5e-16 0 1e-12 2e-11} 4.9e-11} {65 {1e-11 5e-16 0 5e-11 2e-11} 9.8e-11}}

    # Judging the written tables

    # 64 entries less 2 simulated and the 8 other calibration points, which calibration simulated
    test verify-judge-1 {a calibration point missing by 1.5 shows in calibration, a held-out entry carries its estimate} -body {
        set work [work]
        set slowest [dict create {3e-10 5e-15} [figures $work {3e-10 5e-15} 1.5] {3e-11 1e-15} [figures $work {3e-11 1e-15} 0.3]]
        set verification [verify::judge $work $slowest {}]
        list [lmap item [dict get $verification calibration] {lassign $item i j error; list $i $j [format %.2f $error]}] \
            [lmap item [dict get $verification held] {lassign $item i j error estimate; list $i $j [format %.2f $error] $estimate}] \
            [dict get $verification points] [dict get $verification unsimulated]
    } -result {{{4 4 1.50}} {{1 1 0.30 1.5}} 1 54}

    # Version of the sources

    test verify-version-1 {the version is 64 hex digits and follows the text of a source file} -body {
        set copy [file join $scratch root]
        foreach path {lib/blankfill/util.tcl lib/blankfill/coverage.txt decks/direct.sp bin/blank-fill models/acm.va} {
            file mkdir [file dirname [file join $copy $path]]
            file copy -force [file join $::root $path] [file join $copy $path]
        }
        set first [verify::version $copy]
        set again [verify::version $copy]
        set channel [open [file join $copy decks direct.sp] a]
        puts $channel "* one more line"
        close $channel
        set changed [verify::version $copy]
        puts "    $first\n    $changed"
        list [regexp {^[0-9a-f]{64}$} $first] [expr {$first eq $again}] [expr {$first ne $changed}]
    } -result {1 1 1}

    # Coverage records and the gate

    proc folder {label} {
        variable scratch
        set build [file join $scratch gate-$label]
        file delete -force $build
        file mkdir $build
        return $build
    }

    proc write_record {build corner version written above largest} {
        util::write_json [file join $build $corner coverage.json] [dict create corner $corner version $version \
            written $written held 40 above $above largest_ratio $largest]
    }

    proc verdict {build} {
        if {[catch {verify::gate $build made-up-version-a} record]} {
            return refused
        }
        return "passed [dict get $record corner]"
    }

    test verify-gate-1 {no record is refused} -body {
        verify::gate [folder empty] made-up-version-a
    } -returnCodes error -match glob -result {no coverage record of this version of the project under *}

    test verify-gate-2 {a record whose largest ratio exceeds 1 is refused} -body {
        set build [folder ratio]
        write_record $build tt_025C_1v80 made-up-version-a 100 0 1.2
        verify::gate $build made-up-version-a
    } -returnCodes error -match glob -result {*tt_025C_1v80 shows 0 of 40 held-out entries above their estimate (largest ratio 1.20)*}

    test verify-gate-3 {a record with an entry above its estimate is refused} -body {
        set build [folder above]
        write_record $build tt_025C_1v80 made-up-version-a 100 1 0.9
        verify::gate $build made-up-version-a
    } -returnCodes error -match glob -result {*shows 1 of 40 held-out entries above their estimate*}

    test verify-gate-4 {a clean record of another version alone is refused} -body {
        set build [folder other]
        write_record $build tt_025C_1v80 made-up-version-b 300 0 0.5
        verdict $build
    } -result refused

    test verify-gate-5 {a newer failing record of another version is ignored} -body {
        set build [folder mixed]
        write_record $build tt_025C_1v80 made-up-version-a 100 0 0.5
        write_record $build ss_n40C_1v44 made-up-version-b 300 4 2.5
        verdict $build
    } -result {passed tt_025C_1v80}

    test verify-gate-6 {the newest of two records of this version decides, in both orders of writing} -body {
        set out {}
        set case 0
        foreach {first second} {tt_025C_1v80 ss_n40C_1v44 ss_n40C_1v44 tt_025C_1v80} {
            foreach {clean failing} {200 100 100 200} {
                set build [folder newest-[incr case]]
                write_record $build $first made-up-version-a $clean 0 0.8
                write_record $build $second made-up-version-a $failing 2 1.5
                lappend out [verdict $build]
            }
        }
        set out
    } -result {{passed tt_025C_1v80} refused {passed ss_n40C_1v44} refused}

    test verify-gate-7 {a clean record passes and is returned} -body {
        set build [folder clean]
        write_record $build tt_025C_1v80 made-up-version-a 100 0 1.0
        set record [verify::gate $build made-up-version-a]
        list [dict get $record corner] [dict get $record held] [dict get $record largest_ratio]
    } -result {tt_025C_1v80 40 1.0}

    # The json package reads some bare words as a value, so the first text fails on its keys.
    test verify-gate-8 {a record that is not JSON fails, bare words or cut short} -body {
        set out {}
        foreach text [list "held 40 above 0\n" "\{\"version\": \"made-up-version-a\"\n"] {
            set build [folder garbled]
            util::write_file [file join $build tt_025C_1v80 coverage.json] $text
            lappend out [catch {verify::gate $build made-up-version-a} message] [regexp {^coverage record \S+/coverage.json (has no|can't be read)} $message]
        }
        set out
    } -result {1 1 1 1}

    test verify-gate-9 {a record without its largest ratio fails} -body {
        set build [folder short]
        util::write_json [file join $build tt_025C_1v80 coverage.json] [dict create corner tt_025C_1v80 \
            version made-up-version-a written 100 held 40 above 0]
        verify::gate $build made-up-version-a
    } -returnCodes error -match glob -result {coverage record * has no largest_ratio}

    # Records of a full verification

    proc group {name mode held} {
        variable axis_t
        variable axis_c
        return [dict create name $name used {{0 0} {0 6} {6 0} {6 6} {3 3}} index_1 $axis_t index_2 $axis_c \
            verification [dict create mode $mode held $held]]
    }

    test verify-record-1 {a group verified in flagged mode can't enter a record} -body {
        set groups [list [group A-Y/negative/rise all {}] [group A-Y/negative/fall flagged {{0 0 0.2 0.5}}]]
        verify::record [list [dict create cell sky130_fd_sc_hd__inv_8 corner tt_025C_1v80 groups $groups]] \
            tt_025C_1v80 made-up-version-a none test
    } -returnCodes error -result {sky130_fd_sc_hd__inv_8 A-Y/negative/fall had flagged verification, so it can't enter a coverage record}

    test verify-record-2 {held, above and largest ratio add up over two groups in both orders} -body {
        set rise [group A-Y/negative/rise all {{0 0 0.4 0.5} {0 1 0.9 0.6}}]
        set fall [group A-Y/negative/fall all {{1 1 0.2 0.8} {1 2 1.5 0.5} {2 2 0.1 0.5}}]
        set out {}
        foreach groups [list [list $rise $fall] [list $fall $rise]] {
            set record [verify::record [list [dict create cell sky130_fd_sc_hd__inv_8 corner tt_025C_1v80 groups $groups]] \
                tt_025C_1v80 made-up-version-a none test]
            puts "    held [dict get $record held], above [dict get $record above], largest ratio [dict get $record largest_ratio]"
            lappend out [dict get $record held] [dict get $record above] [format %.2f [dict get $record largest_ratio]] \
                [llength [dict get $record silent]] [lmap entry [dict get $record groups] {dict get $entry calibration_points}]
        }
        set out
    } -result {5 2 3.00 1 {5 5} 5 2 3.00 1 {5 5}}

    # Pin capacitance figures over side states
    # State a predicts 2.0 fF against 2.1 fF direct (-4.8 %), state b 2.2 fF against
    # 1.95 fF (+12.8 %), so the written 2.2 fF is +4.8 % against the largest direct 2.1 fF.
    proc pin_cases {} {
        list {{A rise a 2.0e-15} {A rise b 2.2e-15}} [list [dict create capacitance 2.1e-15] [dict create capacitance 1.95e-15]]
    }

    test verify-pins-1 {the written value, the largest direct value and the side state of largest error, in both orders} -body {
        lassign [pin_cases] predicted results
        set out {}
        foreach order {{0 1} {1 0}} {
            set figures [dict get [verify::pin_figures [lmap i $order {lindex $predicted $i}] [lmap i $order {lindex $results $i}]] A rise]
            lappend out [format "%.2f %.2f %+.1f %.2f %.2f %+.1f" [expr {1e15 * [dict get $figures predicted]}] [expr {1e15 * [dict get $figures direct]}] \
                [expr {100.0 * [dict get $figures written]}] [expr {1e15 * [dict get $figures state_predicted]}] \
                [expr {1e15 * [dict get $figures state_direct]}] [expr {100.0 * [dict get $figures worst]}]]
        }
        set out
    } -result {{2.20 2.10 +4.8 2.20 1.95 +12.8} {2.20 2.10 +4.8 2.20 1.95 +12.8}}

    test verify-pins-2 {a failed direct run marks its pin and edge failed} -body {
        lassign [pin_cases] predicted results
        dict get [verify::pin_figures $predicted [list [lindex $results 0] {failed "no convergence"}]] A rise failed
    } -result {direct run failed: no convergence}

    test verify-pins-3 {a garbled or missing direct value fails} -body {
        lassign [pin_cases] predicted results
        set out {}
        foreach bad [list [dict create capacitance abc] [dict create capacitance 0.0] [dict create other 1]] {
            lappend out [catch {verify::pin_figures $predicted [list [lindex $results 0] $bad]}]
        }
        lappend out [catch {verify::pin_figures $predicted [lrange $results 0 0]} message] $message
    } -result {1 1 1 1 {pin capacitance: 2 predicted values against 1 direct results}}

    file delete -force $scratch
}

cleanupTests
