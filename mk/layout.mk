# ----------------------------------------------------------------------------
# mk/layout.mk: the drawn read column
# ----------------------------------------------------------------------------
# KLayout's Python module: the machine's EDA Python where it is set.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout

layout: build/gds/finro_column.gds

build/gds/finro_column.gds: layout/finro_column.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/finro_column.py $@

# The README's picture of the column (committed; rewritten on request).
.PHONY: column-png
column-png: build/gds/finro_column.gds
	$(KLAYOUT_PYTHON) layout/column_png.py $< doc/column_layout.png
