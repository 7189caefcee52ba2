#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "trim_sar_tb"
SOURCES = ["rtl/trim_sar.sv", "model/lpf_model.sv"]
BENCH_FOLDER = "tb"
PARAMS = "model/params_tt.txt"
SEED = 1
FIGURES = ["failures", "reset_unknown_outputs", "scaled_gm_code_error", "missing_flagged", "garbled_flagged"]
FLAGS = {"missing_flagged", "garbled_flagged"}

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
STOPPED = re.compile(r"^\s*(FATAL|ERROR|VVP ERROR)\b.*|.*(Segmentation fault|Assertion failed).*", re.MULTILINE)
CASE = re.compile(r"^case (\S+): (pass|FAIL \(\d+\))$")


class BenchError(Exception):
    pass


# LOG

def parse_log(text):
    """Figures and case results from the bench's log; anything missing, repeated or unreadable raises."""
    stopped = STOPPED.search(text)
    if stopped:
        raise BenchError(f"the simulation stopped: {stopped.group(0).strip()}")

    figures = {}
    cases = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in FIGURES:
            match = FIGURE.match(line.strip())
            if not match:
                raise BenchError(f"a figure line that does not parse: {line!r}")
            name, value = match.group(1), int(match.group(2))
            if name in figures:
                raise BenchError(f"{name} is printed twice")
            if value < 0 or (name in FLAGS and value > 1):
                raise BenchError(f"{name} = {value} is out of its range")
            figures[name] = value
        elif words[0] == "case":
            match = CASE.match(line.strip())
            if not match:
                raise BenchError(f"a case line that does not parse: {line!r}")
            if match.group(1) in cases:
                raise BenchError(f"case {match.group(1)} is reported twice")
            cases[match.group(1)] = match.group(2) == "pass"

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    if not cases:
        raise BenchError("no case results")
    failed = [name for name, passed in cases.items() if not passed]
    if bool(failed) != (figures["failures"] > 0):
        raise BenchError(f"failures = {figures['failures']} disagrees with the failed cases {failed}")
    return figures, cases


# SIMULATION

def run(command, log):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log in {log}):\n{tail}")
    return result.stdout


def simulate(folder, params=PARAMS):
    benches = sorted(str(path.relative_to(ROOT)) for path in (ROOT / BENCH_FOLDER).glob("*.sv"))
    if not benches:
        raise BenchError(f"no bench sources in {BENCH_FOLDER}/")
    program = folder / f"{TOP}.vvp"
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(program)] + SOURCES + benches, folder / "compile.log")
    return run(["vvp", "-n", str(program), f"+seed={SEED}", f"+params={params}"], folder / "rtl.log")


def main():
    parser = argparse.ArgumentParser(description="trim controller bench in Icarus")
    parser.add_argument("--out", help="working folder (default: $SIGNOFF_DIR, else a temporary folder)")
    parser.add_argument("--params", default=PARAMS, help=f"the model's parameter file (default: {PARAMS})")
    arguments = parser.parse_args()

    folder = arguments.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rtl-")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        log = simulate(folder, arguments.params)
        figures, _ = parse_log(log)
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        words = line.split()
        if words and words[0] not in FIGURES and "$finish" not in line:
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
