#!/usr/bin/env python3
"""Draws the datasheet's curves from one signoff run and the HD3 record."""
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = ("-40", "85")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
STYLES = {"-40": "--", "85": "-"}


class PlotError(ValueError):
    pass


# READING

def numbers(path, columns):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise PlotError(f"{path} line {number} is not numbers") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise PlotError(f"{path} line {number} does not hold {columns} finite numbers")
        rows.append(values)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def response(folder):
    """The transistor response at the trimmed code that the model bench writes, as (MHz, dB)."""
    rows = numbers(folder / "data" / "response", 3)
    return [row[0] / 1e6 for row in rows], [20 * math.log10(math.hypot(row[1], row[2])) for row in rows]


def trimmed_code(folder):
    found = re.search(r"(?m)^transistor search: code (\d+)", (folder / "model.log").read_text())
    if not found:
        raise PlotError(f"{folder / 'model.log'} names no code")
    return int(found.group(1))


def cutoff_table(path):
    """fc against code from the first table of the trim bench's log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text().split("\n\n")[1] if "\n\n" in path.read_text() else ""
    rows = re.findall(r"(?m)^\s*(\d+)\s+([0-9.]+)\s+(above|below)\s*$", text)
    if len(rows) != 32:
        raise PlotError(f"{path} holds {len(rows)} codes in its first table, not 32")
    return [int(code) for code, _, _ in rows], [float(fc) for _, fc, _ in rows]


def hd3_record(path):
    """HD3 against amplitude from the record that `make model-hd3` writes: {corner: [(mVpp, transistors, model)]}."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for section in re.split(r"(?m)^## ", path.read_text())[1:]:
        corner = section.split("\n", 1)[0].strip()
        rows = []
        for amplitude, transistors, model in re.findall(
                r"(?m)^\| (\d+) mVpp \| (?:(-?[0-9.]+) dBc)? \| (-?[0-9.]+) dBc \|$", section):
            rows.append((float(amplitude), float(transistors) if transistors else None, float(model)))
        if corner in CORNERS and rows:
            found[corner] = rows
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{path} gives no HD3 table for {', '.join(missing)}")
    return found


def noise_density(path):
    rows = numbers(path, 2)
    return [row[0] / 1e6 for row in rows], [row[1] * 1e9 for row in rows]


# RUN

def spec_folder(run):
    """The folder of the run's benches: run itself, run/spec (a signoff run or `signoff sim --out run`), or
    run/filter/spec (a CI run's build/signoff)."""
    run = Path(run)
    for folder in (run, run / "spec", run / "filter" / "spec"):
        if (folder / "model").is_dir():
            return folder
    raise PlotError(f"{run} holds no model bench's runs, neither in itself, spec/ nor filter/spec/")


def curves(run, hd3_path):
    """Every curve that the plots draw, read before anything is drawn so that a missing file stops them all."""
    spec = spec_folder(run)
    found = {"response": {}, "fc_code": {}, "noise": {}, "hd3": hd3_record(hd3_path)}
    for corner in CORNERS:
        folder = spec / "model" / corner
        found["response"][corner] = (trimmed_code(folder), *response(folder))
        for temp in TEMPS:
            found["fc_code"][corner, temp] = cutoff_table(spec / "trim" / f"{corner}_temp_{temp}" / "trim.log")
            found["noise"][corner, temp] = noise_density(spec / "noise" / f"{corner}_temp_{temp}" / "noise_density")
    return found


# PLOTS

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.grid(True, which="both", linewidth=0.3)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path)
    plot.clf()


def draw(found, out):
    out.mkdir(parents=True, exist_ok=True)

    plot, axes = figure()
    for corner, (code, frequencies, gains) in found["response"].items():
        axes.semilogx(frequencies, gains, color=COLOURS[corner], label=f"{corner}, code {code}")
    axes.set_xlim(1, 2000)
    axes.set_ylim(-30, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.axvline(250, color="grey", linewidth=0.6)
    axes.legend(fontsize=8)
    save(plot, out / "response.png")

    plot, axes = figure()
    for (corner, temp), (codes, cutoffs) in found["fc_code"].items():
        axes.plot(codes, cutoffs, STYLES[temp], color=COLOURS[corner], label=f"{corner}, {temp} C")
    axes.axhspan(237.5, 262.5, color="grey", alpha=0.15)
    axes.set_xlabel("trim code")
    axes.set_ylabel("fc (MHz)")
    axes.legend(fontsize=7, ncol=2)
    save(plot, out / "fc_code.png")

    plot, axes = figure()
    for (corner, temp), (frequencies, density) in found["noise"].items():
        axes.semilogx(frequencies, density, STYLES[temp], color=COLOURS[corner], label=f"{corner}, {temp} C")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.legend(fontsize=7, ncol=2)
    save(plot, out / "noise.png")

    plot, axes = figure()
    for corner, rows in found["hd3"].items():
        axes.plot([row[0] for row in rows], [row[2] for row in rows], color=COLOURS[corner],
                  label=f"{corner}, model")
        measured = [row for row in rows if row[1] is not None]
        axes.plot([row[0] for row in measured], [row[1] for row in measured], "o", color=COLOURS[corner],
                  label=f"{corner}, transistors")
    axes.plot([200], [-32], "kv", label="limit at 200 mVpp")
    axes.set_xlabel("input amplitude (mVpp differential)")
    axes.set_ylabel("HD3 at 10 MHz (dBc)")
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    save(plot, out / "hd3.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run's folder (build/signoff/filter), the folder given to "
                                               "`signoff sim --out`, or a CI run's build/signoff")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--hd3", type=Path, default=Path("doc/records/model-hd3.md"))
    args = parser.parse_args(argv)
    try:
        found = curves(args.run, args.hd3)
        draw(found, args.out)
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: {', '.join(sorted(path.name for path in args.out.glob('*.png')))} in {args.out} "
          f"from {spec_folder(args.run)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
