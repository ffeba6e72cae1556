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
where the read stack is weakest. The read column is drawn, and its extracted netlist
stands in all 16 column positions of every whole-macro run. The logic around the core is
synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow, whose final
netlist is the one simulated.

The block diagram below shows the blocks and the nets between them.

```
          CLK RST_N WE WA[3:0] WD[15:0] RE RA[3:0]                         LV
            |    |   |    |       |      |    |                             |
   +--------v----v---v----v-------v------v----v-------------------------+   |
   | finro_ctrl (rtl/finro_ctrl.sv, kit cells, OpenROAD flow)           |   |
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

## 2. Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock; one clock buffer (kit clkbuf_8) at the logic's root |
| RST_N | in | asynchronous reset, active low: clears every latch and flop of the logic, RD = 0; release it with CLK low |
| WE, WA[3:0], WD[15:0] | in | write enable, address and data, captured at CLK rise |
| RE, RA[3:0] | in | read enable and address, captured at CLK rise |
| RD[15:0] | out | read data, valid from the access time until the next read's access |
| LV | in | 1 selects the low-voltage range; static, changed only with CLK stopped low |
| VDD, VSS | supply | one supply in either range |

## 3. Operation and timing

A write and a read can use the same cycle on different rows. Inputs are captured as CLK
rises: the address and enable latches are transparent while CLK is low and close at the
rising edge, and WD is captured by flops. With CLK high, WEN and REN raise the selected
write and read wordlines. A cell storing 0 discharges its read bitline against the keeper,
the sense output SO rises, and the RD latches, transparent while CLK and the latched RE are
high, pass RD = not SO. At CLK fall the RD latches close first, and PRE_B falls one delay
cell later to precharge the read bitlines for the next cycle. RD holds its word through
cycles with RE = 0.

The input timing below is the one that bench macro applies at every corner. Setup includes
the decoders' settling before their enables rise.

| Parameter | Full range | Low-voltage range |
|---|---|---|
| Clock period | 10 ns (100 MHz) | 25 ns (40 MHz) |
| Clock high time | 5 ns | 12.5 ns |
| Input setup to CLK rise (WE, WA, WD, RE, RA) | 1.5 ns | 3.5 ns |
| Input hold after CLK rise | 1.0 ns | 2.5 ns |

Read access is the time from CLK rising through VDD/2 at the pin to RD's last crossing of
VDD/2 toward its final value, with each RD pin loaded by a kit inverter and 10 fF. RD
shows the precharged value (one) briefly after each rising edge when RE is high, so the
output hold time is the least CLK-to-RD delay: 0.56 ns at ff in the full range (bench
ctrl, the flow's netlist on transistors). The access figures below are the worst of up to
890 RD transitions in each range of bench macro, on the extracted column with the flow's
netlist of the logic, from the clean-clone CI run of commit 7400b49 (section 11).

| Corner | Full range | Low-voltage range |
|---|---|---|
| tt, 1.80 / 1.40 V, 27 C | 1.30 ns | 2.28 ns |
| ss, 1.62 / 1.33 V, -40 C | 2.07 ns | 4.47 ns |
| ff, 1.98 / 1.47 V, -40 C | 0.91 ns | 1.71 ns |
| snfp, 1.62 / 1.33 V, 125 C | 1.66 ns | 2.51 ns |
| fnsp, 1.98 / 1.47 V, 125 C | 1.10 ns | 1.84 ns |
| Limit | 4 ns | 10 ns |

Every corner reads all 1,040 bits of each range correctly (67 cycles: three full passes of
writes, each row read after all 16 writes of its pass, and cycles with WE = 0 while the
write address moves). The plot below shows a write and a read of row 0 at tt in the full
range, from bench macro's waveforms in the same run.

![Write and read waveforms, tt, full range](macro_waves.png)

## 4. Electrical characteristics

The figures below are from the clean-clone CI run of commit 7400b49 (section 11). Each
says which netlist made it: the schematic cell, or the whole macro with the extracted
column.

Supply current is the average into the macro's VDD over ten steady cycles of one read and
one write a cycle on a checkerboard, at 100 MHz in the full range (bench macro, extracted
column). The specification limits it at tt, 1.8 V, 27 C.

| Corner | Supply current |
|---|---|
| tt, 1.80 V, 27 C | 0.446 mA (limit 0.5 mA) |
| ss, 1.62 V, -40 C | 0.380 mA |
| ff, 1.98 V, -40 C | 0.473 mA |
| snfp, 1.62 V, 125 C | 0.426 mA |
| fnsp, 1.98 V, 125 C | 0.517 mA |

The limit applies at tt. The current is highest at fnsp, at the top of the full range and
125 C; ff, at the same supply and -40 C, draws 0.473 mA.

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

The nominal retention voltages are the model bench's own searches (bench model), which the
model uses as its retention threshold at each corner.

The write, hold and leakage figures are held at the corners that the specification names
for them.

| Figure | Condition | Nominal | Worst of 30 samples | Limit | Netlist |
|---|---|---|---|---|---|
| Write margin (write bitline at which the cell flips) | snfp, 1.33 V, -40 C | 428 mV | 381 mV | at least 250 mV | schematic cell in its column and row |
| Write margin | snfp, 1.33 V, 125 C | 442 mV | | at least 250 mV | same |
| Read-bitline hold above the trip point, both keeper legs, 10 ns | ff, 1.98 V, 125 C | 794 mV | 726 mV | at least 200 mV | extracted column |
| Read-bitline hold, one keeper leg (LV = 1), 25 ns | ff, 1.47 V, 125 C | 590 mV | 530 mV | at least 200 mV | extracted column |
| Standby leakage per bit | ff, 1.47 V, 125 C | 0.48 nA | | at most 2 nA (stretch) | schematic cell with its read stack |

The sense trip point, the read-bitline level at which SO crosses half the supply, is
measured by a spare sense inverter in each macro run: 0.95 / 0.73 V at tt, 0.79 / 0.69 V at
ss, 1.01 / 0.72 V at ff, 1.04 / 0.88 V at snfp and 1.07 / 0.76 V at fnsp (full / low-voltage
range).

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
from both write bitlines (0.009 fF from RBL to WBL and none to WBLB in the extraction).
The wordlines, PRE_B and LV run on met2 across the full width, so 16 columns abut side by
side. Its own sign-off (`signoff run signoff/finro_column.toml`) finds it DRC clean, with
an LVS match of 134 devices and 40 ports and 94.5 fF of extracted wiring.

![Drawn read column](column_layout.png)

The areas below come from `make area`.

| Part | Area | From |
|---|---|---|
| Bit cell | 9.9 um2 | drawn pitch, 6.40 x 1.55 um |
| Read column | 197.6 um2 | drawn (signoff's finro_column.area_um2) |
| 16 columns | 3,161 um2 | drawn columns side by side |
| Two row decoders | 413 um2 | transistor area, lower bound |
| 16 write drivers | 159 um2 | transistor area, lower bound |
| Logic | 965 um2 | cell area of the synthesised logic (sky130_fd_sc_hd) |
| Macro estimate | 4,697 um2 | sum of the rows above |

The estimate gives 54,500 bits per mm2 for the macro, and the 16 drawn columns alone
81,000. Transistor area is gate plus source and drain diffusion, with no spacing or wiring,
so the decoders' and drivers' share is a lower bound. The flow places the logic's 67 cells
in a 60.7 um square at 30% utilisation, an area that a macro floorplan would not keep.

## 7. Model

model/finro_model.sv is a real-number SystemVerilog model of the macro. It contains
rtl/finro_ctrl.sv itself on the kit's functional models (Verilator reads them), around a
behavioural 16 x 16 array and read path. Read access is the sum of four stage delays, each
given per range at run time: CLK to REN, REN to the read wordline, the wordline to SO, and
SO to RD. The supply is a real input: below the retention voltage every stored word is
flagged unknown until it is written again, a read of an unknown word returns unknown (RD_X
beside RD, since Verilator is two-state), and a read and a write of one row in one cycle
return unknown.

Bench model takes the stage delays from block runs at each corner, through signoff's
models and netlists: CLK to REN and SO to RD from the logic's netlist with its decoder and
RD loads (benches/model_logic.sp), REN to RWL and RWL to SO from bench colread on the
extracted column, and the retention voltage from bench retention on the nominal cell. The
model then runs under Verilator and cocotb, and its access is compared with a two-cycle
whole-macro read on transistors at the same corner (benches/model_read.sp, extracted
column): a read of ones, then a read of zeros in a cycle with WE = 0, so that all 16 RD
pins fall, the slowest kind of read in bench macro. The table gives the clean-clone CI run
of commit 7400b49 (section 11).

| Corner | CLK-REN | REN-RWL | RWL-SO | SO-RD | Model | Transistors | Error |
|---|---|---|---|---|---|---|---|
| tt, full | 0.464 | 0.166 | 0.227 | 0.354 | 1.212 ns | 1.215 ns | 0.2% |
| tt, low-voltage | 0.819 | 0.324 | 0.393 | 0.627 | 2.163 ns | 2.271 ns | 4.8% |
| ss, full | 0.770 | 0.265 | 0.340 | 0.580 | 1.955 ns | 1.970 ns | 0.8% |
| ss, low-voltage | 1.848 | 0.656 | 0.638 | 1.306 | 4.448 ns | 4.481 ns | 0.8% |
| ff, full | 0.362 | 0.114 | 0.153 | 0.243 | 0.872 ns | 0.890 ns | 2.0% |
| ff, low-voltage | 0.615 | 0.237 | 0.272 | 0.448 | 1.573 ns | 1.648 ns | 4.5% |
| snfp, full | 0.548 | 0.215 | 0.308 | 0.483 | 1.554 ns | 1.591 ns | 2.3% |
| snfp, low-voltage | 0.841 | 0.343 | 0.482 | 0.737 | 2.403 ns | 2.507 ns | 4.1% |
| fnsp, full | 0.405 | 0.144 | 0.196 | 0.295 | 1.039 ns | 1.052 ns | 1.2% |
| fnsp, low-voltage | 0.647 | 0.256 | 0.315 | 0.495 | 1.713 ns | 1.786 ns | 4.1% |

Stage delays are in ns. The specification holds the error within 15% at every corner; the
project's rows hold the model's access to the budgets of 2.9 ns and 7.1 ns and its column
stage to 0.8 ns and 2.0 ns. The model sums the stages, so it misses what lies between
them: the slower edges that a stage receives in the whole macro, most in the low-voltage
range, where it reads up to 4.8% fast. The two-cycle reference reads 7% faster than the
worst read of bench macro at tt (1.215 ns against 1.301 ns full range), whose slowest bit
falls after a different history of reads.

What the model leaves out: one delay per range for every row, bit and data value; no
setup or hold checks on its inputs; the precharged value on RD after a rising edge is shown
as unknown, not one; no supply current or leakage; the supply is compared with retention
only, not with the range that LV selects.

## 8. Logic and its flow

The logic (rtl/finro_ctrl.sv) goes through the kit's stock OpenROAD flow (OpenROAD-flow-
scripts, platform sky130hd) by one make rule in mk/flow.mk, in about a minute on two
cores, and its final netlist is the logic in every transistor bench. The flow repairs at
ss_n40C_1v60 and ff_n40C_1v95 with a 10 ns clock, and bench flow times the routed layout
in OpenSTA with the flow's extracted parasitics (OpenRCX, one nominal RC corner) at each
Liberty corner, one corner a session, with a 5% derate. The port budgets of
flow/finro_ctrl.sdc come from the transistor benches (datasheet setup and hold, the
decoders' settling, SO from the whole macro's access at ss, the capture margin at ff). The
eight kit timing cells that the RTL names (clock root, enable gates, interlocks and delay
cell) are kept as drawn, and no clock tree is built: the RTL's clkbuf_8 drives the clock
net.

| Liberty corner | Period | Worst setup slack | Worst hold slack |
|---|---|---|---|
| ss_100C_1v60 | 10 ns | 0.932 ns | 0.478 ns |
| ss_n40C_1v60 | 10 ns | 0.875 ns | 0.368 ns |
| ss_n40C_1v28 | 25 ns | 1.273 ns | 0.707 ns |
| ff_n40C_1v95 | 10 ns | 1.054 ns | 0.494 ns |

The routed layout has no routing DRC violation and no antenna violation, and its netlist
has 67 cells (the one added is a buf_8 on RST_N's 42 loads).

Bench logic runs the model under Verilator with cocotb for 101,546 cycles over both ranges
with a fixed seed, against a Python reference memory, with resets in mid-traffic, supply
dips below retention and a directed same-address case that expects unknown. It checks RD
on every cycle, including cycles with RE = 0: 0 failures in 101,588 checks. Its reset test
in Icarus (tests/rtl/tb_reset.sv) checks every output bit of the logic for an unknown value
after reset and through cycles with CLK running, on the RTL and on the flow's final netlist
with the kit's Verilog models: 0 unknown of 1,260 bits.

## 9. Restrictions

- Reading and writing the same row in one cycle is undefined: each bit may return the old
  word, the new word or an unknown value. The model returns unknown.
- LV = 0 in the low-voltage range, or LV = 1 in the full range, is outside this datasheet.
  LV changes only with CLK stopped low.
- Below the retention voltage the stored words are lost; the model marks every word
  unknown until it is written again.
- RST_N is released with CLK low. It clears the logic, not the array.

## 10. Stability and start-up

The macro has no feedback amplifier and no self-biased block: the sense is a skewed
inverter, the keeper is a PMOS leg on the sense output, and every bias comes from the
supply rails. No stability or start-up analysis applies.

## 11. Sign-off

The IP is judged by `signoff run` on two configurations: signoff/finro.toml (kind models:
every row of the specification and the project's own rows, on the whole macro with the
extracted column and on the blocks, at the five corners and with fixed-seed mismatch) and
signoff/finro_column.toml (kind analog: the drawn column's DRC, LVS, extraction and its
read-bitline hold). In the clean-clone CI run of commit 7400b49 (`.ci/run` with an empty
HOME, 62 minutes on 8 cores) both end SIGNOFF PASS. The four planted faults are each caught
by the check they aim at.

| Fault (tests/faults/) | Slip | Caught by |
|---|---|---|
| dec_weak_pullup | wordline driver pull-up at 0.42 um in place of 4 um | row model_access_full: 2.98 ns at ss against 2.9 ns, every read still complete |
| dec_aliasing | a predecode gate on A2 in place of A1 | row dec_wrong_rows_full: 16 wrong rows at every corner |
| rbl_mcon_missing | the contact from each cell's RBL pad to its track left out of the layout script | the column's LVS |
| logic_rd_gate | RD latches gated by the clock alone | row logic_bench: 39,478 failed checks |

The figures in the last column come from each faulted copy's own runs, made before the
fault was listed (the first at all five corners); the faults check of the CI run confirmed
each catch.

Nothing of the specification is open: signoff/pending lists no row, part or fault. What
the sign-off does not cover is said where it applies: the model's omissions (section 7),
the flow's single RC corner (section 8), and a supply current above 0.5 mA at fnsp, where
the specification sets no limit (section 4).
