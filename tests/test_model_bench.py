"""Tests of the model bench's own steps: bands, drift direction, figures and the preset sweep."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_model as model  # noqa: E402
from model import preset_sweep  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_lock_fine_is_the_first_code_past_the_period():
    table = model.LineTable([(20, f, 480.0 + 0.5 * f) for f in range(128)])
    assert bench.lock_fine(table, 20, 500.0) == 40
    assert bench.lock_fine(table, 20, 500.2) == 41
    with pytest.raises(bench.BenchError):
        bench.lock_fine(table, 20, 600.0)


def test_drift_moves_the_temperature_into_the_range():
    assert bench.drift_for(25.0) == 40.0
    assert bench.drift_for(-40.0) == 40.0
    assert bench.drift_for(105.0) == -40.0


def startup(**changes):
    return {"lock_time_ns": 400.0, "lock_held": 1, "lock_dither_codes_pp": 1, "lock_mean_error_ps": 0.1,
            "relock_ns": 180.0, "relock_held": 1, "drift_gated_cycles": 0, "drift_carries_up": 0,
            "drift_carries_down": 1, "carry_excursions_ps": [2.5], **changes}


def results(**changes):
    found = {"startup": startup(), "1g8": {"lock_time_ns": 380.0, "lock_held": 1},
             "2g2": {"lock_time_ns": 370.0, "lock_held": 1},
             "carry": {"carry_gated_cycles": 0, "carries_up": 2, "carries_down": 3, "carry_excursions_ps": [1.5, 4.0],
                       "dac_steps": [5, 7]},
             "too_slow": {"too_slow": 1, "open_cycles": 0}}
    found.update(changes)
    return dict(bench.rtl_figures(found))


def test_figures_of_the_runs_around_the_rtl():
    found = results()
    assert found["lock_time_us"] == pytest.approx(0.4)
    assert found["relock_ns"] == pytest.approx(180.0)
    assert found["carry_excursion_trace_ps"] == pytest.approx(4.0)
    assert found["too_slow_flagged"] == 1


def test_a_run_without_lock_prints_no_lock_time():
    found = results(startup={"lock_time_ns": None}, **{"1g8": {"lock_time_ns": None}})
    assert "lock_time_us" not in found and "relock_ns" not in found and "drift_gated_cycles" not in found
    assert found["lock_held"] == 0 and found["lock_1g8_held"] == 0 and found["lock_2g2_held"] == 1


def test_placement_times_are_printed_with_their_lock():
    found = results(startup=startup(lock_time_placement_ns=1080.0),
                    **{"1g8": {"lock_time_ns": 380.0, "lock_held": 1, "lock_time_placement_ns": 1256.0}})
    assert found["placement_ns"] == 1080.0 and found["lock_1g8_placement_ns"] == 1256.0
    assert "lock_2g2_placement_ns" not in found


def preset_run(**changes):
    return {"preset": [40, 64, 512], "lock_time_ns": 900.0, "searched": 0, "drift_gated_cycles": 3,
            "drift_dac_span": [457, 512], **changes}


def test_drift_gated_cycles_add_the_preset_run():
    found = results(startup=startup(drift_gated_cycles=2), drift_preset=preset_run())
    assert found["drift_gated_cycles"] == 5
    assert (found["drift_search_gated_cycles"], found["drift_preset_gated_cycles"]) == (2, 3)
    assert (found["drift_preset_coarse"], found["drift_preset_dac"]) == (40, 512)
    assert (found["drift_preset_dac_low"], found["drift_preset_dac_high"]) == (457, 512)
    assert found["drift_preset_locked"] == 1 and found["drift_preset_searched"] == 0
    assert results()["drift_gated_cycles"] == 0


def test_a_preset_run_without_lock_leaves_the_drift_figure_out():
    found = results(drift_preset={"preset": [40, 64, 512], "lock_time_ns": None, "searched": 1})
    assert "drift_gated_cycles" not in found and found["drift_search_gated_cycles"] == 0
    assert found["drift_preset_locked"] == 0 and found["drift_preset_searched"] == 1


def results_input():
    return {"startup": startup(), "1g8": {"lock_time_ns": 380.0, "lock_held": 1},
            "2g2": {"lock_time_ns": 370.0, "lock_held": 1}, "too_slow": {"too_slow": 1, "open_cycles": 0}}


def straight_fit():
    rows = [(c, f, 400.0 + 20.0 * c + 0.25 * f) for c in range(model.COARSE_CODES) for f in range(model.FINE_CODES)]
    taus = model.TauTable([(4, f, d, 300.0) for f in (0, 127) for d in (1, -1)])
    return bench.Fit(None, model.LineTable(rows), 0.0, 0.0, model.Sensitivity(0.0, 0.0, 500.0), None, {500.0: 4},
                     len(rows), 1, (4, 80), taus, [(c, f, d, 500.0) for c, f, d in rows if c in (3, 4, 5, 6)], 0.0,
                     None, None, 0.7, 0.0, "ss_0v665_105c")


def test_dac_steps_and_lock_codes_are_printed():
    found = results(startup=startup(drift_dac_steps=[3, 2], lock_codes=[9, 64, 512]))
    assert (found["carry_dac_steps_up"], found["carry_dac_steps_down"]) == (5, 7)
    assert (found["drift_dac_steps_up"], found["drift_dac_steps_down"]) == (3, 2)
    assert (found["lock_coarse"], found["lock_fine"], found["lock_dac"]) == (9, 64, 512)
    assert "carry_excursion_ps" not in found


def test_tracking_takes_the_startup_lock_codes(monkeypatch):
    seen = {}

    def figures(table, element, taus, period_ps, vdd_v, lock=None, tau_ps=None, **_):
        seen.update(lock=lock, vdd=vdd_v, period=period_ps, tau=tau_ps)
        return [("carry_excursion_ps", 1.0)]

    monkeypatch.setattr(bench.carry, "tracking_figures", figures, raising=False)
    fit = straight_fit()
    assert bench.tracking(fit, {"startup": {"lock_codes": [9, 64, 512]}}) == [("carry_excursion_ps", 1.0)]
    # the DAC's slow lag of the fit's own corner
    assert seen == {"lock": (9, 64, 512), "vdd": 0.7, "period": bench.PERIOD_PS, "tau": 52060.0}
    bench.tracking(fit, {"startup": {}})
    assert seen["lock"] is None


# tracking element

def sweep_rows(coarse, levels, delays):
    return [{"coarse": coarse, "vtrkp": level, "delay_ps": delay} for level, delay in zip(levels, delays)]


def test_element_rows_add_over_the_lowest_level_and_keep_a_lost_swing_lost():
    levels = (0.0, 0.175, 0.35, 0.4375)
    rows = sweep_rows(8, levels, (480.0, 481.0, 530.0, None)) + sweep_rows(0, levels, (400.0, 402.0, 470.0, 520.0))
    found = bench.element_rows(rows[::-1])
    assert found[:4] == [(0, 0.0, 0.0), (0, 0.175, 2.0), (0, 0.35, 70.0), (0, 0.4375, 120.0)]
    assert found[4:] == [(8, 0.0, 0.0), (8, 0.175, 1.0), (8, 0.35, 50.0), (8, 0.4375, None)]
    # a level above a lost one counts as lost too
    found = bench.element_rows(sweep_rows(8, levels, (480.0, None, 530.0, 540.0)))
    assert [added for _, _, added in found] == [0.0, None, None, None]


def test_element_rows_without_a_base_fail():
    with pytest.raises(bench.BenchError):
        bench.element_rows(sweep_rows(8, (0.0, 0.2), (None, 500.0)))


@pytest.mark.skipif(not hasattr(model, "ElementTable"), reason="the plant's element table comes with the logic's model")
def test_element_table_reads_back_in_the_plant(tmp_path):
    levels = (0.0, 0.175, 0.35, 0.4375)
    rows = bench.element_rows(sweep_rows(8, levels, (480.0, 481.0, 530.0, None))
                              + sweep_rows(0, levels, (400.0, 402.0, 470.0, 520.0)))
    path = tmp_path / "element.csv"
    bench.write_element_table(path, "tt_0v70_25c", rows)
    table = model.ElementTable.from_csv(path)
    assert table.added_ps(0, 0.35) == pytest.approx(70.0)
    assert table.added_ps(8, 0.35) == pytest.approx(50.0)
    assert table.added_ps(4, 0.35) == pytest.approx(60.0)
    assert table.added_ps(8, 0.43) is None


def test_element_coarse_codes_span_the_placement():
    assert bench.element_coarse_codes({455.0: 12, 500.0: 19, 556.0: 26}) == [0, 12, 26]
    assert bench.element_coarse_codes({500.0: 0}) == [0]


class FakeMirror:
    """Applies the preset at once and locks after three cycles, or never."""

    def __init__(self, locks=True):
        self.locks = locks
        self.preset_enable = False
        self.preset_coarse = self.preset_fine = 0
        self.coarse = self.fine = 0
        self.oe_mask = 0xFF
        self.oe = 0
        self.locked = False
        self.cycles = 0

    def clock(self, early, late, snap):
        self.cycles += 1
        self.coarse, self.fine = self.preset_coarse, self.preset_fine
        self.locked = self.locks and self.cycles >= 3
        self.oe = self.oe_mask if self.locked else 0


def harmonic_plant():
    rows = [(0, f, 500.0 + 0.1 * f) for f in range(128)] + [(1, f, 1000.0 + 0.1 * f) for f in range(128)]
    rows += [(c, f, 300.0) for c in range(2, 64) for f in range(128)]
    return model.Plant(model.LineTable(rows), 500.0)


def test_sweep_tells_a_harmonic_lock_from_a_lock_at_t():
    outcomes = preset_sweep.sweep(FakeMirror, harmonic_plant(), 100, codes=[(0, 0), (1, 0)])
    assert [outcome.kind(500.0) for outcome in outcomes] == ["lock", "harmonic"]
    assert outcomes[1].delay_ps == pytest.approx(1000.0)


def test_sweep_counts_a_run_without_lock():
    outcomes = preset_sweep.sweep(lambda: FakeMirror(locks=False), harmonic_plant(), 50, codes=[(0, 0)])
    assert outcomes[0].kind(500.0) == "none" and outcomes[0].cycles == 50


def test_response_table_refuses_a_drifting_plant():
    plant = harmonic_plant()
    plant.sensitivity = model.Sensitivity(-0.5, 0.1, 500.0)
    plant.vdd_mv = -10.0
    with pytest.raises(ValueError):
        preset_sweep.responses(plant)


class RestartingMirror(FakeMirror):
    """Never locks and begins a new search every ten cycles."""

    def __init__(self):
        super().__init__(locks=False)
        self.searching = False

    def clock(self, early, late, snap):
        super().clock(early, late, snap)
        self.searching = self.cycles % 10 < 5


def test_a_run_that_keeps_searching_ends_without_lock():
    outcomes = preset_sweep.sweep(RestartingMirror, harmonic_plant(), 1000, codes=[(0, 0), (0, 1)],
                                  searching=lambda mirror: mirror.searching)
    assert [outcome.kind(500.0) for outcome in outcomes] == ["none", "none"]
    assert all(outcome.cycles < 40 for outcome in outcomes)


def test_a_failed_block_run_ends_the_bench_with_its_message(tmp_path, monkeypatch, capsys):
    def stop(setup, *_):
        raise bench.loop.BenchError("garbled element waves")

    monkeypatch.setattr(bench, "characterise", stop)
    assert bench.run(["--corner", "ss_0v665_105c", "--out", str(tmp_path)]) == 1
    assert "model bench failed: garbled element waves" in capsys.readouterr().err
