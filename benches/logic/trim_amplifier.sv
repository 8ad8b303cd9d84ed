// ----------------------------------------------------------------------------
// trim_amplifier.sv   Behavioural amplifier and comparator for the trim bench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_amplifier #(
    parameter real STEP_MV      = 0.29,
    parameter real RESOLVE_NS   = 9600.0,
    parameter real CMP_DELAY_NS = 37.0
) (
    input  logic       test,
    input  logic       park,
    input  logic       cm_hi,
    input  logic [5:0] trim_p,
    input  logic [5:0] trim_n,
    input  real        offset_p_mv,
    input  real        offset_n_mv,
    output logic       cmp
);

    // DAC correction, half-step cell on while TEST is high
    function automatic real correction_mv(input logic [5:0] code, input logic half_step);
        return (real'(code) - 31.5 - (half_step ? 0.5 : 0.0)) * STEP_MV;
    endfunction

    // residual of the pair that the common mode selects
    real residual_mv;

    always @* begin
        if (cm_hi) residual_mv = offset_n_mv - correction_mv(trim_n, test);
        else       residual_mv = offset_p_mv - correction_mv(trim_p, test);
    end

    // Each park restarts OUT near mid-supply, and CMP gives the wrong answer
    // until RESOLVE_NS into the decision. A search that samples CMP before the
    // end of its decision therefore takes the wrong branch.
    logic settled = 1'b1;

    always @(posedge park) begin
        settled = 1'b0;
        settled <= #(RESOLVE_NS) 1'b1;
    end

    // translator, enabled by TEST only
    wire more_code = (residual_mv > 0.0);

    assign #(CMP_DELAY_NS) cmp = test & (settled ? more_code : !more_code);

endmodule
