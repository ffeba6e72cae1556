# ----------------------------------------------------------------------------
# mk/ctrl.mk: the logic's synthesis, netlist and RTL testbench
# ----------------------------------------------------------------------------
CTRL_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_SPICE   := $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice
CTRL_KIT_V   := $(CTRL_KIT)/verilog
CTRL_IVFLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.1 -I$(CTRL_KIT_V)

.PHONY: ctrl ctrl-icarus

ctrl: build/finro_ctrl_mapped.v

# Mapped Verilog (generated: not committed).
build/finro_ctrl_mapped.v: rtl/finro_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/finro_ctrl_synth.log -c scripts/synth_ctrl.tcl

# RTL bench: the kit cells instantiated in the RTL come from the kit's functional models,
# sequential ones with a 100 ps unit delay (the kit models' UNIT_DELAY).
build/tb_ctrl.vvp: tests/rtl/tb_ctrl.sv rtl/finro_ctrl.sv mk/ctrl.mk
	@mkdir -p build
	iverilog $(CTRL_IVFLAGS) -o $@ -s tb_ctrl \
	  $(CTRL_KIT_V)/primitives.v $(CTRL_KIT_V)/sky130_fd_sc_hd.v rtl/finro_ctrl.sv tests/rtl/tb_ctrl.sv

ctrl-icarus: build/tb_ctrl.vvp
	vvp -n $<
