# Finro: 16 x 16 register file, one write and one read port, SKY130

Finro is a 16-word by 16-bit register file IP on SKY130 with one write port and one
independent read port, built as the operand buffer of an accelerator tile. Both ports work
in the same cycle on different rows. Its main figure is read access, clock to data, in two
supply ranges selected by the static pin LV: the full range, 1.62 to 1.98 V at 100 MHz
(LV = 0), and the low-voltage range, 1.33 to 1.47 V at 40 MHz (LV = 1), each from -40 to
125 C. The core is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8: 8T cells with a
decoupled read stack, static row decoders, inverter write drivers, and a read column whose
precharge has a two-leg keeper that LV halves, sensed by a skewed inverter. The read column
is drawn, and its extracted netlist stands in all 16 column positions of every macro run.
The logic around the core is synthesisable SystemVerilog, taken through the kit's stock
OpenROAD flow, and a real-number SystemVerilog model of the whole macro runs under
Verilator for long traffic.

## 1. Block diagram

```
          CLK RST_N WE WA[3:0] WD[15:0] RE RA[3:0]                         LV
            |    |   |    |       |      |    |                             |
   +--------v----v---v----v-------v------v----v-------------------------+   |
   | finro_ctrl (rtl/finro_ctrl.sv, kit cells)                          |   |
   |  clock root -> address/enable latches (open after WEN, REN fall)   |   |
   |             -> WD flops -> WD_Q      WEN = CLK & WE_L              |   |
   |             -> REN = CLK & RE_L      PRE_B = CLK | REN | RDG (+dly)|   |
   |             -> RD latches (gate RDG = CLK & RE_L, D = not SO) -> RD[15:0]
   +--+-------------+-----------------+---------------+-------------^---+   |
      | WA_L,WEN    | RA_L,REN        | WD_Q[b]       | PRE_B       | SO[b] |
 +----v-----+  +----v-----+     +-----v------+        |             |       |
 |finro_dec |  |finro_dec |     | finro_wdrv | x16    |             |       |
 | write    |  | read     |     | WBL, WBLB  |        |             |       |
 +----+-----+  +----+-----+     +-----+------+        |             |       |
      | WWL[15:0]   | RWL[15:0]       |               |             |       |
 +----v-------------v-----------------v---------------v-------------+---+   |
 | finro_column x16 (drawn): 16 x finro_cell (6T store + read stack)    |<--+
 |   RBL -> finro_pre (precharge PMOS, keeper leg 1 on SO,              |
 |                     keeper leg 2 on SO and LV: off when LV = 1)      |
 |   RBL -> finro_sense (skewed inverter) -> SO                         |
 +----------------------------------------------------------------------+
```

A read: CLK rises, REN raises the read wordline, a cell storing 0 discharges RBL against
the keeper, the sense flips SO, and the RD latch (transparent while CLK is high) passes
RD = not SO. At CLK fall the latch closes first, then PRE_B falls and precharges RBL.

## 2. Results

Every figure below comes from `signoff run signoff/finro.toml` and `signoff run
signoff/finro_column.toml` as `.ci/run` makes them, in a clean clone of commit 7400b49 on
2026-12-25 with an empty HOME (section 6 gives the verdicts). "Extracted column" means the
drawn column's Magic extraction (capacitance only) in all 16 column positions, with the
decoders and write drivers on their schematics and the logic as the OpenROAD flow's final
netlist (its kit cells extracted from the kit's layout); "schematic" means the
hand-written blocks alone. "Worst" is the worst corner or mismatch sample of the run, and
each row holds at every corner that the specification names for it.

| Row | Limit | Worst | Where | Netlist | Budget |
|---|---|---|---|---|---|
| Function, full range, 100 MHz | 0 bits wrong | 0 of 1,040 bits read | every corner | extracted column | |
| Function, low-voltage range, 40 MHz | 0 bits wrong | 0 of 1,040 bits read | every corner | extracted column | |
| Read access, full range | at most 4 ns | 2.07 ns (tt 1.30 ns) | ss | extracted column | 2.9 ns |
| Read access, low-voltage range | at most 10 ns | 4.47 ns (tt 2.28 ns) | ss | extracted column | 7.1 ns |
| Hold noise margin at 1.33 V, 30 mismatch samples | at least 150 mV | 422 mV | fnsp, sample 18 | schematic cell | 300 mV |
| Write margin at 1.33 V, -40 and 125 C | at least 250 mV | 428 mV | snfp, -40 C | schematic cell in its column | 400 mV |
| Read-bitline hold, 1.98 V, both keeper legs, 10 ns | at least 200 mV | 794 mV (trip 1.19 V) | ff, 125 C | extracted column | 400 mV |
| Read-bitline hold, 1.47 V, one keeper leg, 25 ns | at least 200 mV | 590 mV (trip 0.88 V) | ff, 125 C | extracted column (both configurations) | 300 mV |
| Supply current, 1.8 V, 100 MHz, one read and one write a cycle | at most 0.5 mA | 0.446 mA | tt, 27 C | extracted column | 0.41 mA |
| Model against extracted read access, full / low-voltage range | within 15% | 2.3 / 4.8% | snfp / tt | model and extracted column | |
| Logic bench around the model | 0 failed checks | 0 of 101,588 | 101,546 cycles | model (Verilator, cocotb) | |
| Reset test, RTL and the flow's netlist | 0 unknown bits | 0 of 1,260 | Icarus | RTL, flow netlist | |
| Flow: worst setup / hold slack, 5% derate | at least 0 ns | 0.875 / 0.368 ns | ss_n40C_1v60 | routed layout (OpenSTA) | |
| Flow: routing DRC and antenna violations | 0 | 0 / 0 | | routed layout | |
| Stretch: retention voltage, 30 mismatch samples | at most 0.5 V | 423 mV | ss, sample 1 | schematic cell | 0.3 V |
| Stretch: per-bit standby leakage at 1.47 V | at most 2 nA | 0.48 nA | ff, 125 C | schematic cell | 1 nA |

The project's own rows, each at every corner unless it says otherwise, are met as follows
in the same run.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Highest unselected wordline, full / low-voltage range | at most 100 mV | 56.5 / 46.7 mV | snfp | extracted column |
| RD latch gate falling to SO moving, full / low-voltage | at least 150 ps | 713 / 1,587 ps | ff | extracted column |
| Read-one RBL above the trip point in the macro, full / low-voltage | at least 200 mV | 567 / 443 mV | snfp | extracted column |
| RBL precharged at the CLK rise, full / low-voltage | at least 95% | 99.998% | snfp / fnsp | extracted column |
| Cells holding their set state after the start | 256 of 256 | 256 | every corner | extracted column |
| Column read, RWL to SO, full / low-voltage | at most 0.8 / 2.0 ns | 0.340 / 0.638 ns | ss | extracted column |
| The same, 30 mismatch samples at ss and snfp | at most 0.8 / 2.0 ns | 0.365 / 0.695 ns | ss | extracted column |
| Model's read access, full / low-voltage | at most 2.9 / 7.1 ns | 1.95 / 4.45 ns | ss | model from block runs |
| Model's column stage, full / low-voltage | at most 0.8 / 2.0 ns | 0.340 / 0.638 ns | ss | extracted column |
| Read-bitline hold, 30 mismatch samples, ff 125 C, full / low-voltage | at least 200 mV | 726 / 530 mV | samples 30 / 25 | extracted column |
| Write margin, 30 mismatch samples, snfp, -40 and 125 C | at least 250 mV | 381 mV | -40 C, sample 13 | schematic cell in its column |
| Decoder rows selected wrongly, every one-bit address step, full / low-voltage | 0 | 0 of 1,040 | every corner | schematic |
| Decoder's highest unselected wordline, full / low-voltage | at most 100 mV | 0.86 / 0.46 mV | snfp | schematic |
| Write bitline low level while sinking the cell's current, full / low-voltage | at most 250 mV | 154 / 104 mV | fnsp | schematic |
| Logic on transistors: failed checks, full / low-voltage | 0 | 0 of 40 | every corner | flow netlist, kit cells extracted |
| Logic: CLK rise to REN rise, full / low-voltage | at least 0 ps | 241 / 434 ps | ff | flow netlist, kit cells extracted |
| Logic: RD latch gate falling before PRE_B, full / low-voltage | at least 0 ps | 583 / 1,179 ps | ff | flow netlist, kit cells extracted |

The four planted faults are caught: the wordline driver's pull-up at minimum width by the
model's full-range access row, decoder aliasing by bench dec's wrong-row row, a missing
contact on RBL in the column's layout script by the column's LVS, and RD latches gated by
the clock alone by the logic bench. Figures at the crossings of the ranges are in
doc/crossings.md, and every figure per corner is in the datasheet.

## 3. Commands

- `make sim`: the main job, the typical whole-macro run in both supply ranges
  (`signoff sim signoff/finro.toml macro --corner tt`).
- `make check`: the tests, which `.ci/run` calls: pytest, the logic's Icarus testbench,
  and `signoff run` on each configuration in signoff/.

`make` alone builds everything from source: the logic through the kit's stock OpenROAD
flow (`make flow`, about a minute on two cores) and its final netlist as SPICE
(scripts/ctrl_spice.py), the drawn column's GDS (layout/finro_column.py), and the
generated benches (benches/macro_gen.py, benches/model_read_gen.py). Outside CI, `make
snm-sweep` records the hold noise margin against supply (doc/snm_sweep.csv and its
plots, about 8 minutes), `make crossings` runs each block's shortest bench at the
crossings of the ranges and writes doc/crossings.md, `make area` prints the area table of
the datasheet, `make logic` runs the logic bench alone, and `make plots` redraws the
datasheet's waveform and layout pictures from the last sign-off run.

## 4. Datasheet

The datasheet, doc/datasheet.md, gives the pins, the operation and timing in both ranges
with access at every corner, the electrical characteristics per corner, the noise margin
against supply, the drawn column and its area, the model and how it was compared, the
logic's flow, and the restrictions. The design review table is doc/design_review.rst, and
each design failure met on the way, with its cause and fix, is in doc/failures.md.

## 5. CI budget

The whole of `.ci/run` (install, the flow, build, pytest, the Icarus testbench and both
sign-off runs) took 62 minutes of wall time in the clean clone of section 2, with an empty
HOME, on this machine's 8 cores. That is over the 30 minutes CI aims at and inside its
120-minute limit. The sign-off runs seven simulations at a time, not eight, because a
whole-macro run holds 2.9 GB and eight at once overran the machine's 24 GB
(doc/failures.md, 28). The macro at ff ends 46 minutes into the run: 2,646 s of ngspice
for the two ranges' 134 cycles on the extracted column, against 1,653 to 1,798 s at the
other corners. The other benches share the two remaining slots meanwhile, and bench ctrl's
five runs come last, after the macros. The four planted faults then run, each on a copy of
the project, at every corner that its row names: 532 s for the three in signoff/finro.toml
(the model bench at five corners sets it) and 2 s for the column's. The core-minutes of
each bench in the same run are given below, from each run folder's times.

| Bench | Runs | Core-minutes | Notes |
|---|---|---|---|
| macro | 5 corners | 162 | 28 to 44 min a corner |
| hold | 31 (ff, 125 C, nominal and 30 samples) | 85 | two DC trip sweeps and a 28 ns transient a run |
| ctrl | 5 corners | 39 | the flow's netlist on transistors, both ranges |
| model | 5 corners | 17 | retention, colread, logic stages, a two-cycle whole-macro read and the model under Verilator; at most 3.9 min a corner |
| colread | 5 corners, and 30 samples at ss and snfp | 15 | |
| retention | 5 corners x 30 samples | 15 | 31 supplies, two sweeps each |
| dec | 5 corners | 9 | |
| write | 2 nominal and 60 samples | 4 | |
| snm | 5 corners x 30 samples | 2 | |
| logic | 1 | 0.2 | 101,546 cycles of the model, and the reset test on the RTL and the flow's netlist |
| flow | 1 | under 0.1 | OpenSTA at four Liberty corners on the routed layout |
| wdrv, leak, column's hold | | under 1 each | |

The flow itself runs in the build, before any bench, in about a minute on two cores. The
transient's largest step was chosen by measurement: runs with 0.3, 0.5, 1.0 and 2.5 ns
against the 0.2 ns run moved glitch_lv by 20 to 25% and capture_lv by 2 to 10% at tt, and
access by 3% at ss (schematic, 67 cycles), so the step stays at 0.2 ns.

## 6. Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`). It judges the rows of the specification, locked in
signoff/finro.limits.toml and signoff/finro_column.limits.toml (copies of the lock, never
edited), plus the project's own rows in signoff/finro.toml, and plants the project's faults
in copies of it. Its last line is the verdict, and only SIGNOFF PASS is signed off. In the
run of section 2 both configurations end SIGNOFF PASS: every row is met at every corner
that it names, and each of the four planted faults fails the check it is aimed at.
signoff/pending, which CI prints, lists what is still open; it is empty.

## 7. Repository

The folders hold the following.

| Path | Contents |
|---|---|
| cells/ | the blocks, one hand-written SPICE subcircuit a file |
| layout/ | the column's layout script and its picture script |
| macro/ | the top (wiring only) and the wire-load estimates of undrawn blocks |
| rtl/ | the logic, finro_ctrl.sv |
| flow/ | the OpenROAD configuration, SDC and hooks of the logic's flow |
| model/ | the real-number SystemVerilog model, finro_model.sv |
| benches/ | plain ngspice decks, one a bench, and the generators of the macro and model-read decks |
| finro/ | product code: noise-margin, macro and model-bench measurements, the logic bench's runner |
| scripts/, mk/ | synthesis, the SPICE netlist writer, the flow's figures, plots, sweep, area and crossings |
| tests/ | pytest, the cocotb benches (tests/logic/), the Icarus benches (tests/rtl/), planted faults (tests/faults/); tests/cases/ holds inputs the project writes |
| signoff/ | sign-off configurations, locked limits and the open items |
| doc/ | the datasheet, the design review table, design failures, crossings, sweep and plots |
