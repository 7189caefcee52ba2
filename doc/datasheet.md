# lpf250: trimmed 250 MHz gm-C low-pass filter, IHP SG13G2

lpf250 is a second-order low-pass channel filter for the baseband of a wideband receiver. It is a hard macro with a differential input at the driving stage's common mode and AC-coupled source-follower outputs that drive an ADC of 0.5 pF per side. The cutoff (the -3 dB frequency, referred to the gain at 10 MHz) is 250 MHz, and a 5-bit code trims it at power-up through the transconductance of every unit. The transconductors are built from concentric (ring) NMOS and PMOS devices, so each integrating node sees one small drain junction per device.

Each figure below is marked with its source:

- **extracted**: transistors, with the drawn core (lpf_core) extracted by Magic (capacitance only) and the other blocks as schematics with estimated wire loads;
- **model**: the real-number model (model/lpf_model.sv), with parameters from block simulations of the same run;
- **logic**: the trim controller in Icarus or through the OpenROAD flow.

Unless a line says otherwise, the figures come from one run of `.ci/run` on a clean clone of commit RUNCOMMIT (`make test`, which calls `signoff run` on every configuration), and the plots from `doc/plots.py` on that run's folders.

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
| Trim on transistors, from start to done | TRIMUS | extracted, cosim |

In the cosim bench the tester waits 40 to 300 ns after each code change, longer for larger steps, because the common-mode loops take about 0.3 us to bring the units to a new current, and then correlates over one 100 ns window. A system tester needs the same care: a code next to the boundary is only about 0.06 dB from it, and the check of the final code and code + 1 fails if an answer comes out differently the second time.

## Results

RESULTS

## Curves

Response at the trimmed code at each corner (extracted, from the model bench's transistor sweep):

![response](plots/response.png)

Cutoff against code at both temperature ends of every corner (extracted, trim bench). The band is 237.5 to 262.5 MHz.

![fc against code](plots/fc_code.png)

HD3 at 10 MHz against the differential input amplitude after trim (extracted transistors at 100, 200 and 400 mVpp as points, the model with its cubic term fitted at 100 and 400 mVpp as lines; doc/records/model-hd3.md, `make model-hd3` on commit db4a21d). The model's curve below about 100 mVpp is its floor, the start's tail in the measuring window (-77 to -81 dBc with k3 = 0):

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
