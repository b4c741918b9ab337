"""Decks, logs and measurements of the tracking DAC bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import track_dac  # noqa: E402
from sim_fakes import FakeSetup  # noqa: E402

VDD = 0.7
LSB = VDD / (track_dac.TOP + 1)
PERIOD = track_dac.PERIOD


def ladder(bend=None, bend_lsb=0.0, current=5e-6):
    """Levels {(code, 0): (vtrkp, vtrkn, current)} of an ideal pair, codes from bend moved by bend_lsb."""
    levels = {}
    for code, fast in track_dac.STATES:
        p = code * LSB + (bend_lsb * LSB if bend is not None and code >= bend else 0.0)
        levels[(code, fast)] = (p, VDD * track_dac.TOP / (track_dac.TOP + 1) - p, current)
    return levels


# Codes and netlists

def test_bits_are_lsb_first():
    assert track_dac.bits(5) == [1, 0, 1, 0, 0, 0, 0, 0, 0, 0]
    assert track_dac.bits(512)[-1] == 1
    with pytest.raises(ValueError):
        track_dac.bits(1024)
    with pytest.raises(ValueError):
        track_dac.bits(-1)


def test_element_load_puts_twelve_stages_on_each_side_in_antiphase():
    text = track_dac.element_load(period_ps=500, vddl=0.6)
    devices = [line for line in text.split("\n") if line.startswith("Nt")]
    assert len(devices) == 4 and all("m=12" in line and "l=1200n nfin=18" in line for line in devices)
    assert sum("vtrkp mp vtrkp vddl pmos_slvt" in line or "vtrkp mn vtrkp vddl pmos_slvt" in line for line in devices) == 2
    assert sum(" vtrkn " in line and "nmos_slvt" in line for line in devices) == 2
    assert "Vmp mp vss pulse(0 0.6 0 3e-11 3e-11 2.2e-10 5e-10)" in text
    assert "Vmn mn vss pulse(0.6 0 0" in text
    assert "{0.91*vdd}" in track_dac.element_load()


def test_element_load_refuses_impossible_waves():
    with pytest.raises(ValueError):
        track_dac.element_load(period_ps=100, edge_ps=30)
    with pytest.raises(ValueError):
        track_dac.element_load(stages=0)


def test_dac_comes_from_signoffs_netlist_when_it_holds_it(tmp_path):
    setup = FakeSetup(tmp_path)
    setup.netlist = tmp_path / "netlist.sp"
    setup.netlist.write_text("* cells\n.subckt other a b\n.ends\n")
    assert not track_dac.netlist_defines_dac(setup)
    assert any(str(track_dac.DAC) in line for line in track_dac.includes(setup))
    (tmp_path / "dac.sp").write_text(".subckt cacsam_track_dac b0 b1\n.ends\n")
    setup.netlist.write_text(f"* cells\n.include {tmp_path / 'dac.sp'}\n")
    assert track_dac.netlist_defines_dac(setup)
    assert not any(str(track_dac.DAC) in line for line in track_dac.includes(setup))


def test_pwl_holds_then_steps_in_order():
    assert track_dac.pwl([(0.0, 0.0), (1e-9, 0.7)], edge=30e-12) == "pwl(0 0 1e-09 0 1.03e-09 0.7)"
    with pytest.raises(ValueError):
        track_dac.pwl([(0.0, 0.0), (1e-9, 0.7), (0.5e-9, 0.0)])
    with pytest.raises(ValueError):
        track_dac.pwl([])


def test_transient_deck_holds_the_start_only_when_given(tmp_path):
    setup = FakeSetup(tmp_path)
    setup.netlist = tmp_path / "none.sp"
    plain = track_dac.transient_deck(setup, VDD, [(0.0, 512)], [(0.0, 1), (5e-9, 0)], 10e-9, "run")
    held = track_dac.transient_deck(setup, VDD, [(0.0, 512)], [(0.0, 1)], 10e-9, "run", start=(0.35, 0.34))
    assert ".ic" not in plain and ".ic v(vtrkp)=0.35 v(vtrkn)=0.34" in held
    assert "Vb9 b9 0 pwl(0 0.7)" in plain and "wrdata run.txt v(vtrkp) v(vtrkn)" in plain
    assert plain.rstrip().endswith(".end") and track_dac.sim.END_MARK in plain
    assert "method=trap" in plain
    gear = track_dac.transient_deck(setup, VDD, [(0.0, 512)], [(0.0, 0)], 10e-9, "run", load=False, method="gear")
    assert "method=gear" in gear and "Xload" not in gear
    with pytest.raises(ValueError):
        track_dac.transient_deck(setup, VDD, [(0.0, 512)], [(0.0, 0)], 10e-9, "run", method="euler")


# Operating points and seeds

def test_ideal_ladder_figures():
    levels = ladder()
    probe = {0: levels[(512, 0)][0] + 1e-6 * 100e3, 1: levels[(512, 1)][0] + 1e-6 * 3e3}
    result = track_dac.static_figures(levels, probe, VDD)
    assert result["lsb_mv"] == pytest.approx(LSB * 1e3)
    assert all(step == pytest.approx(1.0) for side in result["carry_steps"].values() for step in side.values())
    assert result["complement_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["output_resistance_kohm"] == pytest.approx(100.0)
    assert result["output_resistance_fast_kohm"] == pytest.approx(3.0)
    assert result["static_power_uw"] == pytest.approx(3.5)
    assert result["mode_offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_mode_offset_is_read_in_either_direction():
    for sign in (1, -1):
        levels = ladder()
        p, n, i = levels[(512, 1)]
        levels[(512, 1)] = (p + sign * 50e-6, n, i)
        probe = {0: p + 0.1, 1: p + 0.003}
        assert track_dac.static_figures(levels, probe, VDD)["mode_offset_mv"] == pytest.approx(0.05)


@pytest.mark.parametrize("bend, size", [(512, -4.0), (256, 3.0), (64, 0.5)])
def test_carry_step_is_found_at_its_carry(bend, size):
    values = {code: v[0] for (code, fast), v in ladder(bend, size - 1.0).items() if fast == 0}
    steps = track_dac.carry_steps(values, LSB)
    assert steps[bend] == pytest.approx(size)
    assert all(steps[c] == pytest.approx(1.0) for c in track_dac.CARRIES if c != bend)


def test_vtrkn_steps_are_counted_with_the_sign_turned():
    levels = {code: v for (code, fast), v in ladder(512, -1.8).items() if fast == 0}
    steps = track_dac.output_steps(levels)
    assert steps["vtrkp"][512] == pytest.approx(-0.8, abs=0.01)
    assert steps["vtrkn"][512] == pytest.approx(-0.8, abs=0.01)
    assert steps["vtrkn"][256] == pytest.approx(1.0, abs=0.01)


def test_backward_step_is_the_largest_step_back_in_either_order():
    first = {("a", "vtrkp"): {512: -0.3, 256: 0.9}, ("b", "vtrkn"): {512: -0.45, 256: 1.0}}
    second = dict(reversed(list(first.items())))
    for steps in (first, second):
        worst, where = track_dac.backward_step(steps)
        assert worst == pytest.approx(0.45) and where == (("b", "vtrkn"), 512)


def test_backward_step_is_zero_when_every_step_goes_forward():
    assert track_dac.backward_step({("a", "vtrkp"): {512: 0.2, 2: 1.0}}) == (0.0, None)


def test_backward_step_fails_on_a_missing_step():
    with pytest.raises(track_dac.MeasureError):
        track_dac.backward_step({("a", "vtrkp"): {512: float("nan")}})


def test_falling_ladder_missing_carry_or_wrong_probe_fails():
    falling = {code: VDD - code * LSB for code in track_dac.STATE_CODES}
    with pytest.raises(track_dac.MeasureError):
        track_dac.lsb_of(falling)
    partial = {code: code * LSB for code in track_dac.STATE_CODES if code != 511}
    with pytest.raises(track_dac.MeasureError):
        track_dac.carry_steps(partial, LSB)
    levels = ladder()
    with pytest.raises(track_dac.MeasureError):
        track_dac.static_figures(levels, {0: levels[(512, 0)][0] - 0.1, 1: levels[(512, 1)][0] + 0.003}, VDD)


def state_log(levels, nodes=True):
    rows = [f"dac_state {code} {fast} {p:.6e} {n:.6e} {i:.6e}" for (code, fast), (p, n, i) in levels.items()]
    if nodes:
        rows += [f"xc{code}_{fast}.x0 = {VDD:.6e}" for code, fast in levels]
    return "\n".join(rows) + "\n"


def test_parse_static_reads_levels_probes_and_nodes():
    levels, probe, nodes = track_dac.parse_static(state_log(ladder()) + "dac_probe 512 1 0.353 0.2 1e-5\n")
    assert levels[(512, 0)][0] == pytest.approx(512 * LSB, rel=1e-6)
    assert probe == {(512, 1): (0.353, 0.2, 1e-5)}
    assert nodes["xc512_1.x0"] == pytest.approx(VDD)


def test_parse_static_fails_on_a_garbled_number():
    with pytest.raises(track_dac.MeasureError):
        track_dac.parse_static("dac_state 512 0 garbled 0.3 1e-5\n")
    with pytest.raises(track_dac.MeasureError):
        track_dac.parse_seeds("dac_seed 7001 512 0 0.35 nonsense\n", (7001,))


def test_parse_seeds_fails_on_a_missing_state_or_seed():
    seeds = (7001, 7002)
    rows = [f"dac_seed {seed} {code} {fast} {code * LSB:.6e} {VDD - code * LSB:.6e}"
            for seed in seeds for code, fast in track_dac.SEED_STATES]
    found = track_dac.parse_seeds("\n".join(rows), seeds)
    assert found[7002][(512, 0)][0] == pytest.approx(512 * LSB, rel=1e-6)
    with pytest.raises(track_dac.MeasureError):
        track_dac.parse_seeds("\n".join(rows[:-1]), seeds)
    with pytest.raises(track_dac.MeasureError):
        track_dac.parse_seeds("\n".join(rows), (7001, 7003))


def test_seed_figures_take_each_seeds_own_steps_and_release():
    good = {(code, fast): (code * LSB, VDD - code * LSB) for code, fast in track_dac.SEED_STATES}
    bad = dict(good)
    bad[(512, 0)] = (512 * LSB - 1.6 * LSB, VDD - 512 * LSB)
    bad[(512, 1)] = (512 * LSB - 1.6 * LSB + 30e-6, VDD - 512 * LSB)
    steps, release = track_dac.seed_figures({7001: good, 7002: bad})
    assert steps[(7002, "vtrkp")][512] == pytest.approx(-0.6, abs=1e-3)
    assert steps[(7001, "vtrkp")][512] == pytest.approx(1.0)
    assert release[7002] == pytest.approx(30e-6) and release[7001] == pytest.approx(0.0)


def test_seed_deck_starts_every_copy_from_the_nominal_nodes(tmp_path):
    setup = FakeSetup(tmp_path)
    setup.netlist = tmp_path / "none.sp"
    states = ((512, 0),)
    nodes = {"xc512_0.x0": 0.7, "xc511_0.x0": 0.0}
    text = track_dac.seed_deck(setup, VDD, nodes, seeds=(7001, 7002), states=states)
    assert "v(xs7001c512_0.x0)=0.7" in text and "v(xs7002c512_0.x0)=0.7" in text
    assert "xs7001c511_0" not in text
    assert "delvtrand=" in text and "echo dac_seed 7002 512 0" in text
    with pytest.raises(track_dac.MeasureError):
        track_dac.seed_deck(setup, VDD, {}, seeds=(7001,), states=states)


# Waveforms

def ripple_wave(level_of_time, stop, ripple=4e-3, step=1e-12):
    """A level with a periodic ripple of one mid-node period whose mean is zero."""
    time = np.arange(0.0, stop, step)
    phase = (time / PERIOD) % 1.0
    return time, level_of_time(time) + ripple * (np.sin(2 * np.pi * phase) + 0.5 * np.sin(4 * np.pi * phase))


def test_period_means_take_out_the_ripple():
    time, value = ripple_wave(lambda t: 0.35 + 0 * t, 10e-9)
    centres, means = track_dac.period_means(time, value, PERIOD, 1e-9, 6e-9)
    assert len(means) == 10 and np.allclose(means, 0.35, atol=1e-7)
    assert centres[0] == pytest.approx(1.25e-9)
    with pytest.raises(track_dac.MeasureError):
        track_dac.period_means(time, value, PERIOD, 9.8e-9, 10e-9)
    with pytest.raises(track_dac.MeasureError):
        track_dac.period_means(time, value * np.nan, PERIOD, 1e-9, 6e-9)


def settling(start, final, tau, step):
    return lambda t: np.where(t < step, start, final + (start - final) * np.exp(-(t - step) / tau))


@pytest.mark.parametrize("start, final", [(0.0, 0.7), (0.7, 0.0)])
def test_settle_time_and_decay_constant_of_a_full_scale_step(start, final):
    tau, step = 4e-9, 2e-9
    time, value = ripple_wave(settling(start, final, tau, step), 60e-9)
    expected = tau * np.log(0.7 / LSB)
    settle = track_dac.settle_time(time, value, PERIOD, step, final, LSB)
    assert expected - 0.3e-9 < settle < expected + PERIOD
    assert track_dac.decay_constant(time, value, PERIOD, step, final) == pytest.approx(tau, rel=0.02)


def test_settle_time_fails_when_the_run_ends_outside_the_band():
    time, value = ripple_wave(settling(0.0, 0.7, 20e-9, 2e-9), 60e-9)
    with pytest.raises(track_dac.MeasureError):
        track_dac.settle_time(time, value, PERIOD, 2e-9, 0.7, LSB)


def test_exponential_fit_finds_tau_and_final_with_both_free():
    for start, final in ((0.35, 0.372), (0.372, 0.35)):
        time, value = ripple_wave(settling(start, final, 130e-9, 10e-9), 110e-9, ripple=2e-3, step=5e-12)
        tau, fitted, begun = track_dac.exponential_fit(time, value, PERIOD, 10e-9, 110e-9)
        assert tau == pytest.approx(130e-9, rel=0.01)
        assert fitted == pytest.approx(final, abs=2e-5) and begun == pytest.approx(start, abs=2e-5)


def test_exponential_fit_refuses_a_window_far_shorter_than_the_time_constant():
    time, value = ripple_wave(settling(0.35, 0.372, 2e-6, 10e-9), 30e-9, ripple=0.0, step=5e-12)
    with pytest.raises(track_dac.MeasureError):
        track_dac.exponential_fit(time, value, PERIOD, 10e-9, 30e-9)


def release_wave(ahead, step, kick, release=6e-9, fast_tau=4e-9, slow_tau=40e-9, stop=30e-9):
    """vtrkp settling on the fast path to ahead, then from ahead + kick at release to ahead + step
    on the slow path, with the mid-node ripple."""
    def level(t):
        before = ahead + 0.2e-3 * np.exp(-t / fast_tau)
        at = ahead + 0.2e-3 * np.exp(-release / fast_tau)
        after = ahead + step + (at + kick - ahead - step) * np.exp(-(t - release) / slow_tau)
        return np.where(t < release, before, after)

    return ripple_wave(level, stop)


@pytest.mark.parametrize("step, kick", [(1.2e-3, 0.2e-3), (-1.2e-3, -0.5e-3), (0.3e-3, -0.4e-3)])
def test_release_figures_give_the_settled_step_and_what_is_left_after_the_wait(step, kick):
    release, slow_tau, wait = 6e-9, 40e-9, 120e-9
    time, value = release_wave(0.35, step, kick, release, slow_tau=slow_tau)
    settled, left = track_dac.release_figures(time, value, PERIOD, release, 4e-9, slow_tau, wait)
    # moves count from the fast path's level at the fall, still 0.2 mV exp(-1.5) from its end
    moved = step - 0.2e-3 * np.exp(-release / 4e-9)
    assert settled == pytest.approx(moved, abs=3e-6)
    # the node starts kick away from there, and exp(-wait / tau) of the rest is still to come
    assert left == pytest.approx((moved - kick) * np.exp(-wait / slow_tau), abs=1e-6)


def test_release_figures_refuse_a_fit_that_starts_before_the_fall_or_after_the_wait():
    time, value = release_wave(0.35, 1e-3, 0.0)
    with pytest.raises(track_dac.MeasureError):
        track_dac.release_figures(time, value, PERIOD, 6e-9, 4e-9, 40e-9, 120e-9, after=(-1.0, 20.0))
    with pytest.raises(track_dac.MeasureError):
        track_dac.release_figures(time, value, PERIOD, 6e-9, 4e-9, 40e-9, 2e-9)
    with pytest.raises(track_dac.MeasureError):
        track_dac.release_figures(time, value * np.nan, PERIOD, 6e-9, 4e-9, 40e-9, 120e-9)
    with pytest.raises(track_dac.MeasureError):
        track_dac.release_figures(time[time < 20e-9], value[time < 20e-9], PERIOD, 6e-9, 4e-9, 40e-9, 120e-9,
                                  after=(16.0, 24.0))


def test_settle_cycles_come_from_the_logics_default(tmp_path):
    path = tmp_path / "logic.sv"
    path.write_text("module m #(\n    parameter int unsigned SETTLE_CYCLES   = 96,\n    parameter int X = 2\n) ();\n")
    assert track_dac.settle_cycles(path) == 96
    assert track_dac.settle_wait(96) == pytest.approx(96 * 4 / 2.2e9, rel=1e-5)
    path.write_text("module m #(parameter int X = 2) ();\n")
    with pytest.raises(track_dac.MeasureError):
        track_dac.settle_cycles(path)
    path.write_text("parameter int unsigned SETTLE_CYCLES = 9x,\n")
    with pytest.raises(track_dac.MeasureError):
        track_dac.settle_cycles(path)
    with pytest.raises(track_dac.MeasureError):
        track_dac.settle_cycles(tmp_path / "none.sv")
    assert track_dac.settle_cycles() >= 1
    with pytest.raises(ValueError):
        track_dac.settle_wait(0)


def test_settled_start_lies_on_a_period_boundary():
    time, value = ripple_wave(lambda t: 0.35 + 0 * t, 40e-9)
    waves = (time, value, value - 0.01)
    p, n = track_dac.settled_start(waves, at=29e-9)
    assert p == pytest.approx(float(np.interp(29e-9, time, value))) and n == pytest.approx(p - 0.01)
    with pytest.raises(track_dac.MeasureError):
        track_dac.settled_start(waves, at=29.1e-9)


def test_release_schedule_falls_on_the_named_edge():
    *_, rising = track_dac.release_schedule("rising")
    *_, falling = track_dac.release_schedule("falling")
    assert rising / PERIOD == pytest.approx(round(rising / PERIOD))
    assert falling - rising == pytest.approx(PERIOD / 2)
    with pytest.raises(ValueError):
        track_dac.release_schedule("both")


def test_read_waves_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(track_dac.MeasureError):
        track_dac.read_waves(tmp_path / "none.txt")
    path = tmp_path / "w.txt"
    path.write_text("time v(vtrkp) v(vtrkn)\n" + "".join(f"{k}e-12 0.35 0.34\n" for k in range(200)))
    time, p, n = track_dac.read_waves(path)
    assert len(time) == 200 and p[0] == pytest.approx(0.35)
    path.write_text("time v(vtrkp) v(vtrkn)\n" + "".join(f"{k}e-12 0.35 x\n" for k in range(200)))
    with pytest.raises(track_dac.MeasureError):
        track_dac.read_waves(path)
    path.write_text("time v(vtrkp)\n" + "".join(f"{k}e-12 0.35\n" for k in range(200)))
    with pytest.raises(track_dac.MeasureError):
        track_dac.read_waves(path)


def test_slow_taus_add_the_elements_share_to_the_dacs_own():
    resistance, own, element = 13e3, 37e-9, 0.4e-12
    loaded = resistance * (track_dac.PROBE_CAPACITANCE + element)
    step = track_dac.SLOW_STEP_NS * 1e-9
    dac = ripple_wave(settling(0.35, 0.372, own, step), 301e-9, ripple=0.0, step=20e-12)
    alone = ripple_wave(settling(0.35, 0.372, loaded, step), 131e-9, ripple=1e-3, step=5e-12)
    falling = ripple_wave(settling(0.349, 0.327, loaded, step), 131e-9, ripple=1e-3, step=5e-12)
    dac_waves = (dac[0], dac[1], np.interp(dac[0], dac[0], 0.699 - dac[1]))
    taus = track_dac.slow_taus(dac_waves, (alone[0], alone[1], falling[1]), resistance, 1.0)
    for name in ("vtrkp", "vtrkn"):
        tau, capacitance = taus[name]
        assert capacitance == pytest.approx(element, rel=0.03)
        assert tau == pytest.approx(own + resistance * element, rel=0.01)
    with pytest.raises(track_dac.MeasureError):
        track_dac.slow_taus(dac_waves, (alone[0], alone[1], falling[1]), 2 * resistance, 1.0)


@pytest.mark.parametrize("current", [6e-9, -60e-9])
def test_element_currents_from_where_the_element_run_settles(current):
    resistance, step = 13e3, track_dac.SLOW_STEP_NS * 1e-9
    sources = (0.372, 0.327)
    tau = resistance * 3.2e-12
    rising = ripple_wave(settling(0.35, sources[0] + current * resistance, tau, step), 131e-9, ripple=1e-3, step=5e-12)
    falling = ripple_wave(settling(0.349, sources[1] - current * resistance, tau, step), 131e-9, ripple=1e-3,
                          step=5e-12)
    found = track_dac.element_currents((rising[0], rising[1], falling[1]), sources, resistance)
    assert found["vtrkp"] == pytest.approx(current, abs=0.5e-9)
    assert found["vtrkn"] == pytest.approx(-current, abs=0.5e-9)
