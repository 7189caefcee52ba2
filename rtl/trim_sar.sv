// Successive-approximation trim controller with a four-phase measurement handshake.
`timescale 1ns/1ps
`default_nettype none

module trim_sar #(
    parameter int TIMEOUT = 4000   // clocks, 80 us at the 50 MHz tester clock, many times a measurement
) (
    input  wire logic       clk,
    input  wire logic       rst_n,          // asynchronous, active low
    input  wire logic       start,          // a rising edge starts a search
    input  wire logic       meas_valid,
    input  wire logic       meas_above,
    input  wire logic       meas_below,
    output logic            meas_request,
    output logic [4:0]      code,
    output logic            busy,
    output logic            done,
    output logic            fail
);
    localparam int CW = $clog2(TIMEOUT + 1);

    // An answer "above" means the cutoff lies above 250 MHz and clears the bit under test. After five bits
    // the final code must compare below and code + 1 above; anything else, a garbled answer or no answer
    // within TIMEOUT clocks sets fail and holds the code.

    typedef enum logic [2:0] {
        IDLE,       // waiting for start
        ASK,        // meas_request high, waiting for meas_valid
        RELEASE,    // meas_request low, waiting for meas_valid to fall
        FINISH      // done or fail is set, code held
    } state_t;

    // What the present comparison is for.
    typedef enum logic [1:0] {
        BEGIN,      // waiting for meas_valid low before the first request
        SEARCH,     // bit under test in 'bit_mask'
        CHECK_LOW,  // the final code must compare below
        CHECK_HIGH  // code + 1 must compare above
    } step_t;

    state_t        state;
    step_t         step;
    logic [4:0]    bit_mask;       // one-hot, the bit under test
    logic [4:0]    result;         // the code that the search has reached
    logic [CW-1:0] waited;         // clocks spent waiting for the tester
    logic [1:0]    valid_sync;     // meas_valid through two flip-flops
    logic [1:0]    start_sync;
    logic          start_seen;     // start_sync[1] of the clock before, for the rising edge

    // meas_valid comes from the tester's clock domain. Above and below are read only once the synchronised
    // valid is high, so they have been stable for two clocks.
    wire valid = valid_sync[1];
    wire start_rise = start_sync[1] & ~start_seen;
    // One-hot answer. A pair that is not one-hot is garbled, and so is an unknown in simulation, because
    // the answer is taken only where the test is true.
    wire one_hot = meas_above ^ meas_below;
    wire timed_out = (waited == CW'(TIMEOUT));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_sync <= 2'b00;
            start_sync <= 2'b00;
            start_seen <= 1'b0;
        end else begin
            valid_sync <= {valid_sync[0], meas_valid};
            start_sync <= {start_sync[0], start};
            start_seen <= start_sync[1];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            step         <= SEARCH;
            bit_mask     <= 5'b10000;
            result       <= 5'b00000;
            code         <= 5'b10000;
            waited       <= '0;
            meas_request <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISH: begin
                    // A tester still holding meas_valid from an earlier search must drop it first, so
                    // that its old answer is never taken for the new code.
                    if (start_rise) begin
                        state        <= RELEASE;
                        step         <= BEGIN;
                        bit_mask     <= 5'b10000;
                        result       <= 5'b00000;
                        code         <= 5'b10000;
                        waited       <= '0;
                        meas_request <= 1'b0;
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        fail         <= 1'b0;
                    end
                end

                ASK: begin
                    if (valid) begin
                        meas_request <= 1'b0;
                        waited       <= '0;
                        if (one_hot) begin
                            state <= RELEASE;
                            case (step)
                                SEARCH: begin
                                    // Keep the bit when the cutoff lies below 250 MHz.
                                    if (meas_below) result <= result | bit_mask;
                                end
                                CHECK_LOW: begin
                                    if (meas_above || result == 5'd31) begin
                                        state <= FINISH;   // code 0 above, a failed check, or no code + 1
                                        busy  <= 1'b0;
                                        fail  <= 1'b1;
                                    end
                                end
                                CHECK_HIGH: begin
                                    if (meas_below) begin
                                        state <= FINISH;   // the step is not monotonic, or the answer is wrong
                                        busy  <= 1'b0;
                                        fail  <= 1'b1;
                                    end
                                end
                                default: ;
                            endcase
                        end else begin
                            state <= FINISH;               // garbled
                            busy  <= 1'b0;
                            fail  <= 1'b1;
                        end
                    end else if (timed_out) begin
                        state        <= FINISH;            // missing
                        meas_request <= 1'b0;
                        busy         <= 1'b0;
                        fail         <= 1'b1;
                    end else begin
                        waited <= waited + 1'b1;
                    end
                end

                RELEASE: begin
                    // The next code is set, and requested, only after meas_valid has fallen.
                    if (!valid) begin
                        waited <= '0;
                        case (step)
                            BEGIN: begin
                                step         <= SEARCH;
                                state        <= ASK;
                                meas_request <= 1'b1;
                            end
                            SEARCH: begin
                                if (bit_mask == 5'b00001) begin
                                    step <= CHECK_LOW;
                                    code <= result;
                                end else begin
                                    bit_mask <= bit_mask >> 1;
                                    code     <= result | (bit_mask >> 1);
                                end
                                state        <= ASK;
                                meas_request <= 1'b1;
                            end
                            CHECK_LOW: begin
                                step         <= CHECK_HIGH;
                                code         <= result + 5'd1;
                                state        <= ASK;
                                meas_request <= 1'b1;
                            end
                            default: begin                 // CHECK_HIGH passed
                                code  <= result;
                                state <= FINISH;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                            end
                        endcase
                    end else if (timed_out) begin
                        state <= FINISH;                   // meas_valid never falls
                        busy  <= 1'b0;
                        fail  <= 1'b1;
                    end else begin
                        waited <= waited + 1'b1;
                    end
                end

                default: begin
                    state <= FINISH;
                    busy  <= 1'b0;
                    fail  <= 1'b1;
                end
            endcase
        end
    end
endmodule

`default_nettype wire
