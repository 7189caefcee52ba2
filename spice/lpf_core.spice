* Two-integrator gm-C loop with its integrating capacitors, the drawn core
.subckt lpf_core inp inn xp xn yp yn vcpx vcpy vdd vss

* GM1 INPUT, 4 UNITS
* Four units against three in gm2 give 2.5 dB of DC gain for the follower and coupling loss.
xgm1_1 inn inp xp xn vcpx vdd vss gm_cell
xgm1_2 inn inp xp xn vcpx vdd vss gm_cell
xgm1_3 inn inp xp xn vcpx vdd vss gm_cell
xgm1_4 inn inp xp xn vcpx vdd vss gm_cell

* GM2 FEEDBACK FROM Y, 3 UNITS
xgm2_1 yp yn xp xn vcpx vdd vss gm_cell
xgm2_2 yp yn xp xn vcpx vdd vss gm_cell
xgm2_3 yp yn xp xn vcpx vdd vss gm_cell

* GQ DAMPING, 3 UNITS
* Inputs tied to outputs. Three units with the output conductance at X give Q near 0.7.
xgq_1 xp xn xp xn vcpx vdd vss gm_cell
xgq_2 xp xn xp xn vcpx vdd vss gm_cell
xgq_3 xp xn xp xn vcpx vdd vss gm_cell

* GM3 INTO Y, 3 UNITS
xgm3_1 xn xp yp yn vcpy vdd vss gm_cell
xgm3_2 xn xp yp yn vcpy vdd vss gm_cell
xgm3_3 xn xp yp yn vcpy vdd vss gm_cell

* COMMON-MODE FEEDFORWARD INTO Y
* Two rings a side with their gates on X copy gm3's common-mode current into Y's load bias (vcpy), in
* the ratio of Y's 24 load rings to the 16 rings of its CMFB diode. X's common mode then no longer
* reaches Y, which opens the positive X to Y to X common-mode loop that Y's CMFB otherwise has to hold.
xffp vcpy xp vss vss sg13_lv_nmos w=3.04u l=0.3u ng=8 ad=0.5016p pd=4.16u as=1.0336p ps=11.52u
xffn vcpy xn vss vss sg13_lv_nmos w=3.04u l=0.3u ng=8 ad=0.5016p pd=4.16u as=1.0336p ps=11.52u

* LOSS CANCELLATION AT Y
* A cross-coupled pair takes back about half of Y's output conductance, which centres the gain at 10 MHz.
* Each side is two of the ring's gate fingers (W 0.38 um, L 0.3 um) in series, an eighth of a ring unit
* at the rings' threshold, so its gm follows the rings' over process, temperature and code. A plain pair
* at L 2 um (threshold 0.23 V against 0.32 V) cancelled 37 to 77 % of the loss over the corners.
xnegp yp yn negp vss sg13_lv_nmos w=0.38u l=0.3u ad=0.1292p pd=1.44u as=0.0722p ps=0.76u
xnegp2 negp yn vss vss sg13_lv_nmos w=0.38u l=0.3u ad=0.0722p pd=0.76u as=0.1292p ps=1.44u
xnegn yn yp negn vss sg13_lv_nmos w=0.38u l=0.3u ad=0.1292p pd=1.44u as=0.0722p ps=0.76u
xnegn2 negn yp vss vss sg13_lv_nmos w=0.38u l=0.3u ad=0.0722p pd=0.76u as=0.1292p ps=1.44u

* INTEGRATING CAPACITORS
* Top plate on the node, so the bottom plate's substrate stray sits on vss. The CMFB's averaging
* capacitors (0.25 pF a side) and the devices make up the rest of each node. Y is smaller than X by
* the follower input seen through the coupling capacitor (about 0.1 pF).
xcxp xp vss cap_cmim w=12.15u l=12.15u
xcxn xn vss cap_cmim w=12.15u l=12.15u
xcyp yp vss cap_cmim w=10.65u l=10.65u
xcyn yn vss cap_cmim w=10.65u l=10.65u
.ends lpf_core
