# Twin grid, twin sample and twin report tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util pool deck netlist acm lm logic liberty predict calibrate trust verify devfit report svg twin flow

namespace eval ::twintest {
    namespace path ::blankfill
    variable scratch [file join $::root build tests twin-[pid]]
    variable corner tt_025C_1v80
    file delete -force $scratch
    pool::configure -build $scratch
    variable fits [lmap path [lsort [glob -directory [file join $::root tests cases fits_tt_025C_1v80] *.json]] {util::read_json $path}]
    variable hd [flow::library sky130hd $corner]
    variable hdll [flow::library sky130hdll $corner]

    # library of constructed thresholds and derate
    proc library {derate {lower 0.2} {upper 0.8}} {
        dict create kit nokit derate $derate lower $lower upper $upper vdd 1.8
    }

    # group edge of a pin and output edge, at kappa 1, dV 0 and Cp 0 with zero residual surfaces
    proc bare {works pin edge} {
        foreach work $works {
            if {[dict get $work group pin] eq $pin && [dict get $work edge] eq $edge} {
                set xy {{0 0} {1 0} {0 1} {1 1} {0.5 0.5}}
                dict set work params {1.0 0.0 0.0}
                dict set work calibration {}
                dict set work surface_delay [calibrate::tps_fit $xy {0 0 0 0 0}]
                dict set work surface_slew [calibrate::tps_fit $xy {0 0 0 0 0}]
                return $work
            }
        }
        error "no group edge $pin $edge"
    }

    # input source of a direct deck's first point, as {start end} of its ramp
    proc deck_ramp {library cell_name index} {
        set cell [netlist::read [dict get $library kit] $cell_name]
        set arc [lindex [logic::arcs $cell] 0]
        set point [dict create arc [logic::arc $arc [lindex [dict get $arc states] 0] rise] transition $index load 1e-15]
        lassign [verify::deck test $cell $library [dict get $library process] [dict get $library temp] 1e-3 [list $point]] built
        if {![regexp {alter @va\[pwl\] = \[ 0 \S+ (\S+) \S+ (\S+) } $built -> start end]} {
            error "no input ramp in the deck"
        }
        return [list $start $end]
    }

    # the waveform rules

    test twin-ramp-1 {a linear ramp written at derates 1.0 and 0.75 has the same 20 to 80 % time at hd index T and hdll index T / 0.75, in the direct decks and the predictor} -body {
        variable hd
        variable hdll
        set ramp 122.474e-12
        set hdll_index [twin::index $hdll $ramp]
        lassign [deck_ramp $hd sky130_fd_sc_hd__inv_8 $ramp] hd_start hd_end
        lassign [deck_ramp $hdll sky130_fd_sc_hdll__inv_8 $hdll_index] hdll_start hdll_end
        list [format %.6f [expr {$hdll_index / $ramp}]] \
            [format %.4f [expr {0.6 * ($hd_end - $hd_start) / $ramp}]] [format %.4f [expr {0.6 * ($hdll_end - $hdll_start) / $ramp}]] \
            [format %.6f [expr {[twin::ramp $hd $ramp] / $ramp}]] [format %.6f [expr {[twin::ramp $hdll $hdll_index] / $ramp}]] \
            [format %.6f [expr {0.6 * [lindex [predict::ramp $hdll $hdll_index] 1] / $ramp}]]
    } -result {1.333333 1.0000 1.0000 1.000000 1.000000 1.000000}

    test twin-ramp-2 {a ramp at equal index, or at the hd derate, is not the twin's ramp} -body {
        variable hd
        variable hdll
        set ramp 122.474e-12
        list [format %.4f [expr {[twin::ramp $hdll $ramp] / [twin::ramp $hd $ramp]}]] \
            [format %.4f [expr {[twin::ramp $hdll [twin::index $hd $ramp]] / $ramp}]]
    } -result {0.7500 0.7500}

    test twin-slew-1 {a slew that verify::figures writes at derate 0.75 converts to the direct run's 20 to 80 % time, so the twin ratio of one waveform is 1.00, and the hd derate misreads it} -body {
        variable hd
        variable hdll
        set values [dict create d_0 30e-12 tl_0 100e-12 th_0 148e-12]
        set hdll_slew [dict get [verify::figures $values 0 $hdll] slew]
        set hd_slew [dict get [verify::figures $values 0 $hd] slew]
        list [format %.2f [expr {1e12 * $hdll_slew}]] [format %.2f [expr {1e12 * [twin::slew_time $hdll $hdll_slew]}]] \
            [format %.2f [expr {[twin::slew_time $hdll $hdll_slew] / [twin::slew_time $hd $hd_slew]}]] \
            [format %.2f [expr {[twin::slew_time $hd $hdll_slew] / [twin::slew_time $hd $hd_slew]}]]
    } -result {64.00 48.00 1.00 1.33}

    test twin-slew-2 {a library that measures slews from 30 to 70 % has no exact 20 to 80 % time} -body {
        twin::slew_time [library 1.0 0.3 0.7] 40e-12
    } -returnCodes error -result {nokit measures slews from 30 to 70 %, so its output slews have no exact 20 to 80 % time}

    # the twin grid

    test twin-grid-1 {ramps stop at the longest hdll ramp and loads at the smaller max_capacitance, with values within 1e-5 taken as one} -body {
        set hd_grid [dict create transitions {10e-12 100e-12 1000e-12 1500e-12} loads {1e-15 4e-15 16e-15 64e-15} max_capacitance 64e-15]
        set hdll_grid [dict create transitions {10e-12 100e-12 1000e-12 1500e-12} loads {1.000005e-15 3e-15 9e-15 32.0003e-15 40e-15} max_capacitance 32e-15]
        set twin [twin::grid [list [library 1.0] $hd_grid] [list [library 0.75] $hdll_grid]]
        list [lmap value [dict get $twin ramps] {format %.4g [expr {1e12 * $value}]}] \
            [lmap value [dict get $twin loads] {format %.6g [expr {1e15 * $value}]}]
    } -result {{10 100 1000} {1 3 4 9 16 32.0003}}

    test twin-grid-2 {a load just past the smaller max_capacitance is left out, and a ramp just past the longest hdll ramp} -body {
        set hd_grid [dict create transitions {10e-12 100e-12 1000e-12 1125.02e-12} loads {1e-15 4e-15 16e-15} max_capacitance 16e-15]
        set hdll_grid [dict create transitions {10e-12 100e-12 1500e-12} loads {1e-15 3e-15 16.0002e-15} max_capacitance 16.0002e-15]
        set twin [twin::grid [list [library 1.0] $hd_grid] [list [library 0.75] $hdll_grid]]
        list [llength [dict get $twin ramps]] [lmap value [dict get $twin loads] {format %.6g [expr {1e15 * $value}]}]
    } -result {3 {1 3 4 16}}

    test twin-grid-3 {the inv_8 twin grid is 6 by 12, and none of its hdll points lies on the hdll kit grid} -body {
        variable corner
        variable hdll
        set twin [twin::pair_grid sky130_fd_sc_hdll__inv_8 $corner]
        set kit [flow::grid sky130hdll $corner sky130_fd_sc_hdll__inv_8]
        set on 0
        foreach ramp [dict get $twin ramps] {
            incr on [twin::on_axis [dict get $kit transitions] [twin::index $hdll $ramp]]
        }
        list [llength [dict get $twin ramps]] [llength [dict get $twin loads]] $on \
            [format %.4g [expr {1e12 * [lindex [dict get $twin ramps] end]}]]
    } -result {6 12 0 650.7}

    test twin-grid-4 {too few ramps for the sample fail} -body {
        set grid [dict create transitions {10e-12 2000e-12} loads {1e-15 2e-15 3e-15} max_capacitance 3e-15]
        twin::grid [list [library 1.0] $grid] [list [library 0.75] $grid]
    } -returnCodes error -result {the twin grid needs three ramps and three loads for its sample, got 1 and 3}

    test twin-sample-1 {the sample takes the first, middle and last index of an axis} -body {
        list [twin::sample_positions 6] [twin::sample_positions 12] [twin::sample_positions 7] [twin::sample_positions 3]
    } -result {{0 3 5} {0 6 11} {0 3 6} {0 1 2}}

    test twin-sample-2 {an axis of two values or a garbled count fails} -body {
        list [catch {twin::sample_positions 2} one] $one [catch {twin::sample_positions x} two] $two
    } -result {1 {a twin axis needs three values for its sample, got '2'} 1 {a twin axis needs three values for its sample, got 'x'}}

    test twin-pair-1 {a cell of neither kit has no twin} -body {
        twin::pair nokit__inv_8
    } -returnCodes error -result {nokit__inv_8 is no cell of sky130_fd_sc_hd or sky130_fd_sc_hdll, so it has no twin}

    # figures of the report

    test twin-spread-1 {least, median and greatest of unequal values, in two orders} -body {
        list [twin::spread {3.0 0.5 2.0 5.0 4.0 1.0}] [twin::spread {5.0 4.0 3.0 2.0 1.0 0.5}] [twin::spread {2.0 -1.0 7.0}]
    } -result {{0.5 2.5 5.0} {0.5 2.5 5.0} {-1.0 2.0 7.0}}

    test twin-spread-2 {no values or a garbled value fails} -body {
        list [catch {twin::spread {}} one] $one [catch {twin::spread {1.0 x}} two]
    } -result {1 {no values to take the least, median and greatest of} 1}

    test twin-ratio-1 {a delay ratio is taken only where both delays exceed 20 ps: 19.9 ps is left out and 20.1 ps kept, in either cell} -body {
        set first {19.9e-12 20.1e-12 30e-12 40e-12}
        set second {25e-12 25e-12 19.9e-12 20.1e-12}
        list [lmap value [twin::delay_ratios $first $second] {format %.4f $value}] \
            [lmap value [twin::delay_ratios $second $first] {format %.4f $value}]
    } -result {{1.2438 0.5025} {0.8040 1.9900}}

    test twin-ratio-2 {tables of unequal size fail} -body {
        twin::delay_ratios {30e-12 40e-12} {30e-12}
    } -returnCodes error -result {2 hd delays against 1 hdll delays}

    test twin-comparison-1 {differences, slew ratios and delay ratios of two constructed twin tables} -body {
        set first [dict create delays {{10e-12 30e-12} {50e-12 100e-12}} slew_times {{10e-12 20e-12} {40e-12 80e-12}}]
        set second [dict create delays {{12e-12 27e-12} {55e-12 90e-12}} slew_times {{11e-12 18e-12} {40e-12 100e-12}}]
        twin::comparison $first $second
    } -result {{-10.00 / -0.50 / +5.00} {0.900 / 1.050 / 1.250} {0.900 / 0.900 / 1.100 (3 of 4 points)}}

    test twin-histogram-1 {values fall in the bins between edges, on an inner edge in the bin above, and past the ends in the outer bins} -body {
        twin::histogram {-2.0 -1.0 -0.1 0.0 0.3 0.5 1.0 1.5 0.49} {-1.0 0.0 0.5 1.0}
    } -result {{{< -1.0} 1} {{-1.0 to 0.0} 2} {{0.0 to 0.5} 3} {{0.5 to 1.0} 2} {{> 1.0} 1}}

    test twin-histogram-2 {no values give empty bins, and garbled values or edges fail} -body {
        list [twin::histogram {} {0 1}] [catch {twin::histogram {1 x} {0 1}}] [catch {twin::histogram {1} {1 0}} message] $message \
            [catch {twin::histogram {1} {0}}]
    } -result {{{{< 0} 0} {{0 to 1} 0} {{> 1} 0}} 1 1 {bin edges must increase, got 1 before 0} 1}

    test twin-held-1 {held-out errors keep their sign in percent} -body {
        set group [dict create verification [dict create errors {{delay {0 1} 0.4} {slew {0 1} -0.2}} percent {2.0 1.0}]]
        twin::held_errors $group
    } -result {{0.4 -0.2} {2.0 -1.0}}

    # the twin check

    # result, twin values and written flags of a one-group cell with some sample errors
    proc checked {errors {written 1} {params {1.0 0.0 0.0}} {count 9}} {
        set result [dict create cell sky130_fd_sc_hd__inv_8 groups [list [dict create name A-Y/negative/rise params {1.0 0.0 0.0}]]]
        set sample {}
        for {set k 0} {$k < $count} {incr k} {
            set error [expr {$k < [llength $errors] ? [lindex $errors $k] : 0.0}]
            lappend sample [dict create i [expr {$k / 3}] j [expr {$k % 3}] delay_error $error slew_error 0.0]
        }
        set twin [dict create groups [list [dict create name A-Y/negative/rise params $params ramps {1e-11 2e-11 3e-11} \
            loads {1e-15 2e-15 3e-15} sample $sample]]]
        twin::check_cell $result $twin [dict create A-Y/negative/rise $written]
    }

    test twin-check-1 {a sample entry just past 1 tolerance unit fails, of either sign, and one just within passes} -body {
        list [llength [checked {1.001}]] [llength [checked {-1.001}]] [llength [checked {0.999 -0.999}]] [checked {0.2 1.001}]
    } -result {1 1 0 {{sky130_fd_sc_hd__inv_8 A-Y/negative/rise twin sample delay at 0.01 ns, 0.002 pF is 1.001 tolerance units from its direct run}}}

    test twin-check-2 {a group edge left out of the library is not judged by its sample} -body {
        checked {2.0} 0
    } -result {}

    test twin-check-3 {stale, short, failed, missing and garbled twin values fail} -body {
        set stale [checked {} 1 {1.1 0.0 0.0}]
        set short [checked {} 1 {1.0 0.0 0.0} 8]
        set result [dict create cell sky130_fd_sc_hd__inv_8 groups [list [dict create name A-Y/negative/rise params {1.0 0.0 0.0}]]]
        set missing [twin::check_cell $result [dict create groups {}] [dict create A-Y/negative/rise 1]]
        set failed [twin::check_cell $result [dict create groups [list [dict create name A-Y/negative/rise failure "the twin prediction failed: x"]]] \
            [dict create A-Y/negative/rise 1]]
        set unsimulated [twin::check_cell $result [dict create groups [list [dict create name A-Y/negative/rise params {1.0 0.0 0.0} \
            ramps {1e-11 2e-11} loads {1e-15 2e-15} sample [lrepeat 9 {i 0 j 0 failed {ngspice stopped}}]]]] [dict create A-Y/negative/rise 1]]
        set garbled [catch {checked {x}} message]
        list [llength $stale] [lindex $short 0] [lindex $missing 0] [lindex $failed 0] [llength $unsimulated] [lindex $unsimulated 0] $garbled $message
    } -result {1 {sky130_fd_sc_hd__inv_8 A-Y/negative/rise has 8 twin sample points, not 9} {sky130_fd_sc_hd__inv_8 A-Y/negative/rise is written but has no twin values} {sky130_fd_sc_hd__inv_8 A-Y/negative/rise is written but its twin values failed: the twin prediction failed: x} 9 {sky130_fd_sc_hd__inv_8 A-Y/negative/rise twin sample at 0.01 ns, 0.001 pF was not simulated: ngspice stopped} 1 {twin sample delay error is not a number: 'x'}}

    test twin-check-4 {a build without the cell's twin values fails} -body {
        variable scratch
        variable corner
        set folder [file join $scratch check $corner cells sky130_fd_sc_hd__inv_8]
        file mkdir $folder
        util::write_file [file join $folder result.tcl] [dict create cell sky130_fd_sc_hd__inv_8 groups {}]\n
        twin::check [file join $scratch check] $corner sky130_fd_sc_hd__inv_8
    } -match glob -result {{sky130_fd_sc_hd__inv_8 has no twin values in */check/tt_025C_1v80/twin/sky130_fd_sc_hd__inv_8.tcl}}

    # twin values against predictions and a second simulation

    test twin-entry-1 {every hdll twin value is a prediction at its own point, named by its side state, and none is interpolated} -body {
        variable corner
        variable fits
        variable hdll
        lassign [flow::works sky130_fd_sc_hdll__a21oi_1 $corner $fits] context works
        set work [bare $works B1 rise]
        set twin [dict create ramps {23.0506e-12 282.311e-12} loads {1.6768e-15 18.8597e-15}]
        set group [lindex [twin::predict [list $work] $twin] 0]
        set kit [flow::grid sky130hdll $corner sky130_fd_sc_hdll__a21oi_1]
        set checks {}
        foreach transition [dict get $group transitions] ramp [dict get $twin ramps] delays [dict get $group delays] sources [dict get $group sources] {
            lappend checks [twin::on_axis [dict get $kit transitions] $transition] [format %.6f [expr {$transition * 0.75 / $ramp}]]
            foreach load [dict get $twin loads] delay $delays source $sources {
                set circuits [dict get $work circuits]
                set own [dict get [predict::cached [lindex $circuits [dict get $source delay_state]] {1.0 0.0 0.0} $transition $load] delay]
                set slowest 1
                foreach state [dict get $source states] {
                    if {[dict get [predict::cached [lindex $circuits $state] {1.0 0.0 0.0} $transition $load] delay] > $own} {
                        set slowest 0
                    }
                }
                lappend checks [expr {$delay == $own && $delay == [dict get $source predicted_delay]}] $slowest
            }
        }
        set checks
    } -result {0 1.000000 1 1 1 1 0 1.000000 1 1 1 1}

    test twin-inv8-1 {an hdll inv_8 twin entry at the middle sample point agrees with its direct run, where a swapped edge or a derate off by 0.75 or by 2 does not} -body {
        variable corner
        variable fits
        variable hdll
        lassign [flow::works sky130_fd_sc_hdll__inv_8 $corner $fits] context works
        set twin [twin::pair_grid sky130_fd_sc_hdll__inv_8 $corner]
        set rise [bare $works A rise]
        set fall [bare $works A fall]
        set group [lindex [twin::sample $context [list $rise] [twin::predict [list $rise] $twin]] 0]
        set middle [lindex [dict get $group sample] 4]
        set i [dict get $middle i]
        set j [dict get $middle j]
        set ramp [lindex [dict get $twin ramps] $i]
        set load [lindex [dict get $twin loads] $j]
        set direct [dict get $middle delay]

        # the same point predicted wrongly
        set errors {}
        foreach work [list $rise $fall $rise $rise] index [list [twin::index $hdll $ramp] [twin::index $hdll $ramp] $ramp [expr {2.0 * [twin::index $hdll $ramp]}]] {
            set entry [twin::entry $work $index $load]
            lappend errors [format %.2f [calibrate::residual $direct [dict get $entry delay]]]
        }
        puts "    middle point $i $j at [format %.4g [expr {1e12 * $ramp}]] ps and [format %.4g [expr {1e15 * $load}]] fF: direct [format %.2f [expr {1e12 * $direct}]] ps, errors in tol of the twin entry, the other edge, the hd derate and twice the index: $errors"
        lassign $errors own edge derate twice
        list [expr {abs($own) <= 0.5}] [expr {abs($edge) > 2.0}] [expr {abs($derate) > 2.0}] [expr {abs($twice) > 2.0}] \
            [expr {abs([dict get $middle slew_error]) <= 0.5}]
    } -result {1 1 1 1 1}

    # the report

    test twin-report-1 {the report of a constructed pair links one chart of each kind for an arc written in both cells, and marks an arc left out} -body {
        variable scratch
        variable corner
        set build [file join $scratch report]
        set twin [twin::pair_grid sky130_fd_sc_hd__inv_8 $corner]
        set ramps [dict get $twin ramps]
        set loads [dict get $twin loads]
        foreach cell {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hdll__inv_8} scale {1.0 1.1} {
            set library [flow::library [flow::kit_of $cell] $corner]
            set groups {}
            set values {}
            foreach name {A-Y/negative/rise A-Y/negative/fall} {
                set delays [lmap ramp $ramps {lmap load $loads {expr {$scale * (5e-12 + 0.3 * $ramp + 2000.0 * $load)}}}]
                set sample {}
                foreach i [twin::sample_positions [llength $ramps]] {
                    foreach j [twin::sample_positions [llength $loads]] {
                        lappend sample [dict create i $i j $j calibration 0 delay [lindex $delays $i $j] slew [lindex $delays $i $j] \
                            slew_time [lindex $delays $i $j] delay_error 0.1 slew_error -0.1]
                    }
                }
                lappend values [dict create name $name params {1.0 0.0 0.0} transitions [lmap ramp $ramps {twin::index $library $ramp}] \
                    loads $loads ramps $ramps delays $delays slews $delays slew_times $delays sample $sample]
                lappend groups [dict create name $name pin A output Y sense negative_unate edge [lindex [split $name /] end] \
                    verification [dict create errors {{delay {0 1} 0.3} {slew {0 1} -1.2}} percent {1.5 6.0} failed {} calibration {} interpolation {transition 1e-11 load 1e-15 error 0.2} \
                        worst [dict create tolerance 1.2 kind slew written 20e-12 direct 19e-12 transition 1e-11 load 1e-15]] \
                    trust [dict create model_miss 0 reasons {}] index_1 {} index_2 {} short 0 stalled 0]
            }
            util::write_file [file join $build $corner twin $cell.tcl] [dict create cell $cell run "test run" ramps $ramps loads $loads groups $values]\n
            util::write_file [file join $build $corner cells $cell result.tcl] [dict create cell $cell groups $groups]\n
        }

        # stand in for the library writer's verdict
        rename ::blankfill::report::written ::twintest::written_saved
        proc ::blankfill::report::written {result} {
            dict create A-Y/negative/rise 1 A-Y/negative/fall [expr {[dict get $result cell] eq "sky130_fd_sc_hd__inv_8"}]
        }
        try {
            set path [lindex [twin::report $build $corner {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hdll__inv_8}] 0]
        } finally {
            rename ::blankfill::report::written {}
            rename ::twintest::written_saved ::blankfill::report::written
        }
        set text [util::read_file $path]
        set charts [lsort [lmap file [glob -directory [file dirname $path] *.svg] {file tail $file}]]
        list [file tail $path] [regexp -all {\]\(inv_8-A-Y_negative_rise-(delay|slew|errors)\.svg\)} $text] \
            [regexp {\| A-Y/negative/fall \| written \| not written \(worst held-out error 1.20 tol\) \| \+0\.90 / } $text] \
            [regexp {\| A-Y/negative/rise \| written \| written \| [^|]+ \| 1\.100 / 1\.100 / 1\.100 \| 1\.100 / 1\.100 / 1\.100 \([0-9]+ of 72 points\) \| 0\.10 \| 0\.10 \|} $text] \
            [regexp {The hdll arc is not written \(worst held-out error 1.20 tol\), because worst held-out slew error 1.20 tolerance units} $text] \
            [llength $charts]
    } -result {inv_8.md 3 1 1 1 6}
}

cleanupTests
