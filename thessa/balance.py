from typing import NamedTuple

import numpy as np

CYCLES = 192
VREF = 0.4
RATIO = 8.0


class CycleError(ValueError):
    pass


class Window(NamedTuple):
    y: np.ndarray
    w1: np.ndarray
    dout_errors: int
    after_phi2: float
    before_phi1: float


def estimate(y, w1, vref=VREF, ratio=RATIO):
    """Charge-balance estimate x = vref * mean(y[1..N]) + ratio * (w1[N] - w1[0]) / N."""
    y = np.asarray(y, dtype=float)
    w1 = np.asarray(w1, dtype=float)
    if y.ndim != 1 or y.size == 0 or w1.shape != (y.size + 1,):
        raise CycleError(f"need N bits and N + 1 states of w1, got {y.shape} and {w1.shape}")
    return vref * y.mean() + ratio * (w1[-1] - w1[0]) / y.size


def check_direction(y, w1):
    # each phi2 moves w1 by (x - vref * y) / ratio with |x| < vref, so w1 must step against the bit
    steps = np.diff(np.asarray(w1, dtype=float))
    if np.mean(steps * np.asarray(y)) >= 0:
        raise CycleError("w1 steps with the bit y instead of against it, so w1 or y has the wrong sign")


def window(time, phi1, phi2, c, d, dout, w1, threshold, count=CYCLES):
    """Bits, w1 states, DOUT mismatches and chopper margins of the last count + 1 phi2 pulses."""
    time = np.asarray(time, dtype=float)
    rises, falls = pulses(time, phi2, threshold)
    if rises.size < count + 1:
        raise CycleError(f"{rises.size} complete phi2 pulses, need {count + 1}")
    rises = rises[-count - 1:]
    falls = falls[-count - 1:]

    middle = (rises + falls) / 2
    y = level(time, c, middle, threshold, "c") * level(time, d, middle, threshold, "d")
    w1_ends = np.interp(falls, time, w1)

    # DOUT takes y from the fall of phi2e to the fall of phi2, after the middle
    # of phi2, so cycle n + 1 carries y[n]
    dout_bits = level(time, dout, middle, threshold, "dout")
    dout_errors = int(np.count_nonzero(dout_bits[1:] != y[:-1]))

    after_phi2, before_phi1 = chopper_margins(time, phi1, c, rises, falls, threshold)
    return Window(y[1:], w1_ends, dout_errors, after_phi2, before_phi1)


def crossings(time, signal, threshold):
    signal = np.asarray(signal, dtype=float)
    above = signal > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), above[index + 1]


def pulses(time, signal, threshold):
    instants, rising = crossings(time, signal, threshold)
    rises = instants[rising]
    falls = instants[~rising]
    if falls.size and rises.size and falls[0] < rises[0]:
        falls = falls[1:]
    complete = min(rises.size, falls.size)
    return rises[:complete], falls[:complete]


def level(time, signal, instants, threshold, name):
    samples = np.interp(instants, time, signal)

    # between 30 % and 70 % of the supply
    undecided = np.abs(samples - threshold) < 0.4 * threshold
    if undecided.any():
        first = np.argmax(undecided)
        raise CycleError(f"{name} is undecided ({samples[first]:.3f} V) at {instants[first] * 1e6:.4f} us")
    return np.where(samples > threshold, 1.0, -1.0)


def chopper_margins(time, phi1, c, rises, falls, threshold):
    """Least time from a phi2 fall to the c edge, and from that edge to the phi1 rise, over the gaps."""
    phi1_instants, phi1_rising = crossings(time, phi1, threshold)
    phi1_rises = phi1_instants[phi1_rising]
    c_edges, _ = crossings(time, c, threshold)

    after_phi2 = []
    before_phi1 = []
    for fall, next_rise in zip(falls[:-1], rises[1:]):
        opening = phi1_rises[(phi1_rises > fall) & (phi1_rises < next_rise)]
        if opening.size != 1:
            raise CycleError(f"{opening.size} phi1 rises between the phi2 pulses around {fall * 1e6:.4f} us")
        edges = c_edges[(c_edges > fall) & (c_edges < next_rise)]
        if edges.size != 1 or edges[0] > opening[0]:
            seen = ", ".join(f"{(edge - fall) * 1e9:.1f}" for edge in edges)
            seen = f"it changes at {seen} ns" if seen else "it does not change"
            raise CycleError(
                f"c must change once in the {(opening[0] - fall) * 1e9:.1f} ns from the phi2 fall at "
                f"{fall * 1e6:.4f} us to the phi1 rise, but {seen} before phi2 rises again"
            )
        after_phi2.append(edges[0] - fall)
        before_phi1.append(opening[0] - edges[0])
    return min(after_phi2), min(before_phi1)
