"""Known-answer tests of the sampler bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler as smp  # noqa: E402


def word(text):
    return {tap: int(bit) for tap, bit in zip(smp.TAPS, text)}


def test_expected_snapshots_in_lock_and_at_harmonics():
    # taps on an edge (None) are not judged
    assert smp.expected_snapshot(1) == {1: 0, 2: 0, 3: 0, 4: None, 5: 1, 6: 1, 7: 1, 8: None}
    assert smp.expected_snapshot(2) == {1: 0, 2: None, 3: 1, 4: None, 5: 0, 6: None, 7: 1, 8: None}
    assert smp.expected_snapshot(3) == {1: 0, 2: 1, 3: 0, 4: None, 5: 1, 6: 0, 7: 1, 8: None}


def test_pattern_errors_name_the_wrong_taps():
    assert smp.pattern_errors(word("00001111"), 1) == []
    assert smp.pattern_errors(word("00011110"), 1) == []
    assert smp.pattern_errors(word("01001011"), 1) == [2, 6]
    assert smp.pattern_errors(word("00110011"), 2) == []
    assert smp.pattern_errors(word("00001111"), 2) == [3, 5]
    assert smp.pattern_errors(word("01001011"), 3) == []
    assert smp.pattern_errors(word("00001111"), 3) == [2, 6]


def test_pattern_errors_reject_a_short_snapshot():
    with pytest.raises(smp.MeasureError):
        smp.pattern_errors({1: 0, 2: 0}, 1)


def test_parallel_bisection_finds_each_threshold():
    thresholds = {1: 0.3, 2: -2.7, 3: 6.1, 4: -0.05, 5: 12.4, 6: -11.0, 7: 0.0, 8: 3.3}
    runs = []

    def decide_all(points):
        runs.append(dict(points))
        return {tap: 1 if points[tap] < thresholds[tap] else 0 for tap in points}

    found = smp.bisect_all(decide_all, {tap: -40.0 for tap in thresholds}, {tap: 40.0 for tap in thresholds}, 0.1)
    for tap, threshold in thresholds.items():
        assert found[tap] == pytest.approx(threshold, abs=0.1)
    assert len(runs) < 15


def test_parallel_bisection_fails_on_a_stuck_or_unclean_end():
    with pytest.raises(smp.MeasureError):
        smp.bisect_all(lambda points: {tap: 1 for tap in points}, {1: -40.0}, {1: 40.0})
    with pytest.raises(smp.MeasureError):
        smp.bisect_all(lambda points: {tap: None for tap in points}, {1: -40.0}, {1: 40.0})


def test_parallel_bisection_stops_where_the_bit_is_unclean():
    def decide_all(points):
        return {tap: 1 if points[tap] < 4.5 else 0 if points[tap] > 5.5 else None for tap in points}

    found = smp.bisect_all(decide_all, {1: -40.0, 2: -40.0}, {1: 40.0, 2: 40.0}, 0.1)
    assert 4.5 <= found[1] <= 5.5 and found[1] == found[2]


def test_worst_offset_keeps_sign_in_either_order():
    assert smp.worst_offset({1: 2.0, 2: -7.5, 3: 3.0}) == -7.5
    assert smp.worst_offset({1: -7.5, 2: 2.0, 3: 8.0}) == 8.0
    assert smp.worst_offset({1: 8.0, 2: -7.5}) == 8.0
    with pytest.raises(smp.MeasureError):
        smp.worst_offset({})


def spread_table(lags_ps, bits, cycles=3, period_ps=500.0, step_ps=0.5):
    """Ref, taps and snapshots as a sampler run would write them, with linear 20 ps edges."""
    time = np.arange(0.0, 300.0 + (cycles - 0.1) * period_ps, step_ps) * 1e-12

    def clock(delay_ps):
        phase = np.mod(time * 1e12 - 300.0 - delay_ps + 10.0, period_ps)
        return 0.7 * (np.clip(phase / 20.0, 0, 1) - np.clip((phase - period_ps / 2) / 20.0, 0, 1)) \
            * (time * 1e12 > 200.0 + delay_ps)

    table = {"time": time, "ref": clock(0.0), "clk_logic": clock(75.0), "ismp": np.zeros_like(time)}
    for tap, lag, bit in zip(smp.TAPS, lags_ps, bits):
        table[f"t{tap}"] = clock(lag)
        # a bit of None flips from cycle to cycle
        cycle = np.floor((time * 1e12 - 300.0 - period_ps / 2) / period_ps)
        level = (cycle % 2 == 0) if bit is None else np.full(time.shape, bool(bit))
        table[f"snap{tap}"] = 0.7 * level
    return table


def test_spread_bits_read_each_tap_and_mark_a_changing_bit():
    lags = (-2.5, -1.5, -0.8, -0.3, 0.2, 0.7, 1.4, 2.5)
    table = spread_table(lags, (1, 1, 1, None, 0, 0, 0, 0))
    found, bits = smp.spread_bits(table, 500.0, 3)
    assert [round(found[tap], 2) for tap in smp.TAPS] == pytest.approx(list(lags), abs=0.02)
    assert [bits[tap] for tap in smp.TAPS] == [1, 1, 1, None, 0, 0, 0, 0]


def test_spread_bits_fail_on_a_missing_edge():
    table = spread_table((-2.5, -1.5, -0.8, -0.3, 0.2, 0.7, 1.4, 2.5), (1, 1, 1, 1, 0, 0, 0, 0))
    table["t3"] = np.zeros_like(table["t3"])
    with pytest.raises(smp.MeasureError):
        smp.spread_bits(table, 500.0, 3)


def test_spread_bits_skip_a_power_up_blip_but_not_a_late_extra_edge():
    lags = (-2.5, -1.5, -0.8, -0.3, 0.2, 0.7, 1.4, 2.5)
    table = spread_table(lags, (1, 1, 1, 1, 0, 0, 0, 0))
    # every tap crosses half the supply for a few picoseconds just after the start, as the
    # stand-in drivers resolve from zero
    blip = (table["time"] > 1e-12) & (table["time"] < 4e-12)
    for tap in smp.TAPS:
        table[f"t{tap}"] = np.where(blip, 0.5, table[f"t{tap}"])
    found, bits = smp.spread_bits(table, 500.0, 3)
    assert [round(found[tap], 2) for tap in smp.TAPS] == pytest.approx(list(lags), abs=0.02)
    # the same blip after the power-up window is an extra edge and fails
    late = (table["time"] > 150e-12) & (table["time"] < 153e-12)
    table["t5"] = np.where(late, 0.5, table["t5"])
    with pytest.raises(smp.MeasureError, match="tap 5 has 4 rising edges"):
        smp.spread_bits(table, 500.0, 3)


def test_grid_shift_moves_towards_the_flip():
    assert smp.grid_shift({1: 0, 2: 0, 3: None, 4: 0}) == -smp.GRID_SHIFT_PS
    assert smp.grid_shift({1: 1, 2: 1, 3: 1, 4: None}) == smp.GRID_SHIFT_PS
    assert smp.grid_shift({1: 1, 2: 0, 3: 0}) == 0.0
    assert smp.grid_shift({1: 0, 2: 1}) == 0.0
    with pytest.raises(smp.MeasureError):
        smp.grid_shift({1: None, 2: None})
