# ----------------------------------------------------------------------------
# sta.tcl: times the flow's final layout at one Liberty corner
# ----------------------------------------------------------------------------
# Corner and range
# scripts/flow_figures.py runs this from the project's root, one corner a session.
set results $::env(FINRO_RESULTS)
set out $::env(FINRO_OUT)
set corner $::env(FINRO_CORNER)
set ::finro_range $::env(FINRO_RANGE)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_liberty $lib_dir/sky130_fd_sc_hd__$corner.lib
read_db $results/6_final.odb
read_sdc flow/finro_ctrl.sdc

# The flow's own extraction (OpenRCX, its one RC corner)
read_spef $results/6_final.spef

# Constraints
# Printed as counts, so that a lost clock, port delay or check shows as a number.
puts "clocks = [llength [all_clocks]]"
foreach clock [all_clocks] {
    puts "clock_period [get_name $clock] = [get_property $clock period]"
}
puts "endpoints = [sta::endpoint_count]"
check_setup -verbose -unconstrained_endpoints > $out/${corner}_unconstrained.rpt

# Reports
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -digits 4 \
    > $out/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -digits 4 \
    > $out/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/${corner}_electrical.rpt
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"

# Antennas, once
if {[info exists ::env(FINRO_ANTENNA)] && $::env(FINRO_ANTENNA)} {
    set nets [check_antennas -report_file $out/antenna.rpt]
    puts "antenna_nets = $nets"
}
puts "sta done: $corner $::finro_range"
