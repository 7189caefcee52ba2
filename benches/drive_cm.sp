250 MHz gm-C filter, gain and peaking with the driving stage's common mode 20 mV below and above vcm
.include ../spice/gm_cell.spice
.include ../spice/cmfb.spice
.include ../spice/tune_dac.spice
.include ../spice/buffer.spice
.include ../spice/lpf_core.spice
.include ../spice/lpf_top.spice
.include fixture.spice

vsup vdd 0 {vdd}

.control
* Each offset is trimmed on its own. The offset source is altered in place, so one run holds both.
foreach offset -0.02 0.02
  alter vcmoffset dc=$offset
  set side = high
  if $offset lt 0
    set side = low
  end

.include search_steps.spice

  let code_bit=floor($trim_code/16)-2*floor($trim_code/32)
  alter @ecode4[gain]=code_bit
  let code_bit=floor($trim_code/8)-2*floor($trim_code/16)
  alter @ecode3[gain]=code_bit
  let code_bit=floor($trim_code/4)-2*floor($trim_code/8)
  alter @ecode2[gain]=code_bit
  let code_bit=floor($trim_code/2)-2*floor($trim_code/4)
  alter @ecode1[gain]=code_bit
  let code_bit=floor($trim_code/1)-2*floor($trim_code/2)
  alter @ecode0[gain]=code_bit
  echo "code_{$side} = $trim_code"
  echo "found_{$side} = $trim_found"

  ac dec 200 1meg 2g
  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  meas ac gain_10m find gain at=10meg
  meas ac gain_max max gain from=10meg to=1g
  let gain_10m_{$side}_db = gain_10m
  let peaking_{$side}_db = gain_max - gain_10m
  print gain_10m_{$side}_db peaking_{$side}_db
  destroy
end
.endc
.end
