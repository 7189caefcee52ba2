# Follower output at 0.16 V at ff, -40 C

vbb was vcm raised by the DAC's current through an rppd. That shift was smallest at ff and the low codes that ff needs, where the follower output sat at 0.16 V, and largest at ss, 85 C and code 31, where vbb reached 0.95 V against vdd - 0.15 V. In a deck run by hand (on scratch copies of the work tree between commits f8982fc and a0993a3) the sink's Vdsat at ff, 85 C was 0.23 V against 0.20 V across it, so it was in triode and the buffer's gain fell to -2.6 dB.

vbb is now a ring diode raised by a PTAT current from the untrimmed copy (15 uA at 27 C through 16.6 kOhm), so it no longer depends on the code. The sinks use 3 um fingers, which lowers their Vdsat by about a fifth. In the full sign-off run of commit 14c6a68 the follower output lies between 0.21 V (ff, -40 C) and 0.34 V (ss, 85 C). The plan's 0.25 V budget is not met at ff, -40 C, but the crossings run shows the sinks saturated there (see the crossings record), and the buffer's gain varies by 0.25 dB over the corners instead of 0.8 dB.

The PTAT current spreads 1.5 times from -40 C to 85 C, so a larger shift would take vbb past vdd - 0.15 V at ss, 85 C.
