* SOURCES AND LOADS AT THE MACRO PINS

.param code=12
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.param vamp=0   ; differential peak to peak
.param fin=10meg

.include driver_cm.spice
vsigp sigp drv dc 0 ac 0.5 sin(0 {vamp/4} {fin})
vsign sign drv dc 0 ac 0.5 180 sin(0 {-vamp/4} {fin})
rsrcp sigp inp 200
rsrcn sign inn 200

* PTAT reference, 20 uA at 27 C times ibias_scale, from a source with 10 MOhm output resistance
* With bias_follows_supply=1 its current rises from zero with the supply, as from a bias generator on the
* same vdd, so that a start never finds the DAC already biased at t = 0. Benches at a fixed supply leave it
* at 0, where the source does not depend on vdd, because the dependence costs Newton iterations while the
* operating point steps its sources.
.param ibias_scale=1
.param bias_follows_supply=0
bref 0 ibias i=ibias_scale*20u*(temper+273.15)/300.15*min(1, max(v(vdd), 0)/{vdd} + {1 - bias_follows_supply})
rref ibias 0 10meg
cref ibias 0 0.2p

* trim code at CMOS levels, following the supply
ecode4 drv4 0 vdd 0 {bit4}
ecode3 drv3 0 vdd 0 {bit3}
ecode2 drv2 0 vdd 0 {bit2}
ecode1 drv1 0 vdd 0 {bit1}
ecode0 drv0 0 vdd 0 {bit0}
rcode4 drv4 code4 1k
rcode3 drv3 code3 1k
rcode2 drv2 code2 1k
rcode1 drv1 code1 1k
rcode0 drv0 code0 1k

* ADC input
cadcp outp 0 0.5p
cadcn outn 0 0.5p
