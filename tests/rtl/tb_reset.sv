// ----------------------------------------------------------------------------
// tb_reset.sv: unknown outputs of finro_ctrl after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;
    localparam real PERIOD = 10.0;
    localparam int  OUTPUT_BITS = 45;

    logic        CLK = 1'b0, RST_N = 1'b1, WE, RE;
    logic [3:0]  WA, RA;
    logic [15:0] WD, SO;
    logic [3:0]  WA_L, RA_L;
    logic        WE_L, RE_L, WEN, REN, PRE_B;
    logic [15:0] WD_Q, RD;

    finro_ctrl dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // Column: SO low while precharged or holding, the inverted row while read
    logic [15:0] column [16];
    initial foreach (column[i]) column[i] = 16'h9c35 ^ (16'h1111 * i);
    initial SO = '0;
    always @* begin
        if (PRE_B !== 1'b1)      SO = '0;
        else if (REN === 1'b1)   SO = ~column[RA_L];
    end

    // Output checks
    int unknown = 0, checked = 0;

    task automatic check_outputs(input string when);
        logic [OUTPUT_BITS-1:0] outputs;
        int found;
        outputs = {WA_L, WE_L, RA_L, RE_L, WD_Q, WEN, REN, PRE_B, RD};
        found = 0;
        foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
        if (found != 0)
            $display("%0d unknown output bits %s at %0.2f ns: WA_L %b WE_L %b RA_L %b RE_L %b WD_Q %h WEN %b REN %b PRE_B %b RD %h",
                     found, when, $realtime, WA_L, WE_L, RA_L, RE_L, WD_Q, WEN, REN, PRE_B, RD);
        unknown += found;
        checked += OUTPUT_BITS;
    endtask

    integer seed = 17;

    task automatic drive_random(input bit enables);
        {WA, RA} = $urandom(seed);
        WD = $urandom(seed);
        {WE, RE} = enables ? 2'($urandom(seed)) : 2'b00;
    endtask

    initial begin
        // Power-up: state unknown, inputs driven, clock running
        drive_random(1'b1);
        #(0.3 * PERIOD);
        RST_N = 1'b0;

        // In reset: both phases, inputs moving
        #1.0 check_outputs("just after reset");
        repeat (2) begin
            @(posedge CLK) #1.0 check_outputs("in reset, CLK high");
            drive_random(1'b1);
            @(negedge CLK) #1.0 check_outputs("in reset, CLK low");
            drive_random(1'b1);
        end

        // Released in the low phase, then cycles with RE and WE low
        drive_random(1'b0);
        #1.0 RST_N = 1'b1;
        #1.0 check_outputs("after release");
        repeat (4) begin
            @(posedge CLK) #1.0 check_outputs("CLK high, RE and WE low");
            @(negedge CLK) #1.0 check_outputs("CLK low, RE and WE low");
            drive_random(1'b0);
        end

        $display("unknown_outputs = %0d", unknown);
        $display("checked_bits = %0d", checked);
        if (unknown != 0) $fatal(1, "tb_reset: %0d output bits unknown", unknown);
        $finish;
    end
endmodule
