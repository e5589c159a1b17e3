// ============================================================================
// channel_parameters.sv  Block parameters of the channel model
// ============================================================================

`timescale 1ns/1ps

package channel_parameters;

    // ------------------------------------------------------------------------
    // Values
    // ------------------------------------------------------------------------

    // Defaults are the design values. Every run reads the values measured at
    // its corner from a file of "name value" lines, in volts and seconds.
    real xi10_gain     = 10.0;     // 2 C1/C2
    real xi10_offset   = 0.0;
    real ddt_gain      = 6.6;      // C1d/C2d
    real ddt_offset    = 0.0;
    real dac_step_pos  = 0.011;    // cu/C2, e per level per volt of D
    real dac_step_neg  = 0.011;
    real dac_droop_pos = 0.0;      // loss of step per level
    real dac_droop_neg = 0.0;
    real error_trip    = 0.0;
    real ddt_trip      = 0.0;

    // ------------------------------------------------------------------------
    // Reading
    // ------------------------------------------------------------------------

    // Icarus reads %s into a vector, not into a string
    task automatic read_file(input string path);
        int                handle;
        int                count;
        logic [8*40-1:0]   word;
        string             name;
        real               value;

        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("ERROR: cannot open the parameter file %s", path);
            $finish(1);
        end
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %f\n", word, value);
            if (count != 2) begin
                $display("ERROR: unreadable line in %s", path);
                $finish(1);
            end
            name = string'(word);
            if      (name == "xi10_gain")    xi10_gain    = value;
            else if (name == "xi10_offset")  xi10_offset  = value;
            else if (name == "ddt_gain")     ddt_gain     = value;
            else if (name == "ddt_offset")   ddt_offset   = value;
            else if (name == "dac_step_pos") dac_step_pos = value;
            else if (name == "dac_step_neg") dac_step_neg = value;
            else if (name == "dac_droop_pos") dac_droop_pos = value;
            else if (name == "dac_droop_neg") dac_droop_neg = value;
            else if (name == "error_trip")   error_trip   = value;
            else if (name == "ddt_trip")     ddt_trip     = value;
            else begin
                $display("ERROR: unknown parameter %s in %s", name, path);
                $finish(1);
            end
        end
        $fclose(handle);
    endtask

endpackage
