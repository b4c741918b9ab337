#!/usr/bin/env python3
"""Glitch bench: output pulses of the whole IP on transistors across carries, mode and enable
changes, a chip reset and a stopped reference with its relock.

Every run simulates the whole analog IP with the logic in d_cosim (benches/cosim/glitch_cosim.sv)
and 10 fF on every output. One boot run a corner starts from zero volts: the wrapper boots the
logic on its own clock into lock at fine 64 and the coarse code whose delay there is nearest T,
hands over to the divider's clock at 3 ns and, three divider edges later while clk_logic is low,
dumps the logic's state and ends the run. The bench writes every node voltage of the boot's last
time point as an initial condition, and each event run starts from those voltages (ngspice solves
the devices' internal nodes in its operating point with every other node held) with the input's
edges going on at the same phase, the wrapper loading the dumped logic state at time zero and
each line from the logic held at its boot value for the first 30 ps. The events run side by side:

| Event | Code or enable delay | What happens after the start |
|---|---|---|
| carry_up_0, carry_up_250 | 0, T/2 | codes of the carry up loaded, a carry up four divider edges later |
| carry_down_125, carry_down_375 | T/4, 3T/4 | codes of the carry down loaded, a carry down four edges later |
| reset | 0 | chip reset (rst_n_in low) while locked, until the codes are back at minimum delay |
| modes | per step | hold on, hold off into bypass, a manual fine change of four steps at four code delays, a manual coarse change that the logic gates, and the outputs opening again |
| stop_high, stop_low | 0 | the reference stopped high or low, found lost, its return, the relock and the outputs opening again |
| enable_a, enable_b | 0 to 3T/4 | OUTPUT_ENABLE written through the register interface four times (output 1 off and on, then every output off and on), each change of the enables at its own delay |

The code delay moves the code lines by a stated amount after clk_logic, so the carries and fine
steps land at different phases of the input. It stands for the logic's clock-to-output and route.
The enable delay does the same for the output enables, and each enable change reaches eight
buffers whose taps are T/8 apart, so one write meets eight phases of the taps. Output 1 is
switched at all four delays across the two enable events, and every output at all four.

A carry loads its coarse and fine codes (the coarse code whose delay at fine 124 or 3 is nearest
T) with a carry count four edges short, which gives vddl and the bank about 6.7 ns to settle at the
loaded codes. Its result gives the direction, the codes before and after (read from the code
lines), the time the coarse lines changed and the excursion against the four tap 8 edges before.
Each carry is also run in the model (model/carry.py), with vddl as a first-order lag whose time
constants a line run of this bench measures at the band, on a line table that adds the delays at
the carries' codes to the band characterisation. The model takes the codes and the times of the
fine and coarse line changes that the transistor run shows, and its excursion is printed beside
the transistors', up and down apart.

What is not simulated: the specification's reference loss lasts 1 us, and we simulate a stop of
6 ns (STOP_PS), with clk_hk held by the wrapper so that the loss is found 1 to 3 ns into it.
Once the outputs are gated nothing moves in the IP but the divider's dynamic nodes, and the div4
bench holds those through a 1 us stop. The relock after the return needs 32 logic cycles of lock,
of which the wrapper loads all but three into the lock counter once tracking resumes. The boot's
acquisition runs on the wrapper's clock, the hold and bypass codes of the modes event are loaded
as written but not yet across, and the carry counts are loaded, so none of these run at their
own pace on transistors. clk_hk is the wrapper's, far faster than 50 MHz.
"""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The model package is imported first, because benches/model.py has its name.
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_logic, cacsam_model  # noqa: E402
from model import carry as model_carry  # noqa: E402
import cacsam_sim  # noqa: E402
import loop_measure as lm  # noqa: E402
import outbuf  # noqa: E402

ROOT = cacsam_sim.ROOT
KIT_INVERTER = "INVx2_ASAP7_75t_R"
PERIOD_PS = cacsam_sim.NOMINAL_PERIOD_PS
EDGE_PS = 15.0
FIRST_EDGE_PS = 100.0
HANDOVER_PS = 3000
# Largest time step. Against a 0.8 ps run of the reset run at tt, the 280 pulse widths after the
# hand-over moved by 0.05% of T at most, for a third of the CPU time.
STEP_PS = 3.0
JOBS = 3
EXCURSION_EDGES = 4
# tap 8 edges before a carry that set its reference phase
BEFORE_EDGES = 4
LINE_FINE_CODES = (0, 64, 127)

# The boot locks at the middle of the fine range, at the coarse code whose delay there is
# nearest T, so that the loop is quiet and can lock again after a stop. Divider edges after the
# hand-over let the analog settle on the divider's clock before the state dump.
BOOT_FINE = 64
BOOT_EDGES = 3
BOOT_LIMIT_PS = 20000.0
# A boot run keeps every node only after this time. Its end comes 5.3 to 7.3 ns
# after the hand-over (9.19 ns at ff), and the phase of tap 8 over its last LOCK_EDGES edges
# needs the nanoseconds before it.
BOOT_SAVE_FROM_PS = HANDOVER_PS + 2000.0
# The wrapper dumps the logic's state QUIET_PS after a falling clk_logic edge and raises done;
# ngspice stops on the first time point after done crosses vdd/2.
QUIET_PS = 300
BOOT_END_SLACK_PS = 60.0
# Events that keep the boot's codes must start where the boot ended: the mean phase error of
# their first LOCK_EDGES tap 8 edges within LOCK_TOLERANCE_PS of that of the boot's last ones.
# (Tap 8 leads tap 0 by about 5.3 ps in lock at tt, so the boot's own figure is the reference.)
LOCK_EDGES = 3
LOCK_TOLERANCE_PS = 2.0
NEAR_FINE = 4
# Divider edges from the start to a carry. Codes far from the boot's leave vddl and the bank
# settling for about 3 ns (tap 8 moved 13.8, 6.3, 2.4, 1.1 and 0.6 ps from its final phase on
# the edges 0.5 to 2.5 ns after codes (16, 124) were loaded at tt), so such a carry waits longer.
CARRY_EDGES = 2
CARRY_SETTLE_EDGES = 4
PULSE_LEAD_EDGES = BEFORE_EDGES + 1

STOP_PS = 6000.0
# The stop keeps the input edges of the first four tap 8 edges, which show the start in lock.
STOP_AFTER_PS = 1500.0
HK_LIMIT_PS = 5000
RESET_DELAY_PS = 170
LOCK_LEFT = 2

CARRY, MODES, STOP, RESET, ENABLE, BOOT = range(6)
SCRIPT_EVENTS = {CARRY: ["carry"], MODES: ["hold", "bypass_fine", "enable_off", "enable_on"],
                 STOP: ["lost", "return", "track", "relock", "reopen"], RESET: ["reset", "minimum_delay"],
                 ENABLE: ["enable_1", "enable_2", "enable_3", "enable_4"], BOOT: []}
# scripts whose last event opens every output again
REOPENS = {MODES: "enable_on", STOP: "reopen", ENABLE: "enable_4"}

CODE_LINES = [f"m{k}" for k in range(7, 0, -1)] + [f"u{k}" for k in range(15, 0, -1)]
COARSE_LINES = [f"c{k}" for k in range(5, -1, -1)]
PHASES = [f"ph{k}" for k in range(1, 9)]


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Carry:
    """A carry from loaded codes. coarse "preset" takes the corner's coarse code for the
    direction (the one whose delay at the fine code is nearest T)."""
    direction: str
    coarse: object
    fine: int
    code_delay_ps: int
    period_ps: float = PERIOD_PS


@dataclass(frozen=True)
class Event:
    name: str
    script: int
    code_delay_ps: int = 0
    stop: str = ""
    carry: Carry = None
    masks: tuple = ()
    phases_ps: tuple = ()
    limit_ps: float = 40000.0
    input_period_ps: float = PERIOD_PS

    @property
    def period_ps(self):
        return self.carry.period_ps if self.carry else self.input_period_ps


def carry_event(carry):
    """The event of a carry, named by its direction, its coarse code where it gives one, its code
    delay and its period where that is not PERIOD_PS."""
    name = f"carry_{carry.direction}"
    name += "" if carry.coarse == "preset" else f"_c{carry.coarse}"
    name += f"_{carry.code_delay_ps}" + ("" if carry.period_ps == PERIOD_PS else f"_t{carry.period_ps:g}")
    return Event(name, CARRY, carry.code_delay_ps, carry=carry, limit_ps=15000.0)


# Carries at the present code delays, one a line. The delays are quarters of a 2 GHz period at
# any input period, so that the carries keep their names and figures.
CARRIES = [
    Carry("up", "preset", 124, 0),
    Carry("down", "preset", 3, 125),
    Carry("up", "preset", 124, 250),
    Carry("down", "preset", 3, 375),
]

EVENTS = [carry_event(carry) for carry in CARRIES] + [
    Event("reset", RESET, limit_ps=30000.0),
    Event("modes", MODES, limit_ps=60000.0),
    Event("stop_high", STOP, stop="high"),
    Event("stop_low", STOP, stop="low"),
    Event("enable_a", ENABLE, masks=(0xFE, 0xFF, 0x00, 0xFF), phases_ps=(0, 125, 250, 375), limit_ps=50000.0),
    Event("enable_b", ENABLE, masks=(0xFE, 0xFF, 0x00, 0xFF), phases_ps=(250, 375, 0, 125), limit_ps=50000.0),
]


def predicted_codes(carry):
    """Codes before and after a carry, with the logic's first fine move in the carry's direction."""
    parameters = cacsam_logic.Parameters()
    if carry.direction == "up":
        return (carry.coarse, carry.fine), (carry.coarse + 1, carry.fine - parameters.carry_move_up)
    return (carry.coarse, carry.fine), (carry.coarse - 1, carry.fine + parameters.carry_move_down)


def model_inputs(corner, folder, table_rows, band, carries, period_ps=PERIOD_PS):
    """Line table and vddl's time constants for the model's carries, at this corner.

    Runs in a worker beside the events: the delays at each carry's codes before and after, as
    the logic's first moves predict them, on top of the band characterisation, and vddl's time
    constants at the band. A carry whose transistor run lands on other codes takes them from the
    filled table. Returns the filled table, the TauTable and the CPU minutes."""
    import line

    before = cacsam_sim.cpu_minutes()
    setup = cacsam_sim.setup(folder, corner)
    points = sorted({code for carry in carries for code in predicted_codes(carry)})
    steps = [(coarse, fine, period_ps, line.BAND_CYCLES) for coarse, fine in points]
    rows, _ = line.sweep_steps(setup, "glitch_carry_codes", steps, start_cycles=line.BAND_START_CYCLES)
    lost = [(coarse, fine) for coarse, fine, _, delay in rows if delay is None]
    if lost:
        raise BenchError(f"no edge passes the line at the carry codes {lost}")
    measured = {(coarse, fine): delay for coarse, fine, _, delay in rows}
    for coarse, fine, delay, _ in table_rows:
        measured.setdefault((coarse, fine), delay)
    table = cacsam_model.LineTable([(c, f, d) for (c, f), d in sorted(measured.items())]).filled()
    taus = cacsam_model.TauTable(line.vddl_time_constants(setup, band, period_ps=period_ps, name="glitch_vddl"))
    return table, taus, cacsam_sim.cpu_minutes() - before


def model_excursion(table, taus, event, result):
    """The model's signed tap 8 excursion (ps) for a carry at the codes and line times that the
    transistor run shows, measured as carry_excursion measures the transistors."""
    excursion, _ = model_carry.carry_excursion(
        table, taus, event.period_ps, (result["coarse_before"], result["fine_before"]),
        (result["coarse_after"], result["fine_after"]), result["fine_lines_ns"] * 1e3,
        result["coarse_lines_ns"] * 1e3, tap0_ps=result["tap0_ns"] * 1e3)
    return excursion


# Measurements

def read_run(path):
    """Columns of one run's waveform file; a missing or garbled file fails."""
    names = (["v(xana.tap0)", "v(xana.tap8)", "v(rst_n_in)", "v(done)"] + [f"v({name})" for name in PHASES]
             + [f"v({name})" for name in COARSE_LINES + CODE_LINES])
    return outbuf.load_wrdata(path, names)


def pulse_figures(t, outs, vdd, start, period=PERIOD_PS * 1e-12):
    """Narrowest high or low pulse after start in percent of T, and the runt count.

    Every output must toggle after start, because a run whose outputs stayed gated would show
    no narrow pulse at all.
    """
    t = np.asarray(t, float)
    for k, v in enumerate(outs):
        rises = outbuf.crossings(t[t >= start], np.asarray(v, float)[t >= start], vdd / 2)
        if len(rises) < 2:
            raise outbuf.MeasureError(f"output {k + 1} does not toggle after {start * 1e9:.2f} ns")
    return outbuf.gate_figures(t, outs, vdd, period, start)


def first_change(t, lines, vdd, start):
    """First time after start at which any of the lines crosses vdd/2, or None."""
    times = [edge for v in lines for rising in (True, False)
             for edge in outbuf.crossings(t, v, vdd / 2, rising) if edge > start]
    return min(times) if times else None


def carry_excursion(t, tap0, tap8, coarse_lines, vdd, start, period=PERIOD_PS * 1e-12, before_edges=None):
    """Signed excursion (ps) of tap 8 across the first coarse change after start.

    The phase error is the nearest tap 0 edge minus the tap 8 edge, positive when tap 8 is early.
    The excursion is the error of the first EXCURSION_EDGES tap 8 edges after the change, less the
    mean error of the tap 8 edges between start and the change (the last before_edges of them if
    given), taken where it is largest.
    """
    t = np.asarray(t, float)
    change = first_change(t, coarse_lines, vdd, start)
    if change is None:
        raise outbuf.MeasureError("the coarse code never changes after the start")
    # only the edges around the carry, because a later stop leaves tap 8 edges without a ref edge
    stop = change + (EXCURSION_EDGES + 1) * period
    ref = outbuf.crossings(t, tap0, vdd / 2)
    fb = outbuf.crossings(t, tap8, vdd / 2)
    try:
        times, errors = lm.phase_errors(fb[(fb > start) & (fb < stop)], ref[ref < stop + period], period)
    except lm.MeasureError as error:
        raise outbuf.MeasureError(str(error)) from None
    before = errors[times < change]
    if before_edges:
        before = before[-before_edges:]
    after = errors[times >= change][:EXCURSION_EDGES]
    if before.size < 2 or after.size < EXCURSION_EDGES:
        raise outbuf.MeasureError("too few tap 8 edges on one side of the carry")
    deviation = after - before.mean()
    return float(deviation[np.argmax(np.abs(deviation))]) * 1e12, change


def lock_error(t, tap0, tap8, vdd, start, period=PERIOD_PS * 1e-12, edges=LOCK_EDGES, last=False):
    """Mean phase error (ps) of the first tap 8 edges after start (the last ones of the run with
    last), positive when tap 8 is early. Only tap 8 edges with a tap 0 edge on each side count."""
    ref = outbuf.crossings(t, tap0, vdd / 2)
    fb = outbuf.crossings(t, tap8, vdd / 2)
    if len(ref) < 2:
        raise outbuf.MeasureError("too few tap 0 edges for a phase error")
    fb = fb[(fb > max(start, ref[0])) & (fb < ref[-1])]
    fb = fb[-edges:] if last else fb[:edges]
    try:
        _, errors = lm.phase_errors(fb, ref, period)
    except lm.MeasureError as error:
        raise outbuf.MeasureError(str(error)) from None
    if errors.size < edges:
        raise outbuf.MeasureError(f"fewer than {edges} tap 8 edges after {start * 1e9:.2f} ns")
    return float(errors.mean()) * 1e12


def codes_at(t, coarse_lines, code_lines, vdd, time):
    """Coarse and fine codes on the lines at a time: c5 to c0, then m7 to m1 and u15 to u1."""
    bits = [float(np.interp(time, t, v)) > vdd / 2 for v in coarse_lines]
    coarse = sum(bit << (len(bits) - 1 - k) for k, bit in enumerate(bits))
    levels = [float(np.interp(time, t, v)) > vdd / 2 for v in code_lines]
    fine = 16 * sum(levels[:7]) + sum(levels[7:])
    return coarse, fine


def carry_codes(t, coarse_lines, code_lines, vdd, change, direction):
    """Codes before and after a carry, read 50 ps before and 150 ps after the coarse lines change.

    The coarse code must step by one in the carry's direction.
    """
    before = codes_at(t, coarse_lines, code_lines, vdd, change - 50e-12)
    after = codes_at(t, coarse_lines, code_lines, vdd, change + 150e-12)
    if after[0] - before[0] != (1 if direction == "up" else -1):
        raise outbuf.MeasureError(f"the carry {direction} went from coarse {before[0]} to {after[0]}")
    return before, after


def reset_lead(t, outs, code_lines, reset, vdd):
    """Time (ns) from the last output edge after the reset falls to the first code line change.

    Positive when every output has closed before the codes move.
    """
    t = np.asarray(t, float)
    falls = outbuf.crossings(t, reset, vdd / 2, False)
    if not len(falls):
        raise outbuf.MeasureError("the chip reset never falls")
    asserted = falls[0]
    change = first_change(t, code_lines, vdd, asserted)
    if change is None:
        raise outbuf.MeasureError("the codes never move after the reset")
    edges = [edge for v in outs for rising in (True, False)
             for edge in outbuf.crossings(t, v, vdd / 2, rising) if edge > asserted]
    last = max(edges) if edges else asserted
    return (change - last) * 1e9


def reopened(t, outs, vdd, time):
    """Every output toggles after time; a run whose outputs stay gated fails."""
    for k, v in enumerate(outs):
        if len(outbuf.crossings(t, v, vdd / 2)) == 0 or outbuf.crossings(t, v, vdd / 2)[-1] <= time:
            raise outbuf.MeasureError(f"output {k + 1} stays gated after {time * 1e9:.2f} ns")


def worst(results):
    """Narrowest pulse, total runts and the largest carry excursion in size (with its sign), or
    None where no carry ran."""
    if not results:
        raise outbuf.MeasureError("no run to judge")
    narrowest = min(result["min_pulse_pct"] for result in results)
    runts = sum(result["runt_count"] for result in results)
    excursions = [result["excursion_ps"] for result in results if "excursion_ps" in result]
    largest = excursions[int(np.argmax(np.abs(excursions)))] if excursions else None
    return narrowest, runts, largest


def events(text):
    """Event times (s) that the wrapper printed, by name."""
    found = {}
    for name, time in re.findall(r"(?m)^glitch_(handover|event \w+) (\d+)\s*$", text):
        found[name.replace("event ", "")] = int(time) * 1e-12
    return found


def complete(names, results):
    """Every named event has a result."""
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")


# Boot state

def raw_last_point(path):
    """Time and node voltages at the last point of an ASCII raw file; missing or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no boot state {path}")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2].strip() for k in range(count)]
        kinds = [lines[start + k].split("\t")[3].strip() for k in range(count)]
        values = [line.strip() for line in lines[lines.index("Values:") + 1:] if line.strip()]
        if points < 1 or len(values) != points * count:
            raise ValueError(f"{len(values)} values for {points} points of {count} variables")
        last = values[-count:]
        index, time = last[0].split()
        if int(index) != points - 1 or names[0] != "time":
            raise ValueError("the last point is not numbered as the last")
        numbers = [float(time)] + [float(value) for value in last[1:]]
    except (StopIteration, IndexError, ValueError) as error:
        raise BenchError(f"{path} is not a whole ASCII raw file: {error}") from None
    voltages = {name: value for name, kind, value in zip(names, kinds, numbers) if kind == "voltage"}
    return numbers[0], voltages


STATE_NODES = ["v(xana.tap0)", "v(xana.tap8)", "v(clk_logic)", "v(xana.xline.vddl)", "v(c0)", "v(m1)", "v(oe1)"]
# lines from the logic, held at the boot's end until RELEASE_PS in an event run
TRACK_LINES = [f"trk{k}" for k in range(9, -1, -1)] + ["trk_fast"]
HELD_LINES = COARSE_LINES + CODE_LINES + [f"oe{k}" for k in range(8, 0, -1)] + TRACK_LINES + ["locked", "rst_n_in"]
RELEASE_PS = 30.0


def state_ic(voltages):
    """The start of an event run: every node voltage of the boot's end as an .ic, and each
    line from the logic held at its value until RELEASE_PS. The devices' internal nodes
    (NAME#di, NAME#t), which ngspice solves in its operating point, and the bridge's own
    outputs (a_NAME) are left out."""
    missing = [name for name in STATE_NODES + [f"v({line})" for line in HELD_LINES] if name not in voltages]
    if missing:
        raise BenchError(f"the boot state has no {', '.join(missing)}")
    lines = ["* node voltages at the end of the boot, written by benches/glitch.py",
             f".param release={RELEASE_PS:g}p"]
    lines += [f".param hold_{line}={voltages[f'v({line})']:.9g}" for line in HELD_LINES]
    lines += [f".ic {name}={value:.9g}" for name, value in sorted(voltages.items())
              if "#" not in name and not name.startswith("v(a_")]
    return "\n".join(lines) + "\n"


VARIABLE_KINDS = {"reg", "logic", "integer", "bit", "int"}


def logic_state(path, top="glitch_cosim"):
    """Variables of the logic and their values (VCD bit strings) from the boot's state dump.

    Only variables in module scopes are loaded; nets follow their drivers. A missing, garbled or
    empty dump fails.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no logic state {path}")
    text = path.read_text(errors="replace")
    if "$enddefinitions" not in text or "$dumpvars" not in text:
        raise BenchError(f"{path} is not a whole VCD dump")
    header, body = text.split("$enddefinitions", 1)
    scopes, variables = [], {}
    tokens = header.split()
    while tokens:
        word = tokens.pop(0)
        if word in ("$scope", "$var"):
            fields = []
            while tokens and tokens[0] != "$end":
                fields.append(tokens.pop(0))
            if not tokens:
                raise BenchError(f"{path} ends inside a declaration")
            tokens.pop(0)
            if word == "$scope":
                if len(fields) != 2:
                    raise BenchError(f"{path} has a scope line that does not parse: {fields}")
                scopes.append(tuple(fields))
                continue
            if len(fields) not in (4, 5) or not fields[1].isdigit():
                raise BenchError(f"{path} has a variable line that does not parse: {fields}")
            kind, width, code, name = fields[:4]
            if kind in VARIABLE_KINDS and all(scope == "module" for scope, _ in scopes) and "[" not in name:
                full = ".".join([scope for _, scope in scopes] + [name])
                variables.setdefault(code, []).append((full, int(width)))
        elif word == "$upscope":
            if not scopes:
                raise BenchError(f"{path} closes a scope that it never opened")
            scopes.pop()
    if scopes:
        raise BenchError(f"{path} leaves a scope open")
    tokens = body.split("$dumpvars", 1)[1].split("$end", 1)[0].split()
    values = {}
    while tokens:
        token = tokens.pop(0)
        if token[0] in "bB":
            if not tokens:
                raise BenchError(f"{path} ends inside a value")
            values[tokens.pop(0)] = token[1:]
        elif token[0] in "01xzXZ" and len(token) > 1:
            values[token[1:]] = token[0]
        else:
            raise BenchError(f"{path} has a value that does not parse: {token}")
    state = []
    for code, names in variables.items():
        if code not in values:
            raise BenchError(f"{path} gives no value for {names[0][0]}")
        for name, width in names:
            if not name.startswith(f"{top}.core."):
                raise BenchError(f"{path} holds {name}, outside {top}.core")
            state.append((name, width, values[code].lower().rjust(width, "0" if values[code][0] in "01" else values[code][0].lower())))
    if len(state) < 50:
        raise BenchError(f"{path} holds {len(state)} variables, too few for the logic")
    return sorted(state)


def state_svh(state):
    lines = [f"`DEPOSIT({name}, {width}'b{bits})" for name, width, bits in state]
    return "// logic state at the end of the boot, written by benches/glitch.py\n" + "\n".join(lines) + "\n"


# Lock point

def presets(table_rows, band, period_ps=PERIOD_PS):
    """Coarse codes for the carries up and down and for the boot's lock: the delay at the
    carry's fine code (at BOOT_FINE for the lock) nearest T.

    The band's fine curve is measured at LINE_FINE_CODES, and a coarse step is taken from the two
    fine 0 delays measured on either side of the first code past T.
    """
    curve = sorted((fine, delay) for coarse, fine, delay, _ in table_rows if coarse == band)
    zeros = {coarse: delay for coarse, fine, delay, _ in table_rows if fine == 0}
    if len(curve) < 3:
        raise BenchError(f"the band {band} has {len(curve)} fine codes measured")
    steps = [zeros[c + 1] - zeros[c] for c in sorted(zeros) if c + 1 in zeros and c >= band]
    if not steps:
        raise BenchError("no coarse step measured near the band")
    step = steps[0]
    fines, delays = np.array(curve).T
    chosen = {}
    for direction, end in (("up", 124), ("down", 3), ("lock", BOOT_FINE)):
        delay = float(np.interp(end, fines, delays))
        shift = int(np.clip(np.round((period_ps - delay) / step), -band, 62 - band))
        chosen[direction] = band + shift
    return chosen, step


def resolve(carry, chosen, period_ps=PERIOD_PS):
    """The carry with its coarse code taken from the corner's presets where it asks for one, and
    at the bench's input period unless it names a period of its own."""
    if carry.period_ps == PERIOD_PS:
        carry = dataclasses.replace(carry, period_ps=period_ps)
    return dataclasses.replace(carry, coarse=chosen[carry.direction]) if carry.coarse == "preset" else carry


# Deck

def compile_logic(folder, parameters, state_folder=None):
    image = Path(folder) / "glitch_cosim.vvp"
    sources = [ROOT / "benches" / "cosim" / "glitch_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "glitch_cosim", "-o", str(image)]
    if state_folder is not None:
        command += ["-DLOAD_STATE", f"-I{state_folder}"]
    command += [f"-Pglitch_cosim.{key}={value}" for key, value in parameters.items()]
    done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image.name


def event_parameters(event, boot_codes):
    parameters = {"SCRIPT": event.script, "CODE_DELAY": event.code_delay_ps, "HK_LIMIT": HK_LIMIT_PS,
                  "RESET_DELAY": RESET_DELAY_PS, "LOCK_LEFT": LOCK_LEFT}
    if event.carry:
        edges = CARRY_EDGES if near_boot((event.carry.coarse, event.carry.fine), boot_codes) else CARRY_SETTLE_EDGES
        parameters.update(LOAD_COARSE=event.carry.coarse, LOAD_FINE=event.carry.fine, CARRY_LEFT=edges)
    if event.script == ENABLE:
        if len(event.masks) != 4 or len(event.phases_ps) != 4:
            raise BenchError(f"event {event.name} needs four enable writes")
        parameters["ENABLE_MASKS"] = "32'h" + "".join(f"{mask:02X}" for mask in reversed(event.masks))
        parameters["ENABLE_PHASES"] = "64'h" + "".join(f"{phase:04X}" for phase in reversed(event.phases_ps))
    return parameters


def near_boot(codes, boot_codes):
    """Codes that the analog of the boot's end already holds, give or take the loop's dither."""
    return codes[0] == boot_codes[0] and abs(codes[1] - boot_codes[1]) <= NEAR_FINE


def boot_edges(period_ps=PERIOD_PS, until_ps=1e9):
    """Input edges of the boot deck's pulse sources: (start time in ps, rising)."""
    edges, rise = [], FIRST_EDGE_PS
    while rise < until_ps:
        edges += [(rise, True), (rise + period_ps / 2, False)]
        rise += period_ps
    return edges


def stop_span(stop, edges):
    """Span of a stop in event time: from just after the first rising (high) or falling (low)
    edge past STOP_AFTER_PS, for STOP_PS."""
    first = next(time for time, rising in edges if time >= STOP_AFTER_PS and rising == (stop == "high"))
    return first + 50.0, first + 50.0 + STOP_PS


def event_edges(boot_end_ps, period_ps, stop, limit_ps, boot_period_ps=PERIOD_PS):
    """Input edges (event time in ps, rising) after the boot's end: the boot's next edge, then
    one each half period_ps. A stop drops every edge in its span. Also returns the level at the
    start, as a fraction of the swing."""
    previous = [edge for edge in boot_edges(boot_period_ps, boot_end_ps + 1) if edge[0] <= boot_end_ps][-1]
    level = (1.0 if previous[1] else 0.0) if boot_end_ps >= previous[0] + EDGE_PS else \
        ((boot_end_ps - previous[0]) / EDGE_PS if previous[1] else 1.0 - (boot_end_ps - previous[0]) / EDGE_PS)
    following = [edge for edge in boot_edges(boot_period_ps, boot_end_ps + boot_period_ps + 1)
                 if edge[0] > boot_end_ps][0]
    edges, time, rising = [], following[0] - boot_end_ps, following[1]
    while time < limit_ps:
        edges.append((time, rising))
        time, rising = time + period_ps / 2, not rising
    tail = []
    if previous[0] + EDGE_PS > boot_end_ps:
        tail = [(previous[0] + EDGE_PS - boot_end_ps, previous[1])]
    if stop:
        begin, end = stop_span(stop, edges)
        edges = [edge for edge in edges if not begin <= edge[0] < end]
    return level, tail, edges


def clock_pwl(level, tail, edges, inverted):
    """PWL of the input from its level at the start, with EDGE_PS transitions, inverted for the
    driver that follows. tail is an edge under way at the start, as [(its end, rising)]. An edge
    that would not change the level (one after a stop) is left out."""
    def volts(fraction):
        return f"{{{(1.0 - fraction if inverted else fraction):.6g}*vdd}}"
    points = [f"0 {volts(level)}"] + [f"{end:g}p {volts(1.0 if rising else 0.0)}" for end, rising in tail]
    high = tail[-1][1] if tail else level > 0.5
    for time, rising in edges:
        if rising == high:
            continue
        points += [f"{time:g}p {volts(0.0 if rising else 1.0)}", f"{time + EDGE_PS:g}p {volts(1.0 if rising else 0.0)}"]
        high = rising
    return "PWL(" + " ".join(points) + ")"


def event_stimuli(event, boot_end_ps, step_ps):
    level, tail, edges = event_edges(boot_end_ps, event.period_ps, event.stop, event.limit_ps, event.input_period_ps)
    return "\n".join([f".param boot=0 step={step_ps:g}p run_limit={event.limit_ps:g}p clock_stop=1",
                      f"Vin_p drive_p 0 {clock_pwl(level, tail, edges, True)}",
                      f"Vin_n drive_n 0 {clock_pwl(level, tail, edges, False)}"])


run_checked = cacsam_sim.run_past_reversals


def simulate(setup, name, stimuli, step_ps, boot_end):
    """One run in its own folder. A run that stalls with a time step too small is made once
    more with a step a fifth smaller, and fails if that stalls too."""
    try:
        text = run_checked(setup, name, cacsam_sim.plain_deck("glitch", stimuli(step_ps)), boot_end, step_ps * 1e-12)
    except cacsam_sim.SimError as error:
        if "Timestep too small" not in str(error):
            raise
        step_ps *= 0.8
        text = run_checked(setup, name, cacsam_sim.plain_deck("glitch", stimuli(step_ps)), boot_end, step_ps * 1e-12)
    return text, step_ps


def boot(corner, folder, coarse, vdd, step_ps, period_ps=PERIOD_PS):
    """The boot run: lock at coarse with the fine code at BOOT_FINE, then the state dump.

    Returns the boot's end (ps), its codes, tap 8's phase error at its end (ps), its CPU minutes
    and its step, and leaves glitch_state.ic and glitch_state.svh in the folder."""
    before = cacsam_sim.cpu_minutes()
    setup = cacsam_sim.setup(folder, corner, kit_cells=[KIT_INVERTER])
    for stale in ("glitch_boot.raw", "glitch_state.vcd", "glitch_state.ic", "glitch_state.svh"):
        (setup.folder / stale).unlink(missing_ok=True)
    compile_logic(setup.folder, {"SCRIPT": BOOT, "PRESET_COARSE": coarse, "PRESET_FINE": BOOT_FINE,
                                 "HANDOVER_PS": HANDOVER_PS,
                                 "BOOT_EDGES": BOOT_EDGES, "QUIET_PS": QUIET_PS, "HK_LIMIT": HK_LIMIT_PS})
    # the element starts at the DAC's lowest code, where the logic holds it
    (setup.folder / "glitch_start.ic").write_text(".ic v(xana.xbias.rc)={vdd}\n"
                                                  ".ic v(xana.vtrkp)=0 v(xana.vtrkn)={vdd*1023/1024}"
                                                  " v(xana.xdac.lp)=0 v(xana.xdac.ln)={vdd*1023/1024}\n")

    def stimuli(step):
        return (f".param boot=1 period={period_ps:g}p step={step:g}p run_limit={BOOT_LIMIT_PS:g}p "
                f"save_from={BOOT_SAVE_FROM_PS:g}p")
    text, step_ps = simulate(setup, "glitch_boot", stimuli, step_ps, HANDOVER_PS * 1e-12)
    match = re.search(r"(?m)^glitch_boot_state (\d+) coarse (\d+) fine (\d+)\s*$", text)
    if match is None or re.search(r"(?m)^error:", text):
        raise BenchError("the boot did not reach its state dump in lock (see glitch_boot.log)")
    dumped, boot_coarse, boot_fine = int(match[1]), int(match[2]), int(match[3])
    end, voltages = raw_last_point(setup.folder / "glitch_boot.raw")
    end_ps = end * 1e12
    if not 0 <= end_ps - dumped <= BOOT_END_SLACK_PS:
        raise BenchError(f"the boot stopped at {end_ps:.1f} ps, not just after its state dump at {dumped} ps")
    (setup.folder / "glitch_state.ic").write_text(state_ic(voltages))
    (setup.folder / "glitch_state.svh").write_text(state_svh(logic_state(setup.folder / "glitch_state.vcd")))
    (setup.folder / "glitch_boot.raw").unlink()
    data = read_run(setup.folder / "glitch.txt")
    boot_lock = lock_error(data["time"], data["v(xana.tap0)"], data["v(xana.tap8)"], vdd, 0.0, period_ps * 1e-12,
                           last=True)
    return end_ps, (boot_coarse, boot_fine), boot_lock, cacsam_sim.cpu_minutes() - before, step_ps


def analyse(event, text, path, vdd, boot_codes, boot_lock):
    if re.search(r"(?m)^error:", text):
        raise BenchError(f"event {event.name}: the wrapper reports "
                         + re.search(r"(?m)^error:.*$", text)[0])
    found = events(text)
    missing = [name for name in ["handover"] + SCRIPT_EVENTS[event.script] if name not in found]
    if missing:
        raise BenchError(f"event {event.name}: the wrapper never reached {', '.join(missing)}")
    data = read_run(path)
    t = data["time"]
    if data["v(done)"][-1] < vdd / 2:
        raise BenchError(f"event {event.name} reached its {event.limit_ps / 1e3:g} ns limit before its last event")
    period = event.period_ps * 1e-12
    start = found["handover"]
    outs = [data[f"v({name})"] for name in PHASES]
    tap0, tap8 = data["v(xana.tap0)"], data["v(xana.tap8)"]
    coarse_lines = [data[f"v({name})"] for name in COARSE_LINES]
    code_lines = [data[f"v({name})"] for name in CODE_LINES]
    result = {}

    # the state at the start: codes on the lines, and tap 8 in lock where the boot's codes stay
    loaded = codes_at(t, coarse_lines, code_lines, vdd, start + 100e-12)
    expected = (event.carry.coarse, event.carry.fine) if event.carry else boot_codes
    if loaded != tuple(expected):
        raise BenchError(f"event {event.name} starts at codes {loaded}, not the loaded {tuple(expected)}")
    result["lock_error_ps"] = lock_error(t, tap0, tap8, vdd, start, period)
    if near_boot(loaded, boot_codes) and abs(result["lock_error_ps"] - boot_lock) > LOCK_TOLERANCE_PS:
        raise BenchError(f"event {event.name} starts with tap 8 at {result['lock_error_ps']:.2f} ps, "
                         f"the boot ended at {boot_lock:.2f} ps")

    if event.carry:
        # the loaded codes reach the lines by RELEASE_PS + 20 ps, and the carry comes edges later
        excursion, change = carry_excursion(t, tap0, tap8, coarse_lines, vdd, start + (RELEASE_PS + 70.0) * 1e-12,
                                            period, BEFORE_EDGES)
        (coarse_before, fine_before), (coarse_after, fine_after) = carry_codes(
            t, coarse_lines, code_lines, vdd, change, event.carry.direction)
        fine_change = first_change(t, code_lines, vdd, change - period / 2)
        rises = outbuf.crossings(t, tap0, vdd / 2)
        ahead = rises[rises < change]
        if fine_change is None or not len(ahead):
            raise BenchError(f"event {event.name}: no fine line change or tap 0 edge around the carry")
        result.update(excursion_ps=excursion, coarse_lines_ns=change * 1e9, coarse_before=coarse_before,
                      fine_before=fine_before, coarse_after=coarse_after, fine_after=fine_after,
                      fine_lines_ns=fine_change * 1e9, tap0_ns=ahead[-1] * 1e9)

    # Codes loaded far from the boot's jump at the start, which the product never does (the
    # first pulses after a load 60 codes away read 42.7% at ss), so such a carry's pulses count
    # from PULSE_LEAD_EDGES periods before its coarse change. Every output must still toggle
    # from the start.
    pulse_figures(t, outs, vdd, start, period)
    pulse_start = start if near_boot(loaded, boot_codes) else change - PULSE_LEAD_EDGES * period
    result["min_pulse_pct"], result["runt_count"] = pulse_figures(t, outs, vdd, pulse_start, period)
    if event.script == RESET:
        result["reset_lead_ns"] = reset_lead(t, outs, coarse_lines + code_lines, data["v(rst_n_in)"], vdd)
    if event.script in REOPENS:
        reopened(t, outs, vdd, found[REOPENS[event.script]])
    for name in SCRIPT_EVENTS[event.script]:
        result[f"{name}_ns"] = found[name] * 1e9
    result["end_ns"] = t[-1] * 1e9
    return result


def run_event(corner, folder, boot_folder, event, boot_end_ps, boot_codes, boot_lock, vdd, step_ps):
    """One event in a worker process of its own, so that its CPU time is that of its own children."""
    before = cacsam_sim.cpu_minutes()
    setup = cacsam_sim.setup(folder / event.name, corner, kit_cells=[KIT_INVERTER])
    (setup.folder / "glitch.txt").unlink(missing_ok=True)
    shutil.copyfile(boot_folder / "glitch_state.ic", setup.folder / "glitch_start.ic")
    compile_logic(setup.folder, event_parameters(event, boot_codes), state_folder=boot_folder)
    text, step_ps = simulate(setup, f"glitch_{event.name}", lambda step: event_stimuli(event, boot_end_ps, step),
                             step_ps, 0.0)
    result = analyse(event, text, setup.folder / "glitch.txt", vdd, boot_codes, boot_lock)
    result["cpu_minutes"] = cacsam_sim.cpu_minutes() - before
    result["step_ps"] = step_ps
    return result


def carry_line(event, result):
    """One printed line for a carry: transistors, and the model beside them."""
    line = (f"* carry {event.carry.direction} at a code delay of {event.code_delay_ps} ps, T {event.period_ps:g} ps: "
            f"coarse {result['coarse_before']} fine {result['fine_before']} -> coarse {result['coarse_after']} "
            f"fine {result['fine_after']}, coarse lines at {result['coarse_lines_ns']:.3f} ns; "
            f"excursion {result['excursion_ps']:+.2f} ps (transistors)")
    return line + f", {result['model_excursion_ps']:+.2f} ps (model)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--events", help="comma-separated event names (default: all)")
    parser.add_argument("--step", type=float, default=STEP_PS, help="largest time step in ps")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs simulated at once")
    cacsam_sim.add_period_option(parser)
    args = parser.parse_args(argv)
    period_ps = args.period_ps

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "glitch" / corner)
    setup = cacsam_sim.setup(folder, corner, kit_cells=[KIT_INVERTER])
    vdd = cacsam_sim.corner_params(setup.corner)[1]
    chosen_events = EVENTS if not args.events else [event for event in EVENTS if event.name in args.events.split(",")]
    if not chosen_events:
        raise BenchError(f"no event named {args.events}")

    import line
    table = line.characterise_bands(setup, [period_ps], LINE_FINE_CODES, name="glitch_line")
    band = table.bands[period_ps]
    chosen, step = presets(table.rows, band, period_ps)
    characterise_minutes = cacsam_sim.cpu_minutes()
    print(f"* band {band}, coarse step {step:.1f} ps; boot at coarse {chosen['lock']}, carries up "
          f"from coarse {chosen['up']}, down from coarse {chosen['down']}; largest time step {args.step:g} ps")
    chosen_events = [dataclasses.replace(event, input_period_ps=period_ps,
                                         carry=resolve(event.carry, chosen, period_ps) if event.carry else None)
                     for event in chosen_events]

    boot_folder = folder / "boot"
    boot_end_ps, boot_codes, boot_lock, boot_minutes, boot_step = boot(setup.corner, boot_folder, chosen["lock"], vdd,
                                                                      args.step, period_ps)
    print(f"* boot: state at {boot_end_ps / 1e3:.4f} ns, coarse {boot_codes[0]} fine {boot_codes[1]}, tap 8 "
          f"{boot_lock:+.2f} ps from tap 0, step {boot_step:g} ps, {boot_minutes:.2f} CPU minutes")

    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        carries = [event.carry for event in chosen_events if event.carry]
        modelled = pool.submit(model_inputs, setup.corner, folder / "model", table.rows, band,
                               carries, period_ps) if carries else None
        futures = {event.name: pool.submit(run_event, setup.corner, folder, boot_folder, event, boot_end_ps,
                                           boot_codes, boot_lock, vdd, args.step) for event in chosen_events}
        results, failures = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (cacsam_sim.SimError, outbuf.MeasureError, BenchError) as error:
                failures.append(f"{name}: {error}")
        model_table, taus, model_minutes = modelled.result() if modelled else (None, None, 0.0)
    for event in chosen_events:
        if event.carry and event.name in results:
            results[event.name]["model_excursion_ps"] = model_excursion(model_table, taus, event, results[event.name])
    for event in chosen_events:
        result = results.get(event.name)
        if result is None:
            continue
        details = ", ".join(f"{key} {value:.4g}" for key, value in result.items())
        print(f"* event {event.name}: {details}")
        if event.carry:
            print(carry_line(event, result))
    if failures:
        raise BenchError("; ".join(failures))
    complete([event.name for event in chosen_events], results)
    ordered = [results[event.name] for event in chosen_events]
    narrowest, runts, excursion = worst(ordered)
    figures = [("min_pulse_pct", narrowest), ("runt_count", runts)]
    if excursion is not None:
        figures += [("carry_excursion_ps", abs(excursion)), ("carry_excursion_signed_ps", excursion)]
    figures += [(f"{event.name}_min_pulse_pct", results[event.name]["min_pulse_pct"]) for event in chosen_events]
    figures += [(f"{event.name}_excursion_ps", results[event.name]["excursion_ps"])
                for event in chosen_events if event.carry]
    figures += [(f"{event.name}_model_excursion_ps", results[event.name]["model_excursion_ps"])
                for event in chosen_events if event.carry]
    for direction in ("up", "down"):
        for source, key in (("", "excursion_ps"), ("model_", "model_excursion_ps")):
            found = [results[event.name][key] for event in chosen_events
                     if event.carry and event.carry.direction == direction]
            if found:
                figures.append((f"{source}carry_excursion_{direction}_ps", max(found, key=abs)))
    figures += [("reset_lead_ns", results[event.name]["reset_lead_ns"])
                for event in chosen_events if event.script == RESET]
    figures += [(f"{event.name}_cpu_minutes", results[event.name]["cpu_minutes"]) for event in chosen_events]
    figures += [("boot_cpu_minutes", boot_minutes), ("characterise_cpu_minutes", characterise_minutes),
                ("model_cpu_minutes", model_minutes)]
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cacsam_sim.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (cacsam_sim.SimError, outbuf.MeasureError, BenchError, model_carry.CarryError,
            cacsam_model.TableError) as error:
        print(f"glitch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
