#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class LimitsError(ValueError):
    pass


# GENERATOR LIMITS
# The kit's device generators take these from the PyCell technology parameters (sg13g2_tech.json of
# sg13g2_pycell_lib, entries nmos_minW to nmos_maxNG, and the same for pmos, nmosHV and pmosHV). xschem's
# "IHP SG13G2 mosfets dimension checks" (fet_drc in xschem-drc) apply the 10 um to w/ng, so the width
# limits hold for one finger. xschem allows a finger down to 0.13 um on lv devices, and we keep the
# generators' 0.15 um.

@dataclass(frozen=True)
class Limits:
    min_finger: float
    max_finger: float
    min_length: float
    max_length: float
    max_fingers: int


LIMITS = {
    "sg13_lv_nmos": Limits(0.15e-6, 10e-6, 0.13e-6, 10e-6, 100),
    "sg13_lv_pmos": Limits(0.15e-6, 10e-6, 0.13e-6, 10e-6, 100),
    "sg13_hv_nmos": Limits(0.30e-6, 10e-6, 0.45e-6, 10e-6, 100),
    "sg13_hv_pmos": Limits(0.30e-6, 10e-6, 0.40e-6, 10e-6, 100),
}

# Instance parameters of the kit's ngspice subcircuits (.subckt sg13_lv_nmos and the others in
# sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib, capacitors_mod.lib and resistors_mod.lib)
MOS_PARAMETERS = {"w", "l", "ng", "m", "mm_ok", "as", "ad", "pd", "ps", "trise", "z1", "z2", "wmin", "rfmode",
                  "pre_layout"}
KIT_DEVICES = {
    "cap_cmim": {"w", "l", "mm_ok", "sf", "ic"},
    "cparasitic": {"c", "w", "l", "ic", "tc1", "tc2"},
    "rppd": {"w", "l", "mm_ok", "b", "ps", "trise", "m", "sw_et", "postsim"},
    "rsil": {"w", "l", "mm_ok", "b", "ps", "trise", "m", "sw_et", "postsim"},
    "rhigh": {"w", "l", "mm_ok", "b", "ps", "trise", "m", "sw_et", "postsim"},
}

# Relative margin on a limit, for a value such as 10u that comes out of an expression a rounding error away
TOLERANCE = 1e-9


# VALUES

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
TOKEN = re.compile(r"\s*(?:(?P<number>" + NUMBER + r")(?P<suffix>[a-z_][a-z0-9_]*)?"
                   r"|(?P<name>[a-z_][a-z0-9_]*)"
                   r"|(?P<operator>\*\*|==|!=|<=|>=|&&|\|\||[-+*/^()?:,<>!]))")


def scaled(mantissa, suffix):
    # A unit after the scale factor (1uF) is refused, so a garbled value never reads as a number
    if suffix and suffix not in SUFFIXES:
        raise LimitsError(f"unknown scale suffix {suffix!r}")
    return float(mantissa) * SUFFIXES.get(suffix or "", 1.0)


def parse_number(text):
    match = re.fullmatch(r"\s*([-+]?" + NUMBER + r")([a-z_][a-z0-9_]*)?\s*", text.lower())
    if not match:
        raise LimitsError(f"cannot read the value {text!r}")
    try:
        return scaled(match.group(1), match.group(2))
    except LimitsError:
        raise LimitsError(f"cannot read the value {text!r}") from None


def tokenize(text):
    tokens = []
    position = 0
    text = text.lower().rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LimitsError(f"cannot read {text[position:].strip()!r}")
        if match.group("number") is not None:
            try:
                tokens.append(("number", scaled(match.group("number"), match.group("suffix"))))
            except LimitsError:
                raise LimitsError(f"cannot read the number {match.group(0).strip()!r}") from None
        elif match.group("name") is not None:
            tokens.append(("name", match.group("name")))
        else:
            tokens.append(("operator", match.group("operator")))
        position = match.end()
    return tokens


def checked_sqrt(value):
    if value < 0:
        raise LimitsError(f"square root of {value:g}")
    return math.sqrt(value)


def checked_ln(value):
    if value <= 0:
        raise LimitsError(f"logarithm of {value:g}")
    return math.log(value)


def checked_log10(value):
    if value <= 0:
        raise LimitsError(f"logarithm of {value:g}")
    return math.log10(value)


FUNCTIONS = {
    "floor": (math.floor, 1), "ceil": (math.ceil, 1), "abs": (abs, 1), "sqrt": (checked_sqrt, 1),
    "exp": (math.exp, 1), "ln": (checked_ln, 1), "log10": (checked_log10, 1), "pow": (math.pow, 2),
    "min": (min, None), "max": (max, None),
}


class Expression:
    """Recursive descent over the tokens, with C precedence and ** (or ^) above the unary signs."""

    def __init__(self, text, lookup):
        self.text = text
        self.tokens = tokenize(text)
        self.position = 0
        self.lookup = lookup

    def value(self):
        if not self.tokens:
            raise LimitsError("empty expression")
        try:
            result = self.ternary()
        except LimitsError:
            raise
        except (ArithmeticError, ValueError) as error:
            raise LimitsError(str(error)) from None
        if self.position != len(self.tokens):
            raise LimitsError(f"unexpected {self.tokens[self.position][1]!r}")
        return float(result)

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def accept(self, *operators):
        kind, text = self.peek()
        if kind == "operator" and text in operators:
            self.position += 1
            return text
        return None

    def expect(self, operator):
        if not self.accept(operator):
            found = self.peek()[1]
            raise LimitsError(f"expected {operator!r}, found {'the end' if found is None else repr(found)}")

    def ternary(self):
        condition = self.either()
        if self.accept("?"):
            chosen = self.ternary()
            self.expect(":")
            other = self.ternary()
            return chosen if condition != 0 else other
        return condition

    def either(self):
        value = self.both()
        while self.accept("||"):
            right = self.both()
            value = float(value != 0 or right != 0)
        return value

    def both(self):
        value = self.equality()
        while self.accept("&&"):
            right = self.equality()
            value = float(value != 0 and right != 0)
        return value

    def equality(self):
        value = self.comparison()
        while operator := self.accept("==", "!="):
            right = self.comparison()
            value = float((value == right) == (operator == "=="))
        return value

    def comparison(self):
        value = self.sum()
        while operator := self.accept("<", ">", "<=", ">="):
            right = self.sum()
            value = float({"<": value < right, ">": value > right, "<=": value <= right,
                           ">=": value >= right}[operator])
        return value

    def sum(self):
        value = self.product()
        while operator := self.accept("+", "-"):
            right = self.product()
            value = value + right if operator == "+" else value - right
        return value

    def product(self):
        value = self.unary()
        while operator := self.accept("*", "/"):
            right = self.unary()
            if operator == "/" and right == 0:
                raise LimitsError("division by zero")
            value = value * right if operator == "*" else value / right
        return value

    def unary(self):
        if operator := self.accept("-", "+", "!"):
            value = self.unary()
            return {"-": -value, "+": value, "!": float(value == 0)}[operator]
        return self.power()

    def power(self):
        base = self.primary()
        if self.accept("**", "^"):
            exponent = self.unary()
            if base == 0 and exponent < 0 or base < 0 and exponent != int(exponent):
                raise LimitsError(f"{base:g} to the power {exponent:g}")
            return base ** exponent
        return base

    def primary(self):
        kind, text = self.peek()
        if kind == "number":
            self.position += 1
            return text
        if kind == "name":
            self.position += 1
            if self.accept("("):
                return self.call(text)
            return self.lookup(text)
        if self.accept("("):
            value = self.ternary()
            self.expect(")")
            return value
        raise LimitsError(f"expected a value, found {'the end' if text is None else repr(text)}")

    def call(self, name):
        if name not in FUNCTIONS:
            raise LimitsError(f"unknown function {name}()")
        function, count = FUNCTIONS[name]
        arguments = [self.ternary()]
        while self.accept(","):
            arguments.append(self.ternary())
        self.expect(")")
        if count is not None and len(arguments) != count:
            raise LimitsError(f"{name}() takes {count} argument(s), given {len(arguments)}")
        return float(function(*arguments))


@dataclass
class Value:
    text: str
    location: str
    expression: bool


def value_word(text, location):
    """A parameter value as written on an instance or a .subckt line: a number, {expression} or 'expression'."""
    if len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
        return Value(text[1:-1], location, True)
    return Value(text, location, False)


# NETLIST

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict
    location: str


@dataclass
class Circuit:
    name: str
    ports: list
    location: str
    defaults: dict = field(default_factory=dict)     # header parameters
    locals: dict = field(default_factory=dict)       # .param lines inside the body
    instances: list = field(default_factory=list)
    conditions: list = field(default_factory=list)   # .if and .elseif conditions, as Value


@dataclass
class Netlist:
    main: Circuit
    subcircuits: dict = field(default_factory=dict)
    files: list = field(default_factory=list)


IGNORED_DIRECTIVES = {".model", ".option", ".options", ".temp", ".global", ".csparam", ".save", ".print",
                      ".plot", ".probe", ".ic", ".nodeset", ".tran", ".ac", ".dc", ".op", ".noise", ".meas",
                      ".measure", ".four", ".width", ".title"}
ELEMENT_LETTERS = set("abcdefghijklnopqrstuvwyz")   # every element but x and m, whose sizes are not checked
LOCATED = re.compile(r"\S+:\d+: ")
ASSIGNMENT = re.compile(r"(?:^|(?<=\s))([a-z_][a-z0-9_]*)\s*=(?!=)")


def depth_mask(text):
    """True for every character outside braces and quotes. Unbalanced braces or quotes are an error."""
    mask, depth, quoted = [], 0, False
    for char in text:
        if char == "'" and depth == 0:
            quoted = not quoted
            mask.append(False)
            continue
        if not quoted:
            if char == "{":
                depth += 1
            elif char == "}":
                depth -= 1
                if depth < 0:
                    raise LimitsError("unbalanced braces")
        mask.append(depth == 0 and not quoted and char not in "{}")
    if depth or quoted:
        raise LimitsError("unbalanced braces or quotes")
    return mask


def split_words(text):
    mask = depth_mask(text)
    words, current = [], ""
    for char, outside in zip(text, mask):
        if char.isspace() and outside:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)

    # name = value written with spaces
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return [word for word in joined if word != "params:"]


def split_assignments(text, location):
    """The name=value pairs of a .param line, whose values may be bare expressions with spaces."""
    mask = depth_mask(text)
    matches = [match for match in ASSIGNMENT.finditer(text) if mask[match.start(1)]]
    if not matches or text[:matches[0].start()].strip():
        raise LimitsError(f"{location}: cannot read the parameters {text.strip()!r}")
    pairs = []
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise LimitsError(f"{location}: no value for {match.group(1)}")
        if len(value) >= 2 and (value[0], value[-1]) in (("{", "}"), ("'", "'")):
            value = value[1:-1]
        pairs.append((match.group(1), Value(value, location, True)))
    return pairs


def split_parameters(words, location):
    """Positional words, then name=value words. A positional word after a parameter is an error."""
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            name, text = word.split("=", 1)
            if not re.fullmatch(r"[a-z_][a-z0-9_]*", name) or not text:
                raise LimitsError(f"{location}: cannot read the parameter {word!r}")
            if name in parameters:
                raise LimitsError(f"{location}: {name} given twice")
            parameters[name] = value_word(text, location)
        elif parameters:
            raise LimitsError(f"{location}: {word!r} follows the parameters")
        else:
            positional.append(word)
    return positional, parameters


def strip_comment(line):
    line = line.split(";", 1)[0]
    return re.split(r"(?:^|\s)(?:\$|//)(?:\s|$)", line, maxsplit=1)[0]


def logical_lines(path, title):
    """Comment-free lines with their continuations joined, and the line number where each starts."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if title and number == 1:
            continue
        if raw.lstrip().startswith("*"):
            continue
        text = strip_comment(raw).strip()
        if text.startswith("+"):
            if not lines:
                raise LimitsError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + text[1:]
        elif text.strip():
            lines.append([number, text.strip()])
    return lines


class Reader:
    def __init__(self):
        self.netlist = Netlist(Circuit("", [], "top level"))
        self.circuit = None
        self.branches = 0
        self.control = False
        self.open_files = []

    def read(self, path, title):
        path = Path(os.path.normpath(path))
        if not path.is_file():
            raise LimitsError(f"no file {path}")
        if path in self.open_files:
            raise LimitsError(f"{path} includes itself")
        self.open_files.append(path)
        self.netlist.files.append(path)
        for number, text in logical_lines(path, title):
            location = f"{path}:{number}"
            try:
                if self.statement(path, text, location) == "end":
                    break
            except LimitsError as error:
                message = str(error)
                raise LimitsError(message if LOCATED.match(message) else f"{location}: {message}") from None
        self.open_files.pop()

    def finish(self):
        if self.control:
            raise LimitsError(".control with no .endc")
        if self.circuit:
            raise LimitsError(f"{self.circuit.location}: .subckt {self.circuit.name} with no .ends")
        if self.branches:
            raise LimitsError(".if with no .endif")
        return self.netlist

    def statement(self, path, text, location):
        keyword = text.split()[0].lower()
        if self.control:
            if keyword == ".endc":
                self.control = False
            return None
        if keyword == ".control":
            self.control = True
            return None
        if keyword in (".include", ".inc"):
            name = text.split(None, 1)[1].strip() if len(text.split()) > 1 else ""
            name = name.strip("\"'")
            if not name:
                raise LimitsError(".include with no file")
            self.read(path.parent / name, title=False)
            return None
        if keyword == ".end":
            return "end"

        text = text.lower()
        body = self.circuit or self.netlist.main
        if keyword == ".subckt":
            self.open_subcircuit(text, location)
        elif keyword == ".ends":
            if not self.circuit:
                raise LimitsError(".ends with no .subckt")
            if self.branches:
                raise LimitsError(f".ends inside .if in {self.circuit.name}")
            self.circuit = None
        elif keyword == ".param":
            # Walking every branch of a .if cannot give a parameter two values at once
            if self.branches:
                raise LimitsError(".param inside .if is not supported")
            for name, value in split_assignments(text[len(".param"):], location):
                if name in body.defaults:
                    raise LimitsError(f"{name} is already a parameter of {body.name}")
                body.locals[name] = value
        elif keyword in (".if", ".elseif"):
            if keyword == ".if":
                self.branches += 1
            elif not self.branches:
                raise LimitsError(".elseif with no .if")
            body.conditions.append(Value(text[len(keyword):].strip(), location, True))
        elif keyword in (".else", ".endif"):
            if not self.branches:
                raise LimitsError(f"{keyword} with no .if")
            if keyword == ".endif":
                self.branches -= 1
        elif keyword in IGNORED_DIRECTIVES:
            pass
        elif keyword.startswith("."):
            raise LimitsError(f"unknown directive {keyword}")
        elif keyword[0] in "xm":
            words = split_words(text)
            nodes, parameters = split_parameters(words[1:], location)
            if not nodes:
                raise LimitsError(f"{words[0]} names no subcircuit or model")
            body.instances.append(Instance(words[0], nodes[:-1], nodes[-1], parameters, location))
        elif keyword[0] not in ELEMENT_LETTERS:
            raise LimitsError(f"cannot read the line {text!r}")
        return None

    def open_subcircuit(self, text, location):
        if self.circuit:
            raise LimitsError(f".subckt inside {self.circuit.name} is not supported")
        words = split_words(text)
        if len(words) < 2 or "=" in words[1]:
            raise LimitsError(".subckt with no name")
        ports, defaults = split_parameters(words[2:], location)
        name = words[1]
        if name in self.netlist.subcircuits:
            raise LimitsError(f"subcircuit {name} defined twice, first at {self.netlist.subcircuits[name].location}")
        self.circuit = Circuit(name, ports, location, defaults)
        self.netlist.subcircuits[name] = self.circuit


def read_deck(path):
    """A deck whose first line is its title."""
    reader = Reader()
    reader.read(path, title=True)
    return reader.finish()


def read_library(paths):
    """Netlist files without a title line, such as spice/*.spice."""
    reader = Reader()
    for path in paths:
        reader.read(path, title=False)
    return reader.finish()


# HIERARCHY

class Scope:
    def __init__(self, parent, definitions, label):
        self.parent = parent
        self.definitions = definitions   # name -> Value, or a float already evaluated in the parent
        self.label = label
        self.values = {}
        self.active = []

    def lookup(self, name):
        if name in self.values:
            return self.values[name]
        if name in self.definitions:
            if name in self.active:
                raise LimitsError(f"{name} depends on itself in {self.label}")
            self.active.append(name)
            definition = self.definitions[name]
            value = definition if isinstance(definition, float) else self.evaluate(definition)
            self.active.pop()
            self.values[name] = value
            return value
        if self.parent:
            return self.parent.lookup(name)
        raise LimitsError(f"unknown parameter {name}")

    def evaluate(self, value):
        try:
            if value.expression:
                result = Expression(value.text, self.lookup).value()
            else:
                result = parse_number(value.text)
        except (ValueError, ArithmeticError) as error:
            message = str(error)
            if message.startswith(value.location):
                raise
            raise LimitsError(f"{value.location}: {message} in {value.text!r} ({self.label})") from None
        if not math.isfinite(result):
            raise LimitsError(f"{value.location}: {value.text!r} is not finite ({self.label})")
        return result

    def evaluate_all(self):
        for name in self.definitions:
            self.lookup(name)


@dataclass
class Device:
    path: str
    model: str
    width: float
    length: float
    fingers: int
    location: str

    @property
    def finger_width(self):
        return self.width / self.fingers

    @property
    def problems(self):
        limits = LIMITS[self.model]
        found = []
        if self.finger_width > limits.max_finger * (1 + TOLERANCE):
            found.append(f"finger width {microns(self.finger_width)} um above {microns(limits.max_finger)} um")
        if self.finger_width < limits.min_finger * (1 - TOLERANCE):
            found.append(f"finger width {microns(self.finger_width)} um below {microns(limits.min_finger)} um")
        if self.length > limits.max_length * (1 + TOLERANCE):
            found.append(f"L {microns(self.length)} um above {microns(limits.max_length)} um")
        if self.length < limits.min_length * (1 - TOLERANCE):
            found.append(f"L {microns(self.length)} um below {microns(limits.min_length)} um")
        if self.fingers > limits.max_fingers:
            found.append(f"ng {self.fingers} above {limits.max_fingers}")
        return found


def microns(value):
    return f"{value * 1e6:.6g}"


def walk(netlist, top=None):
    """Every MOS device below the deck's top level, or below the subcircuit top at its defaults."""
    main = netlist.main
    scope = Scope(None, dict(main.locals), "top level")
    scope.evaluate_all()
    devices = []
    if top is None:
        descend(netlist, main, scope, "", [], devices)
    else:
        circuit = netlist.subcircuits.get(top.lower())
        if circuit is None:
            raise LimitsError(f"no subcircuit {top}")
        descend(netlist, circuit, enter(circuit, {}, scope, circuit.location), "", [circuit.name], devices)
    return devices


def enter(circuit, overrides, top_scope, location):
    known = set(circuit.defaults) | set(circuit.locals)
    for name in overrides:
        if name not in known:
            raise LimitsError(f"{location}: unknown parameter {name} of {circuit.name}")
    definitions = {}
    for name, value in list(circuit.defaults.items()) + list(circuit.locals.items()):
        definitions[name] = overrides.get(name, value)
    scope = Scope(top_scope, definitions, circuit.name)
    scope.evaluate_all()
    return scope


def descend(netlist, circuit, scope, prefix, stack, devices):
    # Every branch of a .if is walked, because alterparam can select another one than the defaults
    for condition in circuit.conditions:
        scope.evaluate(condition)

    top_scope = scope if scope.parent is None else scope.parent
    for instance in circuit.instances:
        path = prefix + instance.name
        model = instance.model
        values = {name: scope.evaluate(value) for name, value in instance.parameters.items()}
        if model in LIMITS:
            devices.append(mos_device(instance, path, values))
        elif instance.name.startswith("m"):
            raise LimitsError(f"{instance.location}: {instance.name} is no device of the kit ({model})")
        elif model in netlist.subcircuits:
            child = netlist.subcircuits[model]
            if model in stack:
                raise LimitsError(f"{instance.location}: {model} instances itself")
            if len(instance.nodes) != len(child.ports):
                raise LimitsError(f"{instance.location}: {instance.name} has {len(instance.nodes)} nodes, "
                                  f"{model} has {len(child.ports)} ports")
            child_scope = enter(child, values, top_scope, instance.location)
            descend(netlist, child, child_scope, path + ".", stack + [model], devices)
        elif model in KIT_DEVICES:
            unknown = sorted(set(values) - KIT_DEVICES[model])
            if unknown:
                raise LimitsError(f"{instance.location}: unknown parameter {', '.join(unknown)} of {model}")
        else:
            raise LimitsError(f"{instance.location}: no subcircuit {model} for {path}")


def mos_device(instance, path, values):
    where = instance.location
    unknown = sorted(set(values) - MOS_PARAMETERS)
    if unknown:
        raise LimitsError(f"{where}: unknown parameter {', '.join(unknown)} of {instance.model}")
    if len(instance.nodes) != 4:
        raise LimitsError(f"{where}: {instance.name} has {len(instance.nodes)} nodes, a MOS has 4")
    for name in ("w", "l"):
        if name not in values:
            raise LimitsError(f"{where}: {instance.name} gives no {name}")
    fingers = values.get("ng", 1.0)
    if fingers < 1 or abs(fingers - round(fingers)) > 1e-6:
        raise LimitsError(f"{where}: ng of {instance.name} is {fingers:g}, not a whole number from 1")
    if values["w"] <= 0 or values["l"] <= 0:
        raise LimitsError(f"{where}: {instance.name} has w {values['w']:g} and l {values['l']:g}")
    return Device(path, instance.model, values["w"], values["l"], int(round(fingers)), where)


# REPORT

def table(devices):
    rows = [("path", "model", "w/finger um", "l um", "ng", "limits")]
    for device in devices:
        rows.append((device.path, device.model, microns(device.finger_width), microns(device.length),
                     str(device.fingers), "; ".join(device.problems) or "ok"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]) - 1)]
    lines = []
    for row in rows:
        cells = [cell.ljust(width) if column < 2 else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells + [row[-1]]))
    return "\n".join(lines)


def violations(devices):
    return [f"{device.path} ({device.model}): {'; '.join(device.problems)}" for device in devices if device.problems]


def main(argv=None):
    parser = argparse.ArgumentParser(description="MOS sizes of a deck or subcircuit against the kit's "
                                                 "device generator limits")
    parser.add_argument("files", nargs="+", type=Path,
                        help="decks, each walked from its top level, or with --subckt netlist files")
    parser.add_argument("--subckt", help="walk this subcircuit at its defaults, from files without a title line")
    parser.add_argument("--table", action="store_true", help="print every MOS device with its sizes")
    arguments = parser.parse_args(argv)

    if arguments.subckt:
        tops = [(arguments.subckt, lambda: walk(read_library(arguments.files), arguments.subckt))]
    else:
        tops = [(str(path), lambda path=path: walk(read_deck(path))) for path in arguments.files]

    found = 0
    for label, run in tops:
        try:
            devices = run()
        except LimitsError as error:
            print(f"{label}: error: {error}", file=sys.stderr)
            return 2
        if not devices:
            print(f"{label}: error: no MOS device found", file=sys.stderr)
            return 2
        if arguments.table:
            print(f"{label}\n{table(devices)}\n")
        lines = violations(devices)
        for line in lines:
            print(f"{label}: {line}")
        print(f"{label}: {len(devices)} MOS devices, {len(lines)} beyond the generator limits")
        found += len(lines)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
