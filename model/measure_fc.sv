// Cutoff of the real-number model at one code, 3 dB below its gain at 10 MHz.
`timescale 1ps/1fs
`default_nettype none

module measure_fc;
    localparam real PI = 3.14159265358979;
    localparam real STEP = 10.0;                     // ps, the model's step
    localparam real AMPLITUDE = 0.01;                // V, differential peak
    localparam real REFERENCE_HZ = 10.0e6;
    localparam real DROP_DB = 3.0;

    string      params;
    int         code_arg;
    real        vin, vout, gm_scale;
    logic [4:0] code;

    lpf_model #(.STEP(STEP)) model (.vin(vin), .code(code), .gm_scale(gm_scale), .vout(vout));

    // GAIN AT ONE FREQUENCY
    // The tone runs from zero, the model settles, and the input and output are correlated with the
    // tone's sine and cosine over whole periods, at the model's step.
    task automatic gain_db(input real frequency, input real settle_ns, output real gain);
        real phase, in_sin, in_cos, out_sin, out_cos, window_ns, t0;
        int  periods, steps, index;
        vin = 0.0;
        #(settle_ns * 1000.0);
        periods = $ceil(100.0e-9 * frequency);
        window_ns = periods / frequency * 1.0e9;
        steps = $rtoi(window_ns * 1000.0 / STEP + 0.5);
        in_sin = 0.0; in_cos = 0.0; out_sin = 0.0; out_cos = 0.0;
        for (index = 0; index < steps; index++) begin
            #(STEP);
            phase = 2.0 * PI * frequency * $realtime * 1.0e-12;
            in_sin += vin * $sin(phase);
            in_cos += vin * $cos(phase);
            out_sin += vout * $sin(phase);
            out_cos += vout * $cos(phase);
        end
        gain = 10.0 * $log10((out_sin * out_sin + out_cos * out_cos) / (in_sin * in_sin + in_cos * in_cos));
    endtask

    // TONE
    real tone_hz;
    initial tone_hz = 0.0;
    always #(STEP) vin = (tone_hz > 0.0) ? AMPLITUDE * $sin(2.0 * PI * tone_hz * $realtime * 1.0e-12) : 0.0;

    task automatic measure(input real frequency, input real settle_ns, output real gain);
        tone_hz = frequency;
        gain_db(frequency, settle_ns, gain);
    endtask

    // SEARCH
    // Regula falsi in log frequency between 100 MHz and 1 GHz, with the Illinois step so that both ends
    // move, to 0.01 % or to within 1e-4 dB of the target. The gain falls smoothly through the cutoff, so
    // about five measurements replace the fifteen of a bisection.
    real reference, target, low, high, above_low, above_high, middle, gain;
    int  moved, steps;
    initial begin
        if (!$value$plusargs("code=%d", code_arg) || code_arg < 0 || code_arg > 31)
            $fatal(1, "measure_fc: +code=0..31 is required");
        code = code_arg[4:0];
        if (!$value$plusargs("gm_scale=%f", gm_scale))
            gm_scale = 1.0;

        // The coupling's corner near 0.7 MHz leaves a tail of about 240 ns, so the reference waits 1.2 us.
        measure(REFERENCE_HZ, 1200.0, reference);
        target = reference - DROP_DB;
        low = 100.0e6;
        high = 1.0e9;
        measure(low, 200.0, gain);
        above_low = gain - target;
        if (above_low <= 0.0)
            $fatal(1, "measure_fc: the gain at 100 MHz is already 3 dB down");
        measure(high, 200.0, gain);
        above_high = gain - target;
        if (above_high > 0.0)
            $fatal(1, "measure_fc: the gain at 1 GHz is not 3 dB down");

        moved = 0;
        steps = 0;
        middle = $sqrt(low * high);
        while (high / low > 1.0001) begin
            middle = $exp($ln(low) + above_low / (above_low - above_high) * ($ln(high) - $ln(low)));
            measure(middle, 100.0, gain);
            steps++;
            if (steps > 40)
                $fatal(1, "measure_fc: no cutoff after %0d steps between %g and %g Hz", steps, low, high);
            if ($abs(gain - target) < 1.0e-4)
                break;
            if (gain > target) begin
                low = middle;
                above_low = gain - target;
                if (moved < 0) above_high = above_high / 2.0;
                moved = -1;
            end else begin
                high = middle;
                above_high = gain - target;
                if (moved > 0) above_low = above_low / 2.0;
                moved = 1;
            end
            middle = $sqrt(low * high);
        end
        $display("reference_db = %.6f", reference);
        $display("steps = %0d", steps);
        $display("fc_hz = %.6e", middle);
        $finish;
    end
endmodule

`default_nettype wire
