* ----------------------------------------------------------------------------
* finro_macro: 16 x 16 register file, wiring only
* ----------------------------------------------------------------------------
* The reference netlist of the drawn macro: no ideal element. The benches put the
* wire loads on its pins and nets (benches/loads/macro.sp).
.include ../cells/finro_column.sp
.subckt finro_macro CLK RST_N WE WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 RE RA0 RA1 RA2 RA3 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 LV VDD VSS

* logic
Xctrl CLK RST_N WE WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 RE RA0 RA1 RA2 RA3 so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15 wa_l0 wa_l1 wa_l2 wa_l3 we_l ra_l0 ra_l1 ra_l2 ra_l3 re_l wd_q0 wd_q1 wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15 wen ren pre_b RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 VDD VSS finro_ctrl

* row decoders: write port on WA_L and WEN, read port on RA_L and REN
Xwdec wa_l0 wa_l1 wa_l2 wa_l3 wen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD VSS finro_decw
Xrdec ra_l0 ra_l1 ra_l2 ra_l3 ren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 VDD VSS finro_decr

* write drivers
Xwd0 wd_q0 wbl0 wblb0 VDD VSS finro_wdrv
Xwd1 wd_q1 wbl1 wblb1 VDD VSS finro_wdrv
Xwd2 wd_q2 wbl2 wblb2 VDD VSS finro_wdrv
Xwd3 wd_q3 wbl3 wblb3 VDD VSS finro_wdrv
Xwd4 wd_q4 wbl4 wblb4 VDD VSS finro_wdrv
Xwd5 wd_q5 wbl5 wblb5 VDD VSS finro_wdrv
Xwd6 wd_q6 wbl6 wblb6 VDD VSS finro_wdrv
Xwd7 wd_q7 wbl7 wblb7 VDD VSS finro_wdrv
Xwd8 wd_q8 wbl8 wblb8 VDD VSS finro_wdrv
Xwd9 wd_q9 wbl9 wblb9 VDD VSS finro_wdrv
Xwd10 wd_q10 wbl10 wblb10 VDD VSS finro_wdrv
Xwd11 wd_q11 wbl11 wblb11 VDD VSS finro_wdrv
Xwd12 wd_q12 wbl12 wblb12 VDD VSS finro_wdrv
Xwd13 wd_q13 wbl13 wblb13 VDD VSS finro_wdrv
Xwd14 wd_q14 wbl14 wblb14 VDD VSS finro_wdrv
Xwd15 wd_q15 wbl15 wblb15 VDD VSS finro_wdrv

* columns
Xcol0 wbl0 wblb0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl0 so0 VDD VSS finro_column
Xcol1 wbl1 wblb1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl1 so1 VDD VSS finro_column
Xcol2 wbl2 wblb2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl2 so2 VDD VSS finro_column
Xcol3 wbl3 wblb3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl3 so3 VDD VSS finro_column
Xcol4 wbl4 wblb4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl4 so4 VDD VSS finro_column
Xcol5 wbl5 wblb5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl5 so5 VDD VSS finro_column
Xcol6 wbl6 wblb6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl6 so6 VDD VSS finro_column
Xcol7 wbl7 wblb7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl7 so7 VDD VSS finro_column
Xcol8 wbl8 wblb8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl8 so8 VDD VSS finro_column
Xcol9 wbl9 wblb9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl9 so9 VDD VSS finro_column
Xcol10 wbl10 wblb10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl10 so10 VDD VSS finro_column
Xcol11 wbl11 wblb11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl11 so11 VDD VSS finro_column
Xcol12 wbl12 wblb12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl12 so12 VDD VSS finro_column
Xcol13 wbl13 wblb13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl13 so13 VDD VSS finro_column
Xcol14 wbl14 wblb14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl14 so14 VDD VSS finro_column
Xcol15 wbl15 wblb15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b LV rbl15 so15 VDD VSS finro_column

.ends finro_macro
