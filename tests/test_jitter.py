import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import jitter  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# combination on known inputs

def test_white_rectangle():
    # h = 2e3 s/C over 10 ps with S = 4e-24 A^2/Hz: (S/2) h^2 W = 8e-29 s^2
    tau = np.linspace(0, 10e-12, 101)
    h = np.full_like(tau, 2e3)
    variance = jitter.white_variance(tau, h, np.full_like(tau, 4e-24))
    assert variance == pytest.approx(0.5 * 4e-24 * 4e6 * 10e-12, rel=1e-9)


def test_white_sign_of_h_does_not_matter_but_density_scales():
    tau = np.linspace(0, 10e-12, 11)
    h = np.full_like(tau, 1e3)
    one = jitter.white_variance(tau, h, np.full_like(tau, 1e-24))
    assert jitter.white_variance(tau, -h, np.full_like(tau, 1e-24)) == pytest.approx(one)
    assert jitter.white_variance(tau, h, np.full_like(tau, 2e-24)) == pytest.approx(2 * one)


def test_flicker_gain_is_h0_squared_times_density():
    tau = np.linspace(0, 20e-12, 41)
    h = np.full_like(tau, 3e3)
    h0 = 3e3 * 20e-12
    assert jitter.flicker_gain(tau, h, np.full_like(tau, 5e-20)) == pytest.approx(h0 ** 2 * 5e-20, rel=1e-9)


def test_flicker_gain_cancels_opposite_halves():
    tau = np.linspace(0, 2e-12, 201)
    h = np.where(tau < 1e-12, 1e3, -1e3)
    assert jitter.flicker_gain(tau, h, np.full_like(tau, 1e-20)) < 1e-3 * jitter.flicker_gain(tau, np.abs(h), np.full_like(tau, 1e-20))


def test_one_over_f_over_a_decade():
    freq = np.logspace(4, 6, 7)
    variance = jitter.band_variance(freq, 1e-30 / freq, 1e4, 1e5)
    assert variance == pytest.approx(1e-30 * np.log(10), rel=1e-6)


def test_white_spectrum_holds_the_variance_below_nyquist():
    freq = np.logspace(0, 9, 19)
    spectrum = jitter.white_spectrum(1e-26, freq, 2e9)
    assert jitter.band_variance(freq, spectrum, 1.0, 1e9) == pytest.approx(1e-26, rel=1e-6)


def test_band_must_be_covered():
    freq = np.logspace(5, 9, 9)
    with pytest.raises(jitter.MeasureError):
        jitter.band_variance(freq, 1e-30 / freq)


def test_phase_noise_of_a_known_timing_density():
    # 1e-30 s^2/Hz at 2 GHz: (2 pi 2e9)^2 1e-30 / 2 = 7.9e-11, -101.0 dBc/Hz
    assert jitter.phase_noise_dbc(1e-30, 2e9) == pytest.approx(-101.02, abs=0.01)


def test_gamma_of_a_known_density():
    density = 4 * jitter.BOLTZMANN * 300 * 1e-3 * 1.5
    assert jitter.thermal_gamma(density, 1e-3, 300 - 273.15) == pytest.approx(1.5)


# kick measurement on a synthetic waveform

def synthetic_run(shifts, period=500e-12, delay=560e-12):
    """Tap 0 and tap 8 rails of a line whose edge n is moved by shifts[n] at tap 8."""
    t = np.arange(0, (len(shifts) + 2) * period, 0.25e-12)
    sources = period / 5 + period * np.arange(len(shifts) + 1)
    def rail(times):
        wave = -np.ones_like(t)
        for edge in times:
            wave = np.where((t >= edge - 5e-12) & (t < edge + period / 2 - 5e-12),
                            np.clip((t - edge) / 5e-12, -1, 1), wave)
            wave = np.where((t >= edge + period / 2 - 5e-12), np.clip(-(t - edge - period / 2) / 5e-12, -1, 1), wave)
        return wave
    tap0 = sources[:-1] + 60e-12
    tap8 = tap0 + delay - 60e-12 + np.asarray(shifts)
    return t, sources[:-1], rail(tap0), rail(tap8)


def test_kick_shift_has_its_size_and_sign():
    shifts = [0, 0, 0.3e-12, 0, -0.2e-12, 0]
    t, sources, wave0, wave8 = synthetic_run(shifts)
    tap0 = jitter.line.rising_crossings(t, wave0)
    tap8 = jitter.line.rising_crossings(t, wave8)
    fb = jitter.edge_times(sources, tap0, tap8, 500e-12)
    kicked = np.array([False, False, True, False, True, False])
    found = jitter.kick_shifts(fb - sources, kicked)
    assert found[2] == pytest.approx(0.3e-12, abs=2e-15)
    assert found[4] == pytest.approx(-0.2e-12, abs=2e-15)


def test_kick_shift_follows_a_drift():
    delays = np.array([1.0, 2.0, 3.5, 4.0]) * 1e-12
    found = jitter.kick_shifts(delays, [False, False, True, False])
    assert found[2] == pytest.approx(0.5e-12)


def test_kick_without_a_plain_cycle_after_it_fails():
    with pytest.raises(jitter.MeasureError):
        jitter.kick_shifts(np.zeros(4), [False, False, False, True])


def test_lost_edge_fails():
    with pytest.raises(jitter.MeasureError):
        jitter.kick_shifts(np.array([0, np.nan, 0]), [False, True, False])


def test_edge_pairs_with_tap0_of_its_own_cycle():
    sources = np.array([100e-12, 600e-12])
    tap0 = sources + 60e-12
    tap8 = tap0 + 500e-12
    assert np.allclose(jitter.edge_times(sources, tap0, tap8, 500e-12), tap8)


def test_kick_times_sit_on_the_lattice_across_the_edge():
    # 10 to 90% from 101 to 141 ps: kicks centred from 61 to 161 ps start half a step earlier,
    # rounded to the 5 ps lattice
    starts = jitter.kick_times(101e-12, 141e-12, 5, 5e-12, before=1.0, after=0.5)
    assert np.allclose(starts, np.array([60, 85, 110, 135, 160]) * 1e-12)
    with pytest.raises(jitter.MeasureError):
        jitter.kick_times(140e-12, 100e-12, 5, 5e-12)


def test_window_opens_no_earlier_than_asked():
    starts = jitter.kick_times(30e-12, 80e-12, 3, 5e-12, before=1.0, after=0.5, earliest=20e-12)
    assert starts[0] == pytest.approx(20e-12)


def test_merged_kicks_are_dropped():
    starts = jitter.kick_times(100e-12, 102e-12, 6, 5e-12, before=1.0, after=0.5)
    assert len(starts) == len(np.unique(starts)) < 6


def test_injected_charge_finds_a_pulse_and_a_missing_one():
    t = np.arange(0, 40e-12, 0.5e-12)
    current = np.interp(t, [10e-12, 12.5e-12, 15e-12], [0, 16e-6, 0], left=0, right=0)
    found = jitter.injected_charges(t, current, [(10e-12, 0.04e-15), (25e-12, 0.04e-15)], 5e-12)
    assert found[0] == pytest.approx(0.04e-15, rel=1e-6)
    assert found[1] == 0


def test_baseline_scatter_of_a_straight_drift_is_zero_and_sees_a_jump():
    kicked = np.array([False, True, False, True, False, True, False])
    drift = np.linspace(0, 6e-14, 7)
    assert jitter.baseline_scatter(drift, kicked) == pytest.approx(0, abs=1e-20)
    jump = drift.copy()
    jump[2] += 3e-14
    assert jitter.baseline_scatter(jump, kicked) == pytest.approx(3e-14 / np.sqrt(2), rel=1e-6)


FLOORS = {"line": 1e-15, "buffer": 1e-12}


def shifts_of(values):
    start = 100e-12
    rows = [("stage", "mp", start + k * 5e-12, jitter.KICK_C["stage"], v) for k, v in enumerate(values)]
    return rows


def test_sensitivity_is_shift_over_charge_at_the_kick_centre():
    curves, _, wrong, quiet = jitter.sensitivities(shifts_of([0.1e-12, 0.4e-12, 0.2e-12]), FLOORS)
    taus, h = curves[("stage", "mp")]
    assert taus[0] == pytest.approx(102.5e-12)
    assert h[1] == pytest.approx(0.4e-12 / jitter.KICK_C["stage"])
    assert wrong == [] and quiet == []


def test_wrong_sign_is_reported():
    _, _, wrong, _ = jitter.sensitivities(shifts_of([-0.1e-12, -0.4e-12, -0.2e-12]), FLOORS)
    assert wrong == ["stage mp"]


def test_buffer_node_is_judged_against_the_out8_floor():
    rows = [("buffer", "tap", 100e-12, jitter.KICK_C["buffer"], 0.5e-12)]
    _, _, wrong, quiet = jitter.sensitivities(rows, FLOORS)
    assert wrong == [] and quiet == ["buffer tap"]
    _, _, wrong, quiet = jitter.sensitivities(rows, {"line": 1e-12, "buffer": 1e-15})
    assert wrong == ["buffer tap"] and quiet == []


def test_quiet_node_is_not_judged_by_its_sign():
    _, _, wrong, quiet = jitter.sensitivities(shifts_of([-2e-15, -3e-15]), FLOORS)
    assert wrong == [] and quiet == ["stage mp"]


@pytest.mark.parametrize("order", [1, -1])
def test_linearity_reports_the_worst_in_either_order(order):
    charge = jitter.KICK_C["stage"]
    rows = shifts_of([0.1e-12, 0.4e-12])
    extra = [("stage", "mp", 100e-12, 2 * charge, 0.21e-12), ("stage", "mp", 105e-12, 2 * charge, 0.6e-12)]
    flank = []
    _, worst, _, _ = jitter.sensitivities(rows + extra[::order], FLOORS, flank)
    assert worst == pytest.approx(25.0)
    assert flank == [pytest.approx(25.0)]


def test_linearity_is_judged_at_the_sensitivity_peak():
    charge = jitter.KICK_C["stage"]
    rows = shifts_of([0.1e-12, 0.4e-12, 0.2e-12])
    extra = [("stage", "mp", 100e-12, 2 * charge, 0.4e-12), ("stage", "mp", 105e-12, 2 * charge, 0.9e-12),
             ("stage", "mp", 110e-12, 2 * charge, 0.3e-12)]
    flank = []
    _, worst, _, _ = jitter.sensitivities(rows + extra, FLOORS, flank)
    # 12.5% at the peak, 100% and 25% on the flanks
    assert worst == pytest.approx(12.5)
    assert flank == [pytest.approx(100.0)]


def test_linearity_without_a_kick_at_the_peak_fails():
    charge = jitter.KICK_C["stage"]
    rows = shifts_of([0.1e-12, 0.4e-12])
    with pytest.raises(jitter.MeasureError):
        jitter.sensitivities(rows + [("stage", "mp", 100e-12, 2 * charge, 0.2e-12)], FLOORS)
    with pytest.raises(jitter.MeasureError):
        jitter.sensitivities(rows + [("stage", "mn", 100e-12, 2 * charge, 0.2e-12)], FLOORS)


def test_larger_kicks_go_at_every_kick_time_of_their_node():
    edges = {(block, node): (100e-12, 120e-12) for block in ("stage", "input") for node, _ in jitter.BLOCKS[block]}
    kicks = [kick for kick in jitter.kick_plan(edges, 2) if kick is not None]
    nominal = sorted(start for block, node, start, charge in kicks if node == "outn" and block == "stage"
                     and charge == jitter.KICK_C["stage"])
    larger = sorted(start for block, node, start, charge in kicks if node == "outn" and block == "stage"
                    and charge == 2 * jitter.KICK_C["stage"])
    assert larger == nominal and len(larger) == jitter.KICKS["stage"]


# noise files

def test_noise_file_reads_as_density():
    freq, density = jitter.read_noise(CASES / "jitter_noise_good.txt")
    assert density[-1] == pytest.approx((3.0e-12) ** 2)
    white, slow = jitter.split_density(freq, density)
    assert white == pytest.approx(density[np.isclose(freq, 1e9)][0])
    assert slow[0] > 10 * white


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(jitter.MeasureError):
        jitter.read_noise(tmp_path / "none.txt")


def test_garbled_noise_file_fails():
    with pytest.raises(jitter.MeasureError):
        jitter.read_noise(CASES / "jitter_noise_garbled.txt")


def test_noise_file_without_the_white_point_fails():
    freq, density = jitter.read_noise(CASES / "jitter_noise_good.txt")
    with pytest.raises(jitter.MeasureError):
        jitter.split_density(freq[:3], density[:3])


# the tracking DAC's own noise

def test_dac_noise_integrates_to_kt_over_c_through_the_slope():
    freq = np.logspace(0, 14, 20001)
    temp = 105.0
    spectrum = jitter.dac_noise_spectrum(freq, (1000.0, 0.0), (100e3, 100e3), (1e-12, 1e-12), temp)
    variance = np.trapezoid(spectrum, freq)
    kt_over_c = jitter.BOLTZMANN * (temp + 273.15) / 1e-12
    assert variance == pytest.approx(kt_over_c * (1000e-12) ** 2, rel=0.01)


def test_dac_noise_adds_both_nodes_and_follows_the_capacitor():
    freq = np.logspace(0, 14, 20001)
    one = jitter.dac_noise_spectrum(freq, (1000.0, 0.0), (100e3, 100e3), (1e-12, 1e-12), 25.0)
    both = jitter.dac_noise_spectrum(freq, (1000.0, -1000.0), (100e3, 100e3), (1e-12, 1e-12), 25.0)
    small = jitter.dac_noise_spectrum(freq, (1000.0, 0.0), (100e3, 100e3), (0.5e-12, 1e-12), 25.0)
    assert np.trapezoid(both, freq) == pytest.approx(2 * np.trapezoid(one, freq), rel=1e-6)
    assert np.trapezoid(small, freq) == pytest.approx(2 * np.trapezoid(one, freq), rel=0.01)


def test_dac_noise_in_the_band_is_nearly_all_of_it_for_a_slow_node():
    freq = np.logspace(4, 9, 301)
    spectrum = jitter.dac_noise_spectrum(freq, (1000.0, 0.0), (100e3, 100e3), (1.37e-12, 1e-12), 105.0)
    rms = jitter.rms_ps(freq, spectrum)
    expected = np.sqrt(jitter.BOLTZMANN * 378.15 / 1.37e-12) * 1000.0
    assert 0.97 * expected < rms <= expected


def test_shares_split_the_variance_not_the_rms():
    freq = np.logspace(3, 10, 50)
    shares = jitter.shares_pct(freq, {"stages": np.full(50, 3e-30), "dac": np.full(50, 1e-30), "vddl": np.zeros(50)})
    assert shares["stages"] == pytest.approx(75.0) and shares["dac"] == pytest.approx(25.0)
    assert shares["vddl"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(jitter.MeasureError):
        jitter.shares_pct(freq, {"dac": np.zeros(50)})


def test_dac_noise_needs_a_resistance_and_a_capacitor():
    with pytest.raises(jitter.MeasureError):
        jitter.dac_noise_spectrum([1e6], (1000.0, 0.0), (0.0, 1e5), (1e-12, 1e-12), 25.0)
    with pytest.raises(jitter.MeasureError):
        jitter.dac_noise_spectrum([1e6], (1000.0, 0.0), (1e5, 1e5), (1e-12, -1e-12), 25.0)


def test_element_levels_reach_the_deck(monkeypatch):
    monkeypatch.setattr(jitter, "ELEMENT_LEVELS", None)
    assert "vtrkp_level" not in jitter.line_stimuli(5, 70, 4e-9)
    monkeypatch.setattr(jitter, "ELEMENT_LEVELS", (0.3, 0.36))
    assert ".param vtrkp_level=0.300000 vtrkn_level=0.360000" in jitter.line_stimuli(5, 70, 4e-9)
