"""Reading the logic flow's reports: slack, routing, area and power."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "flow" / "good"


@pytest.fixture
def reports(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def test_figures_of_a_known_run(reports):
    out = flow.figures(reports)
    assert out["setup_slack_slow_ns"] == pytest.approx(0.0597438)
    assert out["hold_slack_slow_ns"] == pytest.approx(0.0619349)
    assert out["setup_slack_fast_ns"] == pytest.approx(0.879127)
    assert out["hold_slack_fast_ns"] == pytest.approx(-0.0193194)
    assert out["unconstrained_endpoints_slow"] == 3
    assert out["unconstrained_endpoints_fast"] == 0
    assert out["route_violations"] == 2
    assert out["cell_area_um2"] == pytest.approx(423)
    assert out["registers_without_activity"] == 0
    assert out["registers"] == 6
    assert out["logic_power_mw"] == pytest.approx(0.567)


def test_slow_and_fast_are_not_swapped(reports):
    slow = (reports / "sta_slow.log").read_text()
    (reports / "sta_slow.log").write_text((reports / "sta_fast.log").read_text())
    (reports / "sta_fast.log").write_text(slow)
    out = flow.figures(reports)
    assert out["setup_slack_slow_ns"] == pytest.approx(0.879127)
    assert out["hold_slack_fast_ns"] == pytest.approx(0.0619349)


def test_nanosecond_units_are_not_scaled():
    log = " time 1ns\ncacsam_setup_slack 0.25\ncacsam_hold_slack -0.5\ncacsam_sta_complete\n"
    assert flow.slacks_ns(log) == (0.25, -0.5)


def test_unknown_time_unit_fails():
    log = " time 10ps\ncacsam_setup_slack 25\ncacsam_hold_slack 5\ncacsam_sta_complete\n"
    with pytest.raises(flow.ReportError):
        flow.slacks_ns(log)


@pytest.mark.parametrize("name", ["sta_slow.log", "sta_fast.log", "sta_typical.log",
                                  "logs/asap7/cacsam_logic/base/5_2_route.json", "activity/activity.tcl"])
def test_missing_report_fails(reports, name):
    (reports / name).unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(reports)


@pytest.mark.parametrize("cut", ["cacsam_sta_complete", "cacsam_hold_slack", " time 1ps", "Design area", "(Watts)",
                                 "Total  ", "Annotated pins:", "cacsam_register"])
def test_report_without_its_section_fails(reports, cut):
    path = reports / "sta_typical.log"
    path.write_text("\n".join(line for line in path.read_text().split("\n") if cut not in line))
    with pytest.raises(flow.ReportError):
        flow.figures(reports)


def test_garbled_slack_fails(reports):
    path = reports / "sta_fast.log"
    path.write_text(path.read_text().replace("879.127000", "INF"))
    with pytest.raises(flow.ReportError):
        flow.figures(reports)


def test_unparsed_slack_fails(reports):
    path = reports / "sta_fast.log"
    path.write_text(path.read_text().replace("879.127000", "879.1.27"))
    with pytest.raises(ValueError):
        flow.figures(reports)


def test_two_slack_lines_fail(reports):
    path = reports / "sta_slow.log"
    path.write_text(path.read_text() + "cacsam_setup_slack -3.0\n")
    with pytest.raises(flow.ReportError):
        flow.figures(reports)


def test_route_metrics_without_the_count_fail(reports):
    (reports / "logs/asap7/cacsam_logic/base/5_2_route.json").write_text('{"detailedroute__route__wirelength": 8229}')
    with pytest.raises(flow.ReportError):
        flow.figures(reports)


def test_register_without_activity_is_counted(reports):
    # one register of the design that the file leaves out, and one pin that the file names but STA lacks
    path = reports / "sta_typical.log"
    path.write_text(path.read_text().replace(" user therm.u[1]$_DFF_P_/Q\n", ""))
    assert flow.figures(reports)["registers_without_activity"] == 2
    activity = reports / "activity" / "activity.tcl"
    activity.write_text(activity.read_text().replace("-pins {therm.u\\[1\\]$_DFF_P_/Q}", "-pins {therm.u\\[9\\]$_DFF_P_/Q}"))
    assert flow.figures(reports)["registers_without_activity"] == 2
    path.write_text(path.read_text() + "cacsam_register extra$_DFF_P_\n")
    assert flow.figures(reports)["registers_without_activity"] == 3


def test_most_registers_without_activity_fail(reports):
    path = reports / "sta_typical.log"
    text = path.read_text()
    for pin in ("therm.u[1]$_DFF_P_/Q", "regs.enable$_DFFE_PN1P_/QN", "therm.u[2]$_DFF_P_/Q", "filter.a1[2]$_DFFE_PN0P_/QN"):
        text = text.replace(f" user {pin}\n", "")
    path.write_text(text)
    with pytest.raises(flow.ReportError):
        flow.figures(reports)


def test_activity_file_without_register_pins_fails(reports):
    activity = reports / "activity" / "activity.tcl"
    activity.write_text("\n".join(line for line in activity.read_text().split("\n") if "-pins" not in line))
    with pytest.raises(flow.ReportError):
        flow.figures(reports)
