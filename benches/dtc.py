"""DTC bit weights and major transitions with threshold mismatch over fixed seeds."""
import csv

from strobe import bench, dtc, measure, spice

# Halving the step to 1 ps on seed 101 at tt moved every delay by 0.09 to 0.18 ps and
# every figure by under 0.03 ps.
MAX_STEP = 2e-12


def pace(corner, codes):
    """Delays on the line through code 0 and the full code of the cell without mismatch,
    to pace the seeds' cycles, or None where the full code leaves no room to pace."""
    (zero, full), _, _ = dtc.simulate(corner, corner.folder / "nominal", [0, dtc.FULL], max_step=MAX_STEP)
    delays = dtc.line_pace(codes, zero, full)
    try:
        dtc.paced_periods(dtc.code_sequence(codes), delays)
    except ValueError:
        return None
    return delays


def seed_run(corner, codes, seed, delays):
    folder = corner.folder / f"seed{seed}"
    if delays is not None:
        try:
            return dtc.simulate(corner, folder, codes, seed, max_step=MAX_STEP, pace=delays, last_full=True)
        except measure.MeasurementError:
            pass
    # unpaced, or a seed too slow for its paced cycles
    return dtc.simulate(corner, folder, codes, seed, name="dtc_full", max_step=MAX_STEP)


def main(figures):
    corner = spice.Corner()
    codes = dtc.sweep_codes()
    results = []
    power = None
    delays = pace(corner, codes)

    for seed in dtc.SEEDS:
        found, starts, data = seed_run(corner, codes, seed, delays)
        results.append((seed, dtc.transfer(dict(zip(codes, found)))))

        # full code held over two cycles at the end of the sweep, the last one a whole period
        if power is None:
            start = starts[-1] - dtc.CODE_LEAD
            power = measure.mean_power(data["time"], data["idd"], corner.vdd,
                                       start, start + dtc.PERIOD)

    with open(corner.folder / "dtc_weights.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "bit", "weight_ps", "weight_lsb"])
        for seed, transfer in results:
            for bit, weight in enumerate(transfer["weights"]):
                writer.writerow([seed, bit, f"{weight * 1e12:.4f}",
                                 f"{weight / transfer['step']:.4f}"])

    spans = [transfer["span"] for _, transfer in results]
    steps = [transfer["step"] for _, transfer in results]
    errors = [error for _, transfer in results for error in transfer["major_errors"].values()]

    def worst(key):
        return max(abs(e) for _, transfer in results for e in transfer[key].values()) * 1e12

    figures.update(range_ps=min(spans) * 1e12, range_max_ps=max(spans) * 1e12,
                   lsb_ps=sum(steps) / len(steps) * 1e12,
                   dnl_major_ps=max(abs(e) for e in errors) * 1e12,
                   inl_major_ps=worst("major_inl"), inl_ps=worst("inl"),
                   inl_used_ps=worst("used_inl"),
                   used_top_code=min(transfer["used_top"] for _, transfer in results),
                   power_mw=power * 1e3)


if __name__ == "__main__":
    bench.main("dtc", main)
