# The driving stage's common mode

gm1's gates sit at the driving stage's output common mode. The driving stage holds it at the vcm pin through its own common-mode loop, but with an offset of its own, and every millivolt of that offset moved either the gain or the cutoff.

## First fix: Y referred to the inputs

With X and Y both held at vcm (commit 54cdc83), 20 mV of driver offset moved the gain at 10 MHz by about 0.9 dB at tt, because gm1's bias followed the driver and gm2's did not. Y's CMFB was then referred to the inputs' mean (commit bee7165), which kept the gain within 0.1 dB. The cutoff, however, now followed gm2's bias: the trimmed cutoff moved 0.33 % per mV at tt and 0.48 % per mV at ff, -40 C (drive_cm with the driver moved 5 mV each way at the code found, on 5e883fd). At ff, -40 C with ibias 1.1 times and the driver 20 mV above vcm, code 0 gave 256.2 MHz and no code was found. The trim range has room for about 0.12 % per mV once ibias and mismatch have taken their share.

A cutoff made less sensitive to gm2's gate could not hold the gain, because gm1 follows the driver at about 0.53 % per mV. AC coupling of the input was ruled out as well: its re-bias node would start about 0.5 V off after a power-down and take 0.9 to 1.7 us to settle to the 2 mV that a 1 % gain needs.

## The vcm servo

The pin and the internal reference are now split. The replica in tune_dac sets vref, which holds X and Y (both CMFBs are referred to it again) and is never driven from outside. The vcm servo in tune_dac compares the inputs' mean, taken through 20 kOhm of rppd a side, with vref and moves the vcm pin until the two agree. The driving stage's offset is then taken out of its own loop, and every ring in the core is biased as the replica.

- The servo is a five-transistor OTA with an NMOS pair in weak inversion, its tail from six DAC reference cells (about 2.5 uA). Its output is the pin.
- cint (1.6 pF) hangs from vref, not from vss. A code step moves vref, and the pin follows through cint at once, so the servo takes up only the driver's offset and the code steps of the trim need no extra settling.
- The servo's loop runs through the driving stage's common-mode loop. The fixture models that loop as one pole at drive_cm_bw (100 MHz by default) with cm_offset and drive_cm_load (0.5 pF) on the pin. cmloop opens it at the pin (Tian's double injection) with the slowest driving stage we state, 10 MHz and no load, and with the fastest, 1 GHz and 1 pF.

| Condition (cmloop in the clean-clone CI run of 207db41, every corner, both temperature ends, codes 0 and 31) | Crossover | Phase margin |
|---|---|---|
| Driving stage at 10 MHz, pin unloaded | 0.9 to 1.4 MHz | 59.4 to 68.4 deg |
| Driving stage at 1 GHz, 1 pF on the pin | 0.6 to 0.9 MHz | 76.5 to 79.7 deg |

With the servo the trimmed cutoff moves 0.006 to 0.009 % per mV of driver offset at tt (drive_cm on 73c7d9d), and 20 mV either way moves the code by at most one. With the inputs forced 5 mV away from vref (a scratch deck at tt, code 8, that drives the inputs from vref and leaves the servo out), the cutoff moves 0.034 % per mV and the gain 0.042 dB per mV, so the servo's own offset reaches the gain, not the trim range.

With the driver 100 mV below the pin the inputs stay within 1.6 mV of vref at every corner. 100 mV above, at ff, the pin would have to fall to about 0.34 V, where the pair's cascode runs out of room, and the inputs sit 10 to 13 mV above vref (gain up to +0.97 dB at -40 C). The datasheet therefore gives the tolerance as the +-20 mV that the rows judge (ac on bdf8a17 at ss_cold and ff_hot with cm_offset = -0.1 and 0.1).
