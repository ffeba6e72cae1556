# ----------------------------------------------------------------------------
# mk/crossings.mk: block benches at the crossings of the ranges
# ----------------------------------------------------------------------------
# Outside CI: about 8 minutes at one core a run. Writes doc/crossings.md.
CROSSINGS_CONFIG ?= signoff/finro.toml

.PHONY: crossings

crossings: all
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS_CONFIG) --out build/crossings --doc doc/crossings.md
