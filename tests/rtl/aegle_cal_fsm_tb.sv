// Self-checking testbench of aegle_cal_fsm around a model of the detectors and the comparator
`timescale 1ns / 1ps

module aegle_cal_fsm_tb;

    parameter int PRESET_B  = 64;
    parameter int PRESET_D  = 64;
    parameter int TOP_BIT_B = 6;
    parameter int TOP_BIT_D = 6;

    // A short calibration only reaches codes near its presets, so it runs at typical alone.
    localparam bit SHORT = TOP_BIT_B < 6 || TOP_BIT_D < 6;

    localparam real PERIOD = 62.5;
    localparam real BUDGET_NS = 16000.0;

    // amplitudes seen by the detectors, V
    localparam real LO_AMPLITUDE = 0.30;
    localparam real LO2X_AMPLITUDE = 0.25;

    // the DACs: 128 codes from 20 to 70% of vdd (circuit/aegle_dac.sp)
    localparam real DAC_LOW = 0.2;
    localparam real DAC_STEP = 0.5 / 128.0;

    // settling of the model's DAC outputs (the dac bench at slow_hot) and detectors, ns
    localparam real TAU_B = 271.0;
    localparam real TAU_D = 69.0;
    localparam real TAU_DETECTOR = 30.0;

    localparam int TYPICAL = 0, SLOW = 1, SLOW_HOT = 2, FAST = 3;

    logic clk = 0, rst_n = 0, cal_en = 1, cal_start = 0, dec = 0;
    logic [6:0] code_b, code_d;
    logic det_en, sel_p, sel_n, sel_x, sample, latch, cal_done, pin_en;

    aegle_cal_fsm #(
        .PRESET_B (PRESET_B),
        .PRESET_D (PRESET_D),
        .TOP_BIT_B(TOP_BIT_B),
        .TOP_BIT_D(TOP_BIT_D)
    ) dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Coarse scans at typical, slow, slow_hot and fast: amplitude error in %, vcb of 10 to 90% of vdd
    function automatic real scan(input int corner, input int point);
        case (corner * 10 + point)
             0: return 7.83;   1: return 7.54;   2: return 4.55;   3: return -0.68;  4: return -5.45;
             5: return -7.22;  6: return -6.27;  7: return -5.62;  8: return -5.32;
            10: return 7.62;  11: return 7.50;  12: return 6.01;  13: return 0.55;  14: return -5.66;
            15: return -9.17; 16: return -9.06; 17: return -6.76; 18: return -5.57;
            20: return 7.90;  21: return 7.07;  22: return 3.70;  23: return -1.66; 24: return -6.16;
            25: return -8.11; 26: return -7.37; 27: return -6.27; 28: return -5.66;
            30: return 7.50;  31: return 6.66;  32: return 4.26;  33: return 0.91;  34: return -2.39;
            35: return -3.71; 36: return -4.13; 37: return -4.32; 38: return -4.42;
            default: return 0.0;
        endcase
    endfunction

    // lo2x peak as a share of vdd: 32.7% at typical, elsewhere the tuning table's full-mode vcd
    function automatic real peak_share(input int corner);
        case (corner)
            SLOW:     return 0.4007;
            SLOW_HOT: return 0.3077;
            FAST:     return 0.3356;
            default:  return 0.3270;
        endcase
    endfunction

    // Piecewise linear through the scan, its end segments carried on to the rails
    function automatic real amplitude_error(input int corner, input real share);
        int segment;
        real position;
        position = share * 10.0 - 1.0;
        segment = (position < 0.0) ? 0 : (position >= 7.0) ? 7 : int'($floor(position));
        return scan(corner, segment)
               + (position - segment) * (scan(corner, segment + 1) - scan(corner, segment));
    endfunction

    // First sign change of the scan, as a code
    function automatic real zero_code(input int corner);
        for (int i = 0; i < 8; i++)
            if (scan(corner, i) > 0.0 && scan(corner, i + 1) <= 0.0)
                return (0.1 * (i + 1) + 0.1 * scan(corner, i) / (scan(corner, i) - scan(corner, i + 1)) - DAC_LOW)
                       / DAC_STEP;
        return -1.0;
    endfunction

    // Flat resonance: 0.3% down at 5% of vdd either side. The upper flank is 10% wider than the
    // lower one, so the chord's midpoint lies about 0.8 code above the peak as on a real tank.
    function automatic real lo2x(input int corner, input real share);
        real width, offset;
        offset = share - peak_share(corner);
        width = ((offset > 0.0) ? 1.05 : 0.95) * 0.05 / $sqrt(1.0 / (0.997 * 0.997) - 1.0);
        return LO2X_AMPLITUDE / $sqrt(1.0 + (offset / width) * (offset / width));
    endfunction

    // Model state
    int corner = TYPICAL;
    real offset_pct = 0.0, pedestal_pct = 0.0, noise_pct = 0.1;
    int seed = 1;
    real dac_b = 0.5, dac_d = 0.5;
    real det_b = 0.0, det_x = 0.0, held = 0.0;

    // DACs, detectors and hold, in 1 ns steps
    always #1 begin
        real target_b, target_x;
        dac_b += (DAC_LOW + code_b * DAC_STEP - dac_b) / TAU_B;
        dac_d += (DAC_LOW + code_d * DAC_STEP - dac_d) / TAU_D;
        target_b = !det_en ? 0.0
                 : sel_p ? LO_AMPLITUDE * (1.0 + amplitude_error(corner, dac_b) / 100.0)
                 : sel_n ? LO_AMPLITUDE : 0.0;
        target_x = det_en ? lo2x(corner, dac_d) : 0.0;
        det_b += (target_b - det_b) / TAU_DETECTOR;
        det_x += (target_x - det_x) / TAU_DETECTOR;
        if (sample) held = sel_x ? det_x : det_b;
    end

    // Comparator: held plus pedestal against live, with an offset of the same sign in both orders
    int decisions = 0;
    always @(posedge latch) begin
        real live, scale, noise;
        live = sel_x ? det_x : det_b;
        scale = sel_x ? LO2X_AMPLITUDE : LO_AMPLITUDE;
        noise = noise_pct / 100.0 * scale * $dist_normal(seed, 0, 1000) / 1000.0;
        #3 dec = held + pedestal_pct / 100.0 * scale - live + offset_pct / 100.0 * scale + noise > 0.0;
        decisions++;
    end

    // Checks
    int failures = 0;
    bit calibrating = 0;
    real worst_ns = 0.0;
    int calibrations = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %.3f us: %s", $realtime / 1000.0, message);
    endtask

    always @(negedge clk) begin
        if (pin_en !== !cal_en) fail("pin_en is not the complement of cal_en");
        if (sel_p && sel_n) fail("sel_p and sel_n both high");
        if (latch && sample) fail("latch while sampling");
        if (!det_en && (sel_p || sel_n || sel_x || sample || latch)) fail("sense controls while powered down");
        if (calibrating && cal_done) fail("cal_done high during a calibration");
    end

    // At each latch the held and live readings must come from the two inputs the order asks for.
    int held_code;
    logic held_p, held_n;
    always @(negedge clk) if (sample) begin
        held_code = sel_x ? code_d : code_b;
        held_p = sel_p;
        held_n = sel_n;
    end

    always @(posedge latch) begin
        if (sample || !det_en) fail("latch without a held reading");
        if (sel_x) begin
            if (sel_p || sel_n) fail("balun detector selected during a vcd decision");
            if ((held_code - code_d) != 2 * dut.CHORD && (held_code - code_d) != -2 * dut.CHORD && code_d != 0 && code_d != 127
                && held_code != 0 && held_code != 127)
                fail($sformatf("chord ends %0d and %0d are not %0d codes apart", held_code, code_d, 2 * dut.CHORD));
        end else begin
            if (held_p == sel_p || held_n == sel_n || !(sel_p || sel_n))
                fail("vcb decision does not compare lo_p with lo_n");
            if (held_code != code_b) fail("code_b moved between the held and live readings");
        end
    end

    // Idle outputs
    task automatic expect_idle(input string when, input bit done);
        if (det_en || sel_p || sel_n || sel_x || sample || latch)
            fail($sformatf("%s: sense path not powered down", when));
        if (cal_done !== done) fail($sformatf("%s: cal_done is %b", when, cal_done));
    endtask

    // cal_done falls once the edge is through the synchroniser
    task automatic pulse_start(output realtime at);
        #(17.3) cal_start = 1;
        at = $realtime;
        #(4 * PERIOD);
        if (cal_done) fail("cal_done still high after cal_start");
        calibrating = 1;
    endtask

    // Waits for cal_done and judges the codes; duration from the last cal_start edge
    task automatic finish(input realtime started, input string name);
        realtime limit;
        real duration;
        real want_b, want_d;
        limit = started + 3 * BUDGET_NS;
        while (!cal_done && $realtime < limit) #10;
        calibrating = 0;
        if (!cal_done) begin
            fail($sformatf("%s: no cal_done", name));
            return;
        end
        duration = $realtime - started;
        if (duration > worst_ns) worst_ns = duration;
        calibrations++;
        want_b = zero_code(corner);
        want_d = (peak_share(corner) - DAC_LOW) / DAC_STEP;
        $display("%-34s code_b %3d (zero %6.2f)  code_d %3d (peak %6.2f)  %7.3f us", name,
                 code_b, want_b, code_d, want_d, duration / 1000.0);
        if ($abs(code_b - want_b) > 2.0) fail($sformatf("%s: code_b %0d, zero at %.2f", name, code_b, want_b));
        if ($abs(code_d - want_d) > 4.0) fail($sformatf("%s: code_d %0d, peak at %.2f", name, code_d, want_d));
        #(PERIOD);
        expect_idle(name, 1);
    endtask

    task automatic hold_check(input string name);
        logic [6:0] b, d;
        b = code_b;
        d = code_d;
        cal_start = 0;
        #2000;
        if (code_b !== b || code_d !== d) fail($sformatf("%s: codes moved after cal_done", name));
        expect_idle({name, ", held"}, 1);
    endtask

    task automatic calibrate(input int at_corner, input real offset, input real pedestal, input int noise_seed);
        realtime started;
        string name;
        corner = at_corner;
        offset_pct = offset;
        pedestal_pct = pedestal;
        seed = noise_seed;
        name = $sformatf("corner %0d offset %+.1f%% seed %0d", corner, offset, noise_seed);
        pulse_start(started);
        finish(started, name);
        hold_check(name);
    endtask

    // Cases
    initial begin
        realtime started;

        // out of reset, the codes at mid-scale
        #100;
        if (code_b !== PRESET_B || code_d !== PRESET_D) fail("codes not at their reset values (mid-scale in the product) in reset");
        expect_idle("reset", 0);
        rst_n = 1;
        #500;
        expect_idle("after reset", 0);

        if (SHORT) begin
            calibrate(TYPICAL, 0.0, 0.0, 11);
            calibrate(TYPICAL, 1.0, 0.3, 12);
            calibrate(TYPICAL, -1.0, 0.3, 13);
        end else begin
            // offsets, pedestals and noise seeds at each corner
            for (int c = TYPICAL; c <= FAST; c++) begin
                calibrate(c, 0.0, 0.0, 100 + c);
                calibrate(c, 1.0, 0.3, 200 + c);
                calibrate(c, -1.0, 0.3, 300 + c);
            end
            calibrate(TYPICAL, 2.0, -0.5, 401);
            calibrate(TYPICAL, -2.0, 0.5, 402);
            calibrate(SLOW, 1.5, 0.0, 403);
            for (int s = 0; s < 4; s++) calibrate(TYPICAL, 1.0, 0.0, 500 + s);

            // cal_start again during a calibration
            corner = SLOW;
            offset_pct = 1.0;
            pulse_start(started);
            calibrating = 1;
            #3000 cal_start = 0;
            #2000 pulse_start(started);
            finish(started, "restarted");
            hold_check("restarted");

            // rst_n during a calibration
            corner = TYPICAL;
            pulse_start(started);
            calibrating = 1;
            #6000.7 rst_n = 0;
            calibrating = 0;
            #1;
            if (code_b !== PRESET_B || code_d !== PRESET_D) fail("reset during calibration: codes not at their reset values");
            expect_idle("reset during calibration", 0);
            #200 rst_n = 1;
            cal_start = 0;
            #1000;
            expect_idle("after reset during calibration", 0);
            calibrate(TYPICAL, -1.0, 0.2, 601);

            // cal_en low aborts, and cal_start is ignored until cal_en is high again
            corner = FAST;
            pulse_start(started);
            calibrating = 1;
            #4000.3 cal_en = 0;
            calibrating = 0;
            #1;
            if (pin_en !== 1) fail("pin_en did not follow cal_en at once");
            #(4 * PERIOD);
            expect_idle("cal_en low", 0);
            for (int i = 0; i < 4; i++) begin
                #300 cal_start = 0;
                #300 cal_start = 1;
            end
            #1000;
            expect_idle("cal_start with cal_en low", 0);
            cal_en = 1;
            #1000;
            expect_idle("cal_en high again, no cal_start edge", 0);
            cal_start = 0;
            #500;
            calibrate(FAST, 1.0, -0.3, 701);
        end

        $display("decisions = %0d", decisions);
        $display("cal_time_us = %.4f", worst_ns / 1000.0);
        $display("calibrations = %0d", calibrations);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
