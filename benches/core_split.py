#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

NODES = ("xp", "xn", "yp", "yn")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODEL = "cap_cmim"
TEST_HZ = 250e6
OP_VARIABLES = ("sdint", "cjd", "cjs", "cgdol", "cgsol")

# Bias of benches/core_cap.sp: the filter at tt and code 7
BIAS = {"vcm": 0.54, "vcpx": 0.64, "vcpy": 0.63}

NGSPICE_FAILURE = re.compile(
    r"^\s*(error|fatal)\b.*|.*(timestep too small|simulation\(s\) aborted|no such command|unable to open"
    r"|undefined parameter|unknown model type|no such vector|could not find).*",
    re.IGNORECASE | re.MULTILINE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SplitError(ValueError):
    pass


@dataclass
class Core:
    ports: list
    mos: list = field(default_factory=list)       # (name, d, g, s, b, model, width um)
    mims: list = field(default_factory=list)      # (name, plus, minus)
    wires: list = field(default_factory=list)     # (net, net, farads)


# NETLIST

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise SplitError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def read_core(text):
    """The flat lpf_core subcircuit: its MOS devices, MIMs and wiring capacitors."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    core = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "lpf_core":
            core = Core([word.lower() for word in words[2:] if "=" not in word])
            continue
        if core is None:
            continue
        if keyword.startswith(".ends"):
            break
        nets = [word.lower() for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if keyword.startswith("x") and nets and nets[-1] in MOS_MODELS:
            if len(nets) != 5 or "w" not in parameters:
                raise SplitError(f"cannot read the device line {line.strip()!r}")
            core.mos.append((keyword, *nets[:4], nets[4], number(parameters["w"]) * 1e6))
        elif keyword.startswith("x") and nets and nets[-1] == MIM_MODEL:
            if len(nets) != 3:
                raise SplitError(f"cannot read the capacitor line {line.strip()!r}")
            core.mims.append((keyword, nets[0], nets[1]))
        elif keyword.startswith("x"):
            raise SplitError(f"the core holds the subcircuit {nets[-1] if nets else '?'}, so it is not a flat "
                             "extracted netlist")
        elif keyword.startswith("c"):
            if len(nets) < 3:
                raise SplitError(f"cannot read the capacitor line {line.strip()!r}")
            core.wires.append((nets[0], nets[1], number(nets[2])))
    if core is None:
        raise SplitError("the netlist holds no subcircuit lpf_core")
    missing = [node for node in NODES if node not in core.ports]
    if missing:
        raise SplitError(f"lpf_core has no port {', '.join(missing)}")
    if not core.mos:
        raise SplitError("lpf_core holds no MOS device")
    return core


def touching(core):
    """Devices with a drain, source or gate on one of the nodes."""
    return [device for device in core.mos if set(device[1:4]) & set(NODES)]


# DECK

def deck(header, netlist, core, data):
    ports = " ".join("0" if port == "vss" else port for port in core.ports)
    lines = [
        "Capacitance split of the lpf_core nodes",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        f"vinp inp 0 {BIAS['vcm']}",
        f"vinn inn 0 {BIAS['vcm']}",
        f"vbiasx vcpx 0 {BIAS['vcpx']}",
        f"vbiasy vcpy 0 {BIAS['vcpy']}",
    ]
    lines += [f"v{node} {node} 0 dc {BIAS['vcm']} ac 0" for node in NODES]
    lines += [f"xdut {ports} lpf_core", ".control", "op", f"echo \"begin op\" > {data}"]
    for name, _, _, _, _, model, _ in touching(core):
        for variable in OP_VARIABLES:
            lines.append(f"echo \"{name} {variable} $&@n.xdut.{name}.n{model}[{variable}]\" >> {data}")
    for name, *_ in core.mims:
        lines.append(f"echo \"{name} capacitance $&@c.xdut.{name}.c1[capacitance]\" >> {data}")

    # Three points, because ngspice returns a single one for "ac lin 2"; the middle one is 250 MHz
    lines.append(f"foreach node {' '.join(NODES)}")
    lines += [f"  alter @v{node}[acmag] = 0" for node in NODES]
    lines += [
        "  alter v$node acmag = 1",
        f"  ac lin 3 {TEST_HZ * 0.6:g} {TEST_HZ * 1.4:g}",
        "  let cap = imag(-i(v$node)[1]) / (2 * pi * real(frequency[1]))",
        f"  echo \"$node total $&cap\" >> {data}",
        "  destroy",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_results(path):
    values = {}
    text = path.read_text(errors="replace") if path.is_file() else ""
    if not text.startswith("begin op"):
        raise SplitError(f"{path} was not written")
    for line in text.splitlines()[1:]:
        words = line.split()
        if len(words) != 3:
            raise SplitError(f"unparsed line in {path}: {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise SplitError(f"unparsed value in {path}: {line!r}") from None
        if not math.isfinite(value):
            raise SplitError(f"a value that is not finite in {path}: {line!r}")
        values[(words[0].lower(), words[1])] = value
    return values


# SPLIT

def device_terms(device, values):
    """Junction and overlap capacitance of each terminal, by pin. PSP reports them by its own drain and
    source, which it swaps when Vds is negative (sdint = -1)."""
    name = device[0]
    try:
        sdint, cjd, cjs, cgdol, cgsol = (values[(name, variable)] for variable in OP_VARIABLES)
    except KeyError as missing:
        raise SplitError(f"no {missing.args[0][1]} for {name}") from None
    if sdint < 0:
        cjd, cjs, cgdol, cgsol = cjs, cjd, cgsol, cgdol
    return {"junction": {"d": cjd, "s": cjs}, "overlap": {"d": cgdol, "s": cgsol}}


def split(core, values):
    figures = {}
    for node in NODES:
        try:
            total = values[(node, "total")]
        except KeyError:
            raise SplitError(f"no AC result for {node}") from None
        mim = 0.0
        for name, plus, minus in core.mims:
            if node in (plus, minus) and plus != minus:
                try:
                    mim += values[(name, "capacitance")]
                except KeyError:
                    raise SplitError(f"no capacitance for {name}") from None
        wiring = sum(farads for first, second, farads in core.wires if (first == node) != (second == node))

        junction = overlap = 0.0
        drain_um = gate_um = 0.0
        for device in touching(core):
            _, drain, gate, source, _, _, width = device
            terms = device_terms(device, values)
            for pin, net in (("d", drain), ("s", source)):
                if net == node:
                    junction += terms["junction"][pin]
                    drain_um += width
                # The overlap couples node and gate only when exactly one of them is the node
                if (net == node) != (gate == node):
                    overlap += terms["overlap"][pin]
            if gate == node:
                gate_um += width

        devices = total - mim - wiring
        figures.update({
            f"{node}_total_ff": total * 1e15,
            f"{node}_mim_ff": mim * 1e15,
            f"{node}_wiring_ff": wiring * 1e15,
            f"{node}_junction_ff": junction * 1e15,
            f"{node}_overlap_ff": overlap * 1e15,
            f"{node}_gates_ff": (devices - junction - overlap) * 1e15,
            f"{node}_drain_um": drain_um,
            f"{node}_gate_um": gate_um,
        })
    return figures


# RUN

def run(header, netlist, folder):
    core = read_core(netlist.read_text())
    data = folder / "split.txt"
    if data.exists():
        data.unlink()
    if re.search(r"\s", str(folder)):
        raise SplitError(f"the work folder {folder} holds white space")
    deck_path = folder / "core_split.sp"
    deck_path.write_text(deck(header, netlist, core, data))
    log = folder / "core_split.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = NGSPICE_FAILURE.search(log.read_text(errors="replace"))
    if found or done.returncode:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SplitError(f"ngspice failed: {reason}; see {log}")
    return split(core, read_results(data))


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIM, wiring, junction, overlap and gate capacitance of each "
                                                 "lpf_core node at 250 MHz")
    parser.parse_args(argv)
    try:
        try:
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        except KeyError as missing:
            raise SplitError(f"{missing.args[0]} is not set") from None
        folder.mkdir(parents=True, exist_ok=True)
        figures = run(header, netlist, folder)
    except (SplitError, OSError) as error:
        print(f"core_split: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
