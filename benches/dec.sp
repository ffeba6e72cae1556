Finro bench dec: write-port row decoder over every one-bit address step, one range a run
* ----------------------------------------------------------------------------
* dec.sp: row decoder selection, glitches and delays
* ----------------------------------------------------------------------------
.include macro/wires.sp

.param cyc = 8n
.param tr  = 100p

* ----------------------------------------------------------------------------
* Write-wordline loads
* ----------------------------------------------------------------------------
* One row of 16 cells holding 1, with the wordline wire. The bitlines write 1, so a
* selected row loads its wordline without flipping.
.subckt dec_bench_cells WL VARR VSS vs=1.8
XW WL VSS finro_wload_wwl
Xc0  VARR VSS WL VSS VARR q0 qb0 VARR VSS finro_cell
Xc1  VARR VSS WL VSS VARR q1 qb1 VARR VSS finro_cell
Xc2  VARR VSS WL VSS VARR q2 qb2 VARR VSS finro_cell
Xc3  VARR VSS WL VSS VARR q3 qb3 VARR VSS finro_cell
Xc4  VARR VSS WL VSS VARR q4 qb4 VARR VSS finro_cell
Xc5  VARR VSS WL VSS VARR q5 qb5 VARR VSS finro_cell
Xc6  VARR VSS WL VSS VARR q6 qb6 VARR VSS finro_cell
Xc7  VARR VSS WL VSS VARR q7 qb7 VARR VSS finro_cell
Xc8  VARR VSS WL VSS VARR q8 qb8 VARR VSS finro_cell
Xc9  VARR VSS WL VSS VARR q9 qb9 VARR VSS finro_cell
Xc10 VARR VSS WL VSS VARR q10 qb10 VARR VSS finro_cell
Xc11 VARR VSS WL VSS VARR q11 qb11 VARR VSS finro_cell
Xc12 VARR VSS WL VSS VARR q12 qb12 VARR VSS finro_cell
Xc13 VARR VSS WL VSS VARR q13 qb13 VARR VSS finro_cell
Xc14 VARR VSS WL VSS VARR q14 qb14 VARR VSS finro_cell
Xc15 VARR VSS WL VSS VARR q15 qb15 VARR VSS finro_cell
.ic v(q0)={vs}  v(q1)={vs}  v(q2)={vs}  v(q3)={vs}  v(q4)={vs}  v(q5)={vs}  v(q6)={vs}  v(q7)={vs}
.ic v(q8)={vs}  v(q9)={vs}  v(q10)={vs} v(q11)={vs} v(q12)={vs} v(q13)={vs} v(q14)={vs} v(q15)={vs}
.ic v(qb0)=0  v(qb1)=0  v(qb2)=0  v(qb3)=0  v(qb4)=0  v(qb5)=0  v(qb6)=0  v(qb7)=0
.ic v(qb8)=0  v(qb9)=0  v(qb10)=0 v(qb11)=0 v(qb12)=0 v(qb13)=0 v(qb14)=0 v(qb15)=0
.ends dec_bench_cells

* The same row seen from its wordline (finro_wl_gates_w): rows 1 to 14 use it, because
* full cells on all 16 rows make the bench five times slower. Its EN-to-wordline delay is
* within 1 ps of a full row at 1.8 V typical and 10 ps (1.6%) faster at 1.33 V slow
* -40 C, so the delay figures include rows 0 and 15.
.include benches/wl_gates.sp

* ----------------------------------------------------------------------------
* Row checks
* ----------------------------------------------------------------------------
* Chained along the 16 rows: the highest unselected wordline (G), rows wrong while
* the strobe is high (W) and rows compared (N).
.subckt dec_bench_check WL ADDR STB GIN GOUT WIN WOUT NIN NOUT VSS row=0 vs=1.8
Bg GOUT VSS v = max(v(GIN), v(WL)*(abs(v(ADDR)-{row}) > 0.5))
Bw WOUT VSS v = v(WIN) + v(STB)*abs((v(WL) > {vs/2}) - (abs(v(ADDR)-{row}) < 0.5))
Bn NOUT VSS v = v(NIN) + v(STB)
.ends dec_bench_check

* ----------------------------------------------------------------------------
* One range: drivers, decoder, rows
* ----------------------------------------------------------------------------
.subckt dec_bench_range UA0 UA1 UA2 UA3 UEN USTB vs=1.8
Vdut vdut 0 {vs}
Vdrv vdrv 0 {vs}
Varr varr 0 {vs}

* drivers
Ea0  sa0 0 UA0 0 {vs}
Ea1  sa1 0 UA1 0 {vs}
Ea2  sa2 0 UA2 0 {vs}
Ea3  sa3 0 UA3 0 {vs}
Een  sen 0 UEN 0 {vs}
XBa0 sa0 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
XBa1 sa1 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
XBa2 sa2 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
XBa3 sa3 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
XBen sen 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

XD a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdut 0 finro_decw

* expected row, from the unit address
Baddr addr 0 v = (v(UA0) > 0.5) + 2*(v(UA1) > 0.5) + 4*(v(UA2) > 0.5) + 8*(v(UA3) > 0.5)
Bstb stb 0 v = v(USTB)

* rows: checks, then loads
Xk0  wl0  addr stb   0 g0    0 w0    0 n0  0 dec_bench_check row=0 vs={vs}
Xk1  wl1  addr stb  g0 g1   w0 w1   n0 n1  0 dec_bench_check row=1 vs={vs}
Xk2  wl2  addr stb  g1 g2   w1 w2   n1 n2  0 dec_bench_check row=2 vs={vs}
Xk3  wl3  addr stb  g2 g3   w2 w3   n2 n3  0 dec_bench_check row=3 vs={vs}
Xk4  wl4  addr stb  g3 g4   w3 w4   n3 n4  0 dec_bench_check row=4 vs={vs}
Xk5  wl5  addr stb  g4 g5   w4 w5   n4 n5  0 dec_bench_check row=5 vs={vs}
Xk6  wl6  addr stb  g5 g6   w5 w6   n5 n6  0 dec_bench_check row=6 vs={vs}
Xk7  wl7  addr stb  g6 g7   w6 w7   n6 n7  0 dec_bench_check row=7 vs={vs}
Xk8  wl8  addr stb  g7 g8   w7 w8   n7 n8  0 dec_bench_check row=8 vs={vs}
Xk9  wl9  addr stb  g8 g9   w8 w9   n8 n9  0 dec_bench_check row=9 vs={vs}
Xk10 wl10 addr stb  g9 g10  w9 w10  n9 n10 0 dec_bench_check row=10 vs={vs}
Xk11 wl11 addr stb g10 g11 w10 w11 n10 n11 0 dec_bench_check row=11 vs={vs}
Xk12 wl12 addr stb g11 g12 w11 w12 n11 n12 0 dec_bench_check row=12 vs={vs}
Xk13 wl13 addr stb g12 g13 w12 w13 n12 n13 0 dec_bench_check row=13 vs={vs}
Xk14 wl14 addr stb g13 g14 w13 w14 n13 n14 0 dec_bench_check row=14 vs={vs}
Xk15 wl15 addr stb g14 g15 w14 w15 n14 n15 0 dec_bench_check row=15 vs={vs}

Xl0  wl0  varr 0 dec_bench_cells vs={vs}
Xl1  wl1  varr 0 finro_wl_gates_w
Xl2  wl2  varr 0 finro_wl_gates_w
Xl3  wl3  varr 0 finro_wl_gates_w
Xl4  wl4  varr 0 finro_wl_gates_w
Xl5  wl5  varr 0 finro_wl_gates_w
Xl6  wl6  varr 0 finro_wl_gates_w
Xl7  wl7  varr 0 finro_wl_gates_w
Xl8  wl8  varr 0 finro_wl_gates_w
Xl9  wl9  varr 0 finro_wl_gates_w
Xl10 wl10 varr 0 finro_wl_gates_w
Xl11 wl11 varr 0 finro_wl_gates_w
Xl12 wl12 varr 0 finro_wl_gates_w
Xl13 wl13 varr 0 finro_wl_gates_w
Xl14 wl14 varr 0 finro_wl_gates_w
Xl15 wl15 varr 0 dec_bench_cells vs={vs}
.ends dec_bench_range

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Address walk: 65 addresses that take every one-bit step between rows in both
* directions (an Euler circuit of the 4-cube), one a cycle, moving at the cycle start
* while EN is low:
*   0 1 0 2 3 2 0 4 5 4 6 7 6 4 0 8 9 8 10 11 10 8 12 13 12 14 15 13 15 11 9 11 15 7 5
*   7 3 1 5 1 9 13 5 13 9 1 3 11 3 7 15 14 10 14 6 2 10 2 6 14 12 4 12 8 0
* EN is high from 2 to 5 ns of each cycle, and the strobe samples the wordlines from
* 4.4 to 5 ns. At 1.33 V slow -40 C the selected wordline is at half swing 1.56 ns
* after the unit EN edge, and the buffers take 0.9 ns of that.
VUa0 ua0 0 PWL(0 0 {1*cyc} 0 {1*cyc+tr} 1 {2*cyc} 1 {2*cyc+tr} 0 {4*cyc} 0 {4*cyc+tr} 1
+ {5*cyc} 1 {5*cyc+tr} 0 {8*cyc} 0 {8*cyc+tr} 1 {9*cyc} 1 {9*cyc+tr} 0
+ {11*cyc} 0 {11*cyc+tr} 1 {12*cyc} 1 {12*cyc+tr} 0 {16*cyc} 0 {16*cyc+tr} 1
+ {17*cyc} 1 {17*cyc+tr} 0 {19*cyc} 0 {19*cyc+tr} 1 {20*cyc} 1 {20*cyc+tr} 0
+ {23*cyc} 0 {23*cyc+tr} 1 {24*cyc} 1 {24*cyc+tr} 0 {26*cyc} 0 {26*cyc+tr} 1
+ {51*cyc} 1 {51*cyc+tr} 0)
VUa1 ua1 0 PWL(0 0 {3*cyc} 0 {3*cyc+tr} 1 {6*cyc} 1 {6*cyc+tr} 0
+ {10*cyc} 0 {10*cyc+tr} 1 {13*cyc} 1 {13*cyc+tr} 0 {18*cyc} 0 {18*cyc+tr} 1
+ {21*cyc} 1 {21*cyc+tr} 0 {25*cyc} 0 {25*cyc+tr} 1 {27*cyc} 1 {27*cyc+tr} 0
+ {28*cyc} 0 {28*cyc+tr} 1 {30*cyc} 1 {30*cyc+tr} 0 {31*cyc} 0 {31*cyc+tr} 1
+ {34*cyc} 1 {34*cyc+tr} 0 {35*cyc} 0 {35*cyc+tr} 1 {37*cyc} 1 {37*cyc+tr} 0
+ {46*cyc} 0 {46*cyc+tr} 1 {60*cyc} 1 {60*cyc+tr} 0)
VUa2 ua2 0 PWL(0 0 {7*cyc} 0 {7*cyc+tr} 1 {14*cyc} 1 {14*cyc+tr} 0
+ {22*cyc} 0 {22*cyc+tr} 1 {29*cyc} 1 {29*cyc+tr} 0 {32*cyc} 0 {32*cyc+tr} 1
+ {36*cyc} 1 {36*cyc+tr} 0 {38*cyc} 0 {38*cyc+tr} 1 {39*cyc} 1 {39*cyc+tr} 0
+ {41*cyc} 0 {41*cyc+tr} 1 {44*cyc} 1 {44*cyc+tr} 0 {49*cyc} 0 {49*cyc+tr} 1
+ {52*cyc} 1 {52*cyc+tr} 0 {53*cyc} 0 {53*cyc+tr} 1 {55*cyc} 1 {55*cyc+tr} 0
+ {58*cyc} 0 {58*cyc+tr} 1 {63*cyc} 1 {63*cyc+tr} 0)
VUa3 ua3 0 PWL(0 0 {15*cyc} 0 {15*cyc+tr} 1 {33*cyc} 1 {33*cyc+tr} 0
+ {40*cyc} 0 {40*cyc+tr} 1 {42*cyc} 1 {42*cyc+tr} 0 {43*cyc} 0 {43*cyc+tr} 1
+ {45*cyc} 1 {45*cyc+tr} 0 {47*cyc} 0 {47*cyc+tr} 1 {48*cyc} 1 {48*cyc+tr} 0
+ {50*cyc} 0 {50*cyc+tr} 1 {54*cyc} 1 {54*cyc+tr} 0 {56*cyc} 0 {56*cyc+tr} 1
+ {57*cyc} 1 {57*cyc+tr} 0 {59*cyc} 0 {59*cyc+tr} 1 {61*cyc} 1 {61*cyc+tr} 0
+ {62*cyc} 0 {62*cyc+tr} 1 {64*cyc} 1 {64*cyc+tr} 0)
VUen uen 0 PULSE(0 1 2n {tr} {tr} {3n-tr} {cyc})
* Each strobe has exactly 0.5 ns of unit area, so its integral counts cycles.
VUstb ustb 0 PULSE(0 1 4.4n {tr} {tr} 0.4n {cyc})

* One range a run (dec_lv = 0 or 1, set by each row): with both in one transient every
* time point of either range evaluates both decoders.
.param vs_full = {vdd}
.param vs_lv = {vdd_lv}
.param vs_run = {dec_lv ? vs_lv : vs_full}
Xr ua0 ua1 ua2 ua3 uen ustb dec_bench_range vs={vs_run}

.save v(uen) v(xr.en) v(xr.wl0) v(xr.wl1) v(xr.wl15) v(xr.g15) v(xr.w15) v(xr.n15)
.tran 20p {65*cyc} 0 0.5n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* selection
.meas tran wsum integ v(xr.w15) from=0 to={65*cyc}
.meas tran nsum integ v(xr.n15) from=0 to={65*cyc}
.meas tran wrong_rows param='abs(ceil(wsum/0.5n - 0.01))'
.meas tran wrong_rows_checked param='floor(nsum/0.5n + 0.5)'

* glitch
.meas tran gmax max v(xr.g15) from=0 to={65*cyc}
.meas tran glitch_mv param='1000*gmax'
.meas tran addresses param='floor(nsum/8n + 0.5)'

* delays: rows 0 and 15 (cells) in cycles 0 and 26, row 1 (access devices) in cycle 1
.meas tran er0 trig v(xr.en) val={vs_run/2} rise=1 targ v(xr.wl0) val={vs_run/2} rise=1
.meas tran ef0 trig v(xr.en) val={vs_run/2} fall=1 targ v(xr.wl0) val={vs_run/2} fall=1
.meas tran er1 trig v(xr.en) val={vs_run/2} rise=2 targ v(xr.wl1) val={vs_run/2} rise=1
.meas tran ef1 trig v(xr.en) val={vs_run/2} fall=2 targ v(xr.wl1) val={vs_run/2} fall=1
.meas tran er15 trig v(xr.en) val={vs_run/2} rise=27 targ v(xr.wl15) val={vs_run/2} rise=1
.meas tran ef15 trig v(xr.en) val={vs_run/2} fall=27 targ v(xr.wl15) val={vs_run/2} fall=1
.meas tran en_to_wl_ns param='1e9*max(max(er0, er1), er15)'
.meas tran wl_fall_ns param='1e9*max(max(ef0, ef1), ef15)'
.meas tran delay_count param='(er0 > 0) + (ef0 > 0) + (er1 > 0) + (ef1 > 0) + (er15 > 0) + (ef15 > 0)'

.end
