// adc_sar for ngspice's d_cosim with Icarus

`timescale 1ns / 1ps

// The first node of a d_cosim vector is the MSB of its port. Icarus's bridge
// carries at most 32 bits a port, so the 35 outputs take two ports, which
// d_cosim still joins into one output vector in the order written here.
module adc_sar_cosim #(
    parameter int SETTLE_CYCLES = 6144
) (
    input  logic [4:0]  inputs,
    output logic [18:0] controls,
    output logic [15:0] results
);

    logic clk, rst_n, start, high_gain_req, comp;
    logic sample, track, compare, range, valid, done, high_gain;
    logic [6:0] seg;
    logic [8:0] bits;
    logic [11:0] code;

    assign {clk, rst_n, start, high_gain_req, comp} = inputs;

    adc_sar #(.SETTLE_CYCLES(SETTLE_CYCLES)) sar (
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

    // sample and track leave inverted: before the first event every output
    // of d_cosim is 0, which the bridges then give as the array tracking
    // with the top plate reset, the state that the operating point needs
    assign controls = {~sample, ~track, compare, seg, bits};
    assign results = {code, range, valid, done, high_gain};

endmodule
