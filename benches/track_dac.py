#!/usr/bin/env python3
"""Tracking DAC bench: levels and carry steps over mismatch seeds, output resistance, power, the
slow and fast time constants and the release step, on transistors with the tracking element's load."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
import mismatch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DAC = ROOT / "blocks" / "cacsam_track_dac.sp"
TOP_CELL = "cacsam_track_dac"
BITS = 10
TOP = (1 << BITS) - 1
CARRIES = tuple(1 << k for k in range(1, BITS))
PROBE_CODE = 1 << (BITS - 1)
PROBE_CURRENT = 1e-6
SEEDS = tuple(range(mismatch.FIRST_SEED, mismatch.FIRST_SEED + mismatch.SEEDS))
WORKERS = 2

# Element load: the 24 PMOS on vtrkp and 24 NMOS on vtrkn of the twelve-stage line, as one device
# a rail and side with m = 12. In lock vddl is 0.636 V at tt (0.91 of vdd), and the mid nodes
# swing from 0 to vddl with edges of about 30 ps.
LOAD_CELL = "cacsam_track_load"
LOAD_STAGES = 12
LOAD_EDGE_PS = 30.0
VDDL_SHARE = 0.91

# Code and fast edges as the logic's cells give them
EDGE_PS = 30.0

# The kit's quasi-static cards lose charge in the element's long channels at the mid-node edges,
# more the longer the time step, which acts as a current of some tens of nA that depends on vtrkp.
# Behind the old 85 kOhm slow path a release read -0.19 mV at 2 and 3 ps where 0.5 and 0.25 ps
# agreed on -0.04 mV, and the slow time constant read 5 to 18% short at 10 and 20 ps. Behind the
# fast path's 1.2 kOhm it is a few uV. So the fast run uses COARSE_STEP_PS, the release run
# FINE_STEP_PS, and the slow time constant is taken apart (slow_taus) so that the element is
# simulated alone at ELEMENT_STEP_PS.
COARSE_STEP_PS = 20.0
FINE_STEP_PS = 1.0
ELEMENT_STEP_PS = 0.5
DAC_ALONE_STEP_PS = 200.0

# Fast settling: a full-scale step each way with fast high, each settled for FAST_HALF_NS, the
# last FAST_FINAL_NS giving its final level, then a step to RELEASE_CODE that settles for
# RELEASE_START_NS
FAST_STEP_NS = 2.0
FAST_HALF_NS = 60.0
FAST_FINAL_NS = 4.0
FAST_BAND_LSB = 1.0

# Release: vtrkp and vtrkn of the fast run, settled at RELEASE_CODE on a whole period of the
# mid-node waves, start the release run. There fast falls at a rising or a falling edge of the
# true mid node, RELEASE_LEAD_NS in. Before the fall the fast path's settling curve (with the fast
# run's time constant) gives the level that fast held. After it the slow path settles from there
# with the slow time constant, and a + b exp(-t / tau) over RELEASE_AFTER_NS gives the settled
# level a and what is left of the move at any time after the fall.
RELEASE_CODE = PROBE_CODE
RELEASE_START_NS = 49.0
RELEASE_LEAD_NS = 6.0
RELEASE_BEFORE_NS = (-5.0, 0.0)
RELEASE_AFTER_NS = (4.0, 24.0)
RELEASE_EDGES = ("rising", "falling")

# The logic lets fast go as its gated SETTLE wait begins and opens no output before the wait
# ends, SETTLE_CYCLES cycles of clk_logic at four input periods, counted at the fastest input
LOGIC = ROOT / "rtl" / "cacsam_logic.sv"
INPUTS_A_LOGIC_CYCLE = 4
FASTEST_PERIOD = sim.PERIOD_RANGE_PS[0] * 1e-12

# Slow time constant: the DAC alone steps by SLOW_CODES up from SLOW_CODE with fast low, and the
# element alone behind an ideal resistor and capacitor takes the same step of its control nodes.
# The capacitor is the DAC's own, so the element sees the slow path that it sees in the IP.
SLOW_CODE = PROBE_CODE
SLOW_CODES = 32
SLOW_STEP_NS = 1.0
SLOW_DAC_NS = 300.0
SLOW_ELEMENT_NS = 130.0
PROBE_CAPACITANCE = 2.8e-12

NS = 1e-9
PERIOD = sim.NOMINAL_PERIOD_PS * 1e-12


class MeasureError(RuntimeError):
    pass


def bits(code):
    if not 0 <= code <= TOP:
        raise ValueError(f"code {code} is outside 0 to {TOP}")
    return [code >> k & 1 for k in range(BITS)]


# Netlists

def element_load(period_ps=sim.NOMINAL_PERIOD_PS, vddl=None, edge_ps=LOAD_EDGE_PS, stages=LOAD_STAGES):
    """Subcircuit cacsam_track_load (ports vtrkp vtrkn vss): the line's tracking element as the DAC sees it.

    Each side of each rail is one device with m = stages, its gate on a mid-node wave from 0 to vddl
    (default VDDL_SHARE of vdd) at the input period. The true wave rises at every multiple of the
    period and falls half a period later, and the complementary wave does the opposite. Devices,
    sizes and bulks are those of cacsam_stage_track.
    """
    if period_ps <= 4 * edge_ps or edge_ps <= 0 or stages < 1:
        raise ValueError("the load needs a period longer than four edges and at least one stage")
    level = f"{vddl:g}" if vddl is not None else f"{{{VDDL_SHARE}*vdd}}"
    period, edge = period_ps * 1e-12, edge_ps * 1e-12
    width = period / 2 - edge

    def device(name, control, gate, bulk, model):
        return (f"{name} {control} {gate} {control} {bulk} {model} l=1200n nfin=18 m={stages} "
                f"asej={{18*ajf}} adej={{18*ajf}} psej={{18*pjf}} pdej={{18*pjf}}")

    return "\n".join([
        f".subckt {LOAD_CELL} vtrkp vtrkn vss",
        f"Vvddl vddl vss {level}",
        f"Vmp mp vss pulse(0 {level} 0 {edge:g} {edge:g} {width:g} {period:g})",
        f"Vmn mn vss pulse({level} 0 0 {edge:g} {edge:g} {width:g} {period:g})",
        device("Ntpp", "vtrkp", "mp", "vddl", "pmos_slvt"),
        device("Ntpn", "vtrkn", "mp", "vss", "nmos_slvt"),
        device("Ntnp", "vtrkp", "mn", "vddl", "pmos_slvt"),
        device("Ntnn", "vtrkn", "mn", "vss", "nmos_slvt"),
        f".ends {LOAD_CELL}", ""])


def netlist_text(setup):
    """The setup's cell netlist with the files that it includes."""
    path = Path(setup.netlist)
    text = path.read_text(errors="replace") if path.is_file() else ""
    for include in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)", text):
        if Path(include).is_file():
            text += "\n" + Path(include).read_text(errors="replace")
    return text


def netlist_defines_dac(setup):
    """True when the setup's cell netlist (signoff's) already holds the DAC."""
    return re.search(rf"(?im)^\.subckt\s+{TOP_CELL}\s", netlist_text(setup)) is not None


def dac_text(setup):
    """The DAC's subcircuits, from signoff's netlist when it has them, else from blocks/."""
    if netlist_defines_dac(setup):
        return netlist_text(setup)
    if not DAC.is_file():
        raise MeasureError(f"no DAC netlist {DAC}")
    return DAC.read_text()


def includes(setup):
    lines = [".include header.spice", ".include cells.spice"]
    if not netlist_defines_dac(setup):
        lines.append(f'.include "{DAC}"')
    return lines


def instance(name, fast, vtrkp, vtrkn, cell=TOP_CELL):
    return f"{name} " + " ".join(f"b{k}" for k in range(BITS)) + f" {fast} {vtrkp} {vtrkn} vdd vss {cell}"


# Operating points: one copy of the DAC for every state, all solved in one op

STATE_CODES = tuple(sorted({0, 1, TOP, *CARRIES, *(c - 1 for c in CARRIES)}))
# An R-2R ladder from rails draws most at alternating bits: an ideal pair of these ladders draws
# 114 uW at 10 kOhm units at 341 and 682 against 49 uW at the carries.
POWER_CODES = (341, 682)
SEED_STATES = tuple((code, 0) for code in STATE_CODES) + ((PROBE_CODE, 1),)
STATES = SEED_STATES + tuple((code, 0) for code in (*POWER_CODES, SLOW_CODE + SLOW_CODES))
PROBES = ((PROBE_CODE, 0), (PROBE_CODE, 1))
LEVEL = re.compile(r"^dac_state (\d+) ([01]) (\S+) (\S+) (\S+)\s*$", re.M)
PROBE = re.compile(r"^dac_probe (\d+) ([01]) (\S+) (\S+) (\S+)\s*$", re.M)
SEED_LEVEL = re.compile(r"^dac_seed (\d+) (\d+) ([01]) (\S+) (\S+)\s*$", re.M)
NODE = re.compile(r"^(xc\d+_[01]\.[\w.]+) = (\S+)\s*$", re.M)


def numbers(match, first, last):
    """Floats of a log line's groups first to last, or MeasureError for a garbled one."""
    try:
        return tuple(float(match[k]) for k in range(first, last + 1))
    except ValueError:
        raise MeasureError(f"garbled log line: {match[0].strip()}") from None


def state_sources(vdd, states):
    """Constant bit and fast nets for each (code, fast) state, named c<code>_<fast>b<k> and c<code>_<fast>f."""
    lines = []
    for code, fast in states:
        tag = f"c{code}_{fast}"
        lines += [f"V{tag}b{k} {tag}b{k} 0 {bit * vdd:g}" for k, bit in enumerate(bits(code))]
        lines.append(f"V{tag}f {tag}f 0 {fast * vdd:g}")
    return lines


def state_instance(name, code, fast, vtrkp, vtrkn, supply="vdd", cell=TOP_CELL):
    tag = f"c{code}_{fast}"
    return f"{name} " + " ".join(f"{tag}b{k}" for k in range(BITS)) + f" {tag}f {vtrkp} {vtrkn} {supply} vss {cell}"


def static_deck(setup, vdd, code, fast, probe=False):
    """One copy of the DAC at one state with its own supply, with a probe current into vtrkp
    if asked. Prints the levels and the supply current, then every node for the seed decks."""
    tag = f"c{code}_{fast}"
    lines = ["* Cacsam tracking DAC bench, operating point", *includes(setup), "Vss vss 0 0",
             *state_sources(vdd, [(code, fast)]), "Vdd vdd 0 {vdd}",
             state_instance(f"X{tag}", code, fast, "vtrkp", "vtrkn"),
             f"Iprobe 0 vtrkp dc {PROBE_CURRENT if probe else 0:g}",
             # a plain Newton start fails on the chained logic, and three gmin steps cost a
             # quarter of the iterations that the default ten do
             ".options noopiter gminsteps=3", ".control", "op",
             "let vp = v(vtrkp)", "let vn = v(vtrkn)", "let is = -i(vdd)",
             f"echo {'dac_probe' if probe else 'dac_state'} {code} {fast} $&vp $&vn $&is"]
    lines += (["print all"] if not probe else []) + [f"echo {sim.END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_static(text):
    """Levels {(code, fast): (vtrkp, vtrkn, supply current)}, probed levels in the same form, and
    the nodes of the copies {node: v}."""
    levels = {(int(m[1]), int(m[2])): numbers(m, 3, 5) for m in LEVEL.finditer(text)}
    probe = {(int(m[1]), int(m[2])): numbers(m, 3, 5) for m in PROBE.finditer(text)}
    nodes = {m[1]: numbers(m, 2, 2)[0] for m in NODE.finditer(text)}
    return levels, probe, nodes


def static_runs(setup, vdd, states=STATES, probes=PROBES):
    """Every state's and probe's operating point, two decks at a time."""
    jobs = [(code, fast, False) for code, fast in states] + [(code, fast, True) for code, fast in probes]

    def one(job):
        code, fast, probe = job
        name = f"dac_{'probe' if probe else 'state'}_{code}_{fast}"
        return parse_static(sim.run(setup, name, static_deck(setup, vdd, code, fast, probe)))

    levels, probe, nodes = {}, {}, {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for found in pool.map(one, jobs):
            for whole, part in zip((levels, probe, nodes), found):
                whole.update(part)
    missing = sorted(set(states) - set(levels)) + sorted(set(probes) - set(probe))
    if missing:
        raise MeasureError(f"no level for (code, fast) {missing}")
    return levels, {fast: probe[(code, fast)][0] for code, fast in probes}, nodes


def resistance(levels, probe, fast, code=PROBE_CODE):
    """Output resistance at vtrkp from the probed copy against the plain one in one mode."""
    value = (probe[fast] - levels[(code, fast)][0]) / PROBE_CURRENT
    if value <= 0:
        raise MeasureError("the probe current moved vtrkp the wrong way")
    return value


def lsb_of(levels):
    """LSB from the end codes of a {code: vtrkp} map."""
    lsb = (levels[TOP] - levels[0]) / TOP
    if not lsb > 0:
        raise MeasureError("vtrkp does not rise with the code")
    return lsb


def carry_steps(levels, lsb):
    """Step at each major carry, in LSB, from a {code: vtrkp} map."""
    missing = [c for c in CARRIES if c not in levels or c - 1 not in levels]
    if missing:
        raise MeasureError(f"no levels around the carries {missing}")
    return {c: (levels[c] - levels[c - 1]) / lsb for c in CARRIES}


def backward_step(steps):
    """Largest backward step in LSB over {case: {carry: step}}, as a magnitude, 0 when all go forward.

    Returns the step and the (case, carry) where it lies, None when none steps back."""
    worst, where = 0.0, None
    for case, by_carry in steps.items():
        for carry, step in by_carry.items():
            if not np.isfinite(step):
                raise MeasureError(f"{case} has no finite step at {carry}")
            if -step > worst:
                worst, where = -step, (case, carry)
    return worst, where


def output_steps(levels):
    """Carry steps of vtrkp and of vtrkn from {code: (vtrkp, vtrkn, ...)}. vtrkn falls with the
    code, so its steps are taken with the sign turned, and each output has its own LSB."""
    out = {}
    for side, name, sign in ((0, "vtrkp", 1), (1, "vtrkn", -1)):
        values = {code: sign * v[side] for code, v in levels.items()}
        out[name] = carry_steps(values, lsb_of(values))
    return out


def static_figures(levels, probe, vdd):
    """LSB, carry steps, complement error, largest power, output resistance in both modes and the
    DAC's own offset between the modes' levels, without the element."""
    slow = {code: v for (code, fast), v in levels.items() if fast == 0}
    lsb = lsb_of({code: v[0] for code, v in slow.items()})
    complement = max(abs(p + n - vdd * TOP / (TOP + 1)) for p, n, _ in slow.values())
    power = max(i for *_, i in slow.values()) * vdd
    offset = max(abs(levels[(PROBE_CODE, 1)][k] - levels[(PROBE_CODE, 0)][k]) for k in (0, 1))
    return {"lsb_mv": lsb * 1e3, "carry_steps": output_steps(slow),
            "complement_error_mv": complement * 1e3, "static_power_uw": power * 1e6,
            "output_resistance_kohm": resistance(levels, probe, 0) / 1e3,
            "output_resistance_fast_kohm": resistance(levels, probe, 1) / 1e3,
            "mode_offset_mv": offset * 1e3}


# Mismatch seeds: every seed's copy of the DAC at every state, started from the nominal nodes

def seed_deck(setup, vdd, nodes, seeds=SEEDS, states=SEED_STATES):
    """A deck with a copy of the DAC for each seed and state, each device offset by its keyed
    draw. Every node starts from the nominal copy's value at the same state, so the op needs
    only a few Newton steps where it would otherwise step gmin over a thousand iterations."""
    library = mismatch.subcircuits(dac_text(setup))
    if TOP_CELL not in library:
        raise MeasureError(f"the netlist has no subcircuit {TOP_CELL}")
    lines = ["* Cacsam tracking DAC bench, mismatch seeds", ".include header.spice", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             *state_sources(vdd, states)]
    guesses = []
    for seed in seeds:
        top, text = mismatch.offset_netlist(library, TOP_CELL, mismatch.keyed_draws(seed), f"s{seed}")
        lines.append(text)
        for code, fast in states:
            tag = f"c{code}_{fast}"
            prefix = f"x{tag}."
            found = [f"v(xs{seed}{tag}.{name[len(prefix):]})={value:.6g}" for name, value in nodes.items()
                     if name.startswith(prefix)]
            if not found:
                raise MeasureError(f"no nominal nodes for code {code} with fast {fast}")
            lines.append(state_instance(f"Xs{seed}{tag}", code, fast, f"p{seed}{tag}", f"n{seed}{tag}", cell=top))
            guesses += found
    lines += [".nodeset " + " ".join(guesses[k:k + 50]) for k in range(0, len(guesses), 50)]
    # the nodesets cost time in every iteration that grows with the deck, so decks stay small
    lines += [".options klu", ".control", "op"]
    for seed in seeds:
        for code, fast in states:
            tag = f"c{code}_{fast}"
            lines += [f"let vp = v(p{seed}{tag})", f"let vn = v(n{seed}{tag})", f"echo dac_seed {seed} {code} {fast} $&vp $&vn"]
    lines += [f"echo {sim.END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SEED_STATES_A_DECK = 3


def seed_runs(setup, vdd, nodes, seeds=SEEDS, states=SEED_STATES, size=SEED_STATES_A_DECK):
    """Levels {seed: {(code, fast): (vtrkp, vtrkn)}} from small decks run two at a time."""
    groups = [(seed, states[k:k + size]) for seed in seeds for k in range(0, len(states), size)]

    def one(group):
        seed, chunk = group
        name = f"dac_seed{seed}_{chunk[0][0]}_{chunk[0][1]}"
        return parse_seeds(sim.run(setup, name, seed_deck(setup, vdd, nodes, (seed,), chunk)), (seed,), chunk)

    found = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for part in pool.map(one, groups):
            for seed, levels in part.items():
                found.setdefault(seed, {}).update(levels)
    return found


def parse_seeds(text, seeds=SEEDS, states=SEED_STATES):
    """{seed: {(code, fast): (vtrkp, vtrkn)}} for every seed and state, or MeasureError."""
    found = {}
    for m in SEED_LEVEL.finditer(text):
        found.setdefault(int(m[1]), {})[(int(m[2]), int(m[3]))] = numbers(m, 4, 5)
    for seed in seeds:
        missing = sorted(set(states) - set(found.get(seed, {})))
        if missing:
            raise MeasureError(f"seed {seed} has no level for (code, fast) {missing[:4]}")
    return {seed: found[seed] for seed in seeds}


def seed_figures(by_seed, code=PROBE_CODE):
    """Carry steps of both outputs, by (seed, output), and the offset between the modes' levels at
    code for every seed."""
    steps, release = {}, {}
    for seed, levels in by_seed.items():
        for name, by_carry in output_steps({c: v for (c, fast), v in levels.items() if fast == 0}).items():
            steps[(seed, name)] = by_carry
        release[seed] = max(abs(levels[(code, 1)][k] - levels[(code, 0)][k]) for k in (0, 1))
    return steps, release


# Transient decks

def pwl(points, edge=EDGE_PS * 1e-12):
    """PWL text of a level held from 0 and changed at each (time, level) with a linear edge."""
    if not points:
        raise ValueError("a wave needs a starting level")
    out = [(0.0, points[0][1])]
    for time, level in points[1:]:
        if time <= out[-1][0]:
            raise ValueError("changes must come in order and an edge apart")
        out += [(time, out[-1][1]), (time + edge, level)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in out) + ")"


def transient_deck(setup, vdd, codes, fast, stop, name, max_step_ps=FINE_STEP_PS, period_ps=sim.NOMINAL_PERIOD_PS,
                   vddl=None, start=None, load=True, method="trap"):
    """Deck of the DAC with the element's load through a code schedule [(time, code)] and a fast
    schedule [(time, 0 or 1)], writing v(vtrkp) and v(vtrkn) to NAME.txt. start, a pair of
    levels, holds vtrkp and vtrkn there in the operating point that the run begins from. load
    False leaves the element out. method is the integration method."""
    if method not in ("trap", "gear"):
        raise ValueError(f"no integration method {method}")
    waves = [[(t, bits(c)[k] * vdd) for t, c in codes] for k in range(BITS)]
    lines = [f"* Cacsam tracking DAC bench, {name}", *includes(setup), *([element_load(period_ps, vddl)] if load else []),
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vfast fast 0 {pwl([(t, f * vdd) for t, f in fast])}",
             *(f"Vb{k} b{k} 0 {pwl(wave)}" for k, wave in enumerate(waves)),
             instance("Xdac", "fast", "vtrkp", "vtrkn"), *([f"Xload vtrkp vtrkn vss {LOAD_CELL}"] if load else []),
             *([f".ic v(vtrkp)={start[0]:.9g} v(vtrkn)={start[1]:.9g}"] if start else []),
             f".options noopiter gminsteps=3 method={method}", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {max_step_ps / 2:g}p {stop:g} 0 {max_step_ps:g}p",
             f"wrdata {name}.txt v(vtrkp) v(vtrkn)", "rusage time", f"echo {sim.END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def element_deck(vdd, levels, step, stop, resistance, name, max_step_ps=ELEMENT_STEP_PS,
                 period_ps=sim.NOMINAL_PERIOD_PS, vddl=None):
    """Deck of the element's load alone, each control node driven through resistance with
    PROBE_CAPACITANCE (both times the spreads) from a source that steps from levels[0] to
    levels[1] (each a pair for vtrkp and vtrkn) at step, writing v(vtrkp) and v(vtrkn) to NAME.txt."""
    sources = [f"V{node} src{node} 0 {pwl([(0.0, levels[0][k]), (step, levels[1][k])])}"
               for k, node in enumerate(("p", "n"))]
    lines = [f"* Cacsam tracking DAC bench, {name}", ".include header.spice", element_load(period_ps, vddl),
             "Vss vss 0 0", *sources,
             f"Rp srcp vtrkp {{{resistance:.6g}}}", f"Rn srcn vtrkn {{{resistance:.6g}}}",
             f"Cp vtrkp 0 {{{PROBE_CAPACITANCE:g}*c_spread}}", f"Cn vtrkn 0 {{{PROBE_CAPACITANCE:g}*c_spread}}",
             f"Xload vtrkp vtrkn vss {LOAD_CELL}", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {max_step_ps / 2:g}p {stop:g} 0 {max_step_ps:g}p",
             f"wrdata {name}.txt v(vtrkp) v(vtrkn)", "rusage time", f"echo {sim.END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path):
    """time, vtrkp and vtrkn from a wrdata file, or MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").split("\n")
    if lines[0].split() != ["time", "v(vtrkp)", "v(vtrkn)"]:
        raise MeasureError(f"{path} has no matching wrdata header")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} is truncated or ragged")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} has a time column that does not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def simulate(setup, vdd, name, codes, fast, stop, **options):
    text = sim.run(setup, name, transient_deck(setup, vdd, codes, fast, stop, name, **options))
    return read_waves(setup.folder / f"{name}.txt"), sim.cpu_seconds(text)


def step_waveforms(setup, code_from, code_to, duration_ns, period_ps=sim.NOMINAL_PERIOD_PS, vddl=None,
                   preroll_ns=20.0, hold_ns=5.0, max_step_ps=FINE_STEP_PS, reference=True, name="dac_step"):
    """vtrkp(t) and vtrkn(t) of the transistor DAC with the element's load through one code step, fast low.

    setup       a cacsam_sim.Setup, signoff's or one made for a corner; its folder takes the runs
    code_from   code held before the step, 0 to 1023
    code_to     code after the step
    duration_ns time simulated after the step
    period_ps   input period of the load's mid-node waves (element_load)
    vddl        level of those waves in V, VDDL_SHARE of vdd if None
    preroll_ns  time at code_from with fast high from the operating point, so that the element's
                start from it settles through the fast path
    hold_ns     time from fast's fall to the step
    max_step_ps largest time step
    reference   also run the same deck with code_to = code_from and take its move since the step
                out of the result (see below)
    name        run name; the hold run adds _hold

    Returns (time_s, vtrkp, vtrkn) as arrays with time 0 at the start of the code's edge. The
    samples before 0 show the level from the release on. After a release the element's DC current
    and its charge loss at the mid-node edges (see COARSE_STEP_PS) take the slow path to a level
    of their own, the release step, which it approaches with the slow time constant. The hold run
    carries the same settling, so with reference set the result is the step run less the hold
    run's change since the step, which leaves the step itself. Both runs go two at a time.
    """
    if preroll_ns <= 0 or hold_ns <= 0 or duration_ns <= 0:
        raise ValueError("the preroll, hold and duration must be positive")
    bits(code_from), bits(code_to)
    vdd = float(sim.corner_params(setup.corner)[1])
    release = preroll_ns * NS
    step = release + hold_ns * NS
    fast = [(0.0, 1), (release, 0)]
    stop = step + duration_ns * NS
    cases = {name: [(0.0, code_from), (step, code_to)] if code_to != code_from else [(0.0, code_from)]}
    if reference:
        cases[f"{name}_hold"] = [(0.0, code_from)]
    with ThreadPoolExecutor(WORKERS) as pool:
        done = {run: pool.submit(simulate, setup, vdd, run, codes, fast, stop, max_step_ps=max_step_ps,
                                 period_ps=period_ps, vddl=vddl) for run, codes in cases.items()}
        waves = {run: future.result()[0] for run, future in done.items()}
    time, vtrkp, vtrkn = waves[name]
    if reference:
        hold_time, hold_p, hold_n = waves[f"{name}_hold"]
        for value, held in ((vtrkp, hold_p), (vtrkn, hold_n)):
            drift = np.interp(time, hold_time, held) - np.interp(step, hold_time, held)
            value -= np.where(time >= step, drift, 0.0)
    keep = time >= release
    return time[keep] - step, vtrkp[keep], vtrkn[keep]


# Waveform measurements

def period_means(time, value, period, start, stop):
    """Means of value over consecutive whole periods from start to stop, as (centres, means)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("waveform is empty or garbled")
    count = int(np.floor((min(stop, time[-1]) - start) / period + 1e-6))
    if start < time[0] - 1e-15 or count < 1:
        raise MeasureError("the window holds no whole period of the waveform")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    bounds = start + period * np.arange(count + 1)
    at = np.interp(bounds, time, integral)
    return bounds[:-1] + period / 2, np.diff(at) / period


def settle_time(time, value, period, step, final, band):
    """Time from step until the mean of value over one period stays within band of final.

    The period slides in quarter periods, and the answer is the end of the last window outside
    the band less step, so it is late by at most a quarter period."""
    time = np.asarray(time, dtype=float)
    starts = np.arange(step, time[-1] - period + 1e-15, period / 4)
    if len(starts) < 8:
        raise MeasureError("the run is too short after the step")
    means = np.array([period_means(time, value, period, s, s + period)[1][0] for s in starts])
    outside = np.nonzero(np.abs(means - final) > band)[0]
    if not len(outside):
        raise MeasureError("the first period after the step is already inside the band")
    if outside[-1] == len(means) - 1:
        raise MeasureError("the mean does not stay within the band by the end of the run")
    return float(starts[outside[-1]] + period - step)


def decay_constant(time, value, period, step, final, low=0.01, high=0.5):
    """Time constant of a settling to final after step, from the log of the remaining error.

    The error of the period means is taken as a share of the step's whole size, and a line is
    fitted to its log where it lies between low and high."""
    centres, means = period_means(time, value, period, step, time[-1])
    size = final - float(np.interp(step, time, value))
    if abs(size) < 1e-4:
        raise MeasureError("the step is too small to fit")
    error = (final - means) / size
    use = (error > low) & (error < high)
    if use.sum() < 6:
        raise MeasureError("too few periods between the fit's bounds")
    slope, _ = np.polyfit(centres[use], np.log(error[use]), 1)
    if not slope < 0:
        raise MeasureError("the error does not decay")
    return float(-1 / slope)


def exponential_fit(time, value, period, step, stop):
    """Time constant, final and starting level of a first-order response to a step at step,
    fitted to the period means from step to stop with all three free."""
    from scipy.optimize import curve_fit

    centres, means = period_means(time, value, period, step, stop)
    if len(means) < 20:
        raise MeasureError("the step response is too short to fit")
    since = centres - step
    span = since[-1]

    def response(s, tau, final, start):
        return final + (start - final) * np.exp(-s / tau)

    guess = (span, means[-1] + (means[-1] - means[0]), means[0])
    try:
        (tau, final, start), _ = curve_fit(response, since, means, p0=guess, maxfev=20000)
    except RuntimeError as error:
        raise MeasureError(f"no first-order fit: {error}") from None
    size = abs(final - start)
    residual = float(np.sqrt(np.mean((response(since, tau, final, start) - means) ** 2)))
    if not tau > 0 or size < 1e-4 or residual > 0.01 * size:
        raise MeasureError("the step is not a first-order response")
    if tau > 3 * span:
        raise MeasureError(f"the fit covers {span * 1e9:.1f} ns of a {tau * 1e9:.1f} ns time constant")
    return float(tau), float(final), float(start)


def settling_fit(time, value, period, start, stop, at, tau):
    """a and b of a + b exp(-(t - at) / tau) fitted to the period means over [start, stop], for a
    node that settles with the known time constant tau: a is where it settles and b what is left
    of the move at time at."""
    centres, means = period_means(time, value, period, start, stop)
    if len(means) < 4:
        raise MeasureError("a settling level needs four or more periods")
    if not tau > 0:
        raise MeasureError(f"no settling fit with a time constant of {tau}")
    basis = np.column_stack([np.ones_like(centres), np.exp(-(centres - at) / tau)])
    (offset, size), *_ = np.linalg.lstsq(basis, means, rcond=None)
    return float(offset), float(size)


def level_before(time, value, period, start, stop, at, tau):
    """Level at time at of a node still settling with the known time constant tau, from the
    period means over [start, stop]."""
    offset, size = settling_fit(time, value, period, start, stop, at, tau)
    return offset + size


def release_figures(time, value, period, release, fast_tau, slow_tau, wait, before=RELEASE_BEFORE_NS,
                    after=RELEASE_AFTER_NS):
    """Settled move of value across fast's fall at release, and the part of it still to come wait
    after the fall. The level before is the fast path's settling curve at the fall, and the slow
    path's settling curve after it gives the settled level and the rest at release + wait."""
    if not after[0] > 0 or wait < after[0] * NS:
        raise MeasureError("the slow fit must start after the fall and before the end of the wait")
    ahead = level_before(time, value, period, release + before[0] * NS, release + before[1] * NS, release, fast_tau)
    settled, left = settling_fit(time, value, period, release + after[0] * NS, release + after[1] * NS, release,
                                 slow_tau)
    return settled - ahead, -left * float(np.exp(-wait / slow_tau))


def settle_cycles(path=LOGIC):
    """SETTLE_CYCLES as the logic's top module sets it by default."""
    path = Path(path)
    text = path.read_text(errors="replace") if path.is_file() else ""
    found = re.findall(r"\bparameter\s+(?:int\s+)?(?:unsigned\s+)?SETTLE_CYCLES\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1 or int(found[0]) < 1:
        raise MeasureError(f"{path} sets no single SETTLE_CYCLES")
    return int(found[0])


def settle_wait(cycles):
    """The logic's gated wait after fast falls, in s, at the fastest input."""
    if cycles < 1:
        raise ValueError("the wait needs at least one cycle")
    return cycles * INPUTS_A_LOGIC_CYCLE * FASTEST_PERIOD


# Runs


def fast_schedule():
    """Full-scale steps up and down with fast high, then the step to RELEASE_CODE:
    (codes, fast, stop, steps as (time, end), settled time)."""
    up, down = FAST_STEP_NS * NS, (FAST_STEP_NS + FAST_HALF_NS) * NS
    last = down + FAST_HALF_NS * NS
    settled = last + RELEASE_START_NS * NS
    codes = [(0.0, 0), (up, TOP), (down, 0), (last, RELEASE_CODE)]
    return codes, [(0.0, 1)], settled + PERIOD, [(up, down), (down, last)], settled


def release_schedule(edge):
    """fast's fall at a rising or falling edge of the true mid node, RELEASE_LEAD_NS or half a
    period later into a run that starts settled at RELEASE_CODE: (codes, fast, stop, release time)."""
    if edge not in ("rising", "falling"):
        raise ValueError(f"no release at a {edge} edge")
    release = RELEASE_LEAD_NS * NS + (PERIOD / 2 if edge == "falling" else 0.0)
    return [(0.0, RELEASE_CODE)], [(0.0, 1), (release, 0)], release + RELEASE_AFTER_NS[1] * NS, release


def settled_start(waves, at):
    """vtrkp and vtrkn of a run at time at, a whole number of periods in, where a release run
    takes up the same phase of the mid-node waves."""
    time, vtrkp, vtrkn = waves
    if abs(at / PERIOD - round(at / PERIOD)) > 1e-6 or not time[0] <= at <= time[-1]:
        raise MeasureError("the settled start must lie on a period boundary inside the run")
    return float(np.interp(at, time, vtrkp)), float(np.interp(at, time, vtrkn))


def fast_figures(waves, lsb, steps):
    """Settling time to within FAST_BAND_LSB and decay constant of each full-scale step."""
    time, vtrkp, vtrkn = waves
    out = []
    for step, end in steps:
        for value in (vtrkp, vtrkn):
            final = float(np.mean(period_means(time, value, PERIOD, end - FAST_FINAL_NS * NS, end)[1]))
            out.append((settle_time(time[time <= end], value[time <= end], PERIOD, step, final, FAST_BAND_LSB * lsb),
                        decay_constant(time[time <= end], value[time <= end], PERIOD, step, final)))
    return max(s for s, _ in out), max(t for _, t in out)


def element_capacitance(tau, resistance, capacitance=PROBE_CAPACITANCE):
    """The element's capacitance from the time constant that it gives behind resistance and capacitance."""
    value = tau / resistance - capacitance
    if not value > 0:
        raise MeasureError("the element adds no capacitance")
    return value


def c_spread_of(setup):
    return float(sim.corner_params(setup.corner)[3]["c_spread"])


def simulate_element(setup, vdd, name, levels, step, stop, resistance, max_step_ps=ELEMENT_STEP_PS):
    text = sim.run(setup, name, element_deck(vdd, levels, step, stop, resistance, name, max_step_ps))
    return read_waves(setup.folder / f"{name}.txt"), sim.cpu_seconds(text)


def slow_taus(dac, element, resistance, c_spread, step=SLOW_STEP_NS * NS):
    """Slow time constants {output: (tau, element capacitance)} from the two slow runs.

    The slow path is linear (the ladder, its capacitor and the open boost switch), so its time
    constant with the element is the DAC's own plus its output resistance times the
    element's capacitance. dac holds the waves of the transistor DAC stepping without the element,
    element those of the element alone taking the same step behind resistance and
    PROBE_CAPACITANCE times c_spread."""
    out = {}
    for k, name in enumerate(("vtrkp", "vtrkn")):
        own = exponential_fit(dac[0], dac[k + 1], PERIOD, step, dac[0][-1])[0]
        loaded = exponential_fit(element[0], element[k + 1], PERIOD, step, element[0][-1])[0]
        capacitance = element_capacitance(loaded, resistance, PROBE_CAPACITANCE * c_spread)
        out[name] = (own + resistance * capacitance, capacitance)
    return out


def element_currents(element, sources, resistance, step=SLOW_STEP_NS * NS):
    """DC current of the element into vtrkp and vtrkn {output: A}, from where the element-alone
    run settles against the levels of its sources after the step (a pair)."""
    out = {}
    for k, name in enumerate(("vtrkp", "vtrkn")):
        final = exponential_fit(element[0], element[k + 1], PERIOD, step, element[0][-1])[1]
        out[name] = (final - sources[k]) / resistance
    return out


def transients(setup, vdd, lsb, levels, resistance, wait, edges=RELEASE_EDGES[:1], coarse=COARSE_STEP_PS,
               fine=FINE_STEP_PS, element_step=ELEMENT_STEP_PS):
    """The fast run and the two slow runs, then the release runs from the fast run's settled end,
    two at a time. wait is the logic's gated wait after a release."""
    fast_codes, fast_fast, fast_stop, fast_steps, settled = fast_schedule()
    step = SLOW_STEP_NS * NS
    slow_codes = [(0.0, SLOW_CODE), (step, SLOW_CODE + SLOW_CODES)]
    slow_levels = (levels[(SLOW_CODE, 0)][:2], levels[(SLOW_CODE + SLOW_CODES, 0)][:2])
    # Trap stalls at ff on the code's edge in the DAC-alone run at 200 ps, with a time step that
    # falls to 1e-22 s, where gear at 200 ps and trap at 20 ps agree on the time constant to 0.01%.
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {"dac_fast": pool.submit(simulate, setup, vdd, "dac_fast", fast_codes, fast_fast, fast_stop,
                                        max_step_ps=coarse),
                "dac_slow_alone": pool.submit(simulate, setup, vdd, "dac_slow_alone", slow_codes, [(0.0, 0)],
                                              step + SLOW_DAC_NS * NS, max_step_ps=DAC_ALONE_STEP_PS, load=False,
                                              method="gear"),
                "dac_slow_element": pool.submit(simulate_element, setup, vdd, "dac_slow_element", slow_levels, step,
                                                step + SLOW_ELEMENT_NS * NS, resistance, element_step)}
        runs = {name: future.result() for name, future in jobs.items()}
        start = settled_start(runs["dac_fast"][0], settled)
        cases = {edge: release_schedule(edge) for edge in edges}
        done = {edge: pool.submit(simulate, setup, vdd, f"dac_release_{edge}", codes, fast, stop, max_step_ps=fine,
                                  start=start) for edge, (codes, fast, stop, _) in cases.items()}
        runs.update({f"dac_release_{edge}": future.result() for edge, future in done.items()})
    settle, fast_tau = fast_figures(runs["dac_fast"][0], lsb, fast_steps)
    taus = slow_taus(runs["dac_slow_alone"][0], runs["dac_slow_element"][0], resistance, c_spread_of(setup))
    currents = element_currents(runs["dac_slow_element"][0], slow_levels[1], resistance)
    moves = {}
    for edge, (*_, at) in cases.items():
        time, vtrkp, vtrkn = runs[f"dac_release_{edge}"][0]
        for output, value in (("vtrkp", vtrkp), ("vtrkn", vtrkn)):
            moves[(edge, output)] = release_figures(time, value, PERIOD, at, fast_tau, taus[output][0], wait)
    return {"settle": settle, "fast_tau": fast_tau, "moves": moves, "taus": taus, "currents": currents,
            "cpu": {name: cpu for name, (_, cpu) in runs.items()}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0v70_25c"))
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--coarse-step-ps", type=float, default=COARSE_STEP_PS, help="largest step of the fast and slow runs")
    parser.add_argument("--fine-step-ps", type=float, default=FINE_STEP_PS, help="largest step of the release runs")
    parser.add_argument("--element-step-ps", type=float, default=ELEMENT_STEP_PS,
                        help="largest step of the element-alone run")
    parser.add_argument("--all-releases", action="store_true", help="releases at both mid-node edges, not only the rising one")
    parser.add_argument("--skip-transients", action="store_true", help="operating points and seeds only")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "track_dac" / args.corner).resolve()
    try:
        setup = sim.setup(folder, args.corner)
        vdd = float(sim.corner_params(setup.corner)[1])
        cycles = settle_cycles()
        wait = settle_wait(cycles)
        levels, probe, nodes = static_runs(setup, vdd)
        result = static_figures(levels, probe, vdd)
        by_seed = seed_runs(setup, vdd, nodes)
        steps, settled = seed_figures(by_seed)
        steps.update({("nominal", name): by_carry for name, by_carry in result["carry_steps"].items()})
        backward, where = backward_step(steps)
        lsb = result["lsb_mv"] * 1e-3
        if not args.skip_transients:
            dynamic = transients(setup, vdd, lsb, levels, result["output_resistance_kohm"] * 1e3, wait,
                                 RELEASE_EDGES if args.all_releases else RELEASE_EDGES[:1],
                                 args.coarse_step_ps, args.fine_step_ps, args.element_step_ps)
    except (sim.SimError, MeasureError, ValueError) as error:
        print(f"track DAC bench failed: {error}", file=sys.stderr)
        return 1

    carry = result.pop("carry_steps")["vtrkp"]
    print("# carry steps of vtrkp (LSB): " + ", ".join(f"{c}: {s:.3f}" for c, s in carry.items()))
    every = [s for by_carry in steps.values() for s in by_carry.values()]
    print(f"# over {len(SEEDS)} seeds and the nominal DAC, both outputs: carry steps from {min(every):.3f} to {max(every):.3f} LSB"
          + (f", the largest step back at carry {where[1]} of {where[0][1]} in seed {where[0][0]}" if where else ""))
    print(f"lsb_mv = {result['lsb_mv']:.4f}")
    print(f"backward_step_lsb = {backward:.4f}")
    print(f"smallest_carry_step_lsb = {min(every):.4f}")
    print(f"largest_carry_step_lsb = {max(every):.4f}")
    print(f"complement_error_mv = {result['complement_error_mv']:.4f}")
    print(f"static_power_uw = {result['static_power_uw']:.3f}")
    print(f"output_resistance_kohm = {result['output_resistance_kohm']:.3f}")
    print(f"output_resistance_fast_kohm = {result['output_resistance_fast_kohm']:.4f}")
    print(f"mode_offset_mv = {max(result['mode_offset_mv'], max(settled.values()) * 1e3):.4f}")
    if not args.skip_transients:
        moves = dynamic["moves"]
        for (edge, name), (step, left) in moves.items():
            print(f"# release at a {edge} mid-node edge, {name}: settles {step * 1e3:+.4f} mV away, "
                  f"{left * 1e3:+.4f} mV still to come after the wait")
        taus = {name: tau for name, (tau, _) in dynamic["taus"].items()}
        print(f"slow_tau_ns = {max(taus.values()) / NS:.2f}")
        print(f"slow_tau_vtrkp_ns = {taus['vtrkp'] / NS:.2f}")
        print(f"slow_tau_vtrkn_ns = {taus['vtrkn'] / NS:.2f}")
        print(f"element_capacitance_pf = {dynamic['taus']['vtrkp'][1] * 1e12:.4f}")
        print(f"element_capacitance_vtrkn_pf = {dynamic['taus']['vtrkn'][1] * 1e12:.4f}")
        print(f"element_current_vtrkp_na = {dynamic['currents']['vtrkp'] * 1e9:.2f}")
        print(f"element_current_vtrkn_na = {dynamic['currents']['vtrkn'] * 1e9:.2f}")
        print(f"fast_tau_ns = {dynamic['fast_tau'] / NS:.3f}")
        print(f"fast_settle_ns = {dynamic['settle'] / NS:.2f}")
        print(f"settle_cycles = {cycles}")
        print(f"release_wait_ns = {wait / NS:.2f}")
        print(f"release_settled_step_mv = {max(abs(step) for step, _ in moves.values()) * 1e3:.4f}")
        print(f"release_step_mv = {max(abs(left) for _, left in moves.values()) * 1e3:.4f}")
        print("# transient CPU seconds: " + ", ".join(f"{name} {cpu:.1f}" for name, cpu in dynamic["cpu"].items()))
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
