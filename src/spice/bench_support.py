# ======================================================================
# bench_support.py  shared parts of the sign-off benches
# ======================================================================

import concurrent.futures
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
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
SETTLE_LINE = re.compile(r"^ileff: settle (\S+) (\S+)$")


class BenchError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise BenchError(f"{where}: garbled number '{text}'")
    return float(text)


def positive(text, where):
    value = number(text, where)
    if value <= 0:
        raise BenchError(f"{where}: {text} is not positive")
    return value


def finite_numbers(texts):
    """Values of number fields, or None when any is garbled or not finite"""
    if not all(NUMBER.fullmatch(text) and math.isfinite(float(text)) for text in texts):
        return None
    return [float(text) for text in texts]


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    if not value:
        raise BenchError(f"{name} is set but empty; the bench runs under signoff")
    return value


def corner_environment():
    """Supply, temperature and model header of the corner that signoff runs"""
    vdd = positive(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temperature = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    header_file = environment("SIGNOFF_HEADER")
    if not Path(header_file).is_file():
        raise BenchError(f"{header_file}: SIGNOFF_HEADER file not found")
    return vdd, temperature, header_file


def spice(value):
    return f"{value:.9g}"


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


# ----------------------------------------------------------------------
# Transients
# ----------------------------------------------------------------------

def settle_line(node, header, vdd):
    """Counts a node that has not yet passed the far slew threshold of its edge"""
    rising = spice(vdd * header.output_threshold["rise"])
    high, low = spice(vdd * header.slew_upper["rise"]), spice(vdd * header.slew_lower["fall"])
    return (f"  let late = late + (v({node})[0] lt {rising}) * (vecmax(v({node})) lt {high}) "
            f"+ (v({node})[0] ge {rising}) * (vecmin(v({node})) gt {low})")


def input_trigger(node, header, vdd, edge, start):
    return f"trig v({node}) val={spice(vdd * header.input_threshold[edge])} td={spice(start)} {edge}=1"


def edge_measures(delay, slew, trigger, node, edge, header, vdd, start):
    """meas lines of a node's delay from a trigger and of its slew between the slew thresholds"""
    first, second = vdd * header.slew_lower[edge], vdd * header.slew_upper[edge]
    if edge == "fall":
        first, second = second, first
    target = f"val={spice(vdd * header.output_threshold[edge])} td={spice(start)} {edge}=1"
    return [f"  meas tran {delay} {trigger} targ v({node}) {target}",
            f"  meas tran {slew} trig v({node}) val={spice(first)} td={spice(start)} {edge}=1 "
            f"targ v({node}) val={spice(second)} td={spice(start)} {edge}=1"]


def check_steps(name, stop, step, limit, cause):
    if stop / step > limit:
        raise BenchError(f"{name}: a stop time of {stop:.3g} s at a step of {step:.3g} s takes more than "
                         f"{limit} steps ({cause})")


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

class Children:
    """ngspice processes of the bench, killed by pid on any fault"""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = {}
        self.stopped = False

    def start(self, arguments, **options):
        with self.lock:
            if self.stopped:
                raise BenchError("the bench is stopping")
            try:
                process = subprocess.Popen(arguments, **options)
            except OSError as error:
                raise BenchError(f"cannot start {arguments[0]}: {error}") from None
            self.processes[process.pid] = process
            return process

    def kill(self):
        with self.lock:
            self.stopped = True
            for pid, process in self.processes.items():
                if process.poll() is None:
                    try:
                        os.kill(pid, signal.SIGKILL)
                    except ProcessLookupError:
                        pass
            for process in self.processes.values():
                process.wait()


def run_ngspice(children, kit, folder, deck):
    """Batch run of one deck file in its folder, one thread; the log and exit code"""
    child = run_environment(kit, folder)
    child["OMP_NUM_THREADS"] = "1"
    log = folder / Path(deck).with_suffix(".log").name
    with log.open("w") as stream:
        process = children.start(["ngspice", "-b", Path(deck).name], cwd=folder, env=child,
                                 stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        code = process.wait()
    return log, code


def run_decks(kit, runs, label):
    """Logs and exit codes of (name, folder, deck) runs, as many at once as the process has CPUs"""
    # Runs are bounded by the steps and passes of each deck, not by a clock
    workers = max(1, min(len(runs), len(os.sched_getaffinity(0))))
    children = Children()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {pool.submit(run_ngspice, children, kit, folder, deck): name for name, folder, deck in runs}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            future.result()
            print(f"{label}: deck {count}/{len(runs)} done: {futures[future]}", file=sys.stderr, flush=True)
        results = [future.result() for future in futures]
    except BaseException:
        children.kill()
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return results


def scan_log(path, take, analysis):
    """Faults of a log. take(line, where) reads each line of the deck and analysis(where, written, seen) each
    analysis line, both returning a fault or None."""
    faults = []
    for line_number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        where = f"line {line_number}"
        if line.startswith("ileff:"):
            fault = take(line, where)
        elif log_fault(line):
            fault = f"{where}: {line}"
        else:
            found = analysis_temperature(line)
            fault = analysis(where, *found) if found else None
        if fault:
            faults.append(fault)
    return faults


def check_log(path, exit_code, temperature, analyses_allowed, take):
    """Faults of a log whose analyses all run at the corner temperature and which settles once"""
    settled = []
    analyses = 0

    def deck_line(line, where):
        settle = SETTLE_LINE.match(line)
        if settle:
            settled.append(settle.groups())
            return None
        return take(line, where)

    def analysis(where, written, seen):
        nonlocal analyses
        analyses += 1
        if abs(seen - temperature) <= 1e-6:
            return None
        return f"{where}: analysis at {written} C, not at {temperature:g} C"

    faults = scan_log(path, deck_line, analysis)

    # Counts and exit code
    lowest, highest = analyses_allowed
    if not lowest <= analyses <= highest:
        faults.append(f"{analyses} analyses, not {lowest} to {highest}")
    if len(settled) != 1 or not all(NUMBER.fullmatch(value) for value in settled[0]):
        faults.append(f"{len(settled)} settle lines, not one with two numbers")
    elif float(settled[0][0]) != 0:
        faults.append(f"{settled[0][0]} outputs had not passed their far slew threshold at {settled[0][1]} s")
    if exit_code != 0:
        faults.append(f"ngspice exited with code {exit_code}")
    return faults


FAULTS_SHOWN = 20


def fail_runs(faults):
    if faults:
        shown = "".join(f"\n  {fault}" for fault in faults[1:FAULTS_SHOWN])
        more = f"\n  and {len(faults) - FAULTS_SHOWN} more" if len(faults) > FAULTS_SHOWN else ""
        raise BenchError(f"ngspice run failed, {faults[0]}{shown}{more}")


# ----------------------------------------------------------------------
# Reports and entry point
# ----------------------------------------------------------------------

def check_measured(cases, where, name, fields):
    """Every case once, with positive values under its relative errors"""
    seen = set()
    for case in cases:
        key = name(case)
        if key in seen:
            raise BenchError(f"{where}: {key} is measured twice")
        seen.add(key)
        for field in fields:
            if not getattr(case, field) > 0:
                raise BenchError(f"{where}: {field.replace('_', ' ')} of {key} is {getattr(case, field):g}, so no "
                                 f"relative error can be taken")
    if not cases:
        raise BenchError(f"{where}: no case")


def table_lines(columns, units, rows, left):
    """Rows under a title and a unit line, the first left columns flush left and the rest flush right"""
    widths = [max(len(row[index]) for row in [columns, units] + rows) for index in range(len(columns))]

    def format_row(row):
        return "  ".join(cell.ljust(width) if index < left else cell.rjust(width)
                         for index, (cell, width) in enumerate(zip(row, widths))).rstrip()

    return [format_row(row) for row in [columns, units] + rows]


def figure_lines(figures, count):
    """Report lines of (figure, value, worst case, cases judged)"""
    return [f"  {figure} = {value:.6g}  worst {name}  ({judged} of {count} cases judged)"
            for figure, value, name, judged in figures]


def worst(cases, error, name):
    """Case of the largest error, ties broken by name so that the order of the cases does not matter"""
    return max(cases, key=lambda case: (error(case), name(case)), default=None)


def run_main(label, bench, arguments):
    """Runs a bench; any fault or SIGTERM ends it with exit code 1 and its ngspice children killed"""
    def terminate(number, frame):
        raise BenchError(f"stopped by signal {number}")
    signal.signal(signal.SIGTERM, terminate)

    try:
        bench(arguments)
    except BenchError as error:
        print(f"{label}: error: {error}", file=sys.stderr)
        return 1
    return 0
