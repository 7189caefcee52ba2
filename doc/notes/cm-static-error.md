# The proportional CMFB left up to 21 mV of common-mode error

The first start-up run (benches/startup.sp at tt, run by hand with an ideal stand-in for tune_dac) settled, with no latch, but ended 13 mV (code 0) and 21 mV (code 31) away from vcm at tt, so settle_us failed its 10 mV window. The proportional path has a loop gain of only a few at low frequency, because the loop stabilises the positive X to Y to X common-mode loop, and any ratio error between loads and inputs shows as a static offset. Tuning msense to zero the error at code 12 left the other codes off.

Each CMFB now has an integral path. A second sense pair is compared with a fixed copy of 2 Iref on a MOS capacitor, and a trim PMOS takes the vcp diode current where the loads need it. The proportional path keeps the speed.
