"""Measurement code of the stage sensitivity bench, on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sim_fakes import trapezoids  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stage_sensitivity as bench  # noqa: E402

PS = 1e-12
BODY = [
    ".subckt cacsam_stage inp inn outp outn c0 c1 c2 c3 c4 c5 vddl vss",
    "Nan mp inp vss vss nmos_slvt l=100n nfin=16",
    "Ncp outp mp vddl vddl pmos_slvt l=60n nfin=40",
    "Cw_mp mp vss {cw_local}",
    ".ends cacsam_stage",
]


def pulses(time, rises, vddl=0.64, edge=12 * PS, width=250 * PS):
    return trapezoids(time, rises, vddl, edge, width)


def test_devices_read_every_size():
    assert bench.devices(BODY) == [("Nan", pytest.approx(100e-9), 16), ("Ncp", pytest.approx(60e-9), 40)]
    with pytest.raises(bench.MeasureError):
        bench.devices(BODY[:1] + ["Nan mp inp vss vss nmos_slvt nfin=16"])
    with pytest.raises(bench.MeasureError):
        bench.devices([BODY[0], BODY[3]])


def test_offset_copy_moves_one_device_alone():
    text = bench.offset_copy(BODY, "Ncp", -0.01).split("\n")
    assert text[0].startswith(".subckt cacsam_stage_dut inp inn")
    assert text[2].endswith("delvtrand=-0.010000")
    assert "delvtrand" not in text[1]


def test_stage_delay_of_known_edges():
    time = np.arange(0, 3e-9, 0.5 * PS)
    launches = 100 * PS + 500 * PS * np.arange(5)
    rail_in = pulses(time, launches)
    rail_out = pulses(time, launches + 62.5 * PS)
    assert bench.stage_delay(time, rail_in, rail_out, 0.64, first_edge=1) == pytest.approx(62.5 * PS, abs=0.01 * PS)
    # swapped rails find the next input edge instead, a period less the delay
    assert bench.stage_delay(time, rail_out, rail_in, 0.64, first_edge=1) == pytest.approx(437.5 * PS, abs=0.01 * PS)


def test_stage_delay_fails_without_edges_or_on_garbled_waves():
    time = np.arange(0, 3e-9, 0.5 * PS)
    rail_in = pulses(time, 100 * PS + 500 * PS * np.arange(5))
    with pytest.raises(bench.MeasureError):
        bench.stage_delay(time, rail_in, np.zeros_like(time), 0.64)
    garbled = rail_in.copy()
    garbled[100] = np.nan
    with pytest.raises(bench.MeasureError):
        bench.stage_delay(time, garbled, rail_in, 0.64)


@pytest.mark.parametrize("low, high", [([60.0, 62.0], [62.0, 61.0]), ([62.0, 61.0], [60.0, 62.0])])
def test_shares_of_known_slopes_in_either_sign(low, high):
    # 2 ps and 1 ps over 20 mV, times 5 mV and 10 mV of sigma
    part, total = bench.shares(np.array(low) * PS, np.array(high) * PS, 0.010, [0.005, 0.010])
    assert part == pytest.approx([0.5 * PS, 0.5 * PS])
    assert total == pytest.approx(np.sqrt(0.5) * PS)


@pytest.mark.parametrize("low, high, step, sigmas", [
    ([1.0], [1.0, 2.0], 0.01, [0.005]),
    ([1.0], [np.nan], 0.01, [0.005]),
    ([1.0], [2.0], 0.0, [0.005]),
    ([1.0], [2.0], 0.01, [0.0]),
    ([], [], 0.01, []),
])
def test_shares_fail_on_garbled_input(low, high, step, sigmas):
    with pytest.raises(bench.MeasureError):
        bench.shares(low, high, step, sigmas)
