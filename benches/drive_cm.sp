250 MHz gm-C filter, with the driving stage's common mode away from the vcm pin
.include ../spice/gm_cell.spice
.include ../spice/cmfb.spice
.include ../spice/tune_dac.spice
.include ../spice/buffer.spice
.include ../spice/lpf_core.spice
.include ../spice/lpf_top.spice
.include fixture.spice

vsup vdd 0 {vdd}

.control
* CUTOFF AGAINST THE DRIVER'S OFFSET
* Trimmed with the driver on the pin, then the driver moved 5 mV each way at that code.
.include search_steps.spice
.include code_pins.spice
set point = 0
foreach offset 0 -0.005 0.005
  alter vcmoffset dc=$offset
  ac dec 200 1meg 2g
  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  meas ac gain_ref find gain at=10meg
  let gain_3db = gain_ref - 3
  meas ac fc_at_offset when gain=gain_3db fall=last
  * Kept as strings, because destroy takes the plot's vectors with it
  if $point eq 0
    set fc_nominal = "$&fc_at_offset"
  end
  if $point eq 1
    set fc_below = "$&fc_at_offset"
  end
  if $point eq 2
    set fc_above = "$&fc_at_offset"
  end
  let point = $point + 1
  set point = "$&point"
  destroy
end
let fc_sensitivity_pct_per_mv = abs($fc_above - $fc_below) / $fc_nominal * 100 / 10
echo "code_nominal = $trim_code"
print fc_sensitivity_pct_per_mv

* GAIN AND PEAKING AT 20 MV BELOW AND ABOVE
* Each offset is trimmed on its own. The offset source is altered in place, so one run holds both.
foreach offset -0.02 0.02
  alter vcmoffset dc=$offset
  set side = high
  if $offset lt 0
    set side = low
  end

.include search_steps.spice
.include code_pins.spice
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
