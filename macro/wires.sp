* ----------------------------------------------------------------------------
* wires.sp: wire loads for benches of single blocks
* ----------------------------------------------------------------------------
* Wordline and PRE_B segments at the drawn column's extracted figures, a column
* each: WWL 2.5 fF, RWL 1.6 fF, PRE_B 1.1 fF (coupling included). A bench whose own
* column is drawn loads the other 15 columns' segments; a bench of schematic cells
* loads all 16. The bitline and pin loads are still estimates.

* column bitlines: 16 cells x 3 um = 48 um each
.subckt finro_wload_col RBL WBL WBLB VSS
Crbl RBL VSS 8f
Cwbl WBL VSS 8f
Cwblb WBLB VSS 8f
.ends finro_wload_col

* write wordline across 16 columns
.subckt finro_wload_wwl WL VSS
Cwl WL VSS 40f
.ends finro_wload_wwl

* read wordline across 16 columns
.subckt finro_wload_rwl WL VSS
Cwl WL VSS 25.6f
.ends finro_wload_rwl

* read wordline across the other 15 columns
.subckt finro_wload_rwl_rest WL VSS
Cwl WL VSS 24f
.ends finro_wload_rwl_rest

* PRE_B across the other 15 columns
.subckt finro_wload_preb_rest P VSS
Cpreb P VSS 16.5f
.ends finro_wload_preb_rest

* pin wire
.subckt finro_wload_pin P VSS
Cpin P VSS 5f
.ends finro_wload_pin
