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

# Print what each test checks as it starts
proc test {name description args} {
    puts "-- $name: $description"
    uplevel 1 [list ::tcltest::test $name $description {*}$args]
}
