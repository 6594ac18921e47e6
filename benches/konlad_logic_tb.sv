// Self-checking testbench of the SAR logic inside the ideal real-number model

`timescale 1ns / 1ps

module konlad_logic_tb;

    localparam real PERIOD = 1.0e9 / 650.0e3;
    localparam real HALF = PERIOD / 2.0;
    localparam real VREFL = 0.2;
    localparam real VREFH = 1.0;
    localparam real LSB = (VREFH - VREFL) / 1024.0;
    localparam real MARGIN = 0.1;  // LSB
    localparam int CYCLES = 13;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       stconv = 1'b0;
    logic [3:0] trim_offset = 4'd8;
    logic [3:0] trim_gain = 4'd8;
    real        vin = 0.0;
    logic [9:0] dout;
    logic       eoc;

    konlad_model core (
        .CLK(clk), .RST_N(rst_n), .STCONV(stconv), .TRIM_OFFSET(trim_offset), .TRIM_GAIN(trim_gain),
        .VIN(vin), .DOUT(dout), .EOC(eoc)
    );

    always #(HALF) clk = ~clk;

    int checks = 0;
    int failures = 0;
    bit armed = 0;

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // Expected code
    // Trip level of trial code k in LSB above VREFL: the string level scaled about VREFL by the
    // gain word, less VB - VA, which is half an LSB at offset word 8 and half an LSB more for
    // every word above it. The code is the number of trips below the input.
    function automatic real trip(input int k, input int offset_word, input int gain_word);
        return k * (1.0 - (gain_word - 8) / 2048.0) - 0.5 - 0.5 * (offset_word - 8);
    endfunction

    // The trips rise with k, so the count is found by bisection. Every trip up to lower is below x
    // and every trip from upper on is not.
    function automatic int code_at(input real x, input int offset_word, input int gain_word);
        int lower, upper, middle;
        lower = 0;
        upper = 1024;
        while (upper - lower > 1) begin
            middle = (lower + upper) / 2;
            if (trip(middle, offset_word, gain_word) < x)
                lower = middle;
            else
                upper = middle;
        end
        return lower;
    endfunction

    function automatic int expected_code(input real volts, input int offset_word, input int gain_word);
        return code_at((volts - VREFL) / LSB, offset_word, gain_word);
    endfunction

    // Input placement
    // Moves x (LSB above VREFL) up in quarter steps until it is clear of every trip, so that a
    // rounding difference between the model and this bench cannot decide a code.
    function automatic real placed(input real x, input int offset_word, input int gain_word);
        int code;
        bit near;
        for (int step = 0; step < 8; step++) begin
            code = code_at(x, offset_word, gain_word);
            near = 0;
            if (code >= 1 && x - trip(code, offset_word, gain_word) < MARGIN)
                near = 1;
            if (code <= 1022 && trip(code + 1, offset_word, gain_word) - x < MARGIN)
                near = 1;
            if (!near)
                break;
            x += 0.25;
        end
        return VREFL + x * LSB;
    endfunction

    // Clock and event counts
    int falls = 0;
    int az_falls = 0;
    int eoc_rises = 0;
    always @(negedge clk) falls++;
    always @(negedge core.az) if (rst_n === 1'b1) az_falls++;
    always @(posedge eoc) if (rst_n === 1'b1) eoc_rises++;

    // Unknown outputs
    // The SAR outputs are read through the model's own nets, gathered on one wire.
    wire [57:0] all_outputs = {core.az, core.sample, core.conv, core.col, core.row, core.fine,
                               core.gain_sel, core.offset_code, dout, eoc};
    always @(all_outputs, clk)
        if (armed && $isunknown(all_outputs))
            check(0, $sformatf("unknown output %b", all_outputs));

    // AZ falls on the rising edge in cycle 2, while SAMPLE is still high
    realtime rise_time = 0.0;
    always @(posedge clk) rise_time = $realtime;
    always @(negedge core.az)
        if (armed && rst_n === 1'b1)
            check($realtime == rise_time && core.sample === 1'b1,
                  $sformatf("AZ fell %0.3f ns after a rising edge with SAMPLE %b", $realtime - rise_time, core.sample));

    // EOC width
    realtime eoc_rise_time = 0.0;
    always @(posedge eoc) eoc_rise_time = $realtime;
    always @(negedge eoc)
        if (armed && rst_n === 1'b1)
            check($realtime - eoc_rise_time > PERIOD - 0.01 && $realtime - eoc_rise_time < PERIOD + 0.01,
                  $sformatf("EOC high for %0.3f ns", $realtime - eoc_rise_time));

    // DOUT holds from one EOC to the next, and is zero after reset until the first
    logic [9:0] result = '0;
    always @(negedge rst_n) result = '0;
    always @(posedge clk)
        if (armed && rst_n === 1'b1) begin
            if (eoc === 1'b1)
                result = dout;
            else
                check(dout === result, $sformatf("DOUT moved from %0d to %0d between EOCs", result, dout));
        end

    // Waits at most two conversions for the rising edge with EOC high
    task automatic wait_eoc(output bit found);
        found = 0;
        for (int i = 0; i < 2 * CYCLES; i++) begin
            @(posedge clk);
            if (eoc === 1'b1) begin
                found = 1;
                return;
            end
        end
    endtask

    task automatic check_idle(input string when);
        check(core.az === 1'b1 && core.sample === 1'b1 && core.conv === 1'b0 && eoc === 1'b0,
              $sformatf("%s: AZ %b SAMPLE %b CONV %b EOC %b, expected idle", when, core.az, core.sample,
                        core.conv, eoc));
    endtask

    task automatic check_reset(input string when);
        check_idle(when);
        check(dout === '0, $sformatf("%s: DOUT %0d, expected 0", when, dout));
        check(core.row === 4'b0001 && core.col === 16'h0001 && core.fine === 4'd0,
              $sformatf("%s: ROW %b COL %h FINE %0d, expected code 0", when, core.row, core.col, core.fine));
        check(core.offset_code === 4'd8 && core.gain_sel === 16'h0100,
              $sformatf("%s: OFFSET_CODE %0d GAIN_SEL %h, expected 8 and 0100", when, core.offset_code,
                        core.gain_sel));
    endtask

    // Held STCONV
    // One conversion for each input, back to back, each result checked at the rising edge of its
    // cycle 13, where the next input is applied. Entered and left at a rising edge in idle.
    real inputs [$];
    int expected [$];

    task automatic run_held(input int offset_word, input int gain_word, input string label);
        bit found;
        int previous;

        trim_offset = offset_word;
        trim_gain = gain_word;
        vin = inputs[0];
        stconv = 1'b1;
        for (int i = 0; i < inputs.size(); i++) begin
            wait_eoc(found);
            if (!found) begin
                check(0, $sformatf("%s: no EOC for conversion %0d", label, i));
                break;
            end
            if (i > 0)
                check(falls - previous == CYCLES,
                      $sformatf("%s: %0d clocks between EOCs, expected %0d", label, falls - previous, CYCLES));
            previous = falls;
            check(dout === expected[i], $sformatf("%s: DOUT %0d for VIN = %0.6f V, expected %0d", label, dout,
                                                  vin, expected[i]));
            if (i + 1 < inputs.size())
                vin = inputs[i + 1];
            else
                stconv = 1'b0;
        end
        @(posedge clk);
        inputs.delete();
        expected.delete();
    endtask

    // Ramp at trim words
    // The same ramp at every pair of words, so the expected codes move with the words while the
    // inputs do not. It runs from 6 LSB below VREFL to 13 LSB above VREFH, beyond the first and
    // last trips at any words.
    task automatic trim_ramp(input int offset_word, input int gain_word);
        real volts;
        for (real x = -6.0; x < 1040.0; x += 7.0) begin
            volts = placed(x, offset_word, gain_word);
            inputs.push_back(volts);
            expected.push_back(expected_code(volts, offset_word, gain_word));
        end
        run_held(offset_word, gain_word, $sformatf("ramp at words %0d %0d", offset_word, gain_word));
    endtask

    // Single conversions at hand-worked codes
    task automatic worked(input real x, input int offset_word, input int gain_word, input int code);
        inputs.push_back(VREFL + x * LSB);
        expected.push_back(code);
        run_held(offset_word, gain_word, $sformatf("%0.2f LSB at words %0d %0d", x, offset_word, gain_word));
    endtask

    // Trim words changed during a conversion
    // Each conversion must use the words present at the falling edge that starts its cycle 1. The
    // words are moved in cycles 1, 2 (before AZ falls), 6 and 12 of each conversion, and the words
    // for the second conversion are set in cycle 13 of the first.
    task automatic trim_hold;
        real first, second;
        int first_code, second_code;

        first = placed(1000.25, 8, 8);
        second = placed(600.25, 15, 0);
        first_code = expected_code(first, 8, 8);
        second_code = expected_code(second, 15, 0);
        trim_offset = 4'd8;
        trim_gain = 4'd8;
        vin = first;
        stconv = 1'b1;

        for (int edge_count = 1; edge_count <= 2 * CYCLES; edge_count++) begin
            @(posedge clk);
            case (edge_count % CYCLES)
                1: begin
                    #(PERIOD / 4) {trim_offset, trim_gain} = {4'd0, 4'd0};
                    #(PERIOD / 2) {trim_offset, trim_gain} = {4'd15, 4'd15};
                end
                6: #(PERIOD / 4) {trim_offset, trim_gain} = {4'd0, 4'd0};
                12: #(PERIOD / 4) {trim_offset, trim_gain} = {4'd15, 4'd15};
                0: begin
                    check(eoc === 1'b1, "trim hold: no EOC in cycle 13");
                    if (edge_count == CYCLES) begin
                        check(dout === first_code, $sformatf("trim hold: DOUT %0d, expected %0d at words 8 8",
                                                             dout, first_code));
                        vin = second;
                        {trim_offset, trim_gain} = {4'd15, 4'd0};
                    end else begin
                        check(dout === second_code, $sformatf("trim hold: DOUT %0d, expected %0d at words 15 0",
                                                              dout, second_code));
                        stconv = 1'b0;
                        {trim_offset, trim_gain} = {4'd8, 4'd8};
                    end
                end
                default: ;
            endcase
        end
        @(posedge clk);
    endtask

    // STCONV for one clock
    task automatic single_pulse;
        int code, az_before, eoc_before;

        trim_offset = 4'd8;
        trim_gain = 4'd8;
        vin = placed(333.0, 8, 8);
        code = expected_code(vin, 8, 8);
        az_before = az_falls;
        eoc_before = eoc_rises;
        stconv = 1'b1;
        @(posedge clk);
        stconv = 1'b0;

        // Rising edge k of the loop is in cycle k + 1
        for (int k = 1; k < 3 * CYCLES; k++) begin
            @(posedge clk);
            if (k == CYCLES - 1) begin
                check(eoc === 1'b1, "pulse: no EOC in cycle 13");
                check(dout === code, $sformatf("pulse: DOUT %0d, expected %0d", dout, code));
            end
            if (k >= CYCLES)
                check_idle("pulse, after the conversion");
        end
        check(az_falls - az_before == 1 && eoc_rises - eoc_before == 1,
              $sformatf("pulse: %0d samples and %0d EOCs, expected one each", az_falls - az_before,
                        eoc_rises - eoc_before));
    endtask

    // STCONV high and low again between two falling edges
    task automatic missed_pulse;
        int az_before, eoc_before;

        az_before = az_falls;
        eoc_before = eoc_rises;
        #(HALF * 0.2) stconv = 1'b1;
        #(HALF * 0.5) stconv = 1'b0;
        for (int k = 0; k < 2 * CYCLES; k++) begin
            @(posedge clk);
            check_idle("pulse between falling edges");
        end
        check(az_falls == az_before && eoc_rises == eoc_before, "pulse between falling edges started a conversion");
    endtask

    // Reset in cycle `cycle` of a held conversion, a third of a clock after its falling edge,
    // then a conversion of a new input at other words after release
    task automatic reset_during(input int cycle, input int offset_word, input int gain_word);
        string when;
        bit found;
        int code;

        when = $sformatf("reset in cycle %0d", cycle);
        trim_offset = 4'd8;
        trim_gain = 4'd8;
        vin = placed(900.25, 8, 8);
        stconv = 1'b1;
        @(negedge clk);
        repeat (cycle - 1) @(negedge clk);
        #(PERIOD / 3) rst_n = 1'b0;

        #1 check_reset(when);
        trim_offset = offset_word;
        trim_gain = gain_word;
        vin = placed(150.25, offset_word, gain_word);
        code = expected_code(vin, offset_word, gain_word);
        repeat (2) begin
            @(posedge clk) #1 check_reset(when);
            @(negedge clk) #1 check_reset(when);
        end
        #(HALF / 2) rst_n = 1'b1;

        wait_eoc(found);
        check(found, $sformatf("%s: no EOC after release", when));
        check(dout === code, $sformatf("%s: DOUT %0d after release, expected %0d at words %0d %0d", when, dout,
                                       code, offset_word, gain_word));
        stconv = 1'b0;
        @(posedge clk);
    endtask

    initial begin
        // First reset, then idle
        #(HALF / 2) rst_n = 1'b0;
        #1 armed = 1;
        check_reset("first reset");
        #(PERIOD) rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk);
            check_idle("idle after reset");
            check(dout === '0, $sformatf("idle after reset: DOUT %0d, expected 0", dout));
        end

        // Every code centre, and beyond both references
        for (int x = -50; x < 0; x += 16) begin
            inputs.push_back(VREFL + x * LSB);
            expected.push_back(0);
        end
        inputs.push_back(0.0);
        expected.push_back(0);
        for (int code = 0; code < 1024; code++) begin
            inputs.push_back(VREFL + code * LSB);
            expected.push_back(code);
        end
        for (int x = 1024; x < 1080; x += 16) begin
            inputs.push_back(VREFL + x * LSB);
            expected.push_back(1023);
        end
        inputs.push_back(1.2);
        expected.push_back(1023);
        run_held(8, 8, "ideal ramp");

        // Trim words at their ends
        trim_ramp(0, 8);
        trim_ramp(15, 8);
        trim_ramp(8, 0);
        trim_ramp(8, 15);
        trim_ramp(0, 0);
        trim_ramp(15, 15);
        trim_ramp(0, 15);
        trim_ramp(15, 0);

        // Each offset word moves every trip by half an LSB, and the gain words at their ends move
        // the top of the span by about 4 LSB
        worked(100.25, 0, 8, 96);
        worked(100.25, 15, 8, 104);
        worked(1000.25, 8, 0, 996);
        worked(1000.25, 8, 15, 1004);
        worked(1000.25, 0, 0, 992);
        worked(1000.25, 15, 15, 1007);

        // Start and trim control
        single_pulse();
        missed_pulse();
        trim_hold();

        // Reset during a conversion
        reset_during(2, 8, 8);
        reset_during(7, 0, 15);
        reset_during(13, 15, 0);

        $display("konlad_logic_tb: %0d checks, %0d failures", checks, failures);
        $finish_and_return(failures != 0);
    end

endmodule
