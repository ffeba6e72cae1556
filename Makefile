# ----------------------------------------------------------------------------
# Makefile: build, simulate and sign off Finro
# ----------------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all benches sim check pytest signoff area clean

all: build/finro_ctrl.sp benches layout

include mk/ctrl.mk
include mk/layout.mk
include mk/crossings.mk

# Generated benches (committed with their generator; the rule rewrites them).
benches: benches/macro.sp benches/macro_pattern.json
benches/macro.sp benches/macro_pattern.json &: benches/macro_gen.py
	$(PYTHON) benches/macro_gen.py

sim: all
	signoff sim signoff/finro.toml macro --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration at once: the column's is small beside the macro's, so the two
# share the cores; each log is printed whole when its run ends.
signoff: all
	@mkdir -p build/logs; status=0; \
	for config in $(RUNS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status) & \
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
area: build/gds/finro_column.gds build/finro_ctrl.sp
	$(PYTHON) scripts/area.py build/signoff/finro_column/report.json build/finro_ctrl_stat.txt $<
