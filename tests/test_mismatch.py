"""Measurement code of the mismatch bench, on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sim_fakes import FakeSetup, failing_run, trapezoids  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
T = 500 * PS
VDD = 0.7


def ramps(time, rises, edge=10 * PS, width=T / 2, vddl=VDD):
    return trapezoids(time, rises, vddl, edge, width)


def synthetic_run(stage_ps, gate_ps, flip_ps, phases_ps, tap_ps=(20.0, 21.0), cycles=8, element_slopes=(0.0, 0.0)):
    """Columns of a run with fixed stage and buffer delays, and grants from a detector flipping at flip_ps.

    The launch times are chosen so that pair j (tap 8 of edge j against tap 0 of edge j + 1, at
    the tap nets, which follow rails 0 and 8 by tap_ps) has the phase phases_ps[j]. vtrkp and
    vtrkn ramp from 0.35 V by element_slopes (V/s).
    """
    line = sum(stage_ps) * PS
    skew = (tap_ps[1] - tap_ps[0]) * PS
    launches = [100 * PS]
    for j in range(cycles):
        launches.append(launches[-1] + line + skew - phases_ps[j] * PS)
    launches = np.array(launches)
    time = np.arange(0, launches[-1] + line + 300 * PS, 0.5 * PS)
    columns = {"time": time}
    rail = launches.copy()
    rails = [rail]
    for delay in stage_ps:
        rail = rail + delay * PS
        rails.append(rail)
    for k, name in enumerate(mismatch.RAILS):
        columns[f"v({name})"] = ramps(time, rails[k], vddl=0.66)
    for k, name in enumerate(mismatch.OUTPUTS):
        columns[f"v({name})"] = ramps(time, rails[k] + gate_ps[k] * PS)
    tap0 = launches + tap_ps[0] * PS
    tap8 = rails[8] + tap_ps[1] * PS
    late, early = [], []
    for j in range(cycles):
        first = min(tap8[j], tap0[j + 1])
        (late if phases_ps[j] > flip_ps else early).append(first + 40 * PS)
    names = mismatch.DETECTOR
    columns[f"v({names[0]})"] = ramps(time, tap0)
    columns[f"v({names[1]})"] = ramps(time, tap8)
    columns[f"v({names[2]})"] = ramps(time, late, width=30 * PS)
    columns[f"v({names[3]})"] = ramps(time, early, width=30 * PS)
    columns[f"v({mismatch.VDDL})"] = np.full_like(time, 0.66)
    for name, slope in zip(mismatch.ELEMENT, element_slopes):
        columns[f"v({name})"] = 0.35 + slope * time
    return columns


def test_rising_edges_of_a_ramp():
    t = np.linspace(0, 100 * PS, 101)
    assert mismatch.rising_edges(t, t / (100 * PS), 0.25)[0] == pytest.approx(25 * PS)
    assert len(mismatch.rising_edges(t, 1 - t / (100 * PS), 0.25)) == 0


def test_rising_edges_garbled_fails():
    with pytest.raises(mismatch.MeasureError):
        mismatch.rising_edges([0, 1, 1], [0, 1, 2], 0.5)
    with pytest.raises(mismatch.MeasureError):
        mismatch.rising_edges([0, 1], [0, np.nan], 0.5)


def test_analyse_known_run():
    stage = [62.0, 62.5, 63.0, 61.5, 62.5, 62.0, 63.5, 62.0]
    gate = [30.0, 30.5, 29.5, 30.0, 31.0, 30.0, 30.0, 29.0, 31.5]
    phases = [3.0, -1.0, 1.0, -0.2, 0.2, -0.1, 0.3, 0.05]
    result = mismatch.analyse(synthetic_run(stage, gate, 0.1, phases), VDD, 0.0)
    assert result["stage_delays"] * 1e12 == pytest.approx(stage, abs=0.01)
    assert result["gate_delays"] * 1e12 == pytest.approx(gate, abs=0.01)
    # early up to 0.05 ps, late from 0.2 ps
    assert result["flip"] * 1e12 == pytest.approx(0.125, abs=0.01)
    assert result["bracket"] * 1e12 == pytest.approx(0.15, abs=0.01)
    assert np.array(result["tap_delays"]) * 1e12 == pytest.approx([20.0, 21.0], abs=0.01)


def test_analyse_element_drift_from_the_first_measured_cycle():
    stage = [62.5] * 8
    gate = [30.0] * 9
    phases = [3.0, -1.0, 1.0, -0.2, 0.2, -0.1, 0.3, 0.05]
    # vtrkp rises 1 mV/ns and vtrkn falls 2 mV/ns; at 1000 and -500 ps/V tap 8 moves 2 ps a ns
    run = synthetic_run(stage, gate, 0.1, phases, element_slopes=(1e6, -2e6))
    result = mismatch.analyse(run, VDD, 1e-9, slopes=(1000.0, -500.0))
    tap0 = mismatch.rising_edges(run["time"], run[f"v({mismatch.DETECTOR[0]})"], VDD / 2)
    edges = tap0[tap0 >= 1e-9]
    span = (edges[-1] + edges[-2]) / 2 - (edges[1] + edges[0]) / 2
    assert result["vtrkp_drift"] == pytest.approx(1e6 * span, rel=1e-3)
    assert result["vtrkn_drift"] == pytest.approx(-2e6 * span, rel=1e-3)
    assert result["tap8_drift_ps"] == pytest.approx(2e9 * span, rel=1e-3)
    flat = mismatch.analyse(synthetic_run(stage, gate, 0.1, phases), VDD, 1e-9, slopes=(1000.0, -500.0))
    assert flat["tap8_drift_ps"] == pytest.approx(0.0, abs=1e-9)


def test_stimuli_carry_the_dac_ports_and_the_element_start():
    element = mismatch.loop.ElementStart(518, 0.35412, 0.34521)
    text = mismatch.stimuli("cacsam_analog_x", "* netlist", 5, 114, 0.6, 5800.0, element)
    xana = text.splitlines()[-1].split()
    header = next(row for row in mismatch.loop.logical_lines((mismatch.ROOT / "blocks" / "cacsam_analog.sp").read_text())
                  if row.startswith(".subckt"))
    ports = header.split()[2:]
    assert len(xana) - 2 == len(ports)
    assert xana[1 + ports.index("trk0"):2 + ports.index("trk_fast")] == [f"trk{k}" for k in range(10)] + ["trk_fast"]
    assert ".param dac=518 vtrkp_start=0.354120 vtrkn_start=0.345210 hold_until=" in text


def test_analyse_flip_sign_follows_the_grants():
    stage = [62.5] * 8
    gate = [30.0] * 9
    phases = [2.0, -2.0, 1.0, -1.0, -0.4, -0.6, -0.5, 0.5]
    result = mismatch.analyse(synthetic_run(stage, gate, -0.45, phases), VDD, 0.0)
    assert result["flip"] * 1e12 == pytest.approx(-0.45, abs=0.01)


def test_flip_point_either_order_and_failures():
    phases = np.array([1.0, -1.0, 0.3, -0.2]) * PS
    signs = np.array([1, -1, 1, -1])
    assert mismatch.flip_point(phases, signs)[0] == pytest.approx(0.05 * PS)
    assert mismatch.flip_point(phases[::-1], signs[::-1])[0] == pytest.approx(0.05 * PS)
    with pytest.raises(mismatch.MeasureError):
        mismatch.flip_point(phases, np.array([1, 1, 1, 1]))
    with pytest.raises(mismatch.MeasureError):
        mismatch.flip_point(phases, np.array([1, -1, 0, -1]))
    with pytest.raises(mismatch.MeasureError):
        mismatch.flip_point(phases, np.array([1, -1, -1, 1]))
    with pytest.raises(mismatch.MeasureError):
        mismatch.flip_point(np.array([3.0, -3.0]) * PS, np.array([1, -1]))


def test_decisions_pair_tap8_with_the_next_tap0():
    tap0 = np.array([100.0, 600.0, 1100.0, 1600.0]) * PS
    tap8 = np.array([602.0, 1099.0]) * PS
    late = np.array([640.0]) * PS
    early = np.array([1130.0]) * PS
    phases, signs = mismatch.decisions(tap0, tap8, late, early)
    assert phases / PS == pytest.approx([2.0, -1.0])
    assert list(signs) == [1, -1]
    phases, signs = mismatch.decisions(tap0, tap8, early, late)
    assert list(signs) == [-1, 1]
    _, signs = mismatch.decisions(tap0, tap8, np.append(late, 1120 * PS), early)
    assert list(signs) == [1, 0]
    # a grant of the pair after the last one is not counted
    _, signs = mismatch.decisions(tap0, tap8, np.append(late, 1640 * PS), early)
    assert list(signs) == [1, -1]


def test_spacings_of_a_perfect_line_and_a_slow_buffer():
    stage = np.full(8, T / 8)
    gate = np.full(9, 30 * PS)
    assert mismatch.spacings(stage, gate, T, T) / PS == pytest.approx([62.5] * 8)
    gate[8] += 1 * PS
    got = mismatch.spacings(stage, gate, T, T) / PS
    assert got == pytest.approx([62.5] * 6 + [63.5, 61.5])
    # a line 8 ps long spreads 1 ps onto each stage, and the wrap spacing gives back the other 7
    got = mismatch.spacings(stage, np.full(9, 30 * PS), T + 8 * PS, T) / PS
    assert got == pytest.approx([63.5] * 7 + [55.5])


def test_code_pair_encloses_the_target():
    below, low, high = mismatch.code_pair(495 * PS, 40, 0.5 * PS, 501.2 * PS)
    assert below == 52
    assert low / PS == pytest.approx(501.0)
    assert high / PS == pytest.approx(501.5)
    below, low, _ = mismatch.code_pair(505 * PS, 40, 0.5 * PS, 501.2 * PS)
    assert below == 32 and low / PS == pytest.approx(501.0)
    with pytest.raises(mismatch.MeasureError):
        mismatch.code_pair(505 * PS, 40, 0.0, 501.2 * PS)


def test_seed_figures_static_phase_error_sign():
    stage = np.full(8, T / 8)
    gate = np.full(9, 30 * PS)
    gate[8] = 30.5 * PS
    figures = mismatch.seed_figures(stage, gate, (20 * PS, 20 * PS), 1.0 * PS, 0.5 * PS, 40)
    assert figures["static_phase_error"] / PS == pytest.approx(1.5)
    gate[0], gate[8] = 30.5 * PS, 30 * PS
    figures = mismatch.seed_figures(stage, gate, (20 * PS, 20 * PS), -1.0 * PS, 0.5 * PS, 40)
    assert figures["static_phase_error"] / PS == pytest.approx(-1.5)
    assert figures["codes"] == (38, 39)


def test_seed_figures_tap_skew_moves_the_lock_not_the_error():
    # tap 8 reaches its net 1 ps later than tap 0, so the loop holds rail 8 1 ps early, and
    # ph8 keeps only its own tap-to-output delay against out0
    stage = np.full(8, T / 8)
    gate = np.full(9, 30 * PS)
    gate[8] = 31 * PS
    figures = mismatch.seed_figures(stage, gate, (20 * PS, 21 * PS), 0.0, 0.5 * PS, 40)
    assert figures["static_phase_error"] / PS == pytest.approx(0.0, abs=1e-9)
    assert figures["codes"] == (38, 39)
    figures = mismatch.seed_figures(stage, gate, (21 * PS, 20 * PS), 0.0, 0.5 * PS, 40)
    assert figures["static_phase_error"] / PS == pytest.approx(2.0, abs=1e-9)


def test_seed_figures_worst_spacing_either_code():
    stage = np.full(8, T / 8)
    gate = np.full(9, 30 * PS)
    gate[4] = 32 * PS
    figures = mismatch.seed_figures(stage, gate, (20 * PS, 20 * PS), 0.25 * PS, 0.5 * PS, 40)
    # spacing ph3 to ph4 is 2 ps long, plus a share of the line held 0.25 ps long at the upper code
    assert figures["worst_spacing"] / PS == pytest.approx(2.0 + 0.5 / 8, abs=1e-6)
    gate[4], gate[5] = 30 * PS, 27 * PS
    figures = mismatch.seed_figures(stage, gate, (20 * PS, 20 * PS), 0.25 * PS, 0.5 * PS, 40)
    assert figures["worst_spacing"] / PS == pytest.approx(3.0 + 0.5 / 8, abs=1e-6)


def test_pooled_sigma():
    rows = [[1.0, 10.0], [3.0, 10.0], [5.0, 10.0]]
    assert mismatch.pooled_sigma(rows) == pytest.approx(np.sqrt(4.0 / 2))
    with pytest.raises(mismatch.MeasureError):
        mismatch.pooled_sigma([[1.0, 2.0]])


LIBRARY = """
.subckt leaf a b vss
Nn1 a b vss vss nmos_lvt l=20n nfin=1 asej={ajf} $ comment
Np1 a b vss vss pmos_lvt l=40n
+ nfin=4
.ends leaf
.subckt top a b vss
Xone a b vss leaf
Xtwo b a vss leaf
Nd a a vss vss nmos_rvt l=20n nfin=2
.ends top
"""


def test_offset_netlist_gives_every_device_its_own_offset():
    library = mismatch.subcircuits(LIBRARY)
    top, text = mismatch.offset_netlist(library, "top", mismatch.keyed_draws(1), "s1")
    assert top == "top_s1"
    assert text.count("delvtrand=") == 5
    assert "$ comment" not in text
    names = [line.split()[1] for line in text.split("\n") if line.startswith(".subckt")]
    assert len(names) == len(set(names)) == 3
    offsets = [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]
    assert len(set(offsets)) == 5
    _, nominal = mismatch.offset_netlist(library, "top", None, "nom")
    assert all(float(word.split("=")[1]) == 0 for word in nominal.split() if word.startswith("delvtrand="))


def offsets_by_line(text):
    """delvtrand of each device line, keyed by the subcircuit's base name and the device name."""
    found, block = {}, None
    for line in text.split("\n"):
        if line.startswith(".subckt"):
            block = line.split()[1]
        elif line.startswith("N"):
            found[(block, line.split()[0])] = float(line.split("delvtrand=")[1])
    return found


def test_keyed_draws_follow_the_instance_not_the_netlist_order():
    grown = LIBRARY.replace("Nd a a vss vss nmos_rvt l=20n nfin=2", "Nadded a a vss vss nmos_rvt l=20n nfin=2\n"
                            "Nd a a vss vss nmos_rvt l=20n nfin=2")
    grown = grown.replace("Xone a b vss leaf", "Nfirst a b vss vss nmos_lvt l=20n nfin=1\nXone a b vss leaf")
    before = offsets_by_line(mismatch.offset_netlist(mismatch.subcircuits(LIBRARY), "top", mismatch.keyed_draws(7), "s")[1])
    after = offsets_by_line(mismatch.offset_netlist(mismatch.subcircuits(grown), "top", mismatch.keyed_draws(7), "s")[1])
    assert len(after) == len(before) + 2
    assert all(after[key] == value for key, value in before.items())

    # netlist order shifts every later draw when a device is added ahead of them
    order_before = offsets_by_line(mismatch.offset_netlist(mismatch.subcircuits(LIBRARY), "top",
                                                           mismatch.sequential_draws(7), "s")[1])
    order_after = offsets_by_line(mismatch.offset_netlist(mismatch.subcircuits(grown), "top",
                                                          mismatch.sequential_draws(7), "s")[1])
    assert order_after[("leaf_s_xone", "Nn1")] != order_before[("leaf_s_xone", "Nn1")]


def test_keyed_deviates_are_unit_normal_and_differ_by_seed_and_path():
    deviates = np.array([mismatch.keyed_deviate(7001, f"xline.xs{k}.nan") for k in range(4000)])
    assert abs(deviates.mean()) < 0.06
    assert deviates.std() == pytest.approx(1.0, abs=0.05)
    assert mismatch.keyed_deviate(7001, "xbbpd.nup_nc") == mismatch.keyed_deviate(7001, "xbbpd.nup_nc")
    assert mismatch.keyed_deviate(7001, "xbbpd.nup_nc") != mismatch.keyed_deviate(7002, "xbbpd.nup_nc")
    assert mismatch.keyed_deviate(7001, "xbbpd.nup_nc") != mismatch.keyed_deviate(7001, "xbbpd.ndn_nc")


def test_resized_device_keeps_its_deviate():
    wider = LIBRARY.replace("Nd a a vss vss nmos_rvt l=20n nfin=2", "Nd a a vss vss nmos_rvt l=20n nfin=8")
    before = offsets_by_line(mismatch.offset_netlist(mismatch.subcircuits(LIBRARY), "top", mismatch.keyed_draws(3), "s")[1])
    after = offsets_by_line(mismatch.offset_netlist(mismatch.subcircuits(wider), "top", mismatch.keyed_draws(3), "s")[1])
    assert after[("top_s", "Nd")] == pytest.approx(before[("top_s", "Nd")] / 2, abs=2e-6)


def test_named_case_round_trip_and_fallback(tmp_path):
    library = mismatch.subcircuits(LIBRARY)
    table_file = tmp_path / "named.txt"
    assert mismatch.write_named_case_table(library, "top", 11, table_file, "abc1234") == 5
    assert "commit abc1234" in table_file.read_text()
    table = mismatch.read_named_case(table_file)
    assert sorted(table) == ["nd", "xone.nn1", "xone.np1", "xtwo.nn1", "xtwo.np1"]
    first = mismatch.offset_netlist(library, "top", mismatch.sequential_draws(11), "s")[1]
    again = mismatch.offset_netlist(library, "top", mismatch.table_draws(table, 11), "s")[1]
    assert again == first

    # a device that the table lacks takes its keyed deviate
    del table["nd"]
    draws = mismatch.table_draws(table, 11)
    assert draws("nd") == mismatch.keyed_deviate(11, "nd")
    assert draws("xone.nn1") != mismatch.keyed_deviate(11, "xone.nn1")


@pytest.mark.parametrize("text", ["", "# only a comment\n", "xone.nn1 0.5 extra\n", "xone.nn1 half\n",
                                  "xone.nn1 0.5\nxone.nn1 0.6\n", "xone.nn1 nan\n"])
def test_named_case_garbled_fails(tmp_path, text):
    path = tmp_path / "named.txt"
    path.write_text(text)
    with pytest.raises(mismatch.MeasureError):
        mismatch.read_named_case(path)
    with pytest.raises(mismatch.MeasureError):
        mismatch.read_named_case(tmp_path / "missing.txt")


def test_committed_named_case_reads():
    table = mismatch.read_named_case(mismatch.NAMED_CASE)
    assert len(table) > 800
    assert "xbbpd.nup_nc" in table and "xline.xs8.ncp" in table


def test_offset_sigma_follows_the_gate_area():
    assert mismatch.sigma_vt(20e-9, 1) == pytest.approx(0.032, abs=0.001)
    assert mismatch.sigma_vt(40e-9, 8) == pytest.approx(0.032 / 4, abs=0.001)


def test_offset_netlist_failures():
    with pytest.raises(mismatch.MeasureError):
        mismatch.offset_netlist(mismatch.subcircuits(LIBRARY), "missing", None, "x")
    broken = mismatch.subcircuits(".subckt top a\nNn1 a a 0 0 nmos_lvt w=1u\n.ends top\n")
    with pytest.raises(mismatch.MeasureError):
        mismatch.offset_netlist(broken, "top", None, "x")


def test_read_columns_garbled_and_missing(tmp_path):
    with pytest.raises(mismatch.MeasureError):
        mismatch.read_columns(CASES / "mismatch_wrdata_garbled.txt")
    with pytest.raises(mismatch.MeasureError):
        mismatch.read_columns(tmp_path / "absent.txt")


def test_short_shim_reversal_passes_and_others_fail(tmp_path, monkeypatch):
    end = mismatch.sim.END_MARK
    short = "Error: time reversal (6e-10->5.995e-10) in Icarus Shim VPI!\n"
    monkeypatch.setattr(mismatch.sim, "run", failing_run(short + end + "\n"))
    assert end in mismatch.run_checked(FakeSetup(tmp_path), "run", "")
    long = "Error: time reversal (6e-10->5.9e-10) in Icarus Shim VPI!\n"
    monkeypatch.setattr(mismatch.sim, "run", failing_run(long + end + "\n"))
    with pytest.raises(mismatch.sim.SimError):
        mismatch.run_checked(FakeSetup(tmp_path), "run", "")
    monkeypatch.setattr(mismatch.sim, "run", failing_run(short + "Error: singular matrix\n" + end + "\n"))
    with pytest.raises(mismatch.sim.SimError):
        mismatch.run_checked(FakeSetup(tmp_path), "run", "")
    monkeypatch.setattr(mismatch.sim, "run", failing_run(short))
    with pytest.raises(mismatch.sim.SimError):
        mismatch.run_checked(FakeSetup(tmp_path), "run", "")


def test_step_stall_is_found_behind_servo_reversals(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: time reversal (6e-10->5.99e-10) in Icarus Shim VPI!\n"
                   "Error: time reversal (1.1e-09->1.0998e-09) in Icarus Shim VPI!\n"
                   "doAnalyses: TRAN:  Timestep too small; time = 5.8e-09\n")
    assert mismatch.step_stalled(log)
    log.write_text("Error: time reversal (6e-10->5.99e-10) in Icarus Shim VPI!\n")
    assert not mismatch.step_stalled(log)
    assert not mismatch.step_stalled(tmp_path / "missing.log")


# offsets on the element and the DAC

def blocks_library():
    names = ["cacsam_stage", "cacsam_header", "cacsam_track_dac", "cacsam_outbuf", "cacsam_bbpd", "cacsam_sampler",
             "cacsam_div4", "cacsam_bias", "cacsam_line", "cacsam_analog"]
    return mismatch.subcircuits("\n".join((mismatch.ROOT / "blocks" / f"{name}.sp").read_text() for name in names))


def test_every_stage_element_and_dac_driver_draws_an_offset():
    library = blocks_library()
    assert mismatch.element_devices(library) == {"ntpp", "ntpn", "ntnp", "ntnn"}
    drawn = {}
    mismatch.offset_netlist(library, "cacsam_analog", mismatch.keyed_draws(7001), "s", drawn)
    groups = mismatch.drawn_groups(library, drawn)
    # four element devices in each of the twelve stages, two devices in each of the 22 ladder
    # drivers a side and the boost ladder's as many
    assert groups["element"] == 4 * 12
    assert groups["dac_drivers"] >= 2 * 22 * 2
    assert "xline.xs4.ntpp" in drawn and "xdac.xy9.np" in drawn


def test_a_group_without_offsets_fails():
    library = blocks_library()
    drawn = {}
    mismatch.offset_netlist(library, "cacsam_analog", mismatch.keyed_draws(7001), "s", drawn)
    with pytest.raises(mismatch.MeasureError, match="DAC"):
        mismatch.drawn_groups(library, {path: value for path, value in drawn.items() if not path.startswith("xdac.")})
    with pytest.raises(mismatch.MeasureError, match="element"):
        mismatch.drawn_groups({**library, "cacsam_stage": []}, drawn)
