"""model_agreement on a recorded transistor step: the fitted model meets the row, faulty models miss it."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402
import loop_measure as lm  # noqa: E402
from model.cacsam_model import LineTable, TauTable  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LIMIT_PCT = 20.0


def recorded(corner):
    record = json.loads((ROOT / "tests" / "cases" / f"loop_step_{corner}.json").read_text())
    transistor = {int(k): v for k, v in record["transistor_errors_ps"].items()}
    return record, transistor


def model_run(record, latency_change=0, sign=1):
    table = LineTable([tuple(row) for row in record["table"]]).filled()
    taus = TauTable([tuple(row) for row in record["vddl_taus"]]) if "vddl_taus" in record else None
    errors, _ = loop.model_step(table, record["offset_ps"], record["coarse"], record["preset_fine"],
                                record["latency"] + latency_change, record["periods_ps"],
                                np.array(record["windows"]), record["first_window"],
                                record["slope"], preload=tuple(record["preload"]), sign=sign, taus=taus)
    return errors


@pytest.mark.parametrize("corner", CORNERS)
def test_record_names_its_run(corner):
    record, transistor = recorded(corner)
    assert record["generator"].startswith("python3 benches/loop.py --corner ")
    assert "transistor run" in record["source"]
    first, last = record["window"]
    assert all(k in transistor for k in range(first, last + 1))


@pytest.mark.parametrize("corner", CORNERS)
def test_fitted_model_meets_the_row(corner):
    record, transistor = recorded(corner)
    model = model_run(record)
    window, _ = loop.step_window(transistor, model, record["step_index"], record["step_ps"])
    assert window == list(range(record["window"][0], record["window"][1] + 1))
    gap = lm.trajectory_gap(transistor, model, window, record["step_ps"])
    # the record keeps its errors to 0.1 fs
    assert gap == pytest.approx(record["step_error_pct"], abs=0.01)
    assert gap <= LIMIT_PCT


def fault_gap(record, transistor, model):
    """The gap over the window the bench would take, or over the fitted model's window when the
    faulty model never crosses zero (the bench then fails outright)."""
    try:
        window, _ = loop.step_window(transistor, model, record["step_index"], record["step_ps"])
    except loop.BenchError:
        window = list(range(record["window"][0], record["window"][1] + 1))
    return lm.trajectory_gap(transistor, model, window, record["step_ps"])


@pytest.mark.parametrize("corner", CORNERS)
def test_model_with_the_detector_reversed_misses_the_row(corner):
    record, transistor = recorded(corner)
    assert fault_gap(record, transistor, model_run(record, sign=-1)) > LIMIT_PCT


# Listed miss (signoff/pending, step_latency_ff): a fine code moves tap 8 less at ff than at tt,
# so one logic cycle of latency shifts the trajectory there by less than the row leaves.
SLOWER_MISSES = [pytest.param("ff", marks=pytest.mark.xfail(strict=True, reason="listed miss: 12.04% at ff"))]


@pytest.mark.parametrize("corner", ["tt", "ss"] + SLOWER_MISSES)
def test_model_one_logic_cycle_slower_misses_the_row(corner):
    record, transistor = recorded(corner)
    assert fault_gap(record, transistor, model_run(record, latency_change=1)) > LIMIT_PCT


# Runs with the element in the line, recorded while the model took a whole logic cycle for vddl

ELEMENT_CASES = ("tt_element", "ss_element")


def lag_run(record, sign=1):
    table = LineTable([tuple(row) for row in record["table"]]).filled()
    taus = TauTable.from_csv(loop.VDDL_TIME_CONSTANTS, record["corner"])
    errors, _ = loop.model_step(table, record["offset_ps"], record["coarse"], record["preset_fine"], 2,
                                record["periods_ps"], np.array(record["windows"]), record["first_window"],
                                record["slope"], preload=tuple(record["preload"]), sign=sign, taus=taus)
    return errors


@pytest.mark.parametrize("case", ELEMENT_CASES)
def test_element_record_names_its_run(case):
    record, transistor = recorded(case)
    assert record["generator"].startswith("python3 benches/loop.py --corner ")
    assert "transistor run" in record["source"] and record["latency"] == 3


@pytest.mark.parametrize("case", ELEMENT_CASES)
def test_model_with_a_whole_cycle_for_vddl_misses_the_row(case):
    record, transistor = recorded(case)
    model = model_run(record)
    window, _ = loop.step_window(transistor, model, record["step_index"], record["step_ps"])
    gap = lm.trajectory_gap(transistor, model, window, record["step_ps"])
    assert gap == pytest.approx(record["step_error_pct"], abs=0.01)
    assert gap > LIMIT_PCT


@pytest.mark.parametrize("case", ELEMENT_CASES)
def test_model_with_the_vddl_lag_meets_the_row(case):
    record, transistor = recorded(case)
    model = lag_run(record)
    window, _ = loop.step_window(transistor, model, record["step_index"], record["step_ps"])
    assert lm.trajectory_gap(transistor, model, window, record["step_ps"]) < 12.0


@pytest.mark.parametrize("case", ELEMENT_CASES)
def test_model_with_the_vddl_lag_and_the_detector_reversed_misses_the_row(case):
    record, transistor = recorded(case)
    assert fault_gap(record, transistor, lag_run(record, sign=-1)) > LIMIT_PCT
