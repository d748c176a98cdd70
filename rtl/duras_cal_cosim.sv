// ============================================================================
// duras_cal_cosim.sv    Vector ports of duras_cal for d_cosim
// ============================================================================

// ngspice vlnggen reorders scalar ports, so the co-simulated model sees
// exactly one input vector and one output vector.
module duras_cal_cosim (
    input  logic [4:0]  inputs,    // clk, rst_n, freeze, decision, slow from bit 0
    output logic [25:0] outputs    // trim, lock, delay_code, dac_p, dac_n from bit 0
);

    duras_cal calibration (
        .clk        (inputs[0]),
        .rst_n      (inputs[1]),
        .freeze     (inputs[2]),
        .decision   (inputs[3]),
        .slow       (inputs[4]),
        .trim       (outputs[6:0]),
        .lock       (outputs[7]),
        .delay_code (outputs[13:8]),
        .dac_p      (outputs[19:14]),
        .dac_n      (outputs[25:20])
    );

endmodule
