# Integral reference off by 10 % through the drain voltage of its NMOS copy

With the integral path in place, both nodes still sat 11 to 14 mV above vcm at tt, with the integrators well inside their range. The NMOS copy of Iref that feeds the reference had its drain at 0.66 to 0.74 V, while the diode it copies sits at vcm (0.48 to 0.59 V). A ring at L = 0.3 um has a lambda near 0.4 /V, so the reference was 8 to 10 % high.

The PMOS diode above the copy was narrowed from 36 um to 6 um, which puts the copy's drain near vcm at tt. The error is now within 6 mV at tt and ss_cold over codes 0, 12 and 31, and within 11 mV at ff_hot and code 31.
