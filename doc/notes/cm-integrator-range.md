# Common-mode error of 20 mV in mismatch samples at ss, -40 C

In an ac-like deck run by hand over the ten mismatch seeds at ss_cold (on scratch copies of the work tree between commits f8982fc and a0993a3), X and Y sat up to 21 mV from vcm, and the gain at 10 MHz spread over 1 dB. In those samples the integrator's output sat near vdd, where the trim PMOS carries almost nothing. The CMFB's balance left only about 0.6 Iref for the trim, so a mismatch that needed less had no range left.

nref now leaves about 1.5 Iref for the trim PMOS in both CMFBs. The same seeds then stayed within 5 mV of vcm, and the gain spread at ss_cold fell to 0.65 dB.

A static error of 11 mV remained at ff, 85 C and code 31, which failed the start-up row's 10 mV window. It followed the drain difference between the integrator's hold pair (int) and its reference copy (refp), up to 0.26 V. The hold pair and the copy are now L 2 um, the PMOS mirror is 48 um by 1.2 um, and the trim PMOS is a copy of the reference diode, so that int settles near refp at every corner. In runs by hand at code 31 (on scratch copies of commit 395a76d) the error became 4 mV at ff, 85 C and at ss, 85 C, and under 1.5 mV at tt and ff, -40 C.
