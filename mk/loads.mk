# ----------------------------------------------------------------------------
# mk/loads.mk: wire-load files of the benches
# ----------------------------------------------------------------------------
LOADS := benches/loads/macro.sp benches/loads/ctrl.sp benches/loads/model_logic.sp benches/loads/dec_en.sp

.PHONY: loads

loads: $(LOADS)

# Generated from the flow's SPEF and the floorplan table (committed with the script).
$(LOADS) &: scripts/bench_loads.py $(FLOW_RESULTS)/6_final.v build/finro_ctrl.sp macro/finro_macro.sp \
            benches/ctrl.sp benches/model_logic.sp
	$(PYTHON) scripts/bench_loads.py
