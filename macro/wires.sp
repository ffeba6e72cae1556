* Finro wire-load estimates, used until a block is drawn (architecture, "Budgets":
* cell pitch about 4 um across and 3 um along a column). A drawn block's own loads are
* dropped once its extracted netlist is simulated.
*
* One column's bitlines: RBL, WBL and WBLB run 16 cells x 3 um = 48 um, about 8 fF each
* with the neighbouring lines.
.subckt finro_wload_col RBL WBL WBLB VSS
Crbl RBL VSS 8f
Cwbl WBL VSS 8f
Cwblb WBLB VSS 8f
.ends finro_wload_col

* One wordline: 16 cells x 4 um = 64 um of metal, about 10 fF.
.subckt finro_wload_wl WL VSS
Cwl WL VSS 10f
.ends finro_wload_wl

* One pin wire, about 5 fF.
.subckt finro_wload_pin P VSS
Cpin P VSS 5f
.ends finro_wload_pin

* PRE_B runs across all 16 columns, about 50 fF.
.subckt finro_wload_preb P VSS
Cpreb P VSS 50f
.ends finro_wload_preb
