Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of cases
came later from a reading of the plan and the specification. Each row gives the failing case, its
severity, what was done, and the test or run that covers it. Rows marked open stand in
``signoff/pending``.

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
       integral path in each CMFB holds the node at vcm in DC.
     - cmloop at codes 0 and 31, every corner, pm_deg and each crossover.
   * - 3
     - Trim range centred on code 16 leaves no code at the slow, hot corner.
     - blocks
     - N0 = 18 and the unit set for 250 MHz near code 12 at tt, 27 C.
     - trim at both temperature ends of every corner prints fc at codes 0 and 31.
   * - 4
     - Controller at the ends of the range: 11111 + 1 wraps, and 00000 is never measured.
     - risks rows
     - The search checks the final code and code + 1. Code 31 below or code 0 above is a failure.
       The trim bench and the decks' own search apply the same rule.
     - trim reports found = 0 in those cases. The controller's bench is not built yet (open).
   * - 5
     - Start-up row blind to a latch, since settling was taken against each node's own final value.
     - blocks
     - settle_us is taken against vcm with a 10 mV window and fails if the node never comes back.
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
     - 1.95 pF with 120 kOhm, 0.65 MHz at tt and 0.81 MHz at ff_hot, -40 C in the sign-off run on cb182ed.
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
     - Not built yet. The drawn core, its analog configuration and the re-simulation with the
       extracted lpf_core inside lpf_top are open rows.
     - open in signoff/pending.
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
     - Not built yet. The controller will use a four-phase handshake (meas_request falls on
       acceptance, the next request waits for meas_valid low), tested with long, late answers.
     - open in signoff/pending with the controller.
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
