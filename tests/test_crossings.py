"""Crossing headers, and the crossings report on recorded runs with known answers."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cacsam_sim as sim  # noqa: E402
import crossings  # noqa: E402
import line  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def own_setup(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    return tmp_path


def header_values(text):
    values = dict(line.split("=", 1) for line in text.splitlines() if line.startswith(".param"))
    return {key.split()[-1]: float(value) for key, value in values.items() if key.split()[-1] != "vdd"} | {
        "vdd": float(values[".param vdd"]), "temp": float(text.split(".temp ")[1].split()[0]),
        "model": text.split("models/ngspice/")[1].split()[0]}


def test_crossing_values_reach_the_header(own_setup):
    want = {"ss_0v665_m40c": ("7nm_SS.pm", 0.665, -40, 1.10, 1.15),
            "ff_0v665_105c": ("7nm_FF.pm", 0.665, 105, 0.90, 0.85),
            "ss_0v665_105c_rc_fast": ("7nm_SS.pm", 0.665, 105, 0.90, 0.85),
            "ff_0v735_m40c_rc_slow": ("7nm_FF.pm", 0.735, -40, 1.10, 1.15),
            "tt_0v70_m40c": ("7nm_TT.pm", 0.70, -40, 1.0, 1.0),
            "tt_0v70_105c": ("7nm_TT.pm", 0.70, 105, 1.0, 1.0),
            "ss_0v735_m40c": ("7nm_SS.pm", 0.735, -40, 1.10, 1.15),
            "ss_0v735_105c": ("7nm_SS.pm", 0.735, 105, 1.10, 1.15),
            "ff_0v665_m40c": ("7nm_FF.pm", 0.665, -40, 0.90, 0.85),
            "ff_0v735_105c": ("7nm_FF.pm", 0.735, 105, 0.90, 0.85)}
    assert set(sim.crossings()) == set(want)
    for name, (model, vdd, temp, c_spread, r_spread) in want.items():
        setup = sim.setup(own_setup / name, name)
        got = header_values(setup.header.read_text())
        assert setup.corner == name
        assert (got["model"], got["vdd"], got["temp"]) == (model, vdd, temp)
        assert (got["c_spread"], got["r_spread"], got["wire_scale"]) == (c_spread, r_spread, 1)


def test_doubled_wires_reach_a_crossing_header(own_setup):
    setup = sim.setup(own_setup, "ff_0v665_105c", wires=2)
    assert header_values(setup.header.read_text())["wire_scale"] == 2


def test_unknown_crossing_fails(own_setup):
    with pytest.raises(sim.SimError, match="nokit_0v70_25c"):
        sim.setup(own_setup, "nokit_0v70_25c")
    with pytest.raises(sim.SimError):
        sim.corner_params("ss_0v665_m40")


def test_crossings_stay_inside_the_ranges_and_apart_from_the_corners():
    assert not set(sim.crossings()) & set(sim.corners())
    for name, entry in sim.crossings().items():
        assert 0.665 <= entry["vdd"] <= 0.735 and -40 <= entry["temp"] <= 105, name
        assert 0.90 <= entry["params"]["c_spread"] <= 1.10 and 0.85 <= entry["params"]["r_spread"] <= 1.15, name
    assert sim.corner_params("ss_0v665_105c")[3]["c_spread"] == 1.10


# judgement

def test_judge_both_sides_of_each_limit():
    upper = {"name": "line_delay_min", "max": 410}
    lower = {"name": "line_delay_max", "min": 610}
    window = {"name": "outbuf_duty", "min": 45, "max": 55}
    assert crossings.judge(upper, 294.2) == "met" and crossings.judge(upper, 410.5) == "missed"
    assert crossings.judge(lower, 687.2) == "met" and crossings.judge(lower, 596.0) == "missed"
    assert [crossings.judge(window, value) for value in (44.9, 52.2, 55.1)] == ["missed", "met", "missed"]
    assert crossings.judge(upper, math.nan) == "missed"


def test_typical_rows_inform_and_stretch_rows_gate_nothing():
    typical = {"name": "outbuf_delay_sigma", "max": 0.45, "corners": ["tt_0v70_25c"]}
    slow = {"name": "coarse_step", "max": 25, "corners": ["ss_0v665_105c"]}
    stretch = {"name": "code_dither_stretch", "max": 2, "stretch": True}
    assert crossings.judge(typical, 0.9) == "info"
    assert crossings.judge(slow, 26) == "missed"
    assert crossings.judge(stretch, 3) == "stretch missed"


def test_rows_of_a_bench_come_from_both_files():
    names = {row["name"] for row in crossings.rows("line")}
    assert {"line_delay_min", "line_delay_max", "coarse_step"} <= names
    assert "tap_spacing_error" not in names
    assert {row["name"] for row in crossings.rows("bias")} == {"por_holds", "por_delay", "reset_follow"}


def test_parse_figures_reads_a_bench_output():
    figures = crossings.parse_figures((CASES / "crossings_bias_output.txt").read_text())
    assert figures == {"por_delay_ns": 69.5, "por_ok": 1, "reset_follow_ns": 0.05, "cpu_minutes": 0.23}


def test_parse_figures_fails_on_garbled_or_empty_output():
    with pytest.raises(crossings.CrossingError, match="line 4"):
        crossings.parse_figures((CASES / "crossings_detector_output_garbled.txt").read_text())
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("# clk_logic from cacsam_div4 on ref\n")


# tracked point from a line run

def band_run(folder, band, levels):
    """A band run's table with vddl held at one level in each fine code's window."""
    steps = [(band, fine, line.PERIOD_PS, line.BAND_CYCLES) for fine in line.LINE_BAND_FINE_CODES]
    starts, _, _, stop = line.step_windows(steps, line.BAND_START_CYCLES)
    time = np.arange(0, stop, 1e-12)
    vddl = np.full(time.shape, levels[0])
    for start, level in zip(starts, levels):
        vddl[time >= start] = level
    data = np.zeros((len(time), 24))
    data[:, 0::2] = time[:, None]
    data[:, 19] = vddl
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "line_band.dat", data[::5])
    (folder / "stdout.log").write_text(f"delay_min_ps = 290\nlock_band = {band}\ncpu_minutes = 12\n")


def test_tracked_point_takes_vddl_at_fine_127(tmp_path):
    band_run(tmp_path, 9, [0.628, 0.621, 0.610, 0.592, 0.562])
    assert crossings.tracked_point(tmp_path) == (9, pytest.approx(0.562, abs=2e-4))
    band_run(tmp_path, 30, [0.50, 0.55, 0.60, 0.65, 0.70])
    assert crossings.tracked_point(tmp_path) == (30, pytest.approx(0.70, abs=2e-4))


def test_tracked_point_fails_without_a_whole_line_run(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.tracked_point(tmp_path)
    band_run(tmp_path, 9, [0.628, 0.621, 0.610, 0.592, 0.562])
    data = np.loadtxt(tmp_path / "line_band.dat")
    np.savetxt(tmp_path / "line_band.dat", data[: len(data) // 2])
    with pytest.raises(crossings.CrossingError, match="fine 127"):
        crossings.tracked_point(tmp_path)
    (tmp_path / "stdout.log").write_text("delay_min_ps = 290\n")
    with pytest.raises(crossings.CrossingError, match="lock band"):
        crossings.tracked_point(tmp_path)


# report

def recorded(out, crossing, bench, output, returncode=0):
    folder = out / crossing / bench
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"returncode": returncode, "commit": "abc1234",
                                                    "date": "now", "wall_minutes": 1.0}))
    (folder / "stdout.log").write_text(output)
    (folder / "stderr.log").write_text("bias bench failed: por_n never rises\n" if returncode else "")


def test_report_counts_misses_and_failed_runs(tmp_path, capsys):
    good = (CASES / "crossings_bias_output.txt").read_text()
    recorded(tmp_path, "ss_0v665_m40c", "bias", good)
    assert crossings.report(["ss_0v665_m40c"], ["bias"], tmp_path) == 0
    assert "por_delay 20 to 200 ns met" in capsys.readouterr().out

    recorded(tmp_path, "ff_0v665_105c", "bias", good.replace("69.5", "250"))
    recorded(tmp_path, "ss_0v665_105c_rc_fast", "bias", good.replace("reset_follow_ns = 0.05\n", ""))
    recorded(tmp_path, "ff_0v735_m40c_rc_slow", "bias", "", returncode=1)
    assert crossings.report(["ff_0v665_105c"], ["bias"], tmp_path) == 1
    assert crossings.report(["ss_0v665_105c_rc_fast"], ["bias"], tmp_path) == 1
    assert crossings.report(["ff_0v735_m40c_rc_slow"], ["bias"], tmp_path) == 1
    assert crossings.report(["ss_0v665_m40c"], ["bias", "div4"], tmp_path) == 1
    out = capsys.readouterr().out
    assert "por_delay 20 to 200 ns missed" in out and "reset_follow_ns: not printed" in out
    assert "failed: bias bench failed" in out and "div4: not run" in out


# bench arguments off the locked corners

def test_buffer_point_is_given_or_known():
    import outbuf
    assert outbuf.tracked_point("tt_0v70_25c") == (19, 0.588)
    assert outbuf.tracked_point("ss_0v665_m40c", 12, 0.571) == (12, 0.571)
    with pytest.raises(outbuf.MeasureError, match="--coarse"):
        outbuf.tracked_point("ss_0v665_m40c")
    with pytest.raises(outbuf.MeasureError):
        outbuf.tracked_point("ss_0v665_m40c", 12)
    with pytest.raises(outbuf.MeasureError):
        outbuf.tracked_point("ss_0v665_m40c", 64, 0.571)


def test_stand_in_divider_delay_is_needed_only_without_a_divider(tmp_path):
    import detector
    netlist = tmp_path / "cells.spice"
    setup = sim.Setup("ss_0v665_m40c", tmp_path / "header.spice", netlist, tmp_path, {})
    netlist.write_text(".subckt cacsam_div4 clk clk_logic vdd vss\n.ends\n")
    assert detector.stand_in_delay(setup) is None
    netlist.write_text(".subckt cacsam_bbpd ref fb\n.ends\n")
    with pytest.raises(detector.MeasureError, match="--clock-delay"):
        detector.stand_in_delay(setup)
    assert detector.stand_in_delay(setup, 80.0) == 80.0
    setup.corner = "ss_0v665_105c"
    assert detector.stand_in_delay(setup) == 101.0


def test_report_passes_over_a_typical_row_that_is_not_printed(tmp_path, capsys, monkeypatch):
    output = "tap_delay_ps = 20\nout_duty_pct = 52\nmin_pulse_pct = 47\nrunt_count = 0\ngate_errors = 0\n"
    recorded(tmp_path, "ss_0v665_m40c", "outbuf", output)
    held = crossings.rows("outbuf") + [{"name": "outbuf_delay_sigma", "figure": "outbuf.delay_sigma_ps", "max": 0.45,
                                        "corners": ["tt_0v70_25c"]}]
    monkeypatch.setattr(crossings, "rows", lambda bench: held)
    assert crossings.report(["ss_0v665_m40c"], ["outbuf"], tmp_path) == 0
    assert "outbuf_delay_sigma is held at tt_0v70_25c alone" in capsys.readouterr().out


def test_top_code_falls_back_to_slower_inputs(monkeypatch):
    delays = {1000.0: None, 2000.0: 1006.0}
    monkeypatch.setattr(line, "sweep", lambda setup, name, codes, cycles, period: ([(63, 127, delays[period])], None))
    assert line.top_code(None) == (1006.0, 2000.0)
    delays[1000.0] = 1003.5
    assert line.top_code(None) == (1003.5, 1000.0)
    delays.update({1000.0: None, 2000.0: None})
    with pytest.raises(line.MeasureError, match="2000"):
        line.top_code(None)
