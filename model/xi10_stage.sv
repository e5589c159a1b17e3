// ============================================================================
// xi10_stage.sv  Gradient stage with the DAC at its summing nodes
// ============================================================================

`timescale 1ns/1ps

module xi10_stage (
    input  logic phi1e,
    input  logic strobe,
    input  real  injection,
    output real  e
);

    import acoustic_source::mic;
    import channel_parameters::*;

    real xp_held;
    real xm_held;
    real outp;
    real outn;

    // Each side holds its own microphone on C1 from phi1 and sees the other
    // one in phi2, so outp - outn = (C1/C2) (x+ - x-) at both sample times.
    always @(negedge phi1e) begin
        xp_held = mic(+1, $realtime * 1e-9);
        xm_held = mic(-1, $realtime * 1e-9);
    end

    always @(posedge strobe) begin
        outp = xi10_gain / 2.0 * (xp_held - mic(-1, $realtime * 1e-9));
        outn = xi10_gain / 2.0 * (xm_held - mic(+1, $realtime * 1e-9));
    end

    assign e = outp - outn + xi10_offset - injection;

endmodule
