// Reset test of konlad_sar: no unknown output after the first reset, random stimulus

`timescale 1ns / 1ps

module konlad_sar_reset_tb;

    localparam real PERIOD = 1538.462;
    localparam real HALF = PERIOD / 2.0;
    localparam int STEPS = 2000;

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
    int resets = 0;
    int conversions = 0;
    int seed = 7321;
    bit armed = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    initial begin
        CLK = 1'b1;
        forever #(HALF) CLK = ~CLK;
    end

    // Unknown outputs, checked on every change and every clock edge
    wire [57:0] all_outputs = {AZ, SAMPLE, CONV, COL, ROW, FINE, GAIN_SEL, OFFSET_CODE, DOUT, EOC};
    always @(all_outputs, CLK)
        if (armed && $isunknown(all_outputs))
            fail($sformatf("unknown output %b", all_outputs));

    always @(posedge EOC) conversions++;

    // Random latch decisions
    always @(posedge CLK)
        COMP <= #20 $random(seed);

    task automatic expect_reset(input logic [31:0] got, input logic [31:0] want, input string name);
        if (got !== want)
            fail($sformatf("%s is %0h in reset, expected %0h", name, got, want));
    endtask

    task automatic check_reset_values;
        expect_reset(AZ, 1, "AZ");
        expect_reset(SAMPLE, 1, "SAMPLE");
        expect_reset(CONV, 0, "CONV");
        expect_reset(EOC, 0, "EOC");
        expect_reset(DOUT, 0, "DOUT");
        expect_reset(ROW, 4'b0001, "ROW");
        expect_reset(COL, 16'h0001, "COL");
        expect_reset(FINE, 0, "FINE");
        expect_reset(OFFSET_CODE, 8, "OFFSET_CODE");
        expect_reset(GAIN_SEL, 16'h0100, "GAIN_SEL");
    endtask

    int action;
    real wait_ns;

    initial begin
        RST_N = 1'b1;
        STCONV = 1'b0;
        TRIM_OFFSET = 4'd3;
        TRIM_GAIN = 4'd12;

        #3 RST_N = 1'b0;
        #1 armed = 1;
        check_reset_values();
        #(PERIOD) RST_N = 1'b1;

        for (int step = 0; step < STEPS; step++) begin
            wait_ns = 1.0 + ($unsigned($random(seed)) % 4000);
            #(wait_ns);
            action = $unsigned($random(seed)) % 20;
            case (action)
                0: begin
                    // Reset pulse of random length, edges at random times
                    RST_N = 1'b0;
                    resets++;
                    #1 check_reset_values();
                    #($unsigned($random(seed)) % 4000);
                    check_reset_values();
                    RST_N = 1'b1;
                end
                1, 2, 3: TRIM_OFFSET = $random(seed);
                4, 5, 6: TRIM_GAIN = $random(seed);
                default: STCONV = (action < 14);
            endcase
        end

        if (resets < 50)
            fail($sformatf("only %0d resets", resets));
        if (conversions < 100)
            fail($sformatf("only %0d conversions", conversions));
        $display("konlad_sar_reset_tb: %0d resets, %0d conversions, %0d failures", resets, conversions, failures);
        $finish_and_return(failures != 0);
    end

endmodule
