# Integral reference off by 10 % through the drain voltage of its NMOS copy

In operating points run by hand with every block as transistors, at codes 0, 12 and 31, both nodes still sat 11 to 14 mV above vcm at tt, with the integrators well inside their range. The NMOS copy of Iref that feeds the reference had its drain at 0.66 to 0.74 V, while the diode it copies sits at vcm (0.48 to 0.59 V). A ring at L = 0.3 um has a lambda near 0.4 /V, so the reference was 8 to 10 % high.

Narrowing the PMOS diode above the copy put its drain near vcm at tt, but only there. The lasting fix made the integrator's sense pair and the copy the same long device (L = 1 um), so that lambda cancels between them, and the copy's gate was later taken from vcm (see the note on gain mismatch). The same by-hand operating points then stayed within 7 mV of vcm at tt, ss_cold, ff_hot and ss at 85 C.
