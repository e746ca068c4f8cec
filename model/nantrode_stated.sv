// Figures of the model stated from circuit simulations
package nantrode_stated;
    // input-referred, 0.1 Hz to 1 kHz, from the noise bench at typical
    // (.noise, every block extracted)
    localparam real NOISE_A_RMS = 0.2389e-9;
endpackage
