// Calibration loop's state machine: sets the balun code (vcb) and then the doubler code (vcd).
//
// Each code comes from two 7-bit successive-approximation searches, one in each order of the
// comparison (held reading against live one), and the code kept is their rounded mean, so the
// comparator's offset and the hold's pedestal cancel. vcb seeks the sign change of lo_p against
// lo_n; vcd seeks the k where the lo2x amplitudes at k+CHORD and k-CHORD agree, the midpoint of a
// chord across the flat peak. Every DAC move inside the searches is followed by a wait sized to the
// step; the final vcd code is loaded at the edge at which cal_done rises, with no wait.
`timescale 1ns / 1ns

module aegle_cal_fsm #(
    // Short calibrations in simulation: the codes in reset and the first trial, and the highest bit
    // resolved. The product keeps mid-scale and all seven bits.
    parameter int PRESET_B  = 64,
    parameter int PRESET_D  = 64,
    parameter int TOP_BIT_B = 6,
    parameter int TOP_BIT_D = 6,

    // Waits in clk cycles (62.5 ns), 5 bits for each step of up to 2^i codes (i = 0 in the low bits),
    // from the dac bench at slow_hot, the slowest corner (doc/records.md), as it stood before the
    // balun's 0.9 pF varactor taps; behind them a 32-code vcb step settles in 680 ns, not 939 ns.
    // vcb DAC, 271 ns into the balun's network, to 0.5 code: 271 ns * ln(2^(i+1)).
    //   i:      0    1    2    3    4    5    6    7
    //   ns:   164  376  563  751  939 1127 1315 1503
    parameter logic [39:0] STEP_WAIT = {5'd25, 5'd22, 5'd19, 5'd16, 5'd13, 5'd10, 5'd7, 5'd3},
    // A 1-code step inside a segment takes 164 ns; one across a boundary is 2 LSB and takes 402 ns.
    parameter int BOUNDARY_WAIT = 7,
    // vcd DAC, 69 ns into the lo2x network, to 1 code, and det_x 30 ns behind: 69 ns * ln(2^i) + 30 ns.
    //   i:      0    1    2    3    4    5    6    7
    //   ns:    34   78  126  173  221  269  317  365
    parameter logic [39:0] CHORD_WAIT = {5'd6, 5'd6, 5'd5, 5'd4, 5'd3, 5'd3, 5'd2, 5'd1},
    // Half the chord in codes of vcd (6.25% of vdd). The varactor's C-V bends at its knee, so the
    // output against vcd is steeper below its peak than above, and a wider chord's midpoint sits
    // further above it (the lo2x tank 0.95% low at slow on the model, 0.62% with 8 codes), while a
    // narrower one has half the difference a code to set against the comparator's offset.
    parameter int CHORD = 16,
    // det_b after sel_p/sel_n switch, into the comparator's live input: 73 ns at fast (detector bench)
    parameter int DETECT_WAIT = 2,
    // detectors and comparator from det_en; the hold tracks det_b in about 40 ns, and the drive's own
    // start in a short calibration is covered by the first step's wait
    parameter int POWER_WAIT  = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cal_start,
    input  logic       dec,
    output logic [6:0] code_b,
    output logic [6:0] code_d,
    output logic       det_en,
    output logic       sel_p,
    output logic       sel_n,
    output logic       sel_x,
    output logic       sample,
    output logic       latch,
    output logic       cal_done,
    output logic       pin_en
);

    // Window of each search: [START, START + 2^(TOP+1) - 1], first trial at the preset
    function automatic logic [6:0] window_start(input int preset, input int top_bit);
        int start;
        start = preset - (1 << top_bit);
        if (start > 128 - (2 << top_bit)) start = 128 - (2 << top_bit);
        if (start < 0) start = 0;
        return 7'(start);
    endfunction

    localparam logic [6:0] START_B = window_start(PRESET_B, TOP_BIT_B);
    localparam logic [6:0] START_D = window_start(PRESET_D, TOP_BIT_D);

    typedef enum logic [2:0] {IDLE, SETTLE, COMPARE, LATCH, APPLY, DONE} state_t;

    // searches in the order they run
    typedef enum logic [1:0] {B_FIRST, B_SECOND, D_FIRST, D_SECOND} search_t;

    // table mode: the pin switches follow the pin, also in reset
    assign pin_en = !cal_en;

    // Reset: asserted at once, released on clk
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // cal_en and cal_start from outside the clock domain
    logic [1:0] enable_sync;
    logic [2:0] start_sync;
    logic       enabled, start;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            enable_sync <= 2'b00;
            start_sync  <= 3'b000;
        end else begin
            enable_sync <= {enable_sync[0], cal_en};
            start_sync  <= {start_sync[1:0], cal_start};
        end

    assign enabled = enable_sync[1];
    assign start   = enabled && start_sync[1] && !start_sync[2];

    // Decision capture. dec settles a few ns after latch rises and is taken at the edge that ends
    // latch; the search registers read it one cycle later, which leaves a whole cycle for a slow
    // comparator decision to resolve in the capture flop.
    logic decision;

    // state
    state_t     state, state_next;
    search_t    search, search_next;
    logic [2:0] bit_index, bit_next;
    logic [6:0] base, base_next;          // bits resolved so far
    logic [6:0] first, first_next;        // result of the first search in each pair
    logic [7:0] count, count_next;
    logic [6:0] code_b_next, code_d_next;

    // Order of the comparison: lo_p (vcb) or k+CHORD (vcd) is held in the first search of each pair,
    // lo_n or k-CHORD in the second.
    function automatic logic reversed(input search_t which);
        return which == B_SECOND || which == D_SECOND;
    endfunction

    function automatic logic on_doubler(input search_t which);
        return which == D_FIRST || which == D_SECOND;
    endfunction

    logic second_order;
    logic on_d;

    assign second_order = reversed(search);
    assign on_d         = on_doubler(search);

    function automatic logic [6:0] chord_high(input logic [6:0] k);
        return (k > 7'(127 - CHORD)) ? 7'd127 : k + 7'(CHORD);
    endfunction

    function automatic logic [6:0] chord_low(input logic [6:0] k);
        return (k < 7'(CHORD)) ? 7'd0 : k - 7'(CHORD);
    endfunction

    // Wait for a move between two codes, from a table of STEP_WAIT's form; none for no move
    function automatic logic [7:0] step_wait(input logic [39:0] waits, input logic [6:0] from, input logic [6:0] to);
        logic [6:0] step;
        logic [2:0] index;
        step  = (from > to) ? from - to : to - from;
        index = 3'd0;
        for (int i = 1; i < 8; i++)
            if ({1'b0, step} > (8'd1 << (i - 1))) index = 3'(i);
        return (step == 0) ? 8'd0 : 8'(waits[5 * index +: 5]);
    endfunction

    // The vcb DAC's 1-code step across a segment boundary is twice as large and waits longer.
    function automatic logic [7:0] balun_wait(input logic [6:0] from, input logic [6:0] to);
        logic [7:0] wait_cycles;
        wait_cycles = step_wait(STEP_WAIT, from, to);
        if (from[6:3] != to[6:3] && wait_cycles < 8'(BOUNDARY_WAIT)) wait_cycles = 8'(BOUNDARY_WAIT);
        return wait_cycles;
    endfunction

    function automatic logic [7:0] longest(input logic [7:0] a, input logic [7:0] b);
        return (a > b) ? a : b;
    endfunction

    // The mean of the two searches, half a code rounded up
    logic [7:0] sum;
    logic [6:0] mean;
    logic       keep;
    logic [6:0] trial, base_kept;

    assign trial     = base + (7'd1 << bit_index);
    assign keep      = decision ^ second_order;
    assign base_kept = keep ? trial : base;
    assign sum       = {1'b0, first} + {1'b0, base_kept} + 8'd1;
    assign mean      = sum[7:1];

    // Next state. A step that starts a wait sets least, the shortest wait it needs without a code
    // move: the power-up, det_b's settling after sel_p/sel_n switch, or one cycle of tracking.
    logic       wait_start;
    logic [7:0] least;

    always_comb begin
        state_next  = state;
        search_next = search;
        bit_next    = bit_index;
        base_next   = base;
        first_next  = first;
        count_next  = (count == 0) ? 8'd0 : count - 8'd1;
        code_b_next = code_b;
        code_d_next = code_d;
        wait_start  = 1'b0;
        least       = 8'd1;

        if (!enabled) begin
            state_next = IDLE;
        end else if (start) begin
            // a new start, also during a calibration
            state_next  = SETTLE;
            search_next = B_FIRST;
            bit_next    = 3'(TOP_BIT_B);
            base_next   = START_B;
            code_b_next = START_B + (7'd1 << TOP_BIT_B);
            wait_start  = 1'b1;
            least       = 8'(POWER_WAIT);
        end else begin
            case (state)
                SETTLE:
                    if (count == 0) begin
                        state_next = COMPARE;
                        wait_start = 1'b1;
                        if (on_d) code_d_next = second_order ? chord_high(trial) : chord_low(trial);
                        else      least       = 8'(DETECT_WAIT);
                    end

                COMPARE:
                    if (count == 0) state_next = LATCH;

                LATCH:
                    state_next = APPLY;

                APPLY: begin
                    state_next = SETTLE;
                    wait_start = 1'b1;
                    if (bit_index != 0) begin
                        // next bit of the same search
                        bit_next  = bit_index - 3'd1;
                        base_next = base_kept;
                        if (on_d) begin
                            code_d_next = second_order ? chord_low(base_kept + (7'd1 << bit_next))
                                                       : chord_high(base_kept + (7'd1 << bit_next));
                        end else begin
                            code_b_next = base_kept + (7'd1 << bit_next);
                            least       = 8'(DETECT_WAIT);
                        end
                    end else begin
                        case (search)
                            B_FIRST: begin
                                search_next = B_SECOND;
                                first_next  = base_kept;
                                bit_next    = 3'(TOP_BIT_B);
                                base_next   = START_B;
                                code_b_next = START_B + (7'd1 << TOP_BIT_B);
                                least       = 8'(DETECT_WAIT);
                            end
                            B_SECOND: begin
                                // code_b moves to its mean as the vcd searches begin
                                search_next = D_FIRST;
                                bit_next    = 3'(TOP_BIT_D);
                                base_next   = START_D;
                                code_b_next = mean;
                                code_d_next = chord_high(START_D + (7'd1 << TOP_BIT_D));
                            end
                            D_FIRST: begin
                                search_next = D_SECOND;
                                first_next  = base_kept;
                                bit_next    = 3'(TOP_BIT_D);
                                base_next   = START_D;
                                code_d_next = chord_low(START_D + (7'd1 << TOP_BIT_D));
                            end
                            D_SECOND: begin
                                state_next  = DONE;
                                wait_start  = 1'b0;
                                code_d_next = mean;
                            end
                        endcase
                    end
                end

                default: ;
            endcase
        end

        // the longest of the two DACs' settling and the step's own need
        if (wait_start)
            count_next = longest(least, longest(balun_wait(code_b, code_b_next),
                                                step_wait(CHORD_WAIT, code_d, code_d_next))) - 8'd1;
    end

    // Registers and registered controls
    logic measuring;

    assign measuring = state_next == SETTLE || state_next == COMPARE || state_next == LATCH
                    || state_next == APPLY;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state     <= IDLE;
            search    <= B_FIRST;
            bit_index <= 3'd0;
            base      <= 7'd0;
            first     <= 7'd0;
            count     <= 8'd0;
            code_b    <= 7'(PRESET_B);
            code_d    <= 7'(PRESET_D);
            decision  <= 1'b0;
            det_en    <= 1'b0;
            sel_p     <= 1'b0;
            sel_n     <= 1'b0;
            sel_x     <= 1'b0;
            sample    <= 1'b0;
            latch     <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            state     <= state_next;
            search    <= search_next;
            bit_index <= bit_next;
            base      <= base_next;
            first     <= first_next;
            count     <= count_next;
            code_b    <= code_b_next;
            code_d    <= code_d_next;
            if (state == LATCH) decision <= dec;

            // The hold falls at the same edge as the detector switches (vcb) or code_d moves (vcd).
            // det_b lags its input by 30 ns and det_x sees code_d through the DAC's 60 ns as well,
            // so the few ps between the flops move the held reading by nothing.
            det_en   <= measuring;
            sample   <= state_next == SETTLE;
            latch    <= state_next == LATCH;
            sel_x    <= measuring && on_doubler(search_next);
            sel_p    <= measuring && !on_doubler(search_next) && ((state_next == SETTLE) ^ reversed(search_next));
            sel_n    <= measuring && !on_doubler(search_next) && ((state_next == SETTLE) ~^ reversed(search_next));
            cal_done <= state_next == DONE;
        end

endmodule
