// Test netlist: the same after a flow that added a port buffer on WE only.
module finro_ctrl (CLK, WE, WEN);
 input CLK;
 input WE;
 output WEN;
 wire clk_r;
 wire net1;
 sky130_fd_sc_hd__buf_2 input1 (.A(WE), .X(net1));
 sky130_fd_sc_hd__clkbuf_8 u_clk_root (.A(CLK), .X(clk_r));
 sky130_fd_sc_hd__and2_2 u_wen (.A(clk_r), .B(net1), .X(WEN));
endmodule
