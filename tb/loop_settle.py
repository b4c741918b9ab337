"""The behavioural settling run: cacsam_logic in Icarus, closed by the model's line."""

import itertools
import json
import os
from pathlib import Path

from cocotb_tools.runner import get_runner

from model import cacsam_model as model

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
_runs = itertools.count()


class SettleError(RuntimeError):
    pass


def settle(table_csv, offset_ps, period_ps, preset_coarse, preset_fine, max_cycles, seed=1,
           latency=model.DEFAULT_LATENCY, jitter_ps=0.0, thresholds=model.Thresholds(), folder=None,
           checks=False):
    """Runs the RTL loop and the pure model on the same inputs and compares them.

    phase_error_ps is the absolute mean phase error in lock, and the trajectory holds
    the RTL run. The cocotb test fails, and so does this call, when the RTL's codes
    differ from its bit-exact mirror (model/cacsam_logic.py) in any cycle. With checks, it also fails without a held
    lock or when the first correction has the wrong sign.
    """
    table = model.LineTable.from_csv(table_csv)
    if folder is None:
        folder = ROOT / "build" / "logic" / f"settle_{os.getpid()}_{next(_runs)}"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = {"table": str(Path(table_csv).resolve()), "offset_ps": offset_ps, "period_ps": period_ps,
              "preset_coarse": preset_coarse, "preset_fine": preset_fine, "cycles": max_cycles,
              "seed": seed, "latency": latency, "jitter_ps": jitter_ps,
              "thresholds": vars(thresholds), "checks": checks, "result": str(folder / "result.json")}
    (folder / "config.json").write_text(json.dumps(config, indent=1))
    (folder / "result.json").unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="cacsam_logic", build_dir=folder / "sim",
                 parameters=thresholds.parameters(), timescale=("1ps", "1ps"), always=True,
                 log_file=folder / "build.log")
    results = runner.test(test_module="test_loop", hdl_toplevel="cacsam_logic", test_dir=Path(__file__).parent,
                          build_dir=folder / "sim", extra_env={"CACSAM_LOOP_CONFIG": str(folder / "config.json")},
                          results_xml=str(folder / "results.xml"), log_file=folder / "test.log")
    report = Path(results).read_text() if Path(results).is_file() else ""
    if "<testcase" not in report or "<failure" in report or "<error" in report:
        raise SettleError(f"the cocotb run failed, see {folder / 'test.log'}")
    if not (folder / "result.json").is_file():
        raise SettleError(f"the cocotb run wrote no result, see {folder / 'test.log'}")
    rtl = json.loads((folder / "result.json").read_text())

    phase_error = rtl["phase_error_ps"]
    return {"locked": bool(rtl["locked"]),
            "phase_error_ps": None if phase_error is None else abs(phase_error),
            "phase_error_signed_ps": phase_error,
            "dither_codes_pp": rtl["dither_codes_pp"],
            "lock_time_ns": rtl["lock_time_ns"],
            "trajectory": rtl["trajectory"],
            "model_agreement": int(not rtl["mismatched"]),
            "model": rtl["model"]}
