"""ngspice runs for the Cacsam benches, under signoff or on their own."""

import dataclasses
import math
import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

import sim_cache

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cacsam.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
PARAMS = ROOT / "blocks" / "cacsam_params.inc"
BLOCKS = ["cacsam_stage", "cacsam_header", "cacsam_track_dac", "cacsam_outbuf", "cacsam_bbpd",
          "cacsam_sampler", "cacsam_div4", "cacsam_bias"]
END_MARK = "cacsam_run_complete"
DECKS = ROOT / "benches"
HAND_KIT_CELLS = ["INVx2_ASAP7_75t_R"]
KIT_NETLISTS = {"R": "asap7sc7p5t_28_R.sp", "L": "asap7sc7p5t_28_L.sp", "SL": "asap7sc7p5t_28_SL.sp"}

# Input period
NOMINAL_PERIOD_PS = 500.0
PERIOD_RANGE_PS = (1e3 / 2.2, 1e3 / 1.8)
# The ends of the range can't be typed exactly, so a period within a femtosecond of one
# (454.545 or 555.556) still counts as inside.
PERIOD_SLACK_PS = 1e-3

# lines of a log that void a run
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|Undefined parameter|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*(?:$|\s)", re.M)


class SimError(RuntimeError):
    pass


@dataclasses.dataclass
class Setup:
    corner: str
    header: Path
    netlist: Path
    folder: Path
    env: dict


def input_period(text):
    """An input period in ps from its text, inside the 1.8 to 2.2 GHz range, or ValueError."""
    try:
        period = float(str(text).strip())
    except ValueError:
        raise ValueError(f"the input period must be a number of ps, not {text!r}") from None
    if not math.isfinite(period):
        raise ValueError(f"the input period must be a finite number of ps, not {text!r}")
    low, high = PERIOD_RANGE_PS
    if not low - PERIOD_SLACK_PS <= period <= high + PERIOD_SLACK_PS:
        raise ValueError(f"the input period {text!r} ps lies outside {low:.3f} to {high:.3f} ps (1.8 to 2.2 GHz)")
    return period


def add_period_option(parser):
    """--period-ps on a bench's parser, at the nominal period unless given."""
    import argparse

    def checked(text):
        try:
            return input_period(text)
        except ValueError as error:
            raise argparse.ArgumentTypeError(str(error)) from None

    parser.add_argument("--period-ps", type=checked, default=NOMINAL_PERIOD_PS,
                        help=f"input period in ps, {PERIOD_RANGE_PS[0]:.3f} to {PERIOD_RANGE_PS[1]:.3f} "
                             f"(default {NOMINAL_PERIOD_PS:g})")
    return parser


def corners():
    with open(LIMITS, "rb") as file:
        return {entry["name"]: entry for entry in tomllib.load(file)["corner"]}


def crossings():
    with open(CROSSINGS, "rb") as file:
        return {entry["name"]: entry for entry in tomllib.load(file)["crossing"]}


def corner_params(name, wires=1):
    """Process, vdd, temp and parameters of a locked corner, or of a crossing of the ranges."""
    entry = corners().get(name) or crossings().get(name)
    if entry is None:
        raise SimError(f"no corner or crossing is named {name}")
    params = {key: (wires if value == "$wires" else value) for key, value in entry["params"].items()}
    return entry["process"], entry["vdd"], entry["temp"], params


def kit_cell(name):
    """A kit cell and the subcircuits that it calls, from the kit's SPICE, with N device names."""
    flavour = name.rsplit("_", 1)[-1]
    text = (Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / KIT_NETLISTS[flavour]).read_text()
    found = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b", text)}
    done, todo, out = set(), [name.lower()], []
    while todo:
        key = todo.pop()
        if key in done:
            continue
        if key not in found:
            raise SimError(f"the kit has no subcircuit {key}")
        done.add(key)
        # join continuation lines first: a call's subcircuit name can stand on a + line
        for line in re.sub(r"\n\+", " ", found[key]).split("\n"):
            line = re.sub(r"\s\$.*$", "", line).rstrip()
            if re.match(r"(?i)^m", line):
                line = "N" + re.sub(r"(?i)\sw=\S+", "", line)
            elif re.match(r"(?i)^x", line):
                todo.append(line.split()[-1].lower())
            out.append(line)
    return "\n".join(out) + "\n"


def setup(folder, corner="tt_0v70_25c", wires=1, kit_cells=()):
    """Header and netlist: signoff's when it runs us, else built here for the named corner.

    The folder also gets header.spice and cells.spice under those names, which the plain decks
    in benches/ include, so a deck copied there runs as it stands."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if os.environ.get("SIGNOFF_HEADER"):
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        if header != folder / "header.spice":
            (folder / "header.spice").write_text(f".include {header}\n")
        if netlist != folder / "cells.spice":
            (folder / "cells.spice").write_text(f".include {netlist}\n")
        return Setup(os.environ["SIGNOFF_CORNER"], header, netlist, folder, env)
    process, vdd, temp, params = corner_params(corner, wires)
    pdk = Path(os.environ["PDK_ROOT"]) / "asap7"
    header = [f"* corner {corner}", f".include {pdk}/models/ngspice/7nm_{process.upper()}.pm", ".option seed=1",
              f".temp {temp}", f".param vdd={vdd}"]
    header += [f".param {key}={value}" for key, value in params.items()] + [f'.include "{PARAMS}"']
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = [(ROOT / "blocks" / f"{name}.sp").read_text() for name in BLOCKS if (ROOT / "blocks" / f"{name}.sp").exists()]
    cells += [kit_cell(name) for name in kit_cells]
    (folder / "cells.spice").write_text("* Cacsam blocks\n" + "\n".join(cells))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/models/osdi/bsimcmg.osdi\n")
    env["SPICE_USERINIT_DIR"] = str(folder)
    return Setup(corner, folder / "header.spice", folder / "cells.spice", folder, env)


def plain_deck(name, stimuli=""):
    """benches/NAME.sp with the bench's own stimuli put in just ahead of its .control block.

    A .param in the stimuli overrides the deck's default of the same name, because ngspice keeps
    the last definition."""
    path = DECKS / f"{name}.sp"
    if not path.exists():
        raise SimError(f"no plain deck {path}")
    text = path.read_text()

    # ngspice looks for an include beside the deck first, so a deck run by hand from benches/
    # finds ../blocks; the copy in the run folder gets the same files by their absolute paths
    def beside(match):
        found = (DECKS / match[3]).resolve()
        return f"{match[1]}{match[2]}{found}{match[2]}" if found.is_file() else match[0]

    text = re.sub(r"(?im)^(\.include\s+)([\"']?)([^\"'\s/][^\"'\s]*)\2[ \t]*$", beside, text)
    if not stimuli:
        return text
    marker = re.search(r"(?im)^\.control\b", text) or re.search(r"(?im)^\.end\s*$", text)
    if marker is None:
        raise SimError(f"{path.name} has neither .control nor .end")
    block = f"* stimuli written by the bench\n{stimuli.rstrip()}\n\n"
    return text[:marker.start()] + block + text[marker.start():]


def run_plain(setup, name, stimuli="", run_name=None):
    """Run benches/NAME.sp in the setup's folder, as run() does."""
    return run(setup, run_name or name, plain_deck(name, stimuli))


def run(setup, name, deck):
    """Run one deck in batch mode. The deck's .control must echo END_MARK last; a log without it failed.

    A deck whose whole input equals that of a run already in the store (sim_cache) takes that
    run's log and output files in place of a simulation."""
    path = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    path.write_text(deck)
    store = sim_cache.folder()
    run_key = None
    if store is not None:
        try:
            run_key, outputs = sim_cache.key(deck, setup.folder, setup.env)
        except sim_cache.Uncacheable:
            run_key = None
        if run_key is not None:
            text = sim_cache.fetch(store, run_key, outputs, setup.folder, log)
            if text is not None:
                return text
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, env=setup.env,
                              stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or bad or not re.search(rf"(?m)^{END_MARK}\s*$", text):
        reason = bad[:2] or [f"exit code {done.returncode}" if done.returncode else "the run never reached its end"]
        raise SimError(f"ngspice run {name} failed: {'; '.join(reason)} (see {log})")
    if run_key is not None:
        sim_cache.store(store, run_key, outputs, setup.folder, text)
    return text


def values(text, *names):
    """The last value printed as 'name = number' for each name; a missing name fails."""
    found = {}
    for match in VALUE.finditer(text):
        found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimError(f"the log prints no value for {', '.join(missing)}")
    return [found[name.lower()] for name in names] if names else found


def cpu_seconds(text):
    """Analysis time that a log reports; the deck needs 'rusage all' (or 'rusage time') in its .control."""
    match = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", text)
    if not match:
        raise SimError("the log reports no analysis time: add 'rusage time' to the deck's .control")
    return sum(map(float, match))


def hand_folder(argv=None):
    """Header, cells and .spiceinit for running a plain deck by hand at one corner."""
    import argparse
    parser = argparse.ArgumentParser(description=hand_folder.__doc__)
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--wires", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    setup(args.out, args.corner, args.wires, HAND_KIT_CELLS)
    print(f"cd {args.out} && ngspice {DECKS}/NAME.sp")
    return 0


def cpu_minutes():
    """CPU time of this process and every simulator it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


if __name__ == "__main__":
    raise SystemExit(hand_folder())


REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")


def run_past_reversals(setup, name, deck, boot_end, largest):
    """run, letting through the Icarus shim's time reversals that change nothing.

    Icarus can't step back when ngspice rejects a step just after one of a wrapper's own timer
    events. Before boot_end (s) nothing is measured, so any reversal there passes. After it a
    reversal passes when it is no longer than largest (s), the run's largest step, because it
    moves a wrapper event by that much and every figure is read from the waveforms. Any other
    error still fails, and so does a run that never reached its end mark.
    """
    try:
        return run(setup, name, deck)
    except SimError:
        log = (setup.folder / f"{name}.log").read_text(errors="replace")
        bad = [line for line in log.split("\n") if ERROR.search(line)]
        reversals = [REVERSAL.search(line) for line in bad]
        if (not bad or not all(reversals) or not re.search(rf"(?m)^{END_MARK}\s*$", log)
                or any(float(m[1]) >= boot_end and float(m[1]) - float(m[2]) > largest for m in reversals)):
            raise
        print(f"* {len(reversals)} time reversals in the shim, the last at {float(reversals[-1][1]) * 1e9:.3f} ns, let through")
        return log

