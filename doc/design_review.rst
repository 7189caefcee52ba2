Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, a second set of cases
came later from a reading of the plan and the specification, a third from the review of the
first landing, a fourth from the controller's and the model's first runs, a fifth from a review of
the signed-off macro, which read the netlists, the layout, the extraction and the views and ran the
circuit outside the fixture's ideal conditions, and a sixth from a review of the repaired filter, which
ran the driver's and the bias current's tolerances together and evaluated every device's size. Row 7 of
the sixth table came later, from a start-up run with a bias current that rises with the supply. Each
row gives the failing case, its severity, what was done, and the test or run that covers it. Rows
marked open stand in ``signoff/pending``.

.. list-table:: First review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - CMFB polarity. Sense drains joined on the vcp diode raise the load current when the common
       mode rises, so X and Y latch to the rails.
     - blocks
     - The sense current is mirrored into vcp against an NMOS reference sink, so the vcp diode
       carries nref Iref - msense Isense and a rise of the common mode lowers the loads.
     - cmloop prints each loop's low-frequency sign. startup.
   * - 2
     - CMFB stability budget. Strong loops at both nodes put the vcp poles inside the crossover.
     - blocks
     - The load rings use L = 0.3 um, because at 0.5 um their fT of about 1 GHz put the vcp pole
       inside the Y loop. The X loop was then made stronger than planned (msense 1.2), because a
       stiffer X weakens the positive X to Y to X common-mode loop that the Y loop must hold. An
       integral path in each CMFB holds the node at vcm in DC (at vref since the sixth review,
       case 1).
     - cmloop at codes 0 and 31, every corner, pm_deg and each crossover.
   * - 3
     - Trim range centred on code 16 leaves no code at the slow, hot corner.
     - blocks
     - N0 = 18 and the unit set for 250 MHz near code 12 at tt, 27 C (N0 = 17 since the fifth review, case 2).
     - trim at both temperature ends of every corner prints fc at codes 0 and 31.
   * - 4
     - Controller at the ends of the range: 11111 + 1 wraps, and 00000 is never measured.
     - risks rows
     - The search checks the final code and code + 1. Code 31 below or code 0 above is a failure.
       The trim bench and the decks' own search apply the same rule.
     - trim reports found = 0 in those cases. The controller's testbench (rtl) runs the model with gm
       scaled by 0.6 and by 1.6 and requires fail, not done, in both.
   * - 5
     - Start-up row blind to a latch, since settling was taken against each node's own final value.
     - blocks
     - settle_us is taken against vcm with a 10 mV window and fails if the node never comes back
       (against vref, with the inputs' common mode too, since the sixth review, case 1).
       The bench also starts from X at vss and Y at vdd.
     - startup, both starts, codes 0 and 31, both temperature ends.
   * - 6
     - The follower's input capacitance on Y makes Cy larger than Cx.
     - risks rows
     - Y's MIM is smaller than X's by the buffer's input (about 0.1 pF through the coupling
       capacitor). gm1 is four units against three in gm2 for the follower and coupling loss.
     - ac gain_10m_db and peaking_db at every corner.
   * - 7
     - gq had no loads of its own and starved the gm cells' loads.
     - risks rows
     - gq is a gm_cell with inputs tied to outputs and its own loads on vcpx.
     - ac and hd3 at ss_cold.
   * - 8
     - PMOS loads in triode at ss, 1.08 V, 85 C and the top code.
     - risks rows
     - Three load rings per side in each gm_cell.
     - trim and startup at 85 C for every corner.
   * - 9
     - Power budget counted short.
     - margin
     - Core, CMFB, DAC and buffer are counted from simulation.
     - power at tt.
   * - 10
     - High-pass corner within 1 % of its 1 MHz limit at fast passives and -40 C.
     - margin
     - 1.95 pF with 120 kOhm, 0.65 MHz at tt and 0.80 MHz at ff_hot, -40 C.
     - ac prints hp_corner_mhz, held by the project's row hp_corner (see the second review, case 5).

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - No run holds the rows to the extracted core, so a layout that adds node capacitance could
       leave no code at the slow end while every schematic row passes.
     - blocks release
     - lpf_core is drawn in Magic, signed off for DRC and LVS in its own configuration, and every
       row of the filter runs with the extracted core inside lpf_top.
     - every row of signoff/filter.toml, with lpf_core extracted.
   * - 2
     - The common mode can stick with X at vss and Y at vdd, because nothing pulls Y down once gm3
       is off and Y's loads are off.
     - blocks
     - Each CMFB has a current comparator on its sense current that drives a ring NMOS pull-down on
       each side of its node when the sense current doubles. Off in operation, so it adds only its
       drain capacitance to the node.
     - startup from X at vss and Y at vdd, codes 0 and 31, both temperature ends.
   * - 3
     - A comparison held for more than one clock is taken for several codes.
     - risks rows
     - rtl/trim_sar.sv uses a four-phase handshake: meas_valid passes two flip-flops, meas_request
       falls when an answer is taken, and the next code is requested only after meas_valid is low.
       A new search also waits for meas_valid low before its first request.
     - rtl: a checker of the handshake's order on every request, answers held for TIMEOUT - 10
       clocks, late answers, seeded jitter, a meas_valid that never falls, and a second start.
   * - 4
     - The trim bench could report a code that the controller would reject.
     - risks rows
     - found = 1 only when the final code compares below and code + 1 above, as in the controller.
       Every deck's own search uses the same rule.
     - trim, and the unit tests of the search on synthetic tables.
   * - 5
     - Nothing checks the 1 MHz limit of the buffer's high-pass corner.
     - risks rows
     - ac prints hp_corner_mhz, and the project's row hp_corner holds it to 1 MHz at both
       temperature ends of every corner.
     - ac.

.. list-table:: Third review, of the first landing
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The locked rows now hold gain, peaking, HD3, noise and the common-mode margin at both
       temperature ends. ff at -40 C, never judged before, gave HD3 of -34.9 dBc and 49.0 deg of
       margin, the worst of the run.
     - margin
     - HD3 came from the square-law sense pairs, which put a 20 MHz common mode on Y and so on
       gm2's bias. Each CMFB now senses its node's mean through rppd and MIM. The margin was held
       down by the positive X to Y to X loop, which feedforward rings from X into Y's load bias now
       open. The lock is copied unchanged.
     - hd3, hd3_38 and cm_phase_margin at both temperature ends of every corner (notes on the
       square-law sense and on the Y loop).
   * - 2
     - Gain at 10 MHz at -0.97 dB at ff, 85 C, down to -1.38 dB over the mismatch seeds, with a
       sigma of 0.21 dB.
     - risks rows
     - The spread came from the common-mode error that the CMFB integrators left under mismatch
       (up to 21 mV), which sets gm2's bias, and from the follower's sink in triode at ff, 85 C. The
       integrators keep range both ways, the buffer's output common mode no longer follows the code,
       and the averager's larger rppd and a weak cross-coupled pair on Y centre the gain.
     - gain_10m and gain_10m_mismatch at three corners on the extracted core (notes on the
       integrator range, the follower output and the gain's centre).
   * - 3
     - Trim range off centre (+5 % at the slow end, -17 % at the fast end), which extracted node
       capacitance would use up, and an untrimmed sigma of 1.8 % from the single-ring vcm replica.
     - blocks release
     - The DAC mirror went from 1 to 4 to 1 to 3 and each unit got a fourth load ring, which brought
       back the range that the drawn ring's higher overdrive had lost. The MIMs are sized on the
       extracted core, and the replica is four ring units.
     - trim at both temperature ends of every corner on the extracted core, fc at codes 0 and 31
       (notes on the trim range, the node capacitance budget and the replica).
   * - 4
     - Follower output at 0.16 V at ff, -40 C, which leaves the sinks little headroom.
     - risks rows
     - vbb is a ring diode raised by a PTAT current, independent of the code, and the sinks have
       wider fingers. The output sits at 0.21 to 0.34 V. The plan's 0.25 V is missed at ff, -40 C,
       where the sinks stay saturated.
     - ac prints out_cm_v. The crossings run prints the sink's drain voltage above its Vdsat.
   * - 5
     - The README said that the Y loop's gain is negative at low frequency, while cmloop printed +1
       for both loops.
     - text
     - Text corrected. cmloop also prints each loop's margin and its least distance from -1.
     - cmloop, and the unit tests of the least distance.
   * - 6
     - The annular ring planned for every node device breaks the kit's rule Gat.f, which allows only
       rectangular gates.
     - blocks
     - The drawn ring is a cross of four rectangular gates around one drain contact, W 1.52 um as
       Magic extracts it. The schematic carries that width.
     - DRC and LVS of lpf_core (note on the gate rule, and the ring device record).

.. list-table:: Fourth review, of the controller and the model
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - An unknown answer (meas_above and meas_below at x) is taken as valid: the test for a garbled
       pair was written so that an x fell into the accepting branch, and the search ended done.
     - risks rows
     - The answer is taken only where the one-hot test is true, and every other case is garbled.
     - rtl, case garbled_unknown.
   * - 2
     - After a fail on a meas_valid that never falls, a new start raises meas_request while the old
       meas_valid is still high, and the stale answer would be taken for code 10000.
     - risks rows
     - A start waits for meas_valid low before the first request, with the same time-out.
     - rtl, case restart (the first request follows the start by one clock more).
   * - 3
     - The model built from a unit biased at vcm put the cutoff 1.9 % below the transistors at tt,
       because X sits 2.7 mV and Y 1.8 mV above vcm in the filter, which raises the current of every
       unit whose gate is on X.
     - margin
     - The model bench biases the unit and holds the open filter's X and Y at the voltages that the
       filter's own operating point gives at the same code. The error fell to 0.1 %.
     - model at every corner (model_fc, model_code).

.. list-table:: Fifth review, of the signed-off macro
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The gain at 10 MHz followed the driving stage's common mode, because gm1's gates follow the
       driver while Y, and so gm2's gates, was held at vcm. 20 mV off vcm moved the gain by about
       0.9 dB at tt, and the row failed at ff, -40 C beyond +14 mV.
     - risks rows
     - Y's CMFB refers Y to the inputs' mean (refp and refn through rppd), and part of each
       reference sink follows the same mean. X stays on vcm. Not AC coupling, whose re-bias node
       would outlast a 1 us wake-up. (Replaced by the vcm servo and vref in the sixth review, case 1.)
     - drive_cm: gain_10m_cm_low, gain_10m_cm_high (0.25 dB inside the limits), peaking and trim
       found at 20 mV below and above vcm, every corner, both temperature ends, each trimmed at its
       offset (note on the driver's common mode).
   * - 2
     - The cross-coupled pair on Y (L 2 um) did not follow the rings' threshold: it cancelled 25 to
       79 % of Y's loss over corners and codes, a process and temperature term in the gain.
     - margin
     - Each side is two of the ring's gate fingers (W 0.38 um, L 0.3 um) in series, at the rings'
       threshold and current density. The DAC's base went from 18 to 17 units to keep the codes
       where they were.
     - Y node record (``make y-node``): Y's net conductance at codes 0, trimmed and 31, and the gain
       at codes 0 and 31, every corner; gain_10m rows (note on the Y loss canceller).
   * - 3
     - At ss, 85 C and code 31 the CMFB sense pair kept 46 mV from triode, the reference sinks 50 and
       56 mV, the feedforward rings 51 mV, the loads 70 mV. The spare range counted at code 31 was
       real only if the filter worked there.
     - risks rows
     - The sense mirror is twice as wide, which gives the sense pair 133 mV. The loads and
       feedforward rings are set by the rings' current density and keep their headroom; the filter
       works there, so the whole range of 32 codes is usable.
     - hd3_code31, cm_phase_margin_x_code31 and cm_phase_margin_y_code31 at ss_cold, 85 C (note on
       the headroom at code 31).
   * - 4
     - The output common mode followed ibias (0.184 V at 0.8 times at ff, -40 C, 0.388 V at 1.2
       times at ss, 85 C), and the trim range bounds the tolerance at the other two pairings.
     - risks rows
     - vbb's shift comes from its own beta multiplier, independent of ibias and of the resistor
       corner. ibias is specified at +-10 %, the largest that the range holds with mismatch. The
       MIMs are centred between the two pairings that bind the range.
     - trim_found_ibias_*, fc_trimmed_ibias_* at the binding pairings; out_cm, gain and HD3 rows at
       the pairings that bind the sinks and vbb; ptat_settle; the mismatch record in the note on the
       ibias tolerance.
   * - 5
     - Magic gives each of a ring's four gates half the shared drain, so the signed-off netlist held
       every ring drain twice: about 12 fF a side too much at X and 3.6 fF at Y, and the silicon's
       cutoff about 1 % above the signed-off one.
     - risks rows
     - ``layout/ring_drains.py`` measures the ring cell in the GDS and gives each gate a quarter of
       the drain in Magic's netlist. lpf_core is signed off on that netlist (``extracted``), and the
       filter includes it (``netlist``). The MIMs are re-centred on it.
     - tests/test_ring_drains.py on the isolated rings and a two-finger device against the GDS;
       ``signoff run signoff/lpf_core.toml``; every filter row (note on the ring drain).
   * - 6
     - The documents claimed that the ring saves junction capacitance, while with the drain counted
       once it saves about 1.5 fF a side at X in the devices.
     - text
     - The core_split bench measures the split of X and Y (MIM, gates, junctions, overlap, wiring)
       for the ring core and the fingered core. The README, the datasheet and the core's layout note
       give that split and the ring's saving from it, 1.6 fF of junction a side at X (0.7 % of the
       MIM).
     - core_split at tt, both cores, on commit 7cce892, whose core is the one signed off.
   * - 7
     - A tester that answers near the boundary can disagree with itself, and the trim then ended in
       fail with code + 1 (above 250 MHz) on the pins. rst_n was released asynchronously, and the
       answer inputs were timed against clk although the RTL takes them as asynchronous.
     - risks rows
     - A check that would fail is asked once more, and fails only if both answers agree. Every fail
       leaves the search's result on the pins. rst_n is released through two flip-flops, and the
       answer inputs are asynchronous to clk with a one-period max delay.
     - rtl cases flipped_*, missing_next*, garbled_code_again, reset_in_search; the flow with the
       constraints of the reset and the answer inputs; cosim with a 3.7 us transient, which leaves
       room for one check asked again, in the CI run of b7ea6a1 (notes on the repeated check and
       on the reset and clock).
   * - 8
     - The model was compared with the transistors only at its fit code, and the unit counts went
       to a log, one of them with the wrong sign.
     - margin
     - Rows hold the model's cutoff at codes 0 and 31 within 3 % with the node terms of the trimmed
       code, and the unit counts within 3 %. The signs are corrected.
     - model at every corner: model_fc_code0, model_fc_code31, model_gm2_units, model_gm3_units
       (note on the unit counts).
   * - 9
     - ``make typical`` stopped on a fresh clone, and two model records came from trees with
       changes.
     - text
     - typical draws the layout first. model/records.py refuses a tree with changes, and
       ``make plots`` redraws the datasheet's plots from a named run. The three model records were
       made on commit c070c8c and the plots from the CI run of b7ea6a1.
     - a fresh-clone ``make typical``; the unit tests of records.py and plots.py;
       ``make model-records`` on commit c070c8c; ``make plots`` on the CI run that the README
       names.
   * - 10
     - The unit order came from a greedy search, and the innermost gm3 unit faced the cross-coupled
       pair instead of a ring.
     - margin
     - The order is a literal list with each kind's centroid. The NMOS row has a dummy ring column
       inside the innermost units, so every unit faces a ring. The centroid offset and the
       unsimulated gradients are stated in the core's layout note.
     - DRC and LVS of lpf_core.
   * - 11
     - The core's own rule rows stood in the pending list, because the analog kind takes no figure
       from a bench that reads no netlist.
     - text
     - The rules bench and its rows moved into the filter's configuration (kind models), and
       lpf_core ends SIGNOFF PASS.
     - rules in signoff/filter.toml.

.. list-table:: Sixth review, of the repaired filter
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The driver's and the bias current's tolerances did not hold together. At ff, -40 C with ibias
       1.1 times and the driver 20 mV above vcm, code 0 gave 256.2 MHz and no code was found, because
       the trimmed cutoff moved 0.33 to 0.48 % per mV of the driver's common mode.
     - blocks
     - The vcm pin and the internal reference vref are split. A servo in tune_dac moves the pin until
       the inputs' mean equals vref, and both CMFBs hold their nodes at vref. The fixture's driver
       follows the pin through a common-mode loop of one pole with an offset. The trimmed cutoff moves
       under 0.01 % per mV (notes on the driver's common mode and on the servo's offset).
     - drive_cm: fc_driver_sensitivity at every corner and both temperature ends; the joint rows
       (trim found, cutoff after trim, largest step, gain, peaking) at ff, -40 C with ibias 1.1 times
       and +20 mV and at ss, 85 C with 0.9 times and -20 mV; cmloop: servo margins with the slowest
       and the fastest driver; startup with the driver 20 mV off.
   * - 2
     - The largest step reached 4.36 % in one of ten mismatch samples at ff, -40 C and ibias 1.1
       times.
     - blocks
     - Open. In that sample Y's integrator ends its range (its trim PMOS nearly off), and Y rests
       9.3 mV below vref. Three attempts (the hold pair at L 4 um, Y's nref up to 8, the reference
       mirror at L 4 um) either left the sample out of range or moved Y 5 to 13 mV off vref at other
       corners. The same sample steps 4.47 % at ff, -40 C with nominal ibias and the driver at vcm,
       so the tolerances do not cause it. The miss stands in signoff/pending at 4.37 % (note on the
       integrator's range).
     - ``make ibias-tolerance`` on commit d08bdb3, ten samples at each joint pairing and at ff,
       -40 C with each tolerance alone and with neither (record of the trim at the ends of the ibias
       and driver tolerances).
   * - 3
     - X's sense mirror had 19.2 um fingers, where the PSP model carries too little current, so the
       signed-off loop margin was an artefact. Y's sense mirror, both cint devices and the multiplier's
       start-up device were beyond the generators' limits as well.
     - risks rows
     - Every MOS within 10 um a finger and L 0.13 to 10 um. X's loop was tuned again (msense 2, nref
       10.5) and the trim PMOS's current over its copy is a row (note on the device limits).
     - tests/test_device_limits.py from lpf_top and every bench deck down; cmloop, with
       cm_trim_range_x and cm_trim_range_y at codes 0 and 31.
   * - 4
     - On a machine with other jobs, the clean-clone CI ran the cosim bench out of its 15-minute
       time-out at tt and ss_cold.
     - blocks
     - startup and hd3 run at longer step limits with the same figures, startup stops at 0.95 us,
       and cosim at a 150 ps limit reaches the same codes. cosim can't be cut to a third of 15
       minutes, so its time-out is three times its CPU time (note on CI past its CPU budget).
     - A clean-clone ``.ci/run`` with ``time``, recorded in the README.
   * - 5
     - The drain correction was unguarded: with the PMOS ring left unnamed, or no ring named, the
       script exited 0 and node_cap_x passed with most ring drains counted twice.
     - risks rows
     - ``layout/ring_drains.py`` fails unless every diffusion piece shared by more than two gates is
       the drain of a listed ring placement, at any depth, and takes a dummy only with every terminal
       on its body net.
     - tests/test_ring_drains.py: a ring left out, no ring named, an unreadable GDS, garbled values,
       nested rings, and X's drain area against the GDS.
   * - 6
     - The README and the datasheet named an old run, the controller's section contradicted the RTL,
       and three records and the core's layout note described older trees.
     - text
     - The controller's section follows the RTL and its constraints. Every figure of the README and
       the datasheet comes from the CI run of b7ea6a1. The records were made on clean commits of
       the same circuit, each named in its record, and the core's layout note on commit 7cce892.
     - The run named in the README.
   * - 7
     - With ibias rising with the supply and 1 pF on vcm, ss_cold starts missed 1 us.
     - blocks
     - A start-up pulls the mirror gate down and holds vcm at vref. Servo cascodes on vref.
     - startup at 0.5 and 1 pF.
