* ----------------------------------------------------------------------------
* finro_pre: read-bitline precharge and two-leg keeper
* ----------------------------------------------------------------------------
* VSS reaches no device here. It stays a port so that the column's blocks all take both
* rails, and the drawn periphery carries the VSS track past the precharge to the sense.
.subckt finro_pre RBL PRE_B SO LV VDD VSS

* precharge
* Raises RBL (about 25 fF with its wiring) from 0 V to 95% of VDD in 0.7 ns at 1.62 V and
* 1.3 ns at 1.33 V, slow and cold.
XPC RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* keeper, first leg
* Minimum width and 1 um long: 4.8 uA at 1.33 V against the read stack's 65 uA (slow NMOS,
* fast PMOS, 125 C, RBL at 0.55 VDD), and still far above the 0.2 nA that each unselected
* cell storing zero leaks into RBL at 1.98 V, fast, 125 C.
XK1 RBL SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, second leg, off while LV = 1
* The LV switch is twice the leg's width at minimum length, so that with LV = 0 this leg
* adds 4.3 uA to the first leg's 4.8 uA. KM counts half its diffusion on each device.
XK2 RBL SO KM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XKL KM LV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=0.84 ps=2.26
.ends finro_pre
