Finro model stages: the logic's CLK to REN and SO to RD, both ranges
* ----------------------------------------------------------------------------
* model_logic.sp: logic stage delays of the read path
* ----------------------------------------------------------------------------
.include macro/wires.sp
.include cells/finro_dec.sp
.include cells/finro_sense.sp
.include build/finro_ctrl.sp

* ----------------------------------------------------------------------------
* One range: logic with its read-path loads
* ----------------------------------------------------------------------------
* Two reads after reset, RA = 0 and WE = 0: c1 reads a one (SO stays low), c2 a zero
* (RBL falls into the sense 0.1*per after the CLK rise, so SO rises and RD falls).
.subckt model_logic_range vs=1.8 per=10n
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

* sense: RBL falls in 0.3*vs ns, about a column's slope at the trip point
Vrbl rbl 0 pwl(0 {vs} {2.1*per} {vs} {2.1*per+0.3n*vs} 0 {2.5*per+1n} 0 {2.5*per+1.5n} {vs})
Xsense rbl so vd 0 finro_sense
* SO: keeper gates and wire
Cso so 0 3f
Xwso so 0 finro_wload_pin

Xdut clk rst_n 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ re 0 0 0 0
+ so so so so so so so so so so so so so so so so
+ wa_l0 wa_l1 wa_l2 wa_l3 we_l ra_l0 ra_l1 ra_l2 ra_l3 re_l
+ wd_q0 wd_q1 wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15
+ wen ren pre_b
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ vd 0 finro_ctrl
.include benches/loads/model_logic.sp

* decoders on the enables and the latched addresses
Xrdec ra_l0 ra_l1 ra_l2 ra_l3 ren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10
+ rwl11 rwl12 rwl13 rwl14 rwl15 vd 0 finro_dec
Xwdec wa_l0 wa_l1 wa_l2 wa_l3 wen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10
+ wwl11 wwl12 wwl13 wwl14 wwl15 vd 0 finro_dec
* PRE_B: 16 precharge gates (30 fF) and the columns' drawn PRE_B (17 fF)
Cpre pre_b 0 47f
* RD pins: wire, a kit inverter and 10 fF
Xwrd rd0 0 finro_wload_pin
Xlrd rd0 0 0 vdrv vdrv rdl sky130_fd_sc_hd__inv_1
Crd rd0 0 10f
.ends model_logic_range

Xf model_logic_range vs={vdd} per=10n
Xl model_logic_range vs={vdd_lv} per=25n

.save v(xf.clk) v(xf.ren) v(xf.so) v(xf.rd0) v(xf.vd)
.save v(xl.clk) v(xl.ren) v(xl.so) v(xl.rd0) v(xl.vd)

.control
tran 10p 65n 0 50p

* CLK pin to REN, and SO to RD, in c2
let half = v(xf.vd)[0]/2
meas tran clk_ren_f trig v(xf.clk) val=$&half rise=2 targ v(xf.ren) val=$&half rise=2
meas tran so_rd_f trig v(xf.so) val=$&half rise=1 targ v(xf.rd0) val=$&half fall=1
let half = v(xl.vd)[0]/2
meas tran clk_ren_l trig v(xl.clk) val=$&half rise=2 targ v(xl.ren) val=$&half rise=2
meas tran so_rd_l trig v(xl.so) val=$&half rise=1 targ v(xl.rd0) val=$&half fall=1

* RD read one in c1 and zero in c2, sampled late in each high phase
meas tran rd_c1_f find v(xf.rd0) at=14.5n
meas tran rd_c2_f find v(xf.rd0) at=24.5n
meas tran rd_c1_l find v(xl.rd0) at=37n
meas tran rd_c2_l find v(xl.rd0) at=62n

let a = clk_ren_f*1e9
let b = so_rd_f*1e9
let c = clk_ren_l*1e9
let d = so_rd_l*1e9
echo "clk_ren_full_ns = $&a"
echo "so_rd_full_ns = $&b"
echo "clk_ren_lv_ns = $&c"
echo "so_rd_lv_ns = $&d"
echo "rd_c1_full_v = $&rd_c1_f"
echo "rd_c2_full_v = $&rd_c2_f"
echo "rd_c1_lv_v = $&rd_c1_l"
echo "rd_c2_lv_v = $&rd_c2_l"
.endc
.end
