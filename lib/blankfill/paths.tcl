# Timed paths against chain decks

namespace eval ::blankfill::paths {
    # largest difference of OpenSTA's path delay from a chain deck's, relative to either
    variable bound 0.10

    # largest difference of an SDF-annotated path delay from the Liberty-timed one
    variable sdf_bound 0.1e-12

    # constraints of every timed design, in the libraries' units (ns and pF)
    variable transition 0.1
    variable load 0.005
    variable count 6

    # Designs timed between two ports with constraints of their own, each at every input
    # transition given, on the rising and the falling path. xorchain is non-inverting, so
    # the errors of its stages, all of one edge, add up along it.
    variable chains {
        xorchain {
            transitions {0.6 0.05}
            load 0.005
            port_loads {r1 0.001 r2 0.001 r3 0.001 r4 0.001 r5 0.001 r6 0.001 r7 0.001 r8 0.001}
            from in
            to out
        }
    }
}

# Load of a port in pF: its own where the design gives one, else the design's
proc ::blankfill::paths::port_load {design port} {
    if {[dict exists $design port_loads] && [dict exists [dict get $design port_loads] $port]} {
        return [dict get $design port_loads $port]
    }
    return [dict get $design load]
}

# Structural Verilog

# Net name of a connection, with constants as 0 and 1
proc ::blankfill::paths::net_name {text} {
    set text [string trim $text]
    if {[regexp {^1'[bh]([01])$} $text -> bit]} {
        return $bit
    }
    if {[regexp {^\\(\S+)$} $text -> escaped]} {
        return $escaped
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $text]} {
        error "netlist: '$text' is no net of a flat netlist"
    }
    return $text
}

# Read a flat structural netlist of one module
# Returns {module NAME inputs {BIT ...} outputs {BIT ...} instances {NAME {cell CELL pins {PIN NET ...}}}},
# with every net named as its assign statements make it.
proc ::blankfill::paths::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set result [dict create module "" inputs {} outputs {} instances {}]
    set aliases [dict create]
    set ended 0
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {[regsub {^endmodule\s*} $statement "" statement]} {
            set ended 1
        }
        if {$statement eq ""} {
            continue
        }
        if {$ended} {
            error "netlist: '$statement' follows endmodule, and only one module is read"
        }
        if {[regexp {^module (\S+?) ?\(} $statement -> name]} {
            dict set result module $name
        } elseif {[regexp {^(input|output|wire) ?(?:\[([0-9]+):([0-9]+)\])? ?(.+)$} $statement -> kind msb lsb names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                set bits [expr {$msb eq "" ? [list $name] : [lmap k [::blankfill::util::range [expr {abs($msb - $lsb) + 1}]] {
                    format "%s\[%d\]" $name [expr {min($msb, $lsb) + $k}]
                }]}]
                if {$kind ne "wire"} {
                    dict lappend result ${kind}s {*}$bits
                }
            }
        } elseif {[regexp {^assign (\S+) ?= ?(\S+)$} $statement -> left right]} {
            dict set aliases [net_name $left] [net_name $right]
        } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell instance body]} {
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.([A-Za-z0-9_]+)\s*\(([^()]*)\)} $body] {
                if {[string trim $net] ne ""} {
                    lappend pins $pin [net_name $net]
                }
            }
            if {![llength $pins]} {
                error "netlist: instance $instance of $cell has no named connection"
            }
            dict set result instances [net_name $instance] [dict create cell $cell pins $pins]
        } else {
            error "netlist: garbled statement '$statement'"
        }
    }
    if {[dict get $result module] eq "" || !$ended} {
        error "netlist: no complete module"
    }

    # name every net by the end of its chain of assigns
    dict for {instance body} [dict get $result instances] {
        set pins {}
        foreach {pin net} [dict get $body pins] {
            set seen {}
            while {[dict exists $aliases $net] && $net ni $seen} {
                lappend seen $net
                set net [dict get $aliases $net]
            }
            lappend pins $pin $net
        }
        dict set result instances $instance pins $pins
    }
    dict set result aliases $aliases
    return $result
}

# OpenSTA's path report

# Read the paths of a report_checks report with the slew, cap and input_pins fields
# Returns one dict a path: {start PORT start_edge rise|fall transition T end PORT end_edge E
# arrival A stages {{instance I cell C pin P output O in_edge E out_edge E slew S load C delay D} ...}},
# in seconds and farads.
#   cells  the cells of the libraries read, to refuse a path through any other
proc ::blankfill::paths::read_report {text cells} {
    set paths {}
    set path {}
    set table 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[regexp {^Startpoint: (\S+)} $trimmed -> start]} {
            if {$path ne ""} {
                error "report line $number: the path from [dict get $path start] has no data arrival time"
            }
            set path [dict create start $start end "" stages {} pending {}]
            set table 0
            continue
        }
        if {$path eq ""} {
            continue
        }
        if {[regexp {^Endpoint: (\S+)} $trimmed -> end]} {
            dict set path end $end
            continue
        }
        if {[regexp {^-+$} $trimmed]} {
            set table 1
            continue
        }
        if {!$table || $trimmed eq "" || [regexp {^(Path Group|Path Type|Cap )} $trimmed]} {
            continue
        }

        # end of the data path
        if {[regexp {^(-?[0-9.]+) +data arrival time$} $trimmed -> arrival]} {
            if {[llength [dict get $path pending]]} {
                error "report line $number: input pin [dict get $path pending instance]/[dict get $path pending pin] has no output after it"
            }
            if {![dict exists $path end_edge] || ![dict exists $path start_edge]} {
                error "report line $number: the path from [dict get $path start] lacks its input or output port"
            }
            if {![llength [dict get $path stages]]} {
                error "report line $number: the path from [dict get $path start] goes through no cell"
            }
            dict set path arrival [expr {1e-9 * $arrival}]
            dict unset path pending
            lappend paths $path
            set path {}
            continue
        }

        # one point of the path
        if {![regexp {^((?:-?[0-9.]+ +)+)(?:([v^]) )?(.*)$} $trimmed -> numbers marker description]} {
            error "report line $number is garbled: '$trimmed'"
        }
        set numbers [regexp -all -inline {\S+} $numbers]
        foreach value $numbers {
            if {![string is double -strict $value]} {
                error "report line $number is garbled: '$trimmed'"
            }
        }
        set edge [expr {$marker eq "^" ? "rise" : $marker eq "v" ? "fall" : ""}]
        if {[regexp {^clock } $description] || $description eq "clock network delay (ideal)" || $description eq "input external delay"} {
            continue
        }
        if {$edge eq ""} {
            error "report line $number is garbled: '$trimmed'"
        }
        if {[regexp {^(\S+) \(in\)$} $description -> port]} {
            if {[llength $numbers] != 4} {
                error "report line $number is garbled: '$trimmed'"
            }
            dict set path start_edge $edge
            dict set path transition [expr {1e-9 * [lindex $numbers 1]}]
        } elseif {[regexp {^(\S+) \(out\)$} $description -> port]} {
            dict set path end_edge $edge
        } elseif {[regexp {^(\S+)/([^/\s]+) \((\S+)\)$} $description -> instance pin cell]} {
            if {$cell ni $cells} {
                error "report line $number: the path goes through cell $cell, which no library read holds"
            }
            if {[llength $numbers] == 3} {
                if {[llength [dict get $path pending]]} {
                    error "report line $number: input pin [dict get $path pending instance]/[dict get $path pending pin] has no output after it"
                }
                dict set path pending [dict create instance $instance cell $cell pin $pin in_edge $edge \
                    slew [expr {1e-9 * [lindex $numbers 0]}]]
            } elseif {[llength $numbers] == 4} {
                set pending [dict get $path pending]
                if {![llength $pending] || [dict get $pending instance] ne $instance} {
                    error "report line $number: output $instance/$pin follows no input pin of its cell"
                }
                dict lappend path stages [dict merge $pending [dict create output $pin out_edge $edge \
                    load [expr {1e-12 * [lindex $numbers 0]}] delay [expr {1e-9 * [lindex $numbers 2]}]]]
                dict set path pending {}
            } else {
                error "report line $number is garbled: '$trimmed'"
            }
        } else {
            error "report line $number is garbled: '$trimmed'"
        }
    }
    if {$path ne ""} {
        error "report ends inside the path from [dict get $path start], before its data arrival time"
    }
    if {![llength $paths]} {
        error "report holds no path"
    }
    return $paths
}

# Chain decks

# SPICE node of a net
proc ::blankfill::paths::node {net} {
    if {$net eq "0"} {
        return 0
    }
    if {$net eq "1"} {
        return vpwr
    }
    return n_[regsub -all {[^A-Za-z0-9]} $net _]
}

# Side state of a stage from the table entry nearest its input slew and load
# Returns {state sense}: the side inputs' levels and the sense of the group the entry came from.
#   arcs  the cell's arcs.json as a dict
proc ::blankfill::paths::stage_state {arcs stage} {
    set sense [expr {[dict get $stage in_edge] eq [dict get $stage out_edge] ? "positive" : "negative"}]
    set key "[dict get $stage pin]-[dict get $stage output]/$sense/[dict get $stage out_edge]"
    if {![dict exists $arcs tables $key]} {
        error "[dict get $stage cell] has no table $key in its arcs.json, so stage [dict get $stage instance] can't be given a side state"
    }
    set best {}
    set x [expr {log(max([dict get $stage slew], 1e-15))}]
    set y [expr {log(max([dict get $stage load], 1e-18))}]
    foreach entry [dict get $arcs tables $key] {
        set distance [expr {hypot(log([dict get $entry transition]) - $x, log([dict get $entry load]) - $y)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance [dict get $entry delay_state]]
        }
    }
    if {$best eq ""} {
        error "table $key of [dict get $stage cell] holds no entry"
    }
    return [list [lindex $best 1] $sense]
}

# Instance line of a cell in a chain deck
#   connect  dict from the cell's signal ports to nodes; unconnected outputs get nodes of their own
proc ::blankfill::paths::instance_line {name cell connect} {
    set nodes {}
    foreach port [dict get $cell ports] {
        if {$port eq [dict get $cell power] || $port eq [dict get $cell nwell]} {
            lappend nodes vpwr
        } elseif {$port eq [dict get $cell ground] || $port eq [dict get $cell pwell]} {
            lappend nodes 0
        } elseif {[dict exists $connect $port]} {
            lappend nodes [dict get $connect $port]
        } elseif {$port in [dict get $cell outputs]} {
            lappend nodes nc_${name}_[string tolower $port]
        } else {
            error "chain deck: input $port of $name is left open"
        }
    }
    return "x$name [join $nodes] [dict get $cell cell]"
}

# Deck of one timed path at transistor level
# Each stage is loaded by the input pins of its net's other fanout cells, with their other
# inputs at the levels that the netlist ties them to, or else low, and by the port's load
# where the net is a port. A fanout cell's output that is a port carries that port's load. Each stage's side inputs are
# tied to the side state of its table entry, and the first input ramps over the slew at
# the first cell's pin times the derate of that cell's library, since OpenSTA gives a
# port's slew there in the units of the cell's own library.
#   design  dict {netlist N libraries {KIT library} cells {CELL netlist-cell} arcs {CELL arcs} load C
#           ?port_loads {PORT C ...}?}, loads in pF
#   step    largest time step in seconds, 0 for the default
proc ::blankfill::paths::chain_deck {name path design {step 0}} {
    set netlist [dict get $design netlist]
    set instances [dict get $netlist instances]
    set stages [dict get $path stages]
    set first [lindex $stages 0]
    set first_library [dict get $design libraries [::blankfill::flow::kit_of [dict get $first cell]]]
    set vdd [dict get $first_library vdd]

    # fanout of every net
    set sinks [dict create]
    dict for {instance body} $instances {
        set cell [dict get $design cells [dict get $body cell]]
        foreach {pin net} [dict get $body pins] {
            if {$pin in [dict get $cell inputs]} {
                dict lappend sinks $net [list $instance $pin]
            }
        }
    }

    # stages with their side inputs
    set lines {}
    set on_path {}
    set nets {}
    set in_net [dict get $path start]
    foreach stage $stages {
        set instance [dict get $stage instance]
        set body [dict get $instances $instance]
        set cell [dict get $design cells [dict get $body cell]]
        lassign [stage_state [dict get $design arcs [dict get $body cell]] $stage] state
        set connect [dict create]
        set out_net ""
        foreach {pin net} [dict get $body pins] {
            if {$pin eq [dict get $stage pin]} {
                if {$net ne $in_net} {
                    error "chain deck: $instance/$pin is on net $net, the path's previous net is $in_net"
                }
                dict set connect $pin [node $net]
            } elseif {$pin eq [dict get $stage output]} {
                dict set connect $pin [node $net]
                set out_net $net
            } elseif {$pin in [dict get $cell inputs]} {
                if {![dict exists $state $pin]} {
                    error "chain deck: the side state of $instance has no level for $pin"
                }
                set level [dict get $state $pin]
                if {$net in {0 1} && $net != $level} {
                    error "chain deck: $instance/$pin is tied to $net in the netlist, and its table entry needs $level"
                }
                dict set connect $pin [expr {$level ? "vpwr" : "0"}]
            }
        }
        if {$out_net eq ""} {
            error "chain deck: output [dict get $stage output] of path stage $instance drives no net"
        }
        lappend lines [instance_line $instance $cell $connect]
        lappend on_path [list $instance [dict get $stage pin]]
        lappend nets $out_net
        set in_net $out_net
    }
    set end_net $in_net
    if {$end_net ne [dict get $path end]} {
        error "chain deck: the path ends on net $end_net, its endpoint is [dict get $path end]"
    }

    # fanout pins and port loads of every stage's net
    set fanout {}
    set loads {}
    set used [dict create]
    foreach net $nets {
        if {[dict exists $sinks $net]} {
            foreach sink [dict get $sinks $net] {
                lassign $sink instance pin
                if {$sink in $on_path} {
                    continue
                }
                if {[lsearch -exact -index 0 $on_path $instance] >= 0} {
                    error "chain deck: net $net drives side input $pin of path stage $instance"
                }
                set body [dict get $instances $instance]
                set cell [dict get $design cells [dict get $body cell]]
                set connect [dict create $pin [node $net]]
                foreach other [dict get $cell inputs] {
                    if {$other ne $pin} {
                        set tie [expr {[dict exists $body pins $other] ? [dict get $body pins $other] : ""}]
                        dict set connect $other [expr {$tie in {0 1} ? [node $tie] : 0}]
                    }
                }
                set label ${instance}_[string tolower $pin]
                if {[dict exists $used $label]} {
                    continue
                }
                dict set used $label 1
                foreach {other other_net} [dict get $body pins] {
                    if {$other in [dict get $cell outputs] && $other_net in [dict get $netlist outputs]} {
                        # a node of this copy's own, since a cell fed by two path nets has a copy for each
                        set port_node f${label}_[node $other_net]
                        dict set connect $other $port_node
                        lappend loads [format "cload_%s %s 0 %.6e" $port_node $port_node \
                            [expr {1e-12 * [port_load $design $other_net]}]]
                    }
                }
                lappend fanout [instance_line f$label $cell $connect]
            }
        }
        if {$net in [dict get $netlist outputs]} {
            lappend loads [format "cload_%s %s 0 %.6e" [node $net] [node $net] [expr {1e-12 * [port_load $design $net]}]]
        }
    }

    # subcircuits of the cells used
    set texts {}
    foreach line [concat $lines $fanout] {
        set subckt [lindex $line end]
        if {![dict exists $texts $subckt]} {
            dict set texts $subckt [string trim [dict get $design cells $subckt text]]
        }
    }

    # input ramp and measurements
    set lead [set ::blankfill::verify::lead]
    set full [::blankfill::calibrate::ramp $first_library [dict get $first slew]]
    set rising [expr {[dict get $path start_edge] eq "rise"}]
    set from [expr {$rising ? 0.0 : $vdd}]
    set to [expr {$rising ? $vdd : 0.0}]
    set stop [expr {$lead + $full + 4.0 * [dict get $path arrival] + 2e-10}]
    set source [format "vin %s 0 pwl(0 %g %.6e %g %.6e %g %.6e %g)" [node [dict get $path start]] $from $lead $from \
        [expr {$lead + $full}] $to [expr {10.0 * $stop}] $to]
    set measures {}
    set previous [node [dict get $path start]]
    set previous_edge [dict get $path start_edge]
    set previous_level [expr {[dict get $first_library input] * $vdd}]
    foreach stage $stages net $nets index [::blankfill::util::range [llength $stages]] {
        set library [dict get $design libraries [::blankfill::flow::kit_of [dict get $stage cell]]]
        set level [expr {[dict get $library output] * $vdd}]
        lappend measures [list s$index [format "TRIG v(%s) VAL=%g %s=1 TARG v(%s) VAL=%g %s=1" $previous \
            [expr {[dict get $library input] * $vdd}] [string toupper [dict get $stage in_edge]] [node $net] $level \
            [string toupper [dict get $stage out_edge]]]]
        set previous [node $net]
    }
    set last_library [dict get $design libraries [::blankfill::flow::kit_of [dict get [lindex $stages end] cell]]]
    lappend measures [list d [format "TRIG v(%s) VAL=%g %s=1 TARG v(%s) VAL=%g %s=1" [node [dict get $path start]] \
        $previous_level [string toupper [dict get $path start_edge]] [node $end_net] \
        [expr {[dict get $last_library output] * $vdd}] [string toupper [dict get $path end_edge]]]]
    if {$step <= 0} {
        set step [expr {max(min($full / 20.0, $stop / 400.0), 1e-13)}]
    }
    set point [dict create analysis [format "tran %.4e %.6e 0 %.4e" [expr {$stop / 2000.0}] $stop $step] measures $measures]
    set fields [dict create NAME $name MODELS [::blankfill::deck::models [dict get $first_library process]] \
        OPTIONS [::blankfill::deck::options] TEMP [dict get $first_library temp] CELLS [join [dict values $texts] \n] \
        SUPPLIES "vpwr vpwr 0 $vdd" SOURCE $source STAGES [join $lines \n] \
        FANOUT [expr {[llength $fanout] ? [join $fanout \n] : "* no other fanout"}] \
        LOADS [expr {[llength $loads] ? [join $loads \n] : "* no port load"}]]
    set built [::blankfill::deck::compose chain $fields [list $point]]
    dict set built name $name
    return $built
}

# Path and stage delays of a chain deck from ngspice
proc ::blankfill::paths::simulate {name path design {step 0}} {
    set outcome [::blankfill::pool::run_one [chain_deck $name $path $design $step]]
    if {[dict get $outcome status] eq "failed"} {
        error "chain deck $name failed: [dict get $outcome error]"
    }
    set values [dict get $outcome values]
    set stages {}
    foreach index [::blankfill::util::range [llength [dict get $path stages]]] {
        lappend stages [dict get $values s${index}_0]
    }
    return [dict create delay [dict get $values d_0] stages $stages]
}

# Checks

# Difference of each OpenSTA path delay from its chain deck's, and the paths past the bound
# A path's figure is the larger of the two relative differences: OpenSTA's error against
# the chain deck, and the chain deck's difference relative to OpenSTA.
# Returns {worst misses}: the largest figure and the labels past the bound.
#   pairs  {label sta chain} a path
proc ::blankfill::paths::judge {pairs} {
    variable bound
    set worst 0.0
    set misses {}
    foreach pair $pairs {
        lassign $pair label sta chain
        ::blankfill::calibrate::number $sta "OpenSTA delay of $label"
        ::blankfill::calibrate::number $chain "chain delay of $label"
        if {$sta <= 0.0} {
            error "OpenSTA delay of $label is $sta, so no relative difference can be taken"
        }
        if {$chain <= 0.0} {
            error "chain delay of $label is $chain, so no relative difference can be taken"
        }
        set figure [expr {abs($sta - $chain) / min($sta, $chain)}]
        set worst [expr {max($worst, $figure)}]
        if {$figure > $bound} {
            lappend misses [format "%s: OpenSTA %.2f ps against the chain deck's %.2f ps (%+.2f %% of the chain deck, %+.2f %% of OpenSTA)" \
                $label [expr {1e12 * $sta}] [expr {1e12 * $chain}] [error_percent $sta $chain] [expr {100.0 * ($chain - $sta) / $sta}]]
        }
    }
    return [list $worst $misses]
}

# OpenSTA's error against a chain deck, in percent of the chain deck's delay
proc ::blankfill::paths::error_percent {sta chain} {
    return [expr {100.0 * ($sta - $chain) / $chain}]
}

# Differences of SDF-annotated paths from the Liberty-timed ones, by endpoint and start edge
# Returns the problems: a path past the bound, an endpoint of one report missing from the
# other, and a path whose cells differ.
#   worstVar  where given, receives the largest difference over the endpoints that both reports reach
proc ::blankfill::paths::sdf_compare {timed annotated {worstVar ""}} {
    variable sdf_bound
    if {$worstVar ne ""} {
        upvar 1 $worstVar worst
    }
    set worst 0.0
    set problems {}
    set by_end [dict create]
    foreach path $annotated {
        dict set by_end [path_key $path] $path
    }
    foreach path $timed {
        set end [path_key $path]
        if {![dict exists $by_end $end]} {
            lappend problems "endpoint $end has no path in the SDF-annotated report"
            continue
        }
        set other [dict get $by_end $end]
        dict unset by_end $end
        set difference [expr {[dict get $other arrival] - [dict get $path arrival]}]
        set worst [expr {max($worst, abs($difference))}]
        set cells [lmap stage [dict get $path stages] {dict get $stage instance}]
        set other_cells [lmap stage [dict get $other stages] {dict get $stage instance}]
        if {$cells ne $other_cells} {
            lappend problems "endpoint $end is reached through $other_cells with SDF and through $cells from Liberty"
            continue
        }
        if {abs($difference) > $sdf_bound} {
            lappend problems [format "endpoint %s: SDF-annotated %.4f ps against %.4f ps from Liberty (%+.4f ps)" $end \
                [expr {1e12 * [dict get $other arrival]}] [expr {1e12 * [dict get $path arrival]}] [expr {1e12 * $difference}]]
        }
    }
    foreach end [dict keys $by_end] {
        lappend problems "endpoint $end has no path in the Liberty-timed report"
    }
    return $problems
}

# Endpoint of a path, with its start edge where the path names one
proc ::blankfill::paths::path_key {path} {
    if {[dict exists $path start_edge]} {
        return "[dict get $path end] from [dict get $path start_edge]"
    }
    return [dict get $path end]
}

# Arcs of the cells of a written library, as {CELL {OUTPUT {RELATED ...}}}
proc ::blankfill::paths::library_arcs {text} {
    set arcs [dict create]
    foreach cell [::blankfill::liberty::children [::blankfill::liberty::parse $text] cell] {
        set name [dict get $cell name]
        dict set arcs $name [dict create]
        foreach pin [::blankfill::liberty::children $cell pin] {
            if {[::blankfill::liberty::attribute $pin direction] ne "output"} {
                continue
            }
            set related {}
            foreach timing [::blankfill::liberty::children $pin timing] {
                lappend related [::blankfill::liberty::attribute $timing related_pin]
            }
            dict set arcs $name [dict get $pin name] [lsort -unique $related]
        }
    }
    return $arcs
}

# Input pins of a netlist that drive no arc of their cell, each with its pending row
# Returns {missing unlisted}: {instance cell pin output row} of each, and the ones that no row explains.
#   rows  keys of the arc rows of signoff/pending (CELL/CORNER/PIN-OUTPUT/SENSE/EDGE)
proc ::blankfill::paths::missing_arcs {netlist arcs cells corner rows} {
    set missing {}
    set unlisted {}
    dict for {instance body} [dict get $netlist instances] {
        set name [dict get $body cell]
        if {![dict exists $arcs $name]} {
            error "instance $instance is a $name, which no library read holds"
        }
        set cell [dict get $cells $name]
        foreach {pin net} [dict get $body pins] {
            if {$pin ni [dict get $cell inputs] || $net in {0 1}} {
                continue
            }
            foreach output [dict get $cell outputs] {
                if {[dict exists $arcs $name $output] && $pin in [dict get $arcs $name $output]} {
                    continue
                }
                set row [lsearch -inline -glob $rows "$name/$corner/$pin-$output/*"]
                lappend missing [list $instance $name $pin $output $row]
                if {$row eq ""} {
                    lappend unlisted "$instance/$pin ($name) has no arc to $output and no row in signoff/pending"
                }
            }
        }
    }
    return [list $missing $unlisted]
}

# Missing arcs in the fan-in of an endpoint
proc ::blankfill::paths::fan_in {netlist cells end missing} {
    set drivers [dict create]
    dict for {instance body} [dict get $netlist instances] {
        set cell [dict get $cells [dict get $body cell]]
        foreach {pin net} [dict get $body pins] {
            if {$pin in [dict get $cell outputs]} {
                dict set drivers $net $instance
            }
        }
    }
    set found {}
    set queue [list $end]
    set seen {}
    while {[llength $queue]} {
        set net [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {$net in $seen || ![dict exists $drivers $net]} {
            continue
        }
        lappend seen $net
        set instance [dict get $drivers $net]
        foreach item $missing {
            if {[lindex $item 0] eq $instance} {
                lappend found $item
            }
        }
        set body [dict get $netlist instances $instance]
        set cell [dict get $cells [dict get $body cell]]
        foreach {pin input} [dict get $body pins] {
            if {$pin in [dict get $cell inputs]} {
                lappend queue $input
            }
        }
    }
    return $found
}

# OpenSTA

# Run sta/paths.tcl on a design in a folder of its own
# Returns {report untimed output}: the report text, the untimed endpoints and what OpenSTA printed.
#   sdf          {in PATH} to annotate an SDF file, {out PATH} to write one
#   constraints  dict of transition, load, port_loads, and from and to for the two paths
#                between two ports; what it lacks is the namespace's
proc ::blankfill::paths::sta {folder liberties netlist top sdf {constraints {}}} {
    variable transition
    variable load
    variable count
    set constraints [dict merge [dict create transition $transition load $load port_loads {} from "" to ""] $constraints]
    file mkdir $folder
    set tag [expr {[dict exists $sdf in] ? "annotated" : "timed"}]
    set script [file join $folder $tag.tcl]
    set lines [list "# OpenSTA run of $top, written by blank-fill" \
        [list set liberties $liberties] [list set netlist $netlist] [list set top $top] \
        [list set transition [dict get $constraints transition]] [list set load [dict get $constraints load]] \
        [list set port_loads [dict get $constraints port_loads]] [list set count $count] \
        [list set from [dict get $constraints from]] [list set to [dict get $constraints to]] \
        [list set report [file join $folder $tag.rpt]] [list set untimed [file join $folder $tag.untimed]] \
        [list set sdf_in [expr {[dict exists $sdf in] ? [dict get $sdf in] : ""}]] \
        [list set sdf_out [expr {[dict exists $sdf out] ? [dict get $sdf out] : ""}]] \
        [list source [file join $::blankfill::root sta paths.tcl]]]
    ::blankfill::util::write_file $script [join $lines \n]\n
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "OpenSTA failed on $top: [string range $output 0 2000]"
    }
    set output [string trim $output]
    set untimed {}
    foreach line [split [::blankfill::util::read_file [file join $folder $tag.untimed]] \n] {
        if {[regexp {^untimed (\S+)$} $line -> port]} {
            lappend untimed $port
        } elseif {[string trim $line] ne ""} {
            error "OpenSTA's list of untimed endpoints holds '$line'"
        }
    }
    return [list [::blankfill::util::read_file [file join $folder $tag.rpt]] $untimed $output]
}

# Designs

# Time one design and simulate its worst paths, or the two paths between two ports
# Returns a dict of what the report gives, with the problems that fail the run.
#   liberties    {KIT PATH} of each written library the design reads
#   constraints  as ::blankfill::paths::sta takes them
proc ::blankfill::paths::time_design {name folder liberties netlist_path top corner build pending {constraints {}}} {
    variable transition
    variable load
    set constraints [dict merge [dict create transition $transition load $load port_loads {}] $constraints]
    set problems {}
    set netlist [read_netlist [::blankfill::util::read_file $netlist_path]]
    set libraries [dict create]
    set cells [dict create]
    set arcs [dict create]
    set written [dict create]
    dict for {kit path} $liberties {
        dict set libraries $kit [::blankfill::flow::library $kit $corner]
        set library_arcs [library_arcs [::blankfill::util::read_file $path]]
        set written [dict merge $written $library_arcs]
        foreach cell [dict keys $library_arcs] {
            dict set cells $cell [::blankfill::netlist::read $kit $cell]
            dict set arcs $cell [::blankfill::util::read_json [file join $build $corner cells $cell arcs.json]]
        }
    }
    set design [dict create netlist $netlist libraries $libraries cells $cells arcs $arcs load [dict get $constraints load] \
        port_loads [dict get $constraints port_loads]]

    # arcs the netlist needs and the libraries lack
    lassign [missing_arcs $netlist $written $cells $corner [::blankfill::report::pending_arcs $pending]] missing unlisted
    lappend problems {*}$unlisted

    # Liberty timing, with an SDF file written
    set sdf [file join $folder $name.sdf]
    lassign [sta $folder [dict values $liberties] $netlist_path $top [dict create out $sdf] $constraints] report untimed output
    if {$output ne ""} {
        lappend problems "OpenSTA printed while reading and timing $name: [string range $output 0 500]"
    }
    set explained {}
    foreach end $untimed {
        set found [fan_in $netlist $cells $end $missing]
        if {![llength $found]} {
            lappend problems "endpoint $end of $name has no timed path and no missing arc in its fan-in"
        }
        lappend explained [list $end $found]
    }
    set paths [read_report $report [dict keys $cells]]

    # chain decks on the pool
    set decks [lmap path $paths {chain_deck $name-[regsub -all {[^A-Za-z0-9]} [dict get $path end] _]-[dict get $path start_edge] $path $design}]
    set outcomes [::blankfill::pool::run $decks]
    set pairs {}
    set timed {}
    foreach path $paths outcome $outcomes {
        set label "$name [dict get $path start] to [dict get $path end]"
        if {[dict get $outcome status] eq "failed"} {
            lappend problems "the chain deck of $label failed: [dict get $outcome error]"
            continue
        }
        set values [dict get $outcome values]
        set chain [dict get $values d_0]
        set stages [lmap index [::blankfill::util::range [llength [dict get $path stages]]] {dict get $values s${index}_0}]
        lappend pairs [list $label [dict get $path arrival] $chain]
        lappend timed [dict merge $path [dict create chain $chain chain_stages $stages]]
    }
    lassign [judge $pairs] worst misses
    lappend problems {*}$misses

    # SDF read back into a fresh session
    lassign [sta $folder [dict values $liberties] $netlist_path $top [dict create in $sdf] $constraints] annotated_report - annotated_output
    if {$annotated_output ne ""} {
        lappend problems "OpenSTA printed while reading $sdf: [string range $annotated_output 0 500]"
    }
    set annotated [read_report $annotated_report [dict keys $cells]]
    lappend problems {*}[sdf_compare $paths $annotated sdf_worst]
    return [dict create name $name netlist $netlist_path paths $timed worst $worst untimed $explained missing $missing \
        sdf $sdf sdf_worst $sdf_worst problems $problems transition [dict get $constraints transition] \
        between [expr {[dict exists $constraints from] && [dict get $constraints from] ne ""}]]
}

# Map the design of synth/ onto each library, time it and the mixed design, and write build/report/paths.md
# Returns the problems.
proc ::blankfill::paths::run {build corner root} {
    set liberties [dict create]
    foreach kit {sky130hd sky130hdll} {
        set library [dict get [::blankfill::liberty::kit_header $kit $corner] library]
        dict set liberties $kit [file join $build lib $library.lib]
    }
    set pending [file join $root signoff pending]
    set folder [file join $build paths]
    set designs {}
    set mappings {}
    set problems {}

    # each library alone, mapped by Yosys and ABC
    dict for {kit path} $liberties {
        set name blend-[string range $kit 6 end]
        set mapped [::blankfill::synth::map [file join $root synth blend.v] blend $path [file join $folder $name]]
        set left [::blankfill::synth::check_used [dict get $mapped cells] [synth_cells $kit]]
        if {[llength $left]} {
            lappend problems "the mapping onto $path uses no [join $left {, }]"
        }
        lappend mappings [list $kit [dict get $mapped cells]]
        lappend designs [time_design $name [file join $folder $name] [dict create $kit $path] [dict get $mapped netlist] blend \
            $corner $build $pending]
    }

    # both libraries in one netlist
    lappend designs [time_design mixed [file join $folder mixed] $liberties [file join $root synth mixed.v] mixed $corner $build $pending]

    # chains between two ports, at each of their transitions
    variable chains
    dict for {top chain} $chains {
        foreach chain_transition [dict get $chain transitions] {
            set name $top-${chain_transition}ns
            set constraints [dict merge [dict remove $chain transitions] [dict create transition $chain_transition]]
            lappend designs [time_design $name [file join $folder $name] $liberties [file join $root synth $top.v] $top \
                $corner $build $pending $constraints]
        }
    }
    foreach design $designs {
        lappend problems {*}[dict get $design problems]
    }
    report_paths [file join $build report paths.md] $corner $mappings $designs $problems
    return $problems
}

# The six cells of a kit
proc ::blankfill::paths::synth_cells {kit} {
    set prefix [dict get $::blankfill::flow::kits $kit]
    return [lmap base {a21oi_1 mux2_1 o22ai_2 xor2_1 nand3_1 inv_8} {string cat $prefix $base}]
}

# Write build/report/paths.md
proc ::blankfill::paths::report_paths {path corner mappings designs problems} {
    variable bound
    variable transition
    variable load
    variable count
    set lines [list "# Timed paths at $corner" "" "Made by the [::blankfill::report::run_label]." ""]
    lappend lines "synth/blend.v is mapped by Yosys and ABC onto each written library, and synth/mixed.v alternates hd and hdll cells. OpenSTA times each of them with an input transition of $transition ns and an output load of $load pF and reports the worst path of each of its $count worst endpoints." ""
    variable chains
    dict for {top chain} $chains {
        lappend lines "synth/$top.v is timed at input transitions of [join [dict get $chain transitions] { and }] ns, with a load of [dict get $chain load] pF and port loads [join [lmap {port value} [dict get $chain port_loads] {string cat $port " " $value}] {, }] pF, on the rising and the falling path from [dict get $chain from] to [dict get $chain to]." ""
    }
    lappend lines "Each path is simulated at transistor level as a chain deck. OpenSTA's path delay and the chain deck's may differ by at most [expr {round(100 * $bound)}] % of either, and the tables give OpenSTA's error against the chain deck. OpenSTA writes an SDF file with six digits, a fresh session reads it back, and every annotated path delay must equal the Liberty-timed one within 0.1 ps." ""
    lappend lines "## Cells of each mapping" "" "| library | cells used |" "|---|---|"
    foreach mapping $mappings {
        lassign $mapping kit cells
        lappend lines "| $kit | [join [lmap {cell number} $cells {string cat "$cell ($number)"}] {, }] |"
    }
    lappend lines "" "## Paths" ""
    lappend lines "| design | startpoint | endpoint | edges | stages | OpenSTA (ps) | chain deck (ps) | OpenSTA's error (%) |" "|---|---|---|---|---|---|---|---|"
    foreach design $designs {
        foreach timed [dict get $design paths] {
            lappend lines [format "| %s | %s | %s | %s to %s | %s | %.2f | %.2f | %+.2f |" [dict get $design name] \
                [dict get $timed start] [dict get $timed end] [dict get $timed start_edge] [dict get $timed end_edge] \
                [join [lmap stage [dict get $timed stages] {string cat [dict get $stage instance] " (" [dict get $stage cell] ")"}] ", "] \
                [expr {1e12 * [dict get $timed arrival]}] [expr {1e12 * [dict get $timed chain]}] \
                [error_percent [dict get $timed arrival] [dict get $timed chain]]]
        }
    }
    set stage_lines {}
    foreach design $designs {
        if {![dict get $design between]} {
            continue
        }
        foreach timed [dict get $design paths] {
            foreach stage [dict get $timed stages] chain [dict get $timed chain_stages] {
                lappend stage_lines [format "| %s | %s | %s/%s (%s) | %s to %s | %.2f | %.2f | %.2f | %+.2f |" [dict get $design name] \
                    [dict get $timed start_edge] [dict get $stage instance] [dict get $stage pin] [dict get $stage cell] \
                    [dict get $stage in_edge] [dict get $stage out_edge] [expr {1e12 * [dict get $stage slew]}] \
                    [expr {1e12 * [dict get $stage delay]}] [expr {1e12 * $chain}] [error_percent [dict get $stage delay] $chain]]
            }
        }
    }
    if {[llength $stage_lines]} {
        lappend lines "" "## Stages of the paths between two ports" "" "The input slew is OpenSTA's, in the units of the stage's library; a chain deck's stage delay runs from the input's threshold to the output's." ""
        lappend lines "| design | input edge | stage | edges | input slew (ps) | OpenSTA (ps) | chain deck (ps) | OpenSTA's error (%) |" "|---|---|---|---|---|---|---|---|" {*}$stage_lines
    }
    lappend lines "" "## SDF" "" "| design | SDF file | largest difference of an annotated path (ps) |" "|---|---|---|"
    foreach design $designs {
        lappend lines [format "| %s | %s | %.4f |" [dict get $design name] [file tail [dict get $design sdf]] [expr {1e12 * [dict get $design sdf_worst]}]]
    }
    lappend lines "" "## Arcs the libraries lack" "" "An instance input with no arc to its output is not timed through. Each stands beside the row of signoff/pending that lists its arc, and each endpoint with no timed path beside the missing arcs in its fan-in." ""
    lappend lines "| design | instance input | cell | pending row |" "|---|---|---|---|"
    set none 1
    foreach design $designs {
        foreach item [dict get $design missing] {
            lassign $item instance cell pin output row
            lappend lines "| [dict get $design name] | $instance/$pin to $output | $cell | [expr {$row eq "" ? "none" : $row}] |"
            set none 0
        }
    }
    if {$none} {
        lappend lines "| none | | | |"
    }
    lappend lines "" "| design | endpoint with no timed path | missing arcs in its fan-in, with their pending rows |" "|---|---|---|"
    set none 1
    foreach design $designs {
        foreach item [dict get $design untimed] {
            lassign $item end found
            lappend lines "| [dict get $design name] | $end | [join [lmap arc $found {string cat [lindex $arc 0] / [lindex $arc 2] " (" [lindex $arc 4] ")"}] {, }] |"
            set none 0
        }
    }
    if {$none} {
        lappend lines "| none | | |"
    }
    lappend lines "" "## Problems" ""
    if {[llength $problems]} {
        foreach problem $problems {
            lappend lines "- $problem"
        }
    } else {
        lappend lines "None."
    }
    ::blankfill::util::write_file $path [join $lines \n]\n
    return $path
}
