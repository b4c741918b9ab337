"""The glitch bench's hand-over from the boot to the events: node voltages, logic state and input."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import glitch  # noqa: E402

NODES = list(dict.fromkeys(glitch.STATE_NODES + [f"v({line})" for line in glitch.HELD_LINES]))
NODES += ["v(a_c0)", "v(n.xana.nfoo#di)", "v(n.xana.nfoo#t)"]


def raw_text(points, nodes=NODES):
    """An ASCII raw file as ngspice writes it, with a branch current among the node voltages."""
    names = [("time", "time")] + [(name, "voltage") for name in nodes] + [("i(vdd)", "current")]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for index, (time, base) in enumerate(points):
        lines.append(f" {index}\t{time:.9e}")
        lines += [f"\t{base + 0.01 * k:.9e}" for k in range(len(names) - 1)]
    return "\n".join(lines) + "\n"


def test_last_point_of_the_boot(tmp_path):
    path = tmp_path / "boot.raw"
    path.write_text(raw_text([(9.0e-9, 0.1), (9.25e-9, 0.3)]))
    end, voltages = glitch.raw_last_point(path)
    assert end == pytest.approx(9.25e-9)
    assert voltages["v(xana.tap0)"] == pytest.approx(0.3)
    assert voltages["v(xana.tap8)"] == pytest.approx(0.31)
    assert "i(vdd)" not in voltages


def test_missing_or_garbled_boot_state_fails(tmp_path):
    with pytest.raises(glitch.BenchError):
        glitch.raw_last_point(tmp_path / "absent.raw")
    text = raw_text([(9.0e-9, 0.1), (9.25e-9, 0.3)])
    for garbled in (text[: len(text) // 2], text.replace("No. Points: 2", "No. Points: 3"),
                    text.replace("\t3.100000000e-01", "\tnan-ish"), "Title: nothing\n"):
        path = tmp_path / "garbled.raw"
        path.write_text(garbled)
        with pytest.raises(glitch.BenchError):
            glitch.raw_last_point(path)


def test_state_ic_holds_every_node_but_the_internal_ones(tmp_path):
    path = tmp_path / "boot.raw"
    path.write_text(raw_text([(9.25e-9, 0.3)]))
    voltages = glitch.raw_last_point(path)[1]
    text = glitch.state_ic(voltages)
    assert ".ic v(xana.tap0)=0.3\n" in text
    assert text.count(".ic ") == len(NODES) - 3
    assert "#" not in text and "v(a_c0)" not in text
    # each line from the logic holds its own value until the release
    assert f".param hold_c0={voltages['v(c0)']:.9g}\n" in text
    assert f".param release={glitch.RELEASE_PS:g}p\n" in text
    assert text.count(".param hold_") == len(glitch.HELD_LINES)
    for absent in ("v(xana.tap8)", "v(rst_n_in)"):
        path.write_text(raw_text([(9.25e-9, 0.3)], nodes=[name for name in NODES if name != absent]))
        with pytest.raises(glitch.BenchError):
            glitch.state_ic(glitch.raw_last_point(path)[1])
    path.write_text(raw_text([(9.25e-9, 0.3)], nodes=glitch.STATE_NODES[1:]))
    with pytest.raises(glitch.BenchError):
        glitch.state_ic(glitch.raw_last_point(path)[1])


def vcd_text(extra=""):
    """A dump of the shape Icarus writes: module scopes, a task scope, nets, vectors and scalars."""
    variables = [("reg", 4, "!", "state [3:0]", "sequencer"), ("reg", 6, '"', "coarse [5:0]", "sequencer"),
                 ("wire", 1, "#", "clk", "sequencer"), ("reg", 7, "$", "fine [6:0]", "filter"),
                 ("reg", 1, "%", "locked", "lock_detect")]
    lines = ["$timescale 1ps $end", "$scope module glitch_cosim $end", "$scope module core $end"]
    for scope in ("sequencer", "filter", "lock_detect"):
        lines.append(f"$scope module {scope} $end")
        lines += [f"$var {kind} {width} {code} {name} $end" for kind, width, code, name, where in variables
                  if where == scope]
        if scope == "filter":
            lines += ["$scope task step $end", "$var reg 8 & scratch [7:0] $end", "$upscope $end"]
        lines.append("$upscope $end")
    # enough plain registers for a whole logic
    for k in range(60):
        lines.append(f"$var reg 1 a{k} flag{k} $end")
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end", "#9300", "$dumpvars",
              "b11 !", "b10110 \"", "1#", "b1111100 $", "1%", "b0 &"]
    lines += [f"{k % 2}a{k}" for k in range(60)]
    lines += [extra, "$end"]
    return "\n".join(lines) + "\n"


def test_logic_state_from_the_dump(tmp_path):
    path = tmp_path / "state.vcd"
    path.write_text(vcd_text())
    state = {name: (width, bits) for name, width, bits in glitch.logic_state(path)}
    assert state["glitch_cosim.core.sequencer.state"] == (4, "0011")
    assert state["glitch_cosim.core.sequencer.coarse"] == (6, "010110")
    assert state["glitch_cosim.core.filter.fine"] == (7, "1111100")
    assert state["glitch_cosim.core.lock_detect.locked"] == (1, "1")
    assert state["glitch_cosim.core.flag1"] == (1, "1")
    # nets follow their drivers and a task's variables are no state
    assert "glitch_cosim.core.sequencer.clk" not in state
    assert not any("scratch" in name for name in state)
    svh = glitch.state_svh(glitch.logic_state(path))
    assert "`DEPOSIT(glitch_cosim.core.sequencer.coarse, 6'b010110)" in svh


def test_missing_or_garbled_logic_state_fails(tmp_path):
    with pytest.raises(glitch.BenchError):
        glitch.logic_state(tmp_path / "absent.vcd")
    text = vcd_text()
    for garbled in (text[: text.index("$dumpvars")], text.replace("b1111100 $\n", ""),
                    text.replace("b11 !", "q11 !"), text.replace("$upscope $end\n", "", 1),
                    text.replace("$var reg 4 ! state [3:0] $end", "$var reg ! state $end")):
        path = tmp_path / "garbled.vcd"
        path.write_text(garbled)
        with pytest.raises(glitch.BenchError):
            glitch.logic_state(path)


def test_too_small_a_dump_fails(tmp_path):
    path = tmp_path / "small.vcd"
    text = vcd_text()
    kept = [line for line in text.split("\n") if " flag" not in line and not line[1:].startswith("a")]
    path.write_text("\n".join(kept))
    with pytest.raises(glitch.BenchError):
        glitch.logic_state(path)


def level_at(pwl, time_ps, vdd=1.0):
    """Value of a clock_pwl string at a time, for vdd = 1."""
    points = pwl[4:-1].split()
    times = [float(points[k].rstrip("p")) for k in range(0, len(points), 2)]
    values = [float(points[k + 1].strip("{}").split("*")[0]) for k in range(0, len(points), 2)]
    from numpy import interp
    return float(interp(time_ps, times, values)) * vdd


@pytest.mark.parametrize("boot_end, level, first", [(9500.0, 0.0, (100.0, True)), (9300.0, 1.0, (50.0, False)),
                                                    (9605.0, 1 / 3, (245.0, False)),
                                                    (9855.0, 2 / 3, (245.0, True))])
def test_event_input_goes_on_at_the_boot_phase(boot_end, level, first):
    start, tail, edges = glitch.event_edges(boot_end, glitch.PERIOD_PS, "", 3000.0)
    assert start == pytest.approx(level)
    assert edges[0] == pytest.approx(first)
    # boot edges start every 500 ps at 100 + k * 500 (rising) and 350 + k * 500 (falling)
    assert all((time + boot_end - 100.0) % 250.0 == pytest.approx(0.0) for time, _ in edges)
    assert all(a[1] != b[1] for a, b in zip(edges, edges[1:]))
    pwl = glitch.clock_pwl(start, tail, edges, inverted=False)
    assert level_at(pwl, 0.0) == pytest.approx(level)
    rise = next(time for time, rising in edges if rising)
    assert level_at(pwl, rise + glitch.EDGE_PS + 1) == pytest.approx(1.0)
    assert level_at(glitch.clock_pwl(start, tail, edges, inverted=True), rise + glitch.EDGE_PS + 1) == 0.0


def test_event_input_at_another_period():
    _, _, edges = glitch.event_edges(9500.0, 460.0, "", 3000.0)
    assert [time for time, _ in edges[:3]] == pytest.approx([100.0, 330.0, 560.0])


@pytest.mark.parametrize("stop, level", [("high", True), ("low", False)])
def test_stops_hold_their_level(stop, level):
    _, _, full = glitch.event_edges(9300.0, glitch.PERIOD_PS, "", 20000.0)
    start, tail, edges = glitch.event_edges(9300.0, glitch.PERIOD_PS, stop, 20000.0)
    begin, end = glitch.stop_span(stop, full)
    assert end - begin == pytest.approx(glitch.STOP_PS)
    assert begin >= glitch.STOP_AFTER_PS
    assert [edge for edge in edges if begin <= edge[0] < end] == []
    assert [edge for edge in edges if edge[0] < begin][-1][1] is level
    pwl = glitch.clock_pwl(start, tail, edges, inverted=False)
    assert level_at(pwl, begin + 3000.0) == (1.0 if level else 0.0)
    assert edges[-1][0] > end
