import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from thessa import blocks, model

ROOT = Path(__file__).resolve().parents[1]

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


def test_model_is_fitted_on_no_run_at_the_level_it_is_compared_at(tmp_path, monkeypatch):
    written = []

    def stop(corner, deck, name):
        written.append((deck, (corner.folder / name / "decisions.inc").read_text()))
        raise blocks.BlockError("stopped before ngspice")

    # every transistor run that the model's parameters start, stopped at its deck
    monkeypatch.setattr(blocks, "simulate", stop)
    monkeypatch.setattr(blocks, "ota", lambda corner: {"parameters": None})
    corner = SimpleNamespace(folder=tmp_path, dvdd=1.2, capacitors=lambda: CAPS)
    with pytest.raises(blocks.BlockError):
        blocks.parameters(corner)
    assert [deck for deck, _ in written] == ["model_transfer.sp"]
    fitted = float(re.search(r"vdiff=(\S+)", written[0][1]).group(1))

    compared = float(re.search(r"vdiff=(\S+)", (ROOT / "benches/model_agree.sp").read_text()).group(1))
    level = float(re.search(r"^LEVEL = (\S+)$", (ROOT / "benches/model_agree.py").read_text(), re.M).group(1))
    assert fitted == 0.0
    assert compared == level == 0.1


def test_bits_reach_the_clock_generator_after_latch_and_before_phi2():
    c, d = blocks.bits(8, 0.1)
    first = 30e-6
    text = blocks.decisions(d, 1.2, first)
    source = re.search(r"^vd ds 0 pwl\((.*)\)$", text, re.M).group(1).split()
    points = np.array(source, dtype=float).reshape(-1, 2)
    edges = points[2::2, 0]
    phase = (edges - first) % model.PERIOD
    assert len(edges) == np.count_nonzero(np.diff(d))
    assert ((phase > model.SAMPLE) & (phase + blocks.EDGE < model.PHI2_START)).all()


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


class FinishedRun:
    """A finished ngspice process as finish() sees it: its merged log and exit status."""

    def __init__(self, log, returncode):
        self.log = log
        self.returncode = returncode

    def communicate(self):
        return self.log, None


def test_finish_returns_the_folder_of_a_run_that_ended_well(tmp_path):
    run = FinishedRun("Note: Simulation executed from .control section\n", 0)
    assert blocks.finish(("modulator", tmp_path, run)) == tmp_path
    assert "executed" in (tmp_path / "run.log").read_text()


@pytest.mark.parametrize("log, status", [
    ("doAnalyses: TRAN:  Timestep too small; time = 4.00202e-05\n", 0),
    ("Error: incomplete or empty netlist\n", 0),
    ("", 1),
])
def test_finish_fails_on_a_stopped_run_and_keeps_its_log(tmp_path, log, status):
    with pytest.raises(blocks.BlockError, match="modulator: ngspice failed"):
        blocks.finish(("modulator", tmp_path, FinishedRun(log, status)))
    assert (tmp_path / "run.log").read_text() == log
