Finro colread bench: read wordline to sense output, one column
* ----------------------------------------------------------------------------
* colread: column read delay, both supply ranges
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
.subckt colread_rwl_rest WL VSS
XA VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=15
XW WL VSS finro_wload_rwl_rest
.ends colread_rwl_rest

.subckt colread_preb_rest P VDD VSS
XP VDD P VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=15
XW P VSS finro_wload_preb_rest
.ends colread_preb_rest

* ----------------------------------------------------------------------------
* Supplies and unit stimulus
* ----------------------------------------------------------------------------
Vcolf   vcolf  0 {vdd}
Vdrvf   vdrvf  0 {vdd}
Vcoll   vcoll  0 {vdd_lv}
Vdrvl   vdrvl  0 {vdd_lv}

* clock root rises at 2 ns
Vuclk   uclk   0 pwl(0 0 2n 0 2.1n 1)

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
XRf     rwlf0  0 colread_rwl_rest
XPf     prebf  vdrvf 0 colread_preb_rest

* write bitlines, data held at zero
XWf     0      wblf wblbf vdrvf 0 finro_wdrv

* column: write wordlines held low
Xf wblf wblbf
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwlf0 rwlf1 rwlf2 rwlf3 rwlf4 rwlf5 rwlf6 rwlf7 rwlf8 rwlf9 rwlf10 rwlf11 rwlf12 rwlf13 rwlf14 rwlf15
+ prebf 0 rblf sof vcolf 0 finro_column

* SO: wire, and the logic's inverter into a transparent RD latch
XSwf    sof    0 finro_wload_pin
XSif    sof    0 0 vdrvf vdrvf sonf sky130_fd_sc_hd__clkinv_1
XSlf    sonf vdrvf vdrvf 0 0 vdrvf vdrvf rdf sky130_fd_sc_hd__dlrtp_1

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
XRl     rwll0  0 colread_rwl_rest
XPl     prebl  vdrvl 0 colread_preb_rest

* write bitlines, data held at zero
XWl     0      wbll wblbl vdrvl 0 finro_wdrv

* column: write wordlines held low
Xl wbll wblbl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwll0 rwll1 rwll2 rwll3 rwll4 rwll5 rwll6 rwll7 rwll8 rwll9 rwll10 rwll11 rwll12 rwll13 rwll14 rwll15
+ prebl vcoll rbll sol vcoll 0 finro_column

XSwl    sol    0 finro_wload_pin
XSil    sol    0 0 vdrvl vdrvl sonl sky130_fd_sc_hd__clkinv_1
XSll    sonl vdrvl vdrvl 0 0 vdrvl vdrvl rdl sky130_fd_sc_hd__dlrtp_1

* ----------------------------------------------------------------------------
* Set states
* ----------------------------------------------------------------------------
* Row 0 is read and holds a zero. Rows 1-15 hold a zero too, the slower case: their closed
* access devices then load RBL against a grounded node rather than a floating one, which
* outweighs the help of their leakage (rows 1-15 holding a one read up to 0.3 ps faster,
* at every corner).
.ic v(xf.q0)=0 v(xf.qb0)={vdd}
.ic v(xf.q1)=0 v(xf.qb1)={vdd} v(xf.q2)=0 v(xf.qb2)={vdd} v(xf.q3)=0 v(xf.qb3)={vdd}
.ic v(xf.q4)=0 v(xf.qb4)={vdd} v(xf.q5)=0 v(xf.qb5)={vdd} v(xf.q6)=0 v(xf.qb6)={vdd}
.ic v(xf.q7)=0 v(xf.qb7)={vdd} v(xf.q8)=0 v(xf.qb8)={vdd} v(xf.q9)=0 v(xf.qb9)={vdd}
.ic v(xf.q10)=0 v(xf.qb10)={vdd} v(xf.q11)=0 v(xf.qb11)={vdd} v(xf.q12)=0 v(xf.qb12)={vdd}
.ic v(xf.q13)=0 v(xf.qb13)={vdd} v(xf.q14)=0 v(xf.qb14)={vdd} v(xf.q15)=0 v(xf.qb15)={vdd}
.ic v(rblf)={vdd} v(sof)=0
.ic v(xl.q0)=0 v(xl.qb0)={vdd_lv}
.ic v(xl.q1)=0 v(xl.qb1)={vdd_lv} v(xl.q2)=0 v(xl.qb2)={vdd_lv} v(xl.q3)=0 v(xl.qb3)={vdd_lv}
.ic v(xl.q4)=0 v(xl.qb4)={vdd_lv} v(xl.q5)=0 v(xl.qb5)={vdd_lv} v(xl.q6)=0 v(xl.qb6)={vdd_lv}
.ic v(xl.q7)=0 v(xl.qb7)={vdd_lv} v(xl.q8)=0 v(xl.qb8)={vdd_lv} v(xl.q9)=0 v(xl.qb9)={vdd_lv}
.ic v(xl.q10)=0 v(xl.qb10)={vdd_lv} v(xl.q11)=0 v(xl.qb11)={vdd_lv} v(xl.q12)=0 v(xl.qb12)={vdd_lv}
.ic v(xl.q13)=0 v(xl.qb13)={vdd_lv} v(xl.q14)=0 v(xl.qb14)={vdd_lv} v(xl.q15)=0 v(xl.qb15)={vdd_lv}
.ic v(rbll)={vdd_lv} v(sol)=0

.save v(enf) v(rwlf0) v(sof) v(vcolf) v(enl) v(rwll0) v(sol) v(vcoll)
.save v(xf.q0) v(xf.q1) v(xf.q2) v(xf.q3) v(xf.q4) v(xf.q5) v(xf.q6) v(xf.q7)
.save v(xf.q8) v(xf.q9) v(xf.q10) v(xf.q11) v(xf.q12) v(xf.q13) v(xf.q14) v(xf.q15)
.save v(xl.q0) v(xl.q1) v(xl.q2) v(xl.q3) v(xl.q4) v(xl.q5) v(xl.q6) v(xl.q7)
.save v(xl.q8) v(xl.q9) v(xl.q10) v(xl.q11) v(xl.q12) v(xl.q13) v(xl.q14) v(xl.q15)

.control
tran 5p 12n

* decoder EN to read wordline, and read delay
let half = v(vcolf)[0]/2
meas tran dec_full_s trig v(enf) val=$&half rise=1 targ v(rwlf0) val=$&half rise=1
meas tran column_full_s trig v(rwlf0) val=$&half rise=1 targ v(sof) val=$&half rise=1
let half = v(vcoll)[0]/2
meas tran dec_lv_s trig v(enl) val=$&half rise=1 targ v(rwll0) val=$&half rise=1
meas tran column_lv_s trig v(rwll0) val=$&half rise=1 targ v(sol) val=$&half rise=1

* reads: SO ends above 90% of its supply
let last = length(time) - 1
let readf = v(sof)[last] gt 0.9*v(vcolf)[0]
let readl = v(sol)[last] gt 0.9*v(vcoll)[0]

* cells still in their set state at the end
let half = v(vcolf)[0]/2
let stf = (v(xf.q0)[last] lt half)
let stf = stf + (v(xf.q1)[last] lt half) + (v(xf.q2)[last] lt half) + (v(xf.q3)[last] lt half)
let stf = stf + (v(xf.q4)[last] lt half) + (v(xf.q5)[last] lt half) + (v(xf.q6)[last] lt half)
let stf = stf + (v(xf.q7)[last] lt half) + (v(xf.q8)[last] lt half) + (v(xf.q9)[last] lt half)
let stf = stf + (v(xf.q10)[last] lt half) + (v(xf.q11)[last] lt half) + (v(xf.q12)[last] lt half)
let stf = stf + (v(xf.q13)[last] lt half) + (v(xf.q14)[last] lt half) + (v(xf.q15)[last] lt half)
let half = v(vcoll)[0]/2
let stl = (v(xl.q0)[last] lt half)
let stl = stl + (v(xl.q1)[last] lt half) + (v(xl.q2)[last] lt half) + (v(xl.q3)[last] lt half)
let stl = stl + (v(xl.q4)[last] lt half) + (v(xl.q5)[last] lt half) + (v(xl.q6)[last] lt half)
let stl = stl + (v(xl.q7)[last] lt half) + (v(xl.q8)[last] lt half) + (v(xl.q9)[last] lt half)
let stl = stl + (v(xl.q10)[last] lt half) + (v(xl.q11)[last] lt half) + (v(xl.q12)[last] lt half)
let stl = stl + (v(xl.q13)[last] lt half) + (v(xl.q14)[last] lt half) + (v(xl.q15)[last] lt half)

* figures
let full = column_full_s*1e9
let lv = column_lv_s*1e9
let decf = dec_full_s*1e9
let decl = dec_lv_s*1e9
echo "reads_full = $&readf"
echo "reads_lv = $&readl"
echo "states_full = $&stf"
echo "states_lv = $&stl"
echo "column_full_ns = $&full"
echo "column_lv_ns = $&lv"
echo "dec_full_ns = $&decf"
echo "dec_lv_ns = $&decl"
.endc
.end
