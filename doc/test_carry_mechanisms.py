"""Carry mechanisms in the model, on a straight line with known answers and on the committed corners."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "doc"))
from model import cacsam_model as model  # noqa: E402
from model import carry  # noqa: E402
import carry_mechanisms as study  # noqa: E402

CASES = ROOT / "tests" / "cases"


def straight(up=300.0, down=300.0):
    """A line with 20 ps a coarse code and 0.25 ps a fine code at every code, so a coarse unit
    is exactly 80 fine codes."""
    grid = [[400.0 + 20.0 * c + 0.25 * f for f in range(model.FINE_CODES)] for c in range(model.COARSE_CODES)]
    taus = model.TauTable([(4, fine, direction, tau) for fine in (0, 127)
                           for direction, tau in ((1, up), (-1, down))])
    return study.Corner("straight", grid, taus, 4, [])


UP = study.CarrySpec("up", 1, 4, 100)
DOWN = study.CarrySpec("down", -1, 5, 20)


def test_exact_move_on_the_straight_line_is_a_coarse_unit():
    corner = straight()
    assert study.exact_move(corner.grid, UP) == 80
    assert study.exact_move(corner.grid, DOWN) == 80
    assert study.exact_move(corner.grid, UP, added_ps=5.0) == 20


@pytest.mark.parametrize("spec", [UP, DOWN])
def test_halves_that_arrive_together_leave_tap_8_in_place(spec):
    found, _ = study.run(study.Mechanism("shaped", shape_ratio=1.0), straight(), spec, loop=False)
    assert found == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("spec, sign", [(UP, 1), (DOWN, -1)])
def test_one_code_of_overshoot_leaves_one_fine_step(spec, sign):
    found, _ = study.run(study.Mechanism("shaped", shape_ratio=1.0), straight(), spec, error=1)
    assert found == pytest.approx(sign * 0.25, abs=0.02)
    short, _ = study.run(study.Mechanism("shaped", shape_ratio=1.0), straight(), spec, error=-2)
    assert short == pytest.approx(-sign * 0.5, abs=0.02)


def test_both_halves_on_one_edge_leave_tap_8_late_up_and_early_down():
    up, _ = study.run(study.Mechanism("together"), straight(), UP, share=0.25)
    down, _ = study.run(study.Mechanism("together"), straight(), DOWN, share=0.25)
    assert up < -5.0
    assert down > 5.0
    assert up == pytest.approx(-down, rel=0.05)


def test_both_halves_on_one_edge_agree_with_the_model_bench_carry():
    corner = study.load_corner("tt_0v70_25c")
    table = model.LineTable([(c, f, corner.grid[c][f]) for c in range(model.COARSE_CODES)
                             for f in range(model.FINE_CODES)])
    for spec, after in ((study.CarrySpec("up", 1, 15, 124), (16, 108)), (study.CarrySpec("down", -1, 21, 3), (20, 67))):
        error = abs(after[1] - spec.fine) - study.exact_move(corner.grid, spec)
        for share in (0.0, 0.5):
            _, edges = study.run(study.Mechanism("together"), corner, spec, error, share, loop=False, period_ps=500.0)
            change = (study.START_CYCLE * study.EDGES_PER_CYCLE + share) * 500.0
            ahead = [value for arrival, value in edges if arrival < change]
            first = [value for arrival, value in edges if arrival >= change][:carry.EXCURSION_EDGES]
            found = study.largest([value - sum(ahead) / len(ahead) for value in first])
            expected, _ = carry.carry_excursion(table, corner.taus, 500.0, (spec.coarse, spec.fine), after,
                                                share * 500.0, share * 500.0)
            assert found == pytest.approx(expected, abs=0.01)


def test_a_staged_carry_moves_tap_8_by_an_eighth():
    whole, _ = study.run(study.Mechanism("together"), straight(), UP, loop=False)
    staged, _ = study.run(study.Mechanism("staged", wait_cycles=4), straight(), UP, loop=False)
    assert staged == pytest.approx(whole / 8, rel=0.1)


def test_a_staged_carry_spreads_the_move_error_over_its_steps():
    _, edges = study.run(study.Mechanism("staged", wait_cycles=4), straight(), UP, error=8)
    whole, _ = study.run(study.Mechanism("shaped"), straight(), UP, error=8)
    assert whole == pytest.approx(2.0, abs=0.05)
    assert max(value for _, value in edges) == pytest.approx(0.25, abs=0.02)
    assert edges[-1][1] == pytest.approx(0.0, abs=0.01)


def test_staged_steps_hold_the_delay_on_a_bent_fine_curve():
    corner = straight()
    assert study.staged_targets(corner.grid, UP, 80, 0, "delay") == list(range(0, 81, 10))
    assert study.staged_targets(corner.grid, UP, 88, 8, "code") == list(range(0, 89, 11))
    assert study.staged_targets(corner.grid, UP, 88, 8, "delay") == list(range(0, 89, 11))

    # Fine steps grow from 0.05 to about 0.55 ps a code, so on a move down from the top equal
    # eighths in codes take too much delay at the start and too little at the end.
    bent = [[400.0 + 20.0 * c + 0.05 * f + 0.002 * f * f for f in range(model.FINE_CODES)]
            for c in range(model.COARSE_CODES)]
    corner = study.Corner("bent", bent, straight().taus, 4, [])
    spec = study.CarrySpec("up", 1, 4, 120)
    total = study.exact_move(bent, spec)
    by_delay = study.staged_targets(bent, spec, total, 0, "delay")
    assert by_delay[-1] == total
    assert by_delay[1] - by_delay[0] < by_delay[8] - by_delay[7] - 1
    # Each step's lag leaves tap 8 late, so what the split adds shows as tap 8 early.
    _, by_code = study.run(study.Mechanism("staged", split="code"), corner, spec, loop=False)
    _, held = study.run(study.Mechanism("staged"), corner, spec, loop=False)
    assert max(value for _, value in held) < 0.3
    assert max(value for _, value in by_code) > 0.9


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_a_shaped_edge_off_by_twice_leaves_a_quarter_of_the_unit(ratio):
    # A quarter at its peak, a little less once an edge's pass through the line averages it.
    found, _ = study.run(study.Mechanism("shaped", shape_ratio=ratio), straight(), UP, loop=False)
    assert 3.0 < abs(found) < 5.0
    assert (found > 0) == (ratio > 1)


def test_slow_tracking_without_a_fine_move_is_absorbed_by_the_loop():
    slow, _ = study.run(study.Mechanism("tracking", track_tau_ns=100.0, track_ps=3.0, spread=False), straight(), UP)
    assert abs(slow) < 0.3
    fast, _ = study.run(study.Mechanism("tracking", track_tau_ns=0.01, track_ps=3.0, spread=False), straight(), UP)
    assert fast == pytest.approx(-3.0, abs=0.05)
    down, _ = study.run(study.Mechanism("tracking", track_tau_ns=0.01, track_ps=3.0, spread=False), straight(), DOWN)
    assert down == pytest.approx(3.0, abs=0.05)


def test_a_slower_loop_lets_a_tracking_step_run_further():
    # 3 ps over 30 ns is 0.2 ps a cycle at most against 0.25 ps a code, so a code a cycle keeps
    # up, within half a code and two cycles of latency, and a code every 4 cycles falls behind.
    fast, _ = study.run(study.Mechanism("tracking", track_tau_ns=30.0, track_ps=3.0, spread=False), straight(), UP)
    slow, _ = study.run(study.Mechanism("tracking", track_tau_ns=30.0, track_ps=3.0, spread=False, loop_every=4),
                        straight(), UP)
    assert -0.6 < fast < -0.3
    assert slow < -1.0


def test_tracking_with_the_move_spread_ends_on_its_move_error():
    found, edges = study.run(study.Mechanism("tracking", track_tau_ns=10.0, track_ps=5.0), straight(), UP,
                             error=4, loop=False)
    assert edges[-1][1] == pytest.approx(1.0, abs=0.02)
    assert found == pytest.approx(1.0, abs=0.1)


def test_the_worst_is_the_largest_in_size_in_either_order():
    assert study.largest([1.0, -3.0]) == -3.0
    assert study.largest([-3.0, 1.0]) == -3.0
    assert study.largest([2.5, -0.5]) == 2.5


def test_largest_boundary_near_the_lock_bands():
    corner = straight()
    assert study.lock_bands(corner.grid) == (2, 7)
    assert study.largest_boundary(corner.grid) == 7


def test_the_committed_corners_give_their_carries():
    for name, boundary in (("tt_0v70_25c", 15), ("ss_0v665_105c", 7), ("ff_0v735_m40c", 31)):
        corner = study.load_corner(name)
        assert study.largest_boundary(corner.grid) == boundary
        specs = study.study_carries(corner)
        assert {spec.direction for spec in specs} == {1, -1}


def test_missing_or_bad_inputs_fail(tmp_path):
    with pytest.raises(study.StudyError, match="no line table"):
        study.load_corner("tt_0v70_25c", line_path=tmp_path / "none.json")
    with pytest.raises(study.StudyError, match="no vddl time constants"):
        study.load_corner("tt_0v70_25c", tau_path=tmp_path / "none.csv")
    with pytest.raises(study.StudyError, match="not a line table"):
        study.load_corner("tt_0v70_25c", line_path=CASES / "carry" / "line_garbled.json")
    with pytest.raises(study.StudyError, match="bad time constant"):
        study.load_corner("tt_0v70_25c", tau_path=CASES / "carry" / "taus_negative.csv")
    with pytest.raises(study.StudyError, match="no time constants at nokit"):
        study.load_corner("nokit_0v70_25c", line_path=CASES / "loop_step_tt.json")


@pytest.mark.parametrize("mechanism", [
    study.Mechanism("shaped", shape_ratio=0.0),
    study.Mechanism("shaped", shape_ratio=float("nan")),
    study.Mechanism("tracking", track_tau_ns=-10.0),
    study.Mechanism("tracking", track_ps=0.0),
    study.Mechanism("staged", wait_cycles=0),
    study.Mechanism("tracking", loop_every=0),
    study.Mechanism("staged", split="halves"),
    study.Mechanism("sideways"),
])
def test_a_bad_mechanism_fails(mechanism):
    with pytest.raises(study.StudyError):
        study.run(mechanism, straight(), UP)


def test_a_carry_past_the_last_coarse_code_fails():
    with pytest.raises(study.StudyError):
        study.run(study.Mechanism("together"), straight(), study.CarrySpec("top", 1, 63, 120))
