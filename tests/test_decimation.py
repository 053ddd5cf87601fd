import numpy as np
import pytest

from cases.decimator_stream import stream
from thessa import decimation
from thessa.decimation import BitstreamError, chain, halfband, halfband_taps, sinc3

FULL_SCALE = 32768


def boxcar_cubed(bits):
    """Direct sinc3 by 32: the bits convolved with a 32-tap boxcar three times, taken every 32nd bit."""
    taps = np.convolve(np.convolve(np.ones(32, dtype=np.int64), np.ones(32, dtype=np.int64)), np.ones(32, dtype=np.int64))
    full = np.convolve(np.asarray(bits, dtype=np.int64), taps)

    # the output of strobe m holds bits up to 32 m + 28, three integrator clocks behind the strobe
    return full[32 * np.arange(len(bits) // 32) + 28]


def runs(bits, value):
    edges = np.flatnonzero(np.diff(np.concatenate(([0], bits == value, [0])).astype(int)))
    return edges[1::2] - edges[::2]


# known answers

def test_all_ones_fill_the_combs_then_hold_full_scale():
    outputs = sinc3(np.ones(32 * 40, dtype=int))
    assert outputs[:3].tolist() == [4495, 26226, 32767]
    assert (outputs[3:] == FULL_SCALE).all()


def test_all_zeros_give_zero():
    outputs = sinc3(np.zeros(32 * 40, dtype=int))
    assert len(outputs) == 40 and (outputs == 0).all()


def test_alternating_bits_give_half_scale():
    outputs = sinc3(np.tile([1, 0], 16 * 40))
    assert (outputs[3:] == FULL_SCALE // 2).all()


def test_one_output_per_32_bits():
    assert len(sinc3(np.zeros(32 * 40 + 31, dtype=int))) == 40
    assert len(sinc3(np.zeros(31, dtype=int))) == 0


def test_slowly_varying_density_matches_the_direct_convolution():
    rng = np.random.default_rng(7)
    density = 0.5 + 0.45 * np.sin(2 * np.pi * np.arange(32 * 300) / (32 * 300))
    bits = (rng.random(density.size) < density).astype(int)
    outputs = sinc3(bits)
    assert outputs.max() > 30000 and outputs.min() < 2000
    np.testing.assert_array_equal(outputs, boxcar_cubed(bits))


def test_a_shift_of_one_bit_is_seen():
    bits = (np.random.default_rng(8).random(32 * 100) < 0.4).astype(int)
    shifted = np.concatenate(([0], bits[:-1]))
    assert not np.array_equal(sinc3(bits), boxcar_cubed(shifted))


# register width

def test_one_bit_narrower_wraps_full_scale_to_zero():
    bits = np.ones(32 * 10, dtype=int)
    assert (sinc3(bits, width=15)[3:] == 0).all()
    assert (sinc3(bits, width=17)[3:] == FULL_SCALE).all()


def test_below_full_scale_fits_one_bit_narrower():
    bits = (np.random.default_rng(9).random(32 * 100) < 0.5).astype(int)
    np.testing.assert_array_equal(sinc3(bits, width=15), sinc3(bits))


# bad input

@pytest.mark.parametrize("bits", [[0, 1, 2, 1], [1, -1, 1, -1], [0.0, 0.5, 1.0], [[0, 1], [1, 0]], 1])
def test_bits_that_are_not_a_row_of_0_and_1_fail(bits):
    with pytest.raises(BitstreamError):
        sinc3(bits)


# half-band stages

@pytest.mark.parametrize("half", [decimation.HALFBAND1, decimation.HALFBAND2])
def test_halfband_taps_are_symmetric_with_zeros_between(half):
    taps = halfband_taps(half)
    centre = len(taps) // 2
    assert len(taps) == 4 * len(half) - 5
    np.testing.assert_array_equal(taps, taps[::-1])
    assert taps[centre] == 0.5
    assert (taps[centre + 2::2] == 0).all()
    assert taps[0] == half[0]


# The chain's band is 0 to decimation.PASSBAND (500 Hz). Each stage is held to
# what its coefficients give with some room: the second half-band is within
# 0.001 dB to 500 Hz and 78.7 dB down from 1500 to 2000 Hz, the first within
# 0.0003 dB to 500 Hz and 92 dB down from 3500 to 4000 Hz, and sinc3 70.7 dB
# down within 500 Hz of each multiple of 8 kHz.
STAGES = [
    pytest.param(decimation.HALFBAND1, 8000.0, 0.001, 90.0, id="first"),
    pytest.param(decimation.HALFBAND2, 4000.0, 0.002, 75.0, id="second"),
]


def gain_db(gain):
    return 20 * np.log10(np.abs(gain))


@pytest.mark.parametrize("half, rate, ripple, rejection", STAGES)
def test_halfband_gains_at_dc_and_half_rate_sum_to_one(half, rate, ripple, rejection):
    taps = halfband_taps(half)
    assert decimation.response(taps, 0.0, rate)[0] + decimation.response(taps, rate / 2, rate)[0] == pytest.approx(1, abs=1e-12)


@pytest.mark.parametrize("half, rate, ripple, rejection", STAGES)
def test_halfband_ripple_over_the_band(half, rate, ripple, rejection):
    band = np.linspace(0, decimation.PASSBAND, 1001)
    assert np.abs(gain_db(decimation.response(halfband_taps(half), band, rate))).max() <= ripple


@pytest.mark.parametrize("half, rate, ripple, rejection", STAGES)
def test_halfband_rejects_what_folds_onto_the_band(half, rate, ripple, rejection):
    # at the stage's output rate rate / 2, rate / 2 - f folds onto f
    folding = np.linspace(rate / 2 - decimation.PASSBAND, rate / 2, 1001)
    assert gain_db(decimation.response(halfband_taps(half), folding, rate)).max() <= -rejection


def test_sinc3_rejects_what_folds_onto_the_band():
    output_rate = decimation.RATE / decimation.RATIO
    worst = max(gain_db(decimation.sinc3_response(np.linspace(k * output_rate - decimation.PASSBAND,
                                                              k * output_rate + decimation.PASSBAND, 1001))).max()
                for k in range(1, decimation.RATIO // 2))
    assert worst <= -70.0
    assert gain_db(decimation.sinc3_response(decimation.PASSBAND))[0] >= -0.2


def amplitude(samples, frequency, rate):
    """Least-squares amplitude of a sine of the given frequency."""
    time = np.arange(samples.size) / rate
    basis = np.column_stack([np.sin(2 * np.pi * frequency * time), np.cos(2 * np.pi * frequency * time)])
    fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(*fit))


@pytest.mark.parametrize("tone, folded, bound_db", [(400.0, 400.0, None), (1700.0, 300.0, -75.0), (3700.0, 300.0, -75.0)])
def test_both_halfbands_pass_the_band_and_stop_its_images(tone, folded, bound_db):
    # a sine at the first stage's rate of 8 kS/s through both stages to 2 kS/s
    time = np.arange(8000 * 4) / 8000.0
    output = halfband(halfband(np.sin(2 * np.pi * tone * time), decimation.HALFBAND1), decimation.HALFBAND2)
    gain = amplitude(output[50:], folded, decimation.OUTPUT_RATE)
    if bound_db is None:
        assert abs(gain_db(gain)) <= 0.003
    else:
        assert gain_db(gain) <= bound_db


# whole chain

@pytest.mark.parametrize("pattern", [[1, 1, 1, 0], [1, 0], [1, 0, 0, 0], [1] * 5 + [0] * 27, [1], [0]])
def test_chain_of_a_constant_density_returns_it(pattern):
    density = np.mean(pattern)
    output = chain(np.tile(pattern, 32 * 256 // len(pattern)))

    # the first output still sees the combs filling
    assert len(output) == 53
    np.testing.assert_allclose(output[1:], 2 * density - 1, atol=2e-4)


# bench stream

def test_bench_stream_holds_full_scale_stretches():
    bits = stream()
    outputs = sinc3(bits)
    assert bits.size >= 32000 and len(outputs) >= 1000
    assert (runs(bits, 1) >= 96).sum() >= 4 and (runs(bits, 0) >= 96).sum() >= 4
    assert runs(bits, 1).max() >= 500 and runs(bits, 0).max() >= 500

    # full scale is reached and left more than once
    top = outputs == FULL_SCALE
    assert top.sum() >= 10 and np.count_nonzero(np.diff(top.astype(int)) == -1) >= 3
    assert (outputs == 0).sum() >= 10


def test_bench_stream_is_fixed():
    np.testing.assert_array_equal(stream(), stream())
    assert not np.array_equal(stream(), stream(seed=1))
