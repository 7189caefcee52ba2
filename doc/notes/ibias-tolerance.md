# Output common mode following ibias

vbb was a ring diode raised by a copy of ibias through 16.6 kOhm of rppd, so the shift (0.25 V at 27 C) followed the absolute value of ibias and of the resistor. In the review's runs on commit 54cdc83, ibias at 0.8 times put the follower outputs at 0.184 V at ff, -40 C, with 59 mV left on the sinks, and at 1.2 times at 0.388 V at ss, 85 C, with 17 mV left on the PMOS that feeds vbb.

## Fix

vbb's current now comes from its own beta multiplier in tune_dac: a 1 to 8 pair of NMOS at L 1 um with rppd under the wide side, and a PMOS mirror at L 2 um. The shift is 2.5 times the multiplier's Vgs difference times the ratio of two equal rppd, about 0.24 V at tt, 27 C and rising with temperature. It follows neither ibias nor the resistors' corner. A long PMOS pulls a start node up, which pulls the mirror's gates down until the NMOS diode conducts. The startup bench times the multiplier on every supply ramp (row ptat_settle).

ibias still sets the follower current, so the output common mode moves by about 0.6 mV for 1 % of ibias, against 2.5 mV before. Without the resistor's corner in the shift, the outputs sit lower at ss and higher at ff than before: 0.21 to 0.36 V over the corners, both temperature ends and ibias within 10 % (see the run in the table below).

## Tolerance

The trim absorbs an ibias error within its range. Low ibias at ss, 85 C and high ibias at ff, -40 C bind the range, and mismatch binds it further: over the ten mismatch samples at ff, -40 C the cutoff at code 0 spread from 223.1 to 249.4 MHz at 1.1 times. We specify ibias at 20 uA PTAT +-10 %. At 1.1 times and ff, -40 C, and at 0.9 times and ss, 85 C, the trim found a code in every one of the ten samples (`signoff sim signoff/filter.toml trim` at those pairings with the mismatch samples, on commit 70a2dfe), with the cutoff after trim between 244.1 and 249.9 MHz, and 248.1 and 249.6 MHz. At 1.125 times and ff, -40 C, one sample of ten found no code. The ten-sample runs take about 10 minutes of CPU each, so they are a record outside CI, and CI holds the nominal pairings (rows trim_found_ibias_low and _high).

The high end has less margin than the low end because the range is not centred: at 0.9 times, code 31 at ss, 85 C still reaches 271.0 MHz (263.0 MHz in the worst sample), while at 1.1 times code 0 at ff, -40 C comes within 0.3 % of 250 MHz in the worst sample. Centring the range would allow about +-12 %.
