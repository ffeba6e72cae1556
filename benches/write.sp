Finro write margin: one cell, WWL and WBLB at VDD, WBL ramped down from VDD
* write.margin_mv = WBL voltage (mV) at which Q crosses VDD/2, sweeping WBL down slowly
* (quasi-static: 1 mV/ns, far slower than the cell's nanosecond time constants).
* The cell starts from Q = 1 (.ic), the state the sweep must overturn. The figure is
* voided (set to -9999) unless Q starts high and crosses VDD/2 exactly once, inside the
* sweep (design review R9); write.valid says which.
.include macro/wires.sp

Vdd vdd 0 {vdd}
Vwwl wwl 0 {vdd}
Vwblb wblb 0 {vdd}
* WBL: held at VDD for 10 ns, then ramped down to 0 V at 1 mV/ns, then held at 0 V.
Vwbl wbl 0 pwl(0 {vdd} 10n {vdd} {10n + vdd*1000n} 0 {20n + vdd*1000n} 0)
Vrwl rwl 0 0
Vrbl rbl 0 {vdd}

Xc wbl wblb wwl rwl rbl q qb vdd 0 finro_cell
Xw rbl wbl wblb 0 finro_wload_col

.ic v(q)={vdd} v(qb)=0
.save v(q) v(qb) v(wbl) v(vdd)
.tran 0.5n {20n + vdd*1000n}

.control
run
let vd = v(vdd)[0]
let half = vd/2
let n = length(v(q))
* start state: Q at 5 ns, settled and before WBL moves at 10 ns
let ks = 0
while time[ks] lt 5n
  let ks = ks + 1
end
let qs = v(q)[ks]
echo "q_start_v = $&qs"
* count every crossing of VDD/2 by Q, and where the first falling one happens
let flips = 0
let vflip = -1
let k = 1
let above = v(q)[0] gt half
while k < n
  let now = v(q)[k] gt half
  if now ne above
    let flips = flips + 1
    if vflip lt 0
      * linear interpolation of WBL at the crossing
      let fr = (v(q)[k-1] - half)/(v(q)[k-1] - v(q)[k])
      let vflip = v(wbl)[k-1] + fr*(v(wbl)[k] - v(wbl)[k-1])
    end
    let above = now
  end
  let k = k + 1
end
echo "flips = $&flips"
* valid: Q started high, one crossing, and the crossing inside the ramp (WBL below VDD)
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
