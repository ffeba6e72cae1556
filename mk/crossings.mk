# ----------------------------------------------------------------------------
# mk/crossings.mk: block benches at the crossings of the ranges
# ----------------------------------------------------------------------------
# Outside CI; writes doc/crossings.md. One run took 16 minutes, two cores a signoff sim.
CROSSINGS_CONFIG ?= signoff/finro.toml

.PHONY: crossings

crossings: all
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS_CONFIG) --out build/crossings --doc doc/crossings.md
