* ----------------------------------------------------------------------------
* wl_gates.sp: a wordline's access gates across 16 columns
* ----------------------------------------------------------------------------
* A write wordline seen from its driver: the 32 write access gates of one row, each
* with its bitline and storage node at the same level, and the drawn column's wire.
.subckt finro_wl_gates_w WL VARR VSS
XW WL VSS finro_wload_wwl
XA VARR WL VARR VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
XB VSS  WL VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
.ends finro_wl_gates_w

* A read wordline: the 16 read access gates, the precharged bitline on both sides.
.subckt finro_wl_gates_r WL VARR VSS
XW WL VSS finro_wload_rwl
XA VARR WL VARR VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
.ends finro_wl_gates_r
