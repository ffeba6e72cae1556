# ----------------------------------------------------------------------------
# Makefile: build, simulate and sign off Finro
# ----------------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all benches sim check pytest signoff area plots clean pins standby deps environment ci-budget

all: environment build/finro_ctrl.sp build/finro_ctrl_mapped.v benches loads layout

# Python packages the project imports, once a clone (a stamp in build/)
deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# The kit and the flow come with the machine; each must be named before a build.
environment:
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT must name the folder that holds sky130A"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME must name OpenROAD-flow-scripts' flow folder"; exit 1; }

include mk/ctrl.mk
include mk/model.mk
include mk/flow.mk
include mk/loads.mk
include mk/idd_split.mk
include mk/layout.mk
include mk/crossings.mk
include mk/snm_sweep.mk
include mk/glitch.mk

# Generated benches (committed with their generator; the rule rewrites them).
benches: benches/macro.sp benches/macro_pattern.json benches/model_read.sp benches/model_read.json benches/idd_split.sp benches/standby.sp
benches/standby.sp: benches/standby_gen.py benches/macro_gen.py
	$(PYTHON) benches/standby_gen.py
benches/macro.sp benches/macro_pattern.json &: benches/macro_gen.py
	$(PYTHON) benches/macro_gen.py
benches/model_read.sp benches/model_read.json &: benches/model_read_gen.py benches/macro_gen.py
	$(PYTHON) benches/model_read_gen.py

sim: deps all
	signoff sim signoff/finro.toml macro --corner tt

pytest: deps all
	$(PYTHON) -m pytest -q tests

# One memory budget for every configuration. finro.toml runs SIGNOFF_JOBS simulations at
# once: its five whole-macro runs (3.1 GB each) and the model's reference read (2.8 GB)
# start first. The block configurations (column, decoders, write driver) run beside them
# on one more core, one after another, each holding under 1 GB. Together about 21 GB of
# the machine's 24 GB; a ninth simulation of the macro's size overruns it.
SIGNOFF_JOBS ?= 7
BLOCK_RUNS := $(filter-out signoff/finro.toml,$(RUNS))
signoff: all
	@mkdir -p build/logs; \
	(status=0; for config in $(BLOCK_RUNS); do \
	  echo "== signoff run $$config"; signoff run -j 1 $$config || status=1; \
	done; echo $$status > build/logs/blocks.status) > build/logs/blocks.log 2>&1 & \
	echo "== signoff run signoff/finro.toml"; \
	signoff run -j $(SIGNOFF_JOBS) signoff/finro.toml; status=$$?; wait; \
	cat build/logs/blocks.log; \
	[ "$$(cat build/logs/blocks.status)" = 0 ] || status=1; exit $$status

# pytest and the Icarus testbench take the eighth core; their log is printed when the
# sign-off ends.
check: deps all
	@mkdir -p build/logs; \
	($(MAKE) --no-print-directory pytest ctrl-icarus > build/logs/tests.log 2>&1; echo $$? > build/logs/tests.status) & \
	$(MAKE) --no-print-directory signoff; status=$$?; wait; \
	echo "== pytest and the Icarus testbench"; cat build/logs/tests.log; \
	[ "$$(cat build/logs/tests.status)" = 0 ] || status=1; exit $$status

clean:
	rm -rf build

# Area of the drawn blocks, the bit cell and the macro, RBL's coupling to the write
# bitlines and the logic's die; reads the last sign-off runs of the column, the decoders
# and the write driver, and the flow.
area: build/gds/finro_column.gds build/finro_ctrl_mapped.v
	$(PYTHON) scripts/area.py build/signoff/finro_column/report.json build/signoff/finro_dec/report.json \
	  build/signoff/finro_wdrv/report.json build/finro_ctrl_stat.txt $<
	$(PYTHON) scripts/layout_figures.py build/signoff/finro_column/netlists/finro_column.spice \
	  build/flow/results/sky130hd/finro_ctrl/base/6_final.def

# The datasheet's write and read waveforms, from the last sign-off run's macro at tt, and
# the column's picture (committed; rewritten on request).
plots: column-png
	$(PYTHON) scripts/wave_png.py build/signoff/finro/spec/macro/tt benches/macro_pattern.json doc/macro_waves.png

# Input pin capacitance at tt, from a whole-macro run outside CI (about 3 minutes).
pins: all
	signoff sim signoff/finro.toml pins --corner tt -j 1 --out build/pins

# Standby current of the whole macro in both ranges at every corner, outside CI (about
# 3 minutes a corner, two at a time).
standby: all
	signoff sim signoff/finro.toml standby --corner tt,ss,ff,snfp,fnsp -j 2 --out build/standby

# Core-minutes, longest run and ngspice's program size of each bench in the last sign-off run.
ci-budget:
	$(PYTHON) scripts/ci_budget.py build/signoff/finro/spec
