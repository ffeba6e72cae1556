# Finro at the crossings of its ranges

The corners of the specification pair slow transistors with cold and fast ones with the top of each supply range. The crossings below pair them the other way, within what the ranges allow, and each block's shortest bench is run once at each of them outside CI, with the column, the row decoders and the write driver extracted from their layouts and the bit cell's own benches on its schematic. Every figure is nominal, without mismatch samples. A block that stops working or misses a row at a crossing is listed in the findings, and the design is not changed here to mend it.

The runs were made by `python3 scripts/crossings.py --config signoff/finro.toml --out build/crossings --doc doc/crossings.md`, one `signoff sim` for each bench and case as listed below, on the configuration `signoff/finro.toml`.

The benches run at each crossing, one block's shortest bench or benches at a time, are listed in the following table.

| Block | Benches |
|---|---|
| bit cell | snm, write, leak |
| row decoder | dec |
| write driver | wdrv |
| read column with precharge, keeper and sense | hold, colread |
| logic | ctrl |

The other benches of the configuration are not run at the crossings, for the reasons in the following table.

| Bench | Reason |
|---|---|
| macro | the whole circuit rather than a block, 30 to 45 minutes a corner |
| model_stages, model | the model's stage decks time the column and the logic's read path, which colread and ctrl cover |
| retention | the bit cell's supply sweep, whose cell is covered by snm, write and leak |
| logic, flow | no transistor corner bears on them |
| pins | input capacitance at tt only, for the datasheet |

## 1. Cases

The crossings and their settings are listed in the following table.

| Case | Process | Temperature | Full range | Low-voltage range | Run |
|---|---|---|---|---|---|
| Slow and cold, bottom of each range | ss | -40 C | 1.62 V | 1.33 V | yes |
| Fast and hot, bottom of each range | ff | 125 C | 1.62 V | 1.33 V | yes |
| Fast transistors, high wiring capacitance | ff, wiring high | 125 C | 1.98 V | 1.47 V | yes |
| Slow transistors, low wiring capacitance | ss, wiring low | -40 C | 1.62 V | 1.33 V | yes |

Benches that run both ranges in one deck are given both supplies at once. The others are run at the bottom of each range in turn. The wiring crossings run only the benches that hold the extracted column (hold, colread), on a configuration that adds them as corners, so that the column's extracted capacitance takes its high or low value.

## 2. Slow and cold, bottom of each range

### 2.1 Bench dec

Command:

```
signoff sim signoff/finro.toml dec --corner ss --at temp=-40 --samples 0 --out build/crossings/slow_cold/dec -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ss_dec_lv_0_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| dec.wrong_rows | 0 |
| dec.wrong_rows_checked | 1040 |
| dec.glitch_mv | 0.7696 |
| dec.addresses | 65 |
| dec.en_to_wl_ns | 0.4531 |
| dec.wl_fall_ns | 0.5574 |

The run ss_dec_lv_1_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| dec.wrong_rows | 0 |
| dec.wrong_rows_checked | 1040 |
| dec.glitch_mv | 0.3034 |
| dec.addresses | 65 |
| dec.en_to_wl_ns | 0.8993 |
| dec.wl_fall_ns | 1.018 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Row decoder, full range: wordlines wrong at the strobe (selected row low or another row high), 65 addresses taking every one-bit step in both directions, of dec.wrong_rows_checked compared, extracted decoder, every corner | at most 0 | 0 | rows | ss dec_lv=0 temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met on the schematic |
| Row decoder, low-voltage range: wordlines wrong at the strobe (selected row low or another row high), 65 addresses taking every one-bit step in both directions, of dec.wrong_rows_checked compared, extracted decoder, every corner | at most 0 | 0 | rows | ss dec_lv=1 temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met on the schematic |
| Row decoder, full range: highest unselected write wordline while the addresses move with EN low and EN pulses, over dec.addresses addresses, extracted decoder, every corner | at most 100 | 0.76956 | mV | ss dec_lv=0 temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.76956 | 0.76956 | met on the schematic |
| Row decoder, low-voltage range: highest unselected write wordline while the addresses move with EN low and EN pulses, over dec.addresses addresses, extracted decoder, every corner | at most 100 | 0.30342 | mV | ss dec_lv=1 temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.30342 | 0.30342 | met on the schematic |

### 2.2 Bench wdrv

Command:

```
signoff sim signoff/finro.toml wdrv --corner ss --at temp=-40 --samples 0 --out build/crossings/slow_cold/wdrv -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ss_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| wdrv.d_to_wbl_ns_full | 0.2283 |
| wdrv.d_to_wblb_ns_full | 0.2087 |
| wdrv.skew_ps_full | 28.51 |
| wdrv.write_ns_full | 0.09875 |
| wdrv.wbl_low_mv_full | 95.76 |
| wdrv.write_checks_ok_full | 3 |
| wdrv.d_to_wbl_ns_lv | 0.4662 |
| wdrv.d_to_wblb_ns_lv | 0.4925 |
| wdrv.skew_ps_lv | 52.16 |
| wdrv.write_ns_lv | 0.2439 |
| wdrv.wbl_low_mv_lv | 62.32 |
| wdrv.write_checks_ok_lv | 3 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write driver, full range: highest level of the low write bitline while it sinks the written cell's current (WBL writing 0, WBLB writing 1), one column's load, extracted driver and schematic cells, every corner | at most 250 | 95.759 | mV | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 95.759 | 95.759 | met on the schematic |
| Write driver, low-voltage range: highest level of the low write bitline while it sinks the written cell's current (WBL writing 0, WBLB writing 1), one column's load, extracted driver and schematic cells, every corner | at most 250 | 62.316 | mV | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 62.316 | 62.316 | met on the schematic |

### 2.3 Bench write

Command:

```
signoff sim signoff/finro.toml write --corner ss --at temp=-40 --samples 0 --out build/crossings/slow_cold/write -j 2 --at vdd=1.62,1.33
```

The run ss_temp_-40.0_vdd_1.33 printed the following figures.

| Figure | Value |
|---|---|
| write.q_start_v | 1.33 |
| write.wblb_start_v | 0.7465 |
| write.flips | 1 |
| write.valid | 1 |
| write.margin_mv | 488.8 |

The run ss_temp_-40.0_vdd_1.62 printed the following figures.

| Figure | Value |
|---|---|
| write.q_start_v | 1.62 |
| write.wblb_start_v | 1.373 |
| write.flips | 1 |
| write.valid | 1 |
| write.margin_mv | 687.6 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write margin at 1.33 V: the write-bitline voltage at or below which the cell flips, slow-NMOS fast-PMOS corner, -40 and 125 C, schematic | at least 250 | 488.78 | mV | ss temp=-40.0 vdd=1.33 | 488.78 | 687.59 | met on the schematic |

### 2.4 Bench hold

Command:

```
signoff sim signoff/finro.toml hold --corner ss --at temp=-40 --samples 0 --out build/crossings/slow_cold/hold -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ss_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| hold.trip_full_v | 0.85 |
| hold.trip_lv_v | 0.8235 |
| hold.states_full | 16 |
| hold.states_lv | 16 |
| hold.full_quiet_mv | 769.4 |
| hold.full_wblb_falls_mv | 769.6 |
| hold.full_wbl_falls_mv | 769.3 |
| hold.full_mv | 769.3 |
| hold.lv_quiet_mv | 508.7 |
| hold.lv_wblb_falls_mv | 506.9 |
| hold.lv_wbl_falls_mv | 506.1 |
| hold.lv_mv | 506.1 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.98 V, both keeper legs, through 10 ns, fast corner, 125 C, extracted column | at least 200 | 769.32 | mV | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 769.32 | 769.32 | met |
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.47 V (vdd_lv), one keeper leg (LV = 1), through 25 ns, fast corner, 125 C, extracted column | at least 200 | 506.11 | mV | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 506.11 | 506.11 | met |

### 2.5 Bench snm

Command:

```
signoff sim signoff/finro.toml snm --corner ss --at temp=-40 --samples 0 --out build/crossings/slow_cold/snm -j 2 --at vdd=1.62,1.33
```

The run ss_temp_-40.0_vdd_1.33 printed the following figures.

| Figure | Value |
|---|---|
| snm.hold_mv | 528.7 |
| snm.loop_gain | 859.6 |
| snm.hold_sweeps | 4 |

The run ss_temp_-40.0_vdd_1.62 printed the following figures.

| Figure | Value |
|---|---|
| snm.hold_mv | 641.5 |
| snm.loop_gain | 955.6 |
| snm.hold_sweeps | 4 |

### 2.6 Bench colread

Command:

```
signoff sim signoff/finro.toml colread --corner ss --at temp=-40 --samples 0 --out build/crossings/slow_cold/colread -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ss_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| colread.reads_full | 1 |
| colread.reads_lv | 1 |
| colread.states_full | 16 |
| colread.states_lv | 16 |
| colread.column_full_ns | 0.3286 |
| colread.column_lv_ns | 0.6085 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column read of a zero, full range (vdd, LV = 0): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, both keeper legs against the read, every corner | at most 0.8 | 0.32861 | ns | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.32861 | 0.32861 | met |
| Column read of a zero, low-voltage range (vdd_lv, LV = 1): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, one keeper leg against the read, every corner | at most 2 | 0.60854 | ns | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.60854 | 0.60854 | met |

### 2.7 Bench leak

Command:

```
signoff sim signoff/finro.toml leak --corner ss --at temp=-40 --samples 0 --out build/crossings/slow_cold/leak -j 2 --at vdd=1.62,1.33
```

The run ss_temp_-40.0_vdd_1.33 printed the following figures.

| Figure | Value |
|---|---|
| leak.one_na | 0.006711 |
| leak.zero_na | 0.006711 |
| leak.states | 2 |
| leak.per_bit_na | 0.006711 |

The run ss_temp_-40.0_vdd_1.62 printed the following figures.

| Figure | Value |
|---|---|
| leak.one_na | 0.009062 |
| leak.zero_na | 0.009062 |
| leak.states | 2 |
| leak.per_bit_na | 0.009062 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Per-bit standby leakage at 1.47 V, fast corner, 125 C | at most 2 | 0.0090618 | nA | ss temp=-40.0 vdd=1.62 | 0.0067107 | 0.0090618 | met on the schematic (stretch) |

### 2.8 Bench ctrl

Command:

```
signoff sim signoff/finro.toml ctrl --corner ss --at temp=-40 --samples 0 --out build/crossings/slow_cold/ctrl -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ss_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| ctrl.rd_hold_ns | 1.729 |
| ctrl.rd_hold_checked | 32 |
| ctrl.clk_rise_to_ren_rise_ps | 511.2 |
| ctrl.rdg_fall_to_pre_b_fall_ps | 1687 |
| ctrl.so_to_rd_ns | 0.5871 |
| ctrl.ctrl_failures | 0 |
| ctrl.ctrl_checks | 40 |
| ctrl.rd_hold_ns_lv | 4.575 |
| ctrl.rd_hold_checked_lv | 32 |
| ctrl.clk_rise_to_ren_rise_ps_lv | 1205 |
| ctrl.rdg_fall_to_pre_b_fall_ps_lv | 4444 |
| ctrl.so_to_rd_ns_lv | 1.458 |
| ctrl.ctrl_failures_lv | 0 |
| ctrl.ctrl_checks_lv | 40 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Logic on transistors, full range, 100 MHz: failed checks of the enables, latched addresses, WD_Q, RD and reset, of ctrl.ctrl_checks, every corner | at most 0 | 0 | checks | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met |
| Logic on transistors, low-voltage range, 40 MHz: failed checks of the enables, latched addresses, WD_Q, RD and reset, of ctrl.ctrl_checks_lv, every corner | at most 0 | 0 | checks | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met |
| Logic on transistors, full range: CLK rising to REN rising, so the read address latch closes before the read wordline is enabled, least of two reads, every corner | at least 0 | 511.23 | ps | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 511.23 | 511.23 | met |
| Logic on transistors, low-voltage range: CLK rising to REN rising, so the read address latch closes before the read wordline is enabled, least of two reads, every corner | at least 0 | 1204.6 | ps | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 1204.6 | 1204.6 | met |
| Logic on transistors, full range: at CLK fall the RD latch gate falls before PRE_B, least of two reads, every corner | at least 0 | 1687.2 | ps | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 1687.2 | 1687.2 | met |
| Logic on transistors, low-voltage range: at CLK fall the RD latch gate falls before PRE_B, least of two reads, every corner | at least 0 | 4443.8 | ps | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 4443.8 | 4443.8 | met |

## 3. Fast and hot, bottom of each range

### 3.1 Bench dec

Command:

```
signoff sim signoff/finro.toml dec --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/dec -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ff_dec_lv_0_temp_125.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| dec.wrong_rows | 0 |
| dec.wrong_rows_checked | 1040 |
| dec.glitch_mv | 1.472 |
| dec.addresses | 65 |
| dec.en_to_wl_ns | 0.3248 |
| dec.wl_fall_ns | 0.4012 |

The run ff_dec_lv_1_temp_125.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| dec.wrong_rows | 0 |
| dec.wrong_rows_checked | 1040 |
| dec.glitch_mv | 1.144 |
| dec.addresses | 65 |
| dec.en_to_wl_ns | 0.4502 |
| dec.wl_fall_ns | 0.5438 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Row decoder, full range: wordlines wrong at the strobe (selected row low or another row high), 65 addresses taking every one-bit step in both directions, of dec.wrong_rows_checked compared, extracted decoder, every corner | at most 0 | 0 | rows | ff dec_lv=0 temp=125.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met on the schematic |
| Row decoder, low-voltage range: wordlines wrong at the strobe (selected row low or another row high), 65 addresses taking every one-bit step in both directions, of dec.wrong_rows_checked compared, extracted decoder, every corner | at most 0 | 0 | rows | ff dec_lv=1 temp=125.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met on the schematic |
| Row decoder, full range: highest unselected write wordline while the addresses move with EN low and EN pulses, over dec.addresses addresses, extracted decoder, every corner | at most 100 | 1.4716 | mV | ff dec_lv=0 temp=125.0 vdd=1.62 vdd_lv=1.33 | 1.4716 | 1.4716 | met on the schematic |
| Row decoder, low-voltage range: highest unselected write wordline while the addresses move with EN low and EN pulses, over dec.addresses addresses, extracted decoder, every corner | at most 100 | 1.1435 | mV | ff dec_lv=1 temp=125.0 vdd=1.62 vdd_lv=1.33 | 1.1435 | 1.1435 | met on the schematic |

### 3.2 Bench wdrv

Command:

```
signoff sim signoff/finro.toml wdrv --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/wdrv -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ff_temp_125.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| wdrv.d_to_wbl_ns_full | 0.1422 |
| wdrv.d_to_wblb_ns_full | 0.1291 |
| wdrv.skew_ps_full | 27.69 |
| wdrv.write_ns_full | 0.05967 |
| wdrv.wbl_low_mv_full | 123.4 |
| wdrv.write_checks_ok_full | 3 |
| wdrv.d_to_wbl_ns_lv | 0.2007 |
| wdrv.d_to_wblb_ns_lv | 0.1976 |
| wdrv.skew_ps_lv | 40.27 |
| wdrv.write_ns_lv | 0.09859 |
| wdrv.wbl_low_mv_lv | 92.99 |
| wdrv.write_checks_ok_lv | 3 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write driver, full range: highest level of the low write bitline while it sinks the written cell's current (WBL writing 0, WBLB writing 1), one column's load, extracted driver and schematic cells, every corner | at most 250 | 123.36 | mV | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 123.36 | 123.36 | met on the schematic |
| Write driver, low-voltage range: highest level of the low write bitline while it sinks the written cell's current (WBL writing 0, WBLB writing 1), one column's load, extracted driver and schematic cells, every corner | at most 250 | 92.991 | mV | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 92.991 | 92.991 | met on the schematic |

### 3.3 Bench write

Command:

```
signoff sim signoff/finro.toml write --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/write -j 2 --at vdd=1.62,1.33
```

The run ff_temp_125.0_vdd_1.33 printed the following figures.

| Figure | Value |
|---|---|
| write.q_start_v | 1.33 |
| write.wblb_start_v | 1.198 |
| write.flips | 1 |
| write.valid | 1 |
| write.margin_mv | 552.3 |

The run ff_temp_125.0_vdd_1.62 printed the following figures.

| Figure | Value |
|---|---|
| write.q_start_v | 1.618 |
| write.wblb_start_v | 1.451 |
| write.flips | 1 |
| write.valid | 1 |
| write.margin_mv | 762.5 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write margin at 1.33 V: the write-bitline voltage at or below which the cell flips, slow-NMOS fast-PMOS corner, -40 and 125 C, schematic | at least 250 | 552.28 | mV | ff temp=125.0 vdd=1.33 | 552.28 | 762.46 | met on the schematic |

### 3.4 Bench hold

Command:

```
signoff sim signoff/finro.toml hold --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/hold -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ff_temp_125.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| hold.trip_full_v | 0.9666 |
| hold.trip_lv_v | 0.8076 |
| hold.states_full | 16 |
| hold.states_lv | 16 |
| hold.full_quiet_mv | 652.8 |
| hold.full_wblb_falls_mv | 653 |
| hold.full_wbl_falls_mv | 652.6 |
| hold.full_mv | 652.6 |
| hold.lv_quiet_mv | 523.1 |
| hold.lv_wblb_falls_mv | 522 |
| hold.lv_wbl_falls_mv | 521.5 |
| hold.lv_mv | 521.5 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.98 V, both keeper legs, through 10 ns, fast corner, 125 C, extracted column | at least 200 | 652.6 | mV | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 652.6 | 652.6 | met |
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.47 V (vdd_lv), one keeper leg (LV = 1), through 25 ns, fast corner, 125 C, extracted column | at least 200 | 521.52 | mV | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 521.52 | 521.52 | met |

### 3.5 Bench snm

Command:

```
signoff sim signoff/finro.toml snm --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/snm -j 2 --at vdd=1.62,1.33
```

The run ff_temp_125.0_vdd_1.33 printed the following figures.

| Figure | Value |
|---|---|
| snm.hold_mv | 530.2 |
| snm.loop_gain | 567.5 |
| snm.hold_sweeps | 4 |

The run ff_temp_125.0_vdd_1.62 printed the following figures.

| Figure | Value |
|---|---|
| snm.hold_mv | 604.2 |
| snm.loop_gain | 552.1 |
| snm.hold_sweeps | 4 |

### 3.6 Bench colread

Command:

```
signoff sim signoff/finro.toml colread --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/colread -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ff_temp_125.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| colread.reads_full | 1 |
| colread.reads_lv | 1 |
| colread.states_full | 16 |
| colread.states_lv | 16 |
| colread.column_full_ns | 0.2235 |
| colread.column_lv_ns | 0.3245 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column read of a zero, full range (vdd, LV = 0): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, both keeper legs against the read, every corner | at most 0.8 | 0.22345 | ns | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 0.22345 | 0.22345 | met |
| Column read of a zero, low-voltage range (vdd_lv, LV = 1): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, one keeper leg against the read, every corner | at most 2 | 0.32445 | ns | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 0.32445 | 0.32445 | met |

### 3.7 Bench leak

Command:

```
signoff sim signoff/finro.toml leak --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/leak -j 2 --at vdd=1.62,1.33
```

The run ff_temp_125.0_vdd_1.33 printed the following figures.

| Figure | Value |
|---|---|
| leak.one_na | 0.5632 |
| leak.zero_na | 0.6404 |
| leak.states | 2 |
| leak.per_bit_na | 0.6404 |

The run ff_temp_125.0_vdd_1.62 printed the following figures.

| Figure | Value |
|---|---|
| leak.one_na | 0.6606 |
| leak.zero_na | 0.7635 |
| leak.states | 2 |
| leak.per_bit_na | 0.7635 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Per-bit standby leakage at 1.47 V, fast corner, 125 C | at most 2 | 0.7635 | nA | ff temp=125.0 vdd=1.62 | 0.64043 | 0.7635 | met on the schematic (stretch) |

### 3.8 Bench ctrl

Command:

```
signoff sim signoff/finro.toml ctrl --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/ctrl -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ff_temp_125.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| ctrl.rd_hold_ns | 0.9324 |
| ctrl.rd_hold_checked | 32 |
| ctrl.clk_rise_to_ren_rise_ps | 328.7 |
| ctrl.rdg_fall_to_pre_b_fall_ps | 860.5 |
| ctrl.so_to_rd_ns | 0.3628 |
| ctrl.ctrl_failures | 0 |
| ctrl.ctrl_checks | 40 |
| ctrl.rd_hold_ns_lv | 1.346 |
| ctrl.rd_hold_checked_lv | 32 |
| ctrl.clk_rise_to_ren_rise_ps_lv | 470.3 |
| ctrl.rdg_fall_to_pre_b_fall_ps_lv | 1292 |
| ctrl.so_to_rd_ns_lv | 0.5372 |
| ctrl.ctrl_failures_lv | 0 |
| ctrl.ctrl_checks_lv | 40 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Logic on transistors, full range, 100 MHz: failed checks of the enables, latched addresses, WD_Q, RD and reset, of ctrl.ctrl_checks, every corner | at most 0 | 0 | checks | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met |
| Logic on transistors, low-voltage range, 40 MHz: failed checks of the enables, latched addresses, WD_Q, RD and reset, of ctrl.ctrl_checks_lv, every corner | at most 0 | 0 | checks | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met |
| Logic on transistors, full range: CLK rising to REN rising, so the read address latch closes before the read wordline is enabled, least of two reads, every corner | at least 0 | 328.66 | ps | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 328.66 | 328.66 | met |
| Logic on transistors, low-voltage range: CLK rising to REN rising, so the read address latch closes before the read wordline is enabled, least of two reads, every corner | at least 0 | 470.25 | ps | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 470.25 | 470.25 | met |
| Logic on transistors, full range: at CLK fall the RD latch gate falls before PRE_B, least of two reads, every corner | at least 0 | 860.51 | ps | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 860.51 | 860.51 | met |
| Logic on transistors, low-voltage range: at CLK fall the RD latch gate falls before PRE_B, least of two reads, every corner | at least 0 | 1292.4 | ps | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 1292.4 | 1292.4 | met |

## 4. Fast transistors, high wiring capacitance

### 4.1 Bench hold

Command:

```
signoff sim build/crossings/passives.toml hold --corner ff_wiring_high --at temp=125 --samples 0 --out build/crossings/fast_wiring_high/hold -j 2 --at vdd=1.98 --at vdd_lv=1.47
```

The run ff_wiring_high_temp_125.0_vdd_1.98_vdd_lv_1.47 printed the following figures.

| Figure | Value |
|---|---|
| hold.trip_full_v | 1.187 |
| hold.trip_lv_v | 0.8821 |
| hold.states_full | 16 |
| hold.states_lv | 16 |
| hold.full_quiet_mv | 792 |
| hold.full_wblb_falls_mv | 792.2 |
| hold.full_wbl_falls_mv | 791.7 |
| hold.full_mv | 791.7 |
| hold.lv_quiet_mv | 588 |
| hold.lv_wblb_falls_mv | 587.5 |
| hold.lv_wbl_falls_mv | 587 |
| hold.lv_mv | 587 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.98 V, both keeper legs, through 10 ns, fast corner, 125 C, extracted column | at least 200 | 791.68 | mV | ff_wiring_high temp=125.0 vdd=1.98 vdd_lv=1.47 | 791.68 | 791.68 | met |
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.47 V (vdd_lv), one keeper leg (LV = 1), through 25 ns, fast corner, 125 C, extracted column | at least 200 | 586.98 | mV | ff_wiring_high temp=125.0 vdd=1.98 vdd_lv=1.47 | 586.98 | 586.98 | met |

### 4.2 Bench colread

Command:

```
signoff sim build/crossings/passives.toml colread --corner ff_wiring_high --at temp=125 --samples 0 --out build/crossings/fast_wiring_high/colread -j 2 --at vdd=1.98 --at vdd_lv=1.47
```

The run ff_wiring_high_temp_125.0_vdd_1.98_vdd_lv_1.47 printed the following figures.

| Figure | Value |
|---|---|
| colread.reads_full | 1 |
| colread.reads_lv | 1 |
| colread.states_full | 16 |
| colread.states_lv | 16 |
| colread.column_full_ns | 0.1677 |
| colread.column_lv_ns | 0.2642 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column read of a zero, full range (vdd, LV = 0): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, both keeper legs against the read, every corner | at most 0.8 | 0.16772 | ns | ff_wiring_high temp=125.0 vdd=1.98 vdd_lv=1.47 | 0.16772 | 0.16772 | met |
| Column read of a zero, low-voltage range (vdd_lv, LV = 1): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, one keeper leg against the read, every corner | at most 2 | 0.26416 | ns | ff_wiring_high temp=125.0 vdd=1.98 vdd_lv=1.47 | 0.26416 | 0.26416 | met |

## 5. Slow transistors, low wiring capacitance

### 5.1 Bench hold

Command:

```
signoff sim build/crossings/passives.toml hold --corner ss_wiring_low --at temp=-40 --samples 0 --out build/crossings/slow_wiring_low/hold -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ss_wiring_low_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| hold.trip_full_v | 0.85 |
| hold.trip_lv_v | 0.8235 |
| hold.states_full | 16 |
| hold.states_lv | 16 |
| hold.full_quiet_mv | 769.4 |
| hold.full_wblb_falls_mv | 769.6 |
| hold.full_wbl_falls_mv | 769.3 |
| hold.full_mv | 769.3 |
| hold.lv_quiet_mv | 508.7 |
| hold.lv_wblb_falls_mv | 506.9 |
| hold.lv_wbl_falls_mv | 506.1 |
| hold.lv_mv | 506.1 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.98 V, both keeper legs, through 10 ns, fast corner, 125 C, extracted column | at least 200 | 769.32 | mV | ss_wiring_low temp=-40.0 vdd=1.62 vdd_lv=1.33 | 769.32 | 769.32 | met |
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.47 V (vdd_lv), one keeper leg (LV = 1), through 25 ns, fast corner, 125 C, extracted column | at least 200 | 506.11 | mV | ss_wiring_low temp=-40.0 vdd=1.62 vdd_lv=1.33 | 506.11 | 506.11 | met |

### 5.2 Bench colread

Command:

```
signoff sim build/crossings/passives.toml colread --corner ss_wiring_low --at temp=-40 --samples 0 --out build/crossings/slow_wiring_low/colread -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ss_wiring_low_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| colread.reads_full | 1 |
| colread.reads_lv | 1 |
| colread.states_full | 16 |
| colread.states_lv | 16 |
| colread.column_full_ns | 0.3286 |
| colread.column_lv_ns | 0.6085 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column read of a zero, full range (vdd, LV = 0): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, both keeper legs against the read, every corner | at most 0.8 | 0.32861 | ns | ss_wiring_low temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.32861 | 0.32861 | met |
| Column read of a zero, low-voltage range (vdd_lv, LV = 1): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, one keeper leg against the read, every corner | at most 2 | 0.60854 | ns | ss_wiring_low temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.60854 | 0.60854 | met |

## 6. Findings

Every bench ran, printed its figures and met its rows at every crossing.
