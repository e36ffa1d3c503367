"""Charge pump and loop filter characterisation."""
import re

import numpy as np

from strobe import bench, mismatch, pump
from strobe.pump import CONTROLS, alter, bits, drivers, pump_state
from strobe.spice import Corner, SimulationError, run

WINDOW = (0.15, 0.50)
SWEEP = (0.10, 0.60, 0.01)
ICP_MID = 8
TRIM_MID = 16
PRECHARGE = {1: 0.30, 2: 0.50, 3: 0.65}
SPREAD_SEEDS = range(1, 21)


def pump_deck(title, includes, vdd, body, shunt=1e12):
    """The cp alone with vctrl forced, nbias from a diode-connected unit device at 5 uA,
    static controls and BODY as its control block."""
    return f"""* {title}
{includes}
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vref_supply ref_supply 0 {vdd}

* A deselected leg leaves a node floating between two off devices, which stalls the DC sweeps.
.option rshunt={shunt:g}

Ibias ref_supply nbias 5u
Nbias_unit nbias nbias vss vss nmos_rvt l=40n nfin=2

Vctrl vctrl 0 {sum(WINDOW) / 2}
{drivers(CONTROLS)}
Xcp vdd vss up upb dn dnb vctrl nbias icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4 cp

.control
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def dc_deck(corner):
    vdd = corner.vdd
    start, stop, step = SWEEP
    sweeps = []

    # power and follower offset, pump idle
    sweeps.append(alter(pump_state(0, 0) | bits("icp", ICP_MID, 4) | bits("trim", TRIM_MID, 5), vdd))
    sweeps.append(f"alter Vctrl dc = {sum(WINDOW) / 2}\nop\nlet power_w = -i(Vsupply) * {vdd}\nprint power_w")
    sweeps.append(f"dc Vctrl {start} {stop} {step}\n"
                  f"wrdata idle.txt v(xcp.dump) i(Vctrl)")

    # UP and DN against vctrl at every icp
    for code in range(16):
        for side, state in (("up", pump_state(1, 0)), ("dn", pump_state(0, 1))):
            sweeps.append(alter(state | bits("icp", code, 4) | bits("trim", TRIM_MID, 5), vdd))
            sweeps.append(f"dc Vctrl {start} {stop} {step}\nwrdata {side}_icp{code}.txt i(Vctrl)")

    # DN trim at mid icp
    for code in range(32):
        sweeps.append(alter(pump_state(0, 1) | bits("icp", ICP_MID, 4) | bits("trim", code, 5), vdd))
        sweeps.append(f"dc Vctrl {start} {stop} {step}\nwrdata dn_trim{code}.txt i(Vctrl)")

    return pump_deck("cp currents, trim and follower", corner.includes().rstrip(), vdd, "\n".join(sweeps))


def spread_deck(corner, netlist):
    """UP at mid trim, then DN at every trim code, at the window centre with one seed's mismatch."""
    vdd = corner.vdd
    steps = [alter(pump_state(1, 0) | bits("icp", ICP_MID, 4) | bits("trim", TRIM_MID, 5), vdd),
             "op\nprint i(Vctrl)"]
    for code in range(32):
        steps.append(alter(pump_state(0, 1) | bits("trim", code, 5), vdd))
        steps.append("op\nprint i(Vctrl)")
    # Some seeds' operating points stall at 1 Tohm; 1 Gohm moves a trim leg by under 0.3%.
    return pump_deck("cp UP to DN with mismatch", f".include {corner.header}\n.include {netlist}", vdd,
                     "\n".join(steps), shunt=1e9)


def spread(corner, folder, figures):
    """UP to DN ratio over fixed seeds before trim, and the trim code each seed needs."""
    folder.mkdir(parents=True, exist_ok=True)
    source = corner.netlist.read_text()
    ratios, codes, uncovered, reversals = [], [], 0, 0
    for seed in SPREAD_SEEDS:
        text, _ = mismatch.apply(source, ["cp"], seed)
        netlist = folder / f"cells_seed{seed}.spice"
        netlist.write_text(text)
        log = run(spread_deck(corner, netlist), folder, f"spread_seed{seed}")
        currents = [float(value) for value in
                    re.findall(r"^\s*i\(vctrl\)\s*=\s*(\S+)", log, re.IGNORECASE | re.MULTILINE)]
        if len(currents) != 33:
            raise SimulationError(f"spread seed {seed}: {len(currents)} of 33 currents in the log")
        up, dn = currents[0], -np.array(currents[1:])
        ratios.append(up / dn[TRIM_MID])
        code, covered = pump.trim_code(up, dn)
        codes.append(code)
        uncovered += not covered
        reversals += bool(np.any(np.diff(dn) <= 0))
    figures["updn_spread_pct"] = pump.spread_pct(ratios)
    figures["updn_mean_pct"] = (np.mean(ratios) - 1) * 100
    figures["updn_worst_pct"] = float(np.max(np.abs(np.array(ratios) - 1)) * 100)
    figures["trim_code_worst"] = max(codes, key=lambda code: abs(code - TRIM_MID))
    figures["trim_uncovered_seeds"] = uncovered
    figures["trim_reversal_seeds"] = reversals


def precharge_deck(corner):
    vdd = corner.vdd
    # pre = 3, 1, 2, then released; each held for 1 us
    times = [0, 1e-6, 2e-6, 3e-6]
    codes = [3, 1, 2, 0]
    edge = 20e-12

    def pwl(bit):
        points = []
        level = None
        for time, code in zip(times, codes):
            new = vdd * ((code >> bit) & 1)
            if level is None:
                points.append(f"0 {new}")
            else:
                points.append(f"{time:.6g} {level}")
                points.append(f"{time + edge:.6g} {new}")
            level = new
        return " ".join(points)

    return f"""* lf precharge and hold with the pump idle
{corner.includes()}
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vref_supply ref_supply 0 {vdd}
Ibias ref_supply nbias 5u
Nbias_unit nbias nbias vss vss nmos_rvt l=40n nfin=2

Vpre0 pre0_drive 0 pwl({pwl(0)})
Rpre0 pre0_drive pre0 1k
Vpre1 pre1_drive 0 pwl({pwl(1)})
Rpre1 pre1_drive pre1 1k
Vup up_drive 0 0
Rup up_drive up 1k
Vupb upb_drive 0 {vdd}
Rupb upb_drive upb 1k
Vdn dn_drive 0 0
Rdn dn_drive dn 1k
Vdnb dnb_drive 0 {vdd}
Rdnb dnb_drive dnb 1k
Vhigh high 0 {vdd}
Vlow low 0 0

Xcp vdd vss up upb dn dnb vctrl nbias low low low high low low low low high cp
Xlf vctrl vss vdd pre0 pre1 lf

.tran 1n 4u 0 1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata precharge.txt v(vctrl) v(xlf.c1_top)
.endc
.end
"""


def read_wrdata_named(path, columns):
    # wr_singlescale writes one scale column and a header row
    if not path.exists():
        raise SimulationError(f"{path.name}: no data written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(columns) + 1 or data.shape[0] < 2:
        raise SimulationError(f"{path.name}: expected {len(columns) + 1} columns, found {data.shape[1]}")
    return {"scale": data[:, 0]} | {name: data[:, i + 1] for i, name in enumerate(columns)}


def main(figures):
    corner = Corner()
    folder = corner.folder / "cp"

    log = run(dc_deck(corner), folder, "currents")
    power = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("power_w")]
    if len(power) != 1:
        raise SimulationError("currents: no power reading in the log")
    figures["power_mw"] = power[0] * 1e3

    centre = sum(WINDOW) / 2
    up, dn = [], []
    for code in range(16):
        data = read_wrdata_named(folder / f"up_icp{code}.txt", ["i"])
        up.append((data["scale"], data["i"]))
        data = read_wrdata_named(folder / f"dn_icp{code}.txt", ["i"])
        dn.append((data["scale"], -data["i"]))
    up_centre = np.array([np.interp(centre, v, i) for v, i in up])
    dn_centre = np.array([np.interp(centre, v, i) for v, i in dn])
    mean = 0.5 * (up_centre + dn_centre)
    figures["icp_mid_ua"] = mean[ICP_MID] * 1e6
    figures["icp_min_ua"] = mean[0] * 1e6
    figures["icp_max_ua"] = mean[15] * 1e6
    figures["icp_step_max_pct"] = pump.step_max_pct(mean)
    figures["updn_mismatch_pct"] = (up_centre[ICP_MID] / dn_centre[ICP_MID] - 1) * 100
    figures["icp_window_err_pct"] = max(pump.window_error_pct(v, i, *WINDOW)
                                        for v, i in (up[ICP_MID], dn[ICP_MID]))
    figures["icp_window_err_all_pct"] = max(pump.window_error_pct(v, i, *WINDOW) for v, i in up + dn)

    trim = []
    for code in range(32):
        data = read_wrdata_named(folder / f"dn_trim{code}.txt", ["i"])
        trim.append(-np.interp(centre, data["scale"], data["i"]))
    trim = np.array(trim)
    figures["trim_low_pct"] = (trim[0] / trim[TRIM_MID] - 1) * 100
    figures["trim_high_pct"] = (trim[31] / trim[TRIM_MID] - 1) * 100
    figures["trim_range_pct"] = min(-figures["trim_low_pct"], figures["trim_high_pct"])
    figures["trim_step_max_pct"] = pump.step_max_pct(trim, reference=trim[TRIM_MID])

    idle = read_wrdata_named(folder / "idle.txt", ["dump", "i"])
    inside = (idle["scale"] >= WINDOW[0] - 1e-9) & (idle["scale"] <= WINDOW[1] + 1e-9)
    figures["follower_offset_mv"] = float(np.max(np.abs(idle["dump"] - idle["scale"])[inside])) * 1e3
    figures["cp_leak_na"] = float(np.max(np.abs(idle["i"][inside]))) * 1e9

    spread(corner, folder / "spread", figures)

    run(precharge_deck(corner), folder, "precharge")
    wave = read_wrdata_named(folder / "precharge.txt", ["vctrl", "c1"])
    time, vctrl = wave["scale"], wave["vctrl"]
    errors, settle = [], []
    for start, code in ((1e-6, 1), (2e-6, 2)):
        target = PRECHARGE[code] * corner.vdd
        end = np.interp(start + 0.95e-6, time, vctrl)
        errors.append(abs(end / target - 1) * 100)
        outside = np.nonzero((time > start) & (time < start + 1e-6) & (np.abs(vctrl - end) > 0.01 * abs(end)))[0]
        settle.append((time[outside[-1]] - start) * 1e9 if outside.size else 0.0)
    errors.append(abs(np.interp(0.95e-6, time, vctrl) / (PRECHARGE[3] * corner.vdd) - 1) * 100)
    figures["precharge_err_pct"] = max(errors)
    figures["precharge_settle_ns"] = max(settle)

    # hold after release, charge lost from C1 and C2 counted as a leakage current
    held = (time > 3.2e-6)
    slope = np.polyfit(time[held], vctrl[held], 1)[0]
    total = (36e-12 + 2.8e-12) * corner.cscale
    figures["hold_leak_na"] = abs(slope) * total * 1e9
    figures["hold_level_v"] = float(vctrl[-1])


if __name__ == "__main__":
    bench.main("cp", main)
