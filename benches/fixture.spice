* TEST FIXTURE AROUND LPF_TOP
.include drive.spice
xdut inp inn outp outn vcm ibias code4 code3 code2 code1 code0 vdd 0 lpf_top
