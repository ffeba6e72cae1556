# ----------------------------------------------------------------------------
# mk/model.mk: the real-number model, its benches and the reset test
# ----------------------------------------------------------------------------
# The logic bench runs on the budget table, as bench logic in signoff/finro.toml does.
MODEL_STAGES  ?= tests/cases/logic/stages_budget.json
RESET_NETLIST ?= build/finro_ctrl_mapped.v

.PHONY: logic model-access reset-icarus

# Random traffic on the model (cocotb, Verilator) at the typical supplies, and the reset
# test on the RTL and the netlist (Icarus), as the logic bench runs them; works in build/logic.
logic: $(RESET_NETLIST)
	$(PYTHON) -m finro.logic --netlist $(RESET_NETLIST) --stages $(MODEL_STAGES) --vdd 1.8 --vdd-lv 1.4

# Read access of the model from a stage file, at the typical supplies.
model-access:
	$(PYTHON) -m finro.model_access $(MODEL_STAGES) build/model_access --vdd 1.8 --vdd-lv 1.4

# Reset test alone, on the RTL.
build/tb_reset.vvp: tests/rtl/tb_reset.sv rtl/finro_ctrl.sv mk/model.mk
	@mkdir -p build
	iverilog $(CTRL_IVFLAGS) -o $@ -s tb_reset \
	  $(CTRL_KIT_V)/primitives.v $(CTRL_KIT_V)/sky130_fd_sc_hd.v rtl/finro_ctrl.sv tests/rtl/tb_reset.sv

reset-icarus: build/tb_reset.vvp
	vvp -n $<
