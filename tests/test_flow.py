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
    assert out["pins_without_activity"] == 0
    assert out["pins"] == 12
    assert out["registers_without_activity"] == 0
    assert out["registers"] == 6
    assert out["logic_power_mw"] == pytest.approx(0.423)
    assert out["logic_power_propagated_mw"] == pytest.approx(0.567)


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
                                  "logs/asap7/cacsam_logic/base/5_2_route.json"])
def test_missing_report_fails(reports, name):
    (reports / name).unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(reports)


@pytest.mark.parametrize("cut", ["cacsam_sta_complete", "cacsam_hold_slack", " time 1ps", "Design area", "(Watts)",
                                 "Total  ", "Annotated pins:", "cacsam_register_pin", "cacsam_power simulated",
                                 "cacsam_power propagated", "unannotated  "])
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


def annotation(path, missed, origin="unannotated"):
    """The TT log with some pins dropped from the dump's listing and counted under another origin."""
    text = path.read_text()
    for pin in missed:
        assert f"  vcd {pin}\n" in text
        text = text.replace(f"  vcd {pin}\n", "")
    counts = f"{origin} {len(missed):12d}\n" + ("unannotated     0\n" if origin != "unannotated" else "")
    text = text.replace("vcd           12\nunannotated     0\n", f"vcd {12 - len(missed):12d}\n{counts}")
    path.write_text(text)


def test_swapped_power_reports_swap_the_figures(reports):
    path = reports / "sta_typical.log"
    text = path.read_text().replace("cacsam_power propagated", "cacsam_power other")
    text = text.replace("cacsam_power simulated", "cacsam_power propagated").replace("cacsam_power other",
                                                                                    "cacsam_power simulated")
    path.write_text(text)
    out = flow.figures(reports)
    assert out["logic_power_mw"] == pytest.approx(0.567)
    assert out["logic_power_propagated_mw"] == pytest.approx(0.423)


def test_two_simulated_power_reports_fail(reports):
    path = reports / "sta_typical.log"
    path.write_text(path.read_text().replace("cacsam_power propagated", "cacsam_power simulated"))
    with pytest.raises(flow.ReportError):
        flow.figures(reports)


@pytest.mark.parametrize("origin", ["unannotated", "input"])
def test_register_without_activity_from_the_dump_is_counted(reports, origin):
    # a register output that the dump missed, left without activity or with the activity file's
    annotation(reports / "sta_typical.log", ["therm.u[1]$_DFF_P_/Q"], origin)
    out = flow.figures(reports)
    assert (out["registers_without_activity"], out["pins_without_activity"]) == (1, 1)


def test_pin_that_is_no_register_output_is_not_counted(reports):
    annotation(reports / "sta_typical.log", ["late", "filter.a1[0]$_DFFE_PN0P__12/H"])
    out = flow.figures(reports)
    assert (out["registers_without_activity"], out["pins_without_activity"]) == (0, 2)


def test_register_of_the_design_without_its_pin_in_the_listing_is_counted(reports):
    path = reports / "sta_typical.log"
    path.write_text(path.read_text().replace("cacsam_power simulated",
                                             "cacsam_register_pin extra$_DFF_P_/Q\ncacsam_power simulated"))
    out = flow.figures(reports)
    assert (out["registers_without_activity"], out["registers"]) == (1, 7)


def test_half_the_pins_from_the_dump_pass_and_fewer_fail(reports):
    pins = ["clk_hk", "early", "late", "rst_n", "therm.u[1]$_DFF_P_/Q", "therm.u[2]$_DFF_P_/Q"]
    half = reports.parent / "half"
    shutil.copytree(reports, half)
    annotation(half / "sta_typical.log", pins)
    assert flow.figures(half)["pins_without_activity"] == 6
    annotation(reports / "sta_typical.log", pins + ["filter.a1[1]$_DFFE_PN0P_/QN"])
    with pytest.raises(flow.ReportError):
        flow.figures(reports)


def test_listing_that_disagrees_with_its_summary_fails(reports):
    path = reports / "sta_typical.log"
    path.write_text(path.read_text().replace("  vcd late\n", ""))
    with pytest.raises(flow.ReportError):
        flow.figures(reports)
