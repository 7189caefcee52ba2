// Power-up trim of the real-number model by the trim controller, for the model bench.
`timescale 1ns/1ps
`default_nettype none

module model_trim;
    localparam real STEP = 10.0;                     // ps, the model's step
    localparam int  LIMIT = 2000;                    // clocks, far beyond the seven comparisons

    logic       clk, rst_n, start;
    real        vin, vout, gm_scale;
    logic [4:0] code, filter_code;
    logic       meas_request, meas_valid, meas_above, meas_below, busy, done, fail;

    lpf_model #(.STEP(STEP)) filter (.vin(vin), .code(filter_code), .gm_scale(gm_scale), .vout(vout));

    trim_tester #(.STEP(STEP)) tester (
        .clk(clk), .vin(vin), .vout(vout), .meas_request(meas_request), .code(code),
        .filter_code(filter_code), .meas_valid(meas_valid), .meas_above(meas_above), .meas_below(meas_below)
    );

    trim_sar controller (
        .clk(clk), .rst_n(rst_n), .start(start), .meas_valid(meas_valid), .meas_above(meas_above),
        .meas_below(meas_below), .meas_request(meas_request), .code(code), .busy(busy), .done(done),
        .fail(fail)
    );

    initial begin
        int clocks;
        if (!$value$plusargs("gm_scale=%f", gm_scale))
            gm_scale = 1.0;
        rst_n = 1'b0;
        start = 1'b0;
        tester.restart();
        tester.own_code_mode = 1'b0;

        // RESET AND START
        repeat (4) @(posedge clk);
        rst_n <= 1'b1;
        repeat (4) @(posedge clk);
        start <= 1'b1;
        repeat (4) @(posedge clk);
        start <= 1'b0;

        // SEARCH
        clocks = 0;
        while (!(done || fail) && clocks < LIMIT) begin
            @(posedge clk);
            clocks++;
        end
        if (!(done || fail))
            $fatal(1, "model_trim: the controller neither ends nor fails within %0d clocks", LIMIT);
        $display("requests = %0d", tester.requests);
        $display("trim_us = %.3f", $realtime / 1000.0);
        $display("code = %0d", code);
        $display("done = %0d", done);
        $display("fail = %0d", fail);
        $finish;
    end
endmodule

`default_nettype wire
