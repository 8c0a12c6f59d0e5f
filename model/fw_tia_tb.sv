`timescale 1ns / 1ps

module fw_tia_tb;

    localparam int COUNT = 13;
    localparam real EDGE_S = 100e-6;
    localparam real DELAY_S = 0.5e-3;
    localparam real PA_PER_V_PER_M = 3.815;

    real values [0:COUNT-1];
    bit seen [0:COUNT-1];

    logic clock = 0;
    logic range = 1;
    real current = 0.0;
    real in_v, out;

    fw_tia tia (.clock(clock), .range(range), .current(current), .in_v(in_v), .out(out));

    string params_path, wave_path, range_text;
    real field_kvm, period_s, step_na, stop_s, time_step_s, wave_every_s;
    bit step_mode;
    int wave_file;

    real period_start, period_end, bottom_start, bottom_end, top_start, top_end;
    real out_max, out_min, top_sum, bottom_sum;
    int top_count, bottom_count;
    real step_out [];
    real step_edge_s;
    int steps, wave_every;

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // plain decimal or exponent form, nothing after it
    function automatic bit is_number(input string text);
        int position, digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return position == text.len();
    endfunction

    function automatic string name_of(input int index);
        case (index)
            0: return "rf_hi_ohm";
            1: return "rf_lo_ohm";
            2: return "cf_hi_f";
            3: return "cf_lo_f";
            4: return "c_in_f";
            5: return "a0";
            6: return "gbw_hz";
            7: return "pole2_hz";
            8: return "offset_v";
            9: return "slew_v_per_s";
            10: return "out_low_v";
            11: return "out_high_v";
            12: return "vcm_v";
            default: return "";
        endcase
    endfunction

    function automatic int index_of(input string name);
        int index;
        index = -1;
        for (int k = 0; k < COUNT; k++)
            if (name_of(k) == name) index = k;
        return index;
    endfunction

    task automatic read_line(input string path, input int line_number, input string line);
        int fields, index;
        string name, value, extra;
        fields = $sscanf(line, "%s %s %s", name, value, extra);
        if (fields != 2)
            $fatal(1, "%s line %0d: expected 'name value', got '%s'", path, line_number, line);
        index = index_of(name);
        if (index < 0) $fatal(1, "%s line %0d: unknown name %s", path, line_number, name);
        if (seen[index]) $fatal(1, "%s line %0d: %s given twice", path, line_number, name);
        if (!is_number(value))
            $fatal(1, "%s line %0d: %s is not a number: '%s'", path, line_number, name, value);
        values[index] = value.atoreal();
        seen[index] = 1;
    endtask

    task automatic read_params(input string path);
        int file, line_number;
        string line;
        bit blank;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "parameter file %s can't be opened", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            for (int k = line.len() - 1; k >= 0; k--)
                if (line[k] == "#") line = line.substr(0, k - 1);
            blank = 1;
            for (int k = 0; k < line.len(); k++)
                if (!is_space(line[k])) blank = 0;
            if (!blank) read_line(path, line_number, line);
        end
        $fclose(file);
        for (int k = 0; k < COUNT; k++)
            if (!seen[k]) $fatal(1, "%s: %s is missing", path, name_of(k));
    endtask

    function automatic real param(input string name);
        return values[index_of(name)];
    endfunction

    task automatic number_plusarg(input string name, input real fallback, output real result);
        string text;
        result = fallback;
        if ($value$plusargs({name, "=%s"}, text)) begin
            if (!is_number(text)) $fatal(1, "+%s is not a number: '%s'", name, text);
            result = text.atoreal();
        end
    endtask

    // spice pulse(-a a delay 100u 100u period/2-100u period)
    function automatic real square_current(input real time_s);
        real amplitude, width, phase;
        amplitude = PA_PER_V_PER_M * 1e-12 * 1000.0 * field_kvm;
        width = period_s / 2.0 - EDGE_S;
        if (time_s < DELAY_S) return -amplitude;
        phase = time_s - DELAY_S - period_s * $floor((time_s - DELAY_S) / period_s);
        if (phase < EDGE_S) return -amplitude + 2.0 * amplitude * phase / EDGE_S;
        if (phase < EDGE_S + width) return amplitude;
        if (phase < 2.0 * EDGE_S + width) return amplitude - 2.0 * amplitude * (phase - EDGE_S - width) / EDGE_S;
        return -amplitude;
    endfunction

    function automatic real sensor_current(input real time_s);
        if (step_mode) return time_s > step_edge_s ? step_na * 1e-9 : 0.0;
        return square_current(time_s);
    endfunction

    function automatic bit in_window(input real time_s, input real start, input real finish);
        return time_s >= start - 1e-3 * time_step_s && time_s <= finish + 1e-3 * time_step_s;
    endfunction

    task automatic record(input int step, input real time_s);
        if (wave_file != 0 && step % wave_every == 0) $fdisplay(wave_file, "%.9g %.9g", time_s, out);
        if (step_mode) step_out[step] = out;
        if (!step_mode && in_window(time_s, period_start, period_end)) begin
            if (out > out_max) out_max = out;
            if (out < out_min) out_min = out;
        end
        if (!step_mode && in_window(time_s, top_start, top_end)) begin
            top_sum += out;
            top_count++;
        end
        if (!step_mode && in_window(time_s, bottom_start, bottom_end)) begin
            bottom_sum += out;
            bottom_count++;
        end
    endtask

    // 63% point of the step, from the middle of the one-step input edge
    task automatic report_step();
        real initial_v, settled, target, gap_previous, gap_now, crossing_s;
        int first;

        first = $rtoi($ceil(step_edge_s / time_step_s));
        if (first > steps) $fatal(1, "the step falls outside the run");
        initial_v = step_out[first - 1];
        settled = step_out[steps];
        if (settled - initial_v < 1e-6 && initial_v - settled < 1e-6)
            $fatal(1, "the output does not move on the step");
        target = initial_v + (1.0 - $exp(-1.0)) * (settled - initial_v);

        crossing_s = -1.0;
        for (int k = first; k <= steps; k++) begin
            gap_previous = step_out[k - 1] - target;
            gap_now = step_out[k] - target;
            if (crossing_s < 0.0 && (settled > initial_v ? gap_now >= 0.0 : gap_now <= 0.0))
                crossing_s = (k - 1 + gap_previous / (gap_previous - gap_now)) * time_step_s;
        end
        if (crossing_s < 0.0) $fatal(1, "the step response never crosses 63%%");
        $display("model_step_start_v = %.7g", initial_v);
        $display("model_step_final_v = %.7g", settled);
        $display("model_step_t63_s = %.7g", crossing_s - step_edge_s);
    endtask

    initial begin
        real time_s, half_ns;

        // +params=FILE parameter file, one name and value a line
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE is required");
        read_params(params_path);

        // +range=0, 1, x or z, the RANGE pin
        range_text = "1";
        void'($value$plusargs("range=%s", range_text));
        if (range_text == "0") range = 1'b0;
        else if (range_text == "1") range = 1'b1;
        else if (range_text == "x") range = 1'bx;
        else if (range_text == "z") range = 1'bz;
        else $fatal(1, "+range must be 0, 1, x or z, not '%s'", range_text);

        // +field_kvm=X square-wave field in kV/m
        number_plusarg("field_kvm", 10.0, field_kvm);
        // +period_s=X chopping period
        number_plusarg("period_s", 1.0 / 30.0, period_s);
        // +step_na=X replaces the square wave with a step of X nA into IN at the delay
        step_mode = $test$plusargs("step_na=");
        number_plusarg("step_na", 0.0, step_na);
        // +stop_s=X run length
        number_plusarg("stop_s", DELAY_S + period_s, stop_s);
        // +time_step_s=X integration step
        number_plusarg("time_step_s", 1e-6, time_step_s);
        // +wave=FILE writes time_s out_v, every 10 us unless +wave_every_s=X
        number_plusarg("wave_every_s", 10e-6, wave_every_s);
        wave_file = 0;
        if ($value$plusargs("wave=%s", wave_path)) begin
            wave_file = $fopen(wave_path, "w");
            if (wave_file == 0) $fatal(1, "wave file %s can't be written", wave_path);
        end

        if (!(period_s > 2.0 * EDGE_S)) $fatal(1, "+period_s must exceed the two 100 us edges");
        if (!(time_step_s > 0.0)) $fatal(1, "+time_step_s must be positive");
        if (!(wave_every_s > 0.0)) $fatal(1, "+wave_every_s must be positive");
        if (!(stop_s > DELAY_S)) $fatal(1, "+stop_s must exceed the 0.5 ms delay");

        // measurement windows, as in the transistor testbench: the first
        // period, which starts from the dc state
        period_start = DELAY_S;
        period_end = DELAY_S + period_s;
        bottom_start = period_start + period_s / 4.0;
        bottom_end = period_start + period_s / 2.0;
        top_start = period_start + 3.0 * period_s / 4.0;
        top_end = period_end;
        if (!step_mode && stop_s < period_end - 1e-3 * time_step_s)
            $fatal(1, "+stop_s ends before the first period does");
        out_max = -1e30;
        out_min = 1e30;
        top_sum = 0.0;
        bottom_sum = 0.0;
        top_count = 0;
        bottom_count = 0;

        steps = $rtoi($ceil(stop_s / time_step_s - 1e-6));
        wave_every = $rtoi(wave_every_s / time_step_s + 0.5);
        if (wave_every < 1) wave_every = 1;
        if (step_mode) step_out = new[steps + 1];
        half_ns = time_step_s * 1e9 / 2.0;
        step_edge_s = ($floor(DELAY_S / time_step_s) + 0.5) * time_step_s;

        current = sensor_current(0.0);
        tia.configure(param("rf_hi_ohm"), param("rf_lo_ohm"), param("cf_hi_f"), param("cf_lo_f"),
            param("c_in_f"), param("a0"), param("gbw_hz"), param("pole2_hz"), param("offset_v"),
            param("slew_v_per_s"), param("out_low_v"), param("out_high_v"), param("vcm_v"),
            time_step_s);
        tia.settle();
        record(0, 0.0);

        for (int step = 1; step <= steps; step++) begin
            time_s = step * time_step_s;
            current = sensor_current(time_s);
            clock = 1;
            #(half_ns);
            clock = 0;
            #(half_ns);
            record(step, time_s);
        end
        if (wave_file != 0) $fclose(wave_file);

        if (step_mode) begin
            report_step();
        end else begin
            if (top_count == 0 || bottom_count == 0) $fatal(1, "a plateau window holds no samples");
            $display("model_peak_v = %.7g", (out_max - out_min) / 2.0);
            $display("model_top_v = %.7g", top_sum / top_count);
            $display("model_bottom_v = %.7g", bottom_sum / bottom_count);
        end
        $finish(0);
    end

endmodule
