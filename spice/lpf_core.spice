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

* INTEGRATING CAPACITORS
* Top plate on the node, so the bottom plate's substrate stray sits on vss.
* Y is smaller than X by the follower input seen through the coupling capacitor (about 0.1 pF).
xcxp xp vss cap_cmim w=24.2u l=24.2u
xcxn xn vss cap_cmim w=24.2u l=24.2u
xcyp yp vss cap_cmim w=22.9u l=22.9u
xcyn yn vss cap_cmim w=22.9u l=22.9u
.ends lpf_core
