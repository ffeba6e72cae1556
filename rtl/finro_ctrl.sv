// ----------------------------------------------------------------------------
// finro_ctrl.sv: latches and timing signals of the core
// ----------------------------------------------------------------------------
// The cells that set the core's timing (clock root, enable gates, latch-gate and
// precharge interlocks, the delay cell) are kit cells named here, so that synthesis and
// the flow keep their structure and drive. The latches are kit latches with a clear,
// because Yosys folds the clear of an inferred latch into its gate and data.
//
// The address and write-data latches reopen only after WEN and REN have fallen, so a new
// address never reaches a decoder's final gate while its EN is high, and the write
// bitlines never move under a raised write wordline. The loop Q -> WEN -> lg_n -> latch
// gate is false: with CLK high lg_n is 1 whatever WEN and REN are, with CLK low both are 0.
// PRE_B falls only a delay cell after REN and the RD latch gate have fallen, so the RD
// latches are closed before the sense output moves.

module finro_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        WE,
    input  logic [3:0]  WA,
    input  logic [15:0] WD,
    input  logic        RE,
    input  logic [3:0]  RA,
    input  logic [15:0] SO,     // sense outputs: high = read bitline discharged = stored 0
    output logic [3:0]  WA_L,
    output logic        WE_L,
    output logic [3:0]  RA_L,
    output logic        RE_L,
    output logic [15:0] WD_Q,
    output logic        WEN,    // write decoder EN
    output logic        REN,    // read decoder EN
    output logic        PRE_B,  // read bitline precharge, active low
    output logic [15:0] RD
);

    logic clk_r;   // clock root: the only load on the CLK pin
    logic lg_n;    // address, enable and write-data latch gate, active low
    logic rdg;     // RD latch gate = CLK & RE_L
    logic rd_or;   // REN | RDG
    logic rd_dly;  // REN | RDG, delayed

    // Clock root. Size 2: about 2 fF on the pin, into the enable gates and the interlocks
    // (about 25 fF with their wire).
    sky130_fd_sc_hd__clkbuf_2 u_clk_root (.A(CLK), .X(clk_r));

    // Decoder enables: the decoder's enable driver, the interlocks and wire, about 10 fF
    // each. Size 4: with size 2 CLK to the write wordline took 0.86 ns at 1.62 V slow
    // -40 C and 1.90 ns at 1.33 V, against 0.8 and 2.0 ns.
    sky130_fd_sc_hd__and2_4 u_wen (.A(clk_r), .B(WE_L), .X(WEN));
    sky130_fd_sc_hd__and2_4 u_ren (.A(clk_r), .B(RE_L), .X(REN));

    // RD latch gate: 16 latch gate inputs and their wire, about 45 fF. Own gate, size 2, so
    // that REN's load stays that of the decoder.
    sky130_fd_sc_hd__and2_2 u_rdg (.A(clk_r), .B(RE_L), .X(rdg));

    // Latch-gate interlock: 26 latch gates, about 55 fF with their wire. OR3 size 4: the
    // latches close at its rise, and size 2 took the low-voltage range's WD hold past
    // the datasheet's 2.5 ns at the slow corner.
    sky130_fd_sc_hd__or3_4 u_lg (.A(clk_r), .B(WEN), .C(REN), .X(lg_n));

    // Precharge interlock: REN | RDG, then one delay cell, then OR with the clock root:
    // RDG falling to PRE_B falling is 0.86 ns at tt 1.8 V (1.7 ns at 1.4 V), far above the
    // 150 ps the RD latches need and inside the low phase with the 2 ns precharge. The
    // output gate, size 2, drives 16 precharge gates and the PRE_B wire (about 50 fF).
    sky130_fd_sc_hd__or2_1        u_pre_or  (.A(REN), .B(rdg), .X(rd_or));
    sky130_fd_sc_hd__dlygate4sd1_1 u_pre_dly (.A(rd_or), .X(rd_dly));
    sky130_fd_sc_hd__or2_2        u_pre_b   (.A(clk_r), .B(rd_dly), .X(PRE_B));

    // Address and enable latches: kit latches with an active-low gate and an asynchronous
    // clear, transparent while lg_n is low (CLK low and both enables fallen), closed while
    // CLK is high. Instantiated by name: Yosys turns an inferred latch with a clear into a
    // plain latch with the clear folded into its gate and data, which is no asynchronous
    // reset.
    logic [9:0] al_d, al_q;
    assign al_d = {RE, RA, WE, WA};
    assign {RE_L, RA_L, WE_L, WA_L} = al_q;
    for (genvar i = 0; i < 10; i++) begin : g_al
        sky130_fd_sc_hd__dlrtn_1 u_al (.D(al_d[i]), .GATE_N(lg_n), .RESET_B(RST_N), .Q(al_q[i]));
    end

    // Write-data latches: kit latches on the address latches' gate, transparent in the low
    // phase and closed while CLK is high, so WD_Q holds the word through the write. A flop
    // here costs each bit a second stage, clocked on both edges.
    for (genvar i = 0; i < 16; i++) begin : g_wd
        sky130_fd_sc_hd__dlrtn_1 u_wd (.D(WD[i]), .GATE_N(lg_n), .RESET_B(RST_N), .Q(WD_Q[i]));
    end

    // Read-data latches: transparent while RDG is high, D = not SO, so RD is the stored
    // bit; hold from CLK fall to the next read; cleared by reset. Kit latches by name, as
    // above; the inverters are inferred.
    logic [15:0] so_n;
    assign so_n = ~SO;
    for (genvar i = 0; i < 16; i++) begin : g_rd
        sky130_fd_sc_hd__dlrtp_1 u_rd (.D(so_n[i]), .GATE(rdg), .RESET_B(RST_N), .Q(RD[i]));
    end

endmodule
