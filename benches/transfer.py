import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thessa import blocks, model  # noqa: E402

# a level other than zero is for tracing only; the Monte Carlo runs at 0 V
LEVEL = float(sys.argv[1]) if len(sys.argv) > 1 else blocks.TRANSFER_INPUT


def main():
    try:
        corner = blocks.Corner()
        found = blocks.transfer(corner, corner.capacitors(), LEVEL)
    except (blocks.BlockError, model.ModelError, OSError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    for name in ("residual_uv", "int1_gain", "int2_gain", "int2_leak", "vref_v"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
