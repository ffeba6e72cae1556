Finro bench leak: standby leakage per bit
* ----------------------------------------------------------------------------
* leak.sp: standby leakage of one cell, both states
* ----------------------------------------------------------------------------
* The write drivers hold the opposite word, the bias that leaks most: each access
* device then sees the full supply between its bitline and the node it faces. A
* cell's current is all that the three sources at VDD deliver into it: the cell
* supply, RBL and the high write bitline, averaged over the last 50 ns of a settled run.

* cell A: D = 1, write drivers holding 0
VddA vddA 0 {vdd}
VrblA rblA 0 {vdd}
VwblA wblA 0 0
VwblbA wblbA 0 {vdd}
VwwlA wwlA 0 0
VrwlA rwlA 0 0
XA wblA wblbA wwlA rwlA rblA qA qbA vddA 0 finro_cell

* cell B: D = 0, write drivers holding 1
VddB vddB 0 {vdd}
VrblB rblB 0 {vdd}
VwblB wblB 0 {vdd}
VwblbB wblbB 0 0
VwwlB wwlB 0 0
VrwlB rwlB 0 0
XB wblB wblbB wwlB rwlB rblB qB qbB vddB 0 finro_cell

.ic v(qA)={vdd} v(qbA)=0 v(qB)=0 v(qbB)={vdd}
.save v(qA) v(qB) v(vddA) i(VddA) i(VrblA) i(VwblbA) i(VddB) i(VrblB) i(VwblB)
.tran 1n 200n

.control
run
* a source's current is positive into its + node: delivered current is -i()
meas tran iddA avg i(VddA) from=150n to=200n
meas tran irblA avg i(VrblA) from=150n to=200n
meas tran iwblbA avg i(VwblbA) from=150n to=200n
meas tran iddB avg i(VddB) from=150n to=200n
meas tran irblB avg i(VrblB) from=150n to=200n
meas tran iwblB avg i(VwblB) from=150n to=200n
let ia = -(iddA + irblA + iwblbA)*1e9
let ib = -(iddB + irblB + iwblB)*1e9
let wbla = -iwblbA*1e9
let wblb = -iwblB*1e9
let rblb = -irblB*1e9
let n = length(time)
let h = v(vddA)[0]/2
let states = (v(qA)[n-1] gt h) + (v(qB)[n-1] lt h)
let worst = ia
if ib gt ia
  let worst = ib
end
echo "one_na = $&ia"
echo "zero_na = $&ib"
echo "one_wblb_na = $&wbla"
echo "zero_wbl_na = $&wblb"
echo "zero_rbl_na = $&rblb"
echo "states = $&states"
echo "per_bit_na = $&worst"
.endc
.end
