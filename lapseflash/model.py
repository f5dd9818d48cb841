"""Behavioural model of the lapseflash converter, with parameters from block simulations."""
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import transfer

COMPARATORS = 15
SEGMENT_UNITS = 8
STRING_UNITS = 16
VREFP, VREFN = 1.05, 0.15
REFERENCE_OHM = 50.0


class ModelError(Exception):
    """A parameter set that is missing, garbled or of another range."""


def parallel(first, second):
    if first == 0 or second == 0:
        return 0.0
    return first * second / (first + second)


# LADDER

@dataclass(frozen=True)
class Ladder:
    """String of 16 equal units between TOP and BOT, with an 8-unit segment and a range switch at each end.

    A unit's resistance holds its contacts. In the wide range each switch is
    closed across its segment, in the narrow range it is open. The dummies at
    both ends carry no current, so they appear in no equation.
    """
    unit_ohm: float
    switch_top_ohm: float
    switch_bottom_ohm: float
    reference_ohm: float = REFERENCE_OHM
    vrefp: float = VREFP
    vrefn: float = VREFN

    def ends(self, narrow):
        segment = SEGMENT_UNITS * self.unit_ohm
        if narrow:
            return segment, segment
        return parallel(segment, self.switch_bottom_ohm), parallel(segment, self.switch_top_ohm)

    def current(self, narrow):
        bottom, top = self.ends(narrow)
        total = 2 * self.reference_ohm + bottom + top + STRING_UNITS * self.unit_ohm
        return (self.vrefp - self.vrefn) / total

    def taps(self, narrow):
        bottom, _ = self.ends(narrow)
        steps = np.arange(1, COMPARATORS + 1)
        return self.vrefn + self.current(narrow) * (self.reference_ohm + bottom + steps * self.unit_ohm)

    @classmethod
    def fit(cls, wide_taps, vrefp_pin, vrefn_pin):
        """Unit and switch resistances from the wide range's operating point.

        The current is the mean of the two reference resistors' currents. The
        narrow range then follows from the same units with both switches open.
        """
        taps = np.asarray(wide_taps, dtype=float)
        current = 0.5 * ((VREFP - vrefp_pin) + (vrefn_pin - VREFN)) / REFERENCE_OHM
        if not current > 0:
            raise ModelError("no current through the references in the wide range")
        unit = (taps[-1] - taps[0]) / ((COMPARATORS - 1) * current)
        segment = SEGMENT_UNITS * unit
        bottom = (taps[0] - vrefn_pin) / current - unit
        top = (vrefp_pin - taps[-1]) / current - unit
        if not (0 < bottom < segment and 0 < top < segment):
            raise ModelError(f"wide-range ends of {bottom:.0f} and {top:.0f} ohm do not fit a switch across {segment:.0f} ohm")
        return cls(unit, 1 / (1 / top - 1 / segment), 1 / (1 / bottom - 1 / segment))


# INPUT SETTLING

def lowpass(time, wave, tau):
    """First-order low-pass of a waveform given at the points of time, exact for a piecewise-linear input."""
    wave = np.asarray(wave, dtype=float)
    if tau <= 0:
        return wave.copy()
    out = np.empty_like(wave)
    out[0] = wave[0]
    steps = np.diff(time)
    decay = np.exp(-steps / tau)
    slope = np.diff(wave) / steps
    for n in range(len(steps)):
        # output chases the input line, which moves at slope, lagging by tau
        lagged = wave[n + 1] - slope[n] * tau
        start = out[n] - (wave[n] - slope[n] * tau)
        out[n + 1] = lagged + start * decay[n]
    return out


# ENCODER

def bubble_filter(thermometer):
    """Three-input majority of each bit with its neighbours, T[0] = 1 and T[16] = 0."""
    bits = np.asarray(thermometer, dtype=bool)
    padded = np.concatenate([np.ones(bits.shape[:-1] + (1,), bool), bits, np.zeros(bits.shape[:-1] + (1,), bool)], axis=-1)
    below, own, above = padded[..., :-2], padded[..., 1:-1], padded[..., 2:]
    return (below & own) | (own & above) | (below & above)


def encode(thermometer):
    """Binary code of a thermometer of 15 bits, T1 first, through the bubble filter and sums of products."""
    t = bubble_filter(thermometer)
    bit = {k: t[..., k - 1] for k in range(1, COMPARATORS + 1)}
    y3 = bit[8]
    y2 = (bit[4] & ~bit[8]) | bit[12]
    y1 = (bit[2] & ~bit[4]) | (bit[6] & ~bit[8]) | (bit[10] & ~bit[12]) | bit[14]
    y0 = bit[15].copy()
    for k in range(1, 14, 2):
        y0 |= bit[k] & ~bit[k + 1]
    return 8 * y3.astype(int) + 4 * y2.astype(int) + 2 * y1.astype(int) + y0.astype(int)


# CONVERTER

@dataclass
class Converter:
    """Ladder, one threshold offset, preamplifier pole and noise per comparator, and the column's pole."""
    ladder: Ladder
    narrow: int
    offsets_v: np.ndarray
    column_tau_s: float = 0.0
    preamp_tau_s: np.ndarray = None
    noise_v: np.ndarray = None

    def __post_init__(self):
        self.offsets_v = np.asarray(self.offsets_v, dtype=float)
        if self.preamp_tau_s is None:
            self.preamp_tau_s = np.zeros(COMPARATORS)
        if self.noise_v is None:
            self.noise_v = np.zeros(COMPARATORS)
        self.preamp_tau_s = np.asarray(self.preamp_tau_s, dtype=float)
        self.noise_v = np.asarray(self.noise_v, dtype=float)

    def thresholds(self):
        return self.ladder.taps(self.narrow) + self.offsets_v

    def convert(self, time, source, sample_times, rng=None):
        """Codes for a source waveform (through the column) sampled at the given times.

        Each comparator sees the pin voltage through its preamplifier's pole and
        decides on it at the sampling time. With an rng, each decision carries
        its comparator's input noise.
        """
        pin = lowpass(time, source, self.column_tau_s)
        thresholds = self.thresholds()
        decisions = np.empty((len(sample_times), COMPARATORS), dtype=bool)
        cache = {}
        for k in range(COMPARATORS):
            tau = float(self.preamp_tau_s[k])
            if tau not in cache:
                cache[tau] = np.interp(sample_times, time, lowpass(time, pin, tau))
            seen = cache[tau]
            if rng is not None:
                seen = seen + rng.normal(0.0, self.noise_v[k], len(sample_times))
            decisions[:, k] = seen > thresholds[k]
        return encode(decisions)


# PARAMETER FILE

RANGE_KEYS = ["taps_v", "vrefp_pin_v", "vrefn_pin_v", "offsets_v", "preamp_gain", "preamp_tau_s", "column_tau_s", "noise_v"]


def check_range(entry, narrow):
    """Taps of a range within a tenth of its span of the ideal transitions, and spaced by its LSB."""
    taps = np.asarray(entry["taps_v"], dtype=float)
    ideal = transfer.ideal_transitions(narrow)
    step = transfer.lsb(narrow)
    spacing = (taps[-1] - taps[0]) / (COMPARATORS - 1)
    if abs(spacing / step - 1) > 0.1 or np.max(np.abs(taps - ideal)) > 1.6 * step:
        raise ModelError(f"taps of the {'narrow' if narrow else 'wide'} range are spaced {1000 * spacing:.2f} mV "
                         f"and lie up to {1000 * np.max(np.abs(taps - ideal)):.1f} mV off the ideal points")


def load(path, narrow):
    """Converter of one range from a parameter file of both ranges, which block simulations write."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: not a parameter set")
    entries = {}
    for key, number in (("wide", 0), ("narrow", 1)):
        entry = parameters.get(key)
        if not isinstance(entry, dict):
            raise ModelError(f"{path}: no {key} range")
        if entry.get("narrow") != number:
            raise ModelError(f"{path}: the {key} entry is of narrow = {entry.get('narrow')!r}")
        for name in ("taps_v", "vrefp_pin_v", "vrefn_pin_v"):
            if name not in entry:
                raise ModelError(f"{path}: {key} range has no {name}")
        entries[number] = entry
    for number, entry in entries.items():
        check_vectors(path, entry, ["taps_v"])
        check_range(entry, number)

    wide = entries[0]
    ladder = Ladder.fit(wide["taps_v"], wide["vrefp_pin_v"], wide["vrefn_pin_v"])
    entry = entries[narrow]
    missing = [name for name in RANGE_KEYS if name not in entry]
    if missing:
        raise ModelError(f"{path}: range narrow = {narrow} has no {', '.join(missing)}")
    check_vectors(path, entry, ["offsets_v", "preamp_tau_s", "noise_v"])
    column = entry["column_tau_s"]
    if not isinstance(column, (int, float)) or not 0 <= column < 1e-8:
        raise ModelError(f"{path}: column time constant {column!r} is not a time of a few ns")
    return Converter(ladder, narrow, entry["offsets_v"], column, entry["preamp_tau_s"], entry["noise_v"])


def ladder_error_lsb(path, narrow):
    """Largest difference between the model's taps and the measured taps of a range, in LSB."""
    converter = load(path, narrow)
    measured = np.asarray(json.loads(Path(path).read_text())["narrow" if narrow else "wide"]["taps_v"])
    return float(np.max(np.abs(converter.ladder.taps(narrow) - measured)) / transfer.lsb(narrow))


def check_vectors(path, entry, names):
    for name in names:
        values = entry[name]
        if not isinstance(values, list) or len(values) != COMPARATORS:
            raise ModelError(f"{path}: {name} does not hold {COMPARATORS} values")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"{path}: {name} holds a value that is not a finite number")
        if name.endswith("_s") and any(value < 0 or value > 1e-8 for value in values):
            raise ModelError(f"{path}: {name} holds a time outside 0 to 10 ns")
