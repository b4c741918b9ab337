#!/usr/bin/env python3
"""Mismatch bench: output spacing and static phase error of the whole analog IP over fixed seeds."""

import argparse
import hashlib
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
import line as line_bench  # noqa: E402
import loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_0v70_25c"
PERIOD_PS = sim.NOMINAL_PERIOD_PS
STAGES = 8

SEEDS = 30
FIRST_SEED = 7001

# Seed 7029 as it was drawn in netlist order, before the draws were keyed by instance path. Its
# detector flipped at 4 sigma of the other seeds, so it stays in the run beside the keyed seeds.
NAMED_SEED = 7029
NAMED_NAME = "first_draws_7029"
NAMED_CASE = ROOT / "benches" / "mismatch_first_draws_7029.txt"
WORKERS = 3
MISMATCH_AVT = 1.2e-3 * 1e-6          # V·m
FIN_WIDTH = 70.5e-9

# Nominal lock point, the loop bench's: the DAC where the logic's placement and tracking leave it,
# and the band's fine code that spans T there. Every seed runs there, and its spacings are then
# scaled to its own pair of codes that span T, with the fine step measured on the nominal IP.
SLOPE_CODES = 8
MAX_CODE_DISTANCE = 16

FIRST_EDGE_PS = 100.0
EDGES = 11
FIRST_MEASURED_EDGE = 2
# 2 ps steps moved no stage delay by more than 0.04 ps against 1 ps steps in a nominal run,
# and take two thirds of the time.
MAX_STEP_PS = 2.0
FIRST_SEARCH_STEP_PS = 4.0
LAST_SEARCH_STEP_PS = 0.125
MAX_BRACKET_PS = 1.0
GRANT_WAIT_PS = 200.0

# Nodes read back, in this order. Stage delays are taken where the true rails cross vddl/2,
# and buffer delays from there to the outputs. The restorer switches on its true rail alone,
# so a skew between the two rails of a stage reaches the outputs in full. Measured at the
# differential crossing it would be booked to the buffers instead.
RAILS = [f"xana.t{k}p" for k in range(STAGES + 1)]
OUTPUTS = ["xana.out0"] + [f"ph{k}" for k in range(1, STAGES + 1)]
DETECTOR = ["xana.tap0", "xana.tap8", "xana.xbbpd.late_g", "xana.xbbpd.early_g"]
VDDL = "xana.xline.vddl"
ELEMENT = ["xana.vtrkp", "xana.vtrkn"]
VECTORS = [f"v({name})" for name in RAILS + OUTPUTS + DETECTOR + [VDDL] + ELEMENT]


class MeasureError(RuntimeError):
    pass


class BracketError(MeasureError):
    pass


# Waveform measurements

def rising_edges(time, value, level):
    """Rising crossings of level, linearly interpolated."""
    try:
        return line_bench.rising_crossings(time, np.asarray(value, dtype=float) - level)
    except line_bench.MeasureError as error:
        raise MeasureError(str(error)) from None


def follow(launch, later):
    """For each launch time, the first time in later after it."""
    later = np.asarray(later, dtype=float)
    out = []
    for start in launch:
        after = later[later > start]
        if not len(after):
            raise MeasureError(f"no edge follows the one at {start * 1e12:.1f} ps")
        out.append(after[0])
    return np.array(out)


def edge_table(taps, outputs, start=0.0):
    """Tap and output times of every edge launched at tap 0 after start, one row an edge.

    taps[k] holds the rising times of tap k (its true rail) and outputs[k] those of its buffer
    output (out0, ph1 to ph8). Each edge is followed stage by stage, and the edges that leave the record first are dropped.
    """
    if len(taps) != STAGES + 1 or len(outputs) != STAGES + 1:
        raise MeasureError("need nine taps and nine outputs")
    tap_rows, out_rows = [], []
    for launch in np.asarray(taps[0], dtype=float):
        if launch < start:
            continue
        try:
            row = [launch]
            for k in range(1, STAGES + 1):
                row.append(follow([row[-1]], taps[k])[0])
            out = [follow([row[k]], outputs[k])[0] for k in range(STAGES + 1)]
        except MeasureError:
            break
        tap_rows.append(row)
        out_rows.append(out)
    if not tap_rows:
        raise MeasureError("no edge passes the line and its buffers")
    return np.array(tap_rows), np.array(out_rows)


def decisions(tap0, tap8, late, early):
    """Phase error (tap 8 minus the next tap 0) and decision (+1 late, -1 early, 0 none or both) of each pair.

    Pair j is the tap 8 edge j and the tap 0 edge that follows it. Its grant is the one that rises
    between the earlier edge of the pair and the earlier edge of the next pair.
    """
    tap0 = np.asarray(tap0, dtype=float)
    tap8 = np.asarray(tap8, dtype=float)
    phases, firsts = [], []
    for edge in tap8:
        nearest = tap0[np.argmin(np.abs(tap0 - edge))]
        phases.append(edge - nearest)
        firsts.append(min(edge, nearest))
    # the last window closes where the next pair would start, so a later grant is not counted
    close = firsts[-1] + 0.8 * (firsts[-1] - firsts[-2]) if len(firsts) > 1 else np.inf
    bounds = np.append(firsts, close)
    late_count = np.histogram(np.asarray(late, dtype=float), bins=bounds)[0]
    early_count = np.histogram(np.asarray(early, dtype=float), bins=bounds)[0]
    sign = np.where((late_count == 1) & (early_count == 0), 1, np.where((early_count == 1) & (late_count == 0), -1, 0))
    return np.array(phases), sign


def flip_point(phases, signs, max_bracket=MAX_BRACKET_PS * 1e-12):
    """Phase at which the detector turns from early to late, from decided pairs.

    Fails when a pair is undecided, when the two sides overlap, or when the bracket is wider than
    max_bracket.
    """
    phases = np.asarray(phases, dtype=float)
    signs = np.asarray(signs)
    if phases.shape != signs.shape or not len(phases):
        raise MeasureError("no decided pairs")
    if np.any(signs == 0):
        raise MeasureError(f"{int(np.sum(signs == 0))} pairs have no single decision")
    if not np.any(signs == 1) or not np.any(signs == -1):
        raise BracketError("the decisions never change sign, so the search missed the flip")
    high = float(np.min(phases[signs == 1]))
    low = float(np.max(phases[signs == -1]))
    if low >= high:
        raise MeasureError(f"early at {low * 1e12:.3f} ps and late at {high * 1e12:.3f} ps overlap")
    if high - low > max_bracket:
        raise BracketError(f"the flip is bracketed only to {(high - low) * 1e12:.3f} ps")
    return 0.5 * (low + high), high - low


def spacings(stage_delays, gate_delays, line_delay, period):
    """Eight output spacings (ph1 to ph2 ... ph8 to the next ph1) with the line scaled to line_delay.

    stage_delays[k - 1] is tap k - 1 to tap k and gate_delays[k] is tap k to its output. A fine code
    moves every stage through the shared vddl, so the measured stage delays are scaled alike.
    """
    stage_delays = np.asarray(stage_delays, dtype=float)
    gate_delays = np.asarray(gate_delays, dtype=float)
    if stage_delays.shape != (STAGES,) or gate_delays.shape != (STAGES + 1,):
        raise MeasureError("need eight stage delays and nine gate delays")
    scaled = stage_delays * line_delay / stage_delays.sum()
    inner = scaled[1:] + gate_delays[2:] - gate_delays[1:-1]
    wrap = period - (scaled[1:].sum() + gate_delays[STAGES] - gate_delays[1])
    return np.append(inner, wrap)


def code_pair(delay_at_code, code, step, target):
    """Line delays at the two neighbouring fine codes whose delays enclose target."""
    if step <= 0:
        raise MeasureError("the fine step must be positive")
    below = code + int(np.floor((target - delay_at_code) / step))
    low = delay_at_code + (below - code) * step
    return below, low, low + step


def seed_figures(stage_delays, gate_delays, tap_delays, flip, fine_step, code, period=PERIOD_PS * 1e-12):
    """Spacing errors at the two codes that span T, and the static phase error at the flip.

    tap_delays holds the delays from rails 0 and 8 to their tap nets, where the detector looks.
    The loop holds tap 8 against the next tap 0 at the detector's flip, so the line (rail 0 to
    rail 8) spans period + flip less the tap skew there. The static phase error is the flip plus
    the tap-to-output delay of buffer 8 less that of buffer 0.
    """
    stage_delays = np.asarray(stage_delays, dtype=float)
    gate_delays = np.asarray(gate_delays, dtype=float)
    tap0, tap8 = tap_delays
    target = period + flip - (tap8 - tap0)
    below, low, high = code_pair(stage_delays.sum(), code, fine_step, target)
    errors = np.array([spacings(stage_delays, gate_delays, delay, period) - period / STAGES for delay in (low, high)])
    return {
        "codes": (below, below + 1),
        "spacing_errors": errors,
        "worst_spacing": float(np.max(np.abs(errors))),
        "static_phase_error": flip + (gate_delays[STAGES] - tap8) - (gate_delays[0] - tap0),
    }


def pooled_sigma(rows):
    """RMS over columns of the standard deviation over rows (seeds)."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 2:
        raise MeasureError("a sigma needs two or more seeds")
    return float(np.sqrt(np.mean(np.var(rows, axis=0, ddof=1))))


def analyse(columns, vdd, start, slopes=(0.0, 0.0)):
    """Stage and buffer delays, averaged over the edges launched after start, the detector's flip,
    and the element's drift over those edges.

    The flip is taken at the tap nets that the detector sees, as tap 8 less the next tap 0. The
    drift is that of the per-cycle means of vtrkp and vtrkn between tap 0's edges, and tap 8's
    from them with slopes, the line's delay per volt on each node (ps/V).
    """
    t = columns["time"]
    level = vdd / 2
    rails = [rising_edges(t, columns[f"v({name})"], float(np.median(columns[f"v({VDDL})"])) / 2) for name in RAILS]
    outputs = [rising_edges(t, columns[f"v({name})"], level) for name in OUTPUTS]
    rail_times, out_times = edge_table(rails, outputs, start)
    if len(rail_times) < 3:
        raise MeasureError(f"only {len(rail_times)} edges pass the line after {start * 1e12:.0f} ps")
    stage_delays = np.diff(rail_times, axis=1).mean(axis=0)
    gate_delays = (out_times - rail_times).mean(axis=0)

    # a pair whose grant could still fall after the end of the record is left out
    tap0, tap8, late, early = [rising_edges(t, columns[f"v({name})"], level) for name in DETECTOR]
    fb = follow(rail_times[:, STAGES], tap8)
    fb = np.array([x for x in fb if x + GRANT_WAIT_PS * 1e-12 < t[-1]
                   and np.min(np.abs(tap0 - x)) < PERIOD_PS * 1e-12 / 4])
    phases, signs = decisions(tap0, fb, late, early)
    flip, bracket = flip_point(phases, signs)
    tap_delays = [float(np.mean(follow(rail_times[:, k], taps) - rail_times[:, k])) for k, taps in ((0, tap0), (STAGES, tap8))]
    edges = tap0[tap0 >= start]
    try:
        drift = loop.element_drift(t, columns[f"v({ELEMENT[0]})"], columns[f"v({ELEMENT[1]})"], edges, *slopes)
    except loop.lm.MeasureError as error:
        raise MeasureError(str(error)) from None
    return {"stage_delays": stage_delays, "gate_delays": gate_delays, "tap_delays": tap_delays, "flip": flip,
            "bracket": bracket, "vddl": float(columns[f"v({VDDL})"][-1]), "vtrkp_drift": drift[0],
            "vtrkn_drift": drift[1], "tap8_drift_ps": drift[2]}


# Netlist with an offset on every device

def sigma_vt(length, nfin):
    return MISMATCH_AVT / np.sqrt(nfin * FIN_WIDTH * length)


def subcircuits(text):
    """Subcircuit bodies by lower-case name, with continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends\b[^\n]*", text):
        lines = [re.sub(r"\s\$.*$", "", line).rstrip() for line in match[0].split("\n")]
        found[match[1].lower()] = [line for line in lines if line and not line.startswith("*")]
    return found


def keyed_deviate(seed, path):
    """Unit normal deviate of one device, keyed by the seed and the device's instance path."""
    words = np.frombuffer(hashlib.sha256(path.lower().encode()).digest()[:16], dtype="<u4")
    return float(np.random.default_rng([seed, *words.tolist()]).standard_normal())


def keyed_draws(seed):
    return lambda path: keyed_deviate(seed, path)


def sequential_draws(seed):
    """Deviates in netlist order from one generator, as the bench drew them before they were keyed.

    A device added anywhere shifts the draws of every device after it, so this serves only to
    write a named case's table.
    """
    rng = np.random.default_rng(seed)
    return lambda path: float(rng.standard_normal())


def table_draws(table, seed):
    """Deviates from a named case's table, and keyed ones for devices that the table lacks."""
    return lambda path: table[path] if path in table else keyed_deviate(seed, path)


def offset_netlist(library, top, draws, suffix, deviates=None):
    """Copies of top and of everything below it, one per instance, each device with its own offset.

    draws(path) gives the unit deviate of the device at that instance path (xline.xs3.nan), and
    the offset is that deviate times the device's sigma. draws None gives zero offsets. Each
    device's deviate is also put in deviates, if given. Returns the new top name and the netlist.
    """
    out = []

    def copy(name, path, instance):
        if name not in library:
            raise MeasureError(f"no subcircuit {name}")
        new_name = f"{name}_{suffix}_{path}" if path else f"{name}_{suffix}"
        body = []
        for line in library[name]:
            words = line.split()
            if re.match(r"(?i)^\.subckt", line):
                body.append(f".subckt {new_name} {' '.join(words[2:])}")
            elif re.match(r"(?i)^N", line):
                size = re.search(r"(?i)\bl=([0-9.]+)n\s+nfin=(\d+)", line)
                if not size:
                    raise MeasureError(f"cannot read the size of {words[0]} in {name}")
                offset = 0.0
                if draws:
                    device = ".".join(instance + [words[0].lower()])
                    deviate = draws(device)
                    if deviates is not None:
                        deviates[device] = deviate
                    offset = deviate * sigma_vt(float(size[1]) * 1e-9, int(size[2]))
                body.append(f"{line} delvtrand={offset:.6f}")
            elif re.match(r"(?i)^X", line):
                callee = words[-1].lower()
                child = copy(callee, f"{path}_{words[0].lower()}".strip("_"), instance + [words[0].lower()])
                body.append(" ".join(words[:-1] + [child]))
            else:
                body.append(line)
        out.append("\n".join(body))
        return new_name

    return copy(top.lower(), "", []), "\n\n".join(out)


def element_devices(library):
    """Devices of the stage that connect to vtrkp or vtrkn: the tracking element."""
    found = set()
    for line in library.get("cacsam_stage", []):
        words = line.lower().split()
        if words and words[0].startswith("n") and {"vtrkp", "vtrkn"} & set(words[1:5]):
            found.add(words[0])
    return found


def drawn_groups(library, deviates):
    """Devices with a drawn offset in the tracking element of the line's stages and in the DAC's
    drivers. A group with none fails, because a block left out of the copy would draw nothing."""
    element = element_devices(library)
    counts = {
        "element": sum(1 for path in deviates if path.startswith("xline.") and path.rsplit(".", 1)[-1] in element),
        "dac_drivers": sum(1 for path in deviates if path.startswith("xdac.x")),
    }
    labels = {"element": "the tracking element", "dac_drivers": "the DAC's drivers"}
    missing = [labels[name] for name, count in counts.items() if count == 0]
    if missing:
        raise MeasureError(f"no offsets drawn on {' or '.join(missing)}")
    return counts


# Named case

def read_named_case(path):
    """Deviates by instance path from a named case's table (lines of path and deviate)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no named case table {path}")
    table = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 2 or words[0] in table:
                raise ValueError
            table[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not one instance path and one deviate") from None
        if not np.isfinite(table[words[0]]):
            raise MeasureError(f"{path}:{number} holds a deviate that is not finite")
    if not table:
        raise MeasureError(f"{path} holds no deviates")
    return table


def write_named_case_table(library, top, seed, path, commit):
    """Table of the sequential draws of seed on the blocks as they stand, by instance path."""
    deviates = {}
    offset_netlist(library, top, sequential_draws(seed), "named", deviates)
    lines = [f"# Generated by python3 benches/mismatch.py --write-named-case on the blocks of commit {commit}.",
             f"# Unit threshold deviates of seed {seed} as drawn in netlist order before the draws were keyed",
             "# by instance path. Devices added since take keyed deviates, and resized ones keep these."]
    lines += [f"{device} {deviate:.17g}" for device, deviate in deviates.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(deviates)


def library_text(setup):
    return "\n".join([Path(setup.netlist).read_text(), (ROOT / "blocks" / "cacsam_line.sp").read_text(),
                      (ROOT / "blocks" / "cacsam_analog.sp").read_text()])


# Deck

SERVO = """`timescale 1ps / 1fs

// Input clock whose period follows the detector: a late decision lengthens the next period and
// an early one shortens it, by a step that halves at every change of sign.
module mismatch_servo #(
    parameter int FREE_EDGES = 1
) (
    input  logic [1:0] grant,
    output logic [1:0] clock
);
    real period = {period};
    real step = {first_step};
    int  edges = 0;
    int  last = 0;
    logic late_seen = 1'b0;
    logic early_seen = 1'b0;

    always @(posedge grant[1]) late_seen = 1'b1;
    always @(posedge grant[0]) early_seen = 1'b1;

    initial begin
        clock = 2'b01;
        #({first_edge});
        forever begin
            clock = 2'b10;
            #({period} * 0.5) clock = 2'b01;
            #({period} * 0.2);
            edges = edges + 1;
            if (edges > FREE_EDGES && late_seen != early_seen) begin
                if (last != 0 && last != (late_seen ? 1 : -1) && step > {last_step}) step = step * 0.5;
                last = late_seen ? 1 : -1;
                period = period + last * step;
            end
            late_seen = 1'b0;
            early_seen = 1'b0;
            #(period - {period} * 0.7);
        end
    end
endmodule
"""


def compile_servo(folder):
    source = folder / "mismatch_servo.sv"
    source.write_text(SERVO.format(period=PERIOD_PS, first_step=FIRST_SEARCH_STEP_PS,
                                   last_step=LAST_SEARCH_STEP_PS, first_edge=FIRST_EDGE_PS))
    image = folder / "mismatch_servo.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "mismatch_servo", "-o", str(image), str(source)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image.name


def stimuli(top, netlist, coarse, fine, vddl_start, stop_ps, element, max_step_ps=MAX_STEP_PS):
    """Codes, start and stop of one run, the element's start (a loop.ElementStart), and the IP
    as a copy with its offsets."""
    codes = " ".join([f"c{k}" for k in range(6)] + [f"m{k}" for k in range(1, 8)] + [f"u{k}" for k in range(1, 16)]
                     + [f"trk{k}" for k in range(10)] + ["trk_fast"])
    phases = " ".join(f"ph{k}" for k in range(1, 9))
    snaps = " ".join(f"snap{k}" for k in range(1, 9))
    return (f".param coarse={coarse} fine={fine} vddl_start={vddl_start} stop={stop_ps:.1f}p max_step={max_step_ps}p\n"
            f"{element.params(measured_from_ps())}\n.param offsets=1\n{netlist}\n"
            f"Xana inp inn {codes} {' '.join(['oe'] * 8)} rst_n_in {phases} early late {snaps} clk_logic por_n vdd 0 {top}")


def read_columns(path):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if header[:1] != ["time"] or len(header) != len(VECTORS) + 1:
        raise MeasureError(f"{path} has no matching wrdata header")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(header):
        raise MeasureError(f"{path} is truncated or ragged")
    return {name: data[:, k] for k, name in enumerate(["time"] + VECTORS)}


REVERSAL = sim.REVERSAL


def run_checked(setup, name, deck):
    """sim.run, but a time reversal of under a picosecond in the servo's shim is let through.

    Icarus can't step back when ngspice rejects a step just after one of the servo's own timer
    events. Nothing reaches the servo within a picosecond of those events (grants come about
    100 ps after an edge), so such a reversal changes nothing. Any other error still fails.
    """
    try:
        return sim.run(setup, name, deck)
    except sim.SimError:
        text = (setup.folder / f"{name}.log").read_text(errors="replace")
        bad = [line for line in text.split("\n") if sim.ERROR.search(line)]
        reversals = [REVERSAL.search(line) for line in bad]
        if (not bad or not all(reversals) or not re.search(rf"(?m)^{sim.END_MARK}\s*$", text)
                or max(float(m[1]) - float(m[2]) for m in reversals) > 1e-12):
            raise
        return text


def step_stalled(log):
    """True when a run's log shows the time step stalling.

    The error of a failed run names its first two bad lines only, and a servo's time reversals
    can come ahead of the stall, so the log itself is read.
    """
    try:
        return "Timestep too small" in Path(log).read_text(errors="replace")
    except OSError:
        return False


def simulate(folder, corner, library, draws, name, coarse, fine, vddl_start, element, slopes, edges=EDGES):
    """One run of the whole IP, with offsets from draws (None for the nominal IP), the element
    starting as element (a loop.ElementStart), and slopes as analyse takes them."""
    setup = sim.setup(folder, corner)
    compile_servo(setup.folder)
    top, netlist = offset_netlist(library, "cacsam_analog", draws, name)
    stop = FIRST_EDGE_PS + edges * PERIOD_PS + 0.4 * PERIOD_PS
    try:
        run_checked(setup, "run", sim.plain_deck("mismatch", stimuli(top, netlist, coarse, fine, vddl_start, stop,
                                                                     element)))
    except sim.SimError:
        # A few seeds stall the step on a code source's branch near the end of the run. The
        # same seed is run once more with half the largest step, and fails if that stalls too.
        if not step_stalled(setup.folder / "run.log"):
            raise
        run_checked(setup, "run", sim.plain_deck("mismatch", stimuli(top, netlist, coarse, fine, vddl_start, stop,
                                                                     element, MAX_STEP_PS / 2)))
    vdd = sim.corner_params(setup.corner)[1]
    return analyse(read_columns(setup.folder / "run.txt"), vdd, measured_from_ps() * 1e-12, slopes)


def measured_from_ps():
    """Start of the measured edges, which is also where the element's hold ends."""
    return FIRST_EDGE_PS + (FIRST_MEASURED_EDGE - 0.5) * PERIOD_PS


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", CORNER))
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", default=None)
    parser.add_argument("--write-named-case", metavar="COMMIT",
                        help="write the named case's table from the sequential draws on the blocks of COMMIT, and stop")
    sim.add_period_option(parser)
    args = parser.parse_args()
    global PERIOD_PS
    PERIOD_PS = args.period_ps
    # the loop bench's helpers that this bench runs read the period from their own module
    loop.PERIOD_PS = args.period_ps
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "mismatch").resolve()
    period = PERIOD_PS * 1e-12
    try:
        library = subcircuits(library_text(sim.setup(folder / "library", args.corner)))
        if args.write_named_case:
            count = write_named_case_table(library, "cacsam_analog", NAMED_SEED, NAMED_CASE, args.write_named_case)
            print(f"# {count} deviates of seed {NAMED_SEED} written to {NAMED_CASE.relative_to(ROOT)}")
            return 0
        named = read_named_case(NAMED_CASE)
        drawn = {}
        offset_netlist(library, "cacsam_analog", keyed_draws(FIRST_SEED), "check", drawn)
        groups = drawn_groups(library, drawn)
        if args.corner != CORNER:
            # every row of this bench is held at the typical corner alone
            print(f"# the mismatch run is made at {CORNER} only, so nothing is simulated at {args.corner}")
            return 0

        # lock point of the nominal line with the element placed, the DAC's levels through its
        # fast path, and the line's delay per volt on vtrkp and vtrkn there
        band_setup = sim.setup(folder / "band", args.corner)
        state = loop.find_lock(band_setup, path="fast")
        lock_coarse, lock_fine = state.coarse, state.fine_lock
        found = loop.lock_sweep(band_setup, lock_coarse, lock_fine, state.levels, name="mismatch_lock")
        element = loop.element_start(state, found)
        slopes = (found["p_slope"], found["n_slope"])

        # nominal IP at the lock codes and SLOPE_CODES above, for the fine step
        vdd = sim.corner_params(args.corner)[1]
        with ThreadPoolExecutor(max_workers=max(1, min(2, args.workers))) as pool:
            nominal, upper = pool.map(lambda fine: simulate(folder / f"nominal{fine}", args.corner, library, None, "nom",
                                                            lock_coarse, fine, vdd, element, slopes, EDGES + 4),
                                      [lock_fine, lock_fine + SLOPE_CODES])
        fine_step = (upper["stage_delays"].sum() - nominal["stage_delays"].sum()) / SLOPE_CODES
        lock = seed_figures(nominal["stage_delays"], nominal["gate_delays"], nominal["tap_delays"], nominal["flip"],
                            fine_step, lock_fine, period)
        if abs(lock["codes"][0] - lock_fine) > MAX_CODE_DISTANCE:
            raise MeasureError(f"the nominal lock is at fine {lock['codes'][0]}, too far from {lock_fine}")

        cases = [(f"seed{FIRST_SEED + k}", keyed_draws(FIRST_SEED + k)) for k in range(args.seeds)]
        cases.append((NAMED_NAME, table_draws(named, NAMED_SEED)))

        def one(case):
            name, draws = case
            try:
                result = simulate(folder / name, args.corner, library, draws, name, lock_coarse, lock_fine,
                                  nominal["vddl"], element, slopes)
            except BracketError:
                # a seed far from its flip needs more decisions, so it runs once more with four more
                result = simulate(folder / name, args.corner, library, draws, name, lock_coarse, lock_fine,
                                  nominal["vddl"], element, slopes, EDGES + 4)
            return result, seed_figures(result["stage_delays"], result["gate_delays"], result["tap_delays"], result["flip"],
                                        fine_step, lock_fine, period)

        # the named case goes first, since it is the one most likely to need a second run
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            runs = list(pool.map(one, cases[-1:] + cases[:-1]))
        runs = runs[1:] + runs[:1]
    except (sim.SimError, MeasureError, line_bench.MeasureError, loop.BenchError, loop.lm.MeasureError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1

    (named_result, named_figure), runs = runs[-1], runs[:-1]
    results, figures = zip(*runs)
    print(f"# {len(runs)} keyed seeds from {FIRST_SEED} and the named case {NAMED_NAME}, whole IP at coarse "
          f"{lock_coarse}, fine {lock_fine}, spacings scaled to each seed's codes that span T")
    print(f"# offsets on {len(drawn)} devices a seed, {groups['element']} of them in the tracking element of the"
          f" line's stages and {groups['dac_drivers']} in the DAC's drivers and boost ladder")
    print(f"# DAC at code {state.dac} ({state.story}); its fast path is held closed for the run, which is far")
    print("#   shorter than the slow path's time constant, and vtrkp and vtrkn start where it holds them with the")
    print(f"#   element's DC currents, {element.vtrkp:.5f} and {element.vtrkn:.5f} V, held there until the first measured")
    print(f"#   edge; the line's delay per volt there is {slopes[0]:.1f} ps/V on vtrkp and {slopes[1]:.1f} ps/V on vtrkn")
    for (result, figure), (name, _) in zip(runs + [(named_result, named_figure)], cases):
        print(f"# {name}: flip {result['flip'] * 1e12:+.3f} ps, codes {figure['codes']}, "
              f"worst spacing {figure['worst_spacing'] * 1e12:.3f} ps, "
              f"static phase error {figure['static_phase_error'] * 1e12:+.3f} ps, "
              f"drift vtrkp {result['vtrkp_drift'] * 1e3:+.3f} mV tap 8 {result['tap8_drift_ps']:+.3f} ps")
    values = {
        "spacing_error_ps": max(f["worst_spacing"] for f in figures) * 1e12,
        "static_phase_error_worst_ps": max(abs(f["static_phase_error"]) for f in figures) * 1e12,
        "static_phase_error_sigma_ps": float(np.std([f["static_phase_error"] for f in figures], ddof=1)) * 1e12,
        "stage_delay_sigma_ps": pooled_sigma([r["stage_delays"] for r in results]) * 1e12,
        "outbuf_delay_sigma_ps": pooled_sigma([r["gate_delays"] for r in results]) * 1e12,
        "detector_offset_sigma_ps": float(np.std([r["flip"] for r in results], ddof=1)) * 1e12,
        "flip_bracket_worst_ps": max(r["bracket"] for r in results + (named_result,)) * 1e12,
        f"{NAMED_NAME}_spacing_error_ps": named_figure["worst_spacing"] * 1e12,
        f"{NAMED_NAME}_static_phase_error_ps": named_figure["static_phase_error"] * 1e12,
        f"{NAMED_NAME}_flip_ps": named_result["flip"] * 1e12,
        "nominal_spacing_error_ps": lock["worst_spacing"] * 1e12,
        "nominal_static_phase_error_ps": lock["static_phase_error"] * 1e12,
        "nominal_flip_ps": nominal["flip"] * 1e12,
        "fine_step_ps": fine_step * 1e12,
        "dac_code": state.dac,
        "nominal_vtrkp_drift_mv": nominal["vtrkp_drift"] * 1e3,
        "nominal_vtrkn_drift_mv": nominal["vtrkn_drift"] * 1e3,
        "nominal_tap8_drift_ps": nominal["tap8_drift_ps"],
        "tap8_drift_worst_ps": max((r["tap8_drift_ps"] for r in results + (named_result,)), key=abs),
        "vddl_v": nominal["vddl"],
        "period_ps": period * 1e12,
        "cpu_minutes": sim.cpu_minutes(),
    }
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
