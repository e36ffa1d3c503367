"""Characterisation bench of the phase detector cell (pfd)."""
import numpy as np

from strobe import bench
from strobe import pfd as meas
from strobe.pfd import PERIOD, START, cycles, deck
from strobe.measure import MeasurementError, mean_power
from strobe.spice import Corner, run

WARMUP = [0.0] * 2
POWER = [0.0] * 4
SWEEP = [float(x) for x in range(-200, 201, 40)]
FINE = [-5.0, -2.0, -1.0, 1.0, 2.0, 5.0]
WIDE = [float(s * x) for s in (1, -1) for x in range(60, 301, 20)]
SENSE = [float(x) for x in range(-12, 13, 3)]
SENSE_FINE = [0.1, 0.3, 1.0, 3.0, 10.0]
PRESET = 60.0

# Pulse widths of refd and div as the DTC and the divider give them
PULSES = [(60e-12, 500e-12), (60e-12, 1.5e-9), (500e-12, 60e-12)]
REARM = [-300.0, -150.0, -60.0, -20.0, 0.0, 20.0, 60.0, 150.0, 300.0]
SETTLE = 200e-12

# Hold and clear: a long UP cycle, then a long DN cycle, each left uncleared for
# one cycle and cleared in the next
HOLD = [0.0, 0.0, 300.0, 0.0, 0.0, 0.0, -300.0, 0.0, 0.0, 0.0, 0.0]
HOLD_CLEARS = [True, True, False, False, True, True, False, False, True, True, True]
HOLD_CASES = [(2, 4), (6, 8)]


def simulate(corner, offsets, name, widths=None, clears=None):
    text, ref_edges, div_edges = deck(corner, offsets, name, widths, clears=clears)
    folder = corner.folder / name
    run(text, folder, name)
    return meas.read_wave(folder / f"{name}.dat"), ref_edges


def skew(wave, rows, vdd):
    """Largest time between a true output edge and its complement."""
    t = wave["time"]
    worst = 0.0
    for row in rows:
        lo = row["start"]
        hi = max(row["ref"], row["div"]) + PERIOD / 4
        for true, comp in (("up", "upb"), ("dn", "dnb")):
            for edge, other in (("rise", "fall"), ("fall", "rise")):
                a = meas.first_crossing(t, wave[true], vdd / 2, lo, hi, edge)
                b = meas.first_crossing(t, wave[comp], vdd / 2, lo, hi, other)
                worst = max(worst, abs(a - b))
    return worst * 1e12


def rearm(corner, figures):
    """Runs with pulsed inputs in both orders, counting outputs that fail to clear or set again."""
    failures = 0
    worst_gain = 0.0
    for index, widths in enumerate(PULSES):
        name = f"pulse{index}"
        offsets = WARMUP + REARM
        wave, ref_edges = simulate(corner, offsets, name, widths)
        rows = cycles(wave, ref_edges, corner.vdd)[len(WARMUP):]
        t = wave["time"]
        later = [max(r["ref"], r["div"]) for r in rows]
        stops = [min(r["start"] + PERIOD, t[-1]) for r in rows]
        for pin in ("up", "dn"):
            failures += meas.rearm_failures(t, wave[pin], corner.vdd / 2, later, stops, SETTLE)

        # Net width against offset
        net = np.array([r["up"] - r["dn"] for r in rows])
        measured = np.array([r["offset"] for r in rows])
        balance = net[REARM.index(0.0)]
        worst_gain = max(worst_gain, float(np.max(np.abs(net - balance - measured))))
    figures["rearm_failures"] = failures
    figures["pulse_gain_error_ps"] = worst_gain


def hold(corner, figures):
    """Long UP and DN cycles left uncleared for a cycle, then cleared, then short cycles."""
    wave, ref_edges = simulate(corner, HOLD, "hold", clears=HOLD_CLEARS)
    t, wide, clear = wave["time"], wave["wide"], wave["wide_clear"]
    half = corner.vdd / 2
    rows = cycles(wave, ref_edges, corner.vdd)
    figures["wide_power_up"] = int(not meas.held_low(t, wide, half, START / 2, START))
    held, cleared, delays = True, True, []
    for long_cycle, clear_cycle in HOLD_CASES:
        row = rows[long_cycle]
        clear_rise = ref_edges[clear_cycle] + PERIOD / 2
        held &= meas.held_high(t, wide, half, max(row["ref"], row["div"]) + SETTLE, clear_rise)
        rise = meas.first_crossing(t, clear, half, clear_rise - PERIOD / 4, clear_rise + PERIOD / 4)
        fall = meas.first_crossing(t, wide, half, rise, rise + PERIOD / 4, "fall")
        delays.append(fall - rise)
        # low from just after the clear through the next short cycle
        cleared &= meas.held_low(t, wide, half, fall + SETTLE, ref_edges[clear_cycle + 1] + 3 * PERIOD / 4)
    figures["wide_held"] = int(held)
    figures["wide_cleared"] = int(cleared)
    figures["wide_clear_delay_ps"] = max(delays) * 1e12


def decision_delay(wave, row, vdd):
    """Time from the refd edge to the sense change in this cycle."""
    t = wave["time"]
    hi = row["ref"] + PERIOD / 2
    return (meas.first_crossing(t, wave["sense"], vdd / 2, row["ref"], hi, "both")
            - row["ref"]) * 1e12


def main(figures):
    corner = Corner()

    # Main sweep
    offsets = WARMUP + POWER + SWEEP + FINE + WIDE + SENSE
    wave, ref_edges = simulate(corner, offsets, "sweep")
    rows = cycles(wave, ref_edges, corner.vdd)
    tagged = {}
    index = 0
    for group, values in (("warmup", WARMUP), ("power", POWER), ("sweep", SWEEP),
                          ("fine", FINE), ("wide", WIDE), ("sense", SENSE)):
        tagged[group] = rows[index:index + len(values)]
        index += len(values)

    # Minimum pulses and power
    power_rows = tagged["power"]
    figures["min_pulse_up_ps"] = float(np.mean([r["up"] for r in power_rows]))
    figures["min_pulse_dn_ps"] = float(np.mean([r["dn"] for r in power_rows]))
    figures["min_pulse_ps"] = min(figures["min_pulse_up_ps"], figures["min_pulse_dn_ps"])
    figures["static_offset_ps"] = float(np.mean([r["offset"] for r in power_rows]))
    first = power_rows[0]["start"]
    last = first + len(power_rows) * PERIOD
    figures["power_mw"] = mean_power(wave["time"], wave["supply"], corner.vdd, first, last) * 1e3
    figures["skew_ps"] = skew(wave, power_rows + tagged["sweep"], corner.vdd)

    # Gain and dead zone
    sweep = tagged["sweep"]
    slope, intercept = meas.linear_gain([r["offset"] for r in sweep],
                                        [r["up"] - r["dn"] for r in sweep])
    figures["gain_linear"] = slope
    figures["gain_intercept_ps"] = intercept
    fit = np.polyval([slope, intercept], [r["offset"] for r in sweep])
    figures["gain_error_ps"] = float(np.max(np.abs(fit - [r["up"] - r["dn"] for r in sweep])))
    fine = tagged["fine"]
    balance = np.mean([r["up"] - r["dn"] for r in power_rows])
    figures["dead_zone_ps"] = meas.dead_zone([r["offset"] for r in fine],
                                             [r["up"] - r["dn"] - balance for r in fine])

    # Wide flag
    wide = tagged["wide"]
    for side, sign in (("up", 1), ("dn", -1)):
        chosen = [r for r in wide if np.sign(r["offset"]) == sign]
        point, high = meas.flip_point([abs(r["offset"]) for r in chosen],
                                      [r["wide"] for r in chosen])
        if not high:
            raise MeasurementError(f"wide falls as the {side} error grows")
        figures[f"wide_threshold_{side}_ps"] = point
    if any(r["wide"] for r in tagged["power"] + tagged["fine"]):
        raise MeasurementError("wide is set near zero phase error")
    figures["wide_threshold_ps"] = min(figures["wide_threshold_up_ps"],
                                       figures["wide_threshold_dn_ps"])
    set_widths = []
    for side, sign in (("up", 1), ("dn", -1)):
        chosen = [r for r in wide if np.sign(r["offset"]) == sign]
        set_widths.append(meas.width_at([abs(r["offset"]) for r in chosen], [r[side] for r in chosen],
                                        figures[f"wide_threshold_{side}_ps"]))
    figures["wide_set_ps"] = min(set_widths)
    hold(corner, figures)

    # Sense decisions
    sense = tagged["sense"]
    point, high = meas.flip_point([r["offset"] for r in sense], [r["sense"] for r in sense])
    if high:
        raise MeasurementError("sense is set when refd leads")
    coarse = point

    # Sense resolution around the coarse flip point, each test cycle after a
    # preset cycle that forces the decision the test is expected to overturn
    tests = sorted(coarse + s * d for s in (1, -1) for d in SENSE_FINE)
    offsets = [0.0] * 2
    for x in tests:
        offsets += [PRESET if x < coarse else -PRESET, x]
    wave, ref_edges = simulate(corner, offsets, "sense")
    rows = cycles(wave, ref_edges, corner.vdd)
    pairs = list(zip(rows[2::2], rows[3::2]))
    decided = [test for _, test in pairs]
    point, high = meas.flip_point([r["offset"] for r in decided], [r["sense"] for r in decided])
    if high:
        raise MeasurementError("sense is set when refd leads")
    figures["sense_offset_ps"] = point

    # Only a cycle whose decision differs from its preset shows a delay
    delays = [(abs(test["offset"] - point), decision_delay(wave, test, corner.vdd))
              for preset, test in pairs if preset["sense"] != test["sense"]]
    if len(delays) < 6:
        raise MeasurementError(f"only {len(delays)} sense decisions toggled")
    delays.sort()
    nominal = delays[-1][1]
    figures["sense_delay_ps"] = nominal
    figures["sense_delay_max_ps"] = max(d for _, d in delays)
    slow = [x for x, d in delays if d > nominal + 10.0]
    figures["sense_window_ps"] = 2 * max(slow) if slow else 2 * delays[0][0]
    close = np.array(delays[:6])
    tau = -np.polyfit(np.log(close[:, 0]), close[:, 1], 1)[0]
    figures["sense_tau_ps"] = float(tau)

    rearm(corner, figures)


if __name__ == "__main__":
    bench.main("pfd", main)
