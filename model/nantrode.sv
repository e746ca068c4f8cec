// Real-number model of the Nantrode potentiostat, from sensor current to out.
// The mirror copies the sensor current with a gain and an offset, and A2 turns
// the copy into a voltage above vref_tia through its transimpedance, plus its
// own offset. high_gain picks the transimpedance and offset of the narrow range
// (400 kOhm) in place of the wide one (100 kOhm). A1 holds the working
// electrode with an error that is a straight line in the current. With
// NOISE_ON set, each rising clock edge after reset draws a new Gaussian input
// current from a seeded generator, so the noise is white up to half the clock
// rate.
module nantrode #(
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
    parameter int unsigned NOISE_SEED = 1
) (
    input  logic clk,
    input  logic reset,
    input  logic high_gain,
    input  real  sensor_a,
    input  real  vref_tia_v,
    output real  copy_a,
    output real  out_v,
    output real  potential_error_v
);

    localparam real TWO_PI = 6.283185307179586;

    // xorshift64 generator, never zero, because the seed fills its low half
    // under a fixed nonzero high half
    function automatic logic [63:0] next_state(input logic [63:0] state);
        logic [63:0] x;
        x = state;
        x = x ^ (x << 13);
        x = x ^ (x >> 7);
        x = x ^ (x << 17);
        return x;
    endfunction

    // uniform on (0, 1], from the top 53 bits of a state
    function automatic real uniform(input logic [52:0] bits);
        return (real'(bits) + 1.0) / 9007199254740992.0;
    endfunction

    logic [63:0] state;
    real noise_a;
    real transimpedance_ohm;
    real a2_offset_v;

    // Box-Muller, two draws a sample
    always_ff @(posedge clk) begin
        if (reset) begin
            state <= {32'h9e3779b9, NOISE_SEED};
            noise_a <= 0.0;
        end else if (NOISE_ON != 0) begin
            logic [63:0] first;
            logic [63:0] second;
            first = next_state(state);
            second = next_state(first);
            state <= second;
            noise_a <= NOISE_A_RMS * $sqrt(-2.0 * $ln(uniform(first[63:11])))
                * $cos(TWO_PI * uniform(second[63:11]));
        end
    end

    assign copy_a = COPY_GAIN * (sensor_a + noise_a) + COPY_OFFSET_A;
    assign transimpedance_ohm = high_gain ? TRANSIMPEDANCE_NARROW_OHM : TRANSIMPEDANCE_OHM;
    assign a2_offset_v = high_gain ? A2_OFFSET_NARROW_V : A2_OFFSET_V;
    assign out_v = vref_tia_v + a2_offset_v + transimpedance_ohm * copy_a;
    assign potential_error_v = POTENTIAL_OFFSET_V + POTENTIAL_SLOPE_OHM * sensor_a;

endmodule
