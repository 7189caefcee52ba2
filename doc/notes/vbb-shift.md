# vbb above vdd - 0.15 V at ss, 85 C and high codes

In the tune_dac block bench, run by hand at five corners, the first tune_dac raised vbb 0.3 V above vcm with the DAC current through an rppd. That current grows 1.9 times from tt at code 12 to ss, 85 C at code 31, and the slow resistor adds 10 %, so vbb reached 1.015 V against the 0.93 V limit and the PMOS feeding it left saturation.

The shift is now 0.125 V at tt (rppd of 9.6 um), which keeps vbb at 0.913 V or below at every corner and code. The cost is a lower follower output at ss, -40 C and low codes, which the buffer's sinks see as less headroom.
