`timescale 1ns / 1ps

module fw_tia (
    input logic clock,
    input logic range,
    input real current,
    output real in_v,
    output real out
);

    // v at IN, a1 first stage, a2 amplifier output, all from vcm_v,
    // then the inputs held as states
    localparam int SIZE = 7;
    localparam int V = 0;
    localparam int A1 = 1;
    localparam int A2 = 2;
    localparam int I = 3;
    localparam int I_SLOPE = 4;
    localparam int OFFSET = 5;
    localparam int A1_SLOPE = 6;
    localparam real PI = 3.14159265358979;

    real rf_hi_ohm, rf_lo_ohm, cf_hi_f, cf_lo_f, c_in_f;
    real a0, gbw_hz, pole2_hz, offset_v, slew_v_per_s;
    real out_low_v, out_high_v, vcm_v, time_step_s;

    real v, a1, a2, i_last;
    bit ready = 0;

    // An unknown or floating RANGE selects the low range, as the pin's
    // pull-down does in the circuit, so only a solid 1 gives the high range.
    wire high_range = range === 1'b1;

    // propagators, index range * 2 + slewing
    real propagator [0:3][0:SIZE*SIZE-1];
    real generator [0:SIZE*SIZE-1];
    real term [0:SIZE*SIZE-1];
    real total [0:SIZE*SIZE-1];
    real scratch [0:SIZE*SIZE-1];

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real rf_of(input int high);
        return high ? rf_hi_ohm : rf_lo_ohm;
    endfunction

    function automatic real cf_of(input int high);
        return high ? cf_hi_f : cf_lo_f;
    endfunction

    task automatic fill_generator(input int high, input int slewing);
        real rf, cf, c_node, wp1, wp2;
        rf = rf_of(high);
        cf = cf_of(high);
        c_node = c_in_f + cf;
        wp1 = 2.0 * PI * gbw_hz / a0;
        wp2 = 2.0 * PI * pole2_hz;
        for (int k = 0; k < SIZE * SIZE; k++) generator[k] = 0.0;

        // (c_in + cf) dv/dt = i + (a2 - v)/rf + cf da2/dt
        generator[V*SIZE + V] = -1.0 / (rf * c_node);
        generator[V*SIZE + A1] = cf * wp2 / c_node;
        generator[V*SIZE + A2] = (1.0 / rf - cf * wp2) / c_node;
        generator[V*SIZE + I] = 1.0 / c_node;

        // a(s) = a0 / ((1 + s/wp1)(1 + s/wp2)), wp1 = 2 pi gbw / a0
        // da1/dt = wp1 (a0 (offset - v) - a1), or the slew ramp
        if (slewing) begin
            generator[A1*SIZE + A1_SLOPE] = 1.0;
        end else begin
            generator[A1*SIZE + V] = -wp1 * a0;
            generator[A1*SIZE + A1] = -wp1;
            generator[A1*SIZE + OFFSET] = wp1 * a0;
        end

        // da2/dt = wp2 (a1 - a2)
        generator[A2*SIZE + A1] = wp2;
        generator[A2*SIZE + A2] = -wp2;

        // i ramps linearly across a step
        generator[I*SIZE + I_SLOPE] = 1.0;
    endtask

    task automatic multiply_into_scratch(input int left_is_total, input int right_is_total);
        real sum;
        for (int row = 0; row < SIZE; row++)
            for (int column = 0; column < SIZE; column++) begin
                sum = 0.0;
                for (int k = 0; k < SIZE; k++)
                    sum += (left_is_total ? total[row*SIZE + k] : term[row*SIZE + k])
                        * (right_is_total ? total[k*SIZE + column] : generator[k*SIZE + column]);
                scratch[row*SIZE + column] = sum;
            end
    endtask

    // exp(G dt) by scaling, Taylor series and squaring
    task automatic exponential(input int slot);
        real norm, row_sum, scale;
        int squarings;
        norm = 0.0;
        for (int row = 0; row < SIZE; row++) begin
            row_sum = 0.0;
            for (int column = 0; column < SIZE; column++)
                row_sum += (generator[row*SIZE + column] < 0.0 ? -generator[row*SIZE + column]
                    : generator[row*SIZE + column]) * time_step_s;
            if (row_sum > norm) norm = row_sum;
        end
        squarings = 0;
        scale = time_step_s;
        while (norm > 0.25) begin
            norm = norm / 2.0;
            scale = scale / 2.0;
            squarings++;
        end
        for (int k = 0; k < SIZE * SIZE; k++) begin
            generator[k] = generator[k] * scale;
            term[k] = (k % (SIZE + 1) == 0) ? 1.0 : 0.0;
            total[k] = term[k];
        end

        for (int order = 1; order <= 16; order++) begin
            multiply_into_scratch(0, 0);
            for (int k = 0; k < SIZE * SIZE; k++) begin
                term[k] = scratch[k] / order;
                total[k] += term[k];
            end
        end

        repeat (squarings) begin
            multiply_into_scratch(1, 1);
            for (int k = 0; k < SIZE * SIZE; k++) total[k] = scratch[k];
        end
        for (int k = 0; k < SIZE * SIZE; k++) propagator[slot][k] = total[k];
    endtask

    function automatic real advance(input int slot, input int row,
        input real i_slope, input real a1_slope);
        int base;
        base = row * SIZE;
        return propagator[slot][base + V] * v
            + propagator[slot][base + A1] * a1
            + propagator[slot][base + A2] * a2
            + propagator[slot][base + I] * i_last
            + propagator[slot][base + I_SLOPE] * i_slope
            + propagator[slot][base + OFFSET] * offset_v
            + propagator[slot][base + A1_SLOPE] * a1_slope;
    endfunction

    task automatic require_positive(input string name, input real value);
        if (!(value > 0.0)) $fatal(1, "fw_tia: %s must be positive, not %g", name, value);
    endtask

    task automatic configure(
        input real rf_hi, input real rf_lo, input real cf_hi, input real cf_lo,
        input real c_in, input real gain, input real gbw, input real pole2,
        input real offset, input real slew, input real out_low, input real out_high,
        input real vcm, input real time_step
    );
        rf_hi_ohm = rf_hi;
        rf_lo_ohm = rf_lo;
        cf_hi_f = cf_hi;
        cf_lo_f = cf_lo;
        c_in_f = c_in;
        a0 = gain;
        gbw_hz = gbw;
        pole2_hz = pole2;
        offset_v = offset;
        slew_v_per_s = slew;
        out_low_v = out_low;
        out_high_v = out_high;
        vcm_v = vcm;
        time_step_s = time_step;

        require_positive("rf_hi_ohm", rf_hi_ohm);
        require_positive("rf_lo_ohm", rf_lo_ohm);
        require_positive("cf_hi_f", cf_hi_f);
        require_positive("cf_lo_f", cf_lo_f);
        require_positive("c_in_f", c_in_f);
        require_positive("a0", a0);
        require_positive("gbw_hz", gbw_hz);
        require_positive("pole2_hz", pole2_hz);
        require_positive("slew_v_per_s", slew_v_per_s);
        require_positive("time step", time_step_s);
        if (!(out_low_v < out_high_v))
            $fatal(1, "fw_tia: out_low_v (%g) must lie below out_high_v (%g)", out_low_v, out_high_v);

        for (int high = 0; high < 2; high++)
            for (int slewing = 0; slewing < 2; slewing++) begin
                fill_generator(high, slewing);
                exponential(high * 2 + slewing);
            end
    endtask

    // dc start: a2 = a0/(1 + a0) (offset - i rf), v = a2 + i rf
    task automatic settle();
        real rf;
        rf = rf_of(high_range);
        a2 = clip(a0 / (1.0 + a0) * (offset_v - current * rf), out_low_v - vcm_v, out_high_v - vcm_v);
        a1 = a2;
        v = a2 + current * rf;
        i_last = current;
        in_v = vcm_v + v;
        out = vcm_v + a2;
        ready = 1;
    endtask

    // one step: exact for the linear loop with i linear over the step
    always @(posedge clock) begin
        real i_slope, a1_slope, v_next, a1_next, a2_next, a1_limited, a1_step, slew_step;
        real low, high;
        int slot;
        if (!ready) $fatal(1, "fw_tia: clocked before configure and settle");
        slot = high_range ? 2 : 0;
        low = out_low_v - vcm_v;
        high = out_high_v - vcm_v;
        slew_step = slew_v_per_s * time_step_s;
        i_slope = (current - i_last) / time_step_s;
        a1_slope = 0.0;
        a1_next = advance(slot, A1, i_slope, a1_slope);

        // slew and clamps act on a1, so a2 obeys both and nothing winds up
        a1_step = a1_next - a1;
        if (a1_step > slew_step || a1_step < -slew_step || a1_next < low || a1_next > high) begin
            a1_limited = clip(a1 + clip(a1_step, -slew_step, slew_step), low, high);
            a1_slope = (a1_limited - a1) / time_step_s;
            slot = slot + 1;
            a1_next = a1_limited;
        end

        v_next = advance(slot, V, i_slope, a1_slope);
        a2_next = advance(slot, A2, i_slope, a1_slope);
        v = v_next;
        a1 = a1_next;
        a2 = clip(a2_next, low, high);
        i_last = current;

        // out = vcm + a2
        in_v = vcm_v + v;
        out = vcm_v + a2;
    end

endmodule
