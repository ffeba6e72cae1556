# ----------------------------------------------------------------------------
# mk/flow.mk: the logic through the kit's stock OpenROAD flow
# ----------------------------------------------------------------------------
FLOW_WORK    := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/finro_ctrl/base
FLOW_INPUTS  := rtl/finro_ctrl.sv flow/config.mk flow/finro_ctrl.sdc flow/keep.tcl flow/cts.tcl

.PHONY: flow flow-figures

flow: $(FLOW_RESULTS)/6_final.v

# The stock flow from RTL to the final layout, run from its own folder so that nothing
# is written under FLOW_HOME (generated: not committed).
$(FLOW_RESULTS)/6_final.v: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=2 finish \
	  > $(FLOW_WORK)/flow.log 2>&1 || (tail -40 $(FLOW_WORK)/flow.log; exit 1)

# The transistor benches simulate the flow's final netlist (generated: not committed).
build/finro_ctrl.sp: $(FLOW_RESULTS)/6_final.v scripts/ctrl_spice.py
	python3 scripts/ctrl_spice.py $(FLOW_RESULTS)/6_final.v $(CTRL_SPICE) $@

flow-figures: $(FLOW_RESULTS)/6_final.v
	python3 scripts/flow_figures.py build/flow
