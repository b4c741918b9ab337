#!/usr/bin/env python3
"""Zero-delay replay of the routed logic with the RTL run's inputs, checked against its outputs, for OpenSTA."""

import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import activity  # noqa: E402
from activity import ActivityError  # noqa: E402

TOP = activity.TOP
BENCH = "cacsam_replay"
KIT_FILES = ("asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
             "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v",
             "asap7sc7p5t_SEQ_RVT_TT_220101.v")
# Icarus 13 skips the ifnone condition of an edge-sensitive path with this message, which the kit's
# DFFASRHQNx1 gives three times, and compiles the rest. A zero-delay run uses no specify path, so this is
# the one message that the build may print.
SKIPPED_PATH = re.compile(r"^\S+:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")
# The dump starts and ends this far ahead of the window's edges, so that no event falls on its first or
# last time step and OpenSTA counts the same edges as the RTL window [start, stop).
LEAD_PS = 1
# The register whose output clears the codes asynchronously on a long loss of the reference
CLEAR_REGISTER = re.compile(r"\b(?:ASYNC_)?DFF\w*\s+\\monitor\.clear_codes\$\S*\s*\((.*?)\);", re.S)


class ReplayError(ActivityError):
    pass


@dataclass(frozen=True)
class Port:
    direction: str
    name: str
    msb: int = 0
    lsb: int = 0
    vector: bool = False

    @property
    def width(self):
        return abs(self.msb - self.lsb) + 1

    @property
    def declaration(self):
        return f"[{self.msb}:{self.lsb}] {self.name}" if self.vector else self.name


# netlist and kit

def read_ports(netlist):
    """Ports of the top module of a flat gate netlist, in the order declared."""
    path = Path(netlist)
    if not path.is_file():
        raise ReplayError(f"no netlist at {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(errors="replace"), flags=re.S)
    module = re.search(rf"\bmodule\s+{TOP}\b(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise ReplayError(f"{path}: no module {TOP}")
    ports = []
    for statement in module[1].split(";"):
        found = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*", statement)
        if not found:
            continue
        if found[1] == "inout":
            raise ReplayError(f"{path}: inout port {found[4]} cannot be replayed")
        if found[2] is None:
            ports.append(Port(found[1], found[4]))
        else:
            ports.append(Port(found[1], found[4], int(found[2]), int(found[3]), True))
    for direction in ("input", "output"):
        if not any(port.direction == direction for port in ports):
            raise ReplayError(f"{path}: no {direction} ports")
    return ports


def kit_models(verilog):
    models = [Path(verilog) / name for name in KIT_FILES]
    for path in models:
        if not path.is_file():
            raise ReplayError(f"no cell models at {path}")
    return models


def unexpected_messages(log):
    """Lines of the Icarus build other than the skipped specify paths."""
    return [line for line in log.splitlines() if line.strip() and not SKIPPED_PATH.match(line.strip())]


# dumps

def port_history(vcd, ports, top, prefix=""):
    """(time_ps, value) at the end of every time step that changes each port, and the dump's last time."""
    path = Path(vcd)
    if not path.is_file():
        raise ReplayError(f"no VCD at {path}")
    tokens = path.read_text(errors="replace").split()
    scale, widths, variables, position = activity.read_header(tokens, path, top)
    names = {}
    for port in ports:
        found = variables.get(prefix + port.name)
        if not found:
            raise ReplayError(f"{path}: port {port.name} is not in the dump")
        code, width, msb, lsb = found
        if width != port.width or (port.vector and (msb, lsb) != (port.msb, port.lsb)):
            raise ReplayError(f"{path}: {port.name} is [{msb}:{lsb}] in the dump, not {port.declaration}")
        names.setdefault(code, []).append(port.name)
    steps, last = activity.value_steps(tokens, position, widths, scale, names, path)
    history = {port.name: [] for port in ports}
    for time, changes in steps:
        for code, value in changes.items():
            for name in names[code]:
                history[name].append((time, value))
    return history, last


def window_values(history, first, last):
    """The value at first (None before the first step), then every change in (first, last]."""
    value = None
    changes = []
    for time, found in history:
        if time <= first:
            value = found
        elif time <= last and found != (changes[-1][1] if changes else value):
            changes.append((time, found))
    return [(first, value)] + changes


def check_quiet(history, times):
    for name, steps in history.items():
        for time in times:
            if any(step == time for step, _ in steps):
                raise ReplayError(f"{name} changes at {time:.0f} ps, where the dump must start or end")


def compare(rtl, gate, ports, first, last):
    """Output ports of the netlist that differ from the RTL run in (first, last], or are unknown there."""
    misses = []
    for port in ports:
        if port.direction != "output":
            continue
        expected = window_values(rtl[port.name], first, last)
        found = window_values(gate[port.name], first, last)
        unknown = [(time, value) for time, value in found if value is None or re.search(r"[xz]", value)]
        if unknown:
            misses.append(f"{port.name} is {unknown[0][1] or 'undumped'} at {unknown[0][0]:.0f} ps")
            continue
        for (time, value), (rtl_time, rtl_value) in zip(found, expected):
            if (time, value) != (rtl_time, rtl_value):
                misses.append(f"{port.name} goes to {value} at {time:.0f} ps in the netlist, "
                              f"to {rtl_value} at {rtl_time:.0f} ps in the RTL run")
                break
        else:
            if len(found) != len(expected):
                misses.append(f"{port.name} changes {len(found) - 1} times in the netlist, "
                              f"{len(expected) - 1} in the RTL run")
    return misses


# the run

def clear_pin(netlist):
    """The net on the output of the codes' clear register and its level while the clear is asserted."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", Path(netlist).read_text(errors="replace"), flags=re.S)
    found = CLEAR_REGISTER.findall(text)
    if len(found) != 1:
        raise ReplayError(f"{netlist}: {len(found)} registers named monitor.clear_codes, not one")
    pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w$\[\]]+)\s*\)", found[0]))
    if "QN" in pins:
        return pins["QN"].strip(), 0
    if "Q" in pins:
        return pins["Q"].strip(), 1
    raise ReplayError(f"{netlist}: the clear register has no Q or QN connection")


def power_up_hold(history):
    """Half the time to the first release of rst_n, when the clear is released again."""
    rises = [time for time, value in history.get("rst_n", []) if value == "1"]
    if not rises or rises[0] < 2:
        raise ReplayError("the RTL run never holds rst_n low, so there is no reset to clear the codes in")
    return int(rises[0]) // 2


def testbench(ports, history, first, last, dump, clear=None):
    """Drives the inputs as the RTL run did, and dumps every net and cell pin of the netlist from first to last.

    The codes have no reset. In the RTL run they resolve from unknown once the gates have closed,
    because the coarse staircase loads its target when the code equals it, but a gate netlist keeps an
    unknown code unknown. With clear, a (net, level) pair, the bench holds the codes' asynchronous
    clear asserted over the first half of the reset, which loads the minimum delay that the RTL run
    reaches there, and then lets the net follow its register again."""
    lines = ["`timescale 1ps/1ps", f"module {BENCH};"]
    for port in ports:
        lines.append(f"    {'reg' if port.direction == 'input' else 'wire'} {port.declaration};")
    lines.append("")
    lines.append(f"    {TOP} dut (" + ", ".join(f".{port.name}({port.name})" for port in ports) + ");")
    lines.append("")

    events = {}
    for port in ports:
        if port.direction != "input":
            continue
        for time, value in history[port.name]:
            if time > last:
                break
            if time != int(time):
                raise ReplayError(f"{port.name} changes at {time} ps, off the 1 ps grid")
            events.setdefault(int(time), []).append(f"{port.name} = {port.width}'b{value};")
    if clear is not None:
        net, level = clear
        name = f"dut.{net} " if net.startswith("\\") else f"dut.{net}"
        lines.append("    initial begin")
        lines.append(f"        force {name} = 1'b{level};")
        lines.append(f"        #{power_up_hold(history)} release {name};")
        lines.append("    end")
        lines.append("")
    lines.append("    initial begin")
    now = 0
    for time in sorted(events):
        if time > now:
            lines.append(f"        #{time - now};")
            now = time
        lines.extend(f"        {event}" for event in events[time])
    lines.append("    end")
    lines.append("")

    # Icarus writes the time of the $finish as the dump's last step.
    lines.append("    initial begin")
    lines.append(f"        #{first};")
    lines.append(f"        $dumpfile(\"{dump}\");")
    lines.append("        $dumpvars(0, dut);")
    lines.append(f"        #{last - first} $finish;")
    lines.append("    end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def simulate(netlist, verilog, ports, rtl, first, last, folder):
    folder = Path(folder).resolve()
    models = kit_models(verilog)
    dump = folder / "gate.vcd"
    dump.unlink(missing_ok=True)
    bench = folder / f"{BENCH}.v"
    bench.write_text(testbench(ports, rtl, first, last, dump, clear_pin(netlist)))
    program = folder / f"{BENCH}.vvp"
    program.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", BENCH, "-o", str(program), str(bench),
                            *map(str, models), str(Path(netlist).resolve())], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not program.is_file() or unexpected_messages(build.stdout + build.stderr):
        raise ReplayError(f"iverilog failed or warned on the netlist, see {folder / 'iverilog.log'}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise ReplayError(f"the replay did not run to its end, see {folder / 'vvp.log'}")
    return dump


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, required=True, help="the routed flat netlist (6_final.v)")
    parser.add_argument("--verilog", type=Path, required=True, help="the kit's cell models (platform verilog/stdcell)")
    parser.add_argument("--rtl", type=Path, required=True, help="folder of the RTL run, with logic.vcd and window.json")
    parser.add_argument("--out", type=Path, required=True, help="run folder; gate.vcd is written there")
    args = parser.parse_args(argv)

    window = args.rtl / "window.json"
    if not window.is_file():
        raise ReplayError(f"no lock window at {window}")
    window = json.loads(window.read_text())
    start, stop = int(window["start_ps"]), int(window["stop_ps"])
    first, last = start - LEAD_PS, stop - LEAD_PS
    ports = read_ports(args.netlist)
    rtl, rtl_end = port_history(args.rtl / "logic.vcd", ports, TOP)
    if rtl_end < stop:
        raise ReplayError(f"the RTL dump ends at {rtl_end:.0f} ps, before the window ends at {stop} ps")
    check_quiet({port.name: rtl[port.name] for port in ports if port.direction == "input"}, (first, last))

    args.out.mkdir(parents=True, exist_ok=True)
    dump = simulate(args.netlist, args.verilog, ports, rtl, first, last, args.out)
    gate, gate_end = port_history(dump, ports, BENCH, "dut.")
    if gate_end != last:
        raise ReplayError(f"the netlist's dump ends at {gate_end:.0f} ps, not at {last} ps")
    misses = compare(rtl, gate, ports, first, last)

    print(f"* {TOP} as routed, in Icarus with the kit's cell models at zero delay, driven from reset by the inputs "
          f"of the RTL run; dumped from {first / 1e6:.6f} to {last / 1e6:.6f} us")
    for miss in misses:
        print(f"* mismatch: {miss}")
    if misses:
        raise ReplayError(f"{len(misses)} output ports of the netlist differ from the RTL run in the window")
    changes = sum(len(window_values(gate[port.name], first, last)) - 1 for port in ports if port.direction == "output")
    outputs = sum(port.width for port in ports if port.direction == "output")
    print(f"* all {outputs} output bits follow the RTL run over the window ({changes} changes)")
    print(f"* written: {dump}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ActivityError, OSError, ValueError, KeyError) as error:
        print(f"replay: {error}", file=sys.stderr)
        sys.exit(1)
