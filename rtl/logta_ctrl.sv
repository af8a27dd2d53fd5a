// ----------------------------------------------------------------------------
// logta_ctrl.sv   LP register, selection status and hand-over count
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logta_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       lp_wr,
    input  logic       lp_in,
    input  logic       count_clear,
    input  logic       n_sel,
    input  logic       p_sel,
    output logic       lp,
    output logic       n_sel_status,
    output logic       p_sel_status,
    output logic [7:0] handover_count
);

    // ========================================================================
    // Reset synchroniser
    // ========================================================================
    logic reset_meta_n;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // ========================================================================
    // LP register
    // ========================================================================
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            lp <= 1'b1;
        else if (lp_wr)
            lp <= lp_in;
    end

    // ========================================================================
    // Selection synchronisers
    // ========================================================================
    logic n_sel_meta;
    logic p_sel_meta;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            n_sel_meta   <= 1'b0;
            p_sel_meta   <= 1'b0;
            n_sel_status <= 1'b0;
            p_sel_status <= 1'b0;
        end else begin
            n_sel_meta   <= n_sel;
            p_sel_meta   <= p_sel;
            n_sel_status <= n_sel_meta;
            p_sel_status <= p_sel_meta;
        end
    end

    // ========================================================================
    // Hand-over count
    // ========================================================================
    // The regions are PMOS core alone (01), both cores (11) and NMOS core
    // alone (10), as {n_sel, p_sel}. 00 is no region: it is seen only before
    // the synchronisers first fill, or for a clock while both bits move, so
    // the last region is held through it.
    logic [1:0] selection;
    logic [1:0] region;
    logic       handover;

    assign selection = {n_sel_status, p_sel_status};
    assign handover  = (selection != 2'b00) && (region != 2'b00) && (selection != region);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            region <= 2'b00;
        else if (selection != 2'b00)
            region <= selection;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            handover_count <= 8'd0;
        else if (count_clear)
            handover_count <= 8'd0;
        else if (handover && handover_count != 8'hff)
            handover_count <= handover_count + 8'd1;
    end

endmodule
