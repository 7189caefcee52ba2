* Toy core with known node capacitances for the core_cap bench
* xp: 500 fF to vss and 50 fF to yp, xn: 620 fF, yp: 400 fF and the 50 fF to xp, yn: 430 fF.
* Each node has 10 kOhm to vss, and a transconductance from xp into yn, which the bench must not see.
.subckt lpf_core inp inn xp xn yp yn vcpx vcpy vdd vss
cxp xp vss 500f
cxn xn vss 620f
cyp yp vss 400f
cyn yn vss 430f
cxy xp yp 50f
rxp xp vss 10k
rxn xn vss 10k
ryp yp vss 10k
ryn yn vss 10k
gxy yn vss xp vss 1m
.ends lpf_core
