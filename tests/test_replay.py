"""Gate-level replay of the logic: kit models for Icarus, ports, the replay and its check against the RTL run."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import replay  # noqa: E402

CASES = ROOT / "tests" / "cases" / "replay"

# the small case: a two-bit counter and a retimed input, clk_logic every 10 ps with rising edges at 5 + 10k
START, STOP = 25, 125


@pytest.fixture
def case(tmp_path, monkeypatch):
    """An RTL run folder, a cell folder and an output folder for the small case."""
    monkeypatch.setattr(replay, "KIT_FILES", ("cells.v",))
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    shutil.copy(CASES / "logic.vcd", rtl / "logic.vcd")
    (rtl / "window.json").write_text(json.dumps({"start_ps": START, "stop_ps": STOP}))
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(CASES / "cells.v", cells / "cells.v")
    return rtl, cells, tmp_path / "out"


def run(case):
    rtl, cells, out = case
    return replay.main(["--netlist", str(CASES / "netlist.v"), "--verilog", str(cells), "--rtl", str(rtl),
                        "--out", str(out)])


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def netlist_with(tmp_path, old, new):
    path = tmp_path / "edited.v"
    text = (CASES / "netlist.v").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_only_the_skipped_specify_paths_may_be_printed():
    skipped = "/kit/cells.v:38: sorry: ifnone with an edge-sensitive path is not supported."
    assert replay.unexpected_messages(f"{skipped}\n{skipped}\n\n") == []
    other = "/kit/cells.v:38: sorry: something else is not supported."
    assert replay.unexpected_messages(f"{skipped}\n{other}\n") == [other]


def test_build_warning_fails_though_the_outputs_match(case, tmp_path):
    # a two-bit net on the inverter's input is cut to count[0] with a warning, so only the build log shows it
    netlist = netlist_with(tmp_path, "INVx1_CASE _2_ (.A(count[0]),", "INVx1_CASE _2_ (.A(count),")
    rtl, cells, out = case
    with pytest.raises(replay.ReplayError):
        replay.main(["--netlist", str(netlist), "--verilog", str(cells), "--rtl", str(rtl), "--out", str(out)])
    assert "warning" in (out / "iverilog.log").read_text()
    subprocess.run(["vvp", "-n", str(out / f"{replay.BENCH}.vvp")], cwd=out, capture_output=True, check=True)
    ports = replay.read_ports(netlist)
    rtl_history, _ = replay.port_history(rtl / "logic.vcd", ports, replay.TOP)
    gate, _ = replay.port_history(out / "gate.vcd", ports, replay.BENCH, "dut.")
    assert replay.compare(rtl_history, gate, ports, START - 1, STOP - 1) == []


def test_dangling_cell_input_fails(case, tmp_path):
    netlist = netlist_with(tmp_path, "INVx1_CASE _2_ (.A(count[0]),", "INVx1_CASE _2_ (")
    rtl, cells, out = case
    with pytest.raises(replay.ReplayError):
        replay.main(["--netlist", str(netlist), "--verilog", str(cells), "--rtl", str(rtl), "--out", str(out)])


def test_ports_in_declared_order():
    ports = replay.read_ports(CASES / "netlist.v")
    assert [(port.direction, port.declaration) for port in ports] == [
        ("input", "clk_logic"), ("input", "early"), ("output", "locked"), ("input", "rst_n"),
        ("output", "[1:0] count")]


def test_netlist_without_outputs_fails(tmp_path):
    path = tmp_path / "inputs.v"
    path.write_text("module cacsam_logic (a);\n input a;\nendmodule\n")
    with pytest.raises(replay.ReplayError):
        replay.read_ports(path)
    with pytest.raises(replay.ReplayError):
        replay.read_ports(tmp_path / "none.v")


def test_replay_follows_the_rtl_run(case, capsys):
    assert run(case) == 0
    assert "all 3 output bits follow the RTL run over the window (13 changes)" in capsys.readouterr().out
    ports = replay.read_ports(CASES / "netlist.v")
    gate, last = replay.port_history(case[2] / "gate.vcd", ports, replay.BENCH, "dut.")
    assert last == STOP - 1
    # the counter steps on each of the ten rising edges from 25 to 115 ps, from 1 at the window's start
    count = replay.window_values(gate["count"], START - 1, STOP - 1)
    assert [value for _, value in count] == ["01", "10", "11", "00", "01", "10", "11", "00", "01", "10", "11"]
    assert [time for time, _ in count][:3] == [24, 25, 35]
    assert replay.window_values(gate["locked"], START - 1, STOP - 1) == [(24, "0"), (45, "1"), (65, "0"), (75, "1")]


def test_output_that_differs_in_the_window_fails(case):
    edit(case[0] / "logic.vcd", "#85\nb0 $", "#85\nb10 $")
    with pytest.raises(replay.ReplayError):
        run(case)


def test_output_late_by_one_cycle_fails(case):
    edit(case[0] / "logic.vcd", "#65\n0%\n", "#65\n")
    edit(case[0] / "logic.vcd", "#75\n1%\n", "#75\n0%\n")
    with pytest.raises(replay.ReplayError):
        run(case)


def test_value_at_the_window_start_is_compared(case):
    edit(case[0] / "logic.vcd", "#15\nb1 $", "#15\nb11 $")
    with pytest.raises(replay.ReplayError):
        run(case)


def test_difference_before_the_window_is_not_compared(case):
    edit(case[0] / "logic.vcd", "#5\n0%\nb0 $", "#5\n0%\nb11 $")
    assert run(case) == 0


def test_unknown_output_fails():
    ports = replay.read_ports(CASES / "netlist.v")
    rtl = {"locked": [(0, "0")], "count": [(0, "00"), (30, "01")]}
    gate = {"locked": [(0, "0")], "count": [(0, "00"), (30, "0x")]}
    assert replay.compare(rtl, rtl, ports, 10, 50) == []
    misses = replay.compare(rtl, gate, ports, 10, 50)
    assert len(misses) == 1 and "count is 0x" in misses[0]
    # a port that the dump never gave a value
    assert replay.compare(rtl, {"locked": [], "count": rtl["count"]}, ports, 10, 50) != []


def test_missing_or_garbled_rtl_dump_fails(case):
    (case[0] / "logic.vcd").write_text((case[0] / "logic.vcd").read_text().replace(" locked ", " lock "))
    with pytest.raises(replay.ReplayError):
        run(case)
    (case[0] / "logic.vcd").unlink()
    with pytest.raises(replay.ReplayError):
        run(case)


def test_dump_that_ends_before_the_window_fails(case):
    (case[0] / "window.json").write_text(json.dumps({"start_ps": START, "stop_ps": 200}))
    with pytest.raises(replay.ReplayError):
        run(case)


def test_input_change_at_an_end_of_the_dump_fails(case):
    # rst_n rises at 12 ps, where a window from 13 ps would start its dump
    (case[0] / "window.json").write_text(json.dumps({"start_ps": 13, "stop_ps": STOP}))
    with pytest.raises(replay.ReplayError):
        run(case)


def test_missing_cell_models_fail(case):
    (case[1] / "cells.v").unlink()
    with pytest.raises(replay.ReplayError):
        run(case)


def test_clear_register_and_its_level(tmp_path):
    assert replay.clear_pin(CASES / "netlist.v") == ("_4_", 1)
    inverted = netlist_with(tmp_path, ".Q(_4_),", ".QN(_4_),")
    assert replay.clear_pin(inverted) == ("_4_", 0)
    for old, new in (("\\monitor.clear_codes$_DFF_PP1_ ", "\\monitor.other$_DFF_PP1_ "), (".Q(_4_),", ".X(_4_),")):
        with pytest.raises(replay.ReplayError):
            replay.clear_pin(netlist_with(tmp_path, old, new))


def test_power_up_clear_holds_half_the_reset():
    assert replay.power_up_hold({"rst_n": [(0.0, "0"), (12.0, "1")]}) == 6
    with pytest.raises(replay.ReplayError):
        replay.power_up_hold({"rst_n": [(0.0, "1")]})
    with pytest.raises(replay.ReplayError):
        replay.power_up_hold({})


def test_bench_forces_the_clear_then_releases_it():
    ports = replay.read_ports(CASES / "netlist.v")
    history = {"rst_n": [(0.0, "0"), (12.0, "1")], "clk_logic": [], "early": []}
    text = replay.testbench(ports, history, 25, 125, "gate.vcd", ("_4_", 1))
    assert "force dut._4_ = 1'b1;" in text and "#6 release dut._4_;" in text
