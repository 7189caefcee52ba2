#!/usr/bin/env python3
import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = Path("benches/blocks/crossings.toml")
WATCHED = ("spice", "benches")
HAND_HEADING = "## What failed and why"
STATUS = re.compile(r"^(met|missed|not measured|measured)( on the [a-z ]+)?( \(stretch\))?$")
NOT_MEASURED = re.compile(r"^row (\S+), not measured: (.*)$")


class CrossingsError(ValueError):
    pass


# CONFIGURATION

def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"can't read {path}: {error}") from None
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise CrossingsError(f"{path} has no corners or no rows")
    labels = [row.get("about", row["name"]) for row in rows]
    if len(set(labels)) != len(labels):
        raise CrossingsError(f"{path}: two rows share a title, so signoff's table can't tell them apart")
    return corners, rows


def row_label(row):
    return row.get("about", row["name"])


def row_bench(row):
    return row["figure"].split(".", 1)[0]


# SIGNOFF'S TABLE

def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CrossingsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CrossingsError(f"{where}: {text!r} is not finite")
    return value


def parse_table(text, where):
    """Rows of signoff's spec/table.md as {title: (status, stretch, limit, least, greatest)}."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"):
        raise CrossingsError(f"{where}: the table's header is missing")
    if not re.fullmatch(r"\|(---\|)+", lines[1]):
        raise CrossingsError(f"{where}: the table's rule line is missing")

    rows = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise CrossingsError(f"{where} line {number} is not a row of eight cells: {line!r}")
        title, limit, _, _, _, least, greatest, status = cells[1:-1]
        found = STATUS.match(status)
        if not found:
            raise CrossingsError(f"{where} line {number}: unknown status {status!r}")
        state, stretch = found.group(1), bool(found.group(3))
        if title in rows:
            raise CrossingsError(f"{where} line {number}: row {title!r} appears twice")

        if state == "not measured":
            if least or greatest:
                raise CrossingsError(f"{where} line {number}: a row not measured has values")
            values = (None, None)
        else:
            values = (parse_number(least, f"{where} line {number}"), parse_number(greatest, f"{where} line {number}"))
            if values[0] > values[1]:
                raise CrossingsError(f"{where} line {number}: least {least} lies above greatest {greatest}")
        rows[title] = (state, stretch, limit, *values)
    return rows


def missing_reasons(log_text):
    """signoff's reason for each row that gave no value, by row name."""
    reasons = {}
    for line in log_text.splitlines():
        found = NOT_MEASURED.match(line.strip())
        if found:
            reasons[found.group(1)] = found.group(2)
    return reasons


def read_case(folder, name, rows):
    """One case's outcome: its exit code, its table checked against the configured rows, and the log."""
    log_path = folder / f"{name}.log"
    code_path = folder / f"{name}.rc"
    if not log_path.is_file() or not code_path.is_file():
        raise CrossingsError(f"case {name} has no log or exit code in {folder}")
    log_text = log_path.read_text(errors="replace")
    try:
        exit_code = int(code_path.read_text().strip())
    except ValueError:
        raise CrossingsError(f"case {name}: the exit code {code_path.read_text()!r} is not a number") from None

    table_path = folder / name / "spec" / "table.md"
    if exit_code not in (0, 1) or not table_path.is_file():
        last = [line for line in log_text.splitlines() if line.strip()]
        return {"exit": exit_code, "table": None, "failure": last[-1] if last else "no output", "reasons": {}}

    table = parse_table(table_path.read_text(), str(table_path))
    expected = {row_label(row) for row in rows}
    if set(table) != expected:
        missing, extra = sorted(expected - set(table)), sorted(set(table) - expected)
        raise CrossingsError(f"case {name}: the table lacks {missing} and holds {extra} beyond the configuration")
    return {"exit": exit_code, "table": table, "failure": None, "reasons": missing_reasons(log_text)}


# FORMATTING

def number(value):
    text = format(value, ".4g")
    return "0" if text == "-0" else text


def cell(entry):
    state, stretch, _, least, greatest = entry
    if state == "not measured":
        return "not measured"
    text = number(least) if number(least) == number(greatest) else f"{number(least)} to {number(greatest)}"
    if state == "missed":
        text = f"**{text}** (missed{', stretch' if stretch else ''})"
    return text


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) or "none"
    return f"{text} (stretch)" if row.get("stretch") and parts else text


def case_table(corners):
    lines = ["| Case | Transistors | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner["res"] if corner["res"] == corner["cap"] else f"{corner['res']} and {corner['cap']}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |")
    return lines


def figure_tables(corners, rows, cases):
    names = [corner["name"] for corner in corners]
    lines = []
    benches = list(dict.fromkeys(row_bench(row) for row in rows))
    for bench in benches:
        lines += [f"### {bench}", "",
                  "| Figure | Unit | Limit | " + " | ".join(names) + " |",
                  "|---|---|---|" + "---|" * len(names)]
        for row in (row for row in rows if row_bench(row) == bench):
            values = []
            for name in names:
                case = cases[name]
                values.append("did not run" if case["table"] is None else cell(case["table"][row_label(row)]))
            lines.append(f"| {row_label(row)} | {row.get('unit', '')} | {limit_text(row)} | " + " | ".join(values) + " |")
        lines.append("")
    return lines


def outcome_lines(corners, rows, cases):
    lines = ["| Case | signoff sim exit | Rows met | Rows missed | Rows not measured |", "|---|---|---|---|---|"]
    notes = []
    for corner in corners:
        name = corner["name"]
        case = cases[name]
        if case["table"] is None:
            lines.append(f"| {name} | {case['exit']} | | | |")
            notes.append(f"- {name} did not run: {case['failure']}")
            continue
        binding = [(row, case["table"][row_label(row)]) for row in rows if not row.get("stretch")]
        met = sum(entry[0] == "met" for _, entry in binding)
        missed = sum(entry[0] == "missed" for _, entry in binding)
        absent = [(row, entry) for row, entry in ((row, case["table"][row_label(row)]) for row in rows)
                  if entry[0] == "not measured"]
        lines.append(f"| {name} | {case['exit']} | {met} | {missed} | {len(absent)} |")
        for row, _ in absent:
            notes.append(f"- {name}, {row_label(row)}: {case['reasons'].get(row['name'], 'no value and no reason in the log')}")
    return lines, notes


def failed(cases, rows):
    for case in cases.values():
        if case["table"] is None:
            return True
        for row in rows:
            state = case["table"][row_label(row)][0]
            if state == "not measured" or (state == "missed" and not row.get("stretch")):
                return True
    return False


# RUN RECORD

def git(*args):
    try:
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingsError(f"git {' '.join(args)} failed: {error}") from None
    return done.stdout


def fingerprint():
    files = sorted(path for folder in WATCHED for path in (ROOT / folder).rglob("*")
                   if path.is_file() and "__pycache__" not in path.parts)
    return {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest() for path in files}


def snapshot():
    changed = [line[3:].split(" -> ")[-1] for line in git("status", "--porcelain").splitlines() if line.strip()]
    return {"commit": git("rev-parse", "--short", "HEAD").strip(), "changed": changed, "files": fingerprint()}


def run_lines(start, end, command):
    lines = [f"Every figure is from the schematic with estimated wire loads, from `{command}` on commit {start['commit']}."]
    if start["changed"]:
        watched = [path for path in start["changed"] if path.split("/", 1)[0] in WATCHED]
        others = len(start["changed"]) - len(watched)
        text = ", ".join(watched) or "none that the run reads"
        if others:
            text += f", and {others} other {'file' if others == 1 else 'files'}"
        lines.append(f"The work tree had uncommitted changes when the run started: {text}.")
    moved = sorted(path for path in set(start["files"]) | set(end["files"])
                   if start["files"].get(path) != end["files"].get(path))
    if end["commit"] != start["commit"]:
        lines.append(f"The commit moved to {end['commit']} during the run.")
    if moved:
        lines.append(f"These files changed during the run, so the cases may not share one circuit: {', '.join(moved)}.")
    return lines


# DOCUMENT

def hand_section(old_text):
    if old_text is None or HAND_HEADING not in old_text:
        return f"{HAND_HEADING}\n"
    return old_text[old_text.index(HAND_HEADING):].rstrip() + "\n"


def document(corners, rows, cases, start, end, command, old_text):
    outcomes, notes = outcome_lines(corners, rows, cases)
    lines = ["# Block benches at the crossings", "",
             "Each block's shortest bench is run once, outside CI, at the crossings of the specification's ranges "
             "(slow and cold, slow and hot, fast and hot at low supply, and the passives against the transistors). "
             "Each bench drives its block through a real source impedance and loads it with its next stage as in "
             "the filter. The typical corner is run too, as a reference for every figure. The four cases of "
             "passives against transistors are run at the low supply, because the passives have no bearing on the "
             "supply and the load headroom and vbb are tightest there. ss_wcs_cold and ss_wcs_hot are the "
             "specification's ss_cold corner at its two temperature ends.", "",
             f"This file is generated by `make crossings` (benches/blocks/crossings.py) from the cases of "
             f"{CONFIG}, except for the last section, which is written by hand and kept when the file is generated "
             "again.", "",
             "## Cases", ""]
    lines += case_table(corners) + [""]
    lines += ["## Run", ""] + run_lines(start, end, command) + [""]
    lines += outcomes + [""]
    if notes:
        lines += ["Rows that gave no value:", ""] + notes + [""]
    lines += ["## Figures", "",
              "A cell gives the least and greatest value over the codes that the bench runs. A value in bold "
              "missed its limit. A limit is the specification's unless the title marks it as a plan budget or "
              "the project's row. The CMFB figures are held to the 10 mV band and the 1 us of the "
              "specification's settling row. Rows with no limit are reported only.", ""]
    lines += figure_tables(corners, rows, cases)
    return "\n".join(lines) + "\n" + hand_section(old_text)


# COMMANDS

def command_cases(args):
    corners, _ = read_config(ROOT / CONFIG)
    print(" ".join(corner["name"] for corner in corners))
    return 0


def command_start(args):
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "start.json").write_text(json.dumps(snapshot(), indent=1))
    return 0


def command_write(args):
    corners, rows = read_config(ROOT / CONFIG)
    try:
        start = json.loads((args.folder / "start.json").read_text())
        start["commit"], start["changed"], start["files"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CrossingsError(f"the record of the run's start is missing or garbled: {error}") from None
    cases = {corner["name"]: read_case(args.folder, corner["name"], rows) for corner in corners}
    old_text = args.document.read_text() if args.document.is_file() else None
    args.document.write_text(document(corners, rows, cases, start, snapshot(), args.command, old_text))

    if failed(cases, rows):
        print(f"crossings: a binding row was missed or not measured, or a case did not run; see {args.document}")
        return 1
    print(f"crossings: every binding row met at every case; see {args.document}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records the block benches at the crossings.")
    commands = parser.add_subparsers(dest="name", required=True)
    commands.add_parser("cases", help="print the case names").set_defaults(run=command_cases)
    start = commands.add_parser("start", help="record the commit and the files before the run")
    start.add_argument("folder", type=Path)
    start.set_defaults(run=command_start)
    write = commands.add_parser("write", help="write the document from the cases' tables")
    write.add_argument("folder", type=Path)
    write.add_argument("document", type=Path)
    write.add_argument("--command", default="make crossings")
    write.set_defaults(run=command_write)
    args = parser.parse_args(argv)

    try:
        return args.run(args)
    except (CrossingsError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
