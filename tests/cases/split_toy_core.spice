* Stand-in for the flat extracted lpf_core: known wiring, one MIM and three plain devices
.subckt lpf_core inp inn xp xn yp yn vcpx vcpy vdd vss
Cw0 xp vss 10f
Cw1 xp yp 2f
Cw2 xn xn 5f
X0 xp vss cap_cmim w=10u l=10u
X1 xp vss vss vss sg13_lv_nmos ad=1p pd=4u as=0.1p ps=1.2u w=1u l=0.3u
X2 vss vss xn vss sg13_lv_nmos ad=0.1p pd=1.2u as=1p ps=4u w=1u l=0.3u
X3 vcpy yp vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.3u
X4 vcpy yn vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.3u
X5 vcpy yn vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.3u
.ends lpf_core
