#!/usr/bin/env python3
# ======================================================================
# stage_cases.py  stage files of the stage bench tests
# ======================================================================

import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]

KIT      = "sg13g2"
PROCESS  = "ihp-sg13g2"
CORNER   = "typ_1p20V_25C"
TREES    = ROOT / "tests" / "cases" / "wires" / "bench_sg13g2"
DRIVER   = "sg13g2_inv_1"
WIRES    = ["Metal2_25_inv_1", "Metal2_400_inv_1", "Metal3_1600_inv_1"]
LONG     = ["Metal3_1600_inv_1"]


# ----------------------------------------------------------------------
# Stage files
# ----------------------------------------------------------------------

def step_cases(program):
    """Case and sta line pairs of inv_1 into WIRES, from ileff stages on the case trees"""
    with tempfile.TemporaryDirectory() as folder:
        subprocess.run([program, "stages", "--kit", KIT, "--corner", CORNER, "--wires", str(TREES), "--out", folder,
                        "--runs", str(Path(folder) / "runs")], check=True)
        lines = (Path(folder) / CORNER / "stages.txt").read_text().splitlines()
    head = [line for line in lines if line.split()[0] in ("#", "kit", "corner", "receiver")]
    pairs = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[0] == "case" and words[2] == DRIVER and words[8] in WIRES:
            assert lines[index + 1].split()[:2] == ["sta", words[1]]
            left = lines[index + 2].split() if index + 2 < len(lines) else []
            pairs.append((words, lines[index + 1].split(), left[2:] if left[:2] == ["left", words[1]] else None))
    pairs.sort(key=lambda pair: (WIRES.index(pair[0][8]), pair[0][5] != "rise"))
    return head, pairs


def stage_text(head, pairs, ceff_total=False):
    lines = list(head)
    lines.insert(lines.index(next(line for line in head if line.startswith("kit "))),
                 "# Cases of inv_1 into three wires, picked and numbered by tests/cases/stages/stage_cases.py")
    for index, (case, sta, left) in enumerate(pairs):
        case = list(case)
        case[1] = str(index)
        if ceff_total:
            case[10] = case[9]
        lines.append(" ".join(case))
        lines.append(" ".join(["sta", str(index)] + sta[2:]))
        if left is not None:
            lines.append(" ".join(["left", str(index)] + left))
    return "\n".join(lines) + "\n"


def write(name, text):
    target = HERE / name / CORNER
    target.mkdir(parents=True, exist_ok=True)
    (target / "stages.txt").write_text(text)


def main():
    program = sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build" / "cmake" / "ileff")
    head, pairs = step_cases(program)

    # Real runs: the model, and Ceff equal to the total on the long wire
    clean = stage_text(head, pairs)
    write("stages_sg13g2", clean)
    write("stages_ceff_total", stage_text(head, [pair for pair in pairs if pair[0][8] in LONG], ceff_total=True))
    receiver_cell, receiver_pin, receiver = next(line for line in head if line.startswith("receiver ")).split()[1:4]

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
    write("stages_receiver", edited(receiver_line, f"receiver {receiver_cell} {receiver_pin} {float(receiver) * 1.0000015:.9g}"))
    write("stages_no_case", "\n".join(lines[:receiver_line + 1]) + "\n")

    for case, sta, _ in pairs:
        print(f"{case[8]} input {case[5]}: Ceff {float(case[10]) * 1e15:.4f} fF of {float(case[9]) * 1e15:.4f} fF, "
              f"OpenSTA {float(sta[2]) * 1e15:.4f} fF")


if __name__ == "__main__":
    main()
