#!/usr/bin/env python3
"""Loop gain of each common-mode loop and of the vcm servo by Tian's double injection, from the cmloop deck's
data files."""

import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np

LOOPS = ("x", "y", "servo_slow", "servo_fast")
CODES = (0, 31)


def read_run(path):
    """Frequency, v(x) and i(vi) of one AC run, as wrdata wrote them (f re im f re im)."""
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 3 or table.shape[1] != 6:
        raise ValueError(f"{path}: expected rows of six columns, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: not a number in the data")
    frequency = table[:, 0]
    if not np.all(np.diff(frequency) > 0) or not np.array_equal(frequency, table[:, 3]):
        raise ValueError(f"{path}: frequencies are not rising or the two columns disagree")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def tian(v1, i1, v2, i2):
    """Loop gain from a voltage injection (v1, i1) and a current injection (v2, i2).

    vi runs from x (+) to y, ii injects into x, v is v(x) and i is i(vi). A negative
    feedback loop gives a positive real T at low frequency."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def crossings(frequency, gain):
    """Every frequency where |T| passes through 1, falling or rising, interpolated in log f and dB."""
    level = 20 * np.log10(np.abs(gain))
    if level[0] <= 0:
        raise ValueError("the loop gain is below 1 at the lowest frequency")
    found = []
    for k in range(1, len(level)):
        if (level[k - 1] > 0) != (level[k] > 0):
            share = level[k - 1] / (level[k - 1] - level[k])
            found.append(math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1]))))
    if not found or level[-1] > 0:
        raise ValueError("the loop gain never falls to 1 for good within the sweep")
    return found


def crossover(frequency, gain):
    """The last frequency where |T| falls through 1, the loop's bandwidth."""
    return crossings(frequency, gain)[-1]


def phase_at(frequency, gain, where):
    """Unwrapped phase in degrees at one frequency, from the phase at the lowest frequency."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return float(np.interp(math.log(where), np.log(frequency), phase))


def phase_margin(frequency, gain):
    """Distance of T from -1 at each crossing of |T| = 1, in (-180, 180], the least of them. A loop whose gain
    dips to 1 and rises again has several. Folding makes it independent of where the unwrapped phase started,
    which for a loop that is negative at low frequency is +180 or -180."""
    margins = []
    for where in crossings(frequency, gain):
        margin = 180 + phase_at(frequency, gain, where)
        margins.append(180 - (180 - margin) % 360)
    return min(margins)


def least_distance(gain):
    """The smallest |1 + T| over the sweep, the distance of the Nyquist curve from -1."""
    distance = np.abs(1 + np.asarray(gain))
    if distance.size == 0 or not np.all(np.isfinite(distance)):
        raise ValueError("the loop gain is empty or not finite")
    return float(distance.min())


def loop(folder, name):
    frequency, v1, i1 = read_run(Path(folder) / f"{name}_v.txt")
    other, v2, i2 = read_run(Path(folder) / f"{name}_i.txt")
    if not np.array_equal(frequency, other):
        raise ValueError(f"{name}: the two injections were run at different frequencies")
    return frequency, tian(v1, i1, v2, i2)


def main(folder):
    for name in (f"{node}_code{code}" for node in LOOPS for code in CODES):
        frequency, gain = loop(folder, name)
        print(f"{name}_lf_sign = {1 if gain[0].real > 0 else -1}")
        print(f"{name}_crossover_mhz = {crossover(frequency, gain) / 1e6:.4g}")
        print(f"{name}_least_distance = {least_distance(gain):.4g}")
        margin = phase_margin(frequency, gain)
        print(f"{name}_pm_deg = {margin:.4g}")
        print(f"pm_deg = {margin:.4g}")
        if name.startswith("servo_"):
            print(f"{name.rsplit('_code', 1)[0]}_pm_deg = {margin:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"loopgain: {error}")
