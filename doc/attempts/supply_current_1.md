# Supply current at tt, 0.40 mA project row: attempt 1

## 1. Change

Write data captured by kit latches on the address latches' gate in place of 16 flops; the
clock root from clkbuf_8 to clkbuf_2; the RD latch gate from and2_4 to and2_2; the write
latches' gate from or3_2 to or3_4 (Design failures, 32 and 33).

## 2. Run

The short deck of bench macro's steady cycles at tt, 1.8 V, 27 C, extracted column, with
the logic's routed wiring and the wire estimates between blocks (build/idd_cut1).

## 3. Figure

0.424 mA, of which the logic 0.247 mA; 0.024 mA over the row. Before the change the same
deck gave 0.454 mA.
