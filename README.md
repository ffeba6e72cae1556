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

RESULTS_TABLE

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

CI_BUDGET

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
