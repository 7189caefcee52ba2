# Output common mode following ibias

vbb was a ring diode raised by a copy of ibias through 16.6 kOhm of rppd, so the shift (0.25 V at 27 C) followed the absolute value of ibias and of the resistor. In the review's runs on commit 54cdc83, ibias at 0.8 times put the follower outputs at 0.184 V at ff, -40 C, with 59 mV left on the sinks, and at 1.2 times at 0.388 V at ss, 85 C, with 17 mV left on the PMOS that feeds vbb.

## Fix

vbb's current now comes from its own beta multiplier in tune_dac: a 1 to 8 pair of NMOS at L 1 um with rppd under the wide side, and a PMOS mirror at L 2 um. The shift is 2.5 times the multiplier's Vgs difference times the ratio of two equal rppd, about 0.24 V at tt, 27 C and rising with temperature. It follows neither ibias nor the resistors' corner. A long PMOS pulls a start node up, which pulls the mirror's gates down until the NMOS diode conducts. The startup bench times the multiplier on every supply ramp (row ptat_settle).

ibias still sets the follower current, so the output common mode moves by about 0.6 mV for 1 % of ibias, against 2.5 mV before. Without the resistor's corner in the shift, the outputs sit lower at ss and higher at ff than before.

## Tolerance

The trim absorbs an ibias error within its range. Low ibias at ss, 85 C and high ibias at ff, -40 C bind the range, and mismatch binds it further: over the ten mismatch samples at ff, -40 C and 1.1 times, the cutoff at code 0 spread from 215.4 to 245.6 MHz. We specify ibias at 20 uA PTAT +-10 %. At 1.1 times and ff, -40 C, and at 0.9 times and ss, 85 C, the trim found a code in every one of the ten samples, with the cutoff after trim between 243.9 and 247.7 MHz and between 247.3 and 249.9 MHz. Code 0 came within 1.8 % of 250 MHz and code 31 within 4.8 % in the worst samples (`signoff sim signoff/filter.toml trim` with the mismatch samples at those two pairings, on commit fa7740a). The ten-sample runs take about 10 minutes of CPU each, so they are a record outside CI, and CI holds the two pairings without mismatch (rows trim_found_ibias_low and _high, fc_trimmed_ibias_low and _high).

The loss canceller raised Q slightly (see the note on the Y loss canceller), which moved every corner about a code down. At 1.125 times and ff, -40 C, one sample of ten then found no code (same bench, commit 70a2dfe). The DAC's base is now 17 units instead of 18, which gives code 0 at ff, -40 C 221.3 MHz and code 31 at ss, 85 C 277.3 MHz (trim bench on commit 53ab119), 11.5 % and 10.9 % from 250 MHz.

## Output common mode

Over the three corners with nominal ibias and 1.1 times at both temperature ends, and 0.9 times at 85 C, the outputs sit between 0.217 V (ss, -40 C, 1.1 times) and 0.356 V (ff, 85 C, 0.9 times), and the sinks keep at least 76 mV (ss, 85 C, 1.1 times), from the sign-off benches of commit fa7740a run at each corner with `signoff sim --samples 0`.
