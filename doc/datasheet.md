# lpf250: trimmed 250 MHz gm-C low-pass filter, IHP SG13G2

lpf250 is a second-order low-pass channel filter for the baseband of a wideband receiver. It is a hard macro with a differential input at the driving stage's common mode and AC-coupled source-follower outputs that drive an ADC of 0.5 pF per side. The cutoff (the -3 dB frequency, referred to the gain at 10 MHz) is 250 MHz, and a 5-bit code trims it at power-up through the transconductance of every unit. The transconductors are built from concentric (ring) NMOS and PMOS devices, so each integrating node sees one small drain junction per device.

Each figure below is marked with its source:

- **extracted**: transistors, with the drawn core (lpf_core) extracted by Magic (capacitance only) and the other blocks as schematics with estimated wire loads;
- **model**: the real-number model (model/lpf_model.sv), with parameters from block simulations of the same run;
- **logic**: the trim controller in Icarus or through the OpenROAD flow.

Unless a line says otherwise, the figures come from one run of `.ci/run` on a clean clone of commit 693e18b (2026-12-24, 27.5 minutes on 8 cores; `make test`, which calls `signoff run` on every configuration), and the plots from `doc/plots.py` on that run's folders.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, DC-coupled; common mode equal to vcm |
| outp, outn | output | source-follower outputs, 0.5 pF per side |
| vcm | output | common-mode reference for the driving stage, gate-only |
| ibias | input | bias current into the pin, 20 uA at 27 C, proportional to absolute temperature |
| code4..code0 | input | trim code at CMOS levels, code4 is the MSB |
| vdd, vss | supply | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| ibias at 27 C (PTAT, source resistance 10 MOhm or more) | | 20 | | uA |
| Input common mode (equal to vcm) | 0.44 | | 0.72 | V |
| Source resistance per input side | | 200 | | Ohm |
| Output load per side | | 0.5 | | pF |
| Output common mode | 0.21 | | 0.34 | V |
| Code pins, source resistance | | 1 | | kOhm |

The vcm and output common-mode ranges are from the block benches at the crossings of the ranges (doc/crossings.md, `make crossings` on commit 14c6a68, schematic blocks with the extracted core).

## Trim

The cutoff is set by the DAC current, (18 + code) units of ibias / 48, which every unit's bias follows through the vcm replica. At power-up the system applies a 10 MHz and a 250 MHz tone together, and trim_sar searches for the code where the gain at 250 MHz crosses the gain at 10 MHz minus 3 dB:

1. The common-mode loops settle after the supply ramp (0.28 us at most, extracted).
2. A rising edge on start begins the search at code 10000. For each bit the controller raises meas_request with the code on the pins, and the tester answers with meas_valid and one of meas_above (the cutoff lies above 250 MHz) or meas_below. An answer above clears the bit.
3. After five bits the controller measures the final code and code + 1. done is set when the final code compares below and code + 1 above.
4. fail is set, and the code held, when code 31 compares below, code 0 compares above, the check disagrees, an answer is garbled (both flags or neither, or unknown), or no meas_valid arrives within 4000 clocks.

The handshake is four-phase. meas_valid passes two flip-flops in the controller, meas_request falls when an answer is taken, and the next code is requested only after meas_valid has fallen. The tester must hold meas_above and meas_below with meas_valid until meas_request falls.

| Port | Direction | Description |
|---|---|---|
| clk | input | the tester's clock, 50 MHz |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge starts a search; ignored during a search |
| meas_valid | input | the tester's answer is present |
| meas_above, meas_below | input | one-hot answer for the present code |
| meas_request | output | asks for a comparison at the present code |
| code[4:0] | output | trim code, 10000 after reset |
| busy, done, fail | output | status |

Timing of the trim:

| Item | Value | Source |
|---|---|---|
| Comparisons per trim | 7 | logic |
| Answer time-out | 4000 clocks, 80 us at 50 MHz | logic |
| Handshake overhead per answer | about 8 clocks (160 ns) | cosim |
| Trim on transistors, from start to done | 3.17 us (tt, ss_cold), 3.31 us (ff_hot) | extracted, cosim |

In the cosim bench the tester waits 40 to 300 ns after each code change, longer for larger steps, because the common-mode loops take about 0.3 us to bring the units to a new current, and then correlates over one 100 ns window. A system tester needs the same care: a code next to the boundary is only about 0.06 dB from it, and the check of the final code and code + 1 fails if an answer comes out differently the second time.

## Results

Each row holds at every corner (tt at 1.2 V and 27 C, ss_cold at 1.08 V, ff_hot at 1.32 V, the last two with their passives at the matching ends) and, where the row says so, at both ends of -40 to 85 C. Each row is trimmed at its own corner by its bench's own search. Mismatch uses ten fixed samples, at tt for the trim rows and at tt, ss_cold and ff_hot for gain and peaking.

| Parameter | Conditions | Limit | Worst | Where | Range over the run | Source |
|---|---|---|---|---|---|---|
| Cutoff after trim | tt, 27 C | 237.5 to 262.5 MHz | 246.7 MHz | tt | | extracted |
| Cutoff after trim | every corner, -40 and 85 C | 237.5 to 262.5 MHz | 244.8 MHz | ff_hot, -40 C | 244.8 to 249.0 MHz | extracted |
| Cutoff after trim, mismatch | tt, 10 samples | 237.5 to 262.5 MHz | 244.5 MHz | tt, sample 9 | 244.5 to 249.3 MHz | extracted |
| Trim code found | every corner | found | found | | | extracted |
| Largest cutoff step between codes | every corner, -40 and 85 C | 4 % | 3.24 % | ff_hot, -40 C | 2.96 to 3.24 % (mismatch up to 3.34 %) | extracted |
| Gain at 10 MHz | every corner, -40 and 85 C | -1 to +1 dB | +0.42 dB | ss_cold, -40 C | -0.38 to +0.42 dB | extracted |
| Gain at 10 MHz, mismatch | 10 samples at each corner | -1 to +1 dB | +0.65 dB | ss_cold, sample 6 | -0.51 to +0.65 dB | extracted |
| Passband peaking | every corner, -40 and 85 C | 1 dB | 0.44 dB | ff_hot, -40 C | 0.14 to 0.44 dB (mismatch up to 0.42 dB) | extracted |
| HD3 | 10 MHz, 200 mVpp differential | -32 dBc | -57.4 dBc | ff_hot, -40 C | -69.0 to -57.4 dBc | extracted |
| Output noise | 1 to 500 MHz, differential | 450 uV | 360 uV | ff_hot, 85 C | 289 to 360 uV | extracted |
| Power | tt | 5 mW | 3.46 mW | tt | | extracted |
| Common-mode phase margin | X and Y loops, codes 0 and 31 | 45 deg | 65.4 deg | ff_hot, -40 C, Y loop | 65.4 to 106.2 deg | extracted |
| Common-mode settling to 10 mV | supply ramp and latched start, codes 0 and 31 | 1 us | 0.28 us | ss_cold, -40 C | 0.09 to 0.28 us | extracted |
| Output coupling high-pass corner | every corner, -40 and 85 C | 1 MHz | 0.80 MHz | ff_hot, -40 C | 0.53 to 0.80 MHz | extracted |
| Cutoff after trim by trim_sar in the loop | each corner at its own temperature | 237.5 to 262.5 MHz | 246.7 MHz | tt | 246.7 to 248.8 MHz | extracted, cosim |
| Trim in the loop ends done without fail | each corner | done | done | | codes 7, 15, 4 | extracted, cosim |
| Model cutoff against the transistors | at the transistors' code, each corner | 3 % | 0.64 % | ss_cold | 0.10 to 0.64 % | model |
| Model trim code against the transistors | each corner | 1 step | 1 step | ss_cold | 0 to 1 step (codes 14 against 15) | model |
| Controller bench failures | Icarus, on the model | 0 | 0 | | | logic |
| Outputs unknown after reset | every output | 0 | 0 | | | logic |
| Code error with gm scaled by known factors | 0.85, 1.15, 0.6 and 1.6 | 0 steps | 0 | | | logic |
| Missing and garbled answers flagged | time-out; both, neither, unknown | flagged | flagged | | | logic |
| Routing violations | stock OpenROAD flow | 0 | 0 | | | logic, flow |
| Setup slack | 50 MHz, slow and fast, 5 % derate | 0 ns | 14.51 ns | | | logic, flow |
| Hold slack | slow and fast, 5 % derate | 0 ns | 0.124 ns | | | logic, flow |

Beside the limits, the same run gives: the cutoff after trim within 3 % at every corner (244.8 MHz worst), HD3 within -38 dBc everywhere (-57.4 dBc worst), and every common-mode loop at least 0.69 from -1 over the whole sweep (Y loop, ff_hot, -40 C). Untrimmed, at code 12, the cutoff spreads from 232.7 MHz (ss_cold, 85 C) to 299.7 MHz (ff_hot, -40 C), and the code set at 27 C moves the cutoff by -1.6 to -3.8 % at the temperature ends, which is why the trim runs at power-up in the system's own temperature.

Trim codes found by the transistor benches in the same run:

| Corner | 27 C | -40 C | 85 C | fc at codes 0 and 31, -40 C | fc at codes 0 and 31, 85 C |
|---|---|---|---|---|---|
| tt | 7 | 8 | 9 | 199.5 / 345.1 MHz | 200.5 / 328.3 MHz |
| ss_cold | 14 | 15 | 17 | 178.3 / 301.7 MHz | 180.0 / 276.8 MHz |
| ff_hot | 3 | 3 | 4 | 223.6 / 388.4 MHz | 223.1 / 366.2 MHz |

Records of the model outside CI, each named with its commit: the trimmed cutoff over the corner and temperature grid (doc/records/model-grid.md, commit db4a21d: model within 0.64 % of the transistors, codes equal except 14 against 15 at ss_cold, -40 C), the calibration over 300 gm draws (doc/records/model-calibration.md, commit 67ea270 with uncommitted changes: every draw trimmed, 243.9 to 250.0 MHz), and HD3 against amplitude (doc/records/model-hd3.md, below).

## Curves

Response at the trimmed code at each corner (extracted, from the model bench's transistor sweep):

![response](plots/response.png)

Cutoff against code at both temperature ends of every corner (extracted, trim bench). The band is 237.5 to 262.5 MHz.

![fc against code](plots/fc_code.png)

HD3 at 10 MHz against the differential input amplitude after trim (extracted transistors at 100, 200 and 400 mVpp as points, the model with its cubic term fitted at 100 and 400 mVpp as lines; doc/records/model-hd3.md, `make model-hd3` on commit db4a21d, whose tree held the uncommitted grid record). One cubic term leaves the model within 2.5 dB of the transistors at the fit amplitudes (ff_hot, 400 mVpp, worst) and within 1.5 dB at 200 mVpp, which the fit does not use. The model's curve below about 100 mVpp is its floor, the start's tail in the measuring window (-77 to -81 dBc with k3 = 0):

![HD3 against amplitude](plots/hd3.png)

Output noise density, differential, at the trimmed code (extracted, noise bench, .noise; ngspice's devices are silent in transient, so no transient noise was run):

![noise](plots/noise.png)

Drawn core, 84.85 by 47.4 um (layout/lpf_core.tcl):

![lpf_core](lpf_core.png)

## What was not run

- HD3 against amplitude on transistors: the hd3 bench in CI runs at 200 mVpp only, and the record runs the transistors at 100, 200 and 400 mVpp; the curve between them is the model's.
- Noise is from .noise on the linearised circuit. ngspice has no periodic noise analysis.
- The buffer, the CMFBs and the DAC are schematics with estimated wire loads. Only lpf_core is drawn and extracted.
- The controller is not drawn into the macro. Its OpenROAD run is a block of its own, and its placement beside the analog core and the clock's route from the tester are not analysed.
- The trim in the loop runs at the three nominal corners, each at its own temperature, without mismatch.
