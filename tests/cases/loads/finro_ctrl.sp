* finro_ctrl: a few cells on the logic's real pins, for the load generator's tests
.subckt finro_ctrl
+ CLK RST_N WE WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4
+ WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 RE
+ RA0 RA1 RA2 RA3 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7
+ SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 WA_L0 WA_L1 WA_L2 WA_L3
+ WE_L RA_L0 RA_L1 RA_L2 RA_L3 RE_L WD_Q0 WD_Q1 WD_Q2 WD_Q3 WD_Q4 WD_Q5
+ WD_Q6 WD_Q7 WD_Q8 WD_Q9 WD_Q10 WD_Q11 WD_Q12 WD_Q13 WD_Q14 WD_Q15 WEN REN
+ PRE_B RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10
+ RD11 RD12 RD13 RD14 RD15 VDD VSS
Xu_clk_root CLK VSS VSS VDD VDD clk_r sky130_fd_sc_hd__clkbuf_8
X_09_ SO3 VSS VSS VDD VDD so_n3 sky130_fd_sc_hd__inv_1
Xu_lg clk_r WEN REN VSS VSS VDD VDD lg_n sky130_fd_sc_hd__or3_2
.ends finro_ctrl
