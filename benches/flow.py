"""Flow bench: vista_logic through the stock OpenROAD flow, route violations and worst slack."""
import os
import subprocess
import sys
from pathlib import Path

from strobe import bench
from strobe.flow import FlowError, corner_timing, route_violations, worst_timing

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow.sh"
CORNERS = ("slow", "fast")
# ORFS threads: placement and global routing spend 4 to 5 times the CPU at 8 threads as at 2
# on cores shared with other benches (doc/budget/flow.rst), and detailed routing costs the same
THREADS = 2

# ORFS's folders for this design, platform and the base variant
LOGS = Path("logs") / "asap7" / "vista_logic" / "base"
REPORTS = Path("reports") / "asap7" / "vista_logic" / "base"


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(figures):
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    threads = min(THREADS, len(os.sched_getaffinity(0)))
    proc = subprocess.run(["bash", str(SCRIPT), str(work), str(threads)],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise FlowError(f"flow script failed: {proc.stderr.strip()[-2000:]}")

    read(work / REPORTS / "5_route_drc.rpt")
    figures["route_violations"] = route_violations(read(work / LOGS / "5_2_route.log"))

    timing = {corner: corner_timing(read(work / f"sta_{corner}.log"), corner) for corner in CORNERS}
    unlisted = sum(result["unlisted_crossings"] for result in timing.values())
    if unlisted:
        raise FlowError(f"{unlisted} timed paths cross between div and ref_clk outside the "
                        f"crossings the SDC names (sta_*.log lists them)")
    for corner, result in timing.items():
        print(f"{corner}: setup {result['setup_slack_ns']:.4f} ns, hold {result['hold_slack_ns']:.4f} ns",
              file=sys.stderr)
    figures.update(worst_timing(timing))


if __name__ == "__main__":
    bench.main("flow", run, errors=(FlowError,))
