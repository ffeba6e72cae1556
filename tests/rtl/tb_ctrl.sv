// ----------------------------------------------------------------------------
// tb_ctrl.sv: self-checking RTL testbench of finro_ctrl
// ----------------------------------------------------------------------------
// A small behavioural core (16 words, write on WEN, sense output on REN after precharge)
// closes the loop around the logic, so one sequence exercises enables, latches and RD.
`timescale 1ns / 1ps

module tb_ctrl;
    localparam real T = 10.0;  // period, ns

    logic        CLK = 1'b0, RST_N = 1'b0, WE, RE;
    logic [3:0]  WA, RA;
    logic [15:0] WD, SO;
    logic [3:0]  WA_L, RA_L;
    logic        WE_L, RE_L, WEN, REN, PRE_B;
    logic [15:0] WD_Q, RD;

    finro_ctrl dut (.*);

    int passed = 0, failed = 0, unknown = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // ---- behavioural core: the array, written while WEN is high, read onto SO ----
    logic [15:0] mem [16];
    logic [15:0] ref_mem [16];   // what the bench wrote, for the expected RD
    always @(posedge CLK) #1.0 if (WEN === 1'b1) mem[WA_L] = WD_Q;
    // SO high = bitline discharged = stored 0; low while precharged (PRE_B low).
    always @* begin
        if (PRE_B === 1'b0)      SO = '0;
        else if (REN === 1'b1)   SO = #0.8 ~mem[RA_L];
    end

    // ---- ordering monitors ----
    // PRE_B falls only with CLK, REN and the RD latch gate low.
    always @(negedge PRE_B)
        if (RST_N === 1'b1)
            check(CLK === 1'b0 && REN === 1'b0 && dut.rdg === 1'b0,
                  "PRE_B fell before REN and RDG");
    // The address/enable latches are transparent only with both decoder enables low.
    always @(negedge dut.lg_n)
        check(WEN === 1'b0 && REN === 1'b0 && CLK === 1'b0,
              "address latches opened with an enable high");
    // A latched address moves only while the enables are low.
    always @(WA_L or RA_L)
        if (RST_N === 1'b1 && $realtime > 0)
            check(WEN !== 1'b1 && REN !== 1'b1, "latched address moved with an enable high");
    // RD moves only while its gate is open or in reset.
    always @(RD)
        if (RST_N === 1'b1 && $realtime > 0)
            check(dut.rdg === 1'b1, "RD moved with its latch closed");

    always #(T / 2) CLK = ~CLK;

    function automatic int count_x();
        logic [63:0] o;
        o = {WA_L, WE_L, RA_L, RE_L, WD_Q, WEN, REN, PRE_B, RD};
        count_x = 0;
        foreach (o[i]) if (o[i] !== 1'b0 && o[i] !== 1'b1) count_x++;
    endfunction

    logic [15:0] rd_exp;
    logic        we_c, re_c;
    logic [3:0]  wa_c, ra_c;
    logic [15:0] wd_c;

    // One cycle: inputs applied in the low phase, garbage in the high phase (the latches
    // must hold), checks in the high phase and after the fall.
    task automatic cycle(input logic we, input logic [3:0] wa, input logic [15:0] wd,
                         input logic re, input logic [3:0] ra);
        // called 1 ns after a CLK fall
        {WE, WA, WD, RE, RA} = {we, wa, wd, re, ra};
        {we_c, wa_c, wd_c, re_c, ra_c} = {we, wa, wd, re, ra};
        #(T / 2 - 1.5);                       // 0.5 ns before the rise: setup
        check(WA_L === wa && WE_L === we && RA_L === ra && RE_L === re,
              "latches not transparent in the low phase");
        check(WEN === 1'b0 && REN === 1'b0, "enable high in the low phase");
        @(posedge CLK);
        #0.3;                                 // hold, then garbage on every input
        {WE, WA, WD, RE, RA} = $urandom;
        WD = $urandom;
        #2.0;
        check(WA_L === wa_c && WE_L === we_c && RA_L === ra_c && RE_L === re_c,
              "latches not closed in the high phase");
        check(WEN === we_c && REN === re_c, "WEN/REN wrong in the high phase");
        check(WD_Q === wd_c, "WD_Q latch did not close at the rise");
        check(PRE_B === 1'b1, "PRE_B low in the high phase");
        check(dut.rdg === re_c, "RD latch gate wrong in the high phase");
        if (we_c) ref_mem[wa_c] = wd_c;
        if (re_c) rd_exp = ref_mem[ra_c];
        @(negedge CLK);
        #1.0;
        check(WEN === 1'b0 && REN === 1'b0 && dut.rdg === 1'b0, "enable high after the fall");
        check(PRE_B === 1'b0, "PRE_B did not fall in the low phase");
        check(RD === rd_exp, $sformatf("RD = %h, expected %h (RA %0d)", RD, rd_exp, ra_c));
        check(WD_Q === WD, "WD_Q latch not transparent after the fall");
    endtask

    initial begin
        // Power-up: every input unknown, reset low, clock running.
        {WE, WA, WD, RE, RA} = 'x;
        #(2 * T + 1.0);
        unknown = count_x();
        check(unknown == 0, $sformatf("%0d output bits unknown in reset", unknown));
        check({WA_L, WE_L, RA_L, RE_L, WD_Q, WEN, REN, RD} === '0, "state not cleared by reset");
        @(negedge CLK);
        {WE, WA, WD, RE, RA} = '0;
        #1.0 RST_N = 1'b1;
        @(negedge CLK);
        #1.0;
        unknown += count_x();
        check(count_x() == 0, "output bits unknown after reset");
        rd_exp = '0;
        foreach (mem[i]) begin mem[i] = 'x; ref_mem[i] = 'x; end

        // Write every row with a distinct word, reading nothing.
        for (int i = 0; i < 16; i++) cycle(1'b1, i[3:0], 16'h1234 * (i + 1) ^ {i[3:0], 12'h5a5}, 1'b0, 4'd0);
        // Read every row back, in a scrambled order, with no write.
        for (int i = 0; i < 16; i++) cycle(1'b0, 4'd0, 16'hffff, 1'b1, 4'((i * 7 + 3) % 16));
        // Idle cycles with the addresses jumping: nothing written, RD held.
        for (int i = 0; i < 4; i++) cycle(1'b0, 4'($urandom), 16'($urandom), 1'b0, 4'($urandom));
        // Write and read in one cycle, different rows.
        for (int i = 0; i < 16; i++) cycle(1'b1, 4'(i), 16'($urandom), 1'b1, 4'(15 - i));
        // Read all rows again.
        for (int i = 0; i < 16; i++) cycle(1'b0, 4'd0, 16'h0, 1'b1, 4'(i));

        // Interlocks, which zero-delay gates can't order by time: in the low phase, an enable
        // or the RD latch gate held high must keep the latches closed and PRE_B high.
        @(negedge CLK);
        #1.0;
        force dut.WEN = 1'b1;
        #0.5 check(dut.lg_n === 1'b1, "latches open with WEN high (no interlock)");
        release dut.WEN;
        force dut.REN = 1'b1;
        #0.5 check(dut.lg_n === 1'b1 && PRE_B === 1'b1, "latches open or PRE_B low with REN high (no interlock)");
        release dut.REN;
        force dut.rdg = 1'b1;
        #0.5 check(PRE_B === 1'b1, "PRE_B low with the RD latch gate high (no interlock)");
        release dut.rdg;
        #0.5 check(dut.lg_n === 1'b0 && PRE_B === 1'b0, "interlocks not released in the low phase");
        @(negedge CLK);
        #1.0;

        // Reset in the middle of a high phase with both enables on: they drop at once, RD and
        // the write data clear.
        cycle(1'b1, 4'd3, 16'hbeef, 1'b1, 4'd5);
        {WE, WA, WD, RE, RA} = {1'b1, 4'd3, 16'hbeef, 1'b1, 4'd5};
        @(posedge CLK);
        #1.0;
        check(WEN === 1'b1 && REN === 1'b1, "enables not high before the reset test");
        RST_N = 1'b0;
        #0.5;
        check({WA_L, WE_L, RA_L, RE_L, WD_Q, WEN, REN, RD} === '0, "reset in the high phase did not clear every state");
        unknown += count_x();
        #(T);
        RST_N = 1'b1;

        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_ctrl: %0d checks failed", failed);
        $finish;
    end
endmodule
