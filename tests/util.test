# Shared helper tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
use util

namespace eval ::utiltest {
    namespace path ::blankfill

    test util-cpu-1 {a child's CPU time as its parent reads it agrees within 20 % with the time the child reads of itself} -body {
        set cpu [util::child_cpu]
        set own [exec [info nameofexecutable] << [string map [list @LIB@ [file join $::root lib]] {
            set ::auto_path [linsert $::auto_path 0 @LIB@]
            package require blankfill
            set x 0
            for {set i 0} {$i < 3000000} {incr i} {incr x}
            puts [::blankfill::util::own_cpu]
        }]]
        set cpu [expr {[util::child_cpu] - $cpu}]
        puts "    child cpu [format %.2f $cpu] s as read by the parent, [format %.2f $own] s as read by itself"
        expr {$own > 0.3 && abs($cpu - $own) <= 0.2 * $own}
    } -result 1

    test util-processes-1 {BLANK_FILL_PROCESSES sets the count of processes} -body {
        set ::env(BLANK_FILL_PROCESSES) 3
        util::processes
    } -cleanup {unset ::env(BLANK_FILL_PROCESSES)} -result 3

    test util-processes-2 {a count that is no positive integer fails} -body {
        set ::env(BLANK_FILL_PROCESSES) 0x
        util::processes
    } -cleanup {unset ::env(BLANK_FILL_PROCESSES)} -returnCodes error -result {process count must be a positive integer, got "0x"}

    test util-processes-3 {without the variable the count is the machine's cores} -body {
        set saved [expr {[info exists ::env(BLANK_FILL_PROCESSES)] ? $::env(BLANK_FILL_PROCESSES) : ""}]
        unset -nocomplain ::env(BLANK_FILL_PROCESSES)
        set count [util::processes]
        if {$saved ne ""} {set ::env(BLANK_FILL_PROCESSES) $saved}
        expr {$count == [exec getconf _NPROCESSORS_ONLN]}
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
