# Common-mode settling with a bias current that rises with the supply

The startup bench once fed ibias from a current source that already carried its whole current in the operating point at t = 0, where vdd is 0. The DAC then held tune_dac's PMOS mirror gate low before the supply rose, and the mirror conducted as soon as it could. A bias generator on the same supply gives no current until the supply is up, so the fixture's source now rises from zero with vdd, and the bench loads the vcm pin with 1 pF as well as 0.5 pF. On the signed-off circuit (`signoff sim signoff/filter.toml startup --corner ss_cold` on commit 73d7e31) fourteen of the sixteen starts at ss_cold still had a common mode more than 10 mV from vref when the run stopped at 0.95 us.

## Cause

We ran probe decks built from the startup bench's netlist, with the waveforms saved, at ss_cold, -40 C, code 0, 1 pF. Two slow steps add up.

- The mirror gate holds 19 PMOS units of 64 by 2 um. It follows the supply up to 1.03 V by 0.1 us, before the DAC has any current, and the DAC's 17 units at code 0 then pull it down alone: 0.79 V at 0.4 us, 0.66 V at 0.6 us, 0.62 V final. Until then vref sags to 0.25 V and X collapses to 0.02 V.
- The vcm servo then has to move the pin up from about 0.15 V. Its cascodes had their gates on the pin, so with the pin low the pair's drains and the tail had no headroom, and the pin rose at 0.2 to 0.3 V/us instead of the tail's 0.7 V/us into cint and the pin's load. The inputs follow the pin, and their common mode was still 10 mV below vref at 1.6 us.

## Fix

- A start-up for the mirror. A PMOS copy of the mirror at 5/16 of a unit feeds an NMOS mirror that pulls kick down, and four DAC cells biased like the others pull it up through a PMOS mirror. While the copy carries less than the cells, kick is high and an NMOS pull-down draws the mirror gate down. kick lets go at three quarters of the copy's final current at code 0 and at a quarter at code 31, and since the copy carries more than the cells at every code, a code step never sets it. At rest kick sits at 0.01 to 0.07 V (operating points of the startup bench's netlist on commit 3b061a0, at five corners and codes 0, 16 and 31), and a diode in the pull-down's source, fed by a third copy of the cells' current, holds the source 0.2 to 0.4 V up. The pull-down then leaks 0.3 nA at ff_hot, 85 C, code 5, against 11.1 uA in the mirror. The start-up draws 8.6 uA from the supply at tt, 27 C, code 8.
- While kick is high, an NMOS switch holds the pin at vref, so the servo starts near its final value. An inverter for a PMOS half made source stepping fail in the model bench's deck with X and Y held, so the switch has no PMOS half.
- The servo's cascodes have their gates on vref. Both pair drains still sit at the same voltage, and the servo's offset at five corners and codes 0, 16 and 31 is within 0.5 mV of the figures taken with the gates on the pin on an earlier tree (note on the offset of the vcm servo).
- The model bench's deck with X and Y held tries gmin stepping before source stepping again. With four reference cells its operating points failed source stepping at ss_cold and then the transient fallback too, while gmin stepping found them, and at ff_hot the reverse. Which method fails moved with small changes to the start-up (five cells failed at ff_hot instead), so the deck keeps both. That was not enough: the model grid record on commit 207db41 found no operating point at tt, -40 C, where gmin stepping, source stepping and the transient fallback all failed after 9 minutes. The deck now also sets a nodeset of kick at vss, where the start-up rests in every operating point. The same deck then converged at once (35 s), the model's rows at the three corners of CI came out as in the CI run of 207db41 to every printed digit, and the parameters at tt moved in their seventh digit.
- The fixture's bias source follows the supply only in the startup bench (bias_follows_supply). Elsewhere the supply is fixed and the dependence only cost Newton iterations while an operating point stepped its sources.

## Attempts

Each was run in probe decks on the tree after commit 73d7e31, with the ramp start and 1 pF on the pin, at ss_cold at both temperature ends with codes 0 and 31 and at tt and ff_hot, 85 C, code 0, unless a line says otherwise.

- A pull-down on the mirror gate released by an NMOS with its gate on vref against a weak pull-up, with the cascodes still on the pin. The start at ss_cold, -40 C, code 0 (the one case run) took 1.12 us, the servo now the slow step.
- The same with the cascodes on vref, over all 48 starts of the bench at the three corners: 0.94 us at worst (ss_cold, 85 C, code 0). There the NMOS let go with vref near 0.27 V, before the mirror conducted, and the pull-down came back on in a second pulse.
- A copy of the mirror against one DAC cell, whose node drove the pull-down through an inverter, with a transmission gate holding the pin at vref: 1.11 us with the cascodes on the pin, 0.90 us with the precharge added, and 0.72 us over all 48 starts with the cascodes on vref as well (commit b5d7057). Its clean-clone CI passed but took 154 core-minutes against 116 before. The inverter in the pull-down's loop raised the Newton iterations of every operating point by 78 % against the signed-off circuit in a sweep of eight codes at tt, 85 C, and every bench that searches a code paid for it. The design below needs 13 % more iterations than the signed-off circuit in the same sweep, and the servo's cascodes on vref alone, with no start-up, 9 %.
- The same comparison without the inverter, kick taken from an NMOS mirror of the copy against a PMOS mirror of one cell: kick rested at 0.12 V at ff_hot, 85 C, and the pull-down's leakage moved vref by 3 mV. A diode in the pull-down's source removed the leakage but weakened the pull, and with one reference cell kick let go at a quarter of the final current at code 31 (0.74 us).
- With the reference that follows the code and a wider NMOS mirror, which rests in weak inversion, the worst of all 48 starts was 0.73 us with an NMOS switch for the precharge and 0.66 us with a transmission gate driven through an inverter. The inverter made the model bench's operating point with X and Y held fail its source stepping and fall back to a transient, so the switch is an NMOS alone.
- With the diode in the pull-down's source unbiased, the pull-down leaked 46 nA at ff_hot, 85 C, code 5, 0.4 % of the mirror's current. In the model bench at ff_hot the transistors then trimmed to code 4 and not 5, one step from the model.
- With the diode biased and a reference that followed the code's upper bits (4 cells, and 4, 2 and 1 more switched by code4, code3 and code2), kick let go at 0.64 to 0.78 of the final current at every code, and the worst start was 0.73 us (commit e978fef). But a code step could then set kick during a trim: from code 0 to 16 the cells go from 4 to 8 while the copy still carries 5.3 until the mirror follows. With four fixed cells a code step never sets it, and the worst start is 0.76 us, which is the design.

The bench's 48 starts then settle in 0.76 us or less (probe decks, all three corners), the latest at ss_cold, 85 C, code 31, ramp start, 1 pF. The clean-clone CI run of commit 207db41 gives the same: 0.27 to 0.76 us over the 48 starts, 0.758 us at worst there, with the servo's margins at 59.4 deg (slowest driving stage) and 76.5 deg (fastest), both at ff_hot, -40 C, code 31. The servo's margins moved by at most 2.5 deg (cmloop at the three corners), and the model's parameters at tt by at most 0.4 % (gx_extra, the small conductance at X besides the units).

## The design review

Commit b5d7057 wrote the design review again with its new row in place of everything after the first table's sixth row, which deleted 35 rows in six tables while the introduction still named them. Commit 207db41 restored the file of commit d6bf8d6 and appended the row as the sixth table's seventh.
