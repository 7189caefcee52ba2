# Gain following the driving stage's common mode

gm1's gates sit at the driving stage's output common mode, while gm2's gates sit at Y, which Y's CMFB held at vcm. Any offset between the two moved gm1 against gm2, so the gain at 10 MHz followed the driver. With the fixture's driver 20 mV below and above vcm (ac on the extracted core of commit 54cdc83) the gain moved by -0.90 and +0.87 dB at tt, and the row failed at ff, -40 C beyond +14 mV and -18 mV. The fixture drove an exact copy of vcm, so no bench saw it.

## Fix

Y's common mode is now referred to the inputs' common mode. The integral path of each CMFB compares its node with a copy of the reference whose gate is the mean of two new pins, refp and refn, taken through 100 kOhm of rppd a side. X's CMFB has both pins on vcm. Y's has them on inp and inn, so gm2 is biased as gm1 whatever the driver does.

Only Y follows the inputs. With X referred to them too, every ring in the core moves with the driver, so Q holds, but the cutoff moves by the whole change of gm. In runs of the drive_cm deck on the work tree between commits ffa2c93 and bee7165 (`signoff sim` at the three corners, extracted core) the trim moved by about 5.5 codes for 20 mV at tt, -40 C, and at ff, -40 C and +20 mV no code was found. With Y alone the cutoff moves by about half as much, the code by about 3.5, and the rise of Q shows as peaking of up to 0.7 dB.

An AC-coupled input was not used. Its re-bias node would start about 0.5 V off after a power-down and take 0.9 to 1.7 us to settle to the 2 mV that a 1 % gain needs, against a wake-up of 1 us.

## The integrator's error

With only the integral reference moved, Y still sat 1.5 to 1.9 mV from the inputs' common mode at 20 mV of offset (tt, -40 C, code 7), which cost 0.08 dB. The proportional path compares the sense pair with the local diode, whose gate sits at vcm, so the integrator had to take up the whole change of the sense current, and its node moved by about 100 mV on a DC gain of about 30.

Part of each CMFB's reference sink now takes its gate from the pins' mean as well (ntrack units of nref, 4 at Y, which equals the sense pair's 2 msense mirrored units). The proportional balance then moves with the reference, and Y stays within 0.7 mV of the inputs' common mode in the same runs.

## What is left

The gain still moves by about 0.1 dB for 20 mV. gm2 rises with the driver's common mode, while gq and the loss at Y do not, so the loss term gx gy / (gm2 gm3) shrinks by the same ratio. That part follows from Y's finite DC gain. The rows gain_10m_cm_low and gain_10m_cm_high (bench drive_cm, limits -0.75 to +0.75 dB) hold it at every corner and both temperature ends, each trimmed at its own offset. On commit fa7740a (`signoff sim` at each corner) the gain lay between -0.32 and +0.41 dB and the peaking at 0.71 dB or less. At ff, -40 C a driver 20 mV above vcm needs code 0, so the trim range, not the gain, bounds the driver's common mode there.
