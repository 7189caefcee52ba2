# Common-mode settling with a bias current that rises with the supply

The startup bench once fed ibias from a current source that already carried its whole current in the operating point at t = 0, where vdd is 0. The DAC then held tune_dac's PMOS mirror gate low before the supply rose, and the mirror conducted as soon as it could. A bias generator on the same supply gives no current until the supply is up, so the fixture's source now rises from zero with vdd, and the bench loads the vcm pin with 1 pF as well as 0.5 pF. On the signed-off circuit (`signoff sim signoff/filter.toml startup --corner ss_cold` on commit 73d7e31) fourteen of the sixteen starts at ss_cold still had a common mode more than 10 mV from vref when the run stopped at 0.95 us.

## Cause

We ran probe decks built from the startup bench's netlist, with the waveforms saved, at ss_cold, -40 C, code 0, 1 pF. Two slow steps add up.

- The mirror gate holds 19 PMOS units of 64 by 2 um. It follows the supply up to 1.03 V by 0.1 us, before the DAC has any current, and the DAC's 17 units at code 0 then pull it down alone: 0.79 V at 0.4 us, 0.66 V at 0.6 us, 0.62 V final. Until then vref sags to 0.25 V and X collapses to 0.02 V.
- The vcm servo then has to move the pin up from about 0.15 V. Its cascodes had their gates on the pin, so with the pin low the pair's drains and the tail had no headroom, and the pin rose at 0.2 to 0.3 V/us instead of the tail's 0.7 V/us into cint and the pin's load. The inputs follow the pin, and their common mode was still 10 mV below vref at 1.6 us.

## Fix

- A start-up for the mirror. A PMOS copy of the mirror at 5/64 of a unit is compared with one DAC cell biased like the others. While the copy carries less, an inverter drives kick high and an NMOS pulls the mirror gate down. The copy carries 1.33 cells at code 0, so kick lets go at three quarters of the final current at code 0 and earlier at higher codes, and it rests at vss once the mirror is up. Because both sides scale with ibias, the comparison also holds while ibias itself is still rising.
- While kick is high, a transmission gate holds the pin at vref, so the servo starts near its final value.
- The servo's cascodes have their gates on vref. Both pair drains still sit at the same voltage, and the servo's offset at five corners and codes 0, 16 and 31 is within 0.5 mV of the figures taken with the gates on the pin on an earlier tree (note on the offset of the vcm servo).

## Attempts

Each was run in probe decks on the tree after commit 73d7e31, with the ramp start and 1 pF on the pin, at ss_cold at both temperature ends with codes 0 and 31 and at tt and ff_hot, 85 C, code 0, unless a line says otherwise.

- A pull-down on the mirror gate released by an NMOS with its gate on vref against a weak pull-up, with the cascodes still on the pin. The start at ss_cold, -40 C, code 0 (the one case run) took 1.12 us, the servo now the slow step.
- The same with the cascodes on vref, over all 48 starts of the bench at the three corners: 0.94 us at worst (ss_cold, 85 C, code 0). There the NMOS let go with vref near 0.27 V, before the mirror conducted, and the pull-down came back on in a second pulse.
- The comparing start-up with the cascodes on the pin: 1.11 us, the servo alone slow. With the precharge added, 0.90 us, because kick lets go at code 31 while vref is still rising and the servo must again pull the pin up.
- The comparing start-up with the cascodes on vref: 0.86 us, and with the precharge 0.72 us over all 48 starts, which is the design.

The bench's sixteen starts at ss_cold then settle in 0.46 to 0.71 us, the latest at 85 C, code 31, ramp start, 1 pF. The servo's margins moved by at most 2.6 deg (cmloop at the three corners), and the model's parameters at tt by at most 0.4 % (gx_extra, the small conductance at X besides the units).
