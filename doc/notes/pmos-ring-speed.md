# PMOS load rings at L = 0.5 um were too slow for the vcp pole

In a by-hand AC run of one diode-connected ring at tt, a ring PMOS of 2.93 um and L = 0.5 um carrying 25 uA showed gm = 0.15 mS against 22.6 fF, an fT near 1 GHz. With 44 load rings on vcpx that puts the pole near 170 MHz by hand calculation, inside the X loop's crossover, and the Y loop could not reach its 2.5 times margin at any diode size.

The load rings now use L = 0.3 um (W_eq 2.37 um), with an fT near 2.4 GHz and gds rising from 3 to 4 uS a ring. Three rings a side keep the loads saturated at 1.08 V. The extra output conductance is taken into the damping, since gq is three units instead of four.
