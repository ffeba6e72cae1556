* finro_wdrv: write driver of one column (architecture, Blocks).
* WBL = D and WBLB = not D, both driven all the time; D is the data flop's output (WD_Q),
* held between writes, so the driver only has to be strong and its two edges close:
*   WBL  path: D -> input inverter -> WBL output inverter          (two inversions)
*   WBLB path: D -> always-on transmission gate -> WBLB output inverter (one inversion)
* The transmission gate, sized against the input inverter, stands in for its delay, so the two
* bitlines cross within a few tens of ps of each other.
* Load on each bitline: 8 fF of wire and 16 access drains (about 6 fF).
* Writing 0 the low bitline pulls Q down through the 0.64 um access NMOS against the
* 0.42/0.25 um pull-up: the output NMOS must be much stronger than the access device, so the
* bitline stays near 0 V while the cell current flows.
* Junctions: single-finger ad=as=0.29*w um2, pd=ps=2*(w+0.29) um.
* D pin load: about 2 um of gate (input inverter) plus, through the gate, the 4.5 um of
* the WBLB output inverter and the gate's own diffusion, about 10 fF in all.
.subckt finro_wdrv D WBL WBLB VDD VSS
* Input inverter: drives the WBL output inverter (about 7 fF); PMOS twice the NMOS.
XPI DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNI DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* Delay-matching transmission gate, always on: NMOS gate at VDD, PMOS gate at VSS. About the
* input inverter's resistance into the same 7 fF. PMOS 2 um (not 1.3): the output inverter
* trips above VDD/2 at slow and cold, so the rising DD edge must be the faster one; this
* halves the bitline skew at 1.33 V slow (56 -> 39 ps) for a few ps at typical.
XPT DD VSS D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT DD VDD D VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* Output inverters: NMOS 1.5 um, about 2.3 times the access NMOS, keeps the low bitline
* within about 0.1 V of VSS while it sinks the cell's write current; PMOS 3 um gives the
* rising bitline about the same edge rate into 15 fF.
XPB WBL DB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB WBL DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPBB WBLB DD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNBB WBLB DD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends finro_wdrv
