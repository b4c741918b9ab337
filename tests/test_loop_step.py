"""The step window of the loop bench: crossing, overshoot, the filter's preload and the model's run."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402
import loop_measure as lm  # noqa: E402
from model import cacsam_logic  # noqa: E402
from model.cacsam_model import LineTable  # noqa: E402


# crossing and overshoot

@pytest.mark.parametrize("step", [30.0, -30.0])
def test_first_crossing_interpolates(step):
    errors = np.sign(step) * np.array([30.0, 24.0, 12.0, 4.0, -2.0, -5.0, -3.0])
    # 4 to -2 crosses two thirds of the way from index 3 to 4
    assert lm.first_crossing(errors, step) == pytest.approx(3 + 2 / 3)
    assert lm.overshoot(errors, step) == pytest.approx(5.0)


def test_first_crossing_on_an_error_of_zero():
    assert lm.first_crossing([30.0, 10.0, 0.0, -1.0], 30.0) == pytest.approx(2.0)


def test_no_crossing_gives_none_and_no_overshoot():
    errors = [30.0, 20.0, 10.0, 1.0]
    assert lm.first_crossing(errors, 30.0) is None
    with pytest.raises(lm.MeasureError):
        lm.overshoot(errors, 30.0)


@pytest.mark.parametrize("order", [1, -1])
def test_overshoot_takes_the_largest_excursion(order):
    tail = [-3.0, -7.5][::order]
    errors = [30.0, 10.0, -1.0] + tail + [-2.0]
    assert lm.overshoot(errors, 30.0) == pytest.approx(7.5)
    # an excursion back over zero after the crossing does not count
    assert lm.overshoot([30.0, -1.0, 4.0, -0.5], 30.0) == pytest.approx(1.0)


@pytest.mark.parametrize("errors", [[], [30.0], [30.0, float("nan"), -1.0], [-2.0, -5.0], [[30.0, -1.0]]])
def test_crossing_of_a_garbled_record_fails(errors):
    with pytest.raises(lm.MeasureError):
        lm.first_crossing(errors, 30.0)


def test_crossing_of_a_zero_step_fails():
    with pytest.raises(lm.MeasureError):
        lm.first_crossing([1.0, -1.0], 0.0)


# preload

def test_filter_preload_is_a_long_run_of_one_sign():
    assert loop.filter_preload(1) == (253, 246, 0)
    a1, a2, index = loop.filter_preload(-1)
    assert (a1, a2, index) == (-256, -256, 0)


def test_mirror_loads_the_filter():
    mirror = cacsam_logic.LogicMirror(filter_state=(253, 246, 70 << cacsam_logic.FRACTION))
    assert (mirror.a1, mirror.a2, mirror.ki_index, mirror.accumulator) == (253, 246, 0, 4480)
    mirror.load_filter(-40, -100, 64)
    assert mirror.ki_index == 4
    for state in ((600, 0, 0), (0, -513, 0), (0, 0, cacsam_logic.ACCUMULATOR_MAX + 1), (0, 0, -1)):
        with pytest.raises(ValueError):
            mirror.load_filter(*state)


TESTBENCH = """`timescale 1ps / 1ps
module preload_tb;
    logic clk = 1'b0, early = 1'b0, late = 1'b0;
    logic [5:0] coarse; logic [7:1] m; logic [15:1] u; logic [8:1] oe; logic [6:0] fine; logic locked;
    always #1000 clk = !clk;
    cacsam_cosim #(.PRESET_COARSE(23), .PRESET_FINE(70), .OE_OPEN(1), .HOLD_PS(3000), .PRELOAD_PS(20000),
                   .PRELOAD_A1(A1), .PRELOAD_A2(A2), .PRELOAD_KI(KI)) dut (
        .clk_logic(clk), .rst_n(1'b1), .early(early), .late(late), .snap(8'b00110000), .coarse(coarse),
        .m(m), .u(u), .oe(oe), .fine(fine), .locked(locked));
    initial begin
        #4000 late = 1'b1;
        #6000 late = 1'b0;
        early = 1'b1;
        #12500 early = STEP_EARLY;
        late = !STEP_EARLY;
        #16000 early = !STEP_EARLY;
        late = STEP_EARLY;
        #20000 $finish;
    end
    always @(negedge clk) #100 $display("state %0d %0d %0d %0d %0d %0d", $time, fine, $signed(dut.core.filter.a1),
                                        $signed(dut.core.filter.a2), dut.core.filter.ki_index,
                                        dut.core.filter.accumulator);
endmodule
"""


@pytest.mark.parametrize("sign", [1, -1])
def test_wrapper_preload_matches_the_mirror(tmp_path, sign):
    a1, a2, index = loop.filter_preload(sign)
    source = tmp_path / "preload_tb.sv"
    source.write_text(TESTBENCH.replace("STEP_EARLY", str(int(sign > 0))).replace("(A1)", f"({a1})")
                      .replace("(A2)", f"({a2})").replace("(KI)", f"({index})"))
    image = tmp_path / "preload_tb.vvp"
    sources = [source, ROOT / "benches" / "cosim" / "cacsam_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-s", "preload_tb", "-o", str(image)] + [str(p) for p in sources],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", str(image)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    rows = [[int(x) for x in line.split()[1:]] for line in done.stdout.splitlines() if line.startswith("state ")]
    states = {time: values for time, *values in rows}

    # the load lands at the negedge after the first posedge past 20 ns, under the fine code held then
    assert "preload at 22001 ps: fine 70" in done.stdout
    assert states[22100] == [70, a1, a2, index, 70 << cacsam_logic.FRACTION]

    # from there the mirror, loaded the same way, follows the RTL edge by edge
    mirror = cacsam_logic.LogicMirror()
    mirror.state, mirror.coarse, mirror.fine, mirror.decision_seen = cacsam_logic.TRACK, 23, 70, True
    mirror.load_filter(a1, a2, 70 << cacsam_logic.FRACTION)
    for time in range(24100, 46100, 2000):
        with_step = time < 22500 + 16000
        early = with_step == (sign > 0)
        mirror.clock(early, not early, 0b00110000)
        assert states[time] == [mirror.fine, mirror.a1, mirror.a2, mirror.ki_index, mirror.accumulator], time
    assert abs(mirror.fine - 70) > 8


BOOT_BENCH = """`timescale 1ps / 1ps
module boot_tb;
    logic clk = 1'b0;
    logic [5:0] coarse; logic [7:1] m; logic [15:1] u; logic [8:1] oe; logic [9:0] trk; logic trk_fast;
    logic [6:0] fine; logic locked;
    initial begin
        #1000;
        forever #1000 clk = !clk;
    end
    cacsam_cosim #(.PRESET_COARSE(13), .PRESET_FINE(88), .PRESET_TRK(TRK), .OE_OPEN(1), .HOLD_PS(3000)) dut (
        .clk_logic(clk), .rst_n(1'b1), .early(1'b0), .late(1'b0), .snap(8'b0), .coarse(coarse),
        .m(m), .u(u), .oe(oe), .trk(trk), .trk_fast(trk_fast), .fine(fine), .locked(locked));
    always @(posedge dut.boot_done) $display("booted %0d %0d %0d %0d", dut.core.state, coarse, trk, trk_fast);
    initial #8000 $finish;
endmodule
"""


def run_boot(tmp_path, trk):
    source = tmp_path / "boot_tb.sv"
    source.write_text(BOOT_BENCH.replace("(TRK)", f"({trk})"))
    image = tmp_path / "boot_tb.vvp"
    sources = [source, ROOT / "benches" / "cosim" / "cacsam_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-s", "boot_tb", "-o", str(image)] + [str(p) for p in sources],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", str(image)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_wrapper_boot_ends_tracking_within_the_start_up(tmp_path):
    # A start-up's snapshot may hold no edge, which ends tracking four cycles later, so the boot
    # must hand over on the cycle that enters it.
    text = run_boot(tmp_path, 512)
    assert "error" not in text
    assert 1000 < loop.boot_end_ps(text) < loop.STARTUP_PS
    assert f"booted {int(cacsam_logic.TRACK)} 13 512 0" in text


def test_wrapper_boot_reports_a_dac_code_the_logic_caps(tmp_path):
    assert "error: the boot left the DAC at 1022 with fast 0" in run_boot(tmp_path, 1023)


@pytest.mark.parametrize("text", ["", "boot done at 1200 ps\nboot done at 1300 ps\n", f"boot done at {loop.STARTUP_PS:.0f} ps\n",
                                  "boot done at  ps\n"])
def test_boot_end_missing_repeated_or_late_fails(text):
    with pytest.raises(loop.BenchError):
        loop.boot_end_ps(text)


@pytest.mark.parametrize("below, above, sign", [(22.5, 44.5, 1), (44.5, 22.5, -1)])
def test_step_goes_toward_the_larger_part_of_the_fine_range(below, above, sign):
    assert loop.step_with_room(below, above, 30.0, -0.1) == sign * 30.0


@pytest.mark.parametrize("below, above", [(13.6, 24.8), (24.8, 13.6), (10.0, 32.0)])
def test_no_step_where_the_fine_range_can_not_hold_it(below, above):
    # 32 ps is short of the 33 ps that the step asks for once the line shortens with the period
    assert loop.step_with_room(below, above, 30.0, -0.1) is None


# vddl's lag in the model run

def lag_table():
    from model.cacsam_model import TauTable
    rows = [(13, fine, direction, tau) for fine in (0, 127) for direction, tau in ((1, 400.0), (-1, 200.0))]
    return LineTable([(13, fine, 420.0 + fine) for fine in range(128)]), TauTable(rows)


def test_line_lag_follows_a_code_through_vddl():
    table, taus = lag_table()
    lag = loop.LineLag(table, 13, 80, taus)
    first = np.mean(np.exp(-(np.arange(8) + 0.5) / 8 * 500.0 / 400.0))
    assert lag.edge(82, 500.0) == pytest.approx(502.0 - 2.0 * first)
    assert lag.edge(82, 500.0) == pytest.approx(502.0 - 2.0 * first * np.exp(-500.0 / 400.0))
    later = [lag.edge(82, 500.0) for _ in range(20)]
    assert np.all(np.diff(later) > 0) and later[-1] == pytest.approx(502.0, abs=1e-6)


def test_line_lag_takes_the_time_constant_of_the_move_down():
    table, taus = lag_table()
    lag = loop.LineLag(table, 13, 80, taus)
    first = np.mean(np.exp(-(np.arange(8) + 0.5) / 8 * 500.0 / 200.0))
    assert lag.edge(78, 500.0) == pytest.approx(498.0 + 2.0 * first)
    assert lag.edge(80, 500.0) > 498.0


def test_model_with_the_lag_runs_on_the_pipeline_alone():
    table, taus = lag_table()
    windows = np.arange(40) // 4 + 1
    with pytest.raises(loop.BenchError):
        loop.model_step(table, 0.0, 13, 80, 3, np.full(40, 500.0), windows, 1, taus=taus)


# deck, model run and window

def test_deck_takes_the_largest_step():
    assert ".tran 1p {stop} 0 3p uic" in loop.transistor_deck(30.0, 22, 90000.0)
    assert ".tran 1p {stop} 0 1p uic" in loop.transistor_deck(30.0, 22, 90000.0, max_step_ps=1.0)


def linear_table():
    """0.5 ps a code at coarse 10, 500 ps at fine 60, and coarse 9 and 11 a coarse step away."""
    rows = []
    for coarse in (9, 10, 11):
        rows += [(coarse, fine, 470.0 + 20.0 * (coarse - 10) + 0.5 * fine) for fine in range(0, 128, 4)]
        rows.append((coarse, 127, 470.0 + 20.0 * (coarse - 10) + 63.5))
    return LineTable(rows)


def stepped_run(step=30.0, count=240, step_at=40):
    periods = np.where(np.arange(count) <= step_at, 500.0, 500.0 + step)
    return periods, np.arange(count) // 4, step_at


@pytest.mark.parametrize("step", [30.0, -30.0])
def test_preloaded_model_removes_the_step(step):
    periods, windows, step_at = stepped_run(step)
    preload = (windows[step_at + 1] + 1, *loop.filter_preload(np.sign(step))[:2], None)
    errors, codes = loop.model_step(linear_table(), 0.0, 10, 64, 3, periods, windows, 1, preload=preload)
    stepped = [errors[k] for k in range(step_at + 1, len(periods))]
    assert stepped[0] == pytest.approx(step, abs=2.5)
    # 60 codes at 2 codes a logic cycle, plus the latency: about 33 logic cycles to the crossing
    assert lm.first_crossing(stepped, step) == pytest.approx(33 * 4, abs=8)
    moves = np.diff([codes[w] for w in range(windows[step_at + 1] + 3, windows[step_at + 1] + 20)])
    assert np.all(moves == 2 * np.sign(step))


def test_model_with_the_detector_reversed_keeps_the_step():
    periods, windows, step_at = stepped_run(count=200)
    preload = (windows[step_at + 1] + 1, *loop.filter_preload(1)[:2], None)
    errors, _ = loop.model_step(linear_table(), 0.0, 10, 64, 3, periods, windows, 1, preload=preload, sign=-1)
    assert min(errors[k] for k in range(step_at + 1, 200)) > 27.0


def test_preload_takes_the_given_fine_code():
    periods, windows, step_at = stepped_run(count=80)
    edge = windows[step_at + 1] + 1
    _, codes = loop.model_step(linear_table(), 0.0, 10, 64, 3, periods, windows, 1,
                               preload=(edge, *loop.filter_preload(1)[:2], 50))
    assert codes[edge + 1] == 50
    assert codes[edge + 2] == 52


def test_predicted_window_reaches_past_the_crossing():
    from model.cacsam_model import TauTable
    taus = TauTable([(10, fine, direction, 300.0) for fine in (0, 127) for direction in (1, -1)])
    refs = loop.predict_window(linear_table(), 0.0, 10, 64, 0.0, 30.0, loop.filter_preload(1), taus)
    # 60 codes at 2 codes a logic cycle behind the logic's pipeline alone
    assert refs == pytest.approx(31 * 4 + 1 + loop.PAST_CROSSING_LOGIC_CYCLES * 4, abs=8)


def test_step_window_runs_past_the_later_crossing():
    transistor = {k: 30.0 - 1.0 * (k - 11) for k in range(11, 80)}
    model = {k: 30.0 - 0.9 * (k - 11) for k in range(11, 80)}
    indices, crossings = loop.step_window(transistor, model, 10, 30.0)
    assert crossings == pytest.approx([30.0, 30.0 / 0.9])
    assert indices[0] == 11
    assert len(indices) == 34 + 1 + loop.PAST_CROSSING_LOGIC_CYCLES * 4
    # the same either way round
    assert loop.step_window(model, transistor, 10, 30.0)[0] == indices


def test_step_window_fails_short_of_its_end():
    model = {k: 30.0 - 1.0 * (k - 11) for k in range(11, 80)}
    with pytest.raises(loop.BenchError, match="does not cross"):
        loop.step_window({k: 30.0 for k in range(11, 80)}, model, 10, 30.0)
    with pytest.raises(loop.BenchError, match="ends before"):
        loop.step_window({k: v for k, v in model.items() if k < 50}, model, 10, 30.0)


# shim time reversals

def reversal(at, to):
    return f"Error: time reversal ({at}->{to}) in Icarus Shim VPI!"


@pytest.mark.parametrize("lines, passes", [
    ([reversal("2.56e-10", "2.542866517e-10"), reversal("2.56e-10", "2.548330288e-10")], True),
    ([reversal("4.1e-08", "4.0998e-08")], True),
    ([reversal("4.1e-08", "4.0996e-08")], False),
    ([reversal("2.56e-10", "2.54e-10"), "Error: unknown subckt"], False),
])
def test_run_checked_lets_harmless_reversals_through(tmp_path, monkeypatch, lines, passes):
    import cacsam_sim
    from sim_fakes import FakeSetup, failing_run

    monkeypatch.setattr(cacsam_sim, "run", failing_run("\n".join(lines + [cacsam_sim.END_MARK, ""])))
    if passes:
        assert cacsam_sim.END_MARK in loop.run_checked(FakeSetup(tmp_path), "loop_tran", "", 3e-9, 3e-12)
    else:
        with pytest.raises(cacsam_sim.SimError):
            loop.run_checked(FakeSetup(tmp_path), "loop_tran", "", 3e-9, 3e-12)


def test_run_checked_fails_a_run_that_never_ended(tmp_path, monkeypatch):
    import cacsam_sim
    from sim_fakes import FakeSetup, failing_run

    monkeypatch.setattr(cacsam_sim, "run", failing_run(reversal("2.56e-10", "2.54e-10") + "\n"))
    with pytest.raises(cacsam_sim.SimError):
        loop.run_checked(FakeSetup(tmp_path), "loop_tran", "", 3e-9, 3e-12)
