# Untrimmed cutoff spread by the vcm replica

In the trim bench over the ten seeds at ss, 85 C the untrimmed cutoff had a sigma of 1.8 % (commit 6fb468d), and 2.0 % with the drawn ring (4.3 MHz at 216 MHz, a run by hand on the extracted core). The replica that makes vcm was a single ring unit. Its threshold sets the gate voltage of every input ring at once, so its mismatch of about 5.8 mV (one ring of 0.46 um^2 at 3.9 mV um) moves every unit's current by several percent.

The replica is now four ring units carrying four times the unit current, for three more units of current. Over the same ten seeds at ss, 85 C on the extracted core (`signoff sim signoff/filter.toml trim --corner ss_cold --at temp=85` on commit 14c6a68) the untrimmed cutoff has a sigma of 2.45 MHz at 232.7 MHz (1.05 %), the trimmed codes spread over 16 to 18, and fc at code 31 stays between 274.5 and 280.0 MHz, 9.8 % or more above 250 MHz.
