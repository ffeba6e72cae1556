* finro_cell: 8T register-file bit cell (architecture, Blocks).
* A cross-coupled 6T store written through WBL/WBLB when WWL is high, and a decoupled
* two-transistor read stack: VSS - NMOS gated by QB - NMOS gated by RWL - RBL. RBL stays
* high for Q = 1 and is pulled down for Q = 0, so Q = 0 is the value that leaks into RBL.
* Q and QB are ports so that benches can break the loop on one instance.
* Junctions: single-finger ad=as=w*0.29 um2, pd=ps=2*(w+0.29) um; the read stack's shared
* middle diffusion counts half on each side.
.subckt finro_cell WBL WBLB WWL RWL RBL Q QB VDD VSS
* Pull-ups: minimum width, 0.35 um long: the weak PMOS that the write access must
* overpower at slow-NMOS fast-PMOS (write margin 0.43 V there at 1.33 V, -40 C, against
* 0.41 V at 0.25 um); off-current at fast 125 C 1.47 V: 0.02 nA, against 0.3 nA at
* 0.25 um and 10 nA at 0.15 um.
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Pull-downs: set the hold trip point and gain; the read is decoupled, so no beta ratio
* against an access device is needed. Slightly long (0.18 um) to cut standby leakage.
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Write access: twice the pull-up's width at minimum length, so that Q follows WBL down
* to the other inverter's trip point against the pull-up (write margin at slow-NMOS
* fast-PMOS, 1.33 V: 0.47 V at -40 C, against 0.43 V with 0.64 um).
XPG1 WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG2 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Read stack: QB-gated device at VSS, RWL-gated device at RBL, both 0.84 um at minimum
* length: about 65 uA at RBL = 0.55 VDD, 1.33 V, slow-NMOS fast-PMOS, 125 C, against a
* 5 uA keeper leg, for the 0.8 ns / 2.0 ns wordline-to-trip budget on about 25 fF of RBL.
XRD RS QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=0.84 ps=2.26
XRA RBL RWL RS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=0.84
.ends finro_cell
