// Self-checking testbench of cal_sar around the trim path model
`timescale 1ns / 1ps

module cal_sar_tb;

    localparam int  SETTLE       = 8;
    localparam real PERIOD       = 312.5;
    localparam real VREF         = 0.5;
    localparam int  RESET_CODE   = 16;
    localparam int  CAL_LIMIT    = 64;
    localparam int  CAL_TIMEOUT  = 256;
    localparam int  HOLD_CYCLES  = 100;
    localparam real TRIM_LIMIT   = 0.06;
    localparam real OFFSET_3SIGMA_MV = 4.5;
    localparam real TAU_BUDGET_NS    = 600.0;

    `include "bias_code_table.svh"

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       q;
    logic       cal;
    logic [4:0] code;

    always #(PERIOD / 2) clk = ~clk;

    cal_sar #(.SETTLE(SETTLE)) dut (
        .clk  (clk),
        .rst_n(rst_n),
        .q    (q),
        .cal  (cal),
        .code (code)
    );

    trim_model model (
        .clk (clk),
        .cal (cal),
        .code(code),
        .q   (q)
    );

    int      failures = 0;
    int      stress_misses = 0;
    int      cases = 0;
    int      outside = 0;
    realtime last_change = 0.0;

    always @(code or cal) last_change = $realtime;

    // settled sense voltage and trimmed current, from the table alone
    function automatic real sense(input real error, input int value);
        return VREF * (1.0 + error) * bias_code_ratio(5'(value)) / bias_code_ratio(5'(RESET_CODE)) * BIAS_TAP_RATIO;
    endfunction

    function automatic real trim_error(input real error, input int value);
        return (1.0 + error) * bias_code_ratio(5'(value)) / bias_code_ratio(5'(RESET_CODE)) - 1.0;
    endfunction

    function automatic int reference_code(input real error, input real threshold);
        int best = 0;
        for (int value = 0; value < 32; value++)
            if (sense(error, value) <= threshold) best = value;
        return best;
    endfunction

    // A bias slower than its settling budget is a stress case: its misses are printed and counted
    // apart, because such a bias leaves more than the budget's 0.25 LSB at a decision.
    task automatic miss(input real error, input real offset_mv, input real tau_ns, input string what);
        if (tau_ns > TAU_BUDGET_NS) begin
            stress_misses++;
            $display("stress miss: error %+0.0f %%, offset %+0.1f mV, tau %0.0f ns: %s", 100.0 * error, offset_mv, tau_ns, what);
        end else begin
            failures++;
            $display("miss: error %+0.0f %%, offset %+0.1f mV, tau %0.0f ns: %s", 100.0 * error, offset_mv, tau_ns, what);
        end
    endtask

    task automatic run_case(input real error, input real offset_mv, input real tau_ns);
        real     threshold = VREF + 1e-3 * offset_mv;
        int      expected = reference_code(error, threshold);
        bit      in_range = sense(error, 0) <= threshold && sense(error, 31) > threshold;
        int      cycles = 0;
        int      final_code;
        realtime done;

        cases++;
        if (!in_range) outside++;

        // reset, and a die with this error
        rst_n = 1'b0;
        @(negedge clk);
        #1;
        model.set_case(error, tau_ns, offset_mv);
        repeat (3) @(posedge clk);

        // release in the low phase of clk, as in the top bench
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // cycles to the fall of cal, one for each falling clk edge
        while (cycles < CAL_TIMEOUT) begin
            @(negedge clk);
            #1;
            cycles++;
            if (cal === 1'b0) break;
        end
        if (cal !== 1'b0) begin
            miss(error, offset_mv, tau_ns, $sformatf("cal still high %0d cycles after release", CAL_TIMEOUT));
            return;
        end
        if (cycles > CAL_LIMIT)
            miss(error, offset_mv, tau_ns, $sformatf("cal falls %0d cycles after release", cycles));

        // Two edges of release synchronisation, then SETTLE cycles a bit. Fewer means the synchroniser was skipped.
        if (cycles != 2 + 5 * SETTLE)
            miss(error, offset_mv, tau_ns, $sformatf("cal falls %0d cycles after release, not %0d", cycles, 2 + 5 * SETTLE));

        done = $realtime;
        final_code = code;
        if ($test$plusargs("verbose"))
            $display("case: error %+0.0f %%, offset %+0.1f mV, tau %0.0f ns: code %0d, reference %0d, %0d cycles, current %+0.2f %%%0s",
                     100.0 * error, offset_mv, tau_ns, final_code, expected, cycles, 100.0 * trim_error(error, final_code),
                     in_range ? "" : ", outside the code range");

        // final code
        if (tau_ns <= 0.0) begin
            if (final_code != expected)
                miss(error, offset_mv, tau_ns, $sformatf("code %0d, reference %0d", final_code, expected));
        end else if (final_code > expected + 1 || final_code < expected - 1) begin
            miss(error, offset_mv, tau_ns, $sformatf("code %0d, reference %0d and one LSB either side", final_code, expected));
        end

        // trimmed current, where the target lies inside the code range
        if (in_range && (trim_error(error, final_code) > TRIM_LIMIT || trim_error(error, final_code) < -TRIM_LIMIT))
            miss(error, offset_mv, tau_ns, $sformatf("code %0d leaves the current %+0.2f %% off target",
                                                     final_code, 100.0 * trim_error(error, final_code)));

        // code and cal held
        repeat (HOLD_CYCLES) @(negedge clk);
        #1;
        if (last_change > done || code !== 5'(final_code) || cal !== 1'b0)
            miss(error, offset_mv, tau_ns, $sformatf("code or cal moves within %0d cycles after cal falls", HOLD_CYCLES));
    endtask

    initial begin
        // The reference scan stands for the search only on a monotonic table, so a falling step is a failure.
        for (int value = 1; value < 32; value++)
            if (bias_code_ratio(5'(value)) <= bias_code_ratio(5'(value - 1))) begin
                failures++;
                $display("miss: the bias code table falls from code %0d to %0d", value - 1, value);
            end

        for (int tau = 0; tau <= 2; tau++)
            for (int offset = -1; offset <= 1; offset++)
                // past both ends of the code range: the table spans about -38 to +50 % at typical,
                // so a bias from -33 % to +61 % before trim can be trimmed
                for (int percent = -41; percent <= 65; percent += 2)
                    run_case(0.01 * percent, OFFSET_3SIGMA_MV * offset, TAU_BUDGET_NS * tau);

        $display("cases = %0d", cases);
        $display("cases_outside_range = %0d", outside);
        $display("stress_misses = %0d", stress_misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
