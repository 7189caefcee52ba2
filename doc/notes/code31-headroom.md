# Headroom at the top of the trim range

Code 31 is used only at the slow end, and ss at 85 C and 1.08 V is where it leaves the least room. The spare range counted at code 31 (code 31 against 250 MHz at ss, 85 C) is only real if the filter still works there.

With no signal, an operating-point deck run by hand under `signoff sim --schematic` at ss_cold, 85 C and code 31 (work tree between commits ffa2c93 and bee7165) gave these drain voltages above saturation:

| Device | Before | After |
|---|---|---|
| CMFB sense pair, X and Y | 46 and 48 mV | 133 and 138 mV |
| CMFB reference sinks, X and Y | 56 and 50 mV | 57 and 50 mV |
| Feedforward rings | 51 mV | 50 mV |
| PMOS loads | 70 to 73 mV | 72 to 73 mV |
| DAC cascode | 83 mV | 83 mV |
| Follower sinks | 90 mV | 90 mV |

The sense pair's drain sits a PMOS Vsg below the supply. Its mirror is now 12 um wide in two fingers (was 6 um in one, the pull-down's copy scaled with it), which raised the drain by 90 mV. The worst common-mode margin fell from 66.6 to 61.7 deg (cmloop at ff_hot, -40 C, same work tree).

The loads and the feedforward rings are drawn in the core, and their headroom is set by vcm and vcpy, which the rings' current density fixes. A 200 mVpp differential swing takes about 50 mV a side, so on the peaks the loads keep about 20 mV and the feedforward rings touch triode. The sinks and the DAC cascode carry no signal. The filter still works there: HD3 at code 31 is -62.9 dBc at ss_cold, 85 C, and the X and Y loops keep 101.3 and 75.5 deg (hd3 with fixed_code = 31 and cmloop, `signoff sim` on commit fa7740a). The rows hd3_code31, cm_phase_margin_x_code31 and cm_phase_margin_y_code31 hold it in CI. The whole range of 32 codes is usable.
