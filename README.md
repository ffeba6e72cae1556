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
The logic around the core is synthesisable SystemVerilog mapped onto the kit's standard
cells.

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
signoff/finro_column.toml` as `.ci/run` makes them, in a clean clone of commit addd9c1 on
2026-12-25 (SIGNOFF OPEN and SIGNOFF PASS). "Extracted column" means the drawn column's
Magic extraction (capacitance only) in all 16 column positions, with the decoders, write
drivers and logic on their schematics (the logic's kit cells extracted from the kit's
layout); "schematic" means the hand-written blocks alone. "Worst" is the worst corner or
mismatch sample of the run, and each row holds at every corner that the specification
names for it.

| Row | Limit | Worst | Where | Netlist | Budget |
|---|---|---|---|---|---|
| Function, full range, 100 MHz | 0 bits wrong | 0 of 1,040 bits read | every corner | extracted column | |
| Function, low-voltage range, 40 MHz | 0 bits wrong | 0 of 1,040 bits read | every corner | extracted column | |
| Read access, full range | at most 4 ns | 2.10 ns (tt 1.31 ns) | ss | extracted column | 2.9 ns |
| Read access, low-voltage range | at most 10 ns | 4.48 ns (tt 2.29 ns) | ss | extracted column | 7.1 ns |
| Hold noise margin at 1.33 V, 30 mismatch samples | at least 150 mV | 422 mV | fnsp, sample 18 | schematic cell | 300 mV |
| Write margin at 1.33 V, -40 and 125 C | at least 250 mV | 428 mV | snfp, -40 C | schematic cell in its column | 400 mV |
| Read-bitline hold, 1.98 V, both keeper legs, 10 ns | at least 200 mV | 794 mV (trip 1.19 V) | ff, 125 C | extracted column | 400 mV |
| Read-bitline hold, 1.47 V, one keeper leg, 25 ns | at least 200 mV | 590 mV (trip 0.88 V) | ff, 125 C | extracted column (both configurations) | 300 mV |
| Supply current, 1.8 V, 100 MHz, one read and one write a cycle | at most 0.5 mA | 0.447 mA | tt, 27 C | extracted column | 0.41 mA |
| Model against read access | within 15% | not built yet | | | |
| Logic bench, reset test, flow slack and violations | 0 / 0 / >= 0 ns / 0 | not built yet | | | |
| Stretch: retention voltage, 30 mismatch samples | at most 0.5 V | 423 mV | ss, sample 1 | schematic cell | 0.3 V |
| Stretch: per-bit standby leakage at 1.47 V | at most 2 nA | 0.48 nA | ff, 125 C | schematic cell | 1 nA |

The project's own rows, each at every corner unless it says otherwise, are met as follows
in the same run.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Highest unselected wordline, full / low-voltage range | at most 100 mV | 57.2 / 46.7 mV | fnsp / snfp | extracted column |
| RD latch gate falling to SO moving, full / low-voltage | at least 150 ps | 714 / 1,589 ps | ff | extracted column |
| Read-one RBL above the trip point in the macro, full / low-voltage | at least 200 mV | 567 / 443 mV | snfp | extracted column |
| RBL precharged at the CLK rise, full / low-voltage | at least 95% | 99.998% | snfp / fnsp | extracted column |
| Cells holding their set state after the start | 256 of 256 | 256 | every corner | extracted column |
| Column read, RWL to SO, full / low-voltage | at most 0.8 / 2.0 ns | 0.340 / 0.638 ns | ss | extracted column |
| The same, 30 mismatch samples at ss and snfp | at most 0.8 / 2.0 ns | 0.365 / 0.695 ns | ss | extracted column |
| Read-bitline hold, 30 mismatch samples, ff 125 C, full / low-voltage | at least 200 mV | 726 / 530 mV | samples 30 / 25 | extracted column |
| Write margin, 30 mismatch samples, snfp, -40 and 125 C | at least 250 mV | 381 mV | -40 C, sample 13 | schematic cell in its column |
| Decoder rows selected wrongly, every one-bit address step, full / low-voltage | 0 | 0 of 1,040 | every corner | schematic |
| Decoder's highest unselected wordline, full / low-voltage | at most 100 mV | 0.86 / 0.46 mV | snfp | schematic |
| Write bitline low level while sinking the cell's current, full / low-voltage | at most 250 mV | 154 / 104 mV | fnsp | schematic |
| Logic on transistors: failed checks, full / low-voltage | 0 | 0 of 40 | every corner | kit cells extracted |
| Logic: CLK rise to REN rise, full / low-voltage | at least 0 ps | 241 / 434 ps | ff | kit cells extracted |
| Logic: RD latch gate falling before PRE_B, full / low-voltage | at least 0 ps | 583 / 1,179 ps | ff | kit cells extracted |

Other figures of the same run: sense trip points in the macro from 0.79 V (ss) to 1.07 V
(fnsp) in the full range and from 0.69 V to 0.88 V in the low-voltage range; the drawn
column's DRC is clean and its LVS matches. Figures on blocks at the crossings of the ranges
are in doc/crossings.md, and each finding of the design reviews, with its cover, is in
doc/design_review.rst.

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

## 4. Interface and timing

The pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock; one clock buffer at the logic's root |
| RST_N | in | asynchronous reset, active low: clears every latch and flop, RD = 0 |
| WE, WA[3:0], WD[15:0] | in | write enable, address and data, captured at CLK rise |
| RE, RA[3:0] | in | read enable and address, captured at CLK rise |
| RD[15:0] | out | read data, valid from the access time until the next read's access |
| LV | in | 1 selects the low-voltage range; static, changed only with CLK stopped low |
| VDD, VSS | supply | one supply in either range |

The input timing below is the one bench macro applies at every corner.

| Parameter | Full range | Low-voltage range |
|---|---|---|
| Clock period | 10 ns | 25 ns |
| Input setup to CLK rise (includes the decoders' settling) | 1.5 ns | 3.5 ns |
| Input hold after CLK rise | 1.0 ns | 2.5 ns |

Read access is the time from CLK rising through VDD/2 at the pin to RD's last crossing of
VDD/2 toward its final value, with RD loaded by a kit inverter and 10 fF. RD shows the
precharged value briefly after each rising edge when RE is high, so its hold time is the
least CLK-to-RD delay. Reading and writing the same row in one cycle is undefined: each bit
may return the old word, the new word or an unknown value.

The whole-macro figures are defined as follows.

| Figure | Definition |
|---|---|
| errors, checked | RD bits read wrong (or between 20% and 80% of the supply) 10% of a period before the next CLK rise, of all bits read |
| access | worst read access over every bit that crosses in a read cycle |
| glitch | highest unselected write or read wordline over whole cycles |
| capture | least time from the RD latch gate falling to any SO moving by 10% of the supply after CLK falls |
| rbl_margin | lowest RBL of a read one before the RD latch closes, less the sense trip point; the trip point is the input at which a spare sense inverter's output falls through VDD/2 on a slow ramp in the same run |
| precharge | lowest RBL at a CLK rise, as a share of the supply |
| idd | average current into the macro's VDD over ten steady cycles of one read and one write on the checkerboard (full range, 100 MHz) |
| cells_set | cells holding their set state 2 ns after the start, of 256 |

## 5. Layout and area

The read column is drawn by layout/finro_column.py under the kit's ordinary logic rules: 16
mirrored 8T cells sharing VSS and bitline contacts and one N-well, tap rows at both ends and
between cells 7 and 8, and the precharge, keeper and sense at the RBL's end. Its met1 tracks
run WBL, VSS, RBL, VDD, WBLB across the cell, so a supply line shields RBL from both write
bitlines (0.009 fF from RBL to WBL and none to WBLB in the extracted column). The wordlines,
PRE_B and LV run on met2 across the full width, so 16 columns abut side by side.

![Drawn read column](doc/column_layout.png)

The areas below come from `make area` after the sign-off run of section 2.

| Part | Area (um2) | From |
|---|---|---|
| bit cell | 9.9 | drawn pitch, 6.40 x 1.550 um |
| read column | 197.6 | drawn, signoff's finro_column.area_um2 |
| 16 columns | 3,161.1 | drawn columns side by side |
| two row decoders | 412.5 | transistor area, lower bound |
| 16 write drivers | 158.8 | transistor area, lower bound |
| logic | 964.7 | synthesised cell area (Yosys, sky130_fd_sc_hd) |
| macro estimate | 4,697.1 | sum of the rows above |

The estimate gives 54,500 bits per mm2 for the macro, and the 16 drawn columns alone
81,000. Transistor area is gate plus source and drain diffusion (w l + ad + as), with no
spacing or wiring, so the decoders' and drivers' share is a lower bound.

## 6. CI budget

The whole of `.ci/run` (install, build, pytest, the Icarus testbench and both sign-off
runs) took 45.7 minutes of wall time in the clean clone of section 2, with an empty HOME,
on this machine's 8 cores. That is over the 30 minutes CI aims at and well inside its
120-minute limit. The wall time is set by one run, bench macro at ff: 2,725 s of ngspice
for the two ranges' 134 cycles on the extracted column, against 1,755 to 1,916 s at the
other corners. The core-minutes of each bench in the same run are given below, from each
run folder's times.

| Bench | Runs | Core-minutes | Notes |
|---|---|---|---|
| macro | 5 corners | 169 | 29 to 45 min a corner; 17,400 to 20,200 time points |
| hold | 31 (ff, 125 C, nominal and 30 samples) | 90 | two DC trip sweeps and a 28 ns transient a run |
| ctrl | 5 corners | 42 | |
| retention | 5 corners x 30 samples | 16 | 31 supplies, two sweeps each |
| colread | 5 corners, and 30 samples at ss and snfp | 15 | |
| dec | 5 corners | 9 | |
| write | 2 nominal and 60 samples | 3 | |
| snm | 5 corners x 30 samples | 3 | |
| wdrv, leak, column's hold | | under 1 each | |

The benches other than the macro take 178 core-minutes and share the cores with the five
macro runs, so they do not lengthen the wall time. The transient's largest step was chosen
by measurement: runs with 0.3, 0.5, 1.0 and 2.5 ns against the 0.2 ns run moved glitch_lv
by 20 to 25% and capture_lv by 2 to 10% at tt, and access by 3% at ss (schematic, 67
cycles), so the step stays at 0.2 ns. The pattern grew from 56 to 67 cycles a range, which
reads every row of all three passes after the last write of its pass; on the schematic the
67-cycle run at tt took 1,465 s, as the 56-cycle one had.

## 7. Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`). It judges the rows of the specification, locked in
signoff/finro.limits.toml and signoff/finro_column.limits.toml (copies of the lock, never
edited), plus the project's own rows in signoff/finro.toml. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints.

## 8. Repository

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
