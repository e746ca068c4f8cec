// SAR controller of nantrode_adc. Each synchronised rising edge of start
// begins a conversion: sample falls, track falls a cycle later, and the twelve
// bits are tested MSB first, one a cycle, with the comparator fired in the low
// half of each cycle. Fourteen cycles after the synchronised edge the code is
// latched with its range and valid flag, done pulses for one cycle and the
// array returns to track. A range request reaches high_gain only between
// conversions, and a conversion sampled within SETTLE_CYCLES of a range
// change or of reset is marked not valid. Only the synchronisers run on the
// free clock, while the conversion and the settling count have gated clocks.
//
// The three MSBs drive the segments as a thermometer: a trial value n of
// code[11:9] puts segments 0 to n-1 on vrefh, so a major transition swaps
// one segment for the binary bits, not four. seg and bit are 0 whenever
// track is high.

`timescale 1ns / 1ps

module adc_sar #(
    // clk cycles from a range change to a settled input, at least 2
    // the settling bench finds vin within 0.2 LSB of its settled value
    // after 6144 cycles at every corner, both ways
    parameter int SETTLE_CYCLES = 6144
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        high_gain_req,
    input  logic        comp,
    output logic        sample,
    output logic        track,
    output logic        compare,
    output logic [6:0]  seg,
    // bit is a keyword of SystemVerilog, so the port is an escaped name
    output logic [8:0]  \bit ,
    output logic [11:0] code,
    output logic        range,
    output logic        valid,
    output logic        done,
    output logic        high_gain
);

    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES);
    localparam logic [SETTLE_WIDTH-1:0] SETTLE_LAST = SETTLE_WIDTH'(SETTLE_CYCLES - 1);

    // reset: asserted at once, released on clk
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // synchronisers on the free clock
    logic [1:0] start_sync;
    logic start_last;
    logic [1:0] request_sync;
    logic start_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
            request_sync <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
            request_sync <= {request_sync[0], high_gain_req};
        end
    end

    assign start_rise = start_sync[1] & ~start_last;

    // conversion clock, running from the synchronised start to the end of done
    logic busy;
    logic convert_clk;

    sg13g2_lgcp_1 convert_gate (
        .GCLK(convert_clk),
        .CLK (clk),
        .GATE(busy | start_rise)
    );

    // range clock, running while a change waits or the input settles
    logic settling;
    logic range_change;
    logic settle_clk;
    logic [SETTLE_WIDTH-1:0] settle_count;

    assign range_change = (request_sync[1] != high_gain) & ~busy & ~start_rise;

    sg13g2_lgcp_1 settle_gate (
        .GCLK(settle_clk),
        .CLK (clk),
        .GATE(settling | range_change)
    );

    // Reset counts as a range change, because the range before reset is not
    // known. settling falls at the edge SETTLE_CYCLES - 1 after the change, so
    // a sampling edge SETTLE_CYCLES or more after it reads it low.
    always_ff @(posedge settle_clk or negedge reset_n) begin
        if (!reset_n) begin
            high_gain <= 1'b0;
            settling <= 1'b1;
            settle_count <= SETTLE_WIDTH'(1);
        end else if (range_change) begin
            high_gain <= request_sync[1];
            settling <= 1'b1;
            settle_count <= SETTLE_WIDTH'(1);
        end else if (settle_count == SETTLE_LAST) begin
            settling <= 1'b0;
        end else begin
            settle_count <= settle_count + 1'b1;
        end
    end

    // conversion
    logic testing;
    logic [11:0] trial;
    logic [11:0] pointer;
    logic [11:0] decided;
    logic taken_range;
    logic taken_settled;

    assign decided = comp ? trial & ~pointer : trial;

    always_ff @(posedge convert_clk or negedge reset_n) begin
        if (!reset_n) begin
            busy <= 1'b0;
            sample <= 1'b1;
            track <= 1'b1;
            testing <= 1'b0;
            done <= 1'b0;
            trial <= '0;
            pointer <= '0;
            taken_range <= 1'b0;
            taken_settled <= 1'b0;
            code <= '0;
            range <= 1'b0;
            valid <= 1'b0;
        end else if (!busy) begin
            // sampling instant
            if (start_rise) begin
                busy <= 1'b1;
                sample <= 1'b0;
                taken_range <= high_gain;
                taken_settled <= ~settling;
            end
        end else if (done) begin
            done <= 1'b0;
            sample <= 1'b1;
            busy <= 1'b0;
        end else if (track) begin
            track <= 1'b0;
            testing <= 1'b1;
            pointer <= 12'h800;
            trial <= 12'h800;
        end else if (pointer[0]) begin
            code <= decided;
            range <= taken_range;
            valid <= taken_settled;
            done <= 1'b1;
            track <= 1'b1;
            testing <= 1'b0;
            pointer <= '0;
            trial <= '0;
        end else begin
            pointer <= pointer >> 1;
            trial <= decided | (pointer >> 1);
        end
    end

    // Plates change on the rising edge and settle in the high half; the
    // comparator fires on the falling edge and has the low half to decide.
    // testing changes only while clk is high, so the gate cannot glitch.
    assign compare = testing & ~clk;

    always_comb
        for (int k = 0; k < 7; k++) seg[k] = trial[11:9] > 3'(k);
    assign \bit = trial[8:0];

endmodule
