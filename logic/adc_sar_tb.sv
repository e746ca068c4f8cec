// Self-checking testbench of adc_sar around a behavioural array and comparator

`timescale 1ns / 1ps

module adc_sar_tb;

    localparam real PERIOD = 1000.0;
    localparam int SETTLE = 40;
    localparam real VREFL = 0.25;
    localparam real VREFH = 1.0;
    localparam real LSB = (VREFH - VREFL) / 4096.0;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic high_gain_req = 1'b0;
    logic comp = 1'b0;
    logic sample, track, compare, range, valid, done, high_gain;
    logic [6:0] seg;
    logic [8:0] bits;
    logic [11:0] code;

    adc_sar #(.SETTLE_CYCLES(SETTLE)) dut (
        .clk,
        .rst_n,
        .start,
        .high_gain_req,
        .comp,
        .sample,
        .track,
        .compare,
        .seg,
        .\bit (bits),
        .code,
        .range,
        .valid,
        .done,
        .high_gain
    );

    // rising edges at 500 ns, 1500 ns and so on
    always #(PERIOD / 2) clk = ~clk;

    // checks
    int checks = 0;
    int failures = 0;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= 30) $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // array and comparator
    real vin = 0.5;
    real held = 0.0;

    function automatic real dac_voltage();
        int units;
        units = 512 * $countones(seg) + int'(bits);
        return VREFL + (VREFH - VREFL) * units / 4096.0;
    endfunction

    always @(negedge sample) held = vin;

    always @(posedge compare) comp <= dac_voltage() > held;

    // event times of the current conversion
    realtime sample_fall, track_fall, compare_first, done_rise, done_fall, track_rise, sample_rise;
    int compare_pulses = 0;
    int done_pulses = 0;
    logic high_gain_at_sample;

    always @(negedge sample) begin
        sample_fall = $realtime;
        high_gain_at_sample = high_gain;
    end
    always @(posedge sample) sample_rise = $realtime;
    always @(negedge track) track_fall = $realtime;
    always @(posedge track) track_rise = $realtime;
    always @(posedge done) begin
        done_rise = $realtime;
        done_pulses++;
    end
    always @(negedge done) done_fall = $realtime;
    always @(posedge compare) begin
        if (compare_pulses == 0) compare_first = $realtime;
        compare_pulses++;
    end

    // gated clocks of the conversion and of the settling count
    int convert_edges = 0;
    int settle_edges = 0;

    always @(posedge dut.convert_clk) convert_edges++;
    always @(posedge dut.settle_clk) settle_edges++;

    // range changes, with reset release counted as one
    realtime range_change = 0.0;
    realtime window_start = -1.0;
    realtime window_end = -1.0;

    always @(high_gain) begin
        range_change = $realtime;
        check(!($realtime > window_start && $realtime <= window_end),
              $sformatf("high_gain changed during the conversion from %0t", window_start));
    end

    // no unknown output, and idle plates, at every clock edge after time 0
    always @(clk) begin
        #1;
        // Icarus mishandles !$isunknown(), so reduce to one bit instead
        check((^{sample, track, compare, seg, bits, code, range, valid, done, high_gain}) !== 1'bx,
              "an output is unknown");
        if (track) check(seg == 0 && bits == 0 && !compare, "plate controls or compare active while tracking");
        check(seg == 7'((8'd1 << $countones(seg)) - 8'd1), "segments on vrefh are not the first ones");
    end

    // until done has risen and fallen, for at most 40 cycles
    task automatic wait_done(input string name);
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < 40) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(done === 1'b1, {name, ": no done"});
        while (done !== 1'b0 && cycles < 40) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(done === 1'b0, {name, ": done stuck high"});
    endtask

    // one conversion: start raised offset ns after a rising edge
    task automatic convert(input real voltage, input real offset, input string name);
        realtime launch, synced;
        int expected;
        logic expected_valid;

        vin = voltage;
        if (voltage < VREFL) expected = 0;
        else expected = $floor((voltage - VREFL) / LSB);
        if (expected > 4095) expected = 4095;

        @(posedge clk);
        launch = $realtime;
        #(offset);
        compare_pulses = 0;
        done_pulses = 0;
        convert_edges = 0;
        start = 1'b1;

        // the second rising edge after start is the synchronised one
        synced = launch + 2 * PERIOD;
        window_start = synced;
        window_end = synced + 15 * PERIOD;

        wait_done(name);
        start = 1'b0;
        #(PERIOD / 4);
        window_start = -1.0;
        window_end = -1.0;

        expected_valid = sample_fall - range_change >= SETTLE * PERIOD;
        check(code == expected, $sformatf("%s: code %0d, expected %0d", name, code, expected));
        check(range == high_gain_at_sample && range == high_gain, {name, ": range is not the sampled high_gain"});
        check(valid == expected_valid,
              $sformatf("%s: valid %b, sampled %0t after the range change", name, valid, sample_fall - range_change));
        check(sample_fall == synced + PERIOD, {name, ": sample did not fall one cycle after the start"});
        check(track_fall == synced + 2 * PERIOD, {name, ": track did not fall two cycles after the start"});
        check(sample_fall < track_fall, {name, ": track fell before sample"});
        check(compare_first == synced + 2.5 * PERIOD, {name, ": first compare not in the low half after track fell"});
        check(compare_pulses == 12, $sformatf("%s: %0d compare pulses", name, compare_pulses));
        check(done_rise == synced + 14 * PERIOD,
              $sformatf("%s: done %0.1f cycles after the start", name, (done_rise - synced) / PERIOD));
        check(done_fall == done_rise + PERIOD, {name, ": done not high for one cycle"});
        check(track_rise == done_rise, {name, ": track did not rise with done"});
        check(sample_rise == done_fall, {name, ": sample did not rise when done fell"});
        check(done_pulses == 1, $sformatf("%s: %0d done pulses", name, done_pulses));
        check(convert_edges == 15, $sformatf("%s: %0d edges of the conversion clock", name, convert_edges));
    endtask

    // change the range request at an arbitrary time and wait for high_gain
    task automatic request_range(input logic level, input real delay);
        #(delay);
        high_gain_req = level;
        if (high_gain != level) @(high_gain);
    endtask

    // midpoint of a code's step
    function automatic real code_voltage(input int value);
        return VREFL + (value + 0.5) * LSB;
    endfunction

    int seed = 20240611;
    int conversions = 0;
    real voltage;

    task automatic convert_counted(input real voltage, input string name, input real offset = -1.0);
        convert(voltage, offset < 0 ? 50 + ($unsigned($random(seed)) % 900) : offset, name);
        conversions++;
    endtask

    // a run that hangs fails
    initial begin
        #(20e6);
        check(1'b0, "time limit reached");
        $display("adc_sar_tb: %0d checks, %0d failures", checks, failures);
        $display("failures = %0d", failures);
        $fatal(1, "adc_sar_tb failed");
    end

    initial begin
        // reset, then wait out the settling after it
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;
        #(3.3 * PERIOD);
        rst_n = 1'b1;
        // reset leaves its synchroniser on the second rising edge
        @(posedge clk);
        @(posedge clk);
        range_change = $realtime;
        check(valid == 1'b0 && high_gain == 1'b0 && sample && track, "reset values");
        convert_counted(code_voltage(1000), "just after reset");
        check(valid == 1'b0, "valid high within the settling time after reset");
        #(SETTLE * PERIOD);

        // named codes and the ends of the scale
        begin
            static int named [16] = '{0, 1, 2, 511, 512, 1023, 1024, 2047, 2048, 2049, 3071, 3072, 3583, 3584, 4094, 4095};
            foreach (named[i]) convert_counted(code_voltage(named[i]), $sformatf("code %0d", named[i]));
        end
        convert_counted(0.2, "below vrefl");
        convert_counted(1.05, "above vrefh");
        check(valid == 1'b1, "valid low long after the settling time");

        // every bit alone and every bit cleared alone
        for (int k = 0; k < 12; k++) begin
            convert_counted(code_voltage(1 << k), $sformatf("code %0d", 1 << k));
            convert_counted(code_voltage(4095 - (1 << k)), $sformatf("code %0d", 4095 - (1 << k)));
        end

        // random inputs with range requests at random times
        for (int n = 0; n < 150; n++) begin
            voltage = VREFL - 0.01 + 0.77 * ($unsigned($random(seed)) % 100000) / 100000.0;
            if (n % 10 == 3) begin
                // request while a conversion runs: applied only after done
                fork
                    convert_counted(voltage, $sformatf("random %0d", n));
                    begin
                        #((4 + $unsigned($random(seed)) % 10) * PERIOD + 123.0);
                        high_gain_req = ~high_gain_req;
                    end
                join
                repeat (4) @(posedge clk);
                check(high_gain == high_gain_req, "high_gain does not follow the request after done");
            end else begin
                convert_counted(voltage, $sformatf("random %0d", n));
            end
            repeat ($unsigned($random(seed)) % 8) @(posedge clk);
        end

        // starts at every distance from a range change around the settling time
        for (int distance = SETTLE - 4; distance <= SETTLE + 2; distance++) begin
            request_range(~high_gain, 37.0);
            // the sampling edge is the third after the edge that start follows
            repeat (distance - 4) @(posedge clk);
            convert_counted(code_voltage(1500 + distance), $sformatf("%0d cycles after a range change", distance));
            check(valid == (distance >= SETTLE), $sformatf("valid %b at %0d cycles", valid, distance));
        end

        // the settling count is clocked only while it counts
        request_range(~high_gain, 250.0);
        settle_edges = 0;
        convert_edges = 0;
        repeat (SETTLE + 5) @(posedge clk);
        check(settle_edges == SETTLE - 1, $sformatf("%0d edges of the settling clock after a change", settle_edges));
        settle_edges = 0;
        repeat (100) @(posedge clk);
        check(settle_edges == 0 && convert_edges == 0, "a gated clock runs while idle and settled");

        // a start 1 us after a range change
        request_range(~high_gain, 411.0);
        #(PERIOD);
        start = 1'b1;
        #(PERIOD / 3);
        start = 1'b0;
        wait_done("start 1 us after a range change");
        check(valid == 1'b0, "valid high for a start 1 us after a range change");
        conversions++;
        #(SETTLE * PERIOD);

        // a request near the start is applied only after done
        for (int lead = -1; lead <= 2; lead++) begin
            fork
                begin
                    @(posedge clk);
                    #(300.0 + (lead + 1) * PERIOD);
                    high_gain_req = ~high_gain_req;
                end
                begin
                    @(posedge clk);
                    convert_counted(code_voltage(2900 + lead), $sformatf("request %0d cycles after the start", lead), 300.0);
                end
            join
            repeat (3) @(posedge clk);
            check(high_gain == high_gain_req, $sformatf("high_gain does not follow a request %0d cycles after the start", lead));
            #(SETTLE * PERIOD);
        end

        // a second start edge during a conversion is ignored
        fork
            convert_counted(code_voltage(3000), "start pulsed twice");
            begin
                #(6 * PERIOD);
                start = 1'b0;
                #(2 * PERIOD);
                start = 1'b1;
            end
        join
        repeat (20) @(posedge clk);
        check(done_pulses == 1, "a start edge during a conversion began another");

        // reset in the middle of a conversion, then convert again
        vin = code_voltage(2222);
        start = 1'b1;
        repeat (8) @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        check(sample && track && !done && !valid && code == 0 && !high_gain && seg == 0 && bits == 0,
              "outputs not at their reset values during reset");
        start = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        @(posedge clk);
        @(posedge clk);
        range_change = $realtime;
        high_gain_req = 1'b0;
        convert_counted(code_voltage(2222), "after a reset in a conversion");
        check(valid == 1'b0, "valid high just after a reset");

        $display("adc_sar_tb: %0d conversions", conversions);
        $display("adc_sar_tb: %0d checks, %0d failures", checks, failures);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "adc_sar_tb failed");
        $finish;
    end

endmodule
