#!/usr/bin/env python3
# ======================================================================
# playback_bench.py  pi models against full trees in ngspice
# ======================================================================

import argparse
import concurrent.futures
import math
import os
import re
import signal
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Shared bench code, no bytecode
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
from bench_support import (NUMBER, BenchError, analysis_temperature, environment, log_fault, number, render,
                           run_environment, spice_value)

DECK = Path("decks/wire_playback.sp")
REPORT = "wires_playback.txt"
EDGES = ["rise", "fall"]

# Transient settings. The first stop time is SETTLE_FACTOR times the slowest
# wire's driver delay, full driver ramp and Elmore delay. A deck doubles it
# until every output has settled, in at most PASSES runs.
STEPS_PER_RAMP = 20
SETTLE_FACTOR  = 2.0
PASSES         = 4
MAX_STEPS      = 100000   # first-pass steps, beyond which the tree is taken as broken
RAIL_BAND      = 0.05     # of vdd, initial levels

# Pi file matches, relative
RECEIVER_MATCH    = 1e-6
CAPACITANCE_MATCH = 1e-3

START_LINE = re.compile(r"^ileff: start (\d+) (\S+) (\S+)$")
CASE_LINE = re.compile(r"^ileff: case (\d+) (rise|fall)((?: \S+){6})$")
SETTLE_LINE = re.compile(r"^ileff: settle (\S+) (\S+)$")
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}


def positive(text, where):
    value = number(text, where)
    if value <= 0:
        raise BenchError(f"{where}: {text} is not positive")
    return value


# ----------------------------------------------------------------------
# Kit and limits
# ----------------------------------------------------------------------

def read_toml(path, what):
    if not path.is_file():
        raise BenchError(f"{path}: {what} not found")
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None


def read_limit(path, kit):
    limits = read_toml(path, "limits file")
    if limits.get("kit") != kit["signoff_kit"]:
        raise BenchError(f"{path}: kit is {limits.get('kit')!r}, not {kit['signoff_kit']!r}")
    value = limits.get("limits", {}).get("arc_error_ps")
    if value is None:
        raise BenchError(f"{path}: no arc_error_ps in [limits]")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{path}: arc_error_ps {value!r} is not a positive number")
    return value * 1e-12


# ----------------------------------------------------------------------
# Liberty reading
# ----------------------------------------------------------------------

LIBERTY_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\r?\n|[(){}:;,]|[^\s(){}:;,"\\]+|\s+|.', re.S)


@dataclass
class Group:
    name: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def attribute(self, name):
        values = self.attributes.get(name)
        return values[0] if values else None

    def children(self, name):
        return [group for group in self.groups if group.name == name]


def liberty_tokens(path):
    tokens = []
    line = 1
    for match in LIBERTY_TOKEN.finditer(path.read_text(errors="replace")):
        text = match.group(0)
        if not (text.startswith("/*") or text.startswith("\\") or text.isspace()):
            tokens.append((text.strip('"') if text.startswith('"') else text, line, text.startswith('"')))
        line += text.count("\n")
    return tokens


def parse_liberty(path):
    if not path.is_file():
        raise BenchError(f"{path}: Liberty file not found")
    # Closing brace as end sentinel
    tokens = liberty_tokens(path) + [("}", 0, False)]
    position = 0

    def fail(message):
        line = tokens[min(position, len(tokens) - 1)][1] if tokens else 1
        raise BenchError(f"{path}:{line}: {message}")

    def take():
        nonlocal position
        if position >= len(tokens):
            fail("unexpected end of file")
        position += 1
        return tokens[position - 1]

    def word():
        text, line, quoted = take()
        if not quoted and text in "(){}:;,":
            fail(f"expected a name, found '{text}'")
        return text, line

    def body(group):
        while True:
            if position >= len(tokens):
                fail(f"group {group.name} is not closed")
            if tokens[position][0] == "}" and not tokens[position][2]:
                take()
                return
            name, line = word()
            mark = take()[0]

            # Simple attribute
            if mark == ":":
                values = []
                while True:
                    text, _, quoted = take()
                    if text == ";" and not quoted:
                        break
                    values.append(text)
                group.attributes.setdefault(name, []).append((values, line))
                continue
            if mark != "(":
                fail(f"expected ':' or '(' after {name}")

            # Group or complex attribute
            args = []
            while True:
                text, _, quoted = take()
                if text == ")" and not quoted:
                    break
                if text != "," or quoted:
                    args.append(text)
            if tokens[position][0] == "{" and not tokens[position][2]:
                take()
                child = Group(name, args, line)
                body(child)
                group.groups.append(child)
            else:
                if tokens[position][0] == ";" and not tokens[position][2]:
                    take()
                group.attributes.setdefault(name, []).append((args, line))

    top = Group("", [], 1)
    body(top)
    libraries = top.children("library")
    if len(libraries) != 1 or len(top.groups) != 1:
        raise BenchError(f"{path}: expected one library group")
    return libraries[0]


@dataclass
class Header:
    time_unit: float
    cap_unit: float
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    derate: float


def read_header(path, library):
    def value(name):
        entry = library.attribute(name)
        if entry is None or len(entry[0]) != 1:
            raise BenchError(f"{path}: no {name} in the library header")
        return entry[0][0], f"{path}:{entry[1]}"

    def fraction(name):
        text, where = value(name)
        percent = number(text, f"{where}: {name}")
        if not 0 < percent < 100:
            raise BenchError(f"{where}: {name} {text} lies outside (0, 100)")
        return percent / 100

    # Time and capacitance units
    text, where = value("time_unit")
    match = re.fullmatch(r"([0-9.]+)\s*([a-z]+)", text.strip().lower())
    if not match or match.group(2) not in TIME_UNITS:
        raise BenchError(f"{where}: time_unit '{text}' is not understood")
    time_unit = positive(match.group(1), where) * TIME_UNITS[match.group(2)]
    entry = library.attribute("capacitive_load_unit")
    if entry is None or len(entry[0]) != 2 or entry[0][1].lower() not in CAP_UNITS:
        raise BenchError(f"{path}: no capacitive_load_unit (N, unit) in the library header")
    cap_unit = positive(entry[0][0], f"{path}:{entry[1]}") * CAP_UNITS[entry[0][1].lower()]

    # Thresholds and derate
    header = Header(
        time_unit=time_unit,
        cap_unit=cap_unit,
        input_threshold={edge: fraction(f"input_threshold_pct_{edge}") for edge in EDGES},
        output_threshold={edge: fraction(f"output_threshold_pct_{edge}") for edge in EDGES},
        slew_lower={edge: fraction(f"slew_lower_threshold_pct_{edge}") for edge in EDGES},
        slew_upper={edge: fraction(f"slew_upper_threshold_pct_{edge}") for edge in EDGES},
        derate=0.0,
    )
    text, where = value("slew_derate_from_library")
    header.derate = number(text, where)
    if not 0 < header.derate <= 1:
        raise BenchError(f"{where}: slew_derate_from_library {text} lies outside (0, 1]")
    for edge in EDGES:
        if not header.slew_lower[edge] < header.slew_upper[edge]:
            raise BenchError(f"{path}: slew thresholds of {edge} are not in order")
    return header


def numbers_of(text, where):
    return [number(item.strip(), where) for item in text.split(",")]


@dataclass
class Table:
    index_1: list
    index_2: list
    first_row: list


def read_table(path, library, group):
    where = f"{path}:{group.line}"
    templates = {template.args[0]: template for template in library.children("lu_table_template") if template.args}
    template = templates.get(group.args[0]) if group.args else None

    def index(name):
        entry = group.attribute(name) or (template.attribute(name) if template else None)
        if entry is None or len(entry[0]) != 1:
            raise BenchError(f"{where}: {group.name} has no {name}")
        points = numbers_of(entry[0][0], f"{path}:{entry[1]}")
        if any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise BenchError(f"{where}: {group.name} {name} {', '.join(f'{point:g}' for point in points)} "
                             f"is not strictly ascending")
        return points

    # Indices and first row
    index_1, index_2 = index("index_1"), index("index_2")
    values = group.attribute("values")
    if values is None or not values[0]:
        raise BenchError(f"{where}: {group.name} has no values")
    first_row = numbers_of(values[0][0], f"{path}:{values[1]}")
    if len(first_row) != len(index_2) or len(index_2) < 2:
        raise BenchError(f"{where}: {group.name} row of {len(first_row)} values against {len(index_2)} loads")
    return Table(index_1, index_2, first_row)


def row_at(table, load):
    """First-row value at a load, linear between the two nearest points and past the ends"""
    points = list(zip(table.index_2, table.first_row))
    upper = next((index for index, (point, _) in enumerate(points) if point >= load), len(points) - 1)
    upper = min(max(upper, 1), len(points) - 1)
    (x0, y0), (x1, y1) = points[upper - 1], points[upper]
    return y0 + (y1 - y0) * (load - x0) / (x1 - x0)


@dataclass
class Receiver:
    cell: str
    pin: str
    capacitance: float   # in farads
    index_slew: float    # smallest slew, Liberty time unit
    tables: dict         # delay and transition tables
    output: str          # output pin of the cell


def read_receiver(path, library, cell, pin):
    # Cell and pin capacitance
    cells = [group for group in library.children("cell") if group.args == [cell]]
    if len(cells) != 1:
        raise BenchError(f"{path}: {len(cells)} cells named {cell}, not one")
    pins = [group for group in cells[0].children("pin") if group.args == [pin]]
    if len(pins) != 1:
        raise BenchError(f"{path}: {cell} has {len(pins)} pins named {pin}, not one")
    entry = pins[0].attribute("capacitance")
    if entry is None or len(entry[0]) != 1:
        raise BenchError(f"{path}:{pins[0].line}: {cell} pin {pin} has no capacitance")
    capacitance = positive(entry[0][0], f"{path}:{entry[1]}")

    # Tables of every arc
    tables = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    outputs = []
    for output in cells[0].children("pin"):
        for timing in output.children("timing"):
            outputs += [name for name in output.args if name not in outputs]
            for group in timing.groups:
                if group.name in tables:
                    tables[group.name].append(read_table(path, library, group))
    if len(outputs) != 1:
        raise BenchError(f"{path}: {cell} has timed outputs {' '.join(outputs) or 'none'}, not exactly one")
    delays = tables["cell_rise"] + tables["cell_fall"]
    if not delays or any(not tables[name] for name in tables):
        raise BenchError(f"{path}: {cell} lacks a delay or transition table")
    firsts = {table.index_1[0] for table in delays}
    if len(firsts) != 1:
        raise BenchError(f"{path}: the delay tables of {cell} begin at different input slews "
                         f"{' '.join(f'{value:g}' for value in sorted(firsts))}")
    index_slew = firsts.pop()
    if index_slew <= 0:
        raise BenchError(f"{path}: smallest input slew of {cell} is {index_slew:g}")
    return capacitance, index_slew, tables, outputs[0]


# ----------------------------------------------------------------------
# Trees and pi models
# ----------------------------------------------------------------------

@dataclass
class Tree:
    name: str
    layer: str
    length: float
    driver: tuple
    receiver: tuple
    nodes: list
    caps: list
    resistors: list
    line: int

    def total_cap(self):
        return sum(self.caps)


@dataclass
class Pi:
    near: float
    ohms: float
    far: float


def content_lines(path):
    lines = []
    for line_number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = raw.split()
        if words and not words[0].startswith("#"):
            lines.append((line_number, words))
    return lines


class Cursor:
    def __init__(self, path, lines):
        self.path, self.lines, self.position = path, lines, 0

    def done(self):
        return self.position >= len(self.lines)

    def peek(self):
        return None if self.done() else self.lines[self.position][1][0]

    def take(self, keyword, count):
        if self.done():
            raise BenchError(f"{self.path}: ends where '{keyword}' is expected")
        line_number, words = self.lines[self.position]
        if words[0] != keyword or len(words) != count + 1:
            raise BenchError(f"{self.path}:{line_number}: expected '{keyword}' with {count} fields, "
                             f"found '{' '.join(words)}'")
        self.position += 1
        return words[1:], f"{self.path}:{line_number}"


def count_field(text, where):
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{where}: garbled count '{text}'")
    return int(text)


def read_trees(path):
    if not path.is_file():
        raise BenchError(f"{path}: trees file not found")
    cursor = Cursor(path, content_lines(path))
    (kit,), _ = cursor.take("kit", 1)

    # One block per wire
    trees = []
    while not cursor.done():
        (name,), where = cursor.take("wire", 1)
        start = int(where.rsplit(":", 1)[1])
        (layer,), _ = cursor.take("layer", 1)
        (length,), where = cursor.take("length", 1)
        length = positive(length, where)
        driver, _ = cursor.take("driver", 2)
        receiver, _ = cursor.take("receiver", 2)

        # Nodes, counted and ordered
        (count,), count_where = cursor.take("nodes", 1)
        count = count_field(count, count_where)
        nodes, caps = [], []
        while cursor.peek() == "node":
            (index, node, cap), where = cursor.take("node", 3)
            if count_field(index, where) != len(nodes):
                raise BenchError(f"{where}: node {index} of {name} is out of order")
            value = number(cap, where)
            if value < 0:
                raise BenchError(f"{where}: negative capacitance {cap}")
            nodes.append(node)
            caps.append(value)
        if len(nodes) != count:
            raise BenchError(f"{count_where}: {name} gives nodes {count}, but {len(nodes)} node lines follow")

        # Resistors, counted the same way
        (count,), count_where = cursor.take("resistors", 1)
        count = count_field(count, count_where)
        resistors = []
        while cursor.peek() == "res":
            (start_node, end_node, ohms), where = cursor.take("res", 3)
            ends = (count_field(start_node, where), count_field(end_node, where))
            if max(ends) >= len(nodes) or ends[0] == ends[1]:
                raise BenchError(f"{where}: resistor {start_node} {end_node} of {name} is not between two nodes")
            resistors.append((ends[0], ends[1], positive(ohms, where)))
        if len(resistors) != count:
            raise BenchError(f"{count_where}: {name} gives resistors {count}, but {len(resistors)} res lines follow")
        cursor.take("end", 0)

        # Checked tree
        tree = Tree(name, layer, length, tuple(driver), tuple(receiver), nodes, caps, resistors, start)
        check_tree(path, tree)
        trees.append(tree)

    # At least one, no repeats
    if not trees:
        raise BenchError(f"{path}: no wire")
    names = [tree.name for tree in trees]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise BenchError(f"{path}: {doubled[0]} is given twice")
    return kit, trees


def check_tree(path, tree):
    # Node count and end pins
    where = f"{path}:{tree.line}"
    if len(tree.nodes) < 2:
        raise BenchError(f"{where}: {tree.name} has fewer than two nodes")
    if tree.nodes[0] != tree.driver[1] or tree.nodes[-1] != tree.receiver[1]:
        raise BenchError(f"{where}: {tree.name} runs from {tree.nodes[0]} to {tree.nodes[-1]}, not from the "
                         f"driver pin {tree.driver[1]} to the receiver pin {tree.receiver[1]}")

    # Connected tree of resistors
    neighbours = {index: [] for index in range(len(tree.nodes))}
    for start, end, ohms in tree.resistors:
        neighbours[start].append((end, ohms))
        neighbours[end].append((start, ohms))
    seen, queue = {0}, [0]
    for node in queue:
        for other, _ in neighbours[node]:
            if other not in seen:
                seen.add(other)
                queue.append(other)
    if len(seen) != len(tree.nodes) or len(tree.resistors) != len(tree.nodes) - 1:
        raise BenchError(f"{where}: {tree.name} is not a connected tree of resistors")


def elmore(tree, load):
    """Elmore delay at the receiver pin, load added there"""
    # Tree order from the driver
    caps = list(tree.caps)
    caps[-1] += load
    neighbours = {index: [] for index in range(len(tree.nodes))}
    for start, end, ohms in tree.resistors:
        neighbours[start].append((end, ohms))
        neighbours[end].append((start, ohms))
    parent, resistance, order = {0: None}, {0: 0.0}, [0]
    for node in order:
        for other, ohms in neighbours[node]:
            if other not in parent:
                parent[other], resistance[other] = node, ohms
                order.append(other)

    # Downstream capacitance along the path
    downstream = list(caps)
    for node in reversed(order[1:]):
        downstream[parent[node]] += downstream[node]
    delay, node = 0.0, len(tree.nodes) - 1
    while parent[node] is not None:
        delay += resistance[node] * downstream[node]
        node = parent[node]
    return delay


def read_pis(path):
    if not path.is_file():
        raise BenchError(f"{path}: pi file not found")
    cursor = Cursor(path, content_lines(path))
    (kit,), _ = cursor.take("kit", 1)
    (corner,), _ = cursor.take("corner", 1)
    (cell, pin, farads), where = cursor.take("receiver", 3)
    receiver = (cell, pin, positive(farads, where))
    pis = []
    while not cursor.done():
        (name, near, ohms, far), where = cursor.take("pi", 4)
        pis.append((name, Pi(positive(near, where), positive(ohms, where), positive(far, where)), where))
    return kit, corner, receiver, pis


def check_wires(trees_path, trees, kit):
    layers = kit.get("routing", {}).get("layers", [])
    wires = kit.get("wires", {})
    prefix = kit["cell_prefix"]
    receiver = prefix + wires.get("receiver", "")
    for tree in trees:
        where = f"{trees_path}:{tree.line}"
        if tree.layer not in layers:
            raise BenchError(f"{where}: {tree.name} is on {tree.layer}, not a routing layer of the kit "
                             f"({' '.join(layers)})")
        driver = tree.driver[0][len(prefix):] if tree.driver[0].startswith(prefix) else None
        if driver not in wires.get("drivers", []):
            raise BenchError(f"{where}: {tree.name} is driven by {tree.driver[0]}, not a wire driver of the kit")
        expected = f"{tree.layer}_{round(tree.length * 1e6)}_{driver}"
        if tree.name != expected:
            raise BenchError(f"{where}: a wire of {tree.layer}, {tree.length * 1e6:g} um under {driver} "
                             f"is named {tree.name}, not {expected}")
        if tree.receiver[0] != receiver:
            raise BenchError(f"{where}: {tree.name} ends in {tree.receiver[0]}, not {receiver}")


def missing_wires(trees, kit):
    wires = kit["wires"]
    names = {tree.name for tree in trees}
    every = [f"{layer}_{round(length * 1e6)}_{driver}" for driver in wires["drivers"]
             for layer in kit["routing"]["layers"] for length in wires["lengths"]]
    return [name for name in every if name not in names], len(every)


def check_pis(pi_path, pis, trees, receiver):
    # Same wires, same order
    by_name = {}
    for name, pi, where in pis:
        if name in by_name:
            raise BenchError(f"{where}: {name} is given twice")
        by_name[name] = pi
    for tree in trees:
        if tree.name not in by_name:
            raise BenchError(f"{pi_path}: no pi of {tree.name}")
    unknown = [name for name in by_name if name not in {tree.name for tree in trees}]
    if unknown:
        raise BenchError(f"{pi_path}: pi of {unknown[0]}, which has no tree")
    if [name for name, _, _ in pis] != [tree.name for tree in trees]:
        raise BenchError(f"{pi_path}: the pi models are not in the order of the trees")

    # Pi total, tree plus receiver
    for (name, pi, where), tree in zip(pis, trees):
        expected = tree.total_cap() + receiver[2]
        if abs(pi.near + pi.far - expected) > CAPACITANCE_MATCH * expected:
            raise BenchError(f"{where}: C_near + C_far of {name} is {pi.near + pi.far:.6g} F, but the tree and "
                             f"the receiver hold {expected:.6g} F")
    return by_name


# ----------------------------------------------------------------------
# Driver cells
# ----------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    ports: list
    text: str


def read_cells(kit, names):
    netlist = Path(os.path.expandvars(kit["files"]["netlist"]))
    if "$" in str(netlist) or not netlist.is_file():
        raise BenchError(f"kit netlist {kit['files']['netlist']} not found (is PDK_ROOT set?)")

    # Subcircuits and their continued ports
    blocks, current = {}, None
    for raw in netlist.read_text(errors="replace").splitlines():
        words = raw.split()
        if current is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in names:
                if words[1] in blocks:
                    raise BenchError(f"{netlist}: {words[1]} is defined twice")
                current = words[1]
                blocks[current] = {"lines": [raw], "ports": words[2:], "open": True}
            continue
        block = blocks[current]
        block["lines"].append(raw)
        if block["open"] and words and words[0].startswith("+"):
            block["ports"] += (" ".join(words)[1:]).split()
        else:
            block["open"] = False
        if words and words[0].lower() == ".ends":
            current = None
    if current is not None:
        raise BenchError(f"{netlist}: {current} has no .ends")

    # Cells, parameters dropped from ports
    cells = {}
    for name in names:
        if name not in blocks:
            raise BenchError(f"cell {name} is not in {netlist}")
        ports = [port for port in blocks[name]["ports"] if "=" not in port]
        cells[name] = Cell(name, ports, "\n".join(blocks[name]["lines"]) + "\n")
    return cells


def output_widths(kit, cell, output):
    """Total NMOS and PMOS width with a drain or source on the output, in the netlist's unit"""
    widths = {"nmos": 0.0, "pmos": 0.0}
    models = {kit["devices"][kind].lower(): kind for kind in widths}
    for line in cell.text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xXmM":
            continue
        positional = [word for word in words if "=" not in word]
        kind = models.get(positional[-1].lower())
        if kind is None or output not in (positional[1], positional[3]):
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        where = f"{cell.name} {words[0]}"
        if "w" not in params:
            raise BenchError(f"{where}: no width")
        widths[kind] += spice_value(params["w"], where) * spice_value(params.get("m", "1"), where)
    return widths


def drive_ratio(kit, cell, output, reference, reference_output):
    """Output width of a driver over the reference inverter's, the weaker type's"""
    own = output_widths(kit, cell, output)
    base = output_widths(kit, reference, reference_output)
    if not all(own.values()) or not all(base.values()):
        raise BenchError(f"{cell.name} or {reference.name} has no NMOS or PMOS on its output")
    return min(own[kind] / base[kind] for kind in own)


def connections(kit, cell, output):
    """Nodes of the cell's ports: supplies by name, the output pin, and its one input"""
    power, ground = kit["ports"]["power"], kit["ports"]["ground"]
    if output not in cell.ports:
        raise BenchError(f"{cell.name} has no port {output}")
    inputs = [port for port in cell.ports if port not in power + ground + [output]]
    if len(inputs) != 1:
        raise BenchError(f"{cell.name} has inputs {' '.join(inputs) or 'none'}, not exactly one")
    nodes = []
    for port in cell.ports:
        if port in power:
            nodes.append("vdd")
        elif port in ground:
            nodes.append("0")
        elif port == output:
            nodes.append("{out}")
        else:
            nodes.append("in")
    return " ".join(nodes)


# ----------------------------------------------------------------------
# Deck writing
# ----------------------------------------------------------------------

def spice(value):
    return f"{value:.9g}"


def full_ramp(index_slew, header, edge):
    return index_slew * header.time_unit * header.derate / (header.slew_upper[edge] - header.slew_lower[edge])


def driver_time(receiver, header, load):
    """Table delay plus full-swing transition of the receiver cell (inv_1) at the smallest slew"""
    units = load / header.cap_unit
    tables = receiver.tables
    delay = max(row_at(table, units) for table in tables["cell_rise"] + tables["cell_fall"])
    slew = max(row_at(table, units) for table in tables["rise_transition"] + tables["fall_transition"])
    ramp = slew * header.derate / min(header.slew_upper[edge] - header.slew_lower[edge] for edge in EDGES)
    return (delay * header.time_unit) + ramp * header.time_unit


def instance_lines(index, tree, pi, connection, cell, load):
    tree_node = lambda node: f"tree{index}_{node}"
    lines = [f"* {tree.name}",
             f"Xtree{index} {connection.format(out=tree_node(0))} {cell}"]
    lines += [f"Rtree{index}_{number} {tree_node(start)} {tree_node(end)} {spice(ohms)}"
              for number, (start, end, ohms) in enumerate(tree.resistors)]
    lines += [f"Ctree{index}_{node} {tree_node(node)} 0 {spice(cap)}" for node, cap in enumerate(tree.caps) if cap > 0]
    lines += [f"Ctree{index}_load {tree_node(len(tree.nodes) - 1)} 0 {spice(load)}",
              f"Xpi{index} {connection.format(out=f'pi{index}_near')} {cell}",
              f"Cpi{index}_near pi{index}_near 0 {spice(pi.near)}",
              f"Rpi{index} pi{index}_near pi{index}_far {spice(pi.ohms)}",
              f"Cpi{index}_far pi{index}_far 0 {spice(pi.far)}",
              ""]
    return lines


def settle_lines(index, tree, header, vdd):
    rising = spice(vdd * header.output_threshold["rise"])
    high, low = spice(vdd * header.slew_upper["rise"]), spice(vdd * header.slew_lower["fall"])
    lines = []
    for node in (f"tree{index}_0", f"pi{index}_near", f"tree{index}_{len(tree.nodes) - 1}"):
        lines.append(f"  let late = late + (v({node})[0] lt {rising}) * (vecmax(v({node})) lt {high}) "
                     f"+ (v({node})[0] ge {rising}) * (vecmin(v({node})) gt {low})")
    return lines


def measure_lines(index, tree, header, vdd, input_edge, start):
    trigger = (f"trig v(in) val={spice(vdd * header.input_threshold[input_edge])} td={spice(start)} "
               f"{input_edge}=1")
    far = f"tree{index}_{len(tree.nodes) - 1}"
    lines = [f"* {tree.name}",
             f"let start_tree{index} = v(tree{index}_0)[0]",
             f"let start_pi{index} = v(pi{index}_near)[0]",
             f'echo "ileff: start {index} $&start_tree{index} $&start_pi{index}"',
             f"if start_tree{index} lt {spice(vdd * header.output_threshold['rise'])}"]
    for edge in EDGES:
        if edge == "fall":
            lines.append("else")
        first, second = vdd * header.slew_lower[edge], vdd * header.slew_upper[edge]
        if edge == "fall":
            first, second = second, first
        target = f"val={spice(vdd * header.output_threshold[edge])} td={spice(start)} {edge}=1"
        names = []
        for label, node in (("tree", f"tree{index}_0"), ("pi", f"pi{index}_near"), ("far", far)):
            names += [f"{label}_delay{index}", f"{label}_slew{index}"]
            lines += [f"  meas tran {label}_delay{index} {trigger} targ v({node}) {target}",
                      f"  meas tran {label}_slew{index} trig v({node}) val={spice(first)} td={spice(start)} {edge}=1 "
                      f"targ v({node}) val={spice(second)} td={spice(start)} {edge}=1"]
        lines.append(f'  echo "ileff: case {index} {edge} {" ".join(f"$&{name}" for name in names)}"')
    lines += ["end", ""]
    return lines


@dataclass
class Deck:
    name: str
    driver: str
    input_edge: str
    trees: list
    folder: Path = None


def check_steps(deck, stop, step, load):
    if stop / step > MAX_STEPS:
        slowest = max(deck.trees, key=lambda tree: elmore(tree, load))
        raise BenchError(f"{deck.name}: a stop time of {stop:.3g} s at a step of {step:.3g} s takes more than "
                         f"{MAX_STEPS} steps (Elmore delay of {slowest.name} {elmore(slowest, load):.3g} s)")


def write_deck(deck, folder, kit, cells, pis, receiver, header, vdd, header_file):
    # Driver and ramp
    cell = cells[deck.driver]
    output = deck.trees[0].driver[1]
    connection = connections(kit, cell, output)
    ramp = full_ramp(receiver.index_slew, header, deck.input_edge)
    start = ramp

    # A driver k times wider than the receiver inverter loaded with C is taken as the inverter with C / k
    ratio = drive_ratio(kit, cell, output, cells[receiver.cell], receiver.output)
    settle = max(driver_time(receiver, header, (tree.total_cap() + receiver.capacitance) / ratio)
                 + elmore(tree, receiver.capacitance) for tree in deck.trees)

    # Stop time and step
    stop = start + ramp + SETTLE_FACTOR * settle
    step = ramp / STEPS_PER_RAMP
    check_steps(deck, stop, step, receiver.capacitance)

    # Lines of every tree
    instances, settles, measures = [], [], []
    for index, tree in enumerate(deck.trees):
        instances += instance_lines(index, tree, pis[tree.name], connection, cell.name, receiver.capacitance)
        settles += settle_lines(index, tree, header, vdd)
        measures += measure_lines(index, tree, header, vdd, deck.input_edge, start)

    # Deck files
    deck.folder = folder / deck.name
    deck.folder.mkdir(parents=True, exist_ok=True)
    (deck.folder / "driver_cells.spice").write_text(f"* {cell.name} from {kit['files']['netlist']}\n" + cell.text)
    values = {
        "driver":      cell.name,
        "input_edge":  deck.input_edge,
        "header":      header_file,
        "cells":       "driver_cells.spice",
        "vdd":         spice(vdd),
        "input_start": spice(0.0 if deck.input_edge == "rise" else vdd),
        "input_end":   spice(vdd if deck.input_edge == "rise" else 0.0),
        "ramp_start":  spice(start),
        "ramp_end":    spice(start + ramp),
        "instances":   "\n".join(instances),
        "step":        spice(step),
        "stop":        spice(stop),
        "passes":      PASSES,
        "settle":      "\n".join(settles),
        "measures":    "\n".join(measures),
    }
    (deck.folder / DECK.name).write_text(render(DECK, values))


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

class Children:
    """ngspice processes of the bench, killed by pid on any fault"""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = {}
        self.stopped = False

    def start(self, arguments, **options):
        with self.lock:
            if self.stopped:
                raise BenchError("the bench is stopping")
            try:
                process = subprocess.Popen(arguments, **options)
            except OSError as error:
                raise BenchError(f"cannot start {arguments[0]}: {error}") from None
            self.processes[process.pid] = process
            return process

    def kill(self):
        with self.lock:
            self.stopped = True
            for pid, process in self.processes.items():
                if process.poll() is None:
                    try:
                        os.kill(pid, signal.SIGKILL)
                    except ProcessLookupError:
                        pass
            for process in self.processes.values():
                process.wait()


def run_ngspice(children, kit, deck):
    folder = deck.folder
    child = run_environment(kit, folder)
    child["OMP_NUM_THREADS"] = "1"

    # Batch run into the log
    log = folder / DECK.with_suffix(".log").name
    with log.open("w") as stream:
        process = children.start(["ngspice", "-b", DECK.name], cwd=folder, env=child,
                                 stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        code = process.wait()
    return log, code


def run_decks(kit, decks):
    # Runs are bounded by the steps and passes of each deck, not by a clock
    workers = max(1, min(len(decks), len(os.sched_getaffinity(0))))
    children = Children()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {pool.submit(run_ngspice, children, kit, deck): deck for deck in decks}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            future.result()
            print(f"playback_bench: deck {count}/{len(decks)} done: {futures[future].name}", file=sys.stderr,
                  flush=True)
        results = [future.result() for future in futures]
    except BaseException:
        children.kill()
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return results


def check_log(path, exit_code, temperature, count):
    """Initial levels and measured cases of one log"""
    faults, starts, cases, settled = [], {}, {}, []
    analyses = 0
    for line_number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        where = f"line {line_number}"

        # Lines of the deck
        if line.startswith("ileff:"):
            start, case, settle = START_LINE.match(line), CASE_LINE.match(line), SETTLE_LINE.match(line)
            if settle:
                settled.append(settle.groups())
            elif start:
                index = int(start.group(1))
                levels = start.group(2, 3)
                if index in starts or not all(NUMBER.fullmatch(level) for level in levels):
                    faults.append(f"{where}: {line}")
                else:
                    starts[index] = [float(level) for level in levels]
            elif case:
                index = int(case.group(1))
                values = case.group(3).split()
                finite = all(NUMBER.fullmatch(value) and math.isfinite(float(value)) for value in values)
                if index in cases or not finite:
                    faults.append(f"{where}: {line}")
                else:
                    cases[index] = (case.group(2), [float(value) for value in values])
            else:
                faults.append(f"{where}: unparsed line {line}")
            continue

        # Failures that ngspice reports
        if log_fault(line):
            faults.append(f"{where}: {line}")
            continue

        # Analyses at the corner temperature
        analysis = analysis_temperature(line)
        if analysis is not None:
            written, seen = analysis
            analyses += 1
            if not abs(seen - temperature) <= 1e-6:
                faults.append(f"{where}: analysis at {written} C, not at {temperature:g} C")

    # Counts and exit code
    if not 1 <= analyses <= PASSES:
        faults.append(f"{analyses} analyses, not 1 to {PASSES}")
    if len(settled) != 1 or not all(NUMBER.fullmatch(value) for value in settled[0]):
        faults.append(f"{len(settled)} settle lines, not one with two numbers")
    elif float(settled[0][0]) != 0:
        faults.append(f"{settled[0][0]} outputs had not passed their far slew threshold at {settled[0][1]} s")
    for index in range(count):
        if index not in starts:
            faults.append(f"no initial levels of case {index}")
        if index not in cases:
            faults.append(f"no measured values of case {index}")
    if exit_code != 0:
        faults.append(f"ngspice exited with code {exit_code}")
    return starts, cases, faults


# ----------------------------------------------------------------------
# Cases and figures
# ----------------------------------------------------------------------

@dataclass
class Case:
    wire: str
    driver: str
    edge: str
    tree_delay: float
    pi_delay: float
    tree_slew: float
    pi_slew: float
    far_delay: float
    far_slew: float

    def error(self, kind):
        tree, pi = getattr(self, f"tree_{kind}"), getattr(self, f"pi_{kind}")
        return abs(pi - tree), abs(pi - tree) / tree * 100


def deck_cases(deck, starts, cases, header, vdd):
    found, faults = [], []
    for index, tree in enumerate(deck.trees):
        edge, values = cases[index]
        rail = 0.0 if edge == "rise" else vdd
        for level in starts[index]:
            if abs(level - rail) > RAIL_BAND * vdd:
                faults.append(f"{tree.name} starts at {level:g} V, not within {RAIL_BAND * vdd:g} V of "
                              f"{rail:g} V for a {edge} output")
        tree_delay, tree_slew, pi_delay, pi_slew, far_delay, far_slew = values
        found.append(Case(tree.name, deck.driver, edge, tree_delay, pi_delay, tree_slew / header.derate,
                          pi_slew / header.derate, far_delay, far_slew / header.derate))
    return found, faults


def judge_log(deck, log, exit_code, temperature, header, vdd):
    """Cases of one deck's log, or none and its faults"""
    starts, measured, faults = check_log(log, exit_code, temperature, len(deck.trees))
    if faults:
        return [], faults
    return deck_cases(deck, starts, measured, header, vdd)


def check_cases(cases, where):
    seen = set()
    for case in cases:
        key = (case.wire, case.edge)
        if key in seen:
            raise BenchError(f"{where}: {case.wire} {case.edge} is measured twice")
        seen.add(key)
        for name in ("tree_delay", "tree_slew"):
            if not getattr(case, name) > 0:
                raise BenchError(f"{where}: {name.replace('_', ' ')} of {case.wire} {case.edge} is "
                                 f"{getattr(case, name):g} s, so no relative error can be taken")
    if not cases:
        raise BenchError(f"{where}: no case")


def figures(cases, limit):
    """Worst relative error of delay and slew among the cases past the absolute limit"""
    result = {}
    for kind in ("delay", "slew"):
        counted = [case for case in cases if case.error(kind)[0] > limit]
        worst = max(counted, key=lambda case: (case.error(kind)[1], case.wire, case.edge), default=None)
        result[kind] = (worst.error(kind)[1] if worst else 0.0, worst, len(counted))
    return result


def read_results(path, process, corner):
    if not path.is_file():
        raise BenchError(f"{path}: results file not found")
    cursor = Cursor(path, content_lines(path))
    (kit,), where = cursor.take("kit", 1)
    if kit != process:
        raise BenchError(f"{where}: kit {kit}, but the bench runs {process}")
    (name,), where = cursor.take("corner", 1)
    if name != corner:
        raise BenchError(f"{where}: corner {name}, but the bench runs {corner}")
    cases = []
    while not cursor.done():
        (wire, driver, edge, *values), where = cursor.take("case", 9)
        if edge not in EDGES:
            raise BenchError(f"{where}: edge '{edge}' is neither rise nor fall")
        cases.append(Case(wire, driver, edge, *(number(value, where) for value in values)))
    return cases


# ----------------------------------------------------------------------
# Report file
# ----------------------------------------------------------------------

def write_report(path, lines, cases, result, limit):
    # Rows in ps and percent
    columns = ["wire", "driver", "edge", "tree delay", "pi delay", "delay err", "delay err",
               "tree slew", "pi slew", "slew err", "slew err", "far delay", "far slew"]
    units = ["", "", "", "ps", "ps", "%", "ps", "ps", "ps", "%", "ps", "ps", "ps"]
    rows = []
    for case in cases:
        delay, delay_pct = case.error("delay")
        slew, slew_pct = case.error("slew")
        rows.append([case.wire, case.driver, case.edge,
                     f"{case.tree_delay * 1e12:.3f}", f"{case.pi_delay * 1e12:.3f}", f"{delay_pct:.3f}",
                     f"{delay * 1e12:.3f}", f"{case.tree_slew * 1e12:.3f}", f"{case.pi_slew * 1e12:.3f}",
                     f"{slew_pct:.3f}", f"{slew * 1e12:.3f}", f"{case.far_delay * 1e12:.3f}",
                     f"{case.far_slew * 1e12:.3f}"])
    widths = [max(len(row[index]) for row in [columns, units] + rows) for index in range(len(columns))]

    def format_row(row):
        return "  ".join(cell.ljust(width) if index < 3 else cell.rjust(width)
                         for index, (cell, width) in enumerate(zip(row, widths))).rstrip()

    # Header, table and figures
    text = lines + ["", "Every case is listed below, with the error of the pi against the tree at the driver pin.",
                    "", format_row(columns), format_row(units)]
    text += [format_row(row) for row in rows]
    text += ["", f"Only cases whose error exceeds {limit * 1e12:g} ps are judged. The worst case of each figure:"]
    for kind in ("delay", "slew"):
        value, worst, counted = result[kind]
        name = f"{worst.wire} {worst.edge}" if worst else "none"
        text.append(f"  pi_{kind}_error_pct = {value:.6g}  worst {name}  ({counted} of {len(cases)} cases judged)")
    path.write_text("\n".join(text) + "\n")


def finish(folder, lines, cases, limit):
    folder.mkdir(parents=True, exist_ok=True)
    result = figures(cases, limit)
    write_report(folder / REPORT, lines, cases, result, limit)
    for kind in ("delay", "slew"):
        print(f"pi_{kind}_error_pct = {result[kind][0]:.6g}")
    for kind in ("delay", "slew"):
        worst = result[kind][1]
        print(f"playback_bench: worst {kind} case {worst.wire} {worst.edge}" if worst else
              f"playback_bench: no {kind} case exceeds {limit * 1e12:g} ps", file=sys.stderr)
    print(f"playback_bench: every case is in {folder / REPORT}", file=sys.stderr)


# ----------------------------------------------------------------------
# Bench entry point
# ----------------------------------------------------------------------

def bench(arguments):
    corner = environment("SIGNOFF_CORNER")
    folder = Path(environment("SIGNOFF_DIR"))
    kit = read_toml(Path("kits") / f"{arguments.kit}.toml", "kit description")
    limits = Path(arguments.limits or f"signoff/{arguments.kit}.limits.toml")
    limit = read_limit(limits, kit)

    # Figures of measured cases alone
    if arguments.results:
        cases = read_results(Path(arguments.results), kit["process"], corner)
        check_cases(cases, arguments.results)
        finish(folder, [f"Pi playback of {kit['process']} at {corner}, cases read from {arguments.results}"],
               cases, limit)
        return

    # Corner environment
    vdd = positive(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temperature = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    header_file = environment("SIGNOFF_HEADER")
    if not Path(header_file).is_file():
        raise BenchError(f"{header_file}: SIGNOFF_HEADER file not found")

    # Written Liberty of the corner
    libraries = sorted((Path(arguments.models) / arguments.kit / corner).glob("*.lib"))
    if len(libraries) != 1:
        raise BenchError(f"{Path(arguments.models) / arguments.kit / corner}: {len(libraries)} Liberty files, not one")
    library_path = libraries[0]
    library = parse_liberty(library_path)
    header = read_header(library_path, library)

    # Trees and pi models
    wires = Path(arguments.wires) if arguments.wires else Path("build/wires") / arguments.kit
    trees_path, pi_path = wires / "trees.txt", wires / corner / "pi.txt"
    trees_kit, trees = read_trees(trees_path)
    if trees_kit != kit["process"]:
        raise BenchError(f"{trees_path}: kit {trees_kit}, but the bench runs {kit['process']}")
    check_wires(trees_path, trees, kit)
    missing, every = missing_wires(trees, kit)
    if missing and not arguments.partial:
        raise BenchError(f"{trees_path}: no tree of {missing[0]}, so {len(missing)} of the kit's {every} wires "
                         f"would go unjudged")
    pi_kit, pi_corner, pi_receiver, pi_lines = read_pis(pi_path)
    if pi_kit != kit["process"]:
        raise BenchError(f"{pi_path}: kit {pi_kit}, but the bench runs {kit['process']}")
    if pi_corner != corner:
        raise BenchError(f"{pi_path}: corner {pi_corner}, but the bench runs {corner}")
    receivers = {tree.receiver for tree in trees}
    if receivers != {pi_receiver[:2]}:
        raise BenchError(f"{pi_path}: receiver {pi_receiver[0]} {pi_receiver[1]}, but the trees end in "
                         f"{' '.join(' '.join(receiver) for receiver in sorted(receivers))}")
    capacitance, index_slew, tables, output = read_receiver(library_path, library, *pi_receiver[:2])
    receiver = Receiver(pi_receiver[0], pi_receiver[1], capacitance * header.cap_unit, index_slew, tables, output)
    if abs(pi_receiver[2] - receiver.capacitance) > RECEIVER_MATCH * receiver.capacitance:
        raise BenchError(f"{pi_path}: receiver capacitance {pi_receiver[2]:.9g} F, but {library_path} gives "
                         f"{receiver.cell} {receiver.pin} {receiver.capacitance:.9g} F")
    pis = check_pis(pi_path, pi_lines, trees, pi_receiver)

    # Deck per driver and edge
    drivers = list(dict.fromkeys(tree.driver[0] for tree in trees))
    cells = read_cells(kit, list(dict.fromkeys(drivers + [receiver.cell])))
    decks = []
    for driver in drivers:
        chosen = [tree for tree in trees if tree.driver[0] == driver]
        for input_edge in EDGES:
            deck = Deck(f"playback_{driver}_input_{input_edge}", driver, input_edge, chosen)
            write_deck(deck, folder, kit, cells, pis, receiver, header, vdd, header_file)
            decks.append(deck)

    # Runs and logs
    cases, faults = [], []
    for deck, (log, code) in zip(decks, run_decks(kit, decks)):
        found, deck_faults = judge_log(deck, log, code, temperature, header, vdd)
        cases += found
        faults += [f"{log} {fault}" for fault in deck_faults]
    if faults:
        raise BenchError(f"ngspice run failed, {faults[0]}" + "".join(f"\n  {fault}" for fault in faults[1:]))
    check_cases(cases, folder)

    # Report head lines
    ramps = " and ".join(f"{full_ramp(index_slew, header, edge) * 1e12:.4g} ps {edge}" for edge in EDGES)
    lines = [f"Pi playback of {kit['process']} at {corner}, {len(trees)} wires of {every}, "
             f"{len(decks)} ngspice decks in {folder}",
             f"Trees {trees_path}, pi models {pi_path}, Liberty {library_path}",
             f"Input ramp {ramps} (index slew {index_slew:g} of {receiver.cell}), "
             f"receiver {receiver.cell} {receiver.pin} {receiver.capacitance * 1e15:.6g} fF",
             "Edges are those of the driver output. Slews are stated as in the Liberty, the time between the "
             "slew thresholds over the derate."]
    if missing:
        lines.append(f"Not run: {' '.join(missing)}")
    finish(folder, lines, cases, limit)


def main():
    parser = argparse.ArgumentParser(description="Pi playback bench of the sign-off: pi models against their trees.")
    parser.add_argument("kit", help="kit name under kits/ (sky130 or sg13g2)")
    parser.add_argument("--wires", help="folder of trees.txt and CORNER/pi.txt (default: build/wires/KIT)")
    parser.add_argument("--models", default="models", help="folder of the written Liberty files (default: models)")
    parser.add_argument("--limits", help="limits file (default: signoff/KIT.limits.toml)")
    parser.add_argument("--results", help="case file of measured cases, judged without running ngspice")
    parser.add_argument("--partial", action="store_true", help="accept trees of only some of the kit's wires")
    arguments = parser.parse_args()

    # SIGTERM kills ngspice children
    def terminate(number, frame):
        raise BenchError(f"stopped by signal {number}")
    signal.signal(signal.SIGTERM, terminate)

    try:
        bench(arguments)
    except BenchError as error:
        print(f"playback_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
