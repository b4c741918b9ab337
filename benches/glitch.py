#!/usr/bin/env python3
"""Glitch bench: output pulses of the whole IP on transistors across carries, mode and enable
changes, a chip reset and a stopped reference.

Each run simulates the whole analog IP with the logic in d_cosim (benches/cosim/glitch_cosim.sv)
and 10 fF on every output. The wrapper boots the logic on its own clock into lock with the lock
pattern and alternating decisions, so the sequencer opens the outputs itself, then ramps the fine
code to one end and hands over to the divider's clock two edges before a carry. Every run starts
with that carry and then takes its own events:

| Run | Carry | Code delay | Events after the carry |
|---|---|---|---|
| reset | up | 0 | chip reset (rst_n_in low) while locked, until the codes are back at minimum delay |
| modes | down | T/4 | hold on, hold off into bypass, a manual fine change of four steps at four code delays, a manual coarse change that the logic gates, and the outputs opening again |
| stop_high | up | T/2 | the reference stopped high, found lost, and its return |
| stop_low | down | 3T/4 | the reference stopped low, found lost, and its return |

The code delay moves the code lines by a stated amount after clk_logic, so the carries and fine
steps land at different phases of the input. It stands for the logic's clock-to-output and route.
Enable changes come from the sequencer (the gated coarse change, the reset) and from the
housekeeping side (the loss), and each one reaches eight buffers whose taps are T/8 apart.

What is not simulated: the specification's reference loss lasts 1 us, and we simulate a stop of
6 ns (STOP_PS), with clk_hk held by the wrapper so that the loss is found about 4 ns into it.
Once the outputs are gated nothing moves in the IP but the divider's dynamic nodes, and the div4
bench holds those through a 1 us stop. The relock after the return and the outputs opening after
it take 32 logic cycles of lock and are not simulated. The outputs opening on a clk_logic edge is
covered by the modes run. Writes to the enable register are not simulated either, because they
reach the buffers through the same sequencer flop as the gated coarse change.
"""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim  # noqa: E402
import loop_measure as lm  # noqa: E402
import mismatch  # noqa: E402
import outbuf  # noqa: E402

ROOT = cacsam_sim.ROOT
KIT_INVERTER = "INVx2_ASAP7_75t_R"
PERIOD_PS = 500.0
EDGE_PS = 15.0
FIRST_EDGE_PS = 100.0
HANDOVER_PS = 3000
# Largest time step. Against a 0.8 ps run of the reset run at tt, the 280 pulse widths after the
# hand-over moved by 0.05% of T at most, for a third of the CPU time.
STEP_PS = 3.0
JOBS = 3
EXCURSION_EDGES = 4
LINE_FINE_CODES = (0, 64, 127)

# Boot and carry: the fine code is ramped from RAMP_FROM to RAMP_TO after lock, and the coarse
# code is the one whose delay at RAMP_TO is nearest T, so tap 8 is close to lock at the carry.
RAMP = {"up": (1, 116, 124), "down": (2, 11, 3)}

# Reference stop, after the carry and a few cycles to see it. The wrapper speeds clk_hk up once
# clk_logic has been still for 3 ns, so the loss is found about 4 ns into the stop.
# The wrapper starts clk_hk two clk_logic edges after the carry, which comes two edges after the
# hand-over, so at the divider's latest phase it waits for an edge four logic cycles after
# HANDOVER_PS. The stop keeps every input edge up to there and a period more. A stop at 10.15 ns
# dropped that edge at ss with the twelve-stage line, and the wrapper never started clk_hk.
STOP_START_PS = 11150.0
STOP_PS = 6000.0
HK_LIMIT_PS = 5000
RESET_DELAY_PS = 170
# A run with --carry-only ends about 6 ns after its carry, well inside this limit.
CARRY_ONLY_LIMIT_PS = 20000.0


@dataclass
class Run:
    name: str
    ramp: str
    code_delay_ps: int
    script: int
    stop: str = ""
    limit_ps: float = 60000.0


RUNS = [
    Run("modes", "down", 125, 1, limit_ps=70000.0),
    Run("reset", "up", 0, 3, limit_ps=30000.0),
    Run("stop_high", "up", 250, 2, stop="high", limit_ps=30000.0),
    Run("stop_low", "down", 375, 2, stop="low", limit_ps=30000.0),
]
EVENTS = {0: ["carry"], 1: ["carry", "hold", "bypass_fine", "enable_off", "enable_on"], 2: ["carry", "lost", "return"],
          3: ["carry", "reset", "minimum_delay"]}

CODE_LINES = [f"m{k}" for k in range(7, 0, -1)] + [f"u{k}" for k in range(15, 0, -1)]
COARSE_LINES = [f"c{k}" for k in range(5, -1, -1)]
PHASES = [f"ph{k}" for k in range(1, 9)]


class BenchError(RuntimeError):
    pass


# Measurements

def read_run(path):
    """Columns of one run's waveform file; a missing or garbled file fails."""
    names = (["v(xana.tap0)", "v(xana.tap8)", "v(rst_n_in)", "v(done)"] + [f"v({name})" for name in PHASES]
             + [f"v({name})" for name in COARSE_LINES + CODE_LINES])
    return outbuf.load_wrdata(path, names)


def pulse_figures(t, outs, vdd, start):
    """Narrowest high or low pulse after start in percent of T, and the runt count.

    Every output must toggle after start, because a run whose outputs stayed gated would show
    no narrow pulse at all.
    """
    t = np.asarray(t, float)
    for k, v in enumerate(outs):
        rises = outbuf.crossings(t[t >= start], np.asarray(v, float)[t >= start], vdd / 2)
        if len(rises) < 2:
            raise outbuf.MeasureError(f"output {k + 1} does not toggle after {start * 1e9:.2f} ns")
    return outbuf.gate_figures(t, outs, vdd, PERIOD_PS * 1e-12, start)


def first_change(t, lines, vdd, start):
    """First time after start at which any of the lines crosses vdd/2, or None."""
    times = [edge for v in lines for rising in (True, False)
             for edge in outbuf.crossings(t, v, vdd / 2, rising) if edge > start]
    return min(times) if times else None


def carry_excursion(t, tap0, tap8, coarse_lines, vdd, start):
    """Signed excursion (ps) of tap 8 across the first coarse change after start.

    The phase error is the nearest tap 0 edge minus the tap 8 edge, positive when tap 8 is early.
    The excursion is the error of the first EXCURSION_EDGES tap 8 edges after the change, less the
    mean error of the tap 8 edges between start and the change, taken where it is largest.
    """
    t = np.asarray(t, float)
    change = first_change(t, coarse_lines, vdd, start)
    if change is None:
        raise outbuf.MeasureError("the coarse code never changes after the start")
    # only the edges around the carry, because a later stop leaves tap 8 edges without a ref edge
    stop = change + (EXCURSION_EDGES + 1) * PERIOD_PS * 1e-12
    ref = outbuf.crossings(t, tap0, vdd / 2)
    fb = outbuf.crossings(t, tap8, vdd / 2)
    try:
        times, errors = lm.phase_errors(fb[(fb > start) & (fb < stop)], ref[ref < stop + PERIOD_PS * 1e-12],
                                        PERIOD_PS * 1e-12)
    except lm.MeasureError as error:
        raise outbuf.MeasureError(str(error)) from None
    before = errors[times < change]
    after = errors[times >= change][:EXCURSION_EDGES]
    if before.size < 2 or after.size < EXCURSION_EDGES:
        raise outbuf.MeasureError("too few tap 8 edges on one side of the carry")
    deviation = after - before.mean()
    return float(deviation[np.argmax(np.abs(deviation))]) * 1e12, change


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


def worst(results):
    """Narrowest pulse, total runts and the largest excursion in size (with its sign) over runs."""
    if not results:
        raise outbuf.MeasureError("no run to judge")
    narrowest = min(result["min_pulse_pct"] for result in results)
    runts = sum(result["runt_count"] for result in results)
    excursions = [result["excursion_ps"] for result in results]
    largest = excursions[int(np.argmax(np.abs(excursions)))]
    return narrowest, runts, largest


def events(text):
    """Event times (s) that the wrapper printed, by name."""
    found = {}
    for name, time in re.findall(r"(?m)^glitch_(handover|event \w+) (\d+)\s*$", text):
        found[name.replace("event ", "")] = int(time) * 1e-12
    return found


def carry_only(runs):
    """The same runs with the wrapper's carry-only script: the carry, two logic edges and the end."""
    return [dataclasses.replace(run, script=0, stop="", limit_ps=CARRY_ONLY_LIMIT_PS) for run in runs]


# Lock point

def presets(table_rows, band, period_ps=PERIOD_PS):
    """Coarse codes for the carries up and down: the delay at the ramp's end nearest T.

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
    for direction, (_, _, end) in RAMP.items():
        delay = float(np.interp(end, fines, delays))
        shift = int(np.clip(np.round((period_ps - delay) / step), -band, 62 - band))
        chosen[direction] = band + shift
    return chosen, step


# Deck

def compile_logic(setup, run, preset_coarse):
    ramp, start, end = RAMP[run.ramp]
    image = setup.folder / "glitch_cosim.vvp"
    sources = [ROOT / "benches" / "cosim" / "glitch_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    parameters = {"PRESET_COARSE": preset_coarse, "PRESET_FINE": start, "RAMP": ramp, "RAMP_TO": end,
                  "SCRIPT": run.script, "HANDOVER_PS": HANDOVER_PS, "CODE_DELAY": run.code_delay_ps,
                  "HK_LIMIT": HK_LIMIT_PS, "RESET_DELAY": RESET_DELAY_PS}
    command = ["iverilog", "-g2012", "-s", "glitch_cosim", "-o", str(image)]
    command += [f"-Pglitch_cosim.{key}={value}" for key, value in parameters.items()]
    done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image.name


def stop_span(stop):
    begin = STOP_START_PS + (PERIOD_PS / 2 if stop == "low" else 0.0)
    return begin, begin + STOP_PS


def clock_edges(stop, limit_ps):
    """Input edges (ps, level) at T up to limit_ps. A stop drops every edge in its span, starting
    just after a rising edge for a stop high and just after a falling one for a stop low."""
    begin, end = stop_span(stop)
    edges, level, rise = [], False, FIRST_EDGE_PS
    while rise < limit_ps:
        for time, high in ((rise, True), (rise + PERIOD_PS / 2, False)):
            if (stop and begin <= time < end) or high == level:
                continue
            edges.append((time, high))
            level = high
        rise += PERIOD_PS
    return edges


def clock_pwl(edges, inverted):
    """PWL of the input edges with EDGE_PS transitions, inverted for the driver that follows."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [f"0 {low}"]
    for time, rising in edges:
        before, after = (low, high) if rising else (high, low)
        points += [f"{time:g}p {before}", f"{time + EDGE_PS:g}p {after}"]
    return "PWL(" + " ".join(points) + ")"


def stimuli(run, step_ps):
    """Time step and limit of one run, and the input pair where the run stops the reference."""
    lines = [f".param step={step_ps:g}p run_limit={run.limit_ps:g}p"]
    if run.stop:
        edges = clock_edges(run.stop, run.limit_ps)
        lines += [".param clock_stop=1", f"Vin_p drive_p 0 {clock_pwl(edges, True)}",
                  f"Vin_n drive_n 0 {clock_pwl(edges, False)}"]
    return "\n".join(lines)


def run_checked(setup, name, text, boot_end, largest):
    """cacsam_sim.run, letting through the shim's time reversals that change nothing.

    Icarus can't step back when ngspice rejects a step just after one of the wrapper's own timer
    events (a delayed code line, a clk_hk edge). Before boot_end (s) nothing is measured and the
    analog is still settling, so any reversal there passes. After it a reversal passes when it is
    no longer than largest (s), the run's largest step: it moves a wrapper event that much, and
    those events are placed to tens of picoseconds while every figure comes from the waveforms.
    Any other error still fails.
    """
    try:
        return cacsam_sim.run(setup, name, text)
    except cacsam_sim.SimError:
        log = (setup.folder / f"{name}.log").read_text(errors="replace")
        bad = [line for line in log.split("\n") if cacsam_sim.ERROR.search(line)]
        reversals = [mismatch.REVERSAL.search(line) for line in bad]
        if (not bad or not all(reversals) or not re.search(rf"(?m)^{cacsam_sim.END_MARK}\s*$", log)
                or any(float(m[1]) >= boot_end and float(m[1]) - float(m[2]) > largest for m in reversals)):
            raise
        return log


def simulate(setup, run, preset_coarse, step_ps):
    """One run in its own folder. A run that stalls with a time step too small is made once
    more with a step a fifth smaller, and fails if that stalls too."""
    compile_logic(setup, run, preset_coarse)
    name = f"glitch_{run.name}"
    try:
        text = run_checked(setup, name, cacsam_sim.plain_deck("glitch", stimuli(run, step_ps)), HANDOVER_PS * 1e-12,
                           step_ps * 1e-12)
    except cacsam_sim.SimError as error:
        if "Timestep too small" not in str(error):
            raise
        step_ps *= 0.8
        text = run_checked(setup, name, cacsam_sim.plain_deck("glitch", stimuli(run, step_ps)), HANDOVER_PS * 1e-12,
                           step_ps * 1e-12)
    return text, setup.folder / "glitch.txt", step_ps


def analyse(run, text, path, vdd):
    found = events(text)
    missing = [name for name in ["handover"] + EVENTS[run.script] if name not in found]
    if missing:
        raise BenchError(f"run {run.name}: the wrapper never reached {', '.join(missing)}")
    data = read_run(path)
    t = data["time"]
    if data["v(done)"][-1] < vdd / 2:
        raise BenchError(f"run {run.name} reached its {run.limit_ps / 1e3:g} ns limit before its last event")
    start = found["handover"]
    outs = [data[f"v({name})"] for name in PHASES]
    narrowest, runts = pulse_figures(t, outs, vdd, start)
    excursion, change = carry_excursion(t, data["v(xana.tap0)"], data["v(xana.tap8)"],
                                        [data[f"v({name})"] for name in COARSE_LINES], vdd, start)
    result = {"min_pulse_pct": narrowest, "runt_count": runts, "excursion_ps": excursion,
              "carry_ns": change * 1e9, "end_ns": t[-1] * 1e9}
    if run.script == 3:
        result["reset_lead_ns"] = reset_lead(t, outs, [data[f"v({name})"] for name in COARSE_LINES + CODE_LINES],
                                             data["v(rst_n_in)"], vdd)
    return result


def run_one(corner, folder, run, preset_coarse, vdd, step_ps):
    """One run in a worker process of its own, so that its CPU time is that of its own children."""
    before = cacsam_sim.cpu_minutes()
    setup = cacsam_sim.setup(folder / run.name, corner, kit_cells=[KIT_INVERTER])
    text, path, step_ps = simulate(setup, run, preset_coarse, step_ps)
    result = analyse(run, text, path, vdd)
    result["cpu_minutes"] = cacsam_sim.cpu_minutes() - before
    result["step_ps"] = step_ps
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--runs", help="comma-separated run names (default: all)")
    parser.add_argument("--step", type=float, default=STEP_PS, help="largest time step in ps")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs simulated at once")
    parser.add_argument("--carry-only", action="store_true",
                        help="each chosen run makes its carry and stops, without its own events")
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "glitch" / corner)
    setup = cacsam_sim.setup(folder, corner, kit_cells=[KIT_INVERTER])
    vdd = cacsam_sim.corner_params(setup.corner)[1]
    runs = RUNS if not args.runs else [run for run in RUNS if run.name in args.runs.split(",")]
    if not runs:
        raise BenchError(f"no run named {args.runs}")
    if args.carry_only:
        runs = carry_only(runs)

    import line
    table = line.characterise_bands(setup, [PERIOD_PS], LINE_FINE_CODES, name="glitch_line")
    chosen, step = presets(table.rows, table.bands[PERIOD_PS])
    characterise_minutes = cacsam_sim.cpu_minutes()
    print(f"* band {table.bands[PERIOD_PS]}, coarse step {step:.1f} ps; carries up from coarse {chosen['up']}, "
          f"down from coarse {chosen['down']}; largest time step {args.step:g} ps")

    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(run_one, setup.corner, folder, run, chosen[run.ramp], vdd, args.step) for run in runs]
        results = [future.result() for future in futures]
    for run, result in zip(runs, results):
        details = ", ".join(f"{key} {value:.4g}" for key, value in result.items())
        print(f"* run {run.name}: carry {run.ramp} at a code delay of {run.code_delay_ps} ps; {details}")

    narrowest, runts, excursion = worst(results)
    figures = [("min_pulse_pct", narrowest), ("runt_count", runts), ("carry_excursion_ps", abs(excursion)),
               ("carry_excursion_signed_ps", excursion)]
    figures += [(f"{run.name}_min_pulse_pct", result["min_pulse_pct"]) for run, result in zip(runs, results)]
    figures += [(f"{run.name}_excursion_ps", result["excursion_ps"]) for run, result in zip(runs, results)]
    figures += [(f"{run.name}_cpu_minutes", result["cpu_minutes"]) for run, result in zip(runs, results)]
    figures += [("reset_lead_ns", result["reset_lead_ns"]) for result in results if "reset_lead_ns" in result]
    figures += [("characterise_cpu_minutes", characterise_minutes)]
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cacsam_sim.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (cacsam_sim.SimError, outbuf.MeasureError, BenchError) as error:
        print(f"glitch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
