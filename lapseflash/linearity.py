import json
import sys

import numpy as np

from . import offsets, spice, transfer
from .record import RecordError

NARROW = 1

# Three converters of 15 comparators, one deck each, take about 110 s of ngspice CPU a sample.
# Four in one deck took up to 276 s at ss_cold.
COPIES = 3
DRAWS = 200
PERCENTILE = 99
REFERENCES = (1.05, 0.15)        # refp and refn at the bench, each through 50 ohm


def ladder_taps(folder, header, netlist, vdd, narrow, name="ladder"):
    """Tap voltages of the core's ladder at an operating point, in volts."""
    taps = range(1, transfer.CODES)
    thermometer = " ".join(f"t{tap}" for tap in taps)
    body = "\n".join([
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        f"vrefp refp_source 0 {REFERENCES[0]}",
        "rrefp refp_source refp 50",
        f"vrefn refn_source 0 {REFERENCES[1]}",
        "rrefn refn_source refn 50",
        f"vnarrow narrow 0 {'{vdd}' if narrow else 0}",
        f"vin vin 0 {sum(REFERENCES) / 2}",
        "vclkc clkc 0 0",

        # The preamplifier tails are biased on, because at ss_cold the operating point of
        # unbiased comparators failed every stepping method and took 16 s in ngspice's
        # transient fallback. The taps draw no current, and came out within 3 uV of that run.
        "vvbn vbn 0 0.45",
        "vvbp vbp 0 {vdd}",
        "vvsw vsw 0 {vdd/2}",
        f"xcore vin refp refn narrow clkc vbn vbp vsw {thermometer} vdda vddd 0 core",
        ".control",
        "set num_threads=1",
        "op",
        "rusage time",
        *[line for tap in taps for line in (f"let tap_{tap} = v(xcore.tap{tap})", f"print tap_{tap}")],
        ".endc",
    ])
    found = spice.values(spice.run(folder, name, body, header, netlist))
    garbled = [f"tap_{tap}" for tap in taps if len(found.get(f"tap_{tap}", [])) != 1]
    if garbled:
        raise RecordError(f"{folder}/{name}.log: {', '.join(garbled)} not printed exactly once")
    return np.array([found[f"tap_{tap}"][0] for tap in taps])


def check_taps(taps, narrow):
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (transfer.CODES - 1,) or not np.all(np.isfinite(taps)):
        raise RecordError(f"taps must be {transfer.CODES - 1} finite voltages")
    if np.any(np.diff(taps) <= 0):
        raise RecordError("taps do not rise from tap 1 to tap 15")
    step = (taps[-1] - taps[0]) / (len(taps) - 1)
    nominal = transfer.lsb(narrow)
    if abs(step / nominal - 1) > 0.1:
        raise RecordError(f"tap step {step * 1e3:.3f} mV against an LSB of {nominal * 1e3:.3f} mV")
    return taps


def fit(trips, common_modes):
    """Mean and sigma of the offset at each common mode, from trips shaped (common modes, copies)."""
    trips = np.asarray(trips, dtype=float)
    common_modes = np.asarray(common_modes, dtype=float)
    if trips.ndim != 2 or trips.shape[0] != len(common_modes):
        raise RecordError(f"offsets shaped {trips.shape}, expected ({len(common_modes)}, copies)")
    if trips.shape[1] < 2:
        raise RecordError("a sigma needs at least two copies at each tap")
    if len(np.unique(common_modes)) < 3:
        raise RecordError("a quadratic mean needs three common modes or more")
    if not np.all(np.isfinite(trips)):
        raise RecordError("an offset is not finite")

    # Quadratic mean
    # The common mode is centred and scaled, so the least-squares problem stays well conditioned.
    centre, scale = common_modes.mean(), np.ptp(common_modes) / 2
    x = np.repeat((common_modes - centre) / scale, trips.shape[1])
    y = trips.ravel()
    mean_terms = np.vander(x, 3)
    coefficients, *_ = np.linalg.lstsq(mean_terms, y, rcond=None)
    residuals = y - mean_terms @ coefficients

    # Variance linear in common mode
    correction = len(y) / (len(y) - mean_terms.shape[1])
    slope, intercept = correction * np.linalg.lstsq(np.vander(x, 2), residuals ** 2, rcond=None)[0]

    at = (common_modes - centre) / scale
    means = np.vander(at, 3) @ coefficients
    variances = np.clip(intercept + slope * at, 0, None)
    return means, np.sqrt(variances)


def draw(taps, means, sigmas, seed, draws=DRAWS):
    """Transitions of converters drawn from the fit, shaped (draws, 15)."""
    rng = np.random.default_rng(seed)
    return taps + means + sigmas * rng.standard_normal((draws, len(taps)))


def dnl_inl(transitions):
    """DNL of codes 1 to 14 and end-point INL of transitions 1 to 15, in end-point LSB."""
    transitions = np.atleast_2d(transitions)
    step = (transitions[:, -1:] - transitions[:, :1]) / (transitions.shape[1] - 1)
    if np.any(step <= 0):
        raise RecordError("a converter's last transition lies at or below its first")
    dnl = np.diff(transitions, axis=1) / step - 1
    line = transitions[:, :1] + step * np.arange(transitions.shape[1])
    inl = (transitions - line) / step
    return dnl, inl


def percentile_figures(transitions):
    dnl, inl = dnl_inl(transitions)
    worst_dnl = np.max(np.abs(dnl), axis=1)
    worst_inl = np.max(np.abs(inl), axis=1)
    return {
        "dnl_p99_lsb": float(np.percentile(worst_dnl, PERCENTILE, method="inverted_cdf")),
        "inl_p99_lsb": float(np.percentile(worst_inl, PERCENTILE, method="inverted_cdf")),
        "dnl_max_lsb": worst_dnl.tolist(),
        "inl_max_lsb": worst_inl.tolist(),
    }


def figures(taps, trips, narrow, seed, draws=DRAWS):
    """DNL and INL percentiles and the fit, from the ladder's taps and offsets shaped (15, copies).

    The offsets are fitted per tap as follows.

    - The mean at tap k is a quadratic in common mode, fitted by least squares to every
      comparator. The comparators differ only in their common mode, so their systematic offset
      follows it smoothly (0.03 to 0.09 mV over the narrow range at tt without mismatch). The
      mean of a tap's own copies would carry a random error of sigma / sqrt(copies) into every
      draw, which raises the INL percentile by about 14% at three copies (median over seeds).
    - The variance at tap k is linear in common mode, fitted by least squares to the squared
      residuals of every comparator about the mean, and scaled by N / (N - 3) for the three
      parameters of the mean. Three copies cannot give a tap a variance of its own, while the
      pooled fit has N - 5 degrees of freedom and still follows a sigma that changes across
      the range. Any structure that the quadratic misses is counted as sigma.

    From that fit, draws converters are drawn with numpy's default_rng seeded with the
    sample's seed. Transition k of a converter is tap k plus mean k plus sigma k times a
    standard normal. DNL of codes 1 to 14 is each code's width over the end-point LSB
    (transitions 1 and 15) less 1. INL at transitions 1 to 15 is the distance from the line
    through transitions 1 and 15, in the same LSB. The figures are the 99th percentiles over
    the draws of each converter's largest |DNL| and |INL|, taken by numpy's inverted_cdf
    method: the 198th of 200 sorted values, so that 99% of the draws lie at or below them.
    """
    taps = check_taps(taps, narrow)
    means, sigmas = fit(trips, taps)
    found = percentile_figures(draw(taps, means, sigmas, seed, draws))
    found.update(means=means, sigmas=sigmas)
    return found


def main():
    try:
        setting = spice.environment()
        for path in (setting["header"], setting["netlist"]):
            if not path.is_file():
                raise RecordError(f"{path}: no such file")
        folder, header, netlist, vdd = setting["folder"], setting["header"], setting["netlist"], setting["vdd"]
        seed = setting["seed"] if setting["seed"] is not None else 0

        taps = check_taps(ladder_taps(folder, header, netlist, vdd, NARROW), NARROW)
        trips = offsets.trip_points(folder, header, netlist, vdd, taps, COPIES)
        found = figures(taps, trips, NARROW, seed)
    except RecordError as error:
        print(f"linearity failed: {error}", file=sys.stderr)
        return 1

    print(f"comparators = {trips.size}")
    for tap, (volts, mean, sigma) in enumerate(zip(taps, found["means"], found["sigmas"]), start=1):
        print(f"tap{tap}_v = {volts:.6f}")
        print(f"offset_mean_tap{tap}_mv = {mean * 1e3:.4f}")
        print(f"offset_sigma_tap{tap}_mv = {sigma * 1e3:.4f}")
    print(f"dnl_p99_lsb = {found['dnl_p99_lsb']:.4f}")
    print(f"inl_p99_lsb = {found['inl_p99_lsb']:.4f}")

    # the draws, for the datasheet's plot of their spread
    kept = {key: found[key] for key in ("dnl_p99_lsb", "inl_p99_lsb", "dnl_max_lsb", "inl_max_lsb")}
    kept.update(taps_v=taps.tolist(), trips_v=trips.tolist())
    (folder / "linearity.json").write_text(json.dumps(kept) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
