tune_dac block bench

.include ../spice/tune_dac.spice

.param code=12
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={floor(code/1)-2*floor(code/2)}

xdut ibias_node code4 code3 code2 code1 code0 vcm irefx irefy vbb ibuf vdd 0 tune_dac

vsup vdd 0 {vdd}

* PTAT reference, 20 uA at 27 C
bref 0 ibias_node i=20u*(temper+273.15)/300.15
rref ibias_node 0 10meg

* trim code at CMOS levels
vcode4 drive4 0 {bit4*vdd}
vcode3 drive3 0 {bit3*vdd}
vcode2 drive2 0 {bit2*vdd}
vcode1 drive1 0 {bit1*vdd}
vcode0 drive0 0 {bit0*vdd}
rcode4 drive4 code4 1k
rcode3 drive3 code3 1k
rcode2 drive2 code2 1k
rcode1 drive1 code1 1k
rcode0 drive0 code0 1k

* next stages
virefx irefx loadx 0
virefy irefy loady 0
vibuf ibuf loadbuf 0
xloadx loadx loadx 0 0 sg13_lv_nmos w=2.37u l=0.3u ad=0.1444p pd=2.37u as=1.795p ps=9.01u
xloady loady loady 0 0 sg13_lv_nmos w=2.37u l=0.3u ad=0.1444p pd=2.37u as=1.795p ps=9.01u
xloadbuf loadbuf loadbuf 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cvcm vcm 0 50f
cvbb vbb 0 50f

.control
op
let vcm_v = v(vcm)
let vbb_v = v(vbb)
let idac_ua = @n.xdut.xreplica.nsg13_lv_nmos[ids]*1e6
let irefx_ua = i(virefx)*1e6
let irefy_ua = i(virefy)*1e6
let ibuf_ua = i(vibuf)*1e6
let idd_ua = -i(vsup)*1e6
print vcm_v vbb_v idac_ua irefx_ua irefy_ua ibuf_ua idd_ua

* step ratio against (18 + code) / (17 + code), all codes
set worst = 0
set previous = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$step
  reset
  op
  let current = @n.xdut.xreplica.nsg13_lv_nmos[ids]
  if $step > 0
    let deviation = 100*abs((current/$previous)*(17+$step)/(18+$step)-1)
    if deviation > $worst
      set worst = "$&deviation"
    end
  end
  set previous = "$&current"
end
let max_step_pct = $worst
print max_step_pct
.endc

.end
