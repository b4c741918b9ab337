"""Tests of the power bench's split netlist, its plain deck and its power figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import power  # noqa: E402

CASES = ROOT / "tests" / "cases"
SHORT = CASES / "power_top_short.sp"
VDD = 0.7
PERIOD = 500e-12


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.split() and not line.startswith("*")}


def test_short_netlist_split():
    text = power.split_supplies(SHORT.read_text())
    lines = lines_of(text)
    assert lines[".subckt"][-8:] == ["vdd_line", "vdd_dac", "vdd_outbuf", "vdd_detector", "vdd_sampler",
                                     "vdd_divider", "vdd_bias", "vss"]
    assert lines["Xline"][-3:] == ["vdd_line", "vss", "cacsam_line"]
    assert lines["Xdac"][-3:] == ["vdd_dac", "vss", "cacsam_track_dac"]
    assert lines["Xob0"] == ["Xob0", "t0p", "t0n", "vdd_outbuf", "tap0", "out0", "vdd_outbuf", "vss", "cacsam_outbuf"]
    assert lines["Xob1"][3] == "oe1" and lines["Xob1"][6] == "vdd_outbuf"
    assert lines["Ndummy_p1"][1:5] == ["vdd_outbuf", "tap1", "vdd_outbuf", "vdd_outbuf"]
    assert lines["Xbbpd"][-3] == "vdd_detector" and lines["Xsampler"][-3] == "vdd_sampler"
    assert lines["Xdiv"][-3] == "vdd_divider" and lines["Xbias"][-3] == "vdd_bias"
    assert lines["Cdummy_out0"] == ["Cdummy_out0", "out0", "vss", "{10f", "*", "c_spread}"]
    assert "vdd in a comment" in text
    assert not any("vdd" in line.split() for line in text.splitlines() if not line.startswith("*"))


def test_product_netlist_splits():
    text = power.split_supplies(power.TOP.read_text())
    assert not any("vdd" in line.split() for line in text.splitlines() if not line.startswith("*"))
    assert text.count("cacsam_outbuf") == 9


def test_unknown_element_missing_block_or_header_fail():
    short = SHORT.read_text()
    with pytest.raises(power.BenchError):
        power.split_supplies(short.replace("Xdiv tap0 clk_logic vdd vss cacsam_div4\n", ""))
    with pytest.raises(power.BenchError):
        power.split_supplies(short + "Xspare a vdd vss cacsam_spare\n")
    with pytest.raises(power.BenchError):
        power.split_supplies(short.replace("por_n vdd vss\n\n", "por_n vss\n\n"))


def test_plain_deck_fits_the_split_netlist():
    deck = power.logical_lines((ROOT / "benches" / "power.sp").read_text())
    header = next(line for line in power.logical_lines(power.split_supplies(power.TOP.read_text()))
                  if line.lower().startswith(".subckt"))
    ports = header.split()[2:]
    instance = next(line for line in deck if line.lower().startswith("xana ")).split()[1:-1]
    assert len(instance) == len(ports)
    for block in power.BLOCKS:
        node = power.supply(block)
        assert instance[ports.index(node)] == node
        assert f"V{node[1:]} {node} 0 {{vdd}}" in deck
        assert sum(line.split().count(f"i({node})") for line in deck) == 2
    assert "vdd" not in instance and not any(line.split()[:2] == ["Vdd", "vdd"] for line in deck)


def square(t, first_rise):
    """0 to VDD square wave of PERIOD with 10 ps edges, rising at first_rise plus whole periods."""
    phase = np.mod(t - first_rise, PERIOD)
    rising = np.clip(phase / 10e-12, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / 10e-12, 0, 1)
    return VDD * (rising - falling)


def write_run(path, watts, fb_early=1e-12, stop=8e-9, boost_off=1.8e-9):
    """Synthetic run: tap0 rising at 100 ps plus whole periods, tap8 fb_early before the next one,
    every output toggling, the DAC's boost ladder letting go at boost_off, and each block drawing
    watts[block] on average. The divider draws its power in one 50 ps pulse a period, so the
    average must span whole periods."""
    t = np.arange(0, stop, 1e-12)
    columns = {"time": t, "v(xana.tap0)": square(t, 100e-12), "v(xana.tap8)": square(t, 100e-12 - fb_early),
               "v(xana.xdac.hen)": np.where(t < boost_off, VDD, 0.0)}
    for k in range(1, 9):
        columns[f"v(ph{k})"] = square(t, 100e-12 + k * PERIOD / 8)
    for block, watt in watts.items():
        current = np.full(t.size, watt / VDD)
        if block == "divider":
            current = np.where(np.mod(t - 300e-12, PERIOD) < 50e-12, watt / VDD * PERIOD / 50e-12, 0.0)
        columns[f"i(vdd_{block})"] = -current
    names = list(columns)
    with open(path, "w") as file:
        file.write(" " + " ".join(names) + "\n")
        np.savetxt(file, np.stack([columns[name] for name in names], axis=1), fmt="%.6e")


WATTS = {"line": 0.3e-3, "dac": 0.05e-3, "outbuf": 0.35e-3, "detector": 0.02e-3, "sampler": 0.04e-3, "divider": 0.01e-3,
         "bias": 0.001e-3}


def test_power_by_block_known_answer(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, WATTS)
    found, error, cycles, toggling = power.analyse(path, VDD, start_ps=3000)
    for block, watt in WATTS.items():
        assert found[block] == pytest.approx(watt, rel=0.01), block
    assert error == pytest.approx(1.0, abs=0.05)
    assert cycles == 9 and toggling == 8


def test_blocks_are_kept_apart_and_late_fb_reads_negative(tmp_path):
    swapped = {**WATTS, "line": WATTS["outbuf"], "outbuf": WATTS["line"]}
    path = tmp_path / "run.txt"
    write_run(path, swapped, fb_early=-2e-12)
    found, error, _, _ = power.analyse(path, VDD, start_ps=3000)
    assert found["line"] == pytest.approx(WATTS["outbuf"], rel=0.01)
    assert found["outbuf"] == pytest.approx(WATTS["line"], rel=0.01)
    assert error == pytest.approx(-2.0, abs=0.05)


def test_garbled_or_short_run_fails(tmp_path):
    with pytest.raises(power.lm.MeasureError):
        power.analyse(CASES / "loop_wrdata_garbled.txt", VDD)
    with pytest.raises(power.lm.MeasureError):
        power.analyse(tmp_path / "none.txt", VDD)
    path = tmp_path / "run.txt"
    write_run(path, WATTS, stop=3.2e-9)
    with pytest.raises(power.lm.MeasureError):
        power.analyse(path, VDD, start_ps=3000)


def test_boost_ladder_letting_go_late_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, WATTS, boost_off=2.5e-9)
    with pytest.raises(power.lm.MeasureError):
        power.analyse(path, VDD, start_ps=3000)
