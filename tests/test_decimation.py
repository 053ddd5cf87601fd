import numpy as np
import pytest

from cases.decimator_stream import stream
from thessa import decimation
from thessa.decimation import BitstreamError, chain, halfband_taps, sinc3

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


@pytest.mark.parametrize("half", [
    decimation.HALFBAND1,
    pytest.param(decimation.HALFBAND2, marks=pytest.mark.xfail(
        strict=True, reason="the second stage's coefficients, given to four significant figures, sum to a DC gain of 1.000116")),
])
def test_halfband_dc_gain_is_one(half):
    assert abs(halfband_taps(half).sum() - 1) <= 1e-4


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
