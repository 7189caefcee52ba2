`timescale 1ns/1ps
`default_nettype none

module tester_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic meas_request = 1'b0;
    logic compare_above = 1'b0;
    logic [4:0] code = 5'd16;
    logic clear;
    logic window;
    logic meas_valid;
    logic meas_above;
    logic meas_below;

    always #10 clk = ~clk;

    cosim_tester dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .meas_request  (meas_request),
        .code          (code),
        .compare_above (compare_above),
        .clear         (clear),
        .window        (window),
        .meas_valid    (meas_valid),
        .meas_above    (meas_above),
        .meas_below    (meas_below)
    );

    // EDGE LOG
    always @(meas_request) $display("edge %0t meas_request %b", $realtime, meas_request);
    always @(window)       $display("edge %0t window %b", $realtime, window);
    always @(clear)        $display("edge %0t clear %b", $realtime, clear);
    always @(meas_valid)   $display("edge %0t meas_valid %b", $realtime, meas_valid);
    always @(meas_above)   $display("edge %0t meas_above %b", $realtime, meas_above);
    always @(meas_below)   $display("edge %0t meas_below %b", $realtime, meas_below);

    // ONE REQUEST
    // The code changes with the request, and the request is held for hold_clocks after meas_valid rises,
    // as a slow controller would.
    task automatic request(input logic [4:0] next_code, input logic compare, input int hold_clocks);
        @(posedge clk) #1 meas_request = 1'b1;
        code = next_code;
        compare_above = compare;
        $display("request code %0d compare %b", next_code, compare);
        wait (meas_valid === 1'b1);
        repeat (hold_clocks) @(posedge clk);
        #1 meas_request = 1'b0;
        wait (meas_valid === 1'b0);
        repeat (12) @(posedge clk);
        $display("request done");
    endtask

    initial begin
        $timeformat(-9, 1, "", 1);
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (10) @(posedge clk);
        request(5'd16, 1'b1, 2);
        request(5'd8, 1'b0, 9);
        request(5'd12, 1'bx, 2);
        request(5'd10, 1'b1, 0);
        request(5'd11, 1'b0, 1);
        $display("finished");
        $finish(0);
    end

    initial begin
        #20000 $display("timed out");
        $finish(0);
    end
endmodule

`default_nettype wire
