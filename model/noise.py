"""Random jitter estimate: device noise by source through the loop's transfer functions."""
import math

import numpy as np

from model.linear import impedance, open_loop

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e4, 1e8)
POINTS = 2001


def output_noise(blocks, noise, loop, f):
    """Phase noise at the ring's output by source, one-sided, rad^2/Hz (an estimate).

    LOOP holds the loop at one N (linear.loop_at): n, icp_a and kvco.
    """
    f = np.asarray(f, float)
    filt = blocks.filter
    n, icp_a, kvco = loop["n"], loop["icp_a"], loop["kvco"]
    carrier = n * blocks.fref
    gain = open_loop(f, icp_a, kvco, n, filt.r, filt.c1, filt.c2)
    low_pass = np.abs(gain / (1 + gain)) ** 2
    high_pass = np.abs(1 / (1 + gain)) ** 2
    to_phase = (2 * math.pi * carrier) ** 2
    tref = 1 / blocks.fref

    # white timing jitter on each reference edge, sampled at fref
    def edge(sigma):
        return to_phase * 2 * sigma ** 2 / blocks.fref * low_pass

    sources = {
        "reference": edge(noise.ref_jitter_s),
        "DTC": edge(noise.dtc_jitter_s),
        "PFD": edge(noise.pfd_jitter_s),
    }

    # pump noise while a source conducts, referred to the input as i*Tref/Icp
    pump_corner = getattr(noise, "pump_flicker_corner_hz", 0.0)
    pump = noise.pump_a2_per_hz * noise.pump_on_fraction * (1 + pump_corner / f)
    sources["pump"] = to_phase * pump * (tref / icp_a) ** 2 * low_pass

    # R's thermal noise drives vctrl through its own branch
    s = 2j * math.pi * f
    branch = impedance(s, filt.r, filt.c1, filt.c2) / (filt.r + 1 / (s * filt.c1))
    thermal = 4 * BOLTZMANN * (blocks.temp + 273.15) * filt.r
    sources["resistor"] = thermal * np.abs(2 * math.pi * kvco * branch / s) ** 2 * high_pass

    # free-running ring, white and flicker FM, scaled to this carrier
    scale = (carrier / (noise.ring_carrier_hz or carrier)) ** 2
    free = ring_white(noise, f) * scale * (1 + noise.ring_flicker_corner_hz / f)
    sources["ring"] = 2 * free * high_pass
    return sources


def ring_white(noise, f):
    """Free-running white L(f) of the ring, linear.

    With offsets in the record, L·f² runs log-linear between them and holds its end values
    outside, so a filtered source falls as measured. Without them L(1 MHz) falls as 1/f².
    """
    f = np.asarray(f, float)
    if noise.ring_offsets_hz:
        offsets = np.asarray(noise.ring_offsets_hz, float)
        levels = np.asarray(noise.ring_offsets_dbc, float)
        if offsets.size != levels.size or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
            raise ValueError("the ring's offset record is garbled")
        shape = np.interp(np.log(f), np.log(offsets), levels / 10 * math.log(10) + 2 * np.log(offsets))
        return np.exp(shape) / f ** 2
    if noise.ring_white_dbc:
        return 10 ** (noise.ring_white_dbc / 10) * (1e6 / f) ** 2
    return np.zeros_like(f)


def frequencies(band=BAND_HZ, points=POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def integrate(f, density):
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(f)))


def random_jitter(blocks, noise, loop, band=BAND_HZ):
    """Estimated rms jitter (s) over BAND, in total and by source."""
    f = frequencies(band)
    sources = output_noise(blocks, noise, loop, f)
    carrier = loop["n"] * blocks.fref
    by_source = {name: math.sqrt(integrate(f, s)) / (2 * math.pi * carrier) for name, s in sources.items()}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    return total, by_source


def plot(path, blocks, noise, loop, title):
    """Phase noise by source, L(f) in dBc/Hz, to a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    f = frequencies()
    sources = output_noise(blocks, noise, loop, f)
    total = sum(sources.values())
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for name, density in sources.items():
        if np.any(density > 0):
            axes.semilogx(f, 10 * np.log10(np.maximum(density / 2, 1e-30)), label=name)
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    axes.set_ylim(10 * math.log10(max(total.max() / 2, 1e-30)) - 60, 10 * math.log10(total.max() / 2) + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title + " (estimate)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
