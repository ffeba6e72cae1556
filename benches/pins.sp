Finro bench pins: input pin capacitance of the whole macro
* ----------------------------------------------------------------------------
* pins.sp: input pin capacitance, charge over swing
* ----------------------------------------------------------------------------
.include macro/finro_macro.sp
.include build/finro_ctrl.sp

* Each input is ramped from 0 to the supply in 1 ns and back, one at a time, with CLK
* low and RST_N released, so the address, enable and data latches are transparent. A
* pin's capacitance is the charge its ideal source delivers over the ramp, divided by the
* swing. CLK goes last, because its rising edge starts a cycle.
.param tr = 1n
.param slot = 6n
.param first = 10n

VDD vdd 0 {vdd}
VB  vb  0 {vdd}

* reset, released at 5 ns
Vrst_n p_rst_n 0 pwl(0 0 4n 0 {4n+tr} {vdd})

* one slot a pin: rise at the slot's start, fall half a slot later
Vwe   p_we   0 pwl(0 0 {first+0*slot} 0 {first+0*slot+tr} {vdd} {first+0*slot+slot/2} {vdd} {first+0*slot+slot/2+tr} 0)
Vwa0  p_wa0  0 pwl(0 0 {first+1*slot} 0 {first+1*slot+tr} {vdd} {first+1*slot+slot/2} {vdd} {first+1*slot+slot/2+tr} 0)
Vwa1  p_wa1  0 pwl(0 0 {first+2*slot} 0 {first+2*slot+tr} {vdd} {first+2*slot+slot/2} {vdd} {first+2*slot+slot/2+tr} 0)
Vwa2  p_wa2  0 pwl(0 0 {first+3*slot} 0 {first+3*slot+tr} {vdd} {first+3*slot+slot/2} {vdd} {first+3*slot+slot/2+tr} 0)
Vwa3  p_wa3  0 pwl(0 0 {first+4*slot} 0 {first+4*slot+tr} {vdd} {first+4*slot+slot/2} {vdd} {first+4*slot+slot/2+tr} 0)
Vwd0  p_wd0  0 pwl(0 0 {first+5*slot} 0 {first+5*slot+tr} {vdd} {first+5*slot+slot/2} {vdd} {first+5*slot+slot/2+tr} 0)
Vwd1  p_wd1  0 pwl(0 0 {first+6*slot} 0 {first+6*slot+tr} {vdd} {first+6*slot+slot/2} {vdd} {first+6*slot+slot/2+tr} 0)
Vwd2  p_wd2  0 pwl(0 0 {first+7*slot} 0 {first+7*slot+tr} {vdd} {first+7*slot+slot/2} {vdd} {first+7*slot+slot/2+tr} 0)
Vwd3  p_wd3  0 pwl(0 0 {first+8*slot} 0 {first+8*slot+tr} {vdd} {first+8*slot+slot/2} {vdd} {first+8*slot+slot/2+tr} 0)
Vwd4  p_wd4  0 pwl(0 0 {first+9*slot} 0 {first+9*slot+tr} {vdd} {first+9*slot+slot/2} {vdd} {first+9*slot+slot/2+tr} 0)
Vwd5  p_wd5  0 pwl(0 0 {first+10*slot} 0 {first+10*slot+tr} {vdd} {first+10*slot+slot/2} {vdd} {first+10*slot+slot/2+tr} 0)
Vwd6  p_wd6  0 pwl(0 0 {first+11*slot} 0 {first+11*slot+tr} {vdd} {first+11*slot+slot/2} {vdd} {first+11*slot+slot/2+tr} 0)
Vwd7  p_wd7  0 pwl(0 0 {first+12*slot} 0 {first+12*slot+tr} {vdd} {first+12*slot+slot/2} {vdd} {first+12*slot+slot/2+tr} 0)
Vwd8  p_wd8  0 pwl(0 0 {first+13*slot} 0 {first+13*slot+tr} {vdd} {first+13*slot+slot/2} {vdd} {first+13*slot+slot/2+tr} 0)
Vwd9  p_wd9  0 pwl(0 0 {first+14*slot} 0 {first+14*slot+tr} {vdd} {first+14*slot+slot/2} {vdd} {first+14*slot+slot/2+tr} 0)
Vwd10 p_wd10 0 pwl(0 0 {first+15*slot} 0 {first+15*slot+tr} {vdd} {first+15*slot+slot/2} {vdd} {first+15*slot+slot/2+tr} 0)
Vwd11 p_wd11 0 pwl(0 0 {first+16*slot} 0 {first+16*slot+tr} {vdd} {first+16*slot+slot/2} {vdd} {first+16*slot+slot/2+tr} 0)
Vwd12 p_wd12 0 pwl(0 0 {first+17*slot} 0 {first+17*slot+tr} {vdd} {first+17*slot+slot/2} {vdd} {first+17*slot+slot/2+tr} 0)
Vwd13 p_wd13 0 pwl(0 0 {first+18*slot} 0 {first+18*slot+tr} {vdd} {first+18*slot+slot/2} {vdd} {first+18*slot+slot/2+tr} 0)
Vwd14 p_wd14 0 pwl(0 0 {first+19*slot} 0 {first+19*slot+tr} {vdd} {first+19*slot+slot/2} {vdd} {first+19*slot+slot/2+tr} 0)
Vwd15 p_wd15 0 pwl(0 0 {first+20*slot} 0 {first+20*slot+tr} {vdd} {first+20*slot+slot/2} {vdd} {first+20*slot+slot/2+tr} 0)
Vre   p_re   0 pwl(0 0 {first+21*slot} 0 {first+21*slot+tr} {vdd} {first+21*slot+slot/2} {vdd} {first+21*slot+slot/2+tr} 0)
Vra0  p_ra0  0 pwl(0 0 {first+22*slot} 0 {first+22*slot+tr} {vdd} {first+22*slot+slot/2} {vdd} {first+22*slot+slot/2+tr} 0)
Vra1  p_ra1  0 pwl(0 0 {first+23*slot} 0 {first+23*slot+tr} {vdd} {first+23*slot+slot/2} {vdd} {first+23*slot+slot/2+tr} 0)
Vra2  p_ra2  0 pwl(0 0 {first+24*slot} 0 {first+24*slot+tr} {vdd} {first+24*slot+slot/2} {vdd} {first+24*slot+slot/2+tr} 0)
Vra3  p_ra3  0 pwl(0 0 {first+25*slot} 0 {first+25*slot+tr} {vdd} {first+25*slot+slot/2} {vdd} {first+25*slot+slot/2+tr} 0)
Vlv   p_lv   0 pwl(0 0 {first+26*slot} 0 {first+26*slot+tr} {vdd} {first+26*slot+slot/2} {vdd} {first+26*slot+slot/2+tr} 0)
Vclk  p_clk  0 pwl(0 0 {first+27*slot} 0 {first+27*slot+tr} {vdd} {first+27*slot+slot/2} {vdd} {first+27*slot+slot/2+tr} 0)

* macro
Xm p_clk p_rst_n p_we p_wa0 p_wa1 p_wa2 p_wa3 p_wd0 p_wd1 p_wd2 p_wd3 p_wd4 p_wd5 p_wd6 p_wd7
+ p_wd8 p_wd9 p_wd10 p_wd11 p_wd12 p_wd13 p_wd14 p_wd15 p_re p_ra0 p_ra1 p_ra2 p_ra3
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 p_lv vdd 0 finro_macro

* wire loads: the pin wires, the logic's routed wiring and the nets between blocks
.include benches/loads/macro.sp
Xwires p_clk p_rst_n p_we p_wa0 p_wa1 p_wa2 p_wa3 p_wd0 p_wd1 p_wd2 p_wd3 p_wd4 p_wd5 p_wd6 p_wd7
+ p_wd8 p_wd9 p_wd10 p_wd11 p_wd12 p_wd13 p_wd14 p_wd15 p_re p_ra0 p_ra1 p_ra2 p_ra3
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 p_lv vdd 0 finro_macro_wires

* RD loads: a kit inverter and 10 fF
Xld0  rd0  0 0 vb vb rdl0  sky130_fd_sc_hd__inv_1
Xld1  rd1  0 0 vb vb rdl1  sky130_fd_sc_hd__inv_1
Xld2  rd2  0 0 vb vb rdl2  sky130_fd_sc_hd__inv_1
Xld3  rd3  0 0 vb vb rdl3  sky130_fd_sc_hd__inv_1
Xld4  rd4  0 0 vb vb rdl4  sky130_fd_sc_hd__inv_1
Xld5  rd5  0 0 vb vb rdl5  sky130_fd_sc_hd__inv_1
Xld6  rd6  0 0 vb vb rdl6  sky130_fd_sc_hd__inv_1
Xld7  rd7  0 0 vb vb rdl7  sky130_fd_sc_hd__inv_1
Xld8  rd8  0 0 vb vb rdl8  sky130_fd_sc_hd__inv_1
Xld9  rd9  0 0 vb vb rdl9  sky130_fd_sc_hd__inv_1
Xld10 rd10 0 0 vb vb rdl10 sky130_fd_sc_hd__inv_1
Xld11 rd11 0 0 vb vb rdl11 sky130_fd_sc_hd__inv_1
Xld12 rd12 0 0 vb vb rdl12 sky130_fd_sc_hd__inv_1
Xld13 rd13 0 0 vb vb rdl13 sky130_fd_sc_hd__inv_1
Xld14 rd14 0 0 vb vb rdl14 sky130_fd_sc_hd__inv_1
Xld15 rd15 0 0 vb vb rdl15 sky130_fd_sc_hd__inv_1
Cld0  rd0  0 10f
Cld1  rd1  0 10f
Cld2  rd2  0 10f
Cld3  rd3  0 10f
Cld4  rd4  0 10f
Cld5  rd5  0 10f
Cld6  rd6  0 10f
Cld7  rd7  0 10f
Cld8  rd8  0 10f
Cld9  rd9  0 10f
Cld10 rd10 0 10f
Cld11 rd11 0 10f
Cld12 rd12 0 10f
Cld13 rd13 0 10f
Cld14 rd14 0 10f
Cld15 rd15 0 10f

.save i(vrst_n) i(vwe) i(vwa0) i(vwa1) i(vwa2) i(vwa3) i(vre) i(vra0) i(vra1) i(vra2) i(vra3)
.save i(vwd0) i(vwd1) i(vwd2) i(vwd3) i(vwd4) i(vwd5) i(vwd6) i(vwd7) i(vwd8) i(vwd9)
.save i(vwd10) i(vwd11) i(vwd12) i(vwd13) i(vwd14) i(vwd15) i(vlv) i(vclk) v(vdd)

.control
tran 50p 180n 0 100p

* rising and falling charge of each pin; a source's current is positive into its + node
let vs = v(vdd)[0]
let cmax = 0
let pins = 0
meas tran qr integ i(vrst_n) from=4n to=9n
let c = -qr/vs*1e15
echo "rst_n_ff = $&c"
let cmax = c
let pins = 1
let k = 0
foreach pin we wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 re ra0 ra1 ra2 ra3 lv clk
  let t0 = 10n + k*6n
  let t1 = t0 + 3n
  let t2 = t0 + 6n
  meas tran qr integ i(v$pin) from=$&t0 to=$&t1
  meas tran qf integ i(v$pin) from=$&t1 to=$&t2
  let cr = -qr/vs*1e15
  let cf = qf/vs*1e15
  let c = cr
  if cf gt cr
    let c = cf
  end
  echo {$pin}_ff = $&c
  if c gt cmax
    let cmax = c
  end
  let pins = pins + 1
  let k = k + 1
end
echo "largest_ff = $&cmax"
echo "pins_measured = $&pins"
.endc
.end
