# Direct transient decks and held-out checks

namespace eval ::blankfill::verify {
    variable lead 2e-11
    variable settle_factor 10.0
}

# Input and output edges of a group edge
# edge names the output transition (rise for cell_rise and rise_transition).
proc ::blankfill::verify::input_edge {sense edge} {
    if {$sense eq "negative_unate"} {
        return [expr {$edge eq "rise" ? "fall" : "rise"}]
    }
    return $edge
}

# Stop time of a direct transient
# Set from the bench on-current of the weaker rail device so that the deck
# text depends only on netlist, corner, state, edge, transition and load.
proc ::blankfill::verify::stop_time {library transition load on_current} {
    variable lead
    variable settle_factor
    set full [expr {$transition * [dict get $library derate] / ([dict get $library upper] - [dict get $library lower])}]
    return [expr {$lead + $full + $settle_factor * $load * [dict get $library vdd] / $on_current + 1e-10}]
}

# Node name of a port in the testbench
proc ::blankfill::verify::node {port} {
    return [string tolower $port]
}

# Build one deck of direct points for a cell
#   points  list of dicts {arc {pin P output O state S edge E sense S} transition T load C charge 0|1 stretch N}
#   models  model lines in place of the kit's library section, for cells of other devices
#   uic     1 to start every transient from the deck's .ic lines instead of an operating point
# Returns the deck dict for the pool and the list of measurement names per point.
proc ::blankfill::verify::deck {name cell library corner temp on_current points {models ""} {uic 0}} {
    variable lead
    set vdd [dict get $library vdd]
    set ports [dict get $cell ports]

    # testbench around the cell
    set supplies {}
    foreach {rail volts} [list power $vdd nwell $vdd ground 0 pwell 0] {
        set port [dict get $cell $rail]
        lappend supplies "v[node $port] [node $port] 0 $volts"
    }
    set inputs {}
    foreach input [dict get $cell inputs] {
        lappend inputs "v[node $input] [node $input] 0 pwl(0 0 1 0)"
    }
    set loads {}
    foreach output [dict get $cell outputs] {
        lappend loads "cload_[node $output] [node $output] 0 1f"
    }
    if {$models eq ""} {
        set models [::blankfill::deck::models $corner]
    }
    set fields [dict create NAME $name MODELS $models \
        OPTIONS [::blankfill::deck::options] TEMP $temp CELL [string trim [dict get $cell text]] \
        PINS [join [lmap port $ports {node $port}]] SUBCKT [dict get $cell cell] \
        SUPPLIES [join $supplies \n] INPUTS [join $inputs \n] LOADS [join $loads \n]]

    # one transient per point
    set control {}
    set index 0
    set plan {}
    foreach point $points {
        set arc [dict get $point arc]
        set pin [dict get $arc pin]
        set output [dict get $arc output]
        set out_edge [dict get $arc edge]
        set in_edge [input_edge [dict get $arc sense] $out_edge]
        set transition [dict get $point transition]
        set load [dict get $point load]
        set stretch [expr {[dict exists $point stretch] ? [dict get $point stretch] : 1}]
        set full [expr {$transition * [dict get $library derate] / ([dict get $library upper] - [dict get $library lower])}]
        set stop [expr {$stretch * [stop_time $library $transition $load $on_current]}]

        # set every input source
        set commands {}
        foreach input [dict get $cell inputs] {
            if {$input eq $pin} {
                set from [expr {$in_edge eq "rise" ? 0.0 : $vdd}]
                set to [expr {$in_edge eq "rise" ? $vdd : 0.0}]
                set wave [format "0 %g %.6e %g %.6e %g %.6e %g" $from $lead $from [expr {$lead + $full}] $to [expr {10.0 * $stop}] $to]
            } else {
                set level [dict get $arc state $input]
                set volts [expr {$level ? $vdd : 0.0}]
                set wave [format "0 %g %.6e %g" $volts [expr {10.0 * $stop}] $volts]
            }
            lappend commands "alter @v[node $input]\[pwl\] = \[ $wave \]"
        }
        foreach other [dict get $cell outputs] {
            lappend commands [format "alter cload_%s = %.6e" [node $other] [expr {$other eq $output ? $load : 1e-15}]]
        }

        # measure at the library thresholds
        set in_node v([node $pin])
        set out_node v([node $output])
        set in_word [expr {$in_edge eq "rise" ? "RISE" : "FALL"}]
        set out_word [expr {$out_edge eq "rise" ? "RISE" : "FALL"}]
        set half_in [expr {[dict get $library input] * $vdd}]
        set half_out [expr {[dict get $library output] * $vdd}]
        set low [expr {[dict get $library lower] * $vdd}]
        set high [expr {[dict get $library upper] * $vdd}]
        set measures [list \
            [list d "TRIG $in_node VAL=$half_in $in_word=1 TARG $out_node VAL=$half_out $out_word=1"] \
            [list tl "WHEN $out_node=$low $out_word=1"] \
            [list th "WHEN $out_node=$high $out_word=1"]]
        if {[dict exists $point charge] && [dict get $point charge]} {
            lappend measures [list q "INTEG i(v[node $pin]) FROM=0 TO=[format %.6e $stop]"]
        }
        set maximum [expr {min($full / 20.0, $stop / 200.0)}]
        lappend control [dict create commands $commands \
            analysis [format "tran %.4e %.6e 0 %.4e%s" [expr {$stop / 2000.0}] $stop [expr {max($maximum, 1e-13)}] [expr {$uic ? " uic" : ""}]] \
            measures $measures]
        lappend plan [list $index [lmap item $measures {lindex $item 0}]]
        incr index
    }
    set built [::blankfill::deck::compose direct $fields $control]
    dict set built name $name
    return [list $built $plan]
}

# Read the figures of one point from a pool result
proc ::blankfill::verify::figures {values index library} {
    set delay [dict get $values d_$index]
    set low [dict get $values tl_$index]
    set high [dict get $values th_$index]
    set result [dict create delay $delay slew [expr {abs($high - $low) / [dict get $library derate]}]]
    if {[dict exists $values q_$index]} {
        dict set result capacitance [expr {abs([dict get $values q_$index]) / [dict get $library vdd]}]
    }
    return $result
}

# Simulate points directly, rerunning unfinished ones once with four times the stop time
# Returns a list, in point order, of figure dicts or {failed MESSAGE}.
proc ::blankfill::verify::simulate {name cell library corner temp on_current points {models ""} {uic 0}} {
    set results [lrepeat [llength $points] {}]
    set pending [::blankfill::util::range [llength $points]]
    foreach stretch {1 4} {
        if {![llength $pending]} {
            break
        }
        set batch {}
        foreach index $pending {
            set point [lindex $points $index]
            dict set point stretch $stretch
            lappend batch $point
        }
        lassign [deck $name-x$stretch $cell $library $corner $temp $on_current $batch $models $uic] built plan
        set outcome [::blankfill::pool::run_one $built]
        set again {}
        if {[dict get $outcome status] ne "failed"} {
            foreach index $pending position [::blankfill::util::range [llength $pending]] {
                lset results $index [figures [dict get $outcome values] $position $library]
            }
            set pending {}
            break
        }

        # split a failed batch into single points to find which ones failed
        foreach index $pending {
            set point [lindex $points $index]
            dict set point stretch $stretch
            lassign [deck $name-p$index-x$stretch $cell $library $corner $temp $on_current [list $point] $models $uic] single
            set outcome [::blankfill::pool::run_one $single]
            if {[dict get $outcome status] eq "failed"} {
                lset results $index [list failed [dict get $outcome error]]
                lappend again $index
            } else {
                lset results $index [figures [dict get $outcome values] 0 $library]
            }
        }
        set pending $again
    }
    return $results
}
