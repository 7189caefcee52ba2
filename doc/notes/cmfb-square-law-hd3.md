# HD3 from the square-law common-mode sense

With the lock's rows at both temperature ends, HD3 at ff, -40 C read -34.9 dBc (commit 6fb468d, `signoff sim signoff/filter.toml hd3 --corner ff_hot`), 2.9 dB inside its limit. A deck run by hand at that corner on a copy of the same commit took the Fourier terms of each node. Y swung 130 mV peak differential with 2.3 % of third harmonic, and its common mode carried 6.5 mV at 20 MHz.

Each CMFB sensed its node with one square-law ring on each side. The pair's summed current holds the mean of the squares, so the loop moves the node's common mode by about vd^2 / (8 Vov) at twice the signal frequency. Y's common mode biases gm2, which sits in the feedback path of the loop, so that ripple multiplies gm2's signal and lands at 3f. With a behavioural averager in place of the sense pair (a diagnostic deck, not kept), HD3 fell to -41 dBc.

Each CMFB now senses the mean of its node through two 200 kOhm rppd and two 0.25 pF MIM, and the sense and hold pairs sit on that midpoint. The MIM keeps the loop's gain above the doublet near 20 MHz, where the resistors alone would have put a pole. The averaging capacitors count in the node's capacitance, so the integrating MIMs were made smaller by the same amount.

Together with the narrower ring of the drawn device, which runs the input rings at a higher overdrive, the worst HD3 became -57.4 dBc at ff, -40 C in the full sign-off run of commit 14c6a68, on the extracted core.
