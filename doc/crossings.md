# Finro at the crossings of its ranges

The corners of the specification pair slow transistors with cold and fast ones with the top of each supply range. The crossings below pair them the other way, within what the ranges allow, and each block's shortest bench is run once at each of them outside CI, with the column extracted from its layout and the other blocks on their schematics. Every figure is nominal, without mismatch samples. A block that stops working or misses a row at a crossing is listed in the findings, and the design is not changed here to mend it.

The runs were made by `python3 scripts/crossings.py --config signoff/finro.toml --out build/crossings --doc doc/crossings.md`, one `signoff sim` for each bench and case as listed below, on the configuration `signoff/finro.toml`.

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

The run ss_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| dec.wrong_rows_full | 0 |
| dec.wrong_rows_checked_full | 1040 |
| dec.glitch_mv_full | 0.3606 |
| dec.addresses_full | 65 |
| dec.en_to_wl_ns_full | 0.3125 |
| dec.wl_fall_ns_full | 0.298 |
| dec.wrong_rows_lv | 0 |
| dec.wrong_rows_checked_lv | 1040 |
| dec.glitch_mv_lv | 0.1618 |
| dec.addresses_lv | 65 |
| dec.en_to_wl_ns_lv | 0.7259 |
| dec.wl_fall_ns_lv | 0.5694 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Row decoder, full range: wordlines wrong at the strobe (selected row low or another row high), 65 addresses taking every one-bit step in both directions, of dec.wrong_rows_checked_full compared, schematic, every corner | at most 0 | 0 | rows | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met on the schematic |
| Row decoder, low-voltage range: wordlines wrong at the strobe (selected row low or another row high), 65 addresses taking every one-bit step in both directions, of dec.wrong_rows_checked_lv compared, schematic, every corner | at most 0 | 0 | rows | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met on the schematic |
| Row decoder, full range: highest unselected write wordline while the addresses move with EN low and EN pulses, over dec.addresses_full addresses, schematic, every corner | at most 100 | 0.36059 | mV | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.36059 | 0.36059 | met on the schematic |
| Row decoder, low-voltage range: highest unselected write wordline while the addresses move with EN low and EN pulses, over dec.addresses_lv addresses, schematic, every corner | at most 100 | 0.16185 | mV | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.16185 | 0.16185 | met on the schematic |

### 2.2 Bench wdrv

Command:

```
signoff sim signoff/finro.toml wdrv --corner ss --at temp=-40 --samples 0 --out build/crossings/slow_cold/wdrv -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ss_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| wdrv.d_to_wbl_ns_full | 0.1737 |
| wdrv.d_to_wblb_ns_full | 0.1592 |
| wdrv.skew_ps_full | 14.5 |
| wdrv.write_ns_full | 0.09797 |
| wdrv.wbl_low_mv_full | 87.69 |
| wdrv.write_checks_ok_full | 3 |
| wdrv.d_to_wbl_ns_lv | 0.3613 |
| wdrv.d_to_wblb_ns_lv | 0.3956 |
| wdrv.skew_ps_lv | 34.27 |
| wdrv.write_ns_lv | 0.2417 |
| wdrv.wbl_low_mv_lv | 56.58 |
| wdrv.write_checks_ok_lv | 3 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write driver, full range: highest level of the low write bitline while it sinks the written cell's current (WBL writing 0, WBLB writing 1), one column's load, schematic, every corner | at most 250 | 87.693 | mV | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 87.693 | 87.693 | met on the schematic |
| Write driver, low-voltage range: highest level of the low write bitline while it sinks the written cell's current (WBL writing 0, WBLB writing 1), one column's load, schematic, every corner | at most 250 | 56.577 | mV | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 56.577 | 56.577 | met on the schematic |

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
| hold.trip_full_v | 0.8003 |
| hold.trip_lv_v | 0.6751 |
| hold.states_full | 16 |
| hold.states_lv | 16 |
| hold.full_quiet_mv | 818.7 |
| hold.full_wblb_falls_mv | 819.3 |
| hold.full_wbl_falls_mv | 819 |
| hold.full_mv | 818.7 |
| hold.lv_quiet_mv | 656.9 |
| hold.lv_wblb_falls_mv | 655.1 |
| hold.lv_wbl_falls_mv | 654.4 |
| hold.lv_mv | 654.4 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.98 V, both keeper legs, through 10 ns, fast corner, 125 C, extracted column | at least 200 | 818.74 | mV | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 818.74 | 818.74 | met on the schematic |
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.47 V (vdd_lv), one keeper leg (LV = 1), through 25 ns, fast corner, 125 C, extracted column | at least 200 | 654.36 | mV | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 654.36 | 654.36 | met on the schematic |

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
| colread.column_full_ns | 0.3401 |
| colread.column_lv_ns | 0.6383 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column read of a zero, full range (vdd, LV = 0): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, both keeper legs against the read, every corner | at most 0.8 | 0.34011 | ns | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.34011 | 0.34011 | met on the schematic |
| Column read of a zero, low-voltage range (vdd_lv, LV = 1): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, one keeper leg against the read, every corner | at most 2 | 0.63827 | ns | ss temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.63827 | 0.63827 | met on the schematic |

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
| Per-bit standby leakage at 1.47 V, fast corner, 125 C | at most 2 | 0.0090618 | nA | ss temp=-40.0 vdd=1.62 | 0.0067106 | 0.0090618 | met on the schematic (stretch) |

## 3. Fast and hot, bottom of each range

### 3.1 Bench dec

Command:

```
signoff sim signoff/finro.toml dec --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/dec -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ff_temp_125.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| dec.wrong_rows_full | 0 |
| dec.wrong_rows_checked_full | 1040 |
| dec.glitch_mv_full | 0.5846 |
| dec.addresses_full | 65 |
| dec.en_to_wl_ns_full | 0.2018 |
| dec.wl_fall_ns_full | 0.189 |
| dec.wrong_rows_lv | 0 |
| dec.wrong_rows_checked_lv | 1040 |
| dec.glitch_mv_lv | 0.354 |
| dec.addresses_lv | 65 |
| dec.en_to_wl_ns_lv | 0.308 |
| dec.wl_fall_ns_lv | 0.2644 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Row decoder, full range: wordlines wrong at the strobe (selected row low or another row high), 65 addresses taking every one-bit step in both directions, of dec.wrong_rows_checked_full compared, schematic, every corner | at most 0 | 0 | rows | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met on the schematic |
| Row decoder, low-voltage range: wordlines wrong at the strobe (selected row low or another row high), 65 addresses taking every one-bit step in both directions, of dec.wrong_rows_checked_lv compared, schematic, every corner | at most 0 | 0 | rows | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 0 | 0 | met on the schematic |
| Row decoder, full range: highest unselected write wordline while the addresses move with EN low and EN pulses, over dec.addresses_full addresses, schematic, every corner | at most 100 | 0.58463 | mV | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 0.58463 | 0.58463 | met on the schematic |
| Row decoder, low-voltage range: highest unselected write wordline while the addresses move with EN low and EN pulses, over dec.addresses_lv addresses, schematic, every corner | at most 100 | 0.35404 | mV | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 0.35404 | 0.35404 | met on the schematic |

### 3.2 Bench wdrv

Command:

```
signoff sim signoff/finro.toml wdrv --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/wdrv -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ff_temp_125.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| wdrv.d_to_wbl_ns_full | 0.1202 |
| wdrv.d_to_wblb_ns_full | 0.1053 |
| wdrv.skew_ps_full | 14.87 |
| wdrv.write_ns_full | 0.05968 |
| wdrv.wbl_low_mv_full | 120.6 |
| wdrv.write_checks_ok_full | 3 |
| wdrv.d_to_wbl_ns_lv | 0.1758 |
| wdrv.d_to_wblb_ns_lv | 0.162 |
| wdrv.skew_ps_lv | 16.39 |
| wdrv.write_ns_lv | 0.09842 |
| wdrv.wbl_low_mv_lv | 90.74 |
| wdrv.write_checks_ok_lv | 3 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write driver, full range: highest level of the low write bitline while it sinks the written cell's current (WBL writing 0, WBLB writing 1), one column's load, schematic, every corner | at most 250 | 120.6 | mV | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 120.6 | 120.6 | met on the schematic |
| Write driver, low-voltage range: highest level of the low write bitline while it sinks the written cell's current (WBL writing 0, WBLB writing 1), one column's load, schematic, every corner | at most 250 | 90.739 | mV | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 90.739 | 90.739 | met on the schematic |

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
| Write margin at 1.33 V: the write-bitline voltage at or below which the cell flips, slow-NMOS fast-PMOS corner, -40 and 125 C, schematic | at least 250 | 552.27 | mV | ff temp=125.0 vdd=1.33 | 552.27 | 762.45 | met on the schematic |

### 3.4 Bench hold

Command:

```
signoff sim signoff/finro.toml hold --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/hold -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ff_temp_125.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| hold.trip_full_v | 0.964 |
| hold.trip_lv_v | 0.8043 |
| hold.states_full | 16 |
| hold.states_lv | 16 |
| hold.full_quiet_mv | 655.4 |
| hold.full_wblb_falls_mv | 655.6 |
| hold.full_wbl_falls_mv | 655.2 |
| hold.full_mv | 655.2 |
| hold.lv_quiet_mv | 526.4 |
| hold.lv_wblb_falls_mv | 525.4 |
| hold.lv_wbl_falls_mv | 524.9 |
| hold.lv_mv | 524.9 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.98 V, both keeper legs, through 10 ns, fast corner, 125 C, extracted column | at least 200 | 655.21 | mV | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 655.21 | 655.21 | met on the schematic |
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.47 V (vdd_lv), one keeper leg (LV = 1), through 25 ns, fast corner, 125 C, extracted column | at least 200 | 524.87 | mV | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 524.87 | 524.87 | met on the schematic |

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
| colread.column_full_ns | 0.2297 |
| colread.column_lv_ns | 0.3345 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column read of a zero, full range (vdd, LV = 0): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, both keeper legs against the read, every corner | at most 0.8 | 0.22968 | ns | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 0.22968 | 0.22968 | met on the schematic |
| Column read of a zero, low-voltage range (vdd_lv, LV = 1): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, one keeper leg against the read, every corner | at most 2 | 0.33451 | ns | ff temp=125.0 vdd=1.62 vdd_lv=1.33 | 0.33451 | 0.33451 | met on the schematic |

### 3.7 Bench leak

Command:

```
signoff sim signoff/finro.toml leak --corner ff --at temp=125 --samples 0 --out build/crossings/fast_hot/leak -j 2 --at vdd=1.62,1.33
```

The run ff_temp_125.0_vdd_1.33 printed the following figures.

| Figure | Value |
|---|---|
| leak.one_na | 0.374 |
| leak.zero_na | 0.4512 |
| leak.states | 2 |
| leak.per_bit_na | 0.4512 |

The run ff_temp_125.0_vdd_1.62 printed the following figures.

| Figure | Value |
|---|---|
| leak.one_na | 0.4185 |
| leak.zero_na | 0.5214 |
| leak.states | 2 |
| leak.per_bit_na | 0.5214 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Per-bit standby leakage at 1.47 V, fast corner, 125 C | at most 2 | 0.52139 | nA | ff temp=125.0 vdd=1.62 | 0.45124 | 0.52139 | met on the schematic (stretch) |

## 4. Fast transistors, high wiring capacitance

### 4.1 Bench hold

Command:

```
signoff sim build/crossings/passives.toml hold --corner ff_wiring_high --at temp=125 --samples 0 --out build/crossings/fast_wiring_high/hold -j 2 --at vdd=1.98 --at vdd_lv=1.47
```

The run ff_wiring_high_temp_125.0_vdd_1.98_vdd_lv_1.47 printed the following figures.

| Figure | Value |
|---|---|
| hold.trip_full_v | 1.185 |
| hold.trip_lv_v | 0.8793 |
| hold.states_full | 16 |
| hold.states_lv | 16 |
| hold.full_quiet_mv | 794.3 |
| hold.full_wblb_falls_mv | 794.6 |
| hold.full_wbl_falls_mv | 794 |
| hold.full_mv | 794 |
| hold.lv_quiet_mv | 590.8 |
| hold.lv_wblb_falls_mv | 590.3 |
| hold.lv_wbl_falls_mv | 589.8 |
| hold.lv_mv | 589.8 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.98 V, both keeper legs, through 10 ns, fast corner, 125 C, extracted column | at least 200 | 794.03 | mV | ff_wiring_high temp=125.0 vdd=1.98 vdd_lv=1.47 | 794.03 | 794.03 | met on the schematic |
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.47 V (vdd_lv), one keeper leg (LV = 1), through 25 ns, fast corner, 125 C, extracted column | at least 200 | 589.78 | mV | ff_wiring_high temp=125.0 vdd=1.98 vdd_lv=1.47 | 589.78 | 589.78 | met on the schematic |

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
| colread.column_full_ns | 0.1719 |
| colread.column_lv_ns | 0.272 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column read of a zero, full range (vdd, LV = 0): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, both keeper legs against the read, every corner | at most 0.8 | 0.17186 | ns | ff_wiring_high temp=125.0 vdd=1.98 vdd_lv=1.47 | 0.17186 | 0.17186 | met on the schematic |
| Column read of a zero, low-voltage range (vdd_lv, LV = 1): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, one keeper leg against the read, every corner | at most 2 | 0.27199 | ns | ff_wiring_high temp=125.0 vdd=1.98 vdd_lv=1.47 | 0.27199 | 0.27199 | met on the schematic |

## 5. Slow transistors, low wiring capacitance

### 5.1 Bench hold

Command:

```
signoff sim build/crossings/passives.toml hold --corner ss_wiring_low --at temp=-40 --samples 0 --out build/crossings/slow_wiring_low/hold -j 2 --at vdd=1.62 --at vdd_lv=1.33
```

The run ss_wiring_low_temp_-40.0_vdd_1.62_vdd_lv_1.33 printed the following figures.

| Figure | Value |
|---|---|
| hold.trip_full_v | 0.8003 |
| hold.trip_lv_v | 0.6751 |
| hold.states_full | 16 |
| hold.states_lv | 16 |
| hold.full_quiet_mv | 818.7 |
| hold.full_wblb_falls_mv | 819.3 |
| hold.full_wbl_falls_mv | 819 |
| hold.full_mv | 818.7 |
| hold.lv_quiet_mv | 656.9 |
| hold.lv_wblb_falls_mv | 655.1 |
| hold.lv_wbl_falls_mv | 654.4 |
| hold.lv_mv | 654.4 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.98 V, both keeper legs, through 10 ns, fast corner, 125 C, extracted column | at least 200 | 818.74 | mV | ss_wiring_low temp=-40.0 vdd=1.62 vdd_lv=1.33 | 818.74 | 818.74 | met on the schematic |
| Read-bitline hold: a read one stays above the sense trip point, 15 unselected cells leaking, 1.47 V (vdd_lv), one keeper leg (LV = 1), through 25 ns, fast corner, 125 C, extracted column | at least 200 | 654.36 | mV | ss_wiring_low temp=-40.0 vdd=1.62 vdd_lv=1.33 | 654.36 | 654.36 | met on the schematic |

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
| colread.column_full_ns | 0.3401 |
| colread.column_lv_ns | 0.6383 |

The rows of the configuration that use these figures were judged by signoff as follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column read of a zero, full range (vdd, LV = 0): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, both keeper legs against the read, every corner | at most 0.8 | 0.34011 | ns | ss_wiring_low temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.34011 | 0.34011 | met on the schematic |
| Column read of a zero, low-voltage range (vdd_lv, LV = 1): RWL0 rising through half the supply to SO rising through half the supply, at the column's ports, 15 unselected cells holding zero, one keeper leg against the read, every corner | at most 2 | 0.63827 | ns | ss_wiring_low temp=-40.0 vdd=1.62 vdd_lv=1.33 | 0.63827 | 0.63827 | met on the schematic |

## 6. Findings

Every bench ran, printed its figures and met its rows at every crossing.
