import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thessa import blocks, decimation, model, spectrum  # noqa: E402

TONE = 189.0
RECORD = 256000
LEAD = 4096
AMPLITUDE = 0.2
LEVELS_DBFS = (-12.0, -9.0, -6.0, -4.0, -3.0, -2.0, -1.0)
DECIMATED = 2000

# The clock source's jitter is not simulated. This rms value is assumed for a
# clock buffer on chip; a sampled-data loop only sees it on the input sample.
JITTER = 100e-12


def record(parameters, amplitude):
    modulator = model.Modulator(parameters)
    return modulator.run(model.tone(amplitude, TONE), LEAD + RECORD)


def sndr(bits):
    return spectrum.sndr(bits[-RECORD:], model.RATE, TONE)


def decimated_sndr(bits):
    """SNDR after the decimation chain, over the chain's band only (0 to 500 Hz)."""
    samples = decimation.chain(((bits + 1) / 2).astype(int))
    if samples.size < DECIMATED:
        raise spectrum.SpectrumError(f"the chain gave {samples.size} samples, fewer than {DECIMATED}")
    if decimation.RATE != model.RATE:
        raise spectrum.SpectrumError(f"the chain expects {decimation.RATE:g} S/s, the model runs at {model.RATE:g}")
    return spectrum.sndr(samples[-DECIMATED:], decimation.OUTPUT_RATE, TONE, band=decimation.PASSBAND)


def main():
    try:
        corner = blocks.Corner()
        parameters, figures = blocks.parameters(corner)
        parameters = replace(parameters, jitter=JITTER)

        main_record = record(parameters, AMPLITUDE)
        figures["sndr_db"] = sndr(main_record.y)
        figures["sndr_jitter10_db"] = sndr(record(replace(parameters, jitter=10 * JITTER), AMPLITUDE).y)
        figures["decimated_sndr_db"] = decimated_sndr(main_record.y)
        figures["int1_peak_vref"] = float(np.abs(main_record.w1).max() / parameters.vref)
        figures["int2_peak_vref"] = float(np.abs(main_record.w2).max() / parameters.vref)

        by_level = []
        for level in LEVELS_DBFS:
            if level == -6.0:
                by_level.append(figures["sndr_db"])
                continue
            amplitude = model.VREF * 10 ** (level / 20)
            by_level.append(sndr(record(parameters, amplitude).y))
        figures["peak_sndr_db"] = max(by_level)

        # kept for the datasheet's plots
        np.savez(corner.folder / "model_sndr.npz", y=main_record.y[-RECORD:],
                 levels_dbfs=np.array(LEVELS_DBFS), sndr_db=np.array(by_level))
    except (blocks.BlockError, model.ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model_sndr: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
