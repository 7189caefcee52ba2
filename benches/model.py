#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import (CODES, MeasurementError, code_alters, fc_from_response, compare_at, files_to_add,  # noqa: E402
                  ngspice_failure, print_figures, sar_search, subcircuits)

ROOT = Path(__file__).resolve().parent.parent
LOW_HZ = 10e6
TEST_HZ = 250e6
HP_PROBE_HZ = 1e6
BIAS_NODES = ("xp", "xn", "yp", "yn")
END_CODES = (CODES[0], CODES[-1])

# The plan's unit counts. They are the model's structure, not measured, so the transistors are held to them.
UNITS = {"n_gm1": 4, "n_gm2": 3, "n_gq": 3, "n_gm3": 3}

MODEL_SOURCES = ["model/lpf_model.sv", "model/measure_fc.sv"]
TRIM_SOURCES = ["model/lpf_model.sv", "rtl/trim_sar.sv", "tb/trim_tester.sv", "model/model_trim.sv"]


# DECKS

def dc_copies(nodes):
    """The filter's node voltages without their signal, through a low-pass far below 1 Hz."""
    lines = []
    for node in nodes:
        lines += [f"edc{node} rawdc{node} 0 xdut.{node} 0 1", f"rdc{node} rawdc{node} lowdc{node} 1meg",
                  f"cdc{node} lowdc{node} 0 1", f"ebuf{node} dc{node} 0 lowdc{node} 0 1"]
    return lines


def open_top(text):
    """lpf_top with its integrating nodes as pins, so that a bench can hold them and read their currents."""
    changed, count = re.subn(r"(?im)^(\s*\.subckt\s+)lpf_top(\s.*)$", r"\1lpf_open\2 xp xn yp yn", text)
    if count != 1:
        raise MeasurementError(f"spice/lpf_top.spice holds {count} lpf_top definitions, not one")
    changed, count = re.subn(r"(?im)^(\s*\.ends)\s+lpf_top\b", r"\1 lpf_open", changed)
    return changed


def code_deck(includes, data):
    lines = ["* model bench, transistor comparisons and one unit's gm and output conductance at each code"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [
        "vsup vdd 0 {vdd}",
        "",
        "* UNITS UNDER TEST",
        "* Gates and outputs at X's voltages in the filter at the same code, where most units work. The",
        "* load diode is a unit with its outputs on its own vcp, so each side's loads carry the current of",
        "* one input ring. One unit is driven at its gates and one at its outputs, so that a single AC gives",
        "* gm and output conductance.",
        *dc_copies(["xp", "xn"]),
        "xudiode dcxp dcxn vcpu vcpu vcpu vdd 0 gm_cell",
        "xwvcpu vcpu 0 cparasitic c=8f",
        "vuinp uinp dcxp dc 0 ac 0.5",
        "vuinn uinn dcxn dc 0 ac -0.5",
        "xunit uinp uinn uoutp uoutn vcpu vdd 0 gm_cell",
        "vuoutp uoutp dcxp dc 0 ac 0",
        "vuoutn uoutn dcxn dc 0 ac 0",
        "xunitgo dcxp dcxn ugop ugon vcpu vdd 0 gm_cell",
        "vugop ugop dcxp dc 0 ac 0.5",
        "vugon ugon dcxn dc 0 ac -0.5",
        "",
        ".save v(inp) v(inn) v(outp) v(outn) vuoutp#branch vuoutn#branch vugop#branch vugon#branch",
        "",
        ".control",
        f"foreach code {' '.join(map(str, CODES))}",
        *code_alters("$code"),
        f"  ac lin 3 {LOW_HZ:g} {TEST_HZ:g}",
        "  let gain = (v(outp)-v(outn))/(v(inp)-v(inn))",
        "  let transfer = -(i(vuoutp)-i(vuoutn))",
        "  let output = -(i(vugop)-i(vugon))",
        f"  wrdata {data}/unit_$code gain transfer output",
        "  destroy",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def response_deck(includes, data, code):
    lines = ["* model bench, transistor response and operating point at the trimmed code"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [
        "vsup vdd 0 {vdd}",
        "",
        ".save v(inp) v(inn) v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn)",
        "",
        ".control",
        f"alterparam code={code}",
        "reset",
        "op",
        *[f"let bias_{node} = v(xdut.{node})\necho \"bias {node} $&bias_{node}\"" for node in BIAS_NODES],
        "destroy",
        "ac dec 400 1meg 2g",
        "let gain = (v(outp)-v(outn))/(v(inp)-v(inn))",
        f"wrdata {data}/response gain",
        "destroy",
        "",
        "* RANGE ENDS",
    ]
    for end in END_CODES:
        lines += [*code_alters(str(end), indent=""),
                  "ac dec 400 1meg 2g",
                  "let gain = (v(outp)-v(outn))/(v(inp)-v(inn))",
                  f"wrdata {data}/response_{end} gain",
                  "destroy"]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def node_deck(includes, data, code, bias):
    lines = ["* model bench, node admittances and follower with the filter's loop held open"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [
        "vsup vdd 0 {vdd}",
        "",
        "* FILTER WITH X AND Y HELD",
        "* X and Y sit where the loops hold them in the filter at the same code.",
        f".param code={code} ain=0 ax=0 ay=0",
        ".param bit4={floor(code/16)-2*floor(code/32)}",
        ".param bit3={floor(code/8)-2*floor(code/16)}",
        ".param bit2={floor(code/4)-2*floor(code/8)}",
        ".param bit1={floor(code/2)-2*floor(code/4)}",
        ".param bit0={code-2*floor(code/2)}",
        *[f"ecode{bit} drive{bit} 0 vdd 0 {{bit{bit}}}\nrcode{bit} drive{bit} code{bit} 1k" for bit in range(5)],
        "bref 0 ibias i=20u*(temper+273.15)/300.15",
        "rref ibias 0 10meg",
        "cref ibias 0 0.2p",
        "xopen inp inn outp outn vcm ibias code4 code3 code2 code1 code0 vdd 0 xp xn yp yn lpf_open",
        "edrv drv 0 vcm 0 1",
        "vinp inp drv dc 0 ac {ain/2}",
        "vinn inn drv dc 0 ac {-ain/2}",
        f"vhxp xp 0 dc {bias['xp']:.9g} ac {{ax/2}}",
        f"vhxn xn 0 dc {bias['xn']:.9g} ac {{-ax/2}}",
        f"vhyp yp 0 dc {bias['yp']:.9g} ac {{ay/2}}",
        f"vhyn yn 0 dc {bias['yn']:.9g} ac {{-ay/2}}",
        "cadcp outp 0 0.5p",
        "cadcn outn 0 0.5p",
        "",
        ".save v(outp) v(outn) vhxp#branch vhxn#branch vhyp#branch vhyn#branch",
        "",
        "* kick, the gate of tune_dac's mirror start-up, rests near vss in every operating point. With X and Y held",
        "* and no nodeset, the operating point failed gmin and source stepping at tt, -40 C, gmin stepping alone",
        "* at ff_hot and source stepping alone at ss_cold. The nodeset only starts the first iteration there.",
        ".nodeset v(xopen.xdac.kick)=0",
        "",
        ".control",
        "* The drives are altered in place, not through alterparam and a reset that reads the circuit again.",
        "alter @vinp[acmag]=0.5",
        "alter @vinn[acmag]=-0.5",
        f"ac lin 3 {LOW_HZ:g} {TEST_HZ:g}",
        "let into_x = -(i(vhxp)-i(vhxn))",
        f"wrdata {data}/drive_in into_x",
        "destroy",
        "",
        "alter @vinp[acmag]=0",
        "alter @vinn[acmag]=0",
        "alter @vhxp[acmag]=0.5",
        "alter @vhxn[acmag]=-0.5",
        f"ac lin 3 {LOW_HZ:g} {TEST_HZ:g}",
        "let into_x = -(i(vhxp)-i(vhxn))",
        "let into_y = -(i(vhyp)-i(vhyn))",
        f"wrdata {data}/drive_x into_x into_y",
        "destroy",
        "",
        "alter @vhxp[acmag]=0",
        "alter @vhxn[acmag]=0",
        "alter @vhyp[acmag]=0.5",
        "alter @vhyn[acmag]=-0.5",
        f"ac lin 3 {LOW_HZ:g} {TEST_HZ:g}",
        "let into_x = -(i(vhxp)-i(vhxn))",
        "let into_y = -(i(vhyp)-i(vhyn))",
        "let follower = v(outp)-v(outn)",
        f"wrdata {data}/drive_y into_x into_y follower",
        "destroy",
        f"ac lin 1 {HP_PROBE_HZ:g} {HP_PROBE_HZ:g}",
        "let follower = v(outp)-v(outn)",
        f"wrdata {data}/drive_y_low follower",
        "destroy",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_bias(log):
    bias = {}
    for name, value in re.findall(r"(?m)^bias (\S+) (\S+)\s*$", log.read_text(errors="replace")):
        try:
            bias[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{log}: the bias of {name} is {value!r}, not a number") from None
    if sorted(bias) != sorted(BIAS_NODES):
        raise MeasurementError(f"{log} gives the bias of {', '.join(sorted(bias)) or 'no node'}, "
                               f"not of {', '.join(BIAS_NODES)}")
    return bias


def run_ngspice(deck_path, text, folder):
    deck_path.write_text(text)
    log = folder / f"{deck_path.stem}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    reason = ngspice_failure(log.read_text(errors="replace")) or (done.returncode and f"exit code {done.returncode}")
    if reason:
        raise MeasurementError(f"ngspice failed in {deck_path.name}: {reason}; see {log}")


# READING

def read_complex(path, count):
    """wrdata rows of count complex vectors, each written as frequency, real, imaginary."""
    if not path.is_file():
        raise MeasurementError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not numbers: {line.strip()!r}") from None
        if len(values) != 3 * count or not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path} line {number} does not hold {count} finite complex values")
        frequency = values[0]
        if any(values[3 * index] != frequency for index in range(count)):
            raise MeasurementError(f"{path} line {number} mixes frequencies")
        rows.append((frequency, [complex(values[3 * index + 1], values[3 * index + 2]) for index in range(count)]))
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    return rows


def at_frequency(rows, frequency):
    for row_frequency, values in rows:
        if math.isclose(row_frequency, frequency, rel_tol=1e-6):
            return values
    raise MeasurementError(f"no point at {frequency:g} Hz")


def read_gain_db(path):
    rows = read_complex(path, 1)
    return [frequency for frequency, _ in rows], [20 * math.log10(abs(values[0])) for _, values in rows]


# PARAMETERS

def pole_from_lag(ratio, frequency):
    """The pole that gives the phase lag of ratio (a transfer at frequency against its low-frequency value)."""
    lag = -cmath.phase(ratio)
    if not 0 < lag < math.pi / 2:
        raise MeasurementError(f"a phase lag of {math.degrees(lag):.3f} degrees at {frequency:g} Hz is no single pole")
    return frequency / math.tan(lag)


def hp_corner(low, reference, low_hz=HP_PROBE_HZ, reference_hz=LOW_HZ):
    """First-order high-pass corner from the power ratio at two frequencies below the passband's edge."""
    ratio = abs(low) ** 2 / abs(reference) ** 2
    if not 0 < ratio < 1:
        raise MeasurementError(f"the follower's gain does not fall towards {low_hz:g} Hz (power ratio {ratio:.4f})")
    squared = (1 - ratio) / (ratio / low_hz ** 2 - 1 / reference_hz ** 2)
    if squared <= 0:
        raise MeasurementError("the high-pass corner does not solve")
    return math.sqrt(squared)


def unit_table(data):
    gm, go, transfer = {}, {}, {}
    for code in CODES:
        rows = read_complex(data / f"unit_{code}", 3)
        low, high = at_frequency(rows, LOW_HZ)[1], at_frequency(rows, TEST_HZ)[1]
        output = at_frequency(rows, LOW_HZ)[2]
        if low.real <= 0 or output.real <= 0:
            raise MeasurementError(f"code {code}: the unit's gm {low.real:g} S or output conductance "
                                   f"{output.real:g} S is not positive")
        gm[code], go[code], transfer[code] = low.real, output.real, (low, high)
    return gm, go, transfer


def parameters(gm, go, transfer, code, data):
    omega = 2 * math.pi * TEST_HZ
    low, high = transfer[code]
    gm_pole = pole_from_lag(high, TEST_HZ)
    unit_high = high

    drive_x = read_complex(data / "drive_x", 2)
    drive_y = read_complex(data / "drive_y", 3)
    x_low, y_from_x = at_frequency(drive_x, LOW_HZ)
    x_high, _ = at_frequency(drive_x, TEST_HZ)
    x_from_y, y_low, follower_low = at_frequency(drive_y, LOW_HZ)
    _, y_high, follower_high = at_frequency(drive_y, TEST_HZ)
    follower_probe = read_complex(data / "drive_y_low", 1)[0][1][0]

    # gq is a unit with its inputs on X, so its current comes out of X's admittance before Cx is read.
    n_x = UNITS["n_gm1"] + UNITS["n_gm2"] + UNITS["n_gq"]
    cx = (x_high - UNITS["n_gq"] * unit_high).imag / omega
    cy = y_high.imag / omega
    gx_extra = x_low.real - UNITS["n_gq"] * gm[code] - n_x * go[code]
    gy_extra = y_low.real - UNITS["n_gm3"] * go[code]

    corner = hp_corner(follower_probe, follower_low)
    high_pass = complex(0, TEST_HZ / corner) / complex(1, TEST_HZ / corner)
    follower_pole = pole_from_lag(follower_high / high_pass / abs(follower_low), TEST_HZ)
    low_pass = 1 / complex(1, LOW_HZ / follower_pole)
    follower_gain = abs(follower_low) / abs(complex(0, LOW_HZ / corner) / complex(1, LOW_HZ / corner) * low_pass)

    values = dict(UNITS, gm_pole=gm_pole, cx=cx, cy=cy, gx_extra=gx_extra, gy_extra=gy_extra,
                  follower_gain=follower_gain, follower_pole=follower_pole, hp_corner=corner, k3=0.0)
    if cx <= 0 or cy <= 0:
        raise MeasurementError(f"a node capacitance is not positive (Cx {cx:g} F, Cy {cy:g} F)")
    # A held node's source takes whatever the units drive into it, so the units' current is the source's
    # with its sign turned. The model's X line has -n_gm2 gm vy and its Y line +n_gm3 gm vx, and a core
    # wired as the model says gives both counts positive.
    checks = {
        "gm2_units": x_from_y.real / gm[code],
        "gm3_units": -y_from_x.real / gm[code],
    }
    return values, checks


def parameter_text(values, gm, go, note):
    lines = [f"# Generated by benches/model.py: {note}"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    lines += [f"unit {code} {gm[code]:.9g} {go[code]:.9g}" for code in CODES]
    return "\n".join(lines) + "\n"


# MODEL IN ICARUS

def compile_icarus(sources, top, binary):
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary),
                               *[str(ROOT / source) for source in sources]],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise MeasurementError(f"iverilog failed on {top}: {compiled.stderr.strip()}")
    return binary


def run_vvp(binary, arguments, folder=None, log=None):
    """Runs a compiled bench; a non-zero exit or a FATAL or ERROR line fails."""
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    text = ran.stdout + ran.stderr
    if log:
        log.write_text(text)
    if ran.returncode or re.search(r"(?im)^(FATAL|ERROR)", text):
        raise MeasurementError(f"vvp failed in {binary.stem}: " + (f"see {log}" if log else text.strip()[-300:]))
    return ran.stdout


def run_icarus(sources, top, arguments, folder, name):
    binary = compile_icarus(sources, top, folder / f"{name}.vvp")
    return run_vvp(binary, arguments, folder, folder / f"{name}.log")


def printed(text, name, where):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"{where} printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{where} printed {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where} printed {name} = {found[0]}")
    return value


def model_fc(params, code, folder):
    text = run_icarus(MODEL_SOURCES, "measure_fc", [f"+params={params}", f"+code={code}"], folder,
                      f"measure_fc_{code}")
    return printed(text, "fc_hz", "measure_fc")


def model_code(params, folder):
    text = run_icarus(TRIM_SOURCES, "model_trim", [f"+params={params}"], folder, "model_trim")
    return int(printed(text, "code", "model_trim")), int(printed(text, "done", "model_trim")), \
        int(printed(text, "fail", "model_trim"))


# BENCH

@dataclass
class Calibration:
    """What the transistor runs give the model: the code found, the parameters and the cutoff."""
    includes: list
    search: object
    values: dict
    checks: dict
    gm: dict
    go: dict
    params: Path
    note: str
    fc_transistors: float
    fc_ends: dict


def bench_folder():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise MeasurementError(f"{missing.args[0]} is not set") from None
    folder.mkdir(parents=True, exist_ok=True)
    if re.search(r"\s", str(folder)):
        raise MeasurementError(f"the work folder {folder} holds white space, which wrdata can't take")
    data = folder / "data"
    data.mkdir(exist_ok=True)
    for old in data.iterdir():
        old.unlink()
    return header, netlist, folder, data


def calibrate(header, netlist, folder, data):
    """The transistor search, the unit table, the node admittances and the follower at the code found."""
    netlist_text = netlist.read_text()
    added = files_to_add(netlist_text, [ROOT / "spice" / "lpf_core.spice", ROOT / "spice" / "lpf_top.spice",
                                        ROOT / "spice" / "gm_cell.spice"])
    includes = [header, netlist, *added, ROOT / "benches" / "fixture.spice"]

    # Transistor comparisons and the unit
    run_ngspice(folder / "codes.sp", code_deck(includes, data), folder)
    comparisons = []
    for code in CODES:
        rows = read_complex(data / f"unit_{code}", 3)
        frequencies = [frequency for frequency, _ in rows]
        gains = [20 * math.log10(abs(values[0])) for _, values in rows]
        comparisons.append(compare_at(frequencies, gains))
    search = sar_search(comparisons.__getitem__)
    gm, go, transfer = unit_table(data)

    # Response and node admittances at the code found
    opened = folder / "lpf_open.spice"
    opened.write_text(open_top((ROOT / "spice" / "lpf_top.spice").read_text()))
    if "lpf_open" in subcircuits(netlist_text):
        raise MeasurementError("the netlist already defines lpf_open")
    run_ngspice(folder / "response.sp", response_deck(includes, data, search.code), folder)
    bias = read_bias(folder / "response.log")
    block_includes = [header, netlist, *added]
    run_ngspice(folder / "nodes.sp", node_deck([*block_includes, opened], data, search.code, bias), folder)
    fc_transistors = fc_from_response(*read_gain_db(data / "response"))
    fc_ends = {end: fc_from_response(*read_gain_db(data / f"response_{end}")) for end in END_CODES}
    values, checks = parameters(gm, go, transfer, search.code, data)

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    note = (f"corner {corner}, {os.environ.get('SIGNOFF_TEMP', '?')} C, {os.environ.get('SIGNOFF_VDD', '?')} V, "
            f"nodes and follower at code {search.code}")
    params = folder / "params.txt"
    params.write_text(parameter_text(values, gm, go, note))
    return Calibration(includes=includes, search=search, values=values, checks=checks, gm=gm, go=go,
                       params=params, note=note, fc_transistors=fc_transistors, fc_ends=fc_ends)


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


def run(write_params):
    header, netlist, folder, data = bench_folder()
    found = calibrate(header, netlist, folder, data)
    search, values, checks, params, note = found.search, found.values, found.checks, found.params, found.note
    fc_transistors = found.fc_transistors
    if write_params:
        write_params.write_text(params.read_text())

    # Model
    fc_model = model_fc(params, search.code, folder)
    reached, done, fail = model_code(params, folder)
    # The range ends keep the node terms of the code found, so they show the model away from its fit.
    fc_model_ends = {end: model_fc(params, end, folder) for end in END_CODES}

    figures = {
        "fc_error_pct": error_pct(fc_model, fc_transistors),
        "code_difference": abs(reached - search.code),
        "fc_model_mhz": fc_model / 1e6,
        "fc_transistors_mhz": fc_transistors / 1e6,
        "code_model": reached,
        "code_transistors": search.code,
    }
    for end in END_CODES:
        figures[f"fc_error_code{end}_pct"] = error_pct(fc_model_ends[end], found.fc_ends[end])
    figures.update(checks)

    lines = [note, f"transistor search: code {search.code}, {'found' if search.found else 'failed'}",
             f"controller on the model: code {reached}, done {done}, fail {fail}",
             f"fc at code {search.code}: transistors {fc_transistors / 1e6:.3f} MHz, model {fc_model / 1e6:.3f} MHz"]
    lines += [f"fc at code {end}: transistors {found.fc_ends[end] / 1e6:.3f} MHz, "
              f"model {fc_model_ends[end] / 1e6:.3f} MHz" for end in END_CODES]
    lines += [f"{label}: {value:.3f}" for label, value in checks.items()]
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    (folder / "model.log").write_text("\n".join(lines) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="The real-number model against the transistors.")
    parser.add_argument("--write-params", type=Path, help="also copy the parameters to this file")
    args = parser.parse_args(argv)
    try:
        figures = run(args.write_params)
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
