#!/usr/bin/env python3
"""Writes the datasheet's plots from the records of the last `signoff run signoff/lapseflash.toml`.

    python3 scripts/plots.py build/signoff/lapseflash doc --run "CI abc1234"
"""
import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lapseflash import linearity, measure, model, post, record  # noqa: E402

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


# LINEARITY RUN WITH THE HIGHEST INL PERCENTILE
worst, worst_value = None, -1.0
for path in sorted(spec.glob("linearity/*/linearity.json")):
    result = json.loads(path.read_text())
    if result["inl_p99_lsb"] > worst_value:
        worst, worst_value = path, result["inl_p99_lsb"]
if worst is None:
    sys.exit(f"{spec}/linearity: no linearity.json")
result = json.loads(worst.read_text())
seeds = re.findall(r"\bseed=(\d+)", (worst.parent / "header.spice").read_text())
if len(seeds) != 1:
    sys.exit(f"{worst.parent}/header.spice: no single seed")
taps, trips = np.array(result["taps_v"]), np.array(result["trips_v"])
means, sigmas = linearity.fit(trips, taps)
dnl, inl = linearity.dnl_inl(linearity.draw(taps, means, sigmas, int(seeds[0])))

# TRANSFER CURVE, DNL AND INL
# The agreement bench's transistor ramp at tt in the narrow range with the model's curve on it,
# and the spread of DNL and INL of the converters drawn in that linearity run.
run = folder("agreement", "tt_narrow_1")
data, (times, vin, codes) = post.converted(run, "ramp.dat", VDD, 1)
vin, times, codes = measure.rising_part(vin, times, codes)
converter = model.load(run / "parameters.json", 1)
modelled = converter.convert(data["time"], data["v(vin_source)"], times)

figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4))
top.step(1000 * vin, codes, where="post", label="transistors, extracted core, tt")
top.step(1000 * vin, modelled, where="post", linestyle="--", label="model, tt")
top.set_xlabel("VIN (mV)")
top.set_ylabel("code")
top.legend(loc="upper left")
top.set_title(f"Narrow range ({arguments.run})", fontsize=9)
for axes, values, label, first in ((middle, dnl, "DNL (LSB)", 1), (bottom, inl, "INL (LSB)", 1)):
    index = np.arange(first, first + values.shape[1])
    axes.fill_between(index, np.percentile(values, 0.5, axis=0), np.percentile(values, 99.5, axis=0),
                      step="mid", alpha=0.4, label="99% of 200 drawn converters")
    axes.step(index, np.median(values, axis=0), where="mid", label="median")
    axes.set_ylabel(label)
    axes.legend(loc="upper right", fontsize=7)
middle.set_xlabel(f"code ({worst.parent.name})")
bottom.set_xlabel("transition")
save(figure, "transfer.png")

# SPREAD OF INL OVER THE DRAWS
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
