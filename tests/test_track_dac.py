"""Deck and figures of the tracking DAC bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import track_dac  # noqa: E402

VDD = 0.7
LSB = VDD / (track_dac.TOP + 1)


def ladder(bend=None, bend_lsb=0.0):
    """Levels of an ideal pair of ladders, with codes from bend on moved by bend_lsb."""
    levels = {}
    for code in track_dac.CODES:
        p = code * LSB + (bend_lsb * LSB if bend is not None and code >= bend else 0.0)
        levels[code] = (p, VDD * track_dac.TOP / (track_dac.TOP + 1) - p, 5e-6)
    return levels


def test_bits_are_lsb_first():
    assert track_dac.bits(5) == [1, 0, 1, 0, 0, 0, 0, 0, 0, 0]
    assert track_dac.bits(512)[-1] == 1
    with pytest.raises(ValueError):
        track_dac.bits(1024)


def test_ideal_ladder_figures():
    result = track_dac.figures(ladder(), (0.35, 0.35 + 1e-6 * 100e3), VDD)
    assert result["lsb_mv"] == pytest.approx(LSB * 1e3)
    assert result["worst_carry_step_lsb"] == pytest.approx(1.0)
    assert result["complement_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["output_resistance_kohm"] == pytest.approx(100.0)
    assert result["power_uw_max"] == pytest.approx(3.5)


@pytest.mark.parametrize("bend, size", [(512, -4.0), (256, 3.0)])
def test_worst_carry_is_found_in_either_direction(bend, size):
    result = track_dac.figures(ladder(bend, size - 1.0), (0.35, 0.45), VDD)
    assert result["worst_carry"] == bend
    assert result["worst_carry_step_lsb"] == pytest.approx(size, abs=0.05)


def test_falling_ladder_or_wrong_probe_fails():
    levels = {code: (VDD - p, n, i) for code, (p, n, i) in ladder().items()}
    with pytest.raises(track_dac.MeasureError):
        track_dac.figures(levels, (0.35, 0.45), VDD)
    with pytest.raises(track_dac.MeasureError):
        track_dac.figures(ladder(), (0.45, 0.35), VDD)


def log_text(levels, probe=True):
    rows = [f"dac_level {code} {p:.6e} {n:.6e} {i:.6e}" for code, (p, n, i) in levels.items()]
    if probe:
        rows += ["dac_probe 0 0.35", "dac_probe 1 0.45"]
    return "\n".join(rows) + "\n"


def test_parse_reads_levels_and_probe():
    levels, probe = track_dac.parse(log_text(ladder()))
    assert levels[512][0] == pytest.approx(512 * LSB, rel=1e-6) and probe == (0.35, 0.45)


def test_parse_fails_on_a_missing_code_or_probe():
    levels = ladder()
    del levels[512]
    with pytest.raises(track_dac.MeasureError):
        track_dac.parse(log_text(levels))
    with pytest.raises(track_dac.MeasureError):
        track_dac.parse(log_text(ladder(), probe=False))
    with pytest.raises(track_dac.MeasureError):
        track_dac.parse("dac_level 0 garbled\n")


def test_deck_sets_each_code_before_its_operating_point():
    text = track_dac.deck(VDD, codes=(512,))
    block = text.split("echo dac_level 512")[0].split("alter vb0")[1]
    assert "alter vb9 dc = 0.7" in block and "alter vb8 dc = 0" in block
    assert text.rstrip().endswith(".end") and track_dac.sim.END_MARK in text
