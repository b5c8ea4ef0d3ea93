"""Pelgrom mismatch sum over every MOS device in a slice's race (make pelgrom)."""
import argparse
import ast
import csv
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from flashadc import spice, taps
from flashadc.array import PHASES, phase_clocks
from flashadc.bench import CLOCK_EDGE, COMMON_MODE, INPUT_RESISTANCE, OPTIONS, STEP, spice_continued, trim_nodes
from flashadc.measure import LSB, THRESHOLDS
from flashadc.timestep import CLOCK_DELAY

SLICES = (1, 8, 15)
TRIM_CODE = 16
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
SLICE_CELL = "slice"
TAP_CELL = "threshold_caps"
COMPARATORS = {"rise": "xcomp_rise", "fall": "xcomp_fall"}
MUTEX_INPUTS = ("req_p", "req_n")
GATE_STEP = 2e-3  # V, series source at the gate
WIDTH_STEP = 0.01  # relative
INPUT_STEP = 2e-3  # V differential, each way
DEVICE_BUDGET_LSB = 0.07
TOTAL_BUDGET_LSB = 0.2
PARALLEL_RUNS = 2
COPIES_PER_DECK = 10
DECISION = 2  # the first comes out of the operating point, which the later ones never see
DECISION_WINDOW = 1.0e-9  # s, after the clk_f source edge of that decision
GATE_NODE = "pelgrom_gate"
CLONE = "pelgrom"

MODEL_LIBRARY = "cornerMOSlv.lib"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*(?![\w.])")
FUNCTIONS = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs, "exp": math.exp, "log": math.log,
             "pow": math.pow}


# NUMBERS AND EXPRESSIONS
def spice_value(text):
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def evaluate(text, scope=None):
    """A parameter value: a SPICE number, or an expression in braces or quotes over known parameters."""
    scope = scope or {}
    body = text.strip()
    if body[:1] in "{'" and body[-1:] in "}'":
        body = body[1:-1]
    try:
        return spice_value(body)
    except ValueError:
        pass
    python = SPICE_NUMBER.sub(lambda match: repr(spice_value(match.group(0))), body.lower()).replace("^", "**")
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError as error:
        raise ValueError(f"cannot read the expression {text!r}") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise ValueError(f"{text!r} uses {node.id}, which is not defined")
            return scope[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp):
            operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                         ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
            if type(node.op) in operators:
                return operators[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return float(FUNCTIONS[node.func.id](*[value(argument) for argument in node.args]))
        raise ValueError(f"cannot read the expression {text!r}")

    return value(tree)


# NETLIST TEXT
def logical_lines(text):
    """Lines with comments removed and continuations joined, in lower case as ngspice reads them."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s\$|^\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a line to continue: {raw.strip()!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def tokens(line):
    """Whitespace-separated words, keeping braces and quotes whole and name=value pairs together."""
    words, current, depth, quoted = [], "", 0, False
    for character in line:
        if character == "'":
            quoted = not quoted
        elif not quoted and character == "{":
            depth += 1
        elif not quoted and character == "}":
            depth -= 1
        if character.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth or quoted:
        raise ValueError(f"unbalanced braces or quotes in {line!r}")
    if current:
        words.append(current)
    merged = []
    for word in words:
        if merged and (word.startswith("=") or merged[-1].endswith("=")):
            merged[-1] += word
        else:
            merged.append(word)
    return merged


def split_parameters(words):
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            name, _, value = word.partition("=")
            if not name or not value:
                raise ValueError(f"parameter {word!r} has no name or no value")
            parameters[name] = value
        elif parameters:
            raise ValueError(f"{word!r} follows the parameters")
        else:
            positional.append(word)
    return positional, parameters


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict

    @classmethod
    def read(cls, line):
        positional, parameters = split_parameters(tokens(line))
        if len(positional) < 2:
            raise ValueError(f"instance line {line!r} has no subcircuit name")
        return cls(positional[0], positional[1:-1], positional[-1], parameters)

    @property
    def text(self):
        parameters = [f"{key}={value}" for key, value in self.parameters.items()]
        return " ".join([self.name, *self.nodes, self.model, *parameters])


@dataclass
class Cell:
    name: str
    ports: list
    parameters: dict  # defaults, in order
    lines: list


def read_cells(text, where="cell text"):
    """Every subcircuit of a netlist text, by name."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{where}: subcircuit {current.name} holds another definition")
            positional, parameters = split_parameters(words[1:])
            if not positional:
                raise ValueError(f"{where}: .subckt without a name")
            current = Cell(positional[0], positional[1:], parameters, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends outside a subcircuit")
            if current.name in cells:
                raise ValueError(f"{where}: subcircuit {current.name} is defined twice")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise ValueError(f"{where}: subcircuit {current.name} has no .ends")
    return cells


def cell_text(folder=None):
    """The project's cell files, each replaced by a file of the same name in folder, plus the folder's other cells."""
    root = spice.ROOT / "cells"
    texts = []
    for name in spice.CELLS:
        own = Path(folder) / f"{name}.spice" if folder else None
        path = own if own and own.is_file() else root / f"{name}.spice"
        if path.is_file():
            texts.append((path, path.read_text()))
    if folder:
        folder = Path(folder)
        if not folder.is_dir():
            raise ValueError(f"cell folder {folder} does not exist")
        # the generated top level is left out because it instantiates every slice
        known = set(spice.CELLS) | {"adc"}
        texts += [(path, path.read_text()) for path in sorted(folder.glob("*.spice")) if path.stem not in known]
    if not texts:
        raise ValueError("no cell files found")
    return "".join(text if text.endswith("\n") else text + "\n" for _, text in texts), [path for path, _ in texts]


# KIT MISMATCH TERMS
@dataclass(frozen=True)
class Terms:
    device: str
    threshold: float  # V, before the area scaling
    current: float  # relative, before the area scaling
    area_scale: float  # sigma = term / sqrt(m * w * l * area_scale), w and l in m
    width: float  # m, absolute
    length: float  # m, absolute
    defaults: dict  # w, l, m of the kit's subcircuit line
    sources: dict  # term -> (parameter, file)

    def area(self, width, length, multiplier):
        return multiplier * width * length * self.area_scale

    def sigma_vt(self, width, length, multiplier=1.0):
        return self.threshold / math.sqrt(self.area(width, length, multiplier))

    def sigma_current(self, width, length, multiplier=1.0):
        return self.current / math.sqrt(self.area(width, length, multiplier))

    def sigma_beta(self, width, length, multiplier=1.0):
        # beta follows W/L, so the absolute width and length errors enter as relative ones; the
        # threshold roll-off that a length error also causes is left out
        return math.sqrt(self.sigma_current(width, length, multiplier) ** 2
                         + (self.width / width) ** 2 + (self.length / length) ** 2)

    @property
    def threshold_mv_um(self):
        return self.threshold / math.sqrt(self.area_scale) * 1e9

    @property
    def current_percent_um(self):
        return self.current / math.sqrt(self.area_scale) * 1e8


def library_section(text, section, where):
    lines, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
        elif words[0] == ".endl" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"{where}: no complete section {section}")


def read_parameters(lines, where, found):
    for line in lines:
        if line.startswith(".param"):
            _, parameters = split_parameters(tokens(line)[1:])
            for name, value in parameters.items():
                found[name] = (value, where)


def agauss_spread(text, mm_ok):
    """Deviation parameter and the sigma divisor of agauss(nominal, deviation, sigma)."""
    match = re.fullmatch(r"agauss\((.*)\)", text.replace(" ", ""))
    if not match:
        raise ValueError(f"{text!r} is not an agauss expression")
    arguments = re.fullmatch(r"([^,]+),(.+),(\(mm_ok!=1\?0:1\)|[\d.e+-]+)", match.group(1))
    if not arguments:
        raise ValueError(f"cannot read the agauss arguments of {text!r}")
    nominal, deviation, divisor = arguments.groups()
    divisor = (0.0 if mm_ok != 1 else 1.0) if divisor.startswith("(") else float(divisor)
    if divisor <= 0:
        raise ValueError(f"{text!r} has no spread with mm_ok={mm_ok:g}")
    return nominal, deviation, divisor


def area_term(text, parameters, mm_ok, nominal, where):
    """Term and area scale of agauss(nominal, PARAMETER/sqrt(m*l*w*SCALE), sigma)."""
    found_nominal, deviation, divisor = agauss_spread(text, mm_ok)
    match = re.fullmatch(r"(\w+)/sqrt\(([\w.*+-]+)\)", deviation)
    if found_nominal != nominal or not match:
        raise ValueError(f"{where}: {text!r} does not scale as 1/sqrt(area) around {nominal}")
    name, product = match.groups()
    factors = product.split("*")
    names = sorted(factor for factor in factors if re.fullmatch(r"[a-z_]\w*", factor))
    numbers = [factor for factor in factors if not re.fullmatch(r"[a-z_]\w*", factor)]
    if names != ["l", "m", "w"] or len(numbers) > 1:
        raise ValueError(f"{where}: the area in {text!r} is not m*w*l times a number")
    scale = float(numbers[0]) if numbers else 1.0
    return name, parameter_value(parameters, name, where) / divisor, scale


def absolute_term(text, parameters, mm_ok, nominal, where):
    found_nominal, deviation, divisor = agauss_spread(text, mm_ok)
    if found_nominal != nominal or not re.fullmatch(r"\w+", deviation):
        raise ValueError(f"{where}: {text!r} is not agauss({nominal}, parameter, sigma)")
    return deviation, parameter_value(parameters, deviation, where) / divisor


def parameter_value(parameters, name, where):
    if name not in parameters:
        raise ValueError(f"{where}: parameter {name} is not defined")
    return spice_value(parameters[name][0])


def device_expressions(cell, where):
    """The agauss expressions of the kit subcircuit's model line, the same in every branch."""
    expressions = {}
    for line in cell.lines:
        if not line.startswith("n"):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*'([^']*)'", line):
            if key in ("w", "l", "delvto", "factuo"):
                expressions.setdefault(key, set()).add(value.replace(" ", ""))
    for key in ("w", "l", "delvto", "factuo"):
        if len(expressions.get(key, ())) != 1:
            raise ValueError(f"{where}: {cell.name} has {len(expressions.get(key, ()))} forms of {key}, one is needed")
    return {key: values.pop() for key, values in expressions.items()}


def read_terms(models, process="tt"):
    """lv MOS mismatch terms of the kit, from the mos_<process>_mismatch section and the files it includes."""
    models = Path(models)
    library = models / MODEL_LIBRARY
    if not library.is_file():
        raise ValueError(f"model library {library} is missing")
    section = f"mos_{process}_mismatch"
    lines = library_section(library.read_text(), section, library.name)
    parameters, cells = {}, {}
    read_parameters(lines, f"{library.name} {section}", parameters)
    for line in lines:
        if not line.startswith(".include"):
            continue
        path = models / line.split(maxsplit=1)[1].strip("'\" ")
        if not path.is_file():
            raise ValueError(f"{library.name} {section} includes {path.name}, which is missing")
        text = path.read_text()
        read_parameters([line for line in logical_lines(text) if line.startswith(".param")], path.name, parameters)
        for name, cell in read_cells(text, path.name).items():
            cells[name] = (cell, path.name)

    terms = {}
    for device in DEVICES:
        if device not in cells:
            raise ValueError(f"{section} defines no subcircuit {device}")
        cell, where = cells[device]
        defaults = {key: spice_value(cell.parameters[key]) for key in ("w", "l", "m", "mm_ok")
                    if key in cell.parameters}
        mm_ok = defaults.get("mm_ok", 1.0)
        expressions = device_expressions(cell, where)
        threshold_name, threshold, scale = area_term(expressions["delvto"], parameters, mm_ok, "0", where)
        current_name, current, current_scale = area_term(expressions["factuo"], parameters, mm_ok, "1", where)
        if current_scale != scale:
            raise ValueError(f"{where}: {device} scales delvto and factuo with different areas")
        width_name, width = absolute_term(expressions["w"], parameters, mm_ok, "w", where)
        length_name, length = absolute_term(expressions["l"], parameters, mm_ok, "l", where)
        sources = {"threshold": (threshold_name, parameters[threshold_name][1]),
                   "current": (current_name, parameters[current_name][1]),
                   "width": (width_name, parameters[width_name][1]),
                   "length": (length_name, parameters[length_name][1]),
                   "scaling": (f"delvto, factuo / sqrt(m*l*w*{scale:g})", where)}
        terms[device] = Terms(device, threshold, current, scale, width, length, defaults, sources)
    return terms


# DEVICES IN THE SLICE
@dataclass(frozen=True)
class Device:
    path: tuple  # instance names from the slice down
    kind: str
    width: float  # m
    length: float  # m
    multiplier: float
    gate: str

    @property
    def name(self):
        return ".".join(self.path)


def cell_scope(cell, overrides, outer):
    scope = dict(outer)
    for name, value in cell.parameters.items():
        scope[name] = evaluate(value, scope)
    scope.update(overrides)
    for line in cell.lines:
        if line.startswith(".param"):
            _, parameters = split_parameters(tokens(line)[1:])
            for name, value in parameters.items():
                scope[name] = evaluate(value, scope)
    return scope


def devices(cells, root=SLICE_CELL, defaults=None):
    """Every sg13_lv MOS instance below root, with W, L and multiplier (m)."""
    defaults = defaults or {}
    if root not in cells:
        raise ValueError(f"no subcircuit {root} in the cells")
    found = []

    def walk(cell, scope, path):
        if len(path) > 20:
            raise ValueError(f"{'.'.join(path)}: the hierarchy does not end")
        for line in cell.lines:
            letter = line[0]
            if letter == "m":
                raise ValueError(f"{cell.name}: {line.split()[0]} is a bare MOSFET, whose mismatch is not read")
            if letter != "x":
                continue
            instance = Instance.read(line)
            where = ".".join(path + (instance.name,))
            if instance.model in DEVICES or instance.model in cells:
                values = {key: evaluate(value, scope) for key, value in instance.parameters.items()}
            if instance.model in DEVICES:
                if len(instance.nodes) != 4:
                    raise ValueError(f"{where}: {instance.model} needs four nodes (d g s b)")
                size = {}
                for key in ("w", "l", "m"):
                    size[key] = values.get(key, defaults.get(instance.model, {}).get(key))
                    if size[key] is None:
                        raise ValueError(f"{where}: no {key} and no kit default")
                    if not size[key] > 0:
                        raise ValueError(f"{where}: {key}={size[key]} is not positive")
                found.append(Device(path + (instance.name,), instance.model, size["w"], size["l"], size["m"],
                                    instance.nodes[1]))
            elif instance.model in cells:
                if "m" in values:
                    raise ValueError(f"{where}: a multiplier on a subcircuit instance is not supported")
                child = cells[instance.model]
                if len(instance.nodes) != len(child.ports):
                    raise ValueError(f"{where}: {len(instance.nodes)} nodes for the {len(child.ports)} ports "
                                     f"of {child.name}")
                walk(child, cell_scope(child, values, {}), path + (instance.name,))
            elif re.fullmatch(r"sg13_\w*mos\w*", instance.model):
                raise ValueError(f"{where}: {instance.model} is not an lv MOS device, and its mismatch is not read")

    walk(cells[root], cell_scope(cells[root], {}, {}), ())
    return found


# RACE SCREEN
TWO_TERMINALS = "crld"


@dataclass(frozen=True)
class Element:
    path: tuple
    nodes: tuple  # flattened names
    gate: str | None  # MOS only

    @property
    def channel(self):
        return self.nodes if self.gate is None else self.nodes[:1] + self.nodes[2:]


def flatten(cells, root=SLICE_CELL, ports=None):
    """Every leaf element below root with its nodes named from the root down; the root's ports keep their names."""
    ports = ports or {port: port for port in cells[root].ports}
    elements = []

    def node(name, mapping, path):
        if name in mapping:
            return mapping[name]
        return name if name == "0" else ".".join(path + (name,))

    def walk(cell, mapping, path):
        for line in cell.lines:
            letter = line[0]
            if letter == ".":
                continue
            words = tokens(line)
            if letter in TWO_TERMINALS:
                elements.append(Element(path + (words[0],), tuple(node(name, mapping, path) for name in words[1:3]),
                                        None))
                continue
            if letter != "x":
                raise ValueError(f"{cell.name}: {words[0]} is an element the race screen cannot place")
            instance = Instance.read(line)
            nodes = tuple(node(name, mapping, path) for name in instance.nodes)
            if instance.model in cells:
                child = cells[instance.model]
                walk(child, dict(zip(child.ports, nodes)), path + (instance.name,))
            else:
                gate = nodes[1] if instance.model in DEVICES else None
                elements.append(Element(path + (instance.name,), nodes, gate))

    walk(cells[root], ports, ())
    return elements


def race_nodes(elements, start, fixed):
    """Nodes whose charge can move the mutex inputs: reached through channels, capacitors and resistors.

    A gate only loads its node, so a device reached at its gate is in the race but its other
    terminals are not followed.
    """
    reached = set(start) - set(fixed)
    grown = True
    while grown:
        grown = False
        for element in elements:
            if any(name in reached for name in element.channel):
                new = set(element.nodes) - set(fixed) - reached
                if new:
                    reached |= new
                    grown = True
    return reached


def races(cells):
    """Device paths with a terminal on a node of each mutex input's race, by (edge, mutex input)."""
    fixed = {"0"} | {port for port in cells[SLICE_CELL].ports if port_node(port, 0, TRIM_CODE) in ("vdd", "0")}
    elements = flatten(cells)
    found = {}
    for edge, comparator in COMPARATORS.items():
        for node in MUTEX_INPUTS:
            reached = race_nodes(elements, [f"{comparator}.{node}"], fixed)
            found[edge, node] = {element.path for element in elements
                                 if element.gate is not None and any(name in reached for name in element.nodes)}
    return found


def slots(device, reached):
    return frozenset(key for key, paths in reached.items() if device.path in paths)


def groups(device_list, reached, single=False):
    """Devices perturbed together in one copy, never two on the same mutex input.

    A device that reaches one mutex input per comparator shares its copy with devices that
    reach only the others, and its shift is read at its own input alone. This holds while the
    two sides interact only through the mutex, whose kickback is second order. A device that
    reaches both inputs of a comparator (the clock loads) has a copy of its own. At ss_cold on
    slice 15 the grouped totals came within 0.02 LSB of a run with one device a copy.
    """
    if single:
        return [[device] for device in device_list]
    order = sorted((device for device in device_list if slots(device, reached)),
                   key=lambda device: -len(slots(device, reached)))
    found = []
    for device in order:
        own = slots(device, reached)
        both = any(all((edge, node) in own for node in MUTEX_INPUTS) for edge in COMPARATORS)
        if both:
            found.append(([device], None))
            continue
        for members, taken in found:
            if taken is not None and not taken & own:
                members.append(device)
                taken |= own
                break
        else:
            found.append(([device], set(own)))
    return [members for members, _ in found]


# PERTURBED COPIES
@dataclass(frozen=True)
class Change:
    kind: str  # reference, input, gate or width
    devices: tuple = ()
    step: float = 0.0


def label(kind, device=None, step=0.0):
    if kind == "input":
        return f"input{step * 1e3:+g}mv"
    return kind if device is None else f"{device.name}.{kind}"


def perturbed_cells(cells, change, tag, root=SLICE_CELL):
    """Clones of the cells on the paths to the changed devices, so only those instances change."""
    clones, count = [], {"cells": 0}

    def clone(cell, paths):
        count["cells"] += 1
        name = f"{cell.name}_{tag}_{count['cells']}"
        lines = list(cell.lines)
        below = {}
        for device, path in paths:
            below.setdefault(path[0], []).append((device, path[1:]))
        for instance_name, rest in below.items():
            index = next((number for number, line in enumerate(lines) if line.split()[0] == instance_name), None)
            if index is None:
                raise ValueError(f"{cell.name} has no instance {instance_name}")
            instance = Instance.read(lines[index])
            leaves = [device for device, path in rest if not path]
            if leaves and len(rest) > 1:
                raise ValueError(f"{cell.name}.{instance_name} is changed twice")
            if not leaves:
                instance.model = clone(cells[instance.model], rest)
            elif change.kind == "gate":
                node = f"{GATE_NODE}_{instance_name}"
                if any(node in tokens(line) for line in cell.lines):
                    raise ValueError(f"{cell.name} already has a node {node}")
                gate = instance.nodes[1]
                instance.nodes[1] = node
                lines.append(f"v{node} {node} {gate} dc {change.step:.6g}")
            elif change.kind == "width":
                instance.parameters["w"] = f"{leaves[0].width * (1 + change.step):.6e}"
            else:
                raise ValueError(f"unknown change {change.kind}")
            lines[index] = instance.text
        header = " ".join([".subckt", name, *cell.ports] + [f"{key}={value}" for key, value in cell.parameters.items()])
        clones.append("\n".join([header, *lines, ".ends"]))
        return name

    top = clone(cells[root], [(device, device.path) for device in change.devices])
    return top, "\n".join(clones) + "\n"


def port_node(port, copy, code):
    trim = re.fullmatch(r"trim_(rise|fall)_(\d+)", port)
    if trim:
        return trim_nodes(code)[int(trim.group(2))]
    if port in ("inp", "inn", "clk_r", "clk_f") or re.fullmatch(r"(tap|q)_\w+", port):
        return f"{port}_{copy}"
    if port == "vdd":
        return "vdd"
    if port == "vss":
        return "0"
    raise ValueError(f"port {port} has no testbench connection")


def deck(corner, cells, copies, level, tap_pair):
    """Copies of one slice, each on its own pair of phase sources and inputs.

    Each mutex input is timed from the rising edge of its comparator's phase source, at the decision
    taps.py reads.
    """
    period = 2.0 / corner.fclk
    stop = CLOCK_DELAY + (DECISION - 0.5) * period + DECISION_WINDOW
    half = corner.half
    slice_ports, tap_ports = cells[SLICE_CELL].ports, cells[TAP_CELL].ports
    lines, control = ["vdd vdd 0 {vdd}"], []
    for copy, (change, model) in enumerate(copies):
        differential = level + (change.step if change.kind == "input" else 0.0)
        lines += phase_clocks(corner, copy, CLOCK_DELAY - CLOCK_EDGE / 2)
        lines += [f"vp{copy} inp_source_{copy} 0 {COMMON_MODE + differential / 2:.7f}",
                  f"vn{copy} inn_source_{copy} 0 {COMMON_MODE - differential / 2:.7f}",
                  f"rp{copy} inp_source_{copy} inp_{copy} {INPUT_RESISTANCE}",
                  f"rn{copy} inn_source_{copy} inn_{copy} {INPUT_RESISTANCE}",
                  spice_continued(f"xs{copy}", [port_node(port, copy, TRIM_CODE) for port in slice_ports], model),
                  spice_continued(f"xt{copy}", [port_node(port, copy, TRIM_CODE) for port in tap_ports],
                                  f"{TAP_CELL} rise={tap_pair[0]:.2f} fall={tap_pair[1]:.2f}")]
        for edge, comparator in COMPARATORS.items():
            for node in MUTEX_INPUTS:
                name = f"c{copy}_{edge}_{node}"
                control += [f"meas tran {name} trig v(clk_source_{PHASES[edge]}_{copy}) val={half} rise={DECISION} "
                            f"targ v(xs{copy}.{comparator}.{node}) val={half} rise={DECISION}", f"print {name}"]
    # The bench's step and reltol are kept. At ss_cold they gave totals within 0.01 LSB of 5 ps
    # and 1e-4 for slices 1, 8 and 15, and no device moved by more than 0.03 LSB.
    lines += [OPTIONS, f".tran {STEP} {stop:.4e}", ".control", "run"] + control + [".endc"]
    return "\n".join(lines)


def check_cells(cells):
    for name in (SLICE_CELL, TAP_CELL):
        if name not in cells:
            raise ValueError(f"no subcircuit {name} in the cells")
    slice_instances = {Instance.read(line).name: Instance.read(line) for line in cells[SLICE_CELL].lines
                       if line.startswith("x")}
    for comparator in COMPARATORS.values():
        if comparator not in slice_instances:
            raise ValueError(f"{SLICE_CELL} has no comparator instance {comparator}")
        model = slice_instances[comparator].model
        nodes = {word for line in cells[model].lines for word in tokens(line)[1:]} | set(cells[model].ports)
        for node in MUTEX_INPUTS:
            if node not in nodes:
                raise ValueError(f"{model} has no node {node}")


def run_deck(setup, cells, text, name, changes, level, tap_pair):
    """Delay (s) from the clock edge to each mutex input, by copy, edge and mutex input."""
    clones, copies = [], []
    for copy, change in enumerate(changes):
        if change.devices:
            model, clone_text = perturbed_cells(cells, change, f"{CLONE}{copy}")
            clones.append(clone_text)
        else:
            model = SLICE_CELL
        copies.append((change, model))
    netlist = setup.folder / f"{name}_cells.spice"
    netlist.write_text(text + "".join(clones))
    keys = {(copy, edge, node): f"c{copy}_{edge}_{node}" for copy in range(len(changes))
            for edge in COMPARATORS for node in MUTEX_INPUTS}
    found = spice.run(replace(setup, netlist=netlist), name, deck(setup.corner, cells, copies, level, tap_pair),
                      list(keys.values()))
    return [{(edge, node): found[keys[copy, edge, node]] for edge in COMPARATORS for node in MUTEX_INPUTS}
            for copy in range(len(changes))]


def attribute(change, delays, reference, reached, alone):
    """Shift (s) of p minus n per comparator, for each device of the copy or for the input step."""
    first, second = MUTEX_INPUTS
    shift = {key: delays[key] - reference[key] for key in delays}
    whole = {edge: shift[edge, first] - shift[edge, second] for edge in COMPARATORS}
    if change.kind == "input":
        return {label("input", step=change.step): whole}
    found = {}
    for device in change.devices:
        if alone:
            found[label(change.kind, device)] = whole
            continue
        own = slots(device, reached)
        found[label(change.kind, device)] = {
            edge: (shift[edge, first] if (edge, first) in own else 0.0)
            - (shift[edge, second] if (edge, second) in own else 0.0) for edge in COMPARATORS}
    return found


# SENSITIVITY AND SUM
def rss(values):
    values = list(values)
    if not values:
        raise ValueError("nothing to sum")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{value!r} is not finite")
    return math.sqrt(sum(value * value for value in values))


def time_gain(plus, minus, step=INPUT_STEP):
    """s per V of differential input, from p minus n at +step and at -step."""
    gain = (plus - minus) / (2 * step)
    if not math.isfinite(gain) or gain == 0:
        raise ValueError(f"time gain {gain!r} cannot refer a time to the input")
    return gain


def refer(shift, step, gain):
    """Input-referred change per unit of the perturbation (V per V, or V per unit of relative beta)."""
    if step == 0:
        raise ValueError("a perturbation step of zero")
    if not gain:
        raise ValueError("a time gain of zero")
    return shift / step / gain


def input_sigma(vt_sensitivity, sigma_vt, beta_sensitivity, sigma_beta):
    return math.hypot(vt_sensitivity * sigma_vt, beta_sensitivity * sigma_beta)


@dataclass(frozen=True)
class Row:
    device: Device
    sigma_vt: float  # V
    sigma_current: float  # relative
    sigma_width: float  # relative
    sigma_length: float  # relative
    sigma_beta: float  # relative
    simulated: bool
    vt_sensitivity: dict  # edge -> V at the input per V at the gate
    beta_sensitivity: dict  # edge -> V at the input per unit of relative beta
    contributions: dict  # edge -> V at the input, one sigma


def combine(shifts, device_list, terms):
    """Input-referred sigma per device and comparator from the shifts (s) of p minus n."""
    gains = {edge: time_gain(shifts[label("input", step=INPUT_STEP)][edge],
                             shifts[label("input", step=-INPUT_STEP)][edge]) for edge in COMPARATORS}
    rows = []
    for device in device_list:
        kind = terms[device.kind]
        sigma_vt = kind.sigma_vt(device.width, device.length, device.multiplier)
        sigma_beta = kind.sigma_beta(device.width, device.length, device.multiplier)
        gate, width = label("gate", device), label("width", device)
        if (gate in shifts) != (width in shifts):
            raise ValueError(f"{device.name} has only one of its two perturbations")
        simulated = gate in shifts
        vt, beta, contributions = {}, {}, {}
        for edge in COMPARATORS:
            vt[edge] = refer(shifts[gate][edge], GATE_STEP, gains[edge]) if simulated else 0.0
            beta[edge] = refer(shifts[width][edge], WIDTH_STEP, gains[edge]) if simulated else 0.0
            contributions[edge] = input_sigma(vt[edge], sigma_vt, beta[edge], sigma_beta)
        rows.append(Row(device, sigma_vt, kind.sigma_current(device.width, device.length, device.multiplier),
                        kind.width / device.width, kind.length / device.length, sigma_beta, simulated,
                        vt, beta, contributions))
    return rows, gains


def slice_changes(packed):
    changes = [Change("input", step=INPUT_STEP), Change("input", step=-INPUT_STEP)]
    for members in packed:
        changes += [Change("gate", tuple(members), GATE_STEP), Change("width", tuple(members), WIDTH_STEP)]
    return changes


def batches(changes, size=COPIES_PER_DECK):
    """Changes in decks of about size copies, each deck led by its own reference copy."""
    count = max(1, math.ceil(len(changes) / size))
    length = math.ceil(len(changes) / count)
    return [[Change("reference")] + changes[start:start + length] for start in range(0, len(changes), length)]


def sweep(setup, cells, text, packed, reached, slices, tap_table):
    """Shifts (s) of p minus n at both comparators, per slice and per device and perturbation."""
    jobs = [(k, number, batch) for k in slices for number, batch in enumerate(batches(slice_changes(packed)))]
    done = {"decks": 0}

    def one(job):
        k, number, batch = job
        delays = run_deck(setup, cells, text, f"pelgrom_s{k}_{number}", batch, THRESHOLDS[k - 1], tap_table[k])
        found = {}
        for change, measured in zip(batch[1:], delays[1:]):
            found.update(attribute(change, measured, delays[0], reached, len(change.devices) < 2))
        done["decks"] += 1
        print(f"deck {done['decks']}/{len(jobs)} done", flush=True)
        return k, found

    shifts = {k: {} for k in slices}
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        for k, found in pool.map(one, jobs):
            shifts[k].update(found)
    return shifts, len(jobs), sum(len(batch) for _, _, batch in jobs)


# REPORT
def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def format_table(rows):
    head = ["device", "W um", "L um", "m", "sVT mV", "su %", "sW %", "sL %", "sbeta %"]
    head += [f"{edge} LSB" for edge in COMPARATORS]
    lines = [head]
    for row in rows:
        device = row.device
        line = [device.name, f"{device.width * 1e6:.3g}", f"{device.length * 1e6:.3g}", f"{device.multiplier:g}",
                f"{row.sigma_vt * 1e3:.2f}", f"{row.sigma_current * 100:.2f}", f"{row.sigma_width * 100:.2f}",
                f"{row.sigma_length * 100:.2f}", f"{row.sigma_beta * 100:.2f}"]
        for edge in COMPARATORS:
            value = row.contributions[edge] / LSB
            line.append("outside  " if not row.simulated
                        else f"{value:.4f}" + (" !" if value > DEVICE_BUDGET_LSB else "  "))
        lines.append(line)
    widths = [max(len(line[column]) for line in lines) for column in range(len(head))]
    return "\n".join("  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                               for column, (cell, width) in enumerate(zip(line, widths))) for line in lines)


def write_csv(path, results):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["slice", "device", "kind", "w_um", "l_um", "m", "sigma_vt_mv", "sigma_beta_percent",
                         "simulated"]
                        + [f"{edge}_{name}" for edge in COMPARATORS
                           for name in ("vt_mv_per_mv", "beta_mv_per_percent", "lsb")])
        for k, (rows, _) in results.items():
            for row in rows:
                device = row.device
                writer.writerow([k, device.name, device.kind, f"{device.width * 1e6:.4g}", f"{device.length * 1e6:.4g}",
                                 f"{device.multiplier:g}", f"{row.sigma_vt * 1e3:.4f}", f"{row.sigma_beta * 100:.4f}",
                                 int(row.simulated)]
                                + [text for edge in COMPARATORS
                                   for text in (f"{row.vt_sensitivity[edge]:.5g}",
                                                f"{row.beta_sensitivity[edge] * 1e3 / 100:.5g}",
                                                f"{row.contributions[edge] / LSB:.5f}")])


def report_terms(terms, models):
    print(f"kit mismatch terms, {models}")
    for device, term in terms.items():
        print(f"  {device}: A_VT {term.threshold_mv_um:.3g} mV um ({term.sources['threshold'][0]}), "
              f"current factor {term.current_percent_um:.3g} % um ({term.sources['current'][0]}), "
              f"width {term.width * 1e9:.3g} nm ({term.sources['width'][0]}), "
              f"length {term.length * 1e9:.3g} nm ({term.sources['length'][0]}), values in "
              f"{term.sources['threshold'][1]}, scaling {term.sources['scaling'][0]} in {term.sources['scaling'][1]}")


def report(results):
    for k, (rows, gains) in results.items():
        print(f"\nslice {k} (V_k = {THRESHOLDS[k - 1] * 1e3:+.1f} mV), time gain "
              + ", ".join(f"{edge} {gain * 1e9:+.4f} ps/mV" for edge, gain in gains.items()))
        print(format_table(rows))
        for edge in COMPARATORS:
            total = rss(row.contributions[edge] for row in rows) / LSB
            worst = sorted(rows, key=lambda row: row.contributions[edge], reverse=True)[:3]
            over = sum(row.contributions[edge] / LSB > DEVICE_BUDGET_LSB for row in rows)
            show(f"slice{k}.{edge}_sigma_lsb", total)
            print(f"slice {k} {edge}: sigma {total:.3f} LSB (budget {TOTAL_BUDGET_LSB}), {over} devices over "
                  f"{DEVICE_BUDGET_LSB} LSB, largest "
                  + ", ".join(f"{row.device.name} {row.contributions[edge] / LSB:.3f}" for row in worst))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--cells", help="folder of candidate cell files, each standing in for the cell of its name")
    parser.add_argument("--slices", type=int, nargs="+", default=list(SLICES), choices=range(1, 16), metavar="K")
    parser.add_argument("--every-device", action="store_true",
                        help="perturb the devices outside both races as well (checks the race screen)")
    parser.add_argument("--single", action="store_true",
                        help="one perturbed device a copy, its shift read as the whole p minus n (checks the grouping)")
    parser.add_argument("--run-dir", default="/tmp/run_pelgrom")
    arguments = parser.parse_args(argv)
    slices = tuple(dict.fromkeys(arguments.slices))
    try:
        setup = spice.setup(arguments.corner, Path(arguments.run_dir) / arguments.corner, corner=arguments.corner)
        models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
        terms = read_terms(models, setup.corner.process)
        report_terms(terms, models)

        text, files = cell_text(arguments.cells)
        cells = read_cells(text)
        check_cells(cells)
        device_list = devices(cells, defaults={name: term.defaults for name, term in terms.items()})
        if not device_list:
            raise ValueError(f"no lv MOS device below {SLICE_CELL}")
        reached = races(cells)
        in_race = [device for device in device_list if slots(device, reached)]
        perturbed = device_list if arguments.every_device else in_race
        packed = groups(perturbed, reached, arguments.single or arguments.every_device)
        print(f"cells: {', '.join(str(path) for path in files)}")
        print(f"corner {setup.corner.name}, slices {', '.join(map(str, slices))}, trims at {TRIM_CODE}; "
              f"{len(device_list)} devices, {len(in_race)} in a race, {len(perturbed)} perturbed "
              f"in {len(packed)} groups", flush=True)

        start = time.monotonic()
        shifts, decks, copies = sweep(setup, cells, text, packed, reached, slices, taps.load())
        wall = time.monotonic() - start
        results = {k: combine(shifts[k], device_list, terms) for k in slices}
    except (spice.SimulationError, RuntimeError, ValueError, OSError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1

    report(results)
    write_csv(setup.folder / "pelgrom.csv", results)
    show("copies", copies)
    show("decks", decks)
    show("wall_s", wall)
    print(f"table written to {setup.folder / 'pelgrom.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
