* TRIM CODE
.param code=12
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
ecode4 drive4 0 vdd 0 {bit4}
ecode3 drive3 0 vdd 0 {bit3}
ecode2 drive2 0 vdd 0 {bit2}
ecode1 drive1 0 vdd 0 {bit1}
ecode0 drive0 0 vdd 0 {bit0}
rcode4 drive4 code4 1k
rcode3 drive3 code3 1k
rcode2 drive2 code2 1k
rcode1 drive1 code1 1k
rcode0 drive0 code0 1k

* PTAT REFERENCE
* 20 uA at 27 C from a source with 10 MOhm output resistance
.param ibias_scale=1
bref 0 ibias i=ibias_scale*20u*(temper+273.15)/300.15
rref ibias 0 10meg
cref ibias 0 0.2p

* TUNING DAC
* The block benches hold their nodes at the internal reference vref. The servo's inputs are on its own
* pin, so that the pin follows vref as with an ideal driving stage.
xdac ibias code4 code3 code2 code1 code0 vcm vcm vcm vref irefx irefy vbb ibuf vdd 0 tune_dac
xwvcm vcm 0 cparasitic c=20f
xwvref vref 0 cparasitic c=20f
xwirefx irefx 0 cparasitic c=10f
xwirefy irefy 0 cparasitic c=10f
xwvbb vbb 0 cparasitic c=15f
xwibuf ibuf 0 cparasitic c=15f
