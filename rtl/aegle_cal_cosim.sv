// aegle_cal_fsm and the DACs' select decoders for ngspice's d_cosim: one input vector, the outputs in three
//
// The Icarus shim carries at most 32 bits a port, so the outputs go out in three ports: the vcb DAC's
// selects with the sense controls, the vcd DAC's selects with cal_done and pin_en, and the codes.
`timescale 1ns / 1ns

module aegle_cal_cosim #(
    parameter int PRESET_B  = 64,
    parameter int PRESET_D  = 64,
    parameter int TOP_BIT_B = 6,
    parameter int TOP_BIT_D = 6,
    parameter logic [39:0] STEP_WAIT = {5'd25, 5'd22, 5'd19, 5'd16, 5'd13, 5'd10, 5'd7, 5'd3},
    parameter int BOUNDARY_WAIT = 7,
    parameter logic [39:0] CHORD_WAIT = {5'd6, 5'd6, 5'd5, 5'd4, 5'd3, 5'd3, 5'd2, 5'd1},
    parameter int CHORD = 16,
    parameter int DETECT_WAIT = 2,
    parameter int POWER_WAIT  = 3
) (
    input  logic [4:0]  din,
    output logic [31:0] dout_a,
    output logic [27:0] dout_b,
    output logic [13:0] dout_c
);

    logic [6:0] code_b, code_d;

    aegle_cal_fsm #(
        .PRESET_B   (PRESET_B),
        .PRESET_D   (PRESET_D),
        .TOP_BIT_B  (TOP_BIT_B),
        .TOP_BIT_D  (TOP_BIT_D),
        .STEP_WAIT  (STEP_WAIT),
        .BOUNDARY_WAIT(BOUNDARY_WAIT),
        .CHORD_WAIT (CHORD_WAIT),
        .CHORD      (CHORD),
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
        .det_en   (dout_a[26]),
        .sel_p    (dout_a[27]),
        .sel_n    (dout_a[28]),
        .sel_x    (dout_a[29]),
        .sample   (dout_a[30]),
        .latch    (dout_a[31]),
        .cal_done (dout_b[26]),
        .pin_en   (dout_b[27])
    );

    aegle_dac_select select_b (.code(code_b), .coarse(dout_a[16:0]), .fine(dout_a[25:17]));
    aegle_dac_select select_d (.code(code_d), .coarse(dout_b[16:0]), .fine(dout_b[25:17]));

    assign dout_c = {code_d, code_b};

endmodule
