import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from thessa import results

BLOCKS = {
    "input chopper": ["chopper_in"],
    "sampler": ["sampler"],
    "ota": ["ota", "cmfb", "bias"],
    "ota-side choppers": ["chopper_ota"],
    "feedback switches": ["feedback"],
    "comparator": ["comparator"],
}
DEVICE = re.compile(r"^(x\S+\s.*?\s(?:sg13_lv_nmos|sg13_lv_pmos|cap_cmim)\b[^$]*?)(\s*\$.*)?$")


class BudgetError(Exception):
    pass


def quiet(text):
    """The netlist with mismatch switched off on every kit device."""
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and "mm_ok" not in line:
            line = f"{match.group(1)} mm_ok=0{match.group(2) or ''}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def cell_set(source, folder, kept):
    """A copy of the cells in which only the cells of one block keep their mismatch."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted(source.glob("*.spice")):
        text = path.read_text()
        (folder / path.name).write_text(text if path.stem in kept else quiet(text))


def shares(values):
    """Offset figures of one block's run, by sample."""
    found = [value for value, where, _ in values.get("offset", [])]
    if not found:
        raise BudgetError("the run has no offset figure")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thessa.budget")
    parser.add_argument("--config", default="signoff/thessa.toml")
    parser.add_argument("--samples", type=int, default=3)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("build/budget"))
    parser.add_argument("--parallel", type=int, default=2, help="blocks simulated at once")
    arguments = parser.parse_args(argv)

    if arguments.out.exists():
        shutil.rmtree(arguments.out)
    waiting = list(BLOCKS.items())
    running = []
    outcome = {}
    while waiting or running:
        while waiting and len(running) < arguments.parallel:
            block, cells = waiting.pop(0)
            folder = arguments.out / block.replace(" ", "_")
            cell_set(Path("cells"), folder / "cells", cells)
            command = [
                "signoff", "sim", arguments.config, "offset", "--corner", arguments.corner,
                "--samples", str(arguments.samples), "--schematic", "-j", str(arguments.samples),
                "-D", f"cellset={folder / 'cells'}", "--out", str(folder / "run"),
            ]
            log = (folder / "sim.log").open("w")
            running.append((block, folder, subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)))
        block, folder, process = running.pop(0)
        outcome[block] = (process.wait(), folder)

    failed = False
    print("| Block with mismatch | Offset by sample (uV) | RMS (uV) |")
    print("|---|---|---|")
    for block in BLOCKS:
        status, folder = outcome[block]
        try:
            if status:
                raise BudgetError(f"signoff sim exited {status}, see {folder / 'sim.log'}")
            figures = shares(results.read_values(folder / "run" / "spec" / "values.csv"))
        except (BudgetError, results.ResultsError) as error:
            print(f"| {block} | failed: {error} | |")
            failed = True
            continue
        rms = math.sqrt(sum(value * value for value in figures) / len(figures))
        listed = ", ".join(f"{value:.1f}" for value in figures)
        print(f"| {block} | {listed} | {rms:.1f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
