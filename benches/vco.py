"""Oscillator bench: band and control sweep of the ring VCO with its bias cell."""
import sys

import numpy as np

from strobe import bench, spice
from strobe import vco as ring

LOCK_LOW = 3.2e9
LOCK_HIGH = 4.8e9
KVCO_STEP = 0.05
DRIFT_STEP = 10.0
SEARCH_RESOLUTION_PCT = 1.6

# the loop's design point, N = 16.3 at 250 MHz
LOCK_POINT = 4.075e9
DIE_TEMPS = (-40.0, 125.0)

# Every run lasts RUN_CYCLES planned periods and is measured after its first
# SETTLE_EDGES rising edges. The fastest bands at tt start about 25% slow and
# are within 0.05% of their settled period after six cycles, and 12 cycles
# moved no band frequency by more than 0.05% from the earlier 20.
RUN_CYCLES = 12
SETTLE_EDGES = 6

# The bias cell is within 1% by 21 ns at ss, and its ramp run shows no move
# after 60 ns, so the run ends at 150 ns.
RAMP_STOP = 150e-9

# The first two bands of a sweep have no line to be planned from, so they
# run long enough for band 1 at ss and fine enough for band 0 at ff.
FIRST_STOP = 4e-9
FIRST_STEP = 1.5e-12

# Every deck keeps only the divider's input inverter on out, since out sees just
# its gate. Band 9 at vdd/2 at tt then ran in half the CPU time and moved by 6 ppm.
RUN_OPTIONS = {"lean": True, "settle_edges": SETTLE_EDGES}


def bias_deck(corner, analysis, ramp=False):
    supply = (f"vdd vdd 0 pwl(0 0 1n {corner.vdd})" if ramp else f"vdd vdd 0 {corner.vdd}")
    return "\n".join([
        "* bias cell",
        corner.includes().rstrip(),
        f".param rscale={corner.rscale} cscale={corner.cscale} cwire={corner.cwire}",
        f".temp {corner.temp}",
        supply,
        "xbias vdd 0 nbias pbias bias",
        # published units: one nfin=2 mirror on each rail, drains mid-supply
        f"vsink sink 0 {corner.vdd / 2}",
        "Nsink sink nbias 0 0 nmos_rvt l=40n nfin=2",
        f"vsource source 0 {corner.vdd / 2}",
        f"vtop top 0 {corner.vdd}",
        "Nsource source pbias top top pmos_rvt l=40n nfin=2",
        ".control",
        analysis,
        ".endc",
        ".end",
    ]) + "\n"


def bias_figures(corner, folder):
    figures = {}

    # unit currents against temperature
    text = bias_deck(corner, "dc temp -40 125 5\nwrdata temp.dat i(vsink) i(vsource) i(vdd)")
    spice.run(text, folder, "temp")
    sweep = spice.read_wrdata(folder / "temp.dat", ["sink", "source", "supply"])
    temps = sweep["time"]

    def at(name, temp):
        index = int(np.argmin(np.abs(temps - temp)))
        if abs(temps[index] - temp) > 0.01:
            raise spice.SimulationError(f"temperature sweep has no point at {temp} C")
        return sweep[name][index]

    # a source's current flows into its positive node, so the sink and supply read negative
    room = -at("sink", 25.0)
    figures["bias_ir_m40"] = -at("sink", -40.0) / room
    figures["bias_ir_125"] = -at("sink", 125.0) / room
    figures["bias_unit_ua"] = -at("sink", corner.temp) * 1e6
    figures["bias_punit_ua"] = at("source", corner.temp) * 1e6
    figures["bias_power_uw"] = -at("supply", corner.temp) * corner.vdd * 1e6

    # Start-up from a 1 ns supply ramp. The 10 ps step cap keeps ngspice from
    # stalling on the core node while the supply is still rising at ff.
    text = bias_deck(corner, f"tran 0.1n {RAMP_STOP:g} 0 10p\nwrdata ramp.dat v(nbias) v(pbias)", ramp=True)
    spice.run(text, folder, "ramp")
    wave = spice.read_wrdata(folder / "ramp.dat", ["nbias", "pbias"])
    settle = max(ring.settle_time(wave["time"], wave["nbias"], 0.01),
                 ring.settle_time(wave["time"], wave["pbias"], 0.01))
    figures["bias_settle_ns"] = settle * 1e9
    return figures


def sweep(corner, folder, name, vctrl):
    """Frequency of every band at VCTRL, one deck a band.

    From the third band on, each run is planned from the periods of the bands
    just measured, so it lasts a fixed number of cycles at a step to match.
    """
    periods = {}
    for band in range(ring.BANDS):
        if len(periods) >= 2:
            stop, step = ring.plan_run(ring.predict_periods(periods, [band]), RUN_CYCLES)
        else:
            stop, step = FIRST_STOP, FIRST_STEP
        (freq,), _ = ring.simulate(corner, folder, f"{name}_{band:02d}", [(band, vctrl)],
                                   stop=stop, max_step=step, **RUN_OPTIONS)
        periods[band] = 1 / freq
    return {band: 1 / period for band, period in periods.items()}


def main(figures):
    corner = spice.Corner()
    folder = corner.folder / "vco"
    half = corner.vdd / 2

    # every band at both window edges and at vdd/2
    points = (ring.WINDOW[0], half, ring.WINDOW[1])
    sweeps = [sweep(corner, folder, f"bands{index}", vctrl) for index, vctrl in enumerate(points)]
    table = {band: [found[band] for found in sweeps] for band in range(ring.BANDS)}
    middle = sweeps[1]

    low, high = ring.span(table)
    figures["fmin_ghz"] = low / 1e9
    figures["fmax_ghz"] = high / 1e9
    figures["overlap_min_pct"] = ring.overlap_min_pct(table, LOCK_LOW, LOCK_HIGH)
    figures["fmid_fastest_ghz"] = max(middle.values()) / 1e9
    figures["fmid_slowest_ghz"] = min(middle.values()) / 1e9
    figures["tuning_margin_pct"] = ring.tuning_margin_pct(table, middle, SEARCH_RESOLUTION_PCT)

    # gain, power and drift in the band nearest the design point
    lock_band = min(middle, key=lambda band: abs(middle[band] - LOCK_POINT))
    period = 1 / middle[lock_band]
    stop, step = ring.plan_run([0.9 * period, 1.1 * period], RUN_CYCLES)
    freqs, powers = ring.simulate(corner, folder, "gain",
                                  [(lock_band, half - KVCO_STEP), (lock_band, half),
                                   (lock_band, half + KVCO_STEP)], stop=stop, max_step=step, **RUN_OPTIONS)
    kvco = (freqs[2] - freqs[0]) / (2 * KVCO_STEP)
    figures["lock_band"] = lock_band
    figures["kvco_ghz_per_v"] = kvco / 1e9
    figures["kvco_ratio"] = kvco / freqs[1]
    figures["power_mw"] = powers[1] * 1e3

    # Drift is the centred difference of two runs 10 K either side of the
    # corner temperature, at fixed vctrl = vdd/2, over the corner frequency.
    (cold,), _ = ring.simulate(corner, folder, "cold", [(lock_band, half)],
                               temp=corner.temp - DRIFT_STEP, stop=stop, max_step=step, **RUN_OPTIONS)
    (hot,), _ = ring.simulate(corner, folder, "hot", [(lock_band, half)],
                              temp=corner.temp + DRIFT_STEP, stop=stop, max_step=step, **RUN_OPTIONS)
    drift = (hot - cold) / (2 * DRIFT_STEP) / freqs[1] * 100
    figures["drift_pct_per_k"] = drift

    # room in the bands that serve the lock range, once the die has drifted
    above, below = ring.drift_needs_pct(drift, corner.temp, DIE_TEMPS)
    serving = ring.serving_bands(middle, LOCK_LOW, LOCK_HIGH)
    figures["lock_margin_pct"] = ring.tuning_margin_pct(table, middle, SEARCH_RESOLUTION_PCT,
                                                        serving, above, below)

    figures.update(bias_figures(corner, folder / "bias"))

    for band in range(ring.BANDS):
        print(f"# band {band:2d}: " + " ".join(f"{f / 1e9:.3f}" for f in table[band]) + " GHz",
              file=sys.stderr)


if __name__ == "__main__":
    bench.main("vco", main)
