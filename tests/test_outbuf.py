"""Measurement code of the output buffer bench, on signals with known answers."""

import re
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import outbuf  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = 500e-12


def clock(t, rises, width, vdd=VDD, edge=10e-12):
    """Trapezoid pulses of the given width at 50%, starting at each rise."""
    v = np.zeros_like(t)
    for start in rises:
        v = np.maximum(v, np.clip((t - start + edge / 2) / edge, 0, 1) * np.clip((start + width + edge / 2 - t) / edge, 0, 1))
    return v * vdd


def test_crossings_of_a_ramp():
    t = np.linspace(0, 100e-12, 101)
    v = t / 100e-12
    assert outbuf.crossings(t, v, 0.25)[0] == pytest.approx(25e-12)
    assert len(outbuf.crossings(t, v, 0.25, rising=False)) == 0


def test_narrowest_pulse_either_order():
    t = np.arange(0, 4e-9, 1e-12)
    normal = clock(t, np.arange(0.2e-9, 3.8e-9, PERIOD), 250e-12)
    early_cut = np.maximum(clock(t, [0.2e-9], 120e-12), clock(t, np.arange(0.7e-9, 3.8e-9, PERIOD), 250e-12))
    late_cut = np.maximum(clock(t, np.arange(0.2e-9, 3.2e-9, PERIOD), 250e-12), clock(t, [3.2e-9], 120e-12))
    for outs in ([normal, early_cut, late_cut], [late_cut, early_cut, normal]):
        narrowest, runts = outbuf.gate_figures(t, outs, VDD, PERIOD)
        assert narrowest == pytest.approx(24.0, abs=0.5)
        assert runts == 0
    narrowest, _ = outbuf.gate_figures(t, [normal], VDD, PERIOD)
    assert narrowest == pytest.approx(50.0, abs=0.5)


def test_runt_is_counted_and_zeroes_the_pulse():
    t = np.arange(0, 3.5e-9, 1e-12)
    out = clock(t, np.arange(0.2e-9, 2.8e-9, PERIOD), 250e-12) + 0.5 * clock(t, [3.1e-9], 50e-12)
    narrowest, runts = outbuf.gate_figures(t, [out], VDD, PERIOD)
    assert runts == 1
    assert narrowest == 0.0


def test_no_pulse_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(outbuf.MeasureError):
        outbuf.gate_figures(t, [np.zeros_like(t)], VDD, PERIOD)


def test_edge_figures_known_delays_and_power():
    t = np.arange(0, 12 * PERIOD, 0.5e-12)
    rises = np.arange(0, 12 * PERIOD, PERIOD) + 50e-12
    inp = clock(t, rises, 250e-12, 0.5)
    columns = {"time": t, "v(inp)": inp, "v(inn)": 0.5 - inp,
               "v(tap0)": clock(t, rises + 20e-12, 250e-12 + 10e-12),
               "v(out0)": clock(t, rises + 60e-12, 250e-12 + 15e-12),
               "i(vdd0)": np.full_like(t, -30e-6)}
    figures = outbuf.edge_figures(columns, VDD)
    assert figures["tap_delay_ps"] == pytest.approx(20, abs=0.5)
    assert figures["tap_fall_delay_ps"] == pytest.approx(30, abs=0.5)
    assert figures["out_delay_ps"] == pytest.approx(60, abs=0.5)
    assert figures["out_fall_delay_ps"] == pytest.approx(75, abs=0.5)
    assert figures["out_duty_pct"] == pytest.approx(53, abs=0.5)
    assert figures["power_uw"] == pytest.approx(21, rel=0.01)


def test_mismatch_sigma_and_copy():
    assert outbuf.sigma_vt(20e-9, 4) == pytest.approx(1.2e-9 / np.sqrt(4 * 70.5e-9 * 20e-9))
    assert outbuf.sigma_vt(20e-9, 1) == pytest.approx(2 * outbuf.sigma_vt(20e-9, 4))
    text = ".subckt cacsam_outbuf a b vdd vss\nNx a b vss vss nmos_lvt l=20n nfin=4 asej={4*ajf}\n.ends cacsam_outbuf"
    copy = outbuf.mismatch_copy(text, "outbuf_mc0", np.random.default_rng(1))
    assert ".subckt outbuf_mc0 " in copy
    assert "delvtrand=" in copy
    with pytest.raises(outbuf.MeasureError):
        outbuf.mismatch_copy(".subckt cacsam_outbuf a\nNx a a a a nmos_lvt\n.ends", "x", np.random.default_rng(1))



def test_batch_fills_every_copy_of_the_deck():
    text = ".subckt cacsam_outbuf a b vdd vss\nNx a b vss vss nmos_lvt l=20n nfin=4 asej={4*ajf}\n.ends cacsam_outbuf"
    copies = outbuf.batch_copies(text, 2, np.random.default_rng(1))
    assert [line.split()[1] for line in copies.split("\n") if line.startswith(".subckt")] == \
        [f"outbuf_mc{k}" for k in range(outbuf.BATCH)]
    assert copies.count("delvtrand=") == 2
    first = outbuf.batch_copies(text, outbuf.BATCH, np.random.default_rng(1)).split(".ends")[0]
    assert first == copies.split(".ends")[0]

def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(outbuf.MeasureError):
        outbuf.load_wrdata(tmp_path / "none.txt", ["v(out0)"])
    with pytest.raises(outbuf.MeasureError):
        outbuf.load_wrdata(CASES / "outbuf_wrdata_garbled.txt", ["v(out0)"])
    with pytest.raises(outbuf.MeasureError):
        outbuf.subcircuit("* empty netlist\n", "cacsam_outbuf")


def test_gate_errors_count_stray_and_missing_pulses():
    t = np.arange(0, 5.5e-9, 1e-12)
    on, off = 2.1e-9, 4.1e-9
    rises = np.arange(0.2e-9, 5.5e-9, PERIOD)
    gated = clock(t, rises[(rises > on + 0.5 * PERIOD) & (rises < off + PERIOD)], 250e-12)
    stuck_on = clock(t, rises, 250e-12)
    stuck_off = np.zeros_like(t)
    assert outbuf.gate_errors(t, [gated], [on], [off], VDD, PERIOD, 1e-9) == 0
    # rises at 1.2, 1.7 before on and 5.2 after off + 2 periods are stray
    assert outbuf.gate_errors(t, [stuck_on], [on], [off], VDD, PERIOD, 1e-9) == 3
    assert outbuf.gate_errors(t, [stuck_off], [on], [off], VDD, PERIOD, 1e-9) == 1
    assert outbuf.gate_errors(t, [stuck_on, gated, stuck_off], [on] * 3, [off] * 3, VDD, PERIOD, 1e-9) == 4


def test_gating_times_follow_the_deck():
    deck = (Path(outbuf.__file__).parent / "outbuf_gating.sp").read_text()
    rise, fall = 137.6e-12, 397.3e-12
    names = {"start": 4 * PERIOD, "period": PERIOD, "rise": rise, "fall": fall}
    expressions = re.findall(r"(?m)^\.param on(\d+)=\{(.*)\}", deck)
    on_deck = [eval(re.sub(r"(\d)p", r"\1e-12", text), {}, names) for _, text in expressions]
    ons, offs = outbuf.gating_times(rise, fall)
    assert len(ons) == len(on_deck) == outbuf.GATED_BUFFERS
    assert ons == pytest.approx(on_deck, abs=1e-16)
    assert offs[0] - ons[0] == pytest.approx(4 * PERIOD)
    assert "{on0+4*period}" in deck


# mismatch batches and simulations side by side

BUFFER = ".subckt cacsam_outbuf a b vdd vss\nNx a b vss vss nmos_lvt l=20n nfin=4 asej={4*ajf}\n.ends cacsam_outbuf"


def test_mismatch_batches_draw_each_condition_in_turn():
    batches = outbuf.mismatch_batches(BUFFER, 12, [("plain", (19, 0.588)), ("forced", (32, 0.5))])
    assert [(figure, name, count) for figure, _, name, count, _ in batches] == [
        ("plain", "plain_0", 5), ("plain", "plain_5", 5), ("plain", "plain_10", 2),
        ("forced", "forced_0", 5), ("forced", "forced_5", 5), ("forced", "forced_10", 2)]
    rng = np.random.default_rng(20240601)
    assert [batch[4] for batch in batches[:3]] == [outbuf.batch_copies(BUFFER, count, rng) for count in (5, 5, 2)]
    assert [batch[4] for batch in batches[3:]] == [batch[4] for batch in batches[:3]]
    assert batches[0][4] != batches[1][4]


def test_sigmas_pool_each_figure_over_its_batches():
    batches = [("plain", None, "plain_0", 3, ""), ("forced", None, "forced_0", 2, ""), ("plain", None, "plain_3", 2, "")]
    delays = [[1e-12, 2e-12, 3e-12], [10e-12, 30e-12], [4e-12, 5e-12]]
    found = outbuf.sigmas(batches, delays)
    assert list(found) == ["plain", "forced"]
    assert found["plain"] == pytest.approx(np.sqrt(2.5))
    assert found["forced"] == pytest.approx(np.sqrt(200))
    with pytest.raises(outbuf.MeasureError):
        outbuf.sigmas(batches, delays[:2])
    with pytest.raises(outbuf.MeasureError):
        outbuf.sigmas(batches, [delays[1], delays[0], delays[2]])


class Folder:
    def __init__(self, name):
        self.name, self.busy = name, False


def test_side_by_side_keeps_the_order_of_the_calls():
    def call(wait, value):
        def run(folder):
            assert not folder.busy
            folder.busy = True
            time.sleep(wait)
            folder.busy = False
            return value
        return run

    waits = [0.04, 0.0, 0.02, 0.01, 0.0, 0.03]
    calls = [call(wait, k) for k, wait in enumerate(waits)]
    for jobs in (1, 3):
        assert outbuf.side_by_side([Folder(k) for k in range(jobs)], calls) == list(range(len(waits)))


def test_side_by_side_fails_with_any_call():
    def broken(folder):
        raise outbuf.sim.SimError("ngspice run gating failed")
    with pytest.raises(outbuf.sim.SimError):
        outbuf.side_by_side([Folder(0), Folder(1)], [lambda folder: time.sleep(0.02), broken, lambda folder: 1])
