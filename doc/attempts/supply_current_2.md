# Supply current at tt, 0.40 mA project row: attempt 2

## 1. Change

The write driver's input inverter at 0.84 / 0.42 um and its gate at 1 / 0.42 um, since
write data now settles a phase before the write; PRE_B's gate or2_2; the logic placed at
55% utilization in place of 30% (routed wiring 186 fF); clkbuf_2, or2_2 and or3_4 listed
for extraction (Design failures, 34).

## 2. Run

The short deck (build/idd_cut4), then bench macro at tt on the extracted column
(build/macro_tt), every other row of the run judged.

## 3. Figure

0.422 mA on the short deck and 0.421 mA in bench macro (idd_ma), 0.021 mA over the row;
access 1.31 / 2.32 ns, highest unselected wordline 48 / 28 mV, capture 1142 / 2284 ps.
