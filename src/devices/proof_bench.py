#!/usr/bin/env python3
# ======================================================================
# proof_bench.py  devices bench of the sign-off
# ======================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# The shared bench code lies in src/spice; no bytecode is left in the tree
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
from bench_support import (NUMBER, BenchError, environment, number, render, run_environment, scan_log,
                           spice_value)

# The capacitance transients run in a deck of their own, because every device of a
# deck is evaluated at each of their 2100 time points
DECKS = [Path("decks/devices_proof.sp"), Path("decks/devices_proof_cap.sp")]

# Fields that the deck judges, by their names in the deck
FIELDS = {
    "Nmos->EffResWidth":           "nmos_eff_res_width",
    "Pmos->EffResWidth":           "pmos_eff_res_width",
    "Nmos->EffResStackRatio":      "nmos_stack_ratio",
    "Pmos->EffResStackRatio":      "pmos_stack_ratio",
    "Gate->CapPerWidth":           "gate_cap_per_width",
    "Drain->CapPerWidth":          "drain_cap_per_width",
    "Nmos->OffCurrent":            "nmos_off_current",
    "Pmos->OffCurrent":            "pmos_off_current",
    "Nmos->MinOffCurrent":         "nmos_min_off_current",
    "Pmos->MinOffCurrent":         "pmos_min_off_current",
    "Nmos->SubthresholdSwing":     "nmos_subthreshold_swing",
    "Pmos->SubthresholdSwing":     "pmos_subthreshold_swing",
    "Nmos->DIBL":                  "nmos_dibl",
    "Pmos->DIBL":                  "pmos_dibl",
    "Nmos->SubthresholdTempSwing": "nmos_temp_swing",
    "Pmos->SubthresholdTempSwing": "pmos_temp_swing",
}

# Figure and the fields it judges, which are written or left out together
FIGURES = [
    ("nmos_eff_res_width_error_pct",      ["Nmos->EffResWidth"]),
    ("pmos_eff_res_width_error_pct",      ["Pmos->EffResWidth"]),
    ("nmos_stack_ratio_error_pct",        ["Nmos->EffResStackRatio"]),
    ("pmos_stack_ratio_error_pct",        ["Pmos->EffResStackRatio"]),
    ("gate_cap_per_width_error_pct",      ["Gate->CapPerWidth"]),
    ("drain_cap_per_width_error_pct",     ["Drain->CapPerWidth"]),
    ("nmos_off_current_error_pct",        ["Nmos->OffCurrent", "Nmos->MinOffCurrent"]),
    ("pmos_off_current_error_pct",        ["Pmos->OffCurrent", "Pmos->MinOffCurrent"]),
    ("nmos_subthreshold_swing_error_pct", ["Nmos->SubthresholdSwing"]),
    ("pmos_subthreshold_swing_error_pct", ["Pmos->SubthresholdSwing"]),
    ("nmos_dibl_error_pct",               ["Nmos->DIBL"]),
    ("pmos_dibl_error_pct",               ["Pmos->DIBL"]),
    ("nmos_temp_swing_error_pct",         ["Nmos->SubthresholdTempSwing"]),
    ("pmos_temp_swing_error_pct",         ["Pmos->SubthresholdTempSwing"]),
]
CAPACITANCES = ["Gate->CapPerWidth", "Drain->CapPerWidth"]
FIT_WIDTHS = {"nmos": "# Nmos fit widths (m):", "pmos": "# Pmos fit widths (m):"}
SCALE_PREFIX = "# Capacitance scale factors of"
SCALE_LINE = re.compile(r"# Capacitance scale factors of (\S+) \(Wn (\S+) m, Wp (\S+) m\):(.*)")
INVERTER = "inv_1"
TEMPERATURES = ["Temperature", "Nmos->CharacterizedTemperature", "Pmos->CharacterizedTemperature"]
FIT_COUNT = 6
WIDTH_LOW = 1e-8   # m
WIDTH_HIGH = 1e-4  # m
WIDTH_MATCH = 1e-4
KELVIN = 273.15
TEMPERATURE_STEP = 5.0    # K, either side of the corner
GMIN_AGREEMENT = 1.0      # %, off current at a tenfold lower gmin
RESULT = re.compile(r"^ileff:\s*(\w+)\s*=\s*(\S+)$")
POINTS = {
    "drive":          re.compile(r"^ileff: (nmos|pmos) point at \S+ m: r_eff "),
    "capacitance":    re.compile(r"^ileff: cap point at scale \S+: qg "),
    "nmos off state": re.compile(r"^ileff: nmos off point at \S+ m: i_off "),
    "pmos off state": re.compile(r"^ileff: pmos off point at \S+ m: i_off "),
}
GMIN_CHANGES = ["nmos_gmin_change_pct", "pmos_gmin_change_pct"]


# ----------------------------------------------------------------------
# Kit and technology file
# ----------------------------------------------------------------------

def read_kit(kit):
    path = Path("kits") / f"{kit}.toml"
    if not path.is_file():
        raise BenchError(f"{path}: kit description not found")
    with path.open("rb") as stream:
        return tomllib.load(stream)


def read_technology(path):
    if not path.is_file():
        raise BenchError(f"{path}: technology file not found")

    fields = {}
    widths = {}
    scales = None
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        where = f"{path}:{line_number}"
        if not line:
            continue

        # Fit widths
        if line.startswith("#"):
            for device, prefix in FIT_WIDTHS.items():
                if line.startswith(prefix):
                    values = [number(word, where) for word in line[len(prefix):].split()]
                    if len(values) != FIT_COUNT or not all(WIDTH_LOW < value < WIDTH_HIGH for value in values):
                        raise BenchError(f"{where}: expected {FIT_COUNT} widths in metres, each from "
                                         f"{WIDTH_LOW:g} to {WIDTH_HIGH:g}")
                    widths[device] = values

            # Scale factors of the capacitance fits
            if line.startswith(SCALE_PREFIX):
                if scales is not None:
                    raise BenchError(f"{where}: capacitance scale factors are given twice")
                match = SCALE_LINE.fullmatch(line)
                if not match:
                    raise BenchError(f"{where}: expected '{SCALE_PREFIX} CELL (Wn W m, Wp W m): "
                                     f"{FIT_COUNT} factors'")
                values = [number(word, where) for word in match.group(4).split()]
                if len(values) != FIT_COUNT or not all(value > 0 for value in values):
                    raise BenchError(f"{where}: expected {FIT_COUNT} positive scale factors")
                scales = {
                    "cell":    match.group(1),
                    "nmos":    number(match.group(2), where),
                    "pmos":    number(match.group(3), where),
                    "factors": values,
                }
            continue

        # Field = value, with an optional trailing comment
        name, equals, value = line.partition("=")
        name = name.strip()
        value = value.split("#", 1)[0].strip()
        if not equals or not name:
            raise BenchError(f"{where}: expected 'Field = value'")
        if name in fields:
            raise BenchError(f"{where}: {name} is given twice")
        fields[name] = (value, where)

    for device, prefix in FIT_WIDTHS.items():
        if device not in widths:
            raise BenchError(f"{path}: no line '{prefix} ...'")

    # Only the fields that the bench reads must be numbers; others may be names
    read = ["Vdd"] + TEMPERATURES + list(FIELDS)
    return {name: number(*fields[name]) for name in read if name in fields}, widths, scales


# ----------------------------------------------------------------------
# Width span of the kit's cells, read apart from ileff
# ----------------------------------------------------------------------

def cell_widths(kit, cells, model):
    """Finger widths (m) of every instance of model in the cells"""
    netlist = Path(os.path.expandvars(kit["files"]["netlist"]))
    if "$" in str(netlist) or not netlist.is_file():
        raise BenchError(f"kit netlist {kit['files']['netlist']} not found (is PDK_ROOT set?)")

    # Continuation lines joined, subcircuits by name
    subckts, current = {}, None
    lines = []
    for raw in netlist.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = subckts.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xXmM":
            current.append(words)

    # Instances of the model, w over the finger count
    unit = kit["geometry_unit"]
    fingers = kit["devices"].get("fingers", "").lower()
    widths = []
    for cell in cells:
        name = cell if cell.startswith(kit["cell_prefix"]) else kit["cell_prefix"] + cell
        if name not in subckts:
            raise BenchError(f"cell {name} is not in {netlist}")
        for words in subckts[name]:
            positional = [word for word in words if "=" not in word]
            if positional[-1].lower() != model.lower():
                continue
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            where = f"{name} {words[0]}"
            count = spice_value(params[fingers], where) if fingers and fingers in params else 1.0
            widths.append(spice_value(params["w"], where) * unit / count)
    if not widths:
        raise BenchError(f"no {model} in the cells of {netlist}")
    return widths


def span_widths(kit_name, kit, model):
    path = Path("kits") / f"{kit_name}.cells.toml"
    if not path.is_file():
        raise BenchError(f"{path}: cell lists not found")
    with path.open("rb") as stream:
        lists = tomllib.load(stream)
    cells = []
    for key in ("brief", "support", "ci", "full"):
        cells += [cell for cell in lists.get(key, []) if cell not in cells]
    widths = cell_widths(kit, cells, model)
    low, high = min(widths), max(widths)
    return [low * (high / low) ** (index / (FIT_COUNT - 1)) for index in range(FIT_COUNT)]


def inverter_scales(kit, spans):
    """The kit's inverter and the scale factors that keep both its devices inside the cells' span"""
    cell = kit["cell_prefix"] + INVERTER
    base = {}
    for device in ("nmos", "pmos"):
        widths = cell_widths(kit, [cell], kit["devices"][device])
        if len(widths) != 1:
            raise BenchError(f"{cell} holds {len(widths)} {kit['devices'][device]} fingers, not one")
        base[device] = widths[0]

    low = max(spans[device][0] / base[device] for device in spans)
    high = min(spans[device][-1] / base[device] for device in spans)
    if not low < high:
        raise BenchError(f"{cell} cannot be scaled inside the cells' span")
    factors = [low * (high / low) ** (index / (FIT_COUNT - 1)) for index in range(FIT_COUNT)]
    return {"cell": cell, "nmos": base["nmos"], "pmos": base["pmos"], "factors": factors}


def midpoints(values, unit=1.0):
    points = [math.sqrt(low * high) / unit for low, high in zip(values, values[1:])]
    return " ".join(f"{point:.6g}" for point in points)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def deck_values(kit, fields, widths, scales, header, temperature):
    devices = kit["devices"]
    unit = kit["geometry_unit"]
    values = {
        "header":        header,
        "nmos":          devices["nmos"],
        "pmos":          devices["pmos"],
        "length":        f"{devices['min_length'] / unit:.6g}",
        "diffusion":     f"{devices['diffusion_length'] / unit:.6g}",
        "fingers":       f" {devices['fingers']}=1" if "fingers" in devices else "",
        "geometry_unit": f"{unit:.6g}",
        "nmos_widths":   midpoints(widths["nmos"], unit),
        "pmos_widths":   midpoints(widths["pmos"], unit),
        "inverter_nmos": f"{scales['nmos'] / unit:.6g}",
        "inverter_pmos": f"{scales['pmos'] / unit:.6g}",
        "scales":        midpoints(scales["factors"]),
        "temperature":   f"{temperature:.6g}",
        "temperature_step": f"{TEMPERATURE_STEP:g}",
    }
    values["nmos_start"] = values["nmos_widths"].split()[0]
    values["pmos_start"] = values["pmos_widths"].split()[0]
    values["scale_start"] = values["scales"].split()[0]

    # An absent field is passed as 0, which the deck skips
    for field, key in FIELDS.items():
        values[key] = repr(fields.get(field, 0.0))
    return values


# ----------------------------------------------------------------------
# Run and log
# ----------------------------------------------------------------------

def run_ngspice(kit, folder, deck):
    child = run_environment(kit, folder)
    with (folder / deck.with_suffix(".log").name).open("w") as log:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=child,
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return finished.returncode


def check_log(path, exit_code, temperature, neighbours):
    """Results, points and faults of one log; neighbours is the count of analyses expected at T - 5 K and at T + 5 K"""
    results = {}
    points = {kind: 0 for kind in POINTS}
    allowed = [temperature - TEMPERATURE_STEP, temperature, temperature + TEMPERATURE_STEP]
    analyses = [0, 0, 0]

    # Lines of the deck
    def take(line, where):
        for kind, pattern in POINTS.items():
            if pattern.match(line):
                points[kind] += 1
        result = RESULT.match(line)
        if result:
            name, value = result.groups()
            if name in results:
                return f"{where}: {name} printed twice"
            if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                return f"{where}: {name} is not a finite number ({value})"
            results[name] = value
        return None

    # Analyses at the corner temperature and T +/- 5 K only
    def analysis(where, written, seen):
        matched = [index for index, value in enumerate(allowed) if abs(seen - value) <= 1e-6]
        if not matched:
            return f"{where}: analysis at {written} C, not at {' or '.join(f'{value:g}' for value in allowed)} C"
        analyses[matched[0]] += 1
        return None

    faults = scan_log(path, take, analysis)

    # The neighbours only in the temperature runs, so that a header at T + 5 K is caught
    for index in (0, 2):
        if analyses[index] != neighbours:
            faults.append(f"{analyses[index]} analyses at {allowed[index]:g} C, where the temperature runs "
                          f"make {neighbours}")
    if exit_code != 0:
        faults.append(f"ngspice exited with code {exit_code}")
    return results, points, faults


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def bench(kit_name, models):
    corner = environment("SIGNOFF_CORNER")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temperature = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    header = environment("SIGNOFF_HEADER")
    folder = Path(environment("SIGNOFF_DIR"))

    kit = read_kit(kit_name)
    technology = Path(models) / kit_name / corner / f"{kit['process']}_{corner}.model"
    fields, widths, scales = read_technology(technology)

    # Supply and temperature of the file against the corner
    if "Vdd" not in fields:
        raise BenchError(f"{technology}: no Vdd field")
    if abs(fields["Vdd"] - vdd) > 1e-6 * vdd:
        raise BenchError(f"{technology}: Vdd is {fields['Vdd']:g} V, but the corner is at {vdd:g} V")
    kelvin = temperature + KELVIN
    for name in TEMPERATURES:
        if name not in fields:
            raise BenchError(f"{technology}: no {name} field")
        if abs(fields[name] - kelvin) > 1e-6 * kelvin:
            raise BenchError(f"{technology}: {name} is {fields[name]:g} K, but the corner is at {kelvin:g} K")

    # Fit widths of the file against the cells' own span
    spans = {device: span_widths(kit_name, kit, kit["devices"][device]) for device in ("nmos", "pmos")}
    for device, own in spans.items():
        for written, expected in zip(sorted(widths[device]), own):
            if abs(written / expected - 1) > WIDTH_MATCH:
                raise BenchError(f"{technology}: {device} fit widths {' '.join(f'{w:.6g}' for w in widths[device])} m "
                                 f"are not the span of the kit's cells, {' '.join(f'{w:.6g}' for w in own)} m")

    # Scale factors of the file against the kit's own inverter
    own = inverter_scales(kit, spans)
    if scales is None:
        present = [field for field in CAPACITANCES if field in fields]
        if present:
            raise BenchError(f"{technology}: {present[0]} is given without a line '{SCALE_PREFIX} ...'")
        scales = own
    else:
        if scales["cell"] != own["cell"]:
            raise BenchError(f"{technology}: capacitance scale factors are of {scales['cell']}, not {own['cell']}")
        for device in ("nmos", "pmos"):
            if abs(scales[device] / own[device] - 1) > WIDTH_MATCH:
                raise BenchError(f"{technology}: {own['cell']} {device} width is {scales[device]:.6g} m in the file "
                                 f"and {own[device]:.6g} m in the kit")
        for written, expected in zip(sorted(scales["factors"]), own["factors"]):
            if abs(written / expected - 1) > WIDTH_MATCH:
                raise BenchError(f"{technology}: capacitance scale factors "
                                 f"{' '.join(f'{k:.6g}' for k in scales['factors'])} are not the span of "
                                 f"{own['cell']} in the kit's cells, {' '.join(f'{k:.6g}' for k in own['factors'])}")

    # Non-positive fields could not be told from absent ones in the deck
    for field in FIELDS:
        if field in fields and fields[field] <= 0:
            raise BenchError(f"{technology}: {field} must be positive")
    judged = []
    for figure, needed in FIGURES:
        present = [field for field in needed if field in fields]
        if len(present) == len(needed):
            judged.append(figure)
        elif present:
            missing = [field for field in needed if field not in fields]
            raise BenchError(f"{technology}: {present[0]} is given without {missing[0]}")
        else:
            print(f"proof_bench: {technology} has no {' or '.join(needed)}, so {figure} is not printed",
                  file=sys.stderr)

    # Decks and runs; one temperature pair at every off-state point
    values = deck_values(kit, fields, widths, scales, header, temperature)
    pairs = len(values["nmos_widths"].split()) + len(values["pmos_widths"].split())
    results, points, faults, logs = {}, {kind: 0 for kind in POINTS}, [], []
    for deck, neighbours in zip(DECKS, (pairs, 0)):
        (folder / deck.name).write_text(render(deck, values))
        exit_code = run_ngspice(kit, folder, deck)
        log = folder / deck.with_suffix(".log").name
        logs.append(log)
        deck_results, deck_points, deck_faults = check_log(log, exit_code, temperature, neighbours)
        for name, value in deck_results.items():
            if name in results:
                deck_faults.append(f"{name} printed by both decks")
            results[name] = value
        for kind, count in deck_points.items():
            points[kind] += count
        faults += [f"{log.name} {fault}" for fault in deck_faults]

    # Every figure and every point
    expected = {
        "drive":          len(values["nmos_widths"].split()) + len(values["pmos_widths"].split()),
        "capacitance":    len(values["scales"].split()),
        "nmos off state": len(values["nmos_widths"].split()),
        "pmos off state": len(values["pmos_widths"].split()),
    }
    for kind, count in expected.items():
        if points[kind] != count:
            faults.append(f"{points[kind]} of {count} {kind} points were measured")
    for figure in judged:
        if figure not in results:
            faults.append(f"no result {figure}")

    # Off current at a tenfold lower gmin
    for name in GMIN_CHANGES:
        if name not in results:
            faults.append(f"no result {name}")
        elif float(results[name]) > GMIN_AGREEMENT:
            faults.append(f"{name} is {results[name]}, so the off current depends on gmin by more than "
                          f"{GMIN_AGREEMENT:g}%")
    if faults:
        raise BenchError(f"ngspice run failed, {faults[0]} (logs in {folder})"
                         + "".join(f"\n  {fault}" for fault in faults[1:]))

    for figure in judged:
        print(f"{figure} = {results[figure]}")
    print(f"proof_bench: values of every point are in {' and '.join(str(log) for log in logs)}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Devices bench of the sign-off: technology file fields.")
    parser.add_argument("kit", help="kit name under kits/ (sky130 or sg13g2)")
    parser.add_argument("--models", default="models", help="folder of the technology files (default: models)")
    arguments = parser.parse_args()
    try:
        bench(arguments.kit, arguments.models)
    except BenchError as error:
        print(f"proof_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
