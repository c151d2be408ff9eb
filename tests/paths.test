# Timed path tests: netlist and report readers, chain decks, the 10 % gate and the SDF comparison

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util pool deck netlist acm lm logic liberty predict calibrate trust verify devfit report flow paths

namespace eval ::pathstest {
    namespace path ::blankfill
    variable scratch [file join $::root build tests paths-[pid]]
    variable corner tt_025C_1v80
    file delete -force $scratch
    pool::configure -build $scratch
    set ::blankfill::root $::root
    variable six {sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__o22ai_2 sky130_fd_sc_hd__xor2_1
        sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__inv_8}

    # OpenSTA's report of a blend netlist mapped onto the hd library of the CI run of 9cef713, by sta/paths.tcl
    variable stored [util::read_file [file join $::root tests cases paths_timed.rpt]]

    # inv_8 driving nand3_1 A, with a second inv_8 on the same net
    variable two {
module two (a, b, y);
  input a, b;
  output y;
  wire n1;
  sky130_fd_sc_hd__inv_8 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(b), .C(1'b1), .Y(y));
  sky130_fd_sc_hd__inv_8 u3 (.A(n1), .Y());
endmodule
}

    # design of the two-stage netlist, with one table entry an arc
    proc two_design {} {
        variable two
        variable corner
        set cells [dict create]
        foreach name {sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nand3_1} {
            dict set cells $name [netlist::read sky130hd $name]
        }
        set entry {transition 1e-10 load 1e-15}
        set arcs [dict create sky130_fd_sc_hd__inv_8 [dict create tables [dict create \
                A-Y/negative/fall [list [dict merge $entry {delay_state {}}]] A-Y/negative/rise [list [dict merge $entry {delay_state {}}]]]] \
            sky130_fd_sc_hd__nand3_1 [dict create tables [dict create \
                A-Y/negative/rise [list [dict merge $entry {delay_state {B 1 C 1}}]] A-Y/negative/fall [list [dict merge $entry {delay_state {B 1 C 1}}]]]]]
        dict create netlist [paths::read_netlist $two] libraries [dict create sky130hd [flow::library sky130hd $corner]] \
            cells $cells arcs $arcs load 0.005
    }

    # the two-stage path from a rising or falling input
    proc two_path {edge} {
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        dict create start a start_edge $edge transition 1e-10 end y end_edge $edge arrival 50e-12 stages [list \
            [dict create instance u1 cell sky130_fd_sc_hd__inv_8 pin A output Y in_edge $edge out_edge $other slew 1e-10 load 20e-15 delay 20e-12] \
            [dict create instance u2 cell sky130_fd_sc_hd__nand3_1 pin A output Y in_edge $other out_edge $edge slew 3e-11 load 5e-15 delay 30e-12]]
    }

    # lines of a deck as ngspice reads them: no comments or blank lines, lower case, numbers as values
    proc simulated_lines {text} {
        set lines {}
        set inside 0
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt } $line]} {
                set inside 1
            }
            if {$inside} {
                if {[regexp -nocase {^\.ends} $line]} {
                    set inside 0
                }
                continue
            }
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set words {}
            foreach word [regexp -all -inline {[^\s()=,]+|[()=,]} [string tolower $line]] {
                if {[regexp {^(-?[0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|u|m|k)?$} $word -> number suffix]} {
                    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3} $suffix]
                    set word [format %.5g [expr {$number * $scale}]]
                }
                lappend words $word
            }
            lappend lines [join $words " "]
        }
        return $lines
    }

    # the netlist reader

    test paths-netlist-1 {a flat netlist gives its ports by bit, its instances with their nets, constants and assigned names} -body {
        set netlist [paths::read_netlist {
/* mapped */
module top(a, y);
  input [1:0] a;
  output y;
  wire n1, n2;
  sky130_fd_sc_hd__nand3_1 _1_ (.A(a[0]), .B(a[1]), .C(1'h1), .Y(n1));
  sky130_fd_sc_hd__inv_8 _2_ (.A(n2), .Y(y));
  assign n2 = n1;
endmodule}]
        list [dict get $netlist module] [dict get $netlist inputs] [dict get $netlist outputs] \
            [dict get $netlist instances _1_ pins] [dict get $netlist instances _2_ pins]
    } -result {top {{a[0]} {a[1]}} y {A {a[0]} B {a[1]} C 1 Y n1} {A n1 Y y}}

    test paths-netlist-2 {a garbled statement, a second module or an unfinished module fails} -body {
        list [catch {paths::read_netlist "module m(a); input a; garbage here (; endmodule"} first_message] $first_message \
            [catch {paths::read_netlist "module m(a); input a; endmodule module n(b); endmodule"} second_message] $second_message \
            [catch {paths::read_netlist "module m(a); input a;"} third_message] $third_message
    } -result {1 {netlist: garbled statement 'garbage here ('} 1 {netlist: 'module n(b)' follows endmodule, and only one module is read} 1 {netlist: no complete module}}

    # the report reader

    test paths-report-1 {a stored OpenSTA report gives every path with its stages, edges, slews, loads and delays} -body {
        variable stored
        variable six
        set paths [paths::read_report $stored $six]
        set first [lindex $paths 0]
        set stage [lindex [dict get $first stages] 0]
        list [llength $paths] [dict get $first start] [dict get $first end] [dict get $first start_edge] [dict get $first end_edge] \
            [format %.3f [expr {1e12 * [dict get $first arrival]}]] [llength [dict get $first stages]] \
            [dict get $stage instance] [dict get $stage pin] [dict get $stage output] [dict get $stage in_edge] [dict get $stage out_edge] \
            [format %.3f [expr {1e12 * [dict get $stage slew]}]] [format %.3f [expr {1e15 * [dict get $stage load]}]] \
            [format %.3f [expr {1e12 * [dict get $stage delay]}]]
    } -result {6 {a[0]} {sum[3]} fall rise 750.575 7 _39_ A X fall fall 100.000 5.139 152.302}

    test paths-report-2 {the stage delays of every stored path add up to its arrival} -body {
        variable stored
        variable six
        set worst 0.0
        foreach path [paths::read_report $stored $six] {
            set sum 0.0
            foreach stage [dict get $path stages] {
                set sum [expr {$sum + [dict get $stage delay]}]
            }
            set worst [expr {max($worst, abs($sum - [dict get $path arrival]))}]
        }
        expr {$worst < 1e-14}
    } -result 1

    test paths-report-3 {a garbled line, a path cut before its arrival time, an unknown cell and an empty report each fail} -body {
        variable stored
        variable six
        set garbled [string map {"0.100000    0.000000    0.000000 v _39_/A" "0.100000    zero    0.000000 v _39_/A"} $stored]
        set cut [string range $stored 0 [expr {[string first "data arrival time" $stored] - 20}]]
        set unknown [string map {sky130_fd_sc_hd__xor2_1 nokit__xor2_1} $stored]
        list [catch {paths::read_report $garbled $six} first_message] $first_message \
            [catch {paths::read_report $cut $six} second_message] $second_message \
            [catch {paths::read_report $unknown $six} third_message] $third_message \
            [catch {paths::read_report "" $six} fourth_message] $fourth_message
    } -result {1 {report line 12 is garbled: '0.100000    zero    0.000000 v _39_/A (sky130_fd_sc_hd__xor2_1)'} 1 {report ends inside the path from a[0], before its data arrival time} 1 {report line 12: the path goes through cell nokit__xor2_1, which no library read holds} 1 {report holds no path}}

    test paths-report-4 {an input pin with no output after it fails} -body {
        variable stored
        variable six
        set lines [split $stored \n]
        set index [lsearch -glob $lines "*_39_/X (sky130_fd_sc_hd__xor2_1)*"]
        paths::read_report [join [lreplace $lines $index $index] \n] $six
    } -returnCodes error -result {report line 13: input pin _39_/A has no output after it}

    # chain decks

    test paths-chain-1 {the chain deck of inv_8 driving nand3_1 simulates what the deck written for the same path does, line for line} -body {
        set built [paths::chain_deck two [two_path rise] [two_design]]
        set expected [string map [list {$PDK_ROOT} [file normalize $::env(PDK_ROOT)]] [util::read_file [file join $::root tests cases chain_inv8_nand3.sp]]]
        set generated [simulated_lines [dict get $built text]]
        set written [simulated_lines $expected]
        set subckts [lsort [regexp -all -inline -line {^\.subckt \S+} [dict get $built text]]]
        list [expr {$generated eq $written}] [lmap a $generated b $written {expr {$a eq $b ? [continue] : "$a | $b"}}] $subckts
    } -result {1 {} {{.subckt sky130_fd_sc_hd__inv_8} {.subckt sky130_fd_sc_hd__nand3_1}}}

    test paths-chain-2 {a side input tied in the netlist against the table entry's state fails} -body {
        set design [two_design]
        dict set design arcs sky130_fd_sc_hd__nand3_1 tables A-Y/negative/rise [list {transition 1e-10 load 1e-15 delay_state {B 1 C 0}}]
        paths::chain_deck two [two_path rise] $design
    } -returnCodes error -result {chain deck: u2/C is tied to 1 in the netlist, and its table entry needs 0}

    test paths-chain-3 {a path stage whose output drives no net fails} -body {
        set design [two_design]
        dict set design netlist instances u1 pins {A a}
        paths::chain_deck two [two_path rise] $design
    } -returnCodes error -result {chain deck: output Y of path stage u1 drives no net}

    test paths-chain-4 {a fanout cell takes the levels that the netlist ties its other inputs to, and its output port carries that port's load} -body {
        set design [two_design]
        dict set design netlist [paths::read_netlist [string map {{sky130_fd_sc_hd__inv_8 u3 (.A(n1), .Y());} {sky130_fd_sc_hd__nand3_1 u3 (.A(b), .B(n1), .C(1'b1), .Y(z));}
            {output y;} {output y, z;} {(a, b, y)} {(a, b, y, z)}} $::pathstest::two]]
        dict set design port_loads {z 0.0017}
        set text [dict get [paths::chain_deck two [two_path rise] $design] text]
        list {*}[regexp -inline -line {^xfu3_b .*$} $text] {*}[regexp -inline -line {^cload_fu3_b_n_z .*$} $text] {*}[regexp -inline -line {^cload_n_y .*$} $text]
    } -result {{xfu3_b 0 n_n1 vpwr 0 0 vpwr vpwr fu3_b_n_z sky130_fd_sc_hd__nand3_1} {cload_fu3_b_n_z fu3_b_n_z 0 1.700000e-15} {cload_n_y n_y 0 5.000000e-15}}

    test paths-chain-5 {a fanout cell fed by two path nets gets a copy for each, each with its own output node and port load} -body {
        set design [two_design]
        dict set design netlist [paths::read_netlist [string map {{sky130_fd_sc_hd__inv_8 u3 (.A(n1), .Y());} {sky130_fd_sc_hd__nand3_1 u3 (.A(n1), .B(y), .C(1'b1), .Y(z));}
            {output y;} {output y, z;} {(a, b, y)} {(a, b, y, z)}} $::pathstest::two]]
        set text [dict get [paths::chain_deck two [two_path rise] $design] text]
        list [lsort [regexp -all -inline -line {^cload_\S+} $text]] [llength [regexp -all -inline -line {^xfu3_\S+} $text]]
    } -result {{cload_fu3_a_n_z cload_fu3_b_n_z cload_n_y} 2}

    test paths-state-1 {a stage takes the side state of the table entry nearest its slew and load, and the sense from its edges} -body {
        set arcs [dict create tables [dict create \
            B1-Y/negative/rise [list {transition 1e-11 load 1e-15 delay_state {A1 0 A2 0}} {transition 1e-10 load 1e-14 delay_state {A1 1 A2 0}} \
                {transition 1e-9 load 1e-13 delay_state {A1 0 A2 1}}]]]
        set stage [dict create instance u3 cell sky130_fd_sc_hd__a21oi_1 pin B1 output Y in_edge fall out_edge rise slew 1.2e-10 load 8e-15]
        list [paths::stage_state $arcs $stage] [paths::stage_state $arcs [dict replace $stage slew 2e-11 load 2e-15]] \
            [catch {paths::stage_state $arcs [dict replace $stage in_edge rise]} message] $message
    } -result {{{A1 1 A2 0} negative} {{A1 0 A2 0} negative} 1 {sky130_fd_sc_hd__a21oi_1 has no table B1-Y/positive/rise in its arcs.json, so stage u3 can't be given a side state}}

    test paths-second-1 {the two-stage path agrees within 1 % with a second simulation at a tenth of the time step, where the other input edge is more than 10 % off} -body {
        set design [two_design]
        set coarse [paths::simulate two-coarse [two_path rise] $design]
        set fine [paths::simulate two-fine [two_path rise] $design 1.5e-13]
        set other [paths::simulate two-other [two_path fall] $design]
        set delay [dict get $coarse delay]
        puts [format "    two stages: %.3f ps, %.3f ps at 0.15 ps steps, %.3f ps from a falling input" \
            [expr {1e12 * $delay}] [expr {1e12 * [dict get $fine delay]}] [expr {1e12 * [dict get $other delay]}]]
        list [expr {abs([dict get $fine delay] - $delay) <= 0.01 * $delay}] \
            [expr {abs([dict get $other delay] - $delay) > 0.10 * $delay}] [llength [dict get $coarse stages]]
    } -result {1 1 2}

    # the 10 % gate

    test paths-judge-1 {a path 10.01 % off OpenSTA fails on either side and one 9.99 % off passes} -body {
        list [lindex [paths::judge {{p 100e-12 110.01e-12}}] 1] [lindex [paths::judge {{p 100e-12 89.99e-12}}] 1] \
            [lmap item [paths::judge {{p 100e-12 109.99e-12}}] {expr {[string is double -strict $item] ? [format %.4f $item] : $item}}]
    } -result {{{p: OpenSTA 100.00 ps against the chain deck's 110.01 ps (-9.10 % of the chain deck, +10.01 % of OpenSTA)}} {{p: OpenSTA 100.00 ps against the chain deck's 89.99 ps (+11.12 % of the chain deck, -10.01 % of OpenSTA)}} {0.0999 {}}}

    test paths-judge-4 {OpenSTA 10.01 % above or below the chain deck fails, and 9.99 % passes, although the difference relative to OpenSTA is smaller} -body {
        list [llength [lindex [paths::judge {{p 110.01e-12 100e-12}}] 1]] [llength [lindex [paths::judge {{p 89.99e-12 100e-12}}] 1]] \
            [format %.4f [lindex [paths::judge {{p 109.99e-12 100e-12}}] 0]] [format %.4f [lindex [paths::judge {{p 90.01e-12 100e-12}}] 0]]
    } -result {1 1 0.0999 0.1110}

    test paths-judge-5 {the issue's xor2_1 chain, OpenSTA 1,429 ps against 1,281 ps at transistor level, is 11.55 % slow and fails} -body {
        lassign [paths::judge {{chain 1429e-12 1281e-12}}] worst misses
        list [format %.4f $worst] [format %.2f [paths::error_percent 1429e-12 1281e-12]] [llength $misses]
    } -result {0.1155 11.55 1}

    test paths-judge-2 {the worst of two unequal paths is found in both orders} -body {
        set pairs {{p 100e-12 103e-12} {q 200e-12 180e-12}}
        list [format %.3f [lindex [paths::judge $pairs] 0]] [format %.3f [lindex [paths::judge [lreverse $pairs]] 0]]
    } -result {0.111 0.111}

    test paths-judge-3 {a garbled or non-positive OpenSTA or chain delay fails} -body {
        list [catch {paths::judge {{p x 1e-12}}}] [catch {paths::judge {{p 0.0 1e-12}}} message] $message \
            [catch {paths::judge {{p 1e-12 y}}}] [catch {paths::judge {{p 1e-12 -1e-12}}} other] $other
    } -result {1 1 {OpenSTA delay of p is 0.0, so no relative difference can be taken} 1 1 {chain delay of p is -1e-12, so no relative difference can be taken}}

    # the SDF comparison

    # one path to an endpoint with some arrival
    proc arrival_path {end arrival {instances u1}} {
        dict create end $end arrival $arrival stages [lmap instance $instances {dict create instance $instance}]
    }

    test paths-sdf-1 {an annotated path just past 0.1 ps fails, of either sign, and one within passes} -body {
        set timed [list [arrival_path y 100e-12]]
        list [llength [paths::sdf_compare $timed [list [arrival_path y 100.1001e-12]]]] \
            [llength [paths::sdf_compare $timed [list [arrival_path y 99.8999e-12]]]] \
            [paths::sdf_compare $timed [list [arrival_path y 100.0999e-12]]]
    } -result {1 1 {}}

    test paths-sdf-2 {hd inv_8's 14.82 ps arc written with three digits in ns misses 0.1 ps, and with six it holds} -body {
        set arc 14.82e-12
        set results {}
        foreach digits {3 6} {
            set written [expr {1e-9 * [format %.${digits}f [expr {1e9 * $arc}]]}]
            lappend results [llength [paths::sdf_compare [list [arrival_path y $arc]] [list [arrival_path y $written]]]]
        }
        set results
    } -result {1 0}

    test paths-sdf-3 {an endpoint missing from either report, or reached through other cells, fails} -body {
        list [paths::sdf_compare [list [arrival_path y 1e-11]] {}] [paths::sdf_compare {} [list [arrival_path y 1e-11]]] \
            [paths::sdf_compare [list [arrival_path y 1e-11 {u1 u2}]] [list [arrival_path y 1e-11 {u1 u3}]]]
    } -result {{{endpoint y has no path in the SDF-annotated report}} {{endpoint y has no path in the Liberty-timed report}} {{endpoint y is reached through u1 u3 with SDF and through u1 u2 from Liberty}}}

    test paths-sdf-4 {two paths to one endpoint are compared by their start edge, so a rising path is never set against a falling one} -body {
        set rise [dict create end y start_edge rise arrival 25e-12 stages {{instance u1}}]
        set fall [dict create end y start_edge fall arrival 50e-12 stages {{instance u1}}]
        list [paths::sdf_compare [list $rise $fall] [list $fall $rise]] [llength [paths::sdf_compare [list $rise $fall] [list $rise [dict replace $fall arrival 50.2e-12]]]] \
            [paths::sdf_compare [list $rise $fall] [list $rise]]
    } -result {{} 1 {{endpoint y from fall has no path in the SDF-annotated report}}}

    # arcs the libraries lack

    test paths-missing-1 {an input with no arc is listed beside its pending row, fails without one, and explains the endpoint it feeds} -body {
        variable corner
        set design [two_design]
        set netlist [dict get $design netlist]
        set arcs [dict create sky130_fd_sc_hd__inv_8 {Y A} sky130_fd_sc_hd__nand3_1 {Y {B C}}]
        set row sky130_fd_sc_hd__nand3_1/$corner/A-Y/negative/rise
        lassign [paths::missing_arcs $netlist $arcs [dict get $design cells] $corner [list $row]] listed none
        lassign [paths::missing_arcs $netlist $arcs [dict get $design cells] $corner {}] - unlisted
        list $listed $none $unlisted [paths::fan_in $netlist [dict get $design cells] y $listed] \
            [paths::fan_in $netlist [dict get $design cells] n1 $listed]
    } -result {{{u2 sky130_fd_sc_hd__nand3_1 A Y sky130_fd_sc_hd__nand3_1/tt_025C_1v80/A-Y/negative/rise}} {} {{u2/A (sky130_fd_sc_hd__nand3_1) has no arc to Y and no row in signoff/pending}} {{u2 sky130_fd_sc_hd__nand3_1 A Y sky130_fd_sc_hd__nand3_1/tt_025C_1v80/A-Y/negative/rise}} {}}

    test paths-sta-1 {OpenSTA's warnings on a library and netlist come back as a failure or as printed output, and a missing netlist fails} -body {
        variable scratch
        set netlist [file join $scratch sta netlist.v]
        util::write_file $netlist "module m (a, y);\n  input a;\n  output y;\n  demo_inv u1 (.A(a), .Z(y));\nendmodule\n"
        set code [catch {paths::sta [file join $scratch sta] [list [file join $::root tests cases liberty_small.lib]] $netlist m {}} outcome]
        list [expr {$code == 1 || [lindex $outcome 2] ne ""}] [regexp {Warning} $outcome] \
            [catch {paths::sta [file join $scratch sta] [list [file join $::root tests cases liberty_small.lib]] [file join $scratch sta missing.v] m {}}]
    } -result {1 1 1}

    test paths-sta-2 {between two ports OpenSTA reports the rising and the falling path, whose delays are the sums of the scalar tables' values, with the port's own load} -body {
        variable scratch
        set netlist [file join $scratch sta-edges two.v]
        util::write_file $netlist "module two (a, y, z);\n  input a;\n  output y, z;\n  wire n1;\n  nokit__slow_fall u1 (.A(a), .Y(n1));\n  nokit__slower_fall u2 (.A(n1), .Y(y));\n  nokit__slow_fall u3 (.A(n1), .Y(z));\nendmodule\n"
        lassign [paths::sta [file join $scratch sta-edges] [list [file join $::root tests cases paths_two_edges.lib]] $netlist two {} \
            {port_loads {y 0.0123} from a to y}] report untimed output
        set found [paths::read_report $report {nokit__slow_fall nokit__slower_fall}]
        # rising a: u1 falls in 20 ps, u2 rises in 5 ps; falling a: u1 rises in 10 ps, u2 falls in 40 ps
        list $output $untimed [lmap path $found {list [dict get $path start_edge] [dict get $path end_edge] \
            [format %.1f [expr {1e12 * [dict get $path arrival]}]] [format %.1f [expr {1e15 * [dict get [lindex [dict get $path stages] end] load]}]] \
            [format %.1f [expr {1e15 * [dict get [lindex [dict get $path stages] 0] load]}]]}]
    } -result {{} {} {{rise rise 25.0 12.3 4.0} {fall fall 50.0 12.3 4.0}}}

    test paths-sta-3 {with B tied low, OpenSTA alone hands on the slew of the xor's inverting arc, 150 ps, so the buffer after it takes 150 ps; sta/paths.tcl disables that arc and gives the 20 ps of the hand calculation} -body {
        variable scratch
        set folder [file join $scratch sta-tied]
        set library [file join $::root tests cases paths_two_edges.lib]
        set netlist [file join $folder tied.v]
        util::write_file $netlist "module tied (a, y);\n  input a;\n  output y;\n  wire n1;\n  nokit__xor2 u1 (.A(a), .B(1'b0), .X(n1));\n  nokit__slew_buf u2 (.A(n1), .Y(y));\nendmodule\n"
        lassign [paths::sta $folder [list $library] $netlist tied {} {from a to y}] report - output
        # the buffer's delay at a slew of 20 ps: 10 ps + (20 - 10) / (200 - 10) x 190 ps = 20 ps, after the xor's 30 ps
        set product [lmap path [paths::read_report $report {nokit__xor2 nokit__slew_buf}] {format %.1f [expr {1e12 * [dict get $path arrival]}]}]
        # the same timing with no edge disabled, a script of this test's own
        set plain [file join $folder plain.tcl]
        util::write_file $plain [join [list [list read_liberty $library] [list read_verilog $netlist] "link_design tied" \
            "create_clock -name virtual -period 100" "set_input_delay 0 -clock virtual \[all_inputs\]" \
            "set_output_delay 0 -clock virtual \[all_outputs\]" "set_input_transition 0.1 \[all_inputs\]" \
            "report_checks -fall_from \[get_ports a\] -to \[get_ports y\] -fields {slew cap input_pins} -digits 6 > [file join $folder plain.rpt]"] \n]\n
        exec sta -no_init -no_splash -exit $plain
        set unchanged [lmap path [paths::read_report [util::read_file [file join $folder plain.rpt]] {nokit__xor2 nokit__slew_buf}] {
            format %.1f [expr {1e12 * [dict get $path arrival]}]}]
        list $output $product $unchanged
    } -result {{} {50.0 50.0} 180.0}

    test paths-library-1 {the arcs of a written library are read by output and related pin} -body {
        paths::library_arcs [util::read_file [file join $::root tests cases liberty_small.lib]]
    } -result {demo_inv {Y A}}
}

cleanupTests
