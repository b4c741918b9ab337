"""The line bench's tracking-element measurements, on synthetic lines with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402

PERIOD_PS = 500.0
PARAMS = {"DAC_CEILING": 640, "PLACE_TARGET": 512, "PLACE_STEP": 64, "STEP_BACK": 2}


# logic parameters

def test_parameters_come_from_the_rtl_where_it_has_them(tmp_path):
    rtl = tmp_path / "logic.sv"
    rtl.write_text("module m #(\n    parameter int unsigned STEP_BACK = 3,\n"
                   "    parameter int unsigned DAC_CEILING   = 10'd896,\n    parameter int unsigned PLACE_STEP = 1_28\n) ();\n")
    found = line.logic_parameters(rtl)
    assert found["STEP_BACK"] == (3, "rtl")
    assert found["DAC_CEILING"] == (896, "rtl")
    assert found["PLACE_STEP"] == (128, "rtl")
    assert found["PLACE_TARGET"] == (512, "stand-in")


def test_a_parameter_that_is_no_number_fails(tmp_path):
    rtl = tmp_path / "logic.sv"
    rtl.write_text("parameter int unsigned DAC_CEILING = TOP - 64,\n")
    with pytest.raises(line.MeasureError):
        line.logic_parameters(rtl)
    with pytest.raises(line.MeasureError):
        line.logic_parameters(tmp_path / "missing.sv")


# placement

def surface(coarse, dac, fine=0, element=0.3):
    """A line of 20 ps a coarse code and 0.5 ps a fine code from 300 ps, and element ps a DAC code."""
    return 300.0 + 20.0 * coarse + 0.5 * fine + element * dac


def past(element=0.3):
    return lambda coarse, dac: surface(coarse, dac, element=element) > PERIOD_PS


def test_placement_steps_the_dac_and_brings_the_coarse_code_down():
    # band 11 (520 ps) at DAC 0; at DAC 512 the element adds 153.6 ps, and coarse 3 (513.6 ps)
    # is the lowest past T, so tracking starts at coarse 1
    found = line.place(11, past(), PARAMS)
    assert (found.coarse, found.dac, found.track_coarse) == (3, 512, 1)
    assert [dac for dac, _ in found.steps] == list(range(64, 513, 64))
    assert [coarse for _, coarse in found.steps][:2] == [10, 9]


def test_placement_stops_where_coarse_0_passes_t():
    # 0.8 ps a code: coarse 0 passes T at DAC 256 (504.8 ps), not at 192 (453.6 ps)
    found = line.place(11, past(0.8), PARAMS)
    assert (found.coarse, found.dac, found.track_coarse) == (0, 256, 0)


def test_placement_never_passes_the_ceiling_and_leaves_band_0_alone():
    found = line.place(11, past(), dict(PARAMS, DAC_CEILING=300, PLACE_TARGET=512))
    assert found.dac == 300 and found.steps[-1][0] == 300
    assert line.place(0, past(), PARAMS) == line.Placement(0, 0, 0, [])


def test_placement_codes_end_at_the_limit():
    assert line.placement_codes(PARAMS) == list(range(64, 513, 64))
    assert line.placement_codes(dict(PARAMS, PLACE_TARGET=500)) == [64, 128, 192, 256, 320, 384, 448, 500]
    assert line.placement_codes(dict(PARAMS, DAC_CEILING=100)) == [64, 100]


@pytest.mark.parametrize("first", [0, 1, 3, 7])
def test_final_dac_halves_the_sequence(first):
    codes = list(range(64, 513, 64))
    asked = []

    def past_at_zero(dac):
        asked.append(dac)
        return dac >= codes[first]
    assert line.final_dac(codes, past_at_zero) == codes[first]
    assert len(asked) <= 4


def test_final_dac_keeps_the_last_code_when_coarse_0_never_passes():
    assert line.final_dac([64, 128, 192], lambda dac: False) == 192
    with pytest.raises(line.MeasureError):
        line.final_dac([], lambda dac: True)


@pytest.mark.parametrize("delays, expected", [
    ([(4, 480.0), (5, 505.0)], 5),
    ([(5, 505.0), (4, 480.0)], 5),
    ([(0, 520.0)], 0),
    ([(4, 480.0), (5, None)], 5),
    ([(5, 505.0), (6, 530.0)], None),
    ([(3, 450.0), (5, 505.0)], None),
    ([], None),
])
def test_first_past_measured_needs_both_sides(delays, expected):
    assert line.first_past_measured(delays, PERIOD_PS) == expected


@pytest.mark.parametrize("delays, expected", [
    ([(4, 490.0), (5, 515.0)], 4),
    ([(4, 480.0), (5, 505.0)], 5),
    ([(5, 505.0), (4, 480.0)], 5),
    ([(0, 560.0), (1, 580.0)], 0),
    ([(62, 470.0), (63, 480.0)], 63),
    ([(4, 490.0), (5, None)], 5),
    ([(7, 520.0), (8, 540.0)], None),
    ([(3, 450.0), (5, 520.0)], None),
])
def test_nearest_coarse(delays, expected):
    assert line.nearest_coarse(delays, PERIOD_PS) == expected


@pytest.mark.parametrize("delays, guess, expected", [
    ([], [4, 5], [4, 5]),
    ([(6, 520.0), (7, 540.0)], [], [4, 5]),
    ([(2, 440.0), (3, 460.0)], [], [4, 5]),
    ([(2, 440.0), (9, 560.0)], [], [5, 6]),
    ([(2, 440.0), (9, None)], [], [3, 4]),
    ([(6, 520.0), (7, 540.0)], [2, 3], [2, 3]),
    ([(6, 520.0), (7, 540.0)], [6, 7], [4, 5]),
    ([(0, 520.0)], [], []),
])
def test_bracket_codes_move_toward_the_period(delays, guess, expected):
    assert line.bracket_codes(delays, PERIOD_PS, guess) == expected


@pytest.mark.parametrize("delays, expected", [
    ([(12, 580.0)], [7, 8]),
    ([(3, 420.0)], [7, 8]),
    ([(12, None)], [10, 11]),
])
def test_bracket_codes_jump_by_the_coarse_step(delays, expected):
    # 20 ps a code: 580 ps is four codes past 500 ps, 420 ps four codes short of it
    assert line.bracket_codes(delays, PERIOD_PS, [], step_ps=20.0) == expected


def test_coarse_step_near_reads_the_reference():
    _, reference = reference_of(codes=(0, 8, 16, 24))
    assert line.coarse_step_near(reference, [10, 11]) == pytest.approx(20.0)


class FakeRuns:
    """ElementRuns on the synthetic surface, counting its runs; swing is lost above lost_dac."""

    def __init__(self, element=0.3, lost_dac=None, period_ps=PERIOD_PS):
        self.period_ps = period_ps
        self.element = element
        self.lost_dac = lost_dac
        self.points = []
        self.runs = 0

    def measure(self, dac, codes, cycles=3, period_ps=None, start_cycles=6):
        period_ps = self.period_ps if period_ps is None else period_ps
        self.runs += 1
        found = [line.ElementPoint(dac, c, f, period_ps, surface(c, dac, f, self.element),
                                   self.lost_dac is None or dac <= self.lost_dac, 46.0, (49.0, 51.0), 0.6)
                 for c, f in codes]
        self.points += found
        return found

    delays = line.ElementRuns.delays
    point = line.ElementRuns.point


def reference_of(element=0.3, codes=range(0, 64)):
    base = [(c, surface(c, 0)) for c in codes]
    return base, line.dac0_reference(base, 0.5 * line.ELEMENT_FINE)


@pytest.mark.parametrize("element, first", [(0.3, 11), (0.8, 11), (0.12, 11), (0.3, 2), (0.3, 0)])
def test_measured_placement_ends_where_the_step_by_step_one_does(element, first):
    runs = FakeRuns(element)
    base, reference = reference_of()
    found, curve = line.element_placement(runs, first, reference, PARAMS)
    expected = line.place(first, past(element), PARAMS)
    assert (found.coarse, found.dac, found.track_coarse) == (expected.coarse, expected.dac, expected.track_coarse)
    assert curve == [(f, surface(found.track_coarse, found.dac, f, element)) for f in line.LINE_BAND_FINE_CODES]
    assert runs.runs <= 6


def test_measured_placement_from_a_sparse_curve_still_settles():
    runs = FakeRuns(0.3)
    base, reference = reference_of(codes=(0, 8, 16, 24, 32, 40, 48, 56, 63))
    found, _ = line.element_placement(runs, 11, reference, PARAMS)
    assert (found.coarse, found.dac) == (3, 512)


def test_element_added_interpolates_and_carries_on_rising():
    runs = FakeRuns(0.3)
    _, reference = reference_of()
    runs.measure(256, [(0, 0)])
    assert line.element_added(runs, 256, reference) == pytest.approx(76.8)
    assert line.element_added(runs, 128, reference) == pytest.approx(38.4)
    runs.measure(512, [(3, line.ELEMENT_FINE)])
    assert line.element_added(runs, 768, reference) == pytest.approx(230.4)


# ceiling

@pytest.mark.parametrize("limit, start", [(700, 640), (600, 640), (1023, 640), (40, 640), (700, 1023), (700, 0)])
def test_highest_passing_finds_the_last_grid_code_below_the_limit(limit, start):
    asked = []

    def passes(code):
        asked.append(code)
        return code <= limit
    found, failed = line.highest_passing(passes, start)
    grid = sorted({*range(0, 1024, line.CEILING_GRID), start, 1023})
    assert found == max(code for code in grid if code <= limit)
    assert failed == (None if limit >= 1023 else min(code for code in grid if code > limit))
    assert len(asked) <= 7


def test_highest_passing_rejects_a_start_outside_the_codes():
    with pytest.raises(line.MeasureError):
        line.highest_passing(lambda code: True, 1024)


def test_swing_at_period_reads_the_coarse_code_nearest_t():
    runs = FakeRuns(0.3, lost_dac=800)
    _, reference = reference_of()
    kept, point = line.swing_at_period(runs, 640, reference)
    # 332 + 192 = 524 ps at coarse 0, so coarse 0 is nearest
    assert kept and point.coarse == 0
    kept, point = line.swing_at_period(runs, 256, reference)
    # 332 + 76.8 + 20c: coarse 4 reads 488.8 and coarse 5 508.8 ps
    assert point.coarse == 5 and kept
    assert not line.swing_at_period(runs, 832, reference)[0]


# span and drift

def test_drift_to_the_ends_takes_both_signs():
    # -1 ps/mV and +0.5 ps/C at 0.70 V and 25 C: slower at 0.665 V and 105 C, faster at 0.735 V and -40 C
    slower, faster = line.drift_to_ends(-1.0, 0.5, 0.70, 25.0)
    assert slower == pytest.approx(35.0 + 40.0)
    assert faster == pytest.approx(35.0 + 32.5)
    slower, faster = line.drift_to_ends(1.0, -0.5, 0.70, 25.0)
    assert slower == pytest.approx(35.0 + 32.5) and faster == pytest.approx(35.0 + 40.0)


def test_a_corner_at_the_slow_ends_drifts_only_faster():
    slower, faster = line.drift_to_ends(-1.0, 0.7, 0.665, 105.0)
    assert slower == 0.0
    assert faster == pytest.approx(70.0 + 0.7 * 145.0)


@pytest.mark.parametrize("span, drift, expected", [
    (110.0, 100.0, 1.1), (100.0, 110.0, 100.0 / 110.0), (50.0, 0.0, line.RATIO_CAP), (0.0, 0.2, line.RATIO_CAP),
    (-5.0, 10.0, 0.0), (1e6, 10.0, line.RATIO_CAP),
])
def test_span_ratio(span, drift, expected):
    assert line.span_ratio(span, drift) == pytest.approx(expected)


def test_span_ratio_needs_both_figures():
    with pytest.raises(line.MeasureError):
        line.span_ratio(None, 10.0)
    with pytest.raises(line.MeasureError):
        line.span_ratio(10.0, -1.0)


# duty

@pytest.mark.parametrize("high", [0.3, 0.5, 0.62])
def test_tap_duty_of_a_known_wave(high):
    time = np.linspace(0, 2e-9, 20001)
    wave = np.where((time % PERIOD_PS * 1e-12) < high * PERIOD_PS * 1e-12, 0.6, -0.6)
    wave = np.where(((time / (PERIOD_PS * 1e-12)) % 1.0) < high, 0.6, -0.6)
    assert line.tap_duty(time, wave, 0.5e-9, 1.5e-9) == pytest.approx(high, abs=2e-3)


def test_tap_duty_needs_a_window():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(line.MeasureError):
        line.tap_duty(time, np.sin(time), 2e-9, 3e-9)


# DAC steps

def test_dac_sources_follow_the_code_bits():
    text = line.dac_sources([(0.0, 511), (1e-9, 512)], 2e-9)
    assert "Vtrkfast trk_fast 0 0" in text
    lines = {row.split()[0]: row for row in text.splitlines()}
    assert lines["Vtrk9"].startswith("Vtrk9 trk9 0 pwl(0.00000e+00 {0*vdd} 1.00000e-09 {0*vdd} 1.02000e-09 {1*vdd}")
    assert "1.02000e-09 {0*vdd}" in lines["Vtrk0"] and "1.02000e-09 {0*vdd}" in lines["Vtrk8"]
    with pytest.raises(ValueError):
        line.dac_bits(1024)


def test_dac_step_plan_chains_its_steps_on_the_input_edges():
    schedule, steps, stop = line.dac_step_plan([(512, 513), (513, 512)], PERIOD_PS, hold_ps=2000.0,
                                               start_cycles=6, moment_ps=90.0)
    assert line.dac_step_plan([(512, 513)], PERIOD_PS)[1][0][2] == pytest.approx(
        100e-12 + line.DAC_STEP_START_CYCLES * 500e-12 + 80e-12)
    first = 100e-12 + 6 * 500e-12 + 80e-12
    assert schedule == [(0.0, 512), (pytest.approx(first), 513), (pytest.approx(first + 2e-9), 512)]
    assert steps[0][:2] == (512, 513) and steps[0][3] == pytest.approx(first + 2e-9)
    assert steps[1][3] == pytest.approx(first + 4e-9) and stop == pytest.approx(first + 4e-9 + 10e-12)


@pytest.mark.parametrize("steps", [[(512, 512)], [(512, 513), (512, 511)], []])
def test_dac_step_plan_rejects_broken_chains(steps):
    with pytest.raises(line.MeasureError):
        line.dac_step_plan(steps, PERIOD_PS)


def step_edges(delays, period=500e-12):
    """Input edges every period from 100 ps, and output edges delays[k] after input k."""
    inputs = 100e-12 + period * np.arange(len(delays))
    return inputs, inputs + np.asarray(delays)


@pytest.mark.parametrize("shift_ps, moved_ps, expected_ps", [
    (15.0, [420.0, 425.0, 426.0], 0.0),
    (15.0, [430.0, 426.0, 426.0], 4.0),
    (15.0, [405.0, 426.0, 426.0], 6.0),
    (-15.0, [405.0, 398.0, 396.0], 0.0),
    (-15.0, [415.0, 398.0, 396.0], 4.0),
    (-15.0, [390.0, 398.0, 396.0], 6.0),
])
def test_settled_displacement_judges_against_the_settled_shift(shift_ps, moved_ps, expected_ps):
    # 411 ps before the step at input 8; the edges after it read moved_ps then settle
    delays = [411e-12] * 9 + [d * 1e-12 for d in moved_ps] + [(411.0 + shift_ps) * 1e-12] * 8
    inputs, edges = step_edges(delays)
    start, end = inputs[8] + 150e-12, inputs[-1] + 600e-12
    found = line.settled_displacement(edges, inputs, start, end, shift_ps, 500e-12)
    assert found * 1e12 == pytest.approx(expected_ps, abs=1e-6)


def test_the_line_s_own_creep_counts_against_neither_side():
    # 0.2 ps a period of creep before and after a step with no shift of its own, and a 2 ps kick
    creep = [(411.0 + 0.2 * k) * 1e-12 for k in range(20)]
    inputs, edges = step_edges(creep)
    start, end = inputs[10] + 150e-12, inputs[-1] + 600e-12
    assert line.settled_displacement(edges, inputs, start, end, 0.0, 500e-12) == pytest.approx(0.0, abs=1e-14)
    kicked = list(creep)
    kicked[12] += 2e-12
    inputs, edges = step_edges(kicked)
    assert line.settled_displacement(edges, inputs, start, end, 0.0, 500e-12) == pytest.approx(2e-12, abs=1e-14)


def test_a_lost_edge_counts_a_period():
    delays = [411e-12] * 20
    inputs, edges = step_edges(delays)
    edges = np.delete(edges, 11)
    found = line.settled_displacement(edges, inputs, inputs[8] + 150e-12, inputs[-1] + 600e-12, 0.0, 500e-12)
    assert found == pytest.approx(500e-12)


def test_settled_displacement_needs_edges_on_both_sides():
    inputs, edges = step_edges([411e-12] * 20)
    with pytest.raises(line.MeasureError):
        line.settled_displacement(edges, inputs, inputs[3], 1e-8, 0.0, 500e-12)
    with pytest.raises(line.MeasureError):
        line.settled_displacement(edges, inputs, inputs[19] + 200e-12, 1e-8, 0.0, 500e-12)


def test_settled_delays_pair_each_edge_as_the_reference_does():
    # an output 620 ps behind its input reads 120 ps from the input edge of its own cycle, and the
    # settled run's edges are paired the same way, whatever input edge comes first in that run
    inputs, rises = step_edges([620e-12] * 10)
    falls = rises + 250e-12
    references = line.first_references([(rises, falls)], inputs, inputs[6])
    assert references[0] == pytest.approx((120e-12, 370e-12))
    later = inputs + 1.7e-9
    found = line.last_delays([(rises[:-1] + 1.7e-9 + 2e-12, falls[:-1] + 1.7e-9 - 3e-12)], later, references)
    assert found[0] == pytest.approx((122.0, 367.0))


def test_first_references_need_an_edge_ahead_of_the_step():
    inputs, rises = step_edges([120e-12] * 10)
    with pytest.raises(line.MeasureError):
        line.first_references([(rises, rises + 250e-12)], inputs, inputs[0])


# supplies and the coarse sweep's extent

def test_a_shifted_supply_holds_for_the_whole_run():
    assert line.supply_source("Vline", "vline", (), 3e-9, -0.02) == "Vline vline 0 {vdd-0.0200}"
    assert line.supply_source("Vline", "vline", (), 3e-9, 0.0) == "Vline vline 0 {vdd}"
    with pytest.raises(ValueError):
        line.supply_source("Vline", "vline", [(1e-9, 0.02)], 3e-9, 0.02)


def test_full_coarse_sweep_where_the_coarse_step_is_judged(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "coarse_step"\nfigure = "line.coarse_step_max_ps"\ncorners = ["ss_0v665_105c"]\n')
    assert line.full_coarse_sweep("ss_0v665_105c", config)
    assert not line.full_coarse_sweep("tt_0v70_25c", config)
    assert not line.full_coarse_sweep("ff_0v735_m40c", config)
    # a crossing is judged on every row
    assert line.full_coarse_sweep("ff_0v665_105c", config)


def test_full_coarse_sweep_needs_one_row(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "other"\n')
    with pytest.raises(line.MeasureError):
        line.full_coarse_sweep("tt_0v70_25c", config)
    config.write_text("[[spec]\n")
    with pytest.raises(line.MeasureError):
        line.full_coarse_sweep("tt_0v70_25c", config)


def test_sparse_coarse_settles_the_first_code_past_t(monkeypatch):
    runs = []

    def sweep(setup, name, codes, cycles, period_ps=None, start_cycles=line.START_CYCLES):
        runs.append(([c for c, _ in codes], start_cycles))
        return [(c, f, None if c >= 56 else 300.0 + 20.0 * c + (3.0 if c == 8 else 0.0)) for c, f in codes], None
    monkeypatch.setattr(line, "sweep", sweep)
    delays, rows = line.sparse_coarse(None)
    # 300 + 20c passes 500 ps at code 11 (520 ps); the probe's bump at code 8 moves the guess to 10
    assert line.first_past_measured(delays, PERIOD_PS) == 11
    assert [c for c, _, _ in rows] == [8, 9, 10, 11]
    assert len(runs) == 3
    # the band's runs start for six periods, the probe for four
    assert [start for _, start in runs] == [4, 6, 6]


def test_logic_values_given_on_the_command_line_come_first(tmp_path, monkeypatch):
    rtl = tmp_path / "logic.sv"
    rtl.write_text("parameter int unsigned DAC_CEILING = 900,\n")
    monkeypatch.setattr(line, "LOGIC_OVERRIDES", line.logic_overrides(["DAC_CEILING=1000", "PLACE_TARGET=768"]))
    found = line.logic_parameters(rtl)
    assert found["DAC_CEILING"] == (1000, "option") and found["PLACE_TARGET"] == (768, "option")
    assert "given with --logic" in line.placement_note(found)


@pytest.mark.parametrize("text", ["DAC_CEILING", "CEILING=5", "PLACE_STEP=-4", "PLACE_STEP=1.5"])
def test_a_garbled_logic_value_fails(text):
    with pytest.raises(ValueError):
        line.logic_overrides([text])


def test_swing_at_period_finds_the_nearest_code_from_a_wrong_guess():
    # the reference knows nothing of the element, so the first codes land 7 codes too high
    runs = FakeRuns(0.3)
    _, reference = reference_of()
    kept, point = line.swing_at_period(runs, 400, reference)
    # 332 + 120 + 20c: coarse 2 reads 492 ps and coarse 3 512 ps
    assert point.coarse == 2 and kept
    assert runs.runs <= 3
