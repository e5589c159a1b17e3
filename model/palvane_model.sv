// ============================================================================
// palvane_model.sv  Real-number model of the Palvane channel
// ============================================================================

`timescale 1ns/1ps

module palvane_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fed,
    input  logic        fed_neg,
    input  logic [6:0]  fed_mag,
    output logic [11:0] itd,
    output logic        err_pos,
    output logic        ddt_pos,
    output logic        lclk,
    output real         e,
    output real         d
);

    import channel_parameters::*;

    logic       phi1e;
    logic       strobe;
    logic       dac_neg;
    logic [6:0] dac_mag;
    logic       logic_neg;
    logic [6:0] logic_mag;
    real        injection;

    clock_phases phases (
        .clk    (clk),
        .phi1e  (phi1e),
        .strobe (strobe),
        .lclk   (lclk)
    );

    // ------------------------------------------------------------------------
    // Signal path
    // ------------------------------------------------------------------------

    xi00_derivative derivative (
        .phi1e  (phi1e),
        .strobe (strobe),
        .d      (d)
    );

    dac converter (
        .dac_neg   (dac_neg),
        .dac_mag   (dac_mag),
        .d         (d),
        .injection (injection)
    );

    xi10_stage gradient (
        .phi1e     (phi1e),
        .strobe    (strobe),
        .injection (injection),
        .e         (e)
    );

    comparator error_comparator (
        .strobe   (strobe),
        .in       (e),
        .trip     (channel_parameters::error_trip),
        .decision (err_pos)
    );

    comparator ddt_comparator (
        .strobe   (strobe),
        .in       (d),
        .trip     (channel_parameters::ddt_trip),
        .decision (ddt_pos)
    );

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------

    lms_update update (
        .clk     (lclk),
        .rst_n   (rst_n),
        .err_pos (err_pos),
        .ddt_pos (ddt_pos),
        .itd     (itd),
        .dac_neg (logic_neg),
        .dac_mag (logic_mag)
    );

    // With fed high the DAC takes a level from outside, such as the one that
    // the transistors' own code set in the same clock.
    assign dac_neg = fed ? fed_neg : logic_neg;
    assign dac_mag = fed ? fed_mag : logic_mag;

endmodule
