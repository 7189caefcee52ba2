# Controller took an unknown answer as valid

The first trim_sar tested for a garbled answer with `if (!one_hot)`, where one_hot is meas_above xor meas_below. With both inputs unknown, the test is unknown, Verilog takes the else branch, and that branch accepted the answer. In the controller's testbench (the garbled_unknown case, `signoff sim signoff/filter.toml rtl` on the working tree before the fix) the search then ran through and ended done.

The answer is now taken only in the branch where the one-hot test is true, and every other case, unknown included, sets fail. The same run exposed a stale answer after a fail on a meas_valid that never falls, because a new start raised meas_request with meas_valid still high. A start now waits for meas_valid low before its first request. With both fixes every case of the testbench passes.
