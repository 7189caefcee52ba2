# Offset of the vcm servo

The servo holds the inputs' mean at vref only as well as its pair and mirror balance. Three versions were run in a scratch operating-point deck at the five corners and codes 0, 16 and 31, on the work tree between commits 5e883fd and 73c7d9d. The figure is the inputs' mean less vref with the driver on the pin.

- A pair without a tail (two long devices with their gates at vref and at the mean, and a PMOS mirror) has its current set by vref. At 1.08 V, ss, 85 C and code 31 vref is 0.715 V, and the mirror's diode left the reference side of the pair in triode. The inputs sat 86 mV below vref.
- With a tail from DAC reference cells and an NMOS pair in weak inversion, the pair's two drains sit far apart: the pin near vref on one side, the mirror's diode near vdd minus a PMOS threshold on the other, 0.55 V apart at ff, 1.32 V. Drain-induced barrier lowering in the pair then gave +12 mV at ff, 85 C, code 0 and -2 mV at ss, 85 C, code 31. Two devices in series a side only brought it to +8 mV, and a PMOS mirror at L 10 um changed nothing, which placed the offset in the pair.
- Each side of the pair now has an NMOS cascode whose gate is on vref. Both pair drains then sit one cascode gate-source drop below vref, whatever the mirror's diode does. The cascodes are W/L 80 times the pair's, which leaves the pair about 0.14 V of drain voltage at ff, 85 C, code 0, where vref is lowest (0.435 V). With the gates on the pin, on an earlier tree, the offsets were within 0.5 mV of the table below, but the tail starved while the pin was low after a start (note on common-mode settling with a rising bias current).

The table is from operating points of the whole macro in the startup bench's fixture with the driver on the pin, on commit 3b061a0, with the cascodes on vref and the mirror's start-up.

| Corner | code 0 | code 16 | code 31 |
|---|---|---|---|
| ff, 85 C, 1.32 V | +2.9 mV | +2.6 mV | +2.4 mV |
| ff, -40 C | +2.1 mV | +1.9 mV | +1.8 mV |
| tt, 27 C | +1.7 mV | +1.4 mV | +1.1 mV |
| ss, 85 C, 1.08 V | +0.6 mV | -0.4 mV | -1.2 mV |
| ss, -40 C | +0.2 mV | -0.3 mV | -0.7 mV |

What is left is mostly the PMOS mirror, whose output sits at the pin and whose diode sits near vdd: about 1.5 % more current at ff, 85 C. Both X and Y are referred to vref, so the inputs' offset reaches gm1 alone and moves the gain by about 0.042 dB per mV and the cutoff by 0.034 % per mV. In the ac bench's mismatch samples at ff, -40 C with ibias 1.1 times and the driver 20 mV above (ten samples, on the tree of 73c7d9d before the CMFB change) the inputs' error spread with a sigma of 0.89 mV, worth about 0.04 dB of gain and 0.03 % of cutoff.
