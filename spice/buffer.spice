* Source-follower output buffer into the ADC, AC-coupled from Y
.subckt buffer yp yn vbb ibuf outp outn vdd vss

* COUPLING
* The follower gate is on the bottom plate. With Cc about 20 times the gate node, a stray on the gate side
* reaches yp in series with Cc, which is slightly less than the same stray on yp (96 fF against 98.5 fF).
xccp yp gp cap_cmim w=36u l=36u         ; 1.95 pF, with 120 kOhm a 0.65 MHz corner at tt and 0.81 MHz at bcs, -40 C
xccn yn gn cap_cmim w=36u l=36u

* Bottom-plate stray, which the kit's cap_cmim leaves to extraction. Estimated at 0.02 fF/um^2 over 1296 um^2.
* Magic's rules give 7.1 aF/um^2 from Metal5 to substrate, so this is pessimistic unless metal runs underneath.
xcsp gp vss cparasitic c=26f
xcsn gn vss cparasitic c=26f

* GATE BIAS
* One straight bar at the minimum width, for the least end capacitance at the gate.
xrbp gp vbb vss rppd w=0.5u l=233u b=0   ; 461 squares, 120 kOhm at tt, 106 to 132 kOhm over corners
xrbn gn vbb vss rppd w=0.5u l=233u b=0

* FOLLOWERS
* L 0.5 um, not the kit minimum of 0.13 um. gm 4.3 mS at tt.
xfollowp vdd gp outp vss sg13_lv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
xfollown vdd gn outn vss sg13_lv_nmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u

* SINKS
* ibuf into one 3/0.5 finger, mirrored by 21 equal fingers. The sinks carry 20 times, not 21, because
* their Vds sits below the diode's. 0.8 mA for both sides at tt. 3 um fingers keep Vdsat under
* 0.2 V at ff, 85 C, below the follower's output common mode.
xdiode ibuf ibuf vss vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xsinkp outp ibuf vss vss sg13_lv_nmos w=63u l=0.5u ng=21 ad=11.3p as=11.3p pd=71.5u ps=71.5u
xsinkn outn ibuf vss vss sg13_lv_nmos w=63u l=0.5u ng=21 ad=11.3p as=11.3p pd=71.5u ps=71.5u
.ends buffer
