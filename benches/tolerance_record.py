#!/usr/bin/env python3
"""The trim at the two pairings of ibias and the driver's common mode that bind the trim range, and at the
fast cold end with each of the two alone and with neither, over the mismatch samples, written to
doc/records/ibias-tolerance.md whether the trim holds or not."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from records import RecordError, revision, still_at  # noqa: E402

# name, corner, temperature, ibias scale, driver offset (V)
# The next two split the high pairing, so that the record shows which tolerance holds alone with mismatch, and
# the last runs the same corner with neither, the reference for both.
CASES = (("high", "ff_hot", -40, 1.1, 0.02), ("low", "ss_cold", 85, 0.9, -0.02),
         ("high_ibias", "ff_hot", -40, 1.1, 0.0), ("high_driver", "ff_hot", -40, 1.0, 0.02),
         ("high_neither", "ff_hot", -40, 1.0, 0.0))
FIGURES = ("found", "code", "fc_mhz", "max_step_pct", "fc_code0_mhz", "fc_code31_mhz")
STEP_LIMIT = 4.0
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


MISSED = re.compile(r"(?m)^row \S+, missed ")


def finished(returncode, printed):
    """signoff sim exits 1 when a row misses, and the record wants those runs too. Any other exit fails."""
    if returncode == 0:
        return True
    return returncode == 1 and bool(MISSED.search(printed)) and "Not a sign-off" in printed


def read_runs(folder, samples=None):
    """{sample: figures} from the trim bench's run folders under one `signoff sim --out`, 0 for the nominal."""
    runs = {}
    bench = Path(folder) / "spec" / "trim"
    if not bench.is_dir():
        raise RecordError(f"{bench} does not exist")
    for run in sorted(bench.iterdir()):
        match = SAMPLE.search(run.name)
        sample = int(match.group(1)) if match else 0
        log = run / "command.log"
        if not log.is_file():
            raise RecordError(f"{log} does not exist")
        printed = dict(FIGURE.findall(log.read_text()))
        try:
            runs[sample] = {name: float(printed[name]) for name in FIGURES}
        except KeyError as missing:
            raise RecordError(f"{log} prints no {missing.args[0]}") from None
        except ValueError as error:
            raise RecordError(f"{log}: {error}") from None
    if 0 not in runs:
        raise RecordError(f"{bench} holds no nominal run")
    if samples is not None and sorted(runs) != list(range(samples + 1)):
        raise RecordError(f"{bench} holds runs {sorted(runs)}, not the nominal and samples 1 to {samples}")
    return runs


def holds(figures):
    return figures["found"] == 1 and figures["max_step_pct"] <= STEP_LIMIT and 237.5 <= figures["fc_mhz"] <= 262.5


def table(runs):
    lines = ["| Sample | Found | Code | Cutoff after trim | Largest step | Cutoff at code 0 | Cutoff at code 31 |",
             "|---|---|---|---|---|---|---|"]
    for sample in sorted(runs):
        figures = runs[sample]
        lines.append(f"| {'nominal' if sample == 0 else sample} | {'yes' if figures['found'] == 1 else 'no'} "
                     f"| {figures['code']:.0f} | {figures['fc_mhz']:.2f} MHz | {figures['max_step_pct']:.2f} % "
                     f"| {figures['fc_code0_mhz']:.1f} MHz | {figures['fc_code31_mhz']:.1f} MHz |")
    return lines


def document(commit, results, samples):
    lines = ["# Trim at the ends of the ibias and driver tolerances over mismatch", "",
             f"Written by `make ibias-tolerance` (benches/tolerance_record.py) on commit {commit}: the trim bench "
             "on the extracted core at the two pairings that bind the trim range, and at the fast cold end with "
             f"ibias and the driver's offset each alone and with neither, the nominal draw and {samples} mismatch "
             "samples each. A sample holds when a code is found, the cutoff after trim lies within 237.5 to "
             f"262.5 MHz and no step exceeds {STEP_LIMIT:g} %."]
    for name, corner, temp, scale, offset in CASES:
        runs = results[name]
        held = sum(holds(figures) for figures in runs.values())
        lines += ["", f"## ibias {scale:g} times, driver {offset * 1e3:+.0f} mV, {corner} at {temp} C", "",
                  f"{held} of {len(runs)} runs hold. Largest step {max(r['max_step_pct'] for r in runs.values()):.2f} %, "
                  f"cutoff after trim {min(r['fc_mhz'] for r in runs.values()):.2f} to "
                  f"{max(r['fc_mhz'] for r in runs.values()):.2f} MHz.", ""]
        lines += table(runs)
    return "\n".join(lines) + "\n"


def simulate(case, samples, jobs, out):
    name, corner, temp, scale, offset = case
    folder = Path(out) / name
    command = ["signoff", "sim", "signoff/filter.toml", "trim", "--corner", corner, "--at", f"temp={temp}",
               "--at", f"ibias_scale={scale}", "--at", f"cm_offset={offset}", "--samples", str(samples),
               "-j", str(jobs), "--out", str(folder)]
    log = Path(out) / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if not finished(done.returncode, log.read_text(errors="replace")):
        raise RecordError(f"signoff sim for ibias {name} exited {done.returncode}; see {log}")
    return name, read_runs(folder, samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim at the pairings that bind the ibias and driver tolerances")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/records/ibias-tolerance.md")
    parser.add_argument("--work", type=Path, default=ROOT / "build/ibias-tolerance")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once for each pairing")
    args = parser.parse_args(argv)
    try:
        commit = revision()
        args.work.mkdir(parents=True, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(len(CASES)) as pool:
            results = dict(pool.map(lambda case: simulate(case, args.samples, args.jobs, args.work), CASES))
        args.out.write_text(document(still_at(commit), results, args.samples))
    except RecordError as error:
        print(f"ibias-tolerance: {error}", file=sys.stderr)
        return 1
    missed = [name for name in results if not all(holds(figures) for figures in results[name].values())]
    print(f"wrote {args.out}" + (f"; the trim misses at ibias {', '.join(missed)}" if missed else ""))
    return 2 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
