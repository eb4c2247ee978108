# ======================================================================
# bench_inputs.py  input files of the sign-off benches
# ======================================================================

import argparse
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bench_support import BenchError, environment, number, positive, spice

EDGES = ["rise", "fall"]
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}


# ----------------------------------------------------------------------
# Command line, kit and limits
# ----------------------------------------------------------------------

def bench_parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("kit", help="kit name under kits/ (sky130 or sg13g2)")
    parser.add_argument("--models", default="models", help="folder of the written Liberty files (default: models)")
    parser.add_argument("--limits", help="limits file (default: signoff/KIT.limits.toml)")
    parser.add_argument("--results", help="case file of measured cases, judged without running ngspice")
    return parser


def bench_setting(arguments):
    """Corner, output folder, kit description and absolute arc error limit of a run"""
    corner = environment("SIGNOFF_CORNER")
    folder = Path(environment("SIGNOFF_DIR"))
    kit = read_toml(Path("kits") / f"{arguments.kit}.toml", "kit description")
    limit = read_limit(Path(arguments.limits or f"signoff/{arguments.kit}.limits.toml"), kit)
    return corner, folder, kit, limit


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


def full_ramp(slew, header, edge):
    """Full-swing time of a saturated ramp whose Liberty slew is slew seconds"""
    return slew * header.derate / (header.slew_upper[edge] - header.slew_lower[edge])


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


def library_cell(path, library, cell):
    cells = [group for group in library.children("cell") if group.args == [cell]]
    if len(cells) != 1:
        raise BenchError(f"{path}: {len(cells)} cells named {cell}, not one")
    return cells[0]


def pin_capacitance(path, library, cell, pin):
    """Capacitance of an input pin, Liberty units"""
    pins = [group for group in library_cell(path, library, cell).children("pin") if group.args == [pin]]
    if len(pins) != 1:
        raise BenchError(f"{path}: {cell} has {len(pins)} pins named {pin}, not one")
    entry = pins[0].attribute("capacitance")
    if entry is None or len(entry[0]) != 1:
        raise BenchError(f"{path}:{pins[0].line}: {cell} pin {pin} has no capacitance")
    return positive(entry[0][0], f"{path}:{entry[1]}")


def timed_outputs(cell, related=None):
    """Output pins with a timing group, of any input or of the related one"""
    outputs = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            entry = timing.attribute("related_pin")
            if related is None or (entry and related in " ".join(entry[0]).split()):
                outputs += [name for name in pin.args if name not in outputs]
    return outputs


def corner_library(models, kit_name, corner):
    """The one written Liberty of a corner, its library group and header"""
    folder = Path(models) / kit_name / corner
    libraries = sorted(folder.glob("*.lib"))
    if len(libraries) != 1:
        raise BenchError(f"{folder}: {len(libraries)} Liberty files, not one")
    library = parse_liberty(libraries[0])
    return libraries[0], library, read_header(libraries[0], library)


# ----------------------------------------------------------------------
# Line files and trees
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

    def elements(self, prefix):
        """Resistors and node capacitors, nodes named prefix_N"""
        lines = [f"R{prefix}_{number} {prefix}_{start} {prefix}_{end} {spice(ohms)}"
                 for number, (start, end, ohms) in enumerate(self.resistors)]
        return lines + [f"C{prefix}_{node} {prefix}_{node} 0 {spice(cap)}"
                        for node, cap in enumerate(self.caps) if cap > 0]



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

    def take_words(self, keyword, least):
        """Line of keyword with least fields or more, such as one ending in free text"""
        if self.done():
            raise BenchError(f"{self.path}: ends where '{keyword}' is expected")
        line_number, words = self.lines[self.position]
        if words[0] != keyword or len(words) < least + 1:
            raise BenchError(f"{self.path}:{line_number}: expected '{keyword}' with {least} fields or more, "
                             f"found '{' '.join(words)}'")
        self.position += 1
        return words[1:], f"{self.path}:{line_number}"


def count_field(text, where):
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{where}: garbled count '{text}'")
    return int(text)


def line_file(path, what):
    if not path.is_file():
        raise BenchError(f"{path}: {what} not found")
    return Cursor(path, content_lines(path))


def kit_and_corner(cursor, process, corner):
    """Takes the kit and corner lines, which must name the run's"""
    (kit,), where = cursor.take("kit", 1)
    if kit != process:
        raise BenchError(f"{where}: kit {kit}, but the bench runs {process}")
    (name,), where = cursor.take("corner", 1)
    if name != corner:
        raise BenchError(f"{where}: corner {name}, but the bench runs {corner}")


def results_cursor(path, process, corner):
    cursor = line_file(path, "results file")
    kit_and_corner(cursor, process, corner)
    return cursor


def read_trees(path):
    cursor = line_file(path, "trees file")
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


def read_kit_trees(path, kit):
    trees_kit, trees = read_trees(path)
    if trees_kit != kit["process"]:
        raise BenchError(f"{path}: kit {trees_kit}, but the bench runs {kit['process']}")
    return trees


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


def connections(kit, cell, output, switching=None, ties=None, input_node="in"):
    """Nodes of the cell's ports: supplies by name, the output pin, the switching input and the tied ones"""
    power, ground = kit["ports"]["power"], kit["ports"]["ground"]
    ties = ties or {}
    if output not in cell.ports:
        raise BenchError(f"{cell.name} has no port {output}")
    inputs = [port for port in cell.ports if port not in power + ground + [output]]
    if switching is None:
        if len(inputs) != 1:
            raise BenchError(f"{cell.name} has inputs {' '.join(inputs) or 'none'}, not exactly one")
        switching = inputs[0]
    for port in [switching, *ties]:
        if port not in inputs:
            raise BenchError(f"{cell.name} has no input {port}")
    loose = [port for port in inputs if port != switching and port not in ties]
    if loose:
        raise BenchError(f"{cell.name} input {loose[0]} is neither switched nor tied")

    # Port order of the subcircuit
    nodes = []
    for port in cell.ports:
        if port in power:
            nodes.append("vdd")
        elif port in ground:
            nodes.append("0")
        elif port == output:
            nodes.append("{out}")
        elif port == switching:
            nodes.append(input_node)
        else:
            nodes.append("vdd" if ties[port] else "0")
    return " ".join(nodes)
