import argparse
import os
import sys
from pathlib import Path

import numpy as np

from thessa import balance, rawfile

VECTORS = ("time", "phi1", "phi2", "c", "d", "dout", "w1")


class PostError(Exception):
    pass


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thessa.post")
    parser.add_argument("--figure", choices=("error", "offset"), required=True)
    parser.add_argument("--input", type=float, help="differential DC input in V, for --figure error")
    parser.add_argument("--cycles", type=int, default=192)
    parser.add_argument("--vref", type=float, default=0.4)
    parser.add_argument("--ratio", type=float, default=8.0)
    arguments = parser.parse_args(argv)

    try:
        figures = evaluate(arguments)
    except (PostError, rawfile.RawFileError, balance.CycleError, OSError) as error:
        print(f"thessa.post: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


def evaluate(arguments):
    if arguments.figure == "error" and arguments.input is None:
        raise PostError("--figure error needs --input")
    if arguments.cycles < 1:
        raise PostError(f"--cycles is {arguments.cycles}")

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    path = Path(folder) / "tran.raw"
    if not path.is_file():
        raise PostError(f"{path} does not exist")

    supply = os.environ.get("SIGNOFF_DVDD") or os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise PostError("neither SIGNOFF_DVDD nor SIGNOFF_VDD is set")
    try:
        threshold = float(supply) / 2
    except ValueError:
        raise PostError(f"bad supply value {supply!r}") from None

    names, columns = rawfile.read(path)
    vectors = {name: vector(names, columns, name) for name in VECTORS}

    found = balance.cycles(
        vectors["time"], vectors["phi2"], vectors["c"], vectors["d"], vectors["dout"], vectors["w1"],
        threshold, arguments.cycles,
    )
    estimate = balance.estimate(found.y, found.w1, arguments.vref, arguments.ratio)
    after_phi2, before_phi1 = balance.chopper_margins(
        vectors["time"], vectors["phi1"], vectors["phi2"], vectors["c"], threshold,
    )
    if not np.isfinite([estimate, after_phi2, before_phi1]).all():
        raise PostError("a figure is not finite")

    figures = [
        ("estimate_uv", f"{estimate * 1e6:.3f}"),
        ("dout_errors", str(found.dout_errors)),
        ("chop_after_phi2_ns", f"{after_phi2:.3f}"),
        ("chop_before_phi1_ns", f"{before_phi1:.3f}"),
        ("cycles", str(arguments.cycles)),
    ]
    if arguments.figure == "error":
        figures.append(("error_uv", f"{abs(estimate - arguments.input) * 1e6:.3f}"))
    else:
        figures.append(("offset_uv", f"{abs(estimate) * 1e6:.3f}"))
    return figures


def vector(names, columns, name):
    # ngspice writes a let vector of voltage type as v(name)
    for written in (name, f"v({name})"):
        if written in columns:
            data = columns[written]
            if np.iscomplexobj(data):
                raise PostError(f"vector {written} is complex")
            return data
    raise PostError(f"vector {name} is missing from the raw file (has {', '.join(names)})")


if __name__ == "__main__":
    sys.exit(main())
