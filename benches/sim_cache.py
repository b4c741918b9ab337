"""A store of finished ngspice runs, keyed by everything that the simulator reads.

A run's key is a hash of its deck with every .include and .lib replaced by the file's text, cut
to the subcircuits that the deck's instances reach, together with the simulator's start-up file
(.spiceinit), the compiled models that it loads and the simulator binary itself. Two runs with
equal keys read equal input, so the second takes the first one's log and output files in place of
a simulation. A planted fault in one block therefore still simulates every deck that reaches that
block, while a deck that never instances it is read back from the run without the fault.

A deck that reads anything the key can't see (a co-simulation, a file source, a script, an output
name held in a variable) is never stored and always simulated. A stored entry that can't be read
back in full counts as absent, and the run is simulated again.
"""

import functools
import gzip
import hashlib
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FORMAT = "cacsam-sim-cache-1"
# Deck text that reads input the key does not hold, or writes output that the store can't name.
UNSEEN = re.compile(r"(?i)(\bd_cosim\b|\bfilesource\b|\bfile\s*=|\bappendwrite\b|^\s*\.(osdi|pre_osdi)\b)")
# .control commands that read files or change where the simulator reads them
COMMANDS = {"osdi", "pre_osdi", "codemodel", "load", "source", "shell", "cd", "snload", "snsave", "setcs", "input"}
REDIRECTED = {"echo", "print", "display", "listing", "show"}
OUTPUT = re.compile(r"(?im)^\s*(wrdata|write|wrs2p|wrnodev)\b\s*(\S*)")
INCLUDE = re.compile(r"(?i)^\s*\.(include|inc|lib)\s+(\"[^\"]*\"|'[^']*'|\S+)(?:\s+(\S+))?\s*$")
ANALYSIS_TIME = re.compile(r"(?m)^(\s*Total analysis time \(seconds\) = )[0-9.]+")
HIT_NOTE = "* cacsam: this log and its output files come from an earlier run of equal input"


class Uncacheable(Exception):
    """The deck reads something that the key can't hold."""


def folder():
    """The store: CACSAM_SIM_CACHE if set ('off' for none), else build/simcache."""
    chosen = os.environ.get("CACSAM_SIM_CACHE")
    if chosen is not None:
        return None if chosen.strip().lower() in ("", "off", "0") else Path(chosen)
    return ROOT / "build" / "simcache"


def logical_lines(text):
    """The deck's lines with continuations joined and full-line comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.rstrip("\r")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def flatten(text, here, seen=()):
    """Logical lines of the deck with every include's text in its place.

    A relative path is read from here, where ngspice looks first; a file that is not there, or an
    include of itself, can't be keyed."""
    out = []
    for line in logical_lines(text):
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        kind, name, section = match[1].lower(), match[2].strip("\"'"), match[3]
        if kind == "lib" and section is None:
            out.append(line)  # '.lib NAME' opens a section inside a library file
            continue
        path = Path(name) if os.path.isabs(name) else Path(here) / name
        if not path.is_file():
            raise Uncacheable(f"include {name} is not a file beside the run")
        real = path.resolve()
        if real in seen:
            raise Uncacheable(f"include {name} includes itself")
        # the file's text counts, not the path that names it, which differs between copies of the tree
        out.append("* included file" + (f", library section {section}" if kind == "lib" else ""))
        out.extend(flatten(real.read_text(errors="replace"), real.parent, seen + (real,)))
    return out


def instance_cell(line):
    """The subcircuit that an X line calls: its last word before 'params:' that sets nothing."""
    words = line.split()[1:]
    for k, word in enumerate(words):
        if word.lower() == "params:":
            words = words[:k]
            break
    words = [word for word in words if "=" not in word]
    if not words:
        raise Uncacheable(f"no subcircuit named in {line!r}")
    return words[-1].lower()


def reached(lines):
    """The top level's lines and the text of each subcircuit that its instances reach, in order."""
    top, cells, current, body, control = [], {}, None, [], False
    for line in lines:
        word = line.split()[0].lower()
        if control:
            top.append(line)
            control = word != ".endc"
        elif word == ".control":
            top.append(line)
            control = True
        elif word == ".subckt":
            if current is not None:
                raise Uncacheable("a subcircuit defined inside another")
            current, body = line.split()[1].lower(), [line]
        elif word == ".ends":
            if current is None:
                raise Uncacheable(".ends outside a subcircuit")
            body.append(line)
            text = "\n".join(body)
            if cells.get(current, text) != text:
                raise Uncacheable(f"two different subcircuits named {current}")
            cells[current] = text
            current = None
        elif current is not None:
            body.append(line)
        else:
            top.append(line)
    if current is not None:
        raise Uncacheable(f"subcircuit {current} has no .ends")

    def calls(text_lines):
        return [instance_cell(line) for line in text_lines if line.lstrip()[:1] in "xX"]

    todo, found = sorted(calls(split_control(top)[0])), set()
    while todo:
        name = todo.pop()
        if name in found:
            continue
        if name not in cells:
            raise Uncacheable(f"no subcircuit {name}")
        found.add(name)
        todo.extend(calls(cells[name].split("\n")[1:-1]))
    return top, [cells[name] for name in sorted(found)]


def split_control(top):
    """(the circuit's lines, the lines between .control and .endc) of the top level."""
    inside, circuit, control = False, [], []
    for line in top:
        word = line.split()[0].lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        else:
            (control if inside else circuit).append(line)
    return circuit, control


def check_control(lines):
    """Uncacheable where a .control command reads a file or sends output to one."""
    for line in lines:
        word = line.split()[0].lower()
        if word in COMMANDS:
            raise Uncacheable(f"the .control block runs {word}")
        if word in REDIRECTED and ">" in line:
            raise Uncacheable(f"output sent to a file: {line.strip()!r}")


def file_digest(path):
    """sha256 of a file's bytes, read again only when its size or modification time changes."""
    found = os.stat(path)
    return _digest(os.path.realpath(path), found.st_size, found.st_mtime_ns)


@functools.lru_cache(maxsize=64)
def _digest(path, size, mtime_ns):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for chunk in iter(lambda: stream.read(1 << 20), b""):
            digest.update(chunk)
    return digest.hexdigest()


def start_up(run_folder, env):
    """The .spiceinit files that ngspice may read, with the files that they load."""
    places = [Path(run_folder)]
    for name in ("SPICE_USERINIT_DIR", "HOME"):
        if env.get(name):
            places.append(Path(env[name]))
    parts = [f"{key}={env[key]}" for key in sorted(env) if key.startswith(("SPICE", "NGSPICE"))
             and key != "SPICE_USERINIT_DIR"]
    for place in places:
        path = place / ".spiceinit"
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == "setcs" and len(words) > 1 and words[1] == "sourcepath":
                continue  # every include is read from the run's folder or by its full path
            if words[0] in ("osdi", "pre_osdi", "codemodel"):
                parts += [f"{words[0]} {file_digest(word.strip(chr(39) + chr(34)))}" for word in words[1:]]
            elif words[0] in ("source", "load", "cd", "shell"):
                raise Uncacheable(f".spiceinit runs {words[0]}")
            else:
                parts.append(line.strip())
    return parts


def simulator(env):
    path = shutil.which("ngspice", path=env.get("PATH"))
    if path is None:
        raise Uncacheable("no ngspice on the path")
    return file_digest(path)


def outputs(lines):
    """The files that the deck's .control block writes, by name."""
    names = []
    for line in lines:
        match = OUTPUT.match(line)
        if match:
            name = match[2]
            if not name or re.search(r"[$&{}`<>|/\\]", name):
                raise Uncacheable(f"an output name that the store can't read: {line.strip()!r}")
            names.append(name)
    return names


def key(deck, run_folder, env):
    """(key, output names) of a deck to run in run_folder, or Uncacheable."""
    lines = flatten(deck, run_folder)
    if UNSEEN.search("\n".join(lines)):
        raise Uncacheable("the deck or a file that it includes reads input that the key can't hold")
    top, cells = reached(lines)
    control = split_control(top)[1]
    check_control(control)
    names = outputs(control)
    digest = hashlib.sha256()
    for part in [FORMAT, simulator(env)] + start_up(run_folder, env) + top + cells:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest(), names


def entry(store, run_key):
    return Path(store) / run_key[:2] / run_key


def fetch(store, run_key, names, run_folder, log_path):
    """The stored log's text, with its output files put back in run_folder, or None."""
    place = entry(store, run_key)
    try:
        meta = json.loads((place / "meta.json").read_text())
        if meta.get("format") != FORMAT or sorted(meta.get("outputs", [])) != sorted(names):
            return None
        text = gzip.decompress((place / "log.gz").read_bytes()).decode(errors="replace")
        files = {name: gzip.decompress((place / f"{name}.gz").read_bytes()) for name in names}
    except (OSError, ValueError, EOFError, gzip.BadGzipFile):
        return None
    for name, data in files.items():
        (Path(run_folder) / name).write_bytes(data)
    text = HIT_NOTE + f" (key {run_key[:16]}); it spent no analysis time here\n" + ANALYSIS_TIME.sub(r"\g<1>0", text)
    Path(log_path).write_text(text)
    return text


def store(store_folder, run_key, names, run_folder, text):
    """Keep a finished run's log and outputs; a run whose outputs are missing is not kept."""
    place = entry(store_folder, run_key)
    if place.exists():
        return
    files = {}
    for name in names:
        path = Path(run_folder) / name
        if not path.is_file():
            return
        files[name] = path.read_bytes()
    place.parent.mkdir(parents=True, exist_ok=True)
    temporary = Path(tempfile.mkdtemp(prefix=f".{run_key[:16]}.", dir=place.parent))
    try:
        (temporary / "log.gz").write_bytes(gzip.compress(text.encode(), compresslevel=1))
        for name, data in files.items():
            (temporary / f"{name}.gz").write_bytes(gzip.compress(data, compresslevel=1))
        (temporary / "meta.json").write_text(json.dumps({"format": FORMAT, "outputs": names}))
        os.rename(temporary, place)
    except OSError:
        shutil.rmtree(temporary, ignore_errors=True)
