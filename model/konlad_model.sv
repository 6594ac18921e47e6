// Konlad analog core as a real-number model around the real SAR logic.
//
// The input is sampled when AZ falls, with kT/C noise. Each trial level of the SAR is looked up in
// the table of string levels, moved for the trim words, and settles towards it from the last level
// with the DAC time constant. The latch compares on the rising edge against the trip level that
// Cin, Cg and Cr set, with the comparator's offset and noise, and returns COMP to the logic.

`timescale 1ns / 1ps

module konlad_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       STCONV,
    input  logic [3:0] TRIM_OFFSET,
    input  logic [3:0] TRIM_GAIN,
    input  real        VIN,
    output logic [9:0] DOUT,
    output logic       EOC
);

    // Parameters of one corner and sample, from +params=FILE; with none the core is ideal
    real vrefl = 0.2;
    real vrefh = 1.0;
    real cap_ratio = 0.0;          // Cg / Cin
    real offset = 0.0;             // comparator offset after auto-zero, referred to VIN
    real decision_noise = 0.0;     // rms, new at every decision
    real history_sat = 0.0;        // move of the zero per trial, by the sign of its overdrive
    real history_lin = 0.0;        // and per volt of overdrive, V/V
    real sample_noise = 0.0;       // rms, kT/C and the stored chain noise, new at every sample
    real tau = 0.0;                // DAC time constant, s
    real control_delay = 20e-9;    // falling edge to the switches moving, s
    integer table_offset = 8;      // trim words that the table was taken at
    integer table_gain = 8;
    integer seed = 1;
    real va, vb;
    real level [0:1023];

    // Logic
    logic       comp;
    logic       az, sample, conv;
    logic [15:0] col, gain_sel;
    logic [3:0] row, fine, offset_code;

    konlad_sar sar (
        .CLK(CLK), .RST_N(RST_N), .STCONV(STCONV), .COMP(comp),
        .TRIM_OFFSET(TRIM_OFFSET), .TRIM_GAIN(TRIM_GAIN),
        .AZ(az), .SAMPLE(sample), .CONV(conv), .COL(col), .ROW(row), .FINE(fine),
        .GAIN_SEL(gain_sel), .OFFSET_CODE(offset_code), .DOUT(DOUT), .EOC(EOC)
    );

    // Parameter file
    // One "name value" a line, then "level CODE VOLTS" for each of the 1024 codes.
    initial begin : load
        reg [8*24:1] name;
        string path;
        integer handle, code, count;
        real value;

        for (int k = 0; k < 1024; k++)
            level[k] = vrefl + k * (vrefh - vrefl) / 1024.0;
        va = vrefl + 3.5 * (vrefh - vrefl) / 1024.0;
        vb = va + 0.5 * (vrefh - vrefl) / 1024.0;

        if ($value$plusargs("params=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0)
                $fatal(1, "cannot open %0s", path);
            count = 0;
            while ($fscanf(handle, "%s", name) == 1) begin
                if (name == "level") begin
                    if ($fscanf(handle, "%d %f", code, value) != 2 || code < 0 || code > 1023)
                        $fatal(1, "bad level line in %0s", path);
                    level[code] = value;
                    count++;
                end else begin
                    if ($fscanf(handle, "%f", value) != 1)
                        $fatal(1, "no value for %0s in %0s", name, path);
                    if (name == "vrefl") vrefl = value;
                    else if (name == "vrefh") vrefh = value;
                    else if (name == "cap_ratio") cap_ratio = value;
                    else if (name == "offset") offset = value;
                    else if (name == "decision_noise") decision_noise = value;
                    else if (name == "history_sat") history_sat = value;
                    else if (name == "history_lin") history_lin = value;
                    else if (name == "sample_noise") sample_noise = value;
                    else if (name == "tau") tau = value;
                    else if (name == "control_delay") control_delay = value;
                    else if (name == "table_offset") table_offset = int'(value);
                    else if (name == "table_gain") table_gain = int'(value);
                    else if (name == "seed") seed = int'(value);
                    else if (name == "va") va = value;
                    else if (name == "vb") vb = value;
                    else $fatal(1, "unknown parameter %0s in %0s", name, path);
                end
            end
            if (!$feof(handle))
                $fatal(1, "%0s is not a parameter list", path);
            $fclose(handle);
            if (count != 1024)
                $fatal(1, "%0d levels in %0s, 1024 expected", count, path);
        end
    end

    // Seeded normal deviates, resolved to one part in a million
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Trial level
    // The table holds the levels at its own trim words. Each gain word compresses the span about
    // VREFL by half an LSB, and each offset word moves VB by a 32nd of segment 0.
    function automatic integer code_of(input logic [3:0] r, input logic [15:0] c, input logic [3:0] f);
        integer row_index, column;
        row_index = $clog2(r);
        column = $clog2(c);
        if (row_index % 2 == 1)
            column = 15 - column;
        return 256 * row_index + 16 * column + f;
    endfunction

    function automatic real trial_level(input integer code, input integer gain_word);
        return vrefl + (level[code] - vrefl) * (1.0 - (gain_word - table_gain) / 2048.0);
    endfunction

    function automatic real offset_step();
        return (level[16] - level[0]) / 32.0;
    endfunction

    // Sampling
    real sampled;

    always @(negedge az)
        sampled = VIN + sample_noise * normal();

    // DAC settling
    // Each new trial level starts after the control delay and settles exponentially from wherever
    // VDAC was. The decodes are registered, so they change together on the falling edge.
    real target, start, moved;

    initial begin
        target = vrefl;
        start = vrefl;
        moved = 0.0;
    end

    function automatic real dac_now();
        real elapsed;
        elapsed = $realtime * 1e-9 - moved;
        if (elapsed <= 0.0)
            return start;
        if (tau <= 0.0)
            return target;
        return target + (start - target) * $exp(-elapsed / tau);
    endfunction

    always @(row, col, fine, gain_sel) begin
        start = dac_now();
        target = trial_level(code_of(row, col, fine), $clog2(gain_sel));
        moved = $realtime * 1e-9 + control_delay;
    end

    // Decision
    // The first preamp sees zero when Cin (VDAC - VIN) + Cg (VDAC - VREFL) = Cr (VB - VA).
    // Each trial's overdrive d moves the zero of the later trials of the same conversion by
    // history_sat sign(d) + history_lin d, through the input pairs' gate current on the held
    // plates. Auto-zero clears it.
    real vdac, trip, vb_now, overdrive, history;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            comp <= 1'b0;
            history = 0.0;
        end else if (conv) begin
            vdac = dac_now();
            vb_now = vb + (int'(offset_code) - table_offset) * offset_step();
            trip = vdac + cap_ratio * (vdac - vrefl) - (1.0 + cap_ratio) * (vb_now - va);
            overdrive = sampled - trip;
            comp <= (overdrive - offset - history + decision_noise * normal()) > 0.0;
            history = history + history_sat * (overdrive > 0.0 ? 1.0 : (overdrive < 0.0 ? -1.0 : 0.0)) + history_lin * overdrive;
        end else begin
            history = 0.0;
        end
    end

endmodule
