# Loss canceller on Y that did not track the loads

The cross-coupled pair on Y was a plain device of W 0.65 um and L 2 um, whose threshold (0.23 V) does not follow the rings' (0.32 V at L 0.3 um). Its current is set by Y's common mode against that threshold, so it cancelled 56 % of Y's loss at tt, 77 % at ff, -40 C and 37 % at ss, 85 C at the trimmed code, and 25 to 79 % over codes 0 to 31. Y's net conductance spread from about 13 to 111 uS a side (the Y node deck's two-injection measurement at 10 MHz, run by hand on scratch copies of the extracted netlist, work tree between commits ffa2c93 and bee7165), and the gain at 10 MHz from -0.38 to +0.42 dB at the trimmed codes.

## Fix

Each side of the pair is now two of the ring's gate fingers (W 0.38 um, L 0.3 um) in series, drawn on one diffusion in the core's centre. The pair runs at the rings' threshold and current density, at an eighth of a ring unit, so its gm follows the rings' over process, temperature and code. It needs no new port.

A pair biased through a tail from the DAC was tried as well, in runs by hand on scratch copies of the extracted netlist. It made the cancellation independent of Y's common mode, but tracked the loads no better over code and temperature, and it needs either a core port or two more sinks on X in the core.

In the same runs, at every corner and both temperature ends, the stacked pair cancelled 41 to 55 % of the loss at codes 0 and 31, except at ss, 85 C and code 31 (28 %), where the loads near triode raise the loss. The net conductance spread from 23 to 101 uS a side, and the gain at the trimmed codes from -0.31 to +0.32 dB. The canceller raised Q slightly, so every corner trimmed about one code lower, and the range was no longer centred (code 0 at ff, -40 C reached 228.9 MHz, code 31 at ss, 85 C 278.4 MHz, trim bench on commit 4bec758). The DAC's base went from 18 to 17 units, which puts them at 221.3 and 277.3 MHz (commit 53ab119).

`make y-node` writes Y's net conductance and the gain at codes 0, trimmed and 31 at every corner into the Y node record.
