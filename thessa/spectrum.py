import math

import numpy as np

BAND = 1e3
DC_BINS = 3
SIGNAL_BINS = 2


class SpectrumError(ValueError):
    pass


def tone_bin(size, rate, tone):
    """Bin of the tone, which must fall exactly on one for a coherent record."""
    position = tone * size / rate
    index = round(position)
    if abs(position - index) > 1e-9 * max(1.0, position):
        raise SpectrumError(
            f"{size} samples at {rate:g} Hz put {tone:g} Hz at bin {position:.6f}, not on a bin, so the record is not coherent"
        )
    return index


def sndr(record, rate, tone, band=BAND):
    """SNDR in dB of a record under a Hann window.

    The tone takes its bin and SIGNAL_BINS on each side. Noise and distortion
    are every other bin up to band, except bins 0 to DC_BINS - 1, where the
    window spreads any DC level.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 16:
        raise SpectrumError(f"need a 1-D record, got shape {record.shape}")
    if not np.isfinite(record).all():
        raise SpectrumError(f"the record holds {np.count_nonzero(~np.isfinite(record))} non-finite samples")

    size = record.size
    center = tone_bin(size, rate, tone)
    last = math.floor(band * size / rate + 1e-9)
    if last > size // 2:
        raise SpectrumError(f"a band of {band:g} Hz is above the record's Nyquist frequency")
    if center - SIGNAL_BINS < DC_BINS or center + SIGNAL_BINS > last:
        raise SpectrumError(f"the tone's bins {center} +- {SIGNAL_BINS} leave the band {DC_BINS} to {last}")

    window = np.hanning(size + 1)[:size]
    power = np.abs(np.fft.rfft(record * window)) ** 2

    signal = power[center - SIGNAL_BINS:center + SIGNAL_BINS + 1].sum()
    inband = np.arange(DC_BINS, last + 1)
    noise = power[inband[np.abs(inband - center) > SIGNAL_BINS]].sum()
    if signal <= 0:
        raise SpectrumError("the record holds no tone")
    if noise <= 0:
        raise SpectrumError("the band holds no noise, so the SNDR is unbounded")
    return 10 * math.log10(signal / noise)


def worst(values, higher_is_better=True):
    """The worst (name, value) of per-corner values."""
    items = list(dict(values).items())
    if not items:
        raise SpectrumError("no values to rank")
    for name, value in items:
        if not math.isfinite(value):
            raise SpectrumError(f"{name} has no finite value ({value})")
    choose = min if higher_is_better else max
    return choose(items, key=lambda item: item[1])
