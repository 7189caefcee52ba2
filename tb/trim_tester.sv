// Bench tester that compares the filter's gain at 250 MHz with its gain at 10 MHz for the trim controller.
`timescale 1ns/1fs
`default_nettype none

module trim_tester #(
    parameter real STEP = 10.0                        // ps, the filter model's step
) (
    output logic            clk,
    output var real         vin,
    input  var real         vout,
    input  wire logic       meas_request,
    input  wire logic [4:0] code,                     // from the controller
    output logic [4:0]      filter_code,              // to the filter model
    output logic            meas_valid,
    output logic            meas_above,
    output logic            meas_below
);
    localparam real WINDOW = 100.0;                   // ns, one 10 MHz period and 25 of 250 MHz
    localparam int  HIGH_CYCLES = 25;
    localparam real DROP_DB = 3.0;

    localparam int NONE = 0, MISSING = 1, BOTH = 2, NEITHER = 3, UNKNOWN = 4, STUCK = 5;

    // SETTINGS
    real         clock_period = 20.0;                 // ns, 50 MHz
    real         settle = 100.0;                      // ns from the request to the window
    real         amplitude_low = 0.01;                // V, 10 MHz tone
    real         amplitude_high = 0.01;               // V, 250 MHz tone
    int          answer_delay;                        // clocks from the request to the earliest answer
    int          hold;                                // clocks that meas_valid stays high after meas_request falls
    int          jitter;                              // largest random clocks added to each delay and hold
    int          fault;
    int          fault_request;                       // first request that the fault hits, counted from 1
    bit [31:0]   flips;                               // bit n: request n is answered the wrong way
    bit          own_code_mode = 1'b1;                // the filter takes own_code, not the controller's code
    logic [4:0]  own_code = 5'b10000;
    int unsigned random_state = 32'd1;

    // RECORD
    int          requests;
    int          answers;

    assign filter_code = own_code_mode ? own_code : code;

    // CLOCK
    initial begin
        clk = 1'b0;
        forever begin
            #(clock_period / 2.0);
            clk = ~clk;
        end
    end

    // TONES AND CORRELATORS
    // Both tones are cosines so that their start leaves almost nothing in the output coupling's slow
    // (sub-MHz) mode, which would otherwise leak into the 10 MHz correlator for microseconds.
    real samples_per_window;
    int  samples;
    int  quarter;
    real wave [];                                     // one period of a sine, one entry per model step
    int  window_left;
    real in_sin_low, in_cos_low, in_sin_high, in_cos_high;
    real out_sin_low, out_cos_low, out_sin_high, out_cos_high;
    event window_done;

    initial begin
        int low, high, low_cos, high_cos;
        real sin_low, cos_low, sin_high, cos_high, sample_out;

        samples_per_window = WINDOW * 1000.0 / STEP;
        samples = $rtoi(samples_per_window + 0.5);
        if ($abs(samples - samples_per_window) > 1.0e-6 || samples % 4 != 0)
            $fatal(1, "trim_tester: a %0.3f ps step does not divide the %0.1f ns window in quarters", STEP, WINDOW);
        quarter = samples / 4;
        wave = new[samples];
        foreach (wave[index])
            wave[index] = $sin(2.0 * 3.14159265358979 * index / samples);

        low = 0;
        high = 0;
        low_cos = quarter;
        high_cos = quarter;
        window_left = 0;
        vin = amplitude_low + amplitude_high;

        // Sample half a step after the model, so that vin and vout never change at the sampling instant.
        #(STEP * 0.5e-3);
        forever begin
            vin = amplitude_low * wave[low_cos] + amplitude_high * wave[high_cos];

            if (window_left > 0) begin
                sin_low = wave[low];
                cos_low = wave[low_cos];
                sin_high = wave[high];
                cos_high = wave[high_cos];
                sample_out = vout;
                in_sin_low += vin * sin_low;
                in_cos_low += vin * cos_low;
                in_sin_high += vin * sin_high;
                in_cos_high += vin * cos_high;
                out_sin_low += sample_out * sin_low;
                out_cos_low += sample_out * cos_low;
                out_sin_high += sample_out * sin_high;
                out_cos_high += sample_out * cos_high;
                window_left--;
                if (window_left == 0)
                    -> window_done;
            end

            low = (low + 1 == samples) ? 0 : low + 1;
            low_cos = (low_cos + 1 == samples) ? 0 : low_cos + 1;
            high += HIGH_CYCLES;
            if (high >= samples) high -= samples;
            high_cos += HIGH_CYCLES;
            if (high_cos >= samples) high_cos -= samples;
            #(STEP * 1.0e-3);
        end
    end

    // MEASUREMENT
    task automatic measure(output bit above, output real ratio_db);
        real gain_low, gain_high;

        #(settle);
        in_sin_low = 0.0;
        in_cos_low = 0.0;
        in_sin_high = 0.0;
        in_cos_high = 0.0;
        out_sin_low = 0.0;
        out_cos_low = 0.0;
        out_sin_high = 0.0;
        out_cos_high = 0.0;
        window_left = samples;
        @(window_done);

        gain_low = $sqrt(out_sin_low ** 2 + out_cos_low ** 2) / $sqrt(in_sin_low ** 2 + in_cos_low ** 2);
        gain_high = $sqrt(out_sin_high ** 2 + out_cos_high ** 2) / $sqrt(in_sin_high ** 2 + in_cos_high ** 2);
        if (!(gain_low > 0.0 && gain_high > 0.0 && gain_low < 1.0e6 && gain_high < 1.0e6))
            $fatal(1, "trim_tester: gains of %g and %g at code %0d", gain_low, gain_high, filter_code);

        above = gain_high > gain_low * 10.0 ** (-DROP_DB / 20.0);
        ratio_db = 20.0 * $log10(gain_high / gain_low);
    endtask

    // The comparison at a code of the bench's choice, with the controller cut off from the filter.
    task automatic measure_code(input logic [4:0] value, output bit above, output real ratio_db);
        own_code = value;
        own_code_mode = 1'b1;
        measure(above, ratio_db);
    endtask

    // BEHAVIOUR
    task automatic restart();
        disable responder;
        window_left = 0;
        meas_valid <= 1'b0;
        meas_above <= 1'bx;
        meas_below <= 1'bx;
        answer_delay = 0;
        hold = 0;
        jitter = 0;
        fault = NONE;
        fault_request = 0;
        flips = '0;
        requests = 0;
        answers = 0;
    endtask

    task automatic set_jitter(input int largest, input int unsigned seed);
        if (seed == 0)
            $fatal(1, "trim_tester: the jitter seed must not be 0");
        jitter = largest;
        random_state = seed;
    endtask

    task automatic set_fault(input string kind, input int at_request);
        // Icarus 13 can't take a string as a case expression.
        if (kind == "missing")
            fault = MISSING;
        else if (kind == "both")
            fault = BOTH;
        else if (kind == "neither")
            fault = NEITHER;
        else if (kind == "unknown")
            fault = UNKNOWN;
        else if (kind == "stuck")
            fault = STUCK;
        else
            $fatal(1, "trim_tester: unknown fault %s", kind);
        fault_request = at_request;
    endtask

    // A tester next to the boundary that answers the other way at some requests
    task automatic set_flips(input bit [31:0] requests_flipped);
        flips = requests_flipped;
    endtask

    // xorshift32
    function automatic int draw(input int largest);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return (largest <= 0) ? 0 : int'(random_state % (largest + 1));
    endfunction

    initial begin
        meas_valid = 1'b0;
        meas_above = 1'bx;
        meas_below = 1'bx;
    end

    // HANDSHAKE
    // Above and below are driven unknown whenever meas_valid is low, so a controller that reads them
    // outside the handshake is caught.
    always begin : responder
        bit  above;
        real ratio_db;
        int  kind;

        do @(posedge clk); while (meas_request !== 1'b1);
        requests++;
        kind = (fault != NONE && requests >= fault_request) ? fault : NONE;

        if (kind == MISSING) begin
            do @(posedge clk); while (meas_request !== 1'b0);
        end else begin
            fork
                measure(above, ratio_db);
                repeat (answer_delay) @(posedge clk);
            join
            if (requests < 32 && flips[requests])
                above = !above;
            repeat (draw(jitter)) @(posedge clk);
            @(posedge clk);
            case (kind)
                BOTH:    begin meas_above <= 1'b1; meas_below <= 1'b1; end
                NEITHER: begin meas_above <= 1'b0; meas_below <= 1'b0; end
                UNKNOWN: begin meas_above <= 1'bx; meas_below <= 1'bx; end
                default: begin meas_above <= above; meas_below <= !above; end
            endcase
            meas_valid <= 1'b1;
            answers++;

            if (kind == STUCK)
                forever @(posedge clk);

            do @(posedge clk); while (meas_request !== 1'b0);
            repeat (hold + draw(jitter)) @(posedge clk);
            meas_valid <= 1'b0;
            meas_above <= 1'bx;
            meas_below <= 1'bx;
        end
    end
endmodule

`default_nettype wire
