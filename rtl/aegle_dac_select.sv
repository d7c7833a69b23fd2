// One-hot selects of aegle_dac for a code: the two coarse nodes of its segment and one fine tap
`timescale 1ns / 1ns

module aegle_dac_select (
    input  logic [6:0]  code,
    output logic [16:0] coarse,
    output logic [8:0]  fine
);

    logic [4:0] segment;
    logic [3:0] tap;

    assign segment = {2'b00, code[6:3]};

    // The fine string is turned end for end on odd segments, so their taps count down from 8.
    assign tap = code[3] ? 4'd8 - {1'b0, code[2:0]} : {1'b0, code[2:0]};

    always_comb begin
        coarse = '0;
        coarse[segment] = 1'b1;
        coarse[segment + 5'd1] = 1'b1;
        fine = '0;
        fine[tap] = 1'b1;
    end

endmodule
