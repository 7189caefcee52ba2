# Common-mode error of 20 mV in mismatch samples at ss, -40 C

In an ac-like deck run by hand over the ten mismatch seeds at ss_cold (on scratch copies of the work tree between commits f8982fc and a0993a3), X and Y sat up to 21 mV from vcm, and the gain at 10 MHz spread over 1 dB. In those samples the integrator's output sat near vdd, where the trim PMOS carries almost nothing. The CMFB's balance left only about 0.6 Iref for the trim, so a mismatch that needed less had no range left.

nref now leaves about 1.5 Iref for the trim PMOS in both CMFBs. The same seeds then stayed within 5 mV of vcm, and the gain spread at ss_cold fell to 0.65 dB.

A static error of 11 mV remained at ff, 85 C and code 31, which failed the start-up row's 10 mV window. It followed the drain difference between the integrator's hold pair (int) and its reference copy (refp), up to 0.26 V. The hold pair and the copy are now L 2 um, the PMOS mirror is 48 um by 1.2 um, and the trim PMOS is a copy of the reference diode, so that int settles near refp at every corner. In runs by hand at code 31 (on scratch copies of commit 395a76d) the error became 4 mV at ff, 85 C and at ss, 85 C, and under 1.5 mV at tt and ff, -40 C.

## The step with mismatch at high ibias

At ff, -40 C with ibias 1.1 times and the driver 20 mV above, the largest step between codes reached 4.37 % in one of ten mismatch samples (trim bench with `--samples 10` on the work tree after 5e883fd), against 3.3 to 3.6 % in the others. In that sample every step at low codes was 20 to 30 % larger, as if the rings ran at less overdrive than the replica. Rerunning that sample's sweep with the mismatch of single groups of devices turned off (mm_ok=0 in a copy of its netlist) brought the step back to 3.40 % either with the hold pair and its reference copy matched, or with the reference PMOS and the trim PMOS matched. Their offsets together held X and Y a few millivolts from vref. The integral path's gain over the drain difference between int and refdrain is only about 19 (hold devices at 39 uA each and L 2 um at ss, 85 C, code 31), so X and Y also sit between -8 and +3 mV from vref over the corners and codes without mismatch.

The hold pair and its copy are now L 4 um at the same W/L, 19 um2 a device, which halves their offset. A version that hung the pair's gates from mid through 200 kOhm (to keep their capacitance off the averager) put a notch in X's loop gain near 5 MHz and took Y's margin at ff, -40 C down to 57 deg. With the gates on mid, their 0.15 pF lowers the proportional path's gain above 30 MHz, and Y's worst margin rose to 68.6 deg (cmloop at the three corners on bdf8a17). cmloop prints each trim PMOS's current over its reference copy at codes 0 and 31, 0.33 to 2.26 over the corners, and rows hold it within 0.2 to 5.
