# CI past its CPU budget on a busy machine

With the rows of the driver's common mode, the ibias tolerance and the vcm servo added, `signoff run signoff/filter.toml` on commit 7cce892 took 139.2 core-minutes (138.4 user, 0.8 system) on 8 cores, and the whole of CI would have come to about 143, against 130. The cosim bench ran 700 CPU-seconds at tt alone (`signoff sim` with --corner tt), with a 15-minute time-out. Beside other jobs a run of it can use two thirds of that time-out, and the clean-clone run of an earlier commit ran out of it. The largest benches in that run, summed over their runs:

| Bench | Runs | Minutes, summed |
|---|---|---|
| cosim | 3 | 30.9 |
| startup | 6 | 23.6 |
| trim | 19 | 22.8 |
| hd3 | 8 | 22.5 |

The minutes are each run's time from its deck to its last file, with eight runs at once, so they sit close to CPU time.

The fixes change step limits and stop times only. No row, corner, temperature or sample was dropped.

- startup runs no tone, so its step is set by the loops and not by a limit of 250 ps. At 500 ps and a stop at 0.95 us in place of 1.2 us, the settling times at ss_cold, 85 C, the slowest corner (0.60 us), matched those of the old deck to four digits, and the run took 140 CPU-seconds against 256 for 250 ps at the same stop. The stop keeps 0.35 us after the slowest settling.
- hd3 at a 250 ps step limit (130 points a period of the third harmonic) gave HD3 within 0.01 dB of 100 ps at ss_cold, 85 C, code 31 (-61.70 against -61.71 dBc) and at ff_hot, -40 C (-53.30 dBc both), in about half the CPU time. Its window was not moved earlier. A window from 300 to 700 ns, with the tone started at the coupling's phase lead, read -69.2 dBc at ss_cold, 85 C, code 31, and a window from 1.2 to 1.6 us read -60.7 dBc (-60.5 dBc with the tone started at phase 0, as in the bench, against -61.7 dBc in the bench's window). HD3 keeps rising there for more than a microsecond, so the bench's window from 600 ns to 1 us reads it about 1.2 dB low at that condition. At ff_hot, -40 C, where HD3 is highest, the late window read -53.66 dBc against -53.31, so the row's worst figure is not flattered.
- cosim keeps its transient of 3.7 us, which leaves room for one check asked again, and its settling waits, which were set from measured settling at ff_hot. Its step limit went from 100 to 150 ps, which reads each margin about 0.03 dB lower and takes 490 to 530 CPU-seconds a corner in place of 700. The codes reached stayed 8, 16 and 5 at tt, ss_cold and ff_hot, against 8, 15 and 5 from the AC search, so within one step as before. It can't be brought under a third of 15 minutes without a shorter window or less settling, so its time-out is three times its CPU time, 27 minutes.

With these limits, the clean-clone `.ci/run` of commit b7ea6a1 on an otherwise idle machine took 115.6 core-minutes in all, about 112.3 of them in signoff/filter.toml. Summed over their runs (each process's CPU time read from /proc every half second): trim 23.2, cosim 21.9 (7.1 to 7.4 a corner, against its 27-minute time-out), startup 12.9 and hd3 11.2 core-minutes.

With the mirror's start-up in tune_dac and the servo's cascodes on vref, the clean-clone `.ci/run` took 128.3 core-minutes on commit 207db41 and 133.9 on commit 4b698f0, whose benches differ only in the model bench's starting point for one operating point; both ran on an otherwise idle machine and gave the same figures. That is over the 120 core-minutes that the CI budget of the Architecture of the 250 MHz gm-C channel filter (Beyond the specification) allows before the two modes add their rows, and the miss stands in signoff/pending. Summed over their runs in the run of 4b698f0: trim 27.2, cosim 25.0 (8.2 to 8.4 a corner), startup 17.2 and hd3 12.1 core-minutes. Against the run of b7ea6a1 the trim, cosim and hd3 benches took 8 to 17 % more, about the 13 % more Newton iterations that a sweep of eight codes at tt, 85 C counted for the start-up and the cascodes (note on common-mode settling with a rising bias current), and startup 33 % more, since it now runs 48 starts at a 1 ns limit where it ran 24 at 500 ps. Runs of commits 4913751 and cc1a360, which changed only documents, took 132.7 and 150.8, the last on the same idle machine with every process slower: its cosim corners took 578 to 596 s from deck to last file, over a third of the 27-minute time-out, which is now 36 minutes (three times 12, a fifth above the slowest).

One attempt was measured and not taken: the startup bench at a 2 ns limit took 250 CPU-seconds at ss_cold against 350 at 1 ns (`signoff sim` of both temperature ends on commit 4913751), which would save about 5 core-minutes of CI, still over 120, while every settling time read up to 0.9 ns (0.14 %) earlier. The rest of the rise is the start-up's and the cascodes' Newton iterations in every bench, which a change to the circuit or a shorter sweep in the trim, cosim and ac benches would have to take back. No bench was shortened for it.
