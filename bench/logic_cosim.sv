// ----------------------------------------------------------------------------
// logic_cosim.sv   logta_ctrl on two vectors for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps its node lists onto these vectors most significant bit
// first, so the bit order here is the node order in bench/logic.sp.
module logic_cosim (
    input  logic [6:0]  drive,
    output logic [10:0] sense
);

    logta_ctrl control (
        .clk            (drive[6]),
        .rst_n          (drive[5]),
        .lp_wr          (drive[4]),
        .lp_in          (drive[3]),
        .count_clear    (drive[2]),
        .n_sel          (drive[1]),
        .p_sel          (drive[0]),
        .lp             (sense[10]),
        .n_sel_status   (sense[9]),
        .p_sel_status   (sense[8]),
        .handover_count (sense[7:0])
    );

endmodule
