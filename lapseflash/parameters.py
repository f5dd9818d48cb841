"""Block simulations that give the model its parameters at one corner.

Every run simulates the core as signoff supplies it (the drawn core's extraction),
biased by the bias generator, with CLKC low so that every StrongARM rests in
reset. An operating point in each range gives the ladder's taps and reference
pins. A DC sweep of VIN gives each comparator's static trip point, where its
preamplifier's outputs cross, and its gain there. AC runs at three taps give the
column's and the preamplifiers' time constants, and .noise at the same taps the
input-referred noise, which is an estimate: ngspice has no periodic noise
analysis, so the noise of the clocked latch is left out and the preamplifier's
output noise is referred to its input by its gain.
"""
import json
import math

import numpy as np

from . import model, spice, transfer
from .record import RecordError

COMPARATORS = 15
PROBE_TAPS = (2, 8, 14)

CIRCUIT = """
* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp_source 0 1.05
rrefp refp_source vrefp 50
vrefn refn_source 0 0.15
rrefn refn_source vrefn 50
vnarrow narrow 0 0
vpd pd 0 0
vclkc clkc 0 0

* COLUMN
vin vin_source 0 dc 0.6 ac 1
rcolumn vin_source vin 1k

* HOST BIAS MIRROR
vhost host 0 {vdd}
ihost host_gate 0 10u
xhost_diode host_gate host_gate host host sg13_lv_pmos w=4u l=2u
xhost_mirror ibias host_gate host host sg13_lv_pmos w=4u l=2u
xcline ibias 0 cparasitic c=1p

* ADC CORE
xbias ibias pd vbn vbp vsw vdda 0 bias
xcore vin vrefp vrefn narrow clkc vbn vbp vsw {outputs} vdda vddd 0 core
{loads}
.nodeset {nodeset}
"""

LADDER = """
alter vnarrow dc = {narrow_volts}
op
{tap_lets}
let range{narrow}_vrefp = v(vrefp)
let range{narrow}_vrefn = v(vrefn)
print {tap_names} range{narrow}_vrefp range{narrow}_vrefn
"""

SWEEP = """
alter vnarrow dc = {narrow_volts}
dc vin {start} {stop} {step}
wrdata sweep.dat {differences}
"""

AC = """
alter vin dc = {vcm}
ac dec 10 1e6 1e11
let preamp = mag((v(xcore.xcmp{k}_outp) - v(xcore.xcmp{k}_outn))/v(vin))
let column = mag(v(vin))
wrdata ac_tap{k}.dat preamp column
"""

NOISE = """
noise v(xcore.xcmp{k}_outp, xcore.xcmp{k}_outn) vin dec 10 1e6 1e11
let noise_tap{k} = onoise_total
print noise_tap{k}
"""


def circuit(vdd):
    outputs = " ".join(f"t{k}" for k in range(1, COMPARATORS + 1))
    loads = "\n".join(f"cload{k} t{k} 0 5f" for k in range(1, COMPARATORS + 1))
    nodeset = " ".join(f"v(t{k})=0" for k in range(1, COMPARATORS + 1))
    return CIRCUIT.format(vdd=vdd, outputs=outputs, loads=loads, nodeset=nodeset)


def ladder_commands(vdd, narrow):
    names = [f"range{narrow}_tap{k}" for k in range(1, COMPARATORS + 1)]
    lets = "\n".join(f"let {name} = v(xcore.tap{k})" for k, name in enumerate(names, start=1))
    return LADDER.format(narrow=narrow, narrow_volts=narrow * vdd, tap_lets=lets, tap_names=" ".join(names))


def control(commands):
    return ".control\nset num_threads=1\nset wr_singlescale\n" + commands + "rusage time\n.endc\n"


def single(found, name):
    values = found.get(name, [])
    if len(values) != 1:
        raise RecordError(f"{name}: printed {len(values)} times, expected once")
    return values[0]


def read_table(path, columns):
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != columns or len(rows) < 10 or not np.all(np.isfinite(rows)):
        raise RecordError(f"{path}: not a record of {columns} columns")
    return rows


def time_constant(frequency, magnitude):
    """First-order time constant from the -3 dB point of a low-pass magnitude response."""
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise RecordError("no -3 dB point in the AC sweep")
    i = below[0]
    corner = np.exp(np.interp(target, [magnitude[i], magnitude[i - 1]], np.log([frequency[i], frequency[i - 1]])))
    return 1 / (2 * math.pi * corner)


def trip_points(vin, differences):
    """Input at which each comparator's preamplifier outputs cross, and the gain there."""
    trips, gains = [], []
    for k in range(differences.shape[1]):
        wave = differences[:, k]
        crossing = np.nonzero((wave[:-1] <= 0) & (wave[1:] > 0))[0]
        if len(crossing) != 1:
            raise RecordError(f"comparator {k + 1}: {len(crossing)} rising crossings in the DC sweep")
        i = crossing[0]
        slope = (wave[i + 1] - wave[i]) / (vin[i + 1] - vin[i])
        trips.append(float(vin[i] - wave[i] / slope))
        gains.append(float(slope))
    return trips, gains


def spread(values):
    """Values at the probed taps, spread over every tap by linear interpolation in the tap number."""
    return np.interp(np.arange(1, COMPARATORS + 1), PROBE_TAPS, values).tolist()


def measure(folder, header, netlist, vdd, narrow, noise=True):
    """Parameters of both ranges' ladders, and of the comparators in one range, as the model reads them."""
    ideal = transfer.ideal_transitions(narrow)
    step = transfer.lsb(narrow)
    differences = " ".join(f"v(xcore.xcmp{k}_outp)-v(xcore.xcmp{k}_outn)" for k in range(1, COMPARATORS + 1))
    commands = ladder_commands(vdd, 0) + ladder_commands(vdd, 1)
    commands += SWEEP.format(narrow_volts=narrow * vdd, start=ideal[0] - step, stop=ideal[-1] + step,
                             step=step / 28, differences=differences)
    found = spice.values(spice.run(folder, "core", circuit(vdd) + ".option klu\n" + control(commands), header, netlist))

    parameters = {}
    for number, key in ((0, "wide"), (1, "narrow")):
        parameters[key] = {
            "narrow": number,
            "taps_v": [single(found, f"range{number}_tap{k}") for k in range(1, COMPARATORS + 1)],
            "vrefp_pin_v": single(found, f"range{number}_vrefp"),
            "vrefn_pin_v": single(found, f"range{number}_vrefn"),
        }
    entry = parameters["narrow" if narrow else "wide"]
    sweep = read_table(folder / "sweep.dat", 1 + COMPARATORS)
    trips, gains = trip_points(sweep[:, 0], sweep[:, 1:])
    entry["trips_v"] = trips
    entry["offsets_v"] = (np.array(trips) - np.array(entry["taps_v"])).tolist()
    entry["preamp_gain"] = gains

    # time constants and noise at the probed comparators' own trip points
    commands = ladder_commands(vdd, narrow)
    for k in PROBE_TAPS:
        commands += AC.format(k=k, vcm=trips[k - 1])
        if noise:
            commands += NOISE.format(k=k)
    # KLU breaks .noise, so the deck with noise runs on the sparse solver
    solver = ".option sparse\n" if noise else ".option klu\n"
    found = spice.values(spice.run(folder, "small_signal", circuit(vdd) + solver + control(commands), header, netlist))

    preamp_tau, column_tau = [], []
    for k in PROBE_TAPS:
        rows = read_table(folder / f"ac_tap{k}.dat", 3)
        preamp_tau.append(time_constant(rows[:, 0], rows[:, 1]))
        column_tau.append(time_constant(rows[:, 0], rows[:, 2]))
    entry["preamp_tau_s"] = spread(preamp_tau)
    entry["column_tau_s"] = float(np.mean(column_tau))
    entry["noise_v"] = [0.0] * COMPARATORS
    entry["noise_estimated"] = noise
    if noise:
        totals = [single(found, f"noise_tap{k}") for k in PROBE_TAPS]
        entry["noise_v"] = spread([total / gains[k - 1] for total, k in zip(totals, PROBE_TAPS)])
    return parameters


def write(path, parameters):
    path.write_text(json.dumps(parameters, indent=1) + "\n")


def converter(setting, narrow, noise):
    """The model of one range on parameters measured at the corner of a command bench's run.

    The parameters stay in the run's folder as parameters.json.
    """
    folder = setting["folder"]
    write(folder / "parameters.json", measure(folder, setting["header"], setting["netlist"], setting["vdd"], narrow, noise))
    return model.load(folder / "parameters.json", narrow)
