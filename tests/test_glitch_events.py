"""The glitch bench's event list and the measurements that its events add."""

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_glitch import PERIOD, VDD, carry_case, outputs, pulses  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import glitch  # noqa: E402
import outbuf  # noqa: E402


def test_every_event_is_listed_once_with_its_script():
    names = [event.name for event in glitch.EVENTS] + [case.name for case in glitch.CLOCK_CASES]
    assert len(names) == len(set(names))
    assert {"reset", "modes", "stop_high", "stop_low", "enables"} <= set(names)
    assert [event for event in glitch.EVENTS if event.script == glitch.STOP and event.stop] == \
        [event for event in glitch.EVENTS if event.script == glitch.STOP]
    assert sorted(case.kind for case in glitch.CLOCK_CASES) == [glitch.SEARCH_STEP, glitch.RESET_STEP]
    assert all(0 <= case.code_delay_ps <= glitch.CLOCK_PERIOD_PS / 2 for case in glitch.CLOCK_CASES)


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


def test_enable_parameters_pack_the_first_change_low():
    event = glitch.Event("enable_x", glitch.ENABLE, masks=(0xFE, 0xFF, 0x00, 0xFF, 0xFE, 0xFF, 0x00, 0x0F),
                         phases_ps=(0, 125, 250, 375, 250, 375, 0, 125))
    parameters = glitch.event_parameters(event)
    assert parameters["ENABLE_CHANGES"] == 8
    assert parameters["ENABLE_MASKS"] == "64'h0F00FFFEFF00FFFE"
    assert parameters["ENABLE_PHASES"] == "128'h007D0000017700FA017700FA007D0000"
    with pytest.raises(glitch.BenchError):
        glitch.event_parameters(glitch.Event("enable_y", glitch.ENABLE, masks=(0xFE,), phases_ps=(0,)))
    with pytest.raises(glitch.BenchError, match="leaves"):
        glitch.event_parameters(dataclasses.replace(event, masks=(0xFE, 0xFE) + event.masks[2:]))


def test_complete_names_the_missing_event():
    glitch.complete(["a", "b"], {"a": {}, "b": {}})
    with pytest.raises(glitch.BenchError, match="b"):
        glitch.complete(["a", "b"], {"a": {}})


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


def test_outputs_that_stay_gated_fail():
    t = np.arange(0, 4e-9, 0.5e-12)
    outs = outputs(t)
    glitch.reopened(t, outs, VDD, 3.0e-9)
    outs[5] = np.where(t > 2.0e-9, 0.0, outs[5])
    with pytest.raises(outbuf.MeasureError, match="output 6"):
        glitch.reopened(t, outs, VDD, 3.0e-9)


def test_lock_error_skips_a_tap_8_edge_ahead_of_the_first_tap_0_edge():
    t = np.arange(0, 4e-9, 0.25e-12)
    rises = np.arange(0.1e-9, 3.9e-9, PERIOD)
    tap0 = pulses(t, rises, PERIOD / 2)
    tap8 = pulses(t, rises - 20e-12, PERIOD / 2)
    assert glitch.lock_error(t, tap0, tap8, VDD, 0.0) == pytest.approx(20.0, abs=0.05)




def dac_waves(t, codes, change):
    """DAC lines trk9 to trk0 that go from the first code to the second at change."""
    return [np.where(t >= change, VDD * (codes[1] >> k & 1), VDD * (codes[0] >> k & 1)) for k in range(9, -1, -1)]


def write_run(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + list(columns.values()))[::4]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")


def event_run(tmp_path, codes=(19, 110, 511), dac=(511, 511), tap8_shift=-1e-12, change=2.55e-9, gated_from=None,
              vtrkp=(0.35, 0.35), narrow_at=None, fast_from=1.0):
    """An event's waveform file: eight outputs, taps in lock (tap 8 shifted by tap8_shift, 4 ps later
    from change on), the codes, DAC lines that move at change, vtrkp ramping linearly between two
    levels over the run with vtrkn its complement, and output 1's pulse at narrow_at cut to 30% of T."""
    t, tap0, _, _ = carry_case([5e-12], change)
    rises = np.arange(0.1e-9, 4.9e-9, PERIOD)
    tap8 = pulses(t, rises + tap8_shift + np.where(rises >= change, 4e-12, 0.0), PERIOD / 2)
    outs = []
    for k in range(8):
        starts = np.arange(0.2e-9 + k * PERIOD / 8, 4.8e-9, PERIOD)
        widths = np.where(np.isclose(starts, narrow_at if narrow_at else -1.0, rtol=0, atol=1e-13), 0.3 * PERIOD,
                          PERIOD / 2)
        v = pulses(t, starts, widths)
        if gated_from is not None and k == 3:
            v = np.where(t > gated_from, 0.0, v)
        outs.append(v)
    coarse_lines, code_lines = code_waves(t, (codes[0], codes[0]), (codes[1], codes[1]), change)
    level = np.interp(t, [t[0], t[-1]], vtrkp)
    columns = {"v(xana.tap0)": tap0, "v(xana.tap8)": tap8, "v(xana.vtrkp)": level, "v(xana.vtrkn)": VDD - level,
               "v(rst_n_in)": np.full_like(t, VDD), "v(done)": np.where(t > 4.9e-9, VDD, 0.0),
               "v(clk_logic)": np.zeros_like(t), "v(trk_fast)": np.where(t > fast_from, VDD, 0.0),
               "v(xana.xline.vddl)": np.full_like(t, 0.55)}
    columns.update({f"v({name})": v for name, v in zip(glitch.PHASES, outs)})
    columns.update({f"v({name})": v for name, v in zip(glitch.COARSE_LINES, coarse_lines)})
    columns.update({f"v({name})": v for name, v in zip(glitch.CODE_LINES, code_lines)})
    columns.update({f"v({name})": v for name, v in zip(glitch.DAC_LINES, dac_waves(t, dac, change))})
    path = tmp_path / "glitch.txt"
    write_run(path, t, columns)
    return path


ENABLE_LOG = "glitch_handover 0\n" + "".join(f"glitch_event enable_{k} {k * 250}\n" for k in range(1, 9))
ENABLE_EVENT = glitch.Event("enable_x", glitch.ENABLE)


def test_an_event_reads_its_pulses_and_the_element_drift(tmp_path):
    path = event_run(tmp_path, narrow_at=1.2e-9, vtrkp=(0.35, 0.352))
    result = glitch.analyse(ENABLE_EVENT, ENABLE_LOG, path, VDD, (19, 110, 511), 1.0)
    assert result["min_pulse_pct"] == pytest.approx(30.0, abs=0.5)
    assert result["runt_count"] == 0
    # 2 mV over the 5 ns run, of which the first and last whole periods from the start lie 4 ns apart
    assert result["vtrkp_drift_mv"] == pytest.approx(1.6, abs=0.03)
    assert result["vtrkn_drift_mv"] == pytest.approx(-1.6, abs=0.03)
    assert result["dac_share_mv"] == 0.0
    assert result["enable_8_ns"] == pytest.approx(2.0)


def test_a_wrong_start_or_gated_outputs_fail(tmp_path):
    path = event_run(tmp_path)
    with pytest.raises(glitch.BenchError, match="starts at codes"):
        glitch.analyse(ENABLE_EVENT, ENABLE_LOG, path, VDD, (19, 110, 510), 1.0)
    with pytest.raises(glitch.BenchError, match="starts at codes"):
        glitch.analyse(ENABLE_EVENT, ENABLE_LOG, path, VDD, (18, 110, 511), 1.0)
    with pytest.raises(glitch.BenchError, match="enable_4"):
        glitch.analyse(ENABLE_EVENT, ENABLE_LOG.replace("enable_4 ", "enable_x "), path, VDD, (19, 110, 511), 1.0)
    with pytest.raises(glitch.BenchError, match="wrapper reports"):
        glitch.analyse(ENABLE_EVENT, ENABLE_LOG + "error: the enables end at fe\n", path, VDD, (19, 110, 511), 1.0)
    with pytest.raises(outbuf.MeasureError, match="output 4"):
        glitch.analyse(ENABLE_EVENT, ENABLE_LOG, event_run(tmp_path, gated_from=0.05e-9), VDD, (19, 110, 511), 1.0)


def test_an_event_must_start_where_the_boot_ended(tmp_path):
    path = event_run(tmp_path, tap8_shift=-4e-12)
    glitch.analyse(ENABLE_EVENT, ENABLE_LOG, path, VDD, (19, 110, 511), 3.5)
    for boot_lock in (1.0, 6.5):
        with pytest.raises(glitch.BenchError, match="the boot ended"):
            glitch.analyse(ENABLE_EVENT, ENABLE_LOG, path, VDD, (19, 110, 511), boot_lock)


def test_the_dac_step_event_reads_its_codes_move_and_share(tmp_path):
    event = glitch.Event("dac_step", glitch.TRACK_STEP)
    log = "glitch_handover 0\nglitch_event dac_step 2450\n"
    path = event_run(tmp_path, codes=(19, 110, 511), dac=(511, 512))
    result = glitch.analyse(event, log, path, VDD, (19, 110, 511), 1.0)
    assert (result["dac_before"], result["dac_after"]) == (511, 512)
    assert result["tap8_move_ps"] == pytest.approx(-4.0, abs=0.05)
    assert result["dac_lines_ns"] == pytest.approx(2.55, abs=0.01)
    share = glitch.dac_level(1, VDD) * (1 - np.exp(-(4.9975e-9 - 2.55e-9) / (glitch.DAC_TAU_PS * 1e-12))) * 1e3
    assert result["dac_share_mv"] == pytest.approx(share, rel=0.01)
    for dac in ((511, 513), (512, 511)):
        with pytest.raises(glitch.BenchError, match="one code up"):
            glitch.analyse(event, log, event_run(tmp_path, codes=(19, 110, dac[0]), dac=dac), VDD, (19, 110, dac[0]), 1.0)


def test_the_drift_ends_where_the_fast_path_closes(tmp_path):
    # the fast path closes at 2.6 ns, so the drift's last whole period ends at 2.5 ns
    path = event_run(tmp_path, vtrkp=(0.35, 0.352), fast_from=2.6e-9)
    result = glitch.analyse(ENABLE_EVENT, ENABLE_LOG, path, VDD, (19, 110, 511), 1.0)
    assert result["vtrkp_drift_mv"] == pytest.approx(0.8, abs=0.03)


def test_a_dac_step_in_another_event_is_not_drift(tmp_path):
    path = event_run(tmp_path, dac=(511, 512))
    result = glitch.analyse(ENABLE_EVENT, ENABLE_LOG, path, VDD, (19, 110, 511), 1.0)
    assert result["dac_share_mv"] > 0
    path = event_run(tmp_path, dac=(511, 511))
    assert glitch.analyse(ENABLE_EVENT, ENABLE_LOG, path, VDD, (19, 110, 511), 1.0)["dac_share_mv"] == 0.0


def stopped(t, rises, lag, last_lag, width, back=4.5e-9):
    """Pulses at rises + lag, the last one before the stop at rises[-1] + last_lag, and four more
    from back on, where the reference returns."""
    again = back + PERIOD * np.arange(4)
    starts = np.concatenate([np.asarray(rises[:-1]) + lag, [rises[-1] + last_lag], again + lag])
    return pulses(t, starts, width)


def test_the_last_edge_before_a_stop_reads_how_much_sooner_it_came():
    t = np.arange(0, 6e-9, 0.5e-12)
    rises = np.arange(0.1e-9, 2.2e-9, PERIOD)
    tap0 = stopped(t, rises, 0.0, 0.0, PERIOD / 2)
    # tap 8 lags 524 ps, more than a period, and its last edge only 510 ps
    fast = stopped(t, rises, 524e-12, 510e-12, PERIOD / 2)
    lead, arrival = glitch.last_edge_lead(t, tap0, fast, VDD)
    assert lead == pytest.approx(14.0, abs=0.05)
    assert arrival == pytest.approx(rises[-1] + 510e-12, abs=0.05e-12)
    slow = stopped(t, rises, 524e-12, 530e-12, PERIOD / 2)
    assert glitch.last_edge_lead(t, tap0, slow, VDD)[0] == pytest.approx(-6.0, abs=0.05)
    with pytest.raises(outbuf.MeasureError):
        glitch.last_edge_lead(t, tap0, stopped(t, rises[:3], 524e-12, 510e-12, PERIOD / 2), VDD)
    # an edge of the wave well after the reference's last one is not the stop's
    late = stopped(t, rises, 524e-12, 1.2e-9, PERIOD / 2)
    with pytest.raises(outbuf.MeasureError, match="not the stop's"):
        glitch.last_edge_lead(t, tap0, late, VDD)


def test_vddl_rise_over_a_window_against_a_period_before():
    t = np.arange(0, 3e-9, 1e-12)
    vddl = np.where(t > 2e-9, 0.56, 0.55) + 0.002 * np.sin(2 * np.pi * t / PERIOD)
    assert glitch.window_rise(t, vddl, 2.0e-9, 2.0e-9 + PERIOD, PERIOD) == pytest.approx(0.01, abs=1e-5)
    assert glitch.window_rise(t, -vddl, 2.0e-9, 2.0e-9 + PERIOD, PERIOD) == pytest.approx(-0.01, abs=1e-5)
    with pytest.raises(outbuf.MeasureError):
        glitch.window_rise(t, vddl, 0.1e-9, 0.6e-9, PERIOD)
