# 250 MHz gm-C channel filter for IHP SG13G2

A trimmed second-order Butterworth low-pass for the baseband of a wideband receiver, built as a hard macro on IHP SG13G2 with sg13_lv devices, cap_cmim capacitors and rppd resistors. The cutoff (the -3 dB frequency) is 250 MHz and is held within 5 % at every corner by a 5-bit trim code that tunes the transconductance. The supply is 1.08 to 1.32 V over -40 to 85 C.

The transconductors are pseudo-differential NMOS pairs with PMOS current-source loads, and every device on an integrating node is a concentric (ring) device. The inner drain is one contact, 0.38 um square, and the source is the outer ring, so a node sees a small drain junction next to its gate load. The schematic carries the ring's equivalent W and its AD, PD, AS and PS.

## Block diagram

```
            lpf_core (drawn core)
  inp  ->  gm1 (4) --> X --- gm3 (3) --> Y --+--> buffer --> outp
  inn       gq (3) <-'  ^              |     |   (AC-coupled     outn
                        '--- gm2 (3) <-'     |    source
            Cx, Cy: cap_cmim                  |    followers, 0.5 pF
                                              |    ADC load)
  cmfb at X (vcpx)    cmfb at Y (vcpy)        |
        ^  irefx           ^  irefy           | vbb, ibuf
        '--------- tune_dac ------------------'
  ibias (20 uA PTAT) ->  5-bit current DAC, (18 + code) units, vcm replica
  code4..code0       ->
```

Numbers in brackets are ring units. Each unit is one gm_cell: a ring NMOS a side with three ring PMOS loads a side.

| Block | File | Contents |
|---|---|---|
| gm_cell | spice/gm_cell.spice | pseudo-differential unit, inverting on each side |
| lpf_core | spice/lpf_core.spice | gm1, gm2, gq, gm3 and the four integrating capacitors |
| cmfb | spice/cmfb.spice | current-mode common-mode feedback for one node, with an integral path referred to vcm and a pull-down for a latched start |
| tune_dac | spice/tune_dac.spice | 5-bit binary-weighted DAC, vcm replica, reference copies, vbb and the buffer bias |
| buffer | spice/buffer.spice | AC-coupled NMOS source followers into the ADC |
| lpf_top | spice/lpf_top.spice | the macro, with estimated wire loads between blocks |

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, DC-coupled, common mode equal to vcm |
| outp, outn | output | follower outputs into the ADC, 0.5 pF per side |
| vcm | output | common-mode reference for the driving stage, gate-only |
| ibias | input | 20 uA into the pin at 27 C, proportional to absolute temperature; the pin sits at 0.55 to 0.8 V |
| code4..code0 | input | trim code at CMOS levels, code4 is the MSB |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

All figures are from the schematic with estimated wire loads, from `signoff run signoff/filter.toml` on commit cb182ed (2026-12-24). Nothing is extracted yet. Each row is trimmed at its own corner, and mismatch uses ten fixed seeds at tt.

| Row | Limit | Worst | Where | Range over the run |
|---|---|---|---|---|
| Cutoff after trim, tt | 237.5 to 262.5 MHz | 245.6 MHz | tt | |
| Cutoff after trim | 237.5 to 262.5 MHz | 244.9 MHz | ff_hot, 85 C | 244.9 to 248.9 MHz |
| Cutoff after trim, mismatch | 237.5 to 262.5 MHz | 246.2 MHz | tt, sample 8 | 246.2 to 249.8 MHz |
| Trim code found | found | found | every corner and sample | |
| Largest step between codes | 4 % | 3.41 % | ff_hot, -40 C | 3.25 to 3.41 % (mismatch up to 3.50 %) |
| Gain at 10 MHz | -1 to +1 dB | -0.97 dB | ff_hot, 85 C | -0.97 to +0.08 dB |
| Gain at 10 MHz, mismatch | -1 to +1 dB | -0.68 dB | tt, sample 8 | -0.68 to +0.08 dB |
| Passband peaking | 1 dB | 0.37 dB | ss_cold | 0.30 to 0.37 dB (mismatch up to 0.49 dB) |
| HD3, 10 MHz, 200 mVpp differential | -32 dBc | -36.7 dBc | ss_cold | -48.7 to -36.7 dBc |
| Output noise, 1 to 500 MHz | 450 uV | 262 uV | ff_hot | 211 to 262 uV |
| Power at typical | 5 mW | 4.04 mW | tt | |
| Common-mode phase margin | 45 deg | 53.8 deg | ss_cold | 53.8 to 70.7 deg |
| Common-mode settling | 1 us | 0.26 us | ss_cold, 85 C | 0.016 to 0.26 us |
| High-pass corner (project row) | 1 MHz | 0.81 MHz | ff_hot, -40 C | 0.54 to 0.81 MHz |

Stretch rows: the cutoff after trim is within 3 % at every corner (244.9 MHz worst), and HD3 misses -38 dBc at ss_cold (-36.7 dBc). The gain at 10 MHz has only 0.03 dB of margin at ff_hot, 85 C, where the follower and the core's output conductance lose the most.

The trim codes, the untrimmed spread and the drift with the 27 C code frozen, from the same run:

| Corner | Code | fc at code 12 | fc at codes 0 and 31 | Drift with the 27 C code |
|---|---|---|---|---|
| tt, 27 C | 11 | 250.2 MHz | 185.6 / 323.5 MHz | |
| tt, -40 C | 12 | 248.9 MHz | 183.8 / 325.7 MHz | -0.6 % |
| tt, 85 C | 14 | 240.5 MHz | 179.6 / 306.8 MHz | -3.8 % |
| ss_cold, -40 C | 19 | 220.2 MHz | 163.8 / 285.4 MHz | +0.04 % |
| ss_cold, 85 C | 24 | 212.6 MHz | 160.3 / 262.7 MHz | -4.7 % |
| ff_hot, -40 C | 6 | 282.2 MHz | 208.1 / 369.7 MHz | -0.4 % |
| ff_hot, 85 C | 7 | 270.5 MHz | 202.5 / 345.9 MHz | -3.8 % |

The untrimmed spread at code 12 is -15 % / +13 % around 250 MHz. The range left above the slow, hot corner is 5 % (262.7 MHz at code 31), which extracted node capacitance will use up in part.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It judges every row of the specification over the corners and mismatch samples, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. It also needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 (the test command installs pytest and numpy in `build/venv`).

Two commands:

```
make typical     # the filter at the typical corner: the trim search and the trimmed cutoff
make test        # unit tests of the measurements, then signoff run on every configuration (what CI runs)
```

`.ci/run` installs the Python packages and calls `make test`. A whole `signoff run` took 11 to 12 minutes on 8 cores in the runs on cb182ed.

## Benches

Every bench is a plain ngspice deck under `benches/` around `benches/fixture.spice`, which drives the macro as it will be used: the input from a stage whose output common mode is vcm, through 200 Ohm a side; the PTAT reference from a source with 10 MOhm output resistance; the code pins through 1 kOhm at the supply's level; and 0.5 pF a side at the outputs. Benches that need the trimmed code run their own search (`benches/search.spice`). It follows the controller's rule: five bits from 10000, then the final code must compare below 250 MHz and code + 1 above.

| Bench | Prints |
|---|---|
| trim (benches/trim.py) | found, code, fc_mhz, max_step_pct, fc_nominal_mhz (code 12), fc_code0_mhz, fc_code31_mhz, code_27c, drift_pct |
| ac | gain_10m_db, peaking_db (largest gain above 10 MHz less the 10 MHz gain), fc_mhz, hp_corner_mhz |
| hd3 | hd3_dbc at 10 MHz and 200 mVpp differential, from Fourier correlators over four periods |
| noise | noise_uv, differential output noise from 1 to 500 MHz from .noise |
| power | power_mw from a transient |
| cmloop | pm_deg, crossover and low-frequency sign of each CMFB loop at codes 0 and 31, by Tian's double injection at the opened vcp net (post script benches/loopgain.py) |
| startup | settle_us after a 100 ns supply ramp and after a start from X at vss and Y at vdd, codes 0 and 31 |

`make crossings` runs the block benches under `benches/blocks/` (gm_cell, cmfb, tune_dac and buffer) and the trim bench at the crossings of the supply, temperature and passive ranges, outside the sign-off, and writes their figures to `doc/crossings.md`.

## Notes on the measurements

- The Y loop stabilises the positive common-mode loop through X (gm3 and gm2 both invert the common mode), so its loop gain is negative at low frequency and cmloop prints a sign of -1 for it. The margin is the distance of T from -1 at the crossover, folded into one turn. The start-up bench shows that the closed loop settles.
- cmloop prints no separate vcp pole. The Y loop's phase does not follow a simple pole pattern, so the margin and crossover stand for it.
- rppd resistors make noise in .noise. In a .noise run of one 118.5 kOhm rppd alone at tt, done by hand, it gave 44.3 nV/rtHz against 4kTR = 44.3 nV/rtHz, so the noise row counts the buffer's bias resistors.
- The MIM bottom-plate stray is not in the kit's cap_cmim model. The buffer adds it as an estimate (cparasitic), and the core has its capacitors' bottom plates on vss.
- Every figure is from the schematic with estimated wire loads. Nothing is drawn yet, so no figure is extracted.

## Departures from the plan

- cmfb has a vcm port beside the plan's ports. Its integral path compares the node with a copy of the reference whose gate is vcm, so that gm1 (biased from vcm by the driving stage) and gm2 (biased from Y) share one reference.
- Each CMFB has an integral path beside the plan's proportional path, because the proportional path alone left 10 to 20 mV of common-mode error over codes.
- The load rings are L = 0.3 um, three a side in each gm_cell, and gq is three units.
- vbb sits 0.125 V above vcm at tt, not 0.3 V, to stay below vdd - 0.15 V at ss, 85 C and code 31.

## Design notes

The design review is in `doc/design_review.rst`, and each design failure met on the way has a short note in `doc/notes/`.
