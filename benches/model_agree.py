import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thessa import balance, blocks, model, post, rawfile  # noqa: E402

LEVEL = 0.1
CYCLES = 208
FULL_SCALE = 0.4


def model_estimate(parameters):
    """The model over the clock cycles of the transistor run, with the same window at its end."""
    record = model.Modulator(parameters).run(model.level(LEVEL), CYCLES)
    y = record.y[-balance.CYCLES:]
    w1 = record.w1[-balance.CYCLES - 1:]
    balance.check_direction(y, w1)
    return balance.estimate(y, w1)


def transistor_estimate(corner):
    folder = blocks.simulate(corner, "model_agree.sp", "modulator", limit=3300)

    vectors = post.read(folder / "tran.raw")
    found = balance.window(
        vectors["time"], vectors["phi1"], vectors["phi2"], vectors["chop"], vectors["d"],
        vectors["dout"], vectors["w1"], corner.dvdd / 2,
    )
    balance.check_direction(found.y, found.w1)
    return balance.estimate(found.y, found.w1)


def main():
    try:
        corner = blocks.Corner()
        parameters, figures = blocks.parameters(corner)
        from_model = model_estimate(parameters)
        print(f"model_estimate_uv = {from_model * 1e6:.3f}")
        from_transistors = transistor_estimate(corner)
    except (blocks.BlockError, model.ModelError, balance.CycleError, post.PostError,
            rawfile.RawFileError, OSError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1

    print(f"transistor_estimate_uv = {from_transistors * 1e6:.3f}")
    print(f"error_pct_fs = {abs(from_transistors - from_model) / FULL_SCALE * 100:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
