// Bench tester that answers trim_sar's requests from the correlators of the cosim deck.
`timescale 1ns/1ps
`default_nettype none

module cosim_tester #(
    parameter int SETTLE_SAME = 1,    // clocks from seeing the request to the window, code unchanged
    parameter int SETTLE_ONE  = 8,    // code steps of 1
    parameter int SETTLE_TWO  = 11,   // steps of 2 or 3
    parameter int SETTLE_FOUR = 14,   // steps of 4 or more
    parameter int WINDOW      = 5     // clocks, 100 ns at 50 MHz
) (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       meas_request,
    input  wire logic [4:0] code,
    input  wire logic       compare_above,   // from the correlators, steady once the window has closed
    output logic            clear,           // integrators held at zero
    output logic            window,          // integrators running
    output logic            meas_valid,
    output logic            meas_above,
    output logic            meas_below
);
    typedef enum logic [2:0] {
        IDLE,
        SETTLE_WAIT,
        MEASURE,
        DECIDE,
        ANSWER
    } state_t;

    localparam int COUNT_WIDTH = $clog2(SETTLE_SAME + SETTLE_ONE + SETTLE_TWO + SETTLE_FOUR + WINDOW + 1);

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [4:0]             last_code;   // the code of the clock before the request
    logic [4:0]             code_step;

    // The common-mode loops take a few hundred ns to bring gm to a new code, longer after a larger step of
    // the DAC, so the wait before the window grows with the distance from the code of the clock before.
    assign code_step = (code > last_code) ? code - last_code : last_code - code;

    function automatic logic [COUNT_WIDTH-1:0] settle_clocks(input logic [4:0] step);
        if (step >= 5'd4)      return COUNT_WIDTH'(SETTLE_FOUR);
        else if (step >= 5'd2) return COUNT_WIDTH'(SETTLE_TWO);
        else if (step == 5'd1) return COUNT_WIDTH'(SETTLE_ONE);
        else                   return COUNT_WIDTH'(SETTLE_SAME);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            last_code  <= '0;
            clear      <= 1'b1;
            window     <= 1'b0;
            meas_valid <= 1'b0;
            meas_above <= 1'b0;
            meas_below <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    last_code <= code;
                    if (meas_request) begin
                        state <= SETTLE_WAIT;
                        count <= settle_clocks(code_step) - 1'b1;
                    end
                end

                SETTLE_WAIT: begin
                    if (!meas_request) begin
                        state <= IDLE;
                    end else if (count == 0) begin
                        state  <= MEASURE;
                        count  <= COUNT_WIDTH'(WINDOW - 1);
                        clear  <= 1'b0;
                        window <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                MEASURE: begin
                    if (count == 0) begin
                        state  <= DECIDE;
                        window <= 1'b0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // One clock for the bridges and the comparison to follow the closed window. A comparison
                // that is neither 0 nor 1 is answered as both, which the controller takes as garbled.
                DECIDE: begin
                    state      <= ANSWER;
                    clear      <= 1'b1;
                    meas_valid <= 1'b1;
                    meas_above <= (compare_above !== 1'b0);
                    meas_below <= (compare_above !== 1'b1);
                end

                ANSWER: begin
                    if (!meas_request) begin
                        state      <= IDLE;
                        meas_valid <= 1'b0;
                        meas_above <= 1'b0;
                        meas_below <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end
endmodule

`default_nettype wire
