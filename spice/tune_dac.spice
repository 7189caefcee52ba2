* DAC CELL

* One cell is one DAC unit at a third of its current (ibias / 48). The
* switch stays in series when on, so base, bit and reference cells match.
.subckt tune_dac_cell out gate on vss
xsource drain gate vss vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 10 um2 at gm/Id 11 gives 1.4 % sigma a unit, 8 % of a unit on the 15 to 16 step
xswitch out on drain vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; mV drop when on, L 0.5 um for low leakage when off
.ends tune_dac_cell

* PMOS UNIT

.subckt tune_dac_pmos out gate vdd
xsource out gate vdd vdd sg13_lv_pmos w=64u l=2u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u ; L 2 um keeps a 1 to 4 ratio within 2.2 % over supply, W leaves 80 mV on the DAC cascode at ss, 85 C
.ends tune_dac_pmos

* VCM SERVO

* Moves the vcm pin, which the driving stage follows, until the inputs' mean equals vref, so that the driving
* stage's own common-mode offset never reaches gm1's bias. cint hangs from vref, not from vss, so the pin
* follows a code step at once and the integrator only takes up the driver's offset.
.subckt vcm_servo inp inn vref vcm bias vdd vss
xsensep inp mean vss rppd w=0.5u l=38u b=0     ; 20 kOhm, with the pair's gate a pole near 20 MHz
xsensen inn mean vss rppd w=0.5u l=38u b=0
* Cascodes with their gates on vref hold both pair drains at the same voltage, one gate-source drop below
* vref, wherever the mirror diode sits. Without them the pair's unequal drain voltages gave up to 12 mV of
* offset (ff, 85 C, code 0). With the gates on vref and not on the pin, the tail keeps its headroom while
* the pin is still low after a start.
xpairin drain_in mean stack_in vss sg13_lv_nmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u   ; two in series a side, L 20 um for a higher gate-source drop
xpairin_low stack_in mean tail vss sg13_lv_nmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xpairref drain_pair vref stack_ref vss sg13_lv_nmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xpairref_low stack_ref vref tail vss sg13_lv_nmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xcascin vcm vref drain_in vss sg13_lv_nmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u    ; W/L 80 times the pair's, about 0.15 V less gate-source drop
xcascref drain_ref vref drain_pair vss sg13_lv_nmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
xmirror_diode drain_ref drain_ref vdd vdd sg13_lv_pmos w=10u l=4u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u   ; W/L 2.5 leaves the pair's drain above its tail at 1.08 V, ss, 85 C
xmirror_out vcm drain_ref vdd vdd sg13_lv_pmos w=10u l=4u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
xtail1 tail bias vdd vss tune_dac_cell
xtail2 tail bias vdd vss tune_dac_cell
xtail3 tail bias vdd vss tune_dac_cell
xtail4 tail bias vdd vss tune_dac_cell
xtail5 tail bias vdd vss tune_dac_cell
xtail6 tail bias vdd vss tune_dac_cell
xcint vcm vref cap_cmim w=32u l=32u    ; 1.6 pF, crossover near 1.5 MHz with the driver's input
.ends vcm_servo

* TUNING DAC AND BIAS

.subckt tune_dac ibias code4 code3 code2 code1 code0 inp inn vcm vref irefx irefy vbb ibuf vdd vss

* reference, 48 cells
* The cascode is stacked on the cell diodes, so the ibias pin sits 0.55 to
* 0.8 V above vss and every cascoded cell sees the reference cells' drain voltage.
xcascode_reference ibias ibias bias vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u ; 2.5 uA in each 4 um finger
xreference1 bias bias vdd vss tune_dac_cell
xreference2 bias bias vdd vss tune_dac_cell
xreference3 bias bias vdd vss tune_dac_cell
xreference4 bias bias vdd vss tune_dac_cell
xreference5 bias bias vdd vss tune_dac_cell
xreference6 bias bias vdd vss tune_dac_cell
xreference7 bias bias vdd vss tune_dac_cell
xreference8 bias bias vdd vss tune_dac_cell
xreference9 bias bias vdd vss tune_dac_cell
xreference10 bias bias vdd vss tune_dac_cell
xreference11 bias bias vdd vss tune_dac_cell
xreference12 bias bias vdd vss tune_dac_cell
xreference13 bias bias vdd vss tune_dac_cell
xreference14 bias bias vdd vss tune_dac_cell
xreference15 bias bias vdd vss tune_dac_cell
xreference16 bias bias vdd vss tune_dac_cell
xreference17 bias bias vdd vss tune_dac_cell
xreference18 bias bias vdd vss tune_dac_cell
xreference19 bias bias vdd vss tune_dac_cell
xreference20 bias bias vdd vss tune_dac_cell
xreference21 bias bias vdd vss tune_dac_cell
xreference22 bias bias vdd vss tune_dac_cell
xreference23 bias bias vdd vss tune_dac_cell
xreference24 bias bias vdd vss tune_dac_cell
xreference25 bias bias vdd vss tune_dac_cell
xreference26 bias bias vdd vss tune_dac_cell
xreference27 bias bias vdd vss tune_dac_cell
xreference28 bias bias vdd vss tune_dac_cell
xreference29 bias bias vdd vss tune_dac_cell
xreference30 bias bias vdd vss tune_dac_cell
xreference31 bias bias vdd vss tune_dac_cell
xreference32 bias bias vdd vss tune_dac_cell
xreference33 bias bias vdd vss tune_dac_cell
xreference34 bias bias vdd vss tune_dac_cell
xreference35 bias bias vdd vss tune_dac_cell
xreference36 bias bias vdd vss tune_dac_cell
xreference37 bias bias vdd vss tune_dac_cell
xreference38 bias bias vdd vss tune_dac_cell
xreference39 bias bias vdd vss tune_dac_cell
xreference40 bias bias vdd vss tune_dac_cell
xreference41 bias bias vdd vss tune_dac_cell
xreference42 bias bias vdd vss tune_dac_cell
xreference43 bias bias vdd vss tune_dac_cell
xreference44 bias bias vdd vss tune_dac_cell
xreference45 bias bias vdd vss tune_dac_cell
xreference46 bias bias vdd vss tune_dac_cell
xreference47 bias bias vdd vss tune_dac_cell
xreference48 bias bias vdd vss tune_dac_cell

* DAC cascode
xcascode_dac mirror ibias dac vss sg13_lv_nmos w=20u l=0.5u ng=5 ad=4.08p as=4.08p pd=26.04u ps=26.04u ; 2.5 uA a finger at 30 units, as in the reference

* base, 17 units
* One unit fewer than the plan's 18: the loss canceller on Y raised Q, which moved every corner about a code
* down and left code 0 at ff, -40 C too little room for a high ibias or a driver 20 mV above vcm.
xbase1 dac bias vdd vss tune_dac_cell
xbase2 dac bias vdd vss tune_dac_cell
xbase3 dac bias vdd vss tune_dac_cell
xbase4 dac bias vdd vss tune_dac_cell
xbase5 dac bias vdd vss tune_dac_cell
xbase6 dac bias vdd vss tune_dac_cell
xbase7 dac bias vdd vss tune_dac_cell
xbase8 dac bias vdd vss tune_dac_cell
xbase9 dac bias vdd vss tune_dac_cell
xbase10 dac bias vdd vss tune_dac_cell
xbase11 dac bias vdd vss tune_dac_cell
xbase12 dac bias vdd vss tune_dac_cell
xbase13 dac bias vdd vss tune_dac_cell
xbase14 dac bias vdd vss tune_dac_cell
xbase15 dac bias vdd vss tune_dac_cell
xbase16 dac bias vdd vss tune_dac_cell
xbase17 dac bias vdd vss tune_dac_cell

* bit 0, 1 unit
xbit0_1 dac bias code0 vss tune_dac_cell

* bit 1, 2 units
xbit1_1 dac bias code1 vss tune_dac_cell
xbit1_2 dac bias code1 vss tune_dac_cell

* bit 2, 4 units
xbit2_1 dac bias code2 vss tune_dac_cell
xbit2_2 dac bias code2 vss tune_dac_cell
xbit2_3 dac bias code2 vss tune_dac_cell
xbit2_4 dac bias code2 vss tune_dac_cell

* bit 3, 8 units
xbit3_1 dac bias code3 vss tune_dac_cell
xbit3_2 dac bias code3 vss tune_dac_cell
xbit3_3 dac bias code3 vss tune_dac_cell
xbit3_4 dac bias code3 vss tune_dac_cell
xbit3_5 dac bias code3 vss tune_dac_cell
xbit3_6 dac bias code3 vss tune_dac_cell
xbit3_7 dac bias code3 vss tune_dac_cell
xbit3_8 dac bias code3 vss tune_dac_cell

* bit 4, 16 units
xbit4_1 dac bias code4 vss tune_dac_cell
xbit4_2 dac bias code4 vss tune_dac_cell
xbit4_3 dac bias code4 vss tune_dac_cell
xbit4_4 dac bias code4 vss tune_dac_cell
xbit4_5 dac bias code4 vss tune_dac_cell
xbit4_6 dac bias code4 vss tune_dac_cell
xbit4_7 dac bias code4 vss tune_dac_cell
xbit4_8 dac bias code4 vss tune_dac_cell
xbit4_9 dac bias code4 vss tune_dac_cell
xbit4_10 dac bias code4 vss tune_dac_cell
xbit4_11 dac bias code4 vss tune_dac_cell
xbit4_12 dac bias code4 vss tune_dac_cell
xbit4_13 dac bias code4 vss tune_dac_cell
xbit4_14 dac bias code4 vss tune_dac_cell
xbit4_15 dac bias code4 vss tune_dac_cell
xbit4_16 dac bias code4 vss tune_dac_cell

* PMOS mirror, 1 to 3
* The DAC runs at a third of I to save supply current, and each output takes three PMOS units.
* With four, the input rings ran at an overdrive where their gm no longer rose with the code at
* ss, 85 C, and the trim range there shrank to 1.4.
xmirror mirror mirror vdd tune_dac_pmos

* mirror start-up
* The mirror gate holds 19 PMOS units (2400 um2 of gate) and rises with the supply before the DAC has
* current, and the DAC alone would take over 1 us to pull it down. kick pulls it down while a copy of the
* mirror carries less than four DAC cells, three quarters of the copy's final current at code 0. The copy
* carries more at every code, so a code step never sets kick. At rest kick sits below 0.1 V, while a copy
* of the reference holds the pull-down's source 0.2 to 0.4 V up, so the pull-down leaks under 1 nA at ff,
* 85 C. kick is a plain current comparison with no gain stage after it, because an inverter in that loop
* raised the Newton iterations of every operating point by up to 80 %.
xkick_copy kick_sense mirror vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u ; 5/16 of a unit
xkick_sense_diode kick_sense kick_sense vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u ; weak inversion, so kick rests low
xkick_sink kick kick_sense vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
xkick_base1 kick_ref bias vdd vss tune_dac_cell
xkick_base2 kick_ref bias vdd vss tune_dac_cell
xkick_base3 kick_ref bias vdd vss tune_dac_cell
xkick_base4 kick_ref bias vdd vss tune_dac_cell
xkick_ref_diode kick_ref kick_ref vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xkick_source kick kick_ref vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xkick_pull mirror kick pull_tail vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xkick_pull_diode pull_tail pull_tail vss vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xkick_pull_bias pull_tail kick_ref vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* vcm precharge
* While kick is high the pin is held at vref, so the servo starts near its final value. An inverter for a
* PMOS half broke the model bench's source stepping, so the switch is an NMOS alone.
xprecharge vcm kick vref vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u

* replica, the internal reference vref
* Four ring units at four times the unit current, because the replica's threshold sets the current
* of every input ring at once. A single ring spread the untrimmed cutoff by 2 % (sigma) at ss, 85 C.
xvref1 vref mirror vdd tune_dac_pmos
xvref2 vref mirror vdd tune_dac_pmos
xvref3 vref mirror vdd tune_dac_pmos
xvref4 vref mirror vdd tune_dac_pmos
xvref5 vref mirror vdd tune_dac_pmos
xvref6 vref mirror vdd tune_dac_pmos
xvref7 vref mirror vdd tune_dac_pmos
xvref8 vref mirror vdd tune_dac_pmos
xvref9 vref mirror vdd tune_dac_pmos
xvref10 vref mirror vdd tune_dac_pmos
xvref11 vref mirror vdd tune_dac_pmos
xvref12 vref mirror vdd tune_dac_pmos
xreplica vref vref vss vss sg13_lv_nmos w=6.08u l=0.3u ng=16 ad=1.0032p pd=8.32u as=2.0672p ps=23.04u ; four ring units, each the transconductor's input device

* vcm pin, servoed so that the inputs' common mode equals vref
xservo inp inn vref vcm bias vdd vss vcm_servo

* irefx and irefy
xirefx1 irefx mirror vdd tune_dac_pmos
xirefx2 irefx mirror vdd tune_dac_pmos
xirefx3 irefx mirror vdd tune_dac_pmos
xirefy1 irefy mirror vdd tune_dac_pmos
xirefy2 irefy mirror vdd tune_dac_pmos
xirefy3 irefy mirror vdd tune_dac_pmos

* vbb, a ring diode raised by a PTAT current through rppd
* The current comes from its own beta multiplier, not from ibias, so the shift is a ratio of two rppd
* times the multiplier's Vgs difference and does not follow the absolute value of ibias or of the
* resistors. Fed from ibias, a 20 % error moved the follower output by 50 mV. Nor does it follow the code:
* a shift from the DAC was smallest at ff and low codes, where the follower output fell to 0.16 V, and
* largest at ss, 85 C and code 31, where vbb passed vdd - 0.15 V.
xptat_pdiode ptat_p ptat_p vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=2.72p as=5.44p pd=17.36u ps=34.72u
xptat_pmirror ptat_n ptat_p vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=2.72p as=5.44p pd=17.36u ps=34.72u
xptat_ndiode ptat_n ptat_n vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xptat_nwide ptat_p ptat_n ptat_r vss sg13_lv_nmos w=32u l=1u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u ; 8 times the diode, about 0.1 V across the rppd at 27 C
xptat_r ptat_r vss vss rppd w=0.5u l=32u b=0 ; matched to the shift, 5.7 uA at tt, 27 C
xvbb vbb ptat_p vdd vdd sg13_lv_pmos w=40u l=2u ng=10 ad=6.8p as=13.6p pd=43.4u ps=86.8u ; 2.5 times the multiplier
xshift vbb shift vss rppd w=0.5u l=32u b=0 ; 16.6 kOhm, 0.24 V at 14 uA
xreplica_vbb shift shift vss vss sg13_lv_nmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u ; same ring unit as the replica

* start-up of the multiplier
* start sits near vdd until the NMOS diode conducts, and pulls the PMOS gates down meanwhile.
xstart_up start vss start_mid vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; two in series for L 20 um, 0.15 to 0.53 uA over the corners
xstart_up2 start_mid vss vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xstart_off start ptat_n vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xstart_pull ptat_p start vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ibuf, 12 cells and 1 to 4
xcascode_copy copy_mirror ibias copy vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; 2.5 uA a finger, as in the reference
xcopy1 copy bias vdd vss tune_dac_cell
xcopy2 copy bias vdd vss tune_dac_cell
xcopy3 copy bias vdd vss tune_dac_cell
xcopy4 copy bias vdd vss tune_dac_cell
xcopy5 copy bias vdd vss tune_dac_cell
xcopy6 copy bias vdd vss tune_dac_cell
xcopy7 copy bias vdd vss tune_dac_cell
xcopy8 copy bias vdd vss tune_dac_cell
xcopy9 copy bias vdd vss tune_dac_cell
xcopy10 copy bias vdd vss tune_dac_cell
xcopy11 copy bias vdd vss tune_dac_cell
xcopy12 copy bias vdd vss tune_dac_cell
xcopy_mirror copy_mirror copy_mirror vdd tune_dac_pmos
xibuf1 ibuf copy_mirror vdd tune_dac_pmos
xibuf2 ibuf copy_mirror vdd tune_dac_pmos
xibuf3 ibuf copy_mirror vdd tune_dac_pmos
xibuf4 ibuf copy_mirror vdd tune_dac_pmos

.ends tune_dac
