#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = range(32)
REFERENCE_HZ = 10e6
TEST_HZ = 250e6
DROP_DB = 3.0
ROOM_TEMP = 27
# Parameters of the fixture that a row can set with `at`; signoff passes them as SIGNOFF_<NAME>.
FIXTURE_PARAMETERS = ("ibias_scale", "cm_offset")

# An unknown model type is fatal too: with the kit's NQS card ignored, results change from run to run.
NGSPICE_FAILURE = re.compile(
    r"^\s*(error|fatal)\b.*|.*(timestep too small|simulation\(s\) aborted|no such command|unable to open"
    r"|undefined parameter|unknown model type).*",
    re.IGNORECASE | re.MULTILINE)


class MeasurementError(ValueError):
    pass


@dataclass
class Search:
    found: bool
    code: int
    asked: list = field(default_factory=list)


# MEASUREMENT

def checked_response(frequencies, gains_db):
    try:
        frequencies, gains_db = [float(value) for value in frequencies], [float(value) for value in gains_db]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the response is not numbers: {error}") from None
    if len(frequencies) != len(gains_db):
        raise MeasurementError(f"{len(frequencies)} frequencies against {len(gains_db)} gains")
    if len(frequencies) < 2:
        raise MeasurementError(f"a response of {len(frequencies)} points")
    if not all(math.isfinite(value) for value in frequencies + gains_db):
        raise MeasurementError("the response holds a value that is not finite")
    if frequencies[0] <= 0 or any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise MeasurementError("the frequencies are not positive and strictly rising")
    return frequencies, gains_db


def gain_at(frequencies, gains_db, frequency):
    frequencies, gains_db = checked_response(frequencies, gains_db)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasurementError(f"{frequency:g} Hz lies outside the sweep")
    upper = max(1, bisect.bisect_left(frequencies, frequency))
    lower = upper - 1
    share = math.log10(frequency / frequencies[lower]) / math.log10(frequencies[upper] / frequencies[lower])
    return gains_db[lower] + share * (gains_db[upper] - gains_db[lower])


def fc_from_response(frequencies, gains_db):
    frequencies, gains_db = checked_response(frequencies, gains_db)
    reference = gain_at(frequencies, gains_db, REFERENCE_HZ)
    target = reference - DROP_DB

    previous = (math.log10(REFERENCE_HZ), reference)
    for frequency, gain in zip(frequencies, gains_db):
        if frequency <= REFERENCE_HZ:
            continue
        if gain <= target:
            share = (target - previous[1]) / (gain - previous[1])
            return 10 ** (previous[0] + share * (math.log10(frequency) - previous[0]))
        previous = (math.log10(frequency), gain)
    raise MeasurementError(f"the gain never falls {DROP_DB:g} dB below its value at {REFERENCE_HZ / 1e6:g} MHz")


def compare_at(frequencies, gains_db):
    """True ("above") when the cutoff lies above the test frequency."""
    reference = gain_at(frequencies, gains_db, REFERENCE_HZ)
    return gain_at(frequencies, gains_db, TEST_HZ) > reference - DROP_DB


def sar_search(above):
    """The controller's search, with above(code) standing in for the tester's comparison."""
    asked = []

    def ask(code):
        answer = above(code)
        if not isinstance(answer, bool):
            raise MeasurementError(f"the comparison at code {code} is {answer!r}, not above or below")
        asked.append((code, answer))
        return answer

    code = 0
    for bit in (16, 8, 4, 2, 1):
        code |= bit
        if ask(code):
            code &= ~bit

    found = not ask(code)
    if code == CODES[-1]:
        found = False
    elif not ask(code + 1):
        found = False
    return Search(found, code, asked)


def positive(value):
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def max_step(fcs):
    fcs = list(fcs)
    if len(fcs) < 2 or not all(map(positive, fcs)):
        raise MeasurementError("the cutoffs are fewer than two or not all positive")
    return max(100 * abs(high - low) / low for low, high in zip(fcs, fcs[1:]))


def drift(fc_here, fc_room):
    if not (positive(fc_here) and positive(fc_room)):
        raise MeasurementError("a cutoff for the drift is not positive")
    return 100 * (fc_here - fc_room) / fc_room


# SIMULATION

def header_temp(text):
    found = re.findall(r"(?im)^[ \t]*\.temp[ \t]+(\S+)", text)
    if len(found) != 1:
        raise MeasurementError(f"the header sets {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"the header's temperature {found[0]!r} is not a number") from None


def header_at(text, temp):
    changed, count = re.subn(r"(?im)^[ \t]*\.temp\b.*$", f".temp {temp}", text)
    if not count:
        raise MeasurementError("the header sets no .temp line to replace")
    return changed


def ngspice_failure(text):
    found = NGSPICE_FAILURE.search(text)
    return found.group(0).strip() if found else None


def print_figures(figures):
    """Each figure as "name = value", the form that signoff reads: integers as they are, others to 6 digits."""
    for name, value in figures.items():
        print(f"{name} = {value if isinstance(value, int) else format(value + 0.0, '.6g')}")


def code_alters(code, indent="  "):
    """Control lines that set the fixture's code pins (ecode4..ecode0 in drive.spice) to code, a number or a
    $variable. The sources are altered in place: alterparam needs a reset, which reads the whole circuit
    and the kit's models again, about 1.6 s a code, and gives the same operating point and response."""
    lines = []
    for bit in range(4, -1, -1):
        weight = 2 ** bit
        lines += [f"{indent}let code_bit=floor({code}/{weight})-2*floor({code}/{2 * weight})",
                  f"{indent}alter @ecode{bit}[gain]=code_bit"]
    return lines


def fixture_parameters(environment):
    """.param lines for the fixture parameters set in the environment, checked as numbers."""
    lines = []
    for name in FIXTURE_PARAMETERS:
        text = environment.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"SIGNOFF_{name.upper()} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"SIGNOFF_{name.upper()} is {text!r}, not a finite number")
        lines.append(f".param {name}={value!r}")
    return lines


def sweep_deck(title, includes, data_folder, parameters=()):
    lines = [f"* {title}"]
    lines += [f'.include "{path}"' for path in includes]
    # After the fixture, whose own defaults they replace
    lines += list(parameters)
    lines += ["vsup vdd 0 {vdd}", ".save v(inp) v(inn) v(outp) v(outn)", "", ".control"]
    # 100 points a decade put the cutoff within 0.02 % of a sweep at 400 (tt, all 32 codes).
    lines += [f"foreach code {' '.join(map(str, CODES))}",
              *code_alters("$code"),
              "  ac dec 100 1meg 1g",
              "  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))",
              f"  wrdata {data_folder}/gain_$code gain",
              "  destroy",
              "end",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def read_response(path):
    if not path.is_file():
        raise MeasurementError(f"ngspice wrote no {path}")
    frequencies, gains_db = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            frequency, gain = map(float, words)
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not two numbers: {line.strip()!r}") from None
        frequencies.append(frequency)
        gains_db.append(gain)
    if not frequencies:
        raise MeasurementError(f"{path} holds no rows")
    checked_response(frequencies, gains_db)
    return frequencies, gains_db


def sweep(name, header, includes, folder):
    """Runs the 32 codes in one ngspice and returns {code: (frequencies, gains)}."""
    data = folder / name
    data.mkdir(parents=True, exist_ok=True)
    for old in data.glob("gain_*"):
        old.unlink()
    if re.search(r"\s", str(data)):
        raise MeasurementError(f"the work folder {data} holds white space, which wrdata can't take")

    deck = folder / f"{name}.sp"
    deck.write_text(sweep_deck(f"trim sweep {name}", [header, *includes], data, fixture_parameters(os.environ)))
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    reason = ngspice_failure(log.read_text(errors="replace")) or (done.returncode and f"exit code {done.returncode}")
    if reason:
        raise MeasurementError(f"ngspice failed in {deck.name}: {reason}; see {log}")

    return {code: read_response(data / f"gain_{code}") for code in CODES}


def evaluate(name, responses):
    fcs, comparisons = [], []
    for code in CODES:
        try:
            fcs.append(fc_from_response(*responses[code]))
            comparisons.append(compare_at(*responses[code]))
        except MeasurementError as error:
            raise MeasurementError(f"{name}, code {code}: {error}") from None
    return fcs, comparisons, sar_search(comparisons.__getitem__)


def report(label, fcs, comparisons, search):
    lines = [f"{label}", "code  fc_mhz    at 250 MHz"]
    lines += [f"{code:4d}  {fcs[code] / 1e6:8.3f}  {'above' if comparisons[code] else 'below'}" for code in CODES]
    lines.append("asked: " + ", ".join(f"{code} {'above' if answer else 'below'}" for code, answer in search.asked))
    lines.append(f"search ends at code {search.code}, {'found' if search.found else 'failed'}")
    falling = [code for code in CODES[:-1] if fcs[code + 1] <= fcs[code]]
    if falling:
        lines.append("fc does not rise from codes " + ", ".join(map(str, falling)))
    return lines


def subcircuits(text):
    return set(name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))


def files_to_add(netlist_text, top_files):
    """The top files that define a cell the netlist lacks. A drawn block comes extracted in the netlist,
    and its schematic must then stay out, since ngspice keeps the first definition and only warns."""
    have = subcircuits(netlist_text)
    added = []
    for path in top_files:
        defined = subcircuits(Path(path).read_text())
        if not defined:
            raise MeasurementError(f"{path} defines no subcircuit")
        if defined <= have:
            continue
        if defined & have:
            raise MeasurementError(f"{path} defines {', '.join(sorted(defined & have))} again beside new cells")
        added.append(path)
    return added


def run(top_files):
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise MeasurementError(f"{missing.args[0]} is not set") from None
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = netlist.read_text()
    cells = sorted(subcircuits(netlist_text))
    includes = [netlist, *files_to_add(netlist_text, top_files), ROOT / "benches" / "fixture.spice"]
    here = evaluate("sweep", sweep("sweep", header, includes, folder))

    # At 27 C the second sweep would repeat the first.
    if header_temp(header.read_text()) == ROOM_TEMP:
        room = here
    else:
        room_header = folder / "header_27c.spice"
        room_header.write_text(header_at(header.read_text(), ROOM_TEMP))
        room = evaluate("sweep_27c", sweep("sweep_27c", room_header, includes, folder))
    fcs, _, search = here
    room_fcs, _, room_search = room

    figures = {
        "found": int(search.found),
        "code": search.code,
        "fc_mhz": fcs[search.code] / 1e6,
        "max_step_pct": max_step(fcs),
        "fc_nominal_mhz": fcs[12] / 1e6,
        "fc_code0_mhz": fcs[0] / 1e6,
        "fc_code31_mhz": fcs[31] / 1e6,
        "code_27c": room_search.code,
        "drift_pct": drift(fcs[room_search.code], room_fcs[room_search.code]),
    }

    lines = [f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C, "
             f"{os.environ.get('SIGNOFF_VDD', '?')} V",
             f"cells: {', '.join(cells) or 'none'}", ""]
    lines += report("this temperature", *here) + [""] + report("27 C", *room)
    if not room_search.found:
        lines.append("the search at 27 C failed, so the drift uses the code where it ended")
    (folder / "trim.log").write_text("\n".join(lines) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search and cutoff over the 32 codes.")
    parser.add_argument("--top", type=Path, help="one file in place of spice/lpf_core.spice and spice/lpf_top.spice")
    args = parser.parse_args(argv)
    top_files = [args.top.resolve()] if args.top else [ROOT / "spice" / "lpf_core.spice", ROOT / "spice" / "lpf_top.spice"]

    try:
        for path in top_files:
            if not path.is_file():
                raise MeasurementError(f"{path} does not exist")
        figures = run(top_files)
    except (MeasurementError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
