import numpy as np

# Ideal transfer function. Range ends as set at the bench references (V)
RANGES = {0: (0.15, 1.05), 1: (0.375, 0.825)}
CODES = 16


def span(narrow):
    if narrow not in RANGES:
        raise ValueError(f"no input range for narrow = {narrow!r}")
    return RANGES[narrow]


def lsb(narrow):
    low, high = span(narrow)
    return (high - low) / CODES


def ideal_transitions(narrow):
    """Input at which code k begins, k = 1 to 15."""
    low, _ = span(narrow)
    return low + lsb(narrow) * np.arange(1, CODES)


def ideal_code(volts, narrow):
    low, _ = span(narrow)
    codes = np.floor((np.asarray(volts, dtype=float) - low) / lsb(narrow))
    return np.clip(codes, 0, CODES - 1).astype(int)


def bin_distance_lsb(volts, codes, narrow):
    """How far each input lies outside the input bin of the code read for it, in LSB.

    Codes 0 and 15 reach to minus and plus infinity, as inputs clip there.
    """
    low, _ = span(narrow)
    step = lsb(narrow)
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes)
    if np.any((codes < 0) | (codes >= CODES)):
        raise ValueError("code outside 0 to 15")
    lower = np.where(codes == 0, -np.inf, low + codes * step)
    upper = np.where(codes == CODES - 1, np.inf, low + (codes + 1) * step)
    below = np.clip(lower - volts, 0, None)
    above = np.clip(volts - upper, 0, None)
    return (below + above) / step
