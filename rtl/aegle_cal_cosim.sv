// aegle_cal_fsm for ngspice's d_cosim: one input vector, the outputs in two
//
// dout is {pin_en, cal_done, latch, sample, sel_x, sel_n, sel_p, det_en, ~code_d, ~code_b, code_d,
// code_b}, split at bit 28 because the Icarus shim carries at most 32 bits a port.
`timescale 1ns / 1ns

module aegle_cal_cosim #(
    parameter int PRESET_B  = 64,
    parameter int PRESET_D  = 64,
    parameter int TOP_BIT_B = 6,
    parameter int TOP_BIT_D = 6,
    parameter logic [39:0] STEP_WAIT = {5'd15, 5'd13, 5'd11, 5'd10, 5'd8, 5'd6, 5'd4, 5'd2},
    parameter logic [39:0] CHORD_WAIT = {5'd6, 5'd5, 5'd4, 5'd4, 5'd3, 5'd2, 5'd2, 5'd1},
    parameter int DETECT_WAIT = 1,
    parameter int POWER_WAIT  = 8
) (
    input  logic [4:0]  din,
    output logic [27:0] dout,
    output logic [35:28] dout_high
);

    logic [6:0] code_b, code_d;

    aegle_cal_fsm #(
        .PRESET_B   (PRESET_B),
        .PRESET_D   (PRESET_D),
        .TOP_BIT_B  (TOP_BIT_B),
        .TOP_BIT_D  (TOP_BIT_D),
        .STEP_WAIT  (STEP_WAIT),
        .CHORD_WAIT (CHORD_WAIT),
        .DETECT_WAIT(DETECT_WAIT),
        .POWER_WAIT (POWER_WAIT)
    ) fsm (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cal_en   (din[2]),
        .cal_start(din[3]),
        .dec      (din[4]),
        .code_b   (code_b),
        .code_d   (code_d),
        .det_en   (dout_high[28]),
        .sel_p    (dout_high[29]),
        .sel_n    (dout_high[30]),
        .sel_x    (dout_high[31]),
        .sample   (dout_high[32]),
        .latch    (dout_high[33]),
        .cal_done (dout_high[34]),
        .pin_en   (dout_high[35])
    );

    assign dout[6:0]   = code_b;
    assign dout[13:7]  = code_d;
    assign dout[20:14] = ~code_b;
    assign dout[27:21] = ~code_d;

endmodule
