"""Figures of the power-on reset bench, on waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias  # noqa: E402
from outbuf import MeasureError  # noqa: E402

VDD = 0.7


def waves(release=150e-9, glitch=False):
    t = np.arange(0, 500e-9, 10e-12)
    supply = np.clip(t / 100e-9, 0, 1) * VDD
    rst_n_in = supply * (t < 400e-9)
    por_n = supply * ((t > release) & (t < 400.05e-9))
    if glitch:
        por_n[(t > 50e-9) & (t < 52e-9)] = supply[(t > 50e-9) & (t < 52e-9)]
    return t, supply, por_n, rst_n_in


def test_known_delay_and_follow():
    figures = bias.por_figures(*waves(), VDD)
    assert figures["por_delay_ns"] == pytest.approx(60, abs=0.05)
    assert figures["por_ok"] == 1
    assert figures["reset_follow_ns"] == pytest.approx(0.05, abs=0.011)


def test_glitch_during_ramp_fails_por_ok():
    assert bias.por_figures(*waves(glitch=True), VDD)["por_ok"] == 0


def test_release_during_ramp_fails_por_ok():
    assert bias.por_figures(*waves(release=60e-9), VDD)["por_ok"] == 0


def test_no_release_fails():
    t, supply, _, rst_n_in = waves()
    with pytest.raises(MeasureError):
        bias.por_figures(t, supply, np.zeros_like(t), rst_n_in, VDD)
