"""Threshold mismatch for ASAP7 devices, drawn from fixed seeds.

The kit has no mismatch models, so each BSIM-CMG instance of the named
subcircuits gets its own delvtrand from a normal of the given sigma.
"""
import numpy as np

SIGMA_V = 15e-3


def apply(netlist, cells, seed, sigma=SIGMA_V):
    """Return NETLIST with delvtrand on every device inside subcircuits CELLS.

    Returns the new text and a dict of device path to offset in volts.
    """
    if sigma < 0:
        raise ValueError("sigma must not be negative")
    rng = np.random.default_rng(seed)
    wanted = set(cells)
    seen = set()
    inside = None
    offsets = {}
    out = []
    for line in netlist.splitlines():
        words = line.split()
        low = words[0].lower() if words else ""
        if low == ".subckt":
            inside = words[1] if words[1] in wanted else None
            if inside:
                seen.add(inside)
        elif low == ".ends":
            inside = None
        elif inside and low.startswith("n") and not low.startswith("n*"):
            shift = float(rng.normal(0.0, sigma))
            offsets[f"{inside}.{words[0]}"] = shift
            line = f"{line} delvtrand={shift:.6g}"
        out.append(line)
    missing = wanted - seen
    if missing:
        raise ValueError("no subcircuit named " + ", ".join(sorted(missing)))
    return "\n".join(out) + "\n", offsets
