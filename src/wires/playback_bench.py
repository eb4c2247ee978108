#!/usr/bin/env python3
# ======================================================================
# playback_bench.py  pi models against full trees in ngspice
# ======================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Shared bench code, no bytecode
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
from bench_support import (BenchError, check_log as read_log, check_measured, check_steps as steps_within,
                           corner_environment, edge_measures, fail_runs, figure_lines, finite_numbers, input_trigger, number,
                           positive, render, run_decks, run_main, settle_line, spice, spice_value, table_lines, worst)
from bench_inputs import (EDGES, bench_parser, bench_setting, connections, corner_library, full_ramp, library_cell,
                          line_file, pin_capacitance, read_cells, read_kit_trees, read_table, results_cursor, row_at,
                          timed_outputs)

DECK = Path("decks/wire_playback.sp")
REPORT = "wires_playback.txt"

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


@dataclass
class Receiver:
    cell: str
    pin: str
    capacitance: float   # in farads
    index_slew: float    # smallest slew, Liberty time unit
    tables: dict         # delay and transition tables
    output: str          # output pin of the cell


def read_receiver(path, library, cell, pin):
    capacitance = pin_capacitance(path, library, cell, pin)

    # Tables of every arc
    tables = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    group = library_cell(path, library, cell)
    outputs = timed_outputs(group)
    for output in group.children("pin"):
        for timing in output.children("timing"):
            for table in timing.groups:
                if table.name in tables:
                    tables[table.name].append(read_table(path, library, table))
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
class Pi:
    near: float
    ohms: float
    far: float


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
    cursor = line_file(path, "pi file")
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


# ----------------------------------------------------------------------
# Deck writing
# ----------------------------------------------------------------------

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
    lines += tree.elements(f"tree{index}")
    lines += [f"Ctree{index}_load {tree_node(len(tree.nodes) - 1)} 0 {spice(load)}",
              f"Xpi{index} {connection.format(out=f'pi{index}_near')} {cell}",
              f"Cpi{index}_near pi{index}_near 0 {spice(pi.near)}",
              f"Rpi{index} pi{index}_near pi{index}_far {spice(pi.ohms)}",
              f"Cpi{index}_far pi{index}_far 0 {spice(pi.far)}",
              ""]
    return lines


def settle_lines(index, tree, header, vdd):
    return [settle_line(node, header, vdd)
            for node in (f"tree{index}_0", f"pi{index}_near", f"tree{index}_{len(tree.nodes) - 1}")]


def measure_lines(index, tree, header, vdd, input_edge, start):
    trigger = input_trigger("in", header, vdd, input_edge, start)
    far = f"tree{index}_{len(tree.nodes) - 1}"
    lines = [f"* {tree.name}",
             f"let start_tree{index} = v(tree{index}_0)[0]",
             f"let start_pi{index} = v(pi{index}_near)[0]",
             f'echo "ileff: start {index} $&start_tree{index} $&start_pi{index}"',
             f"if start_tree{index} lt {spice(vdd * header.output_threshold['rise'])}"]
    for edge in EDGES:
        if edge == "fall":
            lines.append("else")
        names = []
        for label, node in (("tree", f"tree{index}_0"), ("pi", f"pi{index}_near"), ("far", far)):
            names += [f"{label}_delay{index}", f"{label}_slew{index}"]
            lines += edge_measures(f"{label}_delay{index}", f"{label}_slew{index}", trigger, node, edge, header,
                                   vdd, start)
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
    slowest = max(deck.trees, key=lambda tree: elmore(tree, load))
    steps_within(deck.name, stop, step, MAX_STEPS, f"Elmore delay of {slowest.name} {elmore(slowest, load):.3g} s")


def write_deck(deck, folder, kit, cells, pis, receiver, header, vdd, header_file):
    # Driver and ramp
    cell = cells[deck.driver]
    output = deck.trees[0].driver[1]
    connection = connections(kit, cell, output)
    ramp = full_ramp(receiver.index_slew * header.time_unit, header, deck.input_edge)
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
# Log check
# ----------------------------------------------------------------------

def check_log(path, exit_code, temperature, count):
    """Initial levels and measured cases of one log"""
    starts, cases = {}, {}

    def take(line, where):
        start, case = START_LINE.match(line), CASE_LINE.match(line)
        if start:
            index, levels = int(start.group(1)), finite_numbers(start.group(2, 3))
            if index in starts or levels is None:
                return f"{where}: {line}"
            starts[index] = levels
        elif case:
            index, values = int(case.group(1)), finite_numbers(case.group(3).split())
            if index in cases or values is None:
                return f"{where}: {line}"
            cases[index] = (case.group(2), values)
        else:
            return f"{where}: unparsed line {line}"
        return None

    faults = read_log(path, exit_code, temperature, (1, PASSES), take)
    for index in range(count):
        if index not in starts:
            faults.append(f"no initial levels of case {index}")
        if index not in cases:
            faults.append(f"no measured values of case {index}")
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
    check_measured(cases, where, lambda case: f"{case.wire} {case.edge}", ("tree_delay", "tree_slew"))


def figures(cases, limit):
    """Worst relative error of delay and slew among the cases past the absolute limit"""
    result = {}
    for kind in ("delay", "slew"):
        counted = [case for case in cases if case.error(kind)[0] > limit]
        found = worst(counted, lambda case: case.error(kind)[1], lambda case: (case.wire, case.edge))
        result[kind] = (found.error(kind)[1] if found else 0.0, found, len(counted))
    return result


def read_results(path, process, corner):
    cursor = results_cursor(path, process, corner)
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

    # Header, table and figures
    text = lines + ["", "Every case is listed below, with the error of the pi against the tree at the driver pin.", ""]
    text += table_lines(columns, units, rows, 3)
    text += ["", f"Only cases whose error exceeds {limit * 1e12:g} ps are judged. The worst case of each figure:"]
    text += figure_lines([(f"pi_{kind}_error_pct", result[kind][0],
                           f"{result[kind][1].wire} {result[kind][1].edge}" if result[kind][1] else "none",
                           result[kind][2]) for kind in ("delay", "slew")], len(cases))
    path.write_text("\n".join(text) + "\n")


def finish(folder, lines, cases, limit):
    folder.mkdir(parents=True, exist_ok=True)
    result = figures(cases, limit)
    write_report(folder / REPORT, lines, cases, result, limit)
    for kind in ("delay", "slew"):
        print(f"pi_{kind}_error_pct = {result[kind][0]:.6g}")
    for kind in ("delay", "slew"):
        found = result[kind][1]
        print(f"playback_bench: worst {kind} case {found.wire} {found.edge}" if found else
              f"playback_bench: no {kind} case exceeds {limit * 1e12:g} ps", file=sys.stderr)
    print(f"playback_bench: every case is in {folder / REPORT}", file=sys.stderr)


# ----------------------------------------------------------------------
# Bench entry point
# ----------------------------------------------------------------------

def bench(arguments):
    corner, folder, kit, limit = bench_setting(arguments)

    # Figures of measured cases alone
    if arguments.results:
        cases = read_results(Path(arguments.results), kit["process"], corner)
        check_cases(cases, arguments.results)
        finish(folder, [f"Pi playback of {kit['process']} at {corner}, cases read from {arguments.results}"],
               cases, limit)
        return

    # Corner and its written Liberty
    vdd, temperature, header_file = corner_environment()
    library_path, library, header = corner_library(arguments.models, arguments.kit, corner)

    # Trees and pi models
    wires = Path(arguments.wires) if arguments.wires else Path("build/wires") / arguments.kit
    trees_path, pi_path = wires / "trees.txt", wires / corner / "pi.txt"
    trees = read_kit_trees(trees_path, kit)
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
    runs = [(deck.name, deck.folder, DECK) for deck in decks]
    for deck, (log, code) in zip(decks, run_decks(kit, runs, "playback_bench")):
        found, deck_faults = judge_log(deck, log, code, temperature, header, vdd)
        cases += found
        faults += [f"{log} {fault}" for fault in deck_faults]
    fail_runs(faults)
    check_cases(cases, folder)

    # Report head lines
    ramps = " and ".join(f"{full_ramp(index_slew * header.time_unit, header, edge) * 1e12:.4g} ps {edge}"
                         for edge in EDGES)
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
    parser = bench_parser("Pi playback bench of the sign-off: pi models against their trees.")
    parser.add_argument("--wires", help="folder of trees.txt and CORNER/pi.txt (default: build/wires/KIT)")
    parser.add_argument("--partial", action="store_true", help="accept trees of only some of the kit's wires")
    return run_main("playback_bench", bench, parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
