"""The input period option that every bench at the input period shares."""

import argparse
import importlib
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import cacsam_sim  # noqa: E402
import glitch  # noqa: E402
import line  # noqa: E402
import outbuf  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

BENCHES = ["detector", "glitch", "jitter", "line", "loop", "mismatch", "outbuf", "model", "sampler", "power"]
# benches whose main sets a module's PERIOD_PS from the option, and that module
SETS_PERIOD = {"jitter": "jitter", "line": "line", "loop": "loop", "mismatch": "mismatch", "model": "model",
               "power": "loop"}
TAKES_ARGV = ("glitch", "loop", "model", "power")


class Parsed(Exception):
    pass


def bench_module(name):
    return model_bench if name == "model" else importlib.import_module(name)


def parser():
    return cacsam_sim.add_period_option(argparse.ArgumentParser())


# range and parsing

def test_default_is_the_nominal_period():
    assert cacsam_sim.NOMINAL_PERIOD_PS == 500.0
    assert parser().parse_args([]).period_ps == 500.0


def test_range_is_the_specified_input_frequency():
    low, high = cacsam_sim.PERIOD_RANGE_PS
    assert 1e3 / high == pytest.approx(1.8)
    assert 1e3 / low == pytest.approx(2.2)


@pytest.mark.parametrize("text, period", [("454.6", 454.6), ("555.5", 555.5), ("500", 500.0),
                                          ("454.545", 454.545), ("555.556", 555.556), (" 480 ", 480.0)])
def test_periods_inside_the_range_pass(text, period):
    assert cacsam_sim.input_period(text) == period
    assert parser().parse_args(["--period-ps", text]).period_ps == period


@pytest.mark.parametrize("text", ["400", "600", "454.54", "555.56", "-500", "0", "abc", "nan", "inf", "", "500ps"])
def test_periods_outside_the_range_or_garbled_fail(text, capsys):
    with pytest.raises(ValueError):
        cacsam_sim.input_period(text)
    with pytest.raises(SystemExit) as stopped:
        parser().parse_args(["--period-ps", text])
    assert stopped.value.code == 2
    assert "period" in capsys.readouterr().err


def test_error_names_the_range():
    with pytest.raises(ValueError, match=r"454\.545 to 555\.556"):
        cacsam_sim.input_period("600")


# every bench takes the option

def run_main(name, argv, monkeypatch):
    """main() of a bench up to its first run folder, which no bench makes before it has parsed."""
    module = bench_module(name)
    seen = {}

    def stop(folder, *args, **kwargs):
        seen["folder"] = folder
        raise Parsed

    monkeypatch.setattr(cacsam_sim, "setup", stop)
    if name in SETS_PERIOD:
        holder = bench_module(SETS_PERIOD[name])
        monkeypatch.setattr(holder, "PERIOD_PS", holder.PERIOD_PS)
    monkeypatch.setattr(sys, "argv", [f"{name}.py", *argv])
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(Parsed):
        module.main(argv) if name in TAKES_ARGV else module.main()
    return bench_module(SETS_PERIOD.get(name, name))


@pytest.mark.parametrize("name", BENCHES)
def test_every_bench_parses_the_period(name, monkeypatch):
    captured = {}
    original = argparse.ArgumentParser.parse_args

    def parse(self, args=None, namespace=None):
        captured["args"] = original(self, args, namespace)
        return captured["args"]

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", parse)
    module = run_main(name, ["--period-ps", "454.6"], monkeypatch)
    assert captured["args"].period_ps == 454.6
    if name in SETS_PERIOD:
        assert module.PERIOD_PS == 454.6


@pytest.mark.parametrize("name", BENCHES)
def test_every_bench_defaults_to_the_nominal_period(name, monkeypatch):
    module = run_main(name, [], monkeypatch)
    if name in SETS_PERIOD:
        assert module.PERIOD_PS == 500.0


@pytest.mark.parametrize("name", BENCHES)
def test_every_bench_refuses_a_period_out_of_range(name, monkeypatch):
    module = bench_module(name)
    monkeypatch.setattr(sys, "argv", [f"{name}.py", "--period-ps", "600"])
    with pytest.raises(SystemExit) as stopped:
        module.main(["--period-ps", "600"]) if name in TAKES_ARGV else module.main()
    assert stopped.value.code == 2


# decks and measurements follow the period

def rising_times(pwl):
    """Times of the PWL corners at which the true clock starts to rise."""
    values = pwl.split("pwl(", 1)[1].split(")", 1)[0].split()
    points = list(zip(values[::2], values[1::2]))
    return [float(points[k][0]) for k in range(1, len(points) - 1)
            if points[k][1] == "0" and points[k + 1][1] == "{vdd}"]


def test_line_clock_edges_follow_the_period(monkeypatch):
    assert [round(t * 1e12, 6) for t, _ in line.clock_edges(2e-9, 450.0)] == [90.0, 540.0, 990.0, 1440.0, 1890.0]
    assert [round(t * 1e12, 6) for t, _ in line.clock_edges(2e-9, 500.0)] == [100.0, 600.0, 1100.0, 1600.0]
    true = line.clock_sources(2e-9, 450.0).split("\n")[0]
    assert np.allclose(np.array(rising_times(true)) * 1e12, [90.0, 540.0, 990.0, 1440.0, 1890.0])

    # without a period the line bench's own takes over, as main sets it
    monkeypatch.setattr(line, "PERIOD_PS", 450.0)
    assert line.clock_sources(2e-9) == line.clock_sources(2e-9, 450.0)
    assert line.vddl_schedule(20)[2] == pytest.approx(38 * 450e-12)


def test_line_probe_stays_at_the_nominal_period(monkeypatch):
    monkeypatch.setattr(line, "PERIOD_PS", 450.0)
    assert line.PROBE_PERIOD_PS == 500.0


def test_output_buffer_deck_gets_the_period():
    assert outbuf.point_params((19, 0.588)) == ".param coarse=19 vddl=0.588 period=500p"
    assert outbuf.point_params((19, 0.588), 454.6e-12) == ".param coarse=19 vddl=0.588 period=454.6p"
    ons, offs = outbuf.gating_times(100e-12, 300e-12, 450e-12)
    assert ons[0] == pytest.approx(4 * 450e-12)
    assert ons[1] - ons[0] == pytest.approx(45e-12)
    assert offs[0] - ons[0] == pytest.approx(4 * 450e-12)


def test_glitch_event_runs_at_the_bench_period():
    event = glitch.dataclasses.replace(glitch.EVENTS[-1], input_period_ps=460.0)
    assert event.period_ps == 460.0
    _, _, edges = glitch.event_edges(9500.0, event.period_ps, "", 3000.0, event.input_period_ps)
    # the boot's input at 460 ps rose at 9300 ps, so it falls 30 ps into the event (at 500 ps
    # it would rise at 9600 ps, 100 ps in)
    assert [time for time, _ in edges[:3]] == pytest.approx([30.0, 260.0, 490.0])
    assert [rising for _, rising in edges[:3]] == [False, True, False]
    _, _, nominal = glitch.event_edges(9500.0, 460.0, "", 3000.0)
    assert nominal[0] == (pytest.approx(100.0), True)
    assert "PWL(0 " in glitch.event_stimuli(event, 9500.0, 3.0)


class FakeSetup:
    corner = "tt_0v70_25c"

    def __init__(self, folder):
        self.folder = Path(folder)
        self.netlist = self.folder / "cells.spice"


def first_run_of(name, argv, monkeypatch, tmp_path, target, attribute):
    """What a bench hands to its first run, with the setup faked and that run replaced by a stop."""
    module = bench_module(name)
    seen = {}

    def stop(*args, **kwargs):
        seen["args"], seen["kwargs"] = args, kwargs
        raise Parsed

    monkeypatch.setattr(cacsam_sim, "setup", lambda folder, *args, **kwargs: FakeSetup(tmp_path))
    monkeypatch.setattr(target, attribute, stop)
    monkeypatch.setattr(sys, "argv", [f"{name}.py", *argv, "--out", str(tmp_path)] if name != "glitch"
                        else [f"{name}.py", *argv])
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    with pytest.raises(Parsed):
        module.main(argv) if name == "glitch" else module.main()
    return seen


@pytest.mark.parametrize("period", [454.6, 500.0, 555.5])
def test_detector_sweeps_at_the_period(period, monkeypatch, tmp_path):
    import detector
    monkeypatch.setattr(detector, "has_divider", lambda setup: True)
    seen = first_run_of("detector", ["--period-ps", f"{period}"], monkeypatch, tmp_path, detector, "sweep")
    assert seen["args"][2] == period


@pytest.mark.parametrize("period, text", [(454.6, "period=454.6p"), (500.0, "period=500p")])
def test_output_buffer_runs_at_the_period(period, text, monkeypatch, tmp_path):
    # no mismatch seeds, so the nominal run is the only one started
    seen = first_run_of("outbuf", ["--period-ps", f"{period}", "--seeds", "0"], monkeypatch, tmp_path, cacsam_sim,
                        "run_plain")
    assert seen["args"][2].endswith(text)


@pytest.mark.parametrize("period", [454.6, 500.0])
def test_glitch_bands_at_the_period(period, monkeypatch, tmp_path):
    seen = first_run_of("glitch", ["--period-ps", f"{period}"], monkeypatch, tmp_path, glitch, "lock_point")
    assert seen["args"][2] == period


def test_jitter_line_deck_and_edges_follow_the_period(monkeypatch):
    import jitter
    assert "period=500p" in jitter.line_stimuli(20, 64, 3e-9)
    monkeypatch.setattr(jitter, "PERIOD_PS", 454.6)
    assert "period=454.6p" in jitter.line_stimuli(20, 64, 3e-9)
    assert np.allclose(jitter.source_edges(1.5e-9) * 1e12, [90.92, 545.52, 1000.12, 1454.72])


def test_loop_deck_and_edges_follow_the_period(monkeypatch):
    import loop
    monkeypatch.setattr(loop, "PERIOD_PS", 450.0)
    rises, step_index = loop.ref_rises(4, 30.0, 2)
    assert np.allclose(np.diff(rises)[:step_index], 450.0)
    assert np.allclose(np.diff(rises)[step_index:], 480.0)
    assert ".param period=450p " in loop.transistor_deck(30.0, step_index, rises[-1] + 112.5)


def test_mismatch_servo_starts_at_the_period(monkeypatch, tmp_path):
    import mismatch
    monkeypatch.setattr(mismatch, "PERIOD_PS", 454.6)
    try:
        mismatch.compile_servo(tmp_path)
    except mismatch.MeasureError:
        pass
    source = (tmp_path / "mismatch_servo.sv").read_text()
    assert "real period = 454.6;" in source
    assert "#(454.6 * 0.5)" in source


def test_model_bands_keep_the_range_ends(monkeypatch, tmp_path):
    seen = {}

    def read_codes(setup, name, steps, **_):
        if name == "model_marks":
            seen["marks"] = sorted({period for _, _, period, _ in steps})
        return [line.CodeReading(coarse, fine, 0, period, 375.0 + 20.0 * coarse, "00001111")
                for coarse, fine, period, _ in steps]

    def bands(setup, periods, fine_codes, name, probe, first_run=None):
        seen["periods"], seen["fine_codes"] = list(periods), fine_codes
        raise Parsed

    monkeypatch.setattr(model_bench, "detector_fit", lambda setup: (1, 0.0))
    monkeypatch.setattr(model_bench, "run_setup", lambda setup, name: None)
    monkeypatch.setattr(line, "read_codes", read_codes)
    monkeypatch.setattr(line, "characterise_bands", bands)
    monkeypatch.setattr(model_bench, "PERIOD_PS", 454.6)
    with pytest.raises(Parsed):
        model_bench.characterise(cacsam_sim.Setup("ss_0v665_105c", None, None, tmp_path, {}), model_bench.Workers(1))
    assert seen["periods"] == seen["marks"] == [454.6, 455.0, 556.0]
    assert seen["fine_codes"][454.6] == model_bench.NOMINAL_FINE_CODES
    assert seen["fine_codes"][455.0] == model_bench.EDGE_FINE_CODES
