Finro bench retention: the supply at which the smaller hold lobe closes
* ----------------------------------------------------------------------------
* retention.sp: supply at which the hold lobe closes
* ----------------------------------------------------------------------------
* The sweeps of bench snm for D = 0, from 0.80 V down to 50 mV in 25 mV steps;
* finro.snm interpolates the supply at which the smaller lobe reaches zero.

Xc wbl wblb 0 0 vdd q qb vdd 0 finro_cell
VDD vdd 0 {vdd}
Vwbl wbl 0 0
Vwblb wblb 0 {vdd}
* Loop breaking as in bench snm: 1 mOhm on the swept node, 1 TOhm on the free one.
Vq sq 0 0
Rq sq q 1e12
Vqb sqb 0 0
Rqb sqb qb 1e12
.control
let mv = 800
while mv > 40
  let vs = mv/1000
  let step = vs/400
  alter VDD dc = $&vs
  alter Vwblb dc = $&vs
  alter Rq = 1e-3
  alter Rqb = 1e12
  dc Vq 0 $&vs $&step
  wrdata ret_{$&mv}_a.txt v(qb)
  alter Rq = 1e12
  alter Rqb = 1e-3
  dc Vqb 0 $&vs $&step
  wrdata ret_{$&mv}_b.txt v(q)
  let mv = mv - 25
end
.endc
.end
