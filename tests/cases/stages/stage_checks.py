#!/usr/bin/env python3
# ======================================================================
# stage_checks.py  stage bench checks and the load sweep
# ======================================================================

import argparse
import math
import re
import sys
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[3]
for folder in ("stages", "spice"):
    sys.path.insert(0, str(ROOT / "src" / folder))
import bench_inputs as inputs
import bench_support as support
import stage_bench as bench

# Supply (V) and temperature (C) of ihp-sg13g2 at typ_1p20V_25C
VDD, TEMPERATURE = 1.2, 25.0

# Second simulation: whole femtofarads around the bisected reference
SWEEP_DECK    = Path("decks/stage_sweep.sp")
SWEEP_SPACING = 1e-15
SWEEP_BELOW   = 2
SWEEP_POINTS  = 6
SWEEP_LINE    = re.compile(r"^ileff: sweep (\S+) (\S+)$")


def small_deck():
    stage = bench.Stage("sg13g2_inv_1", "A", "-", "rise", "fall", 18.6e-12, "Metal3_1600_inv_1", 108.07e-15,
                        95.39e-15, 225.6e-12, 41.4e-12, 267.0e-12, 288.1e-12)
    return bench.Deck("sg13g2_inv_1_input_rise", "sg13g2_inv_1", "rise", [0], [stage], ["Y"])


# ----------------------------------------------------------------------
# Logs of the bench's decks
# ----------------------------------------------------------------------

def judge(arguments):
    judges = {"trees": bench.judge_trees, "lumped": bench.judge_lumped}
    values, faults = judges[arguments.kind](small_deck(), Path(arguments.log), 0, TEMPERATURE, VDD)
    for fault in faults:
        print(f"fault {fault}")
    if faults:
        raise support.BenchError(f"{len(faults)} faults in {arguments.log}")
    for number, found in values.items():
        print(f"case {number} {found!r}")


# ----------------------------------------------------------------------
# Load sweep
# ----------------------------------------------------------------------

def crossing(points, target):
    """Load whose delay equals the target, linear between the two swept loads around it"""
    for (load, delay), (next_load, next_delay) in zip(points, points[1:]):
        if (delay - target) * (next_delay - target) <= 0 and delay != next_delay:
            return load + (target - delay) * (next_load - load) / (next_delay - delay)
    raise support.BenchError(f"the target delay {target:g} s lies outside the swept delays "
                             f"{' '.join(f'{delay:g}' for _, delay in points)}")


def sweep_points(log, exit_code):
    points = []

    def take(line, where):
        match = SWEEP_LINE.match(line)
        values = support.finite_numbers(match.groups()) if match else None
        if values is None:
            return f"{where}: {line}"
        points.append(tuple(values))
        return None

    analyses = (1 + SWEEP_POINTS, bench.PASSES + SWEEP_POINTS)
    faults = support.check_log(log, exit_code, TEMPERATURE, analyses, take)
    if len(points) != SWEEP_POINTS:
        faults.append(f"{len(points)} sweep lines, not {SWEEP_POINTS}")
    support.fail_runs([f"{log} {fault}" for fault in faults])
    return points


def sweep(arguments):
    """Runs the sweep deck at one case of a bench run and sets its crossing against the bisection"""
    vdd, _, header_file = support.corner_environment()
    corner = support.environment("SIGNOFF_CORNER")
    kit = inputs.read_toml(ROOT / "kits" / f"{arguments.kit}.toml", "kit description")
    library_path, library, header = inputs.corner_library(ROOT / "models", arguments.kit, corner)
    _, _, cases = bench.read_results(Path(arguments.results), kit["process"], corner)
    number = int(arguments.case)
    case = cases[number]
    stage = case.stage

    # One lumped load, its step and first stop time as the bench takes them
    output = inputs.timed_outputs(inputs.library_cell(library_path, library, stage.cell), stage.pin)[0]
    cells = inputs.read_cells(kit, [stage.cell])
    deck = bench.Deck(f"sweep_{number}", stage.cell, stage.input_edge, [number], [stage], [output])
    bench.plan(deck, header)
    first = (math.floor(case.reference / SWEEP_SPACING) - SWEEP_BELOW) * SWEEP_SPACING
    last = first + (SWEEP_POINTS - 1) * SWEEP_SPACING
    values = bench.deck_values(deck, header, vdd, header_file, bench.lumped_instance(kit, cells, deck, 0, last),
                               [support.settle_line("lump0", header, vdd)])
    values.update({"first": support.spice(first), "points": SWEEP_POINTS, "spacing": support.spice(SWEEP_SPACING),
                   "measure": bench.lumped_delay(deck, 0, header, vdd)})
    folder = Path(arguments.folder)
    bench.write_files(deck, folder, kit, cells, SWEEP_DECK, values)
    [(log, code)] = support.run_decks(kit, [(deck.name, folder, SWEEP_DECK)], "stage_checks")

    # Crossing of the tree's driver-pin delay
    points = sweep_points(log, code)
    swept = crossing(points, case.a_driver)
    print(f"sweep {stage.name()}: bisection {case.reference!r} F, sweep {swept!r} F, "
          f"difference {(swept - case.reference) / case.reference * 100:.4f} %")


def cross(arguments):
    points = [tuple(float(value) for value in pair.split(":")) for pair in arguments.points]
    print(f"crossing {crossing(points, float(arguments.target))!r}")


def log_points(arguments):
    points = sweep_points(Path(arguments.log), 0)
    print(f"crossing {crossing(points, float(arguments.target))!r}")


# Commands: function, help and arguments
COMMANDS = {
    "log":       (judge, "judge one log of a tree or lumped deck of one case", ["kind", "log"]),
    "sweep":     (sweep, "sweep the lumped load of one case of a results file", ["kit", "results", "case", "folder"]),
    "crossing":  (cross, "crossing of given load:delay points", ["target", "points"]),
    "sweep-log": (log_points, "crossing of the points of a sweep log", ["log", "target"]),
}


def main():
    parser = argparse.ArgumentParser(description="Checks of the stage bench on given inputs.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (run, text, names) in COMMANDS.items():
        command = commands.add_parser(name, help=text)
        for argument in names:
            command.add_argument(argument, nargs="+" if argument == "points" else None)
        command.set_defaults(run=run)
    return support.run_main("stage_checks", lambda arguments: arguments.run(arguments), parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
