// ============================================================================
// lms_update_tb.sv  Self-checking testbench for lms_update
// ============================================================================

`timescale 1ns/1ps

module lms_update_tb;

    localparam time HALF_PERIOD = 5ns;

    logic        clk;
    logic        rst_n;
    logic        err_pos;
    logic        ddt_pos;
    logic [11:0] itd;
    logic        dac_neg;
    logic [6:0]  dac_mag;

    int passed;
    int failed;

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
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic reset();
        clk     = 1'b0;
        err_pos = 1'b0;
        ddt_pos = 1'b0;
        rst_n   = 1'b0;
        #(2 * HALF_PERIOD);
        rst_n   = 1'b1;
        #(2 * HALF_PERIOD);
    endtask

    // Inputs change on the falling half of the cycle, well away from the
    // rising edge that samples them.
    task automatic step(input int count, input logic up);
        repeat (count) begin
            err_pos = up ? ddt_pos : ~ddt_pos;
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
            ddt_pos = ~ddt_pos;
        end
        #1ns;
    endtask

    task automatic walk_to(input int value);
        reset();
        if (value >= 0)
            step(value, 1'b1);
        else
            step(-value, 1'b0);
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // Icarus 13 can return 1 from $isunknown of a fully known concatenation,
    // so X and Z are caught through the reduction XOR instead.
    function automatic logic unknown();
        return (^{itd, dac_neg, dac_mag}) === 1'bx;
    endfunction

    task automatic check(input string name, input int code, input int level);
        logic        neg;
        logic [6:0]  mag;
        logic [11:0] want;

        want = 12'(code);
        neg  = (level < 0);
        mag  = 7'(neg ? -level : level);

        if (unknown()) begin
            failed++;
            $display("FAIL %-24s itd=%b dac_neg=%b dac_mag=%b (unknown bits)",
                     name, itd, dac_neg, dac_mag);
        end
        else if (itd !== want || dac_neg !== neg || dac_mag !== mag) begin
            failed++;
            $display("FAIL %-24s itd=%0d dac_neg=%b dac_mag=%0d, want itd=%0d dac_neg=%b dac_mag=%0d",
                     name, $signed(itd), dac_neg, dac_mag, code, neg, mag);
        end
        else begin
            passed++;
            $display("pass %-24s itd=%0d dac_neg=%b dac_mag=%0d",
                     name, $signed(itd), dac_neg, dac_mag);
        end
    endtask

    function automatic int expected_level(input int code);
        int level;
        level = (code + 8) >>> 4;
        if (level > 127)
            level = 127;
        if (level < -127)
            level = -127;
        return level;
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        int sweep_errors;

        passed = 0;
        failed = 0;

        reset();
        check("reset", 0, 0);

        walk_to(7);
        check("code 7", 7, 0);
        walk_to(8);
        check("code 8", 8, 1);
        walk_to(-8);
        check("code -8", -8, 0);
        walk_to(-9);
        check("code -9", -9, -1);

        walk_to(2047);
        check("code 2047", 2047, 127);
        step(5, 1'b1);
        check("saturate at 2047", 2047, 127);
        step(1, 1'b0);
        check("leave 2047", 2046, 127);

        walk_to(-2048);
        check("code -2048", -2048, -127);
        step(5, 1'b0);
        check("saturate at -2048", -2048, -127);
        step(1, 1'b1);
        check("leave -2048", -2047, -127);

        // Asynchronous clear with the clock held low
        #3ns rst_n = 1'b0;
        #1ns;
        check("asynchronous reset", 0, 0);
        rst_n = 1'b1;
        #(2 * HALF_PERIOD);

        // Every code on the way up from -2048 to 2047
        sweep_errors = 0;
        walk_to(-2048);
        for (int code = -2048; code <= 2047; code++) begin
            if (unknown()
                || $signed(itd) != code
                || dac_neg !== (expected_level(code) < 0)
                || dac_mag !== 7'(expected_level(code) < 0 ? -expected_level(code)
                                                          : expected_level(code)))
                sweep_errors++;
            if (code < 2047)
                step(1, 1'b1);
        end
        if (sweep_errors == 0) begin
            passed++;
            $display("pass %-24s 4096 codes", "sweep -2048 to 2047");
        end
        else begin
            failed++;
            $display("FAIL %-24s %0d of 4096 codes wrong", "sweep -2048 to 2047", sweep_errors);
        end

        $display("lms_update: %0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $finish_and_return(1);
        $finish(0);
    end

endmodule
