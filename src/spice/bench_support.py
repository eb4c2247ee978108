# ======================================================================
# bench_support.py  shared parts of the sign-off benches
# ======================================================================

import math
import os
import re
import shutil
from pathlib import Path

# SPICE scale suffixes
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# Failure phrases of ngspice logs
FAILURES = [
    "no model available",
    "could not find a valid modelname",
    "singular matrix",
    "timestep too small",
    "simulation(s) aborted",
    "no such vector",
    "unable to open",
]
WORDS = re.compile(r"\b(error|fatal)\b")
MEASURE_FAILED = re.compile(r"^\.?meas(ure)?\s+\S+\s+(\S+).*failed!$", re.IGNORECASE)
ANALYSIS = re.compile(r"^Doing analysis at TEMP\s*=\s*(\S+)", re.IGNORECASE)


class BenchError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise BenchError(f"{where}: garbled number '{text}'")
    return float(text)


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    if not value:
        raise BenchError(f"{name} is set but empty; the bench runs under signoff")
    return value


def spice_value(text, where):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"{where}: garbled value '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def render(deck, values):
    def fill(match):
        name = match.group(1)
        if name not in values:
            raise BenchError(f"{deck}: no value for {{{{{name}}}}}")
        return str(values[name])
    return re.sub(r"\{\{(\w+)\}\}", fill, deck.read_text())


def log_fault(line):
    """The failure that a log line reports, or None"""
    text = line.lower()
    if any(phrase in text for phrase in FAILURES) or WORDS.search(text) or MEASURE_FAILED.match(line):
        return line
    return None


def analysis_temperature(line):
    """Temperature of an analysis line as written and in C (NaN when garbled), None for any other line"""
    analysis = ANALYSIS.match(line)
    if not analysis:
        return None
    try:
        return analysis.group(1), float(analysis.group(1))
    except ValueError:
        return analysis.group(1), math.nan


def run_environment(kit, folder):
    """Start-up files of the kit beside the deck, and the environment of its ngspice run"""
    # Kit start-up files
    for startup in kit.get("startup", []):
        source = Path(os.path.expandvars(startup["source"]))
        if "$" in str(source) or not source.is_file():
            raise BenchError(f"startup file {startup['source']} not found (is PDK_ROOT set?)")
        shutil.copyfile(source, folder / startup["target"])

    # HOME is the run folder, so that no user .spiceinit is read
    child = dict(os.environ)
    child.update({name: str(value) for name, value in kit.get("environment", {}).items()})
    child["HOME"] = str(folder)
    return child
