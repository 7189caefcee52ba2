# CMFB acting through sinks only latched the loop

The first CMFB held the PMOS loads on a fixed line and corrected each node through small NMOS ring sinks. An operating point at tt, run by hand on the core with ideal bias sources, settled with X at 0.63 V and Y at 0.17 V. With Y low, gm2 is off and X rises. With X high, gm3 draws more than Y's fixed loads can supply, and Y's sinks can only turn off. The two inversions of the X to Y to X loop make this a stable state.

The cause is a correction with authority in one direction only. We went back to the plan's current-mode CMFB, which sets the whole load current through vcp, so each node can be pulled both ways.
