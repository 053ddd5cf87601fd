import math

import numpy as np
import pytest

from thessa import spectrum

RATE = 256e3
SIZE = 256000
TONE = 189.0
AMPLITUDE = 0.2
SEED = 5


def record(size=SIZE, density=1e-6, dc=0.05):
    """Tone, DC level and white noise of density V/rtHz over 0 to RATE / 2."""
    time = np.arange(size) / RATE
    sigma = density * math.sqrt(RATE / 2)
    noise = sigma * np.random.default_rng(SEED).standard_normal(size)
    return dc + AMPLITUDE * np.sin(2 * np.pi * TONE * time + 0.3) + noise


def expected(density):
    # bins 3 to 1000 less the tone's five, each 1 Hz wide
    bins = 1000 - 3 + 1 - 5
    return 10 * math.log10(AMPLITUDE ** 2 / 2 / (density ** 2 * bins * RATE / SIZE))


@pytest.mark.parametrize("density", [1e-6, 10e-6])
def test_white_noise_gives_its_sndr(density):
    assert spectrum.sndr(record(density=density), RATE, TONE) == pytest.approx(expected(density), abs=0.5)


def test_dc_level_is_left_out():
    with_dc = spectrum.sndr(record(dc=0.3), RATE, TONE)
    without = spectrum.sndr(record(dc=0.0), RATE, TONE)
    assert with_dc == pytest.approx(without, abs=0.01)


def test_distortion_counts():
    time = np.arange(SIZE) / RATE
    clean = record(density=1e-7)
    distorted = clean + 2e-3 * np.sin(2 * np.pi * 3 * TONE * time)
    # the third harmonic 40 dB under the tone sets the figure
    assert spectrum.sndr(distorted, RATE, TONE) == pytest.approx(10 * math.log10((0.2 / 2e-3) ** 2), abs=0.5)


def test_noise_out_of_band_does_not_count():
    time = np.arange(SIZE) / RATE
    clean = record(density=1e-6)
    loud = clean + 0.1 * np.sin(2 * np.pi * 5000 * time)
    assert spectrum.sndr(loud, RATE, TONE) == pytest.approx(spectrum.sndr(clean, RATE, TONE), abs=0.05)


def test_strong_tone_off_the_bins_near_the_band_leaks_nothing_into_it():
    # Half the tone's amplitude at 1500.37 Hz falls between bins. Without a
    # window its leakage, falling as 1 / distance, puts about -34 dB of it in
    # the band (43 dB of SNDR); the Hann window's sidelobes fall as
    # 1 / distance ** 3 and leave the white-noise figure.
    time = np.arange(SIZE) / RATE
    loud = record(density=1e-6) + 0.1 * np.sin(2 * np.pi * 1500.37 * time)
    assert spectrum.sndr(loud, RATE, TONE) == pytest.approx(expected(1e-6), abs=0.5)


@pytest.mark.parametrize("size", [SIZE - 1, SIZE + 1000, 100000])
def test_incoherent_length_fails(size):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(record(size=size), RATE, TONE)


def test_nan_fails():
    data = record()
    data[1234] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(data, RATE, TONE)


def test_infinite_sample_fails():
    data = record()
    data[-1] = np.inf
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(data, RATE, TONE)


def test_worst_corner_either_order():
    values = {"tt": 80.1, "slow": 76.4, "fast": 79.0}
    assert spectrum.worst(values) == ("slow", 76.4)
    assert spectrum.worst(dict(reversed(list(values.items())))) == ("slow", 76.4)
    assert spectrum.worst([("a", 1.0), ("b", 2.0)]) == ("a", 1.0)
    assert spectrum.worst([("b", 2.0), ("a", 1.0)]) == ("a", 1.0)


def test_worst_of_a_maximum_either_order():
    assert spectrum.worst([("a", 1.0), ("b", 2.0)], higher_is_better=False) == ("b", 2.0)
    assert spectrum.worst([("b", 2.0), ("a", 1.0)], higher_is_better=False) == ("b", 2.0)


def test_worst_needs_finite_values():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst({"tt": 80.0, "slow": math.nan})
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst({})
