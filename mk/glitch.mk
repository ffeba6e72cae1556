# ----------------------------------------------------------------------------
# mk/glitch.mk: unselected-wordline glitch at a finer step
# ----------------------------------------------------------------------------
# Outside CI. Reruns a few cycles of bench macro, with a lead-in and a lead-out cycle,
# at one corner with a finer largest step; the window names the cycles that bench
# macro's glitch_*_cycle figures point at. Two cycles took 2.3 minutes at snfp, one core.
# GLITCH_AT sets a temperature or supply apart from the corner's (temp=125).
GLITCH_WINDOW ?= full:67-68
GLITCH_CORNER ?= snfp
GLITCH_STEP   ?= 0.05
GLITCH_AT     ?=
GLITCH_DIR    ?= build/glitch_fine

.PHONY: glitch-fine

glitch-fine: build/finro_ctrl.sp layout
	@mkdir -p $(GLITCH_DIR)
	$(PYTHON) benches/macro_gen.py --window $(GLITCH_WINDOW) --max-step $(GLITCH_STEP) --out $(GLITCH_DIR)
	printf '%s\n' 'include = "signoff/finro.toml"' '' '[[bench]]' 'name = "glitch_fine"' \
	  'deck = "$(GLITCH_DIR)/macro.sp"' \
	  'post = "python3 -m finro.macro $$SIGNOFF_DIR $(GLITCH_DIR)/macro_pattern.json --glitch"' \
	  'minutes = 60' > $(GLITCH_DIR)/glitch.toml
	signoff sim $(GLITCH_DIR)/glitch.toml glitch_fine --corner $(GLITCH_CORNER) $(if $(GLITCH_AT),--at $(GLITCH_AT)) \
	  -j 1 --out $(GLITCH_DIR)/run
