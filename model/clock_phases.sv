// ============================================================================
// clock_phases.sv  Phase timing of the channel model
// ============================================================================

`timescale 1ns/1ps

module clock_phases (
    input  logic clk,
    output logic phi1e,
    output logic strobe,
    output logic lclk
);

    // Edges of the bench phases, which the parameter runs use. phi1e ends
    // the sampling of C1 2 ns after the clk fall, the strobe rises 2 ns
    // after the clk rise, and the logic clock follows phi1.
    initial begin
        phi1e  = 1'b1;
        strobe = 1'b0;
        lclk   = 1'b1;
    end

    always @(negedge clk) begin
        phi1e <= #2   1'b0;
        lclk  <= #200 1'b0;
    end

    always @(posedge clk) begin
        strobe <= #2   1'b1;
        strobe <= #200 1'b0;
        phi1e  <= #200 1'b1;
        lclk   <= #225 1'b1;
    end

endmodule
