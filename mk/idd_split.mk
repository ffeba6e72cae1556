# ----------------------------------------------------------------------------
# mk/idd_split.mk: supply current by block (outside CI)
# ----------------------------------------------------------------------------
IDD_SPLIT_VIEW ?=
IDD_SPLIT_RUN  := build/idd_split_run

.PHONY: idd-split

benches/idd_split.sp: benches/idd_split_gen.py benches/macro_gen.py
	$(PYTHON) benches/idd_split_gen.py

build/idd_split/finro_macro.sp: macro/finro_macro.sp scripts/split_supply.py
	$(PYTHON) scripts/split_supply.py $< $@

# Bench macro's steady cycles at tt, each block on its own supply, one core; the drawn
# blocks' extraction, or IDD_SPLIT_VIEW=--schematic for the hand-written blocks.
idd-split: build/idd_split/finro_macro.sp build/finro_ctrl.sp benches/idd_split.sp $(LOADS)
	signoff sim benches/idd_split.toml idd_split --corner tt -j 1 $(IDD_SPLIT_VIEW) --out $(IDD_SPLIT_RUN) \
	  > $(IDD_SPLIT_RUN).log 2>&1 || (tail -20 $(IDD_SPLIT_RUN).log; exit 1)
	@awk '/^(total|blocks|array|wdrv|wdec|rdec|logic)_(full|lv)_ma |^(errors|checked|cycles)_(full|lv) / \
	  { split($$1, part, "_"); if (!(part[1] in seen)) { seen[part[1]] = 1; order[++n] = part[1] } v[part[1], part[2]] = $$3 } \
	  END { if (n != 10 || length(v) != 20) { print "idd-split: figures missing from the run log"; exit 1 } \
	        printf "%-8s %10s %10s\n", "mA", "full", "lv"; \
	        for (i = 1; i <= n; i++) printf "%-8s %10.4f %10.4f\n", order[i], v[order[i], "full"], v[order[i], "lv"] }' \
	  $(IDD_SPLIT_RUN)/spec/idd_split/tt/run.log
