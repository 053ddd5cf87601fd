import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from thessa import balance, model, rawfile

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TRAMP = 20e-6
EDGE = 2e-9
DECISION = 3e-9
C_START = -1.0
TRANSFER_INPUT = 0.0
TRANSFER_CYCLES = 32
FIT_CYCLES = 16
BENCH_LOAD = 2e-12
INCLUDE = re.compile(r"\s*\.include\s+\$?ROOT/(\S+)\s*$", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


class Corner:
    """The signoff corner of a command bench: its folder, header, netlist and conditions."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
            self.dvdd = float(environment.get("SIGNOFF_DVDD") or environment["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BlockError(f"{missing} is not set; run this under signoff") from None
        except ValueError as error:
            raise BlockError(f"corner setting: {error}") from None
        self.kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path} does not exist")

    def capacitors(self):
        caps = model.read_capacitors(self.netlist, self.header, self.temperature)
        return caps._replace(summing=summing_wiring(self.netlist))


def summing_wiring(netlist):
    """The wiring estimate on the ota input (xw1 of the sampler), in farads."""
    for line in model.subcircuits(netlist).get("sampler", []):
        fields = line.split()
        if fields and fields[0].lower() == "xw1" and fields[3].lower() == "cparasitic":
            for field in fields[4:]:
                key, _, value = field.partition("=")
                if key.lower() == "c":
                    return model.spice_number(value)
    raise model.ModelError(f"{netlist}: the sampler has no cparasitic xw1 on vip")


# running ngspice

def spiceinit(folder, kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = kit / name
        if not path.is_file():
            raise BlockError(f"{path} does not exist")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def expand(path):
    """The deck's lines with the project's own includes read in, as signoff reads a deck."""
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        lines += expand(ROOT / found.group(1)) if found else [line]
    return lines


class Started(NamedTuple):
    """An ngspice run of start(): its name, its folder and its process."""

    name: str
    folder: Path
    process: subprocess.Popen


def start(corner, deck, name):
    """Start one bench deck of benches/ in its own folder below the corner's, with the corner's header and netlist.

    ngspice runs in the background on one thread; finish() waits for it and reads its log.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, corner.kit)
    source = expand(ROOT / "benches" / deck)
    text = [source[0], f".include {corner.header}", f".include {corner.netlist}"] + source[1:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    try:
        process = subprocess.Popen(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
    except FileNotFoundError:
        raise BlockError("ngspice is not installed") from None
    return Started(name, folder, process)


def finish(started):
    """Wait for a run of start() and return its folder; a failed or stopped run raises BlockError."""
    name, folder, process = started
    log, _ = process.communicate()
    (folder / "run.log").write_text(log)
    lines = [line.strip() for line in log.splitlines()]
    problems = [line for line in lines if "timestep too small" in line.lower()]
    problems += [line for line in lines if line.lower().startswith("error")]
    if process.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or f"exit status {process.returncode}"
        raise BlockError(f"{name}: ngspice failed ({shown}), see {folder / 'run.log'}")
    return folder


def simulate(corner, deck, name):
    """Run one bench deck of benches/ to its end (start, then finish)."""
    return finish(start(corner, deck, name))


def table(path, columns):
    if not path.is_file():
        raise BlockError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < columns or not np.isfinite(data).all():
        raise BlockError(f"{path} holds {data.shape} values, some not finite")
    return data


# ota open loop

def ota(corner):
    """Static transfer, unity-gain frequency, white input noise and slew of the ota with 2 pF a side."""
    folder = simulate(corner, "model_ota.sp", "ota")

    static = table(folder / "static.txt", 4)
    vid, vod = monotonic(static[:, 1], static[:, 3])
    centre = float(np.interp(0.0, vod, vid))
    slope = np.gradient(vod, vid)
    gain_db = 20 * math.log10(float(np.interp(0.0, vod, slope)))

    response = table(folder / "ac.txt", 3)
    frequency = response[:, 0]
    magnitude = np.abs(response[:, 1] + 1j * response[:, 2])
    below = np.flatnonzero(magnitude < 1.0)
    if below.size == 0 or below[0] == 0:
        raise BlockError("the ota's gain does not cross unity in the ac sweep")
    index = below[0]
    low, high = magnitude[index], magnitude[index - 1]
    share = math.log(high) / (math.log(high) - math.log(low))
    unity = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))

    noise = table(folder / "noise.txt", 2)
    floor = (noise[:, 0] >= 1e5) & (noise[:, 0] <= unity)
    if not floor.any():
        raise BlockError("no noise points between 100 kHz and the unity-gain frequency")
    density = float(noise[floor, 1].min())

    slew = table(folder / "slew.txt", 2)
    time, vot = slew[:, 0], slew[:, 1]
    after = time > 2e-6
    start = crossing(time[after], vot[after], -0.2)
    end = crossing(time[after], vot[after], 0.2)
    rate = 0.4 / (end - start)

    return {
        "gain_db": gain_db,
        "balance_uv": centre * 1e6,
        "unity_mhz": unity / 1e6,
        "noise_nv": density * 1e9,
        "slew_v_us": rate / 1e6,
        "parameters": model.Ota(
            output=tuple(vod), input=tuple(vid - centre), unity_hz=unity, bench_load=BENCH_LOAD,
            slew=rate, noise_density=density, offset=centre,
        ),
    }


def monotonic(vid, vod, reach=0.3):
    """The rising stretch of the static transfer around its zero crossing.

    The open-loop sweep loses its operating point at a few points deep in
    saturation at the cold corner, where the output jumps, so the table is cut
    at the first point that does not rise.
    """
    rising = np.diff(vod) > 0
    center = int(np.searchsorted(vod, 0.0)) if rising.all() else int(np.argmin(np.abs(vod)))
    low = center
    while low > 0 and rising[low - 1]:
        low -= 1
    high = center
    while high < rising.size and rising[high]:
        high += 1
    vid, vod = vid[low:high + 1], vod[low:high + 1]
    if vod.size < 8 or not vod[0] < -reach < reach < vod[-1]:
        raise BlockError(f"the ota's static transfer rises only from {vod[0]:.3f} to {vod[-1]:.3f} V")
    return vid, vod


def crossing(time, signal, level):
    """First rise through level, interpolated."""
    instants, rising = balance.crossings(time, signal, level)
    if not rising.any():
        raise BlockError(f"the slew run never rises through {level} V")
    return instants[rising][0]


# one phi1 transfer of int2, in a run of the analog path and clock generator

def bits(cycles, level, c_start=1.0):
    record = model.Modulator(model.Parameters.ideal(), c_start=c_start).run(model.level(level), cycles)
    return record.c, record.d


def decisions(d, dvdd, first, delay=DECISION):
    """The comparator's bits as sources through 50 ohm, each set delay after the master edge that raises latch."""
    sources = []
    for name, high in (("d", d > 0), ("db", d < 0)):
        points = [(0.0, 0.0), (TRAMP, dvdd if high[0] else 0.0)]
        for n in range(1, len(d)):
            if high[n] != high[n - 1]:
                edge = first + n * model.PERIOD + model.SAMPLE + delay
                points += [(edge, points[-1][1]), (edge + EDGE, dvdd if high[n] else 0.0)]
        text = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
        sources.append(f"v{name} {name}s 0 pwl({text})\nr{name} {name}s {name} 50\n")
    return "".join(sources)


def transfer(corner, caps, level=TRANSFER_INPUT, cycles=TRANSFER_CYCLES):
    """int1 and int2 on transistors through a fixed bit sequence, and int2's fitted gain, leak and injection."""
    # the clock generator leaves reset with c low
    c, d = bits(cycles, level, C_START)
    first = TRAMP + 9 * model.MASTER
    folder = corner.folder / "transfer"
    folder.mkdir(parents=True, exist_ok=True)
    stop = first + (cycles + 0.05) * model.PERIOD
    header = f".param vdiff={level} tramp={TRAMP:.12g} tfirst={first:.12g} tstop={stop:.12g}\n"
    (folder / "decisions.inc").write_text(header + decisions(d, corner.dvdd, first))
    simulate(corner, "model_transfer.sp", "transfer")

    vectors = rawfile.read(folder / "transfer.raw")
    for name in ("time", "w1", "w2", "s2", "s3", "vref", "chop", "p1", "p2"):
        if name not in vectors or not np.isfinite(vectors[name]).all():
            raise BlockError(f"transfer.raw has no finite vector {name}")
    time = vectors["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise BlockError(f"the transfer run stopped at {time[-1] * 1e6:.2f} us of {stop * 1e6:.2f} us")

    # the clock generator's own phases, one pulse of each a cycle after reset
    threshold = corner.dvdd / 2
    rises2, falls2 = balance.pulses(time, vectors["p2"], threshold)
    after = rises2 > first
    rises2, falls2 = rises2[after], falls2[after]
    falls1 = balance.pulses(time, vectors["p1"], threshold)[1]
    falls1 = falls1[falls1 > first]
    if rises2.size != cycles or falls1.size < cycles:
        raise BlockError(f"the clock generator gave {rises2.size} phi2 and {falls1.size} phi1 pulses in {cycles} cycles")
    try:
        chopped = balance.level(time, vectors["chop"], (rises2 + falls2) / 2, threshold, "c")
    except balance.CycleError as error:
        raise BlockError(f"transfer run: {error}") from None
    if not np.array_equal(chopped, c):
        raise BlockError("the clock generator's chopper states differ from those that the bits were made for")

    # states after each phase, taken once its switches are open
    at = lambda name, instants: np.interp(instants, time, vectors[name])
    ends2 = falls2 + 0.25 * model.MASTER
    ends1 = falls1[:cycles] + 0.25 * model.MASTER
    w1 = at("w1", ends2)
    w2 = at("w2", ends1)
    s2 = at("s2", ends2)
    s3 = at("s3", ends2)
    return fit(caps, c, d, w1, w2, s2, s3, at("vref", ends2), level)


def fit(caps, c, d, w1, w2, s2, s3, vref, level=TRANSFER_INPUT, count=FIT_CYCLES):
    """Least squares of w2[n] = leak w2[n-1] + gain ideal[n] + injection by the sign of c[n].

    The ideal step is what C2 and C3 would put on Ch2 from their measured
    samples of cycle n - 1, brought to baseband by c[n]. The samples are
    plate differences on the transistors, where the ota output reads
    vop - von = -c w1, the opposite sign of the model's own frame.
    """
    cycles = len(c)
    if cycles < count + 1:
        raise BlockError(f"{cycles} cycles leave no {count} transfers to fit")
    rows = range(cycles - count, cycles)
    ideal = np.array([c[n] * (caps.c2 * s2[n - 1] + caps.c3 * s3[n - 1]) / caps.ch2 for n in rows])
    before = np.array([w2[n - 1] for n in rows])
    rise = np.array([1.0 if c[n] > 0 else 0.0 for n in rows])
    matrix = np.column_stack([before, ideal, rise, 1.0 - rise])
    after = np.array([w2[n] for n in rows])
    solution, _, rank, _ = np.linalg.lstsq(matrix, after, rcond=None)
    if rank < 4:
        raise BlockError("the transfer run does not determine gain, leak and both injections")
    misfit = after - matrix @ solution
    leak, gain, injection_rise, injection_fall = (float(value) for value in solution)
    if not (0.5 < gain < 1.5 and 0.5 < leak < 1.5):
        raise BlockError(f"int2's fitted gain {gain:.4f} and leak {leak:.4f} are not those of an integrator")

    # int1 over the same cycles: its step against the ideal one, and what the
    # charge-balance estimate reads beyond the input, which the model takes as
    # the residual of the switch injection at this level
    step1 = np.diff(w1[cycles - count - 1:])
    ideal1 = np.array([caps.cs1 / caps.ch1 * (level - c[n] * vref[n] * d[n]) for n in rows])
    gain1 = float(np.dot(step1, ideal1) / np.dot(ideal1, ideal1))
    # the estimate with the netlist's Cs1 and Ch1 and the reference as sampled
    y = np.array([c[n] * d[n] for n in rows])
    sampled = float(np.mean(vref[cycles - count:]))
    residual = balance.estimate(y, w1[cycles - count - 1:], vref=sampled, ratio=caps.ch1 / caps.cs1) - level
    return {
        "int2_gain": gain,
        "int2_leak": leak,
        "int2_injection_rise_uv": injection_rise * 1e6,
        "int2_injection_fall_uv": injection_fall * 1e6,
        "int2_fit_rms_uv": float(np.sqrt(np.mean(misfit ** 2))) * 1e6,
        "int1_gain": gain1,
        "residual_uv": residual * 1e6,
        "c3_sample_v": float(np.mean(np.abs(s3[cycles - count - 1:]))),
        "vref_v": sampled,
        "parameters": model.Transfer(gain, leak, injection_rise, injection_fall),
        "residual": residual,
    }


def parameters(corner):
    """Every block run of the corner and the model parameters that they give, with the figures to print."""
    caps = corner.capacitors()
    found = ota(corner)
    moved = transfer(corner, caps)
    figures = {
        "cs1_pf": caps.cs1 * 1e12, "c2_pf": caps.c2 * 1e12, "c3_pf": caps.c3 * 1e12,
        "ch1_pf": caps.ch1 * 1e12, "ch2_pf": caps.ch2 * 1e12,
    }
    figures.update((key, value) for key, value in found.items() if key != "parameters")
    figures.update((key, value) for key, value in moved.items() if key not in ("parameters", "residual"))
    result = model.Parameters(
        capacitors=caps, ota=found["parameters"], int2=moved["parameters"], temperature=corner.temperature,
        residual_offset=moved["residual"], noise=True, vref=moved["vref_v"],
    )
    return result, figures
