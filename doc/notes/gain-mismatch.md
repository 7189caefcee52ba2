# Gain at 10 MHz missed in one mismatch sample

In the full sign-off runs on the commits before eb85dc5, sample 5 of the mismatch run gave -1.04 to -1.30 dB at 10 MHz over several versions of the circuit. The integrator of each CMFB compared its node with a copy of the CMFB's own reference diode, a single ring of 0.71 um^2 with about 4.6 mV of threshold spread. That error moves Y's common mode, and so the bias of gm2, while gm1 is biased from vcm, so it shows directly in gm1 / gm2.

The reference copy now takes its gate from vcm, through a new vcm port on cmfb. gm1 and gm2 then share one reference, and the remaining error is between two long devices of 4.7 um^2. The spread at tt went from -1.04..+0.14 dB (full run on 7c900e8) to -0.68..+0.08 dB (full run on cb182ed) over the same ten seeds.
