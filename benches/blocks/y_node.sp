Y node of the filter, net conductance and gain at 10 MHz at codes 0, trimmed and 31
.include ../../spice/gm_cell.spice
.include ../../spice/cmfb.spice
.include ../../spice/tune_dac.spice
.include ../../spice/buffer.spice
.include ../../spice/lpf_core.spice
.include ../../spice/lpf_top.spice
.include ../fixture.spice

vsup vdd 0 {vdd}

* DIFFERENTIAL PROBES
* Off until the control section turns one on.
ixp 0 xdut.xp dc 0 ac 0
ixn 0 xdut.xn dc 0 ac 0
iyp 0 xdut.yp dc 0 ac 0
iyn 0 xdut.yn dc 0 ac 0

.include ../search.spice

.control
set code_list = ( 0 $trim_code 31 )
set code_names = ( code0 trimmed code31 )
let index = 1
foreach code $code_list
  let bit=floor($code/16)-2*floor($code/32)
  alter @ecode4[gain]=bit
  let bit=floor($code/8)-2*floor($code/16)
  alter @ecode3[gain]=bit
  let bit=floor($code/4)-2*floor($code/8)
  alter @ecode2[gain]=bit
  let bit=floor($code/2)-2*floor($code/4)
  alter @ecode1[gain]=bit
  let bit=floor($code/1)-2*floor($code/2)
  alter @ecode0[gain]=bit
  set name = $code_names[$&index]

  * Gain at 10 MHz
  ac lin 1 10meg 10meg
  let gain_{$name}_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  print gain_{$name}_db
  destroy

  * Y's admittance from two injections with the input at rest: 1 A into Y, then into X. With
  * Iy = Yy Vy - G3 Vx at Y in both runs, the second gives G3 and the first Yy.
  alter @vsigp[acmag]=0
  alter @vsign[acmag]=0
  alter @iyp[acmag]=0.5
  alter @iyn[acmag]=0.5
  alter @iyn[acphase]=180
  ac lin 1 10meg 10meg
  let vy1 = v(xdut.yp)-v(xdut.yn)
  let vx1 = v(xdut.xp)-v(xdut.xn)
  set into_y = $curplot
  alter @iyp[acmag]=0
  alter @iyn[acmag]=0
  alter @ixp[acmag]=0.5
  alter @ixn[acmag]=0.5
  alter @ixn[acphase]=180
  ac lin 1 10meg 10meg
  let vy2 = v(xdut.yp)-v(xdut.yn)
  let vx2 = v(xdut.xp)-v(xdut.xn)
  alter @ixp[acmag]=0
  alter @ixn[acmag]=0
  alter @vsigp[acmag]=0.5
  alter @vsign[acmag]=0.5

  * Half an ampere into each side, so the admittance of one side is 1 A over the differential voltage.
  let admittance = 1 / ({$into_y}.vy1 - vy2 * {$into_y}.vx1 / vx2)
  let gy_{$name}_us = real(admittance) * 1e6
  print gy_{$name}_us
  destroy all
  let index = index + 1
end
.endc
.end
