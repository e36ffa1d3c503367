"""Continuous loop gain, calibration law, noise bandwidth and MASH spectrum in closed form."""
import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from model import mash
from model.blocks import BlocksError, Noise
from model.plant import Plant

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 4e6
BAND_CYCLES = 64
LONG_CYCLES = 256
CLOSE_COUNTS = 2
KVCO_CYCLES = 128
KVCO_LOW, KVCO_HIGH = 0.3, 0.65
KVCO_PRE = (1, 3)
SETTLE_CYCLES = 25

# Band search's last count at pre = 2 before the Kvco count starts
SEARCH_CYCLES = 2 * BAND_CYCLES
BW_LIMITS_MHZ = (2.5, 6.0)


# Loop gain

def impedance(s, r, c1, c2):
    """R in series with C1, C2 across."""
    series = r + 1 / (s * c1)
    return series if c2 == 0 else series / (1 + s * c2 * series)


def open_loop(f, icp_a, kvco_hz, n, r, c1, c2):
    """G = Icp/(2 pi) * Z * 2 pi Kvco/(N s), Kvco in Hz/V."""
    s = 2j * math.pi * np.asarray(f, float)
    return icp_a / (2 * math.pi) * impedance(s, r, c1, c2) * 2 * math.pi * kvco_hz / (n * s)


def crossover(icp_a, kvco_hz, n, r, c1, c2):
    """Unity crossover of the open loop (Hz) and the phase margin there (degrees)."""
    def gain(f):
        return open_loop(f, icp_a, kvco_hz, n, r, c1, c2)

    low, high = 1e3, 1e11
    if not abs(gain(low)) > 1 > abs(gain(high)):
        raise ValueError("no unity crossover between 1 kHz and 100 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    f = math.sqrt(low * high)
    return f, 180 + math.degrees(np.angle(gain(f)))


# Second-order loop (R and C1 only)

def second_order(icp_a, kvco_hz, n, r, c1):
    """Damping and natural frequency (rad/s) of the loop with C2 removed."""
    omega_n = math.sqrt(icp_a * kvco_hz / (n * c1))
    return omega_n * r * c1 / 2, omega_n


def noise_bandwidth(zeta, omega_n):
    """Bl = zeta*omega_n/2*(1 + 1/(4 zeta^2)) in Hz, one-sided, of a second-order loop
    ("A New Process to Measure the Jitter of a System", section IV.C)."""
    return zeta * omega_n / 2 * (1 + 1 / (4 * zeta ** 2))


# Calibration as the logic runs it

def cal_numerator(root=ROOT):
    """CAL_NUMERATOR of rtl/kvco_cal.sv."""
    text = (Path(root) / "rtl" / "kvco_cal.sv").read_text()
    match = re.search(r"\bCAL_NUMERATOR\s*=\s*(?:\d*'[dD])?(\d+)", text)
    if not match:
        raise ValueError("rtl/kvco_cal.sv has no CAL_NUMERATOR")
    return int(match.group(1))


def derived_cal_numerator(fref=250e6, vdd=0.7, unit_a=3.125e-6, r=4e3, c1=36e-12, c2=2.8e-12,
                          target_hz=TARGET_HZ):
    """Numerator of 8 + icp = round(numerator/delta) that puts the crossover on target_hz.

    A count difference delta over KVCO_CYCLES reference cycles at modulus nint means
    Kvco/nint = delta*fref/(KVCO_CYCLES*(KVCO_HIGH - KVCO_LOW)*vdd), and with nint taken for N
    the crossover condition Icp*|Z|*Kvco/(N*omega) = 1 gives the rest.
    """
    omega = 2 * math.pi * target_hz
    z = abs(impedance(1j * omega, r, c1, c2))
    return omega * (KVCO_HIGH - KVCO_LOW) * vdd * KVCO_CYCLES / fref / (z * unit_a)


def div_count(blocks, band, vctrl, nint, cycles):
    """Div edges counted over CYCLES reference periods with the filter held at vctrl."""
    plant = Plant(blocks, band=band)
    return int(math.floor(float(plant.ring(vctrl)) * cycles / blocks.fref / nint))


def band_search(blocks, nint, frac):
    """Band that the logic's search leaves: a binary search for the slowest band still fast
    enough at vdd/2, then the nearer of it and the next slower band by their short counts.
    A pair whose distances from the target lie within CLOSE_COUNTS of each other is settled
    by one LONG_CYCLES count over both bands, whose mean above the target picks the slower."""
    n_ratio = nint + frac / 2 ** 20
    half = blocks.vdd / 2
    target = BAND_CYCLES * n_ratio / nint

    def count(band, cycles=BAND_CYCLES):
        return div_count(blocks, band, half, nint, cycles)

    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if count(trial) >= target:
            band = trial
    if band == 31:
        return band

    # bracketing pair
    faster, slower = count(band) - target, target - count(band + 1)
    if abs(faster - slower) >= CLOSE_COUNTS:
        return band if faster < slower else band + 1
    plant_fast, plant_slow = Plant(blocks, band=band), Plant(blocks, band=band + 1)
    mean = (float(plant_fast.ring(half)) + float(plant_slow.ring(half))) / 2
    long_count = math.floor(mean * LONG_CYCLES / blocks.fref / nint)
    return band + 1 if long_count >= LONG_CYCLES * n_ratio / nint else band


def kvco_counts(blocks, band, nint, icp=8):
    """Div edges of the Kvco count's two windows at pre = 1 and 3, as the logic takes them.

    Where the record has the ladder's source resistance, the plant runs the sequence: band
    search's precharge at pre = 2, then each window's code, its settling wait and its count,
    with the pump at ICP acting against the ladder unless the PFD is held. The DTC code only
    moves refd by a constant here, so it stays at 0. A record without the source resistance
    counts at the taps.
    """
    if not blocks.filter.precharge_ohms:
        return [div_count(blocks, band, fraction * blocks.vdd, nint, KVCO_CYCLES)
                for fraction in (KVCO_LOW, KVCO_HIGH)]
    tref = 1 / blocks.fref
    plant = Plant(blocks, band=band, icp=icp, pre=2)
    edges, starts = [], []
    switch = SEARCH_CYCLES * tref
    for pre in KVCO_PRE:
        while plant.time < switch:
            edges.append(plant.next_div(nint))
        plant.pre = pre
        starts.append(plant.time)
        switch = plant.time + (SETTLE_CYCLES + KVCO_CYCLES) * tref
    while plant.time < switch:
        edges.append(plant.next_div(nint))
    edges = np.asarray(edges)
    counts = []
    for start in starts:
        low, high = start + SETTLE_CYCLES * tref, start + (SETTLE_CYCLES + KVCO_CYCLES) * tref
        counts.append(int(np.count_nonzero((edges >= low) & (edges < high))))
    return counts


def icp_code(blocks, band, nint, numerator, icp=8):
    """icp from the Kvco counts at 0.3 and 0.65 vdd, clipped to 0 to 15, with the pump at ICP
    during the counts."""
    low, high = kvco_counts(blocks, band, nint, icp)
    delta = high - low
    if delta <= 0:
        raise ValueError(f"band {band}: the Kvco count does not rise ({low} to {high})")
    return min(max(math.floor(numerator / delta + 0.5) - 8, 0), 15), delta


def lock_point(blocks, band, frequency):
    """vctrl where the band reaches FREQUENCY, and the ring's gain there (Hz/V)."""
    plant = Plant(blocks, band=band)
    grid = np.linspace(blocks.ring.vctrl[0], blocks.ring.vctrl[-1], 1401)
    freqs = plant.ring(grid)
    if np.any(np.diff(freqs) <= 0):
        raise BlocksError(f"band {band}: frequency does not rise with vctrl")
    if not freqs[0] <= frequency <= freqs[-1]:
        raise ValueError(f"band {band} does not reach {frequency / 1e9:.4f} GHz "
                         "over its measured vctrl")
    vctrl = float(np.interp(frequency, freqs, grid))
    step = 5e-3
    kvco = float(plant.ring(vctrl + step) - plant.ring(vctrl - step)) / (2 * step)
    return vctrl, kvco


def rate(n_ratio):
    """(nint, frac) of a division ratio, as the rate registers hold it."""
    nint = int(math.floor(n_ratio))
    return nint, int(round((n_ratio - nint) * 2 ** 20))


def loop_at(blocks, n_ratio, numerator):
    """Band, icp, lock point and the continuous loop figures at one N."""
    nint, frac = rate(n_ratio)
    n_ratio = nint + frac / 2 ** 20
    band = band_search(blocks, nint, frac)
    icp, delta = icp_code(blocks, band, nint, numerator)
    quotient = math.floor(numerator / delta + 0.5)
    vctrl, kvco = lock_point(blocks, band, n_ratio * blocks.fref)
    icp_a = blocks.pump.unit_a * (8 + icp)
    f, margin = crossover(icp_a, kvco, n_ratio, blocks.filter.r, blocks.filter.c1, blocks.filter.c2)
    return {"n": n_ratio, "nint": nint, "frac": frac, "band": band, "icp": icp, "delta_count": delta,
            "quotient": quotient,
            "vctrl": vctrl, "kvco": kvco, "icp_a": icp_a, "bw_mhz": f / 1e6, "pm_deg": margin}


# Worst of several loops

def worst_margin(margins):
    return min(margins)


def worst_bandwidth(bandwidths, limits=BW_LIMITS_MHZ):
    """The bandwidth farthest outside, or nearest, either limit."""
    low, high = limits
    return min(bandwidths, key=lambda bw: min(bw - low, high - bw))


# Noise bandwidth of the sampled plant

def second_order_blocks(blocks):
    return dataclasses.replace(blocks, filter=dataclasses.replace(blocks.filter, c2=0.0),
                               noise=Noise())


def reference_response(blocks, band, icp, nint, cycles=40000, settle=1000, sigma_s=1e-12, seed=7):
    """Reference jitter and the div edges' deviation, each from the reference grid, of the
    sampled plant run at integer N with white jitter of sigma_s on its reference edges, and
    the ring's gain at the lock point."""
    vctrl, kvco = lock_point(blocks, band, nint * blocks.fref)
    tref = 1 / blocks.fref
    # the ring's gain is taken as constant, as in the closed form, so the kicks of I*R on
    # vctrl may run past the measured curve
    plant = Plant(blocks, band=band, icp=icp, pre=0, vctrl=vctrl, ref_start=tref,
                  noise=Noise(ref_jitter_s=sigma_s), seed=seed, linear_ends=True)
    # the first div edge meets the first refd edge
    plant.phase = nint - (tref + plant.dtc(0) - blocks.divider.delay_s) * plant.frequency()
    for _ in range(settle + cycles + 1):
        plant.next_div(nint)
    refd = np.array(plant.refd_times[settle:settle + cycles])
    div = np.array(plant.div_times[settle:settle + cycles])
    grid = tref * np.arange(settle + 1, settle + cycles + 1)
    jitter = refd - grid
    output = div - grid
    if np.max(np.abs(output - jitter)) > tref / 4:
        raise ValueError("the plant did not stay locked to its own reference edges")
    return jitter, output, kvco


def model_noise_bandwidth(blocks, band, icp, nint, **options):
    """Bl of the sampled plant from white jitter on its reference edges, and the ring's gain
    at the lock point.

    For white input of variance s^2 sampled at fref, the output variance is s^2*Bl*2/fref.
    """
    jitter, output, kvco = reference_response(blocks, band, icp, nint, **options)
    return np.var(output) / np.var(jitter) * blocks.fref / 2, kvco


def noise_bandwidth_error(blocks, loop, **options):
    """Sampled plant with C2 removed against the closed form: error in %, closed form (Hz),
    model (Hz) and damping."""
    second = second_order_blocks(blocks)
    nint = loop["nint"]
    sampled, kvco = model_noise_bandwidth(second, loop["band"], loop["icp"], nint, **options)
    zeta, omega_n = second_order(loop["icp_a"], kvco, nint, blocks.filter.r, blocks.filter.c1)
    closed = noise_bandwidth(zeta, omega_n)
    return 100 * (sampled / closed - 1), closed, sampled, zeta


# MASH spectrum

def mash_psd(f):
    """One-sided PSD of the MASH 1-1 error per unit normalised frequency, |1 - z^-1|^4 D^2/12 with D = 1."""
    return 2 * (2 * np.sin(math.pi * np.asarray(f))) ** 4 / 12


def mash_error(nint, frac, cycles=1 << 18, segment=4096, lowest=1 / 32):
    """Worst error (%) of the model MASH's error power in octaves from LOWEST to 1/2
    against the closed form, and the error over the whole span."""
    moduli, _ = mash.sequence(nint, frac, cycles)
    f, psd = mash.welch(moduli - nint - frac / 2 ** 20, segment)
    theory = mash_psd(f)
    errors = []
    edge = lowest
    while edge < 0.5:
        band = (f >= edge) & (f < 2 * edge)
        errors.append(100 * (psd[band].sum() / theory[band].sum() - 1))
        edge *= 2
    band = (f >= lowest) & (f < 0.5)
    whole = 100 * (psd[band].sum() / theory[band].sum() - 1)
    return max(errors, key=abs), whole
