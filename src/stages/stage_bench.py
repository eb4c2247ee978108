#!/usr/bin/env python3
# ======================================================================
# stage_bench.py  Ceff and stage delay against ngspice
# ======================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Shared bench code, no bytecode
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
from bench_support import (BenchError, check_log, check_measured, check_steps, corner_environment, edge_measures,
                           fail_runs, figure_lines, finite_numbers, input_trigger, number, positive, render, run_decks,
                           run_main, settle_line, spice, table_lines, worst)
from bench_inputs import (EDGES, bench_parser, bench_setting, connections, corner_library, count_field, full_ramp,
                          kit_and_corner, library_cell, line_file, pin_capacitance, read_cells, read_kit_trees,
                          results_cursor, timed_outputs)

TREES_DECK  = Path("decks/stage_trees.sp")
LUMPED_DECK = Path("decks/stage_lumped.sp")
REPORT      = "stages_bench.txt"
RESULTS     = "stages_results.txt"

# Transient settings. The first stop time is SETTLE_FACTOR times the slowest
# case's stage delay and full output ramp past the end of its input ramp. A
# deck doubles it until every output has settled, in at most PASSES runs.
STEPS_PER_RAMP = 20
SETTLE_FACTOR  = 2.0
PASSES         = 4
MAX_STEPS      = 100000   # steps of one transient, beyond which the case is taken as broken
RAIL_BAND      = 0.05     # of vdd, initial levels

# The lumped load is bisected from [0, BRACKET x total]; the top lies above
# the total so that a reference equal to the total can still be found
BISECTIONS = 16
BRACKET    = 1.25

# Matches against the Liberty and the trees, relative
RECEIVER_MATCH    = 1e-6
CAPACITANCE_MATCH = 1e-3

START_LINE  = re.compile(r"^ileff: start (\d+)((?: \S+)+)$")
CASE_LINE   = re.compile(r"^ileff: case (\d+)((?: \S+){5})$")
BISECT_LINE = re.compile(r"^ileff: bisect (\d+)((?: \S+){4})$")
TIE         = re.compile(r"([^=,\s]+)=([01])")

CASE_FIELDS = 15
RESULT_FIELDS = 23


# ----------------------------------------------------------------------
# Stage cases
# ----------------------------------------------------------------------

@dataclass
class Stage:
    cell: str
    pin: str
    ties: str
    input_edge: str
    output_edge: str
    input_slew: float
    tree: str
    total: float
    ceff: float
    driver_delay: float
    wire_delay: float
    stage_delay: float
    slew: float
    sta: list = None    # OpenSTA's Ceff, driver delay, slew and wire delay
    where: str = ""
    left: str = ""      # reason the stage delay is left out of the judged figure

    def name(self):
        ties = "" if self.ties == "-" else f" {self.ties}"
        return f"{self.cell} {self.pin}{ties} {self.input_edge} {self.tree} {self.input_slew * 1e12:.4g}ps"

    def tied(self):
        return {} if self.ties == "-" else {pin: int(value) for pin, value in TIE.findall(self.ties)}


@dataclass
class Receiver:
    cell: str
    pin: str
    capacitance: float
    where: str


def edge_field(text, where):
    if text not in EDGES:
        raise BenchError(f"{where}: edge '{text}' is neither rise nor fall")
    return text


def ties_field(text, where):
    if text == "-":
        return text
    pins = []
    for item in text.split(","):
        match = TIE.fullmatch(item)
        if not match or match.group(1) in pins:
            raise BenchError(f"{where}: garbled ties '{text}'")
        pins.append(match.group(1))
    return text


def stage_of(fields, where):
    """Stage from the fields of a case line after its index and before its measured values"""
    cell, pin, ties, input_edge, output_edge, input_slew, tree, total = fields[:8]
    values = [number(text, where) for text in fields[8:]]
    return Stage(cell, pin, ties_field(ties, where), edge_field(input_edge, where), edge_field(output_edge, where),
                 positive(input_slew, where), tree, positive(total, where), *values, where=where)


def mark_left(stages, index, reason, where):
    if index >= len(stages):
        raise BenchError(f"{where}: left line of case {index}, which is not given before it")
    if stages[index].left:
        raise BenchError(f"{where}: case {index} is left out twice")
    stages[index].left = reason


def check_complete(stages, skips, wires, where):
    """Every driver, output edge and input slew of the file into every wire, as a case or a skipped case"""
    found = {(stage.cell, stage.output_edge, stage.input_slew, stage.tree) for stage in stages}
    for skip in skips:
        cell, _, edge, slew, tree = skip.split()[1:6]
        found.add((cell, edge, float(slew), tree))
    for cell, edge, slew in sorted({key[:3] for key in found}):
        missing = [wire for wire in wires if (cell, edge, slew, wire) not in found]
        if missing:
            raise BenchError(f"{where}: {cell} {edge} at {slew * 1e12:.4g} ps has no case into {' '.join(missing)}, "
                             f"so {len(missing)} of the kit's {len(wires)} wires would go unjudged")


def receiver_wires(trees, receiver):
    """Trees drawn under the receiver cell, the stage step's wires"""
    return sorted(name for name, tree in trees.items() if tree.driver[0] == receiver.cell)


def read_stages(path, process, corner):
    cursor = line_file(path, "stages file")
    kit_and_corner(cursor, process, corner)
    (cell, pin, farads), where = cursor.take("receiver", 3)
    receiver = Receiver(cell, pin, positive(farads, where), where)

    # Cases, their OpenSTA figures and skipped cases
    stages, skips = [], []
    while not cursor.done():
        keyword = cursor.peek()
        if keyword == "sta":
            (index, *values), where = cursor.take("sta", 5)
            index = count_field(index, where)
            if index >= len(stages):
                raise BenchError(f"{where}: sta line of case {index}, which is not given before it")
            if stages[index].sta is not None:
                raise BenchError(f"{where}: case {index} has a second sta line")
            stages[index].sta = [number(value, where) for value in values]
        elif keyword == "skip":
            fields, where = cursor.take("skip", 7)
            edge_field(fields[2], where)
            positive(fields[3], where)
            if not positive(fields[5], where) > positive(fields[6], where):
                raise BenchError(f"{where}: skipped case of total {fields[5]} F within max_capacitance {fields[6]} F")
            skips.append("skip " + " ".join(fields))
        elif keyword == "left":
            (index, *reason), where = cursor.take_words("left", 2)
            mark_left(stages, count_field(index, where), " ".join(reason), where)
        else:
            (index, *fields), where = cursor.take("case", CASE_FIELDS)
            if count_field(index, where) != len(stages):
                raise BenchError(f"{where}: case {index} is out of order, {len(stages)} is expected")
            count_field(fields[9], where)
            stages.append(stage_of(fields[:9] + fields[10:], where))

    # Every case with its sta line
    for index, stage in enumerate(stages):
        if stage.sta is None:
            raise BenchError(f"{stage.where}: case {index} has no sta line")
    if not stages:
        raise BenchError(f"{path}: no case")
    return receiver, stages, skips


def check_stages(stages_path, receiver, stages, trees, trees_path, library_path, library, header):
    # Receiver pin against the written Liberty
    liberty = pin_capacitance(library_path, library, receiver.cell, receiver.pin) * header.cap_unit
    if abs(receiver.capacitance - liberty) > RECEIVER_MATCH * liberty:
        raise BenchError(f"{receiver.where}: receiver capacitance {receiver.capacitance:.9g} F, but {library_path} "
                         f"gives {receiver.cell} {receiver.pin} {liberty:.9g} F")

    # Trees and totals
    for index, stage in enumerate(stages):
        tree = trees.get(stage.tree)
        if tree is None:
            raise BenchError(f"{stage.where}: tree {stage.tree} of case {index} is not in {trees_path}")
        if tree.receiver != (receiver.cell, receiver.pin):
            raise BenchError(f"{stage.where}: tree {stage.tree} ends in {' '.join(tree.receiver)}, not in the "
                             f"receiver {receiver.cell} {receiver.pin} of {stages_path}")
        expected = tree.total_cap() + receiver.capacitance
        if abs(stage.total - expected) > CAPACITANCE_MATCH * expected:
            raise BenchError(f"{stage.where}: total {stage.total:.6g} F of case {index}, but {stage.tree} and the "
                             f"receiver hold {expected:.6g} F")

    # Driver output of each arc
    outputs = []
    for index, stage in enumerate(stages):
        try:
            found = timed_outputs(library_cell(library_path, library, stage.cell), stage.pin)
        except BenchError as error:
            raise BenchError(f"{stage.where}: case {index}: {error}") from None
        if len(found) != 1:
            raise BenchError(f"{stage.where}: {stage.cell} has outputs {' '.join(found) or 'none'} timed from "
                             f"{stage.pin}, not exactly one")
        outputs.append(found[0])
    return outputs


# ----------------------------------------------------------------------
# Deck writing
# ----------------------------------------------------------------------

@dataclass
class Deck:
    name: str
    driver: str
    input_edge: str
    indices: list         # case numbers of the stages file
    stages: list
    outputs: list
    start: float = 0.0    # every input ramp begins here
    step: float = 0.0
    stop: float = 0.0
    folder: Path = None


def plan(deck, header):
    """Ramp start, time step and first stop time, shared by the tree and lumped decks"""
    ramps = [full_ramp(stage.input_slew, header, deck.input_edge) for stage in deck.stages]
    deck.start = max(ramps)
    deck.step = min(ramps) / STEPS_PER_RAMP
    ends = [deck.start + ramp + SETTLE_FACTOR * (stage.stage_delay + full_ramp(stage.slew, header, stage.output_edge))
            for stage, ramp in zip(deck.stages, ramps)]
    deck.stop = max(ends)
    slowest = deck.stages[ends.index(deck.stop)]
    check_steps(deck.name, deck.stop, deck.step, MAX_STEPS,
                f"stage delay {slowest.stage_delay:.3g} s and slew {slowest.slew:.3g} s of {slowest.name()}")


def input_lines(deck, header, vdd):
    low, high = (0.0, vdd) if deck.input_edge == "rise" else (vdd, 0.0)
    lines = []
    for number, stage in enumerate(deck.stages):
        end = deck.start + full_ramp(stage.input_slew, header, deck.input_edge)
        lines.append(f"Vin{number} in{number} 0 PWL(0 {spice(low)} {spice(deck.start)} {spice(low)} {spice(end)} "
                     f"{spice(high)})")
    return lines


def driver_connection(kit, cells, deck, number):
    stage = deck.stages[number]
    return connections(kit, cells[stage.cell], deck.outputs[number], stage.pin, stage.tied(), f"in{number}")


def tree_lines(kit, cells, deck, number, tree, receiver, receiver_output):
    stage = deck.stages[number]
    driver = driver_connection(kit, cells, deck, number)
    load = connections(kit, cells[receiver.cell], receiver_output, receiver.pin, {}, "{input}")
    last = len(tree.nodes) - 1
    lines = [f"* case {deck.indices[number]}: {stage.name()}",
             f"Xa{number} {driver.format(out=f'a{number}_0')} {stage.cell}"]
    lines += tree.elements(f"a{number}")
    lines += [f"Ca{number}_load a{number}_{last} 0 {spice(receiver.capacitance)}",
              f"Xb{number} {driver.format(out=f'b{number}_0')} {stage.cell}"]
    lines += tree.elements(f"b{number}")
    lines += [f"Xb{number}_receiver {load.format(input=f'b{number}_{last}', out=f'b{number}_out')} {receiver.cell}",
              f"Cb{number}_out b{number}_out 0 {spice(receiver.capacitance)}",
              ""]
    return lines


def tree_measures(deck, number, last, header, vdd):
    stage = deck.stages[number]
    trigger = input_trigger(f"in{number}", header, vdd, deck.input_edge, deck.start)
    measure = lambda name, node: edge_measures(name, f"{name}_slew", trigger, node, stage.output_edge, header, vdd,
                                               deck.start)
    lines = [f"* case {deck.indices[number]}",
             f"let start_a{number} = v(a{number}_0)[0]",
             f"let start_b{number} = v(b{number}_0)[0]",
             f'echo "ileff: start {number} $&start_a{number} $&start_b{number}"']
    lines += measure(f"a_driver{number}", f"a{number}_0")
    lines += measure(f"a_receiver{number}", f"a{number}_{last}")[:1]
    lines += measure(f"b_driver{number}", f"b{number}_0")[:1]
    lines += measure(f"b_receiver{number}", f"b{number}_{last}")[:1]
    names = [f"a_driver{number}", f"a_driver{number}_slew", f"a_receiver{number}", f"b_driver{number}",
             f"b_receiver{number}"]
    lines += [f'echo "ileff: case {number} {" ".join(f"$&{name}" for name in names)}"', ""]
    return [line.strip() for line in lines]


def write_files(deck, folder, kit, cells, template, values):
    deck.folder = folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("".join(f"* {cell.name} from {kit['files']['netlist']}\n{cell.text}"
                                                for cell in cells.values()))
    values.update({"driver": deck.driver, "input_edge": deck.input_edge, "cells": "cells.spice"})
    (folder / template.name).write_text(render(template, values))


def deck_values(deck, header, vdd, header_file, instances, settles):
    """Values that every deck of the bench fills in"""
    return {
        "header":    header_file,
        "vdd":       spice(vdd),
        "inputs":    "\n".join(input_lines(deck, header, vdd)),
        "instances": "\n".join(instances),
        "step":      spice(deck.step),
        "stop":      spice(deck.stop),
        "passes":    PASSES,
        "settle":    "\n".join(settles),
    }


def write_trees_deck(deck, folder, kit, cells, trees, receiver, receiver_output, header, vdd, header_file):
    instances, settles, measures = [], [], []
    for number, stage in enumerate(deck.stages):
        tree = trees[stage.tree]
        last = len(tree.nodes) - 1
        instances += tree_lines(kit, cells, deck, number, tree, receiver, receiver_output)
        settles += [settle_line(f"{label}{number}_{node}", header, vdd) for label in "ab" for node in (0, last)]
        measures += tree_measures(deck, number, last, header, vdd)
    values = deck_values(deck, header, vdd, header_file, instances, settles)
    values["measures"] = "\n".join(measures)
    write_files(deck, folder, kit, {deck.driver: cells[deck.driver], receiver.cell: cells[receiver.cell]},
                TREES_DECK, values)


def lumped_instance(kit, cells, deck, number, farads):
    connection = driver_connection(kit, cells, deck, number)
    return [f"* case {deck.indices[number]}: {deck.stages[number].name()}",
            f"X{number} {connection.format(out=f'lump{number}')} {deck.stages[number].cell}",
            f"Clump{number} lump{number} 0 {spice(farads)}"]


def lumped_delay(deck, number, header, vdd):
    trigger = input_trigger(f"in{number}", header, vdd, deck.input_edge, deck.start)
    return edge_measures(f"delay{number}", f"slew{number}", trigger, f"lump{number}", deck.stages[number].output_edge,
                         header, vdd, deck.start)[0]


def write_lumped_deck(deck, folder, kit, cells, targets, header, vdd, header_file):
    instances, settles, starts, brackets, alters, halves, results = [], [], [], [], [], [], []
    for number, stage in enumerate(deck.stages):
        top = BRACKET * stage.total
        instances += lumped_instance(kit, cells, deck, number, top) + [""]
        settles.append(settle_line(f"lump{number}", header, vdd))
        starts += [f"let start{number} = v(lump{number})[0]", f'echo "ileff: start {number} $&start{number}"']
        brackets += [f"let low{number} = 0", f"let high{number} = {spice(top)}",
                     f"let mid{number} = {spice(top)}", f"let target{number} = {spice(targets[number])}",
                     f"let raised{number} = 0", f"let lowered{number} = 0"]
        alters += [f"  let mid{number} = (low{number} + high{number}) / 2", f"  alter Clump{number} = $&mid{number}"]
        halves += [lumped_delay(deck, number, header, vdd),
                   f"  if delay{number} lt target{number}",
                   f"    let low{number} = mid{number}",
                   f"    let raised{number} = raised{number} + 1",
                   "  else",
                   f"    let high{number} = mid{number}",
                   f"    let lowered{number} = lowered{number} + 1",
                   "  end"]
        results.append(f'echo "ileff: bisect {number} $&low{number} $&high{number} $&raised{number} '
                       f'$&lowered{number}"')
    values = deck_values(deck, header, vdd, header_file, instances, settles)
    values.update({
        "starts":     "\n".join(starts),
        "brackets":   "\n".join(brackets),
        "bisections": BISECTIONS,
        "alters":     "\n".join(alters),
        "halves":     "\n".join(halves),
        "results":    "\n".join(results),
    })
    write_files(deck, folder, kit, {deck.driver: cells[deck.driver]}, LUMPED_DECK, values)


# ----------------------------------------------------------------------
# Log checks
# ----------------------------------------------------------------------

def rail_faults(deck, number, levels, vdd):
    stage = deck.stages[number]
    rail = 0.0 if stage.output_edge == "rise" else vdd
    return [f"case {deck.indices[number]} starts at {level:g} V, not within {RAIL_BAND * vdd:g} V of {rail:g} V "
            f"for a {stage.output_edge} output" for level in levels if abs(level - rail) > RAIL_BAND * vdd]


def read_lines(path, exit_code, temperature, analyses, patterns, count):
    """Values of the deck's numbered lines by kind, and the log's faults"""
    found = {kind: {} for kind in patterns}

    def take(line, where):
        for kind, (pattern, fields) in patterns.items():
            match = pattern.match(line)
            if match:
                index, values = int(match.group(1)), finite_numbers(match.group(2).split())
                if index in found[kind] or values is None or len(values) != fields:
                    return f"{where}: {line}"
                found[kind][index] = values
                return None
        return f"{where}: unparsed line {line}"

    faults = check_log(path, exit_code, temperature, analyses, take)
    for kind in patterns:
        for index in range(count):
            if index not in found[kind]:
                faults.append(f"no {kind} line of case {index}")
    return found, faults


def judge_trees(deck, log, exit_code, temperature, vdd):
    """Driver and receiver pin delays of each case of a tree deck, or the faults of its log"""
    patterns = {"start": (START_LINE, 2), "case": (CASE_LINE, 5)}
    found, faults = read_lines(log, exit_code, temperature, (1, PASSES), patterns, len(deck.stages))
    if faults:
        return None, faults
    for number in range(len(deck.stages)):
        faults += rail_faults(deck, number, found["start"][number], vdd)
    return found["case"], faults


def bracket_fault(name, low, high, raised, lowered):
    """Fault of a bisection that ended at an end of its bracket, or None"""
    if raised + lowered != BISECTIONS or raised < 0 or lowered < 0 or not 0 <= low < high:
        return f"{name}: bisection ended at {low:g} to {high:g} F after {raised:g} raised and {lowered:g} lowered ends"
    if raised == 0:
        return f"{name}: bisection ended at the low end of its bracket, below {high:g} F"
    if lowered == 0:
        return (f"{name}: bisection ended at the high end of its bracket, above {low:g} F and {BRACKET:g} times "
                f"the total")
    return None


def judge_lumped(deck, log, exit_code, temperature, vdd):
    """Reference Ceff of each case of a lumped deck, or the faults of its log"""
    patterns = {"start": (START_LINE, 1), "bisect": (BISECT_LINE, 4)}
    analyses = (1 + BISECTIONS, PASSES + BISECTIONS)
    found, faults = read_lines(log, exit_code, temperature, analyses, patterns, len(deck.stages))
    if faults:
        return None, faults
    references = {}
    for number, stage in enumerate(deck.stages):
        faults += rail_faults(deck, number, found["start"][number], vdd)
        low, high, raised, lowered = found["bisect"][number]
        fault = bracket_fault(f"case {deck.indices[number]} {stage.name()}", low, high, raised, lowered)
        if fault:
            faults.append(fault)
        references[number] = (low + high) / 2
    return references, faults


# ----------------------------------------------------------------------
# Cases and figures
# ----------------------------------------------------------------------

@dataclass
class Case:
    stage: Stage
    reference: float    # lumped load of the same driver-pin delay as the tree
    a_driver: float     # delays and slew of the tree ending in the pin capacitor
    a_slew: float
    a_receiver: float
    b_driver: float     # delays of the tree ending in the receiver's transistors
    b_receiver: float

    def ceff_error(self, ceff=None):
        ceff = self.stage.ceff if ceff is None else ceff
        return abs(ceff - self.reference) / self.reference * 100

    def stage_error(self, delay=None):
        delay = self.stage.stage_delay if delay is None else delay
        return abs(delay - self.b_receiver), abs(delay - self.b_receiver) / self.b_receiver * 100


def check_cases(cases, where):
    check_measured(cases, where, lambda case: case.stage.name(), ("reference", "b_receiver"))


def figures(cases, limit):
    """Worst Ceff error of every case, and worst stage delay error among the cases past the absolute limit"""
    name = lambda case: case.stage.name()
    ceff = worst(cases, Case.ceff_error, name)
    judged = [case for case in cases if case.stage_error()[0] > limit and not case.stage.left]
    stage = worst(judged, lambda case: case.stage_error()[1], name)
    return {"ceff_error_pct": (ceff.ceff_error(), ceff, len(cases)),
            "stage_delay_error_pct": (stage.stage_error()[1] if stage else 0.0, stage, len(judged))}


def left_cases(cases, limit):
    """Cases left out of the stage delay figure, the worst of those past the absolute limit, and their count"""
    left = [case for case in cases if case.stage.left]
    missed = [case for case in left if case.stage_error()[0] > limit]
    found = worst(missed, lambda case: case.stage_error()[1], lambda case: case.stage.name())
    return left, found, len(missed)


# ----------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------

def result_line(case):
    stage = case.stage
    values = [stage.input_slew, stage.total, stage.ceff, stage.driver_delay, stage.wire_delay, stage.stage_delay,
              stage.slew, *stage.sta, case.reference, case.a_driver, case.a_slew, case.a_receiver, case.b_driver,
              case.b_receiver]
    words = [stage.cell, stage.pin, stage.ties, stage.input_edge, stage.output_edge]
    return " ".join(["case"] + words[:5] + [f"{values[0]:.9g}", stage.tree] + [f"{value:.9g}" for value in values[1:]])


def write_results(path, process, corner, receiver, skips, cases):
    lines = ["# Measured stage cases: Ileff's and OpenSTA's figures with the ngspice ones, in s and F",
             "#    cell pin ties input_edge output_edge input_slew tree total ceff driver_delay wire_delay "
             "stage_delay slew sta_ceff sta_driver_delay sta_slew sta_wire_delay reference a_driver a_slew "
             "a_receiver b_driver b_receiver",
             f"kit {process}", f"corner {corner}",
             f"receiver {receiver.cell} {receiver.pin} {receiver.capacitance:.9g}"]
    lines += skips
    lines += [result_line(case) for case in cases]
    lines += [f"left {index} {case.stage.left}" for index, case in enumerate(cases) if case.stage.left]
    path.write_text("\n".join(lines) + "\n")


def read_results(path, process, corner):
    cursor = results_cursor(path, process, corner)
    (cell, pin, farads), where = cursor.take("receiver", 3)
    receiver = Receiver(cell, pin, positive(farads, where), where)
    skips = []
    while cursor.peek() == "skip":
        fields, _ = cursor.take("skip", 7)
        skips.append(f"skip {' '.join(fields)}")
    cases = []
    while cursor.peek() == "case":
        fields, where = cursor.take("case", RESULT_FIELDS)
        stage = stage_of(fields[:13], where)
        stage.sta = [number(value, where) for value in fields[13:17]]
        cases.append(Case(stage, *(number(value, where) for value in fields[17:])))
    stages = [case.stage for case in cases]
    while not cursor.done():
        (index, *reason), where = cursor.take_words("left", 2)
        mark_left(stages, count_field(index, where), " ".join(reason), where)
    return receiver, skips, cases


# ----------------------------------------------------------------------
# Report file
# ----------------------------------------------------------------------

def case_row(index, case):
    stage, sta = case.stage, case.stage.sta
    sta_ceff, sta_driver, sta_slew, sta_wire = sta
    sta_stage = sta_driver + sta_wire
    ngspice_wire = case.b_receiver - case.b_driver
    error, error_pct = case.stage_error()
    sta_error, sta_error_pct = case.stage_error(sta_stage)
    ps = lambda value: f"{value * 1e12:.3f}"
    ff = lambda value: f"{value * 1e15:.4f}"
    percent = lambda value: f"{value:.3f}"
    relative = lambda value, reference: percent((value - reference) / reference * 100)
    return [str(index), stage.cell, stage.pin, stage.ties, f"{stage.input_edge}/{stage.output_edge}", stage.tree,
            ps(stage.input_slew), ff(stage.total),
            ff(stage.ceff), ff(sta_ceff), ff(case.reference), percent(case.ceff_error()),
            percent(case.ceff_error(sta_ceff)),
            ps(stage.driver_delay), ps(sta_driver), ps(case.a_driver), relative(stage.driver_delay, case.a_driver),
            relative(sta_driver, case.a_driver),
            ps(stage.slew), ps(sta_slew), ps(case.a_slew), relative(stage.slew, case.a_slew),
            relative(sta_slew, case.a_slew),
            ps(stage.wire_delay), ps(sta_wire), ps(ngspice_wire), ps(stage.wire_delay - ngspice_wire),
            ps(sta_wire - ngspice_wire),
            ps(stage.stage_delay), ps(sta_stage), ps(case.b_receiver), percent(error_pct), ps(error),
            percent(sta_error_pct), ps(sta_error),
            ps(case.b_receiver - case.a_receiver), "left" if stage.left else "yes"]


def report_columns():
    """Titles, sources and units of the report's columns"""
    heads = [("case", "", ""), ("cell", "", ""), ("pin", "", ""), ("ties", "", ""), ("edges", "in/out", ""),
             ("tree", "", ""), ("in slew", "", "ps"), ("total", "", "fF")]
    tools = ("Ileff", "OpenSTA")
    for title, sources, unit, error in (("Ceff", tools + ("ngspice",), "fF", "%"),
                                        ("driver", tools + ("ngspice a",), "ps", "%"),
                                        ("slew", tools + ("ngspice a",), "ps", "%"),
                                        ("wire", tools + ("ngspice b",), "ps", "ps")):
        heads += [(title, source, unit) for source in sources]
        heads += [(f"{title} err", source, error) for source in tools]
    heads += [("stage", source, "ps") for source in tools + ("ngspice b",)]
    heads += [("stage err", source, unit) for source in tools for unit in ("%", "ps")]
    heads += [("receiver", "b - a", "ps"), ("judged", "", "")]
    return [list(row) for row in zip(*heads)]


def write_report(path, lines, cases, result, limit):
    columns, sources, units = report_columns()
    table = table_lines(columns, sources, [units] + [case_row(index, case) for index, case in enumerate(cases)], 6)

    # Header, table and figures
    text = lines + ["",
                    "Every case is listed below. Ceff is judged against the lumped load of the same driver-pin delay "
                    "as the tree ending in the receiver's pin capacitor (ngspice a), the stage delay against the "
                    "receiver pin of the tree ending in the receiver's transistors (ngspice b). The wire delay of "
                    "ngspice is b at the receiver pin less b at the driver pin, and the receiver term is b less a at "
                    "the receiver pin.",
                    ""] + table
    text += ["", f"Every case is judged on Ceff; only cases whose stage delay error exceeds {limit * 1e12:g} ps are "
                 f"judged on the stage delay. The worst case of each figure:"]
    text += figure_lines([(figure, value, found.stage.name() if found else "none", counted)
                          for figure, (value, found, counted) in result.items()], len(cases))

    # Stage delays left out for a measured miss
    left, found, missed = left_cases(cases, limit)
    if left:
        text += ["", f"{len(left)} cases are left out of stage_delay_error_pct for a measured miss (judged column "
                     f"'left'), and {missed} of them miss by more than {limit * 1e12:g} ps"
                     + (f", the worst {found.stage_error()[1]:.4g}% ({found.stage.name()})." if found else ".")]
        text += [f"  {reason}" for reason in dict.fromkeys(case.stage.left for case in left)]
    path.write_text("\n".join(text) + "\n")


def finish(folder, lines, cases, limit):
    folder.mkdir(parents=True, exist_ok=True)
    result = figures(cases, limit)
    write_report(folder / REPORT, lines, cases, result, limit)
    for figure, (value, _, _) in result.items():
        print(f"{figure} = {value:.6g}")
    for figure, (_, found, _) in result.items():
        print(f"stage_bench: worst {figure} case {found.stage.name()}" if found else
              f"stage_bench: no stage delay error exceeds {limit * 1e12:g} ps", file=sys.stderr)
    print(f"stage_bench: every case is in {folder / REPORT}", file=sys.stderr)


def head_lines(heading, receiver, skips):
    lines = [heading,
             f"Receiver {receiver.cell} {receiver.pin} {receiver.capacitance * 1e15:.6g} fF. Edges are the input "
             f"and output edges of the driver arc. Slews are stated as in the Liberty, the time between the slew "
             f"thresholds over the derate."]
    past = [skip.split(" ", 1)[1] for skip in skips]
    if past:
        lines.append(f"Not built, total above the driver's max_capacitance ({len(past)}; cell pin edge slew tree "
                     f"total max_capacitance):")
        lines += [f"  {skip}" for skip in past]
    else:
        lines.append("No case was skipped for max_capacitance.")
    return lines


# ----------------------------------------------------------------------
# Bench entry point
# ----------------------------------------------------------------------

def run_round(kit, decks, deck_file, judge, temperature, vdd):
    values, faults = [], []
    runs = [(deck.folder.name, deck.folder, deck_file) for deck in decks]
    for deck, (log, code) in zip(decks, run_decks(kit, runs, "stage_bench")):
        found, deck_faults = judge(deck, log, code, temperature, vdd)
        values.append(found)
        faults += [f"{log} {fault}" for fault in deck_faults]
    fail_runs(faults)
    return values


def bench(arguments):
    corner, folder, kit, limit = bench_setting(arguments)
    process = kit["process"]

    # Figures of measured cases alone
    if arguments.results:
        receiver, skips, cases = read_results(Path(arguments.results), process, corner)
        check_cases(cases, arguments.results)
        lines = head_lines(f"Stage bench of {process} at {corner}, cases read from {arguments.results}", receiver,
                           skips)
        finish(folder, lines, cases, limit)
        return

    # Corner, Liberty, trees and cases
    vdd, temperature, header_file = corner_environment()
    library_path, library, header = corner_library(arguments.models, arguments.kit, corner)
    stages_path = Path(arguments.stages or f"build/stages/{arguments.kit}") / corner / "stages.txt"
    trees_path = Path(arguments.wires or f"build/wires/{arguments.kit}") / "trees.txt"
    receiver, stages, skips = read_stages(stages_path, process, corner)
    trees = {tree.name: tree for tree in read_kit_trees(trees_path, kit)}
    if not arguments.partial:
        check_complete(stages, skips, receiver_wires(trees, receiver), stages_path)
    outputs = check_stages(stages_path, receiver, stages, trees, trees_path, library_path, library, header)
    receiver_outputs = timed_outputs(library_cell(library_path, library, receiver.cell))
    if len(receiver_outputs) != 1:
        raise BenchError(f"{library_path}: receiver {receiver.cell} has timed outputs "
                         f"{' '.join(receiver_outputs) or 'none'}, not exactly one")

    # Decks per driver and input edge
    cells = read_cells(kit, list(dict.fromkeys([stage.cell for stage in stages] + [receiver.cell])))
    groups = {}
    for index, stage in enumerate(stages):
        groups.setdefault((stage.cell, stage.input_edge), []).append(index)
    decks = []
    for (driver, input_edge), indices in groups.items():
        deck = Deck(f"{driver}_input_{input_edge}", driver, input_edge, indices, [stages[index] for index in indices],
                    [outputs[index] for index in indices])
        plan(deck, header)
        write_trees_deck(deck, folder / f"trees_{deck.name}", kit, cells, trees, receiver, receiver_outputs[0], header,
                         vdd, header_file)
        decks.append(deck)

    # Trees first, then the lumped loads bisected on their driver-pin delays
    measured = run_round(kit, decks, TREES_DECK, judge_trees, temperature, vdd)
    for deck, values in zip(decks, measured):
        targets = [values[number][0] for number in range(len(deck.stages))]
        write_lumped_deck(deck, folder / f"lumped_{deck.name}", kit, cells, targets, header, vdd, header_file)
    references = run_round(kit, decks, LUMPED_DECK, judge_lumped, temperature, vdd)

    # Cases in the order of the stages file
    cases = [None] * len(stages)
    for deck, values, found in zip(decks, measured, references):
        for number, index in enumerate(deck.indices):
            a_driver, a_slew, a_receiver, b_driver, b_receiver = values[number]
            cases[index] = Case(stages[index], found[number], a_driver, a_slew / header.derate, a_receiver, b_driver,
                                b_receiver)
    check_cases(cases, folder)
    write_results(folder / RESULTS, process, corner, receiver, skips, cases)

    # Report head lines
    ramps = sorted({(stage.input_edge, stage.input_slew) for stage in stages})
    lines = head_lines(f"Stage bench of {process} at {corner}, {len(stages)} cases in {2 * len(decks)} ngspice decks "
                       f"in {folder}", receiver, skips)
    lines[1:1] = [f"Cases {stages_path}, trees {trees_path}, Liberty {library_path}",
                  "Input ramps (full swing): " + ", ".join(
                      f"{edge} {slew * 1e12:.4g} ps slew {full_ramp(slew, header, edge) * 1e12:.4g} ps"
                      for edge, slew in ramps),
                  f"Reference Ceff: {BISECTIONS} bisection steps from 0 to {BRACKET:g} times the total, measured "
                  f"cases in {folder / RESULTS}"]
    finish(folder, lines, cases, limit)


def main():
    parser = bench_parser("Stage bench of the sign-off: Ceff and stage delay against ngspice.")
    parser.add_argument("--stages", help="folder of CORNER/stages.txt (default: build/stages/KIT)")
    parser.add_argument("--wires", help="folder of trees.txt (default: build/wires/KIT)")
    parser.add_argument("--partial", action="store_true", help="accept cases into only some of the kit's wires")
    return run_main("stage_bench", bench, parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
