# ----------------------------------------------------------------------------
# Makefile: build, simulate and sign off Finro
# ----------------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all benches sim check pytest signoff area plots clean

all: build/finro_ctrl.sp build/finro_ctrl_mapped.v benches loads layout

include mk/ctrl.mk
include mk/model.mk
include mk/flow.mk
include mk/loads.mk
include mk/idd_split.mk
include mk/layout.mk
include mk/crossings.mk
include mk/snm_sweep.mk

# Generated benches (committed with their generator; the rule rewrites them).
benches: benches/macro.sp benches/macro_pattern.json benches/model_read.sp benches/model_read.json benches/idd_split.sp
benches/macro.sp benches/macro_pattern.json &: benches/macro_gen.py
	$(PYTHON) benches/macro_gen.py
benches/model_read.sp benches/model_read.json &: benches/model_read_gen.py benches/macro_gen.py
	$(PYTHON) benches/model_read_gen.py

sim: all
	signoff sim signoff/finro.toml macro --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration at once: the column's is small beside the macro's, so the two
# share the cores; each log is printed whole when its run ends. Seven runs at a time, not
# eight: a whole-macro run holds 2.9 GB, and eight of them (five macro runs and three
# model benches' reads) overran the machine's 24 GB.
SIGNOFF_JOBS ?= 7
signoff: all
	@mkdir -p build/logs; status=0; \
	for config in $(RUNS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run -j $(SIGNOFF_JOBS) $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status) & \
	done; wait; \
	for config in $(RUNS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.status)" = 0 ] || status=1; \
	done; exit $$status

check: all pytest ctrl-icarus signoff

clean:
	rm -rf build

# Area of the column, the bit cell and the macro; reads the column's last sign-off run.
area: build/gds/finro_column.gds build/finro_ctrl_mapped.v
	$(PYTHON) scripts/area.py build/signoff/finro_column/report.json build/finro_ctrl_stat.txt $<

# The datasheet's write and read waveforms, from the last sign-off run's macro at tt, and
# the column's picture (committed; rewritten on request).
plots: column-png
	$(PYTHON) scripts/wave_png.py build/signoff/finro/spec/macro/tt benches/macro_pattern.json doc/macro_waves.png
