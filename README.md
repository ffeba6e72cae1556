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

Every figure below comes from `signoff run` on the four configurations in signoff/ as
`.ci/run` makes them, in a clean clone of commit e134613 on 2026-12-27 with an empty HOME
(section 6 gives the verdicts), except the decoders' EN-to-wordline row, which comes from
the clean-clone CI run of commit 2d99b01, after its bench took the logic's routed wiring
(doc/failures.md, 43); every other row read the same there. "Extracted" means the drawn column's, decoders' and write
drivers' Magic extractions (capacitance only) in every position of the macro, with the
logic as the OpenROAD flow's final netlist (its kit cells extracted from the kit's layout)
with its routed wiring, and the floorplan's wire estimates on the nets between blocks that
no layout carries yet; "schematic" means the hand-written blocks alone. "Worst" is the
worst corner or mismatch sample of the run, and each row holds at every corner that the
specification names for it unless it says otherwise.

| Row | Limit | Worst | Where | Netlist | Budget |
|---|---|---|---|---|---|
| Function, full range, 100 MHz | 0 bits wrong | 0 of 1,072 bits read | every corner | extracted | |
| Function, low-voltage range, 40 MHz | 0 bits wrong | 0 of 1,072 bits read | every corner | extracted | |
| Read access, full range | at most 4 ns | 1.86 ns (tt 1.14 ns) | ss | extracted | 2.9 ns |
| Read access, low-voltage range | at most 10 ns | 4.98 ns (tt 2.01 ns) | ss | extracted | 7.1 ns |
| Hold noise margin at 1.33 V, 30 mismatch samples | at least 150 mV | 422 mV | fnsp, sample 18 | schematic cell | 300 mV |
| Write margin at 1.33 V, -40 and 125 C | at least 250 mV | 428 mV | snfp, -40 C | schematic cell in its column | 400 mV |
| Read-bitline hold, 1.98 V, both keeper legs, 10 ns | at least 200 mV | 792 mV (trip 1.19 V) | ff, 125 C | extracted column | 400 mV |
| Read-bitline hold, 1.47 V, one keeper leg, 25 ns | at least 200 mV | 587 mV (trip 0.88 V) | ff, 125 C | extracted column (both configurations) | 300 mV |
| Supply current, 1.8 V, 100 MHz, one read and one write a cycle | at most 0.5 mA | 0.481 mA | tt, 27 C | extracted | 0.41 mA |
| Model against extracted read access, full / low-voltage range | within 15% | 3.5 / 2.9% | ff / ss | model and extracted | |
| Logic bench around the model | 0 failed checks | 0 of 100,932 | 100,891 cycles | model (Verilator, cocotb) | |
| Reset test, RTL and the flow's netlist | 0 unknown bits | 0 of 1,260 | Icarus | RTL, flow netlist | |
| Flow: worst setup / hold slack, 5% derate | at least 0 ns | 0.688 / 0.342 ns | ss_n40C_1v60 | routed layout (OpenSTA) | |
| Flow: routing DRC and antenna violations | 0 | 0 / 0 | | routed layout | |
| Stretch: retention voltage, 30 mismatch samples | at most 0.5 V | 423 mV | ss, sample 1 | schematic cell | 0.3 V |
| Stretch: per-bit standby leakage at 1.47 V | at most 2 nA | 0.70 nA | ff, 125 C | schematic cell, drivers holding the opposite word | 1 nA |

The project's own rows, each at every corner unless it says otherwise, are met as follows
in the same run, but for those marked open, which stand in signoff/pending.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| CLK to the selected wordline, both ports, full / low-voltage | at most 0.8 / 2.0 ns | 0.935 / 2.080 ns (open, three recorded attempts) | ss | extracted |
| Decoders: EN to the selected wordline on the logic's drive, full / low-voltage | at most 0.35 / 0.9 ns | 0.463 (open, three recorded attempts) / 0.895 ns | ss | extracted decoders (finro_dec.toml) |
| Write driver: low write bitline through the drawn column, full / low-voltage | at most 250 mV | 172 / 112 mV | fnsp | extracted driver and column (finro_wdrv.toml) |
| Write driver: row 15's state before, between and after two writes | 3 of 3 | 3 | every corner | extracted driver and column (finro_wdrv.toml) |
| Highest unselected wordline, full / low-voltage range | at most 100 mV | 78.0 / 58.1 mV | fnsp / snfp | extracted |
| RD latch gate falling to SO moving, full / low-voltage | at least 150 ps | 778 / 1,554 ps | ff | extracted |
| Read-one RBL above the trip point in the macro, full / low-voltage | at least 200 mV | 577 / 446 mV | snfp | extracted |
| RBL precharged at the CLK rise, full / low-voltage | at least 95% | 99.996% | ss | extracted |
| Cells holding their set state after the start | 256 of 256 | 256 | every corner | extracted |
| Supply current at tt, 20% under the specification's limit | at most 0.40 mA | 0.481 mA (open, three recorded attempts) | tt | extracted |
| Column read, RWL to SO, full / low-voltage | at most 0.8 / 2.0 ns | 0.329 / 0.609 ns | ss | extracted column and read decoder |
| The same, 30 mismatch samples at ss and snfp | at most 0.8 / 2.0 ns | 0.345 / 0.653 ns | ss, samples 8 / 6 | extracted column and read decoder |
| Model's read access, full / low-voltage | at most 2.9 / 7.1 ns | 1.83 / 4.81 ns | ss | model from block runs |
| Model's column stage, full / low-voltage | at most 0.8 / 2.0 ns | 0.329 / 0.609 ns | ss | extracted column |
| Model's long traffic on the corner's own stage delays and retention | 0 failed checks | 0 of 100,932 | every corner | model from block runs |
| Read-bitline hold, 30 mismatch samples, ff 125 C, full / low-voltage | at least 200 mV | 757 / 537 mV | samples 13 / 5 | extracted column |
| Write margin, 30 mismatch samples, snfp, -40 and 125 C | at least 250 mV | 381 mV | -40 C, sample 13 | schematic cell in its column |
| Decoder rows selected wrongly, every one-bit address step, full / low-voltage | 0 | 0 of 1,040 | every corner | extracted write decoder |
| Decoder's highest unselected wordline, full / low-voltage | at most 100 mV | 1.41 / 1.15 mV | snfp | extracted write decoder |
| Write bitline low level while sinking the cell's current, full / low-voltage | at most 250 mV | 158 / 106 mV | fnsp | extracted driver, schematic cells |
| Logic on transistors: failed checks, full / low-voltage | 0 | 0 of 40 | every corner | flow netlist, kit cells extracted |
| Logic: CLK rise to REN rise, full / low-voltage | at least 0 ps | 227 / 415 ps | ff | flow netlist, kit cells extracted |
| Logic: RD latch gate falling before PRE_B, full / low-voltage | at least 0 ps | 618 / 1,239 ps | ff | flow netlist, kit cells extracted |
| Flow: endpoints timed for setup / hold at each of five Liberty corners | at least 126 / 110 | 126 / 110 | every Liberty corner | routed layout (OpenSTA) |
| Flow: unconstrained endpoints and electrical violations | 0 | 0 / 0 | every Liberty corner | routed layout (OpenSTA) |

Four of the five planted faults are caught: a row's predecode contact on the wrong line
in the decoders' layout script by bench dec's wrong-row row (9 rows at every corner), a
missing contact on RBL in the column's layout script by the column's LVS, RD latches gated
by the clock alone and address and enable latches tied transparent by the logic bench.
The decoder's pull-up drawn with one finger of four moves the model's full-range access
only from 1.83 to 2.02 ns at ss against its 2.9 ns row, so in signoff/finro.toml it stands
in signoff/pending as a miss; the same slip planted in the decoders' own configuration is
caught by their low-voltage EN-to-wordline row (1.32 ns at ss against 0.9 ns).
Figures at the crossings of the ranges, with the decoders and the write driver extracted,
are in doc/crossings.md (`make crossings`, outside CI; every bench met its rows there), and
every figure per corner is in the datasheet.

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
PATH. `make sim` runs bench macro at tt on one core: 40 minutes of transient (2,398 s in
the run of section 2) and 3.1 GB. `make check` took 58.5 minutes on 8 cores in the run of
section 2, with seven simulations of signoff/finro.toml at a time and the block
configurations beside them on an eighth core; five whole-macro runs of 3.0 to 3.1 GB each
beside the model's reference read, which holds about 2.8 GB, take about 21 GB of the
machine's 24 GB.

`make` alone builds everything from source: the logic through the kit's stock OpenROAD
flow (`make flow`, about a minute on two cores) and its final netlist as SPICE
(scripts/ctrl_spice.py), the drawn blocks' GDS (layout/finro_column.py, finro_dec.py and
finro_wdrv.py), the wire loads
of the benches (scripts/bench_loads.py) and the generated benches (benches/macro_gen.py,
benches/model_read_gen.py, benches/standby_gen.py). Outside CI, `make snm-sweep` records
the hold noise margin against supply (doc/snm_sweep.csv and its plots, about 8 minutes),
`make crossings` runs each block's shortest bench at the crossings of the ranges and
writes doc/crossings.md (16 minutes), `make idd-split` splits bench macro's steady cycles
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
against supply, the drawn column, decoders and write driver with their areas, the model and how it was compared, the
logic's flow, and the restrictions. The design review table is doc/design_review.rst, and
each design failure met on the way, with its cause and fix, is in doc/failures.md.

## 5. CI budget

The whole of `.ci/run` took 59.7 minutes (3,582 s) of wall time in the clean clone of
section 2, with an empty HOME, on this machine's 8 cores: about 70 s to install and build,
3,018 s for the rows of signoff/finro.toml and 504 s for its planted faults. The block
configurations (finro_column, finro_dec, finro_wdrv) ran beside them on one core and ended
4.4 minutes in, and pytest and the Icarus testbench ended 3.9 minutes in. That is 9.7
minutes over the 50 that CI aims at, and the aim is not met. The same macro took 58.5
minutes in the run of commit 7444bbe, 55.6 in the landing run of commit 1f301fe and 60.6
in the run of commit 2d99b01 (rows 2,978 s, faults 592 s), so runs of it spread by a few
minutes on this machine.

Two parts make up the time, and neither depends on the order of the runs:

- The rows are 350 core-minutes of simulation, so seven slots need at least 50.0 minutes,
  and they ended after 50.3. Seven is what memory allows: bench macro's five runs (3.0 GB
  each) and bench model's five reference reads (2.8 GB each) are all of the macro's size,
  and eight of them at once overrun the machine's 24 GB.
- The faults take as long as dec_weak_pullup, which signoff runs on one job: bench
  model_stages at its five corners one after another, about 100 s each (504 s).

Bench macro grew from 164.8 core-minutes in the run of commit 0ae9371 to 211.0 (37 to 46
minutes a corner): with the decoders and write drivers extracted its matrix has 21,815
equations against 21,235, and the whole deck takes 18,900 to 21,800 accepted and 5,100 to
6,500 rejected time points against 16,199 and 1,283 (ss, the run of the finished brief).
Eleven cycles of bench macro alone, run from their set states at tt, took 10% longer than
before the decoders were drawn, with the same number of time points, and the accepted
points of the whole deck are spread evenly over its cycles (the ss run: about 140 a cycle in
the full range and 155 in the low-voltage range), so the extra rejected points were not traced to one part of the deck. The benches
that simulate the extracted decoders grew with them: colread from 17.9 to 26.6
core-minutes, model from 15.5 to 20.0, hold from 7.1 to 12.6, dec from 4.4 to 7.9. The
core-minutes of each bench in the run of section 2 follow (`make ci-budget`).

| Bench | Runs | Core-minutes | Longest run | Notes |
|---|---|---|---|---|
| macro | 5 corners | 211.0 | 45.5 min | 37 to 46 minutes a corner, 3.0 GB each |
| colread | 5 corners, and 30 samples at ss and snfp | 26.6 | 0.4 min | |
| ctrl | 5 corners | 24.6 | 5.0 min | the flow's netlist on transistors, both ranges in one transient, 1.4 GB |
| retention | 5 corners x 30 samples | 23.9 | 0.2 min | 31 supplies, two sweeps each |
| model | 5 corners | 20.0 | 4.3 min | the block runs, the reference read on the whole macro and the model under Verilator |
| hold | ff, 125 C, nominal and 30 samples | 12.6 | 0.5 min | two DC trip sweeps and a 28 ns transient a run |
| model_stages | 5 corners | 11.7 | 2.5 min | the block runs, the model's access and 100,891 cycles of traffic |
| dec | 5 corners x 2 ranges | 7.9 | 1.0 min | |
| write | 2 nominal and 60 samples | 5.0 | 0.1 min | |
| snm | 5 corners x 30 samples | 3.9 | under 0.1 min | |
| wdrv, logic, flow, leak | 5, 1, 1 and 1 | under 3 each | | |
| Total | 496 | 350.0 | | |

Measured first, while the decoders were still being sized, a whole-macro run at ff with
both blocks extracted took 4,276 s of CPU (71 minutes of wall time, with four other runs
sharing the machine) and held 3.13 GB at its peak (`/usr/bin/time`); in CI the final
design's ff run took 2,714 s of transient and 3.0 GB (run of section 2).

Bench macro, the model's reference read and the supply-current split run at a truncation
error tolerance of 2 with a 0.5 ns largest step and device bypass; against a run at
reltol 1e-4 and a 0.05 ns step, over the first 250 ns at tt, they read access 0.9% and the
highest unselected wordline 2.0% apart (doc/design_review.rst, section 4; doc/failures.md,
31).

## 6. Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`). It judges the rows of the specification, locked in
signoff/finro.limits.toml and signoff/finro_column.limits.toml (copies of the lock, never
edited), plus the project's own rows in signoff/finro.toml and in the limits files of the
decoders and the write driver, and plants the project's faults in copies of it. Its last
line is the verdict, and only SIGNOFF PASS is signed off. In the run of section 2
signoff/finro_column.toml and signoff/finro_wdrv.toml end SIGNOFF PASS, and
signoff/finro_dec.toml and signoff/finro.toml end SIGNOFF OPEN, so the macro is not signed
off. Open are the decoders' full-range EN-to-wordline row and the macro's CLK-to-wordline
rows (three recorded attempts each, doc/attempts/clk_to_wl_1-3.md), the supply current's
0.40 mA project row (doc/attempts/supply_current_1-3.md) and the planted fault
dec_weak_pullup, which its row in signoff/finro.toml does not catch (the decoders'
configuration catches the same slip). signoff/pending, which CI
prints, lists each with its figure and reason.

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
