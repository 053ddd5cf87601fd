import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import synthetic
from cases.synthetic import CHOP_DELAY, GAP, N, PERIOD
from thessa import post

ROOT = Path(__file__).resolve().parents[1]
OFFSET = 150e-6
LEAD = 8
SEED = 2


def simulate(level, offset=OFFSET):
    # the window's cycles and one more, which the run stops inside
    inputs = np.append(synthetic.inputs(level + offset, LEAD + N + 1, SEED), level + offset)
    return synthetic.modulate(inputs, c_start=-1.0)


def stop(stream):
    return 10e-9 + (len(stream.c) - 1) * PERIOD + PERIOD / 2 + 500e-9


def write(folder, stream, **changes):
    columns = synthetic.waveforms(stream, stop=stop(stream), **changes)
    synthetic.write_raw(folder / "tran.raw", columns)


def run(folder, monkeypatch, capsys, arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_DVDD", str(synthetic.DVDD))
    status = post.main(arguments)
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return status, figures, output.err


def test_error_figure(tmp_path, monkeypatch, capsys):
    stream = simulate(0.2, offset=-OFFSET)

    # one DOUT bit wrong in the window and one before it
    dout = stream.y.copy()
    dout[LEAD + 50] *= -1
    dout[LEAD - 3] *= -1

    # chopper edges at both ends of the window count, tighter ones outside it must not
    delay = np.full(len(stream.c), CHOP_DELAY)
    delay[LEAD - 2] = 2e-9
    delay[LEAD - 1] = GAP - 3e-9
    delay[LEAD] = 9e-9
    delay[LEAD + N - 1] = 4e-9
    delay[LEAD + N] = 1e-9

    write(tmp_path, stream, dout=dout, chop_delay=delay)
    status, figures, errors = run(tmp_path, monkeypatch, capsys, ["--figure", "error", "--input", "0.2"])
    assert status == 0, errors
    assert list(figures) == [
        "estimate_uv", "error_uv", "dout_errors", "chop_after_phi2_ns", "chop_before_phi1_ns", "cycles",
    ]
    assert float(figures["estimate_uv"]) == pytest.approx(0.2e6 - 150, abs=15)
    assert float(figures["error_uv"]) == pytest.approx(150, abs=15)
    assert figures["dout_errors"] == "1"
    assert float(figures["chop_after_phi2_ns"]) == pytest.approx(4.0, abs=1e-3)
    assert float(figures["chop_before_phi1_ns"]) == pytest.approx(GAP * 1e9 - 9.0, abs=1e-3)
    assert figures["cycles"] == str(N)


def test_run_may_start_inside_phi2(tmp_path, monkeypatch, capsys):
    stream = simulate(0.0)
    columns = synthetic.waveforms(stream, stop=stop(stream))
    inside = columns["time"] > 10e-9 + PERIOD * 0.75
    synthetic.write_raw(tmp_path / "tran.raw", {name: column[inside] for name, column in columns.items()})

    status, figures, errors = run(tmp_path, monkeypatch, capsys, ["--figure", "offset"])
    assert status == 0, errors
    assert float(figures["estimate_uv"]) == pytest.approx(150, abs=15)
    assert figures["dout_errors"] == "0"


def test_offset_figure_from_the_command_line(tmp_path):
    write(tmp_path, simulate(0.0))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_DVDD="1.2")
    result = subprocess.run(
        [sys.executable, "-m", "thessa.post", "--figure", "offset"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["offset_uv", "estimate_uv", "dout_errors", "cycles"]
    assert float(figures["offset_uv"]) == pytest.approx(150, abs=15)
    assert float(figures["estimate_uv"]) == pytest.approx(150, abs=15)
    assert figures["dout_errors"] == "0"
    assert figures["cycles"] == str(N)


def no_file(folder, stream):
    pass


def without_vector(folder, stream):
    columns = synthetic.waveforms(stream, stop=stop(stream))
    del columns["dout"]
    synthetic.write_raw(folder / "tran.raw", columns)


def truncated(folder, stream):
    write(folder, stream)
    path = folder / "tran.raw"
    path.write_bytes(path.read_bytes()[:-100])


def garbled(folder, stream):
    write(folder, stream)
    path = folder / "tran.raw"
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags real"))


def too_few_cycles(folder, stream):
    short = synthetic.Stream(*(array[-N - 1:] for array in stream))
    write(folder, short)


def missing_chopper_edge(folder, stream):
    c = stream.c.copy()
    c[LEAD + 100:] *= -1
    write(folder, stream._replace(c=c, y=c * stream.d))


def late_chopper_edge(folder, stream):
    delay = np.full(len(stream.c), CHOP_DELAY)
    delay[LEAD + 100] = GAP + 5e-9
    write(folder, stream, chop_delay=delay)


def swapped_bits(folder, stream):
    write(folder, stream._replace(d=-stream.d, y=-stream.y))


@pytest.mark.parametrize("damage, message", [
    (no_file, "does not exist"),
    (without_vector, "no vector dout"),
    (truncated, "truncated"),
    (garbled, "garbled"),
    (too_few_cycles, "complete phi2 pulses"),
    (missing_chopper_edge, "it does not change"),
    (late_chopper_edge, "it changes at 25.0 ns"),
    (swapped_bits, "wrong sign"),
])
def test_bad_run_fails(tmp_path, monkeypatch, capsys, damage, message):
    damage(tmp_path, simulate(0.0))
    status, figures, errors = run(tmp_path, monkeypatch, capsys, ["--figure", "offset"])
    assert status != 0
    assert not figures
    assert message in errors


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, simulate(0.0))
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["--figure", "offset"]) != 0
    assert "SIGNOFF_DVDD" in capsys.readouterr().err
