// Self-checking testbench of the trim controller on the real-number filter model.
`timescale 1ns/1ps
`default_nettype none

module trim_sar_tb #(
    parameter real STEP = 10.0                       // ps, model step
);
    localparam real SLOW_PERIOD = 20.0;              // ns, the tester's 50 MHz
    // Every case but normal runs the clock at 10 GHz. The model steps every 10 ps whatever the clock
    // does, so 4000 clocks at 50 MHz would cost about three minutes of CPU, and the handshake's clocks
    // would add 160 ns to every 200 ns measurement. The controller has no delays, so only the count of
    // clocks matters to it.
    localparam real FAST_PERIOD = 0.1;               // ns
    localparam int  WATCHDOG = 150_000;              // ns of simulated time for the whole run

    // SIGNALS
    logic       clk;
    logic       rst_n;
    logic       start;
    real        vin, vout;
    real        gm_scale;
    logic [4:0] code, filter_code;
    logic       meas_request, busy, done, fail;
    logic       tester_valid, tester_above, tester_below;
    logic       inputs_unknown;

    wire logic meas_valid = inputs_unknown ? 1'bx : tester_valid;
    wire logic meas_above = inputs_unknown ? 1'bx : tester_above;
    wire logic meas_below = inputs_unknown ? 1'bx : tester_below;

    lpf_model #(.STEP(STEP)) filter (
        .vin(vin), .code(filter_code), .gm_scale(gm_scale), .vout(vout)
    );

    trim_tester #(.STEP(STEP)) tester (
        .clk(clk), .vin(vin), .vout(vout), .meas_request(meas_request), .code(code),
        .filter_code(filter_code), .meas_valid(tester_valid), .meas_above(tester_above),
        .meas_below(tester_below)
    );

    trim_sar controller (
        .clk(clk), .rst_n(rst_n), .start(start), .meas_valid(meas_valid), .meas_above(meas_above),
        .meas_below(meas_below), .meas_request(meas_request), .code(code), .busy(busy), .done(done),
        .fail(fail)
    );

    // BOOKKEEPING
    string case_name = "start";
    int    failures;
    int    case_failures;
    int    reset_unknown_outputs;
    int    scaled_gm_code_error;
    bit    missing_flagged = 1'b1;
    bit    garbled_flagged = 1'b1;
    int    seed = 1;

    function automatic void check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("  %s: %s", case_name, message);
        end
    endfunction

    // FOUR-PHASE CHECKER
    // Samples meas_request and meas_valid at every clock, before the edge's own updates, and allows only
    // 00 -> 10 -> 11 -> 01 -> 00, or 10 -> 00 when the controller gives up on a missing answer.
    bit         checking;
    int         cycle;
    int         requests;
    int         withdrawn;
    int         request_cycle;
    int         answer_cycle;
    int         fail_cycle;
    logic [4:0] requested_code;
    logic [4:0] search_result;                       // the last code answered below in the five bits, else 0
    logic       previous_request, previous_valid, previous_fail;

    always @(posedge clk) begin
        cycle++;
        if (checking) begin
            if ($isunknown({meas_request, meas_valid}))
                check(1'b0, $sformatf("meas_request %b, meas_valid %b at cycle %0d", meas_request, meas_valid, cycle));
            else if ({previous_request, previous_valid} != {meas_request, meas_valid}) begin
                case ({previous_request, previous_valid, meas_request, meas_valid})
                    4'b00_10: begin
                        requests++;
                        request_cycle = cycle;
                        requested_code = code;
                    end
                    4'b10_11: begin
                        answer_cycle = cycle;
                        if (requests <= 5 && meas_below === 1'b1 && meas_above === 1'b0)
                            search_result = requested_code;
                    end
                    4'b11_01, 4'b01_00: ;
                    4'b10_00: withdrawn++;
                    4'b01_11: check(1'b0, $sformatf("request at cycle %0d while meas_valid is still high", cycle));
                    default:  check(1'b0, $sformatf("meas_request and meas_valid went from %b%b to %b%b at cycle %0d",
                                                     previous_request, previous_valid, meas_request, meas_valid, cycle));
                endcase
            end
            if (previous_request === 1'b1 && meas_request === 1'b1 && code !== requested_code)
                check(1'b0, $sformatf("code moved from %0d to %0d under a request", requested_code, code));
            if (previous_fail === 1'b0 && fail === 1'b1)
                fail_cycle = cycle;
        end
        previous_request = meas_request;
        previous_valid = meas_valid;
        previous_fail = fail;
    end

    // CASE STEPS
    task automatic open_case(input string name, input real scale, input real period);
        checking = 1'b0;
        case_name = name;
        case_failures = 0;
        gm_scale = scale;
        tester.clock_period = period;
        @(negedge clk);
        rst_n = 1'b0;
        start = 1'b0;
        tester.restart();
        tester.own_code_mode = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        requests = 0;
        withdrawn = 0;
        request_cycle = -1;
        answer_cycle = -1;
        search_result = 5'd0;
        fail_cycle = -1;
        previous_request = meas_request;
        previous_valid = meas_valid;
        previous_fail = fail;
        checking = 1'b1;
    endtask

    task automatic close_case();
        checking = 1'b0;
        if (case_failures == 0)
            $display("case %s: pass", case_name);
        else
            $display("case %s: FAIL (%0d)", case_name, case_failures);
    endtask

    // The answer is at most this many clocks away when no timeout is meant to run out.
    function automatic int answer_clocks();
        return $rtoi((tester.settle + tester.WINDOW) / tester.clock_period) + tester.answer_delay + tester.hold
               + 2 * tester.jitter + 40;
    endfunction

    task automatic pulse_start();
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
    endtask

    // Starts a search and waits for done or fail, at most limit clocks.
    task automatic run_search(input int limit);
        int waited;

        pulse_start();
        check(busy === 1'b1, "busy is not asserted after start");
        waited = 0;
        while (done !== 1'b1 && fail !== 1'b1 && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        check(waited < limit, $sformatf("neither done nor fail within %0d clocks", limit));
        repeat (8) @(negedge clk);
    endtask

    task automatic check_done(input int expected, input int expected_requests);
        check(done === 1'b1 && fail === 1'b0, $sformatf("done %b, fail %b, not done", done, fail));
        check(busy === 1'b0, "busy still asserted");
        check(expected >= 0 && code === 5'(expected), $sformatf("code %0d, expected %0d", code, expected));
        check(meas_request === 1'b0, "meas_request still high");
        check(requests == expected_requests, $sformatf("%0d requests, expected %0d", requests, expected_requests));
        check(withdrawn == 0, $sformatf("%0d requests withdrawn", withdrawn));
    endtask

    // Fail with the search's result on the pins and the request low.
    task automatic check_fail(input int expected_requests);
        check(fail === 1'b1 && done === 1'b0, $sformatf("done %b, fail %b, not fail", done, fail));
        check(busy === 1'b0, "busy still asserted");
        check(meas_request === 1'b0, "meas_request still high");
        check(code === search_result, $sformatf("code %0d, not the search's result %0d (last requested %0d)",
                                                code, search_result, requested_code));
        check(requests == expected_requests, $sformatf("%0d requests, expected %0d", requests, expected_requests));
    endtask

    // TABLE
    // Expected code: the highest code that compares below, so that code + 1 compares above. None when
    // code 31 compares below or no code does.
    bit  table_above [0:31];
    real table_ratio [0:31];

    task automatic measure_table(input real scale, output int expected);
        string answers;
        int    reversals;
        bit    above;
        real   ratio_db;

        checking = 1'b0;
        tester.restart();
        gm_scale = scale;
        expected = -1;
        reversals = 0;
        answers = "";
        // Icarus 13 crashes when an array element is the output of another module's task, so each
        // answer goes through the two locals.
        for (int value = 0; value < 32; value++) begin
            tester.measure_code(5'(value), above, ratio_db);
            table_above[value] = above;
            table_ratio[value] = ratio_db;
            answers = {answers, table_above[value] ? "a" : "b"};
            if (!table_above[value])
                expected = value;
            if (value > 0 && table_above[value - 1] && !table_above[value])
                reversals++;
        end
        if (expected == 31)
            expected = -1;
        if (expected >= 0)
            $display("table at gm x %0.2f: %s, expected code %0d (%0.2f dB, code + 1 %0.2f dB), %0d reversals",
                     scale, answers, expected, table_ratio[expected], table_ratio[expected + 1], reversals);
        else
            $display("table at gm x %0.2f: %s, no code in range, %0d reversals", scale, answers, reversals);
    endtask

    // CASES
    task automatic reset_case();
        logic [8:0] unknown;
        logic [8:0] outputs;

        checking = 1'b0;
        case_name = "reset";
        case_failures = 0;
        // The filter takes the tester's code here, because the model stops on an unknown code.
        tester.restart();
        tester.own_code_mode = 1'b1;
        tester.clock_period = SLOW_PERIOD;
        inputs_unknown = 1'b1;
        start = 1'bx;
        unknown = '0;

        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        repeat (3) begin
            @(negedge clk);
            outputs = {meas_request, code, busy, done, fail};
            foreach (outputs[index]) unknown[index] |= (outputs[index] !== 1'b0 && outputs[index] !== 1'b1);
        end
        rst_n = 1'b1;
        repeat (16) begin
            @(negedge clk);
            outputs = {meas_request, code, busy, done, fail};
            foreach (outputs[index]) unknown[index] |= (outputs[index] !== 1'b0 && outputs[index] !== 1'b1);
        end

        reset_unknown_outputs = 0;
        foreach (unknown[index]) reset_unknown_outputs += unknown[index];
        check(unknown == '0, $sformatf("unknown bits %b in meas_request, code, busy, done, fail", unknown));
        inputs_unknown = 1'b0;
        start = 1'b0;
        close_case();
    endtask

    task automatic normal_case(input int expected);
        open_case("normal", 1.0, SLOW_PERIOD);
        check(expected >= 0, "the model's table has no code in range");
        run_search(8 * answer_clocks());
        check_done(expected, 7);
        check(tester.answers == 7, $sformatf("tester answered %0d times", tester.answers));
        close_case();
    endtask

    task automatic scaled_case(input real scale, output int error);
        int expected;

        measure_table(scale, expected);
        open_case($sformatf("gm_%0.2f", scale), scale, FAST_PERIOD);
        if (expected < 0) begin
            check(1'b0, "the model's table has no code in range at this scale");
            error = 31;
        end else begin
            run_search(8 * answer_clocks());
            check_done(expected, 7);
            error = (code > expected) ? code - expected : expected - code;
            if ($isunknown(code)) error = 31;
        end
        close_case();
    endtask

    // Beyond the range at either end the search must end in fail.
    task automatic range_end_case(input real scale, input int end_code, input int expected_requests);
        bit  above;
        real ratio_db;

        checking = 1'b0;
        tester.restart();
        gm_scale = scale;
        tester.measure_code(5'(end_code), above, ratio_db);
        open_case($sformatf("gm_%0.2f", scale), scale, FAST_PERIOD);
        check(above == (end_code == 0), $sformatf("the model puts code %0d in range (%0.2f dB)", end_code, ratio_db));
        run_search(8 * answer_clocks());
        check_fail(expected_requests);
        check(code === 5'(end_code), $sformatf("code %0d, expected %0d", code, end_code));
        close_case();
    endtask

    task automatic late_case(input int expected);
        open_case("late_answers", 1.0, FAST_PERIOD);
        tester.answer_delay = controller.TIMEOUT - 10;
        run_search(8 * answer_clocks());
        check_done(expected, 7);
        close_case();
    endtask

    task automatic hold_case(input int expected);
        open_case("long_holds", 1.0, FAST_PERIOD);
        tester.hold = controller.TIMEOUT - 10;
        run_search(8 * answer_clocks());
        check_done(expected, 7);
        close_case();
    endtask

    task automatic jitter_case(input int expected);
        open_case("jitter", 1.0, FAST_PERIOD);
        tester.answer_delay = 2;
        tester.hold = 2;
        tester.set_jitter(12, seed);
        run_search(8 * answer_clocks());
        check_done(expected, 7);
        close_case();
    endtask

    // A missing answer must end in fail between TIMEOUT and TIMEOUT + 4 clocks after the request.
    task automatic missing_case(input string name, input int at_request);
        int latency;

        open_case(name, 1.0, FAST_PERIOD);
        tester.set_fault("missing", at_request);
        run_search(8 * answer_clocks() + controller.TIMEOUT);
        check_fail(at_request);
        check(withdrawn == 1, $sformatf("%0d requests withdrawn, expected 1", withdrawn));
        latency = fail_cycle - request_cycle;
        if (fail_cycle > 0)
            check(latency >= controller.TIMEOUT && latency <= controller.TIMEOUT + 4,
                  $sformatf("fail %0d clocks after the request, TIMEOUT is %0d", latency, controller.TIMEOUT));
        missing_flagged &= (requests == at_request && fail === 1'b1 && done === 1'b0);
        close_case();
    endtask

    task automatic garbled_case(input string kind, input int at_request);
        open_case({"garbled_", kind}, 1.0, FAST_PERIOD);
        tester.set_fault(kind, at_request);
        run_search(8 * answer_clocks());
        check_fail(at_request);
        if (fail_cycle > 0)
            check(fail_cycle - answer_cycle <= 6, $sformatf("fail %0d clocks after the answer", fail_cycle - answer_cycle));
        garbled_flagged &= (tester.answers == at_request && fail === 1'b1 && done === 1'b0);
        close_case();
    endtask

    // A tester next to the boundary answers some requests the wrong way. A check that fails once is asked
    // again, and the search ends in fail only when the second answer agrees with the first.
    task automatic flip_case(input string name, input bit [31:0] flips, input int expected, input bit ends_done,
                             input int expected_requests);
        open_case(name, 1.0, FAST_PERIOD);
        tester.set_flips(flips);
        run_search(10 * answer_clocks());
        if (ends_done) begin
            check_done(expected, expected_requests);
        end else begin
            check_fail(expected_requests);
            check(code === 5'(expected), $sformatf("code %0d, expected %0d", code, expected));
        end
        close_case();
    endtask

    // A missing or garbled answer to the check or to its second asking
    task automatic check_fault_case(input string name, input bit [31:0] flips, input string kind,
                                    input int at_request, input int expected);
        open_case(name, 1.0, FAST_PERIOD);
        tester.set_flips(flips);
        tester.set_fault(kind, at_request);
        run_search(10 * answer_clocks() + controller.TIMEOUT);
        check_fail(at_request);
        check(code === 5'(expected), $sformatf("code %0d, expected %0d", code, expected));
        close_case();
    endtask

    // rst_n clears the outputs at once, between clock edges, and the controller leaves reset on the second
    // clock edge after rst_n rises.
    task automatic reset_in_search_case(input int expected);
        int limit;

        open_case("reset_in_search", 1.0, SLOW_PERIOD);
        pulse_start();
        limit = 8 * answer_clocks();
        while (requests < 3 && limit > 0) begin
            @(negedge clk);
            limit--;
        end
        check(busy === 1'b1 && requests == 3, "the search does not reach its third request");

        checking = 1'b0;
        @(posedge clk);
        #(SLOW_PERIOD / 4.0);
        rst_n = 1'b0;
        #(SLOW_PERIOD / 8.0);
        check({meas_request, code, busy, done, fail} === {1'b0, 5'b10000, 3'b000},
              $sformatf("outputs %b %b %b %b %b a moment after rst_n fell", meas_request, code, busy, done, fail));
        tester.restart();
        tester.own_code_mode = 1'b0;
        repeat (2) @(negedge clk);

        @(posedge clk);
        #(SLOW_PERIOD / 4.0);
        rst_n = 1'b1;
        @(posedge clk);
        #(SLOW_PERIOD / 8.0);
        check(controller.reset_n === 1'b0, "reset released on the first clock edge after rst_n rose");
        @(posedge clk);
        #(SLOW_PERIOD / 8.0);
        check(controller.reset_n === 1'b1, "reset not released on the second clock edge after rst_n rose");

        @(negedge clk);
        requests = 0;
        withdrawn = 0;
        search_result = 5'd0;
        previous_request = meas_request;
        previous_valid = meas_valid;
        previous_fail = fail;
        checking = 1'b1;
        run_search(8 * answer_clocks());
        check_done(expected, 7);
        close_case();
    endtask

    task automatic stuck_case();
        int latency;

        open_case("valid_stuck", 1.0, FAST_PERIOD);
        tester.set_fault("stuck", 2);
        run_search(8 * answer_clocks() + controller.TIMEOUT);
        check_fail(2);
        latency = fail_cycle - answer_cycle;
        if (fail_cycle > 0)
            check(latency >= controller.TIMEOUT && latency <= controller.TIMEOUT + 8,
                  $sformatf("fail %0d clocks after the answer, TIMEOUT is %0d", latency, controller.TIMEOUT));
        close_case();
    endtask

    // A start during a search is ignored, and the search ends as if there had been none. A start after
    // done begins a new search from 10000, with done cleared while it runs.
    task automatic restart_case(input int expected);
        int limit;

        open_case("restart", 1.0, FAST_PERIOD);
        limit = 8 * answer_clocks();
        pulse_start();
        while (requests < 3 && limit > 0) begin
            @(negedge clk);
            limit--;
        end
        check(busy === 1'b1, "the second start does not fall inside the search");
        pulse_start();
        while (done !== 1'b1 && fail !== 1'b1 && limit > 0) begin
            @(negedge clk);
            limit--;
        end
        check(limit > 0, "the first search did not end");
        repeat (8) @(negedge clk);
        check_done(expected, 7);

        requests = 0;
        pulse_start();
        check(busy === 1'b1 && done === 1'b0, $sformatf("busy %b, done %b after the second start", busy, done));

        // The controller requests only once it has seen meas_valid low, a clock after the start.
        repeat (2) @(negedge clk);
        check(code === 5'b10000 && requests == 1, $sformatf("second search begins at code %b", code));
        limit = 8 * answer_clocks();
        while (done !== 1'b1 && fail !== 1'b1 && limit > 0) begin
            @(negedge clk);
            limit--;
        end
        check(limit > 0, "the second search did not end");
        repeat (8) @(negedge clk);
        check_done(expected, 7);
        close_case();
    endtask

    // RUN
    initial begin
        #(WATCHDOG);
        $fatal(1, "trim_sar_tb: still running after %0d ns, in case %s", WATCHDOG, case_name);
    end

    initial begin
        int    nominal, error_low, error_high;
        string params;

        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("params=%s", params))
            params = filter.PARAMS;
        $display("seed %0d, parameters %s, TIMEOUT %0d", seed, params, controller.TIMEOUT);
        gm_scale = 1.0;
        rst_n = 1'bx;
        start = 1'bx;
        inputs_unknown = 1'b1;
        checking = 1'b0;

        reset_case();

        measure_table(1.0, nominal);
        normal_case(nominal);
        scaled_case(0.85, error_low);
        scaled_case(1.15, error_high);
        scaled_gm_code_error = (error_low > error_high) ? error_low : error_high;
        range_end_case(0.6, 31, 6);
        range_end_case(1.6, 0, 7);
        late_case(nominal);
        hold_case(nominal);
        jitter_case(nominal);
        missing_case("missing_first", 1);
        missing_case("missing_search", 4);
        garbled_case("both", 1);
        garbled_case("neither", 6);
        garbled_case("unknown", 7);
        stuck_case();
        restart_case(nominal);

        // Requests 1 to 5 are the search, 6 the final code and 7 code + 1 when no check is asked again.
        flip_case("flipped_code_once", 32'h1 << 6, nominal, 1'b1, 8);
        flip_case("flipped_code_twice", 32'h3 << 6, nominal, 1'b0, 7);
        flip_case("flipped_next_once", 32'h1 << 7, nominal, 1'b1, 8);
        flip_case("flipped_next_twice", 32'h3 << 7, nominal, 1'b0, 8);
        flip_case("flipped_each_check_once", (32'h1 << 6) | (32'h1 << 8), nominal, 1'b1, 9);
        // The last bit of the search answered the wrong way moves the result by one, which the check finds.
        flip_case("flipped_search", 32'h1 << 5, (nominal % 2) ? nominal - 1 : nominal + 1, 1'b0,
                  (nominal % 2) ? 8 : 7);
        check_fault_case("missing_next", 32'h0, "missing", 7, nominal);
        check_fault_case("missing_next_again", 32'h1 << 7, "missing", 8, nominal);
        check_fault_case("garbled_code_again", 32'h1 << 6, "both", 7, nominal);
        reset_in_search_case(nominal);

        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
        $display("scaled_gm_code_error = %0d", scaled_gm_code_error);
        $display("missing_flagged = %0d", missing_flagged);
        $display("garbled_flagged = %0d", garbled_flagged);
        $finish;
    end
endmodule

`default_nettype wire
