#!/usr/bin/env python3
"""HD3 against amplitude from the model, with the model's cubic term fitted to the transistors.

A command bench of model/hd3.toml, run by `make model-hd3` outside CI. At the corner being judged it
calibrates the model as the model bench does, runs the transistor filter at the code found at three
amplitudes, fits the unit's k3 to the HD3 at two of them, and sweeps the model over amplitude. The
third amplitude, the specification's 200 mVpp, is not used by the fit, so the model's error there is
a check of the cubic law.
"""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
from trim import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIT_VPP = (0.1, 0.4)                                 # V, differential peak to peak
HELD_VPP = 0.2                                       # the specification's condition
SWEEP_VPP = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5)
HD3_SOURCES = ["model/lpf_model.sv", "model/measure_hd3.sv"]
START_K3 = 1.0                                       # 1/V^2, the first guess of the fit
FIT_ROUNDS = 6
FIT_TOLERANCE_DB = 0.01


# TRANSISTORS

def transistor_deck(includes, code, amplitudes):
    """The transistor filter at one code, HD3 at 10 MHz at each amplitude, as the hd3 bench measures it."""
    lines = ["* model_hd3 bench, transistor HD3 at 10 MHz at several amplitudes"]
    lines += [f'.include "{path}"' for path in [*includes, ROOT / "benches" / "fourier.spice"]]
    lines += [
        "vsup vdd 0 {vdd}",
        "",
        ".control",
        f"alterparam code={code}",
        f"foreach vamp {' '.join(f'{amplitude:g}' for amplitude in amplitudes)}",
        "  alterparam vamp=$vamp",
        "  reset",
        "  tran 50p 1u 600n",
        "  meas tran is1 integ v(s1) from=600n to=1u",
        "  meas tran ic1 integ v(c1) from=600n to=1u",
        "  meas tran is3 integ v(s3) from=600n to=1u",
        "  meas tran ic3 integ v(c3) from=600n to=1u",
        "  let hd3_dbc = db(sqrt(is3^2 + ic3^2) / sqrt(is1^2 + ic1^2))",
        "  echo \"transistor_hd3 $vamp $&hd3_dbc\"",
        "  destroy",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_transistor_hd3(log, amplitudes):
    """The "transistor_hd3 VAMP DBC" lines, one for each amplitude and nothing else."""
    found = {}
    for vamp, value in re.findall(r"(?m)^transistor_hd3 (\S+) (\S+)\s*$", log.read_text(errors="replace")):
        try:
            vamp, value = float(vamp), float(value)
        except ValueError:
            raise MeasurementError(f"{log}: transistor_hd3 {vamp} {value} is not two numbers") from None
        if not math.isfinite(value) or value >= 0:
            raise MeasurementError(f"{log}: an HD3 of {value} dBc at {vamp:g} Vpp is not below the fundamental")
        if vamp in found:
            raise MeasurementError(f"{log} gives the HD3 at {vamp:g} Vpp twice")
        found[vamp] = value
    if sorted(found) != sorted(amplitudes):
        raise MeasurementError(f"{log} gives the HD3 at {sorted(found)} Vpp, not at {sorted(amplitudes)}")
    return found


# MODEL

def with_k3(params, k3, path):
    text, count = re.subn(r"(?m)^k3 \S+$", f"k3 {k3:.9g}", params.read_text())
    if count != 1:
        raise MeasurementError(f"{params} holds {count} k3 lines, not one")
    path.write_text(text)
    return path


def model_hd3(binary, params, code, vamp, folder):
    text = model.run_vvp(binary, [f"+params={params}", f"+code={code}", f"+vamp={vamp:g}"], folder)
    return model.printed(text, "hd3_dbc", "measure_hd3")


def fit_k3(hd3_at, targets, start=START_K3, rounds=FIT_ROUNDS, tolerance=FIT_TOLERANCE_DB):
    """k3 that brings the model's HD3 to the transistors' at the fit amplitudes, in the least-squares sense in dB.

    hd3_at(k3, vamp) is the model's HD3 in dBc. A cubic term's HD3 grows 20 dB a decade of k3 while it is
    small, so each round moves k3 by the mean error in dB over 20; the last rounds correct what is left.
    """
    if start <= 0:
        raise MeasurementError("the fit's first k3 must be above zero")
    k3 = start
    for _ in range(rounds):
        errors = [targets[vamp] - hd3_at(k3, vamp) for vamp in sorted(targets)]
        step = sum(errors) / len(errors)
        k3 *= 10 ** (step / 20)
        if abs(step) < tolerance:
            return k3
    raise MeasurementError(f"the fit of k3 did not settle in {rounds} rounds (last step {step:.3f} dB)")


def worst_error(model_db, transistor_db):
    """The largest |model - transistors| in dB over the amplitudes that both give."""
    common = sorted(set(model_db) & set(transistor_db))
    if not common:
        raise MeasurementError("the model and the transistors share no amplitude")
    return max(abs(model_db[vamp] - transistor_db[vamp]) for vamp in common)


# BENCH

def run():
    header, netlist, folder, data = model.bench_folder()
    found = model.calibrate(header, netlist, folder, data)
    code = found.search.code

    amplitudes = sorted({*FIT_VPP, HELD_VPP})
    run_log = folder / "transistor_hd3.log"
    model.run_ngspice(folder / "transistor_hd3.sp", transistor_deck(found.includes, code, amplitudes), folder)
    transistors = read_transistor_hd3(run_log, amplitudes)

    binary = model.compile_icarus(HD3_SOURCES, "measure_hd3", folder / "measure_hd3.vvp")

    trial = folder / "params_trial.txt"

    def hd3_at(k3, vamp):
        return model_hd3(binary, with_k3(found.params, k3, trial), code, vamp, folder)

    k3 = fit_k3(hd3_at, {vamp: transistors[vamp] for vamp in FIT_VPP})
    fitted = with_k3(found.params, k3, folder / "params_k3.txt")
    linear = with_k3(found.params, 0.0, folder / "params_linear.txt")
    sweep = {vamp: model_hd3(binary, fitted, code, vamp, folder) for vamp in sorted({*SWEEP_VPP, *amplitudes})}
    floor = model_hd3(binary, linear, code, HELD_VPP, folder)

    fit_error = worst_error({vamp: sweep[vamp] for vamp in FIT_VPP}, transistors)
    held_error = abs(sweep[HELD_VPP] - transistors[HELD_VPP])
    lines = [found.note, f"transistor search: code {code}, {'found' if found.search.found else 'failed'}",
             f"k3 = {k3:.6g} 1/V^2, fitted at {', '.join(f'{vamp:g}' for vamp in FIT_VPP)} Vpp",
             f"model floor with k3 = 0 at {HELD_VPP:g} Vpp: {floor:.2f} dBc",
             "vamp_vpp transistors_dbc model_dbc"]
    lines += [f"{vamp:g} {transistors[vamp]:.3f} {value:.3f}" if vamp in transistors else f"{vamp:g} - {value:.3f}"
              for vamp, value in sweep.items()]
    (folder / "hd3.log").write_text("\n".join(lines) + "\n")

    figures = {"k3_per_v2": k3, "fit_error_db": fit_error, "held_error_db": held_error,
               "model_floor_dbc": floor}
    for vamp in amplitudes:
        figures[f"transistors_{round(vamp * 1000)}mvpp_dbc"] = transistors[vamp]
        figures[f"model_{round(vamp * 1000)}mvpp_dbc"] = sweep[vamp]
    return figures


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        figures = run()
    except (MeasurementError, OSError) as error:
        print(f"model_hd3: {error}", file=sys.stderr)
        return 1
    model.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
