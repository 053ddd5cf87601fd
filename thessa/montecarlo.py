import argparse
import re
import statistics
import sys
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from thessa import post

CORNERS = ("tt", "slow", "fast")
FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
SEED = re.compile(r"^\.option seed=(\d+)\b", re.MULTILINE)
CONDITION = re.compile(r"^\.(lib|temp|param|option seed)\b")
SUBCIRCUIT = re.compile(r"^\.subckt (\S+).*?^\.ends\b", re.MULTILINE | re.DOTALL | re.IGNORECASE)
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.MULTILINE)
PLOT_BYTES = 100_000

Draw = namedtuple("Draw", "corner seed value folder conditions")


class MonteCarloError(Exception):
    pass


def seeds(seed, samples):
    """The ngspice seeds of signoff's samples 1 to N under `--seed seed`."""
    return [abs(seed) % 100_000 * 10_000 + sample + 1 for sample in range(samples)]


def bench_folder(run, bench):
    """The folder of a bench's runs, given either the --out folder or its spec folder."""
    run = Path(run)
    base = run / "spec" if (run / "spec").is_dir() else run
    folder = base / bench
    if not folder.is_dir():
        raise MonteCarloError(f"{folder} does not exist")
    return folder


def conditions(deck):
    """Corner name from the title, and the models, seed, temperature and parameters ahead of the cells."""
    if not deck.is_file():
        raise MonteCarloError(f"{deck} does not exist")
    lines = deck.read_text().splitlines()
    kept = []
    for line in lines[1:]:
        if line.startswith(".include") and line.endswith("cells.spice"):
            break
        if CONDITION.match(line):
            kept.append(line.strip())
    return lines[0] if lines else "", tuple(kept)


def residual(log):
    return logged(log, "residual_uv")


def estimate(log):
    return logged(log, "estimate_uv")


def logged(log, name):
    try:
        return post.logged(log, name)
    except post.PostError as error:
        raise MonteCarloError(str(error)) from None


# each bench's deck (title and header) and the log of its signed figure, in uV
BENCHES = {
    "transfer": ("header.spice", "command.log", residual),
    "offset": ("run.sp", "post.log", estimate),
}


def read_draw(folder, bench):
    """One run folder as a draw, with its corner and seed checked against the deck signoff wrote."""
    deck, log, figure = BENCHES[bench]
    match = FOLDER.match(folder.name)
    if not match:
        raise MonteCarloError(f"{folder} is named as no mismatch sample")
    corner, seed = match.group(1), int(match.group(2))
    title, setting = conditions(folder / deck)
    given = [int(value) for value in SEED.findall("\n".join(setting))]
    if given != [seed]:
        raise MonteCarloError(f"{folder / deck} sets seed {given}, not the folder's {seed}")
    # signoff run titles a deck by its process (ff), signoff sim by its corner
    # (fast), so only the latter is checked; pairs compare models and conditions
    words = title.lstrip("* ").replace(",", " ").split()
    if bench == "transfer" and corner not in words:
        raise MonteCarloError(f"{folder / deck} is titled {title!r}, not corner {corner}")
    return Draw(corner, seed, figure(folder / log), folder, setting)


def read_run(run, bench):
    """Every draw of one bench in a run, and what is wrong with the others."""
    draws, problems = [], []
    folders = sorted(path for path in bench_folder(run, bench).iterdir() if path.is_dir())
    if not folders:
        raise MonteCarloError(f"{bench_folder(run, bench)} holds no run folder")
    for folder in folders:
        try:
            draws.append(read_draw(folder, bench))
        except MonteCarloError as error:
            problems.append(str(error))
    return draws, problems


def by_corner(run, samples, seed=0, corners=CORNERS):
    """The residuals of each corner in seed order, which must be exactly signoff's samples 1 to N."""
    draws, problems = read_run(run, "transfer")
    wanted = seeds(seed, samples)
    values = {}
    for corner in sorted({draw.corner for draw in draws} - set(corners)):
        problems.append(f"the run holds draws at {corner}, which was not asked for")
    for corner in corners:
        found = {draw.seed: draw.value for draw in draws if draw.corner == corner}
        missing = [number for number in wanted if number not in found]
        other = sorted(set(found) - set(wanted))
        if missing:
            problems.append(f"{corner} has {len(wanted) - len(missing)} of {samples} draws (seeds {shown(missing)} lacking)")
        if other:
            problems.append(f"{corner} holds seeds {shown(other)}, which are not samples 1 to {samples} of --seed {seed}")
        values[corner] = [found[number] for number in wanted if number in found]
    if problems:
        raise MonteCarloError("\n".join(problems))
    return values


def shown(numbers):
    listed = ", ".join(str(number) for number in numbers[:8])
    return listed + (f" and {len(numbers) - 8} more" if len(numbers) > 8 else "")


Summary = namedtuple("Summary", "draws mean sigma bound")


def summary(values):
    """Mean, sample standard deviation (n - 1) and |mean| + 3 sigma."""
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} draws give no standard deviation")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return Summary(len(values), mean, sigma, abs(mean) + 3 * sigma)


def worst(summaries):
    return max(summaries, key=lambda corner: summaries[corner].bound)


def table(summaries):
    lines = ["| Corner | Draws | Mean (uV) | Sigma (uV) | \\|Mean\\| + 3 sigma (uV) |", "|---|---|---|---|---|"]
    for corner, found in summaries.items():
        lines.append(f"| {corner} | {found.draws} | {found.mean:.2f} | {found.sigma:.2f} | {found.bound:.2f} |")
    return "\n".join(lines)


def netlists(run):
    """The cells that the run simulated as extracted from the layout, from the first run's netlist."""
    for folder in sorted(bench_folder(run, "transfer").iterdir()):
        path = folder / "cells.spice"
        if path.is_file():
            return EXTRACTED.findall(path.read_text())
    raise MonteCarloError(f"{bench_folder(run, 'transfer')} holds no cells.spice")


def histogram(values, path):
    """One panel a corner on a shared axis of residuals."""
    figure, axes = plt.subplots(len(values), 1, sharex=True, figsize=(5.0, 1.4 + 1.1 * len(values)), squeeze=False)
    edges = np.histogram_bin_edges([value for corner in values for value in values[corner]], bins=20)
    for axis, (corner, figures) in zip(axes[:, 0], values.items()):
        axis.hist(figures, bins=edges, color="tab:blue")
        axis.set_ylabel(f"{corner}\ndraws")
        axis.grid(True, linewidth=0.3)
    axes[-1, 0].set_xlabel("residual at 0 V (uV)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise MonteCarloError(f"{path} is {size} bytes, over {PLOT_BYTES}")


def pairs(offset_run, transfer_run):
    """Each offset run beside the transfer run of the same corner, seed and model setting."""
    offsets, problems = read_run(offset_run, "offset")
    transfers, refused = read_run(transfer_run, "transfer")
    problems += refused
    found = {(draw.corner, draw.seed): draw for draw in transfers}
    matched = []
    for draw in offsets:
        other = found.get((draw.corner, draw.seed))
        if other is None:
            problems.append(f"{draw.folder} has no transfer run of corner {draw.corner} and seed {draw.seed}")
        elif other.conditions != draw.conditions:
            problems.append(f"{draw.folder} and {other.folder} differ in models, temperature or parameters")
        elif cells(draw.folder) != cells(other.folder):
            problems.append(f"{draw.folder} and {other.folder} simulated different cells")
        else:
            matched.append((draw, other))
    if problems:
        raise MonteCarloError("\n".join(problems))
    return matched


def cells(folder):
    """The subcircuits of a run's netlist by name, in whatever order signoff wrote them."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MonteCarloError(f"{path} does not exist")
    return {match.group(1).lower(): match.group(0) for match in SUBCIRCUIT.finditer(path.read_text())}


def compare(offset_run, transfer_run):
    matched = pairs(offset_run, transfer_run)
    lines = ["| Corner | Seed | Whole modulator (uV) | Transfer residual (uV) | Difference (uV) |", "|---|---|---|---|---|"]
    order = {corner: index for index, corner in enumerate(CORNERS)}
    matched.sort(key=lambda pair: (order.get(pair[0].corner, len(order)), pair[0].corner, pair[0].seed))
    for offset, transfer in matched:
        lines.append(f"| {offset.corner} | {offset.seed} | {offset.value:.2f} | {transfer.value:.2f} | {transfer.value - offset.value:.2f} |")
    largest = max(matched, key=lambda pair: abs(pair[1].value - pair[0].value))
    difference = largest[1].value - largest[0].value
    lines.append("")
    lines.append(f"Largest difference: {difference:.2f} uV at {largest[0].corner}, seed {largest[0].seed}, over {len(matched)} pairs.")
    return "\n".join(lines)


def report(run, samples, seed, corners, plot=None):
    values = by_corner(run, samples, seed, corners)
    summaries = {corner: summary(values[corner]) for corner in corners}
    drawn = netlists(run)
    first, last = seeds(seed, samples)[0], seeds(seed, samples)[-1]
    lines = [
        f"Offset by mismatch from the transfer run's residual at 0 V, {run}, seeds {first} to {last}.",
        f"Extracted layout: {', '.join(drawn) or 'none'}; the other cells are schematics.",
        "",
        table(summaries),
        "",
        "Sigma is the sample standard deviation (divisor n - 1).",
    ]
    name = worst(summaries)
    lines.append(f"Worst corner: {name}, |mean| + 3 sigma = {summaries[name].bound:.2f} uV.")
    if plot:
        histogram(values, plot)
        lines.append(f"Histogram: {plot}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thessa.montecarlo")
    parser.add_argument("run", nargs="?", type=Path, help="--out folder of `signoff sim ... transfer`")
    parser.add_argument("--samples", type=int, default=30, help="draws asked for at every corner")
    parser.add_argument("--seed", type=int, default=0, help="the --seed that signoff ran with")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--status", type=int, default=0, help="signoff's exit status for the run")
    parser.add_argument("--plot", type=Path, help="histogram PNG to write")
    parser.add_argument("--compare", nargs=2, type=Path, metavar=("OFFSET_RUN", "TRANSFER_RUN"))
    arguments = parser.parse_args(argv)
    if (arguments.run is None) == (arguments.compare is None):
        parser.error("give either a transfer run or --compare OFFSET_RUN TRANSFER_RUN")

    corners = arguments.corners.split(",")
    failed = False
    try:
        if arguments.compare:
            print(compare(*arguments.compare))
        elif arguments.status:
            # the folders are still read, to name the runs that failed
            by_corner(arguments.run, arguments.samples, arguments.seed, corners)
        else:
            print(report(arguments.run, arguments.samples, arguments.seed, corners, arguments.plot))
    except (MonteCarloError, OSError) as error:
        print(f"thessa.montecarlo: {error}", file=sys.stderr)
        failed = True
    if arguments.status and not arguments.compare:
        print(f"thessa.montecarlo: signoff sim exited {arguments.status}, so at least one run failed", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
