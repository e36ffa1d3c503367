#!/usr/bin/env python3
"""Tables of figures and their margins from `signoff sim` folders, for the datasheet.

Usage, from the project's root:
  python3 -m tools.margins load BASE LOADED      each row at 0.15 fF (BASE) and 0.3 fF (LOADED)
  python3 -m tools.margins crossings FOLDER ...  each block row at the crossing runs
Writes reStructuredText to standard output.
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from tools.results import limit_text

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vista_strobe.limits.toml"
CORNERS = ("tt", "ss", "ff")
# a bench that stops prints what it found before the failure
FIGURE_LINE = re.compile(r"^(?:found before the failure: )?([a-z][a-z0-9_]*) = (\S+)$")

# Figures the wire-load table carries besides the rows
LOAD_FIGURES = (
    ("vco.fmin_ghz", "Slowest band at 0 V", "GHz"),
    ("vco.fmax_ghz", "Fastest band at vdd", "GHz"),
    ("vco.overlap_min_pct", "Least band overlap", "%"),
    ("vco.kvco_ghz_per_v", "Oscillator gain in the locked band", "GHz/V"),
    ("vco.tuning_margin_pct", "Tuning margin", "%"),
    ("dtc.range_ps", "DTC range", "ps"),
    ("dtc.inl_used_ps", "DTC bow over the used span", "ps"),
    ("div.moduli_failed", "Moduli failed at the ring's top", ""),
    ("pump.ref_spur_dbc", "Reference spur", "dBc"),
    ("lms.frac_spur_dbc", "Fractional spur", "dBc"),
    ("model.rj_ps", "Random jitter (estimate)", "ps"),
    ("model.bw_mhz", "Bandwidth", "MHz"),
    ("model.pm_deg", "Phase margin", "deg"),
    ("model.lock_us", "Lock time", "us"),
    ("lms.gain_err_pct", "DTC gain error", "%"),
)

# Figures the crossing table carries besides the rows
CROSSING_FIGURES = ("vco.lock_margin_pct", "vco.kvco_ghz_per_v", "dtc.inl_used_ps", "pfd.rearm_failures",
                    "pfd.wide_held", "pfd.wide_cleared", "pfd.min_pulse_ps", "cp.icp_window_err_pct",
                    "cp.updn_spread_pct", "cp.trim_uncovered_seeds")


class TableError(Exception):
    pass


def figures(folder):
    """Every figure that the benches printed under FOLDER: {(figure, where): value}."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TableError(f"{folder}: no spec folder")
    found = {}
    for log in sorted(spec.glob("*/*/command.log")):
        bench, where = log.parent.parent.name, log.parent.name
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError as exc:
                raise TableError(f"{log}: {line.strip()!r} is not a number") from exc
            found[(f"{bench}.{match.group(1)}", where)] = value
    if not found:
        raise TableError(f"{folder}: no figures in any command.log")
    return found


def limits_by_figure():
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    bounds = {}
    for row in rows:
        if row.get("stretch") or "figure" not in row:
            continue
        entry = bounds.setdefault(row["figure"], {})
        # the tightest of several rows on one figure
        for key, tightest in (("min", max), ("max", min)):
            if key in row:
                entry[key] = tightest(entry[key], row[key]) if key in entry else row[key]
    return bounds


def margin_pct(value, bound):
    """Distance of VALUE inside its limits, as a percentage of the limit; negative outside.
    None where no limit applies or the limit is zero."""
    margins = []
    if "min" in bound and bound["min"] != 0:
        margins.append((value - bound["min"]) / abs(bound["min"]) * 100)
    if "max" in bound and bound["max"] != 0:
        margins.append((bound["max"] - value) / abs(bound["max"]) * 100)
    if ("min" in bound and bound["min"] == 0 and value < 0) or ("max" in bound and bound["max"] == 0 and value > 0):
        margins.append(-math.inf)
    return min(margins) if margins else None


def number(value):
    return "no value" if value is None else f"{value:.4g}"


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def by_corner(found):
    """Figures keyed by corner alone, for runs whose folders add the swept parameter."""
    return {(figure, where.split("_")[0]): value for (figure, where), value in found.items()}


def load_table(base, loaded):
    """Each figure at 0.15 fF and 0.3 fF at every corner, and its least margin at 0.3 fF."""
    before, after = by_corner(figures(base)), by_corner(figures(loaded))
    bounds = limits_by_figure()
    header = ["Figure", "Limit"] + [f"{c} {load}" for c in CORNERS for load in ("0.15 fF", "0.3 fF")] + \
        ["Least margin at 0.3 fF"]
    rows = []
    for figure, label, unit in LOAD_FIGURES:
        bound = bounds.get(figure, {})
        cells, margins = [], []
        for corner in CORNERS:
            for table in (before, after):
                cells.append(number(table.get((figure, corner))))
            value = after.get((figure, corner))
            if value is not None and margin_pct(value, bound) is not None:
                margins.append(margin_pct(value, bound))
        if not any(cells):
            raise TableError(f"{figure}: in neither run")
        least = f"{min(margins):.0f}%" if margins else ""
        rows.append([f"{label} ({unit})" if unit else label, limit_text(bound)] + cells + [least])
    return rst_table(header, rows)


def crossing_table(folders):
    """Every row's figure at each crossing run, with the least margin over them."""
    runs = [figures(folder) for folder in folders]
    bounds = limits_by_figure()
    columns = sorted({where for run in runs for _, where in run})
    names = sorted({figure for run in runs for figure, _ in run if figure in bounds or figure in CROSSING_FIGURES})
    if not names:
        raise TableError("no row's figure in any crossing run")
    rows = []
    for figure in names:
        values = [next((run[(figure, where)] for run in runs if (figure, where) in run), None) for where in columns]
        bound = bounds.get(figure, {})
        margins = [margin_pct(v, bound) for v in values if v is not None]
        margins = [m for m in margins if m is not None]
        least = f"{min(margins):.0f}%" if margins else ""
        rows.append([figure, limit_text(bound)] + [number(v) for v in values] + [least])
    return rst_table(["Figure", "Limit"] + columns + ["Least margin"], rows)


def main(argv):
    if len(argv) == 3 and argv[0] == "load":
        table = load_table(argv[1], argv[2])
    elif len(argv) >= 2 and argv[0] == "crossings":
        table = crossing_table(argv[1:])
    else:
        raise SystemExit(__doc__)
    runs = ", ".join(str(folder) for folder in argv[1:])
    sys.stdout.write(f".. generated by tools/margins.py {argv[0]} from {runs}; do not edit\n\n" + table)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as exc:
        raise SystemExit(f"margins: {exc}")
