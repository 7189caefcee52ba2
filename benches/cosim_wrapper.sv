// trim_sar and its tester on the 50 MHz tester clock, packed into one input and one output vector for d_cosim.
`timescale 1ns/1ps
`default_nettype none

module cosim_wrapper (
    input  wire logic [2:0] from_spice,   // rst_n, start, compare_above
    output logic      [8:0] to_spice      // code[4:0], clear, window, done, fail
);
    logic       clk = 1'b0;
    logic       meas_request;
    logic       meas_valid;
    logic       meas_above;
    logic       meas_below;
    logic [4:0] code;
    logic       clear;
    logic       window;
    logic       busy;
    logic       done;
    logic       fail;

    wire rst_n         = from_spice[2];
    wire start         = from_spice[1];
    wire compare_above = from_spice[0];

    // d_cosim gives the first pin of each list the most significant bit.
    assign to_spice = {code, clear, window, done, fail};

    always #10 clk = ~clk;

    trim_sar controller (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .meas_valid   (meas_valid),
        .meas_above   (meas_above),
        .meas_below   (meas_below),
        .meas_request (meas_request),
        .code         (code),
        .busy         (busy),
        .done         (done),
        .fail         (fail)
    );

    // The window opens 180, 240 and 300 ns after steps of one, two and four codes. At ff_hot a step down
    // still reads 0.04 dB high 180 ns after one code, 0.06 dB 200 ns after two and 0.08 dB 240 ns after
    // four, and the codes next to the boundary lie only 0.06 dB from it.
    cosim_tester #(
        .SETTLE_SAME (1),
        .SETTLE_ONE  (8),
        .SETTLE_TWO  (11),
        .SETTLE_FOUR (14),
        .WINDOW      (5)
    ) tester (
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
endmodule

`default_nettype wire
