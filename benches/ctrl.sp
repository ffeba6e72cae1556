Finro bench ctrl: the mapped control logic on transistors, both ranges
* ----------------------------------------------------------------------------
* ctrl.sp: control logic timing, order and function
* ----------------------------------------------------------------------------
.param per_hv = 10n
.param per_lv = 25n

.include build/finro_ctrl.sp

* ----------------------------------------------------------------------------
* One range: logic, drivers, loads and stimulus
* ----------------------------------------------------------------------------
.subckt ctrl_harness vs=1.8 per=10n
Vdut vd 0 {vs}
Vdrv vdrv 0 {vs}
.param t0 = {0.15*per}
.param tr = 100p

* Cycles k = 0..4: CLK rises at (k+0.5)*per and falls at (k+1)*per, and the inputs
* move at k*per + 0.15*per, in the low phase.
*   k   RST_N  WE WA    RE RA    WD even/odd  SO even/odd (high phase)
*   0   0      0  0000  0  0000  0 0          0 0
*   1   1      1  0101  0  1111  1 0          0 0
*   2   1      0  1010  1  0011  0 1          1 0   -> RD even 0, odd 1
*   3   1      1  1100  1  0110  1 1          0 1   -> RD even 1, odd 0
*   4   1      0  0011  0  1001  0 0          0 0   -> RD held
* SO moves 0.15*per after the CLK rise and returns low 0.08*per after the CLK fall,
* after PRE_B has fallen, as the sense output would.

* clock and reset
Vclk clk_s 0 pulse(0 {vs} {0.5*per} {tr} {tr} {0.5*per-tr} {per})
Vrst rst_s 0 pwl(0 0 {1.2*per} 0 {1.2*per+tr} {vs})
* write port
Vwe we_s 0 pwl(0 0 {1*per+t0} 0 {1*per+t0+tr} {vs} {2*per+t0} {vs} {2*per+t0+tr} 0
+ {3*per+t0} 0 {3*per+t0+tr} {vs} {4*per+t0} {vs} {4*per+t0+tr} 0)
Vwa0 wa0_s 0 pwl(0 0 {1*per+t0} 0 {1*per+t0+tr} {vs} {2*per+t0} {vs} {2*per+t0+tr} 0
+ {4*per+t0} 0 {4*per+t0+tr} {vs})
Vwa1 wa1_s 0 pwl(0 0 {2*per+t0} 0 {2*per+t0+tr} {vs} {3*per+t0} {vs} {3*per+t0+tr} 0
+ {4*per+t0} 0 {4*per+t0+tr} {vs})
Vwa2 wa2_s 0 pwl(0 0 {1*per+t0} 0 {1*per+t0+tr} {vs} {2*per+t0} {vs} {2*per+t0+tr} 0
+ {3*per+t0} 0 {3*per+t0+tr} {vs} {4*per+t0} {vs} {4*per+t0+tr} 0)
Vwa3 wa3_s 0 pwl(0 0 {2*per+t0} 0 {2*per+t0+tr} {vs} {4*per+t0} {vs} {4*per+t0+tr} 0)
* write data
Vwda wda_s 0 pwl(0 0 {1*per+t0} 0 {1*per+t0+tr} {vs} {2*per+t0} {vs} {2*per+t0+tr} 0
+ {3*per+t0} 0 {3*per+t0+tr} {vs} {4*per+t0} {vs} {4*per+t0+tr} 0)
Vwdb wdb_s 0 pwl(0 0 {2*per+t0} 0 {2*per+t0+tr} {vs} {4*per+t0} {vs} {4*per+t0+tr} 0)
* read port
Vre re_s 0 pwl(0 0 {2*per+t0} 0 {2*per+t0+tr} {vs} {4*per+t0} {vs} {4*per+t0+tr} 0)
Vra0 ra0_s 0 pwl(0 0 {1*per+t0} 0 {1*per+t0+tr} {vs} {3*per+t0} {vs} {3*per+t0+tr} 0
+ {4*per+t0} 0 {4*per+t0+tr} {vs})
Vra1 ra1_s 0 pwl(0 0 {1*per+t0} 0 {1*per+t0+tr} {vs} {4*per+t0} {vs} {4*per+t0+tr} 0)
Vra2 ra2_s 0 pwl(0 0 {1*per+t0} 0 {1*per+t0+tr} {vs} {2*per+t0} {vs} {2*per+t0+tr} 0
+ {3*per+t0} 0 {3*per+t0+tr} {vs} {4*per+t0} {vs} {4*per+t0+tr} 0)
Vra3 ra3_s 0 pwl(0 0 {1*per+t0} 0 {1*per+t0+tr} {vs} {2*per+t0} {vs} {2*per+t0+tr} 0
+ {4*per+t0} 0 {4*per+t0+tr} {vs})
* sense outputs
Vsoa soa_s 0 pwl(0 0 {2.65*per} 0 {2.65*per+tr} {vs} {3.08*per} {vs} {3.08*per+tr} 0)
Vsob sob_s 0 pwl(0 0 {3.65*per} 0 {3.65*per+tr} {vs} {4.08*per} {vs} {4.08*per+tr} 0)

* drivers
* WD and SO are driven in two groups of 8 bits, one buf_2 and about 16 fF each.
Xbclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xbrst rst_s 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
Xbwe we_s 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
Xbwa0 wa0_s 0 0 vdrv vdrv wa0 sky130_fd_sc_hd__buf_2
Xbwa1 wa1_s 0 0 vdrv vdrv wa1 sky130_fd_sc_hd__buf_2
Xbwa2 wa2_s 0 0 vdrv vdrv wa2 sky130_fd_sc_hd__buf_2
Xbwa3 wa3_s 0 0 vdrv vdrv wa3 sky130_fd_sc_hd__buf_2
Xbre re_s 0 0 vdrv vdrv re sky130_fd_sc_hd__buf_2
Xbra0 ra0_s 0 0 vdrv vdrv ra0 sky130_fd_sc_hd__buf_2
Xbra1 ra1_s 0 0 vdrv vdrv ra1 sky130_fd_sc_hd__buf_2
Xbra2 ra2_s 0 0 vdrv vdrv ra2 sky130_fd_sc_hd__buf_2
Xbra3 ra3_s 0 0 vdrv vdrv ra3 sky130_fd_sc_hd__buf_2
Xbwda wda_s 0 0 vdrv vdrv wda sky130_fd_sc_hd__buf_2
Xbwdb wdb_s 0 0 vdrv vdrv wdb sky130_fd_sc_hd__buf_2
Xbsoa soa_s 0 0 vdrv vdrv soa sky130_fd_sc_hd__buf_2
Xbsob sob_s 0 0 vdrv vdrv sob sky130_fd_sc_hd__buf_2
* pin wires
Cclk clk 0 5f
Crst rst_n 0 5f

Xdut clk rst_n we wa0 wa1 wa2 wa3
+ wda wdb wda wdb wda wdb wda wdb wda wdb wda wdb wda wdb wda wdb
+ re ra0 ra1 ra2 ra3
+ soa sob soa sob soa sob soa sob soa sob soa sob soa sob soa sob
+ wa_l0 wa_l1 wa_l2 wa_l3 we_l ra_l0 ra_l1 ra_l2 ra_l3 re_l
+ wd_q0 wd_q1 wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15
+ wen ren pre_b
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ vd 0 finro_ctrl
.include benches/loads/ctrl.sp

* loads: decoder address inputs
Cwal0 wa_l0 0 5f
Cwal1 wa_l1 0 5f
Cwal2 wa_l2 0 5f
Cwal3 wa_l3 0 5f
Cwel we_l 0 5f
Cral0 ra_l0 0 5f
Cral1 ra_l1 0 5f
Cral2 ra_l2 0 5f
Cral3 ra_l3 0 5f
Crel re_l 0 5f
* decoder EN inputs
Cwen wen 0 10f
Cren ren 0 10f
* PRE_B: 16 precharge gates (30 fF) and the columns' drawn PRE_B (17 fF)
Cpre pre_b 0 47f
* write-driver inputs
Cwq0 wd_q0 0 5f
Cwq1 wd_q1 0 5f
Cwq2 wd_q2 0 5f
Cwq3 wd_q3 0 5f
Cwq4 wd_q4 0 5f
Cwq5 wd_q5 0 5f
Cwq6 wd_q6 0 5f
Cwq7 wd_q7 0 5f
Cwq8 wd_q8 0 5f
Cwq9 wd_q9 0 5f
Cwq10 wd_q10 0 5f
Cwq11 wd_q11 0 5f
Cwq12 wd_q12 0 5f
Cwq13 wd_q13 0 5f
Cwq14 wd_q14 0 5f
Cwq15 wd_q15 0 5f
* RD pins: a kit inverter and 10 fF of wire each
Xl0 rd0 0 0 vdrv vdrv rdl0 sky130_fd_sc_hd__inv_1
Xl1 rd1 0 0 vdrv vdrv rdl1 sky130_fd_sc_hd__inv_1
Xl2 rd2 0 0 vdrv vdrv rdl2 sky130_fd_sc_hd__inv_1
Xl3 rd3 0 0 vdrv vdrv rdl3 sky130_fd_sc_hd__inv_1
Xl4 rd4 0 0 vdrv vdrv rdl4 sky130_fd_sc_hd__inv_1
Xl5 rd5 0 0 vdrv vdrv rdl5 sky130_fd_sc_hd__inv_1
Xl6 rd6 0 0 vdrv vdrv rdl6 sky130_fd_sc_hd__inv_1
Xl7 rd7 0 0 vdrv vdrv rdl7 sky130_fd_sc_hd__inv_1
Xl8 rd8 0 0 vdrv vdrv rdl8 sky130_fd_sc_hd__inv_1
Xl9 rd9 0 0 vdrv vdrv rdl9 sky130_fd_sc_hd__inv_1
Xl10 rd10 0 0 vdrv vdrv rdl10 sky130_fd_sc_hd__inv_1
Xl11 rd11 0 0 vdrv vdrv rdl11 sky130_fd_sc_hd__inv_1
Xl12 rd12 0 0 vdrv vdrv rdl12 sky130_fd_sc_hd__inv_1
Xl13 rd13 0 0 vdrv vdrv rdl13 sky130_fd_sc_hd__inv_1
Xl14 rd14 0 0 vdrv vdrv rdl14 sky130_fd_sc_hd__inv_1
Xl15 rd15 0 0 vdrv vdrv rdl15 sky130_fd_sc_hd__inv_1
Crd0 rd0 0 10f
Crd1 rd1 0 10f
Crd2 rd2 0 10f
Crd3 rd3 0 10f
Crd4 rd4 0 10f
Crd5 rd5 0 10f
Crd6 rd6 0 10f
Crd7 rd7 0 10f
Crd8 rd8 0 10f
Crd9 rd9 0 10f
Crd10 rd10 0 10f
Crd11 rd11 0 10f
Crd12 rd12 0 10f
Crd13 rd13 0 10f
Crd14 rd14 0 10f
Crd15 rd15 0 10f

* observers: bits high among RD and WD_Q, and WA_L and RA_L as numbers
Brde rde 0 v = (v(rd0)>{vs/2}) + (v(rd2)>{vs/2}) + (v(rd4)>{vs/2}) + (v(rd6)>{vs/2})
+ + (v(rd8)>{vs/2}) + (v(rd10)>{vs/2}) + (v(rd12)>{vs/2}) + (v(rd14)>{vs/2})
Brdo rdo 0 v = (v(rd1)>{vs/2}) + (v(rd3)>{vs/2}) + (v(rd5)>{vs/2}) + (v(rd7)>{vs/2})
+ + (v(rd9)>{vs/2}) + (v(rd11)>{vs/2}) + (v(rd13)>{vs/2}) + (v(rd15)>{vs/2})
Bwqe wqe 0 v = (v(wd_q0)>{vs/2}) + (v(wd_q2)>{vs/2}) + (v(wd_q4)>{vs/2}) + (v(wd_q6)>{vs/2})
+ + (v(wd_q8)>{vs/2}) + (v(wd_q10)>{vs/2}) + (v(wd_q12)>{vs/2}) + (v(wd_q14)>{vs/2})
Bwqo wqo 0 v = (v(wd_q1)>{vs/2}) + (v(wd_q3)>{vs/2}) + (v(wd_q5)>{vs/2}) + (v(wd_q7)>{vs/2})
+ + (v(wd_q9)>{vs/2}) + (v(wd_q11)>{vs/2}) + (v(wd_q13)>{vs/2}) + (v(wd_q15)>{vs/2})
Bwal wal 0 v = (v(wa_l0)>{vs/2}) + 2*(v(wa_l1)>{vs/2}) + 4*(v(wa_l2)>{vs/2}) + 8*(v(wa_l3)>{vs/2})
Bral ral 0 v = (v(ra_l0)>{vs/2}) + 2*(v(ra_l1)>{vs/2}) + 4*(v(ra_l2)>{vs/2}) + 8*(v(ra_l3)>{vs/2})
Bwenl wenl 0 v = v(wen)>{vs/2}
Brenl renl 0 v = v(ren)>{vs/2}
.ends ctrl_harness

Xhv ctrl_harness vs={vdd} per={per_hv}
Xlv ctrl_harness vs={vdd_lv} per={per_lv}

* Largest step 20 ps: left unset it took the 10 ps print step, which forced 13,000 time
* points, and 20 ps moves no figure by more than 1% against it (0.3% at tt, 0.8% at ff).
.tran 10p {5.2*per_lv} 0 20p
.save v(xhv.clk) v(xhv.wen) v(xhv.ren) v(xhv.pre_b) v(xhv.xdut.rdg) v(xhv.xdut.lg_n)
+ v(xhv.wd_q0) v(xhv.soa) v(xhv.sob) v(xhv.rst_n)
+ v(xhv.rde) v(xhv.rdo) v(xhv.wqe) v(xhv.wqo) v(xhv.wal) v(xhv.ral)
+ v(xhv.rd0) v(xhv.rd1) v(xhv.rd2) v(xhv.rd3) v(xhv.rd4) v(xhv.rd5) v(xhv.rd6) v(xhv.rd7)
+ v(xhv.rd8) v(xhv.rd9) v(xhv.rd10) v(xhv.rd11) v(xhv.rd12) v(xhv.rd13) v(xhv.rd14) v(xhv.rd15)
+ v(xlv.clk) v(xlv.wen) v(xlv.ren) v(xlv.pre_b) v(xlv.xdut.rdg) v(xlv.xdut.lg_n)
+ v(xlv.wd_q0) v(xlv.soa) v(xlv.sob) v(xlv.rst_n)
+ v(xlv.rde) v(xlv.rdo) v(xlv.wqe) v(xlv.wqo) v(xlv.wal) v(xlv.ral)
+ v(xlv.rd0) v(xlv.rd1) v(xlv.rd2) v(xlv.rd3) v(xlv.rd4) v(xlv.rd5) v(xlv.rd6) v(xlv.rd7)
+ v(xlv.rd8) v(xlv.rd9) v(xlv.rd10) v(xlv.rd11) v(xlv.rd12) v(xlv.rd13) v(xlv.rd14) v(xlv.rd15)

* ----------------------------------------------------------------------------
* Full range: {vdd}, 10 ns
* ----------------------------------------------------------------------------
.meas tran t_wen trig v(xhv.clk) val={vdd/2} rise=2 targ v(xhv.wen) val={vdd/2} rise=1
.meas tran t_ren trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.ren) val={vdd/2} rise=1
.meas tran t_ren3 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.ren) val={vdd/2} rise=2
.meas tran t_preb trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.pre_b) val={vdd/2} rise=3
.meas tran t_wdq trig v(xhv.wda) val={vdd/2} rise=2 targ v(xhv.wd_q0) val={vdd/2} rise=2
.meas tran t_rp2 trig v(xhv.xdut.rdg) val={vdd/2} fall=1 targ v(xhv.pre_b) val={vdd/2} fall=3
.meas tran t_rp3 trig v(xhv.xdut.rdg) val={vdd/2} fall=2 targ v(xhv.pre_b) val={vdd/2} fall=4
.meas tran t_np2 trig v(xhv.ren) val={vdd/2} fall=1 targ v(xhv.pre_b) val={vdd/2} fall=3
.meas tran t_np3 trig v(xhv.ren) val={vdd/2} fall=2 targ v(xhv.pre_b) val={vdd/2} fall=4
.meas tran t_lo1 trig v(xhv.wen) val={vdd/2} fall=1 targ v(xhv.xdut.lg_n) val={vdd/2} fall=2
.meas tran t_lo2 trig v(xhv.ren) val={vdd/2} fall=1 targ v(xhv.xdut.lg_n) val={vdd/2} fall=3
.meas tran t_lo3 trig v(xhv.ren) val={vdd/2} fall=2 targ v(xhv.xdut.lg_n) val={vdd/2} fall=4
.meas tran t_sr0 trig v(xhv.soa) val={vdd/2} rise=1 targ v(xhv.rd0) val={vdd/2} fall=1
.meas tran t_sr1 trig v(xhv.sob) val={vdd/2} rise=1 targ v(xhv.rd1) val={vdd/2} fall=1
* output hold: each RD bit's first change after the read cycles' CLK rises
.meas tran t_h2_0 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd0) val={vdd/2} rise=1
.meas tran t_h2_1 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd1) val={vdd/2} rise=1
.meas tran t_h2_2 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd2) val={vdd/2} rise=1
.meas tran t_h2_3 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd3) val={vdd/2} rise=1
.meas tran t_h2_4 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd4) val={vdd/2} rise=1
.meas tran t_h2_5 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd5) val={vdd/2} rise=1
.meas tran t_h2_6 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd6) val={vdd/2} rise=1
.meas tran t_h2_7 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd7) val={vdd/2} rise=1
.meas tran t_h2_8 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd8) val={vdd/2} rise=1
.meas tran t_h2_9 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd9) val={vdd/2} rise=1
.meas tran t_h2_10 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd10) val={vdd/2} rise=1
.meas tran t_h2_11 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd11) val={vdd/2} rise=1
.meas tran t_h2_12 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd12) val={vdd/2} rise=1
.meas tran t_h2_13 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd13) val={vdd/2} rise=1
.meas tran t_h2_14 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd14) val={vdd/2} rise=1
.meas tran t_h2_15 trig v(xhv.clk) val={vdd/2} rise=3 targ v(xhv.rd15) val={vdd/2} rise=1
.meas tran t_h3_0 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd0) val={vdd/2} rise=2
.meas tran t_h3_1 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd1) val={vdd/2} fall=1
.meas tran t_h3_2 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd2) val={vdd/2} rise=2
.meas tran t_h3_3 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd3) val={vdd/2} fall=1
.meas tran t_h3_4 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd4) val={vdd/2} rise=2
.meas tran t_h3_5 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd5) val={vdd/2} fall=1
.meas tran t_h3_6 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd6) val={vdd/2} rise=2
.meas tran t_h3_7 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd7) val={vdd/2} fall=1
.meas tran t_h3_8 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd8) val={vdd/2} rise=2
.meas tran t_h3_9 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd9) val={vdd/2} fall=1
.meas tran t_h3_10 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd10) val={vdd/2} rise=2
.meas tran t_h3_11 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd11) val={vdd/2} fall=1
.meas tran t_h3_12 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd12) val={vdd/2} rise=2
.meas tran t_h3_13 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd13) val={vdd/2} fall=1
.meas tran t_h3_14 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd14) val={vdd/2} rise=2
.meas tran t_h3_15 trig v(xhv.clk) val={vdd/2} rise=4 targ v(xhv.rd15) val={vdd/2} fall=1
.meas tran t_hm0 param='min(min(t_h2_0,t_h2_1),min(t_h2_2,t_h2_3))'
.meas tran t_hm1 param='min(min(t_h2_4,t_h2_5),min(t_h2_6,t_h2_7))'
.meas tran t_hm2 param='min(min(t_h2_8,t_h2_9),min(t_h2_10,t_h2_11))'
.meas tran t_hm3 param='min(min(t_h2_12,t_h2_13),min(t_h2_14,t_h2_15))'
.meas tran t_hm4 param='min(min(t_h3_0,t_h3_1),min(t_h3_2,t_h3_3))'
.meas tran t_hm5 param='min(min(t_h3_4,t_h3_5),min(t_h3_6,t_h3_7))'
.meas tran t_hm6 param='min(min(t_h3_8,t_h3_9),min(t_h3_10,t_h3_11))'
.meas tran t_hm7 param='min(min(t_h3_12,t_h3_13),min(t_h3_14,t_h3_15))'
.meas tran t_hq0 param='min(min(t_hm0,t_hm1),min(t_hm2,t_hm3))'
.meas tran t_hq1 param='min(min(t_hm4,t_hm5),min(t_hm6,t_hm7))'
.meas tran rd_hold_ns param='min(t_hq0,t_hq1)*1e9'
.meas tran rd_hold_checked param='(t_h2_0>0)+(t_h2_1>0)+(t_h2_2>0)+(t_h2_3>0)+(t_h2_4>0)+(t_h2_5>0)+(t_h2_6>0)+(t_h2_7>0)
+ +(t_h2_8>0)+(t_h2_9>0)+(t_h2_10>0)+(t_h2_11>0)+(t_h2_12>0)+(t_h2_13>0)+(t_h2_14>0)+(t_h2_15>0)
+ +(t_h3_0>0)+(t_h3_1>0)+(t_h3_2>0)+(t_h3_3>0)+(t_h3_4>0)+(t_h3_5>0)+(t_h3_6>0)+(t_h3_7>0)
+ +(t_h3_8>0)+(t_h3_9>0)+(t_h3_10>0)+(t_h3_11>0)+(t_h3_12>0)+(t_h3_13>0)+(t_h3_14>0)+(t_h3_15>0)'
* function: reset (k = 0), each high phase, each cycle end
.meas tran c_r0w find v(xhv.wenl) at={0.9*per_hv}
.meas tran c_r0r find v(xhv.renl) at={0.9*per_hv}
.meas tran c_r0a find v(xhv.rde) at={0.9*per_hv}
.meas tran c_r0b find v(xhv.rdo) at={0.9*per_hv}
.meas tran c_r0c find v(xhv.wqe) at={0.9*per_hv}
.meas tran c_r0d find v(xhv.wqo) at={0.9*per_hv}
.meas tran c_r0e find v(xhv.wal) at={0.9*per_hv}
.meas tran c_r0f find v(xhv.ral) at={0.9*per_hv}
.meas tran c_h1w find v(xhv.wenl) at={1.9*per_hv}
.meas tran c_h1r find v(xhv.renl) at={1.9*per_hv}
.meas tran c_h1a find v(xhv.wal) at={1.9*per_hv}
.meas tran c_h1b find v(xhv.ral) at={1.9*per_hv}
.meas tran c_h1c find v(xhv.wqe) at={1.9*per_hv}
.meas tran c_h1d find v(xhv.wqo) at={1.9*per_hv}
.meas tran c_h2w find v(xhv.wenl) at={2.9*per_hv}
.meas tran c_h2r find v(xhv.renl) at={2.9*per_hv}
.meas tran c_h2a find v(xhv.wal) at={2.9*per_hv}
.meas tran c_h2b find v(xhv.ral) at={2.9*per_hv}
.meas tran c_h2c find v(xhv.wqe) at={2.9*per_hv}
.meas tran c_h2d find v(xhv.wqo) at={2.9*per_hv}
.meas tran c_h3w find v(xhv.wenl) at={3.9*per_hv}
.meas tran c_h3r find v(xhv.renl) at={3.9*per_hv}
.meas tran c_h3a find v(xhv.wal) at={3.9*per_hv}
.meas tran c_h3b find v(xhv.ral) at={3.9*per_hv}
.meas tran c_h3c find v(xhv.wqe) at={3.9*per_hv}
.meas tran c_h3d find v(xhv.wqo) at={3.9*per_hv}
.meas tran c_h4w find v(xhv.wenl) at={4.9*per_hv}
.meas tran c_h4r find v(xhv.renl) at={4.9*per_hv}
.meas tran c_h4a find v(xhv.wal) at={4.9*per_hv}
.meas tran c_h4b find v(xhv.ral) at={4.9*per_hv}
.meas tran c_h4c find v(xhv.wqe) at={4.9*per_hv}
.meas tran c_h4d find v(xhv.wqo) at={4.9*per_hv}
.meas tran c_d1e find v(xhv.rde) at={2.45*per_hv}
.meas tran c_d1o find v(xhv.rdo) at={2.45*per_hv}
.meas tran c_d2e find v(xhv.rde) at={3.45*per_hv}
.meas tran c_d2o find v(xhv.rdo) at={3.45*per_hv}
.meas tran c_d3e find v(xhv.rde) at={4.45*per_hv}
.meas tran c_d3o find v(xhv.rdo) at={4.45*per_hv}
.meas tran c_d4e find v(xhv.rde) at={5.15*per_hv}
.meas tran c_d4o find v(xhv.rdo) at={5.15*per_hv}
.meas tran clk_to_wen_ns param='t_wen*1e9'
.meas tran clk_to_ren_ns param='t_ren*1e9'
.meas tran clk_rise_to_ren_rise_ps param='min(t_ren, t_ren3)*1e12'
.meas tran clk_to_pre_b_rise_ns param='t_preb*1e9'
.meas tran wd_to_wd_q_ns param='t_wdq*1e9'
.meas tran rdg_fall_to_pre_b_fall_ps param='min(t_rp2,t_rp3)*1e12'
.meas tran ren_fall_to_pre_b_fall_ps param='min(t_np2,t_np3)*1e12'
.meas tran en_fall_to_latch_open_ps param='min(min(t_lo1,t_lo2),t_lo3)*1e12'
.meas tran so_to_rd_ns param='max(t_sr0,t_sr1)*1e9'
.meas tran c_f0 param='(abs(c_r0w-0)>0.5)+(abs(c_r0r-0)>0.5)+(abs(c_r0a-0)>0.5)+(abs(c_r0b-0)>0.5)+(abs(c_r0c-0)>0.5)+(abs(c_r0d-0)>0.5)+(abs(c_r0e-0)>0.5)+(abs(c_r0f-0)>0.5)'
.meas tran c_f1 param='(abs(c_h1w-1)>0.5)+(abs(c_h1r-0)>0.5)+(abs(c_h1a-5)>0.5)+(abs(c_h1b-15)>0.5)+(abs(c_h1c-8)>0.5)+(abs(c_h1d-0)>0.5)+(abs(c_h2w-0)>0.5)+(abs(c_h2r-1)>0.5)'
.meas tran c_f2 param='(abs(c_h2a-10)>0.5)+(abs(c_h2b-3)>0.5)+(abs(c_h2c-0)>0.5)+(abs(c_h2d-8)>0.5)+(abs(c_h3w-1)>0.5)+(abs(c_h3r-1)>0.5)+(abs(c_h3a-12)>0.5)+(abs(c_h3b-6)>0.5)'
.meas tran c_f3 param='(abs(c_h3c-8)>0.5)+(abs(c_h3d-8)>0.5)+(abs(c_h4w-0)>0.5)+(abs(c_h4r-0)>0.5)+(abs(c_h4a-3)>0.5)+(abs(c_h4b-9)>0.5)+(abs(c_h4c-0)>0.5)+(abs(c_h4d-0)>0.5)'
.meas tran c_f4 param='(abs(c_d1e-0)>0.5)+(abs(c_d1o-0)>0.5)+(abs(c_d2e-0)>0.5)+(abs(c_d2o-8)>0.5)+(abs(c_d3e-8)>0.5)+(abs(c_d3o-0)>0.5)+(abs(c_d4e-8)>0.5)+(abs(c_d4o-0)>0.5)'
.meas tran ctrl_failures param='c_f0+c_f1+c_f2+c_f3+c_f4'
.meas tran ctrl_checks param='40'
.meas tran edges_measured param='(t_wen>0)+(t_ren>0)+(t_ren3>0)+(t_preb>0)+(t_wdq>0)+(t_rp2>0)+(t_rp3>0)+(t_np2>0)+(t_np3>0)+(t_lo1>0)+(t_lo2>0)+(t_lo3>0)+(t_sr0>0)+(t_sr1>0)'

* ----------------------------------------------------------------------------
* Low-voltage range: {vdd_lv}, 25 ns
* ----------------------------------------------------------------------------
.meas tran tl_wen trig v(xlv.clk) val={vdd_lv/2} rise=2 targ v(xlv.wen) val={vdd_lv/2} rise=1
.meas tran tl_ren trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.ren) val={vdd_lv/2} rise=1
.meas tran tl_ren3 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.ren) val={vdd_lv/2} rise=2
.meas tran tl_preb trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.pre_b) val={vdd_lv/2} rise=3
.meas tran tl_wdq trig v(xlv.wda) val={vdd_lv/2} rise=2 targ v(xlv.wd_q0) val={vdd_lv/2} rise=2
.meas tran tl_rp2 trig v(xlv.xdut.rdg) val={vdd_lv/2} fall=1 targ v(xlv.pre_b) val={vdd_lv/2} fall=3
.meas tran tl_rp3 trig v(xlv.xdut.rdg) val={vdd_lv/2} fall=2 targ v(xlv.pre_b) val={vdd_lv/2} fall=4
.meas tran tl_np2 trig v(xlv.ren) val={vdd_lv/2} fall=1 targ v(xlv.pre_b) val={vdd_lv/2} fall=3
.meas tran tl_np3 trig v(xlv.ren) val={vdd_lv/2} fall=2 targ v(xlv.pre_b) val={vdd_lv/2} fall=4
.meas tran tl_lo1 trig v(xlv.wen) val={vdd_lv/2} fall=1 targ v(xlv.xdut.lg_n) val={vdd_lv/2} fall=2
.meas tran tl_lo2 trig v(xlv.ren) val={vdd_lv/2} fall=1 targ v(xlv.xdut.lg_n) val={vdd_lv/2} fall=3
.meas tran tl_lo3 trig v(xlv.ren) val={vdd_lv/2} fall=2 targ v(xlv.xdut.lg_n) val={vdd_lv/2} fall=4
.meas tran tl_sr0 trig v(xlv.soa) val={vdd_lv/2} rise=1 targ v(xlv.rd0) val={vdd_lv/2} fall=1
.meas tran tl_sr1 trig v(xlv.sob) val={vdd_lv/2} rise=1 targ v(xlv.rd1) val={vdd_lv/2} fall=1
* output hold: each RD bit's first change after the read cycles' CLK rises
.meas tran tl_h2_0 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd0) val={vdd_lv/2} rise=1
.meas tran tl_h2_1 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd1) val={vdd_lv/2} rise=1
.meas tran tl_h2_2 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd2) val={vdd_lv/2} rise=1
.meas tran tl_h2_3 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd3) val={vdd_lv/2} rise=1
.meas tran tl_h2_4 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd4) val={vdd_lv/2} rise=1
.meas tran tl_h2_5 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd5) val={vdd_lv/2} rise=1
.meas tran tl_h2_6 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd6) val={vdd_lv/2} rise=1
.meas tran tl_h2_7 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd7) val={vdd_lv/2} rise=1
.meas tran tl_h2_8 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd8) val={vdd_lv/2} rise=1
.meas tran tl_h2_9 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd9) val={vdd_lv/2} rise=1
.meas tran tl_h2_10 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd10) val={vdd_lv/2} rise=1
.meas tran tl_h2_11 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd11) val={vdd_lv/2} rise=1
.meas tran tl_h2_12 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd12) val={vdd_lv/2} rise=1
.meas tran tl_h2_13 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd13) val={vdd_lv/2} rise=1
.meas tran tl_h2_14 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd14) val={vdd_lv/2} rise=1
.meas tran tl_h2_15 trig v(xlv.clk) val={vdd_lv/2} rise=3 targ v(xlv.rd15) val={vdd_lv/2} rise=1
.meas tran tl_h3_0 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd0) val={vdd_lv/2} rise=2
.meas tran tl_h3_1 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd1) val={vdd_lv/2} fall=1
.meas tran tl_h3_2 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd2) val={vdd_lv/2} rise=2
.meas tran tl_h3_3 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd3) val={vdd_lv/2} fall=1
.meas tran tl_h3_4 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd4) val={vdd_lv/2} rise=2
.meas tran tl_h3_5 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd5) val={vdd_lv/2} fall=1
.meas tran tl_h3_6 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd6) val={vdd_lv/2} rise=2
.meas tran tl_h3_7 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd7) val={vdd_lv/2} fall=1
.meas tran tl_h3_8 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd8) val={vdd_lv/2} rise=2
.meas tran tl_h3_9 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd9) val={vdd_lv/2} fall=1
.meas tran tl_h3_10 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd10) val={vdd_lv/2} rise=2
.meas tran tl_h3_11 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd11) val={vdd_lv/2} fall=1
.meas tran tl_h3_12 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd12) val={vdd_lv/2} rise=2
.meas tran tl_h3_13 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd13) val={vdd_lv/2} fall=1
.meas tran tl_h3_14 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd14) val={vdd_lv/2} rise=2
.meas tran tl_h3_15 trig v(xlv.clk) val={vdd_lv/2} rise=4 targ v(xlv.rd15) val={vdd_lv/2} fall=1
.meas tran tl_hm0 param='min(min(tl_h2_0,tl_h2_1),min(tl_h2_2,tl_h2_3))'
.meas tran tl_hm1 param='min(min(tl_h2_4,tl_h2_5),min(tl_h2_6,tl_h2_7))'
.meas tran tl_hm2 param='min(min(tl_h2_8,tl_h2_9),min(tl_h2_10,tl_h2_11))'
.meas tran tl_hm3 param='min(min(tl_h2_12,tl_h2_13),min(tl_h2_14,tl_h2_15))'
.meas tran tl_hm4 param='min(min(tl_h3_0,tl_h3_1),min(tl_h3_2,tl_h3_3))'
.meas tran tl_hm5 param='min(min(tl_h3_4,tl_h3_5),min(tl_h3_6,tl_h3_7))'
.meas tran tl_hm6 param='min(min(tl_h3_8,tl_h3_9),min(tl_h3_10,tl_h3_11))'
.meas tran tl_hm7 param='min(min(tl_h3_12,tl_h3_13),min(tl_h3_14,tl_h3_15))'
.meas tran tl_hq0 param='min(min(tl_hm0,tl_hm1),min(tl_hm2,tl_hm3))'
.meas tran tl_hq1 param='min(min(tl_hm4,tl_hm5),min(tl_hm6,tl_hm7))'
.meas tran rd_hold_ns_lv param='min(tl_hq0,tl_hq1)*1e9'
.meas tran rd_hold_checked_lv param='(tl_h2_0>0)+(tl_h2_1>0)+(tl_h2_2>0)+(tl_h2_3>0)+(tl_h2_4>0)+(tl_h2_5>0)+(tl_h2_6>0)+(tl_h2_7>0)
+ +(tl_h2_8>0)+(tl_h2_9>0)+(tl_h2_10>0)+(tl_h2_11>0)+(tl_h2_12>0)+(tl_h2_13>0)+(tl_h2_14>0)+(tl_h2_15>0)
+ +(tl_h3_0>0)+(tl_h3_1>0)+(tl_h3_2>0)+(tl_h3_3>0)+(tl_h3_4>0)+(tl_h3_5>0)+(tl_h3_6>0)+(tl_h3_7>0)
+ +(tl_h3_8>0)+(tl_h3_9>0)+(tl_h3_10>0)+(tl_h3_11>0)+(tl_h3_12>0)+(tl_h3_13>0)+(tl_h3_14>0)+(tl_h3_15>0)'
* function: reset (k = 0), each high phase, each cycle end
.meas tran cl_r0w find v(xlv.wenl) at={0.9*per_lv}
.meas tran cl_r0r find v(xlv.renl) at={0.9*per_lv}
.meas tran cl_r0a find v(xlv.rde) at={0.9*per_lv}
.meas tran cl_r0b find v(xlv.rdo) at={0.9*per_lv}
.meas tran cl_r0c find v(xlv.wqe) at={0.9*per_lv}
.meas tran cl_r0d find v(xlv.wqo) at={0.9*per_lv}
.meas tran cl_r0e find v(xlv.wal) at={0.9*per_lv}
.meas tran cl_r0f find v(xlv.ral) at={0.9*per_lv}
.meas tran cl_h1w find v(xlv.wenl) at={1.9*per_lv}
.meas tran cl_h1r find v(xlv.renl) at={1.9*per_lv}
.meas tran cl_h1a find v(xlv.wal) at={1.9*per_lv}
.meas tran cl_h1b find v(xlv.ral) at={1.9*per_lv}
.meas tran cl_h1c find v(xlv.wqe) at={1.9*per_lv}
.meas tran cl_h1d find v(xlv.wqo) at={1.9*per_lv}
.meas tran cl_h2w find v(xlv.wenl) at={2.9*per_lv}
.meas tran cl_h2r find v(xlv.renl) at={2.9*per_lv}
.meas tran cl_h2a find v(xlv.wal) at={2.9*per_lv}
.meas tran cl_h2b find v(xlv.ral) at={2.9*per_lv}
.meas tran cl_h2c find v(xlv.wqe) at={2.9*per_lv}
.meas tran cl_h2d find v(xlv.wqo) at={2.9*per_lv}
.meas tran cl_h3w find v(xlv.wenl) at={3.9*per_lv}
.meas tran cl_h3r find v(xlv.renl) at={3.9*per_lv}
.meas tran cl_h3a find v(xlv.wal) at={3.9*per_lv}
.meas tran cl_h3b find v(xlv.ral) at={3.9*per_lv}
.meas tran cl_h3c find v(xlv.wqe) at={3.9*per_lv}
.meas tran cl_h3d find v(xlv.wqo) at={3.9*per_lv}
.meas tran cl_h4w find v(xlv.wenl) at={4.9*per_lv}
.meas tran cl_h4r find v(xlv.renl) at={4.9*per_lv}
.meas tran cl_h4a find v(xlv.wal) at={4.9*per_lv}
.meas tran cl_h4b find v(xlv.ral) at={4.9*per_lv}
.meas tran cl_h4c find v(xlv.wqe) at={4.9*per_lv}
.meas tran cl_h4d find v(xlv.wqo) at={4.9*per_lv}
.meas tran cl_d1e find v(xlv.rde) at={2.45*per_lv}
.meas tran cl_d1o find v(xlv.rdo) at={2.45*per_lv}
.meas tran cl_d2e find v(xlv.rde) at={3.45*per_lv}
.meas tran cl_d2o find v(xlv.rdo) at={3.45*per_lv}
.meas tran cl_d3e find v(xlv.rde) at={4.45*per_lv}
.meas tran cl_d3o find v(xlv.rdo) at={4.45*per_lv}
.meas tran cl_d4e find v(xlv.rde) at={5.15*per_lv}
.meas tran cl_d4o find v(xlv.rdo) at={5.15*per_lv}
.meas tran clk_to_wen_ns_lv param='tl_wen*1e9'
.meas tran clk_to_ren_ns_lv param='tl_ren*1e9'
.meas tran clk_rise_to_ren_rise_ps_lv param='min(tl_ren, tl_ren3)*1e12'
.meas tran clk_to_pre_b_rise_ns_lv param='tl_preb*1e9'
.meas tran wd_to_wd_q_ns_lv param='tl_wdq*1e9'
.meas tran rdg_fall_to_pre_b_fall_ps_lv param='min(tl_rp2,tl_rp3)*1e12'
.meas tran ren_fall_to_pre_b_fall_ps_lv param='min(tl_np2,tl_np3)*1e12'
.meas tran en_fall_to_latch_open_ps_lv param='min(min(tl_lo1,tl_lo2),tl_lo3)*1e12'
.meas tran so_to_rd_ns_lv param='max(tl_sr0,tl_sr1)*1e9'
.meas tran cl_f0 param='(abs(cl_r0w-0)>0.5)+(abs(cl_r0r-0)>0.5)+(abs(cl_r0a-0)>0.5)+(abs(cl_r0b-0)>0.5)+(abs(cl_r0c-0)>0.5)+(abs(cl_r0d-0)>0.5)+(abs(cl_r0e-0)>0.5)+(abs(cl_r0f-0)>0.5)'
.meas tran cl_f1 param='(abs(cl_h1w-1)>0.5)+(abs(cl_h1r-0)>0.5)+(abs(cl_h1a-5)>0.5)+(abs(cl_h1b-15)>0.5)+(abs(cl_h1c-8)>0.5)+(abs(cl_h1d-0)>0.5)+(abs(cl_h2w-0)>0.5)+(abs(cl_h2r-1)>0.5)'
.meas tran cl_f2 param='(abs(cl_h2a-10)>0.5)+(abs(cl_h2b-3)>0.5)+(abs(cl_h2c-0)>0.5)+(abs(cl_h2d-8)>0.5)+(abs(cl_h3w-1)>0.5)+(abs(cl_h3r-1)>0.5)+(abs(cl_h3a-12)>0.5)+(abs(cl_h3b-6)>0.5)'
.meas tran cl_f3 param='(abs(cl_h3c-8)>0.5)+(abs(cl_h3d-8)>0.5)+(abs(cl_h4w-0)>0.5)+(abs(cl_h4r-0)>0.5)+(abs(cl_h4a-3)>0.5)+(abs(cl_h4b-9)>0.5)+(abs(cl_h4c-0)>0.5)+(abs(cl_h4d-0)>0.5)'
.meas tran cl_f4 param='(abs(cl_d1e-0)>0.5)+(abs(cl_d1o-0)>0.5)+(abs(cl_d2e-0)>0.5)+(abs(cl_d2o-8)>0.5)+(abs(cl_d3e-8)>0.5)+(abs(cl_d3o-0)>0.5)+(abs(cl_d4e-8)>0.5)+(abs(cl_d4o-0)>0.5)'
.meas tran ctrl_failures_lv param='cl_f0+cl_f1+cl_f2+cl_f3+cl_f4'
.meas tran ctrl_checks_lv param='40'
.meas tran edges_measured_lv param='(tl_wen>0)+(tl_ren>0)+(tl_ren3>0)+(tl_preb>0)+(tl_wdq>0)+(tl_rp2>0)+(tl_rp3>0)+(tl_np2>0)+(tl_np3>0)+(tl_lo1>0)+(tl_lo2>0)+(tl_lo3>0)+(tl_sr0>0)+(tl_sr1>0)'

.end
