# ----------------------------------------------------------------------------
# synth_ctrl.tcl: maps the logic onto sky130_fd_sc_hd
# ----------------------------------------------------------------------------
# Run from the project root with TMPDIR=/tmp (abc can hang otherwise). Cells the stock
# flow excludes stay out: the platform's DONT_USE_CELLS and every lpflow_* cell.
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/finro_ctrl_mapped.v

# DONT_USE_CELLS from the flow's platform file (backslash-continued make variable).
set fh [open $::env(FLOW_HOME)/platforms/sky130hd/config.mk]
set mk [string map [list "\\\n" " "] [read $fh]]
close $fh
set dont_use {sky130_fd_sc_hd__lpflow_*}
foreach line [split $mk "\n"] {
    if {[regexp {^\s*export\s+DONT_USE_CELLS\s*\+?=\s*(.*)$} $line -> cells]} {
        foreach c $cells { lappend dont_use $c }
    }
}
if {[llength $dont_use] < 2} { error "DONT_USE_CELLS not found in the platform config" }
set du_args {}
foreach c $dont_use { lappend du_args -dont_use $c }

# Kit cells instantiated by name in the RTL are black boxes here.
read_liberty -lib $lib
read_slang rtl/finro_ctrl.sv --top finro_ctrl
hierarchy -check -top finro_ctrl
synth -top finro_ctrl -flatten
dfflibmap -liberty $lib {*}$du_args
abc -liberty $lib {*}$du_args
opt_clean -purge
# No constants are expected; tie cells would show here if any were.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
tee -o build/finro_ctrl_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out
