* Trim search on the behavioural stand-in
.include toy_lpf_top.spice
.include ../../benches/fixture.spice
.include ../../benches/search.spice
.param vdd=1.2
vsup vdd 0 {vdd}

.control
ac dec 400 1meg 2g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac fc_trimmed when gain=-3
.endc

.end
