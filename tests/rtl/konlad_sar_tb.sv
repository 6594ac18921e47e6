// Self-checking testbench of konlad_sar against an ideal comparator

`timescale 1ns / 1ps

module konlad_sar_tb;

    localparam real PERIOD = 1538.462;
    localparam real HALF = PERIOD / 2.0;
    localparam real TIME_TOLERANCE = 0.002;

    logic        CLK;
    logic        RST_N;
    logic        STCONV;
    logic        COMP;
    logic [3:0]  TRIM_OFFSET;
    logic [3:0]  TRIM_GAIN;
    logic        AZ, SAMPLE, CONV, EOC;
    logic [15:0] COL;
    logic [3:0]  ROW;
    logic [3:0]  FINE;
    logic [15:0] GAIN_SEL;
    logic [3:0]  OFFSET_CODE;
    logic [9:0]  DOUT;

    konlad_sar dut (.*);

    int failures = 0;
    int checks = 0;
    int conversions = 0;
    int seed = 20240611;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic expect_equal(input logic [31:0] got, input logic [31:0] want, input string what);
        checks++;
        if (got !== want)
            fail($sformatf("%s is %0d, expected %0d", what, got, want));
    endtask

    // Clock
    initial begin
        CLK = 1'b1;
        forever #(HALF) CLK = ~CLK;
    end

    realtime last_fall = -1.0, last_rise = -1.0;
    always @(negedge CLK) last_fall = $realtime;
    always @(posedge CLK) last_rise = $realtime;

    // Code on the DAC lines, or -1 when ROW or COL is not one-hot
    function automatic int dac_code();
        int row, column;
        if (!$onehot(ROW) || !$onehot(COL) || $isunknown(FINE))
            return -1;
        for (int i = 0; i < 4; i++)
            if (ROW[i]) row = i;
        for (int i = 0; i < 16; i++)
            if (COL[i]) column = i;
        if (row % 2 == 1)
            column = 15 - column;
        return 256 * row + 16 * column + FINE;
    endfunction

    // Ideal comparator: input and levels in LSB above VREFL, rounding transfer,
    // input held when AZ falls, decision on the rising edge
    real vin = 0.0;
    real held_vin = 0.0;
    int expected_code = 0;

    function automatic int ideal_code(input real value);
        if (value < 0.5)
            return 0;
        if (value > 1022.5)
            return 1023;
        return $rtoi($floor(value + 0.5));
    endfunction

    always @(posedge CLK)
        COMP <= #20 (held_vin > dac_code() - 0.5);

    realtime az_fall_time = -1.0, eoc_rise_time = -1.0;
    always @(negedge AZ)
        if (RST_N === 1'b1) begin
            held_vin = vin;
            expected_code = ideal_code(vin);
            az_fall_time = $realtime;
        end
    always @(posedge EOC) eoc_rise_time = $realtime;

    // Reference sequence: 0 is idle, 1 to 13 the cycles of a conversion
    int cycle = 0;
    int previous_result = 0;
    int eoc_count = 0;

    // Unknown outputs. Icarus flagged an inline concatenation here as unknown with every
    // part known, so the check reads one wire that holds them all.
    bit armed = 0;
    wire [57:0] all_outputs = {AZ, SAMPLE, CONV, COL, ROW, FINE, GAIN_SEL, OFFSET_CODE, DOUT, EOC};
    always @(all_outputs, CLK)
        if (armed && $isunknown(all_outputs))
            fail($sformatf("unknown output %b", all_outputs));

    // Every output moves on a falling edge, except AZ, which falls on a rising edge
    always @(SAMPLE, CONV, COL, ROW, FINE, GAIN_SEL, OFFSET_CODE, DOUT, EOC)
        if (armed && RST_N === 1'b1 && $realtime != last_fall)
            fail("output changed away from a falling edge");

    always @(DOUT)
        if (armed && RST_N === 1'b1 && EOC !== 1'b1)
            fail("DOUT changed outside the start of cycle 13");

    always @(AZ)
        if (armed && RST_N === 1'b1) begin
            if (AZ === 1'b0 && !($realtime == last_rise && cycle == 2))
                fail("AZ fell away from the rising edge of cycle 2");
            if (AZ === 1'b1 && $realtime != last_fall)
                fail("AZ rose away from a falling edge");
        end


    always @(negedge RST_N) begin
        cycle = 0;
        previous_result = 0;
    end

    always @(negedge CLK) begin
        if (RST_N === 1'b1) begin
            if (cycle == 0 || cycle == 13)
                cycle = STCONV ? 1 : 0;
            else
                cycle++;
        end

        #10;
        if (RST_N === 1'b1) begin
            expect_equal(AZ, cycle <= 2, $sformatf("AZ early in cycle %0d", cycle));
            expect_equal(SAMPLE, cycle <= 2, $sformatf("SAMPLE in cycle %0d", cycle));
            expect_equal(CONV, cycle >= 3, $sformatf("CONV in cycle %0d", cycle));
            expect_equal(EOC, cycle == 13, $sformatf("EOC in cycle %0d", cycle));
            if (cycle <= 2)
                expect_equal(dac_code(), previous_result, $sformatf("DAC code in cycle %0d", cycle));
            if (cycle == 3)
                expect_equal(dac_code(), 512, "DAC code in cycle 3");
            if (cycle == 13) begin
                expect_equal(DOUT, expected_code, $sformatf("DOUT for VIN = %0.3f LSB", held_vin));
                expect_equal(dac_code(), expected_code, "DAC code in cycle 13");
                previous_result = expected_code;
                conversions++;
            end
            if (cycle >= 3 && cycle <= 12)
                expect_equal(dac_code() >= 0, 1, "one-hot ROW and COL");
        end
    end

    always @(posedge CLK) begin
        #1;
        if (RST_N === 1'b1)
            expect_equal(AZ, cycle <= 1, $sformatf("AZ late in cycle %0d", cycle));
    end

    // Scenario helpers
    task automatic raise_before_fall(input real lead);
        @(posedge CLK);
        #(HALF - lead);
        STCONV = 1'b1;
    endtask

    task automatic wait_idle;
        @(posedge EOC);
        @(negedge CLK);
        #20;
    endtask

    // One conversion from idle, STCONV raised 5 ns before a falling edge
    task automatic convert_once(input real value, output realtime start);
        vin = value;
        raise_before_fall(5.0);
        @(negedge CLK);
        start = $realtime;
        #(HALF / 2.0);
        STCONV = 1'b0;
        wait_idle();
    endtask

    task automatic check_time(input realtime got, input realtime want, input string what);
        checks++;
        if (got - want > TIME_TOLERANCE || want - got > TIME_TOLERANCE)
            fail($sformatf("%s at %0.3f ns, expected %0.3f ns", what, got, want));
    endtask

    task automatic check_lines(input int code, input int row, input int column, input int fine);
        expect_equal(ROW, 1 << row, $sformatf("ROW for code %0d", code));
        expect_equal(COL, 1 << column, $sformatf("COL for code %0d", code));
        expect_equal(FINE, fine, $sformatf("FINE for code %0d", code));
    endtask

    task automatic check_reset_values;
        expect_equal(AZ, 1, "AZ in reset");
        expect_equal(SAMPLE, 1, "SAMPLE in reset");
        expect_equal(CONV, 0, "CONV in reset");
        expect_equal(EOC, 0, "EOC in reset");
        expect_equal(DOUT, 0, "DOUT in reset");
        expect_equal(ROW, 4'b0001, "ROW in reset");
        expect_equal(COL, 16'h0001, "COL in reset");
        expect_equal(FINE, 0, "FINE in reset");
        expect_equal(OFFSET_CODE, 8, "OFFSET_CODE in reset");
        expect_equal(GAIN_SEL, 16'h0100, "GAIN_SEL in reset");
    endtask

    // Decode table: code, row, physical column, fine
    int decode_table[13][4] = '{
        '{0, 0, 0, 0}, '{3, 0, 0, 3}, '{130, 0, 8, 2}, '{255, 0, 15, 15},
        '{256, 1, 15, 0}, '{298, 1, 13, 10}, '{511, 1, 0, 15}, '{512, 2, 0, 0},
        '{700, 2, 11, 12}, '{768, 3, 15, 0}, '{1000, 3, 1, 8}, '{1020, 3, 0, 12},
        '{1023, 3, 0, 15}
    };

    realtime start, previous_eoc;
    int eoc_seen;

    initial begin
        RST_N = 1'b1;
        STCONV = 1'b0;
        COMP = 1'b0;
        TRIM_OFFSET = 4'd8;
        TRIM_GAIN = 4'd8;

        // Power-on reset away from the clock edges
        #1 RST_N = 1'b0;
        #1 armed = 1;
        check_reset_values();
        #(2.3 * PERIOD) RST_N = 1'b1;
        repeat (3) @(negedge CLK);

        // Start from idle just before a falling edge: cycle 1 must be full
        convert_once(300.2, start);
        check_time(az_fall_time, start + 1.5 * PERIOD, "AZ fall after a start from idle");
        check_time(eoc_rise_time, start + 12.0 * PERIOD, "EOC after a start from idle");
        expect_equal(DOUT, 300, "DOUT after the first conversion");

        // STCONV raised just after a falling edge waits for the next one
        vin = 77.4;
        @(negedge CLK);
        #5 STCONV = 1'b1;
        start = $realtime - 5.0;
        @(negedge CLK);
        #(HALF / 2.0) STCONV = 1'b0;
        wait_idle();
        check_time(az_fall_time, start + 2.5 * PERIOD, "AZ fall after a late STCONV");

        // Ends, row boundaries and the decode table
        foreach (decode_table[i]) begin
            convert_once(decode_table[i][0], start);
            expect_equal(DOUT, decode_table[i][0], "DOUT of a table code");
            check_lines(decode_table[i][0], decode_table[i][1], decode_table[i][2], decode_table[i][3]);
        end

        // Beyond the references
        convert_once(-3.0, start);
        expect_equal(DOUT, 0, "DOUT below VREFL");
        convert_once(1030.0, start);
        expect_equal(DOUT, 1023, "DOUT above full scale");

        // Back to back with STCONV held: 13 clocks a conversion
        vin = 511.0;
        raise_before_fall(5.0);
        @(posedge EOC);
        previous_eoc = $realtime;
        eoc_seen = 0;
        for (int i = 0; i < 40; i++) begin
            case (i)
                0: vin = 512.0;
                1: vin = 0.0;
                2: vin = 1023.0;
                3: vin = 255.0;
                4: vin = 256.0;
                5: vin = 511.49;
                6: vin = 511.51;
                default: vin = ($unsigned($random(seed)) % 1_049_600) / 1024.0 - 0.5;
            endcase
            @(posedge EOC);
            check_time($realtime, previous_eoc + 13.0 * PERIOD, "EOC spacing with STCONV held");
            previous_eoc = $realtime;
        end

        // STCONV dropped mid-conversion: it finishes, then idles
        repeat (5) @(negedge CLK);
        STCONV = 1'b0;
        wait_idle();
        eoc_seen = eoc_count;
        repeat (30) @(negedge CLK);
        expect_equal(eoc_count, eoc_seen, "EOC count in idle");

        // A short STCONV pulse inside a conversion is ignored
        vin = 640.0;
        raise_before_fall(5.0);
        @(negedge CLK);
        #(HALF / 2.0) STCONV = 1'b0;
        repeat (4) @(negedge CLK);
        #100 STCONV = 1'b1;
        repeat (3) @(negedge CLK);
        #100 STCONV = 1'b0;
        wait_idle();
        eoc_seen = eoc_count;
        repeat (30) @(negedge CLK);
        expect_equal(eoc_count, eoc_seen, "EOC count after a short pulse");

        // Trim words follow the pins in idle, one falling edge late
        for (int word = 0; word < 16; word++) begin
            @(posedge CLK);
            TRIM_OFFSET = word[3:0];
            TRIM_GAIN = 4'(15 - word);
            @(negedge CLK);
            #10;
            expect_equal(OFFSET_CODE, word, "OFFSET_CODE in idle");
            expect_equal(GAIN_SEL, 1 << (15 - word), "GAIN_SEL in idle");
        end

        // and hold from cycle 1 to the end of the conversion
        TRIM_OFFSET = 4'd5;
        TRIM_GAIN = 4'd11;
        vin = 900.0;
        raise_before_fall(5.0);
        @(negedge CLK);
        #(HALF / 2.0) STCONV = 1'b0;
        #10;
        expect_equal(OFFSET_CODE, 5, "OFFSET_CODE taken at cycle 1");
        expect_equal(GAIN_SEL, 1 << 11, "GAIN_SEL taken at cycle 1");
        repeat (5) @(negedge CLK);
        TRIM_OFFSET = 4'd12;
        TRIM_GAIN = 4'd2;
        @(posedge EOC);
        #10;
        expect_equal(OFFSET_CODE, 5, "OFFSET_CODE held in cycle 13");
        expect_equal(GAIN_SEL, 1 << 11, "GAIN_SEL held in cycle 13");
        @(negedge CLK);
        #10;
        expect_equal(OFFSET_CODE, 12, "OFFSET_CODE after the conversion");
        expect_equal(GAIN_SEL, 1 << 2, "GAIN_SEL after the conversion");

        // Asynchronous reset in the middle of cycle 7, then a normal conversion
        TRIM_OFFSET = 4'd8;
        TRIM_GAIN = 4'd8;
        vin = 421.0;
        raise_before_fall(5.0);
        repeat (7) @(negedge CLK);
        #333 RST_N = 1'b0;
        #1 check_reset_values();
        STCONV = 1'b0;
        #(1.7 * PERIOD) RST_N = 1'b1;
        repeat (3) @(negedge CLK);
        #10 check_reset_values();
        convert_once(421.0, start);
        expect_equal(DOUT, 421, "DOUT after a reset mid-conversion");

        expect_equal(conversions >= 60, 1, "conversion count");
        $display("konlad_sar_tb: %0d conversions, %0d checks, %0d failures", conversions, checks, failures);
        $finish_and_return(failures != 0);
    end

    always @(posedge EOC) eoc_count++;

    // Watchdog
    initial begin
        #(PERIOD * 4000);
        fail("watchdog");
        $finish_and_return(1);
    end

endmodule
