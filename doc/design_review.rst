Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, a second set of cases
came later from a reading of the plan and the specification, a third from the review of the
first landing, a fourth from the controller's and the model's first runs, a fifth from a review of
the signed-off macro, which read the netlists, the layout, the extraction and the views and ran the
circuit outside the fixture's ideal conditions, and a sixth from a review of the repaired filter, which
ran the driver's and the bias current's tolerances together and evaluated every device's size. Row 7 of
the sixth table came later, from a start-up run with a bias current that rises with the supply. Each row gives the failing case, its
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
     - With ibias rising with the supply and 1 pF on vcm, ss_cold starts missed 1 us.
     - blocks
     - A start-up pulls the mirror gate down and holds vcm at vref. Servo cascodes on vref.
     - startup at 0.5 and 1 pF.
