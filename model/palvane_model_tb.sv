// ============================================================================
// palvane_model_tb.sv  Runs the channel model on a tone or noise
// ============================================================================

`timescale 1ns/1ps

module palvane_model_tb;

    import channel_parameters::*;
    import acoustic_source::*;

    logic        clk = 1'b1;
    logic        rst_n = 1'b1;
    logic        fed = 1'b0;
    logic        fed_neg = 1'b0;
    logic [6:0]  fed_mag = '0;
    logic [11:0] itd;
    logic        err_pos;
    logic        ddt_pos;
    logic        lclk;
    real         e;
    real         d;

    palvane_model dut (.*);

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------

    string path;
    int    clocks     = 192;
    real   fs_khz     = 16.0;
    real   tau_us     = 1.480;
    real   amp_v      = 0.1;
    real   tone_hz    = 1.0e3;
    real   phase      = 16.875;
    real   noise_rms  = 0.0;
    real   band_low   = 100.0;
    real   band_high  = 1500.0;
    real   snr_db     = 35.0;
    int    seed       = 1;
    int    levels [$];
    real   period_ns;

    task automatic read_levels(input string file_path);
        int handle;
        int level;
        handle = $fopen(file_path, "r");
        if (handle == 0) begin
            $display("ERROR: cannot open the level file %s", file_path);
            $finish(1);
        end
        while ($fscanf(handle, "%d\n", level) == 1)
            levels.push_back(level);
        if (!$feof(handle)) begin
            $display("ERROR: unreadable line in %s", file_path);
            $finish(1);
        end
        $fclose(handle);
    endtask

    initial begin
        if ($value$plusargs("parameters=%s", path))
            read_file(path);
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("fs_khz=%f", fs_khz));
        void'($value$plusargs("tau_us=%f", tau_us));
        void'($value$plusargs("amp_v=%f", amp_v));
        void'($value$plusargs("tone_hz=%f", tone_hz));
        void'($value$plusargs("phase_deg=%f", phase));
        void'($value$plusargs("noise_rms=%f", noise_rms));
        void'($value$plusargs("band_low=%f", band_low));
        void'($value$plusargs("band_high=%f", band_high));
        void'($value$plusargs("snr_db=%f", snr_db));
        void'($value$plusargs("seed=%d", seed));
        if ($value$plusargs("levels=%s", path)) begin
            read_levels(path);
            fed = 1'b1;
            if (levels.size() < clocks) begin
                $display("ERROR: %0d levels for %0d clocks", levels.size(), clocks);
                $finish(1);
            end
        end

        period_ns = 1.0e6 / fs_khz;
        if (noise_rms > 0.0)
            set_noise(noise_rms, band_low, band_high, snr_db, fs_khz * 500.0, tau_us * 1e-6, seed);
        else
            set_tone(amp_v, tone_hz, phase, tau_us * 1e-6);
    end

    // ------------------------------------------------------------------------
    // Clock, reset and fed levels
    // ------------------------------------------------------------------------

    // clk is high (phi1) from t = 0 and rises at every multiple of the period
    initial begin
        #1;
        forever begin
            #(period_ns / 2.0) clk = 1'b0;
            #(period_ns / 2.0) clk = 1'b1;
        end
    end

    // Icarus starts the always blocks after the t = 0 values, so the reset
    // must arrive as an edge
    initial begin
        #1 rst_n = 1'b0;
        #(period_ns / 4.0) rst_n = 1'b1;
    end

    // the level of clock n is in place before its phi2
    int clock = 0;

    task automatic apply_level(input int index);
        int level;
        level   = levels[index];
        fed_neg = level < 0;
        fed_mag = 7'(level < 0 ? -level : level);
    endtask

    initial begin
        #1;
        if (fed)
            apply_level(0);
    end

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------

    // e and D as the comparators saw them, before the next level arrives
    real e_decided;
    real d_decided;

    always @(posedge dut.strobe) begin
        #5;
        e_decided = e;
        d_decided = d;
    end

    always @(posedge lclk) begin
        if ($realtime > period_ns / 2.0) begin
            clock++;
            #1;
            $display("clock %4d  err_pos %0d  ddt_pos %0d  code %5d  e_mv %10.5f  d_mv %10.5f",
                     clock, err_pos, ddt_pos, $signed(itd), e_decided * 1e3, d_decided * 1e3);
            if (fed && clock < clocks)
                apply_level(clock);
            if (clock == clocks)
                $finish;
        end
    end

endmodule
