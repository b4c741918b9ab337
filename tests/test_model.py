"""Known-answer tests of the loop model."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_model as model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def linear_table(step_ps=0.5):
    return model.LineTable([(coarse, fine, 350.0 + 6.0 * coarse + step_ps * fine)
                            for coarse in range(64) for fine in (0, 127)])


def test_table_interpolates_between_measured_codes():
    table = linear_table()
    assert table.delay_ps(20, 0) == pytest.approx(470.0)
    assert table.delay_ps(20, 64) == pytest.approx(502.0)
    assert table.delay_ps(21, 64) - table.delay_ps(20, 64) == pytest.approx(6.0)


@pytest.mark.parametrize("name", ["line_codes_garbled.csv", "line_codes_wrong_columns.csv", "no_such_table.csv"])
def test_bad_table_raises(name):
    with pytest.raises(model.TableError):
        model.LineTable.from_csv(CASES / name)


def test_table_without_the_coarse_code_raises():
    table = model.LineTable([(0, 0, 350.0), (0, 127, 400.0)])
    with pytest.raises(model.TableError):
        table.delay_ps(1, 0)


def test_snapshot_in_lock_and_at_2t():
    taps = model.snapshot(500.0, 500.0)
    assert [taps[k] for k in (2, 3, 5, 6)] == [0, 0, 1, 1]
    taps = model.snapshot(1000.0, 500.0)
    assert (taps[3], taps[5]) == (1, 0)


def test_shortest_latency_settles_within_one_fine_step():
    # 502 ps at fine 64 against T = 501 ps, so the loop must settle near fine 62
    result = model.simulate(linear_table(), 501.0, 0.0, 20, 30, 600, latency=model.PIPELINE_CYCLES)
    assert result.locked
    assert abs(result.phase_error_ps) <= 0.5
    assert abs(np.mean(result.trajectory["line_fine"][-100:]) - 62.0) <= 1.0
    assert result.dither_codes_pp <= 2


def test_first_correction_follows_the_sign_of_the_error():
    short = model.simulate(linear_table(), 501.0, 0.0, 20, 30, 40, latency=model.PIPELINE_CYCLES)
    long = model.simulate(linear_table(), 501.0, 0.0, 20, 100, 40, latency=model.PIPELINE_CYCLES)
    assert short.trajectory["fine"][-1] > 30
    assert long.trajectory["fine"][-1] < 100


def test_detector_offset_moves_the_lock_point():
    # a +2 ps offset makes the loop settle 2 ps (4 codes) shorter
    plain = model.simulate(linear_table(), 501.0, 0.0, 20, 30, 800, latency=model.PIPELINE_CYCLES)
    offset = model.simulate(linear_table(), 501.0, 2.0, 20, 30, 800, latency=model.PIPELINE_CYCLES)
    shift = np.mean(plain.trajectory["line_fine"][-200:]) - np.mean(offset.trajectory["line_fine"][-200:])
    assert shift == pytest.approx(4.0, abs=1.0)


def test_swapped_detector_diverges():
    result = model.simulate(linear_table(), 501.0, 0.0, 20, 60, 300, latency=model.PIPELINE_CYCLES, sign=-1)
    # the fine code runs to its low end, where the line stays short of the period, and the end
    # stop then starts a new search
    assert not result.locked
    assert (result.trajectory["fine"][60:124] == 0).all() and result.trajectory["coarse"][-1] != 20
    assert abs(result.trajectory["phase_error_ps"][4 * 100]) > 25.0


def test_latency_shorter_than_the_pipeline_raises():
    with pytest.raises(ValueError):
        model.simulate(linear_table(), 501.0, 0.0, 20, 30, 10, latency=1)


def tracking_mirror():
    """The logic's mirror tracking from coarse 0, fine 64, with its first decision already seen."""
    from model import cacsam_logic
    mirror = cacsam_logic.LogicMirror()
    mirror.preset_enable = True
    while mirror.state != cacsam_logic.TRACK:
        mirror.clock(False, False, model.snap_word(model.snapshot(500.0, 500.0)))
    mirror.decision_seen = True
    return mirror


def test_mirror_follows_the_algc_equations():
    mirror = tracking_mirror()
    taps = model.snap_word(model.snapshot(500.0, 500.0))
    mirror.clock(True, False, taps)
    assert (mirror.a1, mirror.a2, mirror.accumulator, mirror.fine) == (64, 0, 64 * 64 + 4, 64)
    mirror.clock(True, False, taps)
    assert (mirror.a1, mirror.a2) == (64 + 48, 8)
    mirror.clock(False, True, taps)
    assert mirror.a1 == 112 + ((-256 - 112) >> 2)
    assert mirror.accumulator == 64 * 64 + 4
