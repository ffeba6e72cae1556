* finro_dec bench: EN-to-wordline and address-to-wordline delays and unselected-wordline
* glitches of the row decoder, write-port load, both supply ranges in one deck.
* Two decoder instances: XDF on {vdd} (full range), XDL on {vdd_lv} (low-voltage range).
* Each is driven from unit PWL sources (100 ps edges) scaled to its range and buffered by
* kit buf_2 cells on their own supply. WL0 and WL15, the only rows ever selected, carry
* their write-port load: 16 cells on WWL plus the wordline wire. Every other wordline carries
* its wire plus a gate of equal area (32 access gates of 0.64 um) as a stand-in.
* Pattern (ns): EN pulses 2-5 (A=0), 21-32 (A=0, then 15 at 24, 0 at 28) and 37-40 (A=15);
* with EN low, A jumps 15, 5, 10, 6, 9, 0 (8-18 ns) and 0 -> 15 at 35 ns.
.include macro/wires.sp

* Stand-in gate load of one unmeasured write wordline: 32 x 0.64 um access gates.
.subckt dec_bench_wlgate WL VSS
XG VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.94 as=5.94 pd=41.54 ps=41.54
.ends dec_bench_wlgate

VSUPF vddf 0 {vdd}
VSUPL vddl 0 {vdd_lv}
VDRVF vdrvf 0 {vdd}
VDRVL vdrvl 0 {vdd_lv}
VARRF varrf 0 {vdd}
VARRL varrl 0 {vdd_lv}

VUa0 ua0 0 PWL(0n 0 8n 0 8.1n 1 12n 1 12.1n 0 16n 0 16.1n 1 18n 1 18.1n 0 24n 0 24.1n 1 28n 1 28.1n 0 35n 0 35.1n 1)
VUa1 ua1 0 PWL(0n 0 8n 0 8.1n 1 10n 1 10.1n 0 12n 0 12.1n 1 16n 1 16.1n 0 24n 0 24.1n 1 28n 1 28.1n 0 35n 0 35.1n 1)
VUa2 ua2 0 PWL(0n 0 8n 0 8.1n 1 12n 1 12.1n 0 14n 0 14.1n 1 16n 1 16.1n 0 24n 0 24.1n 1 28n 1 28.1n 0 35n 0 35.1n 1)
VUa3 ua3 0 PWL(0n 0 8n 0 8.1n 1 10n 1 10.1n 0 12n 0 12.1n 1 14n 1 14.1n 0 16n 0 16.1n 1 18n 1 18.1n 0 24n 0 24.1n 1 28n 1 28.1n 0 35n 0 35.1n 1)
VUen uen 0 PWL(0n 0 2n 0 2.1n 1 5n 1 5.1n 0 21n 0 21.1n 1 32n 1 32.1n 0 37n 0 37.1n 1 40n 1 40.1n 0)

Ea0f sa0f 0 ua0 0 {vdd}
XBa0f sa0f 0 0 vdrvf vdrvf a0f sky130_fd_sc_hd__buf_2
Ea1f sa1f 0 ua1 0 {vdd}
XBa1f sa1f 0 0 vdrvf vdrvf a1f sky130_fd_sc_hd__buf_2
Ea2f sa2f 0 ua2 0 {vdd}
XBa2f sa2f 0 0 vdrvf vdrvf a2f sky130_fd_sc_hd__buf_2
Ea3f sa3f 0 ua3 0 {vdd}
XBa3f sa3f 0 0 vdrvf vdrvf a3f sky130_fd_sc_hd__buf_2
Eenf senf 0 uen 0 {vdd}
XBenf senf 0 0 vdrvf vdrvf enf sky130_fd_sc_hd__buf_2

Ea0l sa0l 0 ua0 0 {vdd_lv}
XBa0l sa0l 0 0 vdrvl vdrvl a0l sky130_fd_sc_hd__buf_2
Ea1l sa1l 0 ua1 0 {vdd_lv}
XBa1l sa1l 0 0 vdrvl vdrvl a1l sky130_fd_sc_hd__buf_2
Ea2l sa2l 0 ua2 0 {vdd_lv}
XBa2l sa2l 0 0 vdrvl vdrvl a2l sky130_fd_sc_hd__buf_2
Ea3l sa3l 0 ua3 0 {vdd_lv}
XBa3l sa3l 0 0 vdrvl vdrvl a3l sky130_fd_sc_hd__buf_2
Eenl senl 0 uen 0 {vdd_lv}
XBenl senl 0 0 vdrvl vdrvl enl sky130_fd_sc_hd__buf_2

XDF a0f a1f a2f a3f enf wf0 wf1 wf2 wf3 wf4 wf5 wf6 wf7 wf8 wf9 wf10 wf11 wf12 wf13 wf14 wf15 vddf 0 finro_dec
XWWf0 wf0 0 finro_wload_wl
XCf0_0 varrf 0 wf0 0 varrf qf0_0 qbf0_0 varrf 0 finro_cell
XCf0_1 varrf 0 wf0 0 varrf qf0_1 qbf0_1 varrf 0 finro_cell
XCf0_2 varrf 0 wf0 0 varrf qf0_2 qbf0_2 varrf 0 finro_cell
XCf0_3 varrf 0 wf0 0 varrf qf0_3 qbf0_3 varrf 0 finro_cell
XCf0_4 varrf 0 wf0 0 varrf qf0_4 qbf0_4 varrf 0 finro_cell
XCf0_5 varrf 0 wf0 0 varrf qf0_5 qbf0_5 varrf 0 finro_cell
XCf0_6 varrf 0 wf0 0 varrf qf0_6 qbf0_6 varrf 0 finro_cell
XCf0_7 varrf 0 wf0 0 varrf qf0_7 qbf0_7 varrf 0 finro_cell
XCf0_8 varrf 0 wf0 0 varrf qf0_8 qbf0_8 varrf 0 finro_cell
XCf0_9 varrf 0 wf0 0 varrf qf0_9 qbf0_9 varrf 0 finro_cell
XCf0_10 varrf 0 wf0 0 varrf qf0_10 qbf0_10 varrf 0 finro_cell
XCf0_11 varrf 0 wf0 0 varrf qf0_11 qbf0_11 varrf 0 finro_cell
XCf0_12 varrf 0 wf0 0 varrf qf0_12 qbf0_12 varrf 0 finro_cell
XCf0_13 varrf 0 wf0 0 varrf qf0_13 qbf0_13 varrf 0 finro_cell
XCf0_14 varrf 0 wf0 0 varrf qf0_14 qbf0_14 varrf 0 finro_cell
XCf0_15 varrf 0 wf0 0 varrf qf0_15 qbf0_15 varrf 0 finro_cell
XWWf1 wf1 0 finro_wload_wl
XGf1 wf1 0 dec_bench_wlgate
XWWf2 wf2 0 finro_wload_wl
XGf2 wf2 0 dec_bench_wlgate
XWWf3 wf3 0 finro_wload_wl
XGf3 wf3 0 dec_bench_wlgate
XWWf4 wf4 0 finro_wload_wl
XGf4 wf4 0 dec_bench_wlgate
XWWf5 wf5 0 finro_wload_wl
XGf5 wf5 0 dec_bench_wlgate
XWWf6 wf6 0 finro_wload_wl
XGf6 wf6 0 dec_bench_wlgate
XWWf7 wf7 0 finro_wload_wl
XGf7 wf7 0 dec_bench_wlgate
XWWf8 wf8 0 finro_wload_wl
XGf8 wf8 0 dec_bench_wlgate
XWWf9 wf9 0 finro_wload_wl
XGf9 wf9 0 dec_bench_wlgate
XWWf10 wf10 0 finro_wload_wl
XGf10 wf10 0 dec_bench_wlgate
XWWf11 wf11 0 finro_wload_wl
XGf11 wf11 0 dec_bench_wlgate
XWWf12 wf12 0 finro_wload_wl
XGf12 wf12 0 dec_bench_wlgate
XWWf13 wf13 0 finro_wload_wl
XGf13 wf13 0 dec_bench_wlgate
XWWf14 wf14 0 finro_wload_wl
XGf14 wf14 0 dec_bench_wlgate
XWWf15 wf15 0 finro_wload_wl
XCf15_0 varrf 0 wf15 0 varrf qf15_0 qbf15_0 varrf 0 finro_cell
XCf15_1 varrf 0 wf15 0 varrf qf15_1 qbf15_1 varrf 0 finro_cell
XCf15_2 varrf 0 wf15 0 varrf qf15_2 qbf15_2 varrf 0 finro_cell
XCf15_3 varrf 0 wf15 0 varrf qf15_3 qbf15_3 varrf 0 finro_cell
XCf15_4 varrf 0 wf15 0 varrf qf15_4 qbf15_4 varrf 0 finro_cell
XCf15_5 varrf 0 wf15 0 varrf qf15_5 qbf15_5 varrf 0 finro_cell
XCf15_6 varrf 0 wf15 0 varrf qf15_6 qbf15_6 varrf 0 finro_cell
XCf15_7 varrf 0 wf15 0 varrf qf15_7 qbf15_7 varrf 0 finro_cell
XCf15_8 varrf 0 wf15 0 varrf qf15_8 qbf15_8 varrf 0 finro_cell
XCf15_9 varrf 0 wf15 0 varrf qf15_9 qbf15_9 varrf 0 finro_cell
XCf15_10 varrf 0 wf15 0 varrf qf15_10 qbf15_10 varrf 0 finro_cell
XCf15_11 varrf 0 wf15 0 varrf qf15_11 qbf15_11 varrf 0 finro_cell
XCf15_12 varrf 0 wf15 0 varrf qf15_12 qbf15_12 varrf 0 finro_cell
XCf15_13 varrf 0 wf15 0 varrf qf15_13 qbf15_13 varrf 0 finro_cell
XCf15_14 varrf 0 wf15 0 varrf qf15_14 qbf15_14 varrf 0 finro_cell
XCf15_15 varrf 0 wf15 0 varrf qf15_15 qbf15_15 varrf 0 finro_cell

XDL a0l a1l a2l a3l enl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddl 0 finro_dec
XWWl0 wl0 0 finro_wload_wl
XCl0_0 varrl 0 wl0 0 varrl ql0_0 qbl0_0 varrl 0 finro_cell
XCl0_1 varrl 0 wl0 0 varrl ql0_1 qbl0_1 varrl 0 finro_cell
XCl0_2 varrl 0 wl0 0 varrl ql0_2 qbl0_2 varrl 0 finro_cell
XCl0_3 varrl 0 wl0 0 varrl ql0_3 qbl0_3 varrl 0 finro_cell
XCl0_4 varrl 0 wl0 0 varrl ql0_4 qbl0_4 varrl 0 finro_cell
XCl0_5 varrl 0 wl0 0 varrl ql0_5 qbl0_5 varrl 0 finro_cell
XCl0_6 varrl 0 wl0 0 varrl ql0_6 qbl0_6 varrl 0 finro_cell
XCl0_7 varrl 0 wl0 0 varrl ql0_7 qbl0_7 varrl 0 finro_cell
XCl0_8 varrl 0 wl0 0 varrl ql0_8 qbl0_8 varrl 0 finro_cell
XCl0_9 varrl 0 wl0 0 varrl ql0_9 qbl0_9 varrl 0 finro_cell
XCl0_10 varrl 0 wl0 0 varrl ql0_10 qbl0_10 varrl 0 finro_cell
XCl0_11 varrl 0 wl0 0 varrl ql0_11 qbl0_11 varrl 0 finro_cell
XCl0_12 varrl 0 wl0 0 varrl ql0_12 qbl0_12 varrl 0 finro_cell
XCl0_13 varrl 0 wl0 0 varrl ql0_13 qbl0_13 varrl 0 finro_cell
XCl0_14 varrl 0 wl0 0 varrl ql0_14 qbl0_14 varrl 0 finro_cell
XCl0_15 varrl 0 wl0 0 varrl ql0_15 qbl0_15 varrl 0 finro_cell
XWWl1 wl1 0 finro_wload_wl
XGl1 wl1 0 dec_bench_wlgate
XWWl2 wl2 0 finro_wload_wl
XGl2 wl2 0 dec_bench_wlgate
XWWl3 wl3 0 finro_wload_wl
XGl3 wl3 0 dec_bench_wlgate
XWWl4 wl4 0 finro_wload_wl
XGl4 wl4 0 dec_bench_wlgate
XWWl5 wl5 0 finro_wload_wl
XGl5 wl5 0 dec_bench_wlgate
XWWl6 wl6 0 finro_wload_wl
XGl6 wl6 0 dec_bench_wlgate
XWWl7 wl7 0 finro_wload_wl
XGl7 wl7 0 dec_bench_wlgate
XWWl8 wl8 0 finro_wload_wl
XGl8 wl8 0 dec_bench_wlgate
XWWl9 wl9 0 finro_wload_wl
XGl9 wl9 0 dec_bench_wlgate
XWWl10 wl10 0 finro_wload_wl
XGl10 wl10 0 dec_bench_wlgate
XWWl11 wl11 0 finro_wload_wl
XGl11 wl11 0 dec_bench_wlgate
XWWl12 wl12 0 finro_wload_wl
XGl12 wl12 0 dec_bench_wlgate
XWWl13 wl13 0 finro_wload_wl
XGl13 wl13 0 dec_bench_wlgate
XWWl14 wl14 0 finro_wload_wl
XGl14 wl14 0 dec_bench_wlgate
XWWl15 wl15 0 finro_wload_wl
XCl15_0 varrl 0 wl15 0 varrl ql15_0 qbl15_0 varrl 0 finro_cell
XCl15_1 varrl 0 wl15 0 varrl ql15_1 qbl15_1 varrl 0 finro_cell
XCl15_2 varrl 0 wl15 0 varrl ql15_2 qbl15_2 varrl 0 finro_cell
XCl15_3 varrl 0 wl15 0 varrl ql15_3 qbl15_3 varrl 0 finro_cell
XCl15_4 varrl 0 wl15 0 varrl ql15_4 qbl15_4 varrl 0 finro_cell
XCl15_5 varrl 0 wl15 0 varrl ql15_5 qbl15_5 varrl 0 finro_cell
XCl15_6 varrl 0 wl15 0 varrl ql15_6 qbl15_6 varrl 0 finro_cell
XCl15_7 varrl 0 wl15 0 varrl ql15_7 qbl15_7 varrl 0 finro_cell
XCl15_8 varrl 0 wl15 0 varrl ql15_8 qbl15_8 varrl 0 finro_cell
XCl15_9 varrl 0 wl15 0 varrl ql15_9 qbl15_9 varrl 0 finro_cell
XCl15_10 varrl 0 wl15 0 varrl ql15_10 qbl15_10 varrl 0 finro_cell
XCl15_11 varrl 0 wl15 0 varrl ql15_11 qbl15_11 varrl 0 finro_cell
XCl15_12 varrl 0 wl15 0 varrl ql15_12 qbl15_12 varrl 0 finro_cell
XCl15_13 varrl 0 wl15 0 varrl ql15_13 qbl15_13 varrl 0 finro_cell
XCl15_14 varrl 0 wl15 0 varrl ql15_14 qbl15_14 varrl 0 finro_cell
XCl15_15 varrl 0 wl15 0 varrl ql15_15 qbl15_15 varrl 0 finro_cell

* Cells start holding 1 (the bitlines write 1), so the first wordline edge writes nothing.
.ic v(qf0_0)={vdd} v(qf0_1)={vdd} v(qf0_2)={vdd} v(qf0_3)={vdd} v(qf0_4)={vdd} v(qf0_5)={vdd} v(qf0_6)={vdd} v(qf0_7)={vdd} v(qf0_8)={vdd} v(qf0_9)={vdd} v(qf0_10)={vdd} v(qf0_11)={vdd} v(qf0_12)={vdd} v(qf0_13)={vdd} v(qf0_14)={vdd} v(qf0_15)={vdd}
.ic v(qf15_0)={vdd} v(qf15_1)={vdd} v(qf15_2)={vdd} v(qf15_3)={vdd} v(qf15_4)={vdd} v(qf15_5)={vdd} v(qf15_6)={vdd} v(qf15_7)={vdd} v(qf15_8)={vdd} v(qf15_9)={vdd} v(qf15_10)={vdd} v(qf15_11)={vdd} v(qf15_12)={vdd} v(qf15_13)={vdd} v(qf15_14)={vdd} v(qf15_15)={vdd}
.ic v(ql0_0)={vdd_lv} v(ql0_1)={vdd_lv} v(ql0_2)={vdd_lv} v(ql0_3)={vdd_lv} v(ql0_4)={vdd_lv} v(ql0_5)={vdd_lv} v(ql0_6)={vdd_lv} v(ql0_7)={vdd_lv} v(ql0_8)={vdd_lv} v(ql0_9)={vdd_lv} v(ql0_10)={vdd_lv} v(ql0_11)={vdd_lv} v(ql0_12)={vdd_lv} v(ql0_13)={vdd_lv} v(ql0_14)={vdd_lv} v(ql0_15)={vdd_lv}
.ic v(ql15_0)={vdd_lv} v(ql15_1)={vdd_lv} v(ql15_2)={vdd_lv} v(ql15_3)={vdd_lv} v(ql15_4)={vdd_lv} v(ql15_5)={vdd_lv} v(ql15_6)={vdd_lv} v(ql15_7)={vdd_lv} v(ql15_8)={vdd_lv} v(ql15_9)={vdd_lv} v(ql15_10)={vdd_lv} v(ql15_11)={vdd_lv} v(ql15_12)={vdd_lv} v(ql15_13)={vdd_lv} v(ql15_14)={vdd_lv} v(ql15_15)={vdd_lv}

.save v(a0f) v(enf) v(a0l) v(enl) v(wf0) v(wf1) v(wf2) v(wf3) v(wf4) v(wf5) v(wf6) v(wf7) v(wf8) v(wf9) v(wf10) v(wf11) v(wf12) v(wf13) v(wf14) v(wf15) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 10p 43n

* ---- full range ----
* EN rising to the selected wordline: WL0 at 2 and 21 ns, WL15 at 37 ns.
.meas tran er1_full trig v(enf) val='vdd/2' rise=1 td=1n targ v(wf0) val='vdd/2' rise=1 td=1n
.meas tran er2_full trig v(enf) val='vdd/2' rise=1 td=20n targ v(wf0) val='vdd/2' rise=1 td=20n
.meas tran er3_full trig v(enf) val='vdd/2' rise=1 td=36n targ v(wf15) val='vdd/2' rise=1 td=36n
.meas tran en_to_wl_ns_full param='1e9*max(max(er1_full,er2_full),er3_full)'
* EN falling to the wordline falling: WL0 at 5 and 32 ns, WL15 at 40 ns.
.meas tran ef1_full trig v(enf) val='vdd/2' fall=1 td=4n targ v(wf0) val='vdd/2' fall=1 td=4n
.meas tran ef2_full trig v(enf) val='vdd/2' fall=1 td=31n targ v(wf0) val='vdd/2' fall=1 td=31n
.meas tran ef3_full trig v(enf) val='vdd/2' fall=1 td=39n targ v(wf15) val='vdd/2' fall=1 td=39n
.meas tran wl_fall_ns_full param='1e9*max(max(ef1_full,ef2_full),ef3_full)'
* EN high, all four address bits change: 0 -> 15 at 24 ns (WL15 rises), 15 -> 0 at 28 ns.
.meas tran ar1_full trig v(a0f) val='vdd/2' rise=1 td=23n targ v(wf15) val='vdd/2' rise=1 td=23n
.meas tran ar2_full trig v(a0f) val='vdd/2' fall=1 td=27n targ v(wf0) val='vdd/2' rise=1 td=27n
.meas tran addr_to_wl_ns_full param='1e9*max(ar1_full,ar2_full)'
.meas tran delay_count_full param='(er1_full>0)+(er2_full>0)+(er3_full>0)+(ef1_full>0)+(ef2_full>0)+(ef3_full>0)+(ar1_full>0)+(ar2_full>0)'
* Glitches: each wordline's highest value wherever it must stay low (EN low while the
* addresses jump, and the EN edges of other rows). Left out: the EN-high address changes
* (24-31 ns), and a selected row's own fall after EN falls (WL0 until 7.9 and 34 ns), which
* takes over 0.5 ns in the low-voltage range.
.meas tran g0a_full max v(wf0) from=7.9n to=20.9n
.meas tran g0b_full max v(wf0) from=34n to=43n
.meas tran g1a_full max v(wf1) from=0n to=23.9n
.meas tran g1b_full max v(wf1) from=31n to=43n
.meas tran g2a_full max v(wf2) from=0n to=23.9n
.meas tran g2b_full max v(wf2) from=31n to=43n
.meas tran g3a_full max v(wf3) from=0n to=23.9n
.meas tran g3b_full max v(wf3) from=31n to=43n
.meas tran g4a_full max v(wf4) from=0n to=23.9n
.meas tran g4b_full max v(wf4) from=31n to=43n
.meas tran g5a_full max v(wf5) from=0n to=23.9n
.meas tran g5b_full max v(wf5) from=31n to=43n
.meas tran g6a_full max v(wf6) from=0n to=23.9n
.meas tran g6b_full max v(wf6) from=31n to=43n
.meas tran g7a_full max v(wf7) from=0n to=23.9n
.meas tran g7b_full max v(wf7) from=31n to=43n
.meas tran g8a_full max v(wf8) from=0n to=23.9n
.meas tran g8b_full max v(wf8) from=31n to=43n
.meas tran g9a_full max v(wf9) from=0n to=23.9n
.meas tran g9b_full max v(wf9) from=31n to=43n
.meas tran g10a_full max v(wf10) from=0n to=23.9n
.meas tran g10b_full max v(wf10) from=31n to=43n
.meas tran g11a_full max v(wf11) from=0n to=23.9n
.meas tran g11b_full max v(wf11) from=31n to=43n
.meas tran g12a_full max v(wf12) from=0n to=23.9n
.meas tran g12b_full max v(wf12) from=31n to=43n
.meas tran g13a_full max v(wf13) from=0n to=23.9n
.meas tran g13b_full max v(wf13) from=31n to=43n
.meas tran g14a_full max v(wf14) from=0n to=23.9n
.meas tran g14b_full max v(wf14) from=31n to=43n
.meas tran g15a_full max v(wf15) from=0n to=23.9n
.meas tran g15b_full max v(wf15) from=31n to=36.9n
.meas tran glitch_mv_full param='1000*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(g0a_full,g0b_full),g1a_full),g1b_full),g2a_full),g2b_full),g3a_full),g3b_full),g4a_full),g4b_full),g5a_full),g5b_full),g6a_full),g6b_full),g7a_full),g7b_full),g8a_full),g8b_full),g9a_full),g9b_full),g10a_full),g10b_full),g11a_full),g11b_full),g12a_full),g12b_full),g13a_full),g13b_full),g14a_full),g14b_full),g15a_full),g15b_full)'
.meas tran glitch_count_full param='(g0a_full>-1)+(g0b_full>-1)+(g1a_full>-1)+(g1b_full>-1)+(g2a_full>-1)+(g2b_full>-1)+(g3a_full>-1)+(g3b_full>-1)+(g4a_full>-1)+(g4b_full>-1)+(g5a_full>-1)+(g5b_full>-1)+(g6a_full>-1)+(g6b_full>-1)+(g7a_full>-1)+(g7b_full>-1)+(g8a_full>-1)+(g8b_full>-1)+(g9a_full>-1)+(g9b_full>-1)+(g10a_full>-1)+(g10b_full>-1)+(g11a_full>-1)+(g11b_full>-1)+(g12a_full>-1)+(g12b_full>-1)+(g13a_full>-1)+(g13b_full>-1)+(g14a_full>-1)+(g14b_full>-1)+(g15a_full>-1)+(g15b_full>-1)'

* ---- lv range ----
* EN rising to the selected wordline: WL0 at 2 and 21 ns, WL15 at 37 ns.
.meas tran er1_lv trig v(enl) val='vdd_lv/2' rise=1 td=1n targ v(wl0) val='vdd_lv/2' rise=1 td=1n
.meas tran er2_lv trig v(enl) val='vdd_lv/2' rise=1 td=20n targ v(wl0) val='vdd_lv/2' rise=1 td=20n
.meas tran er3_lv trig v(enl) val='vdd_lv/2' rise=1 td=36n targ v(wl15) val='vdd_lv/2' rise=1 td=36n
.meas tran en_to_wl_ns_lv param='1e9*max(max(er1_lv,er2_lv),er3_lv)'
* EN falling to the wordline falling: WL0 at 5 and 32 ns, WL15 at 40 ns.
.meas tran ef1_lv trig v(enl) val='vdd_lv/2' fall=1 td=4n targ v(wl0) val='vdd_lv/2' fall=1 td=4n
.meas tran ef2_lv trig v(enl) val='vdd_lv/2' fall=1 td=31n targ v(wl0) val='vdd_lv/2' fall=1 td=31n
.meas tran ef3_lv trig v(enl) val='vdd_lv/2' fall=1 td=39n targ v(wl15) val='vdd_lv/2' fall=1 td=39n
.meas tran wl_fall_ns_lv param='1e9*max(max(ef1_lv,ef2_lv),ef3_lv)'
* EN high, all four address bits change: 0 -> 15 at 24 ns (WL15 rises), 15 -> 0 at 28 ns.
.meas tran ar1_lv trig v(a0l) val='vdd_lv/2' rise=1 td=23n targ v(wl15) val='vdd_lv/2' rise=1 td=23n
.meas tran ar2_lv trig v(a0l) val='vdd_lv/2' fall=1 td=27n targ v(wl0) val='vdd_lv/2' rise=1 td=27n
.meas tran addr_to_wl_ns_lv param='1e9*max(ar1_lv,ar2_lv)'
.meas tran delay_count_lv param='(er1_lv>0)+(er2_lv>0)+(er3_lv>0)+(ef1_lv>0)+(ef2_lv>0)+(ef3_lv>0)+(ar1_lv>0)+(ar2_lv>0)'
* Glitches: each wordline's highest value wherever it must stay low (EN low while the
* addresses jump, and the EN edges of other rows). Left out: the EN-high address changes
* (24-31 ns), and a selected row's own fall after EN falls (WL0 until 7.9 and 34 ns), which
* takes over 0.5 ns in the low-voltage range.
.meas tran g0a_lv max v(wl0) from=7.9n to=20.9n
.meas tran g0b_lv max v(wl0) from=34n to=43n
.meas tran g1a_lv max v(wl1) from=0n to=23.9n
.meas tran g1b_lv max v(wl1) from=31n to=43n
.meas tran g2a_lv max v(wl2) from=0n to=23.9n
.meas tran g2b_lv max v(wl2) from=31n to=43n
.meas tran g3a_lv max v(wl3) from=0n to=23.9n
.meas tran g3b_lv max v(wl3) from=31n to=43n
.meas tran g4a_lv max v(wl4) from=0n to=23.9n
.meas tran g4b_lv max v(wl4) from=31n to=43n
.meas tran g5a_lv max v(wl5) from=0n to=23.9n
.meas tran g5b_lv max v(wl5) from=31n to=43n
.meas tran g6a_lv max v(wl6) from=0n to=23.9n
.meas tran g6b_lv max v(wl6) from=31n to=43n
.meas tran g7a_lv max v(wl7) from=0n to=23.9n
.meas tran g7b_lv max v(wl7) from=31n to=43n
.meas tran g8a_lv max v(wl8) from=0n to=23.9n
.meas tran g8b_lv max v(wl8) from=31n to=43n
.meas tran g9a_lv max v(wl9) from=0n to=23.9n
.meas tran g9b_lv max v(wl9) from=31n to=43n
.meas tran g10a_lv max v(wl10) from=0n to=23.9n
.meas tran g10b_lv max v(wl10) from=31n to=43n
.meas tran g11a_lv max v(wl11) from=0n to=23.9n
.meas tran g11b_lv max v(wl11) from=31n to=43n
.meas tran g12a_lv max v(wl12) from=0n to=23.9n
.meas tran g12b_lv max v(wl12) from=31n to=43n
.meas tran g13a_lv max v(wl13) from=0n to=23.9n
.meas tran g13b_lv max v(wl13) from=31n to=43n
.meas tran g14a_lv max v(wl14) from=0n to=23.9n
.meas tran g14b_lv max v(wl14) from=31n to=43n
.meas tran g15a_lv max v(wl15) from=0n to=23.9n
.meas tran g15b_lv max v(wl15) from=31n to=36.9n
.meas tran glitch_mv_lv param='1000*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(g0a_lv,g0b_lv),g1a_lv),g1b_lv),g2a_lv),g2b_lv),g3a_lv),g3b_lv),g4a_lv),g4b_lv),g5a_lv),g5b_lv),g6a_lv),g6b_lv),g7a_lv),g7b_lv),g8a_lv),g8b_lv),g9a_lv),g9b_lv),g10a_lv),g10b_lv),g11a_lv),g11b_lv),g12a_lv),g12b_lv),g13a_lv),g13b_lv),g14a_lv),g14b_lv),g15a_lv),g15b_lv)'
.meas tran glitch_count_lv param='(g0a_lv>-1)+(g0b_lv>-1)+(g1a_lv>-1)+(g1b_lv>-1)+(g2a_lv>-1)+(g2b_lv>-1)+(g3a_lv>-1)+(g3b_lv>-1)+(g4a_lv>-1)+(g4b_lv>-1)+(g5a_lv>-1)+(g5b_lv>-1)+(g6a_lv>-1)+(g6b_lv>-1)+(g7a_lv>-1)+(g7b_lv>-1)+(g8a_lv>-1)+(g8b_lv>-1)+(g9a_lv>-1)+(g9b_lv>-1)+(g10a_lv>-1)+(g10b_lv>-1)+(g11a_lv>-1)+(g11b_lv>-1)+(g12a_lv>-1)+(g12b_lv>-1)+(g13a_lv>-1)+(g13b_lv>-1)+(g14a_lv>-1)+(g14b_lv>-1)+(g15a_lv>-1)+(g15b_lv>-1)'

.end
