// ============================================================================
// dac.sv  Binary DAC charge into the gradient stage
// ============================================================================

`timescale 1ns/1ps

module dac (
    input  logic       dac_neg,
    input  logic [6:0] dac_mag,
    input  real        d,
    output real        injection
);

    import channel_parameters::*;

    // The level's units switch from VREF to D in phi2. The step differs
    // between the two arrays, and shrinks with the level in 16 kHz mode,
    // where the reference has not recovered from the switching by the
    // strobe.
    real level;
    real step;

    assign level     = dac_neg ? -real'(dac_mag) : real'(dac_mag);
    assign step      = dac_neg ? dac_step_neg * (1.0 - dac_droop_neg * dac_mag)
                               : dac_step_pos * (1.0 - dac_droop_pos * dac_mag);
    assign injection = level * step * d;

endmodule
