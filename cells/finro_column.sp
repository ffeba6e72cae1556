* ----------------------------------------------------------------------------
* finro_column: sixteen 8T cells, precharge, keeper and sense
* ----------------------------------------------------------------------------
* Storage nets are q0..q15 and qb0..qb15, with no dot, so that probes and .ic
* name the same net in this schematic and in the flat extracted column.
.subckt finro_column WBL WBLB
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B LV RBL SO VDD VSS

* cells
Xc0 WBL WBLB WWL0 RWL0 RBL q0 qb0 VDD VSS finro_cell
Xc1 WBL WBLB WWL1 RWL1 RBL q1 qb1 VDD VSS finro_cell
Xc2 WBL WBLB WWL2 RWL2 RBL q2 qb2 VDD VSS finro_cell
Xc3 WBL WBLB WWL3 RWL3 RBL q3 qb3 VDD VSS finro_cell
Xc4 WBL WBLB WWL4 RWL4 RBL q4 qb4 VDD VSS finro_cell
Xc5 WBL WBLB WWL5 RWL5 RBL q5 qb5 VDD VSS finro_cell
Xc6 WBL WBLB WWL6 RWL6 RBL q6 qb6 VDD VSS finro_cell
Xc7 WBL WBLB WWL7 RWL7 RBL q7 qb7 VDD VSS finro_cell
Xc8 WBL WBLB WWL8 RWL8 RBL q8 qb8 VDD VSS finro_cell
Xc9 WBL WBLB WWL9 RWL9 RBL q9 qb9 VDD VSS finro_cell
Xc10 WBL WBLB WWL10 RWL10 RBL q10 qb10 VDD VSS finro_cell
Xc11 WBL WBLB WWL11 RWL11 RBL q11 qb11 VDD VSS finro_cell
Xc12 WBL WBLB WWL12 RWL12 RBL q12 qb12 VDD VSS finro_cell
Xc13 WBL WBLB WWL13 RWL13 RBL q13 qb13 VDD VSS finro_cell
Xc14 WBL WBLB WWL14 RWL14 RBL q14 qb14 VDD VSS finro_cell
Xc15 WBL WBLB WWL15 RWL15 RBL q15 qb15 VDD VSS finro_cell

* read periphery
Xpre RBL PRE_B SO LV VDD VSS finro_pre
Xsa RBL SO VDD VSS finro_sense
.ends finro_column
