# Common-mode error of 20 mV in mismatch samples at ss, -40 C

In an ac-like deck run by hand over the ten mismatch seeds at ss_cold (on scratch copies of the work tree between commits f8982fc and a0993a3), X and Y sat up to 21 mV from vcm, and the gain at 10 MHz spread over 1 dB. In those samples the integrator's output sat near vdd, where the trim PMOS carries almost nothing. The CMFB's balance left only about 0.6 Iref for the trim, so a mismatch that needed less had no range left.

nref now leaves about 1.5 Iref for the trim PMOS in both CMFBs. The same seeds then stayed within 5 mV of vcm, and the gain spread at ss_cold fell to 0.65 dB.

A static error of 11 mV remained at ff, 85 C and code 31, which failed the start-up row's 10 mV window. It followed the drain difference between the integrator's hold pair (int) and its reference copy (refp), up to 0.26 V. The hold pair and the copy are now L 2 um, the PMOS mirror is 48 um by 1.2 um, and the trim PMOS is a copy of the reference diode, so that int settles near refp at every corner. In runs by hand at code 31 (on scratch copies of commit 395a76d) the error became 4 mV at ff, 85 C and at ss, 85 C, and under 1.5 mV at tt and ff, -40 C.

## The step with mismatch at high ibias

At ff, -40 C with ibias 1.1 times and the driver 20 mV above, the largest step between codes reached 4.37 % in one of ten mismatch samples (trim bench with `--samples 10` on the work tree after 5e883fd), against 3.3 to 3.6 % in the others. In that sample every step at low codes was 20 to 30 % larger, as if the rings ran at less overdrive than the replica. Rerunning that sample's sweep with the mismatch of single groups of devices turned off (mm_ok=0 in a copy of its netlist) brought the step back to 3.40 % either with the hold pair and its reference copy matched, or with the reference PMOS and the trim PMOS matched. Their offsets together held X and Y a few millivolts from vref. The integral path's gain over the drain difference between int and refdrain is only about 19 (hold devices at 39 uA each and L 2 um at ss, 85 C, code 31), so X and Y also sit between -8 and +3 mV from vref over the corners and codes without mismatch.

The hold pair and its copy are now L 4 um at the same W/L, 19 um2 a device, which halves their offset. A version that hung the pair's gates from mid through 200 kOhm (to keep their capacitance off the averager) put a notch in X's loop gain near 5 MHz and took Y's margin at ff, -40 C down to 57 deg. With the gates on mid, their 0.15 pF lowers the proportional path's gain above 30 MHz, and Y's worst margin rose to 68.6 deg (cmloop at the three corners on bdf8a17). cmloop prints each trim PMOS's current over its reference copy at codes 0 and 31, 0.33 to 2.26 over the corners, and rows hold it within 0.2 to 5.

## The step with mismatch at high ibias, still open

The longer hold pair did not mend that sample. `make ibias-tolerance` on commits c070c8c and e74c61f gave 4.37 % again in sample 10 at ff, -40 C with ibias 1.1 times and the driver 20 mV above (the step from code 0 to 1, 229.3 to 239.4 MHz). The other nine samples stayed within 3.25 to 3.62 %, every sample found a code, and the cutoff after trim lay within 244.9 to 249.9 MHz. The pairing at the slow end held in every sample (largest step 3.31 %).

An operating point of that sample at code 0 (a probe deck beside the ac bench, `signoff sim` with ten samples) shows the cause. Y's integrator is at the end of its range: the trim PMOS carries 0.5 % of its reference copy's current, int sits 0.3 V above refdrain, and Y rests 9.3 mV below vref on the proportional path alone. X is within 2.5 mV of vref and Y within 2.1 mV in the other nine samples. The gm2 rings, whose gates are on Y, then run at less overdrive, and every step at low codes grows. In that sample something in Y's loop (its sense mirror, the loads against the load diode, the feedforward rings or the canceller) needs less current into vcpy than the trim PMOS can stop giving, and the hold pair's offset plays no part.

Three attempts, each run on that sample and on the corners that bound the trim ratio:

- Hold pair and reference copy at L 4 um (commit bdf8a17). No change, 4.37 %, as the integrator is out of range.
- Y's nref from 5.5 to 6.5, 7 and 8, which moves the trim PMOS's working current up. Sample 10 comes back into range only at 8 (ratio 0.18, Y 3.2 mV below vref). The low gain of the integral path then turns the trim PMOS's distance from its copy into offset elsewhere: Y sits 12.9 mV above vref at ss, 85 C and code 31 and 5.5 mV above at ff, 85 C and code 0.
- The integral path's reference PMOS pair at L 4 um (W 160 um), for more gain at int, with Y's nref at 7. Sample 10 stays at the end of the range (ratio 0.005, Y 4.9 mV below vref), and the offsets at the range corners fall by only about 2 mV (Y 3.5 mV above vref at ff, 85 C, code 0).

`make ibias-tolerance` on commit d08bdb3 also ran the fast cold end with each tolerance alone and with neither. Sample 10 misses in every case: 4.37 % with ibias 1.1 times alone, 4.47 % with the driver 20 mV above alone, and 4.47 % at nominal ibias with the driver at vcm, where the other nine samples stay within 3.32 to 3.69 %. So the miss belongs to that sample's mismatch at ff, -40 C, where the trim runs at low codes, and neither tolerance causes it. The specification's step row with mismatch runs at tt, where the ten samples stay within 3.18 to 3.45 %.

On commit 207db41, with the mirror's start-up in tune_dac and the servo's cascodes on vref, the same record gives sample 10 a step of 4.32 % from code 0 to 1 at the joint pairing and with ibias 1.1 times alone, and 4.47 % with the driver alone and with neither, while the other nine stay within 3.32 to 3.60 % in every case. The step row with mismatch at tt gives 3.27 to 3.40 % in the CI run of the same commit.

An integrator whose gain makes its place in the range irrelevant (a cascoded reference mirror, or a trim device that can both source and sink) would reach both. That is a change to the integral path of both loops and to their margins, so the design stays as signed off here, and the miss stays in signoff/pending with its best figure, 4.32 %.
