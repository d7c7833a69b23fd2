// Reset test of aegle_cal_fsm: no output may be unknown, in reset or after it
`timescale 1ns / 1ps

module aegle_cal_reset_tb;

    localparam real PERIOD = 62.5;

    logic clk = 0, rst_n, cal_en, cal_start, dec;
    logic [6:0] code_b, code_d;
    logic det_en, sel_p, sel_n, sel_x, sample, latch, cal_done, pin_en;

    aegle_cal_fsm dut (.*);

    always #(PERIOD / 2) clk = !clk;

    int failures = 0;
    int checks = 0;
    int seed = 7;

    function automatic bit unknown();
        return $isunknown({code_b, code_d, det_en, sel_p, sel_n, sel_x, sample, latch, cal_done, pin_en});
    endfunction

    task automatic check(input string when);
        checks++;
        if (unknown()) begin
            failures++;
            $display("FAIL at %.3f us (%s): code_b %b code_d %b det_en %b sel %b%b%b sample %b latch %b cal_done %b pin_en %b",
                     $realtime / 1000.0, when, code_b, code_d, det_en, sel_p, sel_n, sel_x, sample, latch,
                     cal_done, pin_en);
        end
    endtask

    task automatic check_reset_values(input string when);
        check(when);
        if (code_b !== 64 || code_d !== 64 || det_en || sel_p || sel_n || sel_x || sample || latch || cal_done) begin
            failures++;
            $display("FAIL at %.3f us (%s): outputs not at their reset values", $realtime / 1000.0, when);
        end
        if (pin_en !== !cal_en) begin
            failures++;
            $display("FAIL at %.3f us (%s): pin_en %b with cal_en %b", $realtime / 1000.0, when, pin_en, cal_en);
        end
    endtask

    // every output at every half cycle
    bit watching = 0;
    always @(clk) if (watching) #5 check("running");

    // Inputs toggle at random, off the clock's edges
    task automatic toggle_inputs(input int steps, input int start_odds);
        for (int i = 0; i < steps; i++) begin
            #($urandom(seed) % 200 + 3.7);
            dec = $urandom(seed) % 2;
            if ($urandom(seed) % start_odds == 0) cal_start = !cal_start;
            if ($urandom(seed) % 40 == 0) cal_en = !cal_en;
        end
    endtask

    initial begin
        // reset at power-up with the inputs still moving
        rst_n = 0;
        cal_en = 1;
        cal_start = 0;
        dec = 0;
        #1 check_reset_values("power-up reset");
        fork
            toggle_inputs(20, 3);
            repeat (20) #37 check_reset_values("in reset, inputs toggling");
        join
        cal_en = 1;
        #10 check_reset_values("in reset");

        // out of reset and calibrating, with resets at random times
        watching = 1;
        #13.1 rst_n = 1;
        for (int round = 0; round < 6; round++) begin
            cal_start = 0;
            #200 cal_start = 1;
            toggle_inputs(40 + 20 * round, 50);
            rst_n = 0;
            #1 check_reset_values("reset asserted");
            toggle_inputs(5, 2);
            cal_en = 1;
            #3 check_reset_values("reset held");
            #(PERIOD * 1.3) rst_n = 1;
        end

        // a whole calibration with dec at random
        cal_en = 1;
        cal_start = 0;
        #300 cal_start = 1;
        repeat (250) #($urandom(seed) % 200 + 3.7) dec = $urandom(seed) % 2;
        check("after calibration");
        if (!cal_done) begin
            failures++;
            $display("FAIL: no cal_done after a calibration");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
