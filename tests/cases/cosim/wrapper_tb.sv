`timescale 1ns/1ps
`default_nettype none

module wrapper_tb;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       compare_above;
    logic [8:0] to_spice;
    int         threshold;
    logic       unknown = 1'b0;

    wire [4:0] code = to_spice[8:4];
    wire       done = to_spice[1];
    wire       fail = to_spice[0];

    // The stand-in filter's cutoff lies above 250 MHz from the threshold code up.
    assign compare_above = unknown ? 1'bx : (int'(code) >= threshold);

    cosim_wrapper dut (
        .from_spice ({rst_n, start, compare_above}),
        .to_spice   (to_spice)
    );

    task automatic trim(input int above_from, input logic garbled);
        threshold = above_from;
        unknown   = garbled;
        rst_n     = 1'b0;
        #50 rst_n = 1'b1;
        #100 start = 1'b1;
        #40 start = 1'b0;
        wait (done || fail);
        #100 $display("threshold %0d garbled %0d done %0d fail %0d code %0d internal %0d at %0t",
                      above_from, garbled, done, fail, code, dut.controller.code, $realtime);
    endtask

    initial begin
        $timeformat(-9, 1, "", 1);
        trim(10, 1'b0);
        trim(1, 1'b0);
        trim(31, 1'b0);
        trim(16, 1'b0);
        trim(0, 1'b0);
        trim(32, 1'b0);
        trim(10, 1'b1);
        $display("finished");
        $finish(0);
    end

    initial begin
        #100000 $display("timed out");
        $finish(0);
    end
endmodule

`default_nettype wire
