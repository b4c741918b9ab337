"""Codes marked lost or stopped on transistors, in the model's plant, the harness and the model bench."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_model as model  # noqa: E402
from tb.closed_loop import Harness, make_plant  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

MARKS = """# marks for the tests
period_ps,coarse,fine,dac,mark,taps,delay_ps
500,0,0,0,passed,00000111,374.7
500,16,0,0,passed,00111000,691.9
500,24,0,0,lost,00110011,
500,32,0,0,lost,01111111,
500,52,0,0,stopped,,
455,0,0,0,passed,00001111,376.8
455,20,0,0,lost,00110001,
"""


def straight_table():
    return model.LineTable([(c, f, 300.0 + 20.0 * c + 0.5 * f) for c in range(64) for f in range(128)])


def marks_file(tmp_path, text=MARKS):
    path = tmp_path / "marks.csv"
    path.write_text(text)
    return path


def marks(tmp_path, period=500.0):
    return model.CodeMarks.from_csv(marks_file(tmp_path), period)


def test_a_lost_code_reads_its_recorded_taps_and_decides_nothing(tmp_path):
    plant = model.Plant(straight_table(), 500.0, marks=marks(tmp_path))
    errors, early, late, taps = plant.cycle(32, 0)
    assert (early, late) == (False, False) and all(math.isnan(error) for error in errors)
    assert [taps[k] for k in range(1, 9)] == [0, 1, 1, 1, 1, 1, 1, 1]
    assert plant.total_ps(32, 0) is None and not plant.stopped(32, 0, 0)
    # coarse 10 passes with the table's 500 ps and decides
    _, early, late, taps = plant.cycle(10, 0)
    assert late and not early
    assert plant.total_ps(10, 0) == pytest.approx(500.0)


def test_a_code_at_least_as_slow_takes_the_highest_mark_under_it(tmp_path):
    found = marks(tmp_path)
    assert found.at(28, 0, 0) == ("lost", "00110011")
    assert found.at(40, 127, 900) == ("lost", "01111111")
    assert found.at(51, 5, 0) == ("lost", "01111111")
    # faster in one part than every mark: left to the table
    assert found.at(23, 127, 1000) is None
    # at or below a passed code it passes
    assert found.at(16, 0, 0) is None and found.at(10, 0, 0) is None


def test_the_highest_mark_wins_in_either_order(tmp_path):
    rows = [(24, 0, 0, "lost", "00110011"), (32, 0, 0, "lost", "01111111"), (24, 64, 0, "lost", "11110000")]
    for ordered in (rows, rows[::-1]):
        found = model.CodeMarks(ordered, 500.0)
        assert found.at(33, 0, 0) == ("lost", "01111111")
        assert found.at(33, 64, 0) == ("lost", "01111111")
        assert found.at(30, 64, 0) == ("lost", "11110000")
        assert found.at(30, 63, 0) == ("lost", "00110011")


def test_a_stopped_mark_outranks_a_lost_one(tmp_path):
    found = marks(tmp_path)
    assert found.at(52, 0, 0) == ("stopped", None) and found.at(63, 127, 1022) == ("stopped", None)
    plant = model.Plant(straight_table(), 500.0, marks=found)
    assert plant.stopped(52, 0, 0) and plant.stopped(60, 0, 3) and not plant.stopped(51, 1022, 127)
    _, early, late, taps = plant.cycle(55, 0)
    assert not early and not late and taps is None


def test_the_marks_are_those_of_the_plants_own_period(tmp_path):
    found = model.CodeMarks.from_csv(marks_file(tmp_path), 1e3 / 2.2)
    assert found.period_ps == 455.0 and found.at(20, 0, 0) == ("lost", "00110001")
    assert found.at(52, 0, 0) == ("lost", "00110001")
    with pytest.raises(model.TableError, match="no marks at 556"):
        model.CodeMarks.from_csv(marks_file(tmp_path), 556.0)


def test_a_nominal_period_beside_an_edge_takes_its_own_marks(tmp_path):
    text = MARKS + "454.6,0,0,0,passed,00001111\n454.6,28,0,0,lost,01110011\n"
    assert model.CodeMarks.from_csv(marks_file(tmp_path, text), 454.6).at(24, 0, 0) is None
    assert model.CodeMarks.from_csv(marks_file(tmp_path, text), 1e3 / 2.2).at(24, 0, 0) is None
    assert model.CodeMarks.from_csv(marks_file(tmp_path, text), 455.0).at(24, 0, 0) == ("lost", "00110001")


class Signal:
    def __init__(self, value):
        self.value = Value(value)


class Value(int):
    is_resolvable = True


class FakeLogic:
    """The pins that Harness.read_codes reads, at a code."""

    def __init__(self, coarse, fine, trk):
        sixteens, units = divmod(fine, 16)
        self.coarse, self.trk = Signal(coarse), Signal(trk)
        self.m, self.u = Signal((1 << sixteens) - 1), Signal((1 << units) - 1)
        self.oe, self.locked, self.trk_fast = Signal(0), Signal(0), Signal(1)


def test_a_stopped_code_stops_the_harness_clock(tmp_path):
    table = tmp_path / "line.csv"
    bench.write_filled(table, straight_table())
    config = {"table": str(table), "period_ps": 500.0, "marks": str(marks_file(tmp_path, MARKS + "500,40,127,1022,stopped,,\n"))}
    plant = make_plant(config)
    assert Harness(FakeLogic(52, 0, 0), plant).tap0_stopped()
    assert Harness(FakeLogic(40, 127, 1022), plant).tap0_stopped()
    # the fine code on the pins counts: fine 126 is faster than the stopped (40, 127, 1022)
    assert not Harness(FakeLogic(40, 126, 1022), plant).tap0_stopped()
    assert not Harness(FakeLogic(8, 64, 0), plant).tap0_stopped()
    assert Harness(FakeLogic(8, 64, 0), plant).delay_of({"coarse": 8, "line_fine": 64}) == pytest.approx(492.0)
    assert Harness(FakeLogic(8, 64, 0), plant).delay_of({"coarse": 30, "line_fine": 0}) is None


@pytest.mark.parametrize("text", [
    "",
    "period_ps,coarse,fine,dac,mark\n500,24,0,0,lost\n",
    "period_ps,coarse,fine,dac,mark,taps\n500,24,0,0,lost,0011001\n",
    "period_ps,coarse,fine,dac,mark,taps\n500,24,0,0,lost,00110021\n",
    "period_ps,coarse,fine,dac,mark,taps\n500,24,0,0,lost,\n",
    "period_ps,coarse,fine,dac,mark,taps\n500,24,0,0,gone,00110011\n",
    "period_ps,coarse,fine,dac,mark,taps\n500,52,0,0,stopped,01111111\n",
    "period_ps,coarse,fine,dac,mark,taps\n500,x,0,0,lost,00110011\n",
    "period_ps,coarse,fine,dac,mark,taps\n500,64,0,0,lost,00110011\n",
    "period_ps,coarse,fine,dac,mark,taps\n500,24,0,0,lost,00110011\n500,24,0,0,passed,00110011\n",
    "period_ps,coarse,fine,dac,mark,taps\n500,24,0,0,lost,00110011\nx,32,0,0,lost,01111111\n",
    "period_ps,coarse,fine,dac,mark,taps\n500,24,0,0,lost,00110011\n-500,32,0,0,lost,01111111\n",
])
def test_a_garbled_marks_file_fails(tmp_path, text):
    with pytest.raises(model.TableError):
        model.CodeMarks.from_csv(marks_file(tmp_path, text), 500.0)


def test_a_missing_marks_file_fails(tmp_path):
    with pytest.raises(model.TableError):
        model.CodeMarks.from_csv(tmp_path / "none.csv", 500.0)
    table = tmp_path / "line.csv"
    bench.write_filled(table, straight_table())
    with pytest.raises(model.TableError):
        make_plant({"table": str(table), "period_ps": 500.0, "marks": str(tmp_path / "none.csv")})


# the model bench's side

def reading(coarse, fine, period, delay, taps, dac=0):
    return bench.line.CodeReading(coarse, fine, dac, period, delay, taps)


def readings():
    return [reading(0, 0, 455.0, 376.8, "00001111"), reading(8, 0, 455.0, 535.0, "00011100"),
            reading(16, 0, 455.0, None, "00111001"), reading(24, 0, 455.0, None, None),
            reading(63, 127, 455.0, None, None),
            reading(0, 0, 500.0, 374.8, "00000111"), reading(8, 0, 500.0, 527.9, "00011110"),
            reading(16, 0, 500.0, 688.7, "00111000"), reading(24, 0, 500.0, None, "00110001"),
            reading(63, 127, 500.0, None, None),
            reading(0, 0, 556.0, 374.1, "00000011"), reading(24, 0, 556.0, 850.2, "00111100"),
            reading(63, 127, 556.0, None, "11111111"),
            reading(63, 127, 500.0, None, None, dac=1022)]


def test_the_written_marks_read_back_in_the_plant(tmp_path):
    path = tmp_path / "model_marks.csv"
    bench.write_marks(path, "ss_0v665_105c", readings())
    assert path.read_text().splitlines()[0].startswith("# ") and "benches/model.py" in path.read_text().splitlines()[0]
    found = model.CodeMarks.from_csv(path, 500.0)
    assert found.at(24, 0, 0) == ("lost", "00110001") and found.at(63, 127, 0) == ("stopped", None)
    assert found.at(16, 0, 0) is None
    found = model.CodeMarks.from_csv(path, 455.0)
    assert found.at(16, 0, 0) == ("lost", "00111001") and found.at(24, 0, 0) == ("stopped", None)
    found = model.CodeMarks.from_csv(path, 556.0)
    assert found.at(24, 0, 0) is None and found.at(63, 127, 0) == ("lost", "11111111")


def test_probe_rows_take_the_nominal_period_first():
    rows = bench.probe_rows(readings())
    assert rows == [(0, 0, 500.0, 374.8), (8, 0, 500.0, 527.9), (16, 0, 500.0, 688.7), (24, 0, 556.0, 850.2)]
    rows = bench.probe_rows([reading(24, 0, 455.0, None, None), reading(24, 0, 500.0, None, "01111111")])
    assert rows == [(24, 0, 500.0, None)]


def test_powerup_takes_the_stopped_code_with_the_highest_dac():
    assert bench.powerup_code(readings(), 1022) == ((63, 127, 1022), True)
    found = [r for r in readings() if r.dac == 0]
    assert bench.powerup_code(found, 1022) == ((63, 127, 0), True)
    found = [r for r in found if not (r.period_ps == 500.0 and r.taps is None)]
    assert bench.powerup_code(found, 1022) == ((63, 127, 1022), False)


def test_first_lost_and_stopped_codes_by_period():
    found = dict(bench.mark_figures(readings()))
    assert found == {"first_lost_coarse_2g2": 16, "first_stopped_coarse_2g2": 24, "first_lost_coarse_2g0": 24}


def test_mark_steps_run_every_period_and_wait_after_a_stop():
    steps = bench.mark_steps((455.0, 500.0))
    assert len(steps) == 2 * (len(bench.MARK_COARSE_CODES) + 1)
    assert steps[0] == (0, 0, 455.0, bench.MARK_CYCLES)
    assert steps[len(steps) // 2] == (0, 0, 500.0, bench.MARK_RESTART_CYCLES)
    assert steps[-1] == (63, 127, 500.0, bench.MARK_CYCLES)


def test_powerup_figures():
    base = {"startup": {}, "1g8": {}, "2g2": {}, "carry": {}, "too_slow": {}}
    found = dict(bench.rtl_figures({**base, "powerup": {"code": [63, 127, 1022], "marked_stopped": 1, "tap0_stopped": 1,
                                                        "lock_time_ns": None}}))
    assert found["powerup_held"] == 0 and "powerup_lock_time_us" not in found
    assert (found["powerup_coarse"], found["powerup_dac"], found["powerup_tap0_stopped"]) == (63, 1022, 1)
    found = dict(bench.rtl_figures({**base, "powerup": {"code": [63, 127, 1022], "marked_stopped": 1, "tap0_stopped": 1,
                                                        "lock_time_ns": 1250.0, "lock_held": 1}}))
    assert found["powerup_lock_time_us"] == pytest.approx(1.25) and found["powerup_held"] == 1


def test_bands_take_the_probe_they_are_given(monkeypatch, tmp_path):
    runs = []

    def sweep_steps(setup, name, steps, **_):
        runs.append(name)
        return [(coarse, fine, period, 375.0 + 20.0 * coarse + 0.5 * fine) for coarse, fine, period, _ in steps], None

    monkeypatch.setattr(bench.line, "sweep_steps", sweep_steps)
    setup = bench.sim.Setup("ss_0v665_105c", None, None, tmp_path, {})
    probe = [(0, 0, 500.0, 375.0), (8, 0, 500.0, 535.0), (16, 0, 500.0, 695.0), (24, 0, 556.0, 855.0),
             (32, 0, 500.0, None)]
    found = bench.line.characterise_bands(setup, (455.0, 500.0, 556.0), name="bands", probe=probe)
    assert runs == ["bands_0"]
    assert found.first_past == {455.0: 5, 500.0: 7, 556.0: 10}
    assert found.bands == {455.0: 3, 500.0: 5, 556.0: 8}
    assert (24, 0, 855.0, 556.0) in found.rows and not any(coarse == 32 for coarse, *_ in found.rows)
