import re
from pathlib import Path

import numpy as np

from . import spice
from .record import RecordError

CONVERTER = 15                   # comparators on one bias generator in the ADC
PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 64e-12                    # the clock buffer's edge into 15 comparators at tt
RAMP = 1e-12
FLAT = 198e-12
STEPS = 16e-3 / 2 ** np.arange(10)
MAX_STEP = 100e-12
TAP_SOURCE_OHMS = 8e3            # the ladder's source resistance at a middle tap
COLUMN_OHMS = 1e3

# The step comes 1.75 ns after the rising CLKC edge, 0.45 ns later than in the offset bench,
# and ends just before CLKC falls, because at ss_cold a decision on a few uV took up to 1.5 ns.
# The tap still has 2 ns to settle. At tt, 53 of 60 trip points came out the same as with the
# earlier step, and the others within 0.125 mV.
STEP_DELAY = 1.75e-9
STOP = FIRST_EDGE + STEP_DELAY + (len(STEPS) - 1) * PERIOD + 2 * RAMP + FLAT + 0.1e-9

# A decision still open during one of the last steps leaves the trip point within that step,
# because the comparator is then that close to it. An open decision is charged with the step
# it spoils, and more than this much charge fails the search.
LATE_LIMIT = 4 * STEPS[-1]

# Pin capacitance of one comparator at tt and a 0.6 V common mode (offset bench, loads)
VBN_PIN_FARADS = 45e-15
VSW_PIN_FARADS = 19.5e-15


def search_range():
    """Largest trip point that the search reaches, in volts."""
    return float(np.sum(STEPS))


def _steps():
    start = FIRST_EDGE + STEP_DELAY
    points = ["0 0"]
    for number, size in enumerate(STEPS):
        begin = start + number * PERIOD
        points += [f"{begin:.6g} 0", f"{begin + RAMP:.6g} {size:.6g}",
                   f"{begin + RAMP + FLAT:.6g} {size:.6g}", f"{begin + 2 * RAMP + FLAT:.6g} 0"]
    return "vstep size 0 pwl(" + " ".join(points) + ")"


def _group(group, common_modes):
    lines = [
        f"* CONVERTER {group}",
        f"ihost{group} host_gate{group} 0 10u",
        f"xhost_diode{group} host_gate{group} host_gate{group} host host sg13_lv_pmos w=4u l=2u",
        f"xhost_mirror{group} ibias{group} host_gate{group} host host sg13_lv_pmos w=4u l=2u",
        f"xcline{group} ibias{group} 0 cparasitic c=1p",
        f"xbias{group} ibias{group} pd vbn{group} vbp{group} vsw{group} vdda 0 bias",
        f"xcw_vbn{group} vbn{group} 0 cparasitic c=40f",
        f"xcw_vbp{group} vbp{group} 0 cparasitic c=40f",
        f"xcw_vsw{group} vsw{group} 0 cparasitic c=40f",
    ]

    # Missing comparators
    missing = CONVERTER - len(common_modes)
    if missing > 0:
        lines += [f"cload_vbn{group} vbn{group} 0 {missing * VBN_PIN_FARADS:.6g}",
                  f"cload_vsw{group} vsw{group} 0 {missing * VSW_PIN_FARADS:.6g}"]

    for index, common_mode in enumerate(common_modes, start=1):
        name = f"{group}_{index}"
        step = "{1p/(flat + ramp)}*v(size)"
        open_decision = f"abs(v(xcmp{name}.xlat.s1) - v(xcmp{name}.xlat.s2)) < {{vdd/2}}"
        lines += [
            f"cm{name} m{name} 0 1p",
            f"bm{name} 0 m{name} i = {step}*(v(t{name}) > v(tb{name}) ? -1 : 1)",
            f"clate{name} late{name} 0 1p",
            f"blate{name} 0 late{name} i = {step}*({open_decision} ? 1 : 0)",
            f"bin{name} vin_source{name} 0 v = {common_mode:.9g} + v(m{name})/2",
            f"rcolumn{name} vin_source{name} vin{name} {COLUMN_OHMS:g}",
            f"btap{name} tap_source{name} 0 v = {common_mode:.9g} - v(m{name})/2",
            f"rtap{name} tap_source{name} tap{name} {TAP_SOURCE_OHMS:g}",
            f"xcmp{name} vin{name} tap{name} clkc t{name} tb{name} vbn{group} vbp{group} vsw{group} vdda vddd 0 comparator",
            f"xregister{name} registered{name} 0 t{name} rst_n vddd 0 sg13g2_dfrbpq_1",
            f"xcw_t{name} t{name} 0 cparasitic c=5f",
            f"xcw_tb{name} tb{name} 0 cparasitic c=2f",
        ]
    return lines


def deck(common_modes, copies):
    """Body of the search deck, without title, models and cells."""
    names = [f"{group}_{index}" for group in range(1, copies + 1) for index in range(1, len(common_modes) + 1)]
    lines = [
        "* SOURCES",
        f".param flat = {FLAT:g}",
        f".param ramp = {RAMP:g}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vhost host 0 {vdd}",
        "vpd pd 0 0",
        "vrst rst_n 0 {vdd}",
        f"vclkc clkc 0 pulse(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        "",
        "* SEARCH",
        "* m is each comparator's trial difference vin - tap, as in the offset bench, and late",
        "* gathers the steps taken while its StrongARM had not decided.",
        _steps(),
        "",
    ]
    for group in range(1, copies + 1):
        lines += _group(group, common_modes) + [""]

    # The StrongARM rests in reset and holds both SR inputs high, so each SR latch is given a state
    lines.append("* LATCH STATES")
    lines += [f".ic v(m{name})=0 v(late{name})=0 v(t{name})=0 v(tb{name})={{vdd}}" for name in names]

    lines += [
        "",
        ".option method=trap reltol=1e-4 klu",
        ".save " + " ".join(f"v(m{name}) v(late{name})" for name in names),
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP:g} {STOP:.6g}",
        "rusage time",
        "let last = length(time) - 1",
    ]
    for name in names:
        lines += [f"let trip_{name} = v(m{name})[last]", f"print trip_{name}",
                  f"let late_{name} = v(late{name})[last]", f"print late_{name}"]
    lines.append(".endc")
    return "\n".join(lines)


def converter_header(folder, header, copy):
    """The sample's header for converter copy, with a mismatch seed of its own.

    One deck a converter runs about a third faster than all converters in one deck, whose
    mismatch models fill memory. Converter 1 keeps the sample's seed, and converter n takes
    that seed plus 1000 (n - 1), so every converter of every sample draws apart.
    """
    if copy == 1:
        return header
    text = Path(header).read_text()
    seeds = re.findall(r"\bseed=(\d+)", text)
    if len(seeds) != 1:
        raise RecordError(f"{header}: {len(seeds)} mismatch seeds, expected one")
    path = Path(folder) / f"header_{copy}.spice"
    path.write_text(re.sub(r"\bseed=\d+", f"seed={int(seeds[0]) + 1000 * (copy - 1)}", text))
    return path


def trip_points(folder, header, netlist, vdd, common_modes, copies, name="offsets"):
    """Offset vin - tap at the trip point of every comparator, in volts, shaped (common modes, copies).

    Each copy is a converter in a deck of its own: one comparator at each common mode, on a
    bias generator, host mirror and 1 pF line of its own, so each bias line carries the kick
    of its comparators.
    """
    common_modes = np.asarray(common_modes, dtype=float)
    if common_modes.ndim != 1 or len(common_modes) == 0 or not np.all(np.isfinite(common_modes)):
        raise RecordError("common modes must be a list of finite voltages")
    if len(common_modes) > CONVERTER:
        raise RecordError(f"{len(common_modes)} common modes, more than the {CONVERTER} comparators of a converter")
    if not (0 < common_modes.min() and common_modes.max() < vdd):
        raise RecordError("a common mode lies outside the supply")
    if copies < 1:
        raise RecordError(f"copies = {copies}, at least 1 needed")

    edge = search_range() - STEPS[-1] / 2
    trips = np.zeros((len(common_modes), copies))
    for group in range(copies):
        run = f"{name}_{group + 1}"
        found = spice.values(spice.run(folder, run, deck(common_modes, 1), converter_header(folder, header, group + 1), netlist))
        for index in range(len(common_modes)):
            label = f"1_{index + 1}"
            garbled = [key for key in (f"trip_{label}", f"late_{label}") if len(found.get(key, [])) != 1]
            if garbled:
                raise RecordError(f"{folder}/{run}.log: {', '.join(garbled)} not printed exactly once")
            trip, late = found[f"trip_{label}"][0], found[f"late_{label}"][0]
            where = f"comparator {index + 1} of converter {group + 1} at {common_modes[index]:.4f} V"
            if not np.isfinite(trip) or abs(trip) > edge:
                raise RecordError(f"{where}: trip point {trip * 1e3:.4f} mV at the edge of the search range")
            if not np.isfinite(late) or late > LATE_LIMIT:
                raise RecordError(f"{where}: {late * 1e3:.4f} mV of search steps taken before the decision")
            trips[index, group] = trip
    return trips
