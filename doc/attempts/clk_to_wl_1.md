# CLK to the selected wordline, 0.8 / 2.0 ns project row: attempt 1

## 1. Change

Each decoder given its own enable driver ahead of its rows (1 / 0.5 um, then 4 / 2 um),
so that the logic's and2_2 drives one small input in place of the 16 row gates and the
enable spine. The rows as before (NAND3 series NMOS 1.5 um, wordline driver 4 / 4 um).

## 2. Run

Bench dec at ss (`signoff sim signoff/finro.toml dec --corner ss`), schematic decoder,
EN driven by a kit buf_2 with a 0.1 ns input edge.

## 3. Figure

EN to the write wordline 0.474 ns in the full range and 0.983 ns in the low-voltage range,
against the decoder's share of 0.35 / 0.9 ns, before the logic's 0.45 / 1.1 ns is added.
The path became two stages longer with each stage sized for balanced edges.
