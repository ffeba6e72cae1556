* ----------------------------------------------------------------------------
* wires.sp: wire-load estimates for blocks not drawn
* ----------------------------------------------------------------------------
* Cell pitch about 4 um across and 3 um along a column. Benches of undrawn
* blocks use these; the drawn column brings its own extracted wiring.

* column bitlines: 16 cells x 3 um = 48 um each
.subckt finro_wload_col RBL WBL WBLB VSS
Crbl RBL VSS 8f
Cwbl WBL VSS 8f
Cwblb WBLB VSS 8f
.ends finro_wload_col

* wordline: 16 cells x 4 um = 64 um
.subckt finro_wload_wl WL VSS
Cwl WL VSS 10f
.ends finro_wload_wl

* pin wire
.subckt finro_wload_pin P VSS
Cpin P VSS 5f
.ends finro_wload_pin

* PRE_B across 16 columns
.subckt finro_wload_preb P VSS
Cpreb P VSS 50f
.ends finro_wload_preb
