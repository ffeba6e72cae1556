// Test netlist: a cell from no kit on this machine.
module finro_ctrl (CLK, RST_N, WE, WA, WD, RE, RA, SO, WA_L, WE_L, RA_L, RE_L, WD_Q,
    WEN, REN, PRE_B, RD);
 input CLK;
 input RST_N;
 input WE;
 input [3:0] WA;
 input [15:0] WD;
 input RE;
 input [3:0] RA;
 input [15:0] SO;
 output [3:0] WA_L;
 output WE_L;
 output [3:0] RA_L;
 output RE_L;
 output [15:0] WD_Q;
 output WEN;
 output REN;
 output PRE_B;
 output [15:0] RD;
 nokit__inv_1 _1_ (.A(CLK), .Y(WEN));
 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(CLK));
 sky130_fd_sc_hd__decap_3 DECAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
