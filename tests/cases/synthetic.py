from typing import NamedTuple

import numpy as np

N = 192
VREF = 0.4
A1 = 1.25 / 10
A2 = 1 / 2
A3 = 0.125 / 2

PERIOD = 1 / 256e3
GAP = 20e-9
EDGE = 2e-9
CHOP_DELAY = 6e-9
SETTLE = 300e-9
DVDD = 1.2


class Stream(NamedTuple):
    c: np.ndarray
    d: np.ndarray
    y: np.ndarray
    w1: np.ndarray


def inputs(level, cycles, seed, noise=100e-6):
    """Input with seeded sampling noise, its mean over the last N cycles exactly level."""
    values = level + noise * np.random.default_rng(seed).standard_normal(cycles)
    values[-N:] += level - values[-N:].mean()
    return values


def modulate(inputs, c_start=1.0, ota_offset=1e-3):
    """Ideal chopped loop with mirrored integrators, stepped in the circuit's phase order."""
    c = c_start
    w1 = w2 = 0.0
    y_before = 0.0
    stream = Stream(*(np.empty(len(inputs)) for _ in range(4)))
    for n, x in enumerate(inputs):
        # phi1: int2 takes w1 and y of the cycle before through the crossed C2 and C3
        w2 += A2 * w1 - A3 * VREF * y_before
        d = 1.0 if c * w2 > 0 else -1.0

        # phi2: Cs1 carries the chopped input and DAC1, and the chopper pair turns the charge back into Ch1
        w1 += A1 * c * (c * x - VREF * d + ota_offset)

        stream.c[n], stream.d[n], stream.y[n], stream.w1[n] = c, d, c * d, w1
        y_before = c * d
        c = -c
    return stream


def steps(start, events, ramp=EDGE):
    times = [0.0]
    values = [start]
    for time, value in events:
        times += [time, time + ramp]
        values += [values[-1], value]
    return np.array(times), np.array(values)


def high(bit):
    return DVDD if bit > 0 else 0.0


def waveforms(stream, dout=None, chop_delay=None, stop=None):
    """Clock, chopper, bit and w1 waveforms as ngspice would write them, one cycle per stream entry."""
    cycles = len(stream.c)
    dout = stream.y if dout is None else dout
    chop_delay = np.full(cycles, CHOP_DELAY) if chop_delay is None else chop_delay

    phi1, phi2, c, d, out, w1 = [], [], [], [], [], []
    for n in range(cycles):
        start = 10e-9 + n * PERIOD
        phi1 += [(start, DVDD), (start + PERIOD / 2 - GAP, 0.0)]
        d += [(start + PERIOD / 2 - GAP + 3e-9, high(stream.d[n]))]
        phi2 += [(start + PERIOD / 2, DVDD), (start + PERIOD - GAP, 0.0)]
        w1 += [(start + PERIOD / 2, stream.w1[n])]

        # the divider and the DOUT register switch after phi2 falls
        if n + 1 < cycles:
            c += [(start + PERIOD - GAP + chop_delay[n], high(stream.c[n + 1]))]
        out += [(start + PERIOD - GAP + CHOP_DELAY, high(dout[n]))]

    waves = {
        "phi1": steps(0.0, phi1),
        "phi2": steps(0.0, phi2),
        "chop": steps(high(stream.c[0]), c),
        "d": steps(0.0, d),
        "dout": steps(0.0, out),
        "w1": steps(0.0, w1, ramp=SETTLE),
    }
    end = 10e-9 + cycles * PERIOD if stop is None else stop
    time = np.unique(np.concatenate([times for times, _ in waves.values()] + [[end]]))
    time = time[time <= end]
    columns = {"time": time}
    columns.update((name, np.interp(time, times, values)) for name, (times, values) in waves.items())
    return columns


def write_raw(path, columns, binary=True):
    """Write columns in ngspice's raw format, real data, the first column being the scale."""
    names = list(columns)
    values = np.column_stack([columns[name] for name in names])
    kinds = ["time" if name == "time" else "voltage" if name.startswith("v(") else "notype" for name in names]
    lines = [
        "Title: synthetic",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(values)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]

    with open(path, "wb") as file:
        if binary:
            file.write(("\n".join(lines) + "\nBinary:\n").encode())
            file.write(values.astype("<f8").tobytes())
        else:
            file.write(("\n".join(lines) + "\nValues:\n").encode())
            for index, row in enumerate(values):
                file.write((f" {index}" + "".join(f"\t{value:.15e}\n" for value in row) + "\n").encode())
