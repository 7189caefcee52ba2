# Trim at the ends of the ibias and driver tolerances over mismatch

Written by `make ibias-tolerance` (benches/tolerance_record.py) on commit 207db41: the trim bench on the extracted core at the two pairings that bind the trim range, and at the fast cold end with ibias and the driver's offset each alone and with neither, the nominal draw and 10 mismatch samples each. A sample holds when a code is found, the cutoff after trim lies within 237.5 to 262.5 MHz and no step exceeds 4 %.

## ibias 1.1 times, driver +20 mV, ff_hot at -40 C

10 of 11 runs hold. Largest step 4.32 %, cutoff after trim 243.24 to 249.16 MHz.

| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |
|---|---|---|---|---|---|---|
| nominal | yes | 2 | 246.85 MHz | 3.43 % | 231.2 MHz | 408.6 MHz |
| 1 | yes | 3 | 247.87 MHz | 3.48 % | 224.9 MHz | 401.9 MHz |
| 2 | yes | 1 | 244.35 MHz | 3.43 % | 236.3 MHz | 413.9 MHz |
| 3 | yes | 2 | 249.10 MHz | 3.41 % | 233.3 MHz | 408.3 MHz |
| 4 | yes | 2 | 247.90 MHz | 3.56 % | 231.8 MHz | 410.9 MHz |
| 5 | yes | 2 | 243.24 MHz | 3.44 % | 227.5 MHz | 404.7 MHz |
| 6 | yes | 3 | 248.65 MHz | 3.33 % | 226.3 MHz | 401.2 MHz |
| 7 | yes | 2 | 246.36 MHz | 3.34 % | 230.9 MHz | 408.6 MHz |
| 8 | yes | 2 | 249.16 MHz | 3.32 % | 233.5 MHz | 411.3 MHz |
| 9 | yes | 3 | 248.15 MHz | 3.45 % | 225.6 MHz | 401.4 MHz |
| 10 | yes | 2 | 247.28 MHz | 4.32 % | 228.7 MHz | 414.9 MHz |

## ibias 0.9 times, driver -20 mV, ss_cold at 85 C

11 of 11 runs hold. Largest step 3.29 %, cutoff after trim 247.61 to 249.98 MHz.

| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |
|---|---|---|---|---|---|---|
| nominal | yes | 22 | 248.25 MHz | 3.24 % | 164.4 MHz | 267.4 MHz |
| 1 | yes | 23 | 248.46 MHz | 3.28 % | 161.5 MHz | 265.5 MHz |
| 2 | yes | 21 | 247.61 MHz | 3.21 % | 166.6 MHz | 269.1 MHz |
| 3 | yes | 23 | 249.98 MHz | 3.19 % | 164.8 MHz | 266.2 MHz |
| 4 | yes | 22 | 249.31 MHz | 3.20 % | 165.7 MHz | 268.3 MHz |
| 5 | yes | 23 | 248.71 MHz | 3.23 % | 162.6 MHz | 265.2 MHz |
| 6 | yes | 24 | 248.93 MHz | 3.18 % | 161.1 MHz | 262.9 MHz |
| 7 | yes | 22 | 248.59 MHz | 3.21 % | 164.4 MHz | 267.8 MHz |
| 8 | yes | 22 | 249.57 MHz | 3.17 % | 165.2 MHz | 268.9 MHz |
| 9 | yes | 24 | 248.75 MHz | 3.29 % | 160.7 MHz | 262.5 MHz |
| 10 | yes | 21 | 248.88 MHz | 3.24 % | 166.9 MHz | 271.0 MHz |

## ibias 1.1 times, driver +0 mV, ff_hot at -40 C

10 of 11 runs hold. Largest step 4.32 %, cutoff after trim 243.25 to 249.17 MHz.

| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |
|---|---|---|---|---|---|---|
| nominal | yes | 2 | 246.86 MHz | 3.43 % | 231.2 MHz | 408.6 MHz |
| 1 | yes | 3 | 247.88 MHz | 3.48 % | 224.9 MHz | 401.9 MHz |
| 2 | yes | 1 | 244.36 MHz | 3.43 % | 236.3 MHz | 413.9 MHz |
| 3 | yes | 2 | 249.11 MHz | 3.41 % | 233.3 MHz | 408.3 MHz |
| 4 | yes | 2 | 247.91 MHz | 3.56 % | 231.8 MHz | 410.9 MHz |
| 5 | yes | 2 | 243.25 MHz | 3.44 % | 227.5 MHz | 404.7 MHz |
| 6 | yes | 3 | 248.66 MHz | 3.33 % | 226.3 MHz | 401.2 MHz |
| 7 | yes | 2 | 246.37 MHz | 3.34 % | 231.0 MHz | 408.7 MHz |
| 8 | yes | 2 | 249.17 MHz | 3.32 % | 233.5 MHz | 411.3 MHz |
| 9 | yes | 3 | 248.16 MHz | 3.45 % | 225.6 MHz | 401.4 MHz |
| 10 | yes | 2 | 247.29 MHz | 4.32 % | 228.7 MHz | 414.9 MHz |

## ibias 1 times, driver +20 mV, ff_hot at -40 C

10 of 11 runs hold. Largest step 4.47 %, cutoff after trim 243.43 to 249.50 MHz.

| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |
|---|---|---|---|---|---|---|
| nominal | yes | 4 | 247.21 MHz | 3.45 % | 218.3 MHz | 388.1 MHz |
| 1 | yes | 5 | 247.25 MHz | 3.52 % | 212.0 MHz | 381.4 MHz |
| 2 | yes | 3 | 245.58 MHz | 3.45 % | 223.3 MHz | 393.4 MHz |
| 3 | yes | 4 | 248.92 MHz | 3.50 % | 220.0 MHz | 387.8 MHz |
| 4 | yes | 4 | 248.76 MHz | 3.60 % | 218.4 MHz | 390.4 MHz |
| 5 | yes | 4 | 243.43 MHz | 3.46 % | 214.6 MHz | 384.2 MHz |
| 6 | yes | 5 | 248.66 MHz | 3.39 % | 213.4 MHz | 380.9 MHz |
| 7 | yes | 4 | 247.16 MHz | 3.36 % | 218.0 MHz | 388.1 MHz |
| 8 | yes | 4 | 249.50 MHz | 3.34 % | 220.5 MHz | 390.7 MHz |
| 9 | yes | 5 | 248.17 MHz | 3.46 % | 212.9 MHz | 381.1 MHz |
| 10 | yes | 4 | 248.03 MHz | 4.47 % | 212.6 MHz | 394.2 MHz |

## ibias 1 times, driver +0 mV, ff_hot at -40 C

10 of 11 runs hold. Largest step 4.47 %, cutoff after trim 243.44 to 249.51 MHz.

| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |
|---|---|---|---|---|---|---|
| nominal | yes | 4 | 247.22 MHz | 3.45 % | 218.3 MHz | 388.1 MHz |
| 1 | yes | 5 | 247.26 MHz | 3.52 % | 212.0 MHz | 381.4 MHz |
| 2 | yes | 3 | 245.59 MHz | 3.45 % | 223.3 MHz | 393.4 MHz |
| 3 | yes | 4 | 248.93 MHz | 3.50 % | 220.0 MHz | 387.8 MHz |
| 4 | yes | 4 | 248.77 MHz | 3.60 % | 218.4 MHz | 390.4 MHz |
| 5 | yes | 4 | 243.44 MHz | 3.46 % | 214.6 MHz | 384.2 MHz |
| 6 | yes | 5 | 248.67 MHz | 3.39 % | 213.4 MHz | 380.9 MHz |
| 7 | yes | 4 | 247.17 MHz | 3.36 % | 218.1 MHz | 388.1 MHz |
| 8 | yes | 4 | 249.51 MHz | 3.34 % | 220.6 MHz | 390.8 MHz |
| 9 | yes | 5 | 248.18 MHz | 3.46 % | 212.9 MHz | 381.1 MHz |
| 10 | yes | 4 | 248.04 MHz | 4.47 % | 212.6 MHz | 394.2 MHz |
