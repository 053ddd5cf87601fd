import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thessa import balance, blocks, model, post, rawfile  # noqa: E402

LEVEL = 0.1
CYCLES = 208
SETTLING = 16
FULL_SCALE = 0.4


def model_estimate(record, first, count):
    """The estimate over count cycles of a model record whose window starts at the state first."""
    y = record.y[first + 1:first + 1 + count]
    w1 = record.w1[first:first + count + 1]
    balance.check_direction(y, w1)
    return balance.estimate(y, w1)


def transistor_window(folder, threshold, count=balance.CYCLES):
    vectors = post.read(folder / "tran.raw")
    found = balance.window(
        vectors["time"], vectors["phi1"], vectors["phi2"], vectors["chop"], vectors["d"],
        vectors["dout"], vectors["w1"], threshold, count,
    )
    balance.check_direction(found.y, found.w1)
    return balance.estimate(found.y, found.w1)


def partial(corner, record):
    """Where the transistor run stopped early: both estimates over the cycles that it finished.

    These figures are printed for diagnosis only. They cover fewer cycles than
    the row's 192, so no error_pct_fs is printed from them.
    """
    folder = corner.folder / "modulator"
    vectors = post.read(folder / "tran.raw")
    pulses = balance.pulses(vectors["time"], vectors["phi2"], corner.dvdd / 2)[0].size
    count = pulses - 1 - SETTLING
    if count < 8:
        return
    from_transistors = transistor_window(folder, corner.dvdd / 2, count)
    from_model = model_estimate(record, pulses - count - 1, count)
    print(f"partial_cycles = {count}")
    print(f"partial_transistor_estimate_uv = {from_transistors * 1e6:.3f}")
    print(f"partial_model_estimate_uv = {from_model * 1e6:.3f}")


def main():
    try:
        corner = blocks.Corner()
        # The transistor run needs nothing from the block runs, so it starts
        # first and runs beside them on a core of its own.
        started = blocks.start(corner, "model_agree.sp", "modulator")
    except (blocks.BlockError, OSError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1
    try:
        parameters, figures = blocks.parameters(corner)
        record = model.Modulator(parameters, c_start=blocks.C_START).run(model.level(LEVEL), CYCLES)
        from_model = model_estimate(record, CYCLES - balance.CYCLES - 1, balance.CYCLES)
        print(f"model_estimate_uv = {from_model * 1e6:.3f}")
        print(f"residual_uv = {figures['residual_uv']:.3f}")

        try:
            folder = blocks.finish(started)
        except blocks.BlockError:
            try:
                partial(corner, record)
            except (balance.CycleError, post.PostError, rawfile.RawFileError):
                pass
            raise
        from_transistors = transistor_window(folder, corner.dvdd / 2)
    except (blocks.BlockError, model.ModelError, balance.CycleError, post.PostError,
            rawfile.RawFileError, OSError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1
    finally:
        if started.process.poll() is None:
            started.process.kill()
            started.process.wait()

    print(f"transistor_estimate_uv = {from_transistors * 1e6:.3f}")
    print(f"error_pct_fs = {abs(from_transistors - from_model) / FULL_SCALE * 100:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
