* finro_wdrv bench: data-to-bitline delays of the write driver into one column's write
* bitlines, and a write through the driver, both supply ranges in one deck.
* Two instances: XWF on {vdd} (full range), XWL on {vdd_lv} (low-voltage range). D comes from
* a unit PWL (100 ps edges) scaled to each range through a kit buf_2 on its own supply.
* Load on WBL and WBLB: the column's wire (finro_wload_col) and 16 cells. Cell 0 is written
* by its own WWL pulse (an ideal source, 100 ps edges, at the range's supply); the other 15 hold mixed data
* with WWL low.
* Pattern (ns): D falls at 2, rises at 5, falls at 8; WWL0 pulses 10-13 (writes Q = 0);
* D rises at 15; WWL0 pulses 17-20 (writes Q = 1).
.include macro/wires.sp

VSUPF vddf 0 {vdd}
VSUPL vddl 0 {vdd_lv}
VDRVF vdrvf 0 {vdd}
VDRVL vdrvl 0 {vdd_lv}
VARRF varrf 0 {vdd}
VARRL varrl 0 {vdd_lv}

VUD ud 0 PWL(0n 1 2n 1 2.1n 0 5n 0 5.1n 1 8n 1 8.1n 0 15n 0 15.1n 1)
VUW uw 0 PWL(0n 0 10n 0 10.1n 1 13n 1 13.1n 0 17n 0 17.1n 1 20n 1 20.1n 0)

EDf sdf 0 ud 0 {vdd}
XBDf sdf 0 0 vdrvf vdrvf df sky130_fd_sc_hd__buf_2
EWf wwf 0 uw 0 {vdd}
XWF df wblf wblbf vddf 0 finro_wdrv
XLCf varrf wblf wblbf 0 finro_wload_col
XCf0 wblf wblbf wwf 0 varrf qf0 qbf0 varrf 0 finro_cell
XCf1 wblf wblbf 0 0 varrf qf1 qbf1 varrf 0 finro_cell
XCf2 wblf wblbf 0 0 varrf qf2 qbf2 varrf 0 finro_cell
XCf3 wblf wblbf 0 0 varrf qf3 qbf3 varrf 0 finro_cell
XCf4 wblf wblbf 0 0 varrf qf4 qbf4 varrf 0 finro_cell
XCf5 wblf wblbf 0 0 varrf qf5 qbf5 varrf 0 finro_cell
XCf6 wblf wblbf 0 0 varrf qf6 qbf6 varrf 0 finro_cell
XCf7 wblf wblbf 0 0 varrf qf7 qbf7 varrf 0 finro_cell
XCf8 wblf wblbf 0 0 varrf qf8 qbf8 varrf 0 finro_cell
XCf9 wblf wblbf 0 0 varrf qf9 qbf9 varrf 0 finro_cell
XCf10 wblf wblbf 0 0 varrf qf10 qbf10 varrf 0 finro_cell
XCf11 wblf wblbf 0 0 varrf qf11 qbf11 varrf 0 finro_cell
XCf12 wblf wblbf 0 0 varrf qf12 qbf12 varrf 0 finro_cell
XCf13 wblf wblbf 0 0 varrf qf13 qbf13 varrf 0 finro_cell
XCf14 wblf wblbf 0 0 varrf qf14 qbf14 varrf 0 finro_cell
XCf15 wblf wblbf 0 0 varrf qf15 qbf15 varrf 0 finro_cell

EDl sdl 0 ud 0 {vdd_lv}
XBDl sdl 0 0 vdrvl vdrvl dl sky130_fd_sc_hd__buf_2
EWl wwl 0 uw 0 {vdd_lv}
XWL dl wbll wblbl vddl 0 finro_wdrv
XLCl varrl wbll wblbl 0 finro_wload_col
XCl0 wbll wblbl wwl 0 varrl ql0 qbl0 varrl 0 finro_cell
XCl1 wbll wblbl 0 0 varrl ql1 qbl1 varrl 0 finro_cell
XCl2 wbll wblbl 0 0 varrl ql2 qbl2 varrl 0 finro_cell
XCl3 wbll wblbl 0 0 varrl ql3 qbl3 varrl 0 finro_cell
XCl4 wbll wblbl 0 0 varrl ql4 qbl4 varrl 0 finro_cell
XCl5 wbll wblbl 0 0 varrl ql5 qbl5 varrl 0 finro_cell
XCl6 wbll wblbl 0 0 varrl ql6 qbl6 varrl 0 finro_cell
XCl7 wbll wblbl 0 0 varrl ql7 qbl7 varrl 0 finro_cell
XCl8 wbll wblbl 0 0 varrl ql8 qbl8 varrl 0 finro_cell
XCl9 wbll wblbl 0 0 varrl ql9 qbl9 varrl 0 finro_cell
XCl10 wbll wblbl 0 0 varrl ql10 qbl10 varrl 0 finro_cell
XCl11 wbll wblbl 0 0 varrl ql11 qbl11 varrl 0 finro_cell
XCl12 wbll wblbl 0 0 varrl ql12 qbl12 varrl 0 finro_cell
XCl13 wbll wblbl 0 0 varrl ql13 qbl13 varrl 0 finro_cell
XCl14 wbll wblbl 0 0 varrl ql14 qbl14 varrl 0 finro_cell
XCl15 wbll wblbl 0 0 varrl ql15 qbl15 varrl 0 finro_cell

* Cell 0 starts at Q = 1; the others hold alternating data.
.ic v(qf0)={vdd} v(qbf0)=0 v(qf1)=0 v(qbf1)={vdd} v(qf2)={vdd} v(qbf2)=0 v(qf3)=0 v(qbf3)={vdd} v(qf4)={vdd} v(qbf4)=0 v(qf5)=0 v(qbf5)={vdd} v(qf6)={vdd} v(qbf6)=0 v(qf7)=0 v(qbf7)={vdd}
.ic v(qf8)={vdd} v(qbf8)=0 v(qf9)=0 v(qbf9)={vdd} v(qf10)={vdd} v(qbf10)=0 v(qf11)=0 v(qbf11)={vdd} v(qf12)={vdd} v(qbf12)=0 v(qf13)=0 v(qbf13)={vdd} v(qf14)={vdd} v(qbf14)=0 v(qf15)=0 v(qbf15)={vdd}
.ic v(ql0)={vdd_lv} v(qbl0)=0 v(ql1)=0 v(qbl1)={vdd_lv} v(ql2)={vdd_lv} v(qbl2)=0 v(ql3)=0 v(qbl3)={vdd_lv} v(ql4)={vdd_lv} v(qbl4)=0 v(ql5)=0 v(qbl5)={vdd_lv} v(ql6)={vdd_lv} v(qbl6)=0 v(ql7)=0 v(qbl7)={vdd_lv}
.ic v(ql8)={vdd_lv} v(qbl8)=0 v(ql9)=0 v(qbl9)={vdd_lv} v(ql10)={vdd_lv} v(qbl10)=0 v(ql11)=0 v(qbl11)={vdd_lv} v(ql12)={vdd_lv} v(qbl12)=0 v(ql13)=0 v(qbl13)={vdd_lv} v(ql14)={vdd_lv} v(qbl14)=0 v(ql15)=0 v(qbl15)={vdd_lv}

.save v(df) v(wblf) v(wblbf) v(wwf) v(qf0) v(dl) v(wbll) v(wblbl) v(wwl) v(ql0)
.tran 5p 23n

* ---- full range ----
* D (at the driver pin) to each bitline, both edges.
.meas tran dlf_full trig v(df) val='vdd/2' fall=1 td=1n targ v(wblf) val='vdd/2' fall=1 td=1n
.meas tran dlr_full trig v(df) val='vdd/2' rise=1 td=4n targ v(wblf) val='vdd/2' rise=1 td=4n
.meas tran dbr_full trig v(df) val='vdd/2' fall=1 td=1n targ v(wblbf) val='vdd/2' rise=1 td=1n
.meas tran dbf_full trig v(df) val='vdd/2' rise=1 td=4n targ v(wblbf) val='vdd/2' fall=1 td=4n
.meas tran d_to_wbl_ns_full param='1e9*max(dlf_full,dlr_full)'
.meas tran d_to_wblb_ns_full param='1e9*max(dbr_full,dbf_full)'
.meas tran skew_ps_full param='1e12*max(abs(dlf_full-dbr_full),abs(dlr_full-dbf_full))'
.meas tran delay_count_full param='(dlf_full>0)+(dlr_full>0)+(dbr_full>0)+(dbf_full>0)'
* Write: WWL rising 50% to Q crossing VDD/2, writing 0 then 1.
.meas tran w0_full trig v(wwf) val='vdd/2' rise=1 td=9n targ v(qf0) val='vdd/2' fall=1 td=9n
.meas tran w1_full trig v(wwf) val='vdd/2' rise=1 td=16n targ v(qf0) val='vdd/2' rise=1 td=16n
.meas tran write_ns_full param='1e9*max(w0_full,w1_full)'
* The low bitline's highest value while the write-0 pulse sinks the cell current.
.meas tran wblmax_full max v(wblf) from=10n to=13n
.meas tran wbl_low_mv_full param='1000*wblmax_full'
* State checks: Q high before the first write, low after it, high after the second.
.meas tran qs_full find v(qf0) at=9.9n
.meas tran qm_full find v(qf0) at=16.9n
.meas tran qe_full find v(qf0) at=22.9n
.meas tran write_checks_ok_full param='(qs_full>0.9*vdd)+(qm_full<0.1*vdd)+(qe_full>0.9*vdd)'
.meas tran write_count_full param='(w0_full>0)+(w1_full>0)'

* ---- lv range ----
* D (at the driver pin) to each bitline, both edges.
.meas tran dlf_lv trig v(dl) val='vdd_lv/2' fall=1 td=1n targ v(wbll) val='vdd_lv/2' fall=1 td=1n
.meas tran dlr_lv trig v(dl) val='vdd_lv/2' rise=1 td=4n targ v(wbll) val='vdd_lv/2' rise=1 td=4n
.meas tran dbr_lv trig v(dl) val='vdd_lv/2' fall=1 td=1n targ v(wblbl) val='vdd_lv/2' rise=1 td=1n
.meas tran dbf_lv trig v(dl) val='vdd_lv/2' rise=1 td=4n targ v(wblbl) val='vdd_lv/2' fall=1 td=4n
.meas tran d_to_wbl_ns_lv param='1e9*max(dlf_lv,dlr_lv)'
.meas tran d_to_wblb_ns_lv param='1e9*max(dbr_lv,dbf_lv)'
.meas tran skew_ps_lv param='1e12*max(abs(dlf_lv-dbr_lv),abs(dlr_lv-dbf_lv))'
.meas tran delay_count_lv param='(dlf_lv>0)+(dlr_lv>0)+(dbr_lv>0)+(dbf_lv>0)'
* Write: WWL rising 50% to Q crossing VDD/2, writing 0 then 1.
.meas tran w0_lv trig v(wwl) val='vdd_lv/2' rise=1 td=9n targ v(ql0) val='vdd_lv/2' fall=1 td=9n
.meas tran w1_lv trig v(wwl) val='vdd_lv/2' rise=1 td=16n targ v(ql0) val='vdd_lv/2' rise=1 td=16n
.meas tran write_ns_lv param='1e9*max(w0_lv,w1_lv)'
* The low bitline's highest value while the write-0 pulse sinks the cell current.
.meas tran wblmax_lv max v(wbll) from=10n to=13n
.meas tran wbl_low_mv_lv param='1000*wblmax_lv'
* State checks: Q high before the first write, low after it, high after the second.
.meas tran qs_lv find v(ql0) at=9.9n
.meas tran qm_lv find v(ql0) at=16.9n
.meas tran qe_lv find v(ql0) at=22.9n
.meas tran write_checks_ok_lv param='(qs_lv>0.9*vdd_lv)+(qm_lv<0.1*vdd_lv)+(qe_lv>0.9*vdd_lv)'
.meas tran write_count_lv param='(w0_lv>0)+(w1_lv>0)'

.end
