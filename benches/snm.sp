Finro bench snm: hold static noise margin of one bit cell
* ----------------------------------------------------------------------------
* snm.sp: hold noise margin, loop broken on one cell
* ----------------------------------------------------------------------------
* Curves A (QB against Q) and B (Q against QB) come from the same instance, so a
* mismatch sample is one cell; finro.snm reads them.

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
