* finro_pre: read-bitline precharge and two-leg keeper (architecture, Blocks).
* Precharge PMOS on while PRE_B is low. The keeper holds a read one against the leakage of
* the unselected cells: leg 1 is a PMOS gated by SO; leg 2 is a PMOS gated by SO in series
* with a PMOS gated by LV, so LV = 1 drops the keeper to half strength in the low-voltage
* range, where the read stack is weak. SO high (RBL read a zero) turns both legs off.
* Junctions: single-finger ad=as=w*0.29 um2, pd=ps=2*(w+0.29) um; shared nodes less.
.subckt finro_pre RBL PRE_B SO LV VDD VSS
* Precharge: RBL (about 25 fF) from 0 V to 95% VDD in 0.8 ns at 1.62 V slow -40 C
* (budget 2.0 ns), 1.4 ns at 1.33 V (budget 5.0 ns).
XPC RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Keeper leg 1: minimum width, 1 um long, about 5 uA at 1.33 V against a read stack of
* 65 uA (slow-NMOS fast-PMOS, 125 C); the cells' leakage it holds is below 0.2 nA a cell.
XK1 RBL SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keeper leg 2: the same device as leg 1, fed through KM from the LV switch.
XK2 RBL SO KM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* LV switch: minimum length and twice the leg's width, so that with LV = 0 leg 2 is
* nearly as strong as leg 1; LV = 1 turns it off.
XKL KM LV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=0.84 ps=2.26
.ends finro_pre
