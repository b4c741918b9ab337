"""Tests of the logic bench's inputs and case list."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_logic as mirror  # noqa: E402
from model import cacsam_model as model  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

REQUIRED = {"preset_2t", "preset_3t", "too_fast", "too_slow", "too_fast_retry", "too_slow_retry", "loss_normal",
            "loss_hold", "loss_bypass", "loss_3us", "two_losses", "stopped_high", "stopped_low", "drift",
            "reset_at_lock", "reset_in_lock", "registers", "unmapped", "placement_typical", "placement_slow",
            "placement_fast", "drift_fast", "drift_fast_preset", "bypass_ceiling", "track_ceiling", "stop_tap0",
            "power_up_stop", "lost_taps_slow_2ghz", "lost_taps_slow_2.2ghz"}


def test_the_project_parameters_load_and_give_every_case(tmp_path):
    sets = bench.load_parameters()
    for name, entry in sets.items():
        entry["name"] = name
    names = [case[0] for case in bench.cases(sets, tmp_path)]
    assert REQUIRED <= set(names)
    assert len([name for name in names if name.startswith("lock_")]) == 8
    assert all(bench.group(name) == "loop" for name in ("bypass_ceiling", "track_ceiling", "stop_tap0", "power_up_stop",
                                                        "lost_taps_slow_2ghz"))
    assert len(names) == len(set(names))
    assert {bench.group(name) for name in names} == {"loop", "reset", "registers"}
    assert bench.group("reset_at_lock") == "reset" and bench.group("unmapped") == "registers"
    assert bench.group("preset_2t") == "loop"


def test_missing_or_incomplete_parameters_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.load_parameters(tmp_path / "none.json")
    sets = json.loads(bench.PARAMETERS.read_text())
    del sets["slow"]["sensitivity"]
    (tmp_path / "parameters.json").write_text(json.dumps(sets))
    with pytest.raises(bench.BenchError):
        bench.load_parameters(tmp_path / "parameters.json")
    (tmp_path / "parameters.json").write_text(bench.PARAMETERS.read_text()[:-40])
    with pytest.raises(bench.BenchError):
        bench.load_parameters(tmp_path / "parameters.json")


def test_each_set_takes_its_corners_dac_lag_and_the_rtls_ceiling(tmp_path):
    sets = bench.load_parameters()
    for name, entry in sets.items():
        entry["name"] = name
    assert bench.model_plant(sets["slow"]).tau_slow_ps == 52060.0
    assert bench.model_plant(sets["fast"]).tau_fast_ps == 3073.0
    config = bench.plant(sets["typical"], tmp_path)
    assert config["corner"] == "tt_0v70_25c"
    assert config["dac_ceiling"] == mirror.rtl_defaults()["DAC_CEILING"]
    assert config["track_cycles"] == mirror.rtl_defaults()["TRACK_CYCLES"]

    sets = json.loads(bench.PARAMETERS.read_text())
    sets["fast"]["corner"] = "nokit_0v70_25c"
    (tmp_path / "parameters.json").write_text(json.dumps(sets))
    with pytest.raises(model.TableError):
        bench.load_parameters(tmp_path / "parameters.json")


def test_garbled_table_fails(tmp_path):
    sets = json.loads(bench.PARAMETERS.read_text())
    for entry in sets.values():
        entry["table"] = str(ROOT / "tests" / "cases" / "line_codes_garbled.csv")
    (tmp_path / "parameters.json").write_text(json.dumps(sets))
    with pytest.raises(model.TableError):
        bench.load_parameters(tmp_path / "parameters.json")


def test_nearest_code():
    line = model.LineTable([(c, f, 300.0 + 10.0 * c + 0.1 * f) for c in range(64) for f in range(128)])
    code, delay = bench.nearest_code(line, 777.77)
    assert code == [47, 78, 0] and delay == pytest.approx(777.8)
    assert line.delay_ps(*code[:2]) == pytest.approx(delay)


def test_short_preset_leaves_the_line_short_at_the_ceiling():
    rows = [(c, f, 300.0 + 10.0 * c + 0.1 * f) for c in range(64) for f in range(128)]
    element = model.ElementTable([(0, 0.0, 0.0), (0, 1.0, 100.0)])
    plant = model.Plant(model.LineTable(rows), 500.0, element=element, vdd_v=1.024)
    # at the ceiling of 500 codes the element adds 50 ps, so coarse 13 reads 492.7 ps at fine 127
    assert bench.short_preset(plant, 500) == [13, 100, 460]
    with pytest.raises(bench.BenchError):
        bench.short_preset(plant, 500, below_ps=(0.1, 0.2))


def test_missing_element_fails(tmp_path):
    sets = json.loads(bench.PARAMETERS.read_text())
    for entry in sets.values():
        entry["table"] = str(ROOT / "tests" / "cases" / entry["table"])
    sets["fast"]["element"] = str(tmp_path / "none.csv")
    (tmp_path / "parameters.json").write_text(json.dumps(sets))
    with pytest.raises(model.TableError):
        bench.load_parameters(tmp_path / "parameters.json")


def test_register_cases_pass_on_the_rtl(tmp_path):
    from tb import cocotb_run
    sets = bench.load_parameters()
    for name, entry in sets.items():
        entry["name"] = name
    found = {case[0]: case for case in bench.cases(sets, tmp_path)}
    runner = cocotb_run.build(tmp_path)
    for name in ("unmapped", "registers"):
        _, test, config, _ = found[name]
        result = cocotb_run.run(runner, tmp_path, "test_logic_cases", test, config, name=name)
        assert result["failed"] == [] and not result["test_failed"], name


def test_a_coarse_change_with_an_output_enabled_fails_a_case(tmp_path):
    # a copy of the RTL whose tracking moves the coarse code a band down each time the DAC steps
    # down, as the carries did, with the guard on closed gates removed. The fast set's drift is
    # run because its lock lies above coarse 0.
    from tb import cocotb_run
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for source in cocotb_run.sources():
        text = source.read_text()
        if source.name == "cacsam_sequencer.sv":
            for old, new in (("coarse        <= gates_closed ? coarse_step : coarse;", "coarse        <= coarse_step;"),
                             ("else if (fine <= LOW_EIGHTH && trk != 10'd0) trk_next = trk - 10'd1;",
                              "else if (fine <= LOW_EIGHTH && trk != 10'd0) begin trk_next = trk - 10'd1; "
                              "target_next = coarse - 6'd1; end")):
                assert old in text
                text = text.replace(old, new)
        (rtl / source.name).write_text(text)
    sets = bench.load_parameters()
    for name, entry in sets.items():
        entry["name"] = name
    found = {case[0]: case for case in bench.cases(sets, tmp_path)}
    _, test, config, _ = found["drift_fast"]
    runner = cocotb_run.build(tmp_path, rtl=rtl)
    result = cocotb_run.run(runner, tmp_path, "test_logic_cases", test, config, name="moved")
    assert any("the coarse code changed" in failure for failure in result["failed"])


def test_an_output_open_during_the_release_wait_fails_a_case(tmp_path):
    # The RTL built with a release wait of 8 cycles, against the bench's SETTLE_CYCLES from its
    # source. The gated bypass load opens the outputs a cycle after its wait.
    from tb import cocotb_run
    sets = bench.load_parameters()
    for name, entry in sets.items():
        entry["name"] = name
    found = {case[0]: case for case in bench.cases(sets, tmp_path)}
    _, test, config, _ = found["bypass_ceiling"]
    assert config["settle_cycles"] == 100
    runner = cocotb_run.build(tmp_path / "short", parameters={"SETTLE_CYCLES": 8})
    result = cocotb_run.run(runner, tmp_path / "short", "test_logic_cases", test, config, name="short")
    assert any("within 100 cycles of the DAC's fast path opening" in failure for failure in result["failed"])
    runner = cocotb_run.build(tmp_path / "rtl")
    result = cocotb_run.run(runner, tmp_path / "rtl", "test_logic_cases", test, config, name="rtl")
    assert result["failed"] == [] and not result["test_failed"]


def test_a_ceiling_that_leaves_no_short_line_lists_a_failing_case(tmp_path, monkeypatch):
    sets = bench.load_parameters()
    for name, entry in sets.items():
        entry["name"] = name

    def no_preset(plant, ceiling, below_ps=(5.0, 40.0)):
        raise bench.BenchError("no coarse code leaves the line 5 to 40 ps short at the ceiling")
    monkeypatch.setattr(bench, "short_preset", no_preset)
    found = {case[0]: case for case in bench.cases(sets, tmp_path)}
    _, test, config, _ = found["track_ceiling"]
    assert test is None
    failed, result = bench.run_case(None, tmp_path, "track_ceiling", test, config)
    assert failed == [f"no ceiling from {bench.PARAMETERS_RTL.dac_ceiling} down to {bench.CEILING_STEP} leaves "
                      "the line 5 to 40 ps short"] and result == {}


def test_the_ceiling_case_takes_the_highest_ceiling_it_can_reach():
    class Line:
        period_ps = 500.0

        def total_ps(self, coarse, fine, trk):
            # coarse 0 at fine 127 reads 300 ps plus 0.25 ps a DAC code
            return 300.0 + 10.0 * coarse + 0.25 * trk

    # coarse 0 reads 523.5 ps at 894 and 507.5 ps at 830, both long, and 491.5 ps at 766
    ceiling, preset = bench.reachable_ceiling(Line(), top=894, floor=64)
    assert ceiling == 766 and preset == [0, 100, 726]
    with pytest.raises(bench.BenchError):
        bench.reachable_ceiling(Line(), top=894, floor=830)


def test_a_case_that_stops_counts_its_failures(tmp_path, monkeypatch):
    outcomes = {"clean": {"failed": [], "test_failed": False},
                "asserted": {"failed": ["lost lock"], "test_failed": True}}
    monkeypatch.setattr(bench.cocotb_run, "run", lambda runner, folder, module, test, config, name: outcomes[name])
    assert bench.run_case(None, tmp_path, "clean", "lock_range", {})[0] == []
    assert bench.run_case(None, tmp_path, "asserted", "lock_range", {})[0] == [
        "lost lock", "the test stopped with a failed assertion"]
