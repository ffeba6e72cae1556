# Design failures

Each failure met while designing Finro, with its cause and fix. Figures name their run.

## Decoder bench: glitch window opened on the selected line's own fall
- Seen: bench dec at ss (schematic, `signoff sim ... dec --corner ss`) printed glitch_mv_lv = 1277 mV.
- Cause: the window for wordline 0 opened 1 ns after EN fell, but at ss 1.33 V that line's own
  fall ends 0.54 ns past EN's 50% point, which itself comes about 0.5 ns after its source edge:
  the bench measured the selected line still falling, not a glitch.
- Fix: each glitch window opens only after the selected line's own fall and after the
  address changes made with EN high have settled; the same run then gave 0.36 mV.

## Write driver: bitline skew at slow corner, low supply
- Seen: bench wdrv at ss, 1.33 V (schematic): 56 ps between WBL and WBLB edges.
- Cause: at slow and cold the output inverter trips above VDD/2, so the rising edge through
  the always-on transmission gate (the WBLB path's delay match) lagged the inverter path.
- Fix: transmission-gate PMOS widened from 1.3 um to 2 um: 39 ps in the same run.

## Bench snm: supply vector lost between sweeps
- Seen: the first snm run failed in every sample with "Bad syntax ... .dc vqb 0".
- Cause: an ngspice vector belongs to the plot that made it; after the first `dc` the supply
  vector taken from the operating point was no longer in the current plot, so `$&vs`
  expanded to nothing.
- Fix: the supply and step are kept as control-language strings (`set vs = "$&vs"`).

## Bench macro: PWL sources ramped over whole cycles
- Seen: the first generated macro deck drove CLK from 0 at t = 0 straight to VDD at 10 ns.
- Cause: the generator folded repeated levels out of each PWL, dropping the point that holds
  a level until the next edge.
- Fix: every edge writes both its points; the generator asserts that times are in order.
