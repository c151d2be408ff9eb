# test set-up

package require tcltest
namespace import -force ::tcltest::*
tcltest::configure -verbose {pass skip error}

set ::root [file dirname [file dirname [file normalize [info script]]]]

# load parts of the package by name
proc use {args} {
    foreach part $args {
        uplevel #0 [list source [file join $::root lib blankfill $part.tcl]]
    }
}

# Tests that stand in signoff/pending as listed misses, by name, with their reasons
proc listed_misses {} {
    set misses {}
    set channel [open [file join $::root signoff pending]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^blank-fill:test:(\S+)\s+(\S.*)$} [string trim $line] -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
    return $misses
}

# Print what each test checks as it starts
# A test listed in signoff/pending as blank-fill:test:NAME is still run and its
# outcome printed, but what is judged is that it still misses, so the row can't go
# stale: once the case passes, the listing fails until the row is removed.
proc test {name description args} {
    puts "-- $name: $description"
    set misses [listed_misses]
    if {![dict exists $misses $name]} {
        uplevel 1 [list ::tcltest::test $name $description {*}$args]
        return
    }
    set options [dict merge {-setup {} -cleanup {} -result {} -returnCodes {0 2} -match exact} $args]
    uplevel 1 [dict get $options -setup]
    set code [catch {uplevel 1 [dict get $options -body]} outcome]
    uplevel 1 [dict get $options -cleanup]
    set expected [dict get $options -result]
    switch -- [dict get $options -match] {
        glob {set matched [string match $expected $outcome]}
        regexp {set matched [regexp -- $expected $outcome]}
        default {set matched [expr {$outcome eq $expected}]}
    }
    set codes [lmap word [dict get $options -returnCodes] {
        expr {$word eq "ok" ? 0 : $word eq "error" ? 1 : $word}
    }]
    set passes [expr {$matched && $code in $codes}]
    set crashed [expr {$code == 1 && 1 ni $codes}]
    puts "    listed miss ([dict get $misses $name]): the case gives \"$outcome\" where it wants \"$expected\""

    # A crash is not a miss that the list can hold, so it fails like a pass would.
    set still [expr {!$passes && !$crashed}]
    uplevel 1 [list ::tcltest::test $name-listed "$name still misses by its own check, as signoff/pending lists it" \
        -body [list expr $still] -result 1]
}
