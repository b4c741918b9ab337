"""Builds and runs the Icarus reset test of cacsam_logic and reads its figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = Path(__file__).resolve().parent / "cacsam_logic_reset_tb.sv"


class ResetTestError(RuntimeError):
    pass


def parse(log):
    """unknown_outputs and reset_errors from the log, which must reach its end line."""
    figures = {name: int(value) for name, value in re.findall(r"^(unknown_outputs|reset_errors) = (\d+)$", log, re.M)}
    if "reset_test_complete" not in log or set(figures) != {"unknown_outputs", "reset_errors"}:
        raise ResetTestError("the reset test did not report its figures")
    return figures


def run(folder=ROOT / "build" / "logic" / "reset", sources=SOURCES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(BENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{build.stderr}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    figures = parse(done.stdout)
    figures["exit_code"] = done.returncode
    return figures


if __name__ == "__main__":
    # Unknown outputs are a figure for the row to judge; only a run that breaks exits non-zero.
    result = run(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset"))
    for name in ("unknown_outputs", "reset_errors"):
        print(f"{name} = {result[name]}")
    sys.path.insert(0, str(ROOT / "benches"))
    import cacsam_sim
    print(f"cpu_minutes = {cacsam_sim.cpu_minutes():.2f}")
    sys.exit(0 if result["exit_code"] == 0 or result["unknown_outputs"] + result["reset_errors"] > 0 else 1)
