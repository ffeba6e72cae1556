// Test netlist: a flow that resized u_wen and buffered clk_r.
module finro_ctrl (CLK, WE, WEN);
 input CLK;
 input WE;
 output WEN;
 wire clk_r;
 wire net2;
 sky130_fd_sc_hd__clkbuf_8 u_clk_root (.A(CLK), .X(clk_r));
 sky130_fd_sc_hd__buf_4 rebuffer2 (.A(clk_r), .X(net2));
 sky130_fd_sc_hd__and2_4 u_wen (.A(net2), .B(WE), .X(WEN));
endmodule
