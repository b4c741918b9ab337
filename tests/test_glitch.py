"""Measurement code of the glitch bench, on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sim_fakes import FakeSetup, failing_run  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import glitch  # noqa: E402
import outbuf  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = 500e-12
STEP = 0.5e-12


def pulses(t, rises, widths, edge=10e-12):
    """Trapezoid pulses of the given widths at vdd/2, one starting at each rise."""
    v = np.zeros_like(t)
    for start, width in zip(rises, np.broadcast_to(widths, len(rises))):
        v = np.maximum(v, np.clip((t - start + edge / 2) / edge, 0, 1) * np.clip((start + width + edge / 2 - t) / edge, 0, 1))
    return v * VDD


def outputs(t, narrow_index=None, narrow_width=150e-12):
    """Eight 50% outputs spaced T/8, one of them with one pulse cut to narrow_width."""
    outs = []
    for k in range(8):
        rises = np.arange(0.2e-9 + k * PERIOD / 8, 3.6e-9, PERIOD)
        widths = np.full(len(rises), PERIOD / 2)
        if k == narrow_index:
            widths[3] = narrow_width
        outs.append(pulses(t, rises, widths))
    return outs


def test_narrow_pulse_reads_its_own_width_on_any_output():
    t = np.arange(0, 4e-9, STEP)
    for index in (0, 7):
        narrowest, runts = glitch.pulse_figures(t, outputs(t, index), VDD, 0.1e-9)
        assert narrowest == pytest.approx(30.0, abs=0.3)
        assert runts == 0
    narrowest, _ = glitch.pulse_figures(t, outputs(t), VDD, 0.1e-9)
    assert narrowest == pytest.approx(50.0, abs=0.3)


def test_a_runt_counts_and_zeroes_the_pulse_figure():
    t = np.arange(0, 4e-9, STEP)
    outs = outputs(t)
    bump = (t > 2.3e-9) & (t < 2.35e-9)
    outs[4] = np.where(bump & (outs[4] < 0.1 * VDD), 0.5 * VDD, outs[4])
    narrowest, runts = glitch.pulse_figures(t, outs, VDD, 0.1e-9)
    assert runts == 1
    assert narrowest == 0.0


def test_an_output_that_never_toggles_fails():
    t = np.arange(0, 4e-9, STEP)
    outs = outputs(t)
    outs[2] = np.zeros_like(t)
    with pytest.raises(outbuf.MeasureError):
        glitch.pulse_figures(t, outs, VDD, 0.1e-9)


def carry_case(shifts, change=2.1e-9):
    """tap 0 at T, tap 8 1 ps early before change and shifted by shifts (s) edge by edge after it."""
    t = np.arange(0, 5e-9, 0.25e-12)
    rises = np.arange(0.1e-9, 4.9e-9, PERIOD)
    tap0 = pulses(t, rises, PERIOD / 2)
    late = np.zeros(len(rises))
    after = np.nonzero(rises - 1e-12 >= change)[0]
    late[after[:len(shifts)]] = shifts
    late[after[len(shifts):]] = shifts[-1]
    tap8 = pulses(t, rises - 1e-12 + late, PERIOD / 2)
    coarse = np.where(t >= change, VDD, 0.0)
    return t, tap0, tap8, [np.zeros_like(t), coarse]


@pytest.mark.parametrize("shifts, expected", [([5e-12], -5.0), ([-3e-12], 3.0), ([8e-12, 2e-12, 2e-12], -8.0),
                                              ([1e-12, -6e-12, 0.0], 6.0)])
def test_excursion_sign_and_size(shifts, expected):
    t, tap0, tap8, lines = carry_case(shifts)
    move, change = glitch.excursion(t, tap0, tap8, lines, VDD, 0.3e-9)
    assert move == pytest.approx(expected, abs=0.05)
    assert change == pytest.approx(2.1e-9, abs=1e-12)


def test_excursion_needs_a_code_change():
    t, tap0, tap8, lines = carry_case([5e-12])
    with pytest.raises(outbuf.MeasureError):
        glitch.excursion(t, tap0, tap8, [np.zeros_like(t)], VDD, 0.3e-9)


def test_excursion_against_the_last_edges_before_the_change():
    # tap 8 6 ps late on the first edge, then 1 ps early for the four edges before the change
    t, tap0, tap8, lines = carry_case([5e-12], change=2.55e-9)
    rises = np.arange(0.1e-9, 4.9e-9, PERIOD)
    shift = np.where(rises < 0.2e-9, 6e-12, -1e-12)
    shift[rises >= 2.55e-9] = 4e-12
    tap8 = pulses(t, rises + shift, PERIOD / 2)
    move, _ = glitch.excursion(t, tap0, tap8, lines, VDD, 0.05e-9)
    assert move == pytest.approx(-5.0, abs=0.05)


def test_worst_in_both_orders():
    first = {"min_pulse_pct": 45.0, "runt_count": 0}
    second = {"min_pulse_pct": 48.0, "runt_count": 1}
    gated = {"runt_count": 2}
    for results in ([first, second, gated], [gated, second, first]):
        assert glitch.worst(results) == (45.0, 3)
    with pytest.raises(outbuf.MeasureError):
        glitch.worst([])
    with pytest.raises(outbuf.MeasureError):
        glitch.worst([gated])


def test_gated_outputs_count_every_edge_after_the_start():
    t = np.arange(0, 4e-9, STEP)
    outs = [np.zeros_like(t) for _ in range(8)]
    outs[0] = pulses(t, [0.5e-9], 0.2e-9)
    assert glitch.gated_edges(t, outs, VDD, 1.0e-9) == 0
    outs[6] = pulses(t, [2.0e-9], 50e-12)
    assert glitch.gated_edges(t, outs, VDD, 1.0e-9) == 2
    assert glitch.gated_edges(t, outs, VDD, 0.1e-9) == 4


def test_reset_lead_sign():
    t = np.arange(0, 4e-9, STEP)
    reset = np.where(t < 1.0e-9, VDD, 0.0)
    outs = [pulses(t, np.arange(0.2e-9 + k * PERIOD / 8, 1.4e-9, PERIOD), PERIOD / 2) for k in range(8)]
    last = max(outbuf.crossings(t, v, VDD / 2, False)[-1] for v in outs)
    for code_time, sign in ((3.0e-9, 1), (1.2e-9, -1)):
        code = np.where(t >= code_time, VDD, 0.0)
        lead = glitch.reset_lead(t, outs, [code], reset, VDD)
        assert lead == pytest.approx((code_time - last) * 1e9, abs=0.01)
        assert np.sign(lead) == sign


def test_events_from_the_log():
    text = "glitch_handover 3500\nnoise\nglitch_event step 7000\nglitch_event lost 26275\n"
    assert glitch.events(text) == {"handover": 3.5e-9, "step": 7e-9, "lost": 26.275e-9}


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(outbuf.MeasureError):
        glitch.read_run(tmp_path / "absent.txt")
    with pytest.raises(outbuf.MeasureError):
        glitch.read_run(CASES / "glitch_wrdata_garbled.txt")
    with pytest.raises(outbuf.MeasureError):
        glitch.read_run(CASES / "glitch_wrdata_no_phases.txt")


def test_shim_reversals_pass_in_the_boot_or_when_short(tmp_path, monkeypatch):
    end = glitch.cacsam_sim.END_MARK + "\n"
    boot = "Error: time reversal (7.08e-10->7.065e-10) in Icarus Shim VPI!\n"
    short = "Error: time reversal (6e-09->5.9985e-09) in Icarus Shim VPI!\n"
    long = "Error: time reversal (6e-09->5.9965e-09) in Icarus Shim VPI!\n"
    for text in (boot + end, short + end, boot + short + end):
        monkeypatch.setattr(glitch.cacsam_sim, "run", failing_run(text))
        assert glitch.cacsam_sim.END_MARK in glitch.run_checked(FakeSetup(tmp_path), "run", "", 3e-9, 2e-12)
    for text in (long + end, boot + "Error: singular matrix\n" + end, boot):
        monkeypatch.setattr(glitch.cacsam_sim, "run", failing_run(text))
        with pytest.raises(glitch.cacsam_sim.SimError):
            glitch.run_checked(FakeSetup(tmp_path), "run", "", 3e-9, 2e-12)


def test_the_wrapper_takes_the_logic_s_release_wait(tmp_path):
    assert glitch.settle_cycles() == glitch.rtl_parameter("SETTLE_CYCLES") == 100
    rtl = tmp_path / "cacsam_logic.sv"
    rtl.write_text("module cacsam_logic #(parameter int unsigned TRACK_CYCLES = 8) ();\nendmodule\n")
    with pytest.raises(glitch.BenchError):
        glitch.settle_cycles(rtl)
