// Reset test of cal_sar: unknown outputs after reset from an unknown start
`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam real PERIOD     = 312.5;
    localparam int  RUN_CYCLES = 160;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       q = 1'bx;
    logic       cal;
    logic [4:0] code;
    logic [5:0] outputs;
    logic [5:0] unknown = '0;
    bit         watching = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    cal_sar #(.SETTLE(8)) dut (
        .clk  (clk),
        .rst_n(rst_n),
        .q    (q),
        .cal  (cal),
        .code (code)
    );

    assign outputs = {cal, code};

    // every output bit that is X or Z at any moment after the assertion
    always @(outputs or watching)
        if (watching)
            for (int bit_index = 0; bit_index < 6; bit_index++)
                if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;

    initial begin
        // unknown state, clock running, q unknown
        repeat (5) @(posedge clk);

        // assert in the middle of the high phase, away from either edge
        #(PERIOD / 4) rst_n = 1'b0;
        #1 watching = 1'b1;

        // The comparator reads the sense tap once cal is high, so q is known from then on.
        @(negedge clk) q = 1'b0;
        repeat (4) @(posedge clk);

        // release, and a known q pattern through the search and after it
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(posedge clk);
            #20 q = ~q;
        end

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
