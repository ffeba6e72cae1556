* ----------------------------------------------------------------------------
* finro_sense: skewed-inverter read sense
* ----------------------------------------------------------------------------
.subckt finro_sense RBL SO VDD VSS

* pull-up
* 3.0 um, as two 1.5 um fingers on separate diffusion strips in the drawn column, so SO
* carries two drain junctions, against a minimum NMOS: the 7:1 ratio
* puts the trip point near VDD - |Vtp| (0.95 V at 1.8 V typical, 0.67 V at 1.33 V slow and
* cold). SO then rises through half the supply 0.12 ns after RBL passes the trip point
* (0.22 ns at 1.33 V, slow and cold) into the keeper gates, a kit inverter (3 fF) and 5 fF
* of wire.
XP SO RBL VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16

* pull-down
* Minimum length, where this kit's short-channel threshold is highest: at 0.30 um the trip
* point at 1.33 V slow and cold falls from 0.67 V to 0.62 V. It only returns SO low during
* precharge.
XN SO RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends finro_sense
