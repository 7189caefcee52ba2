* Current-mode common-mode feedback for one integrating node
.subckt cmfb xp xn iref refp refn vcp vdd vss nsense=1 msense=1 nref=4 ntrack=2 kdiode=6 wint=10u ncint=1 wavg=12.9u

* REFERENCE
* Ring unit diode, so that its gate sits at vref, the replica's voltage, for the same current.
* Each ring is four fingers (ng) of 0.38 um, as Magic extracts the drawn cross.
xref iref iref vss vss sg13_lv_nmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u

* Reference pins averaged through 100 kOhm a side. A gate load only, so the pins draw no current when they
* agree. lpf_top ties both pins of each loop to vref.
xrrefp refp refmid vss rppd w=0.5u l=192u b=0
xrrefn refn refmid vss rppd w=0.5u l=192u b=0

* ntrack of the nref sink units take their gate from the pins' mean. With ntrack = 2 msense nsense (4 against
* msense 2 in lpf_top) they match the sense pair's mirrored units, so that a reference away from the local
* diode's voltage moves the proportional path's balance with it and the integrator needs no range for it.
xsink vcp iref vss vss sg13_lv_nmos w={(nref-ntrack)*1.52u} l=0.3u ng={(nref-ntrack)*4} ad={(nref-ntrack)*0.2508p} pd={(nref-ntrack)*2.08u} as={(nref-ntrack)*0.5168p} ps={(nref-ntrack)*5.76u}
xsinktrack vcp refmid vss vss sg13_lv_nmos w={ntrack*1.52u} l=0.3u ng={ntrack*4} ad={ntrack*0.2508p} pd={ntrack*2.08u} as={ntrack*0.5168p} ps={ntrack*5.76u}

* COMMON-MODE AVERAGER
* The sense and hold pairs see the node's mean through rppd and MIM, not each side. A square-law pair on
* each side took the mean of the squares, which put a 20 MHz common mode on Y at 10 MHz and, through
* gm2's bias, -35 dBc of HD3 at ff, -40 C. The MIM carries the loop's speed past the gates on mid.
xravgp xp mid vss rppd w=0.5u l=384u b=0         ; 200 kOhm, 5 uS on each side of the node
xravgn xn mid vss rppd w=0.5u l=384u b=0
xcavgp xp mid cap_cmim w={wavg} l={wavg}         ; counted in the node's capacitance
xcavgn xn mid cap_cmim w={wavg} l={wavg}

* SENSE PAIR
* Ring units matched to the input devices.
xsensep sense mid vss vss sg13_lv_nmos w={nsense*1.52u} l=0.3u ng={nsense*4} ad={nsense*0.2508p} pd={nsense*2.08u} as={nsense*0.5168p} ps={nsense*5.76u}
xsensen sense mid vss vss sg13_lv_nmos w={nsense*1.52u} l=0.3u ng={nsense*4} ad={nsense*0.2508p} pd={nsense*2.08u} as={nsense*0.5168p} ps={nsense*5.76u}

* SENSE MIRROR
* Short PMOS keeps the pole at the joined drains well above the loop.
xsdiode sense sense vdd vdd sg13_lv_pmos w={nsense*12u} l=0.15u ng=2 ad={nsense*2.04p} pd={nsense*12.68u} as={nsense*4.08p} ps={nsense*25.36u}
xsmirror vcp sense vdd vdd sg13_lv_pmos w={msense*nsense*12u} l=0.15u ng={2*msense*nsense} ad={msense*nsense*2.04p} pd={msense*nsense*12.68u} as={msense*nsense*4.08p} ps={msense*nsense*25.36u}

* LOAD DIODE
* Same ring as the loads, carrying nref Iref - msense Isense - Itrim (plus any current drawn from vcp
* outside the block). A rise of the common mode lowers it. nref leaves the trim PMOS about its
* reference copy's current, so that int sits near refdrain and keeps range both ways under mismatch.
xvcp vcp vcp vdd vdd sg13_lv_pmos w={kdiode*1.52u} l=0.3u ng={kdiode*4} ad={kdiode*0.2508p} pd={kdiode*2.08u} as={kdiode*0.5168p} ps={kdiode*5.76u}

* PULL-DOWN
* A node stuck high (loads off, the next stage's input off) has no other way down. The comparator
* node stays near vss until a quarter of the sense current exceeds Iref, twice its value in operation.
xpmirror pull sense vdd vdd sg13_lv_pmos w={nsense*3u} l=0.15u ad={nsense*1.02p} pd={nsense*6.68u} as={nsense*1.02p} ps={nsense*6.68u}
xpsink pull iref vss vss sg13_lv_nmos w={nsense*1.52u} l=0.3u ng={nsense*4} ad={nsense*0.2508p} pd={nsense*2.08u} as={nsense*0.5168p} ps={nsense*5.76u}
xpullp xp pull vss vss sg13_lv_nmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u
xpulln xn pull vss vss sg13_lv_nmos w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u

* INTEGRAL PATH
* The proportional path has a loop gain of only a few at DC, which leaves 10 to 20 mV of common-mode error
* over codes. A second sense pair against a copy of the reference integrates that error on cint, and the
* trim PMOS takes the diode current where the loads need it. The zero of this path sits well below the
* crossover. The pair and the copy are the same long device, so the node settles where the pair's gates
* equal the reference. int and refdrain still differ by up to 0.15 V over the corners and codes, which leaves
* the node within 8 mV of the reference at L 4 um. 19 um2 a device keeps the pair's offset near 0.9 mV, and
* their 0.15 pF on mid takes the proportional path's gain down above 30 MHz, worth 10 degrees in Y's loop.
* The copy's gate is the reference pins' mean, not the local diode, so that the mismatch of the local
* diode drops out of the gain.
xholdp int mid vss vss sg13_lv_nmos w={nsense*4.74u} l=4u ng={nsense} ad={nsense*1.61p} pd={nsense*10.16u} as={nsense*1.61p} ps={nsense*10.16u}
xholdn int mid vss vss sg13_lv_nmos w={nsense*4.74u} l=4u ng={nsense} ad={nsense*1.61p} pd={nsense*10.16u} as={nsense*1.61p} ps={nsense*10.16u}
xrefsink refdrain refmid vss vss sg13_lv_nmos w={nsense*9.48u} l=4u ng={nsense*2} ad={nsense*1.61p} pd={nsense*10.16u} as={nsense*3.22p} ps={nsense*20.32u}
xrefdiode refdrain refdrain vdd vdd sg13_lv_pmos w={nsense*48u} l=1.2u ng={nsense*6} ad={nsense*8.16p} pd={nsense*50u} as={nsense*10.88p} ps={nsense*66.7u}
xrefmirror int refdrain vdd vdd sg13_lv_pmos w={nsense*48u} l=1.2u ng={nsense*6} ad={nsense*8.16p} pd={nsense*50u} as={nsense*10.88p} ps={nsense*66.7u}
xtrim vcp int vdd vdd sg13_lv_pmos w=48u l=1.2u ng=6 ad=8.16p pd=50.04u as=10.88p ps=52u   ; a copy of the reference diode, so that int sits near refdrain
xcint vdd int vdd vdd sg13_lv_pmos w={wint} l=10u ng={ncint} ad={wint*0.34u} pd={2*wint+0.68u} as={wint*0.34u} ps={2*wint+0.68u}   ; 0.12 pF per um of width
.ends cmfb
