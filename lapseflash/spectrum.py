"""SNDR of the model with a coherent sine near Nyquist in one range.

Run as `python3 -m lapseflash.spectrum` from the project root by signoff, with
SIGNOFF_NARROW and the command bench's environment set.
"""
import sys

import numpy as np

from . import model, parameters, post, spice, transfer
from .record import RecordError

RATE = 250e6
SAMPLES = 1024
CYCLES = 509            # odd and prime to SAMPLES, so every code phase appears once
SETTLE = 32             # conversions dropped while the input's poles settle
POINTS = 32             # waveform points per clock period
NOISE_SEED = 1


def sine_codes(converter, narrow, rng=None):
    """Codes of a full-scale sine at CYCLES/SAMPLES of the sampling rate."""
    low, high = transfer.span(narrow)
    period = 1 / RATE
    frequency = CYCLES / SAMPLES * RATE
    count = SAMPLES + SETTLE
    time = np.arange(count * POINTS + 1) * period / POINTS
    source = (low + high) / 2 + (high - low) / 2 * np.sin(2 * np.pi * frequency * time)
    sample_times = (np.arange(count) + 0.5) * period
    return converter.convert(time, source, sample_times, rng)[SETTLE:]


def sndr_db(codes):
    """Signal to noise and distortion of a coherent record, every bin but DC and the signal's counted."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) != SAMPLES:
        raise RecordError(f"{len(codes)} codes, expected {SAMPLES}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[CYCLES]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise RecordError("no quantisation noise in the record")
    return 10 * np.log10(signal / rest)


def main():
    setting = spice.environment()
    narrow = post.environment("SIGNOFF_NARROW", int)
    folder = setting["folder"]

    converter = parameters.converter(setting, narrow, noise=True)

    quiet = sndr_db(sine_codes(converter, narrow))
    noisy = sndr_db(sine_codes(converter, narrow, np.random.default_rng(NOISE_SEED)))
    print("comparator noise is an estimate from .noise of the preamplifiers, latch noise left out")
    print(f"input_mhz = {CYCLES / SAMPLES * RATE / 1e6:.6g}")
    print(f"noise_estimate_mv = {1000 * float(np.max(converter.noise_v)):.6g}")
    print(f"ladder_error_lsb = {model.ladder_error_lsb(folder / 'parameters.json', narrow):.6g}")
    print(f"sndr_noiseless_db = {quiet:.6g}")
    print(f"sndr_db = {noisy:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.command("spectrum", main))
