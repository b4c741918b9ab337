"""The loop bench's tracking element: the placement's rule, tracking's end, the element's drift and the DAC's supply."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12


# placement rule

SEQUENCER = """module cacsam_sequencer #(
    parameter int unsigned STEP_BACK     = 2,
    parameter int unsigned DAC_CEILING   = 640
) ();
    localparam logic [6:0] TOP_EIGHTH = 7'd112;
    localparam logic [6:0] LOW_EIGHTH = 7'd15;
    localparam logic [9:0] CEILING    = 10'(DAC_CEILING);
endmodule
"""

TOP = """module cacsam_logic #(
    parameter int unsigned STEP_BACK       = 3,
    parameter int unsigned DAC_CEILING     = 600,
    parameter int unsigned PLACE_TARGET    = 700,
    parameter int unsigned PLACE_STEP      = 48
) ();
endmodule
"""


def rtl(tmp_path, top=TOP, sequencer=SEQUENCER):
    (tmp_path / "cacsam_logic.sv").write_text(top)
    (tmp_path / "cacsam_sequencer.sv").write_text(sequencer)
    return tmp_path


def test_rtl_parameters_read_both_forms():
    found = loop.rtl_parameters(SEQUENCER)
    assert found["STEP_BACK"] == 2 and found["DAC_CEILING"] == 640
    assert found["TOP_EIGHTH"] == 112 and found["LOW_EIGHTH"] == 15
    assert "CEILING" not in found


def test_placement_rule_takes_the_top_level_and_caps_the_target(tmp_path):
    rule = loop.placement_rule(rtl(tmp_path))
    # the top level's defaults win, and the target is capped at the ceiling
    assert (rule.top, rule.ceiling, rule.step_back, rule.low, rule.high, rule.step) == (600, 600, 3, 15, 112, 48)
    assert rule.source == "the RTL's defaults"


def test_placement_rule_names_its_placeholders(tmp_path):
    rule = loop.placement_rule(rtl(tmp_path, top="module cacsam_logic #(parameter int unsigned STEP_BACK = 2) ();\n"
                                                    "endmodule\n"))
    assert (rule.top, rule.ceiling, rule.step) == (512, 640, 64)
    assert "PLACE_TARGET" in rule.source and "PLACE_STEP" in rule.source and "DAC_CEILING" not in rule.source and "LOW_EIGHTH" not in rule.source


def test_placement_rule_that_makes_no_sense_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.placement_rule(rtl(tmp_path, top=TOP.replace("= 600", "= 0")))
    with pytest.raises(FileNotFoundError):
        loop.placement_rule(tmp_path / "absent")


def test_product_rtl_gives_a_rule():
    rule = loop.placement_rule()
    assert 0 < rule.top <= rule.ceiling < loop.DAC_CODES and rule.low < rule.high


def test_placement_codes_rise_by_the_step_and_stop_at_the_target():
    rule = loop.PlacementRule(896, 1022, 2, 15, 112, "test", 64)
    assert loop.placement_codes(rule) == list(range(64, 897, 64))
    # a target that is not a whole number of steps cuts the last rise, as raised() does
    rule = loop.PlacementRule(600, 1022, 2, 15, 112, "test", 48)
    codes = loop.placement_codes(rule)
    assert codes[0] == 48 and codes[-2:] == [576, 600] and len(codes) == 13


def test_placement_stops_at_the_first_rise_past_the_target():
    codes = [64, 128, 192, 256]
    assert loop.placement_stop(codes, [400.0, 455.0, 470.0, 480.0], 455.0) == 192
    assert loop.placement_stop(codes, [400.0, 456.0, 470.0, 480.0], 455.0) == 128
    # a line lost past the crossing is never reached by the climb
    assert loop.placement_stop(codes, [400.0, 456.0, None, None], 455.0) == 128
    # coarse 0 within T all the way: the placement climbs to the top
    assert loop.placement_stop(codes, [400.0, 410.0, 420.0, 430.0], 455.0) is None


def test_placement_that_loses_the_line_first_or_codes_out_of_order_fails():
    with pytest.raises(loop.BenchError):
        loop.placement_stop([64, 128, 192], [400.0, None, 470.0], 455.0)
    with pytest.raises(loop.BenchError):
        loop.placement_stop([128, 64, 192], [400.0, 410.0, 470.0], 455.0)
    with pytest.raises(loop.BenchError):
        loop.placement_stop([], [], 455.0)


# tracking's end

def test_tracking_down_stops_at_the_highest_code_at_or_below_the_target():
    codes = [512, 480, 448, 416]
    delays = [530.0, 520.0, 505.0, 490.0]
    # 500 ps lies a third of the way from 448 (505) to 416 (490)
    assert loop.tracked_code(codes, delays, 500.0, falling=True) == 437
    assert loop.tracked_code(codes[::-1], delays[::-1], 500.0, falling=True) == 437


def test_tracking_up_stops_at_the_lowest_code_that_reaches_the_target():
    codes = [512, 544, 576]
    delays = [495.0, 503.0, 512.0]
    assert loop.tracked_code(codes, delays, 500.0, falling=False) == 532
    assert loop.tracked_code(codes, delays, 495.0, falling=False) == 512


@pytest.mark.parametrize("delays", [[480.0, 490.0, 495.0], [510.0, 520.0, 530.0], [495.0, None, 510.0],
                                    [510.0, 500.0, 495.0]])
def test_tracking_sweep_that_misses_or_lost_the_line_fails(delays):
    with pytest.raises(loop.BenchError):
        loop.tracked_code([448, 480, 512], delays, 500.0, falling=True)


def test_dac_levels_are_complementary():
    assert loop.dac_levels(512, 0.7) == pytest.approx((0.35, 0.7 * 511 / 1024))
    assert loop.dac_levels(0, 0.7) == pytest.approx((0.0, 0.7 * 1023 / 1024))
    with pytest.raises(loop.BenchError):
        loop.dac_levels(1024, 0.7)


def test_level_sources_step_each_node_alone():
    sources = loop.level_sources([(0.35, 0.34), (0.36, 0.34), (0.35, 0.33)], [0.0, 1e-9, 2e-9], 3e-9)
    vtrkp, vtrkn = sources
    assert vtrkp.startswith("Vtrkp vtrkp 0 pwl(0.00000e+00 0.350000 1.00000e-09 0.350000 1.02000e-09 0.360000 "
                            "2.00000e-09 0.360000 2.02000e-09 0.350000 3.00000e-09 0.350000)")
    assert vtrkn == ("Vtrkn vtrkn 0 pwl(0.00000e+00 0.340000 2.00000e-09 0.340000 2.02000e-09 0.330000 "
                     "3.00000e-09 0.330000)")
    with pytest.raises(loop.BenchError):
        loop.level_sources([(1.2, 0.3)], [0.0], 1e-9)


def test_running_shift_lowers_a_node_that_the_element_draws_from():
    row = {"into_p": -120e-9, "into_n": 40e-9}
    assert loop.running_shift(row, {"r_p": 100e3, "r_n": 50e3}) == pytest.approx((-12e-3, 2e-3))


# slopes at the lock point

def lock_rows(p_slope, n_slope, period_slope=-0.1):
    base = {"vtrkp": 0.35, "vtrkn": 0.349, "delay_ps": 500.0, "diff_ps": 510.0, "into_p": -1e-7, "into_n": -1e-7}
    return [base, dict(base, vtrkp=0.36, delay_ps=500.0 + 0.01 * p_slope),
            dict(base, vtrkn=0.339, delay_ps=500.0 - 0.01 * n_slope), dict(base, delay_ps=500.0 + 30 * period_slope)]


def test_lock_figures_keep_each_node_apart():
    found = loop.lock_figures(lock_rows(900.0, -300.0), step_ps=30.0)
    assert found["p_slope"] == pytest.approx(900.0)
    assert found["n_slope"] == pytest.approx(-300.0)
    assert found["period_slope"] == pytest.approx(-0.1)
    assert "period_slope" not in loop.lock_figures(lock_rows(900.0, -300.0)[:3])


def test_lock_figures_of_the_wrong_rows_fail():
    rows = lock_rows(900.0, -300.0)
    with pytest.raises(loop.BenchError):
        loop.lock_figures([rows[0], rows[2], rows[1]])
    with pytest.raises(loop.BenchError):
        loop.lock_figures([rows[0], dict(rows[1], vtrkn=0.34), rows[2]])


# drift

def test_cycle_means_of_a_ramp_and_a_square():
    t = np.linspace(0, 10e-9, 10001)
    edges = np.arange(0, 10e-9 + 1e-15, 1e-9)
    ramp = loop.cycle_means(t, 0.3 + 1e6 * t, edges)
    assert ramp == pytest.approx(0.3 + 1e6 * (edges[:-1] + 0.5e-9), abs=1e-9)
    square = loop.cycle_means(t, np.where(np.mod(t, 1e-9) < 0.5e-9, 0.01, -0.01), edges)
    assert square == pytest.approx(np.zeros(10), abs=1e-4)


def test_cycle_means_outside_the_wave_fail():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(loop.lm.MeasureError):
        loop.cycle_means(t, t, [0.0, 2e-9])
    with pytest.raises(loop.lm.MeasureError):
        loop.cycle_means(t, t, [0.5e-9])


@pytest.mark.parametrize("sign", [1, -1])
def test_element_drift_from_the_first_cycle(sign):
    t = np.linspace(0, 20e-9, 20001)
    edges = np.arange(0, 20e-9 + 1e-15, 0.5e-9)
    vtrkp = 0.35 + sign * 2e5 * t
    vtrkn = 0.349 - sign * 1e5 * t
    p, n, tap8 = loop.element_drift(t, vtrkp, vtrkn, edges, 1000.0, -300.0)
    span = edges[-2] + 0.25e-9 - 0.25e-9
    assert p == pytest.approx(sign * 2e5 * span, rel=1e-6)
    assert n == pytest.approx(-sign * 1e5 * span, rel=1e-6)
    assert tap8 == pytest.approx(sign * (1000.0 * 2e5 + 300.0 * 1e5) * span, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_element_drift_keeps_the_larger_move_in_either_order(order):
    t = np.linspace(0, 10e-9, 10001)
    edges = np.arange(0, 10e-9 + 1e-15, 1e-9)
    # up by 1 mV, then down to 3 mV below the start
    bump = np.interp(t, [0, 3e-9, 10e-9], [0.0, 1e-3, -3e-3])[::order]
    p, _, _ = loop.element_drift(t, 0.35 + bump, np.full_like(t, 0.349), edges, 1000.0, 0.0)
    means = loop.cycle_means(t, 0.35 + bump, edges)
    moves = means - means[0]
    assert p == pytest.approx(moves[np.argmax(np.abs(moves))])
    assert abs(p) > 2e-3


def test_drift_limit_is_a_tenth_of_the_static_phase_error(tmp_path):
    assert loop.drift_limit_ps() == pytest.approx(0.3)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "power"\nmax = 3\n')
    with pytest.raises(loop.BenchError):
        loop.drift_limit_ps(limits)


def test_boost_release_known_answer():
    t = np.linspace(0, 6e-9, 6001)
    enable = np.clip((2.5e-9 - t) / 20e-12, 0, 1) * 0.7
    assert loop.boost_release(t, enable, 0.35, 5e-9) == pytest.approx(2.49e-9, abs=2e-12)


@pytest.mark.parametrize("fall, again", [(4.5e-9, None), (None, None), (2.5e-9, 5.5e-9)])
def test_boost_release_late_missing_or_back_on_fails(fall, again):
    t = np.linspace(0, 6e-9, 6001)
    enable = np.full(t.size, 0.7) if fall is None else np.where(t < fall, 0.7, 0.0)
    if again is not None:
        enable = np.where(t > again, 0.7, enable)
    with pytest.raises(loop.lm.MeasureError):
        loop.boost_release(t, enable, 0.35, 5e-9)


def test_dac_code_on_the_lines():
    t = np.linspace(0, 1e-9, 11)
    code = 518
    lines = [np.full_like(t, 0.7 * (code >> bit & 1)) for bit in range(10)]
    assert loop.dac_code_on_lines(t, lines, [0.2e-9, 0.8e-9], 0.35) == code
    lines[3] = np.where(t < 0.5e-9, 0.0, 0.7)
    with pytest.raises(loop.lm.MeasureError):
        loop.dac_code_on_lines(t, lines, [0.2e-9, 0.8e-9], 0.35)


# the DAC's own supply

SHORT = """* short
.subckt top a b vdd vss
Xline a b vdd vss cacsam_line
Xdac b0 vtrkp vdd vss cacsam_track_dac
Xob0 a b vdd vss cacsam_outbuf
.ends top
"""


def test_split_keeps_the_rest_on_vdd():
    text = loop.split_supplies(SHORT, {"dac": ("xdac",)}, rest="vdd")
    rows = {row.split()[0]: row.split() for row in text.splitlines() if row and not row.startswith("*")}
    assert rows[".subckt"][-3:] == ["vdd", "vdd_dac", "vss"]
    assert rows["Xdac"][-3] == "vdd_dac"
    assert rows["Xline"][-3] == "vdd" and rows["Xob0"][-3] == "vdd"


def test_split_without_the_rest_or_its_block_fails():
    with pytest.raises(loop.BenchError):
        loop.split_supplies(SHORT, {"dac": ("xdac",)})
    with pytest.raises(loop.BenchError):
        loop.split_supplies(SHORT.replace("Xdac b0 vtrkp vdd vss cacsam_track_dac\n", ""), {"dac": ("xdac",)}, "vdd")


def test_product_netlist_fits_the_loop_deck(tmp_path):
    loop.write_analog_dac(tmp_path)
    header = next(row for row in loop.logical_lines((tmp_path / loop.ANALOG_DAC_NAME).read_text())
                  if row.startswith(".subckt"))
    deck = loop.logical_lines((ROOT / "benches" / "loop.sp").read_text())
    instance = next(row for row in deck if row.lower().startswith("xana ")).split()[1:-1]
    ports = header.split()[2:]
    assert len(instance) == len(ports)
    assert instance[ports.index("vdd_dac")] == "vdd_dac" and instance[ports.index("vdd")] == "vdd"
    assert f".include {loop.ANALOG_DAC_NAME}" in deck


def test_deck_takes_the_element_start():
    start = loop.ElementStart(518, 0.34123, 0.33987)
    deck = loop.transistor_deck(30.0, 22, 90000.0, start=start)
    assert f".param dac=518 vtrkp_start=0.341230 vtrkn_start=0.339870 hold_until={loop.STARTUP_PS:g}p" in deck
    assert "Bhold_p xana.vtrkp" in deck and "i(vdd_dac)" in deck and "v(xana.vtrkp)" in deck


def test_element_waves_match_the_element_deck(tmp_path):
    vectors = loop.WRDATA_LINE.search(loop.element_deck("* none")).group(1).split()
    assert 2 * len(vectors) == loop.LINE_COLUMNS
    assert vectors[-2:] == ["i(Vtrkp)", "i(Vtrkn)"]
    time = np.linspace(0, 2e-9, 400)
    data = np.zeros((len(time), loop.LINE_COLUMNS))
    data[:, ::2] = time[:, None]
    data[:, 1:18:2] = np.sin(2 * np.pi * 1e9 * time)[:, None]
    data[:, -3], data[:, -1] = -2e-9, 5e-9
    outs = np.zeros((len(time), loop.OUT_COLUMNS))
    outs[:, ::2] = time[:, None]
    outs[:, 1::2] = (0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * time))[:, None]
    np.savetxt(tmp_path / "line.dat", data)
    np.savetxt(tmp_path / "line_out.dat", outs)
    run = loop.read_element_waves(tmp_path / "line.dat", tmp_path / "line_out.dat", 0.7)
    assert run["into_p"][0] == -2e-9 and run["into_n"][0] == 5e-9
    assert len(run["taps"][8]) == 2 and len(run["outs"][0]) == 2


def test_element_deck_writes_the_columns_that_the_reader_takes():
    deck = loop.element_deck(".param stop=1n")
    written = loop.WRDATA_LINE.search(deck)[1].split()
    assert written[-2:] == ["i(Vtrkp)", "i(Vtrkn)"]
    assert 2 * len(written) == loop.LINE_COLUMNS


def test_garbled_element_waves_fail(tmp_path):
    (tmp_path / "line.dat").write_text("0 1 2\n")
    with pytest.raises(loop.BenchError):
        loop.read_element_waves(tmp_path / "line.dat", tmp_path / "line_out.dat", 0.7)
    (tmp_path / "line_out.dat").write_text("0 1 2\n")
    with pytest.raises(loop.BenchError):
        loop.read_element_waves(tmp_path / "line.dat", tmp_path / "line_out.dat", 0.7)


# where the DAC holds the element

def test_element_start_moves_the_dac_levels_by_the_currents():
    state = loop.LockState(None, 512, "", 0.0, 500.0, None, None, 9, 80, (0.35, 0.349),
                           {"r_p": 100e3, "r_n": 50e3}, [])
    element = {"row": {"into_p": -100e-9, "into_n": 40e-9}, "p_slope": 600.0, "n_slope": -500.0}
    start = loop.element_start(state, element)
    assert (start.dac, start.vtrkp, start.vtrkn) == (512, pytest.approx(0.34), pytest.approx(0.351))


@pytest.mark.parametrize("fine_lock, preset", [(80, 82), (82, 83)])
def test_run_starts_at_the_dac_levels_long_by_the_margin(monkeypatch, fine_lock, preset):
    from model.cacsam_model import LineTable
    # 1 ps a code at coarse 9, so the 2 ps margin puts the preset two codes past T
    table = LineTable([(9, fine, 420.0 + fine) for fine in range(0, 128, 16)] + [(9, 127, 547.0)])
    state = loop.LockState(None, 512, "", 0.0, 500.0, None, table, 9, fine_lock, (0.35, 0.349),
                           {"r_p": 13e3, "r_n": 13e3}, [])
    swept = []
    monkeypatch.setattr(loop, "lock_sweep", lambda setup, coarse, fine, levels, step, name: swept.append(
        (coarse, fine, levels)) or {"row": {"into_p": -100e-9, "into_n": 40e-9}})
    element, start, found = loop.prepare_run(None, state, 30.0)
    assert found == preset and swept == [(9, preset, (0.35, 0.349))]
    assert (start.dac, start.vtrkp, start.vtrkn) == (512, 0.35, 0.349)


def test_only_the_band_top_fine_codes_may_lose_the_swing():
    codes = loop.LINE_FINE_CODES
    assert loop.top_codes_lost([], 0, codes)
    assert loop.top_codes_lost([(0, 127)], 0, codes)
    assert loop.top_codes_lost([(0, 127), (0, 120)], 0, codes)
    assert not loop.top_codes_lost([(0, 120)], 0, codes)
    assert not loop.top_codes_lost([(1, 0)], 0, codes)
    assert not loop.top_codes_lost([(0, fine) for fine in codes[2:]], 0, codes)


def test_model_line_keeps_a_band_that_ends_short():
    from model.cacsam_model import LineTable
    short = LineTable([(0, fine, 500.0 + fine) for fine in (0, 16, 32, 48, 64, 80, 96, 120)])
    assert loop.model_line(short) is short
    full = LineTable([(c, f, 400.0 + 20 * c + f) for c in (3, 4) for f in (0, 64, 127)])
    assert loop.model_line(full).delay_ps(10, 5) > 0


def test_placed_band_is_the_placed_code_fine_sweep_alone(tmp_path, monkeypatch):
    from types import SimpleNamespace
    codes = loop.LINE_FINE_CODES
    swept = []

    def sweep(setup, name, steps, start_cycles):
        swept.append(steps)
        return [{"coarse": c, "fine": f, "period_ps": p, "delay_ps": None if f == codes[-1] else 500.0 + f}
                for c, f, p, *_ in steps]

    monkeypatch.setattr(loop, "element_sweep", sweep)
    setup = SimpleNamespace(folder=tmp_path, corner="ss_0v665_105c")
    path, band, first = loop.characterise_band(setup, "placed", (0.4, 0.3), loop.line.BAND_BACK, placed=0)
    assert (band, first) == (0, None)
    assert [(c, f) for c, f, *_ in swept[0]] == [(0, fine) for fine in codes]
    rows = [line.split(",") for line in path.read_text().splitlines()[2:]]
    # the top fine code lost the swing and is left out; the rest keep their delays
    assert [(int(c), int(f), float(d)) for c, f, d in rows] == [(0, fine, 500.0 + fine) for fine in codes[:-1]]


def test_placed_band_that_loses_a_low_fine_code_fails(tmp_path, monkeypatch):
    from types import SimpleNamespace
    monkeypatch.setattr(loop, "element_sweep", lambda setup, name, steps, start_cycles: [
        {"coarse": c, "fine": f, "period_ps": p, "delay_ps": None if f == 0 else 500.0} for c, f, p, *_ in steps])
    setup = SimpleNamespace(folder=tmp_path, corner="ss_0v665_105c")
    with pytest.raises(loop.BenchError):
        loop.characterise_band(setup, "placed", (0.4, 0.3), loop.line.BAND_BACK, placed=0)
