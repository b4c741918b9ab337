"""Lint, reset test and the cocotb loop around cacsam_logic."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tb.loop_settle import settle  # noqa: E402
from tb.reset import run_reset  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "line_codes_nominal.csv"
BUILD = ROOT / "build" / "logic" / "tests"


def test_lint_is_clean():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "cacsam_logic",
                           *map(str, run_reset.SOURCES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr and "%Error" not in done.stderr


def test_reset_leaves_no_unknown_output():
    figures = run_reset.run(BUILD / "reset")
    assert figures == {"unknown_outputs": 0, "reset_errors": 0, "exit_code": 0}


def test_reset_log_without_figures_fails():
    with pytest.raises(run_reset.ResetTestError):
        run_reset.parse("unknown_outputs = 0\n")


@pytest.fixture(scope="module")
def nominal_run():
    # 2.0 GHz, preset 29 ps short of lock, so the loop must add delay
    return settle(NOMINAL, 0.0, 500.0, 20, 2, 600, seed=1, folder=BUILD / "nominal", checks=True)


def test_loop_locks_and_holds(nominal_run):
    assert nominal_run["locked"]
    assert nominal_run["lock_time_ns"] < 1000.0
    assert nominal_run["trajectory"]["locked"][-1] == 1


def test_first_correction_adds_delay(nominal_run):
    fine = np.asarray(nominal_run["trajectory"]["fine"])
    moved = fine[fine != fine[0]]
    assert nominal_run["trajectory"]["phase_error_ps"][0] < -25.0
    assert moved.size and moved[0] > fine[0]


def test_rtl_matches_the_model(nominal_run):
    assert nominal_run["model_agreement"] == 1
    reference = nominal_run["model"]
    assert nominal_run["phase_error_ps"] == pytest.approx(abs(reference["phase_error_ps"]))
    assert nominal_run["dither_codes_pp"] == reference["dither_codes_pp"]
    assert nominal_run["phase_error_ps"] < 1.0
    assert nominal_run["dither_codes_pp"] <= 2


def test_settle_fails_on_a_bad_table():
    with pytest.raises(ValueError):
        settle(ROOT / "tests" / "cases" / "line_codes_garbled.csv", 0.0, 500.0, 20, 2, 10, folder=BUILD / "garbled")


def test_loop_with_jitter_matches_the_model():
    run = settle(NOMINAL, 0.3, 500.0, 20, 127, 400, seed=7, jitter_ps=0.4, folder=BUILD / "jitter")
    assert run["model_agreement"] == 1
    assert run["locked"] == run["model"]["locked"]
