Finro bench write: write margin of one cell, WBL swept down through the driver's resistance
* ----------------------------------------------------------------------------
* write.sp: write margin in its column and row
* ----------------------------------------------------------------------------
.include macro/wires.sp

Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* static highs: WWL and WBLB from kit buffers
* WBLB sinks the selected cell's current through its access device, so its buffer is
* sized like the write driver's 3 um pull-up: buf_4 holds 1.20 V where that PMOS holds
* 1.19 V and buf_2 0.97 V (1.33 V, slow-NMOS fast-PMOS, -40 C). At ss -40 C its hvt
* PMOS holds only 0.75 V against the driver's 1.10 V, which lowers the margin by 2 mV.
XBwwl  vdrv 0 0 vdrv vdrv wwl  sky130_fd_sc_hd__buf_2
XBwblb vdrv 0 0 vdrv vdrv wblb sky130_fd_sc_hd__buf_4

* WBL: held at VDD for 10 ns, then down to 0 V at 1 mV/ns, far slower than the cell
Vwbl wbls 0 pwl(0 {vdd} 10n {vdd} {10n + vdd*1000n} 0 {20n + vdd*1000n} 0)

* Output resistance of the write driver's pull-down (1.5/0.15 um NMOS, gate at 1.33 V,
* VDS near 0, slow-NMOS fast-PMOS): 0.70 kOhm at -40 C, 0.86 at 27 C, 1.09 at 125 C,
* fitted by tc1. Ideal, because it stands for a transistor of the driver and not for a
* resistor of the macro. A kit poly resistor would follow the resistor corners instead.
Rdrv wbls wbl 862 tc1=2.8e-3

* ----------------------------------------------------------------------------
* Cell under test, its column and its row
* ----------------------------------------------------------------------------
Xc wbl wblb wwl 0 vdd q qb vdd 0 finro_cell

* column: 15 cells holding alternating data, wordlines low, and the bitline wire
Xk1  wbl wblb 0 0 vdd k1  kb1  vdd 0 finro_cell
Xk2  wbl wblb 0 0 vdd k2  kb2  vdd 0 finro_cell
Xk3  wbl wblb 0 0 vdd k3  kb3  vdd 0 finro_cell
Xk4  wbl wblb 0 0 vdd k4  kb4  vdd 0 finro_cell
Xk5  wbl wblb 0 0 vdd k5  kb5  vdd 0 finro_cell
Xk6  wbl wblb 0 0 vdd k6  kb6  vdd 0 finro_cell
Xk7  wbl wblb 0 0 vdd k7  kb7  vdd 0 finro_cell
Xk8  wbl wblb 0 0 vdd k8  kb8  vdd 0 finro_cell
Xk9  wbl wblb 0 0 vdd k9  kb9  vdd 0 finro_cell
Xk10 wbl wblb 0 0 vdd k10 kb10 vdd 0 finro_cell
Xk11 wbl wblb 0 0 vdd k11 kb11 vdd 0 finro_cell
Xk12 wbl wblb 0 0 vdd k12 kb12 vdd 0 finro_cell
Xk13 wbl wblb 0 0 vdd k13 kb13 vdd 0 finro_cell
Xk14 wbl wblb 0 0 vdd k14 kb14 vdd 0 finro_cell
Xk15 wbl wblb 0 0 vdd k15 kb15 vdd 0 finro_cell
Xwc vdd wbl wblb 0 finro_wload_col

* row: 15 cells whose own drivers write 1 over 1, and the wordline wire
Xr1  vdrv 0 wwl 0 vdd r1  rb1  vdd 0 finro_cell
Xr2  vdrv 0 wwl 0 vdd r2  rb2  vdd 0 finro_cell
Xr3  vdrv 0 wwl 0 vdd r3  rb3  vdd 0 finro_cell
Xr4  vdrv 0 wwl 0 vdd r4  rb4  vdd 0 finro_cell
Xr5  vdrv 0 wwl 0 vdd r5  rb5  vdd 0 finro_cell
Xr6  vdrv 0 wwl 0 vdd r6  rb6  vdd 0 finro_cell
Xr7  vdrv 0 wwl 0 vdd r7  rb7  vdd 0 finro_cell
Xr8  vdrv 0 wwl 0 vdd r8  rb8  vdd 0 finro_cell
Xr9  vdrv 0 wwl 0 vdd r9  rb9  vdd 0 finro_cell
Xr10 vdrv 0 wwl 0 vdd r10 rb10 vdd 0 finro_cell
Xr11 vdrv 0 wwl 0 vdd r11 rb11 vdd 0 finro_cell
Xr12 vdrv 0 wwl 0 vdd r12 rb12 vdd 0 finro_cell
Xr13 vdrv 0 wwl 0 vdd r13 rb13 vdd 0 finro_cell
Xr14 vdrv 0 wwl 0 vdd r14 rb14 vdd 0 finro_cell
Xr15 vdrv 0 wwl 0 vdd r15 rb15 vdd 0 finro_cell
Xwr wwl 0 finro_wload_wwl

* start states
.ic v(q)={vdd} v(qb)=0
.ic v(k1)=0 v(kb1)={vdd} v(k2)={vdd} v(kb2)=0 v(k3)=0 v(kb3)={vdd} v(k4)={vdd} v(kb4)=0
.ic v(k5)=0 v(kb5)={vdd} v(k6)={vdd} v(kb6)=0 v(k7)=0 v(kb7)={vdd} v(k8)={vdd} v(kb8)=0
.ic v(k9)=0 v(kb9)={vdd} v(k10)={vdd} v(kb10)=0 v(k11)=0 v(kb11)={vdd} v(k12)={vdd} v(kb12)=0
.ic v(k13)=0 v(kb13)={vdd} v(k14)={vdd} v(kb14)=0 v(k15)=0 v(kb15)={vdd}
.ic v(r1)={vdd} v(r2)={vdd} v(r3)={vdd} v(r4)={vdd} v(r5)={vdd} v(r6)={vdd} v(r7)={vdd} v(r8)={vdd}
.ic v(r9)={vdd} v(r10)={vdd} v(r11)={vdd} v(r12)={vdd} v(r13)={vdd} v(r14)={vdd} v(r15)={vdd}
.ic v(rb1)=0 v(rb2)=0 v(rb3)=0 v(rb4)=0 v(rb5)=0 v(rb6)=0 v(rb7)=0 v(rb8)=0
.ic v(rb9)=0 v(rb10)=0 v(rb11)=0 v(rb12)=0 v(rb13)=0 v(rb14)=0 v(rb15)=0

.save v(q) v(wbl) v(wblb) v(wwl) v(vdd)
.tran 0.5n {20n + vdd*1000n}

* ----------------------------------------------------------------------------
* Flip point
* ----------------------------------------------------------------------------
* The figure is voided (-9999) unless Q starts high and crosses VDD/2 exactly once,
* inside the sweep.
.control
run
let vd = v(vdd)[0]
let half = vd/2
let n = length(v(q))

* start state: Q at 5 ns, settled and before WBL moves
let ks = 0
while time[ks] lt 5n
  let ks = ks + 1
end
let qs = v(q)[ks]
let wwls = v(wwl)[ks]
let wblbs = v(wblb)[ks]
echo "q_start_v = $&qs"
echo "wwl_start_v = $&wwls"
echo "wblb_start_v = $&wblbs"

* crossings of VDD/2 by Q, and WBL at the first one
let flips = 0
let vflip = -1
let k = 1
let above = v(q)[0] gt half
while k < n
  let now = v(q)[k] gt half
  if now ne above
    let flips = flips + 1
    if vflip lt 0
      let fr = (v(q)[k-1] - half)/(v(q)[k-1] - v(q)[k])
      let vflip = v(wbl)[k-1] + fr*(v(wbl)[k] - v(wbl)[k-1])
    end
    let above = now
  end
  let k = k + 1
end
echo "flips = $&flips"

* validity
let valid = 0
if qs gt 0.9*vd
  if flips eq 1
    if vflip lt 0.999*vd
      if vflip gt 0
        let valid = 1
      end
    end
  end
end
echo "valid = $&valid"
if valid eq 1
  let margin = vflip*1000
else
  let margin = -9999
end
echo "margin_mv = $&margin"
.endc
.end
