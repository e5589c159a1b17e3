// ============================================================================
// xi00_derivative.sv  Common-mode derivative over half a period
// ============================================================================

`timescale 1ns/1ps

module xi00_derivative (
    input  logic phi1e,
    input  logic strobe,
    output real  d
);

    import acoustic_source::mic;
    import channel_parameters::*;

    real common_held;

    function automatic real common_mode(input real t);
        return (mic(+1, t) + mic(-1, t)) / 2.0;
    endfunction

    always @(negedge phi1e)
        common_held = common_mode($realtime * 1e-9);

    // D = Gd (xcm[n] - xcm[n-1/2]), taken as ddum - dout
    always @(posedge strobe)
        d = ddt_gain * (common_mode($realtime * 1e-9) - common_held) + ddt_offset;

endmodule
