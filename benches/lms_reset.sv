// ============================================================================
// lms_reset.sv  Reset of lms_update from unknown inputs
// ============================================================================

`timescale 1ns/1ps

module lms_reset;

    localparam time PERIOD      = 62500ns;
    localparam time CHECK_DELAY = 1us;
    localparam int  CLOCKS      = 4;

    logic        clk;
    logic        rst_n;
    logic        err_pos;
    logic        ddt_pos;
    logic [11:0] itd;
    logic        dac_neg;
    logic [6:0]  dac_mag;

    int checks;
    int unknown_outputs;

    lms_update dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .err_pos (err_pos),
        .ddt_pos (ddt_pos),
        .itd     (itd),
        .dac_neg (dac_neg),
        .dac_mag (dac_mag)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // Bits are tested one at a time, because Icarus 13 can return 1 from
    // $isunknown of a fully known concatenation.
    task automatic check(input string when);
        logic [19:0] outputs;
        int          unknown;

        outputs = {itd, dac_neg, dac_mag};
        unknown = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown++;

        checks++;
        unknown_outputs += unknown;
        $display("%-28s %t  itd %b  dac_neg %b  dac_mag %b  unknown %0d",
                 when, $time, itd, dac_neg, dac_mag, unknown);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // clk, rst_n, err_pos and ddt_pos stay X from time zero until driven.
    initial begin
        $timeformat(-6, 2, " us", 0);
        checks          = 0;
        unknown_outputs = 0;

        // reset asserted with every other input unknown
        #5us rst_n = 1'b0;
        #CHECK_DELAY;
        check("reset asserted");

        // clock edges in reset, decisions still unknown
        repeat (2) begin
            #(PERIOD / 2) clk = 1'b1;
            #CHECK_DELAY;
            check("edge in reset");
            #(PERIOD / 2 - CHECK_DELAY) clk = 1'b0;
        end

        // release away from the clock, decisions still unknown
        #(PERIOD / 4) rst_n = 1'b1;
        #CHECK_DELAY;
        check("reset released");

        // first clocks with known decisions, stepping up then down
        for (int clock = 0; clock < CLOCKS; clock++) begin
            err_pos = 1'b1;
            ddt_pos = (clock < CLOCKS / 2);
            #(PERIOD / 4) clk = 1'b1;
            #CHECK_DELAY;
            check($sformatf("clock %0d, after edge", clock + 1));
            #(PERIOD / 2 - 2 * CHECK_DELAY);
            check($sformatf("clock %0d, before falling edge", clock + 1));
            #CHECK_DELAY clk = 1'b0;
            #(PERIOD / 4);
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
