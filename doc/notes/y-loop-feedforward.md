# Y loop held at 45 degrees by the positive common-mode loop

After the averager and the smaller capacitors, cmloop run by hand at ff, -40 C (on scratch copies of the work tree between commits f8982fc and a0993a3) gave the Y loop 34 deg of margin. Its phase rose from 0 to about 220 deg before the crossover. The loop through Y's vcp also contains the positive common-mode loop X to Y to X (gm3 and gm2 both invert the common mode), which with Y's CMFB open has a pole in the right half plane near 0.6 w0. Changing Y's proportional gain did not help. A weaker Y loop fell to 26 deg, and a stiffer X raised Y only to 45 deg, whatever its strength.

Two ring units a side with their gates on X now sink current from vcpy, in the ratio of Y's 24 load rings to the 16 rings of its diode. They copy gm3's common-mode current into Y's load bias, so X's common mode no longer reaches Y's, and the positive loop is opened. They carry the part of the diode current that nref carried before, so Y's nref fell by the same amount.

In cmloop run by hand at ff, -40 C the Y margin went from 45 to 54 deg with the feedforward alone. On the extracted core the X loop then fell to 50.8 deg at ff, -40 C (full sign-off run of commit 395a76d), because the core's wiring on vcpx slows its vcp node. Its diode went from 12 to 20 rings with msense 3.2, which keeps its gain and moves the vcp pole up. In the full sign-off run of commit 14c6a68 the worst margins are 65.4 deg (Y) and 68.4 deg (X), both at ff, -40 C, and the least distance of any loop from -1 is 0.69.
