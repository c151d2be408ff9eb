# unit test runner
# Each test file runs in its own interpreter, as many at once as the machine has
# cores (BLANK_FILL_PROCESSES overrides the count), and its output is printed whole,
# in the order of the file names, once it has finished.

package require tcltest

set here [file dirname [file normalize [info script]]]
set ::auto_path [linsert $::auto_path 0 [file join [file dirname $here] lib]]
package require blankfill

set passed 0
set failed 0
set broken {}
set paths [lsort [glob -directory $here *.test]]
set limit [::blankfill::util::processes]
set waiting $paths
set running 0

# start the next waiting file
proc launch {} {
    global waiting running
    if {![llength $waiting]} {
        return
    }
    set path [lindex $waiting 0]
    set waiting [lrange $waiting 1 end]
    set channel [open |[list [info nameofexecutable] $path 2>@1] r]
    fconfigure $channel -blocking 0
    set ::outputs($path) ""
    fileevent $channel readable [list collect $channel $path]
    incr running
}

# read a running file's output, and on its end keep its exit status
proc collect {channel path} {
    global running
    append ::outputs($path) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set ::status($path) [catch {close $channel}]
    incr running -1
    launch
    if {!$running} {
        set ::finished 1
    }
}

for {set k 0} {$k < $limit} {incr k} {
    launch
}
vwait ::finished

foreach path $paths {
    set output [string trimright $::outputs($path) \n]
    puts "== [file tail $path]"
    puts $output
    set counted 0
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            incr failed [expr {$fail + $skip}]
            set counted 1
        }
    }
    if {!$counted || ($::status($path) && ![string match *Failed* $output])} {
        puts "[file tail $path]: no test summary, counted as one failure"
        incr failed
        lappend broken [file tail $path]
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
