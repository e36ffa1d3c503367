"""Charge per pulse of the phase detector and pump from a warm clocked state, outside CI."""
import numpy as np

from strobe import bench, pump
from strobe.spice import Corner, SimulationError, final_state, ic_lines, read_raw, run

from benches.pump import PERIOD, body, clock, power_up

# Each error for one cycle from a warm periodic state, followed by a
# cycle at zero error that catches charge delivered late
WARM_CYCLES = 16
CHARGE_ERRORS_PS = (30.0, -30.0, 60.0, -60.0, 10.0, -10.0)
CHARGE_HOLD = 0.325


def charge_deck(corner, netlist, name, state, offsets, warm):
    """Clocked run from uic at STATE with vctrl held by Vhold, div late by OFFSETS (s) in
    turn, ending a quarter period before the next refd edge. The WARM run writes every
    vector for the next start, the others Vhold's current."""
    first = PERIOD / 4
    edges = first + PERIOD * np.arange(len(offsets))
    clocks = (clock("ref", "ref_src", edges) + "\n" + clock("div", "div_src", edges + np.asarray(offsets))
              + f"\nVhold vctrl 0 {CHARGE_HOLD}")
    start = dict(state, **{"vctrl": CHARGE_HOLD, "xlf.c1_top": CHARGE_HOLD})
    stop = len(offsets) * PERIOD
    if warm:
        output = ["set filetype=binary", "run", f"write {name}.raw all"]
    else:
        output = ["set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt i(Vhold)"]
    # The loop bench's runs use gear, and the kick that a start from uic gives the pump's
    # mirror gates depends on the method, so the charge run uses it too.
    method = [] if warm else [".option method=gear"]
    tail = method + ic_lines(start) + [f".tran 0.5p {stop:.6e} 0 1p uic", ".control"] + output + [".endc", ".end"]
    return body(corner, netlist, name, clocks, "\n".join(tail)), edges


def charge_per_pulse(corner, netlist, folder, figures):
    """Charge of single cycles against the DC current times the phase error.

    A warm run clocks the PFD at zero error from the held power-up. The charge run starts
    from its end state, as every run of the loop bench starts from a saved state, and
    gives each error for one cycle followed by one at zero, so its first cycle shows how
    the pump answers straight after a start.
    """
    cases = {side: pump.pump_state(side == "up", side == "dn") | pump.bits("icp", ICP_CODE, 4)
             | pump.bits("trim", TRIM_CODE, 5) for side in ("up", "dn")}
    dc = pump.currents(corner, netlist, folder, "charge_dc", CHARGE_HOLD, cases)
    up, dn = dc["up"], -dc["dn"]

    held = power_up(corner, netlist, folder, "charge_power_up")
    text, edges = charge_deck(corner, netlist, "charge_warm", held, [0.0] * WARM_CYCLES, warm=True)
    run(text, folder, "charge_warm")
    warm = read_raw(folder / "charge_warm.raw", ["i(vhold)"])
    # Vhold's current runs into its positive node, so it is the pump's current into vctrl
    warm_cycles = pump.cycle_charges(warm["time"], warm["i(vhold)"], edges, PERIOD / 8)
    base = warm_cycles[-1]

    offsets = []
    for error in CHARGE_ERRORS_PS:
        offsets += [error * 1e-12, 0.0]
    offsets = np.array(offsets + [0.0])
    text, edges = charge_deck(corner, netlist, "charge", final_state(folder / "charge_warm.raw"), offsets,
                              warm=False)
    run(text, folder, "charge")
    path = folder / "charge.txt"
    if not path.exists():
        raise SimulationError("charge.txt: no data written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise SimulationError(f"charge.txt: unexpected shape {data.shape}")
    per_cycle = pump.cycle_charges(data[:, 0], data[:, 1], edges, PERIOD / 8) - base
    tested = np.nonzero(offsets)[0]
    charges = per_cycle[tested]
    cycles, slope = pump.charge_gain_errors(offsets[tested], charges, up, dn)

    figures["charge_up_ua"] = up * 1e6
    figures["charge_dn_ua"] = dn * 1e6
    figures["charge_warm_fc"] = base * 1e15
    figures["charge_warm_drift_fc"] = (warm_cycles[-1] - warm_cycles[-2]) * 1e15
    for error, charge in zip(CHARGE_ERRORS_PS, charges):
        figures[f"charge_{'m' if error < 0 else 'p'}{abs(error):.0f}ps_fc"] = charge * 1e15
    figures["charge_first_fc"] = charges[0] * 1e15
    figures["charge_first_err_pct"] = cycles[0] * 100
    figures["charge_slope_err_pct"] = slope * 100
    tails = per_cycle[tested + 1]
    figures["charge_tail_fc"] = float(tails[np.argmax(np.abs(tails))]) * 1e15
    figures["charge_gain_err_pct"] = max(np.max(np.abs(cycles)), abs(slope)) * 100


def main(figures):
    corner = Corner()
    folder = corner.folder / "charge"
    folder.mkdir(parents=True, exist_ok=True)
    charge_per_pulse(corner, corner.netlist, folder, figures)


if __name__ == "__main__":
    bench.main("charge", main)
