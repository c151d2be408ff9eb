# Diagnosis tests of group edges left out of the library

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util pool deck netlist acm lm logic liberty predict calibrate trust verify devfit report flow

namespace eval ::diagnosetest {
    namespace path ::blankfill
    variable scratch [file join $::root build tests diagnose-[pid]]
    variable corner tt_025C_1v80
    file delete -force $scratch
    pool::configure -build $scratch -jobs 1
    variable fits [lmap path [lsort [glob -directory [file join $::root tests cases fits_tt_025C_1v80] *.json]] {util::read_json $path}]
    variable library [dict create vdd 1.8 derate 1.0 lower 0.2 upper 0.8 input 0.5 output 0.5]

    # Crossing times of every net in ps, three decimals, or the words the report uses
    proc timed {figures} {
        set result {}
        dict for {net values} $figures {
            if {![dict get $values swing]} {
                lappend result $net {no swing}
                continue
            }
            lappend result $net [lmap time [dict get $values times] {
                if {$time eq ""} {
                    set time "not crossed"
                } else {
                    format %.3f [expr {1e12 * $time}]
                }
            }]
        }
        return $result
    }

    # Seconds of values in ps, empty values kept
    proc ps {values} {
        lmap value $values {
            if {$value eq ""} {
                set value
            } else {
                expr {1e-12 * $value}
            }
        }
    }

    # Message of a call that must fail
    proc refused {script} {
        if {![catch {uplevel 1 $script} message]} {
            error "the call succeeded: $script"
        }
        puts "    refused: $message"
        return $message
    }

    # Group edge of a cell's output edge, with the committed fits
    proc edge_of {name edge} {
        variable corner
        variable fits
        variable scratch
        lassign [flow::prepare $name $corner $fits $scratch] context works
        foreach work $works {
            if {[dict get $work edge] eq $edge} {
                return [list $context $work]
            }
        }
        error "$name has no $edge group edge"
    }

    # Crossings of constructed waveforms

    test diagnose-crossings-1 {a rising net, a falling net with a kick past its start and a net that moves and returns, against hand-computed times} -body {
        set times [ps {0 1 2 3 4}]
        set waves [dict create \
            up {0.0 0.0 0.9 1.8 1.8} \
            down {1.8 2.0 1.2 0.0 0.0} \
            back {0.5 1.2 0.9 0.52 0.5}]
        set figures [verify::crossings $times $waves 1.8]
        dict for {net values} $figures {
            puts "    $net: initial [dict get $values initial] V, final [dict get $values final] V, times [dict get [timed [dict create $net $values]] $net]"
        }
        timed $figures
    } -result {up {1.400 2.000 2.600} down {1.700 2.250 2.700} back {no swing}}

    test diagnose-crossings-2 {the 5 % swing floor of 90 mV at 1.8 V: 89.9 mV is no swing and 90.1 mV is timed, rising and falling} -body {
        set times [ps {0 10}]
        set waves [dict create rise_below {0.0 0.0899} rise_above {0.0 0.0901} fall_below {1.8 1.7101} fall_above {1.8 1.7099}]
        set result [timed [verify::crossings $times $waves 1.8]]
        puts "    $result"
        set result
    } -result {rise_below {no swing} rise_above {2.000 5.000 8.000} fall_below {no swing} fall_above {2.000 5.000 8.000}}

    test diagnose-crossings-3 {a level beyond the swing is not crossed without an overshoot and is with one} -body {
        set times [ps {0 1 2 3}]
        set waves [dict create plain {0.0 0.9 1.8 1.8} overshoot {0.0 1.2 2.4 1.8}]
        set result [timed [verify::crossings $times $waves 1.8 {0.5 1.1}]]
        puts "    $result"
        set result
    } -result {plain {1.000 {not crossed}} overshoot {0.750 1.650}}

    test diagnose-crossings-5 {a swing set elsewhere times both runs at the same voltages, and an unreached level is not crossed} -body {
        set times [ps {0 1 2 3 4}]
        set waves [dict create short {0.0 0.6 1.2 1.5 1.6} falling {1.8 1.8 0.9 0.0 0.0}]
        set ends [dict create short {0.0 1.8} falling {1.8 0.0}]
        set result [timed [verify::crossings $times $waves 1.8 {0.2 0.5 0.8 0.95} $ends]]
        puts "    $result"
        set result
    } -result {short {0.600 1.500 2.800 {not crossed}} falling {1.400 2.000 2.600 2.900}}

    test diagnose-crossings-6 {a garbled swing fails, and a swing just under 5 % of vdd is no swing} -body {
        set times [ps {0 1 2}]
        list [refused {verify::crossings $times {y {0.0 0.9 1.8}} 1.8 {} {y {0.0}}}] \
            [refused {verify::crossings $times {y {0.0 0.9 1.8}} 1.8 {} {y {0.0 top}}}] \
            [timed [verify::crossings $times {y {0.0 0.9 1.8}} 1.8 {} {y {0.0 0.0899}}]]
    } -result {{the swing of net y is not {from to}: 0.0} {end of the swing of net y is not a number: 'top'} {y {no swing}}}

    test diagnose-crossings-4 {garbled, missing or short input fails with its reason} -body {
        set times [ps {0 1 2}]
        set messages {}
        lappend messages [refused {verify::crossings $times {y {0.0 1.8}} 1.8}]
        lappend messages [refused {verify::crossings $times {y {0.0 1.8 1.8 1.8}} 1.8}]
        lappend messages [refused {verify::crossings $times {y {0.0 high 1.8}} 1.8}]
        lappend messages [refused {verify::crossings {0 1e-12 late} {y {0.0 0.9 1.8}} 1.8}]
        lappend messages [refused {verify::crossings {} {y {}} 1.8}]
        lappend messages [refused {verify::crossings {0} {y {0.0}} 1.8}]
        lappend messages [refused {verify::crossings $times {} 1.8}]
        lappend messages [refused {verify::crossings $times {y {0.0 0.9 1.8} z} 1.8}]
        lappend messages [refused {verify::crossings {0 2e-12 1e-12} {y {0.0 0.9 1.8}} 1.8}]
        lappend messages [refused {verify::crossings $times {y {0.0 0.9 1.8}} 0.0}]
        lappend messages [refused {verify::crossings $times {y {0.0 0.9 1.8}} {}}]
        set messages
    } -result {{net y has 2 samples against 3 sample times} {net y has 4 samples against 3 sample times} {voltage of net y is not a number: 'high'} {sample time is not a number: 'late'} {a waveform needs at least two samples, got 0} {a waveform needs at least two samples, got 1} {a waveform needs at least one net} {nets of a waveform must be pairs of a net and its volts} {sample times must increase, but 1e-12 s follows 2e-12 s} {supply voltage 0.0 V is not positive} {supply voltage is not a number: ''}}

    # Sampled output against the measured delay

    test diagnose-check-1 {the sampled crossing passes 0.999 ps from the delay, earlier or later, and fails 1.001 ps away} -body {
        set passed [lmap sampled {10.999e-12 9.001e-12} {format %.3f [expr {1e12 * [verify::check_delay Y $sampled 10e-12]}]}]
        set failed [lmap sampled {11.001e-12 8.999e-12} {refused {verify::check_delay Y $sampled 10e-12}}]
        puts "    passed at $passed ps"
        list $passed $failed
    } -result {{0.999 -0.999} {{Y: the samples cross the threshold 11.001 ps after the input, but the deck measured a delay of 10.000 ps} {Y: the samples cross the threshold 8.999 ps after the input, but the deck measured a delay of 10.000 ps}}}

    test diagnose-check-2 {no crossing in the samples, or a garbled delay, fails} -body {
        list [refused {verify::check_delay Y {} 10e-12}] [refused {verify::check_delay Y 10e-12 {}}]
    } -result {{Y: the samples show no threshold crossing, so they can't be checked against the measured delay of 10.000 ps} {measured delay is not a number: ''}}

    # Worst calibration point

    test diagnose-residual-1 {the calibration point of largest residual and its figure, in both orders of the points} -body {
        set work [dict create name A-Y/negative/fall used {{0 0} {3 3}} residuals {delay {0.5 -1.2} slew {0.9 0.3}}]
        set forward [verify::largest_residual $work]
        dict set work used {{3 3} {0 0}}
        dict set work residuals {delay {-1.2 0.5} slew {0.3 0.9}}
        set backward [verify::largest_residual $work]
        dict set work residuals {delay {0.3 0.5} slew {-1.2 0.9}}
        set slew [verify::largest_residual $work]
        puts "    $forward; $backward; $slew"
        list $forward $backward $slew
    } -result {{{3 3} 1.2 delay} {{3 3} 1.2 delay} {{3 3} 1.2 slew}}

    test diagnose-residual-2 {residuals one short of the calibration points, or garbled, fail} -body {
        set work [dict create name A-Y/negative/fall used {{0 0} {3 3}} residuals {delay {0.5} slew {0.9 0.3}}]
        set messages [list [refused {verify::largest_residual $work}]]
        dict set work residuals {delay {0.5 x} slew {0.9 0.3}}
        lappend messages [refused {verify::largest_residual $work}]
        set messages
    } -result {{A-Y/negative/fall: 1 delay residuals for 2 calibration points} {delay residual is not a number: 'x'}}

    # Sampled points of the direct deck

    variable nand3 [netlist::read sky130hd sky130_fd_sc_hd__nand3_1]
    proc sampled_point {times} {
        return [dict create arc [dict create pin C output Y state {A 1 B 1} edge fall sense negative_unate] \
            transition 1e-10 load 5e-15 sample_nets {Y a_193_47#} sample_times $times]
    }

    test diagnose-deck-1 {a sampled point finds every net at every time shifted by the 20 ps lead, ports and internal nets} -body {
        variable nand3
        variable library
        lassign [verify::deck sampled $nand3 $library tt 25 1e-4 [list [sampled_point {0.0 1e-11 2.5e-10}]]] deck plan
        set finds [lsearch -all -inline -regexp [split [dict get $deck text] \n] {^meas tran n\d+s\d+_0 }]
        puts "    [join $finds "\n    "]"
        list $finds [lindex $plan 0 1]
    } -result {{{meas tran n0s0_0 FIND v(y) AT=2.000000e-11} {meas tran n0s1_0 FIND v(y) AT=3.000000e-11} {meas tran n0s2_0 FIND v(y) AT=2.700000e-10} {meas tran n1s0_0 FIND v(xdut.a_193_47#) AT=2.000000e-11} {meas tran n1s1_0 FIND v(xdut.a_193_47#) AT=3.000000e-11} {meas tran n1s2_0 FIND v(xdut.a_193_47#) AT=2.700000e-10}} {d tl th n0s0 n0s1 n0s2 n1s0 n1s1 n1s2}}

    test diagnose-deck-2 {a sample at the stop or before the transient, or without its nets or times, is refused} -body {
        variable nand3
        variable library
        set stop [verify::stop_time $library 1e-10 5e-15 1e-4]
        puts [format "    stop %.6e s" $stop]
        set before [expr {$stop - $::blankfill::verify::lead - 1e-13}]
        lassign [verify::deck sampled $nand3 $library tt 25 1e-4 [list [sampled_point [list $before]]]] deck
        set messages {}
        lappend messages [refused {verify::deck sampled $nand3 $library tt 25 1e-4 [list [sampled_point [list [expr {$stop - $::blankfill::verify::lead}]]]]}]
        lappend messages [refused {verify::deck sampled $nand3 $library tt 25 1e-4 [list [sampled_point {-2.1e-11}]]}]
        lappend messages [refused {verify::deck sampled $nand3 $library tt 25 1e-4 [list [dict remove [sampled_point {0.0}] sample_nets]]}]
        lappend messages [refused {verify::deck sampled $nand3 $library tt 25 1e-4 [list [dict remove [sampled_point {0.0}] sample_times]]}]
        lappend messages [refused {verify::deck sampled $nand3 $library tt 25 1e-4 [list [sampled_point {}]]}]
        lappend messages [refused {verify::deck sampled $nand3 $library tt 25 1e-4 [list [sampled_point {0.0 soon}]]}]
        list [llength [lsearch -all -regexp [split [dict get $deck text] \n] {^meas tran n\d+s0_0 }]] $messages
    } -result {2 {{sample time 1.166667e-09 s lies outside the transient, which runs from -2.000000e-11 s up to but not including 1.166667e-09 s of the ramp} {sample time -2.100000e-11 s lies outside the transient, which runs from -2.000000e-11 s up to but not including 1.166667e-09 s of the ramp} {a sampled point needs both sample_nets and sample_times, and sample_nets is missing} {a sampled point needs both sample_nets and sample_times, and sample_times is missing} {a sampled point needs at least one net and one time} {sample time is not a number: 'soon'}}}

    test diagnose-figures-1 {the samples of the second point of a deck come back by net in time order} -body {
        variable library
        set values [dict create d_1 1e-11 tl_1 2e-11 th_1 5e-11 n0s0_1 1.8 n0s1_1 0.9 n0s2_1 0.0 n1s0_1 1.2 n1s1_1 0.4 n1s2_1 0.1]
        set figures [verify::figures $values 1 $library {} [verify::sample_plan [sampled_point {0 1e-11 2e-11}]]]
        puts "    [dict get $figures samples]"
        dict get $figures samples
    } -result {Y {1.8 0.9 0.0} a_193_47# {1.2 0.4 0.1}}

    test diagnose-figures-2 {a sample missing from the pool's values fails} -body {
        variable library
        set values [dict create d_0 1e-11 tl_0 2e-11 th_0 5e-11 n0s0_0 1.8 n0s1_0 0.9 n1s0_0 1.2 n1s1_0 0.4 n1s2_0 0.1]
        refused {verify::figures $values 0 $library {} [verify::sample_plan [sampled_point {0 1e-11 2e-11}]]}
    } -result {key "n0s2_0" not known in dictionary}

    # Report rows

    proc net_figures {initial final swing times} {
        dict create initial $initial final $final swing $swing times [ps $times]
    }

    test diagnose-report-1 {rows give no swing, not crossed and the signed difference of largest size, larger first or last} -body {
        set diagnosis [dict create transition 1.5e-9 load 5e-16 kind slew source held-out states [list \
            [dict create state {A1 1 A2 0} slowest 1 delay 1e-11 sampled 1e-11 nets [dict create \
                Y [dict create predicted [net_figures 1.8 0.0 1 {10 20 30}] direct [net_figures 1.8 0.0 1 {9 21 33}]] \
                X [dict create predicted [net_figures 1.8 0.0 1 {10 20 30}] direct [net_figures 1.8 0.0 1 {7 21 29}]] \
                W [dict create predicted [net_figures 0.0 0.3 1 {5 {} {}}] direct [net_figures 0.0 0.05 0 {}]]]]]]
        set rows [report::diagnosis_rows sky130_fd_sc_hdll__a21oi_1 [dict create name B1-Y/negative/fall diagnosis $diagnosis]]
        puts "    [join $rows "\n    "]"
        lmap row $rows {lmap cell [lrange [split $row |] 5 end-1] {string trim $cell}}
    } -result {{{held-out slew} {A1 1 A2 0 (slowest)} Y 1.800 1.800 0.000 0.000 10.00 9.00 20.00 21.00 30.00 33.00 -3.00} {{held-out slew} {A1 1 A2 0 (slowest)} X 1.800 1.800 0.000 0.000 10.00 7.00 20.00 21.00 30.00 29.00 +3.00} {{held-out slew} {A1 1 A2 0 (slowest)} W 0.000 0.000 0.300 0.050 5.00 {no swing} {not crossed} {no swing} {not crossed} {no swing} none}}

    test diagnose-report-2 {a failed diagnosis is one row with its message, no diagnosis is none, and a result of an older version fails} -body {
        set failed [report::diagnosis_rows hd_inv_8 [dict create name A-Y/negative/fall diagnosis {failed {direct run failed: no convergence}}]]
        set none [report::diagnosis_rows hd_inv_8 [dict create name A-Y/negative/fall diagnosis {}]]
        puts "    $failed"
        list [llength [split [lindex $failed 0] |]] [lindex [split [lindex $failed 0] |] 3] $none \
            [refused {report::diagnosis_rows hd_inv_8 [dict create name A-Y/negative/fall]}]
    } -result {20 { direct run failed: no convergence } {} {hd_inv_8 A-Y/negative/fall: the result has no diagnosis, so it was written by an older version}}

    # Cells of a table row, trimmed
    proc cells {row} {
        lmap cell [lrange [split $row |] 1 end-1] {string trim $cell}
    }

    test diagnose-report-3 {the section has one row per state and net of each diagnosed group edge, with as many cells as the header, or a none row} -body {
        variable scratch
        set folder [file join $scratch report-3 tt_025C_1v80 cells]
        set state [dict create state {} slowest 1 delay 1e-11 sampled 1e-11 nets [dict create \
            Y [dict create predicted [net_figures 1.8 0.0 1 {10 20 30}] direct [net_figures 1.8 0.0 1 {11 22 33}]]]]
        set diagnosis [dict create transition 5.31329e-11 load 5e-16 kind delay source held-out states [list $state]]
        set result [dict create groups [list [dict create name A-Y/negative/rise diagnosis {}] \
            [dict create name A-Y/negative/fall diagnosis $diagnosis]]]
        util::write_file [file join $folder hd_inv_8 result.tcl] $result\n
        util::write_file [file join $folder hdll_inv_8 result.tcl] [dict create groups [list [dict create name A-Y/negative/rise diagnosis {}]]]\n
        set both [report::diagnosis_section [file join $scratch report-3] tt_025C_1v80 {hd_inv_8 hdll_inv_8}]
        set none [report::diagnosis_section [file join $scratch report-3] tt_025C_1v80 {hdll_inv_8}]
        puts "    [join [lrange $both 3 end] "\n    "]\n    [lindex $none end]"
        list [llength $both] [lmap row [lrange $both 3 end] {llength [cells $row]}] [lindex [cells [lindex $both end]] end] \
            [lindex [cells [lindex $none end]] 0] [llength [cells [lindex $none end]]]
    } -result {6 {18 18 18} -3.00 none 18}

    # Flow

    test diagnose-flow-1 {a failed direct run or prediction is kept as the diagnosis's failed message, any other error stops the cell} -setup {
        rename ::blankfill::verify::diagnose ::diagnosetest::real_diagnose
        proc ::blankfill::verify::diagnose {context work} {
            switch -- [dict get $work name] {
                direct {
                    return -code error -errorcode {BLANKFILL DIRECT} "direct: the direct run of the diagnosis failed: timestep too small"
                }
                predicted {
                    error "prediction of sky130_fd_sc_hd__mux2_1 failed: Newton did not converge"
                }
            }
            error "can't read \"figures\": no such variable"
        }
    } -body {
        set kept [flow::diagnosis {} {name direct}]
        set predicted [flow::diagnosis {} {name predicted}]
        set stopped [refused {flow::diagnosis {} {name other}}]
        puts "    kept $kept\n    kept $predicted"
        list $kept $predicted $stopped
    } -cleanup {
        rename ::blankfill::verify::diagnose {}
        rename ::diagnosetest::real_diagnose ::blankfill::verify::diagnose
    } -result {{failed {direct: the direct run of the diagnosis failed: timestep too small}} {failed {predicted: prediction of sky130_fd_sc_hd__mux2_1 failed: Newton did not converge}} {can't read "figures": no such variable}}

    test diagnose-flow-3 {only the group edges with misses of their own are diagnosed, in both orders, and a count mismatch fails} -setup {
        rename ::blankfill::verify::diagnose ::diagnosetest::real_diagnose
        proc ::blankfill::verify::diagnose {context work} {
            return [dict create diagnosed [dict get $work name]]
        }
    } -body {
        set grid [dict create transitions {1e-11 1e-10} loads {1e-15 1e-14}]
        set work [dict create name A-Y/negative/rise group {pin A output Y sense negative_unate} edge rise]
        set missing [flow::failed_group $work $grid "the prediction failed"]
        dict set work name A-Y/negative/fall
        dict set work edge fall
        set clean [dict remove [flow::failed_group $work $grid "none"] failure]
        dict set clean verification interpolation {transition 3e-11 load 3e-15 error 0.2}
        set works [list [dict create name A-Y/negative/rise] [dict create name A-Y/negative/fall]]
        set forward [lmap group [flow::diagnose_groups {} [list $missing $clean] $works] {dict get $group diagnosis}]
        set backward [lmap group [flow::diagnose_groups {} [list $clean $missing] [lreverse $works]] {dict get $group diagnosis}]
        puts "    $forward; $backward"
        list $forward $backward [refused {flow::diagnose_groups {} [list $clean] $works}]
    } -cleanup {
        rename ::blankfill::verify::diagnose {}
        rename ::diagnosetest::real_diagnose ::blankfill::verify::diagnose
    } -result {{{diagnosed A-Y/negative/rise} {}} {{} {diagnosed A-Y/negative/rise}} {1 groups against 2 work items}}

    test diagnose-flow-2 {a group that failed whole carries an empty diagnosis} -body {
        set work [dict create name A-Y/negative/rise group {pin A output Y sense negative_unate} edge rise]
        dict get [flow::failed_group $work [dict create transitions {1e-11} loads {1e-15}] "the prediction failed"] diagnosis
    } -result {}

    # Predictor trace

    test diagnose-trace-1 {hd inv_8 fall: trace 1 adds only the trace to a settled prediction, from the DC start to a settled output} -body {
        lassign [edge_of sky130_fd_sc_hd__inv_8 fall] context work
        set circuit [lindex [dict get $work circuits] 0]
        set params {kappa 1.0 dV 0.0 Cp 0.0}
        # empty the DC store before each, so that both count the same evaluations
        predict::reset
        set plain [predict::point $circuit {transition 5.31329e-11 load 5e-16 settle 1} $params [dict get $circuit guess]]
        predict::reset
        set traced [predict::point $circuit {transition 5.31329e-11 load 5e-16 settle 0 trace 1} $params [dict get $circuit guess]]
        set rows [dict get $traced trace]
        set times [lmap row $rows {lindex $row 0}]
        set increasing [expr {[lsort -real -unique $times] eq $times}]
        set start [predict::settle $circuit [dict merge $params {load 5e-16}] 0.0 [dict get $circuit guess]]
        puts [format "    %d rows over %.2f ps, output %.4f V to %.4f V, delay %.3f ps with and without the trace" [llength $rows] \
            [expr {1e12 * [lindex $times end]}] [lindex $rows 0 1] [lindex $rows end 1] [expr {1e12 * [dict get $traced delay]}]]
        list [expr {[dict remove $traced trace] eq $plain}] [lindex $rows 0] [list 0.0 {*}[lindex $start 0]] $increasing \
            [expr {[lindex $rows end 1] < 0.02 * 1.8}] [llength [lindex $rows 0]]
    } -match glob -result {1 {0.0 *} {0.0 *} 1 1 2}

    # One group edge end to end

    test diagnose-inv8-1 {hd inv_8 fall at 0.05313 ns and 0.5 fF: the sampled direct output crosses 50 % within 1 ps of the measured delay and within 5 ps of the prediction} -body {
        lassign [edge_of sky130_fd_sc_hd__inv_8 fall] context work
        set transition [lsearch -inline -exact -real [dict get $context grid transitions] 5.31329e-11]
        dict set work params {1.0 0.0 0.0}
        dict set work verification [dict create worst [dict create tolerance 1.5 kind delay transition $transition load 5e-16]]
        set diagnosis [verify::diagnose $context $work]
        set state [lindex [dict get $diagnosis states] 0]
        set output [dict get $state nets Y]
        set predicted [lindex [dict get $output predicted times] 1]
        set direct [lindex [dict get $output direct times] 1]
        puts [format "    %d side state, Y from %.3f to %.3f V predicted, %.3f to %.3f V direct" [llength [dict get $diagnosis states]] \
            [dict get $output predicted initial] [dict get $output predicted final] [dict get $output direct initial] [dict get $output direct final]]
        puts "    20/50/80 % predicted [lmap time [dict get $output predicted times] {format %.2f [expr {1e12 * $time}]}] ps, direct [lmap time [dict get $output direct times] {format %.2f [expr {1e12 * $time}]}] ps"
        puts [format "    direct 50 %% from the samples %.3f ps, measured delay %.3f ps, predicted 50 %% %.3f ps" \
            [expr {1e12 * $direct}] [expr {1e12 * [dict get $state delay]}] [expr {1e12 * $predicted}]]
        list [dict get $diagnosis source] [dict get $diagnosis kind] [dict keys [dict get $state nets]] \
            [expr {abs($direct - [dict get $state delay]) <= 1e-12}] [expr {abs($predicted - $direct) <= 5e-12}]
    } -result {held-out delay Y 1 1}

    test diagnose-inv8-2 {hd inv_8 fall with no held-out point takes the calibration point of largest residual} -body {
        lassign [edge_of sky130_fd_sc_hd__inv_8 fall] context work
        dict set work params {1.0 0.0 0.0}
        dict set work verification [dict create worst [dict create tolerance 0.0]]
        dict set work used {{2 0} {0 0}}
        dict set work residuals {delay {0.2 -0.9} slew {0.7 0.1}}
        set diagnosis [verify::diagnose $context $work]
        set state [lindex [dict get $diagnosis states] 0]
        puts [format "    %.4g ns, %.4g pF, %s %s, sampled 50 %% %.3f ps against a delay of %.3f ps" \
            [expr {1e9 * [dict get $diagnosis transition]}] [expr {1e12 * [dict get $diagnosis load]}] \
            [dict get $diagnosis source] [dict get $diagnosis kind] [expr {1e12 * [dict get $state sampled]}] [expr {1e12 * [dict get $state delay]}]]
        list [format %.4g [expr {1e9 * [dict get $diagnosis transition]}]] [dict get $diagnosis load] [dict get $diagnosis source] [dict get $diagnosis kind]
    } -result {0.01 5e-16 calibration delay}

    file delete -force $scratch
}

cleanupTests
