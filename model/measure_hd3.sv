// Third harmonic of the real-number model at one code and one input amplitude, at 10 MHz.
`timescale 1ps/1fs
`default_nettype none

module measure_hd3;
    localparam real PI = 3.14159265358979;
    localparam real STEP = 10.0;                     // ps, the model's step
    localparam real FIN = 10.0e6;                    // Hz, as in the transistor bench
    localparam real START_NS = 600.0;                // the coupling's tail has settled, as in the transistor bench
    localparam real STOP_NS = 1000.0;                // four whole periods

    string      params;
    int         code_arg;
    real        vamp;                                // V, differential peak to peak
    real        vin, vout, gm_scale;
    logic [4:0] code;

    lpf_model #(.STEP(STEP)) model (.vin(vin), .code(code), .gm_scale(gm_scale), .vout(vout));

    // The tone starts at zero, as the transistor bench's sources do.
    initial vin = 0.0;
    always #(STEP) vin = 0.5 * vamp * $sin(2.0 * PI * FIN * $realtime * 1.0e-12);

    // FOURIER PRODUCTS
    // The output against the first and third harmonics' sine and cosine, summed over whole periods.
    real s1, c1, s3, c3, phase, a1, a3;
    int  steps, index;
    initial begin
        if (!$value$plusargs("code=%d", code_arg) || code_arg < 0 || code_arg > 31)
            $fatal(1, "measure_hd3: +code=0..31 is required");
        if (!$value$plusargs("vamp=%f", vamp) || vamp <= 0.0)
            $fatal(1, "measure_hd3: +vamp= (differential peak to peak, V, above zero) is required");
        code = code_arg[4:0];
        gm_scale = 1.0;
        s1 = 0.0; c1 = 0.0; s3 = 0.0; c3 = 0.0;
        #(START_NS * 1000.0);
        steps = $rtoi((STOP_NS - START_NS) * 1000.0 / STEP + 0.5);
        for (index = 0; index < steps; index++) begin
            #(STEP);
            phase = 2.0 * PI * FIN * $realtime * 1.0e-12;
            s1 += vout * $sin(phase);
            c1 += vout * $cos(phase);
            s3 += vout * $sin(3.0 * phase);
            c3 += vout * $cos(3.0 * phase);
        end
        a1 = 2.0 * $sqrt(s1 * s1 + c1 * c1) / steps;
        a3 = 2.0 * $sqrt(s3 * s3 + c3 * c3) / steps;
        if (!(a1 > 0.0))
            $fatal(1, "measure_hd3: no fundamental at the output");
        $display("fundamental_v = %.6e", a1);
        $display("hd3_dbc = %.4f", 20.0 * $log10(a3 / a1));
        $finish;
    end
endmodule

`default_nettype wire
