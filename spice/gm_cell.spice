* Pseudo-differential transconductor unit, inverting on each side
.subckt gm_cell inp inn outp outn vcp vdd vss

* INPUT RINGS
* The kit allows only rectangular gates, so the ring is a cross: one drain contact in the middle and four
* 0.38 um gates of L 0.3 um around it, W = 1.52 um as extracted. ng=4 gives the current of the four gates.
* PD = W + 0.56 um, the STI edge of the drain's four stubs, which the kit's PSP card takes as PD - W.
xinp outp inp vss vss sg13_lv_nmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xinn outn inn vss vss sg13_lv_nmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u

* LOAD RINGS
* Four PMOS rings a side keep the loads saturated at 1.08 V, 85 C and the top code. L 0.3 um, because at
* 0.5 um the ring's fT of about 1 GHz puts the vcp pole inside the common-mode loop.
xloadp1 outp vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadp2 outp vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadp3 outp vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadp4 outp vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadn1 outn vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadn2 outn vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadn3 outn vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xloadn4 outn vcp vdd vdd sg13_lv_pmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
.ends gm_cell
