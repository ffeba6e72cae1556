# Finro: 16 x 16 register file, one write and one read port, SKY130

Finro is a 16-word by 16-bit register file IP on SKY130 with one write port and one
independent read port: the operand buffer of an accelerator tile. Both ports work in the
same cycle on different rows. Its main figure is read access, clock to data, in two
supply ranges selected by the static pin LV: the full range, 1.62 to 1.98 V at 100 MHz
(LV = 0), and the low-voltage range, 1.33 to 1.47 V at 40 MHz (LV = 1), each from -40 to
125 C. The core is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8: 8T cells
with a decoupled read stack, static row decoders, inverter write drivers, and a read
column whose precharge has a two-leg keeper that LV halves, sensed by a skewed inverter.
The logic around it is synthesisable SystemVerilog mapped onto the kit's standard cells.

## Block diagram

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
 | finro_column x16: 16 x finro_cell (6T store + read stack QB, RWL)    |<--+
 |   RBL -> finro_pre (precharge PMOS, keeper leg 1 on SO,              |
 |                     keeper leg 2 on SO and LV: off when LV = 1)      |
 |   RBL -> finro_sense (skewed inverter) -> SO                         |
 +----------------------------------------------------------------------+
```

A read: CLK rises, REN raises the read wordline, a cell storing 0 discharges RBL against
the keeper, the sense flips SO, and the RD latch (transparent while CLK is high) passes
RD = not SO. At CLK fall the latch closes first, then PRE_B falls and precharges RBL.

## Results

Every figure below is from the schematic (hand-written blocks with wire-load estimates,
kit cells of the logic and the bench drivers extracted from the kit's layout), simulated by
`signoff sim` on 2026-12-25 from the sources committed with this table: the macro bench at
all five corners (`signoff sim signoff/finro.toml macro --corner tt,ss,ff,snfp,fnsp`), the
cell and column benches at their rows' corners and samples (`signoff sim signoff/finro.toml
snm retention write hold leak`). "Worst" is the worst corner or mismatch sample of the run.
No block is drawn yet, so the rows that the specification holds on the extracted column
(read access, read-bitline hold, model) have schematic figures only; they stay open in
signoff/pending until the column is drawn.

| Row | Limit | Worst (schematic) | Where | Budget |
|---|---|---|---|---|
| Function, full range, 100 MHz | 0 bits wrong | 0 of 864 bits read | every corner | |
| Function, low-voltage range, 40 MHz | 0 bits wrong | 0 of 864 bits read | every corner | |
| Read access, full range | at most 4 ns | 1.96 ns (tt 1.19 ns) | ss | 2.9 ns |
| Read access, low-voltage range | at most 10 ns | 4.25 ns (tt 2.21 ns) | ss | 7.1 ns |
| Hold noise margin at 1.33 V, 30 mismatch samples | at least 150 mV | 385 mV | fnsp, sample 18 | 300 mV |
| Write margin at 1.33 V, -40 and 125 C | at least 250 mV | 471 mV | snfp, -40 C | 400 mV |
| Read-bitline hold, 1.98 V, both keeper legs, 10 ns | at least 200 mV | 802 mV (trip 1.18 V) | ff, 125 C | 400 mV |
| Read-bitline hold, 1.47 V, one keeper leg, 25 ns | at least 200 mV | 598 mV (trip 0.87 V) | ff, 125 C | 300 mV |
| Supply current, 1.8 V, 100 MHz, one read and one write a cycle | at most 0.5 mA | 0.431 mA | tt, 27 C | 0.41 mA |
| Model against read access | within 15% | not built yet | | |
| Logic bench, reset test, flow slack and violations | 0 / 0 / >= 0 ns / 0 | not built yet | | |
| Stretch: retention voltage, 30 mismatch samples | at most 0.5 V | 520 mV (missed) | ss, -40 C, sample 1 | 0.3 V |
| Stretch: per-bit standby leakage at 1.47 V | at most 2 nA | 0.187 nA | ff, 125 C | 1 nA |
| Project row: highest unselected wordline, both ranges | at most 100 mV | 9.0 mV | tt, full range | 100 mV |
| Project row: RD latch gate falling to SO moving | at least 150 ps | 758 ps | ff, full range | 150 ps |

Other figures of the same runs: sense trip point 1.18 V at 1.98 V and 0.87 V at 1.47 V (ff,
125 C; bench hold); hold noise margin 448 mV worst sample at tt; retention 291 mV worst
sample at tt; supply current 0.38 to 0.50 mA over the other corners (the row holds tt only).

Datasheet input timing (the times at which bench macro changes the inputs, all corners
met): setup 1.5 ns and hold 1.0 ns in the full range, 3.5 ns and 2.5 ns in the low-voltage
range; setup includes the decoders' settling before the wordline enables. Reading and
writing the same row in one cycle is undefined (each bit may return old, new or unknown).

## Commands

- `make sim`: the main job, the typical whole-macro run in both supply ranges
  (`signoff sim signoff/finro.toml macro --corner tt`).
- `make check`: the tests, which `.ci/run` calls: pytest (finro/), the logic's Icarus
  bench, and `signoff run` on each configuration in signoff/.

`make` alone builds everything from source: the logic's mapped netlist (Yosys) and its
SPICE netlist (scripts/ctrl_spice.py), and the generated macro bench (benches/macro_gen.py).

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`). It judges the rows of the specification, locked in
signoff/finro.limits.toml (a copy of the lock, never edited), plus the project's own rows
in signoff/finro.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints.

## CI budget

Measured on this machine (8 cores), schematic, with the committed sources: core-minutes
of each bench over all the runs that `signoff run` makes of it.

| Bench | Runs | Core-minutes | Notes |
|---|---|---|---|
| macro | 5 corners | 128 | per corner 23 to 31 min: subcircuit and parameter expansion 12-13 s and parsing 4-5 s, transient 1,390-1,847 s (ngspice `rusage all`; tt: 12.3 s, 4.4 s and 1,469 s; ff is the longest); KLU, no operating point (`uic` from the cells' .ic and reset) |
| retention | 5 corners x 30 samples | 21 | 31 supplies, two sweeps each |
| snm | 5 corners x 30 samples | 2.2 | four sweeps a sample |
| hold | 1 (ff, 125 C) | 0.3 | |
| write | 2 (snfp, -40 and 125 C) | 0.03 | |
| leak | 1 (ff, 125 C) | 0.02 | |
| pytest, Icarus, synthesis | | under 0.1 each | |

The five macro runs go in parallel, so the macro bench at its slowest corner sets the wall
time of `make check`: 32 minutes in the run that made the table above, and 25.5 minutes for
the whole of `.ci/run` (install, build, tests and `signoff run`, whose spec check took
1,523 s) in a clean clone with an empty HOME on 2026-12-25. That is about the 30 minutes CI
aims at, and far inside its 120-minute limit. An operating point for the whole macro cost 80
to 100 s at tt, and KLU cut the transient's time by about 40% (20 ns and 60 ns trial runs at
tt, schematic).

## Layout of the repository

| Path | What |
|---|---|
| cells/ | the blocks, one hand-written SPICE subcircuit a file |
| macro/ | the top (wiring only) and the wire-load estimates |
| rtl/, scripts/, mk/ | the logic, its synthesis script and its SPICE netlist generator |
| benches/ | plain ngspice decks, one a bench, and the macro bench's generator |
| finro/ | product code: the noise-margin and macro measurements |
| tests/ | pytest, the logic's Icarus bench; tests/cases/ holds inputs the project writes |
| signoff/ | sign-off configuration, locked limits and the open items |
| docs/ | the review table (docs/review.md) and design failures (docs/failures.md) |
