Output buffer alone, AC response, input capacitance and bias

.include ../spice/buffer.spice

xdut yp yn vbb ibuf outp outn vdd 0 buffer

vsup vdd 0 {vdd}

* differential drive at 0.5 V DC (the filter's common mode), 1 kOhm source impedance per side
vcmin cmin 0 0.5
vsigp sigp cmin dc 0 ac 0.5
vsign sign cmin dc 0 ac 0.5 180
rsrcp sigp yp 1k
rsrcn sign yn 1k
* AC test current into yp for the input capacitance (switched on only in the last analysis)
iin 0 yp dc 0 ac 0

* PTAT bias current INTO the ibuf pin, 20 uA at 27 C, 10 MOhm output resistance
bref 0 ibuf i=20u*(temper+273.15)/300.15
rref ibuf 0 10meg

* follower gate bias, 0.8 V through 10 kOhm
vvbb vbbsrc 0 0.8
rvbb vbbsrc vbb 10k

* ADC input
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
op
let out_cm_v = (v(outp)+v(outn))/2
let idd_ma = -i(vsup)*1000
print out_cm_v
print idd_ma

* differential gain; corners are where it falls 3 dB below its passband peak
ac dec 100 1k 100g
let gdiff = db(v(outp)-v(outn))
meas ac gpk max gdiff
let gref = gpk - 3
meas ac flo when gdiff=$&gref rise=1
meas ac fhi when gdiff=$&gref fall=last
meas ac g10 find gdiff at=10meg
let hp_corner_mhz = flo/1e6
let gain_db = g10
let pole_ghz = fhi/1e9
print hp_corner_mhz
print gain_db
print pole_ghz

* input capacitance at yp: 1 A AC into yp, signal sources off; Y = 1/v(yp), C = Im(Y)/omega at 10 MHz
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @iin[acmag] = 1
ac lin 1 10meg 10meg
let cin_ff = imag(1/v(yp))/(2*pi*10e6)*1e15
print cin_ff
.endc

.end
