#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORDS = 1 << 15
RESET_SAMPLES = 10
TIMEOUT_S = 600

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
CELL_MODELS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_FILES = [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]

NETLISTS = {
    "rtl": [ROOT / "rtl/encoder.sv"],
    "synthesised": [ROOT / "build/encoder.v", *CELL_FILES],
    "routed": [ROOT / "build/flow/results/ihp-sg13g2/encoder/base/6_final.v", *CELL_FILES],
}
BENCHES = {
    "words": ROOT / "benches/encoder_tb.sv",
    "reset": ROOT / "benches/encoder_reset_tb.sv",
}


class BenchError(Exception):
    pass


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(values) != 1:
        raise BenchError(f"'{name} = N' printed {len(values)} times")
    return int(values[0])


def simulate(bench, sources, work, label):
    image = work / f"{label}.vvp"
    image.unlink(missing_ok=True)

    # -gspecify applies the cell models' path delays, all zero in this kit. Icarus's 'sorry'
    # notes on their ifnone paths are harmless.
    command = ["iverilog", "-g2012", "-gspecify", "-o", str(image), str(bench), *map(str, sources)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start iverilog: {error}") from None
    if compiled.returncode != 0 or not image.exists():
        lines = [line for line in compiled.stderr.splitlines()
                 if "warning:" not in line and "sorry: ifnone" not in line]
        raise BenchError(f"iverilog failed ({compiled.returncode}): " + " | ".join(lines[-5:]))

    # The kit's registers clock through the delayed signals of their timing checks. Icarus 13
    # copies the inputs onto them, and Icarus 12 leaves them undriven, which would read as
    # every gate-level output unknown.
    if "will not be driven" in compiled.stderr:
        raise BenchError("this iverilog leaves the cell models' delayed signals undriven; "
                         "Icarus 13 is needed")

    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {TIMEOUT_S} s") from None
    except OSError as error:
        raise BenchError(f"cannot start vvp: {error}") from None
    (work / f"{label}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout:
        raise BenchError(f"vvp did not finish ({ran.returncode}), see {work / label}.log")
    return ran.stdout


def run_netlist(name, sources, work):
    output = simulate(BENCHES["words"], sources, work, f"{name}_words")
    checked = figure(output, "checked")
    failures = figure(output, "failures")
    if checked != WORDS:
        raise BenchError(f"{checked} words checked, {WORDS} expected")

    output = simulate(BENCHES["reset"], sources, work, f"{name}_reset")
    samples = figure(output, "samples")
    unknown = figure(output, "unknown_outputs")
    if samples != RESET_SAMPLES:
        raise BenchError(f"{samples} reset samples, {RESET_SAMPLES} expected")
    return failures, unknown


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)

    missing = [str(path) for path in [*BENCHES.values(), *sum(NETLISTS.values(), [])]
               if not path.is_file()]
    if missing:
        print("logic_bench: missing " + ", ".join(dict.fromkeys(missing)), file=sys.stderr)
        return 1

    total_failures = 0
    total_unknown = 0
    for name, sources in NETLISTS.items():
        try:
            failures, unknown = run_netlist(name, sources, work)
        except BenchError as error:
            print(f"logic_bench: {name}: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {WORDS} words, {failures} failing; "
              f"{unknown} unknown output bits in {RESET_SAMPLES} reset samples")
        total_failures += failures
        total_unknown += unknown

    print(f"failures = {total_failures}")
    print(f"unknown_outputs = {total_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
