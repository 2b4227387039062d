// Bias trim search.
// While rst_n is low the bias runs at mid-code (10000) with cal high, so the
// comparator reads the sense tap against vref. After reset the search tries each
// bit from the MSB down: it waits SETTLE clocks for the bias to settle, samples q
// on the falling clk edge, clears the bit when q = 1 (current too high) and sets
// the next one. After bit 0 cal falls and the code holds until the next reset.

module cal_sar #(
    parameter int SETTLE = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,
    output logic       cal,
    output logic [4:0] code
);

    // reset release is taken on two falling edges so that the count starts clean
    logic [1:0] release_sync;
    logic [4:0] trial;
    logic [3:0] count;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= 2'b00;
            trial        <= 5'b10000;
            code         <= 5'b10000;
            count        <= 4'd0;
            cal          <= 1'b1;
        end else if (!release_sync[1]) begin
            release_sync <= {release_sync[0], 1'b1};
        end else if (cal) begin
            if (count == 4'(SETTLE - 1)) begin
                count <= 4'd0;
                code  <= (q ? (code & ~trial) : code) | (trial >> 1);
                trial <= trial >> 1;
                if (trial[0]) cal <= 1'b0;
            end else begin
                count <= count + 4'd1;
            end
        end
    end

endmodule
