// =============================================================================
// sar_ctrl_cosim.sv      sar_ctrl with vector ports for d_cosim
// =============================================================================

// vlnggen orders the ports by itself and its shim reads each vector through an
// int shift, so the outputs are split into two vectors of fewer than 31 bits.
module sar_ctrl_cosim (
    input  logic [2:0]  inputs,
    output logic [29:0] controls,
    output logic [11:0] results
);

    sar_ctrl controller (
        .clk      (inputs[2]),
        .rst_n    (inputs[1]),
        .dec      (inputs[0]),
        .smp      (controls[29]),
        .cal      (controls[28]),
        .topreset (controls[27]),
        .cmp_en   (controls[26]),
        .dp       (controls[25:16]),
        .dn       (controls[15:6]),
        .trim     (controls[5:0]),
        .data     (results[11:2]),
        .valid    (results[1]),
        .cal_done (results[0])
    );

endmodule
