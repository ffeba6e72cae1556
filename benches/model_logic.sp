Finro model stages: the logic's CLK to REN, SO to RD and CLK to RD, one range a run
* ----------------------------------------------------------------------------
* model_logic.sp: logic stage delays of the read path
* ----------------------------------------------------------------------------
.include macro/wires.sp
.include cells/finro_dec.sp
.include cells/finro_sense.sp
.include cells/finro_pre.sp
.include build/finro_ctrl.sp

* ----------------------------------------------------------------------------
* One range: logic with its read-path loads
* ----------------------------------------------------------------------------
* Two reads after reset, RA = 0 and WE = 0: c1 reads a one (SO stays low and RD rises as the
* latch's gate opens), c2 a zero (RBL falls into the sense 0.1*per after the CLK rise, so SO
* rises and RD falls).
.subckt model_logic_range vs=1.8 per=10n lv=0
Vdut vd 0 {vs}
Vdrv vdrv 0 {vs}
.param tr = 100p

* clock, reset and read enable
Vclk clk_s 0 pwl(0 0 {1*per-tr/2} 0 {1*per+tr/2} {vs} {1.5*per-tr/2} {vs} {1.5*per+tr/2} 0
+ {2*per-tr/2} 0 {2*per+tr/2} {vs} {2.5*per-tr/2} {vs} {2.5*per+tr/2} 0)
Vrst rst_s 0 pwl(0 0 {0.3*per} 0 {0.3*per+tr} {vs})
Vre re_s 0 pwl(0 0 {0.4*per} 0 {0.4*per+tr} {vs})
Xbclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
Xbrst rst_s 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
Xbre re_s 0 0 vdrv vdrv re sky130_fd_sc_hd__buf_2
Xwclk clk 0 finro_wload_pin
Xwrst rst_n 0 finro_wload_pin
Xwre re 0 finro_wload_pin

* sense: RBL falls in 0.3*vs ns, about a column's slope at the trip point. Every bit has
* its own sense inverter and SO net, loaded as in bench colread: the precharge and keeper
* cell (the keeper gates) and the logic's input, with SO's wire in the load file.
Vrbl rbl 0 pwl(0 {vs} {2.1*per} {vs} {2.1*per+0.3n*vs} 0 {2.5*per+1n} 0 {2.5*per+1.5n} {vs})
Vlv lv 0 {lv}
Xsense0 rbl so0 vd 0 finro_sense
Xpre0 rbl pre_b so0 lv vd 0 finro_pre
Xsense1 rbl so1 vd 0 finro_sense
Xpre1 rbl pre_b so1 lv vd 0 finro_pre
Xsense2 rbl so2 vd 0 finro_sense
Xpre2 rbl pre_b so2 lv vd 0 finro_pre
Xsense3 rbl so3 vd 0 finro_sense
Xpre3 rbl pre_b so3 lv vd 0 finro_pre
Xsense4 rbl so4 vd 0 finro_sense
Xpre4 rbl pre_b so4 lv vd 0 finro_pre
Xsense5 rbl so5 vd 0 finro_sense
Xpre5 rbl pre_b so5 lv vd 0 finro_pre
Xsense6 rbl so6 vd 0 finro_sense
Xpre6 rbl pre_b so6 lv vd 0 finro_pre
Xsense7 rbl so7 vd 0 finro_sense
Xpre7 rbl pre_b so7 lv vd 0 finro_pre
Xsense8 rbl so8 vd 0 finro_sense
Xpre8 rbl pre_b so8 lv vd 0 finro_pre
Xsense9 rbl so9 vd 0 finro_sense
Xpre9 rbl pre_b so9 lv vd 0 finro_pre
Xsense10 rbl so10 vd 0 finro_sense
Xpre10 rbl pre_b so10 lv vd 0 finro_pre
Xsense11 rbl so11 vd 0 finro_sense
Xpre11 rbl pre_b so11 lv vd 0 finro_pre
Xsense12 rbl so12 vd 0 finro_sense
Xpre12 rbl pre_b so12 lv vd 0 finro_pre
Xsense13 rbl so13 vd 0 finro_sense
Xpre13 rbl pre_b so13 lv vd 0 finro_pre
Xsense14 rbl so14 vd 0 finro_sense
Xpre14 rbl pre_b so14 lv vd 0 finro_pre
Xsense15 rbl so15 vd 0 finro_sense
Xpre15 rbl pre_b so15 lv vd 0 finro_pre

Xdut clk rst_n 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ re 0 0 0 0
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ wa_l0 wa_l1 wa_l2 wa_l3 we_l ra_l0 ra_l1 ra_l2 ra_l3 re_l
+ wd_q0 wd_q1 wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15
+ wen ren pre_b
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ vd 0 finro_ctrl
.include benches/loads/model_logic.sp

* decoders on the enables and the latched addresses
Xrdec ra_l0 ra_l1 ra_l2 ra_l3 ren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10
+ rwl11 rwl12 rwl13 rwl14 rwl15 vd 0 finro_decr
Xwdec wa_l0 wa_l1 wa_l2 wa_l3 wen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10
+ wwl11 wwl12 wwl13 wwl14 wwl15 vd 0 finro_decw
* PRE_B: the 16 columns' drawn PRE_B, 1.1 fF a column, beside the precharge gates above
Cpre pre_b 0 17.6f
* RD pins: wire, a kit inverter and 10 fF each
Xwrd0 rd0 0 finro_wload_pin
Xlrd0 rd0 0 0 vdrv vdrv rdl0 sky130_fd_sc_hd__inv_1
Crd0 rd0 0 10f
Xwrd1 rd1 0 finro_wload_pin
Xlrd1 rd1 0 0 vdrv vdrv rdl1 sky130_fd_sc_hd__inv_1
Crd1 rd1 0 10f
Xwrd2 rd2 0 finro_wload_pin
Xlrd2 rd2 0 0 vdrv vdrv rdl2 sky130_fd_sc_hd__inv_1
Crd2 rd2 0 10f
Xwrd3 rd3 0 finro_wload_pin
Xlrd3 rd3 0 0 vdrv vdrv rdl3 sky130_fd_sc_hd__inv_1
Crd3 rd3 0 10f
Xwrd4 rd4 0 finro_wload_pin
Xlrd4 rd4 0 0 vdrv vdrv rdl4 sky130_fd_sc_hd__inv_1
Crd4 rd4 0 10f
Xwrd5 rd5 0 finro_wload_pin
Xlrd5 rd5 0 0 vdrv vdrv rdl5 sky130_fd_sc_hd__inv_1
Crd5 rd5 0 10f
Xwrd6 rd6 0 finro_wload_pin
Xlrd6 rd6 0 0 vdrv vdrv rdl6 sky130_fd_sc_hd__inv_1
Crd6 rd6 0 10f
Xwrd7 rd7 0 finro_wload_pin
Xlrd7 rd7 0 0 vdrv vdrv rdl7 sky130_fd_sc_hd__inv_1
Crd7 rd7 0 10f
Xwrd8 rd8 0 finro_wload_pin
Xlrd8 rd8 0 0 vdrv vdrv rdl8 sky130_fd_sc_hd__inv_1
Crd8 rd8 0 10f
Xwrd9 rd9 0 finro_wload_pin
Xlrd9 rd9 0 0 vdrv vdrv rdl9 sky130_fd_sc_hd__inv_1
Crd9 rd9 0 10f
Xwrd10 rd10 0 finro_wload_pin
Xlrd10 rd10 0 0 vdrv vdrv rdl10 sky130_fd_sc_hd__inv_1
Crd10 rd10 0 10f
Xwrd11 rd11 0 finro_wload_pin
Xlrd11 rd11 0 0 vdrv vdrv rdl11 sky130_fd_sc_hd__inv_1
Crd11 rd11 0 10f
Xwrd12 rd12 0 finro_wload_pin
Xlrd12 rd12 0 0 vdrv vdrv rdl12 sky130_fd_sc_hd__inv_1
Crd12 rd12 0 10f
Xwrd13 rd13 0 finro_wload_pin
Xlrd13 rd13 0 0 vdrv vdrv rdl13 sky130_fd_sc_hd__inv_1
Crd13 rd13 0 10f
Xwrd14 rd14 0 finro_wload_pin
Xlrd14 rd14 0 0 vdrv vdrv rdl14 sky130_fd_sc_hd__inv_1
Crd14 rd14 0 10f
Xwrd15 rd15 0 finro_wload_pin
Xlrd15 rd15 0 0 vdrv vdrv rdl15 sky130_fd_sc_hd__inv_1
Crd15 rd15 0 10f
.ends model_logic_range

* ----------------------------------------------------------------------------
* The range of this run
* ----------------------------------------------------------------------------
* One range a run (logic_lv = 0 or 1, set by the bench): with both in one transient every
* time point of either range evaluates both copies, which took 1.4 times as long.
.param run_per = {logic_lv ? 25n : 10n}
Xr model_logic_range vs={logic_lv ? vdd_lv : vdd} per={run_per} lv={logic_lv ? vdd_lv : 0}

* late in c1 and in c2, and the end of c2's high phase
.csparam c1_at = {logic_lv ? 37n : 14.5n}
.csparam c2_at = {logic_lv ? 62n : 24.5n}
.csparam t_stop = {2.6*run_per}

.save v(xr.clk) v(xr.ren) v(xr.vd)
.save v(xr.so0) v(xr.so1) v(xr.so2) v(xr.so3) v(xr.so4) v(xr.so5) v(xr.so6) v(xr.so7) v(xr.so8) v(xr.so9) v(xr.so10) v(xr.so11) v(xr.so12) v(xr.so13) v(xr.so14) v(xr.so15)
.save v(xr.rd0) v(xr.rd1) v(xr.rd2) v(xr.rd3) v(xr.rd4) v(xr.rd5) v(xr.rd6) v(xr.rd7) v(xr.rd8) v(xr.rd9) v(xr.rd10) v(xr.rd11) v(xr.rd12) v(xr.rd13) v(xr.rd14) v(xr.rd15)

.control
tran 10p $&t_stop 0 50p

* CLK pin to REN in c2
let half = v(xr.vd)[0]/2
meas tran clk_ren trig v(xr.clk) val=$&half rise=2 targ v(xr.ren) val=$&half rise=2

* SO to RD in c2, slowest bit. A bit counts only where RD reads one late in c1 and zero
* late in c2, so that both of its crossings exist: a failed measure keeps the last bit's delay.
let worst = 0
let bits = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran d trig v(xr.so$bit) val=$&half rise=1 targ v(xr.rd$bit) val=$&half fall=1
  meas tran c1 find v(xr.rd$bit) at=$&c1_at
  meas tran c2 find v(xr.rd$bit) at=$&c2_at
  if c1 gt 1.6*half and c2 lt 0.4*half
    let bits = bits + 1
    if d gt worst
      let worst = d
    end
  end
end

* CLK pin to RD in c1, slowest bit: the latch's gate opens on an SO that has not moved, so
* RD rises from its reset zero through the gate alone. Counted only where it reads one late in c1.
let gate_worst = 0
let gate_bits = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran g trig v(xr.clk) val=$&half rise=1 targ v(xr.rd$bit) val=$&half rise=1
  meas tran c1 find v(xr.rd$bit) at=$&c1_at
  if c1 gt 1.6*half
    let gate_bits = gate_bits + 1
    if g gt gate_worst
      let gate_worst = g
    end
  end
end

let a = clk_ren*1e9
let b = worst*1e9
let c = gate_worst*1e9
echo "clk_ren_ns = $&a"
echo "so_rd_ns = $&b"
echo "so_rd_bits_n = $&bits"
echo "clk_rd_ns = $&c"
echo "clk_rd_bits_n = $&gate_bits"
.endc
.end
