from typing import NamedTuple

import numpy as np


class CycleError(ValueError):
    pass


class Cycles(NamedTuple):
    y: np.ndarray
    w1: np.ndarray
    dout_errors: int


def estimate(y, w1, vref, ratio):
    """Charge-balance estimate x = vref * mean(y[1..N]) + ratio * (w1[N] - w1[0]) / N."""
    y = np.asarray(y, dtype=float)
    w1 = np.asarray(w1, dtype=float)
    if y.ndim != 1 or y.size == 0 or w1.shape != (y.size + 1,):
        raise CycleError(f"need N bits and N + 1 states, got {y.shape} and {w1.shape}")
    return vref * y.mean() + ratio * (w1[-1] - w1[0]) / y.size


def crossings(time, signal, threshold, rising):
    signal = np.asarray(signal, dtype=float)
    above = signal > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def cycles(time, phi2, c, d, dout, w1, threshold, count):
    """Bits y[1..N], states w1[0..N] and DOUT mismatches from the last N + 1 phi2 pulses."""
    time = np.asarray(time, dtype=float)
    rises = crossings(time, phi2, threshold, rising=True)
    falls = crossings(time, phi2, threshold, rising=False)

    # complete pulses only
    if falls.size and rises.size and falls[0] < rises[0]:
        falls = falls[1:]
    pulses = min(rises.size, falls.size)
    if pulses < count + 1:
        raise CycleError(f"{pulses} complete phi2 pulses, need {count + 1}")
    rises = rises[pulses - count - 1:pulses]
    falls = falls[pulses - count - 1:pulses]

    middle = (rises + falls) / 2
    c_level = level(time, c, middle, threshold, "c")
    d_level = level(time, d, middle, threshold, "d")
    dout_level = level(time, dout, middle, threshold, "dout")

    y = c_level * d_level
    w1_fall = np.interp(falls, time, w1)

    # dout in phi2 of cycle n + 1 carries y[n]
    dout_errors = int(np.count_nonzero(dout_level[1:] != y[:-1]))
    return Cycles(y[1:], w1_fall, dout_errors)


def level(time, signal, instants, threshold, name):
    samples = np.interp(instants, time, signal)

    # 15 % of the supply, which is twice the threshold
    undecided = np.abs(samples - threshold) < 0.3 * threshold
    if undecided.any():
        first = instants[np.argmax(undecided)]
        raise CycleError(f"{name} is undecided ({samples[np.argmax(undecided)]:.3f} V) at {first * 1e6:.4f} us")
    return np.where(samples > threshold, 1.0, -1.0)


def chopper_margins(time, phi1, phi2, c, threshold):
    """Least time in ns from a phi2 fall to the next c edge, and from a c edge to the next phi1 rise."""
    time = np.asarray(time, dtype=float)
    falls = crossings(time, phi2, threshold, rising=False)
    rises = crossings(time, phi1, threshold, rising=True)
    edges = np.sort(np.concatenate([crossings(time, c, threshold, rising) for rising in (True, False)]))

    # edges without a phi2 fall before and a phi1 rise after are left out
    before = np.searchsorted(falls, edges) - 1
    after = np.searchsorted(rises, edges)
    usable = (before >= 0) & (after < rises.size)
    if not usable.any():
        raise CycleError("no chopper edge between a phi2 fall and a phi1 rise")

    edges = edges[usable]
    after_phi2 = edges - falls[before[usable]]
    before_phi1 = rises[after[usable]] - edges
    return after_phi2.min() * 1e9, before_phi1.min() * 1e9
