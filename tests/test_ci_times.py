"""Tests of the sign-off's wall and CPU report."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ci_times  # noqa: E402

CONFIG = """
[[bench]]
name = "line"
command = "python3 benches/line.py"
minutes = 50

[[bench]]
name = "model"
command = "python3 benches/model.py"
minutes = 20
"""


def write_run(build, run, wall_minutes, cpu_text):
    folder = build / run
    folder.mkdir(parents=True)
    start, log = folder / "command.log.cmd", folder / "command.log"
    start.write_text("python3 benches/x.py\n")
    log.write_text(f"delay_ps = 1\n{cpu_text}")
    os.utime(start, (1000.0, 1000.0))
    os.utime(log, (1000.0 + 60 * wall_minutes, 1000.0 + 60 * wall_minutes))


def build_tree(tmp_path, line_wall=10.0, model_wall=4.0):
    build = tmp_path / "cacsam"
    write_run(build, "spec/line/tt_0v70_25c", line_wall, "cpu_minutes = 8.5\n")
    write_run(build, "spec/model/tt_0v70_25c", model_wall, "cpu_minutes = 3.25\n")
    write_run(build, "faults/swap/run/spec/model/tt_0v70_25c", 2.0, "cpu_minutes = 1.25\n")
    config = tmp_path / "cacsam.toml"
    config.write_text(CONFIG)
    return build, config


def report(build, config, setup_seconds="600"):
    return ci_times.report(ci_times.collect(build), ci_times.bench_limits(config),
                           ci_times.setup_minutes(setup_seconds))


def test_sums_spec_and_faults_and_names_the_largest_share(tmp_path):
    build, config = build_tree(tmp_path)
    lines = report(build, config)
    assert ("cpu_minutes: spec check 11.75, faults 1.25, whole sign-off 13.00 against a budget of 200 "
            "and an aim of 160 (within the aim)") in lines
    row = next(line for line in lines if line.startswith("spec/line/"))
    assert row.split()[1:5] == ["10.0", "50", "20%", "8.50"]
    row = next(line for line in lines if line.startswith("faults/swap/"))
    assert row.split()[1:5] == ["2.0", "20", "10%", "1.25"]
    # the model's share larger, then the line's
    build, config = build_tree(tmp_path / "a", line_wall=10.0, model_wall=6.0)
    lines = report(build, config)
    assert lines[-1] == "largest share of a bench's limit: 30% (spec/model/tt_0v70_25c)"
    build, config = build_tree(tmp_path / "b", line_wall=20.0, model_wall=6.0)
    lines = report(build, config)
    assert lines[-1] == "largest share of a bench's limit: 40% (spec/line/tt_0v70_25c)"


def test_two_core_estimate_is_half_the_sum_plus_set_up(tmp_path):
    build, config = build_tree(tmp_path)
    lines = report(build, config, "600")
    assert "two-core wall estimate: 16.5 minutes (13.00 / 2 + 10.0 of set-up and tests) against CI's 120" in lines
    lines = report(build, config, "0")
    assert "two-core wall estimate: 6.5 minutes (13.00 / 2 + 0.0 of set-up and tests) against CI's 120" in lines


def test_sum_against_budget_and_aim(tmp_path):
    verdicts = {"150": "(within the aim)", "170": "(within the budget, over the aim)", "210": "(over the budget)"}
    for spec_cpu, verdict in verdicts.items():
        build, config = build_tree(tmp_path / spec_cpu)
        write_run(build, "spec/big/tt_0v70_25c", 30.0, f"cpu_minutes = {float(spec_cpu) - 13.0}\n")
        sums = next(line for line in report(build, config) if line.startswith("cpu_minutes:"))
        assert sums.endswith(verdict), sums
        assert f"whole sign-off {float(spec_cpu):.2f} " in sums


def test_a_run_without_cpu_minutes_makes_the_sum_a_lower_bound(tmp_path):
    build, config = build_tree(tmp_path)
    (build / "spec/model/tt_0v70_25c/command.log").write_text("model bench failed: no lock\n")
    lines = report(build, config)
    assert any("lower bounds: 1 runs print no cpu_minutes (spec/model/tt_0v70_25c)" in line for line in lines)
    assert ("cpu_minutes: spec check 8.50, faults 1.25, whole sign-off 9.75 against a budget of 200 "
            "and an aim of 160 (within the aim)") in lines


def test_missing_or_garbled_set_up_time_fails(tmp_path, capsys):
    build, config = build_tree(tmp_path)
    for text in ("ten", "-5", "nan", "1e9"):
        with pytest.raises(ci_times.ReportError, match="setup-seconds"):
            ci_times.setup_minutes(text)

    # the table is still printed, then the missing estimate fails
    assert ci_times.main(["--build", str(build), "--config", str(config)]) == 1
    out = capsys.readouterr()
    assert "whole sign-off 13.00" in out.out
    assert "two-core wall estimate: not made" in out.out
    assert "must pass --setup-seconds" in out.err
    assert ci_times.main(["--build", str(build), "--config", str(config), "--setup-seconds", "600"]) == 0


def test_garbled_or_missing_inputs_fail(tmp_path):
    build, config = build_tree(tmp_path)
    (build / "spec/line/tt_0v70_25c/command.log").write_text("cpu_minutes = lots\n")
    with pytest.raises(ci_times.ReportError, match="lots"):
        ci_times.collect(build)
    build, config = build_tree(tmp_path / "a")
    (build / "spec/line/tt_0v70_25c/command.log.cmd").unlink()
    with pytest.raises(ci_times.ReportError, match="start is not known"):
        ci_times.collect(build)
    with pytest.raises(ci_times.ReportError, match="no bench run"):
        ci_times.collect(tmp_path / "empty")
    build, config = build_tree(tmp_path / "b")
    (build / "faults/swap/run/spec/model/tt_0v70_25c/command.log").unlink()
    with pytest.raises(ci_times.ReportError, match="never ended"):
        ci_times.collect(build)
    config.write_text("[[bench]\nname = ")
    with pytest.raises(ci_times.ReportError, match="cannot read"):
        ci_times.bench_limits(config)
    assert ci_times.main(["--build", str(tmp_path / "empty"), "--config", str(config)]) == 1


def test_a_faults_reruns_of_one_bench_follow_each_other(tmp_path):
    build, config = build_tree(tmp_path)
    # every corner's command.log.cmd at the fault's start (1000 s), the runs ending 10, 19 and 27 minutes on
    for corner, end in (("ss_0v665_105c", 10.0), ("tt_0v70_25c", 19.0), ("ff_0v735_m40c", 27.0)):
        folder = build / "faults/swap/run/spec/line" / corner
        folder.mkdir(parents=True)
        (folder / "command.log.cmd").write_text("python3 benches/line.py\n")
        (folder / "command.log").write_text("cpu_minutes = 1\n")
        os.utime(folder / "command.log.cmd", (1000.0, 1000.0))
        os.utime(folder / "command.log", (1000.0 + 60 * end, 1000.0 + 60 * end))
    walls = {run: wall for part, run, bench, wall, cpu in ci_times.collect(build) if bench == "line"}
    assert walls["faults/swap/run/spec/line/ss_0v665_105c"] == pytest.approx(10.0)
    assert walls["faults/swap/run/spec/line/tt_0v70_25c"] == pytest.approx(9.0)
    assert walls["faults/swap/run/spec/line/ff_0v735_m40c"] == pytest.approx(8.0)
    # the spec check's runs keep their own starts
    assert walls["spec/line/tt_0v70_25c"] == pytest.approx(10.0)
