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


def test_sums_spec_and_faults_and_names_the_largest_share(tmp_path):
    build, config = build_tree(tmp_path)
    lines = ci_times.report(ci_times.collect(build), ci_times.bench_limits(config))
    assert "cpu_minutes: spec check 11.75, faults 1.25, whole sign-off 13.00 against 360" in lines
    row = next(line for line in lines if line.startswith("spec/line/"))
    assert row.split()[1:4] == ["10.0", "50", "20%"]
    # the model's share larger, then the line's
    build, config = build_tree(tmp_path / "a", line_wall=10.0, model_wall=6.0)
    lines = ci_times.report(ci_times.collect(build), ci_times.bench_limits(config))
    assert lines[-1] == "largest share of a bench's limit: 30% (spec/model/tt_0v70_25c)"
    build, config = build_tree(tmp_path / "b", line_wall=20.0, model_wall=6.0)
    lines = ci_times.report(ci_times.collect(build), ci_times.bench_limits(config))
    assert lines[-1] == "largest share of a bench's limit: 40% (spec/line/tt_0v70_25c)"


def test_a_run_without_cpu_minutes_makes_the_sum_a_lower_bound(tmp_path):
    build, config = build_tree(tmp_path)
    (build / "spec/model/tt_0v70_25c/command.log").write_text("model bench failed: no lock\n")
    lines = ci_times.report(ci_times.collect(build), ci_times.bench_limits(config))
    assert any("lower bound: 1 runs print no cpu_minutes (spec/model/tt_0v70_25c)" in line for line in lines)
    assert "cpu_minutes: spec check 8.50, faults 1.25, whole sign-off 9.75 against 360" in lines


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
    config.write_text("[[bench]\nname = ")
    with pytest.raises(ci_times.ReportError, match="cannot read"):
        ci_times.bench_limits(config)
    assert ci_times.main(["--build", str(tmp_path / "empty"), "--config", str(config)]) == 1
