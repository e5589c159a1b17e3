// ============================================================================
// acoustic_source.sv  Microphone signals for the channel model
// ============================================================================

`timescale 1ns/1ps

package acoustic_source;

    // x+(t) = s(t + tau/2) + n+(t) and x-(t) = s(t - tau/2) + n-(t) around
    // mid-supply. s is a tone or band-limited noise; n+ and n- are the
    // microphones' own noise, independent of each other.
    localparam int COMPONENTS = 256;
    localparam real TWO_PI    = 6.283185307179586;

    real tau          = 0.0;
    bit  noise_source = 0;

    // tone
    real amplitude = 0.1;
    real frequency = 1.0e3;
    real phase_deg = 16.875;

    // noise: sums of sines of random phase on a uniform frequency grid
    real signal_step   = 0.0;
    real signal_low    = 0.0;
    real signal_size   = 0.0;
    real signal_phase  [COMPONENTS];
    real sensor_step   = 0.0;
    real sensor_size   = 0.0;
    real sensor_phase  [2][COMPONENTS];

    // ------------------------------------------------------------------------
    // Set-up
    // ------------------------------------------------------------------------

    task automatic set_tone(input real amp, input real freq, input real phase, input real delay);
        noise_source = 0;
        amplitude    = amp;
        frequency    = freq;
        phase_deg    = phase;
        tau          = delay;
    endtask

    int state = 1;

    function automatic real uniform();
        return ($random(state) & 32'h7fffffff) / 2147483648.0;
    endfunction

    // Signal of rms signal_rms spread evenly over low to high, and sensor
    // noise snr_db below it spread evenly up to half the sample rate, where
    // the switched-capacitor stages fold it.
    task automatic set_noise(input real signal_rms, input real low, input real high,
                             input real snr_db, input real nyquist, input real delay,
                             input int seed);
        state        = seed;
        noise_source = 1;
        tau          = delay;
        signal_low   = low;
        signal_step  = (high - low) / (COMPONENTS - 1);
        signal_size  = signal_rms * $sqrt(2.0 / COMPONENTS);
        sensor_step  = nyquist / COMPONENTS;
        sensor_size  = signal_rms * 10.0 ** (-snr_db / 20.0) * $sqrt(2.0 / COMPONENTS);
        for (int k = 0; k < COMPONENTS; k++)
            signal_phase[k] = TWO_PI * uniform();
        for (int side = 0; side < 2; side++)
            for (int k = 0; k < COMPONENTS; k++)
                sensor_phase[side][k] = TWO_PI * uniform();
    endtask

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    function automatic real source(input real t);
        real sum;
        if (!noise_source)
            return amplitude * $sin(TWO_PI * frequency * t + phase_deg * TWO_PI / 360.0);
        sum = 0.0;
        for (int k = 0; k < COMPONENTS; k++)
            sum += $sin(TWO_PI * (signal_low + k * signal_step) * t + signal_phase[k]);
        return signal_size * sum;
    endfunction

    function automatic real sensor(input int side, input real t);
        real sum;
        if (!noise_source)
            return 0.0;
        sum = 0.0;
        for (int k = 1; k <= COMPONENTS; k++)
            sum += $sin(TWO_PI * k * sensor_step * t + sensor_phase[side][k - 1]);
        return sensor_size * sum;
    endfunction

    // side +1 is MICP, -1 is MICN; t in seconds
    function automatic real mic(input int side, input real t);
        return source(t + side * tau / 2.0) + sensor(side > 0 ? 0 : 1, t);
    endfunction

endpackage
