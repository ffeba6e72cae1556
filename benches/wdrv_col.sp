Finro bench wdrv_col: write driver into the drawn column, one range a run
* ----------------------------------------------------------------------------
* wdrv_col.sp: low write bitline through the drawn column
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Driver under one column, row 15 written
* ----------------------------------------------------------------------------
* Row 15 sits at the column's far end from the driver. It is written 0 and then 1 by its
* own wordline pulse; the other 15 cells hold alternating data with their wordlines low,
* precharge off and the read wordlines low.
.param vs_full = {vdd}
.param vs_lv = {vdd_lv}
.param vs = {wdrv_lv ? vs_lv : vs_full}

Vdut vdut 0 {vs}
Vdrv vdrv 0 {vs}
Varr varr 0 {vs}
Vpre pre_b 0 {vs}

Ed  sd 0 ud 0 {vs}
Ew  sw 0 uw 0 {vs}
XBd sd 0 0 vdrv vdrv d   sky130_fd_sc_hd__buf_2
XBw sw 0 0 vdrv vdrv wwl sky130_fd_sc_hd__buf_2

XW d wbl wblb vdut 0 finro_wdrv
XC wbl wblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_b 0 rbl so varr 0 finro_column

.ic v(xc.q15)={vs} v(xc.qb15)=0
.ic v(xc.q0)=0  v(xc.qb0)={vs}  v(xc.q1)={vs}  v(xc.qb1)=0  v(xc.q2)=0  v(xc.qb2)={vs}
.ic v(xc.q3)={vs} v(xc.qb3)=0  v(xc.q4)=0  v(xc.qb4)={vs}  v(xc.q5)={vs}  v(xc.qb5)=0
.ic v(xc.q6)=0  v(xc.qb6)={vs}  v(xc.q7)={vs}  v(xc.qb7)=0  v(xc.q8)=0  v(xc.qb8)={vs}
.ic v(xc.q9)={vs} v(xc.qb9)=0  v(xc.q10)=0 v(xc.qb10)={vs} v(xc.q11)={vs} v(xc.qb11)=0
.ic v(xc.q12)=0 v(xc.qb12)={vs} v(xc.q13)={vs} v(xc.qb13)=0 v(xc.q14)=0 v(xc.qb14)={vs}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* D falls at 2 ns, then WWL15 pulses 5-8 ns and writes Q = 0. D rises at 10 ns, and
* WWL15 pulses 12-15 ns and writes Q = 1.
Vud ud 0 PWL(0n 1 2n 1 2.1n 0 10n 0 10.1n 1)
Vuw uw 0 PWL(0n 0 5n 0 5.1n 1 8n 1 8.1n 0 12n 0 12.1n 1 15n 1 15.1n 0)

.save v(d) v(wbl) v(wblb) v(wwl) v(xc.q15)
.tran 5p 18n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* low bitline while it sinks the cell's write current: WBL writing 0, WBLB writing 1
.meas tran wbl0 max v(wbl) from=5n to=8.5n
.meas tran wblb1 max v(wblb) from=12n to=15.5n
.meas tran wbl_low_mv param='1000*max(wbl0, wblb1)'

* D at the driver pin to each bitline
.meas tran dlf trig v(d) val={vs/2} fall=1 targ v(wbl) val={vs/2} fall=1
.meas tran dbf trig v(d) val={vs/2} rise=1 targ v(wblb) val={vs/2} fall=1
.meas tran d_to_bl_ns param='1e9*max(dlf, dbf)'

* states: Q high before the first write, low after it, high after the second
.meas tran qs find v(xc.q15) at=4.9n
.meas tran qm find v(xc.q15) at=11.9n
.meas tran qe find v(xc.q15) at=17.9n
.meas tran write_checks_ok param='(qs > 0.9*vs) + (qm < 0.1*vs) + (qe > 0.9*vs)'
.meas tran write_checks param='3'

.end
