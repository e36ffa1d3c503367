"""Loop model at one corner: block runs, the continuous loop, the noise estimate and the model checks."""
import argparse
import sys
import time
from pathlib import Path

from model import linear, noise
from model.blocks import Blocks, BlocksError
from strobe import bench, spice

ROOT = Path(__file__).resolve().parent.parent

# Both ends of N, and the loop bench's rate for the device-noise runs
RATES = (12 + 838861 / 2 ** 20, 19 + 209715 / 2 ** 20)
NOISE_RATE = 16 + 314573 / 2 ** 20

# Noise bandwidth: integer N next to the loop bench's rate, 300,000 cycles of 1 ps input
BL_RATE = 16.0
BL_CYCLES = 300000

# The closed form wants a busy first stage, so the spectrum runs at a fraction far from
# simple ratios; the three product rates are printed beside it.
MASH_RATE = (16, 123457)
MASH_RATES = ((12, 838861), (16, 314573), (19, 209715))


def numerator():
    """CAL_NUMERATOR from the logic, or derived here while rtl/kvco_cal.sv is not in the tree."""
    if (ROOT / "rtl" / "kvco_cal.sv").exists():
        return linear.cal_numerator(ROOT), "rtl/kvco_cal.sv"
    return round(linear.derived_cal_numerator()), "derived (rtl/kvco_cal.sv absent)"


def searched_frequencies(fref):
    """Targets in Hz of every band search that the model makes or the logic runs."""
    targets = []
    for n_ratio in (*RATES, NOISE_RATE, BL_RATE):
        nint, frac = linear.rate(n_ratio)
        targets.append((nint + frac / 2 ** 20) * fref)
    return targets


def measured(folder):
    """Block record and device noise from this corner's own runs, the noise at the lock
    point of the loop bench's rate."""
    from strobe import blocks as block_runs
    from strobe import noise as device_noise

    corner = spice.Corner()
    blocks = block_runs.model_measure(corner, folder / "blocks", searched_frequencies(block_runs.FREF))
    nint, frac = linear.rate(NOISE_RATE)
    band = linear.band_search(blocks, nint, frac)
    vctrl, _ = linear.lock_point(blocks, band, (nint + frac / 2 ** 20) * blocks.fref)
    blocks.noise = device_noise.estimate(corner, folder / "noise", blocks, lock=(band, vctrl))
    return blocks


def logic_rows(blocks, folder):
    """Rows that run vista_logic under cocotb around the plant (model/runs.py)."""
    try:
        import model.runs as runs
    except ModuleNotFoundError as exc:
        if exc.name != "model.runs":
            raise
        print("note: model/runs.py is not in this tree, so lock_us, relock_us and switch_gain_err_pct "
              "are not printed", file=sys.stderr)
        return {}
    figures, _ = runs.rows(blocks, folder / "logic")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", type=Path, help="a saved block record in place of the block runs")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model")
    args = parser.parse_args(argv)
    wall = time.monotonic()

    folder = args.folder if args.blocks else spice.Corner().folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    if args.blocks:
        blocks = Blocks.load(args.blocks)
        print(f"note: blocks from {args.blocks}, not from block runs", file=sys.stderr)
    else:
        blocks = measured(folder)
        blocks.save(folder / "blocks.json")
    figures = {}

    # Continuous loop at both ends of N
    cal, source = numerator()
    print(f"CAL_NUMERATOR {cal}, {source}", file=sys.stderr)
    loops = [linear.loop_at(blocks, n_ratio, cal) for n_ratio in RATES]
    for loop in loops:
        tag = f"{loop['n']:.1f}".replace(".", "p")
        figures.update({f"band_{tag}": loop["band"], f"icp_{tag}": loop["icp"],
                        f"delta_count_{tag}": loop["delta_count"], f"quotient_{tag}": loop["quotient"],
                        f"vctrl_{tag}": loop["vctrl"],
                        f"kvco_ghz_per_v_{tag}": loop["kvco"] / 1e9,
                        f"bw_mhz_{tag}": loop["bw_mhz"], f"pm_deg_{tag}": loop["pm_deg"]})
    bandwidths = [loop["bw_mhz"] for loop in loops]
    figures.update(bw_low_mhz=min(bandwidths), bw_high_mhz=max(bandwidths),
                   bw_mhz=linear.worst_bandwidth(bandwidths),
                   pm_deg=linear.worst_margin([loop["pm_deg"] for loop in loops]))

    # Random jitter estimate, worst end of N
    jitter = {}
    for loop in loops:
        total, by_source = noise.random_jitter(blocks, blocks.noise, loop)
        jitter[loop["n"]] = total
        tag = f"{loop['n']:.1f}".replace(".", "p")
        figures.update({f"rj_{name.lower()}_ps_{tag}": value * 1e12 for name, value in by_source.items()})
        noise.plot(folder / f"phase_noise_{tag}.png", blocks, blocks.noise, loop,
                   f"{blocks.corner}, N = {loop['n']:.1f}")
    figures["rj_ps"] = max(jitter.values()) * 1e12

    # Noise bandwidth, sampled plant against the closed form
    bl_loop = linear.loop_at(blocks, BL_RATE, cal)
    error, closed, sampled, zeta = linear.noise_bandwidth_error(blocks, bl_loop, cycles=BL_CYCLES)
    figures.update(bl_closed_mhz=closed / 1e6, bl_model_mhz=sampled / 1e6, bl_zeta=zeta,
                   bl_err_pct=abs(error))

    # MASH spectrum against the closed form
    worst, whole = linear.mash_error(*MASH_RATE)
    figures.update(mash_span_err_pct=abs(whole), mash_err_pct=abs(worst))
    for nint, frac in MASH_RATES:
        octave, _ = linear.mash_error(nint, frac)
        figures[f"mash_octave_err_pct_{nint}"] = abs(octave)

    figures.update(logic_rows(blocks, folder))
    figures["model_wall_min"] = (time.monotonic() - wall) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    with bench.accounted():
        try:
            main()
        except (BlocksError, ValueError, spice.SimulationError, ImportError) as exc:
            print(f"model bench failed: {exc}", file=sys.stderr)
            sys.exit(1)
