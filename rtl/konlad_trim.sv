// Konlad production trim: both 4-bit words from the tester's sweeps across codes 64 and 960.
//
// Each sweep gives the 50% point of its transition by the area method on uniform input steps,
// T = v_last + step/2 - step * sum(p), where p is the share of conversions at or above the
// target code. The two points give offset and gain against the ideal rounding transfer, and
// the words in force during the sweeps are moved by the rounded number of half-LSB steps.
// Run as: vvp konlad_trim.vvp +data=FILE

`timescale 1ns / 1ps

module konlad_trim;

    localparam int MAX_POINTS = 4096;
    localparam int LOW = 0;
    localparam int HIGH = 1;
    localparam int LOW_TARGET = 64;
    localparam int HIGH_TARGET = 960;
    localparam int MAX_CODE_DISTANCE = 3;
    localparam real REVERSAL_WINDOW_LSB = 1.0;
    localparam real SAME_STEP_LSB = 1.0e-3;
    localparam real STEP_TOLERANCE = 0.01;

    string data_file;
    int fd;

    // Header
    real vrefl_uv, lsb_uv;
    int offset_in, gain_in;
    bit have_vrefl, have_lsb, have_words;

    // Sweep points as read
    int point_count;
    int point_sweep[MAX_POINTS];
    real point_vin[MAX_POINTS];
    int point_code[MAX_POINTS];
    int point_line[MAX_POINTS];

    // One sweep, sorted and grouped by input step
    real sorted_vin[MAX_POINTS];
    int sorted_code[MAX_POINTS];
    real step_vin[MAX_POINTS];
    int step_total[MAX_POINTS];
    int step_above[MAX_POINTS];

    real transition_low, transition_high;
    real d_low, d_high, slope, gain_lsb, offset_lsb;
    int offset_word, gain_word;

    // $fatal prints its own banner on standard output, which the trim bench would have to
    // skip, so we print the single ERROR line and leave through Icarus' $finish_and_return.
    task automatic fail(input string reason);
        $display("ERROR: %s", reason);
        $finish_and_return(1);
    endtask

    function automatic int round_half_away(input real value);
        if (value >= 0.0)
            return $rtoi($floor(value + 0.5));
        return -$rtoi($floor(-value + 0.5));
    endfunction

    function automatic bit is_finite(input real value);
        return (value == value) && (value - value == 0.0);
    endfunction

    function automatic string sweep_name(input int sweep);
        return (sweep == LOW) ? "low" : "high";
    endfunction

    task automatic read_data;
        string line, key, extra;
        real value;
        int first, second, fields, line_number;

        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            line_number++;
            fields = $sscanf(line, "%s", key);
            if (fields < 1 || key.substr(0, 0) == "#")
                continue;

            if (key == "vrefl_uv" || key == "lsb_uv") begin
                if ($sscanf(line, "%s %f %s", key, value, extra) != 2 || !is_finite(value))
                    fail($sformatf("line %0d: cannot parse %s", line_number, key));
                if (key == "vrefl_uv") begin
                    if (have_vrefl)
                        fail($sformatf("line %0d: vrefl_uv given twice", line_number));
                    vrefl_uv = value;
                    have_vrefl = 1;
                end else begin
                    if (have_lsb)
                        fail($sformatf("line %0d: lsb_uv given twice", line_number));
                    if (value <= 0.0)
                        fail($sformatf("line %0d: lsb_uv must be positive", line_number));
                    lsb_uv = value;
                    have_lsb = 1;
                end

            end else if (key == "words") begin
                if ($sscanf(line, "%s %d %d %s", key, first, second, extra) != 3)
                    fail($sformatf("line %0d: cannot parse words", line_number));
                if (have_words)
                    fail($sformatf("line %0d: words given twice", line_number));
                if (first < 0 || first > 15 || second < 0 || second > 15)
                    fail($sformatf("line %0d: words outside 0..15", line_number));
                offset_in = first;
                gain_in = second;
                have_words = 1;

            end else if (key == "low" || key == "high") begin
                if ($sscanf(line, "%s %f %d %s", key, value, first, extra) != 3 || !is_finite(value))
                    fail($sformatf("line %0d: cannot parse %s point", line_number, key));
                if (point_count >= MAX_POINTS)
                    fail($sformatf("line %0d: more than %0d sweep points", line_number, MAX_POINTS));
                point_sweep[point_count] = (key == "low") ? LOW : HIGH;
                point_vin[point_count] = value;
                point_code[point_count] = first;
                point_line[point_count] = line_number;
                point_count++;

            end else begin
                fail($sformatf("line %0d: unknown keyword %s", line_number, key));
            end
        end
    endtask

    task automatic check_points;
        real top_uv;
        int target;

        if (!have_vrefl)
            fail("missing header vrefl_uv");
        if (!have_lsb)
            fail("missing header lsb_uv");
        if (!have_words)
            fail("missing header words");

        top_uv = vrefl_uv + 1024.0 * lsb_uv;
        for (int i = 0; i < point_count; i++) begin
            target = (point_sweep[i] == LOW) ? LOW_TARGET : HIGH_TARGET;
            if (point_code[i] < 0 || point_code[i] > 1023)
                fail($sformatf("line %0d: code %0d outside 0..1023", point_line[i], point_code[i]));
            if (point_code[i] > target + MAX_CODE_DISTANCE || point_code[i] < target - MAX_CODE_DISTANCE)
                fail($sformatf("line %0d: code %0d more than %0d from %0d",
                               point_line[i], point_code[i], MAX_CODE_DISTANCE, target));
            if (!(point_vin[i] >= vrefl_uv && point_vin[i] <= top_uv))
                fail($sformatf("line %0d: VIN %.3f uV outside VREFL..VREFL + 1024 LSB",
                               point_line[i], point_vin[i]));
        end
    endtask

    // 50% point of one sweep in uV
    task automatic locate(input int sweep, output real transition);
        int count, steps, target, j;
        real vin, step, p, p_next, p_sum, window_uv;
        int code;
        string name;

        name = sweep_name(sweep);
        target = (sweep == LOW) ? LOW_TARGET : HIGH_TARGET;

        // Sort by VIN
        count = 0;
        for (int i = 0; i < point_count; i++) begin
            if (point_sweep[i] != sweep)
                continue;
            vin = point_vin[i];
            code = point_code[i];
            j = count;
            while (j > 0 && sorted_vin[j - 1] > vin) begin
                sorted_vin[j] = sorted_vin[j - 1];
                sorted_code[j] = sorted_code[j - 1];
                j--;
            end
            sorted_vin[j] = vin;
            sorted_code[j] = code;
            count++;
        end
        if (count == 0)
            fail($sformatf("missing %s sweep", name));

        // Group repeated conversions of one step
        steps = 0;
        for (int i = 0; i < count; i++) begin
            if (steps == 0 || sorted_vin[i] - step_vin[steps - 1] > SAME_STEP_LSB * lsb_uv) begin
                step_vin[steps] = sorted_vin[i];
                step_total[steps] = 0;
                step_above[steps] = 0;
                steps++;
            end
            step_total[steps - 1]++;
            if (sorted_code[i] >= target)
                step_above[steps - 1]++;
        end
        if (steps < 2)
            fail($sformatf("%s sweep has a single step", name));

        step = (step_vin[steps - 1] - step_vin[0]) / (steps - 1);
        for (int i = 1; i < steps; i++)
            if ($abs(step_vin[i] - step_vin[i - 1] - step) > STEP_TOLERANCE * step)
                fail($sformatf("%s sweep: non-uniform steps at VIN %.3f uV", name, step_vin[i]));

        if (step_above[0] != 0 || step_above[steps - 1] != step_total[steps - 1])
            fail($sformatf("%s sweep: not bracketed (p must run from 0 to 1)", name));

        // Area method
        p_sum = 0.0;
        for (int i = 0; i < steps; i++)
            p_sum += real'(step_above[i]) / step_total[i];
        transition = step_vin[steps - 1] + step / 2.0 - step * p_sum;

        // Noise gives reversals of p next to the transition, never far from it
        window_uv = REVERSAL_WINDOW_LSB * lsb_uv * (1.0 + 1.0e-9);
        for (int i = 0; i + 1 < steps; i++) begin
            p = real'(step_above[i]) / step_total[i];
            p_next = real'(step_above[i + 1]) / step_total[i + 1];
            if (p_next < p && ($abs(step_vin[i] - transition) > window_uv
                               || $abs(step_vin[i + 1] - transition) > window_uv))
                fail($sformatf("%s sweep: reversal at VIN %.3f uV, more than 1 LSB from the transition",
                               name, step_vin[i + 1]));
        end
    endtask

    initial begin
        if (!$value$plusargs("data=%s", data_file))
            fail("no data file given (+data=FILE)");
        fd = $fopen(data_file, "r");
        if (fd == 0)
            fail($sformatf("cannot open %s", data_file));
        read_data();
        $fclose(fd);
        check_points();

        locate(LOW, transition_low);
        locate(HIGH, transition_high);

        // Errors against the rounding transfer, in LSB
        d_low = (transition_low - (vrefl_uv + 63.5 * lsb_uv)) / lsb_uv;
        d_high = (transition_high - (vrefl_uv + 959.5 * lsb_uv)) / lsb_uv;
        slope = (d_high - d_low) / 896.0;
        gain_lsb = 1024.0 * slope;
        offset_lsb = d_low - 63.5 * slope;

        // One word step moves a transition by half an LSB (at full scale for gain)
        offset_word = offset_in + round_half_away(2.0 * offset_lsb);
        gain_word = gain_in + round_half_away(2.0 * gain_lsb);
        if (offset_word < 0 || offset_word > 15)
            fail($sformatf("trim out of range: offset word %0d", offset_word));
        if (gain_word < 0 || gain_word > 15)
            fail($sformatf("trim out of range: gain word %0d", gain_word));

        $display("offset_word = %0d", offset_word);
        $display("gain_word = %0d", gain_word);
        $display("offset_lsb = %.4f", offset_lsb);
        $display("gain_lsb = %.4f", gain_lsb);
        $finish(0);
    end

endmodule
