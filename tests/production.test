# Production accounting tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util netlist logic calibrate predict liberty verify report flow

namespace eval ::productiontest {
    namespace path ::blankfill
    variable scratch [file join $::root build tests production-[pid]]
    file mkdir $scratch

    # Table axes of 4 by 3 entries, kit grid and one added transition (2e-10 at index 1)
    variable axis_t {1e-10 2e-10 5e-10 1e-09}
    variable axis_c {1e-15 5e-15 2e-14}
    variable centre {1.5e-10 3e-15}

    # Entries of the constructed group edge: {i j} -> {error estimate categories states}
    # Six calibration points (five first-round ones, every state of two), two flagged
    # entries, two audit entries and two entries that no run simulates, (1 0) and (3 1).
    variable table {
        {0 0} {0.05 0.0 {calibration first} 2}
        {0 1} {0.3 0.6 audit 1}
        {0 2} {0.1 0.0 {calibration first} 2}
        {1 0} {0.45 0.7 {} 0}
        {1 1} {0.9 1.4 flagged 1}
        {1 2} {0.8 1.2 flagged 2}
        {2 0} {0.2 0.1 calibration 0}
        {2 1} {0.1 0.0 {calibration first} 2}
        {2 2} {0.2 0.4 audit 1}
        {3 0} {0.05 0.0 {calibration first} 2}
        {3 1} {0.62 0.5 {} 0}
        {3 2} {0.1 0.0 {calibration first} 2}
    }

    # Group edge as a full verification writes it into result.tcl
    #   model_miss  1 to make every entry a model-miss entry, first-round ones with two
    #               side states and the others with one
    #   errors      {i j} -> error in place of the table's
    proc group {edge {model_miss 0} {errors {}}} {
        variable axis_t
        variable axis_c
        variable centre
        variable table
        set estimates [lrepeat 4 [lrepeat 3 0.0]]
        set delays {}
        set slews {}
        foreach i [util::range 4] {
            lappend delays [lmap j [util::range 3] {expr {(20.0 + 10.0 * $i + 5.0 * $j) * 1e-12}}]
            lappend slews [lmap j [util::range 3] {expr {(30.0 + 10.0 * $i + 8.0 * $j) * 1e-12}}]
        }
        set held {}
        set calibration {}
        set points {}
        set direct {}
        set selection [dict create flagged {} miss {} first {} audit {} centre [list $centre]]
        set first_states {}
        set other_states {}
        set worst [dict create tolerance 0.0]
        dict for {key values} $table {
            lassign $key i j
            lassign $values error estimate categories states
            if {[dict exists $errors $key]} {
                set error [dict get $errors $key]
            }
            set pair [list [lindex $axis_t $i] [lindex $axis_c $j]]
            lset estimates $i $j $estimate
            lappend direct [list {*}$pair [lindex $delays $i $j] [lindex $slews $i $j]]
            if {"calibration" in $categories} {
                lappend calibration [list $i $j $error]
                lappend points $pair
            } else {
                lappend held [list $i $j $error $estimate]
                if {$error > [dict get $worst tolerance]} {
                    set worst [dict create tolerance $error kind delay written [lindex $delays $i $j] \
                        direct [lindex $delays $i $j] transition [lindex $pair 0] load [lindex $pair 1]]
                }
            }
            if {$model_miss} {
                lappend categories miss
                set states [expr {"first" in $categories ? 2 : 1}]
            }
            foreach part {flagged miss first audit} {
                if {$part in $categories} {
                    dict lappend selection $part $pair
                }
            }
            if {$states && "first" in $categories} {
                lappend first_states [list {*}$pair $states]
            } elseif {$states} {
                lappend other_states [list {*}$pair $states]
            }
        }
        lappend other_states [list {*}$centre [expr {$model_miss ? 1 : 2}]]
        set trust [calibrate::trust [expr {$model_miss ? 1.6 : 1.0}] 0.0 0.5 2]
        return [dict create name A-Y/negative/$edge pin A output Y sense negative_unate edge $edge short 0 stalled 0 \
            used {} trust $trust index_1 $axis_t index_2 $axis_c delays $delays slews $slews estimates $estimates \
            calibration_runs [dict create unit sky130_fd_sc_hd__inv_8-A rounds [expr {$model_miss ? 6 : 4}] unit_rounds 6 \
                transients [expr {$model_miss ? 10 : 12}] points $points] \
            verification [dict create mode all escalated {} points [llength $held] failed {} worst $worst \
                interpolation [dict create transition [lindex $centre 0] load [lindex $centre 1] error 0.2] \
                held $held calibration $calibration direct $direct transients 24 kit_transients 18 added_transients 6 \
                selection $selection selection_states [concat $first_states $other_states]]]
    }

    # The same group edge as a flagged run writes it, having simulated the selected entries
    proc flagged_group {edge} {
        set group [group $edge]
        set selected [concat {*}[lmap part {flagged miss first audit} {dict get $group verification selection $part}]]
        set verification [dict get $group verification]
        dict set verification mode flagged
        dict set verification direct [lmap item [dict get $verification direct] {
            expr {[lrange $item 0 1] in $selected ? $item : [continue]}
        }]
        dict set verification transients 17
        dict set verification decks 1
        dict set group verification $verification
        return $group
    }

    # Plain data of a group edge with some entries replaced
    proc edge {group {entries {}}} {
        set data [report::production_data sky130_fd_sc_hd__inv_8 $group]
        dict for {key entry} $entries {
            set position [lsearch -index 0 -all [dict get $data entries] [lindex $key 0]]
            foreach at $position {
                if {[lindex [dict get $data entries] $at 1] == [lindex $key 1]} {
                    dict set data entries [lreplace [dict get $data entries] $at $at $entry]
                }
            }
        }
        return $data
    }

    # Figures of interest, in a fixed order
    proc summary {figures} {
        list [dict get $figures entries] [dict get $figures unchecked] [dict get $figures largest] \
            [dict get $figures calibration_transients] [dict get $figures verification_transients] \
            [dict get $figures transients] [dict get $figures verification_decks] [llength [dict get $figures escalated]]
    }

    # Counting of one group edge

    test production-edge-1 {flagged, audit and first-round entries count as a hand count does} -body {
        set figures [report::production_edge [edge [group fall]] 400]
        puts "    [summary $figures]"
        summary $figures
    } -result {12 2 0.62 12 17 29 1 0}

    test production-edge-2 {an audit entry above its estimate sends the edge to full verification and leaves nothing unchecked} -body {
        set figures [report::production_edge [edge [group fall 0 {{2 2} 0.45}]] 400]
        puts "    [summary $figures], escalated by [dict get $figures escalated]"
        list {*}[summary $figures] [dict get $figures escalated]
    } -result {12 0 {} 12 41 53 3 1 {{2 2 0.45 0.4}}}

    test production-edge-3 {with decks of 8 points the escalated edge needs 3, 3 and 1 decks} -body {
        dict get [report::production_edge [edge [group fall 0 {{2 2} 0.45}]] 8] verification_decks
    } -result 7

    test production-edge-4 {a model miss simulates every entry and writes none} -body {
        set figures [report::production_edge [edge [group fall 1]] 400]
        puts "    [summary $figures]"
        summary $figures
    } -result {0 0 {} 10 18 28 1 0}

    test production-edge-5 {an audit entry equal to its estimate keeps flagged mode} -body {
        summary [report::production_edge [edge [group fall 0 {{2 2} 0.4}]] 400]
    } -result {12 2 0.62 12 17 29 1 0}

    test production-largest-1 {the largest error of the unchecked entries is found in both orders} -body {
        set out {}
        foreach order {{0.3 0.7} {0.7 0.3}} {
            lassign $order first second
            set data [edge [group fall] [dict create {1 0} [list 1 0 {} $first 0.7 0] {3 1} [list 3 1 {} $second 0.8 0]]]
            lappend out [dict get [report::production_edge $data 400] largest]
        }
        set out
    } -result {0.7 0.7}

    test production-largest-2 {the total keeps the larger of two edges' largest errors in both orders} -body {
        set low [report::production_edge [edge [group fall] [dict create {3 1} {3 1 {} 0.3 0.5 0}]] 400]
        set high [report::production_edge [edge [group fall] [dict create {3 1} {3 1 {} 0.7 0.5 0}]] 400]
        list [dict get [report::production_total [list $low $high]] largest] [dict get [report::production_total [list $high $low]] largest]
    } -result {0.7 0.7}

    test production-silent-1 {an unchecked entry of 1.01 units is a silent miss, one of 0.99 is not} -body {
        set out {}
        foreach error {1.01 0.99} {
            set figures [report::production_edge [edge [group fall] [dict create {3 1} [list 3 1 {} $error 0.9 0]]] 400]
            puts "    error $error: silent [dict get $figures silent]"
            lappend out [dict get $figures silent]
        }
        set out
    } -result {{{3 1 1.01 0.9}} {}}

    test production-unmeasured-1 {an unchecked entry the full run could not simulate counts as not measured, not as zero} -body {
        set figures [report::production_edge [edge [group fall] [dict create {3 1} {3 1 {} {} 0.5 0}]] 400]
        list [dict get $figures unchecked] [dict get $figures unmeasured] [dict get $figures largest]
    } -result {2 1 0.45}

    test production-unmeasured-2 {an audit entry the full run could not simulate leaves the escalation open and says so} -body {
        set figures [report::production_edge [edge [group fall] [dict create {2 2} {2 2 audit {} 0.4 1}]] 400]
        list [dict get $figures undecided] [dict get $figures escalated] [report::escalation $figures]
    } -result {{{2 2}} {} {not known, 1 audit entries not measured}}

    # Totals

    test production-total-1 {two edges of one unit count its six calibration rounds once} -body {
        set total [report::production_total [list [report::production_edge [edge [group fall]] 400] \
            [report::production_edge [edge [group rise 1]] 400]]]
        puts "    [dict get $total transients] transients, [dict get $total decks] model loads over [dict get $total entries] entries"
        list [dict get $total entries] [dict get $total unchecked] [dict get $total transients] [dict get $total calibration_decks] \
            [dict get $total verification_decks] [dict get $total decks] [format %.3f [dict get $total transients_per_entry]]
    } -result {12 2 57 6 2 8 4.750}

    test production-total-2 {a unit with two different round counts fails} -body {
        set other [report::production_edge [edge [group rise 1]] 400]
        dict set other unit_rounds 7
        report::production_total [list [report::production_edge [edge [group fall]] 400] $other]
    } -returnCodes error -result {unit sky130_fd_sc_hd__inv_8-A shows 6 calibration rounds on one group edge and 7 on another}

    test production-total-3 {0.350 transients per entry meets the target, 0.351 misses it} -body {
        set out {}
        foreach transients {350 351} {
            set figures [dict create unit u unit_rounds 0 entries 1000 unchecked 0 largest {} unmeasured 0 silent {} escalated {} undecided {} \
                calibration_transients $transients verification_transients 0 verification_decks 0]
            set total [report::production_total [list $figures]]
            lappend out [format %.3f [dict get $total transients_per_entry]] [dict get $total met]
        }
        set out
    } -result {0.350 1 0.351 0}

    # Missing and garbled input

    test production-garbled-1 {a group without its verification fails} -body {
        report::production_data sky130_fd_sc_hd__inv_8 [dict remove [group fall] verification]
    } -returnCodes error -result {sky130_fd_sc_hd__inv_8 A-Y/negative/fall has no verification, so it was written by an older version or is garbled}

    test production-garbled-2 {a held-out entry of three fields fails} -body {
        set group [group fall]
        dict set group verification held [linsert [dict get $group verification held] 1 {0 1 0.5}]
        report::production_data sky130_fd_sc_hd__inv_8 $group
    } -returnCodes error -result {sky130_fd_sc_hd__inv_8 A-Y/negative/fall: held-out entry is not {i j error estimate}: '0 1 0.5'}

    test production-garbled-3 {a group without the counts of its calibration fails} -body {
        report::production_data sky130_fd_sc_hd__inv_8 [dict remove [group fall] calibration_runs]
    } -returnCodes error -result {sky130_fd_sc_hd__inv_8 A-Y/negative/fall has no calibration_runs, so it was written by an older version or is garbled}

    test production-garbled-4 {a group from a flagged run can't be counted as a full verification} -body {
        report::production_data sky130_fd_sc_hd__inv_8 [flagged_group fall]
    } -returnCodes error -result {sky130_fd_sc_hd__inv_8 A-Y/negative/fall has no full verification (--verify all), so a flagged run's share can't be counted from it}

    test production-garbled-5 {an entry above 1 that is neither flagged nor a calibration point fails} -body {
        report::production_edge [edge [group fall] [dict create {3 1} {3 1 {} 0.3 1.2 0}]] 400
    } -returnCodes error -result {A-Y/negative/fall: entry {3 1} has an estimate of 1.2, above 1, but is neither flagged nor a calibration point}

    test production-garbled-6 {a selected pair off the table fails, naming it} -body {
        set group [group fall]
        dict set group verification selection audit {{3e-10 5e-15}}
        report::production_data sky130_fd_sc_hd__inv_8 $group
    } -returnCodes error -result {sky130_fd_sc_hd__inv_8 A-Y/negative/fall: the audit entry at 0.3 ns, 0.005 pF is no entry of the table}

    test production-garbled-7 {an entry of five fields and an error that is not a number fail} -body {
        set out {}
        foreach entry {{3 1 {} 0.3 0.5} {3 1 {} large 0.5 0}} {
            catch {report::production_edge [edge [group fall] [dict create {3 1} $entry]] 400} message
            lappend out $message
        }
        set out
    } -result {{A-Y/negative/fall: entry is not {i j categories error estimate states}: '3 1 {} 0.3 0.5'} {error of entry {3 1} of A-Y/negative/fall is not a number: 'large'}}

    # Calibration counts

    test production-calibration-1 {a group edge's calibration transients and rounds are the tally's growth over its unit's rounds} -body {
        set key [verify::edge_key A Y negative_unate fall]
        set other [verify::edge_key B Y negative_unate fall]
        set before [dict create batches 3 edges [dict create $other {transients 20 batches 3}]]
        set after [dict create batches 7 edges [dict create $other {transients 26 batches 5} $key {transients 9 batches 4}]]
        set context [dict create unit sky130_fd_sc_hd__nand3_1-A grid [dict create transitions {1e-11 1e-10} loads {1e-15 1e-14}]]
        set work [dict create group {pin A output Y sense negative_unate} edge fall used {{0 0} {1 1}}]
        flow::calibration_runs $context $work $before $after
    } -result {unit sky130_fd_sc_hd__nand3_1-A rounds 4 unit_rounds 4 transients 9 points {{1e-11 1e-15} {1e-10 1e-14}}}

    # Selection kept by the full verification

    # Group edge of two side states on a 7 x 7 kit grid with one added value on each axis
    # (at index 3), calibrated at the nine audit positions, for verify::run
    proc work {} {
        set kit_t {1e-11 3e-11 1e-10 3e-10 6e-10 1e-09 1.5e-09}
        set kit_c {5e-16 1e-15 2e-15 5e-15 1e-14 2e-14 5e-14}
        set axis_t {1e-11 3e-11 1e-10 2e-10 3e-10 6e-10 1e-09 1.5e-09}
        set axis_c {5e-16 1e-15 2e-15 3e-15 5e-15 1e-14 2e-14 5e-14}
        set delays {}
        set slews {}
        set estimates {}
        foreach i [util::range 8] {
            lappend delays [lmap j [util::range 8] {expr {(10.0 + $i + 0.5 * $j) * 1e-12}}]
            lappend slews [lmap j [util::range 8] {expr {(20.0 + $i + $j) * 1e-12}}]
            lappend estimates [lrepeat 8 0.5]
        }
        foreach {key value} {{0 2} 1.2 {1 1} 1.5 {3 3} 2.0 {4 4} 3.0} {
            lset estimates {*}$key $value
        }
        set used {}
        foreach i {0 3 6} {
            foreach j {0 3 6} {
                lappend used [list $i $j]
            }
        }
        return [dict create name A-Y/negative/fall group {pin A output Y sense negative_unate} edge fall \
            states {{B 0} {B 1}} library [dict create process tt temp 25 vdd 1.8 derate 1.0 lower 0.2 upper 0.8] \
            grid [dict create transitions $kit_t loads $kit_c] axes [dict create index_1 $axis_t index_2 $axis_c short 0] \
            used $used trust [dict create model_miss 0] centre {1.5e-10 7e-15 4.2} \
            delays $delays slews $slews estimates $estimates]
    }

    # Both states tie below 0.3 ns, and the first alone is the slowest above
    # By this rule the flagged run sends 31 transients: 5 first-round pairs of 2 states,
    # 3 flagged and 8 more audit pairs (one audit pair is flagged too) of 19, and the
    # centre of 2. The full verification adds 49 kit pairs of 2 states and 15 added
    # entries and the centre of 28.
    proc ::blankfill::predict::table_origin {work} {
        return {1.0 0.0 0.0}
    }
    proc ::blankfill::predict::rank {work params transition load {among {}}} {
        return [expr {$transition < 3e-10 ? {0 {0 1} {1.0 1.0}} : {0 0 1.0}}]
    }

    # Written values in place of every direct transient
    variable sent {}
    proc ::blankfill::verify::simulate {name cell library corner temp on_current points {models ""} {uic 0}} {
        set work [::productiontest::work]
        lappend ::productiontest::sent [llength $points]
        return [lmap point $points {
            set pair [list [dict get $point transition] [dict get $point load]]
            dict create delay [::blankfill::calibrate::bilinear [dict get $work axes index_1] [dict get $work axes index_2] [dict get $work delays] {*}$pair] \
                slew [::blankfill::calibrate::bilinear [dict get $work axes index_1] [dict get $work axes index_2] [dict get $work slews] {*}$pair]
        }]
    }

    test production-selection-1 {the full run keeps the side states that the flagged run then simulates, pair by pair} -body {
        set context [dict create cell [dict create cell sky130_fd_sc_hd__inv_8] grid [dict get [work] grid] on_current 1e-4 \
            library [dict create process tt temp 25 vdd 1.8 derate 1.0 lower 0.2 upper 0.8]]
        set full [dict get [lindex [verify::run $context [list [work]] all] 0] verification]
        set kept [dict get $full selection_states]
        set sum 0
        foreach item $kept {
            incr sum [lindex $item 2]
        }
        set sent {}
        set flagged [dict get [lindex [verify::run $context [list [work]] flagged] 0] verification]
        puts "    full run keeps [llength $kept] pairs of $sum transients, the flagged run sends $sent"
        list [llength $kept] $sum [dict get $flagged transients] $sent [expr {$kept eq [dict get $flagged selection_states]}] \
            [dict get $full kit_transients] [dict get $full added_transients]
    } -result {17 31 31 31 1 98 28}

    # Flagged run against the accounting

    test production-run-1 {the flagged run's own counts match the accounting of the full run} -body {
        set run [report::production_run sky130_fd_sc_hd__inv_8 [flagged_group fall]]
        puts "    flagged run: [dict get $run unchecked] unchecked, [dict get $run transients] transients"
        lassign [report::production_compare \
            [list [list sky130_fd_sc_hd__inv_8 A-Y/negative/fall [report::production_edge [edge [group fall]] 400] {t}]] \
            [list [list sky130_fd_sc_hd__inv_8 A-Y/negative/fall $run {t}]]] lines differences
        list [dict get $run unchecked] [dict get $run transients] $differences [lindex $lines 2]
    } -result {2 29 0 {| sky130_fd_sc_hd__inv_8 | A-Y/negative/fall | 2 / 2 | 29 / 29 | 5 / 5 | no / no | same | none |}}

    test production-run-2 {one more transient and a changed table are both reported, on the row and in the total} -body {
        set group [flagged_group fall]
        dict set group verification transients 18
        lassign [report::production_compare \
            [list [list sky130_fd_sc_hd__inv_8 A-Y/negative/fall [report::production_edge [edge [group fall]] 400] {t}]] \
            [list [list sky130_fd_sc_hd__inv_8 A-Y/negative/fall [report::production_run sky130_fd_sc_hd__inv_8 $group] {u}]]] lines differences
        foreach line $lines {
            puts "    $line"
        }
        list $differences [lindex $lines 2] [lindex $lines 3]
    } -result {3 {| sky130_fd_sc_hd__inv_8 | A-Y/negative/fall | 2 / 2 | 29 / 30 | 5 / 5 | no / no | differ | transients, tables |} {| total | 1 / 1 group edges | 2 / 2 | 29 / 30 | 7 / 7 | 0 / 0 | | transients |}}

    test production-run-3 {a group edge missing from the flagged run is reported} -body {
        lassign [report::production_compare \
            [list [list sky130_fd_sc_hd__inv_8 A-Y/negative/fall [report::production_edge [edge [group fall]] 400] {t}]] {}] lines differences
        list $differences [lindex $lines 2]
    } -result {4 {| sky130_fd_sc_hd__inv_8 | A-Y/negative/fall | | | | | | the flagged run has no such group edge |}}

    test production-run-4 {a group of the full run is refused as a flagged run's, and an escalated one leaves nothing unchecked} -body {
        catch {report::production_run sky130_fd_sc_hd__inv_8 [group fall]} message
        set group [group fall]
        dict set group verification escalated {{0.5 ns, 0.02 pF: error 0.45 above estimate 0.40}}
        dict set group verification transients 41
        dict set group verification decks 3
        set run [report::production_run sky130_fd_sc_hd__inv_8 $group]
        list $message [dict get $run unchecked] [dict get $run transients] [dict get $run verification_decks]
    } -result {{sky130_fd_sc_hd__inv_8 A-Y/negative/fall does not come from a flagged run (mode all, 0 audit entries above their estimates)} 0 53 3}

    # Report file

    # Result of hd inv_8 with both edges, as the full run writes it
    proc result {} {
        set pins {}
        foreach edge {rise fall} {
            dict set pins A $edge [dict create predicted 1e-14 direct 1e-14 written 0.0 worst 0.0 state_predicted 1e-14 state_direct 1e-14]
        }
        dict create cell sky130_fd_sc_hd__inv_8 kit sky130hd corner tt_025C_1v80 inputs A outputs Y \
            function {Y (!A)} max_capacitance 1.035471e-12 groups [list [group rise] [group fall]] pins $pins
    }

    test production-report-1 {the report names its run and gives every group edge and the total against 0.35} -body {
        namespace eval ::blankfill [list variable root $::root]
        set build [file join $scratch build]
        util::write_file [file join $build tt_025C_1v80 cells sky130_fd_sc_hd__inv_8 result.tcl] [result]\n
        set path [report::production $build tt_025C_1v80 sky130_fd_sc_hd__inv_8]
        set lines [split [util::read_file $path] \n]
        list [lindex $lines 0] [string match "Generated by `tclsh bin/blank-fill run --verify all`, the run of * UTC at commit *." [lindex $lines 2]] \
            [lsearch -inline -glob $lines "| sky130_fd_sc_hd__inv_8 | A-Y/negative/fall |*"] \
            [lsearch -inline -glob $lines "| total |*"] [lindex $lines end-1]
    } -result {{# Production cost at tt_025C_1v80} 1 {| sky130_fd_sc_hd__inv_8 | A-Y/negative/fall | 12 | 2 | 0.62 | 0 | 0 | no | 12 | 17 | 2.417 | 4 | 1 | 0.417 | yes |} {| total | 2 group edges | 24 | 4 | 0.62 | 0 | 0 | 0 | 24 | 34 | 2.417 against at most 0.35, missed | 6 (1 unit) | 2 | 0.333 | 2 of 2 |} {None of the entries that a flagged run would write without a direct run is over 1 tolerance unit.}}

    test production-report-2 {a cell without its result fails naming the file} -body {
        report::production [file join $scratch empty] tt_025C_1v80 sky130_fd_sc_hd__inv_8
    } -returnCodes error -match glob -result {missing file *empty/tt_025C_1v80/cells/sky130_fd_sc_hd__inv_8/result.tcl}

    file delete -force $scratch
    cleanupTests
}
