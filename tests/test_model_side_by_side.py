"""The model bench's runs side by side: order of values and output, failures, guessed bands and the sweep's parts."""

import importlib.util
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_model as model  # noqa: E402
from model import preset_sweep  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
# The worker processes find the bench's functions by their module's name.
sys.modules["model_bench"] = bench
spec.loader.exec_module(bench)
line = bench.line


def late_echo(index, delay_s):
    time.sleep(delay_s)
    print(f"run {index}")
    return index * 10


def broken(message):
    raise line.MeasureError(message)


@pytest.mark.parametrize("jobs", [1, 3])
def test_values_and_output_come_back_in_the_order_taken(jobs, capsys):
    # the first run ends last
    with bench.Workers(jobs) as workers:
        runs = [workers.submit("test", late_echo, index, delay) for index, delay in enumerate((0.6, 0.3, 0.0))]
        values = [bench.taken(run)[0] for run in runs]
    assert values == [0, 10, 20]
    assert capsys.readouterr().out == "run 0\nrun 1\nrun 2\n"


@pytest.mark.parametrize("jobs", [1, 2])
def test_a_failed_run_raises_where_its_value_is_taken(jobs):
    with pytest.raises(line.MeasureError, match="garbled waves"):
        with bench.Workers(jobs) as workers:
            good = workers.submit("test", late_echo, 1, 0.0)
            bad = workers.submit("test", broken, "garbled waves")
            assert bench.taken(good)[0] == 10
            bench.taken(bad)


def test_a_single_job_makes_a_run_only_when_its_value_is_taken(capsys):
    workers = bench.Workers(1)
    unused = workers.submit("test", broken, "never made")
    run = workers.submit("test", late_echo, 2, 0.0)
    assert bench.taken(run)[0] == 20
    assert unused.outcome is None


def test_the_cpu_of_worker_runs_counts_in_its_own_part():
    with bench.Workers(2) as workers:
        runs = [workers.submit("busy", sum, range(3_000_000)), workers.submit("other", late_echo, 0, 0.0)]
        [run.result() for run in runs]
        assert workers.outside_minutes("busy") > 0.0
        assert workers.outside_minutes("nothing") == 0.0
    assert bench.Workers(1).outside_minutes("busy") == 0.0


def test_no_jobs_fails():
    with pytest.raises(bench.BenchError):
        bench.Workers(0)


# Runs in worker processes are sent there by name, so their stand-ins live at the top of the module.

def detector_stand_in(setup):
    return 1, 0.0


def sampler_stand_in(setup, period, name):
    return 1.0, 0.5, 0.0


def marks_without_edge(setup, name, steps, **_):
    raise line.MeasureError("no edge in the marks run")


def line_stand_in(setup, name, steps, **_):
    """A line 375 ps long at coarse 0 and fine 0, 20 ps more a coarse code and 0.5 ps a fine code. Each run
    leaves its steps in its folder and prints its first code."""
    (setup.folder / f"{name}.steps").write_text(repr(steps))
    print(f"* {name} from coarse {steps[0][0]}")
    return [(coarse, fine, period, 375.0 + 20.0 * coarse + 0.5 * fine) for coarse, fine, period, _ in steps], None


def line_slower_than_marks(setup, name, steps, **_):
    """The same line 3 ps slower than the marks read it, so the bands' second run moves the bands at 455 and
    556 ps to 2 and 7."""
    rows, record = line_stand_in(setup, name, steps)
    return [(coarse, fine, period, delay + 3.0) for coarse, fine, period, delay in rows], record


def line_losing_ahead(setup, name, steps, **_):
    """The same line, but a run in the folder of the bands' run ahead of the marks loses its edges."""
    rows, record = line_stand_in(setup, name, steps)
    if setup.folder.name == "bands":
        rows = [(coarse, fine, period, None) for coarse, fine, period, _ in rows]
    return rows, record


def marks_stand_in(setup, name, steps, dac=0, **_):
    return [line.CodeReading(coarse, fine, dac, period, 375.0 + 20.0 * coarse if coarse < 24 else None, "00001111")
            for coarse, fine, period, _ in steps]


def vddl_stand_in(setup, coarse, period_ps, name):
    return [(coarse, 8, 1, 250.0 + coarse), (coarse, 8, -1, 240.0)]


def element_stand_in(setup, codes, vdd, ceiling):
    return [(coarse, level, added + coarse) for coarse in codes for level, added in ((0.0, 0.0), (0.3, 4.0))]


def supply_stand_in(setup, coarse, fine, period, name):
    return [500.0, 510.0, 490.0], 1.0


def warm_stand_in(setup, coarse, fine, period, name):
    return 496.0


def test_a_failed_worker_run_fails_the_bench(tmp_path, monkeypatch, capsys):
    stand_in_runs(monkeypatch)
    monkeypatch.setattr(line, "read_codes", marks_without_edge)
    assert bench.run(["--corner", "ss_0v665_105c", "--out", str(tmp_path), "--jobs", "2"]) == 1
    assert "model bench failed: no edge in the marks run" in capsys.readouterr().err


# the sweep's parts

def test_parts_join_in_the_order_of_the_codes():
    codes = list(range(10))
    parts = [codes[k::3] for k in range(3)]
    assert bench.joined(parts) == codes
    assert bench.joined([codes]) == codes


def small_plant():
    return model.Plant(model.LineTable([(c, f, 380.0 + 16.0 * c + 0.9 * f) for c in range(64) for f in range(128)]), 500.0)


def test_a_sweep_in_parts_ends_as_the_whole_sweep(monkeypatch):
    from model import cacsam_logic

    monkeypatch.setattr(bench, "SWEEP_LIMIT_CYCLES", 400)
    codes = [(0, 0), (3, 64), (7, 5), (9, 127), (12, 40), (30, 0), (63, 127)]
    whole = preset_sweep.sweep(cacsam_logic.LogicMirror, small_plant(), 400, codes=codes, searching=bench.searching)
    with bench.Workers(3) as workers:
        parts = bench.start_sweep(workers, small_plant(), 3, codes)
        split = bench.joined([bench.taken(part)[0] for part in parts])
    assert split == whole
    assert [(outcome.coarse, outcome.fine) for outcome in split] == codes


def test_the_sweep_plant_negates_the_detector_offset():
    plant = bench.sweep_plant(small_plant().table, -1, 0.25, 1.5)
    assert (plant.offset_ps, plant.sign, tuple(plant.sampler_offset_ps)) == (-0.25, -1, (1.5, 1.5))


# guessed bands

def probe():
    return [(0, 0, 500.0, 375.0), (8, 0, 500.0, 535.0), (16, 0, 500.0, 695.0), (24, 0, 556.0, 855.0),
            (32, 0, 500.0, None)]


def test_the_guessed_bands_are_those_of_the_bands_run(monkeypatch, tmp_path):
    def sweep_steps(setup, name, steps, **_):
        return [(coarse, fine, period, 375.0 + 20.0 * coarse + 0.5 * fine) for coarse, fine, period, _ in steps], None

    monkeypatch.setattr(line, "sweep_steps", sweep_steps)
    fine_codes = {455.0: (0, 64, 127), 500.0: (0, 32, 64, 127), 556.0: (0, 64, 127)}
    found = line.characterise_bands(bench.sim.Setup("ss_0v665_105c", None, None, tmp_path, {}), (455.0, 500.0, 556.0),
                                    fine_codes, name="bands", probe=probe())
    assert bench.bands_at(line.probe_firsts(probe(), (455.0, 500.0, 556.0)), fine_codes) == found.bands == {
        455.0: 3, 500.0: 5, 556.0: 8}


def test_a_guess_without_a_code_past_the_period_fails():
    with pytest.raises(line.MeasureError):
        bench.bands_at(line.probe_firsts(probe()[:2], (556.0,)), {556.0: (0, 127)})


def fake_characterisation(monkeypatch, bands):
    """Every run of characterise faked; bands are those that the bands run finds. Returns the calls."""
    calls = []

    def read_codes(setup, name, steps, dac=0, **_):
        return [line.CodeReading(coarse, fine, dac, period, 375.0 + 20.0 * coarse if coarse < 24 else None, "00001111")
                for coarse, fine, period, _ in steps]

    def characterise_bands(setup, periods, fine_codes, name, probe, first_run=None):
        rows = [(coarse, fine, 375.0 + 20.0 * coarse + 0.5 * fine, 500.0) for coarse in range(0, 12)
                for fine in (0, 32, 64, 96, 112, 127)]
        return line.BandTable(None, rows, dict(bands), {})

    def vddl(setup, coarse, period_ps, name):
        calls.append(("vddl", coarse))
        return [(coarse, 8, 1, 250.0), (coarse, 8, -1, 240.0)]

    def element(setup, codes, vdd, ceiling):
        calls.append(("element", list(codes)))
        return [(coarse, level, added) for coarse in codes for level, added in ((0.0, 0.0), (0.3, 4.0))]

    monkeypatch.setattr(bench, "run_setup", lambda setup, name: setup)
    monkeypatch.setattr(bench, "detector_fit", lambda setup: (1, 0.1))
    monkeypatch.setattr(bench.sampler, "rising_offset", lambda setup, period, name: (1.0, 0.5, 0.0))
    monkeypatch.setattr(line, "read_codes", read_codes)
    monkeypatch.setattr(line, "characterise_bands", characterise_bands)
    monkeypatch.setattr(line, "band_run", lambda setup, name, attempt, steps: [])
    monkeypatch.setattr(line, "supply_drift", lambda setup, coarse, fine, period, name: ([500.0, 510.0, 490.0], 1.0))
    monkeypatch.setattr(line, "temperature_drift", lambda setup, coarse, fine, period, name: 496.0)
    monkeypatch.setattr(line, "vddl_time_constants", vddl)
    monkeypatch.setattr(bench, "measure_element", element)
    return calls


def test_runs_at_a_band_that_moved_are_made_again_at_the_measured_band(monkeypatch, tmp_path):
    # the probe puts the bands at 3, 5 and 8; the bands run moves 500 ps to 6
    calls = fake_characterisation(monkeypatch, {455.0: 3, 500.0: 6, 556.0: 8})
    fit = bench.characterise(bench.sim.Setup("ss_0v665_105c", None, None, tmp_path, {}), bench.Workers(1))
    assert calls == [("vddl", 6), ("element", [0, 3, 8])]
    assert fit.bands[500.0] == 6 and fit.sensitivity_code[0] == 6
    assert fit.sensitivity.ps_per_mv == pytest.approx(-0.5) and fit.sensitivity.ps_per_c == pytest.approx(0.2)


def test_runs_at_the_guessed_bands_are_kept(monkeypatch, tmp_path):
    calls = fake_characterisation(monkeypatch, {455.0: 3, 500.0: 5, 556.0: 8})
    table_seen = []
    bench.characterise(bench.sim.Setup("ss_0v665_105c", None, None, tmp_path, {}), bench.Workers(1),
                       lambda table, sign, offset, sampler_offset: table_seen.append((sign, offset, sampler_offset)))
    assert calls == [("vddl", 5), ("element", [0, 3, 8])]
    assert table_seen == [(1, 0.1, 1.0)]
    assert (tmp_path / "model_element.csv").is_file() and (tmp_path / "model_marks.csv").is_file()


# the bands' first run beside the marks

def stand_in_runs(monkeypatch, sweep=line_stand_in):
    monkeypatch.setattr(line, "sweep_steps", sweep)
    monkeypatch.setattr(line, "read_codes", marks_stand_in)
    monkeypatch.setattr(bench, "detector_fit", detector_stand_in)
    monkeypatch.setattr(bench.sampler, "rising_offset", sampler_stand_in)
    monkeypatch.setattr(line, "vddl_time_constants", vddl_stand_in)
    monkeypatch.setattr(bench, "measure_element", element_stand_in)
    monkeypatch.setattr(line, "supply_drift", supply_stand_in)
    monkeypatch.setattr(line, "temperature_drift", warm_stand_in)


def characterised(folder, jobs, capsys):
    """The fit at ss in folder and what characterise printed."""
    with bench.Workers(jobs) as workers:
        fit = bench.characterise(bench.sim.setup(folder, "ss_0v665_105c"), workers)
    return fit, capsys.readouterr().out


def figures_of(fit, folder):
    return (fit.bands, fit.band_rows, fit.sensitivity_code, fit.taus.rows(), (folder / "model_line_codes.csv").read_text(),
            (folder / "model_element.csv").read_text())


def serial(monkeypatch, tmp_path, capsys):
    """What the bench finds without a hint, one run after another."""
    with monkeypatch.context() as serial_only:
        serial_only.setattr(bench, "HINTED_FIRSTS", {})
        fit, out = characterised(tmp_path / "serial", 1, capsys)
    return figures_of(fit, tmp_path / "serial"), out


def test_the_hint_gives_the_first_codes_of_the_marks():
    # the marks at ss in the clean-clone sign-off: 374.6, 527.7, 684.7 ps at coarse 0, 8 and 16 at
    # 500 ps, and 838.9 ps at coarse 24 at 556 ps
    probe = [(0, 0, 500.0, 374.6), (8, 0, 500.0, 527.7), (16, 0, 500.0, 684.7), (24, 0, 556.0, 838.9),
             (32, 0, 500.0, None)]
    periods = (455.0, 500.0, 556.0)
    firsts, bands = bench.hinted("ss_0v665_105c", periods)
    assert firsts == line.probe_firsts(probe, periods)
    assert bench.bands_at(firsts, {p: (0, 127) for p in periods}) == bands == {455.0: 3, 500.0: 5, 556.0: 8}


def test_no_hint_at_another_corner_or_period():
    assert bench.hinted("ss_0v665_105c", (454.6, 455.0, 556.0)) is None
    assert bench.hinted("sf_0v70_25c", (455.0, 500.0, 556.0)) is None


@pytest.mark.parametrize("jobs", [1, 3])
def test_a_right_hint_keeps_the_run_beside_the_marks(jobs, monkeypatch, tmp_path, capsys):
    stand_in_runs(monkeypatch)
    expected, expected_out = serial(monkeypatch, tmp_path, capsys)
    fit, out = characterised(tmp_path / "hinted", jobs, capsys)
    assert figures_of(fit, tmp_path / "hinted") == expected and out == expected_out
    assert fit.bands == {455.0: 3, 500.0: 5, 556.0: 8}
    assert "* model_bands_0 from coarse 4\n* line:" in out
    assert (tmp_path / "hinted" / "bands" / "model_bands_0.steps").is_file()
    assert not (tmp_path / "hinted" / "bands_moved").exists()
    assert not (tmp_path / "hinted" / "vddl_moved1").exists()


@pytest.mark.parametrize("jobs", [1, 3])
def test_a_wrong_hint_makes_the_run_again(jobs, monkeypatch, tmp_path, capsys):
    stand_in_runs(monkeypatch)
    expected, expected_out = serial(monkeypatch, tmp_path, capsys)
    # the marks give 5, 7 and 10
    monkeypatch.setitem(bench.HINTED_FIRSTS, "ss_0v665_105c", {455.0: 6, 500.0: 8, 556.0: 10})
    monkeypatch.setitem(bench.HINTED_BANDS, "ss_0v665_105c", {455.0: 4, 500.0: 6, 556.0: 8})
    fit, out = characterised(tmp_path / "hinted", jobs, capsys)
    assert figures_of(fit, tmp_path / "hinted") == expected and out == expected_out
    ahead = tmp_path / "hinted" / "bands" / "model_bands_0.steps"
    again = tmp_path / "hinted" / "bands_moved" / "model_bands_0.steps"
    assert again.is_file() and (tmp_path / "hinted" / "vddl_moved1").is_dir()
    assert (tmp_path / "hinted" / "element_moved1").is_dir()
    if jobs > 1:
        assert ahead.read_text() != again.read_text()
    else:
        assert not ahead.exists()


@pytest.mark.parametrize("jobs", [1, 3])
def test_a_failed_run_beside_the_marks_fails_the_bench_when_kept(jobs, monkeypatch, tmp_path, capsys):
    stand_in_runs(monkeypatch, line_losing_ahead)
    with pytest.raises(line.MeasureError, match="model_bands: no edge passes"):
        characterised(tmp_path / "right", jobs, capsys)
    monkeypatch.setitem(bench.HINTED_FIRSTS, "ss_0v665_105c", {455.0: 6, 500.0: 7, 556.0: 10})
    fit, _ = characterised(tmp_path / "wrong", jobs, capsys)
    assert fit.bands == {455.0: 3, 500.0: 5, 556.0: 8}


@pytest.mark.parametrize("jobs", [1, 3])
def test_hinted_bands_hold_where_a_second_band_run_moves_them(jobs, monkeypatch, tmp_path, capsys):
    stand_in_runs(monkeypatch, line_slower_than_marks)
    expected, expected_out = serial(monkeypatch, tmp_path, capsys)
    monkeypatch.setitem(bench.HINTED_BANDS, "ss_0v665_105c", {455.0: 2, 500.0: 5, 556.0: 7})
    fit, out = characterised(tmp_path / "hinted", jobs, capsys)
    assert figures_of(fit, tmp_path / "hinted") == expected and out == expected_out
    assert fit.bands == {455.0: 2, 500.0: 5, 556.0: 7}
    assert (tmp_path / "hinted" / "bands" / "model_bands_1.steps").is_file()
    assert not (tmp_path / "hinted" / "element_moved1").exists()
    assert (tmp_path / "serial" / "element_moved1").is_dir()


def band_steps_of(firsts):
    return line.band_run_steps(firsts, *line.band_codes((455.0, 500.0, 556.0), (0, 64, 127)))


def test_a_first_run_stands_only_for_its_own_steps(monkeypatch, tmp_path):
    monkeypatch.setattr(line, "sweep_steps", line_stand_in)
    setup = bench.sim.Setup("ss_0v665_105c", None, None, tmp_path, {})
    made = band_steps_of({455.0: 5, 500.0: 7, 556.0: 10})
    rows = [(coarse, fine, period, 380.0 + 20.0 * coarse + 0.5 * fine) for coarse, fine, period, _ in made]
    kept = line.characterise_bands(setup, (455.0, 500.0, 556.0), name="kept", probe=probe(), first_run=(made, rows))
    assert not (tmp_path / "kept_0.steps").exists()
    assert (4, 0, 460.0, 455.0) in kept.rows
    other = band_steps_of({455.0: 6, 500.0: 7, 556.0: 10})
    again = line.characterise_bands(setup, (455.0, 500.0, 556.0), name="again", probe=probe(), first_run=(other, rows))
    assert (tmp_path / "again_0.steps").read_text() == repr(made)
    assert (4, 0, 455.0, 455.0) in again.rows
