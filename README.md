# 250 MHz gm-C channel filter for IHP SG13G2

A trimmed second-order Butterworth low-pass for the baseband of a wideband receiver, built as a hard macro on IHP SG13G2 with sg13_lv devices, cap_cmim capacitors and rppd resistors. The cutoff (the -3 dB frequency) is 250 MHz and is held within 5 % at every corner by a 5-bit trim code that tunes the transconductance. The supply is 1.08 to 1.32 V over -40 to 85 C.

The transconductors are pseudo-differential NMOS pairs with PMOS current-source loads, and every transconductor device on an integrating node is a concentric (ring) device: one drain contact in the middle, 0.38 um square, with the gate and the source around it, so a node sees a small drain junction next to its gate load. The kit allows only rectangular gates (rule Gat.f), so the drawn ring is a cross of four 0.38 um gates of L 0.3 um around the drain, which Magic extracts as W = 1.52 um. The schematic carries that W with ng=4 and the drawn ring's AD, PD, AS and PS (see doc/ring-device.md).

## Quick start

With the tools listed under Tools installed, two commands show the filter and its trim controller working on a fresh clone:

```
make typical
make rtl
```

`make typical` draws the layouts into build/layout, printing Magic's log, and runs the trim bench at tt, at 27 C and at both ends of the temperature range, on the extracted core. It prints one line of figures for each temperature (`trim tt: found=1, code=N, fc_mhz=..., ...`), one line for each row, and the blocks that stayed schematics. The rows say 'met on the schematic' although the core is simulated as extracted. At 27 C it should find the code of the trim table under Results and the cutoff of the row 'Cutoff after trim, tt'.

`make rtl` runs the controller's testbench in Icarus on the real-number model. It prints the model's comparison table at each gm scale, a pass or FAIL line for each case with the reason of every failed check, and the bench's five figures (`failures = 0` and so on).

## Block diagram

```
            lpf_core (drawn core)
  inp  ->  gm1 (4) --> X --- gm3 (3) --> Y --+--> buffer --> outp
  inn       gq (3) <-'  |  ^           |     |   (AC-coupled     outn
   |                    |  '- gm2 (3) <'     |    source
   |                    '-> ff (2) -> vcpy   |    followers, 0.5 pF
   |        Cx, Cy: cap_cmim, loss pair on Y |    ADC load)
   |  cmfb at X (vcpx)    cmfb at Y (vcpy)   |
   |        ^  irefx, vref ^  irefy, vref    | vbb, ibuf
   |        '------ tune_dac ----------------'
   |  ibias (20 uA PTAT) -> 5-bit current DAC, (17 + code) units of ibias / 48
   |  code4..code0       -> replica of four ring units -> vref
   |                        vbb from its own PTAT beta multiplier
   '-- inputs' mean -----> vcm servo: moves vcm until the inputs' mean is vref
                           vcm -> the driving stage's common-mode reference
```

Numbers in brackets are ring units. Each unit is one gm_cell: a ring NMOS a side with four ring PMOS loads a side. The feedforward rings (ff) copy gm3's common-mode current into Y's load bias. The replica in tune_dac sets the internal reference vref, and both CMFBs hold their node at it. The vcm pin is a separate node: a slow servo moves it until the common mode that the driving stage puts on the inputs equals vref, so that the driving stage's own common-mode offset reaches neither the gain nor the cutoff.

| Block | File | Contents |
|---|---|---|
| gm_cell | spice/gm_cell.spice | pseudo-differential unit, inverting on each side |
| lpf_core | spice/lpf_core.spice | gm1, gm2, gq and gm3, the feedforward rings into vcpy, a cross-coupled pair on Y (each side two of the ring's gate fingers in series), and the four integrating capacitors |
| cmfb | spice/cmfb.spice | current-mode common-mode feedback for one node: an rppd and MIM averager, a proportional path, an integral path referred to the reference pins (vref in lpf_top), and a pull-down for a latched start |
| tune_dac | spice/tune_dac.spice | 5-bit binary-weighted DAC on a base of 17 units, the four-ring replica that sets vref, irefx and irefy at three times the DAC current, the vcm servo, a start-up that pulls the PMOS mirror's gate down and holds vcm at vref until the mirror conducts, vbb from its own beta multiplier, and the buffer bias |
| buffer | spice/buffer.spice | AC-coupled NMOS source followers into the ADC |
| lpf_top | spice/lpf_top.spice | the macro, with estimated wire loads between blocks |
| trim_sar | rtl/trim_sar.sv | the power-up trim controller, successive approximation with a four-phase handshake |
| lpf_model | model/lpf_model.sv | real-number model of the filter, its parameters from the model bench's block simulations |

The datasheet (doc/datasheet.md) gives the pins, operating conditions, trim procedure and results with their plots.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, DC-coupled. The driving stage sets its common mode from vcm through its own common-mode loop, within +-20 mV of vcm, and the servo moves vcm until this common mode equals vref |
| outp, outn | output | follower outputs into the ADC, 0.5 pF per side. Output common mode held to at least 0.2 V and at most 0.37 V at the ends of the ibias tolerance that bind it (rows out_cm_ibias_high and out_cm_ibias_low) |
| vcm | output | the driving stage's common-mode reference, driven by the vcm servo. It differs from vref by the driving stage's offset. A gate-only load of 0 to 1 pF is assumed |
| ibias | input | 20 uA +-10 % into the pin at 27 C, proportional to absolute temperature, and it may rise from zero together with the supply; the pin sits at 0.55 to 0.79 V at 20 uA (doc/crossings.md) |
| code4..code0 | input | trim code at CMOS levels, code4 is the MSB |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Every figure below is from the clean-clone `.ci/run` of commit 4b698f0 (2026-12-26; `make test`, which calls `signoff run` on each configuration), with lpf_core drawn and extracted by Magic (capacitance only, each ring drain counted once) inside lpf_top, and the other blocks as schematics with estimated wire loads. Each row is trimmed at its own corner and runs at both temperature ends of each corner where the row asks. The driving stage follows vcm through its own common-mode loop with the offset that a row names. Mismatch uses ten fixed samples, at tt for the trim rows and at tt, ss_cold and ff_hot for gain and peaking. The datasheet (doc/datasheet.md) gives the same run's figures with their plots.

| Row | Limit | Worst, extracted | Where | Range over the run | Margin |
|---|---|---|---|---|---|
| Cutoff after trim, tt | 237.5 to 262.5 MHz | 247.6 MHz | tt | | 10.1 MHz |
| Cutoff after trim | 237.5 to 262.5 MHz | 246.4 MHz | ss_cold, -40 C | 246.4 to 249.7 MHz | 8.9 MHz |
| Cutoff after trim, mismatch | 237.5 to 262.5 MHz | 245.1 MHz | tt, sample 5 | 245.1 to 249.5 MHz | 7.6 MHz |
| Trim code found | found | found | every corner and sample | | |
| Largest step between codes | 4 % | 3.45 % | ff_hot, -40 C | 3.16 to 3.45 % (corners), 3.27 to 3.40 % (mismatch) | 0.55 % |
| Gain at 10 MHz | -1 to +1 dB | +0.36 dB | tt, -40 C | -0.20 to +0.36 dB | 0.64 dB |
| Gain at 10 MHz, mismatch | -1 to +1 dB | +0.66 dB | ss_cold, sample 9 | -0.45 to +0.66 dB | 0.34 dB |
| Passband peaking | 1 dB | 0.47 dB | ff_hot, -40 C | 0.16 to 0.47 dB (mismatch up to 0.45 dB) | 0.53 dB |
| HD3, 10 MHz, 200 mVpp differential | -32 dBc | -53.3 dBc | ff_hot, -40 C | -64.5 to -53.3 dBc | 21.3 dB |
| Output noise, 1 to 500 MHz | 450 uV | 369 uV | ff_hot, 85 C | 286 to 369 uV | 81 uV |
| Power at typical | 5 mW | 3.49 mW | tt | | 1.51 mW |
| Common-mode phase margin | 45 deg | 59.4 deg | ff_hot, -40 C, vcm servo with the slowest driving stage, code 31 | 59.4 to 129 deg (X 91.5 to 129, Y 68.6 to 83.7, servo 59.4 to 79.7) | 14.4 deg |
| Common-mode settling | 1 us | 0.76 us | ss_cold, 85 C, code 31, supply ramp, ibias rising with the supply, 1 pF on vcm | 0.27 to 0.76 us (48 starts: codes 0 and 31, supply ramp and latched start, 0.5 and 1 pF) | 0.24 us |
| Trim in the loop: cutoff at the code reached | 237.5 to 262.5 MHz | 247.6 MHz | tt | 247.6 to 250.4 MHz (codes 8, 16, 5) | 10.1 MHz |
| Trim in the loop: done without fail | done | done | every corner | trim 3.19 to 3.33 us | |
| Model cutoff against the transistors | 3 % | 0.59 % | ff_hot | 0.40 to 0.59 % | 2.41 % |
| Model trim code against the transistors | 1 step | 1 step | ss_cold | 0 to 1 step | 0 |
| Controller bench: failures, unknown outputs after reset, scaled-gm code error | 0 each | 0 each | Icarus | | |
| Controller bench: missing and garbled answers flagged | flagged | flagged | Icarus | | |
| trim_sar routed: violations, setup and hold slack (5 % derate) | 0, 0 ns, 0 ns | 0, 15.46 ns, 0.117 ns | slow and fast | | |

Stretch rows: the cutoff after trim is within 3 % at every corner (246.4 MHz worst), and HD3 meets -38 dBc everywhere (-53.3 dBc worst). Every loop's least distance from -1 is 0.64 or more (the servo with the slowest driving stage at ff_hot, -40 C), and 0.75 or more for X and Y.

Project rows, from the same run:

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| Trimmed cutoff against the driving stage's common mode (+-5 mV at the nominal code) | 0.12 %/mV | 0.00044 %/mV | ss_cold, 85 C | 0.00016 to 0.00044 %/mV |
| Gain at 10 MHz, driving stage 20 mV below and above vcm | -0.75 to +0.75 dB | +0.37 dB | tt, -40 C, +20 mV | -0.21 to +0.37 dB |
| Peaking, driving stage 20 mV below and above vcm | 1 dB | 0.47 dB | ff_hot, -40 C, -20 mV | 0.16 to 0.47 dB |
| Trim found, driving stage 20 mV below and above vcm | found | found | every corner, both temperatures | |
| vcm servo margin, slowest driving stage (10 MHz, no load) | 45 deg | 59.4 deg | ff_hot, -40 C, code 31 | 59.4 to 68.4 deg |
| vcm servo margin, fastest driving stage (1 GHz, 1 pF) | 45 deg | 76.5 deg | ff_hot, -40 C, code 31 | 76.5 to 79.7 deg |
| Trim PMOS current over its reference copy, X and Y, codes 0 and 31 | 0.2 to 5 | 0.32 | Y, ss_cold, 85 C, code 31 | 0.40 to 2.26 (X), 0.32 to 2.00 (Y) |
| Joint, ibias 1.1 times and +20 mV, ff_hot, -40 C: found, cutoff, largest step, gain, peaking | found, 237.5 to 262.5 MHz, 4 %, -1 to +1 dB, 1 dB | found, 246.9 MHz, 3.43 %, +0.31 dB, 0.47 dB | code 2 | |
| Joint, ibias 0.9 times and -20 mV, ss_cold, 85 C: found, cutoff, largest step, gain, peaking | found, 237.5 to 262.5 MHz, 4 %, -1 to +1 dB, 1 dB | found, 248.2 MHz, 3.24 %, -0.19 dB, 0.16 dB | code 22 | |
| Output common mode, ibias 1.1 times at ss_cold and 0.9 times at ff_hot, 85 C | 0.2 V, 0.37 V | 0.217 V, 0.356 V | ss_cold, -40 C; ff_hot, 85 C | |
| Follower sink and vbb headroom (vds - vdsat), ibias 1.1 times, ss_cold | 50 mV | 76.0 mV, 118.5 mV | 85 C | |
| Gain at 10 MHz at the ibias ends | -1 to +1 dB | +0.32 dB | ss_cold, -40 C, 1.1 times | -0.23 to +0.32 dB |
| HD3 at code 31 and at ibias 1.1 times, ss_cold, 85 C | -32 dBc | -60.9 dBc | 1.1 times | -61.7 dBc at code 31 |
| X and Y loop margins at code 31, ss_cold, 85 C | 45 deg | 78.6 deg | Y | X 129 deg |
| vbb's PTAT multiplier settled after the ramp | 1 us | 0.11 us | tt, 85 C | 0.02 to 0.11 us |
| Output coupling high-pass corner | 1 MHz | 0.80 MHz | ff_hot, -40 C | 0.53 to 0.80 MHz |
| Model cutoff at codes 0 and 31, node terms from the trimmed code | 3 % | 1.91 % | ss_cold, code 0 | 1.10 to 1.91 % (code 0), 0.71 to 1.20 % (code 31) |
| gm2 units seen from Y, gm3 units seen from X (model bench) | 2.91 to 3.09 | 2.994, 2.999 | ss_cold, ff_hot | |
| Core rules: LU.b distance, wide-line space margins on Metal1 to TopMetal2, violations | 20 um, 0 um, 0 | 2.05 um, 0.4 um (5 um on TopMetal2), 0 | drawn core | |

The trim with mismatch at the two joint pairings is a record outside CI (`make ibias-tolerance`, doc/records/ibias-tolerance.md on commit 207db41). At ss_cold, 85 C with 0.9 times and -20 mV every sample holds. At ff_hot, -40 C with 1.1 times and +20 mV every sample finds a code and trims to 243.2 to 249.2 MHz, but sample 10 has a step of 4.32 % from code 0 to 1, over the 4 % limit. The same sample steps 4.32 % there with ibias alone, 4.47 % with the driver alone and 4.47 % with neither, so the miss is that sample's at the fast cold end, not the tolerances'. It stands in signoff/pending (see the note on the integrator's range).

The trim codes, the untrimmed spread and the drift with the 27 C code frozen, from the same run:

| Corner | Code | fc at code 12 | fc at codes 0 and 31 | Drift with the 27 C code |
|---|---|---|---|---|
| tt, 27 C | 8 | 268.1 MHz | 199.3 / 343.8 MHz | |
| tt, -40 C | 9 | 264.1 MHz | 194.5 / 344.0 MHz | -1.8 % |
| tt, 85 C | 10 | 258.6 MHz | 194.5 / 326.3 MHz | -3.2 % |
| ss_cold, -40 C | 15 | 234.0 MHz | 173.9 / 300.5 MHz | -1.1 % |
| ss_cold, 85 C | 18 | 228.9 MHz | 174.4 / 275.6 MHz | -4.0 % |
| ff_hot, -40 C | 4 | 297.0 MHz | 218.3 / 388.1 MHz | -1.7 % |
| ff_hot, 85 C | 5 | 288.1 MHz | 217.1 / 365.2 MHz | -2.9 % |

Code 31 at ss, 85 C reaches 275.6 MHz, 10.2 % above 250 MHz, and code 0 at ff, -40 C reaches 218.3 MHz, 12.7 % below it. At the joint pairings the ends come to 267.3 MHz (ss, 85 C, 0.9 times, -20 mV) and 231.2 MHz (ff, -40 C, 1.1 times, +20 mV). The nominal code at tt, 27 C is 8.

## Drawn core

![lpf_core](doc/lpf_core.png)

lpf_core is 89.65 by 47.9 um (the GDS from `make layout` on commit 7cce892), drawn by one Magic Tcl script (layout/lpf_core.tcl) from the ring cell (layout/ring.tcl) and the kit's device generators. It holds 30 ring NMOS, 104 ring PMOS loads, 36 dummy rings, a cross-coupled pair of two 0.38/0.3 um gate fingers in series a side, and MIMs of 12.15 um at X and 10.65 um at Y. DRC and LVS are checked in signoff/lpf_core.toml, and the core is clean in the kit's DRC deck and matches its schematic (`signoff run signoff/lpf_core.toml --only drc,lvs,pex` on commit 7cce892). The units of each transconductor are interleaved along a row with mirror-symmetric halves, and the capacitors of each pair stand side by side.

Extraction, with each ring drain counted once, adds 32.7 fF at X and 18.6 fF at Y per side to the schematic's core at tt, and the MIMs are centred on the extracted netlist. A plain fingered version of the same core, with the kit's two-finger devices in place of the rings, carries 5.9 fF more at X and 1.8 fF more at Y. At X 4.4 fF of that is wiring, since the fingered drain metal faces vcpx and vdd, and 1.5 fF is the devices, almost all of it drain junction. These figures come from `signoff sim signoff/lpf_core.toml core_cap --corner tt --samples 0` and `core_split` on commit 7cce892, the larger side. The document Core layout has the floorplan, the node capacitances and the comparison, and the note Node capacitance budget the budget of each node.

Each node per side at tt (`signoff sim signoff/lpf_core.toml core_split --corner tt --samples 0`, with `-D style=_fingered` for the fingered core, commit 7cce892, the larger side):

| Part | X, ring core | X, fingered core | Y, ring core | Y, fingered core |
|---|---|---|---|---|
| Integrating MIM | 223.4 fF | 223.4 fF | 171.8 fF | 171.8 fF |
| Gates | 16.9 fF | 16.6 fF | 8.5 fF | 8.4 fF |
| Overlap | 35.5 fF | 35.7 fF | 13.8 fF | 13.9 fF |
| Drain junctions | 11.6 fF | 13.2 fF | 3.6 fF | 4.1 fF |
| Wiring | 36.6 fF | 41.0 fF | 20.3 fF | 21.8 fF |
| Whole node | 324.0 fF | 329.9 fF | 218.1 fF | 219.9 fF |

The ring's device saving is small in this kit. Gates must be rectangles (Gat.f), so the drawn ring is a cross whose drain per um of W is close to that of a two-finger device with a shared drain, and a ring's junction on X is about 0.23 fF against 2.1 fF of gate and channel. The node is loaded by gates, overlap and wiring, which follow W, L and the routing, and no drain shape can take more than the junction share, 3.6 % of X. The ring saves 1.6 fF of junction a side at X (0.7 % of the MIM). The 4.4 fF of wiring that the fingered core adds comes from its drain metal, not from the device.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It judges every row of the specification over the corners and mismatch samples, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. It also needs ngspice 45 with the kit's OSDI models and XSPICE d_cosim, the IHP SG13G2 kit under `$PDK_ROOT`, Magic with the kit's technology, Icarus Verilog 13, Yosys with read_slang, the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), GNU make and Python 3 (the test command installs pytest, numpy and klayout in `build/venv`; `doc/plots.py` needs matplotlib, outside CI).

| Command | What it does |
|---|---|
| `make test` | unit tests of the measurements, the layouts, then `signoff run` on every configuration (what CI runs), which includes our own rule check on the core (the rules bench) |
| `make typical` | the trim search and the trimmed cutoff at the typical corner |
| `make device-limits` | every MOS of lpf_top and of each bench deck against the kit's device generators (0.15 to 10 um a finger, L 0.13 to 10 um), with a table of the macro's device sizes (benches/device_limits.py) |
| `make layout` | draws the ring test devices, the core and its fingered variant into build/layout, with each core's extracted netlist, every ring drain counted once (layout/ring_drains.py) |
| `make layout-rules` | our own check of LU.b and the wide-line spaces on the drawn core, outside CI, failing on a broken rule |
| `make crossings` | the block benches and the trim sweep at the crossings of the ranges, outside CI, written to doc/crossings.md |
| `make flow` | the kit's stock OpenROAD flow on trim_sar into build/flow |
| `make rtl` | the controller's testbench in Icarus into build/rtl |
| `make cosim` | compiles trim_sar with the cosim tester for d_cosim into build/cosim (the signoff target depends on it) |
| `make model-params` | the model's parameters at tt (model/params_tt.txt), which the controller's testbench reads |
| `make model-records` | records of the model too long for CI, written to doc/records whether met or not: the calibration over gm draws, the corner and temperature grid, and HD3 against amplitude |
| `make model-hd3` | HD3 against amplitude (model/hd3.toml), the model's cubic term fitted to the transistors at each corner, into doc/records/model-hd3.md |
| `make plots RUN=FOLDER` | redraws the datasheet's plots in doc/plots from the named run's folder (needs matplotlib) |
| `make y-node` | Y's net conductance and the gain at codes 0, trimmed and 31 at every corner, into doc/records/y-node.md |
| `make ibias-tolerance` | the trim at the two pairings of ibias and the driver's offset that bind the trim range, and at the fast cold end with each alone and with neither, ten mismatch samples each, into doc/records/ibias-tolerance.md |

`.ci/run` installs the Python packages and calls `make test`. On a clean clone of commit 4b698f0 with an empty HOME and no other jobs on the machine, it took 23 min 33 s on 8 cores and 133.9 core-minutes of CPU time (user and system, from `time bash .ci/run`). A clean-clone run of commit 207db41, whose benches differ only in the model bench's starting point for one operating point, took 21 min 36 s and 128.3 core-minutes, with the same figures; runs of commits 4913751 and cc1a360, which changed only documents, took 22 min 51 s and 132.7, and 25 min 48 s and 150.8, the last with every process slower on the same machine. On a machine with 2 cores 150.8 core-minutes take 75 minutes with both cores busy, within CI's 120. Both are over the 120 core-minutes that the CI budget of the Architecture of the 250 MHz gm-C channel filter (Beyond the specification) allows before the two modes add their rows (115.6 on commit b7ea6a1, before the mirror's start-up), and the miss stands in signoff/pending. In the run of 4b698f0, signoff/filter.toml took about 128 of them (125.3 in its run folders and 2.9 in Icarus runs from the checkout), signoff/lpf_core.toml about 0.3, and the unit tests, the layout and the Python setup under 1; the other 4.8 went to processes too short for the poll below to see. The figures above come from that run. The three largest benches by CPU time, summed over their runs (each process's CPU time read from /proc every half second while the run went on): the trim bench 27.2 core-minutes over its 19 runs, cosim 25.0 over its three corners (8.2 to 8.4 a corner), and startup 17.2 over its six runs (8 starts each, at most 3.1 a run). In the run of cc1a360 a cosim corner took up to 596 s from its deck to its last file, more than a third of the 27 minutes that the bench then allowed, so its time-out is now 36 minutes; every other bench's run took less than a third of the default 30 minutes (startup, the longest, up to 230 s) (note on CI past its CPU budget).

## Benches

Every bench is a plain ngspice deck under `benches/` around `benches/fixture.spice`, which drives the macro as it will be used: the input through 200 Ohm a side from a driving stage whose output common mode follows the vcm pin through a common-mode loop of one pole (drive_cm_bw, 100 MHz unless a bench sets it), with an offset (cm_offset) and a load on the pin (drive_cm_load, 0.5 pF); the PTAT reference from a source with 10 MOhm output resistance, scaled by ibias_scale, whose current in the startup bench rises from zero with the supply as from a bias generator on the same vdd (bias_follows_supply; the other benches hold the supply fixed); the code pins through 1 kOhm at the supply's level; and 0.5 pF a side at the outputs. Benches that need the trimmed code run their own search (`benches/search.spice`). It follows the controller's rule: five bits from 10000, then the final code must compare below 250 MHz and code + 1 above.

| Bench | Prints |
|---|---|
| trim (benches/trim.py) | found, code, fc_mhz, max_step_pct, fc_nominal_mhz (code 12), fc_code0_mhz, fc_code31_mhz, code_27c, drift_pct |
| ac | out_cm_v (the follower outputs' common mode), input_cm_error_mv (the inputs' common mode less vref), sink_headroom_mv and vbb_headroom_mv (drain above saturation of the follower sink and of vbb's PMOS), gain_10m_db, peaking_db (largest gain above 10 MHz less the 10 MHz gain), fc_mhz, hp_corner_mhz |
| hd3 | hd3_dbc at 10 MHz and 200 mVpp differential, from Fourier correlators over four periods |
| noise | noise_uv, differential output noise from 1 to 500 MHz from .noise |
| power | power_mw from a transient |
| cmloop | at codes 0 and 31, for each CMFB loop and for the vcm servo's loop with the slowest driving stage (10 MHz, pin unloaded) and the fastest (1 GHz, 1 pF on the pin): pm_deg, the low-frequency sign, the crossover and the least distance of T from -1, by Tian's double injection at the opened vcp net or between the pin and the driving stage's reference input (post script benches/loopgain.py). Also x_trim_ratio and y_trim_ratio, each integral path's trim PMOS current over its reference copy |
| startup | settle_us, the last time X's, Y's or the inputs' common mode lies more than 10 mV from vref, after a 100 ns supply ramp and after a start from X at vss and Y at vdd, codes 0 and 31, the bias current rising from zero with the supply, 0.5 pF and 1 pF on the vcm pin, the driving stage 20 mV above the pin; ptat_settle_us for vbb's multiplier |
| drive_cm | fc_sensitivity_pct_per_mv, the trimmed cutoff with the driving stage moved 5 mV each way at the code found; gain at 10 MHz, peaking and trim found with the driving stage 20 mV below and above the pin, each trimmed at its offset |
| core_cap (signoff/lpf_core.toml) | cx_ff and cy_ff, each side's capacitance at X and Y of the core alone, biased as in the filter |
| core_split (signoff/lpf_core.toml) | each node's capacitance split into MIM, gates, junctions, overlap and wiring, for the ring core and the fingered core; no row reads it |
| rules (signoff/filter.toml) | lub_max_um and the wide-line space margins of the drawn core, from layout/rules.py |
| model (benches/model.py) | fc_error_pct and code_difference: the model, with its parameters from this run's block simulations, against the transistors at the same corner (below); fc_error_code0_pct and fc_error_code31_pct at the ends of the range; gm2_units and gm3_units, the unit counts measured in the filter |
| rtl (benches/rtl.py) | failures, reset_unknown_outputs, scaled_gm_code_error, missing_flagged, garbled_flagged from tb/trim_sar_tb.sv around the model, no corners |
| cosim | fc_mhz, done_without_fail, code and trim_us: trim_sar in d_cosim trims the transistor filter, then AC at the code reached. A corner took 492 to 506 CPU-seconds in the CI run of 4b698f0 and up to 596 s in that of cc1a360, so the bench's time-out is 36 minutes, three times 12 |
| flow (benches/flow.py) | route_violations, setup_slack_ns and hold_slack_ns, worst of the slow and fast corners with a 5 % derate, from the stock flow's reports, no corners |

## The model and its bench

model/lpf_model.sv solves the two integrators in real numbers with a fixed 10 ps step, with Cx and Cy apart, the output conductances at X and Y, each unit's excess phase to first order, the coupling's high-pass corner and the follower's gain and pole. The unit counts (gm1 4, gm2 3, gq 3, gm3 3) are the plan's. The bench measures gm2's and gm3's counts in the filter and holds each within 3 % of 3 (rows model_gm2_units and model_gm3_units), so a core built with other counts fails there. The model bench runs three ngspice decks at the corner being judged and writes the parameter file from them:

- one unit (the schematic gm_cell) with its gates and outputs held at the filter's X voltages, at each of the 32 codes, for gm, its phase at 250 MHz and the output conductance, beside the transistor filter's comparison at each code, from which the controller's rule gives the transistors' code;
- the filter's response at that code, and its operating point, which sets the unit's and the open filter's bias;
- lpf_top with X and Y brought out as pins and held (lpf_open, made from lpf_top.spice by the bench), for each node's capacitance at 250 MHz and conductance at 10 MHz, and the follower's gain, pole and high-pass corner.

The model's cutoff is then measured in Icarus by bisection, and trim_sar trims the model through the same tester as the controller's testbench (tb/trim_tester.sv).

The model in CI is linear (k3 = 0). Its cubic term comes from model/hd3.toml, a configuration of one command bench outside CI (`make model-hd3`): at each corner the bench calibrates the model as above, runs the transistor filter at the code found at 100, 200 and 400 mVpp and 10 MHz, fits k3 to the HD3 at 100 and 400 mVpp, and sweeps the model over amplitude (model/measure_hd3.sv). The fit leaves out 200 mVpp, the specification's condition, so the model's error there tests the cubic law.

## Notes on the measurements

- Both common-mode loops are negative feedback at low frequency, and cmloop prints a sign of +1 for each. The loop through Y's vcp also contains the positive common-mode loop X to Y to X, which the feedforward rings open. The margin is the distance of T from -1 at the crossover, folded into one turn, and the least distance of T from -1 over the whole sweep is printed beside it.
- cmloop prints no separate vcp pole. The loops' phase does not follow a simple pole pattern, so the margin, the crossover and the least distance stand for it.
- rppd resistors make noise in .noise. A .noise run of one 118.5 kOhm rppd alone at tt, a deck outside the benches on the kit's model only, gave 44.3 nV/rtHz against 4kTR = 44.3 nV/rtHz, so the noise row counts the buffer's bias and the averagers' resistors.
- The MIM bottom-plate stray is not in the kit's cap_cmim model. In the core it comes from extraction. The buffer adds it as an estimate (cparasitic).
- Every row of the filter runs on the extracted core. The other blocks stay schematics, with the estimated wire loads of lpf_top on the nets between blocks.
- The searches and the code sweeps set the code pins with `alter` on the fixture's code sources, not with `alterparam` and `reset`: a reset reads the circuit and the kit's models again, about 1.6 s each time, and the operating point and response come out the same (the model bench's unit table at tt, all 32 codes, was identical from the two decks).
- The startup bench's transient runs with a 1 ns step limit to 0.95 us, the hd3 bench's with 250 ps and the cosim bench's with 150 ps. Against a 500 ps limit the sixteen settling times at ss_cold moved by at most 0.4 ns (0.06 %), 0.7584 against 0.7585 us at ss_cold, 85 C, code 31, supply ramp, 1 pF (the CI run of commit 207db41, and `signoff sim signoff/filter.toml startup --corner ss_cold` on the same commit with the limit set to 500 ps). Against the previous limits of the other two (100 ps each), HD3 stayed within 0.01 dB at ss_cold, 85 C, code 31 and at ff_hot, -40 C, and the cosim reached the same code at every corner with each margin about 0.03 dB lower, each from its own `signoff sim` run (note on CI past its CPU budget).
- HD3 still rises slowly after the hd3 bench's window (600 ns to 1 us): a window at 1.2 to 1.6 us read -60.5 dBc against -61.7 dBc at ss_cold, 85 C, code 31, and 0.35 dB lower than the window at ff_hot, -40 C, the worst corner. The figures lie 20 dB inside the limit.
- Our own rule rows of the core (LU.b and the wide-line spaces) stand in signoff/filter.toml, a configuration of kind models, because a configuration of kind analog takes no figure from a command bench that reads no netlist. The rules bench runs layout/rules.py on the drawn core's GDS once, with no corners. `make layout-rules` runs the same script outside CI.

## Departures from the plan

- The ring device is a cross of four rectangular gates (W 1.52 um), because the kit forbids annular gates.
- The replica's node is an internal reference, vref, and not the vcm pin. Both CMFBs are referred to vref through two reference pins (refp and refn) that cmfb has beside the plan's ports. The vcm pin is driven by a servo in tune_dac, which has inp, inn and vref as extra ports and moves the pin until the inputs' common mode equals vref. With the pin as the reference, as planned, every millivolt of the driving stage's offset moved the gain or the cutoff. A servo could not take the offset out on that node, because a correction put on the pin would move the reference by the same amount, and the loop would have no gain.
- Each CMFB has an integral path beside the plan's proportional path, and senses its node's mean through an rppd and MIM averager rather than a sense ring on each side.
- lpf_core holds two more kinds of device on top of the plan's: feedforward rings from X into vcpy, and a cross-coupled pair on Y that takes back about half of Y's output conductance. Each side of the pair is two of the ring's gate fingers (W 0.38 um, L 0.3 um) in series, an eighth of a ring unit, so that its gm follows the rings' over process, temperature and code.
- The load rings are L = 0.3 um, four a side in each gm_cell, and gq is three units.
- The DAC's base is 17 units, not 18, because the loss canceller on Y raised Q and moved every corner about one code down.
- The DAC feeds the replica and the references at a third of their current (1 to 3), not a quarter, and the replica is four ring units.
- vbb is a ring diode raised by a current through rppd, not a copy of vcm raised by the DAC's current. The current comes from vbb's own beta multiplier, so the shift follows neither the code, nor ibias, nor the resistors' corner. The follower output sits at 0.21 V at ff, 1.08 V, -40 C, below the plan's 0.25 V, with the sinks saturated there (doc/crossings.md).

## Design notes

The design review is in `doc/design_review.rst`, and each design failure met on the way has a short note in `doc/notes/`. The block benches at the crossings of the ranges are recorded in `doc/crossings.md`.
