// Konlad model run: one conversion for each input voltage of +inputs=FILE, codes to +codes=FILE

`timescale 1ns / 1ps

module konlad_model_run;

    localparam real HALF_PERIOD = 1.0e9 / 650.0e3 / 2.0;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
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

    always #(HALF_PERIOD) clk = ~clk;

    real    inputs [$];
    integer converted = 0;
    integer codes;

    initial begin : run
        string path;
        integer handle, found, word;
        real value;

        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "no +inputs=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open %0s", path);
        while ($fscanf(handle, "%f", value) == 1)
            inputs.push_back(value);
        if (!$feof(handle) || inputs.size() == 0)
            $fatal(1, "%0s is not a list of voltages", path);
        $fclose(handle);

        if ($value$plusargs("offset_word=%d", word))
            trim_offset = word;
        if ($value$plusargs("gain_word=%d", word))
            trim_gain = word;
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no +codes=FILE");
        codes = $fopen(path, "w");
        if (codes == 0)
            $fatal(1, "cannot write %0s", path);

        vin = inputs[0];
        #(3 * HALF_PERIOD) rst_n = 1'b1;
        stconv = 1'b1;
    end

    // Code read in the middle of cycle 13, and the next input applied there
    always @(posedge clk) begin
        if (eoc) begin
            $fdisplay(codes, "%0d", dout);
            converted++;
            if (converted == inputs.size()) begin
                $fclose(codes);
                $display("conversions = %0d", converted);
                $finish(0);
            end
            vin = inputs[converted];
        end
    end

endmodule
