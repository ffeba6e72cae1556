* finro_sense: skewed-inverter single-ended sense (architecture, Blocks). SO = not RBL:
* SO high means the selected cell read a zero. Drives the keeper gates, one kit latch
* input (about 2 fF) and a 5 fF wire.
.subckt finro_sense RBL SO VDD VSS
* Strong PMOS: 3.0 um at minimum length, two 1.5 um fingers sharing the SO drain. A 7:1
* width ratio puts the trip point near VDD - |Vtp| (0.95 V at 1.8 V typical, 0.67 V at
* 1.33 V slow cold) and lifts SO in tens of ps once RBL falls past it.
XP SO RBL VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.87 pd=3.58 ps=7.16
* Weak NMOS: minimum width, and minimum length, where this kit's short-channel threshold
* is highest (longer NMOS lower the trip point at 1.33 V cold). It only returns SO low
* during precharge.
XN SO RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends finro_sense
