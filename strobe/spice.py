"""Run ngspice decks for the benches and read back what they wrote."""
import os
import re
import subprocess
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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hs\nosdi {OSDI}\n")
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", "-o", log_path.name, f"{name}.sp"], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    log += proc.stdout + proc.stderr
    bad = [line for line in log.splitlines() if FATAL.search(line)
           and not line.lower().lstrip().startswith("warning")]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed (exit {proc.returncode}): "
                              + " | ".join(bad[:5]))
    return log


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


def final_state(path):
    """Node voltages at the last point of a raw file, for .ic lines of a run from uic.

    Device-internal nodes (with '#') are left out; uic starts them from their terminals.
    """
    vectors = read_raw_all(path)
    return {name[2:-1]: float(values[-1]) for name, values in vectors.items()
            if name.startswith("v(") and "#" not in name}


def ic_lines(state, per_line=12):
    """A starting state as .ic lines."""
    items = [f"v({node})={value:.6g}" for node, value in state.items()]
    return [".ic " + " ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]
