"""Builds cacsam_logic in Icarus and runs one cocotb test module on it with a JSON configuration."""

import json
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"


class RunError(RuntimeError):
    pass


def sources(rtl=RTL):
    found = sorted(Path(rtl).glob("*.sv"))
    if not any(path.name == "cacsam_logic.sv" for path in found):
        raise RunError(f"no cacsam_logic.sv in {rtl}")
    return found


def build(folder, parameters=None, rtl=RTL):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(rtl), hdl_toplevel="cacsam_logic", build_dir=folder / "sim",
                 parameters=parameters or {}, timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    return runner


def run(runner, folder, test_module, testcase, config, name=None):
    """Runs one test in the folder that build() made; returns the result JSON that the test wrote.

    A run that stops with an error or writes no result raises RunError. A failed check inside the
    test is returned as test_failed, beside whatever figures it wrote.
    """
    folder = Path(folder).resolve()
    stem = name or testcase
    config_path = folder / f"{stem}.json"
    result_path = folder / f"{stem}.result.json"
    result_path.unlink(missing_ok=True)
    config_path.write_text(json.dumps({**config, "result": str(result_path)}, indent=1))
    results = runner.test(test_module=test_module, testcase=testcase, hdl_toplevel="cacsam_logic",
                          test_dir=Path(__file__).parent, build_dir=folder / "sim",
                          extra_env={"CACSAM_CASE_CONFIG": str(config_path)},
                          results_xml=str(folder / f"{stem}.xml"), log_file=folder / f"{stem}.log")
    report = Path(results).read_text() if Path(results).is_file() else ""
    if "<testcase" not in report or "<error" in report:
        raise RunError(f"{test_module}.{testcase} did not run to its end, see {folder / (stem + '.log')}")
    if not result_path.is_file():
        raise RunError(f"{test_module}.{testcase} wrote no result, see {folder / (stem + '.log')}")
    result = json.loads(result_path.read_text())
    result["test_failed"] = "<failure" in report
    return result
