// Reset test of adc_sar: no output may be unknown once rst_n is asserted

`timescale 1ns / 1ps

module adc_sar_reset_tb;

    logic clk, rst_n, start, high_gain_req, comp;
    logic sample, track, compare, range, valid, done, high_gain;
    logic [6:0] seg;
    logic [8:0] bits;
    logic [11:0] code;

    adc_sar #(.SETTLE_CYCLES(8)) dut (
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

    int samples = 0;
    int unknown = 0;
    logic asserted = 1'b0;
    logic running = 1'b0;

    // every 50 ns from the assertion of reset on
    always #50 begin
        if (asserted) begin
            samples++;
            // Icarus mishandles !$isunknown(), so reduce to one bit instead
            if ((^{sample, track, compare, seg, bits, code, range, valid, done, high_gain}) === 1'bx) begin
                unknown++;
                if (unknown <= 10)
                    $display("unknown output at %0t: sample %b track %b compare %b seg %b bit %b code %b range %b valid %b done %b high_gain %b",
                             $time, sample, track, compare, seg, bits, code, range, valid, done, high_gain);
            end
        end
    end

    always #500 if (running) clk = ~clk;

    // the run must have converted twice, to show that it left reset
    int conversions = 0;
    always @(posedge done) conversions++;

    // a comparator that answers with a known level
    int seed = 7;
    always @(posedge compare) comp <= $random(seed);

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // every input unknown, then reset asserted with the others still unknown
        {clk, rst_n, start, high_gain_req, comp} = 'x;
        #120;
        rst_n = 1'b0;
        #5;
        asserted = 1'b1;
        #3000;

        // known inputs and a running clock, still in reset
        clk = 1'b0;
        start = 1'b0;
        high_gain_req = 1'b0;
        comp = 1'b0;
        running = 1'b1;
        #5000;

        // release, convert, change the range and convert again
        rst_n = 1'b1;
        #5300;
        start = 1'b1;
        #20000;
        start = 1'b0;
        high_gain_req = 1'b1;
        #15000;
        start = 1'b1;
        #20000;
        start = 1'b0;
        #5000;

        $display("adc_sar_reset_tb: %0d samples, %0d unknown, %0d conversions", samples, unknown, conversions);
        $display("unknown_outputs = %0d", unknown);
        if (unknown > 0 || samples < 1000 || conversions != 2) $fatal(1, "adc_sar_reset_tb failed");
        $finish;
    end

endmodule
