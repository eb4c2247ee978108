#!/usr/bin/env python3
# ======================================================================
# stage_cases.py  stage files of the stage bench tests
# ======================================================================

import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.dont_write_bytecode = True
HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "wires"))
sys.path.insert(0, str(ROOT / "src" / "spice"))
import bench_cases
import bench_inputs as inputs

KIT      = "sg13g2"
PROCESS  = "ihp-sg13g2"
CORNER   = "typ_1p20V_25C"
LIBRARY  = ROOT / "models" / KIT / CORNER / f"ileff_sg13g2_stdcell_{CORNER}.lib"
TREES    = ROOT / "tests" / "cases" / "wires" / "bench_sg13g2" / "trees.txt"
DRIVER   = ("sg13g2_inv_1", "A", "Y")
RECEIVER = ("sg13g2_inv_1", "A")
WIRES    = ["Metal2_25_inv_1", "Metal2_400_inv_1", "Metal3_1600_inv_1"]
LONG     = ["Metal3_1600_inv_1"]
EDGES    = {"rise": "fall", "fall": "rise"}

# Stage model iteration, as section 7 of the architecture gives it
CEFF_TOLERANCE = 1e-3
CEFF_LIMIT     = 50


# ----------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------

def table(library, group):
    templates = {entry.args[0]: entry for entry in library.children("lu_table_template") if entry.args}
    template = templates.get(group.args[0])
    entry = lambda name: group.attribute(name) or template.attribute(name)
    index = lambda name: [float(value) for value in entry(name)[0][0].split(",")]
    rows = [[float(value) for value in row.split(",")] for row in group.attribute("values")[0]]
    return index("index_1"), index("index_2"), rows


def lookup(grid, slew, load):
    """Bilinear in the two nearest points of each index, linear past the ends"""
    slews, loads, rows = grid

    def bounds(points, value):
        upper = next((index for index, point in enumerate(points) if point >= value), len(points) - 1)
        upper = min(max(upper, 1), len(points) - 1)
        return upper - 1, upper, (value - points[upper - 1]) / (points[upper] - points[upper - 1])

    row0, row1, u = bounds(slews, slew)
    column0, column1, v = bounds(loads, load)
    return ((1 - u) * (1 - v) * rows[row0][column0] + (1 - u) * v * rows[row0][column1]
            + u * (1 - v) * rows[row1][column0] + u * v * rows[row1][column1])


def arc_tables(library, cell, pin, output):
    group = [entry for entry in library.children("cell") if entry.args == [cell]][0]
    timings = [timing for entry in group.children("pin") if entry.args == [output]
               for timing in entry.children("timing") if timing.attribute("related_pin")[0][0] == pin]
    return {entry.name: table(library, entry) for entry in timings[0].groups
            if entry.name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


# ----------------------------------------------------------------------
# Stage model
# ----------------------------------------------------------------------

def moments(tree, load):
    """First two voltage moments at the receiver pin, and the pi model, of the tree with load added there"""
    shape = {"caps": list(tree.caps), "resistors": tree.resistors}
    near, ohms, far = bench_cases.pi_model(shape, load)
    caps = list(tree.caps)
    caps[-1] += load
    parent, resistance = [None] * len(caps), [0.0] * len(caps)
    for start, end, value in tree.resistors:
        parent[end], resistance[end] = start, value

    def next_moment(previous):
        downstream = [cap * value for cap, value in zip(caps, previous)]
        for index in reversed(range(1, len(caps))):
            downstream[parent[index]] += downstream[index]
        moment = [0.0] * len(caps)
        for index in range(1, len(caps)):
            moment[index] = moment[parent[index]] - resistance[index] * downstream[index]
        return moment

    first = next_moment([1.0] * len(caps))
    second = next_moment(first)
    return first[-1], second[-1], (near, ohms, far)


def ramp_crossing(m1, m2, ramp, threshold):
    """Crossing time of a saturated ramp through the two-pole match of moments m1 and m2"""
    b1, b2 = -m1, m1 * m1 - m2
    root = math.sqrt(b1 * b1 - 4 * b2)
    p1, p2 = (-b1 + root) / (2 * b2), (-b1 - root) / (2 * b2)

    def integral(time):
        if time <= 0:
            return 0.0
        return time + (p2 / p1 * math.expm1(p1 * time) - p1 / p2 * math.expm1(p2 * time)) / (p1 - p2)

    response = lambda time: (integral(time) - integral(time - ramp)) / ramp
    low, high = 0.0, ramp + 50 * b1
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < threshold else (low, middle)
    return (low + high) / 2


def stage_model(tables, header, tree, load, input_slew, output_edge):
    """Ceff, iterations, driver delay, wire delay and slew of the table driver"""
    m1, m2, (near, ohms, far) = moments(tree, load)
    units = lambda farads: farads / header.cap_unit
    slew_in = input_slew / header.time_unit
    threshold = header.output_threshold[output_edge]
    transition = tables[f"{output_edge}_transition"]
    ceff = near + far
    for iteration in range(1, CEFF_LIMIT + 1):
        ramp = inputs.full_ramp(lookup(transition, slew_in, units(ceff)) * header.time_unit, header, output_edge)
        time, tau = threshold * ramp, ohms * far
        following = near + far * (1 - tau / time * (1 - math.exp(-time / tau)))
        moved = abs(following - ceff) / ceff
        ceff = following
        if moved < CEFF_TOLERANCE:
            break
    else:
        raise RuntimeError(f"{tree.name}: Ceff did not settle in {CEFF_LIMIT} iterations")
    slew = lookup(transition, slew_in, units(ceff)) * header.time_unit
    ramp = inputs.full_ramp(slew, header, output_edge)
    driver = lookup(tables[f"cell_{output_edge}"], slew_in, units(ceff)) * header.time_unit
    wire = ramp_crossing(m1, m2, ramp, threshold) - threshold * ramp
    return ceff, iteration, driver, wire, slew


# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

def spef(tree):
    last = len(tree.nodes) - 1
    node = lambda index: "drv:Y" if index == 0 else "rcv:A" if index == last else f"w0:{index}"
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "stage"', '*DATE "undated"', '*VENDOR "ileff"',
             '*PROGRAM "stage_cases"', '*VERSION "test"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             f"*D_NET w0 {tree.total_cap() * 1e15:.9g}", "", "*CONN", f"*I drv:Y O *D {DRIVER[0]}",
             f"*I rcv:A I *D {RECEIVER[0]}", "", "*CAP"]
    caps = [(index, cap) for index, cap in enumerate(tree.caps) if cap > 0]
    lines += [f"{number} {node(index)} {cap * 1e15:.9g}" for number, (index, cap) in enumerate(caps, 1)]
    lines += ["", "*RES"]
    lines += [f"{number} {node(start)} {node(end)} {ohms:.9g}"
              for number, (start, end, ohms) in enumerate(tree.resistors, 1)]
    return "\n".join(lines + ["*END", ""])


def opensta(tree, input_slew, header):
    """OpenSTA's Ceff, driver delay, driver slew and wire delay of each output edge (dmp_ceff_elmore)"""
    marks = {"rise": "^", "fall": "v"}
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "stage.spef").write_text(spef(tree))
        (folder / "stage.v").write_text(f"module stage (in, out);\n  input in;\n  output out;\n  wire w0;\n"
                                        f"  {DRIVER[0]} drv (.A(in), .Y(w0));\n"
                                        f"  {RECEIVER[0]} rcv (.A(w0), .Y(out));\nendmodule\n")
        script = [f"read_liberty {LIBRARY}", "read_verilog stage.v", "link_design stage", "read_spef stage.spef",
                  f"set_input_transition {input_slew / header.time_unit:.9g} [get_ports in]",
                  "report_dcalc -from drv/A -to drv/Y -digits 9"]
        script += [f"report_checks -unconstrained -digits 9 -fields {{slew input_pins}} -{edge}_through rcv/A"
                   for edge in marks]
        (folder / "stage.tcl").write_text("\n".join(script + ["exit", ""]))
        text = subprocess.run(["sta", "-no_init", "-exit", "stage.tcl"], cwd=folder, capture_output=True, text=True,
                              check=True).stdout

    # Ceff of each arc, then delay and slew of each path
    figures = {}
    for edge, mark in marks.items():
        ceff = re.search(rf"A [v^] -> Y {re.escape(mark)}\nPi model .*Ceff=(\S+)\n", text)
        driver = re.search(rf"\n +(\S+) +(\S+) +\S+ {re.escape(mark)} drv/Y ", text)
        wire = re.search(rf"\n +\S+ +(\S+) +\S+ {re.escape(mark)} rcv/A ", text)
        if not (ceff and driver and wire):
            raise RuntimeError(f"OpenSTA output of {tree.name} {edge} not understood:\n{text}")
        figures[edge] = (float(ceff.group(1)) * header.cap_unit, float(driver.group(2)) * header.time_unit,
                         float(driver.group(1)) * header.time_unit, float(wire.group(1)) * header.time_unit)
    return figures


# ----------------------------------------------------------------------
# Stage files
# ----------------------------------------------------------------------

def cases(wires, header, library, trees, receiver):
    tables = arc_tables(library, *DRIVER)
    input_slew = tables["cell_rise"][0][0] * header.time_unit
    found = []
    for wire in wires:
        tree = trees[wire]
        total = tree.total_cap() + receiver
        sta = opensta(tree, input_slew, header)
        for input_edge, output_edge in EDGES.items():
            model = stage_model(tables, header, tree, receiver, input_slew, output_edge)
            found.append((input_edge, output_edge, input_slew, wire, total, model, sta[output_edge]))
    return found


def stage_text(found, header_lines, ceff_total=False):
    lines = list(header_lines)
    for index, (input_edge, output_edge, slew, wire, total, model, sta) in enumerate(found):
        ceff, iterations, driver, wire_delay, driver_slew = model
        ceff = total if ceff_total else ceff
        lines.append(f"case {index} {DRIVER[0]} {DRIVER[1]} - {input_edge} {output_edge} {slew:.9g} {wire} "
                     f"{total:.9g} {ceff:.9g} {iterations} {driver:.9g} {wire_delay:.9g} {driver + wire_delay:.9g} "
                     f"{driver_slew:.9g}")
        lines.append(f"sta {index} {' '.join(f'{value:.9g}' for value in sta)}")
    return "\n".join(lines) + "\n"


def write(name, text):
    target = HERE / name / CORNER
    target.mkdir(parents=True, exist_ok=True)
    (target / "stages.txt").write_text(text)


def main():
    library = inputs.parse_liberty(LIBRARY)
    header = inputs.read_header(LIBRARY, library)
    trees = {tree.name: tree for tree in inputs.read_trees(TREES)[1]}
    receiver = inputs.pin_capacitance(LIBRARY, library, *RECEIVER) * header.cap_unit
    head = ["# ======================================================================",
            f"# stages.txt  stage cases of {PROCESS} at {CORNER}",
            "# ======================================================================",
            "# Generated by tests/cases/stages/stage_cases.py: the table driver and Ceff match of the",
            "# architecture in Python, OpenSTA 3.1 dmp_ceff_elmore on the same Liberty and trees",
            f"kit {PROCESS}", f"corner {CORNER}", f"receiver {RECEIVER[0]} {RECEIVER[1]} {receiver:.9g}"]

    # Real runs: the model, and Ceff equal to the total on the long wire
    found = cases(WIRES, header, library, trees, receiver)
    clean = stage_text(found, head)
    write("stages_sg13g2", clean)
    write("stages_ceff_total", stage_text([case for case in found if case[3] in LONG], head, ceff_total=True))

    # Faulty files, one fault each
    lines = clean.split("\n")
    first = next(index for index, line in enumerate(lines) if line.startswith("case 0 "))
    receiver_line = next(index for index, line in enumerate(lines) if line.startswith("receiver "))
    kit_line = next(index for index, line in enumerate(lines) if line.startswith("kit "))

    def edited(number, text):
        changed = list(lines)
        changed[number] = text
        return "\n".join(changed)

    words = lines[first].split()
    write("stages_garbled", edited(first, " ".join(words[:10] + ["1.2x3e-14"] + words[11:])))
    write("stages_foreign", edited(kit_line, "kit sky130A"))
    write("stages_fields", edited(first, " ".join(words[:-1])))
    write("stages_order", edited(first, " ".join(["case", "1"] + words[2:])))
    write("stages_no_sta", edited(first + 1, "# sta line left out"))
    write("stages_tree", edited(first, " ".join(words[:8] + ["Metal2_800_inv_1"] + words[9:])))
    write("stages_total", edited(first, " ".join(words[:9] + [f"{float(words[9]) * 1.0011:.9g}"] + words[10:])))
    write("stages_total_inside", edited(first, " ".join(words[:9] + [f"{float(words[9]) * 1.0009:.9g}"] + words[10:])))
    write("stages_receiver", edited(receiver_line, f"receiver {RECEIVER[0]} {RECEIVER[1]} {receiver * 1.0000015:.9g}"))
    write("stages_no_case", "\n".join(lines[:receiver_line + 1]) + "\n")

    for case in found:
        print(f"{case[3]} input {case[0]}: Ceff {case[5][0] * 1e15:.4f} fF of {case[4] * 1e15:.4f} fF, "
              f"OpenSTA {case[6][0] * 1e15:.4f} fF")


if __name__ == "__main__":
    main()
