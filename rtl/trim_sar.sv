// Successive-approximation trim controller with a four-phase measurement handshake.
`timescale 1ns/1ps
`default_nettype none

module trim_sar #(
    parameter int TIMEOUT = 4000   // clocks, 80 us at a 50 MHz clock, many times a measurement
) (
    input  wire logic       clk,
    input  wire logic       rst_n,          // asserted asynchronously, released on a clock edge inside
    input  wire logic       start,          // a rising edge starts a search
    input  wire logic       meas_valid,     // asynchronous to clk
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
    // the final code must compare below and code + 1 above. A check answer that would end the search in
    // fail is asked once more, because a tester next to the boundary can answer either way, and the search
    // fails only when the second answer agrees with the first. A garbled answer, no answer within TIMEOUT
    // clocks, or a range end sets fail, and every fail leaves the search's result on the code pins.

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
    logic [4:0]    result;         // the last code that compared below in the search, 0 when none did
    logic          again;          // the check at this step is asked once more
    logic [CW-1:0] waited;         // clocks spent waiting for the tester
    logic [1:0]    reset_sync;
    logic [1:0]    valid_sync;     // meas_valid through two flip-flops
    logic [1:0]    start_sync;
    logic          start_seen;     // start_sync[1] of the clock before, for the rising edge

    // RESET
    // rst_n clears the two flip-flops at once and is released through them, so that every other
    // flip-flop leaves reset on a clock edge and never sees rst_n rise close to one.
    wire reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    // ANSWER
    // The tester answers in its own time, so meas_valid is synchronised. Above and below are read only
    // once the synchronised valid is high, by which time they have been stable for a clock or more.
    wire valid = valid_sync[1];
    wire start_rise = start_sync[1] & ~start_seen;
    // One-hot answer. A pair that is not one-hot is garbled, and so is an unknown in simulation, because
    // the answer is taken only where the test is true.
    wire one_hot = meas_above ^ meas_below;
    wire timed_out = (waited == CW'(TIMEOUT));
    // A check answer that ends the search in fail when it comes a second time
    wire check_failed = (step == CHECK_LOW) ? meas_above : (step == CHECK_HIGH) ? meas_below : 1'b0;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            valid_sync <= 2'b00;
            start_sync <= 2'b00;
            start_seen <= 1'b0;
        end else begin
            valid_sync <= {valid_sync[0], meas_valid};
            start_sync <= {start_sync[0], start};
            start_seen <= start_sync[1];
        end
    end

    // SEARCH
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            step         <= SEARCH;
            bit_mask     <= 5'b10000;
            result       <= 5'b00000;
            again        <= 1'b0;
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
                        again        <= 1'b0;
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
                            if (step == SEARCH) begin
                                state <= RELEASE;
                                // Keep the bit when the cutoff lies below 250 MHz.
                                if (meas_below) result <= result | bit_mask;
                            end else if ((step == CHECK_LOW && result == 5'd31) || (check_failed && again)) begin
                                // Code 31 has no code + 1, so it fails whatever the answer.
                                state <= FINISH;           // out of range, or the check failed twice
                                code  <= result;
                                busy  <= 1'b0;
                                fail  <= 1'b1;
                            end else begin
                                state <= RELEASE;
                                again <= check_failed;
                            end
                        end else begin
                            state <= FINISH;               // garbled
                            code  <= result;
                            busy  <= 1'b0;
                            fail  <= 1'b1;
                        end
                    end else if (timed_out) begin
                        state        <= FINISH;            // missing
                        code         <= result;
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
                                if (!again) begin
                                    step <= CHECK_HIGH;
                                    code <= result + 5'd1;
                                end
                                state        <= ASK;
                                meas_request <= 1'b1;
                            end
                            default: begin                 // CHECK_HIGH
                                if (again) begin
                                    state        <= ASK;
                                    meas_request <= 1'b1;
                                end else begin
                                    code  <= result;
                                    state <= FINISH;
                                    busy  <= 1'b0;
                                    done  <= 1'b1;
                                end
                            end
                        endcase
                    end else if (timed_out) begin
                        state <= FINISH;                   // meas_valid never falls
                        code  <= result;
                        busy  <= 1'b0;
                        fail  <= 1'b1;
                    end else begin
                        waited <= waited + 1'b1;
                    end
                end

                default: begin
                    state <= FINISH;
                    code  <= result;
                    busy  <= 1'b0;
                    fail  <= 1'b1;
                end
            endcase
        end
    end
endmodule

`default_nettype wire
