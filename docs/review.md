# Finro review table

Each finding of the design review of the plan (R1-R12, "Design review of the Finro plan")
and each case of the second review of the plan (S1, S2), with what shows it closed and
its status now. "Done" means the named test or run exists and ran; its figures are in the
README's results, which name the run that made them.

| # | Finding | Shown by | Status |
|---|---|---|---|
| R1 | The kit's skewed sections are named against the usual order. | Corners named by physics in the locked limits (snfp = section fs, fnsp = section sf); the write_margin row runs at snfp, -40 and 125 C; the function and access rows run at snfp and fnsp in every `signoff run`. | Done: rows in place and run at every corner. |
| R2 | A checkerboard read one cycle later can't see decoder aliasing or swapped bit columns. | Bench macro's pattern (benches/macro_gen.py): fixed-seed words different in every row and bit column (checked by the generator), reads 8 writes after their row's write, initial words different in every row read before they are overwritten. | Partly: W rows 8-15 are read after all 16 W writes, rows 0-7 eight writes after their own; every row of all three passes read after all 16 writes needs 64 cycles, over the 56-cycle bound (the generator's docstring gives the count). The decoder-aliasing fault comes with the faults stage. |
| R3 | Precharge moves SO while the RD latch closes at CLK fall. | The logic: PRE_B falls only after REN and the RD latch gate have fallen (rtl/finro_ctrl.sv); bench macro prints capture_full_ps and capture_lv_ps; project rows capture_full and capture_lv (at least 150 ps) in signoff/finro.toml. | Done: capture at least 758 ps at every corner and both ranges (schematic, bench macro at all five corners). |
| R4 | No false write or wordline glitch could show. | Pattern: WE = 0 cycles with WA jumping and WD the complement of the addressed row, each such row read later; RE = 0 cycles with RA jumping; project rows glitch_full and glitch_lv (at most 100 mV) at every corner. Address latches open only after WEN and REN have fallen. | Done: highest unselected wordline 9.0 mV at every corner and both ranges, 0 errors (schematic, bench macro at all five corners). No cycle has WE = 0 and RE = 0 together (56-cycle bound, see R2). |
| R5 | Write-bitline swing couples into the floating RBL. | An extracted-column macro pass with write data equal to read data, and a hold variant with the write swing inside the window. | Open: comes with the drawn column (stage 2); listed in signoff/pending. |
| R6 | The logic simulated was not the logic routed. | Kit cells of the logic and the bench drivers listed with parasitics = "c" in signoff/finro.toml (simulated from the kit's layout); the flow's netlist replaces the Yosys one once the flow exists. | Partly: cells extracted; the flow is stage 3. |
| R7 | One trip value served two supplies. | Bench hold measures trip_full_v and trip_lv_v on the same column, for each supply and LV setting. | Done: trip points 1.18 V (1.98 V) and 0.87 V (1.47 V) at ff, 125 C (schematic, bench hold). |
| R8 | RST_N cleared only part of the state; cells left to the operating point. | RST_N clears every latch and flop (rtl/finro_ctrl.sv, tests/rtl/tb_ctrl.sv); bench macro sets every cell by .ic and starts the logic's latches and flops from RST_N held low from t = 0 (the transient starts from these states with no operating point, `uic`); idd_ma over whole steady cycles with the macro's VDD alone. | Done; the logic_reset row (Icarus) is stage 3. |
| R9 | Measurements could pass from a degenerate state. | finro.snm signs closed lobes negative (pytest: closed and one-sided cases); bench write fails unless Q starts high and flips once inside the sweep. | Done. |
| R10 | CI time was not budgeted. | README, "CI budget": the macro bench's expansion and transient times (ngspice rusage) and every bench's core-minutes, measured; both ranges in one macro deck. | Done. |
| R11 | The access budget left out the CLK pin's edge and undercounted the kit latch. | CLK enters one clock buffer (clkbuf_8) at the logic's root; access measured from the CLK pin to RD at the pin, RD loaded by a kit inverter and 10 fF. | Done. |
| R12 | The flow's slow corner; same-address behaviour. | Flow slack at ss_100C_1v60, ss_n40C_1v60, ss_n40C_1v28 and ff_n40C_1v95 (stage 3); same-address read and write is undefined in the datasheet and the pattern never does it (the generator asserts it). | Partly: the flow is stage 3. |
| S1 | A late address passes the latch and predecoder after WEN rises and writes the wrong row. | Setup defined to include decoder settling (datasheet input timing in benches/macro_gen.py: setup 1.5 ns full, 3.5 ns LV; hold 1.0 ns and 2.5 ns); cycles 9, 20, 33, 44, 50 and 52 change their inputs at the setup time before CLK rises, the others at the hold time after. | Done: 0 errors at every corner in both ranges (schematic, bench macro at all five corners). |
| S2 | Glitch and capture budgets fed no row, and a false write could be overwritten unseen. | Project rows glitch_full, glitch_lv (at most 100 mV) and capture_full, capture_lv (at least 150 ps) at every corner in both ranges; every row addressed in a WE = 0 cycle is read before it is rewritten. | Done: both rows met at every corner (schematic, bench macro at all five corners); the pattern reads every row addressed in a WE = 0 cycle later in the same pass. |
