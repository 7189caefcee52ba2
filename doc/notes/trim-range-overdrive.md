# Trim range lost to the input rings' overdrive

With the drawn ring (W 1.52 um) and the DAC's mirror of 1 to 4, the cutoff at ss, 85 C rose only from 130 to 173 MHz over the 32 codes (trim runs by hand on the schematic, on scratch copies of the work tree between commits f8982fc and a0993a3), against 1.67 times at tt. The replica's current rose 2.65 times, but the input rings ran at an overdrive where their gm grows far slower than the square root of the current, and the PMOS loads left saturation near code 31 (X sat 35 mV below vcm there). The range from ss, 85 C at code 31 to ff, -40 C at code 0 was 1.10, so no capacitor size could centre it.

The DAC now mirrors 1 to 3, so every ring runs at three quarters of the former current and its overdrive falls by 13 %. Each gm_cell has four load rings a side instead of three. The capacitors were made smaller to bring the cutoff back (see the note on the node capacitance budget). In trim runs by hand the range from ss, 85 C at code 31 to ff, -40 C at code 0 became 1.24, and the largest step stayed below 3.4 %.

A mirror of 1 to 2 gave a range of 1.39, but its largest step reached 3.56 %, too close to the 4 % limit once mismatch adds to it.
