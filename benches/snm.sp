Finro bench snm: hold static noise margin of one bit cell, loop broken on the same instance
* Bias of a cell in hold (architecture, Blocks): WWL = RWL = 0, RBL precharged to VDD, the
* write bitlines held by the write driver at D and not D. Both data states are swept.
* Curve A: QB against Q (Q forced); curve B: Q against QB (QB forced), on the same
* instance, so a mismatch sample is one cell. finro.snm (post) finds the largest square
* in each lobe and prints the smaller, hold_mv, and the loop gain at the trip point.
Xc wbl wblb 0 0 vdd q qb vdd 0 finro_cell
VDD vdd 0 {vdd}
Vwbl wbl 0 0
Vwblb wblb 0 {vdd}
* Loop breaking: each node has a drive behind a resistor, 1 mOhm while it is swept and
* 1 TOhm while its own inverter runs free (bench elements only, no part of the macro).
Vq sq 0 0
Rq sq q 1e12
Vqb sqb 0 0
Rqb sqb qb 1e12
.control
op
let vs = v(vdd)
let step = vs/600
* Vectors live in the plot that made them: keep the supply and step as strings.
set vs = "$&vs"
set step = "$&step"
foreach d 0 1
  if $d = 0
    alter Vwbl dc = 0
    alter Vwblb dc = $vs
  else
    alter Vwbl dc = $vs
    alter Vwblb dc = 0
  end
  alter Rq = 1e-3
  alter Rqb = 1e12
  dc Vq 0 $vs $step
  wrdata hold_d{$d}_a.txt v(qb)
  alter Rq = 1e12
  alter Rqb = 1e-3
  dc Vqb 0 $vs $step
  wrdata hold_d{$d}_b.txt v(q)
end
.endc
.end
