#!/usr/bin/env python3
# ======================================================================
# proof_bench.py  devices bench of the sign-off
# ======================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

DECK = Path("decks/devices_proof.sp")
DECK_NAME = "devices_proof.sp"
LOG_NAME = "devices_proof.log"

# Figure, the field it judges, and the deck field that carries it
FIGURES = [
    ("nmos_eff_res_width_error_pct", "Nmos->EffResWidth",      "nmos_eff_res_width"),
    ("pmos_eff_res_width_error_pct", "Pmos->EffResWidth",      "pmos_eff_res_width"),
    ("nmos_stack_ratio_error_pct",   "Nmos->EffResStackRatio", "nmos_stack_ratio"),
    ("pmos_stack_ratio_error_pct",   "Pmos->EffResStackRatio", "pmos_stack_ratio"),
]
FIT_WIDTHS = {"nmos": "# Nmos fit widths (m):", "pmos": "# Pmos fit widths (m):"}
TEMPERATURES = ["Temperature", "Nmos->CharacterizedTemperature", "Pmos->CharacterizedTemperature"]
FIT_COUNT = 6
WIDTH_LOW = 1e-8   # m
WIDTH_HIGH = 1e-4  # m
WIDTH_MATCH = 1e-4
KELVIN = 273.15
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FAILURES = [
    "no model available",
    "could not find a valid modelname",
    "singular matrix",
    "timestep too small",
    "simulation(s) aborted",
]
WORDS = re.compile(r"\b(error|fatal)\b")
MEASURE_FAILED = re.compile(r"^\.?meas(ure)?\s+\S+\s+(\S+).*failed!$", re.IGNORECASE)
ANALYSIS = re.compile(r"^Doing analysis at TEMP\s*=\s*(\S+)", re.IGNORECASE)
RESULT = re.compile(r"^ileff:\s*(\w+)\s*=\s*(\S+)$")
POINT = re.compile(r"^ileff: (nmos|pmos) point at \S+ m: r_eff ")


class BenchError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise BenchError(f"{where}: garbled number '{text}'")
    return float(text)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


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
    read = ["Vdd"] + TEMPERATURES + [field for _, field, _ in FIGURES]
    return {name: number(*fields[name]) for name in read if name in fields}, widths


# ----------------------------------------------------------------------
# Width span of the kit's cells, read apart from ileff
# ----------------------------------------------------------------------

def spice_value(text, where):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"{where}: garbled value '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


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


def midpoints(widths, unit):
    points = [math.sqrt(low * high) / unit for low, high in zip(widths, widths[1:])]
    return " ".join(f"{point:.6g}" for point in points)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def render(template, values):
    def fill(match):
        name = match.group(1)
        if name not in values:
            raise BenchError(f"{DECK}: no value for {{{{{name}}}}}")
        return str(values[name])
    return re.sub(r"\{\{(\w+)\}\}", fill, template)


def deck_values(kit, fields, widths, header):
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
    }
    values["nmos_start"] = values["nmos_widths"].split()[0]
    values["pmos_start"] = values["pmos_widths"].split()[0]

    # An absent field is passed as 0, which the deck skips
    for _, field, key in FIGURES:
        values[key] = repr(fields.get(field, 0.0))
    return values


# ----------------------------------------------------------------------
# Run and log
# ----------------------------------------------------------------------

def run_ngspice(kit, folder):
    # Startup files of the kit
    for startup in kit.get("startup", []):
        source = Path(os.path.expandvars(startup["source"]))
        if "$" in str(source) or not source.is_file():
            raise BenchError(f"startup file {startup['source']} not found (is PDK_ROOT set?)")
        shutil.copyfile(source, folder / startup["target"])

    # HOME is the run folder, so that no user .spiceinit is read
    child = dict(os.environ)
    child.update({name: str(value) for name, value in kit.get("environment", {}).items()})
    child["HOME"] = str(folder)

    with (folder / LOG_NAME).open("w") as log:
        finished = subprocess.run(["ngspice", "-b", DECK_NAME], cwd=folder, env=child,
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return finished.returncode


def check_log(path, exit_code, temperature):
    faults = []
    results = {}
    points = 0
    for line_number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        where = f"line {line_number}"

        # Lines of the deck
        if line.startswith("ileff:"):
            if POINT.match(line):
                points += 1
            result = RESULT.match(line)
            if result:
                name, value = result.groups()
                if name in results:
                    faults.append(f"{where}: {name} printed twice")
                elif not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                    faults.append(f"{where}: {name} is not a finite number ({value})")
                else:
                    results[name] = value
            continue

        # Failures that ngspice reports
        text = line.lower()
        phrase = next((phrase for phrase in FAILURES if phrase in text), None)
        if phrase or WORDS.search(text):
            faults.append(f"{where}: {line}")
            continue
        if MEASURE_FAILED.match(line):
            faults.append(f"{where}: {line}")
            continue

        # Analyses at the corner temperature only
        analysis = ANALYSIS.match(line)
        if analysis:
            try:
                seen = float(analysis.group(1))
            except ValueError:
                seen = math.nan
            if not abs(seen - temperature) <= 1e-6:
                faults.append(f"{where}: analysis at {analysis.group(1)} C, not {temperature} C")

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
    fields, widths = read_technology(technology)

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
    for device in ("nmos", "pmos"):
        own = span_widths(kit_name, kit, kit["devices"][device])
        for written, expected in zip(sorted(widths[device]), own):
            if abs(written / expected - 1) > WIDTH_MATCH:
                raise BenchError(f"{technology}: {device} fit widths {' '.join(f'{w:.6g}' for w in widths[device])} m "
                                 f"are not the span of the kit's cells, {' '.join(f'{w:.6g}' for w in own)} m")

    # Non-positive fields could not be told from absent ones in the deck
    for figure, field, _ in FIGURES:
        if field in fields and fields[field] <= 0:
            raise BenchError(f"{technology}: {field} must be positive")
    judged = [(figure, field) for figure, field, _ in FIGURES if field in fields]
    for figure, field, _ in FIGURES:
        if field not in fields:
            print(f"proof_bench: {technology} has no {field}, so {figure} is not printed", file=sys.stderr)

    # Deck and run
    values = deck_values(kit, fields, widths, header)
    (folder / DECK_NAME).write_text(render(DECK.read_text(), values))
    exit_code = run_ngspice(kit, folder)
    log = folder / LOG_NAME
    results, points, faults = check_log(log, exit_code, temperature)

    # Every figure and every point
    expected = len(values["nmos_widths"].split()) + len(values["pmos_widths"].split())
    if points != expected:
        faults.append(f"{points} of {expected} points were measured")
    for figure, _ in judged:
        if figure not in results:
            faults.append(f"no result {figure}")
    if faults:
        raise BenchError(f"ngspice run failed, {faults[0]} (log {log})" + "".join(f"\n  {fault}" for fault in faults[1:]))

    for figure, _ in judged:
        print(f"{figure} = {results[figure]}")
    print(f"proof_bench: values of every point are in {log}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Devices bench of the sign-off: technology file drive fields.")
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
