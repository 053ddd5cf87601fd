import numpy as np
import pytest

from thessa import blocks, model

CAPS = model.Capacitors(1.25e-12, 1e-12, 0.125e-12, 10e-12, 2e-12)
LEAK = 0.998
GAIN = 0.995
RISE = 30e-6
FALL = -20e-6
SEED = 3


def transistor_run(cycles=24):
    """States of a run as the transfer bench measures them, from a loop with known int2 figures."""
    c, d = blocks.bits(cycles, blocks.TRANSFER_INPUT)
    rng = np.random.default_rng(SEED)
    w1 = np.zeros(cycles)
    w2 = np.zeros(cycles)
    s2 = np.zeros(cycles)
    s3 = 0.4 * d
    state1 = state2 = 0.0
    for n in range(cycles):
        if n:
            ideal = c[n] * (CAPS.c2 * s2[n - 1] + CAPS.c3 * s3[n - 1]) / CAPS.ch2
            state2 = LEAK * state2 + GAIN * ideal + (RISE if c[n] > 0 else FALL)
        state1 += CAPS.cs1 / CAPS.ch1 * (blocks.TRANSFER_INPUT - c[n] * 0.4 * d[n])
        w1[n], w2[n] = state1, state2

        # the ota output on the transistors reads -c w1, with a little noise
        s2[n] = -c[n] * state1 + 20e-6 * rng.standard_normal()
    return c, d, w1, w2, s2, s3, np.full(cycles, 0.4)


def test_fit_recovers_int2():
    c, d, w1, w2, s2, s3, vref = transistor_run()
    found = blocks.fit(CAPS, c, d, w1, w2, s2, s3, vref)
    assert found["int2_leak"] == pytest.approx(LEAK, abs=2e-3)
    assert found["int2_gain"] == pytest.approx(GAIN, abs=5e-3)
    assert found["int2_injection_rise_uv"] == pytest.approx(RISE * 1e6, abs=5)
    assert found["int2_injection_fall_uv"] == pytest.approx(FALL * 1e6, abs=5)
    assert found["int1_gain"] == pytest.approx(1.0, abs=1e-3)
    assert found["residual_uv"] == pytest.approx(0.0, abs=1.0)


def test_fit_reads_the_residual_of_int1():
    c, d, w1, w2, s2, s3, vref = transistor_run()
    offset = 50e-6
    shifted = w1 + np.arange(w1.size) * CAPS.cs1 / CAPS.ch1 * offset
    found = blocks.fit(CAPS, c, d, shifted, w2, s2, s3, vref)
    assert found["residual_uv"] == pytest.approx(offset * 1e6, abs=1.0)
    assert found["int2_fit_rms_uv"] < 20.0


def test_fit_fails_on_a_flipped_sample():
    c, d, w1, w2, s2, s3, vref = transistor_run()
    with pytest.raises(blocks.BlockError):
        blocks.fit(CAPS, c, d, w1, w2, -s2, s3, vref)


def test_fit_needs_enough_cycles():
    c, d, w1, w2, s2, s3, vref = transistor_run(cycles=10)
    with pytest.raises(blocks.BlockError):
        blocks.fit(CAPS, c, d, w1, w2, s2, s3, vref)


def static_sweep():
    vid = np.linspace(-400e-6, 400e-6, 801)
    return vid, 0.7 * np.tanh(vid / 100e-6)


def test_static_transfer_is_cut_at_a_glitch():
    vid, vod = static_sweep()
    vod[780] = -1.0
    kept_vid, kept_vod = blocks.monotonic(vid, vod)
    assert kept_vod[-1] == vod[779]
    assert kept_vid[0] == vid[0]
    assert np.all(np.diff(kept_vod) > 0)


def test_static_transfer_must_reach_the_swing():
    vid, vod = static_sweep()
    with pytest.raises(blocks.BlockError):
        blocks.monotonic(vid, 0.2 * vod)
    vod[430] = vod[429]
    with pytest.raises(blocks.BlockError):
        blocks.monotonic(vid, vod)


def test_agreement_deck_reads_in_its_includes():
    lines = blocks.expand(blocks.ROOT / "benches" / "model_agree.sp")
    assert lines[0].startswith("Thessa whole modulator")
    assert any(line.startswith("vclk ") for line in lines)
    assert any(line.startswith(".subckt thessa ") for line in lines)
    assert not any("ROOT/" in line and line.lower().lstrip().startswith(".include") for line in lines)
