# ----------------------------------------------------------------------------
# finro_ctrl.sdc: clock, port budgets and loads of the logic
# ----------------------------------------------------------------------------
# Range
# One range at a time: full (10 ns) by default, lv (25 ns) when ::finro_range is lv.
# The flow repairs the full range at its slow and fast corners; the low-voltage range
# is timed after the flow at ss_n40C_1v28 and ff_n40C_1v56 with this file read as lv,
# because one session of the flow holds one clock period for all its corners.
if {![info exists ::finro_range]} {
    set ::finro_range [expr {[info exists ::env(FINRO_RANGE)] ? $::env(FINRO_RANGE) : "full"}]
}

# Budgets, ns
#          period  setup  hold  dec  so_max  so_min  access  write
set budget_table {
    full   {10.0   1.5    1.0   0.5  1.5     0.714   4.0     2.5}
    lv     {25.0   3.5    2.5   1.0  3.0     1.589   10.0    6.0}
}
if {![dict exists $budget_table $::finro_range]} {
    error "finro_ctrl.sdc: unknown range $::finro_range (full or lv)"
}
foreach name {period setup hold dec so_max so_min access write} \
        value [dict get $budget_table $::finro_range] {
    set budget($name) $value
}

# Clock
# The RTL's clock root is the whole tree, so the clock is propagated from the start.
create_clock -name clk -period $budget(period) [get_ports CLK]
set_propagated_clock [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
# Bench drivers are kit buf_2 cells. Each output carries its block's input and 5 fF of
# pin wire: decoder A about 7 fF and EN about 31 fF (the decoder's own figures), write
# driver D about 5 fF, and PRE_B's 16 precharge gates with the columns' drawn PRE_B (47 fF,
# as the benches load it). RD carries a kit inverter and 10 fF, as the benches load it.
set data_inputs [get_ports {RST_N WE WA[*] WD[*] RE RA[*] SO[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.012 [get_ports {WA_L[*] RA_L[*]}]
set_load 0.005 [get_ports {WE_L RE_L}]
set_load 0.010 [get_ports {WD_Q[*]}]
set_load 0.036 [get_ports {WEN REN}]
set_load 0.047 [get_ports PRE_B]
set_load 0.012 [get_ports {RD[*]}]

# Address and enables
# Datasheet setup and hold at the macro's pins. The latched lines must then reach each
# decoder its settling time before its EN rises (A at half swing to predecode line at
# 90%, decoder schematic at ss driven by kit buf_2 cells: 0.46 ns full, 0.96 ns lv,
# rounded up), so their output delays count from the enable gates' outputs.
set address_inputs [get_ports {WE WA[*] RE RA[*]}]
set in_max [expr {$budget(period) - $budget(setup)}]
set_input_delay -clock clk -max $in_max $address_inputs
set_input_delay -clock clk -min $budget(hold) $address_inputs
set_output_delay -clock clk -reference_pin [get_pins u_wen/X] -max $budget(dec) [get_ports {WA_L[*] WE_L}]
set_output_delay -clock clk -reference_pin [get_pins u_wen/X] -min 0 [get_ports {WA_L[*] WE_L}]
set_output_delay -clock clk -reference_pin [get_pins u_ren/X] -max $budget(dec) [get_ports {RA_L[*] RE_L}]
set_output_delay -clock clk -reference_pin [get_pins u_ren/X] -min 0 [get_ports {RA_L[*] RE_L}]

# Write data
set_input_delay -clock clk -max $in_max [get_ports {WD[*]}]
set_input_delay -clock clk -min $budget(hold) [get_ports {WD[*]}]

# Sense outputs
# SO rises after CLK rise: 1.5 ns full and 3.0 ns lv at the slow corner, the whole
# macro's read access there (2.10 ns, 4.48 ns) less the logic's own SO to RD (0.60 ns,
# 1.47 ns, bench ctrl at ss). It moves again only after CLK fall, once PRE_B has fallen,
# at least 714 ps full and 1,589 ps lv after the RD latch gate falls (capture, whole
# macro, fast corner), so the falling-edge minimum counts from u_rdg's output.
set_input_delay -clock clk -max $budget(so_max) [get_ports {SO[*]}]
set_input_delay -clock clk -min 0 [get_ports {SO[*]}]
set_input_delay -clock clk -clock_fall -reference_pin [get_pins u_rdg/X] \
    -min $budget(so_min) -add_delay [get_ports {SO[*]}]

# Outputs
# RD must be valid at the datasheet access time after CLK rise. WD_Q must land a whole
# write budget (which counts the landing) before CLK falls, so the write ends within the
# high phase.
set_output_delay -clock clk -max [expr {$budget(period) - $budget(access)}] [get_ports {RD[*]}]
set_output_delay -clock clk -min 0 [get_ports {RD[*]}]
set_output_delay -clock clk -clock_fall -max $budget(write) [get_ports {WD_Q[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {WD_Q[*]}]

# WEN, REN and PRE_B are the clock itself through the kit gates named in the RTL. They
# carry their loads and no output delay: their edges are timed on transistors (bench
# ctrl) and in the whole macro.

# Reset
# RST_N is asynchronous and is released in the low phase, at least a setup time before
# CLK rises, as the benches release it. RE_L is held low while RST_N is low, so the RD
# latch gate stays low through the release and rises first at the next CLK rise: the RD
# latches' recovery counts to the CLK fall after that rise, and their removal has no
# closing edge to meet.
set_input_delay -clock clk -max $in_max [get_ports RST_N]
set_input_delay -clock clk -clock_fall -min 0 -add_delay [get_ports RST_N]
set_multicycle_path -setup 2 -from [get_ports RST_N] -to [get_pins {g_rd[*].u_rd/RESET_B}]
set_false_path -hold -from [get_ports RST_N] -to [get_pins {g_rd[*].u_rd/RESET_B}]
