# ----------------------------------------------------------------------------
# keep.tcl: holds the kit cells named in the RTL as drawn
# ----------------------------------------------------------------------------
# Named kit cells
set kept_cells {u_clk_root u_wen u_ren u_rdg u_lg u_pre_or u_pre_dly u_pre_b}

# Nets between them
# CLK keeps its one load, and WEN, REN and PRE_B their sized drivers.
set kept_nets {CLK clk_r lg_n rdg rd_or rd_dly WEN REN PRE_B}

# Latches
# The 42 latches are not dont_touch: OpenROAD then refuses to buffer any net into them
# (RST_N, 42 loads, stops the flow with RSZ-3006). Their larger sizes are on the
# DONT_USE list instead, and lg_n and rdg, their gate nets, are kept above.
set latches [get_cells -quiet {g_al[*].u_al g_wd[*].u_wd g_rd[*].u_rd}]

set found_cells [get_cells -quiet $kept_cells]
set found_nets [get_nets -quiet $kept_nets]
if {[llength $found_cells] != [llength $kept_cells] || [llength $found_nets] != [llength $kept_nets]
    || [llength $latches] != 42} {
    error "keep.tcl: found [llength $found_cells] of [llength $kept_cells] cells,\
        [llength $found_nets] of [llength $kept_nets] nets, [llength $latches] of 42 latches"
}

# Flags
# This runs as POST_SYNTH_TCL, so the flags are saved in 1_synth.odb and every later
# step (buffer removal, resizing, port buffers, repair) leaves these alone.
set_dont_touch $found_cells
set_dont_touch $found_nets
puts "keep.tcl: [llength $found_cells] cells and [llength $found_nets] nets set dont_touch"
