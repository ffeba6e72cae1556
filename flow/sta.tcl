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

# Reports
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -digits 4 \
    > $out/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -digits 4 \
    > $out/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/${corner}_electrical.rpt

# Antennas, once
if {[info exists ::env(FINRO_ANTENNA)] && $::env(FINRO_ANTENNA)} {
    set nets [check_antennas -report_file $out/antenna.rpt]
    puts "antenna_nets = $nets"
}
puts "sta done: $corner $::finro_range"
