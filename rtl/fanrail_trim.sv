// ----------------------------------------------------------------------------
// fanrail_trim.sv   Offset trim search for both input pairs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fanrail_trim #(
    parameter int DECISION_CYCLES = 100,
    parameter int PARK_CYCLES     = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [5:0] fuse_p,
    input  logic [5:0] fuse_n,
    output logic       test,
    output logic       park,
    output logic       cm_hi,
    output logic [5:0] trim_p,
    output logic [5:0] trim_n,
    output logic       done
);

    // decision plan: settle P, six P bits, settle N, six N bits
    localparam int DECISIONS = 14;
    localparam int SETTLE_N  = 7;

    typedef enum logic [1:0] {IDLE, SEARCH, FINISHED} state_t;

    state_t     state;
    logic [6:0] cycle;
    logic [3:0] decision;
    logic [5:0] code_p;
    logic [5:0] code_n;
    logic [1:0] cmp_sync;

    // comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cmp_sync <= 2'b00;
        else        cmp_sync <= {cmp_sync[0], cmp};
    end

    wire last_cycle = (cycle == 7'(DECISION_CYCLES - 1));
    wire more_code  = cmp_sync[1];

    // search sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            cycle    <= '0;
            decision <= '0;
            code_p   <= 6'b100000;
            code_n   <= 6'b100000;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state    <= SEARCH;
                        cycle    <= '0;
                        decision <= '0;
                        code_p   <= 6'b100000;
                        code_n   <= 6'b100000;
                    end
                end

                SEARCH: begin
                    cycle <= last_cycle ? '0 : cycle + 7'd1;
                    if (last_cycle) begin
                        if (decision >= 4'd1 && decision <= 4'd6)
                            code_p <= next_code(code_p, 3'(6 - decision), more_code);
                        if (decision >= 4'd8 && decision <= 4'd13)
                            code_n <= next_code(code_n, 3'(13 - decision), more_code);
                        if (decision == 4'(DECISIONS - 1)) state <= FINISHED;
                        else decision <= decision + 4'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // keep or clear the bit under test, then try the next one down
    function automatic logic [5:0] next_code(input logic [5:0] code, input logic [2:0] bit_index,
                                             input logic keep);
        logic [5:0] result;
        result = code;
        if (!keep) result[bit_index] = 1'b0;
        if (bit_index != 3'd0) result[bit_index - 3'd1] = 1'b1;
        return result;
    endfunction

    // outputs
    wire searching = (state == SEARCH);

    assign test   = searching;
    assign park   = searching && (cycle < 7'(PARK_CYCLES));
    assign cm_hi  = searching && (decision >= 4'(SETTLE_N));
    assign done   = (state == FINISHED);
    assign trim_p = (state == IDLE) ? fuse_p : code_p;
    assign trim_n = (state == IDLE) ? fuse_n : code_n;

endmodule
