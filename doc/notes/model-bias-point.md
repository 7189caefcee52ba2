# Model cutoff 1.9 % low from a unit biased at vcm

The first model bench biased its unit with gates and outputs at vcm and held the open filter's X and Y at vcm. In a hand run at tt on the extracted core (the netlist and header of a signoff trim run, with the working tree before the model landed), the model's cutoff at code 7 came out at 241.9 MHz against 246.7 MHz on the transistors. Even the open filter's measured admittances, solved as a two-port at 250 MHz, missed the transistors' drop at 250 MHz by 0.16 dB, so the fault was in the bias and not in the model's equations.

In the filter, X sits 2.7 mV and Y 1.8 mV above vcm at tt, code 7. Every unit with its gate on X (gq and gm3) then carries a few percent more current than a unit at vcm, and the loop runs faster than the model said.

The bench now reads X and Y from the filter's operating point at the same code and holds the unit and the open filter there, through a low-pass copy so that no signal passes. The two-port then matched the transistors within 0.003 dB, and the model's cutoff came within 0.1 % at tt, 0.6 % at ss_cold and 0.3 % at ff_hot (`signoff sim signoff/filter.toml model` at each corner on the working tree after the change).
