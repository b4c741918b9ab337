"""Tests of the start-up trace's phase counts."""

import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tb import startup_trace as trace  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "startup_trace_synthetic.json"


@pytest.fixture
def result():
    return json.loads(SYNTHETIC.read_text())


def test_known_counts_and_times(result):
    table, status = trace.counts(result)
    assert [(entry["phase"], entry["cycles"]) for entry in table] == [
        ("reset", 3), ("close", 2), ("minimum_delay", 8), ("band_search", 12), ("placement", 6), ("release", 3),
        ("tracking", 4), ("lock", 1), ("open", 5)]
    assert [entry["start_ns"] for entry in table] == [-6, 0, 4, 20, 44, 56, 62, 70, 72]
    assert table[3]["ns"] == 24
    assert status == {"locked": 17, "outputs_open": 37}


def test_phases_out_of_order_fail(result):
    # outputs open before the lock flag
    swapped = copy.deepcopy(result)
    swapped["logic"][37]["oe"] = 0xFF
    with pytest.raises(trace.TraceError):
        trace.counts(swapped)

    # outputs close again after they opened
    closed = copy.deepcopy(result)
    closed["logic"][-2].update(locked=0, oe=0)
    with pytest.raises(trace.TraceError):
        trace.counts(closed)


def test_missing_phase_fails(result):
    searched = copy.deepcopy(result)
    searched["logic"] = [row for row in searched["logic"] if not (row["state"] == 1 and row["coarse"] != 0)]
    with pytest.raises(trace.TraceError):
        trace.counts(searched)
    released = copy.deepcopy(result)
    released["logic"] = [row for row in released["logic"] if row["state"] != 11]
    with pytest.raises(trace.TraceError):
        trace.counts(released)
    result["logic"] = [row for row in result["logic"] if row["state"] != 10]
    with pytest.raises(trace.TraceError):
        trace.counts(result)


def test_status_bits_are_told_apart(result):
    for row in result["status"]:
        row["status"] = {1: 16, 17: 17}.get(row["status"], row["status"])
    assert trace.counts(result)[1] == {"locked": 37, "outputs_open": 17}


def test_garbled_or_missing_input_fails(result):
    unknown = copy.deepcopy(result)
    unknown["logic"][10]["coarse"] = None
    with pytest.raises(trace.TraceError):
        trace.counts(unknown)

    no_column = copy.deepcopy(result)
    del no_column["logic"][12]["state"]
    with pytest.raises(trace.TraceError):
        trace.counts(no_column)

    other_state = copy.deepcopy(result)
    other_state["logic"][20]["state"] = 8
    with pytest.raises(trace.TraceError):
        trace.counts(other_state)

    fast_open = copy.deepcopy(result)
    fast_open["logic"][-2]["trk_fast"] = 1
    with pytest.raises(trace.TraceError):
        trace.counts(fast_open)

    # the release wait with the fast path still closed
    unreleased = copy.deepcopy(result)
    unreleased["logic"][31]["trk_fast"] = 1
    with pytest.raises(trace.TraceError):
        trace.counts(unreleased)

    no_dac = copy.deepcopy(result)
    del no_dac["logic"][30]["trk"]
    with pytest.raises(trace.TraceError):
        trace.counts(no_dac)

    never = copy.deepcopy(result)
    never["status"] = [{**row, "status": 0} for row in never["status"]]
    with pytest.raises(trace.TraceError):
        trace.counts(never)

    status_unknown = copy.deepcopy(result)
    status_unknown["status"][-2]["status"] = None
    with pytest.raises(trace.TraceError):
        trace.counts(status_unknown)

    with pytest.raises(trace.TraceError):
        trace.counts({**result, "logic": []})
