// ----------------------------------------------------------------------------
// reset_tb.sv   outputs of logta_ctrl known after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD   = 20.0;
    localparam int  TRIALS   = 16;
    localparam int  OUTPUTS  = 11;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       lp_wr;
    logic       lp_in;
    logic       count_clear;
    logic       n_sel;
    logic       p_sel;
    logic       lp;
    logic       n_sel_status;
    logic       p_sel_status;
    logic [7:0] handover_count;

    logta_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int unsigned seed = 32'd20260;
    int          unknowns = 0;

    function automatic int unknown_bits();
        logic [OUTPUTS-1:0] outputs;
        int                 count = 0;
        outputs = {lp, n_sel_status, p_sel_status, handover_count};
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic sample(input string when, input int trial);
        int found = unknown_bits();
        if (found != 0)
            $display("# trial %0d, %s: %0d unknown output bits (lp %b, n_sel_status %b, p_sel_status %b, handover_count %b)",
                     trial, when, found, lp, n_sel_status, p_sel_status, handover_count);
        unknowns += found;
    endtask

    // ========================================================================
    // Trials
    // ========================================================================
    // Each trial asserts rst_n between clock edges with every other input
    // unknown, holds it for five clocks, and releases it at a random phase
    // with the strobes idle, lp_in still unknown and the selection inputs
    // at random levels. The first trial starts from power-up.
    initial begin
        rst_n       = 1'bx;
        lp_wr       = 1'bx;
        lp_in       = 1'bx;
        count_clear = 1'bx;
        n_sel       = 1'bx;
        p_sel       = 1'bx;

        for (int trial = 0; trial < TRIALS; trial++) begin
            #($urandom(seed) % 17 + 1.5);
            rst_n       = 1'b0;
            lp_wr       = 1'bx;
            lp_in       = 1'bx;
            count_clear = 1'bx;
            n_sel       = 1'bx;
            p_sel       = 1'bx;
            #1;
            sample("asserted", trial);

            repeat (5) @(posedge clk);
            #(PERIOD / 4);
            sample("held", trial);

            #($urandom(seed) % 19 + 0.5);
            rst_n       = 1'b1;
            lp_wr       = 1'b0;
            count_clear = 1'b0;
            n_sel       = $urandom(seed) % 2;
            p_sel       = $urandom(seed) % 2;

            repeat (6) @(posedge clk);
            #1;
            sample("released", trial);
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
