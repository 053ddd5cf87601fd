import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from thessa import balance, rawfile

VECTORS = ("time", "phi1", "phi2", "chop", "d", "dout", "w1")


class PostError(Exception):
    pass


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thessa.post")
    parser.add_argument("--figure", choices=("error", "offset"), required=True)
    parser.add_argument("--input", type=float, help="differential DC input in V")
    arguments = parser.parse_args(argv)
    if arguments.figure == "error" and arguments.input is None:
        parser.error("--figure error needs --input")

    try:
        figures = measure(arguments.figure, arguments.input)
    except (PostError, rawfile.RawFileError, balance.CycleError, OSError) as error:
        print(f"thessa.post: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


def measure(figure, level):
    folder = environment("SIGNOFF_DIR")
    supply = environment("SIGNOFF_DVDD")
    try:
        threshold = float(supply) / 2
    except ValueError:
        raise PostError(f"SIGNOFF_DVDD is {supply!r}") from None

    vectors = read(Path(folder) / "tran.raw")
    found = balance.window(
        vectors["time"], vectors["phi1"], vectors["phi2"], vectors["chop"], vectors["d"],
        vectors["dout"], vectors["w1"], threshold,
    )
    balance.check_direction(found.y, found.w1)
    estimate = balance.estimate(found.y, found.w1)

    if figure == "error":
        return [
            ("estimate_uv", f"{estimate * 1e6:.3f}"),
            ("error_uv", f"{abs(estimate - level) * 1e6:.3f}"),
            ("dout_errors", found.dout_errors),
            ("chop_after_phi2_ns", f"{found.after_phi2 * 1e9:.3f}"),
            ("chop_before_phi1_ns", f"{found.before_phi1 * 1e9:.3f}"),
            ("cycles", found.y.size),
        ]
    return [
        ("offset_uv", f"{abs(estimate) * 1e6:.3f}"),
        ("estimate_uv", f"{estimate * 1e6:.3f}"),
        ("dout_errors", found.dout_errors),
        ("cycles", found.y.size),
    ]


def logged_estimate(log):
    """The signed estimate in uV that a run's post-processing log holds."""
    return logged(log, "estimate_uv")


def logged(log, name):
    """The one figure `name` that a run's log holds, in the unit it was printed in."""
    log = Path(log)
    if not log.is_file():
        raise PostError(f"{log} does not exist")
    found = re.findall(rf"^{name} = (.*)$", log.read_text(), re.MULTILINE)
    if not found:
        raise PostError(f"{log} holds no {name}, so its run did not finish")
    if len(found) > 1:
        raise PostError(f"{log} holds {len(found)} lines of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise PostError(f"{log}: {name} {found[0].strip()!r} is no number") from None
    if not np.isfinite(value):
        raise PostError(f"{log}: {name} is {value}")
    return value


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise PostError(f"{name} is not set")
    return value


def read(path):
    if not path.is_file():
        raise PostError(f"{path} does not exist")
    columns = rawfile.read(path)

    vectors = {}
    for name in VECTORS:
        if name not in columns:
            raise PostError(f"{path} has no vector {name} (it has {', '.join(columns)})")
        vectors[name] = columns[name]
        if not np.isfinite(vectors[name]).all():
            raise PostError(f"{path}: vector {name} is not finite")

    if np.any(np.diff(vectors["time"]) < 0):
        raise PostError(f"{path}: time runs backwards")
    return vectors


if __name__ == "__main__":
    sys.exit(main())
