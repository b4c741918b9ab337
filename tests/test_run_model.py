"""The model's own runner fails on a run that ends with a failed check."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import run_model  # noqa: E402


def test_a_failed_or_short_run_exits_with_an_error(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(run_model.cocotb_run, "build", lambda folder: None)
    monkeypatch.setattr(run_model.cocotb_run, "run", lambda *args, **kwargs: {
        "lock_time_ns": 1968.0, "relock_ns": 174.0, "test_failed": True})
    assert run_model.main(["--out", str(tmp_path)]) == 1
    assert "model run failed" in capsys.readouterr().err


def test_a_whole_run_exits_cleanly(monkeypatch, tmp_path):
    monkeypatch.setattr(run_model.cocotb_run, "build", lambda folder: None)
    monkeypatch.setattr(run_model.cocotb_run, "run", lambda *args, **kwargs: {
        "lock_time_ns": 1968.0, "relock_ns": 174.0, "test_failed": False})
    assert run_model.main(["--out", str(tmp_path)]) == 0
