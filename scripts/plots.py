#!/usr/bin/env python3
"""Writes the datasheet's plots from the records of the last `signoff run signoff/lapseflash.toml`.

    python3 scripts/plots.py build/signoff/lapseflash doc --run "CI abc1234"
"""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lapseflash import agreement, measure, model, record, transfer  # noqa: E402

parser = argparse.ArgumentParser()
parser.add_argument("runs", type=Path, help="signoff's output folder of lapseflash.toml")
parser.add_argument("out", type=Path)
parser.add_argument("--run", required=True, help="name of the run, printed on every plot")
arguments = parser.parse_args()
spec = arguments.runs / "spec"
VDD = 1.2


def folder(bench, name):
    path = spec / bench / name
    if not path.is_dir():
        sys.exit(f"{path}: no run folder")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(arguments.out / name, dpi=100)
    plt.close(figure)
    print(arguments.out / name)


# TRANSFER CURVE, DNL AND INL
# The agreement bench's transistor ramp at tt in the narrow range, with the model's curve on it.
run = folder("agreement", "tt_narrow_1")
data = record.read(run / "agreement.dat", ["v(clk)", "v(vin_source)", "v(rst_n)", "v(narrow)", *agreement.THERMOMETER])
times, vin, codes = agreement.thermometer_codes(data, VDD)
vin, times, codes = measure.rising_part(vin, times, codes)
converter = model.load(run / "parameters.json", 1)
modelled = converter.convert(data["time"], data["v(vin_source)"], times)
points = measure.ramp_figures(vin, codes, 1)["transitions"]
width = np.diff(points)
lsb = (points[-1] - points[0]) / 14
dnl = width / lsb - 1
inl = (points - (points[0] + lsb * np.arange(15))) / lsb

figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=False)
top.step(1000 * vin, codes, where="post", label="transistors, extracted core")
top.step(1000 * vin, modelled, where="post", linestyle="--", label="model")
top.set_xlabel("VIN (mV)")
top.set_ylabel("code")
top.legend(loc="upper left")
top.set_title(f"Narrow range at tt, 8 samples per LSB ({arguments.run})", fontsize=9)
middle.bar(np.arange(1, 15), dnl)
middle.set_ylabel("DNL (LSB)")
middle.set_xlabel("code")
bottom.bar(np.arange(1, 16), inl)
bottom.set_ylabel("INL (LSB)")
bottom.set_xlabel("transition")
save(figure, "transfer.png")

# SPREAD OF INL OVER THE DRAWS
# The linearity bench's 200 converters at the corner with the highest 99th percentile.
worst, worst_value = None, -1.0
for path in sorted(spec.glob("linearity/*/linearity.json")):
    result = json.loads(path.read_text())
    if result["inl_p99_lsb"] > worst_value:
        worst, worst_value = path, result["inl_p99_lsb"]
if worst is None:
    sys.exit(f"{spec}/linearity: no linearity.json")
result = json.loads(worst.read_text())
figure, axes = plt.subplots(figsize=(6.4, 3.2))
axes.hist(result["inl_max_lsb"], bins=25)
axes.axvline(result["inl_p99_lsb"], color="k", linestyle="--", label=f"99th percentile {result['inl_p99_lsb']:.3f} LSB")
axes.axvline(0.6, color="r", label="limit 0.6 LSB")
axes.set_xlabel("largest |INL| of a converter (LSB)")
axes.set_ylabel("converters")
axes.legend()
axes.set_title(f"INL of 200 drawn converters, {worst.parent.name} ({arguments.run})", fontsize=9)
save(figure, "inl_spread.png")

# WAKE-UP
run = folder("wake", "tt_probe_tap_8")
names = ["v(pd)", "clkd", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "vbn_gs", "tail_drop"]
wake = record.read(run / "wake.dat", names)
time = 1e9 * wake["time"]
code = sum((wake[f"v(d{bit})"] > VDD / 2).astype(int) << bit for bit in range(4))
figure, (first, second) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
first.plot(time, wake["v(pd)"], label="PD")
first.plot(time, wake["vbn_gs"], label="VBN")
first.plot(time, wake["tail_drop"], label="comparator 8 load drop")
first.set_ylabel("V")
first.legend(loc="upper right", fontsize=8)
first.set_title(f"Wake-up from the idle state at tt, tap 8 ({arguments.run})", fontsize=9)
second.step(time, code, where="post")
second.set_ylabel("D")
second.set_xlabel("time (ns)")
save(figure, "wake.png")
