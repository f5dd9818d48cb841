"""Figures of the transistor benches, read from the records that the decks write.

Run from the project root as `python3 -m lapseflash.post BENCH` after a deck,
with SIGNOFF_DIR, SIGNOFF_VDD and the row parameters in the environment.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, record, transfer
from .record import RecordError

BITS = ["v(d0)", "v(d1)", "v(d2)", "v(d3)"]


def environment(name, kind=float):
    value = os.environ.get(name)
    if value is None:
        raise RecordError(f"{name} is not set")
    try:
        return kind(float(value)) if kind is int else kind(value)
    except ValueError:
        raise RecordError(f"{name} = {value!r} is not a number") from None


def converted(folder, name, vdd, narrow, extra=()):
    data = record.read(folder / name, ["v(clk)", "v(vin_source)", "v(rst_n)", "v(narrow)", *BITS, *extra])
    measure.check_range(data["v(narrow)"], vdd, narrow)
    bits = [data[bit] for bit in BITS]
    return data, measure.conversions(data["time"], data["v(clk)"], data["v(vin_source)"], bits, data["v(rst_n)"], vdd)


def ramp(folder, vdd):
    narrow = environment("SIGNOFF_NARROW", int)
    _, (_, vin, codes) = converted(folder, "ramp.dat", vdd, narrow)
    vin, codes = measure.rising_part(vin, codes)
    figures = measure.ramp_figures(vin, codes, narrow)
    transitions = figures.pop("transitions")
    errors = (transitions - transfer.ideal_transitions(narrow)) / transfer.lsb(narrow)
    print("transition errors (LSB): " + " ".join(f"{error:+.3f}" for error in errors))
    return figures


def memory(folder, vdd):
    narrow = 1
    _, (_, vin, codes) = converted(folder, "memory.dat", vdd, narrow)

    # samples on the flat start are not part of the two passes
    moving = np.nonzero(np.abs(np.diff(vin)) > 1e-7)[0]
    if len(moving) == 0:
        raise RecordError("memory input never moves")
    keep = slice(moving[0], moving[-1] + 2)
    return measure.memory_figures(vin[keep], codes[keep], narrow)


STEP_TAPS = {1: "v(xdut.xcore.tap1)", 8: "v(xdut.xcore.tap8)", 14: "v(xdut.xcore.tap14)", 15: "v(xdut.xcore.tap15)"}


def step(folder, vdd):
    narrow = environment("SIGNOFF_NARROW", int)
    data, (times, vin, codes) = converted(folder, "step.dat", vdd, narrow, [*STEP_TAPS.values(), "v(vin)"])
    taps = {number: data[name] for number, name in STEP_TAPS.items()}
    return measure.step_figures(times, vin, codes, narrow, data["time"], taps, data["v(vin)"])


WAKE_BIAS = ["ibias", "vbn_gs", "vbp_gs", "tail_drop"]


def wake(folder, vdd):
    names = ["v(pd)", "clkd", *BITS, *WAKE_BIAS, "v(narrow)", "v(vin_source)"]
    runs = []
    for name in ("wake.dat", "wake_reference.dat"):
        data = record.read(folder / name, names)
        measure.check_range(data["v(narrow)"], vdd, 1)
        data["pd"], data["clkd"] = data["v(pd)"], data["clkd"]
        data["bits"] = [data[bit] for bit in BITS]
        runs.append(data)
    vin_final = float(runs[1]["v(vin_source)"][-1])
    return measure.wake_figures(runs[0], runs[1], vdd, 1, vin_final, WAKE_BIAS)


BENCHES = {"ramp": ramp, "step": step, "wake": wake, "memory": memory}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m lapseflash.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        figures = BENCHES[argv[1]](folder, environment("SIGNOFF_VDD"))
    except RecordError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
