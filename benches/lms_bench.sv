// ============================================================================
// lms_bench.sv  Self-checking bench of lms_update
// ============================================================================

`timescale 1ns/1ps

module lms_bench;

    localparam time PERIOD         = 62500ns;
    localparam time INPUT_DELAY    = 40us;
    localparam time CHECK_DELAY    = 1us;
    localparam int  SEED           = 7321;
    localparam int  RANDOM_CLOCKS  = 24000;
    localparam int  SEGMENT_CLOCKS = 3000;
    localparam int  RESET_ODDS     = 1500;
    localparam int  PRINT_LIMIT    = 20;
    localparam int  SPOTS          = 15;

    logic        clk;
    logic        rst_n;
    logic        err_pos;
    logic        ddt_pos;
    logic [11:0] itd;
    logic        dac_neg;
    logic [6:0]  dac_mag;

    int     expected;
    int     checks;
    int     failures;
    integer seed;

    int pair_steps [4];
    int spot_hits  [SPOTS];
    int top_holds;
    int top_leaves;
    int bottom_holds;
    int bottom_leaves;
    int resets_mid_count;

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
    // Clock
    // ------------------------------------------------------------------------

    // Rising edges fall on whole multiples of PERIOD, so the phase within a
    // clock is $time % PERIOD.
    initial begin
        clk = 1'b0;
        #PERIOD;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // ------------------------------------------------------------------------
    // Reference and coverage
    // ------------------------------------------------------------------------

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (expected != 0)
                resets_mid_count++;
            expected = 0;
        end
        else begin
            if (expected == lms_reference::ITD_TOP) begin
                if (err_pos == ddt_pos)
                    top_holds++;
                else
                    top_leaves++;
            end
            else if (expected == lms_reference::ITD_BOTTOM) begin
                if (err_pos == ddt_pos)
                    bottom_leaves++;
                else
                    bottom_holds++;
            end
            else
                pair_steps[{err_pos, ddt_pos}]++;

            expected = lms_reference::next_itd(expected, err_pos, ddt_pos);
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // DAC codes worked by hand: rounding ties, the clamp and both ends
    task automatic spot(input int index, output int code, output bit neg, output int mag);
        case (index)
            0:       begin code =     0; neg = 1'b0; mag =   0; end
            1:       begin code =     7; neg = 1'b0; mag =   0; end
            2:       begin code =     8; neg = 1'b0; mag =   1; end
            3:       begin code =    -8; neg = 1'b0; mag =   0; end
            4:       begin code =    -9; neg = 1'b1; mag =   1; end
            5:       begin code =    23; neg = 1'b0; mag =   1; end
            6:       begin code =    24; neg = 1'b0; mag =   2; end
            7:       begin code =   -24; neg = 1'b1; mag =   1; end
            8:       begin code =   -25; neg = 1'b1; mag =   2; end
            9:       begin code =  2039; neg = 1'b0; mag = 127; end
            10:      begin code =  2040; neg = 1'b0; mag = 127; end
            11:      begin code =  2047; neg = 1'b0; mag = 127; end
            12:      begin code = -2040; neg = 1'b1; mag = 127; end
            13:      begin code = -2041; neg = 1'b1; mag = 127; end
            default: begin code = -2048; neg = 1'b1; mag = 127; end
        endcase
    endtask

    task automatic compare(input string when, input string name,
                           input logic [11:0] got, input logic [11:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= PRINT_LIMIT)
                $display("FAIL %-16s %-8s at %t: got %0d, want %0d (reference itd %0d)",
                         when, name, $time, $signed(got), $signed(want), expected);
        end
    endtask

    task automatic check(input string when);
        int code;
        bit neg;
        int mag;

        compare(when, "itd",     itd,            12'(expected));
        compare(when, "dac_neg", 12'(dac_neg),   12'(lms_reference::dac_neg(expected)));
        compare(when, "dac_mag", 12'(dac_mag),   12'(lms_reference::dac_mag(expected)));

        for (int index = 0; index < SPOTS; index++) begin
            spot(index, code, neg, mag);
            if (code == expected) begin
                spot_hits[index]++;
                compare("spot", "dac_neg", 12'(dac_neg), 12'(neg));
                compare("spot", "dac_mag", 12'(dac_mag), 12'(mag));
            end
        end
    endtask

    // Outputs must settle after the edge and hold until the next one.
    always @(posedge clk) begin
        #CHECK_DELAY;
        check("after edge");
        #(PERIOD - 2 * CHECK_DELAY);
        check("before edge");
    end

    task automatic require(input string what, input int hits);
        checks++;
        if (hits == 0) begin
            failures++;
            $display("FAIL coverage    %s never reached", what);
        end
        else
            $display("covered %-32s %0d", what, hits);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic wait_phase(input time phase);
        time now;

        now = $time % PERIOD;
        if (now < phase)
            #(phase - now);
        else
            #(PERIOD - now + phase);
    endtask

    // Decisions change at INPUT_DELAY, in the low half of clk and clear of
    // both edges. The next rising edge takes them, and the task returns at
    // the following input instant.
    task automatic clock_in(input bit err, input bit ddt);
        err_pos = err;
        ddt_pos = ddt;
        #PERIOD;
    endtask

    task automatic walk(input int clocks, input bit up);
        for (int count = 0; count < clocks; count++) begin
            if (up)
                clock_in(count[0], count[0]);
            else
                clock_in(count[0], !count[0]);
        end
    endtask

    // Phases are never zero, so reset edges stay off the rising clock edge.
    task automatic reset(input time assert_phase, input int edges, input time release_phase);
        wait_phase(assert_phase);
        rst_n = 1'b0;
        #CHECK_DELAY;
        check("reset asserted");

        repeat (edges)
            @(posedge clk);
        wait_phase(release_phase);
        rst_n = 1'b1;
        #CHECK_DELAY;
        check("reset released");

        wait_phase(INPUT_DELAY);
    endtask

    task automatic random_reset();
        time assert_phase;
        time release_phase;
        int  edges;

        assert_phase = 1us * $dist_uniform(seed, 2, 58);
        edges        = $dist_uniform(seed, 0, 2);
        if (edges == 0)
            release_phase = 1us * $dist_uniform(seed, assert_phase / 1us + 2, 60);
        else
            release_phase = 1us * $dist_uniform(seed, 2, 60);
        reset(assert_phase, edges, release_phase);
    endtask

    task automatic random_walk();
        int up_percent;
        bit up;
        bit ddt;

        for (int segment = 0; segment < RANDOM_CLOCKS / SEGMENT_CLOCKS; segment++) begin
            case ($dist_uniform(seed, 0, 4))
                0:       up_percent = 5;
                1:       up_percent = 25;
                2:       up_percent = 50;
                3:       up_percent = 75;
                default: up_percent = 95;
            endcase
            repeat (SEGMENT_CLOCKS) begin
                if ($dist_uniform(seed, 0, RESET_ODDS - 1) == 0)
                    random_reset();
                up  = $dist_uniform(seed, 0, 99) < up_percent;
                ddt = $dist_uniform(seed, 0, 1);
                clock_in(up ? ddt : !ddt, ddt);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Closed loop in the channel model
    // ------------------------------------------------------------------------

    // A second lms_update runs in the channel model's loop on the
    // specification's tone, with the model's design values. Each update
    // must follow the decisions that the model's comparators latched.
    logic        model_clk;
    logic        model_rst_n;
    logic [11:0] model_itd;
    logic        model_err_pos;
    logic        model_ddt_pos;
    logic        model_lclk;
    real         model_e;
    real         model_d;
    int          model_expected;
    int          model_clocks;
    int          model_moves;

    import acoustic_source::set_tone;

    palvane_model channel (
        .clk     (model_clk),
        .rst_n   (model_rst_n),
        .fed     (1'b0),
        .fed_neg (1'b0),
        .fed_mag (7'd0),
        .itd     (model_itd),
        .err_pos (model_err_pos),
        .ddt_pos (model_ddt_pos),
        .lclk    (model_lclk),
        .e       (model_e),
        .d       (model_d)
    );

    initial begin
        set_tone(0.1, 1.0e3, 16.875, 1.48e-6);
        model_expected = 0;
        model_clocks   = 0;
        model_moves    = 0;
        model_clk      = 1'b1;
        model_rst_n    = 1'b1;
        #1 model_rst_n = 1'b0;
        #(PERIOD / 4) model_rst_n = 1'b1;
    end

    always #(PERIOD / 2) model_clk = !model_clk;

    always @(posedge model_lclk) begin
        if ($time > PERIOD / 2) begin
            #CHECK_DELAY;
            model_expected = lms_reference::next_itd(model_expected, model_err_pos, model_ddt_pos);
            compare("model loop", "itd",     model_itd,                  12'(model_expected));
            compare("model loop", "dac_neg", 12'(channel.logic_neg),     12'(lms_reference::dac_neg(model_expected)));
            compare("model loop", "dac_mag", 12'(channel.logic_mag),     12'(lms_reference::dac_mag(model_expected)));
            model_clocks++;
            if (model_err_pos != model_ddt_pos)
                model_moves++;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-6, 2, " us", 0);
        expected = 0;
        checks   = 0;
        failures = 0;
        seed     = SEED;
        rst_n    = 1'b1;
        err_pos  = 1'b0;
        ddt_pos  = 1'b0;

        // start-up reset held over two edges
        reset(5us, 2, 50us);

        // each sign pair from zero
        clock_in(1'b1, 1'b1);
        clock_in(1'b1, 1'b0);
        clock_in(1'b0, 1'b0);
        clock_in(1'b0, 1'b1);
        clock_in(1'b1, 1'b1);
        clock_in(1'b0, 1'b0);
        clock_in(1'b1, 1'b0);
        clock_in(1'b0, 1'b1);

        // top end: hold, step off, return
        walk(2047 + 8, 1'b1);
        walk(1, 1'b0);
        walk(3, 1'b1);
        walk(1, 1'b0);

        // bottom end: hold, step off, return
        walk(4095 + 8, 1'b0);
        walk(1, 1'b1);
        walk(3, 1'b0);
        walk(1, 1'b1);

        // asynchronous resets in mid-count, clock high and clock low
        walk(2350, 1'b1);
        reset(10us, 0, 25us);
        walk(100, 1'b1);
        reset(50us, 1, 20us);
        walk(150, 1'b0);
        reset(45us, 0, 55us);

        random_walk();
        wait_phase(PERIOD - CHECK_DELAY / 2);

        require("step up, err_pos 0 ddt_pos 0",   pair_steps[0]);
        require("step down, err_pos 0 ddt_pos 1", pair_steps[1]);
        require("step down, err_pos 1 ddt_pos 0", pair_steps[2]);
        require("step up, err_pos 1 ddt_pos 1",   pair_steps[3]);
        require("hold at +2047",                  top_holds);
        require("step down off +2047",            top_leaves);
        require("hold at -2048",                  bottom_holds);
        require("step up off -2048",              bottom_leaves);
        require("reset in mid-count",             resets_mid_count);
        require("clock of the model's loop",      model_clocks);
        require("step down in the model's loop",  model_moves);
        for (int index = 0; index < SPOTS; index++) begin
            int code;
            bit neg;
            int mag;

            spot(index, code, neg, mag);
            require($sformatf("DAC at itd %0d", code), spot_hits[index]);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
