# lpf250: trimmed 250 MHz gm-C low-pass filter, IHP SG13G2

lpf250 is a second-order low-pass channel filter for the baseband of a wideband receiver. It is a hard macro with a DC-coupled differential input, a common-mode reference pin (vcm) for the driving stage, and AC-coupled source-follower outputs that drive an ADC of 0.5 pF per side. The cutoff (the -3 dB frequency, referred to the gain at 10 MHz) is 250 MHz, and a 5-bit code trims it at power-up through the transconductance of every unit. The transconductors are built from concentric (ring) NMOS and PMOS devices, so each integrating node sees one small drain junction per device.

Each figure below is marked with its source:

- **extracted**: transistors, with the drawn core (lpf_core) extracted by Magic (capacitance only) and the other blocks as schematics with estimated wire loads;
- **model**: the real-number model (model/lpf_model.sv), with parameters from block simulations of the same run;
- **logic**: the trim controller in Icarus or through the OpenROAD flow.

Unless a line says otherwise, the figures come from one run of `.ci/run` on a clean clone of commit 4b698f0 (2026-12-26, 23 min 33 s on 8 cores; `make test`, which calls `signoff run` on every configuration), and the plots from `doc/plots.py` on that run's folders.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, DC-coupled. The driving stage sets its common mode from vcm through its own common-mode loop, within +-20 mV of vcm, and the servo moves vcm until this common mode equals vref |
| outp, outn | output | source-follower outputs, 0.5 pF per side |
| vcm | output | the driving stage's common-mode reference, driven by the vcm servo. A gate-only load is assumed |
| ibias | input | bias current into the pin, 20 uA at 27 C, proportional to absolute temperature. The common-mode settling figure holds with a bias current that rises from zero together with the supply, as from a bias generator on the same vdd, and with 0 to 1 pF on vcm |
| code4..code0 | input | trim code at CMOS levels, code4 is the MSB |
| vdd, vss | supply | |

## Common mode

The replica in tune_dac turns the DAC current into the internal reference vref, and both common-mode loops hold their node (X and Y) at vref. Every NMOS ring is then biased as the replica, provided that the inputs sit at vref too. The vcm pin is therefore not vref. A slow servo in tune_dac compares the inputs' mean, taken through rppd, with vref and moves the pin until the two agree, so that the driving stage's own common-mode offset reaches neither the gain nor the cutoff. The pin ends one driving-stage offset away from vref.

The servo's loop runs through the driving stage's common-mode loop. It is judged with the slowest driving stage that we state and no load on the pin, and with the fastest and 1 pF (rows servo_margin_slow_driver and servo_margin_fast_driver). The servo's integrating capacitor hangs from vref, so the pin follows a code step at once and the trim needs no extra settling for it.

At power-up the PMOS mirror that copies the DAC current has a large gate that rises with the supply. A start-up in tune_dac compares a small copy of the mirror with four DAC cells, pulls the gate down until the mirror carries three quarters of its code 0 current, and holds the vcm pin at vref through an NMOS switch meanwhile, so the servo starts near its final value. Once the mirror is up, the start-up rests with its pull-down off and draws about 9 uA (tt, 27 C, code 8; an operating point of the startup bench's netlist on commit 3b061a0, the present circuit). The settling is judged with a bias current that rises from zero with the supply and with 0.5 pF and 1 pF on the pin.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| ibias at 27 C (PTAT, source resistance 10 MOhm or more) | 18 | 20 | 22 | uA |
| Driving stage's common-mode offset from vcm | -20 | | 20 | mV |
| Driving stage's common-mode loop bandwidth | 10 | | 1000 | MHz |
| Load on the vcm pin | 0 | | 1 | pF |
| Source resistance per input side | | 200 | | Ohm |
| Output load per side | | 0.5 | | pF |
| Code pins, source resistance | | 1 | | kOhm |

The ibias tolerance and the driving stage's offset hold together at every corner. With mismatch at ff_hot, -40 C, one sample of ten steps more than 4 % between codes with or without them, and every sample still trims within 243.2 to 249.5 MHz (see Results). The rows judge the two at once where they bind the trim range (0.9 times ibias with the driving stage 20 mV below vcm at ss_cold, 85 C, and 1.1 times with 20 mV above at ff_hot, -40 C), and ibias alone where it binds the follower's sinks, vbb and the output common mode.

| Characteristic | Value |
|---|---|
| Inputs' common mode, after the servo | vref, which lies at 0.44 to 0.71 V over the crossings and codes (tune_dac's bench with the servo sensing its own pin, crossings record, commit 207db41) |
| Trimmed cutoff against the driving stage's common mode | at most 0.12 %/mV (row fc_driver_sensitivity), figure under Results |
| Output common mode | held to at least 0.2 V and at most 0.37 V at the ends of the ibias tolerance that bind it (rows out_cm_ibias_high and out_cm_ibias_low), figures under Results |
| ibias pin voltage at 20 uA | 0.55 to 0.79 V over the crossings (crossings record, commit 207db41) |

## Trim

The cutoff is set by the DAC current, (17 + code) units of ibias / 48. The PMOS mirror copies it three times into each CMFB reference and twelve times into the replica's four ring units, so every input ring carries (17 + code) units of ibias / 16. At power-up the system applies a 10 MHz and a 250 MHz tone together, and trim_sar searches for the code where the gain at 250 MHz crosses the gain at 10 MHz minus 3 dB:

1. The common-mode loops and the vcm servo settle after the supply ramp (common-mode settling under Results).
2. A rising edge on start begins the search at code 10000. For each bit the controller raises meas_request with the code on the pins, and the tester answers with meas_valid and one of meas_above (the cutoff lies above 250 MHz) or meas_below. An answer above clears the bit.
3. After five bits the controller measures the final code and then code + 1. done is set, with the final code on the pins, when the final code compares below and code + 1 above. A check answered the other way is asked once more, and the trim fails only when the second answer agrees with the first.
4. fail is set when the search ends at code 31, which has no code + 1, when a check fails twice (code 0 comparing above included), when an answer is garbled (both flags or neither, or unknown), or when meas_valid does not rise, or does not fall, within 4000 clocks.

Every fail leaves the search's result on the code pins: the last code that compared below, or 00000 when none did.

The handshake is four-phase, so it needs no shared clock. clk is the controller's own clock, and the tester answers in its own time. meas_valid passes two flip-flops, meas_request falls when an answer is taken, and the next code is requested only after meas_valid has fallen. A new search also waits for meas_valid low before its first request.

| Port | Direction | Description |
|---|---|---|
| clk | input | the controller's own clock, 50 MHz in the flow's constraints |
| rst_n | input | reset, active low. Asserted asynchronously and released through two flip-flops, so the controller leaves reset at the second rising edge of clk after rst_n rises |
| start | input | a rising edge starts a search, ignored during a search. Passes two flip-flops |
| meas_valid | input | the tester's answer is present. Asynchronous to clk, passes two flip-flops |
| meas_above, meas_below | input | one-hot answer for the present code. Set no later than meas_valid and held until meas_request falls |
| meas_request | output | asks for a comparison at the present code, falls when an answer is taken |
| code[4:0] | output | trim code, 10000 after reset |
| busy, done, fail | output | status |

The flow times no input against clk. rst_n is a false path, and start and the three answer inputs are held to the registers by a maximum delay of one clock period, so the answer flags have settled a period before they are read.

Timing of the trim:

| Item | Value | Source |
|---|---|---|
| Comparisons per trim ending done | 7, up to 9 when a check is asked again | logic |
| Answer time-out | 4000 clocks, 80 us at 50 MHz | logic |
| Handshake overhead per answer | about 8 clocks (160 ns) | cosim |
| Trim on transistors, from start to done | 3.33 us (tt, ss_cold), 3.19 us (ff_hot) | extracted, cosim |

In the cosim bench the tester waits 40 to 300 ns after each code change, longer for larger steps, because the common-mode loops take about 0.3 us to bring the units to a new current, and then correlates over one 100 ns window. A system tester needs the same care. In the run the answers next to the boundary lay 0.04 to 0.20 dB from it (the final code and code + 1 at each corner, read at a 150 ps step). A wavering answer to a check costs one comparison more, and the trim ends in fail when the tester gives the same wrong answer twice.

## Results

Each row holds at every corner (tt at 1.2 V and 27 C, ss_cold at 1.08 V, ff_hot at 1.32 V, the last two with their passives at the matching ends) and, where the row says so, at both ends of -40 to 85 C. Each row is trimmed at its own corner by its bench's own search. Mismatch uses ten fixed samples, at tt for the trim rows and at tt, ss_cold and ff_hot for gain and peaking.

| Parameter | Conditions | Limit | Worst | Where | Range over the run | Source |
|---|---|---|---|---|---|---|
| Cutoff after trim | tt, 27 C | 237.5 to 262.5 MHz | 247.6 MHz | tt | | extracted |
| Cutoff after trim | every corner, -40 and 85 C | 237.5 to 262.5 MHz | 246.4 MHz | ss_cold, -40 C | 246.4 to 249.7 MHz | extracted |
| Cutoff after trim, mismatch | tt, 10 samples | 237.5 to 262.5 MHz | 245.1 MHz | tt, sample 5 | 245.1 to 249.5 MHz | extracted |
| Trim code found | every corner | found | found | | | extracted |
| Largest cutoff step between codes | every corner, -40 and 85 C | 4 % | 3.45 % | ff_hot, -40 C | 3.16 to 3.45 % (mismatch 3.27 to 3.40 %) | extracted |
| Gain at 10 MHz | every corner, -40 and 85 C | -1 to +1 dB | +0.36 dB | tt, -40 C | -0.20 to +0.36 dB | extracted |
| Gain at 10 MHz, mismatch | 10 samples at each corner | -1 to +1 dB | +0.66 dB | ss_cold, sample 9 | -0.45 to +0.66 dB | extracted |
| Passband peaking | every corner, -40 and 85 C | 1 dB | 0.47 dB | ff_hot, -40 C | 0.16 to 0.47 dB (mismatch up to 0.45 dB) | extracted |
| HD3 | 10 MHz, 200 mVpp differential | -32 dBc | -53.3 dBc | ff_hot, -40 C | -64.5 to -53.3 dBc | extracted |
| Output noise | 1 to 500 MHz, differential | 450 uV | 369 uV | ff_hot, 85 C | 286 to 369 uV | extracted |
| Power | tt | 5 mW | 3.49 mW | tt | | extracted |
| Common-mode phase margin | X, Y and servo loops, codes 0 and 31 | 45 deg | 59.4 deg | ff_hot, -40 C, code 31, servo, slowest driving stage | X 91.5 to 129, Y 68.6 to 83.7, servo 59.4 to 79.7 deg | extracted |
| Common-mode settling to 10 mV | supply ramp and latched start, codes 0 and 31, driving stage 20 mV off, ibias rising from zero with the supply, 0.5 and 1 pF on vcm | 1 us | 0.76 us | ss_cold, 85 C, code 31, supply ramp, 1 pF | 0.27 to 0.76 us (margin 0.24 us) | extracted |
| Output coupling high-pass corner | every corner, -40 and 85 C | 1 MHz | 0.80 MHz | ff_hot, -40 C | 0.53 to 0.80 MHz | extracted |
| Cutoff after trim by trim_sar in the loop | each corner at its own temperature | 237.5 to 262.5 MHz | 247.6 MHz | tt | 247.6 to 250.4 MHz | extracted, cosim |
| Trim in the loop ends done without fail | each corner | done | done | | codes 8, 16, 5 | extracted, cosim |
| Model cutoff against the transistors | at the transistors' code, each corner | 3 % | 0.59 % | ff_hot | 0.40 to 0.59 % | model |
| Model cutoff at codes 0 and 31 | node terms from the trimmed code | 3 % | 1.91 % | ss_cold, code 0 | 0.71 to 1.91 % | model |
| Model trim code against the transistors | each corner | 1 step | 1 step | ss_cold | 0 to 1 step | model |
| Controller bench failures | Icarus, on the model | 0 | 0 | | | logic |
| Outputs unknown after reset | every output | 0 | 0 | | | logic |
| Code error with gm scaled by known factors | 0.85, 1.15, 0.6 and 1.6 | 0 steps | 0 | | | logic |
| Missing and garbled answers flagged | time-out; both, neither, unknown | flagged | flagged | | | logic |
| Routing violations | stock OpenROAD flow | 0 | 0 | | | logic, flow |
| Setup slack | 50 MHz, slow and fast, 5 % derate | 0 ns | 15.46 ns | | | logic, flow |
| Hold slack | slow and fast, 5 % derate | 0 ns | 0.117 ns | | | logic, flow |

The driving stage and the bias current, from the same run:

| Parameter | Conditions | Limit | Worst | Where | Range over the run | Source |
|---|---|---|---|---|---|---|
| Trimmed cutoff against the driving stage's common mode | trimmed at the nominal driver, then +-5 mV at that code, every corner, -40 and 85 C | 0.12 %/mV | 0.00044 %/mV | ss_cold, 85 C | 0.00016 to 0.00044 %/mV | extracted |
| Gain at 10 MHz | driving stage 20 mV below and above vcm, each trimmed there | -0.75 to +0.75 dB | +0.37 dB | tt, -40 C, +20 mV | -0.21 to +0.37 dB | extracted |
| Passband peaking | driving stage 20 mV below and above vcm | 1 dB | 0.47 dB | ff_hot, -40 C, -20 mV | 0.16 to 0.47 dB | extracted |
| Servo phase margin | slowest driving stage (10 MHz, no load on vcm) | 45 deg | 59.4 deg | ff_hot, -40 C, code 31 | 59.4 to 68.4 deg | extracted |
| Servo phase margin | fastest driving stage (1 GHz, 1 pF on vcm) | 45 deg | 76.5 deg | ff_hot, -40 C, code 31 | 76.5 to 79.7 deg | extracted |
| Inputs' common mode against vref after the servo | every ac run, driving stage at vcm | | | | -0.7 to +4.6 mV | extracted |
| Cutoff after trim, largest step, gain, peaking | ibias 1.1 times, driving stage +20 mV, ff_hot, -40 C | as above | 246.9 MHz, 3.43 %, +0.31 dB, 0.47 dB | code 2 | | extracted |
| Cutoff after trim, largest step, gain, peaking | ibias 0.9 times, driving stage -20 mV, ss_cold, 85 C | as above | 248.2 MHz, 3.24 %, -0.19 dB, 0.16 dB | code 22 | | extracted |
| Output common mode | ibias 1.1 times at ss_cold, 0.9 times at ff_hot | 0.2 to 0.37 V | 0.217 V, 0.356 V | ss_cold, -40 C; ff_hot, 85 C | | extracted |
| Follower sink and vbb headroom | ibias 1.1 times, ss_cold, 85 C | 50 mV | 76.0 mV, 118.5 mV | | | extracted |
| Gain at 10 MHz | ibias 0.9 and 1.1 times | -1 to +1 dB | +0.32 dB | ss_cold, -40 C, 1.1 times | -0.23 to +0.32 dB | extracted |
| HD3 | ibias 1.1 times, and code 31, ss_cold, 85 C | -32 dBc | -60.9 dBc | 1.1 times | -61.7 dBc at code 31 | extracted |

With mismatch, the two joint pairings are a record outside CI (`make ibias-tolerance`, doc/records/ibias-tolerance.md, commit 207db41). At ss_cold, 85 C with 0.9 times and -20 mV every sample holds (largest step 3.29 %). At ff_hot, -40 C with 1.1 times and +20 mV every sample finds a code and trims to 243.2 to 249.2 MHz, but one sample of ten steps 4.32 % from code 0 to 1, over the 4 % limit; on an earlier tree that sample's Y integrator was found at the end of its range (note on the integrator's range). The same sample steps 4.32 % at ff_hot, -40 C with ibias 1.1 times alone, 4.47 % with +20 mV alone and 4.47 % with neither, while the other nine stay within 3.6 %. So +-10 % of ibias and +-20 mV of driving-stage offset hold together at every corner without mismatch, and with mismatch they change nothing that fails: the one sample that steps over 4 % at the fast, cold end does so at nominal ibias and offset too, and every sample trims to 243.2 to 249.5 MHz there in every case. That miss is an open item (signoff/pending).

Beside the limits, the same run gives: the cutoff after trim within 3 % at every corner (246.4 MHz worst), HD3 within -38 dBc everywhere (-53.3 dBc worst), and every common-mode loop at least 0.64 from -1 over the whole sweep (the servo with the slowest driving stage, ff_hot, -40 C). Untrimmed, at code 12, the cutoff spreads from 228.9 MHz (ss_cold, 85 C) to 297.0 MHz (ff_hot, -40 C), and the code set at 27 C moves the cutoff by -1.1 to -4.0 % at the temperature ends, which is why the trim runs at power-up in the system's own temperature.

Trim codes found by the transistor benches in the same run:

| Corner | 27 C | -40 C | 85 C | fc at codes 0 and 31, -40 C | fc at codes 0 and 31, 85 C |
|---|---|---|---|---|---|
| tt | 8 | 9 | 10 | 194.5 / 344.0 MHz | 194.5 / 326.3 MHz |
| ss_cold | 15 | 15 | 18 | 173.9 / 300.5 MHz | 174.4 / 275.6 MHz |
| ff_hot | 3 | 4 | 5 | 218.3 / 388.1 MHz | 217.1 / 365.2 MHz |

Records outside CI, each on the present circuit and named with its commit: the model's trimmed cutoff over the corner and temperature grid (doc/records/model-grid.md, commit 05efc46: within 0.39 to 0.59 % of the transistors at the code found and 0.71 to 2.75 % at codes 0 and 31, the codes equal except 16 against 15 at ss_cold, -40 C), the calibration over 300 gm draws (doc/records/model-calibration.md, commit 207db41: every draw trimmed, 243.7 to 250.0 MHz), HD3 against amplitude (doc/records/model-hd3.md, commit 207db41, under Curves), Y's net conductance and the gain at codes 0, trimmed and 31 (doc/records/y-node.md, commit 207db41: 22.0 to 92.5 uS, gain -0.52 to +0.37 dB), the trim with mismatch at the joint pairings and at the fast cold end with each tolerance alone and with neither (doc/records/ibias-tolerance.md, commit 207db41, above), and the block benches at the crossings of the ranges (doc/crossings.md, commit 207db41).

## Curves

Response at the trimmed code at each corner (extracted, from the model bench's transistor sweep):

![response](plots/response.png)

Cutoff against code at both temperature ends of every corner (extracted, trim bench). The band is 237.5 to 262.5 MHz.

![fc against code](plots/fc_code.png)

HD3 at 10 MHz against the differential input amplitude after trim (extracted transistors at 100, 200 and 400 mVpp as points, the model with its cubic term fitted at 100 and 400 mVpp as lines; doc/records/model-hd3.md, `make model-hd3` on commit 207db41). One cubic term leaves the model within 0.83 dB of the transistors at the fit amplitudes (tt worst) and within 1.62 dB at 200 mVpp, which the fit does not use (ss_cold worst). The model's curve below about 100 mVpp is its floor, the start's tail in the measuring window (-77 to -81 dBc with k3 = 0):

![HD3 against amplitude](plots/hd3.png)

Output noise density, differential, at the trimmed code (extracted, noise bench, .noise; ngspice's devices are silent in transient, so no transient noise was run):

![noise](plots/noise.png)

Drawn core, 89.65 by 47.9 um (layout/lpf_core.tcl, commit 7cce892):

![lpf_core](lpf_core.png)

Each integrating node per side at tt (core_split on commit 7cce892, the larger side):

| Part | X, ring core | X, fingered core | Y, ring core | Y, fingered core |
|---|---|---|---|---|
| Integrating MIM | 223.4 fF | 223.4 fF | 171.8 fF | 171.8 fF |
| Gates | 16.9 fF | 16.6 fF | 8.5 fF | 8.4 fF |
| Overlap | 35.5 fF | 35.7 fF | 13.8 fF | 13.9 fF |
| Drain junctions | 11.6 fF | 13.2 fF | 3.6 fF | 4.1 fF |
| Wiring | 36.6 fF | 41.0 fF | 20.3 fF | 21.8 fF |
| Whole node | 324.0 fF | 329.9 fF | 218.1 fF | 219.9 fF |

The kit allows only rectangular gates, so the ring is a cross whose drain per um of W is close to a shared two-finger drain's. Against the same core drawn with the kit's two-finger devices, the ring saves 1.6 fF of junction a side at X, 0.7 % of the MIM, and the node is loaded by gates, overlap and wiring.

## What was not run

- HD3 against amplitude on transistors: the hd3 bench in CI runs at 200 mVpp only, and the record runs the transistors at 100, 200 and 400 mVpp; the curve between them is the model's.
- Noise is from .noise on the linearised circuit. ngspice has no periodic noise analysis.
- The buffer, the CMFBs and the DAC are schematics with estimated wire loads. Only lpf_core is drawn and extracted.
- The controller is not drawn into the macro. Its OpenROAD run is a block of its own, and its placement beside the analog core and the route of its clock are not analysed.
- The driving stage is the fixture's model: a common-mode loop of one pole that follows vcm with an offset. The servo's stability is shown only at the two ends of the bandwidth and load ranges under Operating conditions.
- The trim in the loop runs at the three nominal corners, each at its own temperature, without mismatch.
