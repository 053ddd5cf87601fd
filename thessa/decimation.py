import numpy as np

RATIO = 32
WIDTH = 16

HALFBAND1 = (0.007117, -0.05231, 0.2952, 0.5)
HALFBAND2 = (0.001122, -0.007114, 0.0262, -0.07795, 0.3078, 0.5)


class BitstreamError(ValueError):
    pass


def sinc3(bits, ratio=RATIO, width=WIDTH):
    """Outputs of rtl/sinc3.sv from reset, cycle for cycle: offset binary, 0 to ratio ** 3."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise BitstreamError("the decimator takes a 1-D stream of 0 and 1")

    # integrator registers after each clock, from zero at reset
    integ1 = np.concatenate(([0], np.cumsum(bits, dtype=np.int64)))
    integ2 = np.concatenate(([0], np.cumsum(integ1[:-1])))
    integ3 = np.concatenate(([0], np.cumsum(integ2[:-1])))

    # the combs take integ3 as it stands before every ratio-th clock
    samples = integ3[ratio - 1:bits.size:ratio]
    comb = samples
    for _ in range(3):
        comb = np.diff(comb, prepend=0)
    return comb % (1 << width)


def halfband_taps(half):
    """Odd-length half-band taps from the outer coefficient inward, ending at the centre 0.5."""
    side = []
    for coefficient in half[:-1]:
        side += [coefficient, 0.0]
    side = side[:-1]
    return np.array(side + [half[-1]] + side[::-1])


def halfband(samples, half):
    """Filter with the half-band taps and keep every second output."""
    return np.convolve(samples, halfband_taps(half), mode="valid")[::2]


def chain(bits, ratio=RATIO):
    """Modulator bits (0/1) to 2 kS/s: sinc3 by 32, then both half-band stages, scaled to -1..+1."""
    full_scale = ratio ** 3
    words = 2.0 * sinc3(bits, ratio) / full_scale - 1.0
    return halfband(halfband(words, HALFBAND1), HALFBAND2)
