// ngspice d_cosim wrapper for cal_sar: one input and one output vector.
`timescale 1ns / 1ps

module cal_sar_cosim (
    input  logic [2:0] din,   // rst_n, clk, q
    output logic [5:0] dout   // cal, code[4:0]
);

    cal_sar #(.SETTLE(8)) sar (
        .clk  (din[1]),
        .rst_n(din[2]),
        .q    (din[0]),
        .cal  (dout[5]),
        .code (dout[4:0])
    );

endmodule
