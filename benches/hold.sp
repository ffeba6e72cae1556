Finro read-bitline hold: a read one against 15 leaking cells, both ranges
* Two copies of the column (finro_column with finro_wload_col on its bitlines), one at
* {vdd} with LV = 0 (both keeper legs), one at {vdd_lv} with LV = 1 (one leg).
* In each: row 0 is selected (RWL0 high) and stores a read one (Q = 1, its stack off);
* rows 1-15 are unselected and store the leaking value (Q = 0, QB-gated device on).
* RBL is precharged, PRE_B rises at 2 ns (100 ps edge), RWL0 rises at 2.1 ns.
*   full_mv = lowest RBL from PRE_B high (2.1 ns) through 10 ns, minus trip_full_v;
*   lv_mv   = the same through 25 ns, minus trip_lv_v.
* Trip points (design review R7): a DC sweep of RBL on the same column instance, forced
* through RF (0.01 ohm) from VF; SO crossing half its supply. RF is then set to 1e15 ohm,
* so that RBL floats on the keeper in the transient. states_full / states_lv count the
* cells still in their set state at the end (16 each), the check that the figure
* compared what it says.
.include macro/wires.sp
.include cells/finro_column.sp

Vdd vdd 0 {vdd}
Vddlv vdd_lv 0 {vdd_lv}

* full range: LV = 0, supply {vdd}
Xf wblf wblbf
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0f 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ prebf 0 rblf sof vdd 0 finro_column
Xwf rblf wblf wblbf 0 finro_wload_col
Xwrf rwl0f 0 finro_wload_wl
Xwpf prebf 0 finro_wload_preb
* SO's load: its wire and one kit latch input (about 2 fF)
Xwsf sof 0 finro_wload_pin
Clatf sof 0 2f
Vwblf wblf 0 0
Vwblbf wblbf 0 {vdd}
Vprebf prebf 0 pwl(0 0 2n 0 2.1n {vdd})
Vrwlf rwl0f 0 pwl(0 0 2.1n 0 2.2n {vdd})
VFf vff 0 0
RFf vff rblf 0.01

* low-voltage range: LV = 1, supply {vdd_lv}
Xl wbll wblbl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0l 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ prebl vdd_lv rbll sol vdd_lv 0 finro_column
Xwl rbll wbll wblbl 0 finro_wload_col
Xwrl rwl0l 0 finro_wload_wl
Xwpl prebl 0 finro_wload_preb
Xwsl sol 0 finro_wload_pin
Clatl sol 0 2f
Vwbll wbll 0 0
Vwblbl wblbl 0 {vdd_lv}
Vprebl prebl 0 pwl(0 0 2n 0 2.1n {vdd_lv})
Vrwll rwl0l 0 pwl(0 0 2.1n 0 2.2n {vdd_lv})
VFl vfl 0 0
RFl vfl rbll 0.01

* The written data on the bitlines (WBL = 0, WBLB = 1) matches the 15 leaking cells.
.ic v(xf.xc0.q)={vdd} v(xf.xc0.qb)=0 v(xf.xc1.q)=0 v(xf.xc1.qb)={vdd} v(xf.xc2.q)=0 v(xf.xc2.qb)={vdd} v(xf.xc3.q)=0 v(xf.xc3.qb)={vdd}
.ic v(xf.xc4.q)=0 v(xf.xc4.qb)={vdd} v(xf.xc5.q)=0 v(xf.xc5.qb)={vdd} v(xf.xc6.q)=0 v(xf.xc6.qb)={vdd} v(xf.xc7.q)=0 v(xf.xc7.qb)={vdd}
.ic v(xf.xc8.q)=0 v(xf.xc8.qb)={vdd} v(xf.xc9.q)=0 v(xf.xc9.qb)={vdd} v(xf.xc10.q)=0 v(xf.xc10.qb)={vdd} v(xf.xc11.q)=0 v(xf.xc11.qb)={vdd}
.ic v(xf.xc12.q)=0 v(xf.xc12.qb)={vdd} v(xf.xc13.q)=0 v(xf.xc13.qb)={vdd} v(xf.xc14.q)=0 v(xf.xc14.qb)={vdd} v(xf.xc15.q)=0 v(xf.xc15.qb)={vdd}
.nodeset v(xf.xc0.q)={vdd} v(xf.xc0.qb)=0 v(xf.xc1.q)=0 v(xf.xc1.qb)={vdd} v(xf.xc2.q)=0 v(xf.xc2.qb)={vdd} v(xf.xc3.q)=0 v(xf.xc3.qb)={vdd}
.nodeset v(xf.xc4.q)=0 v(xf.xc4.qb)={vdd} v(xf.xc5.q)=0 v(xf.xc5.qb)={vdd} v(xf.xc6.q)=0 v(xf.xc6.qb)={vdd} v(xf.xc7.q)=0 v(xf.xc7.qb)={vdd}
.nodeset v(xf.xc8.q)=0 v(xf.xc8.qb)={vdd} v(xf.xc9.q)=0 v(xf.xc9.qb)={vdd} v(xf.xc10.q)=0 v(xf.xc10.qb)={vdd} v(xf.xc11.q)=0 v(xf.xc11.qb)={vdd}
.nodeset v(xf.xc12.q)=0 v(xf.xc12.qb)={vdd} v(xf.xc13.q)=0 v(xf.xc13.qb)={vdd} v(xf.xc14.q)=0 v(xf.xc14.qb)={vdd} v(xf.xc15.q)=0 v(xf.xc15.qb)={vdd}
.ic v(rblf)={vdd} v(sof)=0
.ic v(xl.xc0.q)={vdd_lv} v(xl.xc0.qb)=0 v(xl.xc1.q)=0 v(xl.xc1.qb)={vdd_lv} v(xl.xc2.q)=0 v(xl.xc2.qb)={vdd_lv} v(xl.xc3.q)=0 v(xl.xc3.qb)={vdd_lv}
.ic v(xl.xc4.q)=0 v(xl.xc4.qb)={vdd_lv} v(xl.xc5.q)=0 v(xl.xc5.qb)={vdd_lv} v(xl.xc6.q)=0 v(xl.xc6.qb)={vdd_lv} v(xl.xc7.q)=0 v(xl.xc7.qb)={vdd_lv}
.ic v(xl.xc8.q)=0 v(xl.xc8.qb)={vdd_lv} v(xl.xc9.q)=0 v(xl.xc9.qb)={vdd_lv} v(xl.xc10.q)=0 v(xl.xc10.qb)={vdd_lv} v(xl.xc11.q)=0 v(xl.xc11.qb)={vdd_lv}
.ic v(xl.xc12.q)=0 v(xl.xc12.qb)={vdd_lv} v(xl.xc13.q)=0 v(xl.xc13.qb)={vdd_lv} v(xl.xc14.q)=0 v(xl.xc14.qb)={vdd_lv} v(xl.xc15.q)=0 v(xl.xc15.qb)={vdd_lv}
.nodeset v(xl.xc0.q)={vdd_lv} v(xl.xc0.qb)=0 v(xl.xc1.q)=0 v(xl.xc1.qb)={vdd_lv} v(xl.xc2.q)=0 v(xl.xc2.qb)={vdd_lv} v(xl.xc3.q)=0 v(xl.xc3.qb)={vdd_lv}
.nodeset v(xl.xc4.q)=0 v(xl.xc4.qb)={vdd_lv} v(xl.xc5.q)=0 v(xl.xc5.qb)={vdd_lv} v(xl.xc6.q)=0 v(xl.xc6.qb)={vdd_lv} v(xl.xc7.q)=0 v(xl.xc7.qb)={vdd_lv}
.nodeset v(xl.xc8.q)=0 v(xl.xc8.qb)={vdd_lv} v(xl.xc9.q)=0 v(xl.xc9.qb)={vdd_lv} v(xl.xc10.q)=0 v(xl.xc10.qb)={vdd_lv} v(xl.xc11.q)=0 v(xl.xc11.qb)={vdd_lv}
.nodeset v(xl.xc12.q)=0 v(xl.xc12.qb)={vdd_lv} v(xl.xc13.q)=0 v(xl.xc13.qb)={vdd_lv} v(xl.xc14.q)=0 v(xl.xc14.qb)={vdd_lv} v(xl.xc15.q)=0 v(xl.xc15.qb)={vdd_lv}
.ic v(rbll)={vdd_lv} v(sol)=0
.save v(rblf) v(sof) v(rbll) v(sol) v(vdd) v(vdd_lv) v(xf.xc0.q) v(xf.xc1.q) v(xf.xc2.q) v(xf.xc3.q) v(xf.xc4.q) v(xf.xc5.q) v(xf.xc6.q) v(xf.xc7.q) v(xf.xc8.q) v(xf.xc9.q) v(xf.xc10.q) v(xf.xc11.q) v(xf.xc12.q) v(xf.xc13.q) v(xf.xc14.q) v(xf.xc15.q) v(xl.xc0.q) v(xl.xc1.q) v(xl.xc2.q) v(xl.xc3.q) v(xl.xc4.q) v(xl.xc5.q) v(xl.xc6.q) v(xl.xc7.q) v(xl.xc8.q) v(xl.xc9.q) v(xl.xc10.q) v(xl.xc11.q) v(xl.xc12.q) v(xl.xc13.q) v(xl.xc14.q) v(xl.xc15.q)

.control
* trip points: SO crosses half its supply as RBL is swept up through 0.3-1.6 V (4 mV
* steps, interpolated; the range holds every corner's trip point)
dc vff 0.3 1.6 4m
let hf = v(vdd)[0]/2
meas dc trip_full_v when v(sof)=$&hf cross=1
echo "trip_full_v = $&trip_full_v"
* each analysis opens a new plot: keep the figure as a string variable
set tripf = "$&trip_full_v"
dc vfl 0.3 1.6 4m
let hl = v(vdd_lv)[0]/2
meas dc trip_lv_v when v(sol)=$&hl cross=1
echo "trip_lv_v = $&trip_lv_v"
set tripl = "$&trip_lv_v"
* release RBL: the forcing resistors open
alter rff = 1e15
alter rfl = 1e15
alter vff dc = 0
alter vfl dc = 0
tran 10p 28n
meas tran rbl_min_full min v(rblf) from=2.1n to=12.1n
meas tran rbl_min_lv min v(rbll) from=2.1n to=27.1n
let full = (rbl_min_full - $tripf)*1000
let lvm = (rbl_min_lv - $tripl)*1000
let n = length(time)
let hf = v(vdd)[0]/2
let hl = v(vdd_lv)[0]/2
let stf = (v(xf.xc0.q)[n-1] gt hf) + (v(xf.xc1.q)[n-1] lt hf) + (v(xf.xc2.q)[n-1] lt hf) + (v(xf.xc3.q)[n-1] lt hf)
let stf = stf + (v(xf.xc4.q)[n-1] lt hf) + (v(xf.xc5.q)[n-1] lt hf) + (v(xf.xc6.q)[n-1] lt hf) + (v(xf.xc7.q)[n-1] lt hf)
let stf = stf + (v(xf.xc8.q)[n-1] lt hf) + (v(xf.xc9.q)[n-1] lt hf) + (v(xf.xc10.q)[n-1] lt hf) + (v(xf.xc11.q)[n-1] lt hf)
let stf = stf + (v(xf.xc12.q)[n-1] lt hf) + (v(xf.xc13.q)[n-1] lt hf) + (v(xf.xc14.q)[n-1] lt hf) + (v(xf.xc15.q)[n-1] lt hf)
let stl = (v(xl.xc0.q)[n-1] gt hl) + (v(xl.xc1.q)[n-1] lt hl) + (v(xl.xc2.q)[n-1] lt hl) + (v(xl.xc3.q)[n-1] lt hl)
let stl = stl + (v(xl.xc4.q)[n-1] lt hl) + (v(xl.xc5.q)[n-1] lt hl) + (v(xl.xc6.q)[n-1] lt hl) + (v(xl.xc7.q)[n-1] lt hl)
let stl = stl + (v(xl.xc8.q)[n-1] lt hl) + (v(xl.xc9.q)[n-1] lt hl) + (v(xl.xc10.q)[n-1] lt hl) + (v(xl.xc11.q)[n-1] lt hl)
let stl = stl + (v(xl.xc12.q)[n-1] lt hl) + (v(xl.xc13.q)[n-1] lt hl) + (v(xl.xc14.q)[n-1] lt hl) + (v(xl.xc15.q)[n-1] lt hl)
echo "rbl_min_full_v = $&rbl_min_full"
echo "rbl_min_lv_v = $&rbl_min_lv"
echo "states_full = $&stf"
echo "states_lv = $&stl"
echo "full_mv = $&full"
echo "lv_mv = $&lvm"
.endc
.end
