"""Run ngspice decks for the benches and read back what they wrote."""
import os
import queue
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# Lines in an ngspice log that void a run
FATAL = re.compile(r"(^|\s)(error|fatal)\b|aborted|timestep too small|singular matrix"
                   r"|no such vector|cannot recover|could not find", re.IGNORECASE)
HARMLESS = re.compile(r"warning|^\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands to a command bench, from its environment."""

    def __init__(self, environ=None):
        env = os.environ if environ is None else environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not env.get(k)]
        if missing:
            raise SimulationError("not run by signoff: missing " + ", ".join(missing))
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.folder = Path(env["SIGNOFF_DIR"])
        self.name = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.seed = int(env.get("SIGNOFF_SEED") or 1)
        self.rscale = float(env.get("SIGNOFF_RSCALE") or 1.0)
        self.cscale = float(env.get("SIGNOFF_CSCALE") or 1.0)
        self.cwire = float(env.get("SIGNOFF_CWIRE") or 0.15e-15)

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def run(deck, folder, name, timeout=1800):
    """Write DECK as NAME.sp in FOLDER, run ngspice there, and return the log.

    A run that ngspice aborts, or whose log reports an error, raises
    SimulationError; ASAP7 runs can abort with exit code 0, so the log is read.
    """
    folder = prepare(deck, folder, name)
    log_path = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", "-o", log_path.name, f"{name}.sp"], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    log += proc.stdout + proc.stderr
    bad = fatal_lines(log)
    if proc.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed (exit {proc.returncode}): "
                              + " | ".join(bad[:5]))
    return log


def prepare(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hs\nosdi {OSDI}\n")
    (folder / f"{name}.sp").write_text(deck)
    return folder


def fatal_lines(log):
    return [line for line in log.splitlines() if FATAL.search(line)
            and not line.lower().lstrip().startswith("warning")]


def run_in_pieces(deck, folder, name, tran, vectors, stops, settled, timeout=1800):
    """Run DECK's transient in ngspice's pipe mode, pausing at each time in STOPS.

    TRAN holds the tran command's arguments and DECK has no control block. At
    each pause NAME.raw is written with VECTORS, and the run ends at the first
    pause where settled(path) is true, or once the transient is done. Returns
    the number of pauses run. TIMEOUT is a guard on each piece.
    """
    folder = prepare(deck, folder, name)
    raw = folder / f"{name}.raw"
    proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = queue.Queue()

    def read():
        for line in proc.stdout:
            lines.put(line)
        lines.put(None)

    threading.Thread(target=read, daemon=True).start()
    log = []

    # each batch of commands ends with an echo of a marker, so its output is complete
    def send(commands, marker):
        proc.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        proc.stdin.flush()
        while True:
            try:
                line = lines.get(timeout=timeout)
            except queue.Empty:
                raise SimulationError(f"{name}: ngspice gave no answer in {timeout} s") from None
            if line is None:
                raise SimulationError(f"{name}: ngspice quit before {marker}: "
                                      + " | ".join(fatal_lines("".join(log))[:5]))
            log.append(line)
            if line.strip() == marker:
                break
        bad = fatal_lines("".join(log))
        if bad:
            raise SimulationError(f"{name}: ngspice failed: " + " | ".join(bad[:5]))

    write = f"write {name}.raw " + " ".join(vectors)
    try:
        pauses = 0
        for index, stop in enumerate(stops):
            start = (["set filetype=binary", f"stop when time > {stop:.6g}", "tran " + tran]
                     if index == 0 else ["delete all", f"stop when time > {stop:.6g}", "resume"])
            send(start + [write], f"piece{index}")
            pauses += 1
            if settled(raw):
                break
        else:
            send(["delete all", "resume", write], "last")
        return pauses
    finally:
        (folder / f"{name}.log").write_text("".join(log))
        if proc.poll() is None:
            proc.stdin.write("quit\n")
            proc.stdin.close()
            try:
                proc.wait(timeout=60)
            except subprocess.TimeoutExpired:
                proc.kill()
                proc.wait()


def subckt_ports(text, name):
    """Port names of subcircuit NAME in netlist TEXT, in order, across continuation lines
    and without its parameters."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != name.lower():
            continue
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            words += more[1:].split()
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() in ("params:", "param:"):
                break
            ports.append(word.lower())
        found.append(ports)
    if len(found) != 1:
        raise SimulationError(f"{len(found)} definitions of subcircuit {name}, one expected")
    ports = found[0]
    if not ports or len(set(ports)) != len(ports):
        raise SimulationError(f"subcircuit {name} has no ports or a port twice: {ports}")
    return ports


def measures(log, names):
    """Values of .meas results NAMES from a log; a missing or failed one raises."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][\w]*)\s*=\s*([-+0-9.eE]+)", line, re.IGNORECASE)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SimulationError("measure failed: " + ", ".join(missing))
    return {n: found[n.lower()] for n in names}


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with COLUMNS vectors.

    wrdata writes a time column before each vector; the first time column and
    the vectors are returned as a dict of arrays.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: no data written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise SimulationError(f"{path.name}: expected {2 * len(columns)} columns, "
                              f"found {data.shape[1]} in {data.shape[0]} rows")
    out = {"time": data[:, 0]}
    for i, name in enumerate(columns):
        out[name] = data[:, 2 * i + 1]
    return out


def read_raw_all(path):
    """Every vector of a binary ngspice raw file of one real analysis, by its listed name.

    Write it from .control with `set filetype=binary` and `write FILE ...`.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: no data written")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path.name}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            variables.append(parts[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", "").lower():
        raise SimulationError(f"{path.name}: complex data is not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as exc:
        raise SimulationError(f"{path.name}: header lacks its sizes") from exc
    if len(variables) != count:
        raise SimulationError(f"{path.name}: {len(variables)} variables listed, {count} declared")
    start = marker + len("Binary:\n")
    body = np.frombuffer(blob, dtype="<f8", offset=start, count=(len(blob) - start) // 8)
    if body.size < count * points or points < 1:
        raise SimulationError(f"{path.name}: data cut short")
    data = body[:count * points].reshape(points, count)
    return {name: data[:, index].copy() for index, name in enumerate(variables)}


def read_raw(path, names):
    """Vectors NAMES (and "time") from a binary ngspice raw file of one transient."""
    vectors = read_raw_all(path)
    out = {}
    for name in ["time"] + list(names):
        if name.lower() not in vectors:
            raise SimulationError(f"{Path(path).name}: no vector {name}")
        out[name] = vectors[name.lower()]
    return out


def final_state(path, at=None):
    """Node voltages at the last point of a raw file, or at its first point from time AT on,
    for .ic lines of a run from uic.

    Device-internal nodes (with '#') are left out; uic starts them from their terminals.
    """
    vectors = read_raw_all(path)
    index = -1
    if at is not None:
        if "time" not in vectors or not vectors["time"][0] <= at <= vectors["time"][-1]:
            raise SimulationError(f"{Path(path).name}: no point at {at:.4g} s")
        index = int(np.searchsorted(vectors["time"], at))
    return {name[2:-1]: float(values[index]) for name, values in vectors.items()
            if name.startswith("v(") and "#" not in name}


def ic_lines(state, per_line=12):
    """A starting state as .ic lines."""
    items = [f"v({node})={value:.6g}" for node, value in state.items()]
    return [".ic " + " ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]


def transient_lines(name, stop, step, max_step, vectors=None, start=0.0):
    """Deck end that runs a transient from uic and writes NAME.raw from START on, with every
    vector when VECTORS is None."""
    saved = "all" if vectors is None else " ".join(vectors)
    return ([] if vectors is None else [".save " + saved]) + [
        ".control", "set filetype=binary", f"tran {step:g} {stop:.6g} {start:.6g} {max_step:g} uic",
        f"write {name}.raw {saved}", ".endc", ".end"]


# ngspice finds no DC operating point for the PFD's edge-held latches, so decks that
# hold it start from uic at the end of a power-up run with its clocks held low.
POWER_UP = 40e-9


def power_up_lines(name, max_step=5e-12, kept=POWER_UP, length=POWER_UP):
    """Power-up deck end of a LENGTH run that writes every vector over its last KEPT."""
    return transient_lines(name, length, 10e-12, max_step, start=length - kept)
