#!/usr/bin/env python3
# ======================================================================
# bench_checks.py  playback bench checks run without ngspice
# ======================================================================

import argparse
import sys
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src" / "wires"))
sys.path.insert(0, str(ROOT / "src" / "spice"))
import bench_inputs as inputs
import playback_bench as bench

# Supply and temperature of ihp-sg13g2 at typ_1p20V_25C
VDD         = 1.2
TEMPERATURE = 25.0


def small_tree(name):
    return inputs.Tree(name, "Metal2", 25e-6, ("sg13g2_inv_1", "Y"), ("sg13g2_inv_1", "A"),
                       ["Y", "A"], [0.0, 1e-15], [(0, 1, 100.0)], 1)


def small_deck(names):
    return bench.Deck("playback_sg13g2_inv_1_input_rise", "sg13g2_inv_1", "rise",
                      [small_tree(name) for name in names])


def unit_header():
    half = {edge: 0.5 for edge in bench.EDGES}
    return inputs.Header(1e-9, 1e-12, half, half, {edge: 0.2 for edge in bench.EDGES},
                         {edge: 0.8 for edge in bench.EDGES}, 1.0)


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

def judge(arguments):
    cases, faults = bench.judge_log(small_deck(arguments.wires), Path(arguments.log), 0, TEMPERATURE,
                                    unit_header(), VDD)
    # Any fault voids the deck's cases, as in the bench
    for fault in faults:
        print(f"fault {fault}")
    if faults:
        return 1
    for case in cases:
        print(f"case {case.wire} {case.edge} {case.tree_delay!r} {case.tree_slew!r} {case.pi_delay!r} "
              f"{case.pi_slew!r}")
    return 0


def steps(arguments):
    bench.check_steps(small_deck(["Metal2_25_inv_1"]), float(arguments.stop), float(arguments.step), 3.7e-15)
    print("steps within the limit")
    return 0


def row(arguments):
    path = Path(arguments.liberty)
    library = inputs.parse_liberty(path)
    cells = [cell for cell in library.children("cell") if cell.args == [arguments.cell]]
    if len(cells) != 1:
        raise bench.BenchError(f"{path}: no single cell {arguments.cell}")
    tables = [group for pin in cells[0].children("pin") for timing in pin.children("timing")
              for group in timing.children("cell_rise")]
    if len(tables) != 1:
        raise bench.BenchError(f"{path}: {arguments.cell} has no single cell_rise")
    table = inputs.read_table(path, library, tables[0])
    for load in arguments.loads:
        print(f"row {load} {inputs.row_at(table, float(load))!r}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Checks of the playback bench on given inputs.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("log", help="judge one log of a deck of the named wires")
    command.add_argument("log")
    command.add_argument("wires", nargs="+")
    command.set_defaults(run=judge)
    command = commands.add_parser("steps", help="step count of a first pass")
    command.add_argument("stop")
    command.add_argument("step")
    command.set_defaults(run=steps)
    command = commands.add_parser("row", help="first row of a cell's cell_rise at given loads")
    command.add_argument("liberty")
    command.add_argument("cell")
    command.add_argument("loads", nargs="+")
    command.set_defaults(run=row)
    arguments = parser.parse_args()

    try:
        return arguments.run(arguments)
    except bench.BenchError as error:
        print(f"bench_checks: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
