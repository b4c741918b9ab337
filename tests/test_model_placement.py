"""Tests of the placement choice's own figures on known traces and a straight line."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_logic as logic  # noqa: E402
from model import cacsam_model as model  # noqa: E402
from model import choose_placement as choice  # noqa: E402


def rows(states):
    return [{"cycle": n, "state": state} for n, state in enumerate(states)]


def test_restarts_count_closes_after_the_first_search():
    trace = rows([logic.CLOSE, logic.SEARCH, logic.PLACE, logic.CLOSE, logic.CLOSE, logic.SEARCH, logic.TRACK,
                  logic.CLOSE, logic.SEARCH])
    assert choice.restarts(trace) == 2
    assert choice.restarts(rows([logic.CLOSE, logic.CLOSE])) == 0


def test_score_counts_every_kind_of_failure_and_keeps_the_worst():
    good = choice.Run("typical", 500.0, False, "reset", lock_ns=1200.0)
    runs = [good, choice.Run("slow", 500.0, False, "reset"),
            choice.Run("fast", 500.0, True, "reset", lock_ns=900.0, restarts=1),
            choice.Run("fast", 500.0, True, "drift", lock_ns=800.0, gated_cycles=3, worst_error_ps=0.5),
            choice.Run("fast", 500.0, True, "drift", lock_ns=3500.0, gated_cycles=0, worst_error_ps=0.9)]
    failures, worst, error = choice.score(runs)
    assert (failures, worst, error) == (4, 3500.0, 0.9)
    assert choice.score([good]) == (0, 1200.0, 0.0)


def entry(short):
    """A straight line with an element that loses its swing above 0.3 V at coarse 10 and above."""
    line = model.LineTable([(c, f, 300.0 + 10.0 * c + 0.1 * f) for c in range(64) for f in range(128)])
    element = model.ElementTable([(0, 0.0, 0.0), (0, 1.0, short), (10, 0.0, 0.0), (10, 0.2, 0.2 * short),
                                  (10, 0.4, None)])
    return {"line": line, "element_table": element, "quasi_static": 1.5, "detector_offset_ps": 0.0,
            "sampler_offset_ps": [0.0, 0.0], "sensitivity": {"ps_per_mv": 0.0, "ps_per_c": 0.0, "delay_ps": 500.0},
            "vdd_v": 1.024, "corner": "tt_0v70_25c"}


def test_ceiling_is_the_lowest_swing_limit_that_tracking_can_pass():
    # with 10 ps/V the line at fine 127 stays short of 500 ps up to coarse 18 at 0.3 V, so tracking
    # would take vtrkp past the limit of 0.3 V: 300 codes at 1.024 V
    assert choice.ceiling(entry(10.0), 500.0, False) == 300
    # with 1000 ps/V every coarse code from 10 on is past the period before its limit
    assert choice.ceiling(entry(1000.0), 500.0, False) is None
