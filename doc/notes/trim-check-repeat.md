# A check answered differently the second time failed the trim

After the five bits, trim_sar measures the final code and code + 1 again. On commit 54cdc83 the first answer that disagreed with the search ended the trim in fail, and the pins kept the code under test. After a failed check of code + 1 that code lies above 250 MHz. A tester next to the boundary does disagree with itself: in the cosim run at tt, code 8 read 0.094 dB above the -3 dB point in the search and 0.067 dB in the check, with the correlators of the deck. A real tester adds noise to that.

The controller now asks a failing check answer once more and ends in fail only when the second answer agrees with the first. Every fail (a check failed twice, a garbled or missing answer, a range end) puts the search's result on the pins: the last code that compared below, or 0 when none did. The release of rst_n goes through two flip-flops in the same change, so that no register leaves reset on an edge close to rst_n rising.

The controller's testbench gained cases for a flipped final code and a flipped code + 1, once and twice, a flipped last search bit, a missing or garbled answer to a check asked again, and a reset in the middle of a search. Every fail case checks the code left on the pins against the last code that the testbench itself saw answered below. Run on the controller of 54cdc83 (Icarus on the new tb/ with the reset release check left out, because that controller has no synchroniser), 15 cases fail: every flipped case, missing_next and missing_next_again, garbled_code_again, and the older fail cases missing_first, missing_search, garbled_both, garbled_unknown, valid_stuck and gm_1.60, whose pins kept the code under test (8 where the search had reached 7 at tt, in flipped_next_twice). With the fix, `make rtl` passes every case.
