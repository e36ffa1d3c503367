"""Kvco count on transistors at one corner: rate B's band at icp 8 and at the icp of rate A's calibration."""
import argparse
import sys
import time
from pathlib import Path

from model import linear
from model.blocks import Blocks, BlocksError
from model.runs import RATE_A_RATIO, RATE_B_RATIO
from strobe import bench, kvco_count, spice

ROOT = Path(__file__).resolve().parent.parent


def run(figures, saved=None):
    wall = time.monotonic()
    corner = spice.Corner()
    folder = corner.folder / "kvco"
    folder.mkdir(parents=True, exist_ok=True)
    if saved:
        blocks = Blocks.load(saved)
        print(f"note: blocks from {saved}, not from block runs", file=sys.stderr)
    else:
        from strobe import blocks as block_runs

        targets = [ratio * block_runs.FREF for ratio in (RATE_A_RATIO, RATE_B_RATIO)]
        blocks = block_runs.model_measure(corner, folder / "blocks", targets)
        blocks.save(folder / "blocks.json")

    # Rate B's band, and the pump code that rate A's calibration leaves
    cal = linear.cal_numerator(ROOT)
    nint, frac = linear.rate(RATE_B_RATIO)
    band = linear.band_search(blocks, nint, frac)
    icp_a = linear.loop_at(blocks, RATE_A_RATIO, cal)["icp"]
    codes = {"icp8": 8, "icpa": icp_a}

    # The two decks side by side
    workers = {tag: bench.Worker(kvco_count.run, corner, folder / tag, blocks, band, nint, icp, cal)
               for tag, icp in codes.items()}
    try:
        found = {tag: worker.result() for tag, worker in workers.items()}
    finally:
        for worker in workers.values():
            worker.stop()

    figures.update(kvco_tr_band=band, kvco_tr_icpa=icp_a)
    for tag, result in found.items():
        for name in ("tap_low_v", "tap_high_v"):
            figures[f"kvco_tr_{name}"] = result.pop(name)
        figures.update({f"kvco_tr_{name}_{tag}": value for name, value in result.items()})
    figures["kvco_tr_cpu_min"] = sum(result["cpu_min"] for result in found.values())
    figures["kvco_wall_min"] = (time.monotonic() - wall) / 60


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", type=Path, help="a saved block record in place of the block runs")
    args = parser.parse_args()
    bench.main("kvco", lambda figures: run(figures, args.blocks), (BlocksError, kvco_count.KvcoCountError))
