"""Offset budget: the offset bench, or the transfer run, at one corner with mismatch on one block at a time.

Each block's run simulates what CI simulates, the drawn core as extracted, but
from copies in which every kit device outside the block has mm_ok=0. The kit
draws a mismatch number only for a device with mm_ok=1, so the block's devices
take other draws than in the full run of the same seed: each share is a draw
of that block alone, not the full run's figure split up.
"""
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from thessa import post


# "none" keeps the mismatch of no device: the systematic offset, one run
BLOCKS = {
    "none": [],
    "input chopper": ["chopper_in"],
    "sampler": ["sampler"],
    "ota": ["ota", "cmfb", "bias"],
    "ota-side choppers": ["chopper_ota"],
    "feedback switches": ["feedback"],
    "comparator": ["comparator"],
    "clock generator": ["clockgen"],
}
# the drawn cells, which CI simulates as extracted from build/gds
CORE = ["ota", "cmfb", "chopper_ota", "chopper_in"]
DEVICE = re.compile(r"^([xX]\S+\s.*?\s(?:sg13_lv_nmos|sg13_lv_pmos|cap_cmim)\b[^$]*?)(\s*\$.*)?$")
LAYOUT = re.compile(r'^layout = "build/gds/(\w+)\.gds"$', re.MULTILINE)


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
    """A copy of the netlists in which only those of one block keep their mismatch."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted(source.glob("*.spice")):
        text = path.read_text()
        (folder / path.name).write_text(text if path.stem in kept else quiet(text))


def budget_config(text, extracted):
    """The sign-off configuration with each drawn cell read from its copy of the extraction."""
    found = LAYOUT.findall(text)
    if sorted(found) != sorted(CORE):
        raise BudgetError(f"the configuration draws {sorted(found)}, not the core {sorted(CORE)}")
    return LAYOUT.sub(lambda match: f'{match.group(0)}\nextracted = "{extracted}/{match.group(1)}.spice"', text)


def shares(run, count, bench="offset"):
    """Signed offset of each sample of one block's run, from the log of each."""
    folders = sorted((run / "spec" / bench).glob("*"))
    if len(folders) != count:
        raise BudgetError(f"the run holds {len(folders)} {bench} runs, not {count}")
    name = "residual_uv" if bench == "transfer" else "estimate_uv"
    log = "command.log" if bench == "transfer" else "post.log"
    try:
        return [post.logged(folder / log, name) for folder in folders]
    except post.PostError as error:
        raise BudgetError(str(error)) from None


def simulated_core(run):
    """Raises unless the run simulated each drawn cell from the budget's extracted copy."""
    for cell in CORE:
        path = run / "netlists" / f"{cell}.spice"
        if not path.is_file():
            raise BudgetError(f"the run holds no netlist of {cell}")
        if "extracted by the project" not in path.read_text().splitlines()[0]:
            raise BudgetError(f"the run simulated {cell} from another netlist than the budget's extraction")


def extract(config):
    """Magic's extraction of the drawn core, as `signoff extract` writes it."""
    status = subprocess.run(["signoff", "extract", config, *CORE]).returncode
    if status:
        raise BudgetError(f"signoff extract exited {status}")
    missing = [cell for cell in CORE if not Path(f"build/extracted/{cell}.spice").is_file()]
    if missing:
        raise BudgetError(f"signoff extract wrote no netlist of {', '.join(missing)}")
    return Path("build/extracted")


def start(config, block, cells, arguments, extracted):
    """Writes one block's copies and configuration and starts its offset runs."""
    folder = arguments.out / block.replace(" ", "_")
    cell_set(Path("cells"), folder / "cells", cells)
    cell_set(extracted, folder / "extracted", cells)
    (folder / "thessa.toml").write_text(budget_config(Path(config).read_text(), folder / "extracted"))
    samples = arguments.samples if cells else 0
    command = [
        "signoff", "sim", str(folder / "thessa.toml"), arguments.bench, "--corner", arguments.corner,
        "--samples", str(samples), "-j", str(max(samples, 1)),
        "-D", f"cellset={folder / 'cells'}", "--out", str(folder / "run"),
    ]
    log = (folder / "sim.log").open("w")
    return folder, subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)


def table(outcome, samples, bench="offset"):
    """The table of shares, and whether every block's run gave its figures.

    signoff's exit status is not read: it also judges the offset row, and a
    share is a figure, not a verdict.
    """
    lines = ["| Block with mismatch | Offset by sample (uV) | RMS (uV) |", "|---|---|---|"]
    failed = False
    for block, cells in BLOCKS.items():
        folder = outcome[block]
        try:
            simulated_core(folder / "run")
            figures = shares(folder / "run", samples if cells else 1, bench)
        except (BudgetError, OSError) as error:
            lines.append(f"| {block} | failed: {error} | |")
            failed = True
            continue
        rms = math.sqrt(sum(value * value for value in figures) / len(figures))
        listed = ", ".join(f"{value:.1f}" for value in figures)
        lines.append(f"| {block} | {listed} | {rms:.1f} |")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thessa.budget")
    parser.add_argument("--config", default="signoff/thessa.toml")
    parser.add_argument("--samples", type=int, default=3)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", choices=("offset", "transfer"), default="offset",
                        help="the whole modulator, or the 32-cycle transfer run")
    parser.add_argument("--out", type=Path, default=Path("build/budget"))
    parser.add_argument("--parallel", type=int, default=2, help="blocks simulated at once")
    parser.add_argument("--table", action="store_true", help="tabulate the runs already in --out")
    arguments = parser.parse_args(argv)

    if arguments.table:
        outcome = {block: arguments.out / block.replace(" ", "_") for block in BLOCKS}
        lines, failed = table(outcome, arguments.samples, arguments.bench)
        print("\n".join(lines))
        return 1 if failed else 0

    if arguments.out.exists():
        shutil.rmtree(arguments.out)
    try:
        extracted = extract(arguments.config)
    except BudgetError as error:
        print(f"budget: {error}")
        return 1
    waiting = list(BLOCKS.items())
    running = []
    outcome = {}
    while waiting or running:
        while waiting and len(running) < arguments.parallel:
            block, cells = waiting.pop(0)
            running.append((block, *start(arguments.config, block, cells, arguments, extracted)))
        block, folder, process = running.pop(0)
        process.wait()
        outcome[block] = folder

    lines, failed = table(outcome, arguments.samples, arguments.bench)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
