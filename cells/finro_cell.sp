* ----------------------------------------------------------------------------
* finro_cell: 8T register-file bit cell
* ----------------------------------------------------------------------------
* Q = 0 turns the read stack on, so Q = 0 is the value that leaks into RBL.
* Junctions: ad = as = 0.29 um x w, pd = ps = 2 (w + 0.29) um; the read stack's
* shared middle diffusion counts half on each side.
* In the drawn column the Q-side pair (XPD1, XPG1) sits 1.52 um from the N-well edge,
* behind the read stack, and the QB-side pair (XPD2, XPG2) 0.34 um from it. The kit's
* nfet_01v8 and pfet_01v8 models (BSIM4, level 54) set no wpemod and none of the
* well-proximity parameters (web, wec, kvth0we, k2we, ku0we), and their wrapper
* subcircuits pass no sca, scb or scc, so a run with the distances given would be
* identical to one without: the skew is not modelled in this kit.
.subckt finro_cell WBL WBLB WWL RWL RBL Q QB VDD VSS

* store
* Pull-ups 0.42/0.25: weak enough that the access device wins at slow-NMOS
* fast-PMOS (write margin 430 mV at 1.33 V, -40 C), strong enough to hold the
* worst mismatch sample at ss down to 423 mV (518-525 mV at 0.35 um long).
XPU1 Q  QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 QB Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Pull-downs 0.64/0.18: no read beta ratio to meet; the width cuts threshold
* mismatch for retention, the length standby leakage.
XPD1 Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPD2 QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* write access
* 0.84 um, twice the pull-up: Q follows WBL down past the other inverter's
* trip point against the pull-up.
XPG1 WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG2 WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* read stack
* 0.84 um each: about 65 uA at RBL = 0.55 VDD (1.33 V, snfp) against a 5 uA
* keeper leg, to pull about 25 fF of RBL through the trip point in budget.
XRD RS  QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=0.84 ps=2.26
XRA RBL RWL RS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=0.84
.ends finro_cell
