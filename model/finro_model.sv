// ----------------------------------------------------------------------------
// finro_model.sv: real-number model of the Finro macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module automatic finro_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        WE,
    input  logic [3:0]  WA,
    input  logic [15:0] WD,
    input  logic        RE,
    input  logic [3:0]  RA,
    output logic [15:0] RD,
    output logic [15:0] RD_X,   // RD bit unknown
    input  logic        LV,
    input  real         VDD
);

    // ------------------------------------------------------------------------
    // Stage delays and retention
    // ------------------------------------------------------------------------
    // Read at start-up from plusargs (+clk_ren_full_ns=0.8 ...), one set a range.
    real clk_ren_full_ns, ren_wl_full_ns, wl_so_full_ns, so_rd_full_ns, clk_rd_full_ns;
    real clk_ren_lv_ns,   ren_wl_lv_ns,   wl_so_lv_ns,   so_rd_lv_ns,   clk_rd_lv_ns;
    real retention_v;

    function automatic real plusarg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "finro_model: +%s=VALUE not given", name);
        return value;
    endfunction

    function automatic real stage(input string name);
        real value;
        value = plusarg(name);
        if (!(value > 0.0 && value < 1.0e3))
            $fatal(1, "finro_model: +%s=%g is not a delay in ns above zero", name, value);
        return value;
    endfunction

    initial begin
        clk_ren_full_ns = stage("clk_ren_full_ns");
        ren_wl_full_ns  = stage("ren_wl_full_ns");
        wl_so_full_ns   = stage("wl_so_full_ns");
        so_rd_full_ns   = stage("so_rd_full_ns");
        clk_rd_full_ns  = stage("clk_rd_full_ns");
        clk_ren_lv_ns   = stage("clk_ren_lv_ns");
        ren_wl_lv_ns    = stage("ren_wl_lv_ns");
        wl_so_lv_ns     = stage("wl_so_lv_ns");
        so_rd_lv_ns     = stage("so_rd_lv_ns");
        clk_rd_lv_ns    = stage("clk_rd_lv_ns");
        retention_v     = plusarg("retention_v");
    end

    // Stages of the range selected by LV, placed on the logic's clock, the column's SO and
    // the RD pins below. Read access = max(clk_ren + ren_wl + wl_so + so_rd, clk_rd): a bit
    // whose SO moves, or one that the RD latch's opening gate alone moves.
    real clk_ren_ns, ren_wl_ns, wl_so_ns, so_rd_ns, clk_rd_ns;
    always @* begin
        clk_ren_ns = LV ? clk_ren_lv_ns : clk_ren_full_ns;
        ren_wl_ns  = LV ? ren_wl_lv_ns  : ren_wl_full_ns;
        wl_so_ns   = LV ? wl_so_lv_ns   : wl_so_full_ns;
        so_rd_ns   = LV ? so_rd_lv_ns   : so_rd_full_ns;
        clk_rd_ns  = LV ? clk_rd_lv_ns  : clk_rd_full_ns;
    end

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    // rtl/finro_ctrl.sv itself, on the kit's functional models and primitives (Verilator
    // 5.046 reads them). The kit's unit delay is left empty, so the logic switches with no
    // delay. Its clock arrives one CLK-to-REN delay late, so that WEN, REN, the RD latch
    // gate and PRE_B move when the macro's do.
    logic        clk_late, wen, ren, pre_b;
    logic [3:0]  wa_l, ra_l;
    logic [15:0] wd_q, so, rd_q;

    finro_model_delay #(.WIDTH(1)) u_clk (.d(CLK), .delay_ns(clk_ren_ns), .q(clk_late));

    finro_ctrl u_ctrl (
        .CLK(clk_late), .RST_N, .WE, .WA, .WD, .RE, .RA,
        .SO(so),
        .WA_L(wa_l), .WE_L(), .RA_L(ra_l), .RE_L(), .WD_Q(wd_q),
        .WEN(wen), .REN(ren), .PRE_B(pre_b), .RD(rd_q)
    );

    // ------------------------------------------------------------------------
    // Array
    // ------------------------------------------------------------------------
    // An unknown word is a flag beside it, because Verilator is two-state.
    logic [15:0] word [16];
    logic [15:0] lost;
    logic        below_retention;

    assign below_retention = VDD < retention_v;

    initial lost = '1;
    always @(posedge below_retention) lost = '1;

    // The word lands as its wordline rises, through the same decoder as the read port. A
    // write whose WEN falls first (reset, or a high phase too short) leaves the row unknown.
    always @(posedge wen) fork
        begin : write
            logic [3:0] row;
            row = wa_l;
            #(ren_wl_ns);
            if (wen && wa_l == row) begin
                word[row] = wd_q;
                lost[row] = below_retention;
            end else
                lost[row] = 1'b1;
        end
    join_none

    // ------------------------------------------------------------------------
    // Column
    // ------------------------------------------------------------------------
    // SO (high = stored 0) senses the row one wordline and sense delay after REN rises,
    // and returns to the precharged value (low, flagged) one sense delay after PRE_B falls.
    // Reading and writing one row in one cycle is undefined.
    logic [15:0] so_lost;
    int unsigned so_ticket;

    initial begin
        so        = '0;
        so_lost   = '1;
        so_ticket = 0;
    end

    always @(posedge ren) begin
        so_ticket++;
        fork
            begin : sense
                int unsigned ticket;
                logic [3:0]  row;
                ticket = so_ticket;
                row    = ra_l;
                #(ren_wl_ns + wl_so_ns);
                if (ticket == so_ticket) begin
                    so      = ~word[row];
                    so_lost = {16{lost[row] | (wen && wa_l == row)}};
                end
            end
        join_none
    end

    always @(negedge pre_b) begin
        so_ticket++;
        fork
            begin : precharge
                int unsigned ticket;
                ticket = so_ticket;
                #(wl_so_ns);
                if (ticket == so_ticket) begin
                    so      = '0;
                    so_lost = '1;
                end
            end
        join_none
    end

    // ------------------------------------------------------------------------
    // RD
    // ------------------------------------------------------------------------
    // The unknown flags pass a latch of the RD latches' gate and reset. Below retention the
    // RD latches lose their word too.
    logic [15:0] rd_lost, rd_pin, rd_pin_lost;
    real         rd_not_before;

    // RD moves one SO-to-RD delay after the latch's output, and no sooner than one
    // CLK-to-RD delay after the CLK rise that opens the gate. A reset is not held to the
    // gate's time, but it lands no sooner than a change queued before it.
    initial rd_not_before = 0.0;
    always @(posedge CLK) rd_not_before = $realtime + clk_rd_ns;

    always_latch
        if (!RST_N)                  rd_lost = '0;
        else if (u_ctrl.rdg)         rd_lost = so_lost;
        else if (below_retention)    rd_lost = '1;

    finro_model_delay #(.WIDTH(32)) u_rd (.d({rd_lost, rd_q}), .delay_ns(so_rd_ns),
                                          .not_before(RST_N ? rd_not_before : 0.0), .q({rd_pin_lost, rd_pin}));

    assign RD_X = rd_pin_lost;
    for (genvar i = 0; i < 16; i++) begin : g_rd
        assign RD[i] = RD_X[i] ? 1'bx : rd_pin[i];
    end

endmodule


// ----------------------------------------------------------------------------
// Transport delay
// ----------------------------------------------------------------------------
// Every change of d reaches q delay_ns later, or at not_before or the change before it if
// either is later, however close the changes follow.
module automatic finro_model_delay #(
    parameter int WIDTH = 1
) (
    input  logic [WIDTH-1:0] d,
    input  real              delay_ns,
    input  real              not_before = 0.0,
    output logic [WIDTH-1:0] q
);
    real              due [$];
    logic [WIDTH-1:0] value [$];
    event             pushed;

    real last_due = 0.0;

    always @(d) begin
        real at;
        at = $realtime + delay_ns;
        if (not_before > at) at = not_before;
        if (last_due > at) at = last_due;
        last_due = at;
        due.push_back(at);
        value.push_back(d);
        -> pushed;
    end

    // A change due within the simulator's 1 ps step lands now: a shorter wait would round to none.
    always begin
        if (due.size() == 0) @(pushed);
        else if (due[0] - $realtime >= 1.0e-3) #(due[0] - $realtime);
        else begin
            q = value.pop_front();
            void'(due.pop_front());
        end
    end
endmodule
