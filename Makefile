# Finro: build, simulate and sign off the 16 x 16 register file.
#   make          build everything from source (the logic's netlist, the generated benches)
#   make sim      the typical whole-macro run, both supply ranges (signoff sim, bench macro)
#   make check    the tests: pytest, the logic's Icarus bench, and signoff run on each
#                 configuration in signoff/ (what CI runs)
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all benches sim check pytest signoff snm-sweep clean

all: build/finro_ctrl.sp benches

include mk/ctrl.mk

# Generated benches (committed with their generator; the rule rewrites them).
benches: benches/macro.sp benches/macro_pattern.json
benches/macro.sp benches/macro_pattern.json &: benches/macro_gen.py
	$(PYTHON) benches/macro_gen.py

sim: all
	signoff sim signoff/finro.toml macro --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(RUNS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: all pytest ctrl-icarus signoff

clean:
	rm -rf build
