* finro_column: one read column of 16 finro_cell rows with precharge, keeper and sense
* (architecture, Blocks). Wiring only: the level above adds the wire loads of the bitlines
* (finro_wload_col) and wordlines (finro_wload_wl). Row i is Xci on WWLi and RWLi, so a
* bench reaches a cell's storage node as xcol.xc3.q: each cell's Q and QB go to local nets
* named xcI.q and xcI.qb, which flatten to that name. RBL is a port.
.subckt finro_column WBL WBLB
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B LV RBL SO VDD VSS
Xc0 WBL WBLB WWL0 RWL0 RBL xc0.q xc0.qb VDD VSS finro_cell
Xc1 WBL WBLB WWL1 RWL1 RBL xc1.q xc1.qb VDD VSS finro_cell
Xc2 WBL WBLB WWL2 RWL2 RBL xc2.q xc2.qb VDD VSS finro_cell
Xc3 WBL WBLB WWL3 RWL3 RBL xc3.q xc3.qb VDD VSS finro_cell
Xc4 WBL WBLB WWL4 RWL4 RBL xc4.q xc4.qb VDD VSS finro_cell
Xc5 WBL WBLB WWL5 RWL5 RBL xc5.q xc5.qb VDD VSS finro_cell
Xc6 WBL WBLB WWL6 RWL6 RBL xc6.q xc6.qb VDD VSS finro_cell
Xc7 WBL WBLB WWL7 RWL7 RBL xc7.q xc7.qb VDD VSS finro_cell
Xc8 WBL WBLB WWL8 RWL8 RBL xc8.q xc8.qb VDD VSS finro_cell
Xc9 WBL WBLB WWL9 RWL9 RBL xc9.q xc9.qb VDD VSS finro_cell
Xc10 WBL WBLB WWL10 RWL10 RBL xc10.q xc10.qb VDD VSS finro_cell
Xc11 WBL WBLB WWL11 RWL11 RBL xc11.q xc11.qb VDD VSS finro_cell
Xc12 WBL WBLB WWL12 RWL12 RBL xc12.q xc12.qb VDD VSS finro_cell
Xc13 WBL WBLB WWL13 RWL13 RBL xc13.q xc13.qb VDD VSS finro_cell
Xc14 WBL WBLB WWL14 RWL14 RBL xc14.q xc14.qb VDD VSS finro_cell
Xc15 WBL WBLB WWL15 RWL15 RBL xc15.q xc15.qb VDD VSS finro_cell
Xpre RBL PRE_B SO LV VDD VSS finro_pre
Xsa RBL SO VDD VSS finro_sense
.ends finro_column
