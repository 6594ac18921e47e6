// konlad_sar behind one input and one output vector for ngspice d_cosim (Icarus)

`timescale 1ns / 1ps

module konlad_sar_cosim (
    input  wire [11:0] inputs,
    output wire [25:0] outputs_high,
    output wire [31:0] outputs_low
);

    // The Icarus bridge reads no port wider than 32 bits, so the 58 outputs leave
    // through two ports. d_cosim joins them in order into one node vector, and it maps
    // the first node of each bracket to the most significant bit.
    logic [57:0] outputs;

    assign outputs_high = outputs[57:32];
    assign outputs_low = outputs[31:0];

    konlad_sar sar (
        .CLK(inputs[11]),
        .RST_N(inputs[10]),
        .STCONV(inputs[9]),
        .COMP(inputs[8]),
        .TRIM_OFFSET(inputs[7:4]),
        .TRIM_GAIN(inputs[3:0]),
        .AZ(outputs[57]),
        .SAMPLE(outputs[56]),
        .CONV(outputs[55]),
        .COL(outputs[54:39]),
        .ROW(outputs[38:35]),
        .FINE(outputs[34:31]),
        .GAIN_SEL(outputs[30:15]),
        .OFFSET_CODE(outputs[14:11]),
        .DOUT(outputs[10:1]),
        .EOC(outputs[0])
    );

endmodule
