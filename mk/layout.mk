# ----------------------------------------------------------------------------
# mk/layout.mk: the drawn column, row decoders and write driver
# ----------------------------------------------------------------------------
# KLayout's Python module: the machine's EDA Python where it is set.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout

layout: build/gds/finro_column.gds build/gds/finro_decw.gds build/gds/finro_decr.gds build/gds/finro_wdrv.gds

build/gds/finro_column.gds: layout/finro_column.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/finro_column.py $@

# Both decoders come from one script; they take the column's row table.
build/gds/finro_decw.gds build/gds/finro_decr.gds &: layout/finro_dec.py layout/finro_column.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/finro_dec.py build/gds

build/gds/finro_wdrv.gds: layout/finro_wdrv.py layout/finro_column.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/finro_wdrv.py $@

# The README's picture of the column (committed; rewritten on request).
.PHONY: column-png
column-png: build/gds/finro_column.gds
	$(KLAYOUT_PYTHON) layout/column_png.py $< doc/column_layout.png

# The datasheet's pictures of the decoders and the write driver (committed; rewritten on
# request).
.PHONY: block-pngs
block-pngs: build/gds/finro_decw.gds build/gds/finro_decr.gds build/gds/finro_wdrv.gds
	$(KLAYOUT_PYTHON) layout/block_png.py build/gds/finro_decw.gds doc/decw_layout.png 420 560
	$(KLAYOUT_PYTHON) layout/block_png.py build/gds/finro_decr.gds doc/decr_layout.png 420 560
	$(KLAYOUT_PYTHON) layout/block_png.py build/gds/finro_wdrv.gds doc/wdrv_layout.png 500 420
