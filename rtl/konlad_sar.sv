// Konlad SAR controller.
//
// A conversion takes 13 clocks: auto-zero and sampling in cycles 1 and 2, bits 9 down to 0
// in cycles 3 to 12, and EOC in cycle 13. Every output is registered on the falling edge,
// half a clock before the latch fires, except AZ, which falls on the rising edge in cycle 2.
// The DAC holds the previous result from cycle 13 until the MSB trial of the next conversion,
// and the trim words are taken on every falling edge in idle and on the one that starts cycle 1.

`timescale 1ns / 1ps

module konlad_sar (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        STCONV,
    input  logic        COMP,
    input  logic [3:0]  TRIM_OFFSET,
    input  logic [3:0]  TRIM_GAIN,
    output logic        AZ,
    output logic        SAMPLE,
    output logic        CONV,
    output logic [15:0] COL,
    output logic [3:0]  ROW,
    output logic [3:0]  FINE,
    output logic [15:0] GAIN_SEL,
    output logic [3:0]  OFFSET_CODE,
    output logic [9:0]  DOUT,
    output logic        EOC
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] FIRST_BIT = 4'd3;
    localparam logic [3:0] LAST_BIT = 4'd12;
    localparam logic [3:0] LAST = 4'd13;

    logic [3:0] cycle, cycle_next;
    logic [9:0] code, code_next;
    logic [9:0] trial;
    logic       take_trim;
    logic       az_hold;

    // Sequence
    always_comb begin
        take_trim = (cycle == IDLE) || (cycle == LAST);
        if (take_trim)
            cycle_next = STCONV ? 4'd1 : IDLE;
        else
            cycle_next = cycle + 4'd1;
    end

    // Successive approximation
    always_comb begin
        trial = 10'b10_0000_0000 >> (cycle - FIRST_BIT);
        code_next = code;
        if (cycle == 4'd2)
            code_next = 10'b10_0000_0000;
        else if (cycle >= FIRST_BIT && cycle <= LAST_BIT)
            code_next = (COMP ? code : code & ~trial) | (trial >> 1);
    end

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cycle <= IDLE;
            code <= '0;
            DOUT <= '0;
        end else begin
            cycle <= cycle_next;
            code <= code_next;
            if (cycle == LAST_BIT)
                DOUT <= code_next;
        end
    end

    // Phase outputs
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            SAMPLE <= 1'b1;
            CONV <= 1'b0;
            EOC <= 1'b0;
        end else begin
            SAMPLE <= (cycle_next <= 4'd2);
            CONV <= (cycle_next >= FIRST_BIT);
            EOC <= (cycle_next == LAST);
        end
    end

    // AZ is SAMPLE gated by a rising-edge flop that drops only in the middle of cycle 2.
    // Each input of the AND moves only while the other holds it, so AZ cannot glitch.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            az_hold <= 1'b1;
        else
            az_hold <= (cycle != 4'd2);
    end

    assign AZ = SAMPLE & az_hold;

    // String decodes, registered so that the one-hot lines carry no decode glitches.
    // Odd rows of the coarse array are wired reversed, hence the mirrored column.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ROW <= 4'b0001;
            COL <= 16'h0001;
        end else begin
            ROW <= 4'b0001 << code_next[9:8];
            COL <= 16'h0001 << (code_next[8] ? 4'd15 - code_next[7:4] : code_next[7:4]);
        end
    end

    assign FINE = code[3:0];

    // Trim words, frozen from cycle 1 to the end of the conversion
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            OFFSET_CODE <= 4'd8;
            GAIN_SEL <= 16'h0100;
        end else if (take_trim) begin
            OFFSET_CODE <= TRIM_OFFSET;
            GAIN_SEL <= 16'h0001 << TRIM_GAIN;
        end
    end

endmodule
