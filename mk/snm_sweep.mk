# ----------------------------------------------------------------------------
# mk/snm_sweep.mk: hold noise margin against supply
# ----------------------------------------------------------------------------
# Outside CI; writes doc/snm_sweep.csv, doc/snm_sweep.png and doc/butterfly.png.
# One run took 8 minutes, two cores a signoff sim, one signoff sim after another.
SNM_SWEEP_CONFIG ?= signoff/finro.toml

.PHONY: snm-sweep

snm-sweep:
	time $(PYTHON) scripts/snm_sweep.py --config $(SNM_SWEEP_CONFIG) --out build/snm_sweep \
	  --csv doc/snm_sweep.csv --plot doc/snm_sweep.png --butterfly doc/butterfly.png --jobs 2
