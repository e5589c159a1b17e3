// ============================================================================
// lms_reference.sv  Reference equations of the LMS counter and DAC
// ============================================================================

`timescale 1ns/1ps

package lms_reference;

    localparam int ITD_TOP     = 2047;
    localparam int ITD_BOTTOM  = -2048;
    localparam int LEVEL_LIMIT = 127;

    // ------------------------------------------------------------------------
    // Counter
    // ------------------------------------------------------------------------

    function automatic int next_itd(input int itd, input bit err_pos, input bit ddt_pos);
        int target;

        target = (err_pos == ddt_pos) ? itd + 1 : itd - 1;
        if (target > ITD_TOP)
            return ITD_TOP;
        if (target < ITD_BOTTOM)
            return ITD_BOTTOM;
        return target;
    endfunction

    // ------------------------------------------------------------------------
    // DAC level
    // ------------------------------------------------------------------------

    // SystemVerilog division truncates toward zero, so negative quotients
    // with a remainder are moved down by one.
    function automatic int floor_divide(input int numerator, input int denominator);
        int quotient;

        quotient = numerator / denominator;
        if ((numerator % denominator != 0) && ((numerator < 0) != (denominator < 0)))
            quotient = quotient - 1;
        return quotient;
    endfunction

    // Nearest level of itd / 16, halves rounded up
    function automatic int dac_level(input int itd);
        int level;

        level = floor_divide(itd + 8, 16);
        if (level > LEVEL_LIMIT)
            return LEVEL_LIMIT;
        if (level < -LEVEL_LIMIT)
            return -LEVEL_LIMIT;
        return level;
    endfunction

    function automatic bit dac_neg(input int itd);
        return dac_level(itd) < 0;
    endfunction

    function automatic int dac_mag(input int itd);
        int level;

        level = dac_level(itd);
        return (level < 0) ? -level : level;
    endfunction

endpackage
