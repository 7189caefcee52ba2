250 MHz gm-C filter, differential output noise from 1 to 500 MHz after trim
.include ../spice/gm_cell.spice
.include ../spice/cmfb.spice
.include ../spice/tune_dac.spice
.include ../spice/buffer.spice
.include ../spice/lpf_core.spice
.include ../spice/lpf_top.spice
.include fixture.spice

vsup vdd 0 {vdd}

.include search.spice

.control
noise v(outp,outn) vsigp dec 100 1meg 500meg
setplot noise1
wrdata noise_density onoise_spectrum
setplot noise2
let noise_uv = onoise_total * 1e6
print noise_uv
.endc
.end
