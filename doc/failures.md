# Design failures

Each failure met while designing Finro, with its cause and fix. Figures name their run.

## 1. Decoder bench: glitch window opened on the selected line's own fall
- Seen: bench dec at ss (schematic, `signoff sim ... dec --corner ss`) printed glitch_mv_lv = 1277 mV.
- Cause: the window for wordline 0 opened 1 ns after EN fell, but at ss 1.33 V that line's own
  fall ends 0.54 ns past EN's 50% point, which itself comes about 0.5 ns after its source edge:
  the bench measured the selected line still falling, not a glitch.
- Fix: each glitch window opens only after the selected line's own fall and after the
  address changes made with EN high have settled; the same run then gave 0.36 mV.

## 2. Write driver: bitline skew at slow corner, low supply
- Seen: bench wdrv at ss, 1.33 V (schematic): 56 ps between WBL and WBLB edges.
- Cause: at slow and cold the output inverter trips above VDD/2, so the rising edge through
  the always-on transmission gate (the WBLB path's delay match) lagged the inverter path.
- Fix: transmission-gate PMOS widened from 1.3 um to 2 um: 39 ps in the same run.

## 3. Bench snm: supply vector lost between sweeps
- Seen: the first snm run failed in every sample with "Bad syntax ... .dc vqb 0".
- Cause: an ngspice vector belongs to the plot that made it; after the first `dc` the supply
  vector taken from the operating point was no longer in the current plot, so `$&vs`
  expanded to nothing.
- Fix: the supply and step are kept as control-language strings (`set vs = "$&vs"`).

## 4. Bench macro: PWL sources ramped over whole cycles
- Seen: the first generated macro deck drove CLK from 0 at t = 0 straight to VDD at 10 ns.
- Cause: the generator folded repeated levels out of each PWL, dropping the point that holds
  a level until the next edge.
- Fix: every edge writes both its points; the generator asserts that times are in order.

## 5. Bit cell: write margin too thin at slow-NMOS fast-PMOS
- Seen: bench write at snfp, 1.33 V, -40 C (schematic): 409 mV with pull-ups 0.42/0.25 um
  and access devices 0.64 um wide: just over the 400 mV budget, within three sigma of
  mismatch of the 250 mV limit.
- Cause: the flip point is capped by the other inverter's trip, and Q did not follow WBL
  closely enough against a fast PMOS.
- Fix: pull-up length 0.35 um (431 mV), then access width 0.84 um (471 mV at -40 C, 488 mV
  at 125 C, same bench).

## 6. Sense: a longer NMOS lowered the trip point at low supply
- Seen: sense NMOS lengths of 0.5 and 1.0 um put the trip point at 0.63 and 0.62 V at ss,
  -40 C, 1.33 V, against 0.66 V at 0.15 um (column DC sweeps, schematic).
- Cause: in this kit's nfet_01v8 the minimum-length device has the highest threshold.
- Fix: NMOS 0.42/0.15 um and the PMOS widened to 3.0 um: 0.67 V at ss -40 C 1.33 V and
  0.95 V at tt 1.8 V.

## 7. Bench hold: trip value lost between analyses
- Seen: runs voided with "&trip_full_v: no such variable".
- Cause: each analysis opens a new plot, and a measure from the earlier DC plot is no
  longer visible.
- Fix: each trip point is kept as a control-language string right after its measure.

## 8. Bench hold: DC sweeps 40 times slower under signoff
- Seen: 76 s for a 1000-point DC sweep under signoff, 2 s in plain ngspice.
- Cause: signoff runs ngspice with ngbehavior=hsa, and in that mode a DC sweep solves every
  point from scratch (a full operating point with gmin stepping) instead of starting from
  the last point. A run of 262 sweep points took about 230 s of its 240 s in the sweeps
  (ff, 125 C, one mismatch sample, 2026-12-26, eight runs sharing the machine).
- Fix: first the sweep was cut to 0.3-1.6 V in 10 mV steps (131 points a range). Then
  the trip point came from a slow transient ramp of RBL from 0.3 V to the supply in
  200 ns on the same column: 13 s a run in place of 80-250 s. The sense lags the ramp, so
  the trip point reads 2.4 mV (full range) and 2.8 mV (low-voltage range) above the DC
  sweep's 1.1851 V and 0.8793 V (`signoff sim signoff/finro.toml hold --corner ff
  --samples 0`, schematic decoder, extracted column), which lowers the hold figures by as
  much.

## 9. Bench write: start state read at the first time step
- Seen: q_start_v = 1.366 V, above the 1.33 V supply (bench write at snfp, schematic).
- Cause: the first step after .ic releases the node.
- Fix: the start state is sampled at 5 ns, settled and before WBL moves.

## 10. Column: cell nodes not reachable by their instance path
- Seen: benches could not set or probe xcol.xc3.q.
- Cause: ngspice names a subcircuit's port node after the parent's net it connects to
  (xcol.q3), not by the instance path.
- Fix: each cell's Q and QB went to column nets named xcI.q and xcI.qb; once the column
  was drawn they became q0..q15 and qb0..qb15, which the flat extracted column also has
  (entry 17).

## 11. Logic: asynchronous reset lost in synthesis
- Seen: Yosys mapped the latches with asynchronous clear onto plain dlxtp latches, folding
  the clear into gate and data through and2_0 and nand2 cells: no asynchronous reset (R8).
- Fix: the RTL names the kit's dlrtn_1 and dlrtp_1 latches.

## 12. Logic bench: blind to the interlocks
- Seen: the RTL bench's ordering monitors passed with either interlock removed.
- Cause: the kit's functional models have zero-delay gates, so ordering never showed.
- Fix: the bench holds WEN, REN or RDG high in the low phase and checks that the latches
  stay closed and PRE_B stays high; with either interlock removed it now fails.

## 13. Logic bench: unit delay of 1 ns
- Seen: the reset check failed.
- Cause: -DUNIT_DELAY=#1 means 1 ns under the kit models' 1 ns time unit.
- Fix: #0.1.

## 14. Kit cells of the logic inherited the library's schematic path
- Seen: "schematic of sky130_fd_sc_hd__buf_2: there is no file cells/sky130_fd_sc_hd__buf_2.sp".
- Cause: [[cell]] entries take [library]'s schematic = "cells/{cell}.sp".
- Fix: schematic = "" on each kit cell entry; signoff then extracts them from the kit's layout.

## 15. Macro bench: hold and setup times too short for the logic's latch path
- Seen (by analysis, before any failing run): the first pattern changed inputs 0.5 ns
  after CLK rose (full range).
- Cause: the address latches close on the clock root through an OR3, about 0.3 ns after
  the pin at tt and longer at slow corners, leaving little or no hold margin.
- Fix: datasheet input timing of 1.0 ns hold and 1.5 ns setup (full range), 2.5 ns and
  3.5 ns (low-voltage range), the setup covering decoder settling.

## 16. Bit cell: retention above 0.5 V at ss under mismatch
- Seen: bench retention at ss, -40 C, 30 mismatch samples (schematic, `signoff sim
  signoff/finro.toml retention --corner ss`): worst sample 520 mV against the stretch
  limit of 500 mV, with pull-ups 0.42/0.35 um and pull-downs 0.42/0.18 um.
- Cause: at ss and -40 C the pull-up is the weak side near retention, and the worst
  sample's threshold mismatch closes one lobe first.
- Attempts, same bench, corner and 30 samples (worst sample, then range):

  | Attempt | Pull-up W/L (um) | Pull-down W/L (um) | Worst | Range |
  |---|---|---|---|---|
  | 1: longer pull-down | 0.42/0.35 | 0.42/0.25 | 518 mV | 420-518 mV |
  | 2: wider pull-down | 0.42/0.35 | 0.64/0.18 | 494 mV | 421-494 mV |
  | 2a: wider pull-down still | 0.42/0.35 | 0.84/0.18 | 495 mV | 422-495 mV |
  | 2b: weaker pull-up | 0.42/0.50 | 0.64/0.18 | 525 mV | 473-525 mV |
  | 2c: wider pull-up | 0.55/0.35 | 0.64/0.18 | 498 mV | 446-498 mV |
  | 3: shorter pull-up | 0.42/0.25 | 0.64/0.18 | 423 mV | 348-423 mV |

- Fix: attempt 3. Over all five corners and 30 samples the worst retention is 423 mV
  (ss); the hold noise margin at 1.33 V is at least 422 mV (fnsp), the write margin at
  snfp and 1.33 V is 430 mV at -40 C and 445 mV at 125 C, and the standby leakage at ff,
  125 C, 1.47 V rises from 0.19 to 0.48 nA a bit (all schematic, benches retention, snm,
  write and leak of the committed cell).

## 17. Bench hold: set states lost with the column's net names
- Seen: `signoff sim signoff/finro.toml hold --corner ff` stopped with ".ic syntax error"
  and measured neither row.
- Cause: the column's storage nets became q0..q15 and qb0..qb15 (so that the flat
  extracted column has the same names), while the bench still named xf.xc0.q.
- Fix: the bench sets and probes xf.q0..q15 and xl.q0..q15.

## 18. Sense: comments understated its load and its delay
- Seen: the sense's comments gave SO's load as a latch input of about 2 fF and its edge
  as tens of ps.
- Cause: in the logic SO drives a clkinv_1 (3.1 fF in the kit's typical Liberty), and at
  ss the step from RBL at the trip point to SO at half the supply takes 0.12 ns (full
  range) and 0.22 ns (low-voltage range), schematic, column characterisation decks.
- Fix: comments corrected; the precharge times in finro_pre are the measured 0.72 ns
  (1.62 V) and 1.33 ns (1.33 V), slow and cold, 0 V to 95%.

## 19. Macro bench: a larger transient step moved the extreme figures
- Seen: bench macro with the largest step at 0.3, 0.5, 1.0 and 2.5 ns against 0.2 ns
  (schematic, tt; 1.0 ns also at ss): glitch_lv -20% to -25%, capture_lv +10% to -2.4%
  at tt, and access_full +3.3%, glitch_full +20% at ss, though the full-range access at
  tt moved by 0.02%.
- Cause: the glitch and capture figures are extremes of short, slow-moving events in
  quiet stretches, where the step grows to its limit; the interpolated waveform then
  misses or smears them.
- Fix: none that keeps the figures within 1%; the step stays at 0.2 ns, and the pattern
  still grew to 67 cycles, since the 0.2 ns run of 67 cycles took 1,465 s at tt against
  1,469 s for the former 56 cycles with the wire estimates.

## 20. Drawn column: DRC and LVS faults of the first drafts
Each was found by `signoff run signoff/finro_column.toml --only drc,lvs,pex` on the
script's output and mended in layout/finro_column.py.
- Mirrored cells: the WWL contact pad stood 0.06 um above its gate, 0.17 um from the
  mirrored cell's pad (poly.2, li.3, met1.2). The pad now sits flush with the gate's edge.
- Tap rows: the swapped implants met the cells' implants only at corners (nsdm and psdm
  width and spacing). The n implant now overhangs the well by 0.38 um and the p taps are
  shorter.
- LV shorted to SO: the LV switch's gate endcap overlapped the keeper gate's endcap; a
  same-layer overlap merges, so DRC can't see it. The switch moved right.
- KM shorted to VDD: an mcon at the VDD track's end landed on KM's li. Removed.
- Poly contacts open in LVS for want of npc: npc is now drawn over every poly contact,
  as boxes that merge with the mirrored cell's.
- RBL coupled 0.51 fF to WBL and none to WBLB in the first floorplan, because WBL's li
  ran under the RBL track. The strips were reordered so every bitline contact lies under
  its own track: 0.009 fF and 0 (extracted column).

## 21. Macro: unselected write wordline lifted by its own row's read wordline
- Seen: bench macro on the extracted column (the first run of the drawn column in all 16
  positions): the highest unselected wordline rose from 7 mV (schematic) to 94 mV at tt
  and 104 mV at ff in the full range, against the project row's 100 mV. Every peak was
  write wordline r while read wordline r rose.
- Cause: WWL and RWL of one row run side by side on met2, 0.70 fF a column (11 fF across
  16 columns, from the extracted netlist), and the lightly loaded RWL rises fast; the
  write decoder's 2 um pull-down could not hold its line against that current.
- Fix: the wordline driver's pull-down is 4 um: 45 mV at tt (same bench, extracted
  column). Shield tracks between the two lines would need a taller cell, since they are
  0.19 um apart.

## 22. Bench dec: wrong rows at ss, low-voltage range
- Seen: the first all-corner run printed wrong_rows_lv = 9 at ss (schematic).
- Cause: the strobe opened 1.4 ns after the EN source edge, but at 1.33 V and -40 C the
  selected wordline reaches half swing 1.56 ns after it, 0.9 ns of which is the bench's
  buffers: a bench timing fault, not the decoder.
- Fix: 8 ns cycles, EN high from 2 to 5 ns and the strobe at 4.4-5 ns; ss then gave 0
  of 1040.

## 23. Bench write: the WBLB buffer sagged
- Seen: with a buf_2 holding WBLB high, WBLB sagged to 0.97 V (snfp, -40 C, 1.33 V)
  while it sank the selected cell's current.
- Cause: the buf_2's output stage is weaker than the write driver's 3 um PMOS, which
  holds 1.19 V there.
- Fix: a buf_4 (1.20 V); at ss and -40 C it holds 0.75 V against the driver's 1.10 V,
  which lowers the margin by 2 mV, as the deck says.

## 24. Flow: port buffers on the read path
- Seen: the first run of the kit's stock flow (flow/config.mk, `make flow`) put a buf_2 on
  every port, 85 in all; bench ctrl on its netlist gave SO to RD 0.516 / 0.943 ns at tt
  against 0.353 / 0.651 ns on the Yosys netlist.
- Cause: the flow buffers every port of a block that it takes to be a chip's edge, but
  every port of finro_ctrl except the macro's pins faces the array a few um away.
- Fix: DONT_BUFFER_PORTS = 1. The netlist has 67 cells, the one buffer left is the
  flow's repair of RST_N's fanout, and the worst setup slack rose from 0.67 to 0.87 ns.

## 25. Flow: the clock-tree builder and the named timing cells
- Seen: with dont_touch on the clock root and its nets, the tree builder stopped
  (ODB-0370 and ODB-0372); with dont_touch on the 26 latches as well, repair_design
  stopped on RST_N's 42 loads (RSZ-3006).
- Cause: the builder must rewire the clock net it buffers, and the repairer must resize or
  buffer around the loads of a net it fixes.
- Fix: no tree is built (the RTL's clkbuf_8 is the whole tree, flow/cts.tcl), dont_touch
  stays on the eight timing cells and their nets (flow/keep.tcl), and the latches' larger
  sizes are kept out through DONT_USE_CELLS. The flow bench checks that the 34 named cells
  and 9 nets come through unchanged.

## 26. Model bench: block runs five times slower than the same decks under signoff
- Seen: the first model bench at tt took 17 minutes; its whole-macro read ran 0.5 s a
  time point against 0.09 s in bench macro.
- Cause: the bench wrote its own ngspice start-up file in each run folder, which replaced
  signoff's (SPICE_USERINIT_DIR) and with it the kit's compatibility mode (hsa).
- Fix: the bench writes no start-up file and fails when signoff's is not set; the same
  decks then took 3.3 minutes in all at tt.

## 27. Model-moving fault: slips in the column's layout script broke extraction
- Seen: keeper legs drawn 0.15 or 0.40 um long, or the sense inverter's widths swapped, in
  layout/finro_column.py: extraction stopped on shorted ports (PRE_B to LV, SO and VDD),
  or the mismatched column lost its storage-net names and bench colread's set states
  failed, at every corner.
- Cause: the periphery is placed around the keeper's 1 um length and the sense's finger
  widths, and signoff names the extracted nets through LVS.
- Fix: the fault that moves the model's figure is a slip in an undrawn block on the read
  path: the wordline driver's pull-up at minimum width (tests/faults/dec_weak_pullup.patch).
  Its faulted copy completed every run at all five corners and crossed the model's
  full-range access row at ss (2.98 ns against 2.9 ns).

## 28. Sign-off run: whole-macro runs killed for memory
- Seen: in the first `make check` with bench model, the macro runs at ff and fnsp ended
  with exit code -9 about 8 minutes in; the kernel's log shows the out-of-memory killer
  taking two ngspice processes of 2.9 GB each.
- Cause: a whole-macro run holds about 2.9 GB (2.77 GB for the model bench's two-cycle read,
  ngspice's own count), so five macro runs and three model benches' reads at once need
  23 GB of the machine's 24 GB; two more model runs started by hand outside the sign-off
  pushed it over.
- Fix: the sign-off runs seven simulations at a time (SIGNOFF_JOBS in the Makefile), which
  bounds the whole-macro runs to 20 GB together.

## 29. CI: pytest without the Yosys netlist
- Seen: the first clean-clone `.ci/run` after the flow landed stopped in pytest; two reset-test
  cases found no build/finro_ctrl_mapped.v.
- Cause: once build/finro_ctrl.sp came from the flow's netlist, nothing in `make` built the
  Yosys netlist any more, which those cases and `make area` read.
- Fix: `make` (all) builds it too; the next clean-clone run passed.

## 30. Macro bench: the glitch figure reads low at the 0.2 ns step
- Seen: bench macro at snfp (extracted column, schematic decoder and write driver) gives
  glitch_full_mv 56.5 mV, on write wordline 1 in cycle 1, the write of row 0. Rerun alone
  at a 0.05 ns largest step (`make glitch-fine`), that cycle gives 64.8 mV and cycles 67-68
  give 65.5 mV (write wordline 1, cycle 68, the write of row 0 again); at 0.02 ns cycle 68
  gives 65.7 mV. The short deck at 0.2 ns gives 54.7 mV for cycle 1, so cutting the window
  moves the figure by 3% and the step by 15-18%.
- Cause: the glitch is a pulse about 140 ps wide at half height on the other write
  wordline of a mirrored row pair, coupled through about 15.5 fF while its partner rises.
  Time points 0.2 ns apart straddle its peak.
- Fix: none to the circuit, since 65.7 mV holds the 100 mV row. The cause was the time
  step's error control rather than the step alone (31): bench macro now runs at trtol 2,
  and `make glitch-fine` still reruns the cycles that its glitch_*_cycle figures name at a
  0.05 ns largest step.

## 31. Macro bench: read access slow and glitches low from a loose time step
- Seen: over the first 250 ns of bench macro at tt (extracted column), ngspice's default
  truncation-error tolerance (trtol 7) with a 0.2 ns largest step read access 1.282 ns and
  the highest unselected wordline 44.7 mV, where a run at reltol 1e-4 and a 0.05 ns step
  read 1.173 ns and 54.3 mV. Reads of the same kind scattered from 1.19 to 1.28 ns, and the
  slowest were those with no input edge at the hold time before them. Method gear read
  1.209 ns, so the integration method alone was not the cause. The same settings set the
  model's transistor reference 7% faster than bench macro's worst read.
- Cause: with trtol 7 the steps grew to 0.10-0.15 ns across the SO and RD edges, which
  delayed them by up to 0.11 ns, and straddled the glitch pulses.
- Fix: bench macro and the model's reference read run at trtol 2 with a 0.5 ns largest step
  and device bypass: 1.182 ns and 55.4 mV in the same window (within 1% and 2%), and every
  read of the window within 1% of the fine run. The whole deck at tt now reads access 1.183
  and 2.147 ns in the two ranges, glitches 55.8 and 38.7 mV and supply current 0.433 mA,
  against 1.301 and 2.278 ns, 44.7 and 31.9 mV and 0.446 mA before. It takes 102,000 Newton
  iterations against 82,000, but device bypass makes each cheaper: 1,713 s of analysis
  against 1,876 s (`signoff sim signoff/finro.toml macro --corner tt`, extracted column,
  69 cycles a range, before the wire loads). trtol 1 with a 1 ns step read within 0.1% but
  took 20% longer; a charge tolerance of 1e-13 halved the run and read 7% slow again.

## 32. Supply current with loaded nets: most of it in the logic's storage
- Seen: with the logic's routed wiring (SPEF, 196 fF) and the wire estimates between
  blocks (94 fF) on, bench macro at tt gave idd_ma = 0.453 mA (extracted column,
  build/macro_tt_loads) against the project's 0.40 mA row. `make idd-split` with the
  extracted column (build/idd_ext_run) gave 0.454 mA: array 0.069, write drivers 0.073,
  write decoder 0.022, read decoder 0.017 and logic 0.273 mA. A diagnostic split of the
  logic's supply put 0.098 mA in the 16 WD flops and 0.076 mA in the 16 RD latches.
- Cause: each flop clocks a master and a slave stage on both edges, 110 fJ a cycle of
  which about 30 fJ charges WD_Q. In these steady cycles every RD and WD_Q bit changes
  (the rows read alternate between 0xAAAA and 0x5555), so no RD pin shows the precharged
  one for nothing. The waveforms showed no crowbar worth a cut: the write drivers' two
  output stages drew the same charge, 21 fF a rising bitline.
- Fix, attempt 1: WD captured by kit latches on the address latches' gate, which opens
  after WEN has fallen (the write wordline is off 0.5 ns before WD_Q moves at tt); the
  clock root cut from clkbuf_8 to clkbuf_2 now that it drives five gates; the RD latch
  gate from and2_4 to and2_2; lg_n's gate from or3_2 to or3_4 (33). Short deck,
  extracted column (build/idd_cut1): 0.424 mA, logic 0.247 mA.

## 33. Flow: write-data hold in the low-voltage range
- Seen: with the 16 WD latches on lg_n, still driven by or3_2, the flow's timing at
  ss_n40C_1v28 gave a hold slack of -0.015 ns on WD into the latches (build/flow/sta).
- Cause: or3_2 into 26 latch gates closed the latches 2.48 ns after CLK, past the low-voltage
  range's 2.5 ns WD hold less the latch's own hold time.
- Fix: or3_4; the worst hold slack is 0.40 ns (ss_n40C_1v60) and 0.63 ns at 1v28.

## 34. Supply current, attempt 2
- Seen: after attempt 1 the logic still took 0.24 mA of 0.42 mA, and the write drivers'
  input stage, sized for bitline skew under a flop landing at CLK rise, loaded every WD_Q.
- Cause: with WD latched in the low phase the bitlines settle a phase before the write, so
  the drivers' delay and skew are on no path; the logic's placement at 30% utilization left
  long gate nets (lg_n 23 fF and rdg 16 fF of routing).
- Fix: write-driver input inverter 0.84/0.42 um and gate 1/0.42 um (skew 18 ps at tt, 24 ps
  at ss, bench wdrv; low bitline 121 mV at tt, 88 mV at ss, outputs unchanged); PRE_B's gate
  or2_2; the logic placed at 55% utilization (SPEF 186 fF); clkbuf_2, or2_2 and or3_4
  listed for extraction, without which they ran as schematics. Short deck, extracted
  column (build/idd_cut4): 0.422 mA, logic 0.238 mA. Bench macro at tt (build/macro_tt,
  extracted column): idd_ma 0.421 mA, 0.021 mA over the row, with every other row of the
  run held (access 1.31 / 2.32 ns, glitch 48 / 28 mV, capture 1142 / 2284 ps).
- Left: of 7.6 pJ a cycle, the RD pins, bitlines, wordlines, read bitlines and sense outputs
  switched by the data take about 3.6 pJ, and the 42 kit latches 2.1 pJ beyond their
  outputs, 1.3 pJ of it their own clocking (32 fJ a latch a cycle, diagnostic split of
  the short deck). The next cuts are in drawn or locked parts:
  the keeper's 1 um gates are half of each sense output's 16 fF, and the write drivers'
  3 um pull-ups, which the write-margin bench assumes, load every bitline.

## 35. Supply current, attempt 3
- Seen: at the macro's new time step (31) the short deck with the extracted column gives
  0.4156 mA at tt (`make idd-split IDD_SPLIT_VIEW=`): array 0.070, write drivers 0.069,
  write decoder 0.022, read decoder 0.017 and logic 0.238 mA. The schematic view gives
  0.301 mA with 0.167 mA in the logic, so the kit cells' own drawn wiring adds 0.07 mA.
- Cause: the logic's share is its storage and its outputs. The 16 RD pins change in every
  steady cycle and each drives a kit inverter, 10 fF and its wire; the 42 latches clock
  their own gate inverters every cycle.
- Fix tried: the logic placed denser, at 70% utilization and a placement density of 0.85
  (from 55% and 0.75), to shorten its routed nets further. The router's total rose from
  185.5 to 265.5 fF, so the change was undone. No other cut was found in the blocks not
  yet drawn: the rest is in the drawn column (the keeper's 1 um gates on each SO) and in
  the write drivers' pull-ups, which the write-margin rows rest on. The 0.40 mA project row
  stands open in the pending list with 0.416 mA; the specification's 0.5 mA row holds.

## 36. Sign-off: the supply-current row's attempts as sentences
- Seen: in the clean-clone CI run of commit 24a4a13, signoff's spec check gave the row
  supply_current_margin the status error, "out_of_reach of supply_current_margin: there
  is no file attempt 1: ...", so the row was judged by no figure; the pending row kept the
  verdict at OPEN.
- Cause: out_of_reach takes the paths of three attempt records, each a file of its own,
  and the configuration gave three sentences.
- Fix: doc/attempts/supply_current_1.md to _3.md, one record an attempt with its change,
  its run and its figure, named by the row.

## 37. CI: two faults on one core each, and both ranges in one transient
- Seen: the clean-clone CI run of commit 24a4a13 took 54.5 minutes against the 50 that CI
  aims at. The rows of signoff/finro.toml ended 42.2 minutes in and its faults 10.7
  minutes later: signoff gave each of the four faults one core (seven over four), so
  dec_weak_pullup ran bench model_stages at five corners one after another (637 s) and
  dec_aliasing bench dec's (546 s), while four cores waited.
- Cause: bench dec and the model's logic-stage deck simulated the two ranges as two copies
  in one transient, so every time point of either range evaluated both. The logic-stage
  deck at tt took 77.5 s, against 21.7 s and 32.5 s for its two ranges alone, with the
  same figures to 2 fs.
- Fix: one range a run. Bench dec's rows choose the range (dec_lv), so the aliasing fault
  runs the full range alone, and benches model_stages and model run the logic-stage deck
  once a range. Bench dec took 4.4 core-minutes over its five corners in the next CI run,
  against 10.0 in the run of 24a4a13.
  Bench ctrl split the same way stopped with 'timestep too small' at 77 ns in the
  low-voltage run alone (at the SO driver's source), so it keeps both ranges in one
  transient. The clean-clone CI run of commit 0ae9371 took 48.2 minutes: the rows 38.1
  minutes and the faults 8.6 (dec_weak_pullup 518 s, dec_aliasing 129 s).

## 38. Decoder: EN to wordline over its budget once the enable driver was added
- Seen: with an enable driver of 1 / 0.5 um then 4 / 2 um ahead of the rows (so that the
  logic's enable gate drives one small input), bench dec's EN to the write wordline was
  0.474 ns at ss in the full range and 0.983 ns in the low-voltage range, against 0.35 and
  0.9 ns (schematic, `signoff sim` of bench dec at ss).
- Cause: two more stages on the path, each sized for balanced edges, ahead of a row that
  was sized for an EN edge straight from the logic.
- Fix: every stage skewed towards the wordline-rising edge and the row made stronger: the
  enable driver 1 / 1.6 um then 8 / 2.4 um, the NAND3's series NMOS 2.8 um, the wordline
  driver's PMOS 8 um. Bench dec_en (EN from the logic's own clock root and enable gate)
  then gave 0.350 / 0.670 ns at ss on the schematic. The wordline's fall, which the skew
  slows, went from 0.49 to 0.61 ns at ss in the full range (bench dec, schematic).
  CLK at the pin to the write wordline, with a 6 um wordline PMOS and the logic's and2_2,
  was 0.876 / 1.90 ns against 0.8 / 2.0 ns. The enable gates became and2_4 (0.862 /
  1.79 ns), and with the sizes above it was 0.817 / 1.71 ns (bench dec_en at ss,
  schematic decoders).

## 39. Decoder: a slow wordline fall and a hot glitch after the skew
- Seen: with the decoder of note 38, bench dec gave the wordline's fall 0.57 ns after EN
  at tt and 0.70 ns at ss in the full range (schematic 0.49 ns at ss before the enable
  driver), and bench macro's glitch cycles at the fast corner at 125 C in the full range
  (`make glitch-fine GLITCH_CORNER=ff GLITCH_AT=temp=125`, extracted decoders, 0.05 ns
  step) gave 122.9 mV on write wordline 0 in cycle 67, over the 100 mV row.
- Cause: the skew left the falling path with a 1 um PMOS into the second enable stage, a
  2.4 um NMOS on the enable spine and a 0.84 um NAND3 PMOS into the driver's 12 um of gate.
  The write-data latches reopen about 0.6 ns after WEN falls, so the fall raced the write
  bitlines. The 8 um pull-up's faster edge couples more into the neighbouring wordline,
  and the 4 um pull-down held it less firmly at 125 C.
- Fix: enable driver 2 / 1.6 um then 8 / 4 um, NAND3 PMOS 1.5 um, wordline pull-down 6 um.
  The fall is 0.47 ns at ss on the schematic decoder and 0.56 ns on the extracted one
  (bench dec), and the hot glitch 76.9 mV on the extracted decoders (same run as above). EN to the write wordline went from 0.396 to 0.456 ns at
  ss (bench dec_en, extracted), so the CLK-to-wordline rows stay open (doc/attempts/).

## 40. Supply current and the hot glitch moved with the drawn decoders
- Seen: in the first clean-clone CI run with both decoders and the write drivers drawn
  (commit fa5c28f), bench macro's supply current at tt was 0.481 mA against 0.415 mA in the
  run of commit 0ae9371 (+16%), and the highest unselected wordline at fnsp in the full
  range 78.0 mV against 70.1 mV (+11%).
- Cause: each decoder's enable driver now switches its own 12 um second stage and an
  enable spine of 16 NAND3 inputs (1.5 um PMOS, 2.8 um NMOS) and 16.5 fF of drawn wire,
  about 135 fF a decoder, every cycle: at 1.8 V and 100 MHz that is about 24 uA a decoder.
  The selected row's larger driver and the and2_4 enable gates add the rest. The glitch
  follows the 8 um pull-up's faster edge into the mirrored row's wordline.
- Fix: none in this issue. The specification's 0.5 mA row still holds at tt (0.481 mA),
  and the project's 0.40 mA row stays open. The glitch stays under its 100 mV row, 76.9 mV
  at the fast corner at 125 C (note 39).

## 41. Model: 24.4% fast at ss in the low-voltage range
- Seen: in the first clean-clone CI run with the decoders drawn (commit fa5c28f, and again
  in that of 7444bbe), bench model read 3.748 ns at ss in the low-voltage range against
  4.958 ns on transistors, 24.4% fast, over the specification's 15%. Its stages: CLK to
  REN 1.163 ns (1.807 before), REN to RWL 0.772, RWL to SO 0.609, SO to RD 1.205 ns.
- First suspect, ruled out: the read wordline rises 0.14 ns after PRE_B's 50% point. A
  faster PRE_B gate (or2_4 in place of or2_2, a scratch copy, bench model at ss) moved the
  transistor read only to 4.900 ns and the error to 23.5%.
- Cause: the slowest bits of the reference read are not those whose SO moves. The read of
  0xAAAA after 0x5555 at ss, low-voltage range, rerun with the latch gate, SO, RBL and RD
  saved (a scratch copy of bench model's deck): bit 0, whose RBL falls, reaches RD 3.77 ns
  after CLK; bits 1, 5 and 15, whose SO stays low, rise from the zero that their latches
  hold only when the RD latches' gate opens, 1.80 ns after CLK, and reach half the supply
  3.07 ns later, 4.87 ns after CLK. The gate, an and2_2 into 16 latch gates, rises in
  1.5 ns (10 to 90%) at 1.33 V and -40 C. The model moved such a bit one SO-to-RD delay
  after its late clock, 2.37 ns after CLK, and so timed only the path through SO. Before
  the decoders' enable drivers that path was 4.41 ns and the miss 9.8%; when CLK to REN
  fell by 0.64 ns the gate's path was left alone as the slowest.
- Fix: a fifth stage, CLK to RD through the latch's gate alone (benches/model_logic.sp,
  cycle c1, where every RD rises from reset on an SO that does not move). The model's RD
  moves one SO-to-RD delay after the latch, and no sooner than one CLK-to-RD delay after
  the clock's rise, so its access is the slower of the two paths. Bench model at every
  corner (the clean-clone CI run of commit e134613): 2.9% at ss in the low-voltage range (4.814
  against 4.958 ns), 0.2% in the full range (1.827 against 1.824 ns); the other corners
  are unchanged, within 3.5%.
- The model's delay line also lost a wait that rounded to nothing: two changes due in the
  same picosecond left the second waiting until the next change of its input (seen as an
  access of 12.5 ns in tests/test_logic_access.py). A change due within 1 ps now lands at
  once.

## 42. Model benches: a kit cell that the flow added and no list named
- Seen: after the enable gates became and2_4, benches model_stages and model stopped at
  every corner with "unknown subckt ... sky130_fd_sc_hd__buf_12" in their logic-stage deck
  (`signoff sim signoff/finro.toml model_stages --corner ss`).
- Cause: the flow's repair put a buf_12 on RST_N, and command benches get only the kit
  cells that their cell list names.
- Fix: buf_12 listed for extraction and in both benches' cell lists (review table, D4).

## 43. Bench dec_en: the enable's load typed in at half the routed one
- Seen: bench dec_en put 2.4 fF on the clock root and 1.5 fF on EN as literals, where the
  flow's SPEF gives the clock root 2.56 fF and WEN and REN 2.25 and 1.49 fF of routed
  wire, and the estimate of the enable's 10 um of met2 into the decoder adds 1.53 fF.
- Cause: the bench's EN load was the 10 um met2 estimate alone, typed in, and left out
  the logic's routed wire on the enable; its figures did not come from
  scripts/bench_loads.py, which holds both.
- Fix: scripts/bench_loads.py writes benches/loads/dec_en.sp from the SPEF and the wire
  table, and the bench includes it. EN to wordline at ss rose from 0.456 to 0.463 ns in
  the full range and from 0.888 to 0.895 ns in the low-voltage range (`signoff run
  signoff/finro_dec.toml`); the low-voltage row still holds its 0.9 ns.
