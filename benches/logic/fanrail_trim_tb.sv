// ----------------------------------------------------------------------------
// fanrail_trim_tb.sv   Self-checking testbench of the trim search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fanrail_trim_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam real CLOCK_NS       = 100.0;
    localparam real DRIVE_NS       = 20.0;
    localparam int  DECISION       = 100;
    localparam int  PARK           = 10;
    localparam int  DECISIONS      = 14;
    localparam int  SETTLE_N       = 7;
    localparam int  SEARCH         = DECISION * DECISIONS;
    localparam int  AFTER_DONE     = 40;
    localparam real STEP_MV        = 0.29;
    localparam real RANGE_MV       = 10.0;
    localparam int  RANDOM_CASES   = 400;
    localparam int  SEED           = 7411;
    localparam int  PRINTED_LIMIT  = 60;
    localparam int  WATCHDOG_MS    = 200;

    // cycles from the start edge: first cycle, inside a park, inside a decision,
    // last cycle of the P search, settle N, first N bit, last cycle, after done
    int reset_points [12] = '{0, 5, 9, 250, 699, 700, 750, 805, 1300, 1398, 1399, 1400};

    // start pulses during and after the search, and start held throughout
    int restart_points  [9] = '{0, 5, 99, 100, 699, 700, 1350, 1399, 0};
    int restart_lengths [9] = '{1, 1, 1, 3, 1, 2, 1, 1, SEARCH + AFTER_DONE};

    // one bit of a case's result for each check
    localparam int CHECK_TEST    = 0;
    localparam int CHECK_PARK    = 1;
    localparam int CHECK_CM_HI   = 2;
    localparam int CHECK_DONE    = 3;
    localparam int CHECK_FUSE_P  = 4;
    localparam int CHECK_FUSE_N  = 5;
    localparam int CHECK_SEARCH_P = 6;
    localparam int CHECK_SEARCH_N = 7;
    localparam int CHECK_CODE_P  = 8;
    localparam int CHECK_CODE_N  = 9;
    localparam int CHECKS        = 10;

    // ------------------------------------------------------------------------
    // Design and amplifier
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic [5:0] fuse_p;
    logic [5:0] fuse_n;
    logic       cmp;
    logic       cmp_model;
    logic       cmp_forced = 1'b0;
    logic       cmp_forced_value = 1'b0;
    real        offset_p_mv = 0.0;
    real        offset_n_mv = 0.0;

    wire        test;
    wire        park;
    wire        cm_hi;
    wire        done;
    wire  [5:0] trim_p;
    wire  [5:0] trim_n;

    always #(CLOCK_NS / 2) clk = ~clk;

    fanrail_trim dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .cmp    (cmp),
        .fuse_p (fuse_p),
        .fuse_n (fuse_n),
        .test   (test),
        .park   (park),
        .cm_hi  (cm_hi),
        .trim_p (trim_p),
        .trim_n (trim_n),
        .done   (done)
    );

    trim_amplifier #(.STEP_MV(STEP_MV)) amplifier (
        .test        (test),
        .park        (park),
        .cm_hi       (cm_hi),
        .trim_p      (trim_p),
        .trim_n      (trim_n),
        .offset_p_mv (offset_p_mv),
        .offset_n_mv (offset_n_mv),
        .cmp         (cmp_model)
    );

    // CMP is forced only while no search runs, to show that it is ignored then
    assign cmp = cmp_forced ? cmp_forced_value : cmp_model;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Offset left at the output in normal mode, where the half step is off
    function automatic real trimmed_mv(input real offset_mv, input int code);
        return offset_mv - (real'(code) - 31.5) * STEP_MV;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // code nearest the null, by trying every code
    function automatic logic [5:0] nearest_code(input real offset_mv);
        int  best       = 0;
        real best_error = magnitude(trimmed_mv(offset_mv, 0));

        for (int code = 1; code < 64; code++) begin
            if (magnitude(trimmed_mv(offset_mv, code)) < best_error) begin
                best       = code;
                best_error = magnitude(trimmed_mv(offset_mv, code));
            end
        end
        return 6'(best);
    endfunction

    // code on the DAC while one bit is tried, the found bits above it and that bit set
    function automatic logic [5:0] trial_code(input logic [5:0] found, input int bit_index);
        int above = 63 & ~((1 << (bit_index + 1)) - 1);
        return 6'((int'(found) & above) | (1 << bit_index));
    endfunction

    typedef enum logic [1:0] {REFERENCE_IDLE, REFERENCE_SEARCH, REFERENCE_DONE} reference_state_t;

    reference_state_t reference_state;
    int               reference_cycle;
    logic [5:0]       expect_p;
    logic [5:0]       expect_n;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_state <= REFERENCE_IDLE;
            reference_cycle <= 0;
        end else begin
            case (reference_state)
                REFERENCE_IDLE: begin
                    if (start) begin
                        reference_state <= REFERENCE_SEARCH;
                        reference_cycle <= 0;
                    end
                end

                REFERENCE_SEARCH: begin
                    if (reference_cycle == SEARCH - 1) reference_state <= REFERENCE_DONE;
                    else reference_cycle <= reference_cycle + 1;
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    string             case_name;
    logic [CHECKS-1:0] case_failed;
    bit                checking = 1'b0;
    int                failures_by_check [CHECKS];
    string             check_names [CHECKS] = '{"test", "park", "cm_hi", "done",
                                                "fuse_p", "fuse_n", "search_p", "search_n",
                                                "code_p", "code_n"};
    int                printed = 0;

    function automatic string phase();
        case (reference_state)
            REFERENCE_SEARCH: return $sformatf("search cycle %0d", reference_cycle);
            REFERENCE_DONE:   return "after done";
            default:          return "idle";
        endcase
    endfunction

    task automatic check(input int id, input logic [5:0] got, input logic [5:0] expected);
        if (got !== expected && !case_failed[id]) begin
            case_failed[id] = 1'b1;
            if (printed < PRINTED_LIMIT)
                $display("mismatch: %s, %s expected %0d got %0d, %s, at %0.1f us",
                         case_name, check_names[id], expected, got, phase(), $realtime / 1000.0);
            printed++;
        end
    endtask

    // outputs against the reference in the middle of every cycle
    always @(negedge clk) begin
        if (checking) begin
            case (reference_state)
                REFERENCE_SEARCH: begin
                    check(CHECK_TEST,  6'(test),  6'd1);
                    check(CHECK_PARK,  6'(park),  6'(reference_cycle % DECISION < PARK));
                    check(CHECK_CM_HI, 6'(cm_hi), 6'(reference_cycle / DECISION >= SETTLE_N));
                    check(CHECK_DONE,  6'(done),  6'd0);

                    // P bits in decisions 1 to 6, N bits in decisions 8 to 13
                    if (reference_cycle / DECISION >= 1 && reference_cycle / DECISION <= 6)
                        check(CHECK_SEARCH_P, trim_p, trial_code(expect_p, 6 - reference_cycle / DECISION));
                    if (reference_cycle / DECISION >= SETTLE_N)
                        check(CHECK_SEARCH_P, trim_p, expect_p);
                    if (reference_cycle / DECISION >= 8)
                        check(CHECK_SEARCH_N, trim_n, trial_code(expect_n, 13 - reference_cycle / DECISION));
                end

                REFERENCE_DONE: begin
                    check(CHECK_TEST,   6'(test),  6'd0);
                    check(CHECK_PARK,   6'(park),  6'd0);
                    check(CHECK_CM_HI,  6'(cm_hi), 6'd0);
                    check(CHECK_DONE,   6'(done),  6'd1);
                    check(CHECK_CODE_P, trim_p,    expect_p);
                    check(CHECK_CODE_N, trim_n,    expect_n);
                end

                default: begin
                    check(CHECK_TEST,   6'(test),  6'd0);
                    check(CHECK_PARK,   6'(park),  6'd0);
                    check(CHECK_CM_HI,  6'(cm_hi), 6'd0);
                    check(CHECK_DONE,   6'(done),  6'd0);
                    check(CHECK_FUSE_P, trim_p,    fuse_p);
                    check(CHECK_FUSE_N, trim_n,    fuse_n);
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Timing of the first search, printed
    // ------------------------------------------------------------------------
    realtime start_time;
    realtime park_rise_time;
    int      park_pulses  = 0;
    int      decisions    = -1;
    real     search_us    = -1.0;
    real     park_us      = -1.0;
    real     decision_us  = -1.0;
    real     cm_hi_us     = -1.0;
    bit      first_search = 1'b1;

    always @(posedge clk) if (reference_state == REFERENCE_IDLE && rst_n === 1'b1 && start === 1'b1) begin
        start_time  = $realtime;
        park_pulses = 0;
    end

    always @(posedge park) begin
        if (first_search && park_pulses == 1) decision_us = ($realtime - park_rise_time) / 1000.0;
        park_rise_time = $realtime;
        park_pulses++;
    end

    always @(negedge park) if (first_search && park_pulses == 1)
        park_us = ($realtime - park_rise_time) / 1000.0;

    always @(posedge cm_hi) if (first_search) cm_hi_us = ($realtime - start_time) / 1000.0;

    always @(posedge done) if (first_search) begin
        search_us    = ($realtime - start_time) / 1000.0;
        decisions    = park_pulses;
        first_search = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    int  seed           = SEED;
    int  cases_random   = 0;
    int  cases_boundary = 0;
    int  cases_range    = 0;
    int  cases_reset    = 0;
    int  cases_start    = 0;
    int  cases_fuse     = 0;
    int  failed_cases   = 0;
    int  failures       = 0;
    int  beyond_range   = 0;
    real random_p_mv;
    real random_n_mv;

    task automatic next_cycle();
        @(posedge clk);
        #(DRIVE_NS);
    endtask

    function automatic logic [5:0] random_code();
        return 6'($random(seed));
    endfunction

    function automatic real random_offset_mv();
        return RANGE_MV * real'($random(seed) % 1000001) / 1.0e6;
    endfunction

    // offset whose null sits at a given code, fractions allowed
    function automatic real null_at(input real code);
        return (code - 31.5) * STEP_MV;
    endfunction

    task automatic set_offsets(input real p_mv, input real n_mv);
        offset_p_mv = p_mv;
        offset_n_mv = n_mv;
        expect_p    = nearest_code(p_mv);
        expect_n    = nearest_code(n_mv);
    endtask

    task automatic begin_case(input string name);
        case_name   = name;
        case_failed = '0;
        checking    = 1'b1;
    endtask

    task automatic end_case();
        if (case_failed != 0) failed_cases++;
        for (int id = 0; id < CHECKS; id++)
            if (case_failed[id]) failures_by_check[id]++;
    endtask

    task automatic reset_part(input int idle_cycles);
        rst_n      = 1'b0;
        start      = 1'b0;
        cmp_forced = 1'b0;
        fuse_p     = random_code();
        fuse_n     = random_code();
        repeat (3) next_cycle();
        rst_n = 1'b1;
        repeat (idle_cycles) next_cycle();
    endtask

    // After done, start, CMP and the fuse inputs move and must change nothing
    task automatic after_done_cycle(input int cycle);
        cmp_forced       = 1'b1;
        cmp_forced_value = $random(seed);
        if (cycle % 10 == 3) fuse_p = random_code();
        if (cycle % 10 == 7) fuse_n = random_code();
        start = (cycle % 10 == 5);
    endtask

    // One search from reset. restart_at and restart_cycles give start pulses
    // during the search, reset_at a reset; cycles count from the start edge.
    task automatic search_case(input string name, input real p_mv, input real n_mv,
                               input int restart_at = -1, input int restart_cycles = 0,
                               input int reset_at = -1);
        begin_case(name);
        set_offsets(p_mv, n_mv);
        reset_part(5);

        start = 1'b1;
        next_cycle();
        start = 1'b0;

        for (int cycle = 0; cycle < SEARCH + AFTER_DONE; cycle++) begin
            if (cycle == reset_at) break;
            if (restart_at >= 0)
                start = (cycle >= restart_at && cycle < restart_at + restart_cycles);
            if (cycle >= SEARCH && restart_at < 0) after_done_cycle(cycle);
            next_cycle();
        end

        // reset during the search, then a whole new search
        if (reset_at >= 0) begin
            rst_n = 1'b0;
            set_offsets(random_offset_mv(), random_offset_mv());
            reset_part(5);
            start = 1'b1;
            next_cycle();
            start = 1'b0;
            for (int cycle = 0; cycle < SEARCH + AFTER_DONE; cycle++) begin
                if (cycle >= SEARCH) after_done_cycle(cycle);
                next_cycle();
            end
        end

        cmp_forced = 1'b0;
        start      = 1'b0;
        end_case();
    endtask

    // fused codes after a reset with no search
    task automatic fuse_case(input string name, input logic [5:0] p_code, input logic [5:0] n_code);
        begin_case(name);
        set_offsets(random_offset_mv(), random_offset_mv());
        reset_part(0);
        fuse_p     = p_code;
        fuse_n     = n_code;
        cmp_forced = 1'b1;
        for (int cycle = 0; cycle < 200; cycle++) begin
            cmp_forced_value = $random(seed);
            if (cycle == 100) begin
                fuse_p = ~p_code;
                fuse_n = ~n_code;
            end
            next_cycle();
        end
        cmp_forced = 1'b0;
        end_case();
    endtask

    initial begin
        #(WATCHDOG_MS * 1.0e6);
        $fatal(1, "logic bench did not finish within %0d ms of simulated time", WATCHDOG_MS);
    end

    initial begin
        rst_n  = 1'b0;
        start  = 1'b0;
        fuse_p = '0;
        fuse_n = '0;
        for (int id = 0; id < CHECKS; id++) failures_by_check[id] = 0;
        next_cycle();

        // --------------------------------------------------------------------
        // Fixed-seed offsets, some beyond the range
        // --------------------------------------------------------------------
        for (int index = 0; index < RANDOM_CASES; index++) begin
            random_p_mv = random_offset_mv();
            random_n_mv = random_offset_mv();
            if (magnitude(random_p_mv) > 32.0 * STEP_MV) beyond_range++;
            if (magnitude(random_n_mv) > 32.0 * STEP_MV) beyond_range++;
            search_case($sformatf("random %0d", index), random_p_mv, random_n_mv);
            cases_random++;
        end

        // --------------------------------------------------------------------
        // Null just below and just above every code boundary, both pairs
        // --------------------------------------------------------------------
        for (int code = 0; code < 63; code++) begin
            search_case($sformatf("boundary P %0d below, N %0d above", code, 62 - code),
                        null_at(code + 0.49), null_at(62 - code + 0.51));
            search_case($sformatf("boundary P %0d above, N %0d below", code, 62 - code),
                        null_at(code + 0.51), null_at(62 - code + 0.49));
            cases_boundary += 2;
        end

        // --------------------------------------------------------------------
        // Ends of the range and beyond
        // --------------------------------------------------------------------
        search_case("range P 0, N 63",           null_at(0.0),    null_at(63.0));
        search_case("range P 63, N 0",           null_at(63.0),   null_at(0.0));
        search_case("range P -0.49, N 63.49",    null_at(-0.49),  null_at(63.49));
        search_case("range P 63.49, N -0.49",    null_at(63.49),  null_at(-0.49));
        search_case("range P -0.51, N 63.51",    null_at(-0.51),  null_at(63.51));
        search_case("range P -3, N 66",          null_at(-3.0),   null_at(66.0));
        search_case("range P 70, N -12",         null_at(70.0),   null_at(-12.0));
        search_case("range P -200, N 200",       null_at(-200.0), null_at(200.0));
        search_case("range P 32, N 31",          null_at(32.0),   null_at(31.0));
        search_case("range P 40.9, N 40.9",      null_at(40.9),   null_at(40.9));
        search_case("range P 40.4, N 22.6",      null_at(40.4),   null_at(22.6));
        cases_range += 11;

        // --------------------------------------------------------------------
        // Reset during a search, then a new search
        // --------------------------------------------------------------------
        foreach (reset_points[index]) begin
            search_case($sformatf("reset at cycle %0d", reset_points[index]),
                        random_offset_mv(), random_offset_mv(), -1, 0, reset_points[index]);
            cases_reset++;
        end

        // --------------------------------------------------------------------
        // Start during a search is ignored
        // --------------------------------------------------------------------
        foreach (restart_points[index]) begin
            search_case($sformatf("start at cycle %0d for %0d", restart_points[index],
                                  restart_lengths[index]),
                        random_offset_mv(), random_offset_mv(),
                        restart_points[index], restart_lengths[index]);
            cases_start++;
        end

        // --------------------------------------------------------------------
        // Fused codes after a reset with no search
        // --------------------------------------------------------------------
        fuse_case("fuse 000000", 6'b000000, 6'b000000);
        fuse_case("fuse 111111", 6'b111111, 6'b111111);
        fuse_case("fuse 100000", 6'b100000, 6'b100000);
        cases_fuse += 3;
        for (int index = 0; index < 17; index++) begin
            fuse_case($sformatf("fuse random %0d", index), random_code(), random_code());
            cases_fuse++;
        end

        checking = 1'b0;

        // --------------------------------------------------------------------
        // Figures
        // --------------------------------------------------------------------
        if (printed > PRINTED_LIMIT)
            $display("mismatch: %0d more not printed", printed - PRINTED_LIMIT);
        $display("decisions = %0d", decisions);
        $display("search_us = %0.3f", search_us);
        $display("decision_us = %0.3f", decision_us);
        $display("park_us = %0.3f", park_us);
        $display("cm_hi_us = %0.3f", cm_hi_us);
        $display("cases_random = %0d", cases_random);
        $display("random_offsets_beyond_range = %0d", beyond_range);
        $display("cases_boundary = %0d", cases_boundary);
        $display("cases_range = %0d", cases_range);
        $display("cases_reset_during_search = %0d", cases_reset);
        $display("cases_start_during_search = %0d", cases_start);
        $display("cases_fuse_after_reset = %0d", cases_fuse);
        $display("cases = %0d", cases_random + cases_boundary + cases_range + cases_reset
                                + cases_start + cases_fuse);
        $display("failed_cases = %0d", failed_cases);
        for (int id = 0; id < CHECKS; id++)
            $display("failures_%s = %0d", check_names[id], failures_by_check[id]);
        for (int id = 0; id < CHECKS; id++) failures += failures_by_check[id];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
