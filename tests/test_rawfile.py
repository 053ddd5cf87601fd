import shutil
import subprocess

import numpy as np
import pytest

from cases import synthetic
from thessa import rawfile

TIME = np.linspace(0, 1e-6, 5)
COLUMNS = {"time": TIME, "v(a)": 1.2 * TIME / 1e-6, "w1": np.array([0.1, -0.2, 0.3, -0.4, 0.5])}

RC_DECK = """\
raw file reader check
va a 0 sin(0 1 100k)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
tran 10n 20u
let w1 = v(a) - v(b)
write binary.raw a w1
set filetype=ascii
write ascii.raw a w1
.endc
.end
"""


def written(tmp_path, binary=True):
    path = tmp_path / "plain.raw"
    synthetic.write_raw(path, COLUMNS, binary=binary)
    return path


@pytest.mark.parametrize("binary", [True, False])
def test_reads_what_was_written(tmp_path, binary):
    vectors = rawfile.read(written(tmp_path, binary))
    assert list(vectors) == list(COLUMNS)
    for name, column in COLUMNS.items():
        np.testing.assert_allclose(vectors[name], column, rtol=1e-14, atol=0)


def test_reads_ngspice_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (tmp_path / "rc.sp").write_text(RC_DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)

    binary = rawfile.read(tmp_path / "binary.raw")
    text = rawfile.read(tmp_path / "ascii.raw")
    assert list(binary) == ["time", "v(a)", "w1"]
    assert binary["time"][-1] == pytest.approx(20e-6)
    np.testing.assert_allclose(binary["v(a)"], np.sin(2 * np.pi * 100e3 * binary["time"]), atol=1e-9)
    for name in binary:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-13, atol=1e-25)


def cut_binary_bytes(content):
    return content[:-5]


def cut_binary_point(content):
    return content[:-3 * 8]


def cut_ascii_point(content):
    return content[:content.rindex(b" 4\t")]


def cut_ascii_line(content):
    return content.rstrip(b"\n")[:-4]


def cut_header(content):
    return content[:content.index(b"\nVariables:")]


@pytest.mark.parametrize("binary, cut", [
    (True, cut_binary_bytes),
    (True, cut_binary_point),
    (False, cut_ascii_point),
    (False, cut_ascii_line),
    (True, cut_header),
])
def test_truncated_file_raises(tmp_path, binary, cut):
    path = written(tmp_path, binary)
    path.write_bytes(cut(path.read_bytes()))
    with pytest.raises(rawfile.RawFileError, match="truncated|ends inside"):
        rawfile.read(path)


@pytest.mark.parametrize("binary, old, new", [
    (True, b"No. Points: 5", b"No. Points: 5x"),
    (True, b"Plotname:", b"Plotname"),
    (True, b"Flags: real", b"Flags: complex"),
    (True, b"No. Variables: 3", b"No. Variables: 2"),
    (True, b"No. Variables: 3", b"No. Variables: 4"),
    (True, b"\t1\tv(a)", b"\t2\tv(a)"),
    (False, b"e-01\n", b"e-0l\n"),
    (False, b"\n 3\t", b"\n 7\t"),
])
def test_garbled_file_raises(tmp_path, binary, old, new):
    path = written(tmp_path, binary)
    content = path.read_bytes()
    assert old in content
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_bytes_after_the_data_raise(tmp_path):
    path = written(tmp_path)
    path.write_bytes(path.read_bytes() + bytes(8))
    with pytest.raises(rawfile.RawFileError, match="follow"):
        rawfile.read(path)
