Finro hold bench: read one on RBL against leakage and a write swing
* ----------------------------------------------------------------------------
* hold: read-bitline hold, both supply ranges
* ----------------------------------------------------------------------------
.include macro/wires.sp
.include cells/finro_column.sp
.include cells/finro_dec.sp
.include cells/finro_wdrv.sp

* ----------------------------------------------------------------------------
* Stand-ins for the other 15 columns of the macro
* ----------------------------------------------------------------------------
* Gate loads only, at their largest (channel under the gate at its source), with the
* other 15 columns' drawn segments of each line. This column's own segments and bitlines
* come with its drawn wiring.
.subckt hold_rwl_rest WL VSS
XA VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=15
XW WL VSS finro_wload_rwl_rest
.ends hold_rwl_rest

.subckt hold_preb_rest P VDD VSS
XP VDD P VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=15
XW P VSS finro_wload_preb_rest
.ends hold_preb_rest

* ----------------------------------------------------------------------------
* Supplies and unit stimuli
* ----------------------------------------------------------------------------
Vcolf   vcolf  0 {vdd}
Vdrvf   vdrvf  0 {vdd}
Vcoll   vcoll  0 {vdd_lv}
Vdrvl   vdrvl  0 {vdd_lv}

* clock root rises at 2 ns
Vuclk   uclk   0 pwl(0 0 2n 0 2.1n 1)

* write data pulses high at 6 ns and low at 9 ns
* Each edge lowers one write bitline and raises the other, so a read one dips by the
* difference of the two couplings into RBL. Only the drawn wiring sets that difference (on
* the schematic neither edge moves RBL by 0.1 mV), so both edges are swung inside both windows.
Vudat   udat   0 pwl(0 0 6n 0 6.1n 1 9n 1 9.1n 0)

* ----------------------------------------------------------------------------
* Full range: column at {vdd}, LV = 0
* ----------------------------------------------------------------------------
* PRE_B and the read wordlines, from the logic's gates and the read decoder
Eclkf   sclkf  0 uclk 0 {vdd}
XBclkf  sclkf  0 0 vdrvf vdrvf clkf sky130_fd_sc_hd__buf_2
XGpref  clkf 0 0 0 vdrvf vdrvf prebf sky130_fd_sc_hd__or2_2
XGenf   clkf vdrvf 0 0 vdrvf vdrvf enf sky130_fd_sc_hd__and2_4
XDf 0 0 0 0 enf rwlf0 rwlf1 rwlf2 rwlf3 rwlf4 rwlf5 rwlf6 rwlf7 rwlf8 rwlf9 rwlf10
+ rwlf11 rwlf12 rwlf13 rwlf14 rwlf15 vdrvf 0 finro_decr
XRf     rwlf0  0 hold_rwl_rest
XPf     prebf  vdrvf 0 hold_preb_rest

* write bitlines
Edatf   sdatf  0 udat 0 {vdd}
XBdatf  sdatf  0 0 vdrvf vdrvf datf sky130_fd_sc_hd__buf_2
XWf     datf   wblf wblbf vdrvf 0 finro_wdrv

* column: write wordlines held low
Xf wblf wblbf
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwlf0 rwlf1 rwlf2 rwlf3 rwlf4 rwlf5 rwlf6 rwlf7 rwlf8 rwlf9 rwlf10 rwlf11 rwlf12 rwlf13 rwlf14 rwlf15
+ prebf 0 rblf sof vcolf 0 finro_column

* SO: wire, and the logic's inverter into a transparent RD latch
XSwf    sof    0 finro_wload_pin
XSif    sof    0 0 vdrvf vdrvf sonf sky130_fd_sc_hd__clkinv_1
XSlf    sonf vdrvf vdrvf 0 0 vdrvf vdrvf rdf sky130_fd_sc_hd__dlrtp_1

* RBL forced for the trip point, released for the hold window
VFf     vff    0 pwl(0 0.3 12n 0.3 212n {vdd})
RFf     vff    rblf 0.01

* ----------------------------------------------------------------------------
* Low-voltage range: column at {vdd_lv}, LV = 1
* ----------------------------------------------------------------------------
* PRE_B and the read wordlines, from the logic's gates and the read decoder
Eclkl   sclkl  0 uclk 0 {vdd_lv}
XBclkl  sclkl  0 0 vdrvl vdrvl clkl sky130_fd_sc_hd__buf_2
XGprel  clkl 0 0 0 vdrvl vdrvl prebl sky130_fd_sc_hd__or2_2
XGenl   clkl vdrvl 0 0 vdrvl vdrvl enl sky130_fd_sc_hd__and2_4
XDl 0 0 0 0 enl rwll0 rwll1 rwll2 rwll3 rwll4 rwll5 rwll6 rwll7 rwll8 rwll9 rwll10
+ rwll11 rwll12 rwll13 rwll14 rwll15 vdrvl 0 finro_decr
XRl     rwll0  0 hold_rwl_rest
XPl     prebl  vdrvl 0 hold_preb_rest

* write bitlines
Edatl   sdatl  0 udat 0 {vdd_lv}
XBdatl  sdatl  0 0 vdrvl vdrvl datl sky130_fd_sc_hd__buf_2
XWl     datl   wbll wblbl vdrvl 0 finro_wdrv

* column: write wordlines held low
Xl wbll wblbl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwll0 rwll1 rwll2 rwll3 rwll4 rwll5 rwll6 rwll7 rwll8 rwll9 rwll10 rwll11 rwll12 rwll13 rwll14 rwll15
+ prebl vcoll rbll sol vcoll 0 finro_column

XSwl    sol    0 finro_wload_pin
XSil    sol    0 0 vdrvl vdrvl sonl sky130_fd_sc_hd__clkinv_1
XSll    sonl vdrvl vdrvl 0 0 vdrvl vdrvl rdl sky130_fd_sc_hd__dlrtp_1

VFl     vfl    0 pwl(0 0.3 12n 0.3 212n {vdd_lv})
RFl     vfl    rbll 0.01

* ----------------------------------------------------------------------------
* Set states
* ----------------------------------------------------------------------------
* Row 0 is read and holds a one. Rows 1-15 hold a zero, whose read stack is on below its
* closed access device, so each leaks into RBL.
.ic v(xf.q0)={vdd} v(xf.qb0)=0
.ic v(xf.q1)=0 v(xf.qb1)={vdd} v(xf.q2)=0 v(xf.qb2)={vdd} v(xf.q3)=0 v(xf.qb3)={vdd}
.ic v(xf.q4)=0 v(xf.qb4)={vdd} v(xf.q5)=0 v(xf.qb5)={vdd} v(xf.q6)=0 v(xf.qb6)={vdd}
.ic v(xf.q7)=0 v(xf.qb7)={vdd} v(xf.q8)=0 v(xf.qb8)={vdd} v(xf.q9)=0 v(xf.qb9)={vdd}
.ic v(xf.q10)=0 v(xf.qb10)={vdd} v(xf.q11)=0 v(xf.qb11)={vdd} v(xf.q12)=0 v(xf.qb12)={vdd}
.ic v(xf.q13)=0 v(xf.qb13)={vdd} v(xf.q14)=0 v(xf.qb14)={vdd} v(xf.q15)=0 v(xf.qb15)={vdd}
.ic v(rblf)={vdd} v(sof)=0
.ic v(xl.q0)={vdd_lv} v(xl.qb0)=0
.ic v(xl.q1)=0 v(xl.qb1)={vdd_lv} v(xl.q2)=0 v(xl.qb2)={vdd_lv} v(xl.q3)=0 v(xl.qb3)={vdd_lv}
.ic v(xl.q4)=0 v(xl.qb4)={vdd_lv} v(xl.q5)=0 v(xl.qb5)={vdd_lv} v(xl.q6)=0 v(xl.qb6)={vdd_lv}
.ic v(xl.q7)=0 v(xl.qb7)={vdd_lv} v(xl.q8)=0 v(xl.qb8)={vdd_lv} v(xl.q9)=0 v(xl.qb9)={vdd_lv}
.ic v(xl.q10)=0 v(xl.qb10)={vdd_lv} v(xl.q11)=0 v(xl.qb11)={vdd_lv} v(xl.q12)=0 v(xl.qb12)={vdd_lv}
.ic v(xl.q13)=0 v(xl.qb13)={vdd_lv} v(xl.q14)=0 v(xl.qb14)={vdd_lv} v(xl.q15)=0 v(xl.qb15)={vdd_lv}
.ic v(rbll)={vdd_lv} v(sol)=0

.save v(rblf) v(sof) v(prebf) v(rwlf0) v(wblf) v(vcolf)
.save v(rbll) v(sol) v(prebl) v(rwll0) v(wbll) v(vcoll)
.save v(xf.q0) v(xf.q1) v(xf.q2) v(xf.q3) v(xf.q4) v(xf.q5) v(xf.q6) v(xf.q7)
.save v(xf.q8) v(xf.q9) v(xf.q10) v(xf.q11) v(xf.q12) v(xf.q13) v(xf.q14) v(xf.q15)
.save v(xl.q0) v(xl.q1) v(xl.q2) v(xl.q3) v(xl.q4) v(xl.q5) v(xl.q6) v(xl.q7)
.save v(xl.q8) v(xl.q9) v(xl.q10) v(xl.q11) v(xl.q12) v(xl.q13) v(xl.q14) v(xl.q15)

.control

* trip points
* RBL is forced up from 0.3 V to the supply in 200 ns, and the trip point is RBL where SO
* falls through half its supply. A DC sweep gives the same curve, but under signoff's
* HSPICE compatibility mode ngspice solves every sweep point from scratch with gmin
* stepping, which made this bench ten times slower. SO lags the ramp by about 2.5 mV,
* which raises the trip point and so lowers the hold figures.
tran 0.5n 212n
let half = v(vcolf)[0]/2
meas tran trip_full_v find v(rblf) when v(sof)=$&half fall=1 from=12n
set tripf = "$&trip_full_v"
let half = v(vcoll)[0]/2
meas tran trip_lv_v find v(rbll) when v(sol)=$&half fall=1 from=12n
set tripl = "$&trip_lv_v"

* hold window
* RBL floats on the keeper from PRE_B rising through half its supply, for 10 ns in the
* full range and 25 ns in the low-voltage range. WBLB falls at 6 ns and WBL at 9 ns.
alter rff = 1e15
alter rfl = 1e15
tran 20p 29n
let half = v(vcolf)[0]/2
meas tran prebf_t when v(prebf)=$&half rise=1
let endf = prebf_t + 10n
meas tran rbl_min_full min v(rblf) from=$&prebf_t to=$&endf
meas tran rbl_quiet_full min v(rblf) from=$&prebf_t to=6n
meas tran rbl_wblb_full min v(rblf) from=6n to=9n
meas tran rbl_wbl_full min v(rblf) from=9n to=$&endf
let half = v(vcoll)[0]/2
meas tran prebl_t when v(prebl)=$&half rise=1
let endl = prebl_t + 25n
meas tran rbl_min_lv min v(rbll) from=$&prebl_t to=$&endl
meas tran rbl_quiet_lv min v(rbll) from=$&prebl_t to=6n
meas tran rbl_wblb_lv min v(rbll) from=6n to=9n
meas tran rbl_wbl_lv min v(rbll) from=9n to=$&endl

* cells still in their set state at the end
let last = length(time) - 1
let half = v(vcolf)[0]/2
let stf = (v(xf.q0)[last] gt half)
let stf = stf + (v(xf.q1)[last] lt half) + (v(xf.q2)[last] lt half) + (v(xf.q3)[last] lt half)
let stf = stf + (v(xf.q4)[last] lt half) + (v(xf.q5)[last] lt half) + (v(xf.q6)[last] lt half)
let stf = stf + (v(xf.q7)[last] lt half) + (v(xf.q8)[last] lt half) + (v(xf.q9)[last] lt half)
let stf = stf + (v(xf.q10)[last] lt half) + (v(xf.q11)[last] lt half) + (v(xf.q12)[last] lt half)
let stf = stf + (v(xf.q13)[last] lt half) + (v(xf.q14)[last] lt half) + (v(xf.q15)[last] lt half)
let half = v(vcoll)[0]/2
let stl = (v(xl.q0)[last] gt half)
let stl = stl + (v(xl.q1)[last] lt half) + (v(xl.q2)[last] lt half) + (v(xl.q3)[last] lt half)
let stl = stl + (v(xl.q4)[last] lt half) + (v(xl.q5)[last] lt half) + (v(xl.q6)[last] lt half)
let stl = stl + (v(xl.q7)[last] lt half) + (v(xl.q8)[last] lt half) + (v(xl.q9)[last] lt half)
let stl = stl + (v(xl.q10)[last] lt half) + (v(xl.q11)[last] lt half) + (v(xl.q12)[last] lt half)
let stl = stl + (v(xl.q13)[last] lt half) + (v(xl.q14)[last] lt half) + (v(xl.q15)[last] lt half)

* figures
let fullq = (rbl_quiet_full - $tripf)*1000
let fullb = (rbl_wblb_full - $tripf)*1000
let fullw = (rbl_wbl_full - $tripf)*1000
let full = (rbl_min_full - $tripf)*1000
let lvq = (rbl_quiet_lv - $tripl)*1000
let lvb = (rbl_wblb_lv - $tripl)*1000
let lvw = (rbl_wbl_lv - $tripl)*1000
let lv = (rbl_min_lv - $tripl)*1000
echo "states_full = $&stf"
echo "states_lv = $&stl"
echo "full_quiet_mv = $&fullq"
echo "full_wblb_falls_mv = $&fullb"
echo "full_wbl_falls_mv = $&fullw"
echo "full_mv = $&full"
echo "lv_quiet_mv = $&lvq"
echo "lv_wblb_falls_mv = $&lvb"
echo "lv_wbl_falls_mv = $&lvw"
echo "lv_mv = $&lv"
.endc
.end
