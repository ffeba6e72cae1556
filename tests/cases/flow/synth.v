// Test netlist: two kit cells named in the RTL, as synthesis writes them.
module finro_ctrl (CLK, WE, WEN);
 input CLK;
 input WE;
 output WEN;
 wire clk_r;
 (* hdlname = "u_clk_root" *)
 sky130_fd_sc_hd__clkbuf_8 u_clk_root (.A(CLK), .X(clk_r));
 sky130_fd_sc_hd__and2_2 u_wen (.A(clk_r), .B(WE), .X(WEN));
endmodule
