# Worst paths of one design

# The caller sets liberties, netlist, top, transition, load, count, report and
# untimed, and optionally sdf_in to annotate and sdf_out to write.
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
if {[info exists sdf_in] && $sdf_in ne ""} {
    read_sdf $sdf_in
}

# worst paths, one an endpoint
report_checks -path_delay max -group_path_count $count -endpoint_path_count 1 \
    -fields {slew cap input_pins} -digits 6 > $report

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
