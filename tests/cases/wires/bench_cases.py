#!/usr/bin/env python3
# ======================================================================
# bench_cases.py  case trees and pi files of the playback bench tests
# ======================================================================

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]

# Per-length values of the probe in the architecture, with the via stack
# split evenly between the two ends
KITS = {
    "sg13g2": {
        "process": "ihp-sg13g2",
        "prefix":  "sg13g2_",
        "layers":  {"Metal2": (0.440, 73.3e-18, 18.0), "Metal3": (0.440, 65.2e-18, 36.0)},
        "corners": ["typ_1p20V_25C", "typ_1p20V_340K"],
        "library": "ileff_sg13g2_stdcell_{corner}.lib",
    },
    "sky130": {
        "process": "sky130A",
        "prefix":  "sky130_fd_sc_hd__",
        "layers":  {"met1": (0.893, 84.8e-18, 18.6), "met2": (0.893, 78.1e-18, 27.6)},
        "corners": ["tt_025C_1v80", "tt_340K_1v80"],
        "library": "ileff_sky130_fd_sc_hd_{corner}.lib",
    },
}
LENGTHS = [25, 100, 400, 1600]
DRIVERS = {"inv_1": "Y", "buf_8": "X"}
PIECES = 16
FEW = ["Metal2_25_inv_1", "Metal3_400_inv_1", "Metal2_1600_buf_8", "Metal3_1600_buf_8"]


# ----------------------------------------------------------------------
# Trees
# ----------------------------------------------------------------------

def make_tree(kit, layer, length, driver):
    ohms, farads, vias = KITS[kit]["layers"][layer]
    piece_r = ohms * length / PIECES
    piece_c = farads * length / PIECES
    prefix = KITS[kit]["prefix"]

    # Driver pin, the wire's 17 nodes, receiver pin
    names = [DRIVERS[driver]] + [f"wire_{index}" for index in range(PIECES + 1)] + ["A"]
    caps = [0.0] + [piece_c / 2] + [piece_c] * (PIECES - 1) + [piece_c / 2] + [0.0]
    resistors = [(0, 1, vias / 2)]
    resistors += [(index, index + 1, piece_r) for index in range(1, PIECES + 1)]
    resistors += [(PIECES + 1, PIECES + 2, vias / 2)]
    return {
        "name":      f"{layer}_{length}_{driver}",
        "layer":     layer,
        "length":    length * 1e-6,
        "driver":    (prefix + driver, DRIVERS[driver]),
        "receiver":  (prefix + "inv_1", "A"),
        "names":     names,
        "caps":      caps,
        "resistors": resistors,
    }


def all_trees(kit):
    return [make_tree(kit, layer, length, driver)
            for driver in DRIVERS for layer in KITS[kit]["layers"] for length in LENGTHS]


def write_trees(folder, kit, trees, node_count_offset=0):
    lines = ["# Case trees of the playback bench tests, from tests/cases/wires/bench_cases.py",
             f"kit {KITS[kit]['process']}"]
    for tree in trees:
        lines += [f"wire {tree['name']}",
                  f"layer {tree['layer']}",
                  f"length {tree['length']:.9g}",
                  f"driver {tree['driver'][0]} {tree['driver'][1]}",
                  f"receiver {tree['receiver'][0]} {tree['receiver'][1]}",
                  f"nodes {len(tree['names']) + node_count_offset}"]
        lines += [f"node {index} {name} {cap:.9g}" for index, (name, cap) in enumerate(zip(tree["names"], tree["caps"]))]
        lines += [f"resistors {len(tree['resistors'])}"]
        lines += [f"res {start} {end} {ohms:.9g}" for start, end, ohms in tree["resistors"]]
        lines += ["end"]
        # Only the first tree carries a wrong count
        node_count_offset = 0
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trees.txt").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Moments and pi
# ----------------------------------------------------------------------

def pi_model(tree, load):
    caps = list(tree["caps"])
    caps[-1] += load
    count = len(caps)
    parent = [None] * count
    resistance = [0.0] * count
    children = {index: [] for index in range(count)}
    for start, end, ohms in tree["resistors"]:
        parent[end] = start
        resistance[end] = ohms
        children[start].append(end)

    # Voltage moments with 1 V held at the driver pin: each moment is the
    # downstream charge of the one before, pushed through the path resistance
    def next_moment(previous):
        downstream = [caps[index] * previous[index] for index in range(count)]
        for index in reversed(range(1, count)):
            downstream[parent[index]] += downstream[index]
        moment = [0.0] * count
        for index in range(1, count):
            moment[index] = moment[parent[index]] - resistance[index] * downstream[index]
        return moment

    first = next_moment([1.0] * count)
    second = next_moment(first)
    y1 = sum(caps)
    y2 = sum(cap * value for cap, value in zip(caps, first))
    y3 = sum(cap * value for cap, value in zip(caps, second))
    c_far = y2 * y2 / y3
    return y1 - c_far, -y3 * y3 / (y2 ** 3), c_far


# ----------------------------------------------------------------------
# Receiver capacitance of the committed Liberty
# ----------------------------------------------------------------------

def receiver_capacitance(kit, corner):
    path = ROOT / "models" / kit / corner / KITS[kit]["library"].format(corner=corner)
    text = path.read_text()
    cell = text.index(f"cell ({KITS[kit]['prefix']}inv_1)")
    pin = text.index("pin (A)", cell)
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*pf\s*\)", text)
    value = re.search(r"\n\s*capacitance\s*:\s*([\d.eE+-]+)\s*;", text[pin:])
    return float(value.group(1)) * float(unit.group(1)) * 1e-12


def write_pis(folder, kit, corner, trees, kit_line=None, corner_line=None, exchange=False, garble=None,
              receiver_scale=1.0, sum_offset=0.0):
    load = receiver_capacitance(kit, corner)
    lines = ["# Case pi models of the playback bench tests, from tests/cases/wires/bench_cases.py",
             f"kit {kit_line or KITS[kit]['process']}",
             f"corner {corner_line or corner}",
             f"receiver {trees[0]['receiver'][0]} {trees[0]['receiver'][1]} {load * receiver_scale:.9g}"]
    for position, tree in enumerate(trees):
        near, ohms, far = pi_model(tree, load)
        if exchange:
            near, far = far, near

        # The last pi's total is moved by sum_offset of itself
        if position == len(trees) - 1:
            far += sum_offset * (near + far)
        line = f"pi {tree['name']} {near:.9g} {ohms:.9g} {far:.9g}"
        if garble == tree["name"]:
            line = f"pi {tree['name']} {near:.9g} 4x7.1 {far:.9g}"
        lines.append(line)
    target = folder / corner
    target.mkdir(parents=True, exist_ok=True)
    (target / "pi.txt").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Case folders
# ----------------------------------------------------------------------

def main():
    # Every wire of both kits at both corners
    for kit in KITS:
        trees = all_trees(kit)
        folder = HERE / f"bench_{kit}"
        write_trees(folder, kit, trees)
        for corner in KITS[kit]["corners"]:
            write_pis(folder, kit, corner, trees)

    # A few ihp-sg13g2 wires, clean and with the pi capacitances exchanged
    corner = "typ_1p20V_25C"
    few = [tree for tree in all_trees("sg13g2") if tree["name"] in FEW]
    for name, exchange in (("bench_few", False), ("bench_exchanged", True)):
        write_trees(HERE / name, "sg13g2", few)
        write_pis(HERE / name, "sg13g2", corner, few, exchange=exchange)

    # Faulty inputs
    write_trees(HERE / "bench_absent_pi", "sg13g2", few)
    write_trees(HERE / "bench_garbled_pi", "sg13g2", few)
    write_pis(HERE / "bench_garbled_pi", "sg13g2", corner, few, garble=FEW[1])
    write_trees(HERE / "bench_foreign_pi", "sg13g2", few)
    write_pis(HERE / "bench_foreign_pi", "sg13g2", corner, few, kit_line="sky130A")
    write_trees(HERE / "bench_corner_pi", "sg13g2", few)
    write_pis(HERE / "bench_corner_pi", "sg13g2", corner, few, corner_line="typ_1p20V_340K")
    write_trees(HERE / "bench_missing_pi", "sg13g2", few)
    write_pis(HERE / "bench_missing_pi", "sg13g2", corner, few[:2] + few[3:])
    write_trees(HERE / "bench_node_count", "sg13g2", few, node_count_offset=1)
    write_pis(HERE / "bench_node_count", "sg13g2", corner, few)

    # Just past and just inside the receiver (1e-6) and total capacitance (0.1%) matches
    write_trees(HERE / "bench_receiver_past", "sg13g2", few)
    write_pis(HERE / "bench_receiver_past", "sg13g2", corner, few, receiver_scale=1 + 1.5e-6)
    write_trees(HERE / "bench_sum_past", "sg13g2", few)
    write_pis(HERE / "bench_sum_past", "sg13g2", corner, few, sum_offset=1.1e-3)
    write_trees(HERE / "bench_inside", "sg13g2", few)
    write_pis(HERE / "bench_inside", "sg13g2", corner, few, receiver_scale=1 + 0.5e-6, sum_offset=0.9e-3)


if __name__ == "__main__":
    main()
