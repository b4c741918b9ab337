"""Switching activity of the logic in lock: toggles from a VCD, registers from the netlist, OpenSTA lines."""

import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import activity  # noqa: E402

CASES = ROOT / "tests" / "cases" / "activity"
KNOWN_VCD = CASES / "known.vcd"
KNOWN_NETLIST = CASES / "known.v"
SYNTHETIC_TRACE = ROOT / "tests" / "cases" / "startup_trace_synthetic.json"

# the hand-written dump: clk_logic every 10 ps, clk_hk every 40 ps, window of 8 logic cycles
START, STOP, PERIOD = 20, 100, 10


def edited(tmp_path, old, new, count=1):
    text = KNOWN_VCD.read_text()
    assert old in text
    path = tmp_path / "edited.vcd"
    path.write_text(text.replace(old, new, count))
    return path


def known_measure(vcd=KNOWN_VCD, period=PERIOD):
    registers, _, inputs = activity.read_netlist(KNOWN_NETLIST)
    return activity.measure(vcd, registers, inputs, START, STOP, period)


def by_name(pins):
    return {register.rtl_name: value for register, value in pins.items()}


def test_known_toggles():
    names = ["clk_logic", "clk_hk", "early", "toggle", "pulse", "hk", "filter.u[1]", "filter.u[2]", "filter.u[3]",
             "snap[2]", "absent"]
    toggles = activity.read_vcd(KNOWN_VCD, names, START, STOP)
    found = {name: (record.transitions, record.rises, record.high_ps) for name, record in toggles.items()}
    assert found == {
        "clk_logic": (16, 8, 40), "clk_hk": (4, 2, 40), "early": (2, 1, 60), "toggle": (8, 4, 40),
        "pulse": (4, 2, 20), "hk": (2, 1, 40), "filter.u[1]": (1, 1, 50), "filter.u[2]": (2, 1, 40),
        "filter.u[3]": (0, 0, 0), "snap[2]": (0, 0, 80)}


def test_known_activity_per_logic_cycle():
    ports, pins, missing, cycles = known_measure()
    assert cycles == 8
    assert ports == {"early": (0.25, 0.75), "snap[1]": (0.0, 0.0), "snap[2]": (0.0, 1.0)}
    values = by_name(pins)
    assert values["toggle"] == (1.0, 0.5)
    assert values["pulse"] == (0.5, 0.25)
    assert values["filter.u[2]"] == (0.25, 0.5)
    # QN pins carry the complement, so the duty turns over
    assert values["filter.u[1]"] == (0.125, 0.375)
    # a clk_hk register counts against clk_logic cycles as well
    assert values["hk"] == (0.25, 0.5)
    assert [register.instance for register in missing] == ["lost$_DFF_P_"]


def test_swapped_clocks_fail(tmp_path):
    swapped = edited(tmp_path, '$var wire 1 ! clk_logic $end\n$var wire 1 " clk_hk $end',
                     '$var wire 1 ! clk_hk $end\n$var wire 1 " clk_logic $end')
    with pytest.raises(activity.ActivityError):
        known_measure(swapped)


def test_clock_of_another_period_fails():
    with pytest.raises(activity.ActivityError):
        known_measure(period=2 * PERIOD)


def test_zero_time_glitch_is_no_transition(tmp_path):
    # hk goes 0 then 1 within the step at 60 ps; without the glitch it stays at 1 from 40 ps
    plain = edited(tmp_path, "0'\n1'\n", "")
    toggles = activity.read_vcd(plain, ["hk"], START, STOP)
    assert toggles["hk"].transitions == 2


def test_unknown_before_the_window_is_allowed_but_not_inside(tmp_path):
    assert activity.read_vcd(KNOWN_VCD, ["early"], START, STOP)["early"].transitions == 2
    late = edited(tmp_path, "#10\n1!\n1#\n", "#10\n1!\n")
    with pytest.raises(activity.ActivityError):
        activity.read_vcd(late, ["early"], START, STOP)


def test_first_known_value_at_the_window_start_is_no_transition(tmp_path):
    # early stays unknown until exactly the start of the window
    path = edited(tmp_path, "#10\n1!\n1#\n", "#10\n1!\n")
    path.write_text(path.read_text().replace("#20\n1!\n", "#20\n1!\n1#\n", 1))
    toggles = activity.read_vcd(path, ["early"], START, STOP)
    assert (toggles["early"].transitions, toggles["early"].high_ps) == (2, 60)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(activity.ActivityError):
        activity.read_vcd(tmp_path / "none.vcd", ["toggle"], START, STOP)


@pytest.mark.parametrize("old, new", [
    ("$enddefinitions $end", ""),
    ("#55\n", "#55\nsomething\n"),
    ("#55\n", "#5x5\n"),
    ("1%\n", "1?\n"),
    ("b11 (", "b1q1 ("),
    ("1ps", "3ps"),
    ("#100\n1!\n0\"\n0%\n#105\n0!\n#110\n1!\n1%\n#120\n1!\n1\"\n", ""),
    ("#40\n", "#4\n"),
    ("$upscope $end\n$upscope $end", "$upscope $end"),
])
def test_garbled_vcd_fails(tmp_path, old, new):
    with pytest.raises(activity.ActivityError):
        activity.read_vcd(edited(tmp_path, old, new), ["toggle", "filter.u[1]"], START, STOP)


def test_truncated_vcd_fails(tmp_path):
    path = tmp_path / "cut.vcd"
    text = KNOWN_VCD.read_text()
    path.write_text(text[:text.index("#70")])
    with pytest.raises(activity.ActivityError):
        activity.read_vcd(path, ["toggle"], START, STOP)


def test_netlist_registers_ties_and_inputs():
    registers, ties, inputs = activity.read_netlist(KNOWN_NETLIST)
    assert [(register.instance, register.cell, register.pin) for register in registers] == [
        ("toggle$_DFF_P_", "DFFHQNx1_ASAP7_75t_R", "QN"),
        ("pulse$_DFF_P_", "DFFHQx4_ASAP7_75t_R", "Q"),
        ("filter.u[1]$_DFFE_PN0P_", "DFFASRHQNx1_ASAP7_75t_R", "QN"),
        ("filter.u[2]$_DFF_P_", "DFFHQx4_ASAP7_75t_R", "Q"),
        ("hk$_DFF_P_", "DFFHQNx1_ASAP7_75t_R", "QN"),
        ("lost$_DFF_P_", "DFFHQNx1_ASAP7_75t_R", "QN")]
    assert registers[2].rtl_name == "filter.u[1]"
    assert [(tie.instance, tie.pin, tie.level) for tie in ties] == [("filter.u[1]$_DFFE_PN0P__1", "H", 1),
                                                                    ("_09_", "L", 0)]
    assert inputs == ["clk_hk", "clk_logic", "early", "snap[1]", "snap[2]"]


def test_bad_netlists_fail(tmp_path):
    with pytest.raises(activity.ActivityError):
        activity.read_netlist(tmp_path / "none.v")
    text = KNOWN_NETLIST.read_text()
    unconnected = tmp_path / "unconnected.v"
    unconnected.write_text(text.replace(".Q(pulse)", ".Q()"))
    with pytest.raises(activity.ActivityError):
        activity.read_netlist(unconnected)
    loose_tie = tmp_path / "loose_tie.v"
    loose_tie.write_text(text.replace(".L(_10_)", ".L()"))
    with pytest.raises(activity.ActivityError):
        activity.read_netlist(loose_tie)
    empty = tmp_path / "empty.v"
    empty.write_text("module cacsam_logic (a);\n input a;\nendmodule\n")
    with pytest.raises(activity.ActivityError):
        activity.read_netlist(empty)


def test_most_registers_unmatched_fail():
    registers, _, _ = activity.read_netlist(KNOWN_NETLIST)
    activity.check_matched(registers[:3], registers)
    with pytest.raises(activity.ActivityError):
        activity.check_matched(registers[:4], registers)


def test_tcl_lines():
    ports, pins, _, _ = known_measure()
    _, ties, _ = activity.read_netlist(KNOWN_NETLIST)
    text = activity.tcl(ports, pins, ties, PERIOD, ["a known dump"])
    lines = text.splitlines()
    assert lines[0] == "# a known dump"
    assert "10e-12" in lines[1] and "get_clocks clk_logic" in lines[1]
    assert "set_power_activity -input_ports {early} -activity 0.25 -duty 0.75 -clock clk_logic" in lines
    assert ("set_power_activity -pins {filter.u\\[1\\]$_DFFE_PN0P_/QN} -activity 0.125 -duty 0.375 "
            "-clock clk_logic") in lines
    assert sum(line.startswith("set_power_activity -pins") for line in lines) == 7
    assert "set_power_activity -pins {filter.u\\[1\\]$_DFFE_PN0P__1/H} -activity 0 -duty 1 -clock clk_logic" in lines
    assert "set_power_activity -pins {_09_/L} -activity 0 -duty 0 -clock clk_logic" in lines
    with pytest.raises(activity.ActivityError):
        activity.pattern("odd name[0]")


def long_trace(extra_cycles):
    result = json.loads(SYNTHETIC_TRACE.read_text())
    last = result["logic"][-1]
    for cycle in range(1, extra_cycles + 1):
        result["logic"].append({**last, "time_ps": last["time_ps"] + cycle * result["logic_period_ps"]})
    return result


def test_lock_window_from_the_cycle_after_the_outputs_open():
    result = long_trace(600)
    start, stop, cycles = activity.lock_window(result)
    assert start == 80000
    assert stop == 86000 + 600 * 2000
    assert cycles == 603


def test_short_or_broken_lock_fails():
    with pytest.raises(activity.ActivityError):
        activity.lock_window(long_trace(400))
    broken = long_trace(600)
    broken["logic"][-100] = {**broken["logic"][-100], "locked": 0, "oe": 0}
    with pytest.raises(activity.ActivityError):
        activity.lock_window(copy.deepcopy(broken))


def test_rtl_run_gives_activity_to_real_register_names(tmp_path):
    netlist = tmp_path / "part.v"
    netlist.write_text(
        "module cacsam_logic (clk_hk, clk_logic, early, late, rst_n);\n"
        " input clk_hk;\n input clk_logic;\n input early;\n input late;\n input rst_n;\n"
        " DFFASRHQNx1_ASAP7_75t_R \\filter.a1[0]$_DFFE_PN0P_  (.CLK(clk_logic), .D(a), .QN(b), .RESETN(c), .SETN(d));\n"
        " DFFHQx4_ASAP7_75t_R \\therm.u[1]$_DFF_P_  (.CLK(clk_logic), .D(e), .Q(f));\n"
        " DFFASRHQNx1_ASAP7_75t_R \\regs.enable$_DFFE_PN1P_  (.CLK(clk_hk), .D(g), .QN(h), .RESETN(i), .SETN(j));\n"
        " DFFHQNx1_ASAP7_75t_R \\nowhere$_DFF_P_  (.CLK(clk_logic), .D(k), .QN(l));\n"
        "endmodule\n")
    assert activity.main(["--netlist", str(netlist), "--out", str(tmp_path / "run")]) == 0
    lines = (tmp_path / "run" / "activity.tcl").read_text().splitlines()
    pins = [line for line in lines if line.startswith("set_power_activity -pins")]
    assert len(pins) == 3
    assert not any("nowhere" in line for line in lines)
    # the loop filter moves in lock, and the enable register holds its reset value 1, so its QN is low
    assert not any(line.startswith("set_power_activity -pins {filter.a1\\[0\\]") and " -activity 0 " in line
                   for line in pins)
    assert ("set_power_activity -pins {regs.enable$_DFFE_PN1P_/QN} -activity 0 -duty 0 -clock clk_logic"
            in lines)
    assert "set_power_activity -input_ports {rst_n} -activity 0 -duty 1 -clock clk_logic" in lines
    assert any("1818 ps" in line for line in lines)
    window = json.loads((tmp_path / "run" / "window.json").read_text())
    assert window["stop_ps"] - window["start_ps"] == window["cycles"] * 1818 == window["cycles"] * window["logic_period_ps"]
    assert window["cycles"] >= 550
