// ----------------------------------------------------------------------------
// fanrail_trim_reset_tb.sv   Reset test of the trim logic, unknown inputs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fanrail_trim_reset_tb;

    localparam real CLOCK_NS      = 100.0;
    localparam real DRIVE_NS      = 20.0;
    localparam int  RESET_CYCLES  = 5;
    localparam int  SEARCH_CYCLES = 1500;
    localparam int  SEED          = 2203;

    // outputs as one vector: test park cm_hi done trim_p trim_n
    localparam logic [15:0] CONTROL = 16'hF000;
    localparam logic [15:0] ALL     = 16'hFFFF;

    int seed    = SEED;
    int samples = 0;

    function automatic logic [15:0] unknown_bits(input logic [15:0] outputs, input logic [15:0] counted);
        logic [15:0] result = '0;

        for (int index = 0; index < 16; index++)
            if (counted[index] && outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                result[index] = 1'b1;
        return result;
    endfunction

    // ------------------------------------------------------------------------
    // Every input unknown while reset is asserted
    // ------------------------------------------------------------------------
    logic        clk_x;
    logic        rst_n_x;
    logic        start_x;
    logic        cmp_x;
    logic  [5:0] fuse_p_x;
    logic  [5:0] fuse_n_x;
    wire  [15:0] out_x;
    logic [15:0] unknown_x = '0;
    logic [15:0] counted_x = '0;
    bit          clock_x_on = 1'b0;

    fanrail_trim dut_x (
        .clk    (clk_x),
        .rst_n  (rst_n_x),
        .start  (start_x),
        .cmp    (cmp_x),
        .fuse_p (fuse_p_x),
        .fuse_n (fuse_n_x),
        .test   (out_x[15]),
        .park   (out_x[14]),
        .cm_hi  (out_x[13]),
        .done   (out_x[12]),
        .trim_p (out_x[11:6]),
        .trim_n (out_x[5:0])
    );

    task automatic sample_x();
        unknown_x |= unknown_bits(out_x, counted_x);
        samples++;
    endtask

    always @(negedge clk_x) if (clock_x_on) sample_x();

    // The trim outputs pass the fuse inputs in reset, so they are counted
    // only once the fuse inputs are known.
    initial begin
        clk_x    = 1'bx;
        rst_n_x  = 1'bx;
        start_x  = 1'bx;
        cmp_x    = 1'bx;
        fuse_p_x = 'x;
        fuse_n_x = 'x;

        #5 rst_n_x = 1'b0;

        counted_x = CONTROL;
        #495 sample_x();
        #500 sample_x();

        fuse_p_x  = 6'($random(seed));
        fuse_n_x  = 6'($random(seed));
        counted_x = ALL;
        #100 sample_x();

        // clock starts with reset still asserted, start and CMP still unknown
        #100 clk_x = 1'b0;
        clock_x_on = 1'b1;
        repeat (RESET_CYCLES) begin
            #(CLOCK_NS / 2) clk_x = 1'b1;
            #(CLOCK_NS / 2) clk_x = 1'b0;
        end

        // release, idle, then a search with known inputs
        start_x = 1'b0;
        cmp_x   = 1'b0;
        #(DRIVE_NS) rst_n_x = 1'b1;
        #(CLOCK_NS / 2 - DRIVE_NS);
        for (int cycle = 0; cycle < SEARCH_CYCLES; cycle++) begin
            clk_x = 1'b1;
            #(DRIVE_NS);
            start_x = (cycle == 10);
            cmp_x   = $random(seed);
            #(CLOCK_NS / 2 - DRIVE_NS) clk_x = 1'b0;
            #(CLOCK_NS / 2);
        end
        clock_x_on = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Every input random, clock running, reset from an unknown level
    // ------------------------------------------------------------------------
    logic        clk_r = 1'b0;
    logic        rst_n_r;
    logic        start_r;
    logic        cmp_r;
    logic  [5:0] fuse_p_r;
    logic  [5:0] fuse_n_r;
    wire  [15:0] out_r;
    logic [15:0] unknown_r = '0;
    bit          counting_r = 1'b0;

    fanrail_trim dut_r (
        .clk    (clk_r),
        .rst_n  (rst_n_r),
        .start  (start_r),
        .cmp    (cmp_r),
        .fuse_p (fuse_p_r),
        .fuse_n (fuse_n_r),
        .test   (out_r[15]),
        .park   (out_r[14]),
        .cm_hi  (out_r[13]),
        .done   (out_r[12]),
        .trim_p (out_r[11:6]),
        .trim_n (out_r[5:0])
    );

    always #(CLOCK_NS / 2) clk_r = ~clk_r;

    always @(posedge clk_r) begin
        #(DRIVE_NS);
        start_r  = $random(seed);
        cmp_r    = $random(seed);
        fuse_p_r = 6'($random(seed));
        fuse_n_r = 6'($random(seed));
    end

    always @(negedge clk_r) if (counting_r) begin
        unknown_r |= unknown_bits(out_r, ALL);
        samples++;
    end

    initial begin
        rst_n_r = 1'bx;

        #230 rst_n_r    = 1'b0;
        #10  counting_r = 1'b1;
        #(RESET_CYCLES * CLOCK_NS) rst_n_r = 1'b1;
        #(SEARCH_CYCLES * CLOCK_NS) counting_r = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Figures
    // ------------------------------------------------------------------------
    function automatic string names(input logic [15:0] bits);
        string result = "";
        string output_names [16] = '{"trim_n[0]", "trim_n[1]", "trim_n[2]", "trim_n[3]",
                                     "trim_n[4]", "trim_n[5]", "trim_p[0]", "trim_p[1]",
                                     "trim_p[2]", "trim_p[3]", "trim_p[4]", "trim_p[5]",
                                     "done", "cm_hi", "park", "test"};

        for (int index = 15; index >= 0; index--)
            if (bits[index]) result = {result, " ", output_names[index]};
        return result;
    endfunction

    initial begin
        #((SEARCH_CYCLES + 100) * CLOCK_NS);
        if (clock_x_on || counting_r) $fatal(1, "reset test did not reach its end");

        if (unknown_x != 0) $display("unknown: inputs unknown in reset,%s", names(unknown_x));
        if (unknown_r != 0) $display("unknown: inputs random in reset,%s", names(unknown_r));
        $display("reset_scenarios = 2");
        $display("reset_samples = %0d", samples);
        $display("unknown_after_reset = %0d", $countones(unknown_x) + $countones(unknown_r));
        $finish;
    end

endmodule
