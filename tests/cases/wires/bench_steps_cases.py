#!/usr/bin/env python3
# ======================================================================
# bench_steps_cases.py  trees at the playback bench's step limit
# ======================================================================

import sys
from pathlib import Path

sys.dont_write_bytecode = True
HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "src" / "wires"))
sys.path.insert(0, str(ROOT / "src" / "spice"))
import bench_cases as cases
import bench_inputs as inputs
import playback_bench as bench

KIT    = "sg13g2"
CORNER = "typ_1p20V_25C"
WIRE   = ("Metal3", 1600, "inv_1")

# First-pass step counts of the two folders, as fractions of MAX_STEPS
MARGINS = {"bench_steps_inside": 0.999, "bench_steps_past": 1.001}


# ----------------------------------------------------------------------
# Step count
# ----------------------------------------------------------------------

def scaled(tree, scale):
    out = dict(tree)
    out["resistors"] = [(start, end, ohms * scale) for start, end, ohms in tree["resistors"]]
    return out


def bench_tree(tree):
    return inputs.Tree(tree["name"], tree["layer"], tree["length"], tree["driver"], tree["receiver"],
                       tree["names"], tree["caps"], tree["resistors"], 1)


def step_counts(tree):
    """First-pass step count of each input edge, as write_deck takes it"""
    kit = inputs.read_toml(ROOT / "kits" / f"{KIT}.toml", "kit description")
    library_path = ROOT / "models" / KIT / CORNER / cases.KITS[KIT]["library"].format(corner=CORNER)
    library = inputs.parse_liberty(library_path)
    header = inputs.read_header(library_path, library)
    receiver_cell, receiver_pin = tree["receiver"]
    capacitance, index_slew, tables, output = bench.read_receiver(library_path, library, receiver_cell, receiver_pin)
    receiver = bench.Receiver(receiver_cell, receiver_pin, capacitance * header.cap_unit, index_slew, tables, output)
    cells = inputs.read_cells(kit, list(dict.fromkeys([tree["driver"][0], receiver_cell])))
    ratio = bench.drive_ratio(kit, cells[tree["driver"][0]], tree["driver"][1], cells[receiver_cell], output)

    candidate = bench_tree(tree)
    settle = (bench.driver_time(receiver, header, (candidate.total_cap() + receiver.capacitance) / ratio)
              + bench.elmore(candidate, receiver.capacitance))
    counts = {}
    for edge in bench.EDGES:
        ramp = inputs.full_ramp(index_slew * header.time_unit, header, edge)
        counts[edge] = (2 * ramp + bench.SETTLE_FACTOR * settle) / (ramp / bench.STEPS_PER_RAMP)
    return counts


def main():
    tree = cases.make_tree(KIT, *WIRE)

    # The count is affine in a common scale of the resistors
    base = max(step_counts(tree).values())
    slope = max(step_counts(scaled(tree, 2.0)).values()) - base
    for folder, margin in MARGINS.items():
        scale = 1.0 + (margin * bench.MAX_STEPS - base) / slope
        chosen = scaled(tree, scale)
        cases.write_trees(HERE / folder, KIT, [chosen])
        cases.write_pis(HERE / folder, KIT, CORNER, [chosen])
        for written in (HERE / folder / "trees.txt", HERE / folder / CORNER / "pi.txt"):
            lines = written.read_text().split("\n")
            lines[0] = lines[0].replace("bench_cases.py", "bench_steps_cases.py")
            written.write_text("\n".join(lines))
        counts = step_counts(chosen)
        print(f"{folder}: resistors x {scale:.6g}, "
              + ", ".join(f"{counts[edge]:.6g} steps input {edge}" for edge in bench.EDGES))


if __name__ == "__main__":
    main()
