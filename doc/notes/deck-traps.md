# Mistakes in the first decks

- The drive put vamp/2 on each side, which gave 400 mVpp differential instead of 200 mVpp. HD3 read -36 dBc in the hd3 deck run by hand at tt with an ideal stand-in for tune_dac. It now puts vamp/4 on each side, and vamp is the differential peak-to-peak value.
- In the start-up deck, `if errend < 10m` redirected the output to a file named 10m, since ngspice's control language takes `<` and `>` as redirection. The comparisons are written `lt` and `gt`.
- An area written as `{wint*0.34}` instead of `{wint*0.34u}` gave the MOS capacitor junctions of square metres. Every junction value is now written with its unit.
- Runs made by hand with only psp103.osdi loaded printed "Unknown model type pspnqs103va" and were not repeatable. Every .osdi of the kit is loaded, as the sign-off tool does.
- The loop-gain script first took the margin as 180 deg plus the unwrapped phase, which depends on whether the phase of a loop that is negative at low frequency starts at +180 or -180. The Y loop read 409 deg in cmloop at tt. The margin is now folded into one turn, and a test turns a loop by 60 deg and by a whole turn.
- A subcircuit parameter named `nint` (the CMFB's count of cint fingers) stopped ngspice with "Expression err: nint", because nint is one of its built-in functions. It is named ncint.
- In a .param expression, `1k` and `pi` are not read: `{1/(2*pi*1k*drive_cm_bw)}` stopped the deck. The fixture writes 6.2831853 and 1e3.
- `destroy` after an analysis also removes the vectors made with `let` in that analysis's plot, so a value needed after the loop is kept in a string variable (`set name = "$&vector"`).
