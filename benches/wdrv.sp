Finro bench wdrv: write driver into one column, both ranges
* ----------------------------------------------------------------------------
* wdrv.sp: write-driver delays, skew and low bitline level
* ----------------------------------------------------------------------------
.include macro/wires.sp

* ----------------------------------------------------------------------------
* One range: driver, column, cell 0 written
* ----------------------------------------------------------------------------
* Cell 0 is written 0 and then 1 by its own wordline pulse. The other 15 cells hold
* alternating data with their wordlines low.
.subckt wdrv_bench_range UD UW vs=1.8
Vdut vdut 0 {vs}
Vdrv vdrv 0 {vs}
Varr varr 0 {vs}

* drivers
Ed  sd 0 UD 0 {vs}
Ew  sw 0 UW 0 {vs}
XBd sd 0 0 vdrv vdrv d   sky130_fd_sc_hd__buf_2
XBw sw 0 0 vdrv vdrv wwl sky130_fd_sc_hd__buf_2

XW d wbl wblb vdut 0 finro_wdrv

* column
Xwc varr wbl wblb 0 finro_wload_col
Xc0  wbl wblb wwl 0 varr q0  qb0  varr 0 finro_cell
Xc1  wbl wblb 0   0 varr q1  qb1  varr 0 finro_cell
Xc2  wbl wblb 0   0 varr q2  qb2  varr 0 finro_cell
Xc3  wbl wblb 0   0 varr q3  qb3  varr 0 finro_cell
Xc4  wbl wblb 0   0 varr q4  qb4  varr 0 finro_cell
Xc5  wbl wblb 0   0 varr q5  qb5  varr 0 finro_cell
Xc6  wbl wblb 0   0 varr q6  qb6  varr 0 finro_cell
Xc7  wbl wblb 0   0 varr q7  qb7  varr 0 finro_cell
Xc8  wbl wblb 0   0 varr q8  qb8  varr 0 finro_cell
Xc9  wbl wblb 0   0 varr q9  qb9  varr 0 finro_cell
Xc10 wbl wblb 0   0 varr q10 qb10 varr 0 finro_cell
Xc11 wbl wblb 0   0 varr q11 qb11 varr 0 finro_cell
Xc12 wbl wblb 0   0 varr q12 qb12 varr 0 finro_cell
Xc13 wbl wblb 0   0 varr q13 qb13 varr 0 finro_cell
Xc14 wbl wblb 0   0 varr q14 qb14 varr 0 finro_cell
Xc15 wbl wblb 0   0 varr q15 qb15 varr 0 finro_cell

* start states
.ic v(q0)={vs} v(qb0)=0
.ic v(q1)=0 v(qb1)={vs} v(q2)={vs} v(qb2)=0 v(q3)=0 v(qb3)={vs} v(q4)={vs} v(qb4)=0
.ic v(q5)=0 v(qb5)={vs} v(q6)={vs} v(qb6)=0 v(q7)=0 v(qb7)={vs} v(q8)={vs} v(qb8)=0
.ic v(q9)=0 v(qb9)={vs} v(q10)={vs} v(qb10)=0 v(q11)=0 v(qb11)={vs} v(q12)={vs} v(qb12)=0
.ic v(q13)=0 v(qb13)={vs} v(q14)={vs} v(qb14)=0 v(q15)=0 v(qb15)={vs}
.ends wdrv_bench_range

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* D falls at 2 ns, rises at 5 and falls at 8, then WWL0 pulses 10-13 ns and writes
* Q = 0. D rises at 15 ns, and WWL0 pulses 17-20 ns and writes Q = 1.
VUd ud 0 PWL(0n 1 2n 1 2.1n 0 5n 0 5.1n 1 8n 1 8.1n 0 15n 0 15.1n 1)
VUw uw 0 PWL(0n 0 10n 0 10.1n 1 13n 1 13.1n 0 17n 0 17.1n 1 20n 1 20.1n 0)

Xfull ud uw wdrv_bench_range vs={vdd}
Xlv   ud uw wdrv_bench_range vs={vdd_lv}

.save v(xfull.d) v(xfull.wbl) v(xfull.wblb) v(xfull.wwl) v(xfull.q0)
+ v(xlv.d) v(xlv.wbl) v(xlv.wblb) v(xlv.wwl) v(xlv.q0)
.tran 5p 23n

* ----------------------------------------------------------------------------
* Full range
* ----------------------------------------------------------------------------
* D at the driver pin to each bitline, both edges
.meas tran dlf_full trig v(xfull.d) val={vdd/2} fall=1 td=1n targ v(xfull.wbl) val={vdd/2} fall=1 td=1n
.meas tran dlr_full trig v(xfull.d) val={vdd/2} rise=1 td=4n targ v(xfull.wbl) val={vdd/2} rise=1 td=4n
.meas tran dbr_full trig v(xfull.d) val={vdd/2} fall=1 td=1n targ v(xfull.wblb) val={vdd/2} rise=1 td=1n
.meas tran dbf_full trig v(xfull.d) val={vdd/2} rise=1 td=4n targ v(xfull.wblb) val={vdd/2} fall=1 td=4n
.meas tran d_to_wbl_ns_full param='1e9*max(dlf_full, dlr_full)'
.meas tran d_to_wblb_ns_full param='1e9*max(dbr_full, dbf_full)'
.meas tran skew_ps_full param='1e12*max(abs(dlf_full - dbr_full), abs(dlr_full - dbf_full))'
.meas tran delay_count_full param='(dlf_full > 0) + (dlr_full > 0) + (dbr_full > 0) + (dbf_full > 0)'

* write: WWL 50% to Q crossing 50%, writing 0 then 1
.meas tran w0_full trig v(xfull.wwl) val={vdd/2} rise=1 td=9n targ v(xfull.q0) val={vdd/2} fall=1 td=9n
.meas tran w1_full trig v(xfull.wwl) val={vdd/2} rise=1 td=16n targ v(xfull.q0) val={vdd/2} rise=1 td=16n
.meas tran write_ns_full param='1e9*max(w0_full, w1_full)'
.meas tran write_count_full param='(w0_full > 0) + (w1_full > 0)'

* low bitline while it sinks the cell's write current: WBL writing 0, WBLB writing 1
.meas tran wbl0_full max v(xfull.wbl) from=10n to=13.5n
.meas tran wblb1_full max v(xfull.wblb) from=17n to=20.5n
.meas tran wbl_low_mv_full param='1000*max(wbl0_full, wblb1_full)'

* states: Q high before the first write, low after it, high after the second
.meas tran qs_full find v(xfull.q0) at=9.9n
.meas tran qm_full find v(xfull.q0) at=16.9n
.meas tran qe_full find v(xfull.q0) at=22.9n
.meas tran write_checks_ok_full param='(qs_full > 0.9*vdd) + (qm_full < 0.1*vdd) + (qe_full > 0.9*vdd)'

* ----------------------------------------------------------------------------
* Low-voltage range
* ----------------------------------------------------------------------------
* D at the driver pin to each bitline, both edges
.meas tran dlf_lv trig v(xlv.d) val={vdd_lv/2} fall=1 td=1n targ v(xlv.wbl) val={vdd_lv/2} fall=1 td=1n
.meas tran dlr_lv trig v(xlv.d) val={vdd_lv/2} rise=1 td=4n targ v(xlv.wbl) val={vdd_lv/2} rise=1 td=4n
.meas tran dbr_lv trig v(xlv.d) val={vdd_lv/2} fall=1 td=1n targ v(xlv.wblb) val={vdd_lv/2} rise=1 td=1n
.meas tran dbf_lv trig v(xlv.d) val={vdd_lv/2} rise=1 td=4n targ v(xlv.wblb) val={vdd_lv/2} fall=1 td=4n
.meas tran d_to_wbl_ns_lv param='1e9*max(dlf_lv, dlr_lv)'
.meas tran d_to_wblb_ns_lv param='1e9*max(dbr_lv, dbf_lv)'
.meas tran skew_ps_lv param='1e12*max(abs(dlf_lv - dbr_lv), abs(dlr_lv - dbf_lv))'
.meas tran delay_count_lv param='(dlf_lv > 0) + (dlr_lv > 0) + (dbr_lv > 0) + (dbf_lv > 0)'

* write: WWL 50% to Q crossing 50%, writing 0 then 1
.meas tran w0_lv trig v(xlv.wwl) val={vdd_lv/2} rise=1 td=9n targ v(xlv.q0) val={vdd_lv/2} fall=1 td=9n
.meas tran w1_lv trig v(xlv.wwl) val={vdd_lv/2} rise=1 td=16n targ v(xlv.q0) val={vdd_lv/2} rise=1 td=16n
.meas tran write_ns_lv param='1e9*max(w0_lv, w1_lv)'
.meas tran write_count_lv param='(w0_lv > 0) + (w1_lv > 0)'

* low bitline while it sinks the cell's write current: WBL writing 0, WBLB writing 1
.meas tran wbl0_lv max v(xlv.wbl) from=10n to=13.5n
.meas tran wblb1_lv max v(xlv.wblb) from=17n to=20.5n
.meas tran wbl_low_mv_lv param='1000*max(wbl0_lv, wblb1_lv)'

* states: Q high before the first write, low after it, high after the second
.meas tran qs_lv find v(xlv.q0) at=9.9n
.meas tran qm_lv find v(xlv.q0) at=16.9n
.meas tran qe_lv find v(xlv.q0) at=22.9n
.meas tran write_checks_ok_lv param='(qs_lv > 0.9*vdd_lv) + (qm_lv < 0.1*vdd_lv) + (qe_lv > 0.9*vdd_lv)'

.end
