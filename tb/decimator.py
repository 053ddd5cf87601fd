import json
import os
import sys
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "decimator.json"
    result.unlink(missing_ok=True)
    log = folder / "cocotb.log"

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "tests"), str(ROOT)]
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "sinc3.sv"], hdl_toplevel="sinc3", build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True, log_file=log)
        results_xml = runner.test(test_module="sinc3_cocotb", hdl_toplevel="sinc3", test_dir=folder,
                                  extra_env={"DECIMATOR_RESULT": str(result)}, seed=1,
                                  timescale=("1ns", "1ps"), log_file=log)
        tests, failed = get_results(results_xml)
    except (RuntimeError, SystemExit) as error:
        sys.exit(f"decimator: the simulation did not run ({error}); see {log}")

    # the cocotb test records mismatches as a figure and fails only on a run that could not finish
    if tests != 1 or failed or not result.is_file():
        sys.exit(f"decimator: the cocotb test did not finish; see {log}")
    figures = json.loads(result.read_text())
    if figures["cycles"] != figures["bits"]:
        sys.exit(f"decimator: {figures['cycles']} of {figures['bits']} cycles were run; see {log}")

    print(f"bits = {figures['bits']}")
    print(f"full_scale_outputs = {figures['full_scale']}")
    if figures["first_mismatch"] is not None:
        got, want = figures.get("first_values", [None, None])
        print(f"first mismatch at output {figures['first_mismatch']}: {got} for {want}")
    print(f"mismatches = {figures['mismatches']}")
    print(f"outputs_checked = {figures['checked']}")


if __name__ == "__main__":
    main()
