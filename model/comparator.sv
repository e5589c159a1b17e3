// ============================================================================
// comparator.sv  Latched comparator with its trip point
// ============================================================================

`timescale 1ns/1ps

module comparator (
    input  logic strobe,
    input  real  in,
    input  real  trip,
    output logic decision
);

    // decided and latched 5 ns after the strobe, as for 10 uV at tt
    initial decision = 1'b0;

    always @(posedge strobe) begin
        #5;
        decision = in > trip;
    end

endmodule
