"""Calibration rows over the mismatch dies: block runs with the seeds, then the ten dies side by side."""
import argparse
import resource
import sys
import time
from pathlib import Path

from model import runs
from model.blocks import Blocks, BlocksError
from model.harness import HarnessError
from strobe import bench, spice

ROOT = Path(__file__).resolve().parent.parent


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run(figures, saved=None, folder=None):
    wall = time.monotonic()
    if saved:
        blocks = Blocks.load(saved)
        print(f"note: blocks from {saved}, not from block runs", file=sys.stderr)
    else:
        from strobe import blocks as block_runs

        corner = spice.Corner()
        folder = corner.folder / "lms"
        words = [runs.exact_ratio(ratio) * block_runs.FREF for ratio in runs.SPUR_RATIOS + runs.GAIN_WORDS]
        blocks = block_runs.lms_measure(corner, folder / "blocks", words)
    folder.mkdir(parents=True, exist_ok=True)
    blocks.save(folder / "blocks.json")
    blocks_minutes = cpu_minutes()

    found, _ = runs.lms_rows(blocks, folder / "logic")
    figures.update(found)
    figures["blocks_cpu_min"] = blocks_minutes
    figures["lms_cpu_min"] = cpu_minutes()
    figures["lms_wall_min"] = (time.monotonic() - wall) / 60


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", type=Path, help="a saved block record in place of the block runs")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "lms")
    args = parser.parse_args()
    bench.main("lms", lambda figures: run(figures, args.blocks, args.folder), errors=(BlocksError, HarnessError))
