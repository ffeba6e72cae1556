# Finro: 16 x 16 register file, one write and one read port, SKY130

Finro is a 16-word by 16-bit register file IP on SKY130 with one write port and one
independent read port, built as the operand buffer of an accelerator tile. Both ports work
in the same cycle on different rows. Its main figure is read access, clock to data, in two
supply ranges selected by the static pin LV: the full range, 1.62 to 1.98 V at 100 MHz
(LV = 0), and the low-voltage range, 1.33 to 1.47 V at 40 MHz (LV = 1), each from -40 to
125 C. The core is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8: 8T cells with a
decoupled read stack, static row decoders, inverter write drivers, and a read column whose
precharge has a two-leg keeper that LV halves, sensed by a skewed inverter. The read
column, both row decoders and the write driver are drawn, and their extracted netlists
stand in every macro run.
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
   |             -> WD latches -> WD_Q    WEN = CLK & WE_L              |   |
   |             -> REN = CLK & RE_L      PRE_B = CLK | REN | RDG (+dly)|   |
   |             -> RD latches (gate RDG = CLK & RE_L, D = not SO) -> RD[15:0]
   +--+-------------+-----------------+---------------+-------------^---+   |
      | WA_L,WEN    | RA_L,REN        | WD_Q[b]       | PRE_B       | SO[b] |
 +----v-----+  +----v-----+     +-----v------+        |             |       |
 |finro_decw|  |finro_decr|     | finro_wdrv | x16    |             |       |
 | (drawn)  |  | (drawn)  |     | (drawn)    |        |             |       |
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
signoff/finro_column.toml` as `.ci/run` makes them, in a clean clone of commit 0ae9371 on
2026-12-26 with an empty HOME (section 6 gives the verdicts). "Extracted column" means the
drawn column's Magic extraction (capacitance only) in all 16 column positions, with the
decoders and write drivers on their schematics, the logic as the OpenROAD flow's final
netlist (its kit cells extracted from the kit's layout) with its routed wiring, and the
floorplan's wire estimates on the nets between blocks; "schematic" means the hand-written
blocks alone. "Worst" is the worst corner or mismatch sample of the run, and each row
holds at every corner that the specification names for it.

| Row | Limit | Worst | Where | Netlist | Budget |
|---|---|---|---|---|---|
| Function, full range, 100 MHz | 0 bits wrong | 0 of 1,072 bits read | every corner | extracted column | |
| Function, low-voltage range, 40 MHz | 0 bits wrong | 0 of 1,072 bits read | every corner | extracted column | |
| Read access, full range | at most 4 ns | 1.97 ns (tt 1.21 ns) | ss | extracted column | 2.9 ns |
| Read access, low-voltage range | at most 10 ns | 4.87 ns (tt 2.19 ns) | ss | extracted column | 7.1 ns |
| Hold noise margin at 1.33 V, 30 mismatch samples | at least 150 mV | 422 mV | fnsp, sample 18 | schematic cell | 300 mV |
| Write margin at 1.33 V, -40 and 125 C | at least 250 mV | 428 mV | snfp, -40 C | schematic cell in its column | 400 mV |
| Read-bitline hold, 1.98 V, both keeper legs, 10 ns | at least 200 mV | 792 mV (trip 1.19 V) | ff, 125 C | extracted column | 400 mV |
| Read-bitline hold, 1.47 V, one keeper leg, 25 ns | at least 200 mV | 587 mV (trip 0.88 V) | ff, 125 C | extracted column (both configurations) | 300 mV |
| Supply current, 1.8 V, 100 MHz, one read and one write a cycle | at most 0.5 mA | 0.415 mA | tt, 27 C | extracted column | 0.41 mA |
| Model against extracted read access, full / low-voltage range | within 15% | 2.7 / 9.8% | ff / ss | model and extracted column | |
| Logic bench around the model | 0 failed checks | 0 of 100,932 | 100,891 cycles | model (Verilator, cocotb) | |
| Reset test, RTL and the flow's netlist | 0 unknown bits | 0 of 1,260 | Icarus | RTL, flow netlist | |
| Flow: worst setup / hold slack, 5% derate | at least 0 ns | 0.820 / 0.396 ns | ss_n40C_1v60 | routed layout (OpenSTA) | |
| Flow: routing DRC and antenna violations | 0 | 0 / 0 | | routed layout | |
| Stretch: retention voltage, 30 mismatch samples | at most 0.5 V | 423 mV | ss, sample 1 | schematic cell | 0.3 V |
| Stretch: per-bit standby leakage at 1.47 V | at most 2 nA | 0.70 nA | ff, 125 C | schematic cell, drivers holding the opposite word | 1 nA |

The project's own rows, each at every corner unless it says otherwise, are met as follows
in the same run, but for the supply current's 0.40 mA at tt, which is open.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Highest unselected wordline, full / low-voltage range | at most 100 mV | 70.1 / 47.9 mV | fnsp / snfp | extracted column |
| RD latch gate falling to SO moving, full / low-voltage | at least 150 ps | 791 / 1,595 ps | ff | extracted column |
| Read-one RBL above the trip point in the macro, full / low-voltage | at least 200 mV | 575 / 446 mV | snfp | extracted column |
| RBL precharged at the CLK rise, full / low-voltage | at least 95% | 99.997% | fnsp | extracted column |
| Cells holding their set state after the start | 256 of 256 | 256 | every corner | extracted column |
| Supply current at tt, 20% under the specification's limit | at most 0.40 mA | 0.415 mA (open, three recorded attempts) | tt | extracted column |
| Column read, RWL to SO, full / low-voltage | at most 0.8 / 2.0 ns | 0.364 / 0.698 ns | ss | extracted column |
| The same, 30 mismatch samples at ss and snfp | at most 0.8 / 2.0 ns | 0.384 / 0.785 ns | ss, samples 12 / 7 | extracted column |
| Model's read access, full / low-voltage | at most 2.9 / 7.1 ns | 1.95 / 4.40 ns | ss | model from block runs |
| Model's column stage, full / low-voltage | at most 0.8 / 2.0 ns | 0.364 / 0.698 ns | ss | extracted column |
| Model's long traffic on the corner's own stage delays and retention | 0 failed checks | 0 of 100,932 | every corner | model from block runs |
| Read-bitline hold, 30 mismatch samples, ff 125 C, full / low-voltage | at least 200 mV | 748 / 528 mV | samples 20 / 13 | extracted column |
| Write margin, 30 mismatch samples, snfp, -40 and 125 C | at least 250 mV | 381 mV | -40 C, sample 13 | schematic cell in its column |
| Decoder rows selected wrongly, every one-bit address step, full / low-voltage | 0 | 0 of 1,040 | every corner | schematic |
| Decoder's highest unselected wordline, full / low-voltage | at most 100 mV | 0.90 / 0.51 mV | snfp | schematic |
| Write bitline low level while sinking the cell's current, full / low-voltage | at most 250 mV | 154 / 103 mV | fnsp | schematic |
| Logic on transistors: failed checks, full / low-voltage | 0 | 0 of 40 | every corner | flow netlist, kit cells extracted |
| Logic: CLK rise to REN rise, full / low-voltage | at least 0 ps | 248 / 447 ps | ff | flow netlist, kit cells extracted |
| Logic: RD latch gate falling before PRE_B, full / low-voltage | at least 0 ps | 626 / 1,256 ps | ff | flow netlist, kit cells extracted |
| Flow: endpoints timed for setup / hold at each of five Liberty corners | at least 126 / 110 | 126 / 110 | every Liberty corner | routed layout (OpenSTA) |
| Flow: unconstrained endpoints and electrical violations | 0 | 0 / 0 | every Liberty corner | routed layout (OpenSTA) |

The five planted faults are caught: the wordline driver's pull-up at minimum width by the
model's full-range access row, decoder aliasing by bench dec's wrong-row row, a missing
contact on RBL in the column's layout script by the column's LVS, RD latches gated by the
clock alone and address and enable latches tied transparent by the logic bench. Figures
at the crossings of the ranges are in doc/crossings.md, and every figure per corner is in
the datasheet.

## 3. Commands

- `make sim`: the main job, the typical whole-macro run in both supply ranges
  (`signoff sim signoff/finro.toml macro --corner tt`), on one core.
- `make check`: the tests, which `.ci/run` calls: pytest, the logic's Icarus testbench,
  and `signoff run` on each configuration in signoff/.

Both install the Python packages that the project imports (requirements.txt) and build
what they need first. The kit's tools come with the machine and are named by three
variables: PDK_ROOT, the folder that holds sky130A; FLOW_HOME, OpenROAD-flow-scripts'
flow folder; and PYTHON_EXE, a Python with the klayout module, which draws the column,
the decoders and the write driver.
ngspice, Yosys, Icarus Verilog, Verilator, OpenROAD, Magic and `signoff` must be on the
PATH. `make sim` runs bench macro at tt on one core: 31 minutes and 2.8 GB, when that
bench and corner ran by themselves. `make check` took 48.2 minutes on 8 cores in the run
of section 2, with seven simulations at a time; five whole-macro runs of 2.8 GB each beside
two model runs, whose reference read holds as much, take about 20 GB of the machine's
24 GB.

`make` alone builds everything from source: the logic through the kit's stock OpenROAD
flow (`make flow`, about a minute on two cores) and its final netlist as SPICE
(scripts/ctrl_spice.py), the drawn blocks' GDS (layout/finro_column.py, finro_dec.py and
finro_wdrv.py), the wire loads
of the benches (scripts/bench_loads.py) and the generated benches (benches/macro_gen.py,
benches/model_read_gen.py, benches/standby_gen.py). Outside CI, `make snm-sweep` records
the hold noise margin against supply (doc/snm_sweep.csv and its plots, about 8 minutes),
`make crossings` runs each block's shortest bench at the crossings of the ranges and
writes doc/crossings.md (11 minutes), `make idd-split` splits bench macro's steady cycles
at tt into one supply a block, `make pins` and `make standby` measure the input
capacitance and the standby current, `make glitch-fine` reruns the glitch's worst cycles
at a 0.05 ns step (GLITCH_CORNER and GLITCH_AT choose the corner and temperature),
`make area` prints the area table of the datasheet, `make block-pngs` redraws the
decoders' and the write driver's pictures, `make ci-budget`
the core-minutes of each bench in the last sign-off run, `make logic` runs the logic bench
alone, and `make plots` redraws the datasheet's waveform and layout pictures from the last
sign-off run.

## 4. Datasheet

The datasheet, doc/datasheet.md, gives the pins, the operation and timing in both ranges
with access at every corner, the electrical characteristics per corner, the noise margin
against supply, the drawn column and its area, the model and how it was compared, the
logic's flow, and the restrictions. The design review table is doc/design_review.rst, and
each design failure met on the way, with its cause and fix, is in doc/failures.md.

## 5. CI budget

The whole of `.ci/run` took 48.2 minutes (2,891 s) of wall time in the clean clone of
section 2, with an empty HOME, on this machine's 8 cores: 67 s to install and build (the
flow about 60 s of it), 21 s for the column's configuration, 2,283 s for the rows of
signoff/finro.toml and 519 s for its planted faults; pytest and the Icarus testbench ran
beside the sign-off and ended 193 s in. That is inside the 50 minutes that CI aims at.
The run before it, of commit 24a4a13, took 54.5 minutes, and its cuts are below.

The sign-off runs seven simulations at a time, not eight, because a whole-macro run holds
2.8 GB and eight at once overran the machine's 24 GB (doc/failures.md, 28). Its rows are
265 core-minutes of simulation, so seven slots need at least 37.8 minutes; the five macro
runs start first, the longest ends after 35.3 minutes and the rows after 38.1, so
reordering can't shorten them. signoff gives each fault of a configuration an equal share
of the cores, seven divided by the four faults of signoff/finro.toml, which is one: the
faults then take as long as the slowest of them, dec_weak_pullup, which runs bench
model_stages at its five corners one after another (518 s); dec_aliasing runs bench dec's
full range at five corners (129 s) and the logic faults take 21 and 23 s.

Two benches simulated both ranges as two copies in one transient, so that every time point
of either range evaluated both: bench dec, and the logic-stage deck of benches model_stages
and model. Both now run one range a run (doc/failures.md, 37). Between the run of 24a4a13
and that of section 2, bench dec went from 10.0 to 4.4 core-minutes, model_stages from 10.7
to 7.8 and model from 18.3 to 15.5, and the faults from 640 to 519 s; bench macro, which
did not change, went from 174.9 to 164.8, so about 6% of each drop is the machine's load
from run to run. No figure of bench model or model_stages moved by more than 2 fs. Bench ctrl, split the same way, stopped in its
low-voltage run, so it keeps both ranges. The core-minutes of each bench in the run of
section 2 follow (`make ci-budget`).

| Bench | Runs | Core-minutes | Longest run | Notes |
|---|---|---|---|---|
| macro | 5 corners | 164.8 | 35.3 min | 30 to 35 minutes a corner, 2.8 GB each |
| ctrl | 5 corners | 19.7 | 4.3 min | the flow's netlist on transistors, both ranges in one transient, 1.3 GB |
| retention | 5 corners x 30 samples | 19.3 | 0.2 min | 31 supplies, two sweeps each |
| colread | 5 corners, and 30 samples at ss and snfp | 17.9 | 0.4 min | |
| model | 5 corners | 15.5 | 3.3 min | the block runs, the reference read on the whole macro and the model under Verilator |
| model_stages | 5 corners | 7.8 | 1.6 min | the block runs, the model's access and 100,891 cycles of traffic |
| hold | ff, 125 C, nominal and 30 samples | 7.1 | 0.3 min | two DC trip sweeps and a 28 ns transient a run |
| dec | 5 corners x 2 ranges | 4.4 | 0.7 min | |
| write | 2 nominal and 60 samples | 4.0 | 0.1 min | |
| snm | 5 corners x 30 samples | 3.1 | under 0.1 min | |
| wdrv, logic, flow, leak | 5, 1, 1 and 1 | under 1 each | | |
| Total | 496 | 264.6 | | |

Bench macro, the model's reference read and the supply-current split run at a truncation
error tolerance of 2 with a 0.5 ns largest step and device bypass; against a run at
reltol 1e-4 and a 0.05 ns step, over the first 250 ns at tt, they read access 0.9% and the
highest unselected wordline 2.0% apart (doc/design_review.rst, section 4; doc/failures.md,
31).

## 6. Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`). It judges the rows of the specification, locked in
signoff/finro.limits.toml and signoff/finro_column.limits.toml (copies of the lock, never
edited), plus the project's own rows in signoff/finro.toml, and plants the project's faults
in copies of it. Its last line is the verdict, and only SIGNOFF PASS is signed off. In the
run of section 2 signoff/finro_column.toml ends SIGNOFF PASS and signoff/finro.toml ends
SIGNOFF OPEN, so the macro is not signed off: every row of the specification is met at
every corner that it names and each of the five planted faults fails the check it is
aimed at, but the project's supply-current row of 0.40 mA at tt is open at 0.415 mA.
signoff/pending, which CI prints, lists that row with its best figure and its three
recorded attempts (doc/attempts/).

## 7. Repository

The folders hold the following.

| Path | Contents |
|---|---|
| cells/ | the blocks, one hand-written SPICE subcircuit a file |
| layout/ | the layout scripts of the column, the row decoders and the write driver, and their picture scripts |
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
