# make test driver

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set timings {}

set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require blankfill

# run one step and log its time
proc step {name command {counts 1}} {
    global passed failed timings
    puts "\n=== $name: $command"
    flush stdout
    set wall [clock milliseconds]
    set cpu [::blankfill::util::child_cpu]
    set status [catch {exec {*}$command >@stdout 2>@stderr} message]
    set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
    set cpu [expr {[::blankfill::util::child_cpu] - $cpu}]
    lappend timings [format "%-28s cpu %8.1f s  wall %8.1f s" $name $cpu $wall]
    if {$counts} {
        if {$status} {
            puts "=== $name FAILED: $message"
            incr failed
        } else {
            puts "=== $name passed"
            incr passed
        }
    }
    return $status
}

# run a step whose output is kept for parsing
proc captured {name command} {
    global timings
    puts "\n=== $name: $command"
    flush stdout
    set wall [clock milliseconds]
    set cpu [::blankfill::util::child_cpu]
    set status [catch {exec {*}$command 2>@1} output]
    set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
    set cpu [expr {[::blankfill::util::child_cpu] - $cpu}]
    lappend timings [format "%-28s cpu %8.1f s  wall %8.1f s" $name $cpu $wall]
    puts $output
    return [list $status $output]
}

set start_wall [clock milliseconds]
set start_cpu [::blankfill::util::child_cpu]

# unit tests
lassign [captured unit [list [info nameofexecutable] tests/all.tcl]] status output
if {[regexp -line {^(\d+) passed, (\d+) failed$} $output -> unit_passed unit_failed]} {
    incr passed $unit_passed
    incr failed $unit_failed
} else {
    puts "=== unit: no summary line"
    incr failed
}

# start from an empty cache
file delete -force build

# main job
step "make (twelve cells)" {make all}

# project library check
step "library check" {make check-library}

# silent misses of the trust map
step "trust check" {make check-trust}

# twin samples of the written group edges
step "twin check" {make check-twin}

# mapped and mixed designs timed by OpenSTA against chain decks
step "paths" {make paths}

# sign-off of both libraries
foreach config {hd hdll} {
    lassign [captured "signoff $config" [list signoff run signoff/$config.toml]] status output
    set verdict [lindex [split [string trim $output] \n] end]
    if {[regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]} {
        puts "=== signoff $config passed: $verdict"
        incr passed
    } else {
        puts "=== signoff $config FAILED: $verdict"
        incr failed
    }
}

# refuse accuracy checks on the pending list
step "no accuracy check pending" [list [info nameofexecutable] bin/blank-fill check-pending]

# print the pending list
puts "\n=== signoff/pending"
set channel [open signoff/pending]
puts [read $channel]
close $channel

# report time per step
puts "=== time per step"
foreach line $timings {
    puts $line
}
puts [format "%-28s cpu %8.1f s  wall %8.1f s" "make test" [expr {[::blankfill::util::child_cpu] - $start_cpu}] [expr {([clock milliseconds] - $start_wall) / 1000.0}]]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
