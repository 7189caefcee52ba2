# Gain at 10 MHz off centre

After the fixes above, the gain at 10 MHz in a full sign-off run on the schematic (the work tree just before commit a0993a3) lay between -1.11 and -0.40 dB over the corners, and down to -1.38 dB in the mismatch samples at ff_hot. The loss at Y (the output conductance of gm3's rings and loads, about a twelfth of their gm) and the follower's body effect take about 2.6 dB together, and four gm1 units against three gm2 units give back 2.5 dB.

- The averager's rppd went from 50 to 200 kOhm, which took 15 uS of loss off each side of Y (+0.2 dB).
- A weak cross-coupled pair on Y (W 0.65 um, L 2 um) cancels part of Y's loss (+0.3 to +0.5 dB, more at -40 C). It was later replaced by two of the ring's gate fingers in series a side (see the note on the Y loss canceller).

In the full sign-off run of commit 14c6a68, on the extracted core, the gain lies between -0.38 and +0.42 dB over the corners and between -0.51 and +0.65 dB over the mismatch samples, which leaves 0.35 dB to the upper limit and 0.49 dB to the lower one.
