* Pseudo-differential transconductor unit, inverting on each side
.subckt gm_cell inp inn outp outn vcp vdd vss

* INPUT RINGS
* Square ring, 0.38 um inner drain, L 0.3 um: W_eq = 4 (0.38 + sqrt(2) 0.6 / 4) = 2.37 um.
* PD equals W because the kit's PSP card (swjuncap 3) takes PD - W as the STI edge, and the ring drain has none.
xinp outp inp vss vss sg13_lv_nmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xinn outn inn vss vss sg13_lv_nmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u

* LOAD RINGS
* Three PMOS rings per side keep the loads saturated at 1.08 V, 85 C and the top code. L 0.3 um, because at 0.5 um the ring fT of about 1 GHz puts the vcp pole inside the common-mode loop.
xloadp1 outp vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadp2 outp vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadp3 outp vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadn1 outn vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadn2 outn vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadn3 outn vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
.ends gm_cell
