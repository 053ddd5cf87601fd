"""Generates every other file in tests/cases."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from thessa import rawfile  # noqa: E402

PERIOD = 1 / 256e3
EDGE = 2e-9
DVDD = 1.2
VREF = 0.4
A1 = 1.25 / 10
A2 = 1 / 2
LEAD = 19
CYCLES = 192
SEED = 1

# kT/C of Cs1 on the input keeps the bit pattern from repeating
NOISE = 80e-6


def ideal_loop(inputs, c_start):
    """Chopped ideal second-order loop stepped in the design's phase order."""
    w1 = w2 = 0.0
    y_last = 0.0
    c = np.empty(len(inputs))
    y = np.empty(len(inputs))
    states = np.empty(len(inputs))
    for n, x in enumerate(inputs):
        # phi1: int2 takes int1's state and the bit of the period before
        w2 += A2 * w1 - A1 * A2 * VREF * y_last
        y[n] = 1.0 if w2 > 0 else -1.0

        # phi2: int1 takes the input and the DAC level
        w1 += A1 * (x - VREF * y[n])
        states[n] = w1
        c[n] = c_start * (-1) ** n
        y_last = y[n]
    return c, c * y, y, states


def inputs(level, seed):
    noise = NOISE * np.random.default_rng(seed).standard_normal(LEAD + CYCLES + 1)

    # zero-mean over the counted cycles, so the window's true input is exactly level
    noise[-CYCLES:] -= noise[-CYCLES:].mean()
    return level + noise


def write_stream(path, level, seed):
    c, d, y, w1 = ideal_loop(inputs(level, seed), c_start=-1.0)
    c, d, y, w1 = (array[LEAD:] for array in (c, d, y, w1))

    # a window shifted by one cycle errs only where the end bits differ
    assert y[0] != y[-1], f"{path.name}: end bits agree, choose another seed"

    rows = [f"{n},{int(c[n] > 0)},{int(d[n] > 0)},{w1[n]!r}" for n in range(CYCLES + 1)]
    path.write_text(f"# input {level!r} V\ncycle,c,d,w1\n" + "\n".join(rows) + "\n")
    return y


def steps(start, events, rise=EDGE):
    times = [0.0]
    values = [start]
    for time, value in events:
        times += [time, time + rise]
        values += [values[-1], value]
    return np.array(times), np.array(values)


def high(bit):
    return DVDD if bit > 0 else 0.0


def write_transient(path, level, seed):
    # one more cycle than the stream, cut inside its phi2 pulse
    total = LEAD + CYCLES + 2
    c, d, y, w1 = ideal_loop(np.append(inputs(level, seed), level), c_start=-1.0)

    phi1, phi2, chop, bit, out, state = [], [], [], [], [], []
    for n in range(total):
        start = 10e-9 + n * PERIOD
        phi1 += [(start, DVDD), (start + 1.923e-6, 0.0)]
        bit += [(start + 1.926e-6, high(d[n]))]
        phi2 += [(start + PERIOD / 2, DVDD)]
        state += [(start + PERIOD / 2 + EDGE, w1[n])]
        if n == total - 1:
            end = start + PERIOD / 2 + 500e-9
            break
        phi2 += [(start + PERIOD - 20e-9, 0.0)]

        # the divider and the DOUT register switch 6 ns after phi2 falls
        chop += [(start + PERIOD - 14e-9, high(c[n + 1]))]
        out += [(start + PERIOD - 14e-9, high(y[n]))]

    waves = [
        steps(0.0, phi1),
        steps(0.0, phi2),
        steps(high(c[0]), chop),
        steps(0.0, bit),
        steps(0.0, out),
        steps(0.0, state, rise=300e-9),
    ]
    time = np.unique(np.concatenate([times for times, _ in waves] + [[end]]))
    time = time[time <= end]
    columns = [time] + [np.interp(time, times, values) for times, values in waves]

    # named as ngspice writes let vectors: voltage copies as v(name), differences untyped
    names = ["time", "v(phi1)", "v(phi2)", "v(c)", "v(d)", "v(dout)", "w1"]
    types = ["time"] + ["voltage"] * 5 + ["notype"]
    rawfile.write(path, names, columns, types=types)


def write_small(folder):
    frequency = np.array([1e3, 1e4, 1e5])
    response = 1 / (1 + 1j * frequency / 1e4)
    rawfile.write(
        folder / "ac_ascii.raw", ["frequency", "v(out)"], [frequency + 0j, response],
        binary=False, types=["frequency", "voltage"], plotname="AC Analysis",
    )

    time = np.linspace(0, 1e-6, 5)
    rawfile.write(folder / "short.raw", ["time", "v(a)"], [time, 1.2 * time / 1e-6])

    # the last point cut inside its second value
    whole = (folder / "short.raw").read_bytes()
    (folder / "truncated.raw").write_bytes(whole[:-5])

    header, _, data = whole.partition(b"Binary:\n")
    (folder / "garbled.raw").write_bytes(header.replace(b"No. Points: 5", b"No. Points: 5x") + b"Binary:\n" + data)


def main():
    write_stream(HERE / "offset_150uv.csv", 150e-6, SEED)
    y = write_stream(HERE / "input_100mv.csv", 0.1, SEED)

    # negated bits are only seen where they do not sum to zero, so never near zero input
    assert y[1:].sum() != 0
    write_transient(HERE / "tran_150uv.raw", 150e-6, SEED)
    write_small(HERE)


if __name__ == "__main__":
    main()
