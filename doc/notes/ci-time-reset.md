# CI at 40 minutes from a reset before every code

With the model, controller, trim-in-the-loop and flow benches added, the clean-clone `.ci/run` of commit bea9188 took 40.2 minutes on 8 cores, against the 30 minutes that CI aims at. The filter's spec check took 2008 s and its planted faults 316 s. signoff queues the runs in the order of the specification's rows, so the three cosim runs came late, and the last of them ran alone for its last ten minutes.

The cause was the decks, not the queue. Every search and code sweep set the code with `alterparam code=N` and a `reset`, and a reset reads the whole circuit and the kit's models again: about 1.6 s each time, beside 0.9 s for the operating point and a short AC. The trim bench paid it 64 times at each temperature end. Run directly in ngspice at tt, outside signoff, the model bench's 32-code deck took 79.6 s with resets and 27.8 s with the code sources altered in place, with an identical unit table. The held-node deck of the model bench also tried gmin stepping twice, and failed both times, before source stepping found each operating point.

The fix sets the code pins with `alter` on the fixture's ecode sources: in the searches (benches/search.spice), the trim sweep and the model bench. It also sweeps the trim bench at 100 points a decade from 1 MHz to 1 GHz, runs the startup transient with a 250 ps step limit and the hd3 transient with 100 ps, and skips gmin stepping in the held-node deck. Each change was run at tt against the old deck. The figures were identical, or within 0.02 % (trim cutoff), four digits (settling) and 0.01 dB (HD3). The clean-clone run of commit 693e18b then took 27.5 minutes (spec check 1399 s, faults 178 s).

The held-node deck has since gone back to trying gmin stepping before source stepping, and starts from a nodeset of the mirror start-up's gate at vss. With the mirror's start-up in tune_dac, source stepping failed there at ss_cold and gmin stepping at ff_hot (note on common-mode settling with a rising bias current).
