* ----------------------------------------------------------------------------
* finro_wdrv: write driver of one column
* ----------------------------------------------------------------------------
* WBL follows D through two inverters and WBLB through an always-on transmission gate
* and one inverter, so the two bitlines cross within a few tens of ps.
* Junctions: single-finger ad=as=0.29*w um2, pd=ps=2*(w+0.29) um.
.subckt finro_wdrv D WBL WBLB VDD VSS

* input inverter
* Drives the WBL output inverter, about 7 fF.
XPI DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNI DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* delay-matching transmission gate
* About the input inverter's resistance into the same load. PMOS 2 um, not 1.3: the
* output inverter trips above VDD/2 at slow and cold, so the rising DD edge must be the
* faster one. Skew at 1.33 V slow -40 C: 34 ps, against 50 ps with 1.3 um.
XPT DD VSS D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT DD VDD D VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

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
