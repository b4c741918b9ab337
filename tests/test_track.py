"""Netlist surgery and measurements of the tracking element bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cacsam_sim  # noqa: E402
import line  # noqa: E402
import track  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 500e-12


# netlist

def elements(stage):
    return [row for row in stage.splitlines() if row.startswith("Nt")]


def test_element_is_resized_on_both_rails():
    rows = elements(track.track_stage("pmos_lvt", "nmos_rvt", "800n", 20, 14))
    assert len(rows) == 4
    pmos = [row for row in rows if " pmos_lvt " in row]
    nmos = [row for row in rows if " nmos_rvt " in row]
    assert len(pmos) == 2 and all("l=800n nfin=20 asej={20*ajf}" in row for row in pmos)
    assert len(nmos) == 2 and all("l=800n nfin=14 asej={14*ajf}" in row for row in nmos)


def test_pmos_sits_on_vtrkp_and_vddl_and_nmos_on_vtrkn_and_vss():
    rows = {row.split()[0]: row.split()[1:5] for row in elements(track.track_stage())}
    assert rows == {"Ntpp": ["vtrkp", "mp", "vtrkp", "vddl"], "Ntpn": ["vtrkn", "mp", "vtrkn", "vss"],
                    "Ntnp": ["vtrkp", "mn", "vtrkp", "vddl"], "Ntnn": ["vtrkn", "mn", "vtrkn", "vss"]}


def test_stage_keeps_its_name_and_control_ports():
    stage = track.track_stage()
    assert ".subckt cacsam_stage inp inn outp outn c0 c1 c2 c3 c4 c5 vtrkp vtrkn vddl vss\n" in stage
    assert ".ends cacsam_stage\n" in stage and ".global" not in stage


def test_one_side_or_none():
    assert [row.split()[0] for row in elements(track.track_stage(nfins=0))] == ["Ntpp", "Ntnp"]
    stage = track.track_stage(pfins=0, nfins=0)
    assert not elements(stage)
    assert stage.count("nfin=") == (cacsam_sim.ROOT / "blocks" / "cacsam_stage.sp").read_text().count("nfin=") - 4


@pytest.mark.parametrize("side, model, fins", [("p", "nokit_slvt", 12), ("p", "nmos_slvt", 12), ("n", "pmos_slvt", 12),
                                               ("p", "pmos_slvt", -1)])
def test_bad_element_fails(side, model, fins):
    with pytest.raises(ValueError):
        track.element_lines("p", side, model, "800n", fins)


def test_stage_without_its_element_fails():
    text = track.STAGE.read_text()
    broken = "\n".join(row for row in text.splitlines() if not row.startswith("Ntnn"))
    with pytest.raises(cacsam_sim.SimError):
        track.track_stage(text=broken)


def test_stage_without_its_control_ports_fails():
    text = track.STAGE.read_text().replace("c5 vtrkp vtrkn vddl vss", "c5 vddl vss")
    with pytest.raises(cacsam_sim.SimError):
        track.track_stage(text=text)


def test_nqs_copy_of_a_card():
    cards = (".model nmos_slvt bsimcmg_va type = 1\n+nqsmod  = 0 eot = 1e-9\n"
             ".model pmos_slvt bsimcmg_va type = -1\n+nqsmod  = 0 eot = 2e-9\n")
    copy = track.nqs_model(cards, "pmos_slvt")
    assert copy.startswith(".model pmos_slvt_nqs bsimcmg_va type = -1")
    assert "nqsmod = 1" in copy and "eot = 2e-9" in copy and "nmos" not in copy
    with pytest.raises(cacsam_sim.SimError):
        track.nqs_model(cards, "pmos_lvt")
    with pytest.raises(cacsam_sim.SimError):
        track.nqs_model(cards.replace("nqsmod  = 0 eot = 2e-9", "eot = 2e-9"), "pmos_slvt")


def test_swap_keeps_the_other_cells():
    cells = ("* Cacsam blocks\n.subckt cacsam_stage a b\nR1 a b 1\n.ends cacsam_stage\n"
             ".subckt cacsam_header x y\nR2 x y 1\n.ends cacsam_header\n")
    swapped = track.swap_stage(cells, ".subckt cacsam_stage a b\nR9 a b 9\n.ends cacsam_stage")
    assert "R9 a b 9" in swapped and "R1 a b 1" not in swapped and "R2 x y 1" in swapped


def test_swap_without_a_stage_fails():
    with pytest.raises(cacsam_sim.SimError):
        track.swap_stage(".subckt cacsam_header x y\n.ends cacsam_header\n", "")


def test_deck_writes_both_controls_and_the_current():
    text = track.deck("")
    assert ".param bench_dac=0" in text
    assert "wrdata track.dat v(t0p)-v(t0n)" in text
    assert text.split("wrdata track.dat", 1)[1].split("\n", 1)[0].endswith("v(vtrkp) v(vtrkn) i(Vtrk)")


def test_deck_without_its_wrdata_fails(monkeypatch):
    monkeypatch.setattr(cacsam_sim, "plain_deck", lambda name, stimuli="": "* deck\n.end\n")
    with pytest.raises(cacsam_sim.SimError):
        track.deck("")


# stimuli

def test_vtrk_steps_at_each_start():
    pwl = track.vtrk_pwl([0.0, 0.3], [0.0, 1e-9], 2e-9, edge=20e-12)
    values = [float(v) for v in pwl.split()]
    assert values == pytest.approx([0, 0, 1e-9, 0, 1.02e-9, 0.3, 2e-9, 0.3])


def test_ideal_drive_holds_vtrkn_at_vdd_less_vtrkp():
    rows = track.drive_lines([0.4], [0.0], 1e-9)
    assert rows[0].startswith("Vtrk vtrkp 0 pwl(") and rows[1] == "Etrkn vtrkn 0 vdd vtrkp 1"


def test_dac_drive_has_its_resistors_capacitors_and_start():
    rows = track.drive_lines([0.4], [0.0], 1e-9, (100e3, 1e-12), release=3e-9)
    assert "Bdacp dacp vtrkp I=(v(dacp)-v(vtrkp))/(time < 3.00000e-09 ? 1 : 100000)" in rows
    assert "Bdacn dacn vtrkn I=(v(dacn)-v(vtrkn))/(time < 3.00000e-09 ? 1 : 100000)" in rows
    assert "Ctrkp vtrkp 0 1e-12" in rows and "Etrkn dacn 0 vdd dacp 1" in rows
    assert rows[-1] == ".ic v(vtrkp)=0.4 v(vtrkn)={vdd-0.4}"
    with pytest.raises(line.MeasureError):
        track.drive_lines([0.4], [0.0], 1e-9, (0.0, 1e-12))


def test_level_windows_are_the_last_period_and_a_half():
    starts, windows, stop = track.level_schedule([0.0, 0.1], cycles=4, start_cycles=6)
    assert starts == pytest.approx([3e-9, 5e-9])
    assert windows[1] == pytest.approx((6.25e-9, 7e-9)) and stop == pytest.approx(7e-9)


# measurements

def test_steepest_slope_and_its_sign():
    levels = [0.0, 0.1, 0.2, 0.3]
    assert track.steepest(levels, [500, 502, 540, 550]) == pytest.approx((380.0, 0.1, 0.2))
    assert track.steepest(levels, [550, 540, 502, 500]) == pytest.approx((-380.0, 0.1, 0.2))
    assert track.steepest(levels, [500, 540, 542, 550]) == pytest.approx((400.0, 0.0, 0.1))


def test_steepest_skips_lost_levels_and_fails_without_a_pair():
    assert track.steepest([0.0, 0.1, 0.2, 0.3], [500, None, 530, 560])[0] == pytest.approx(300.0)
    with pytest.raises(line.MeasureError):
        track.steepest([0.0, 0.1, 0.2], [500, None, 530])
    with pytest.raises(line.MeasureError):
        track.steepest([0.2, 0.1], [500, 510])


def step_wave(tau, size=0.02, ripple=0.003, span=24e-9):
    time = np.arange(0, span, 1e-12)
    step = 3e-9
    level = 0.4 + size * np.clip(1 - np.exp(-(time - step) / tau), 0, None)
    return time, level + ripple * np.sin(2 * np.pi * time / PERIOD), step


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_first_order_fit_finds_the_time_constant_under_ripple(tau):
    time, value, step = step_wave(tau)
    found, final, before = track.first_order_fit(time, value, step, PERIOD)
    assert found == pytest.approx(tau, rel=0.03)
    assert final - before == pytest.approx(0.02, rel=0.03)


def test_first_order_fit_fails_on_a_flat_or_short_wave():
    time, value, step = step_wave(2e-9, size=0.0)
    with pytest.raises(line.MeasureError):
        track.first_order_fit(time, value, step, PERIOD)
    time, value, step = step_wave(40e-9, span=8e-9)
    with pytest.raises(line.MeasureError):
        track.first_order_fit(time, value, step, PERIOD)


def test_ripple_is_peak_to_peak():
    time = np.arange(0, 2e-9, 1e-12)
    value = 0.35 + 0.004 * np.sin(2 * np.pi * time / PERIOD)
    assert track.ripple(time, value, 0.5e-9, 1.5e-9) == pytest.approx(0.008, rel=1e-3)
    with pytest.raises(line.MeasureError):
        track.ripple(time, value, 3e-9, 4e-9)


def test_period_delays_follow_a_moving_line():
    stage = [60e-12, 62e-12, 58e-12, 61e-12, 63e-12, 59e-12, 60e-12, 64e-12]
    offsets = np.concatenate([[0.0], np.cumsum(stage)])
    edges = 100e-12 + PERIOD * np.arange(8)
    grow = 1 + 0.01 * np.arange(8)
    taps = [edges + grow * offset for offset in offsets]
    delays = track.period_delays(taps, 0.0, 3, PERIOD)
    # later stages of a window may carry the edge before, so a moving line reads within a step
    assert delays == pytest.approx([sum(stage) * g for g in grow[:3]], abs=1e-12)
    assert delays[2] - delays[0] == pytest.approx(0.02 * sum(stage), abs=1e-12)


def test_duty_of_a_shifted_square():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.where((time % PERIOD) < 0.45 * PERIOD, 1.0, -1.0)
    assert track.duty(time, wave, 0.0, PERIOD) == pytest.approx(0.45, abs=0.005)
    assert track.duty(time, -wave, 0.0, PERIOD) == pytest.approx(0.55, abs=0.005)


def test_default_levels_end_at_vdd():
    assert track.default_levels(0.735) == pytest.approx((0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.735))
    assert track.default_levels(0.7) == pytest.approx((0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7))


def test_read_waves_checks_its_columns(tmp_path):
    path = tmp_path / "track.dat"
    np.savetxt(path, np.zeros((200, track.LINE_COLUMNS)))
    with pytest.raises(line.MeasureError):
        track.read_waves(path)
    with pytest.raises(line.MeasureError):
        track.read_waves(CASES / "track_wrdata_garbled.txt")
    with pytest.raises(line.MeasureError):
        track.read_waves(tmp_path / "missing.dat")


# tracking span coverage

def span_case(monkeypatch, hot_reach, cold_reach):
    monkeypatch.setattr(track, "SPAN_ENDS", {"ff": ("ff_cold", "ff_hot")})
    placed = {"ff_cold": {"placements": {"500.000": {"track": 9, "dac": 896}}},
              "ff_hot": {"placements": {"500.000": {"track": 0, "dac": 768}}}}
    reached = {"ff_cold": {"reach": {"500.000": {"0": cold_reach, "9": (286.4, 691.3, 500.0)}}},
               "ff_hot": {"reach": {"500.000": {"0": (279.4, 815.6, 500.0), "9": hot_reach}}}}
    return placed, reached


def test_each_placement_is_read_at_the_other_end(monkeypatch):
    placed, reached = span_case(monkeypatch, (360.8, 804.1, 1000.0), (206.2, 480.0, 500.0))
    rows = track.coverage_rows(placed, reached, (500.0,))
    assert [(row["placed_at"], row["end"], row["track_coarse"]) for row in rows] == [
        ("ff_cold", "ff_hot", 9), ("ff_hot", "ff_cold", 0)]
    cold, hot = rows
    assert (cold["low_ps"], cold["high_ps"], cold["high_period_ps"]) == (360.8, 804.1, 1000.0)
    assert cold["room_below_ps"] == pytest.approx(139.2) and cold["room_above_ps"] == pytest.approx(304.1)
    assert cold["covered"] == 1
    assert hot["room_below_ps"] == pytest.approx(293.8) and hot["room_above_ps"] == pytest.approx(-20.0)
    assert hot["covered"] == 0 and hot["place_dac"] == 768 and hot["frequency_ghz"] == 2.0


def test_a_reach_above_the_period_is_not_covered(monkeypatch):
    placed, reached = span_case(monkeypatch, (520.0, 804.1, 500.0), (206.2, 544.4, 500.0))
    cold, hot = track.coverage_rows(placed, reached, (500.0,))
    assert cold["covered"] == 0 and cold["room_below_ps"] == pytest.approx(-20.0)
    assert hot["covered"] == 1 and hot["room_above_ps"] == pytest.approx(44.4)


def test_a_missing_reach_fails(monkeypatch):
    placed, reached = span_case(monkeypatch, (360.8, 804.1, 1000.0), (206.2, 480.0, 500.0))
    del reached["ff_cold"]["reach"]["500.000"]["0"]
    with pytest.raises(KeyError):
        track.coverage_rows(placed, reached, (500.0,))
