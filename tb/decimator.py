import json
import os
import sys
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent

# the product's ratio, and one that is no power of two, so that a phase
# counter that wraps at 2 ** n instead of RATIO is seen
PRODUCT_RATIO = 32
OTHER_RATIO = 24


def run(folder, ratio):
    """The cocotb bench on rtl/sinc3.sv built with RATIO = ratio; its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "decimator.json"
    result.unlink(missing_ok=True)
    log = folder / "cocotb.log"

    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "sinc3.sv"], hdl_toplevel="sinc3", build_dir=folder / "sim_build",
                     parameters={"RATIO": ratio}, timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                     log_file=log)
        results_xml = runner.test(test_module="sinc3_cocotb", hdl_toplevel="sinc3", test_dir=folder,
                                  extra_env={"DECIMATOR_RESULT": str(result), "DECIMATOR_RATIO": str(ratio)}, seed=1,
                                  timescale=("1ns", "1ps"), log_file=log)
        tests, failed = get_results(results_xml)
    except (RuntimeError, SystemExit) as error:
        sys.exit(f"decimator: the simulation at ratio {ratio} did not run ({error}); see {log}")

    # the cocotb test records mismatches as a figure and fails only on a run that could not finish
    if tests != 1 or failed or not result.is_file():
        sys.exit(f"decimator: the cocotb test at ratio {ratio} did not finish; see {log}")
    figures = json.loads(result.read_text())
    if figures["ratio"] != ratio or figures["cycles"] != figures["bits"]:
        sys.exit(f"decimator: {figures['cycles']} of {figures['bits']} cycles were run at ratio "
                 f"{figures['ratio']}; see {log}")
    if figures["first_mismatch"] is not None:
        got, want = figures.get("first_values", [None, None])
        print(f"ratio {ratio}: first mismatch at output {figures['first_mismatch']}: {got} for {want}")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator")).resolve()

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "tests"), str(ROOT)]
    product = run(folder / f"ratio{PRODUCT_RATIO}", PRODUCT_RATIO)
    other = run(folder / f"ratio{OTHER_RATIO}", OTHER_RATIO)

    print(f"bits = {product['bits']}")
    print(f"full_scale_outputs = {product['full_scale']}")
    print(f"misplaced_outputs = {product['misplaced']}")
    print(f"mismatches = {product['mismatches']}")
    print(f"outputs_checked = {product['checked']}")
    print(f"mismatches_ratio{OTHER_RATIO} = {other['mismatches']}")
    print(f"outputs_checked_ratio{OTHER_RATIO} = {other['checked']}")


if __name__ == "__main__":
    main()
