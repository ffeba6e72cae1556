* ----------------------------------------------------------------------------
* finro_dec: static 4:16 row decoders with enable, write port and read port
* ----------------------------------------------------------------------------
* Two cells share one row design: finro_decw drives the write wordlines, finro_decr the
* read wordlines. Their layouts differ (each wordline leaves at its own port's height in
* the column), so each has its own name. The rows are sized for the write port: 32 access
* gates and their wire on each row (about 37 fF); the read port's 16 gates ride on the same
* driver. With EN low every NAND3 output is held high by its EN PMOS, so no wordline can
* rise while the addresses move. EN is the NAND3 input nearest the output: with the row
* selected the stack below it is already discharged, so EN rising only has to pull down
* the NAND3 output.
* Junctions: single-finger figures on every device, ad=as=0.29*w um2, pd=ps=2*(w+0.29) um.
* On the inner nodes of series stacks they overstate the shared diffusion slightly.
* Pin loads at 1.8 V typical: A0..A3 about 7 fF each, EN about 3 fF (its own driver).

* address inverter
* Drives two NOR2 inputs, about 5 fF. PMOS twice the NMOS for a balanced edge.
.subckt finro_dec_ainv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends finro_dec_ainv

* predecode NOR2
* Drives four NAND3 inputs, about 10 fF, and its line along the 16 rows. Series PMOS
* at 1.5 um each make its rise, the row-selecting edge, about as fast as a 0.75 um
* PMOS, and the parallel NMOS at 0.65 um match that fall.
.subckt finro_dec_nor2 A B Y VDD VSS
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends finro_dec_nor2

* row NAND3
* Drives the wordline driver, about 22 fF. Three series NMOS at 2.8 um each pull the
* output down, the wordline-rising edge. The parallel PMOS at 1.5 um restore it when
* EN falls, the wordline-falling edge, against the driver's 12 um of gate: at 0.84 um the
* wordline fell 0.70 ns after EN at 1.62 V slow -40 C, inside the time in which the
* write-data latches reopen after WEN falls.
.subckt finro_dec_nand3 EN PL PH Y VDD VSS
XPE Y EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPL Y PL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPH Y PH VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNE Y EN M1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XNL M1 PL M2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XNH M2 PH VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
.ends finro_dec_nand3

* wordline driver
* Write row: 32 access gates of 0.84 um (27 fF) and 10 fF of wire. PMOS 8 um: with 4 um
* and the enable driver ahead of the row, EN to wordline took 0.47 ns at 1.62 V slow
* -40 C against its 0.35 ns budget. NMOS 6 um holds
* an unselected wordline at VSS against the wordlines drawn beside it in the 16 columns.
* The two write wordlines of a mirrored row pair (rows 2k and 2k+1) couple about 15.5 fF
* into each other, and each row's read and write wordlines couple 11 fF. With a 2 um
* NMOS the glitch reached 94 mV at tt; with 4 um under the 8 um PMOS's faster edge it
* reached 123 mV at 1.98 V fast 125 C.
.subckt finro_dec_wldrv A WL VDD VSS
XP WL A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN WL A VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends finro_dec_wldrv

* one row
.subckt finro_dec_row EN PL PH WL VDD VSS
XG EN PL PH WLB VDD VSS finro_dec_nand3
XD WLB WL VDD VSS finro_dec_wldrv
.ends finro_dec_row

* enable driver
* The 16 NAND3 EN inputs (0.84 um PMOS and 2.8 um NMOS each, about 50 fF) and the spine
* along the rows. Both stages lean towards EN rising, the wordline-rising edge, but keep
* enough of the other device for the wordline to fall within 0.5 ns of EN at 1.62 V slow
* -40 C. Its input, about 6 fF, is all that the logic's enable gate drives.
.subckt finro_dec_en EN ENI VDD VSS
XPA ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPB ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends finro_dec_en

.subckt finro_dec_body A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD VSS
* complement address lines
XI0 A0 A0B VDD VSS finro_dec_ainv
XI1 A1 A1B VDD VSS finro_dec_ainv
XI2 A2 A2B VDD VSS finro_dec_ainv
XI3 A3 A3B VDD VSS finro_dec_ainv
* low predecode: PLk high when A1A0 = k
XPL0 A1  A0  PL0 VDD VSS finro_dec_nor2
XPL1 A1  A0B PL1 VDD VSS finro_dec_nor2
XPL2 A1B A0  PL2 VDD VSS finro_dec_nor2
XPL3 A1B A0B PL3 VDD VSS finro_dec_nor2
* high predecode: PHk high when A3A2 = k
XPH0 A3  A2  PH0 VDD VSS finro_dec_nor2
XPH1 A3  A2B PH1 VDD VSS finro_dec_nor2
XPH2 A3B A2  PH2 VDD VSS finro_dec_nor2
XPH3 A3B A2B PH3 VDD VSS finro_dec_nor2
* rows: WL(4*h + l) = EN and PLl and PHh
XR0  EN PL0 PH0 WL0  VDD VSS finro_dec_row
XR1  EN PL1 PH0 WL1  VDD VSS finro_dec_row
XR2  EN PL2 PH0 WL2  VDD VSS finro_dec_row
XR3  EN PL3 PH0 WL3  VDD VSS finro_dec_row
XR4  EN PL0 PH1 WL4  VDD VSS finro_dec_row
XR5  EN PL1 PH1 WL5  VDD VSS finro_dec_row
XR6  EN PL2 PH1 WL6  VDD VSS finro_dec_row
XR7  EN PL3 PH1 WL7  VDD VSS finro_dec_row
XR8  EN PL0 PH2 WL8  VDD VSS finro_dec_row
XR9  EN PL1 PH2 WL9  VDD VSS finro_dec_row
XR10 EN PL2 PH2 WL10 VDD VSS finro_dec_row
XR11 EN PL3 PH2 WL11 VDD VSS finro_dec_row
XR12 EN PL0 PH3 WL12 VDD VSS finro_dec_row
XR13 EN PL1 PH3 WL13 VDD VSS finro_dec_row
XR14 EN PL2 PH3 WL14 VDD VSS finro_dec_row
XR15 EN PL3 PH3 WL15 VDD VSS finro_dec_row
.ends finro_dec_body

* write port
.subckt finro_decw A0 A1 A2 A3 EN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10
+ WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS
XE EN ENI VDD VSS finro_dec_en
XB A0 A1 A2 A3 ENI WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10
+ WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS finro_dec_body
.ends finro_decw

* read port
.subckt finro_decr A0 A1 A2 A3 EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS
XE EN ENI VDD VSS finro_dec_en
XB A0 A1 A2 A3 ENI RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS finro_dec_body
.ends finro_decr
