# Finro datasheet: 16 x 16 register file, 1W + 1R, SKY130

## 1. Description

Finro is a 16-word by 16-bit register file with one write port and one independent read
port, the operand buffer of an accelerator tile. Both ports work in the same cycle on
different rows. It runs from one supply in two ranges selected by the static pin LV: the
full range, 1.62 to 1.98 V at 100 MHz (LV = 0), and the low-voltage range, 1.33 to 1.47 V
at 40 MHz (LV = 1), each from -40 to 125 C.

The core is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8. Each bit is an 8T
cell: a 6T store with weak pull-ups and a decoupled two-transistor read stack. A read
discharges a single-ended read bitline (RBL) against a keeper, and a skewed inverter
senses it. The keeper has two legs: both hold RBL against the leakage of 15 unselected
cells at the top of the full range, and LV switches one off in the low-voltage range,
where the read stack is weakest. The read column, the two row decoders and the write
driver are drawn, and their extracted netlists stand in every whole-macro run. The logic around the core is
synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow, whose final
netlist is the one simulated.

The block diagram below shows the blocks and the nets between them.

```
          CLK RST_N WE WA[3:0] WD[15:0] RE RA[3:0]                         LV
            |    |   |    |       |      |    |                             |
   +--------v----v---v----v-------v------v----v-------------------------+   |
   | finro_ctrl (rtl/finro_ctrl.sv, kit cells, OpenROAD flow)           |   |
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

## 2. Pins

The macro has the following pins. Input capacitance is the charge that each input draws
over a 0 to 1.8 V ramp divided by the swing, at tt with CLK low, the latches transparent and
the pin's wire estimate included (`make pins`, whole macro with the extracted column and
the logic's routed wiring); the larger of the rising and falling figures is given.

| Pin | Direction | Capacitance | Function |
|---|---|---|---|
| CLK | in | 7.8 fF | clock; one clock buffer (kit clkbuf_2) at the logic's root |
| RST_N | in | 133 fF | asynchronous reset, active low: clears every latch of the logic, RD = 0 |
| WE, WA[3:0] | in | 7.8 to 9.4 fF | write enable and address, latched while CLK is high |
| WD[15:0] | in | 7.6 to 11.6 fF | write data, latched while CLK is high |
| RE, RA[3:0] | in | 7.5 to 9.0 fF | read enable and address, latched while CLK is high |
| RD[15:0] | out | | read data (section 3) |
| LV | in | 43 fF | 1 selects the low-voltage range; static (section 9) |
| VDD, VSS | supply | | one supply in either range |

## 3. Operation and timing

A write and a read can use the same cycle on different rows. The address, enable and
write-data latches are transparent while CLK is low and close as CLK rises, after WEN and
REN have fallen, so an input may change from the hold time on. With CLK high, WEN and REN
raise the selected write and read wordlines. A cell storing 0 discharges its read
bitline against the keeper, the sense output SO rises, and the RD latches, transparent
while CLK and the latched RE are high, pass RD = not SO. At CLK fall the RD latches close
first, and PRE_B falls one delay cell later to precharge the read bitlines for the next
cycle.

The input timing below is the one that bench macro applies at every corner. Setup includes
the decoders' settling before their enables rise.

| Parameter | Full range | Low-voltage range |
|---|---|---|
| Clock period | 10 ns (100 MHz) | 25 ns (40 MHz) |
| Clock high time | 5 ns | 12.5 ns |
| Input setup to CLK rise (WE, WA, WD, RE, RA) | 1.5 ns | 3.5 ns |
| Input hold after CLK rise | 1.0 ns | 2.5 ns |

RD is valid from the read access time after a rising edge with RE high until the output
hold time after the next such edge, and it holds its word through cycles with RE = 0. In
between, right after a rising edge that reads, each RD pin shows the precharged value (one)
until its sense output settles. Read access is the time from CLK rising through VDD/2 at
the pin to RD's last crossing of VDD/2 toward its final value, and output hold is the least
time from CLK rising to any RD pin moving, that is, crossing VDD/2, each RD pin loaded by a
kit inverter and 10 fF. Access is the worst of up to 890 RD transitions a range in bench
macro (extracted column, the logic's final netlist, its routed wiring and the wire
estimates between blocks), and output hold the least of 32 transitions a range in bench
ctrl (the logic's netlist on transistors with the same loads, each sense output a driven
source that rises a fixed 0.15 of a period after CLK), both from the clean-clone CI run of
section 11. At ss in the low-voltage range the sense output rises earlier in the whole
macro than in bench ctrl, and an RD pin falling from 1 to 0 moves before bench ctrl's
4.58 ns, so that figure is withdrawn. Use the ff figure of each range as its output hold.

| Corner | Access, full | Access, low-voltage | Output hold, full | Output hold, low-voltage | CLK to wordline, full | CLK to wordline, low-voltage |
|---|---|---|---|---|---|---|
| tt, 1.80 / 1.40 V, 27 C | 1.14 ns | 2.01 ns | 0.93 ns | 1.77 ns | 0.60 ns | 1.07 ns |
| ss, 1.62 / 1.33 V, -40 C | 1.86 ns | 4.98 ns | 1.73 ns | withdrawn (above) | 0.94 ns | 2.08 ns |
| ff, 1.98 / 1.47 V, -40 C | 0.81 ns | 1.46 ns | 0.67 ns | 1.27 ns | 0.45 ns | 0.80 ns |
| snfp, 1.62 / 1.33 V, 125 C | 1.49 ns | 2.32 ns | 1.08 ns | 1.69 ns | 0.75 ns | 1.13 ns |
| fnsp, 1.98 / 1.47 V, 125 C | 1.01 ns | 1.65 ns | 0.83 ns | 1.48 ns | 0.55 ns | 0.89 ns |
| Limit or budget | 4 ns | 10 ns | | | 0.8 ns | 2.0 ns |

CLK to wordline is the time from CLK rising through VDD/2 at the pin to the selected
wordline's 50% point, the larger of both ports over bench macro's 117 write and read
wordline rises a range. Its 0.8 / 2.0 ns budget is a project row, open at ss (section 11).
The decoders' own share, EN at the decoder's pin to the wordline with EN driven by the
logic's clock root and enable gate with their routed wiring and the enable's 10 um wire
to the decoder (bench dec_en, extracted decoders), is 0.33 / 0.51 ns at tt and 0.46 /
0.89 ns at ss against its 0.35 / 0.9 ns budget.

Every corner reads all 1,072 bits of each range correctly. A range is 69 cycles: three
full passes of writes, each row read after all 16 writes of its pass, cycles with WE = 0
while the write address moves, and two cycles that read a one under 15 leaking zeros and
a zero under 15 ones in four columns while the complement is written into another row of
the same column. The plot below shows a write and a read of row 0 at tt in the full range,
from bench macro's waveforms.

![Write and read waveforms, tt, full range](macro_waves.png)

## 4. Electrical characteristics

The figures below are from the clean-clone CI run of section 11 unless a make target is
named. Each says which netlist made it.

Supply current is the average into the macro's VDD over ten steady cycles of one read and
one write a cycle on a checkerboard (bench macro, extracted column, decoders and write
drivers, with the logic's routed wiring and the wire estimates between blocks). The
decoders' enable drivers, which switch their enable spines every cycle, raised it from
0.415 mA at tt before they were added (Design failures, 40). The specification limits the full range at
tt, 1.8 V, 27 C, to 0.5 mA; the project's own row asks for 0.40 mA there and is open
(section 11).

| Corner | Full range, 100 MHz | Low-voltage range, 40 MHz |
|---|---|---|
| tt, 1.80 / 1.40 V, 27 C | 0.481 mA | 0.146 mA |
| ss, 1.62 / 1.33 V, -40 C | 0.421 mA | 0.136 mA |
| ff, 1.98 / 1.47 V, -40 C | 0.522 mA | 0.151 mA |
| snfp, 1.62 / 1.33 V, 125 C | 0.472 mA | 0.159 mA |
| fnsp, 1.98 / 1.47 V, 125 C | 0.555 mA | 0.157 mA |

`make idd-split` runs the same steady cycles at tt on a copy of the macro netlist with one
supply for each block (the product keeps its one VDD pin). The table gives each block's
share with the drawn column, decoders and write drivers extracted (`make idd-split`, on
this revision's blocks, outside CI), and on the hand-written blocks from the run made
before the decoders and the write drivers were drawn, whose decoders had no enable driver
of their own. The extracted split adds up to bench macro's 0.481 mA. Each decoder's share
is about 0.03 mA above the earlier run's; its enable driver, switching its enable spine
every cycle, accounts for about 24 uA of that by estimate (Design failures, 40).

| Block, mA at tt | Extracted, full | Extracted, low-voltage | Schematic, full | Schematic, low-voltage |
|---|---|---|---|---|
| 16 columns: cells, precharge, keeper, sense | 0.069 | 0.021 | 0.050 | 0.015 |
| 16 write drivers | 0.075 | 0.023 | 0.058 | 0.017 |
| Write decoder | 0.051 | 0.016 | 0.014 | 0.004 |
| Read decoder | 0.047 | 0.014 | 0.012 | 0.004 |
| Logic (kit cells) | 0.239 | 0.073 | 0.167 | 0.050 |
| Total | 0.481 | 0.146 | 0.301 | 0.090 |

The logic's share is its storage and its outputs: the 16 RD pins change in every steady
cycle, each into a kit inverter, 10 fF and its wire, and its 42 latches clock their own
gate inverters every cycle. The extracted view takes every kit cell from the kit's layout,
whose own wiring adds 0.07 mA to the logic.

Standby current, the macro's VDD with CLK stopped low, every input low and the
checkerboard stored, averaged over the last 500 ns of 4 us in each range (`make standby`),
was measured before the row decoders were resized, given their enable drivers and drawn.
The present decoders leak more, so that run's figures understate the macro's standby
current, most at 125 C, and they are not given here.

The cell's static figures follow, on the schematic cell. Hold noise margin and retention
are the worst of 30 fixed-seed mismatch samples at each corner; retention is the supply at
which the smaller butterfly lobe closes.

| Corner | Hold noise margin at 1.33 V | Retention voltage, worst sample | Retention voltage, nominal cell |
|---|---|---|---|
| tt | 473 mV | 174 mV | 118 mV |
| ss | 461 mV | 423 mV | 398 mV |
| ff | 441 mV | 370 mV | 320 mV |
| snfp | 526 mV | 346 mV | 283 mV |
| fnsp | 422 mV | 222 mV | 135 mV |
| Limit | at least 150 mV | at most 0.5 V (stretch) | |

The nominal retention voltages are bench model_stages' own searches. The model's retention
threshold at each corner is that figure plus a 100 mV guard band, which covers the worst
sample of bench retention at every corner (at most 87 mV above its nominal, fnsp).

The write, hold and leakage figures are held at the corners that the specification names
for them.

| Figure | Condition | Nominal | Worst of 30 samples | Limit | Netlist |
|---|---|---|---|---|---|
| Write margin (write bitline at which the cell flips) | snfp, 1.33 V, -40 C | 428 mV | 381 mV | at least 250 mV | schematic cell in its column and row |
| Write margin | snfp, 1.33 V, 125 C | 442 mV | 394 mV | at least 250 mV | same |
| Read-bitline hold above the trip point, both keeper legs, 10 ns | ff, 1.98 V, 125 C | 792 mV | 748 mV | at least 200 mV | extracted column |
| Read-bitline hold, one keeper leg (LV = 1), 25 ns | ff, 1.47 V, 125 C | 587 mV | 528 mV | at least 200 mV | extracted column |
| Standby leakage per bit, write drivers holding the opposite word | ff, 1.47 V, 125 C | 0.70 nA | | at most 2 nA (stretch) | schematic cell with its read stack |

The read-bitline hold takes the trip point of its own column from a slow RBL ramp, which
reads it about 2.5 mV high and so lowers the hold figure by as much (Design failures, 8).
The sense trip point in the macro, the read-bitline level at which SO crosses half the
supply, is measured by a spare sense inverter in each macro run: 0.95 / 0.73 V at tt,
0.80 / 0.69 V at ss, 1.01 / 0.72 V at ff, 1.04 / 0.88 V at snfp and 1.07 / 0.76 V at fnsp
(full / low-voltage range).

The highest unselected wordline is 78.0 mV at worst over the five corners (fnsp, full
range) against the 100 mV row. At the fast corner at 125 C in the full range, a crossing
that CI does not run, bench macro's worst glitch cycles (67 and 68) rerun at a 0.05 ns
step give 76.9 mV (`make glitch-fine GLITCH_CORNER=ff GLITCH_AT=temp=125`, extracted
decoders and column).

## 5. Noise margin against supply

`make snm-sweep` records the hold noise margin of the schematic cell (bench snm, the
smaller lobe over both bitline states) from 1.98 V down to its retention voltage, at tt
nominal, at tt on the worst of the 30 fixed-seed mismatch samples, and at the other four
corners nominal. fnsp is the worst corner at 1.33 V. The run that made doc/snm_sweep.csv
took 8 minutes (its first lines give every command); no point failed to run, and closed
lobes are recorded as such. Selected points follow.

| Supply | tt nominal | tt, worst of 30 | fnsp nominal | ss nominal |
|---|---|---|---|---|
| 1.98 V | 732 mV | 668 mV | 649 mV | 766 mV |
| 1.62 V | 643 mV | 577 mV | 572 mV | 642 mV |
| 1.33 V | 540 mV | 473 mV | 488 mV | 529 mV |
| 1.0 V | 419 mV | 353 mV | 368 mV | 415 mV |
| 0.6 V | 256 mV | 210 mV | 220 mV | 187 mV |
| 0.4 V | 157 mV | 122 mV | 137 mV | 4 mV |
| 0.2 V | 45 mV | 13 mV | 39 mV | closed |

The lobes close at 0.117 V (tt nominal), 0.180 V (tt, worst sample), 0.129 V (fnsp),
0.284 V (snfp), 0.318 V (ff) and 0.399 V (ss), each known to the sweep's 10 mV step. At ss
the lobe closes in a step rather than shrinking to zero: the margin falls from +4 mV at
0.40 V to -48 mV at 0.39 V.

![Hold noise margin against supply](snm_sweep.png)

The butterfly curves at 1.33 V below are the snm bench's own transfer curves at tt and at
fnsp, with the largest square in each lobe.

![Butterfly at 1.33 V](butterfly.png)

## 6. Layout and area

The read column is drawn by layout/finro_column.py under the kit's ordinary logic rules:
16 mirrored 8T cells sharing VSS and bitline contacts and one N-well, tap rows at both ends
and between cells 7 and 8, and the precharge, keeper and sense at the read bitline's end.
Its met1 tracks run WBL, VSS, RBL, VDD, WBLB across the cell, so a supply track shields RBL
from both write bitlines (0.0094 fF from RBL to WBL and none to WBLB in the extraction,
printed by `make area`). The wordlines, PRE_B and LV run on met2 across the full width, so
16 columns abut side by side. Its own sign-off (`signoff run signoff/finro_column.toml`)
finds it DRC clean, with an LVS match of 134 devices and 40 ports and 94.5 fF of extracted
wiring. In the drawn cell the Q-side pull-down and access pair sits 1.52 um from the N-well
edge and the QB-side pair 0.34 um. The kit's nfet_01v8 and pfet_01v8 models carry no
well-proximity parameters, so no simulation here can show a skew from it.

![Drawn read column](column_layout.png)

The two row decoders are drawn by layout/finro_dec.py, which imports the column's row
table, so each row sits at the column's own heights, with the tap row between rows 7 and 8
and the column's tap rows continued. Each wordline leaves its driver on met2 at the height
of its own port's track in the column, so the write decoder (finro_decw, abutting the
column's left edge) and the read decoder (finro_decr, abutting its right edge) are two
layouts. The gates run across the rows and each device is a vertical strip of diffusion
through all 16 rows. The predecode lines and the buffered enable run on met1 down the rows,
and the address inverters, predecoders and the enable driver sit above row 15, with A0-A3
and EN as pins on the top edge. The write driver, layout/finro_wdrv.py, fills one column's
6.40 um pitch under the column. WBL, WBLB, VSS and VDD leave its top edge on met1 at the
column's track positions, and D enters on met3 at its far edge, under the WBLB track.
Each block has its own sign-off (signoff/finro_dec.toml, signoff/finro_wdrv.toml): DRC
clean and LVS matched, with its extraction standing in every bench of signoff/finro.toml.

| Write decoder | Read decoder | Write driver |
|---|---|---|
| ![Write decoder](decw_layout.png) | ![Read decoder](decr_layout.png) | ![Write driver](wdrv_layout.png) |

The areas below come from `make area`, which reads signoff's area figure of each drawn
block.

| Part | Outline | Area | From |
|---|---|---|---|
| Bit cell | 6.40 x 1.55 um | 9.9 um2 | drawn pitch |
| Read column | 6.40 x 30.87 um | 197.6 um2 | drawn (finro_column.area_um2) |
| 16 columns | 102.4 x 30.87 um | 3,161 um2 | drawn columns side by side |
| Write decoder | 20.80 x 42.77 um | 889.6 um2 | drawn (finro_decw.area_um2) |
| Read decoder | 20.80 x 42.77 um | 889.6 um2 | drawn (finro_decr.area_um2) |
| 16 write drivers | 102.4 x 4.85 um | 496.6 um2 | 16 x drawn (finro_wdrv.area_um2, 31.0 um2) |
| Logic | | 838 um2 | cell area of the synthesised logic (sky130_fd_sc_hd) |
| Macro estimate | | 6,275 um2 | sum of the rows above |

The estimate gives 40,800 bits per mm2 for the macro, and the 16 drawn columns alone
81,000. The decoders take 28% of it. Each stands 11.9 um above the column, because its
predecoders, address inverters and enable driver sit in stacked bands above row 15, each
with its wells kept clear of the rows' wells. The flow places the logic's cells in a 43.0
um square die at 55% utilisation.

The nets between blocks that no layout carries yet are estimates in the benches' load
files (benches/loads/, generated by scripts/bench_loads.py): SO[b] (2.3 um of met1 up into
the logic), WD_Q[b] (35.7 um of met3 down over column b's WBLB track to its write
driver's D), PRE_B's trunk (1.4 um of met1), LV (36.6 um of met3 from the pin), the
address lines and the enables from the logic into each decoder's top (10 um of met2 each),
and a 5 fF wire on each macro pin.

## 7. Model

model/finro_model.sv is a real-number SystemVerilog model of the macro. It contains
rtl/finro_ctrl.sv itself on the kit's functional models (Verilator reads them), around a
behavioural 16 x 16 array and read path. Its stage delays are given per range at run time:
CLK to REN, REN to the read wordline, the wordline to SO, SO to RD, and CLK to RD through
the RD latch's gate alone. Read access is the slower of two paths: the sum of the first
four, for a bit whose SO moves, and the fifth, for a bit that the opening gate alone moves
(its latch holds the other value and its SO stays low). The supply is a real input: below the retention voltage every stored word is
flagged unknown until it is written again, a read of an unknown word returns unknown (RD_X
beside RD, since Verilator is two-state), and a read and a write of one row in one cycle
return unknown.

Bench model takes the stage delays from block runs at each corner, through signoff's
models and netlists: CLK to REN, SO to RD and CLK to RD from the logic's netlist with its
decoder and RD loads, each RD latch fed by its own sense inverter (benches/model_logic.sp),
REN to RWL
and RWL to SO from bench colread on the extracted column, and the retention voltage from
bench retention on the nominal cell. The model then runs under Verilator and cocotb, and
its access is compared with a whole-macro read on transistors at the same corner
(benches/model_read.sp, extracted column). That reference replays bench macro's slowest
read of each range, cycle 51 of the full range (row 0 after all 16 writes of its pass,
with WE = 0) and cycle 21 of the low-voltage range (row 4 read while row 3 is written),
with the cycle before it, the words that the rows hold then and the same inputs at the
same times in the cycle. The table gives the clean-clone CI run of commit e134613
(section 11).

| Corner | CLK-REN | REN-RWL | RWL-SO | SO-RD | CLK-RD | Model | Transistors | Error |
|---|---|---|---|---|---|---|---|---|
| tt, full | 0.314 | 0.266 | 0.221 | 0.359 | 0.988 | 1.159 ns | 1.137 ns | 1.9% |
| tt, low-voltage | 0.556 | 0.453 | 0.379 | 0.584 | 1.864 | 1.972 ns | 1.993 ns | 1.1% |
| ss, full | 0.502 | 0.387 | 0.329 | 0.539 | 1.827 | 1.827 ns | 1.824 ns | 0.2% |
| ss, low-voltage | 1.163 | 0.772 | 0.609 | 1.205 | 4.814 | 4.814 ns | 4.958 ns | 2.9% |
| ff, full | 0.231 | 0.199 | 0.149 | 0.253 | 0.722 | 0.832 ns | 0.804 ns | 3.5% |
| ff, low-voltage | 0.410 | 0.354 | 0.262 | 0.422 | 1.354 | 1.447 ns | 1.451 ns | 0.2% |
| snfp, full | 0.390 | 0.325 | 0.300 | 0.470 | 1.129 | 1.485 ns | 1.479 ns | 0.4% |
| snfp, low-voltage | 0.605 | 0.479 | 0.469 | 0.700 | 1.753 | 2.253 ns | 2.296 ns | 1.9% |
| fnsp, full | 0.277 | 0.245 | 0.191 | 0.310 | 0.884 | 1.023 ns | 1.008 ns | 1.4% |
| fnsp, low-voltage | 0.447 | 0.392 | 0.305 | 0.488 | 1.558 | 1.633 ns | 1.624 ns | 0.5% |

Stage delays are in ns, and the error is the model's distance from the transistors, either
way. The specification holds it within 15% at every corner; the project's rows hold the
model's access to the budgets of 2.9 ns and 7.1 ns and its column stage to 0.8 ns and
2.0 ns. Only at ss is the gate's path the slower: there the RD latches' gate, an and2_2
into 16 latch gates, rises in 1.5 ns (10 to 90%) at 1.33 V and -40 C, and a bit whose SO
stays low reaches half the supply 3.07 ns after it (bench model's reference read at ss
rerun with those nets saved, Design failures, 41). Before that path was a stage, the
model read 24.4% fast at ss in the low-voltage range (Design failures, 41).

The reference matches bench macro's worst read in the same run: 1.137 against 1.137 ns
(0.0%) and 1.993 against 2.011 ns (0.9%) at tt, 1.824 against 1.865 ns (2.2%) and 4.958
against 4.976 ns (0.4%) at ss, full and low-voltage range, and within 1.4% at the other
three corners.

Bench model_stages runs the model's long traffic at each corner on the stage delays and
retention voltage that it measured in the same run: 100,891 random cycles over both
ranges with a fixed seed, resets, supply dips below retention and inputs that move between
the hold time and the next setup window, against a Python reference, with 0 failures in
100,932 checks at every corner (row model_traffic). Its retention threshold is the
nominal cell's retention voltage plus a 100 mV guard band (section 4).

What the model leaves out: one delay per range for every row, bit and data value; no
setup or hold checks on its inputs; the precharged value on RD after a rising edge is shown
as unknown, not one; no supply current or leakage; the supply is compared with retention
only, not with the range that LV selects.

## 8. Logic and its flow

The logic (rtl/finro_ctrl.sv) goes through the kit's stock OpenROAD flow (OpenROAD-flow-
scripts, platform sky130hd) by one make rule in mk/flow.mk, in about a minute on two
cores, and its final netlist is the logic in every transistor bench. The flow repairs at
ss_n40C_1v60 and ff_n40C_1v95 with a 10 ns clock, and bench flow times the routed layout
in OpenSTA with the flow's extracted parasitics (OpenRCX, one nominal RC corner) at five
Liberty corners, one corner a session, with a 5% derate: both ranges at a slow and a fast
corner, and the full range at the slow corner hot as well. The port budgets of
flow/finro_ctrl.sdc come from the transistor benches (datasheet setup and hold, the
decoders' settling, SO from the whole macro's access at ss, the capture margin at ff). The
eight kit timing cells that the RTL names (clock root, enable gates of size 4,
interlocks and delay cell) and the nets between them are kept as drawn, and no clock tree is built: the RTL's
clkbuf_2 at the root drives the five gates of the clock net.

| Liberty corner | Period | Worst setup slack | Worst hold slack |
|---|---|---|---|
| ss_100C_1v60 | 10 ns | 0.753 ns | 0.474 ns |
| ss_n40C_1v60 | 10 ns | 0.688 ns | 0.342 ns |
| ss_n40C_1v28 | 25 ns | 1.121 ns | 0.453 ns |
| ff_n40C_1v95 | 10 ns | 0.944 ns | 0.499 ns |
| ff_n40C_1v56 | 25 ns | 2.389 ns | 0.761 ns |

At each corner 126 endpoints are timed for setup and 110 for hold, none is unconstrained,
and no slew, capacitance or fanout limit is broken; the rows on these counts fail if a
clock or a port constraint is lost. The routed layout has no routing DRC violation and no
antenna violation, and its netlist holds 67 cells: the 66 of synthesis and one buf_12 that
the flow's repair put on RST_N, which drives 42 latch resets.

Bench logic runs the model under Verilator with cocotb for 100,891 cycles over both ranges
with a fixed seed, on the stage delays of a fixed budget file
(tests/cases/logic/stages_budget.json), against a Python reference memory, with resets in
mid-traffic, supply dips below retention, inputs that move twice between the hold time and
the next setup window, and a directed same-address case that expects unknown. It checks RD
on every cycle, including cycles with RE = 0: 0 failures in 100,932 checks. Its reset test
in Icarus (tests/rtl/tb_reset.sv) checks every output bit of the logic for an unknown value
after reset and through cycles with CLK running, on the RTL and on the flow's final netlist
with the kit's Verilog models: 0 unknown of 1,260 bits.

## 9. Integration

The IP ships the following views, each built from source by `make`.

| View | Where | State |
|---|---|---|
| SPICE of every block, hand-written | cells/, macro/finro_macro.sp | the LVS reference of the drawn parts; no ideal element |
| The logic: RTL, its flow and its routed netlist as SPICE | rtl/, flow/, build/finro_ctrl.sp | the flow's final netlist, kit cells by name |
| The read column's GDS and its extraction | layout/finro_column.py, built into build/gds/; extracted by signoff | drawn, DRC clean, LVS matched |
| The row decoders' GDS (finro_decw, finro_decr) and their extraction | layout/finro_dec.py, built into build/gds/; extracted by signoff | drawn, DRC clean, LVS matched |
| The write driver's GDS and its extraction | layout/finro_wdrv.py, built into build/gds/; extracted by signoff | drawn, DRC clean, LVS matched |
| Real-number model | model/finro_model.sv | compared with the transistors at every corner (section 7) |
| Wire loads for the benches | benches/loads/ (generated by scripts/bench_loads.py) | SPEF totals and floorplan estimates, bench-side only |
| This datasheet | doc/ | |

The logic's strip and the assembled macro are not drawn yet, so there is no GDS or LEF of
the whole macro; they come next. No Liberty view ships: the access and hold figures are
transistor-level measurements of a self-timed read path, and the rows of this datasheet
judge the SPICE netlists and the model directly.

The macro is used within these restrictions.

- Supply and LV: the full range is 1.62 to 1.98 V with LV = 0, the low-voltage range 1.33
  to 1.47 V with LV = 1. Between 1.47 and 1.62 V, and with LV set for the other range, the
  macro is not characterised.
- Range changes: CLK stops low first. Bench macro then ramps VDD from the full range to the
  low-voltage range in 5 ns, raises LV 10 ns after the ramp starts and gives the next
  rising edge 28 ns after LV. The reverse order, LV falling before VDD rises, is not
  simulated.
- Data is held down to 0.5 V at every corner: the worst of 30 mismatch samples closes its
  butterfly at 0.42 V (ss). Below that the stored words are lost; the model marks every
  word unknown until it is written again.
- RST_N is released with CLK low. The benches release it 6 ns before the first rising edge
  (bench macro) and 0.3 of a period before it (bench ctrl: 3 ns in the full range, 7.5 ns
  in the low-voltage range). RST_N clears the logic, not the array.
- Reading and writing the same row in one cycle is undefined: each bit may return the old
  word, the new word or an unknown value. The model returns unknown.
- Inputs meet the setup and hold times of section 3; between them they may move freely, as
  the logic bench drives them.

## 10. Stability and start-up

The macro has no feedback amplifier and no self-biased block: the sense is a skewed
inverter, the keeper is a PMOS leg on the sense output, and every bias comes from the
supply rails. No stability or start-up analysis applies.

## 11. Sign-off

The IP is judged by `signoff run` on four configurations: signoff/finro.toml (kind models:
every row of the specification and the project's own rows, on the whole macro with the
extracted column, decoders and write drivers and on the blocks, at the five corners and
with fixed-seed mismatch), and one of kind analog for each drawn block:
signoff/finro_column.toml (the column's DRC, LVS, extraction and its read-bitline hold),
signoff/finro_dec.toml (both decoders' DRC, LVS, extraction and EN to the selected
wordline on the extraction alone) and signoff/finro_wdrv.toml (the driver's DRC, LVS,
extraction and its low write bitline through the drawn column). In the clean-clone CI run
of commit e134613 (`.ci/run` with an empty HOME, 59.7 minutes on 8 cores) finro_column
and finro_wdrv end SIGNOFF PASS, and finro_dec and finro end
SIGNOFF OPEN on the rows listed in signoff/pending:

- EN to the selected wordline in the full range, 0.463 ns at ss against 0.35 ns, and CLK
  to the selected wordline, 0.935 / 2.080 ns at ss against 0.8 / 2.0 ns, each
  after three recorded attempts (doc/attempts/clk_to_wl_1-3.md);
- the supply current's 0.40 mA project row at tt, 0.481 mA, after three recorded attempts
  (doc/attempts/supply_current_1-3.md); the specification's 0.5 mA holds;
- the planted fault dec_weak_pullup, which its row does not catch in this configuration;
  the decoders' configuration catches the same slip.

Every other row of the specification is met at every corner that it names.

| Fault (tests/faults/) | Slip | Caught by |
|---|---|---|
| dec_weak_pullup | the decoder's wordline pull-up drawn with one finger a row in place of four (layout/finro_dec.py) | in signoff/finro.toml not caught by row model_access_full (2.02 ns at ss against 2.9 ns); in signoff/finro_dec.toml caught by row dec_en_to_wl_lv (1.32 ns at ss against 0.9 ns); the decoders' LVS refuses it |
| dec_aliasing | row 2's predecode contact drawn on PL0 in place of PL2 (layout/finro_dec.py) | row dec_wrong_rows_full: 9 wrong rows at every corner |
| logic_rd_gate | RD latches gated by the clock alone | row logic_bench: 39,628 failed checks |
| logic_latch_open | address and enable latches tied transparent | row logic_bench: 99,444 failed checks |
| rbl_mcon_missing | the contact from each cell's RBL pad to its track left out of the layout script | the column's LVS |

The figures in the last column come from the faults check of the same CI run, which runs
each faulted copy at every corner of its row.

What the sign-off does not cover is said where it applies: the model's omissions (section
7), the flow's single RC corner (section 8), and the supply current at the corners other
than tt, up to 0.555 mA at fnsp, where the specification sets no limit (section 4).
