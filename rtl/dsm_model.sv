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
    real e1_low, e1_step, e2_low, e2_step;
    real e1_table [0:TABLE_SIZE-1];
    real e2_table [0:TABLE_SIZE-1];
    int  e1_count, e2_count;
    real settle_step [0:15];
    real settle_error [0:15];
    int  settle_count;
    integer seed;

    // state
    real y1, y2, v;
    real noisy_input, bottom_step, y1_next, y2_next;
    real e1_high, e2_high;
    real slope;
    int  given;

    // Summing-node voltage of OTA which (1 or 2) for output y, linear between table points,
    // with its slope left in slope. Outside the table the output is clipped to the swing
    // limit, so the lookup clamps too.
    function automatic real lookup(input int which, input real y);
        real low, step, position, left, right;
        int count, index;
        low = which == 1 ? e1_low : e2_low;
        step = which == 1 ? e1_step : e2_step;
        count = which == 1 ? e1_count : e2_count;
        position = (y - low) / step;
        if (position < 0.0) position = 0.0;
        if (position > count - 1.001) position = count - 1.001;
        index = $rtoi(position);
        left = which == 1 ? e1_table[index] : e2_table[index];
        right = which == 1 ? e1_table[index + 1] : e2_table[index + 1];
        slope = (right - left) / step;
        return left + (right - left) * (position - index);
    endfunction

    // Output after one charge transfer: y' + (1 + gain_sum) e(y') = y + e(y) + charge,
    // in units of Ci, solved by Newton's method from the ideal step.
    function automatic real transfer(input int which, input real y, input real charge,
                                     input real gain_sum);
        real target, next, residual, low, high;
        target = y + lookup(which, y) + charge;
        next = y + charge;
        repeat (6) begin
            residual = next + (1.0 + gain_sum) * lookup(which, next) - target;
            next = next - residual / (1.0 + (1.0 + gain_sum) * slope);
        end
        low = which == 1 ? e1_low : e2_low;
        high = low + (which == 1 ? e1_step * (e1_count - 1) : e2_step * (e2_count - 1));
        if (next < low) next = low;
        if (next > high) next = high;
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
        e1_count = 0;
        e2_count = 0;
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
                if (name == "e1") begin
                    if (e1_count == TABLE_SIZE) $fatal(1, "dsm_model: e1 table too long");
                    if (e1_count == 0) e1_low = first;
                    if (e1_count == 1) e1_step = first - e1_low;
                    e1_high = first;
                    e1_table[e1_count] = second;
                    e1_count++;
                end else if (name == "e2") begin
                    if (e2_count == TABLE_SIZE) $fatal(1, "dsm_model: e2 table too long");
                    if (e2_count == 0) e2_low = first;
                    if (e2_count == 1) e2_step = first - e2_low;
                    e2_high = first;
                    e2_table[e2_count] = second;
                    e2_count++;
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

        if (e1_count < 3 || e2_count < 3 || settle_count < 2)
            $fatal(1, "dsm_model: %s lacks a gain table or the settling curve", path);
        if (given != 31)
            $fatal(1, "dsm_model: %s lacks an offset, the noise or the seed", path);
        if (e1_step <= 0.0 || e2_step <= 0.0)
            $fatal(1, "dsm_model: gain tables must rise in y");
        if (abs_difference(e1_high, e1_low + e1_step * (e1_count - 1)) > 1e-3 * e1_step
            || abs_difference(e2_high, e2_low + e2_step * (e2_count - 1)) > 1e-3 * e2_step)
            $fatal(1, "dsm_model: gain tables must have equal steps in y");
    endtask

endmodule
