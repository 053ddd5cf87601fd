import numpy as np
import pytest

from cases import synthetic
from cases.synthetic import N, VREF
from thessa import balance

OFFSET = 150e-6
TOLERANCE = 0.1 * OFFSET
LEAD = 40
SEED = 1


def simulate(c_start=-1.0, level=OFFSET):
    # one cycle beyond the window, for the late shift
    inputs = np.append(synthetic.inputs(level, LEAD + N + 1, SEED), level)
    return synthetic.modulate(inputs, c_start=c_start)


def window(stream, shift=0):
    first = LEAD + 1 + shift
    return stream.y[first:first + N], stream.w1[LEAD:LEAD + N + 1]


def test_offset_is_recovered():
    y, w1 = window(simulate())
    balance.check_direction(y, w1)
    assert balance.estimate(y, w1) == pytest.approx(OFFSET, abs=TOLERANCE)

    # 150 uV is no multiple of vref / 96, so the bits alone cannot give it
    assert abs(VREF * y.mean() - OFFSET) > TOLERANCE


def test_divider_start_state_does_not_matter():
    low = simulate(c_start=-1.0)
    high = simulate(c_start=1.0)
    assert not np.array_equal(low.d, high.d)

    estimates = [balance.estimate(*window(stream)) for stream in (low, high)]
    assert estimates[0] == pytest.approx(OFFSET, abs=TOLERANCE)
    assert estimates[1] == pytest.approx(estimates[0], abs=1e-9)


def test_sign_swapped_stream_fails():
    y, w1 = window(simulate())

    # bits that sum to zero hide a swap from the estimate, and only check_direction sees it
    assert y.sum() != 0, "the window's bits sum to zero, so choose another seed"
    assert abs(balance.estimate(-y, w1) - OFFSET) > 10 * TOLERANCE
    with pytest.raises(balance.CycleError):
        balance.check_direction(-y, w1)

    assert abs(balance.estimate(-y, -w1) - OFFSET) > 10 * TOLERANCE


@pytest.mark.parametrize("shift", [-1, 1])
def test_shifted_window_fails(shift):
    stream = simulate()
    y, w1 = window(stream, shift)

    # a shift only shows where the bits entering and leaving the window differ
    first = LEAD + 1
    entering = stream.y[first - 1] if shift < 0 else stream.y[first + N]
    leaving = stream.y[first + N - 1] if shift < 0 else stream.y[first]
    assert entering != leaving, "the shift changes no bit, so choose another seed"
    assert abs(balance.estimate(y, w1) - OFFSET) > 10 * TOLERANCE


def test_flipped_w1_fails():
    y, w1 = window(simulate())
    assert abs(balance.estimate(y, -w1) - OFFSET) > 10 * TOLERANCE
    with pytest.raises(balance.CycleError):
        balance.check_direction(y, -w1)


def test_estimate_needs_one_more_state_than_bits():
    y, w1 = window(simulate())
    with pytest.raises(balance.CycleError):
        balance.estimate(y, w1[1:])
