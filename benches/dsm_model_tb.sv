// Testbench of the real-number modulator: a coherent sine or a DC level in, bitstream out
`timescale 1ns / 1ps

module dsm_model_tb;

    localparam real PERIOD = 312.5;     // 3.2 MHz
    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic q;
    real  vin = 0.0;

    string params, bits;
    int    cycles, warmup, tone_bin, file, n;
    real   amplitude, level;

    dsm_model model (.clk(clk), .rst(rst), .vin(vin), .q(q));

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "dsm_model_tb: +params= is missing");
        if (!$value$plusargs("bits=%s", bits)) $fatal(1, "dsm_model_tb: +bits= is missing");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "dsm_model_tb: +cycles= is missing");
        if (!$value$plusargs("warmup=%d", warmup)) warmup = 0;
        if (!$value$plusargs("bin=%d", tone_bin)) tone_bin = 0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("level=%f", level)) level = 0.0;

        model.load(params);
        file = $fopen(bits, "w");
        if (file == 0) $fatal(1, "dsm_model_tb: cannot write %s", bits);

        // Reset holds both integrators at zero, as cal does. The input is set between the
        // edges, where the model never reads it.
        #(PERIOD / 2) rst = 1'b0;
        for (n = -warmup; n < cycles; n++) begin
            vin = level + amplitude * $sin(2.0 * PI * tone_bin * n / cycles);
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            if (n >= 0) $fdisplay(file, "%b", q);
        end
        $fclose(file);
        $finish;
    end

endmodule
