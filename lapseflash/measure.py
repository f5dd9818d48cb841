import numpy as np

from . import transfer
from .record import RecordError


# WAVEFORM EVENTS

def crossings(time, wave, level, rising=True):
    """Times at which a waveform crosses a level, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_codes(time, bits, times, vdd):
    """Codes at the given times from D0 to D3. A bit between 30% and 70% of vdd gives -1."""
    codes = np.zeros(len(times), dtype=int)
    undecided = np.zeros(len(times), dtype=bool)
    for weight, bit in enumerate(bits):
        level = np.interp(times, time, bit)
        high = level > 0.7 * vdd
        undecided |= ~high & (level > 0.3 * vdd)
        codes += high.astype(int) << weight
    codes[undecided] = -1
    return codes


def range_of(narrow_pin, vdd):
    """Input range that the NARROW pin selected through the whole record."""
    if np.all(narrow_pin > 0.8 * vdd):
        return 1
    if np.all(narrow_pin < 0.2 * vdd):
        return 0
    raise RecordError("NARROW is not held at one level")


def check_range(narrow_pin, vdd, expected):
    found = range_of(narrow_pin, vdd)
    if found != expected:
        raise RecordError(f"record is of narrow = {found}, figures asked for narrow = {expected}")


LATENCY_CYCLES = 2


def conversions(time, clk, vin, bits, rst_n, vdd, settle_cycles=3):
    """Input at each sampling edge and the code that the ADC gives for it.

    Sampling edges are the rising CLK edges at the bench source. The thermometer
    is registered half a cycle after the edge and the output register one cycle
    later, so the code of edge n is read just before edge n + LATENCY_CYCLES.
    Edges within settle_cycles of the reset release are dropped, because the PD
    synchroniser holds the clock for two cycles after it.
    """
    edges = crossings(time, clk, vdd / 2)
    if len(edges) < 3:
        raise RecordError("fewer than three rising CLK edges")
    period = np.median(np.diff(edges))
    released = np.interp(edges - settle_cycles * period, time, rst_n) > vdd / 2
    reset_high = np.interp(edges, time, rst_n) > vdd / 2
    keep = released & reset_high
    keep[-LATENCY_CYCLES:] = False
    index = np.nonzero(keep)[0]
    if len(index) == 0:
        raise RecordError("no sampling edge after the reset release")
    sample_times = edges[index]
    read_times = edges[index + LATENCY_CYCLES] - 0.05 * period
    return sample_times, np.interp(sample_times, time, vin), read_codes(time, bits, read_times, vdd)


# RAMP

def rising_part(vin, *columns):
    """Samples of a ramp record from the last one before the input rises to the first after it stops."""
    rising = np.nonzero(np.diff(vin) > 1e-7)[0]
    if len(rising) == 0:
        raise RecordError("ramp input never rises")
    keep = slice(rising[0], rising[-1] + 2)
    return (vin[keep], *(column[keep] for column in columns))


def ramp_figures(vin, codes, narrow):
    """Missing codes, backsteps and the largest transition error of a rising ramp."""
    low, high = transfer.span(narrow)
    step = transfer.lsb(narrow)
    if len(vin) < 2 or np.any(np.diff(vin) <= 0):
        raise RecordError("ramp input does not rise at every sample")
    if vin[0] > low + 0.5 * step or vin[-1] < high - 0.5 * step:
        raise RecordError("ramp does not cover the input range")

    decided = codes[codes >= 0]
    missing = sum(1 for code in range(transfer.CODES) if code not in decided)
    backsteps = int(np.sum(np.diff(decided) < 0))

    transitions = []
    for code in range(1, transfer.CODES):
        reached = np.nonzero(codes >= code)[0]
        if len(reached) == 0:
            transitions.append(high + step)
        elif reached[0] == 0:
            transitions.append(vin[0])
        else:
            first = reached[0]
            transitions.append(0.5 * (vin[first - 1] + vin[first]))
    transitions = np.array(transitions)
    errors = (transitions - transfer.ideal_transitions(narrow)) / step
    return {
        "missing_codes": missing,
        "backsteps": backsteps,
        "undecided": int(np.sum(codes < 0)),
        "max_error_lsb": float(np.max(np.abs(errors))),
        "transitions": transitions,
    }


# MEMORY

def memory_figures(vin, codes, narrow):
    """Shift of each transition between a rising and a falling pass of the input.

    The record rises to one peak and falls back. A transition is taken midway
    between the two samples around it on each pass, and its memory is half of
    the rising point less the falling point, positive where a comparator
    favours its last decision. Transitions crossed on only one pass are refused.
    """
    if len(vin) < 5:
        raise RecordError("memory record has fewer than five samples")
    peak = int(np.argmax(vin))
    rising, falling = slice(0, peak + 1), slice(peak, len(vin))
    if peak < 2 or peak > len(vin) - 3:
        raise RecordError("memory record does not rise and then fall")
    if np.any(np.diff(vin[rising]) <= 0) or np.any(np.diff(vin[falling]) >= 0):
        raise RecordError("memory record is not one rise and one fall")
    if np.any(codes < 0):
        raise RecordError("undecided code in the memory record")

    up_vin, up_codes = vin[rising], codes[rising]
    down_vin, down_codes = vin[falling], codes[falling]
    low = max(up_codes[0], down_codes[-1]) + 1
    high = min(up_codes.max(), down_codes.max())
    if high < low:
        raise RecordError("no transition is crossed on both passes")

    shifts = {}
    for code in range(low, high + 1):
        first_up = int(np.nonzero(up_codes >= code)[0][0])
        first_down = int(np.nonzero(down_codes < code)[0][0])
        up = 0.5 * (up_vin[first_up - 1] + up_vin[first_up])
        down = 0.5 * (down_vin[first_down - 1] + down_vin[first_down])
        shifts[code] = 0.5 * (up - down)
    worst = max(shifts, key=lambda code: abs(shifts[code]))
    return {
        "memory_mv": 1000 * shifts[worst],
        "memory_mean_mv": 1000 * float(np.mean(list(shifts.values()))),
        "memory_transition": worst,
        "memory_transitions": len(shifts),
        "resolution_mv": 1000 * float(np.median(np.abs(np.diff(vin)))) / 2,
    }


# STEP

def step_figures(sample_times, vin, codes, narrow, time=None, taps=None, vin_pin=None):
    """Code errors after input steps, and tap residuals and input lag at the first judged edge.

    A step is a change of more than half an LSB between two sampling edges. Every
    sample from the first step on is judged by how far its input lies outside
    the bin of the code read. taps maps a tap number to its waveform.
    """
    step = transfer.lsb(narrow)
    jumps = np.nonzero(np.abs(np.diff(vin)) > 0.5 * step)[0] + 1
    if len(jumps) == 0:
        raise RecordError("no input step in the record")

    judged = np.arange(jumps[0], len(vin))
    # an undecided code counts as a full-scale miss
    decided = codes[judged] >= 0
    distances = np.full(len(judged), float(transfer.CODES))
    distances[decided] = transfer.bin_distance_lsb(vin[judged][decided], codes[judged][decided], narrow)
    figures = {"max_error_lsb": float(np.max(distances)), "steps": len(jumps), "undecided": int(np.sum(~decided))}

    if taps is None:
        return figures
    ends = list(jumps[1:] - 1) + [len(vin) - 1]
    tap_levels = transfer.ideal_transitions(narrow)
    for number, wave in taps.items():
        residuals = []
        for first, last in zip(jumps, ends):
            if last <= first:
                raise RecordError("a step is held for less than two samples")
            settled = np.interp(sample_times[last], time, wave)
            residuals.append((np.interp(sample_times[first], time, wave) - settled) / step)
        figures[f"residual_tap{number}_lsb"] = float(np.max(np.abs(residuals)))

    if vin_pin is not None:
        lags = []
        for first, last in zip(jumps, ends):
            nearest = int(np.argmin(np.abs(tap_levels - vin[first]))) + 1
            if abs(tap_levels[nearest - 1] - vin[first]) > 0.5 * step or nearest not in taps:
                continue
            at_edge = np.interp(sample_times[first], time, vin_pin - taps[nearest])
            settled = np.interp(sample_times[last], time, vin_pin - taps[nearest])
            lags.append(abs(at_edge - settled) / step)
        if not lags:
            raise RecordError("no step lands next to a probed tap")
        figures["lag_lsb"] = float(np.max(lags))
    return figures


# WAKE

def settle_time(time, wave, final, start, tolerance=0.01):
    """Time after start from which wave stays within tolerance of final (relative).

    None if wave is still outside that band at the end of the record.
    """
    band = abs(final) * tolerance
    after = time >= start
    outside = np.nonzero(after & (np.abs(wave - final) > band))[0]
    if len(outside) == 0:
        return start
    if outside[-1] == len(time) - 1:
        return None
    return float(time[outside[-1] + 1])


def cycle_mean(time, wave, period, points=50):
    """Mean of wave over the clock period that ends at each point of a uniform grid.

    The comparators kick their bias and output nodes once a cycle, so a line is
    judged by its mean over a cycle and not by its value at one instant.
    """
    if time[-1] - time[0] <= period:
        raise RecordError("record shorter than one clock period")
    step = period / points
    grid = np.arange(time[0], time[-1] + step / 2, step)
    values = np.interp(grid, time, wave)
    area = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) * step / 2)])
    return grid[points:], (area[points:] - area[:-points]) / period


def wake_figures(record, reference, vdd, narrow, vin_final, bias_names):
    """Wake-up time from the PD release to a lasting correct code and settled bias lines.

    record and reference hold the same waveforms, the reference from a run in
    which PD is never asserted. D is read just before each CLKD rising edge, and
    each bias line is taken as its mean over one clock period.
    """
    time = record["time"]
    releases = crossings(time, record["pd"], vdd / 2, rising=False)
    if len(releases) == 0:
        raise RecordError("PD is never released")
    release = releases[-1]

    ref_time = reference["time"]
    ref_edges = crossings(ref_time, reference["clkd"], vdd / 2)
    if len(ref_edges) < 4:
        raise RecordError("reference run has fewer than four CLKD edges")
    ref_codes = read_codes(ref_time, reference["bits"], ref_edges[-3:] - 0.1e-9, vdd)
    if ref_codes[0] < 0 or np.any(ref_codes != ref_codes[0]):
        raise RecordError("reference run does not settle to one code")
    expected = int(ref_codes[0])
    reference_error = float(transfer.bin_distance_lsb([vin_final], [expected], narrow)[0])

    edges = crossings(time, record["clkd"], vdd / 2)
    before = edges[edges < release]
    after = edges[edges > release]
    if len(after) < 2:
        raise RecordError("fewer than two CLKD edges follow the PD release")
    held = read_codes(time, record["bits"], [release], vdd)[0]
    if held == expected:
        raise RecordError("code held through PD equals the new code, so the run shows nothing")

    reads = np.append(after[1:] - 0.1e-9, time[-1])
    codes = read_codes(time, record["bits"], reads, vdd)
    wrong = np.nonzero(codes != expected)[0]
    if len(wrong) and wrong[-1] == len(codes) - 1:
        raise RecordError(f"no lasting code {expected} after the PD release")
    code_time = after[wrong[-1] + 1] if len(wrong) else after[0]

    period = float(np.median(np.diff(ref_edges)))
    bias_time = release
    for name in bias_names:
        final = cycle_mean(ref_time, reference[name], period)[1][-1]
        grid, mean = cycle_mean(time, record[name], period)
        settled = settle_time(grid, mean, final, release)
        if settled is None:
            bias_time = None
            break
        bias_time = max(bias_time, settled)

    figures = {
        "code_ns": (code_time - release) * 1e9,
        "held_code": int(held),
        "reference_code": expected,
        "reference_error_lsb": reference_error,
        "clkd_edges_in_pd": len(before),
    }
    # A line still outside its band at the end of the record leaves the wake-up
    # time without a value, and the other figures stand.
    if bias_time is not None:
        figures["wake_ns"] = (max(code_time, bias_time) - release) * 1e9
        figures["bias_ns"] = (bias_time - release) * 1e9
    return figures
