# blankfill package

namespace eval ::blankfill {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

# load every part
foreach part {util pool deck netlist acm lm devfit logic predict calibrate trust study verify playback liberty report svg twin synth paths flow} {
    set path [file join $::blankfill::home $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide blankfill 0.1
