Finro bench dec_en: EN to the selected wordline, both decoders, one range a run
* ----------------------------------------------------------------------------
* dec_en.sp: EN to wordline on the logic's own drive
* ----------------------------------------------------------------------------
.include macro/wires.sp

.param cyc = 10n

* ----------------------------------------------------------------------------
* Wordline loads
* ----------------------------------------------------------------------------
* A row's access gates across the 16 columns, with the drawn column's wire.
.include benches/wl_gates.sp

* ----------------------------------------------------------------------------
* The logic's enable path
* ----------------------------------------------------------------------------
* CLK at the pin through the clock root and the enable gate, as the logic has them,
* with the clock root's other gates and the enable's other inputs (the latch-gate and
* precharge interlocks) as loads, so that EN gets the logic's own edge at each corner.
* The clock root's and the enable's routed wiring and the enable's wire to the decoder's
* pin are in benches/loads/dec_en.sp.
.subckt dec_en_logic CLK EN clk_r VL VSS
Xroot CLK VSS VSS VL VL clk_r sky130_fd_sc_hd__clkbuf_2
Xen   clk_r VL VSS VSS VL VL EN sky130_fd_sc_hd__and2_4
Xrdg  clk_r VL VSS VSS VL VL rdg sky130_fd_sc_hd__and2_2
Xoen  clk_r VSS VSS VSS VL VL oen sky130_fd_sc_hd__and2_4
Xlg   clk_r EN VSS VSS VSS VL VL lg_n sky130_fd_sc_hd__or3_4
Xpre  EN rdg VSS VSS VL VL rd_or sky130_fd_sc_hd__or2_1
Xpb   clk_r VSS VSS VSS VL VL pre_b sky130_fd_sc_hd__or2_2
.ends dec_en_logic

* ----------------------------------------------------------------------------
* One range: both decoders on the logic's drive
* ----------------------------------------------------------------------------
* Row 0 is selected in the first cycle and row 15 in the second: row 0 lies at the far
* end of the enable spine, row 15 next to the enable driver.
.subckt dec_en_range UCLK UA vs=1.8
Vdut vdut 0 {vs}
Vlog vlog 0 {vs}
Varr varr 0 {vs}

Eclk sclk 0 UCLK 0 {vs}
Ea   sa 0 UA 0 {vs}
XBc  sclk 0 0 vlog vlog clk sky130_fd_sc_hd__buf_2
XBa  sa 0 0 vlog vlog a sky130_fd_sc_hd__buf_2

Xwl clk wen wclk_r vlog 0 dec_en_logic
Xrl clk ren rclk_r vlog 0 dec_en_logic

XW a a a a wen ww0 ww1 ww2 ww3 ww4 ww5 ww6 ww7 ww8 ww9 ww10 ww11 ww12 ww13 ww14 ww15
+ vdut 0 finro_decw
XR a a a a ren rw0 rw1 rw2 rw3 rw4 rw5 rw6 rw7 rw8 rw9 rw10 rw11 rw12 rw13 rw14 rw15
+ vdut 0 finro_decr

Xlw0  ww0  varr 0 finro_wl_gates_w
Xlw1  ww1  varr 0 finro_wl_gates_w
Xlw2  ww2  varr 0 finro_wl_gates_w
Xlw3  ww3  varr 0 finro_wl_gates_w
Xlw4  ww4  varr 0 finro_wl_gates_w
Xlw5  ww5  varr 0 finro_wl_gates_w
Xlw6  ww6  varr 0 finro_wl_gates_w
Xlw7  ww7  varr 0 finro_wl_gates_w
Xlw8  ww8  varr 0 finro_wl_gates_w
Xlw9  ww9  varr 0 finro_wl_gates_w
Xlw10 ww10 varr 0 finro_wl_gates_w
Xlw11 ww11 varr 0 finro_wl_gates_w
Xlw12 ww12 varr 0 finro_wl_gates_w
Xlw13 ww13 varr 0 finro_wl_gates_w
Xlw14 ww14 varr 0 finro_wl_gates_w
Xlw15 ww15 varr 0 finro_wl_gates_w

Xlr0  rw0  varr 0 finro_wl_gates_r
Xlr1  rw1  varr 0 finro_wl_gates_r
Xlr2  rw2  varr 0 finro_wl_gates_r
Xlr3  rw3  varr 0 finro_wl_gates_r
Xlr4  rw4  varr 0 finro_wl_gates_r
Xlr5  rw5  varr 0 finro_wl_gates_r
Xlr6  rw6  varr 0 finro_wl_gates_r
Xlr7  rw7  varr 0 finro_wl_gates_r
Xlr8  rw8  varr 0 finro_wl_gates_r
Xlr9  rw9  varr 0 finro_wl_gates_r
Xlr10 rw10 varr 0 finro_wl_gates_r
Xlr11 rw11 varr 0 finro_wl_gates_r
Xlr12 rw12 varr 0 finro_wl_gates_r
Xlr13 rw13 varr 0 finro_wl_gates_r
Xlr14 rw14 varr 0 finro_wl_gates_r
Xlr15 rw15 varr 0 finro_wl_gates_r
.ends dec_en_range

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* CLK high from 2 to 7 ns and from 12 to 17 ns; the address steps from row 0 to row 15
* at 9 ns, while both enables are low.
VUclk uclk 0 PWL(0 0 2n 0 2.1n 1 7n 1 7.1n 0 12n 0 12.1n 1 17n 1 17.1n 0)
VUa   ua 0 PWL(0 0 9n 0 9.1n 1)

* One range a run (dec_lv = 0 or 1, set by each row).
.param vs_full = {vdd}
.param vs_lv = {vdd_lv}
.param vs_run = {dec_lv ? vs_lv : vs_full}
Xr uclk ua dec_en_range vs={vs_run}
.include benches/loads/dec_en.sp

.save v(xr.clk) v(xr.wen) v(xr.ren) v(xr.ww0) v(xr.ww15) v(xr.rw0) v(xr.rw15)
.tran 10p {2*cyc} 0 0.1n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.meas tran w0  trig v(xr.wen) val={vs_run/2} rise=1 targ v(xr.ww0)  val={vs_run/2} rise=1
.meas tran w15 trig v(xr.wen) val={vs_run/2} rise=2 targ v(xr.ww15) val={vs_run/2} rise=1
.meas tran r0  trig v(xr.ren) val={vs_run/2} rise=1 targ v(xr.rw0)  val={vs_run/2} rise=1
.meas tran r15 trig v(xr.ren) val={vs_run/2} rise=2 targ v(xr.rw15) val={vs_run/2} rise=1
.meas tran en_to_wwl_ns param='1e9*max(w0, w15)'
.meas tran en_to_rwl_ns param='1e9*max(r0, r15)'
.meas tran en_to_wl_ns param='max(en_to_wwl_ns, en_to_rwl_ns)'

* the enable's own edge, 10-90%, and CLK at the pin to the wordline
.meas tran ren_10 when v(xr.ren)={0.1*vs_run} rise=1
.meas tran ren_90 when v(xr.ren)={0.9*vs_run} rise=1
.meas tran en_rise_ps param='1e12*(ren_90 - ren_10)'
.meas tran c0 trig v(xr.clk) val={vs_run/2} rise=1 targ v(xr.ww0) val={vs_run/2} rise=1
.meas tran clk_to_wwl_ns param='1e9*c0'
.meas tran delay_count param='(w0 > 0) + (w15 > 0) + (r0 > 0) + (r15 > 0)'

.end
