# unit test runner

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# run each file in its own interpreter
foreach path [lsort [glob -directory $here *.test]] {
    puts "== [file tail $path]"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    set counted 0
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            incr failed [expr {$fail + $skip}]
            set counted 1
        }
    }
    if {!$counted || ($status && ![string match *Failed* $output])} {
        puts "[file tail $path]: no test summary, counted as one failure"
        incr failed
        lappend broken [file tail $path]
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
