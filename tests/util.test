# Shared helper tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util

namespace eval ::utiltest {
    namespace path ::blankfill

    test util-cpu-1 {a child that runs a fixed busy loop reports a CPU time within 20 % of its wall time} -body {
        set cpu [util::child_cpu]
        set wall [clock milliseconds]
        exec [info nameofexecutable] << {set x 0; for {set i 0} {$i < 3000000} {incr i} {incr x}}
        set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
        set cpu [expr {[util::child_cpu] - $cpu}]
        puts "    child cpu [format %.2f $cpu] s, wall [format %.2f $wall] s"
        expr {$wall > 0.5 && abs($cpu - $wall) <= 0.2 * $wall}
    } -result 1

    test util-cpu-2 {own and children's times are read after the command name, which may hold spaces and a parenthesis} -body {
        set text "4242 (tcl sh) x) S 1 2 3 4 5 6 7 8 9 10 120 30 250 50 20 0 1\n"
        util::stat_times $text 100
    } -result {1.5 3.0}

    test util-cpu-3 {a status line without its children's times fails} -body {
        util::stat_times "4242 (tclsh) S 1 2 3" 100
    } -returnCodes error -match glob -result {garbled process status*}

    test util-cpu-4 {a status line without a command name fails} -body {
        util::stat_times "4242 tclsh S 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16" 100
    } -returnCodes error -result {garbled process status: no command name}

    test util-cpu-5 {a garbled time fails naming it} -body {
        util::stat_times "4242 (tclsh) S 1 2 3 4 5 6 7 8 9 10 12x 30 250 50 20" 100
    } -returnCodes error -result {garbled process status: time "12x" is not a count of ticks}
}

cleanupTests
