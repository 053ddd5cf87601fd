import numpy as np

RATE = 256e3
RATIO = 32
WIDTH = 16

HALFBAND1 = (0.007117, -0.05231, 0.2952, 0.5)
HALFBAND2 = (0.001122, -0.007114, 0.0262, -0.07795, 0.3078, 0.5)

# The chain's passband. The second half-band takes 4 kS/s to 2 kS/s; it passes
# 0 to 500 Hz and stops 1500 to 2000 Hz, the band that folds onto 0 to 500 Hz
# at its output. A half-band's response is symmetric about a quarter of its
# input rate, H(f) = 1 - H(rate / 2 - f), so it cannot pass up to its output's
# Nyquist frequency of 1 kHz, and the chain's band is narrower than the
# modulator's 1 kHz.
PASSBAND = 500.0
OUTPUT_RATE = RATE / RATIO / 4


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


def response(taps, frequency, rate):
    """Gain of a linear-phase FIR at the given frequencies, delay removed."""
    taps = np.asarray(taps, dtype=float)
    centre = (taps.size - 1) / 2
    phase = 2j * np.pi * np.outer(np.atleast_1d(frequency) / rate, np.arange(taps.size) - centre)
    return np.real(np.exp(-phase) @ taps)


def sinc3_response(frequency, ratio=RATIO, rate=RATE):
    """Gain of the sinc3 decimator at the modulator's rate, 1 at DC."""
    x = np.pi * np.atleast_1d(frequency) / rate
    with np.errstate(invalid="ignore", divide="ignore"):
        gain = np.sin(ratio * x) / (ratio * np.sin(x))
    return np.where(np.sin(x) == 0, 1.0, gain) ** 3


def halfband(samples, half):
    """Filter with the half-band taps and keep every second output."""
    return np.convolve(samples, halfband_taps(half), mode="valid")[::2]


def chain(bits, ratio=RATIO):
    """Modulator bits (0/1) to 2 kS/s: sinc3 by 32, then both half-band stages, scaled to -1..+1."""
    full_scale = ratio ** 3
    words = 2.0 * sinc3(bits, ratio) / full_scale - 1.0
    return halfband(halfband(words, HALFBAND1), HALFBAND2)
