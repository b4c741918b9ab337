#!/usr/bin/env python3
"""Switching activity of the logic in lock, from the RTL in Icarus around the model, as OpenSTA commands."""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

TOP = "cacsam_logic"
CLOCKS = ("clk_logic", "clk_hk")
INPUT_GHZ = 2.2
LIMIT_US = 3.0
RUN_AFTER_LOCK_NS = 1200.0
MIN_LOCK_NS = 1000.0

# flops and latches of the ASAP7 sequential library, and its tie cells
REGISTER_CELL = re.compile(r"^(DFF|SDF|DHL|DLL|ASYNC_DFF)\w*$")
TIE_CELL = re.compile(r"^TIE(HI|LO)\w*$")
TIME_UNITS_PS = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}
SCOPES = ("module", "begin", "fork", "function", "task")
DUMP_COMMANDS = ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end")


class ActivityError(RuntimeError):
    pass


@dataclass
class Toggles:
    """One bit over the window: transitions, rising edges and time spent high."""
    transitions: int = 0
    rises: int = 0
    high_ps: float = 0.0


@dataclass(frozen=True)
class Tie:
    instance: str
    pin: str
    level: int


@dataclass(frozen=True)
class Register:
    instance: str
    cell: str
    pin: str

    @property
    def rtl_name(self):
        """The RTL signal bit that the flow named this register after, or None."""
        name = self.instance.split("$", 1)[0]
        return name or None


# VCD

def split_name(name):
    found = re.fullmatch(r"(.+)\[(\d+)\]", name)
    return (found[1], int(found[2])) if found else (name, None)


def read_header(tokens, path, top=TOP):
    """Timescale in ps, the width of every identifier, and each variable under the top scope.

    Variables map a dotted name to (code, width, msb, lsb).
    """
    scale = None
    widths = {}
    variables = {}
    scope = []
    position = 0
    while True:
        if position >= len(tokens):
            raise ActivityError(f"{path}: the header has no $enddefinitions")
        token = tokens[position]
        if token == "$enddefinitions":
            if tokens[position + 1:position + 2] != ["$end"]:
                raise ActivityError(f"{path}: $enddefinitions without $end")
            if scope:
                raise ActivityError(f"{path}: scope {'.'.join(scope)} is never closed")
            break
        try:
            end = tokens.index("$end", position)
        except ValueError:
            raise ActivityError(f"{path}: {token} without $end") from None
        body = tokens[position + 1:end]
        if token == "$timescale":
            found = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(body))
            if not found:
                raise ActivityError(f"{path}: timescale {' '.join(body)} is not understood")
            scale = int(found[1]) * TIME_UNITS_PS[found[2]]
        elif token == "$scope":
            if len(body) != 2 or body[0] not in SCOPES:
                raise ActivityError(f"{path}: scope {' '.join(body)} is not understood")
            scope.append(body[1])
        elif token == "$upscope":
            if not scope:
                raise ActivityError(f"{path}: $upscope outside every scope")
            scope.pop()
        elif token == "$var":
            if len(body) not in (4, 5) or not body[1].isdigit():
                raise ActivityError(f"{path}: variable {' '.join(body)} is not understood")
            width, code, reference = int(body[1]), body[2], body[3]
            bits = "".join(body[4:])
            if not bits:
                found = re.fullmatch(r"([^\[]+)(\[[^\]]*\])?", reference)
                if not found:
                    raise ActivityError(f"{path}: variable name {reference} is not understood")
                reference, bits = found.group(1, 2)
            msb, lsb = width - 1, 0
            if bits:
                found = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", bits)
                if not found:
                    raise ActivityError(f"{path}: range {bits} of {reference} is not understood")
                msb = int(found[1])
                lsb = int(found[2]) if found[2] is not None else msb
                if abs(msb - lsb) + 1 != width:
                    raise ActivityError(f"{path}: {reference} {bits} is not {width} bits wide")
            widths[code] = width
            if scope and scope[0] == top:
                variables[".".join(scope[1:] + [reference])] = (code, width, msb, lsb)
        elif token not in ("$date", "$version", "$comment"):
            raise ActivityError(f"{path}: header command {token} is not understood")
        position = end + 1
    if scale is None:
        raise ActivityError(f"{path}: no $timescale")
    if not variables:
        raise ActivityError(f"{path}: no variables under the scope {top}")
    return scale, widths, variables, position + 2


def resolve(variables, name):
    """(code, bit position in the value string) of one RTL bit, or None."""
    if name in variables and variables[name][1] == 1:
        return variables[name][0], 0
    base, index = split_name(name)
    if index is None or base not in variables:
        return None
    code, width, msb, lsb = variables[base]
    if not min(msb, lsb) <= index <= max(msb, lsb):
        return None
    return code, (msb - index if msb >= lsb else index - msb)


def value_steps(tokens, position, widths, scale, codes, path):
    """Values of the given identifiers at the end of every time step that changes one, and the last time.

    Returns a list of (time_ps, {code: value}) and the time of the last step in ps.
    """
    steps = []
    pending = {}
    time = 0.0
    last = 0.0
    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise ActivityError(f"{path}: time {token} is not understood")
            if pending:
                steps.append((time, pending))
                pending = {}
            time = int(token[1:]) * scale
            if time < last:
                raise ActivityError(f"{path}: time runs back at {token}")
            last = time
        elif token in DUMP_COMMANDS:
            continue
        elif token == "$comment":
            try:
                position = tokens.index("$end", position) + 1
            except ValueError:
                raise ActivityError(f"{path}: $comment without $end") from None
        elif token[0] in "bBrR":
            if position >= len(tokens):
                raise ActivityError(f"{path}: value {token} has no identifier")
            code = tokens[position]
            position += 1
            if code not in widths:
                raise ActivityError(f"{path}: value for unknown identifier {code}")
            if code in codes:
                if token[0] in "rR" or not re.fullmatch(r"[01xXzZ]+", token[1:]):
                    raise ActivityError(f"{path}: value {token} of {code} is not a bit vector")
                pending[code] = extend(token[1:].lower(), widths[code])
        elif token[0] in "01xXzZ" and len(token) > 1:
            code = token[1:]
            if code not in widths:
                raise ActivityError(f"{path}: value for unknown identifier {code}")
            if code in codes:
                pending[code] = extend(token[0].lower(), widths[code])
        else:
            raise ActivityError(f"{path}: token {token} is not understood")
    if pending:
        steps.append((time, pending))
    return steps, last


def read_vcd(path, names, start_ps, stop_ps):
    """Toggles of each named RTL bit over [start_ps, stop_ps), from the value at the end of every time step.

    Names that the dump lacks are left out of the result. An unknown or floating value of a
    named bit inside the window, an unparsed token, or a dump that ends before stop_ps fails.
    """
    path = Path(path)
    if not path.is_file():
        raise ActivityError(f"no VCD at {path}")
    tokens = path.read_text(errors="replace").split()
    scale, widths, variables, position = read_header(tokens, path)

    watched = {}
    for name in dict.fromkeys(names):
        found = resolve(variables, name)
        if found:
            watched.setdefault(found[0], []).append((found[1], name))
    values = {code: "x" * widths[code] for code in watched}
    toggles = {name: Toggles() for bits in watched.values() for _, name in bits}
    since = {code: 0.0 for code in watched}
    pending = {}

    def clip(time):
        return min(max(time, start_ps), stop_ps)

    def commit(time):
        for code, value in pending.items():
            old = values[code]
            elapsed = clip(time) - clip(since[code])
            for bit, name in watched[code]:
                before, after = old[bit], value[bit]
                if elapsed > 0 and before not in "01":
                    raise ActivityError(f"{name} is {before} inside the window at {since[code]:.0f} ps")
                record = toggles[name]
                if before == "1":
                    record.high_ps += elapsed
                if start_ps <= time < stop_ps:
                    if after not in "01":
                        raise ActivityError(f"{name} goes to {after} inside the window at {time:.0f} ps")
                    if before != after and before in "01":
                        record.transitions += 1
                        record.rises += after == "1"
            values[code] = value
            since[code] = time
        pending.clear()

    steps, last = value_steps(tokens, position, widths, scale, watched, path)
    for time, changes in steps:
        pending.update(changes)
        commit(time)
    if last < stop_ps:
        raise ActivityError(f"{path}: the dump ends at {last:.0f} ps, before the window ends at {stop_ps:.0f} ps")

    # close every bit at the end of the window
    for code in watched:
        pending[code] = values[code]
    commit(stop_ps)
    return toggles


def extend(value, width):
    if len(value) > width:
        raise ActivityError(f"value {value} is wider than {width} bits")
    fill = value[0] if value[0] in "xz" else "0"
    return value.rjust(width, fill)


# netlist

def read_netlist(path):
    """Registers, tie cells and input port bits of a flat gate netlist."""
    path = Path(path)
    if not path.is_file():
        raise ActivityError(f"no netlist at {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(errors="replace"), flags=re.S)
    registers = []
    ties = []
    inputs = []
    for statement in text.split(";"):
        statement = statement.strip()
        declaration = re.fullmatch(r"input\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)", statement)
        if declaration:
            name = declaration[3]
            if declaration[1] is None:
                inputs.append(name)
            else:
                first, second = int(declaration[1]), int(declaration[2])
                inputs.extend(f"{name}[{index}]" for index in range(min(first, second), max(first, second) + 1))
            continue
        instance = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S)
        if not instance:
            continue
        cell, name = instance[1], instance[2].lstrip("\\")
        tie = TIE_CELL.match(cell)
        if not tie and not REGISTER_CELL.match(cell):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\S[^)]*?)?\s*\)", instance[3]))
        if tie:
            pin = "H" if tie[1] == "HI" else "L"
            if not pins.get(pin):
                raise ActivityError(f"tie cell {name} ({cell}) has no {pin} connected")
            ties.append(Tie(name, pin, int(pin == "H")))
            continue
        connected = [pin for pin in ("Q", "QN") if pins.get(pin)]
        if not connected:
            raise ActivityError(f"register {name} ({cell}) has no Q or QN connected")
        registers.append(Register(name, cell, connected[0]))
    if not registers:
        raise ActivityError(f"{path}: no registers")
    if not inputs:
        raise ActivityError(f"{path}: no input ports")
    return registers, ties, inputs


# the run

def lock_window(result):
    """Times of the second logic cycle with the outputs open in lock and of the last edge of the run.

    The first cycle is left out because its edge is the one that opens the outputs.
    """
    from tb import startup_trace

    try:
        found = startup_trace.phases(result["logic"])
    except startup_trace.TraceError as error:
        raise ActivityError(f"the run is no clean start-up into lock: {error}") from None
    _, first, _ = found[-1]
    first += 1
    rows = result["logic"]
    if first >= len(rows):
        raise ActivityError("the run ends as the outputs open")
    start, stop = rows[first]["time_ps"], rows[-1]["time_ps"]
    if stop - start < MIN_LOCK_NS * 1e3:
        raise ActivityError(f"only {(stop - start) / 1e3:.0f} ns in lock, not {MIN_LOCK_NS:.0f}")
    return start, stop, len(rows) - 1 - first


def simulate(folder, input_ghz=INPUT_GHZ):
    """cacsam_logic in Icarus from reset through lock, dumping every net to a VCD."""
    from cocotb_tools.runner import Icarus

    import logic as logic_bench
    from tb import cocotb_run

    # The runner asks vvp for no dump (-none), or for FST with waves on, so we swap in VCD.
    class VcdIcarus(Icarus):
        def _test_command(self):
            return [["-vcd" if arg == "-none" else arg for arg in command] for command in super()._test_command()]

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "logic.vcd"
    vcd.unlink(missing_ok=True)
    dump = folder / "activity_dump.sv"
    dump.write_text(f"module cacsam_activity_dump;\n    initial begin\n        $dumpfile(\"{vcd}\");\n"
                    f"        $dumpvars(0, {TOP});\n    end\nendmodule\n")
    runner = VcdIcarus()
    runner.build(sources=cocotb_run.sources() + [dump], hdl_toplevel=TOP, build_dir=folder / "sim",
                 build_args=["-s", "cacsam_activity_dump"], timescale=("1ps", "1ps"), always=True,
                 log_file=folder / "build.log")
    sets = logic_bench.load_parameters()
    typical = {**sets["typical"], "name": "typical"}
    config = {**logic_bench.plant(typical, folder, 1e3 / input_ghz), "limit_us": LIMIT_US,
              "after_ns": RUN_AFTER_LOCK_NS}
    result = cocotb_run.run(runner, folder, "test_startup", "startup_trace", config, name="startup")
    if not result.get("locked"):
        raise ActivityError(f"no lock with every output open within {LIMIT_US:g} us, see {folder / 'startup.log'}")
    return vcd, result, typical["run"]


# activity

def measure(vcd, registers, inputs, start_ps, stop_ps, logic_period_ps):
    """Transitions per clk_logic cycle and duty of each register output and input port bit."""
    names = [register.rtl_name for register in registers if register.rtl_name] + list(inputs) + list(CLOCKS)
    toggles = read_vcd(vcd, names, start_ps, stop_ps)
    for clock in CLOCKS:
        if clock not in toggles or toggles[clock].rises == 0:
            raise ActivityError(f"{clock} does not run in the window")
    cycles = toggles["clk_logic"].rises
    if abs(cycles * logic_period_ps - (stop_ps - start_ps)) > 0.5:
        raise ActivityError(f"{cycles} clk_logic edges in {stop_ps - start_ps:.0f} ps do not fit "
                            f"a {logic_period_ps:.0f} ps clock")
    window = stop_ps - start_ps

    def figure(name):
        record = toggles[name]
        return record.transitions / cycles, record.high_ps / window

    ports = {}
    for name in inputs:
        if name in CLOCKS:
            continue
        if name not in toggles:
            raise ActivityError(f"input port {name} is not in the VCD")
        ports[name] = figure(name)
    pins = {}
    missing = []
    for register in registers:
        if register.rtl_name not in toggles:
            missing.append(register)
            continue
        activity, duty = figure(register.rtl_name)
        # QN carries the complement of the RTL value, since the flow inverts after it
        pins[register] = (activity, 1.0 - duty if register.pin == "QN" else duty)
    return ports, pins, missing, cycles


def check_matched(missing, registers):
    """Most registers must find their RTL signal, or the names no longer line up."""
    if 2 * len(missing) > len(registers):
        raise ActivityError(f"{len(missing)} of {len(registers)} registers have no RTL signal in the VCD")


def pattern(name):
    if re.search(r"[{}\\*?\s]", name):
        raise ActivityError(f"{name} cannot be written as an OpenSTA pattern")
    return name.replace("[", "\\[").replace("]", "\\]")


def tcl(ports, pins, ties, logic_period_ps, about):
    lines = [f"# {line}" for line in about]
    lines.append(f"if {{abs([sta::time_ui_sta [get_property [get_clocks clk_logic] period]] - {logic_period_ps:g}e-12)"
                 f" > 0.5e-12}} {{")
    lines.append(f"    error \"clk_logic is not the {logic_period_ps:g} ps clock of the activity run\"")
    lines.append("}")
    for name, (activity, duty) in ports.items():
        lines.append(f"set_power_activity -input_ports {{{name}}} -activity {activity:.6g} -duty {duty:.6g} "
                     f"-clock clk_logic")
    for register, (activity, duty) in pins.items():
        lines.append(f"set_power_activity -pins {{{pattern(register.instance)}/{register.pin}}} "
                     f"-activity {activity:.6g} -duty {duty:.6g} -clock clk_logic")
    # Tie cells have no inputs, so OpenSTA would give them the default input activity.
    for tie in ties:
        lines.append(f"set_power_activity -pins {{{pattern(tie.instance)}/{tie.pin}}} -activity 0 -duty {tie.level} "
                     f"-clock clk_logic")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, required=True, help="the routed flat netlist (6_final.v)")
    parser.add_argument("--out", type=Path, required=True, help="run folder; activity.tcl is written there")
    args = parser.parse_args(argv)

    registers, ties, inputs = read_netlist(args.netlist)
    vcd, result, source = simulate(args.out)
    start, stop, cycles = lock_window(result)
    ports, pins, missing, counted = measure(vcd, registers, inputs, start, stop, result["logic_period_ps"])
    if counted != cycles:
        raise ActivityError(f"the VCD has {counted} clk_logic edges in lock, the trace {cycles}")

    about = [f"Switching activity of {TOP} in lock, transitions per clk_logic cycle, written by flow/activity.py.",
             f"RTL in Icarus around the model with the typical line table ({source}) at {INPUT_GHZ:g} GHz,",
             f"{cycles} clk_logic cycles of {result['logic_period_ps']:g} ps counted from {start / 1e6:.3f} us,"
             f" the cycle after every output opened in lock."]
    path = args.out / "activity.tcl"
    path.write_text(tcl(ports, pins, ties, result["logic_period_ps"], about))
    (args.out / "window.json").write_text(json.dumps({"start_ps": start, "stop_ps": stop, "cycles": cycles,
                                                      "logic_period_ps": result["logic_period_ps"]}, indent=1))

    for line in about:
        print(f"* {line}")
    for register in missing:
        print(f"* no activity: {register.instance} ({register.rtl_name} is not in the VCD)")
    values = [activity for activity, _ in pins.values()]
    print(f"* {len(registers)} registers, {len(pins)} with activity, mean {sum(values) / max(len(values), 1):.4f} "
          f"and most {max(values, default=0.0):.4f} a cycle; {len(ports)} input port bits; {len(ties)} tie cells")
    print(f"* written: {path}")
    check_matched(missing, registers)
    return 0


if __name__ == "__main__":
    from tb import cocotb_run, startup_trace
    from model import cacsam_model

    try:
        sys.exit(main())
    except (ActivityError, cocotb_run.RunError, startup_trace.TraceError, cacsam_model.TableError) as error:
        print(f"activity: {error}", file=sys.stderr)
        sys.exit(1)
