"""The glitch bench's event list and the measurements that its events add."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_glitch import PERIOD, VDD, carry_case, outputs, pulses  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import glitch  # noqa: E402
from model import cacsam_model  # noqa: E402
import outbuf  # noqa: E402


def test_every_event_is_listed_once_with_its_script():
    names = [event.name for event in glitch.EVENTS]
    assert len(names) == len(set(names))
    assert {"reset", "modes", "stop_high", "stop_low", "enable_a", "enable_b"} <= set(names)
    carries = [event for event in glitch.EVENTS if event.script == glitch.CARRY]
    assert sorted((event.carry.direction, event.code_delay_ps) for event in carries) == \
        [("down", 125), ("down", 375), ("up", 0), ("up", 250)]
    assert all(event.carry is None for event in glitch.EVENTS if event.script != glitch.CARRY)
    assert [event for event in glitch.EVENTS if event.script == glitch.STOP and event.stop] == \
        [event for event in glitch.EVENTS if event.script == glitch.STOP]


def test_a_carry_is_one_line():
    event = glitch.carry_event(glitch.Carry("up", 15, 127, 60, period_ps=470.0))
    assert (event.name, event.script, event.code_delay_ps, event.period_ps) == \
        ("carry_up_c15_60_t470", glitch.CARRY, 60, 470.0)
    assert glitch.carry_event(glitch.Carry("down", "preset", 3, 125)).name == "carry_down_125"
    parameters = glitch.event_parameters(event, (21, 3))
    assert (parameters["LOAD_COARSE"], parameters["LOAD_FINE"], parameters["CODE_DELAY"]) == (15, 127, 60)


def test_preset_carries_take_the_corner_codes():
    chosen = {"up": 16, "down": 21}
    up, down = (glitch.resolve(glitch.Carry(direction, "preset", fine, 0), chosen)
                for direction, fine in (("up", 124), ("down", 3)))
    assert (up.coarse, down.coarse) == (16, 21)
    assert glitch.resolve(glitch.Carry("up", 31, 124, 0), chosen).coarse == 31


def test_enable_writes_cover_four_phases_for_one_output_and_for_all():
    writes = {}
    for event in glitch.EVENTS:
        if event.script != glitch.ENABLE:
            continue
        mask = 0xFF
        for new, phase in zip(event.masks, event.phases_ps):
            for output in range(8):
                before, after = mask >> output & 1, new >> output & 1
                if before != after:
                    kind = "one" if bin(mask ^ new).count("1") == 1 else "all"
                    writes.setdefault((kind, output), set()).add((after, phase))
            mask = new
        assert mask == 0xFF
    for kind in ("one", "all"):
        phases = {phase for output in range(8) for _, phase in writes.get((kind, output), ())}
        assert len(phases) >= 4
        assert {state for output in range(8) for state, _ in writes.get((kind, output), ())} == {0, 1}


def test_enable_parameters_pack_low_write_first():
    event = glitch.Event("enable_x", glitch.ENABLE, masks=(0xFE, 0xFF, 0x00, 0xFF), phases_ps=(0, 125, 250, 375))
    parameters = glitch.event_parameters(event, (21, 3))
    assert parameters["ENABLE_MASKS"] == "32'hFF00FFFE"
    assert parameters["ENABLE_PHASES"] == "64'h017700FA007D0000"
    with pytest.raises(glitch.BenchError):
        glitch.event_parameters(glitch.Event("enable_y", glitch.ENABLE, masks=(0xFE,), phases_ps=(0,)), (21, 3))


def test_complete_names_the_missing_event():
    glitch.complete(["a", "b"], {"a": {}, "b": {}})
    with pytest.raises(glitch.BenchError, match="b"):
        glitch.complete(["a", "b"], {"a": {}})


def test_excursion_against_the_last_edges_before_the_carry():
    # tap 8 6 ps late early on, then 1 ps early for the four edges before the carry
    t, tap0, tap8, lines = carry_case([5e-12])
    rises = np.arange(0.1e-9, 4.9e-9, PERIOD)
    shift = np.where(rises < 0.1e-9 + 1e-12, 6e-12, -1e-12)
    shift = np.where(rises - 1e-12 >= 2.1e-9, 4e-12, shift)
    tap8 = pulses(t, rises + shift, PERIOD / 2)
    whole, _ = glitch.carry_excursion(t, tap0, tap8, lines, VDD, 0.05e-9)
    last, _ = glitch.carry_excursion(t, tap0, tap8, lines, VDD, 0.05e-9, before_edges=4)
    assert last == pytest.approx(-5.0, abs=0.05)
    assert whole != pytest.approx(last, abs=0.5)


@pytest.mark.parametrize("shift, expected", [(-3e-12, 3.0), (7e-12, -7.0)])
def test_lock_error_sign_and_size(shift, expected):
    t = np.arange(0, 4e-9, 0.25e-12)
    rises = np.arange(0.1e-9, 3.9e-9, PERIOD)
    tap0 = pulses(t, rises, PERIOD / 2)
    tap8 = pulses(t, rises + shift, PERIOD / 2)
    assert glitch.lock_error(t, tap0, tap8, VDD, 0.3e-9) == pytest.approx(expected, abs=0.05)
    with pytest.raises(outbuf.MeasureError):
        glitch.lock_error(t, tap0, tap8, VDD, 3.0e-9)


def test_lock_error_at_the_end_of_a_run():
    t = np.arange(0, 4e-9, 0.25e-12)
    rises = np.arange(0.1e-9, 3.9e-9, PERIOD)
    tap0 = pulses(t, rises, PERIOD / 2)
    # tap 8 moves from 2 ps late to 4 ps early half-way
    tap8 = pulses(t, rises + np.where(rises < 2e-9, 2e-12, -4e-12), PERIOD / 2)
    assert glitch.lock_error(t, tap0, tap8, VDD, 0.0) == pytest.approx(-2.0, abs=0.05)
    assert glitch.lock_error(t, tap0, tap8, VDD, 0.0, last=True) == pytest.approx(4.0, abs=0.05)


def code_waves(t, coarse_codes, fine_codes, change):
    """Code lines that go from the first codes to the second at change."""
    def level(bit):
        return np.where(t >= change, VDD * bit[1], VDD * bit[0])
    coarse_lines = [level([(code >> k) & 1 for code in coarse_codes]) for k in range(5, -1, -1)]
    m = [level([int(k <= code >> 4) for code in fine_codes]) for k in range(7, 0, -1)]
    u = [level([int(k <= code & 15) for code in fine_codes]) for k in range(15, 0, -1)]
    return coarse_lines, m + u


def test_codes_read_from_the_lines():
    t = np.arange(0, 2e-9, 1e-12)
    coarse_lines, code_lines = code_waves(t, (16, 17), (124, 108), 1e-9)
    assert glitch.codes_at(t, coarse_lines, code_lines, VDD, 0.5e-9) == (16, 124)
    assert glitch.codes_at(t, coarse_lines, code_lines, VDD, 1.5e-9) == (17, 108)
    assert glitch.carry_codes(t, coarse_lines, code_lines, VDD, 1e-9, "up") == ((16, 124), (17, 108))


def test_a_carry_the_wrong_way_fails():
    t = np.arange(0, 2e-9, 1e-12)
    coarse_lines, code_lines = code_waves(t, (21, 20), (3, 67), 1e-9)
    assert glitch.carry_codes(t, coarse_lines, code_lines, VDD, 1e-9, "down") == ((21, 3), (20, 67))
    with pytest.raises(outbuf.MeasureError):
        glitch.carry_codes(t, coarse_lines, code_lines, VDD, 1e-9, "up")
    coarse_lines, code_lines = code_waves(t, (21, 23), (3, 67), 1e-9)
    with pytest.raises(outbuf.MeasureError):
        glitch.carry_codes(t, coarse_lines, code_lines, VDD, 1e-9, "up")


def test_outputs_that_stay_gated_fail():
    t = np.arange(0, 4e-9, 0.5e-12)
    outs = outputs(t)
    glitch.reopened(t, outs, VDD, 3.0e-9)
    outs[5] = np.where(t > 2.0e-9, 0.0, outs[5])
    with pytest.raises(outbuf.MeasureError, match="output 6"):
        glitch.reopened(t, outs, VDD, 3.0e-9)


def test_worst_takes_the_excursion_from_carries_only():
    carry = {"min_pulse_pct": 47.0, "runt_count": 0, "excursion_ps": 2.5}
    other = {"min_pulse_pct": 44.0, "runt_count": 2}
    for results in ([carry, other], [other, carry]):
        assert glitch.worst(results) == (44.0, 2, 2.5)
    assert glitch.worst([other]) == (44.0, 2, None)
    with pytest.raises(outbuf.MeasureError):
        glitch.worst([])


def test_carry_line_has_the_codes_and_the_model_beside_the_transistors():
    event = glitch.carry_event(glitch.Carry("down", 21, 3, 125))
    result = {"coarse_before": 21, "fine_before": 3, "coarse_after": 20, "fine_after": 67, "coarse_lines_ns": 4.2,
              "excursion_ps": 1.25, "model_excursion_ps": -0.5}
    line = glitch.carry_line(event, result)
    assert "coarse 21 fine 3 -> coarse 20 fine 67" in line and "+1.25 ps (transistors)" in line
    assert line.endswith("-0.50 ps (model)")


# a straight line of 20 ps a coarse code and 0.25 ps a fine code, and a fast or slow vddl
MODEL_TABLE = cacsam_model.LineTable([(c, f, 400.0 + 20.0 * c + 0.25 * f) for c in range(64) for f in range(128)])


def model_taus(tau):
    return cacsam_model.TauTable([(4, fine, direction, tau) for fine in (0, 127) for direction in (1, -1)])


def test_model_excursion_reads_the_run_times_in_ns():
    # Both halves 5 ps before a tap 0 edge at 3.0 ns, on a carry up with a fine move of 80 codes,
    # so the line is at T before and after. A fast vddl leaves nothing, a slow one part of the
    # 20 ps coarse step, and a fine move 20 ns ahead the whole of it.
    event = glitch.carry_event(glitch.Carry("up", 4, 80, 0))
    result = {"coarse_before": 4, "fine_before": 80, "coarse_after": 5, "fine_after": 0,
              "fine_lines_ns": 2.995, "coarse_lines_ns": 2.995, "tap0_ns": 3.0}
    assert glitch.model_excursion(MODEL_TABLE, model_taus(1.0), event, result) == pytest.approx(0.0, abs=0.05)
    slow = glitch.model_excursion(MODEL_TABLE, model_taus(300.0), event, result)
    assert -20.0 < slow < -2.0
    ahead = dict(result, fine_lines_ns=2.995 - 20.0)
    assert glitch.model_excursion(MODEL_TABLE, model_taus(300.0), event, ahead) == pytest.approx(-20.0, abs=0.05)
    down = glitch.carry_event(glitch.Carry("down", 5, 0, 0))
    back = dict(result, coarse_before=5, fine_before=0, coarse_after=4, fine_after=80)
    assert glitch.model_excursion(MODEL_TABLE, model_taus(300.0), down, back) == pytest.approx(-slow, rel=0.05)


def test_predicted_codes_take_the_logic_first_moves():
    before, after = glitch.predicted_codes(glitch.Carry("up", 16, 124, 0))
    assert before == (16, 124) and after == (17, 108)
    before, after = glitch.predicted_codes(glitch.Carry("down", 21, 3, 125))
    assert before == (21, 3) and after == (20, 67)


def test_lock_error_skips_a_tap_8_edge_ahead_of_the_first_tap_0_edge():
    t = np.arange(0, 4e-9, 0.25e-12)
    rises = np.arange(0.1e-9, 3.9e-9, PERIOD)
    tap0 = pulses(t, rises, PERIOD / 2)
    tap8 = pulses(t, rises - 20e-12, PERIOD / 2)
    assert glitch.lock_error(t, tap0, tap8, VDD, 0.0) == pytest.approx(20.0, abs=0.05)


def event_run(tmp_path, coarse=(16, 17), fine=(124, 108), gated_from=None, tap8_shift=-1e-12, change=2.1e-9,
              narrow_at=None):
    """A carry event's waveform file and log: eight outputs, taps in lock, codes that carry at change,
    and output 1's pulse from narrow_at cut to 30% of T."""
    t, tap0, tap8, _ = carry_case([5e-12], change)
    if tap8_shift != -1e-12:
        tap8 = pulses(t, np.arange(0.1e-9, 4.9e-9, PERIOD) + tap8_shift, PERIOD / 2)
    outs = []
    for k in range(8):
        rises = np.arange(0.2e-9 + k * PERIOD / 8, 4.8e-9, PERIOD)
        widths = np.where(np.isclose(rises, narrow_at if narrow_at else -1.0, rtol=0, atol=1e-13), 0.3 * PERIOD, PERIOD / 2)
        v = pulses(t, rises, widths)
        if gated_from is not None and k == 3:
            v = np.where(t > gated_from, 0.0, v)
        outs.append(v)
    coarse_lines, code_lines = code_waves(t, coarse, fine, change)
    columns = {"v(xana.tap0)": tap0, "v(xana.tap8)": tap8, "v(rst_n_in)": np.full_like(t, VDD),
               "v(done)": np.where(t > 4.9e-9, VDD, 0.0)}
    columns.update({f"v({name})": v for name, v in zip(glitch.PHASES, outs)})
    columns.update({f"v({name})": v for name, v in zip(glitch.COARSE_LINES, coarse_lines)})
    columns.update({f"v({name})": v for name, v in zip(glitch.CODE_LINES, code_lines)})
    path = tmp_path / "glitch.txt"
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + list(columns.values()))[::4]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    # the wrapper prints its carry on the clk_logic edge, ahead of the delayed code lines
    return f"glitch_handover 0\nglitch_event carry {round(change * 1e12) - 100}\n", path


def test_a_carry_event_reads_its_codes_and_excursion(tmp_path):
    event = glitch.carry_event(glitch.Carry("up", 16, 124, 0))
    text, path = event_run(tmp_path)
    result = glitch.analyse(event, text, path, VDD, (19, 64), 1.0)
    assert (result["coarse_before"], result["fine_before"], result["coarse_after"], result["fine_after"]) == \
        (16, 124, 17, 108)
    assert result["excursion_ps"] == pytest.approx(-5.0, abs=0.1)
    assert result["coarse_lines_ns"] == pytest.approx(2.1, abs=0.01)
    assert result["carry_ns"] == pytest.approx(2.0)


def test_a_wrong_state_or_gated_outputs_fail(tmp_path):
    event = glitch.carry_event(glitch.Carry("up", 16, 124, 0))
    text, path = event_run(tmp_path, coarse=(15, 16))
    with pytest.raises(glitch.BenchError, match="loaded"):
        glitch.analyse(event, text, path, VDD, (19, 64), 1.0)
    text, path = event_run(tmp_path, gated_from=0.05e-9)
    with pytest.raises(outbuf.MeasureError, match="output 4"):
        glitch.analyse(event, text, path, VDD, (19, 64), 1.0)
    with pytest.raises(glitch.BenchError, match="carry"):
        glitch.analyse(event, "glitch_handover 0\n", event_run(tmp_path)[1], VDD, (19, 64), 1.0)
    with pytest.raises(glitch.BenchError, match="error"):
        glitch.analyse(event, text + "error: the loaded state is not in lock with the outputs open\n", path, VDD,
                       (19, 64), 1.0)


def test_an_event_at_the_boot_codes_must_start_in_lock(tmp_path):
    event = glitch.carry_event(glitch.Carry("up", 16, 124, 0))
    text, path = event_run(tmp_path, tap8_shift=-4e-12)
    glitch.analyse(event, text, path, VDD, (19, 64), 1.0)
    glitch.analyse(event, text, path, VDD, (16, 122), 3.5)
    for boot_lock in (1.0, 6.5):
        with pytest.raises(glitch.BenchError, match="the boot ended"):
            glitch.analyse(event, text, path, VDD, (16, 122), boot_lock)


def test_pulses_after_a_far_load_count_from_before_the_carry(tmp_path, monkeypatch):
    # two periods ahead of the carry at 2.1 ns, so pulses count from 1.1 ns
    monkeypatch.setattr(glitch, "PULSE_LEAD_EDGES", 2)
    event = glitch.carry_event(glitch.Carry("up", 16, 124, 0))
    # far from the boot's codes a narrow pulse just after the load is the load's, one before the
    # carry counts, and at the boot's own codes every pulse counts
    for narrow_at, boot_codes, expected in ((0.2e-9, (19, 64), 50.0), (1.2e-9, (19, 64), 30.0),
                                            (0.2e-9, (16, 124), 30.0)):
        text, path = event_run(tmp_path, narrow_at=narrow_at)
        result = glitch.analyse(event, text, path, VDD, boot_codes, -1.0)
        assert result["min_pulse_pct"] == pytest.approx(expected, abs=0.5)
