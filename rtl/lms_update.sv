// ============================================================================
// lms_update.sv  Sign-sign LMS delay counter and DAC code
// ============================================================================

`timescale 1ns/1ps

module lms_update (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        err_pos,
    input  logic        ddt_pos,
    output logic [11:0] itd,
    output logic        dac_neg,
    output logic [6:0]  dac_mag
);

    localparam logic signed [11:0] ITD_MAX   = 12'sh7ff;
    localparam logic signed [11:0] ITD_MIN   = 12'sh800;
    localparam logic signed [8:0]  LEVEL_MAX = 9'sd127;
    localparam logic signed [8:0]  LEVEL_MIN = -9'sd127;

    // ------------------------------------------------------------------------
    // Saturating counter
    // ------------------------------------------------------------------------

    logic signed [11:0] count;
    logic               step_up;

    assign step_up = (err_pos == ddt_pos);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (step_up) begin
            if (count != ITD_MAX)
                count <= count + 12'sd1;
        end
        else begin
            if (count != ITD_MIN)
                count <= count - 12'sd1;
        end
    end

    assign itd = count;

    // ------------------------------------------------------------------------
    // DAC level
    // ------------------------------------------------------------------------

    // Round to nearest before dropping four bits, so the converged code sits
    // on the true delay instead of reading up to one step high.
    logic signed [12:0] rounded;
    logic signed [8:0]  level;
    logic signed [8:0]  clamped;

    always_comb begin
        rounded = 13'(count) + 13'sd8;
        level   = 9'(rounded >>> 4);

        if (level > LEVEL_MAX)
            clamped = LEVEL_MAX;
        else if (level < LEVEL_MIN)
            clamped = LEVEL_MIN;
        else
            clamped = level;

        dac_neg = (clamped < 0);
        dac_mag = dac_neg ? 7'(-clamped) : 7'(clamped);
    end

endmodule
