// Real-number model of the second-order modulator, one update per clock.
// Both integrators are delaying and charge-balanced at their summing nodes:
// y1 += a1 (u - v), y2 += a2 (y1 - c v), v = sgn(y2), written in volts. Each OTA
// leaves its summing node at e(y), the input its output y needs (gain against
// swing), and stops at its swing limit; ota1 also falls short of its final value
// by its settling error against the bottom-plate step. The parameters come from
// block simulations at one corner, read from a file when the model starts.

`timescale 1ns / 1ps

module dsm_model #(
    parameter int TABLE_SIZE = 1024
) (
    input  logic clk,
    input  logic rst,
    input  real  vin,       // differential input, V
    output logic q
);

    // loop coefficients, from the capacitor ratios
    localparam real A1 = 0.25;      // Cs1 / Ci1
    localparam real A2 = 0.5;       // Cs2 / Ci2
    localparam real A2C = 0.25;     // Cd2 / Ci2
    localparam real VREF = 0.5;     // differential DAC level, full scale

    // parameters of the corner
    real ota1_offset, ota2_offset, cmp_offset, noise_sigma;
    // summing-node tables of ota1 (1) and ota2 (2), on even steps of y
    real e_low [1:2];
    real e_step [1:2];
    real e_high [1:2];
    real e_table [1:2][0:TABLE_SIZE-1];
    int  e_count [1:2];
    real settle_step [0:15];
    real settle_error [0:15];
    int  settle_count;
    integer seed;

    // state
    real y1, y2, v;
    real noisy_input, bottom_step, y1_next, y2_next;
    real slope;
    int  given, which;

    // Summing-node voltage of OTA ota (1 or 2) for output y, linear between table points,
    // with its slope left in slope. Outside the table the output is clipped to the swing
    // limit, so the lookup clamps too.
    function automatic real lookup(input int ota, input real y);
        real position, left, right;
        int index;
        position = (y - e_low[ota]) / e_step[ota];
        if (position < 0.0) position = 0.0;
        if (position > e_count[ota] - 1.001) position = e_count[ota] - 1.001;
        index = $rtoi(position);
        left = e_table[ota][index];
        right = e_table[ota][index + 1];
        slope = (right - left) / e_step[ota];
        return left + (right - left) * (position - index);
    endfunction

    // Output after one charge transfer: y' + (1 + gain_sum) e(y') = y + e(y) + charge,
    // in units of Ci, solved by Newton's method from the ideal step.
    function automatic real transfer(input int ota, input real y, input real charge,
                                     input real gain_sum);
        real target, next, residual;
        target = y + lookup(ota, y) + charge;
        next = y + charge;
        repeat (6) begin
            residual = next + (1.0 + gain_sum) * lookup(ota, next) - target;
            next = next - residual / (1.0 + (1.0 + gain_sum) * slope);
        end
        if (next < e_low[ota]) next = e_low[ota];
        if (next > e_high[ota]) next = e_high[ota];
        return next;
    endfunction

    // ota1's settling error for a bottom-plate step, linear between the simulated steps
    function automatic real settling(input real bottom_step);
        real size, shortfall;
        int k;
        size = bottom_step < 0.0 ? -bottom_step : bottom_step;
        k = 1;
        while (k < settle_count - 1 && settle_step[k] < size) k++;
        shortfall = settle_error[k - 1] + (settle_error[k] - settle_error[k - 1])
                    * (size - settle_step[k - 1]) / (settle_step[k] - settle_step[k - 1]);
        if (shortfall < 0.0) shortfall = 0.0;
        return bottom_step < 0.0 ? -shortfall : shortfall;
    endfunction

    function automatic real abs_difference(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // seeded Gaussian (Box-Muller)
    function automatic real gaussian();
        real r1, r2;
        r1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        r2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(r1)) * $cos(6.283185307179586 * r2);
    endfunction

    // one clock: decide, then both integrators transfer
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            y1 = 0.0;
            y2 = 0.0;
            q <= 1'b0;
        end else begin
            v = (y2 + cmp_offset >= 0.0) ? 1.0 : -1.0;
            q <= (v > 0.0);

            noisy_input = vin + ota1_offset + noise_sigma * gaussian();
            bottom_step = noisy_input - v * VREF;
            y1_next = transfer(1, y1, A1 * bottom_step, A1);
            y1_next = y1_next - settling(bottom_step);

            // ota2's offset sits at its summing node like e2, so both input caps carry it
            y2_next = transfer(2, y2, A2 * y1 - A2C * v * VREF - (A2 + A2C) * ota2_offset,
                               A2 + A2C);

            y1 = y1_next;
            y2 = y2_next;
        end
    end

    // Parameter file: one "name value" a line; the e tables and the settling curve are
    // given as "e1 y e", "e2 y e" and "settle step error" lines in rising order. A line that
    // starts with # is a comment.
    task automatic load(input string path);
        integer file, status;
        string name;
        real first, second;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dsm_model: cannot open %s", path);
        e_count[1] = 0;
        e_count[2] = 0;
        settle_count = 0;
        given = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%s", name);
            if (status != 1) break;
            if (name.substr(0, 0) == "#") begin
                status = $fgets(name, file);
            end else if (name == "e1" || name == "e2" || name == "settle") begin
                status = $fscanf(file, "%f %f", first, second);
                if (status != 2) $fatal(1, "dsm_model: %s needs two values in %s", name, path);
                if (name != "settle") begin
                    which = name == "e1" ? 1 : 2;
                    if (e_count[which] == TABLE_SIZE) $fatal(1, "dsm_model: %s table too long", name);
                    if (e_count[which] == 0) e_low[which] = first;
                    if (e_count[which] == 1) e_step[which] = first - e_low[which];
                    e_high[which] = first;
                    e_table[which][e_count[which]] = second;
                    e_count[which]++;
                end else begin
                    if (settle_count == 16) $fatal(1, "dsm_model: settling curve too long");
                    settle_step[settle_count] = first;
                    settle_error[settle_count] = second;
                    settle_count++;
                end
            end else begin
                status = $fscanf(file, "%f", first);
                if (status != 1) $fatal(1, "dsm_model: %s needs a value in %s", name, path);
                if (name == "ota1_offset") begin ota1_offset = first; given |= 1; end
                else if (name == "ota2_offset") begin ota2_offset = first; given |= 2; end
                else if (name == "cmp_offset") begin cmp_offset = first; given |= 4; end
                else if (name == "noise_sigma") begin noise_sigma = first; given |= 8; end
                else if (name == "seed") begin seed = $rtoi(first); given |= 16; end
                else $fatal(1, "dsm_model: unknown parameter %s in %s", name, path);
            end
        end
        $fclose(file);

        if (e_count[1] < 3 || e_count[2] < 3 || settle_count < 2)
            $fatal(1, "dsm_model: %s lacks a gain table or the settling curve", path);
        if (given != 31)
            $fatal(1, "dsm_model: %s lacks an offset, the noise or the seed", path);
        for (which = 1; which <= 2; which++) begin
            if (e_step[which] <= 0.0)
                $fatal(1, "dsm_model: gain tables must rise in y");
            if (abs_difference(e_high[which], e_low[which] + e_step[which] * (e_count[which] - 1))
                > 1e-3 * e_step[which])
                $fatal(1, "dsm_model: gain tables must have equal steps in y");
        end
    endtask

endmodule
