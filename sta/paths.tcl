# Worst paths of one design

# The caller sets liberties, netlist, top, transition, load, port_loads (port and load
# pairs that replace the load), count, report and untimed, optionally sdf_in to annotate
# and sdf_out to write, and optionally from and to: the rising and the falling path
# between these two ports in place of the worst paths.
foreach liberty $liberties {
    read_liberty $liberty
}
read_verilog $netlist
link_design $top

# constraints
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $transition [all_inputs]
set_load $load [all_outputs]
foreach {port port_load} $port_loads {
    set_load $port_load [get_ports $port]
}
if {[info exists sdf_in] && $sdf_in ne ""} {
    read_sdf $sdf_in
}

# OpenSTA (3.1.0 here) marks a timing edge as disabled where the netlist's constants
# make its when condition false or hold its input, and its path search leaves such an
# edge out, but its delay calculator still takes the edge's output slew into the pin's
# worst slew. A non-inverting xor2_1 with its other input tied low then hands on the
# slew of its inverting arc. Each such edge is disabled here, so that the slews follow
# the same edges as the paths.
foreach instance [get_cells *] {
    foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
        if {[$edge is_disabled_constant]} {
            set_disable_timing $edge
        }
    }
}

if {[info exists from] && $from ne ""} {
    # the path from each edge of one port to another
    report_checks -path_delay max -rise_from [get_ports $from] -to [get_ports $to] \
        -fields {slew cap input_pins} -digits 6 > $report
    report_checks -path_delay max -fall_from [get_ports $from] -to [get_ports $to] \
        -fields {slew cap input_pins} -digits 6 >> $report
} else {
    # worst paths, one an endpoint
    report_checks -path_delay max -group_path_count $count -endpoint_path_count 1 \
        -fields {slew cap input_pins} -digits 6 > $report
}

# endpoints that no path reaches
set channel [open $untimed w]
foreach port [all_outputs] {
    if {![llength [find_timing_paths -to $port -path_delay max]]} {
        puts $channel "untimed [get_full_name $port]"
    }
}
close $channel

if {[info exists sdf_out] && $sdf_out ne ""} {
    write_sdf -digits 6 $sdf_out
}
