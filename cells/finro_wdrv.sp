* ----------------------------------------------------------------------------
* finro_wdrv: write driver of one column
* ----------------------------------------------------------------------------
* WBL follows D through two inverters and WBLB through an always-on transmission gate
* and one inverter, so the two bitlines cross within a few tens of ps.
* Junctions: single-finger ad=as=0.29*w um2, pd=ps=2*(w+0.29) um.
.subckt finro_wdrv D WBL WBLB VDD VSS

* input inverter
* Drives the WBL output inverter, about 7 fF. Near minimum, with the gate below: D is
* latched in the low phase, a phase ahead of the write, so the driver's delay is on no
* path, and its input is the logic's load, switched with every word.
XPI DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay-matching transmission gate
* About the input inverter's resistance into the same load, PMOS the wider so that the
* rising DD edge is the faster one (the output inverter trips above VDD/2 at slow and cold).
XPT DD VSS D VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT DD VDD D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* Each bitline is about 20 fF: 8 fF of wire, 10 fF of 16 access drains, 2 fF of its own.
* NMOS 1.5 um, 1.8 times the 0.84 um access device, sinks the written cell's current
* against its 0.42/0.25 um pull-up with the low bitline peaking at 154 mV (1.98 V, fast
* NMOS slow PMOS, 125 C), well under the cell's flip point (428 mV at 1.33 V, slow NMOS
* fast PMOS). PMOS 3 um gives the rising bitline about the falling edge's speed.
XPB WBL DB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB WBL DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPBB WBLB DD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNBB WBLB DD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends finro_wdrv
