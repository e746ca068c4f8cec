// Runs the model over the currents in +input, one sample a line, in the range
// of +high_gain (0 wide, the default, or 1 narrow), and writes each sample's
// sensor current, copy, out and potential error to +output
module nantrode_tb #(
    parameter real COPY_GAIN = 1.0,
    parameter real COPY_OFFSET_A = 0.0,
    parameter real TRANSIMPEDANCE_OHM = 100.0e3,
    parameter real A2_OFFSET_V = 0.0,
    parameter real TRANSIMPEDANCE_NARROW_OHM = 400.0e3,
    parameter real A2_OFFSET_NARROW_V = 0.0,
    parameter real POTENTIAL_OFFSET_V = 0.0,
    parameter real POTENTIAL_SLOPE_OHM = 0.0,
    parameter real NOISE_A_RMS = nantrode_stated::NOISE_A_RMS,
    parameter int NOISE_ON = 0,
    parameter int unsigned NOISE_SEED = 1,
    parameter real VREF_TIA_V = 0.3
);

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic high_gain = 1'b0;
    real sensor_a = 0.0;
    real copy_a;
    real out_v;
    real potential_error_v;

    nantrode #(
        .COPY_GAIN(COPY_GAIN),
        .COPY_OFFSET_A(COPY_OFFSET_A),
        .TRANSIMPEDANCE_OHM(TRANSIMPEDANCE_OHM),
        .A2_OFFSET_V(A2_OFFSET_V),
        .TRANSIMPEDANCE_NARROW_OHM(TRANSIMPEDANCE_NARROW_OHM),
        .A2_OFFSET_NARROW_V(A2_OFFSET_NARROW_V),
        .POTENTIAL_OFFSET_V(POTENTIAL_OFFSET_V),
        .POTENTIAL_SLOPE_OHM(POTENTIAL_SLOPE_OHM),
        .NOISE_A_RMS(NOISE_A_RMS),
        .NOISE_ON(NOISE_ON),
        .NOISE_SEED(NOISE_SEED)
    ) dut (
        .clk(clk),
        .reset(reset),
        .high_gain(high_gain),
        .sensor_a(sensor_a),
        .vref_tia_v(VREF_TIA_V),
        .copy_a(copy_a),
        .out_v(out_v),
        .potential_error_v(potential_error_v)
    );

    string input_path;
    string output_path;
    string range_text;
    int repeat_count = 1;
    int input_file;
    int output_file;
    int lines = 0;
    int status;
    real value;
    string text;

    initial begin
        if (!$value$plusargs("input=%s", input_path)) $fatal(1, "no +input file");
        if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output file");
        void'($value$plusargs("repeat=%d", repeat_count));
        if (repeat_count < 1) $fatal(1, "+repeat must be at least 1");
        if ($value$plusargs("high_gain=%s", range_text)) begin
            if (range_text == "1") high_gain = 1'b1;
            else if (range_text != "0") $fatal(1, "+high_gain must be 0 or 1, not %s", range_text);
        end

        input_file = $fopen(input_path, "r");
        if (input_file == 0) $fatal(1, "cannot read %s", input_path);
        output_file = $fopen(output_path, "w");
        if (output_file == 0) $fatal(1, "cannot write %s", output_path);

        #1 clk = 1'b1;
        #1 clk = 1'b0;
        reset = 1'b0;

        // one current a line, each held for repeat_count clock periods
        while ($fgets(text, input_file) != 0) begin
            if (text == "\n") continue;
            status = $sscanf(text, "%f", value);
            if (status != 1) $fatal(1, "%s line %0d is not a number: %s", input_path, lines + 1, text);
            lines++;
            sensor_a = value;
            repeat (repeat_count) begin
                #1 clk = 1'b1;
                #1 clk = 1'b0;
                $fwrite(output_file, "%.12e %.12e %.12e %.12e\n", sensor_a, copy_a, out_v, potential_error_v);
            end
        end

        if (lines == 0) $fatal(1, "%s holds no current", input_path);
        $fclose(input_file);
        $fclose(output_file);
        $finish;
    end

endmodule
