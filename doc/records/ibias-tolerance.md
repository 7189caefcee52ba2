# Trim at the ends of the ibias and driver tolerances over mismatch

Written by `make ibias-tolerance` (benches/tolerance_record.py) on commit d08bdb3: the trim bench on the extracted core at the two pairings that bind the trim range, and at the fast cold end with ibias and the driver's offset each alone and with neither, the nominal draw and 10 mismatch samples each. A sample holds when a code is found, the cutoff after trim lies within 237.5 to 262.5 MHz and no step exceeds 4 %.

## ibias 1.1 times, driver +20 mV, ff_hot at -40 C

10 of 11 runs hold. Largest step 4.37 %, cutoff after trim 244.92 to 249.90 MHz.

| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |
|---|---|---|---|---|---|---|
| nominal | yes | 2 | 246.79 MHz | 3.43 % | 231.2 MHz | 408.5 MHz |
| 1 | yes | 3 | 249.15 MHz | 3.49 % | 226.1 MHz | 403.6 MHz |
| 2 | yes | 2 | 245.00 MHz | 3.51 % | 229.3 MHz | 407.5 MHz |
| 3 | yes | 2 | 249.53 MHz | 3.41 % | 233.7 MHz | 409.3 MHz |
| 4 | yes | 3 | 247.36 MHz | 3.62 % | 223.8 MHz | 403.4 MHz |
| 5 | yes | 3 | 249.26 MHz | 3.46 % | 226.1 MHz | 404.1 MHz |
| 6 | yes | 2 | 249.35 MHz | 3.25 % | 233.9 MHz | 407.5 MHz |
| 7 | yes | 2 | 247.45 MHz | 3.33 % | 232.1 MHz | 409.5 MHz |
| 8 | yes | 2 | 249.90 MHz | 3.31 % | 234.2 MHz | 412.3 MHz |
| 9 | yes | 3 | 244.92 MHz | 3.50 % | 222.4 MHz | 398.9 MHz |
| 10 | yes | 2 | 248.34 MHz | 4.37 % | 229.3 MHz | 417.8 MHz |

## ibias 0.9 times, driver -20 mV, ss_cold at 85 C

11 of 11 runs hold. Largest step 3.31 %, cutoff after trim 247.44 to 249.49 MHz.

| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |
|---|---|---|---|---|---|---|
| nominal | yes | 22 | 248.23 MHz | 3.24 % | 164.4 MHz | 267.3 MHz |
| 1 | yes | 23 | 249.45 MHz | 3.27 % | 162.4 MHz | 266.3 MHz |
| 2 | yes | 22 | 248.35 MHz | 3.29 % | 163.6 MHz | 267.9 MHz |
| 3 | yes | 22 | 247.80 MHz | 3.19 % | 165.0 MHz | 266.6 MHz |
| 4 | yes | 23 | 249.49 MHz | 3.30 % | 161.9 MHz | 266.8 MHz |
| 5 | yes | 23 | 248.39 MHz | 3.24 % | 161.9 MHz | 265.1 MHz |
| 6 | yes | 23 | 248.43 MHz | 3.10 % | 164.5 MHz | 264.2 MHz |
| 7 | yes | 22 | 249.03 MHz | 3.19 % | 165.0 MHz | 268.2 MHz |
| 8 | yes | 21 | 247.50 MHz | 3.16 % | 165.8 MHz | 269.4 MHz |
| 9 | yes | 24 | 247.79 MHz | 3.31 % | 159.1 MHz | 261.9 MHz |
| 10 | yes | 20 | 247.44 MHz | 3.22 % | 168.5 MHz | 272.0 MHz |

## ibias 1.1 times, driver +0 mV, ff_hot at -40 C

10 of 11 runs hold. Largest step 4.37 %, cutoff after trim 245.00 to 249.99 MHz.

| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |
|---|---|---|---|---|---|---|
| nominal | yes | 2 | 246.87 MHz | 3.43 % | 231.2 MHz | 408.6 MHz |
| 1 | yes | 3 | 249.24 MHz | 3.49 % | 226.2 MHz | 403.8 MHz |
| 2 | yes | 2 | 245.08 MHz | 3.51 % | 229.3 MHz | 407.6 MHz |
| 3 | yes | 2 | 249.63 MHz | 3.41 % | 233.8 MHz | 409.5 MHz |
| 4 | yes | 3 | 247.44 MHz | 3.62 % | 223.9 MHz | 403.5 MHz |
| 5 | yes | 3 | 249.33 MHz | 3.46 % | 226.2 MHz | 404.2 MHz |
| 6 | yes | 2 | 249.42 MHz | 3.25 % | 234.0 MHz | 407.6 MHz |
| 7 | yes | 2 | 247.53 MHz | 3.33 % | 232.1 MHz | 409.6 MHz |
| 8 | yes | 2 | 249.99 MHz | 3.31 % | 234.3 MHz | 412.4 MHz |
| 9 | yes | 3 | 245.00 MHz | 3.50 % | 222.4 MHz | 399.0 MHz |
| 10 | yes | 2 | 248.43 MHz | 4.37 % | 229.4 MHz | 417.9 MHz |

## ibias 1 times, driver +20 mV, ff_hot at -40 C

10 of 11 runs hold. Largest step 4.47 %, cutoff after trim 243.17 to 249.99 MHz.

| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |
|---|---|---|---|---|---|---|
| nominal | yes | 4 | 247.14 MHz | 3.45 % | 218.2 MHz | 388.0 MHz |
| 1 | yes | 5 | 248.52 MHz | 3.51 % | 213.2 MHz | 383.0 MHz |
| 2 | yes | 4 | 245.44 MHz | 3.56 % | 216.3 MHz | 386.8 MHz |
| 3 | yes | 4 | 249.38 MHz | 3.51 % | 220.3 MHz | 388.9 MHz |
| 4 | yes | 5 | 247.53 MHz | 3.69 % | 210.6 MHz | 382.8 MHz |
| 5 | yes | 5 | 248.79 MHz | 3.48 % | 213.3 MHz | 383.6 MHz |
| 6 | yes | 4 | 249.99 MHz | 3.32 % | 220.7 MHz | 387.2 MHz |
| 7 | yes | 4 | 248.24 MHz | 3.33 % | 219.1 MHz | 389.0 MHz |
| 8 | yes | 3 | 243.17 MHz | 3.35 % | 221.2 MHz | 391.7 MHz |
| 9 | yes | 5 | 245.00 MHz | 3.51 % | 209.7 MHz | 378.6 MHz |
| 10 | yes | 4 | 249.12 MHz | 4.47 % | 213.2 MHz | 397.1 MHz |

## ibias 1 times, driver +0 mV, ff_hot at -40 C

10 of 11 runs hold. Largest step 4.47 %, cutoff after trim 242.50 to 249.48 MHz.

| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |
|---|---|---|---|---|---|---|
| nominal | yes | 4 | 247.22 MHz | 3.45 % | 218.3 MHz | 388.1 MHz |
| 1 | yes | 5 | 248.61 MHz | 3.51 % | 213.2 MHz | 383.1 MHz |
| 2 | yes | 4 | 245.52 MHz | 3.56 % | 216.4 MHz | 386.9 MHz |
| 3 | yes | 4 | 249.48 MHz | 3.51 % | 220.4 MHz | 389.1 MHz |
| 4 | yes | 5 | 247.61 MHz | 3.69 % | 210.7 MHz | 382.9 MHz |
| 5 | yes | 5 | 248.87 MHz | 3.48 % | 213.4 MHz | 383.6 MHz |
| 6 | yes | 3 | 242.50 MHz | 3.32 % | 220.8 MHz | 387.3 MHz |
| 7 | yes | 4 | 248.32 MHz | 3.33 % | 219.2 MHz | 389.1 MHz |
| 8 | yes | 3 | 243.25 MHz | 3.35 % | 221.3 MHz | 391.8 MHz |
| 9 | yes | 5 | 245.08 MHz | 3.51 % | 209.8 MHz | 378.7 MHz |
| 10 | yes | 4 | 249.21 MHz | 4.47 % | 213.3 MHz | 397.2 MHz |
