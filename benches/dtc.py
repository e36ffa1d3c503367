"""DTC bit weights and major transitions with threshold mismatch over fixed seeds."""
import csv
import sys

from strobe import dtc, measure, spice


def main():
    corner = spice.Corner()
    codes = dtc.sweep_codes()
    results = []
    power = None

    for seed in dtc.SEEDS:
        found, starts, data = dtc.simulate(corner, corner.folder / f"seed{seed}", codes, seed)
        results.append((seed, dtc.transfer(dict(zip(codes, found)))))

        # full code held over two cycles at the end of the sweep
        if power is None:
            start = starts[-1] - dtc.CODE_LEAD
            power = measure.mean_power(data["time"], data["idd"], corner.vdd,
                                       start, start + dtc.PERIOD)

    with open(corner.folder / "dtc_weights.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "bit", "weight_ps", "weight_lsb"])
        for seed, figures in results:
            for bit, weight in enumerate(figures["weights"]):
                writer.writerow([seed, bit, f"{weight * 1e12:.4f}",
                                 f"{weight / figures['step']:.4f}"])

    spans = [figures["span"] for _, figures in results]
    steps = [figures["step"] for _, figures in results]
    errors = [error for _, figures in results for error in figures["major_errors"].values()]
    inl = [error for _, figures in results for error in figures["major_inl"].values()]
    print(f"range_ps = {min(spans) * 1e12:.2f}")
    print(f"range_max_ps = {max(spans) * 1e12:.2f}")
    print(f"lsb_ps = {sum(steps) / len(steps) * 1e12:.4f}")
    print(f"dnl_major_ps = {max(abs(e) for e in errors) * 1e12:.3f}")
    print(f"inl_major_ps = {max(abs(e) for e in inl) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError, OSError) as exc:
        print(f"dtc bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
