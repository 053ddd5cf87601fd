import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from thessa import post

CORNERS = ("tt", "slow", "fast")
SIZE = (6.0, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def load(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2 or not np.isfinite(data).all():
        raise PlotError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data


def ota_bode(runs, output):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.8))
    for corner in CORNERS:
        data = load(runs / "ota_ac" / corner / "ota_ac.txt", 4)
        gain_axis.semilogx(data[:, 0], data[:, 1], label=corner)
        phase_axis.semilogx(data[:, 0], data[:, 3], label=corner)
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.legend()
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def model_record(runs, corner):
    path = runs / "model_sndr" / corner / "model_sndr.npz"
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    with np.load(path) as data:
        record = {name: data[name] for name in ("y", "levels_dbfs", "sndr_db")}
    for name, values in record.items():
        if values.size == 0 or not np.isfinite(values).all():
            raise PlotError(f"{path}: {name} is empty or not finite")
    return record


def output_spectrum(runs, corner, output):
    """Hann-windowed spectrum of the bitstream at -6 dBFS, in dB against a full-scale sine."""
    y = model_record(runs, corner)["y"]
    window = np.hanning(y.size + 1)[:y.size]
    spectrum = np.abs(np.fft.rfft(y * window)) / (window.sum() / 2)
    frequency = np.fft.rfftfreq(y.size, 1 / 256e3)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[1:], 20 * np.log10(spectrum[1:] + 1e-12), linewidth=0.4)
    axis.axvline(1e3, color="grey", linewidth=0.5)
    axis.set_xlim(1, 128e3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"model at {corner}, -6 dBFS at 189 Hz, 256 000 samples, Hann window", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def sndr_by_level(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        record = model_record(runs, corner)
        axis.plot(record["levels_dbfs"], record["sndr_db"], marker="o", label=corner)
    axis.axhline(72, color="grey", linewidth=0.5)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 1 kHz (dB)")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def offsets(runs):
    """Signed offset of each mismatch sample by corner, from each offset run's post-processing log."""
    found = {}
    for folder in sorted((runs / "offset").glob("*_sample_*")):
        corner, _, sample = folder.name.partition("_sample_")
        try:
            value = post.logged_estimate(folder / "post.log")
        except post.PostError as error:
            raise PlotError(str(error)) from None
        found.setdefault(corner, []).append((int(sample), value))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"no offset runs at {', '.join(missing)} in {runs / 'offset'}")
    return {corner: [value for _, value in sorted(found[corner])] for corner in CORNERS}


def offset_by_sample(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for shift, (corner, values) in zip((-0.1, 0.0, 0.1), offsets(runs).items()):
        axis.plot(np.arange(1, len(values) + 1) + shift, values, marker="o", linestyle="none", label=corner)
    for bound, style in ((500, "-"), (150, ":")):
        for sign in (1, -1):
            axis.axhline(sign * bound, color="grey", linewidth=0.5, linestyle=style)
    axis.axhline(0, color="black", linewidth=0.3)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset (uV)")
    axis.set_xticks([1, 2, 3])
    axis.set_title("whole modulator, extracted core, 192 cycles at 0 V (limit 500 uV, stretch 150 uV)", fontsize=9)
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thessa.plots")
    parser.add_argument("runs", type=Path, help="spec folder of a sign-off run with ota_ac, model_sndr and offset")
    parser.add_argument("out", type=Path)
    parser.add_argument("--spectrum-corner", default="fast", choices=CORNERS)
    arguments = parser.parse_args(argv)
    try:
        ota_bode(arguments.runs, arguments.out / "ota_ac.png")
        output_spectrum(arguments.runs, arguments.spectrum_corner, arguments.out / "spectrum.png")
        sndr_by_level(arguments.runs, arguments.out / "sndr_level.png")
        offset_by_sample(arguments.runs, arguments.out / "offset.png")
    except (PlotError, OSError, ValueError) as error:
        print(f"thessa.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
