// Real-number model of the bias trim path as cal_sar sees it.
// The bias current follows the code through the table taken from circuits/bias.sp, with a
// first-order lag, and at every rise of clk the comparator decides whether the sense tap lies
// above vref plus its offset. While cal is low q stands in for the running bitstream and toggles.
`timescale 1ns / 1ps

module trim_model #(
    parameter real ERROR     = 0.0,
    parameter real TAU_NS    = 0.0,
    parameter real OFFSET_MV = 0.0
) (
    input  logic       clk,
    input  logic       cal,
    input  logic [4:0] code,
    output logic       q
);

    localparam real VREF   = 0.5;
    localparam real RSENSE = 250e3;
    localparam real TARGET = VREF / RSENSE;

    `include "bias_code_table.svh"

    real     error     = ERROR;
    real     tau_ns    = TAU_NS;
    real     offset_mv = OFFSET_MV;
    real     current   = 0.0;
    real     final_current = 0.0;
    realtime updated   = 0.0;

    initial q = 1'b0;

    function automatic real settled_current(input logic [4:0] value);
        return TARGET * (1.0 + error) * bias_code_ratio(value) / bias_code_ratio(5'd16);
    endfunction

    function automatic real vsense();
        return current * RSENSE * BIAS_TAP_RATIO;
    endfunction

    // bias current
    task automatic advance();
        if (tau_ns > 0.0)
            current = final_current + (current - final_current) * $exp(-($realtime - updated) / tau_ns);
        else
            current = final_current;
        updated = $realtime;
    endtask

    always @(code) begin
        advance();
        final_current = settled_current(code);
    end

    // comparator
    always @(posedge clk) begin
        advance();
        if (cal === 1'b0)
            q <= ~q;
        else if (cal !== 1'b1 || $isunknown(code))
            q <= 1'bx;
        else
            q <= vsense() > VREF + 1e-3 * offset_mv;
    end

    // Each case is another die, whose bias starts settled at the code in force.
    task automatic set_case(input real new_error, input real new_tau_ns, input real new_offset_mv);
        error         = new_error;
        tau_ns        = new_tau_ns;
        offset_mv     = new_offset_mv;
        final_current = settled_current(code);
        current       = final_current;
        updated       = $realtime;
    endtask

endmodule
