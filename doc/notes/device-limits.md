# Devices beyond the kit's generator limits

The kit's MOS generators allow at most 10 um of width a finger and an L of 0.13 to 10 um. Beyond about 12 um a finger the PSP model's current per width falls without a warning: a PMOS at L 0.15 um, Vsg = Vsd = 0.6 V and tt carries 11.05 uA/um at 6 um a finger and 6.56 uA/um at 19.2 um. Four devices of commit 5e883fd were beyond the limits, each only with lpf_top's parameters, so a check of each file with its defaults passed.

| Device | As it was | Now |
|---|---|---|
| X's sense mirror (cmfb xsmirror) | msense 3.2, 38.4 um in two fingers (19.2 um a finger) | msense 2, 24 um in four fingers of 6 um |
| Y's sense mirror | 24 um in two fingers (12 um a finger) | four fingers of 6 um |
| cint at X and Y (cmfb xcint) | 27 and 12 um in one finger | three fingers of 9 um and two of 6 um |
| multiplier start-up (tune_dac xstart_up) | L 20 um | two devices of L 10 um in series |

X's sense mirror acted as a mirror of about 1.35 in the model, not 3.2, and X's loop had been tuned to that. Drawn legal at 3.2 it would put about 3.7 Iref more into vcpx, the trim PMOS would cut off and X would hold only by its proportional path. We first drew 1.5, the nearest ratio of whole 6 um fingers. The trim PMOS then carried 1.2 to 4 times its reference copy over the corners with nref 11 (cmloop on the work tree after 5e883fd), so nref went to 9.5. At msense 2 and nref 10.5, with ntrack at twice msense as the tracking sink needs, X's margin is 63 to 110 deg and Y's worst loop 60.8 deg (cmloop at the three corners on the same tree). The later integral path (see the note on the integrator's range) raised Y's worst to 68.6 deg.

benches/device_limits.py evaluates every instance's parameters from lpf_top and from the top of every bench deck down, and the unit tests fail on any MOS beyond the limits (`make device-limits` prints the table).
