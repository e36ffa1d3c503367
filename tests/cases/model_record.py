"""Writes model_record.json, a hand-made block record for the model's tests (python3 tests/cases/model_record.py)."""
import json
from pathlib import Path

VDD = 0.7
VCTRL = [0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65]

# Ring: band 0 at 0.50 V and band 31 at 0.15 V give the datasheet's fmax and fmin, the
# period grows linearly with the band code, and every band tunes as 0.93 f/V about vdd/2.
KVCO_PER_F = 0.93
FMAX, FMIN = 7.604e9, 1.661e9
PERIOD_0 = (1 + KVCO_PER_F * (0.50 - 0.35)) / FMAX
PERIOD_31 = (1 + KVCO_PER_F * (0.15 - 0.35)) / FMIN

# DTC: 1.62 ps a code with an end-point bow of 12.3 ps at mid-code, and 40 ps at code 0
# (the offset is a placeholder, since no figure gives it)
CODES = [0, 128, 256, 384, 512, 640, 768, 896, 1023]


def ring_freq(band):
    half = 1 / (PERIOD_0 + band * (PERIOD_31 - PERIOD_0) / 31)
    return [half * (1 + KVCO_PER_F * (v - 0.35)) for v in VCTRL]


def dtc_delay(code):
    return 40e-12 + code * 1.62e-12 + 12.3e-12 * 4 * code * (1023 - code) / 1023 ** 2


record = {
    "note": ("Hand-made test case, not a block run. Figures are the datasheet's at tt "
             "(fmin, fmax, Kvco/f, drift, DTC step and bow, Icp, trim step, sense offset, divider "
             "delay, the PFD's reset overlap and wide threshold) and the design review's L(1 MHz) of -80 dBc/Hz for the present ring; the "
             "curve shapes are straight lines, the DTC offset is a placeholder, there are no "
             "mismatch seeds, and the noise sources not named here are zero."),
    "corner": "tt", "vdd": VDD, "temp": 25.0, "fref": 250e6,
    "ring": {"vctrl": VCTRL, "freq": {str(b): ring_freq(b) for b in range(32)},
             "drift_per_k": 0.00073, "power_w": 0.09e-3},
    "dtc": {"codes": CODES, "delay": [dtc_delay(c) for c in CODES], "seeds": {}},
    "pump": {"unit_a": 49.6e-6 / 16, "up_a": {"0": 49.6e-6}, "dn_a": {"0": 49.6e-6 * 0.997},
             "trim_step": 0.025, "sense_offset_s": -7.0e-12},
    "filter": {"r": 4000.0, "c1": 36e-12, "c2": 2.8e-12,
               "precharge_v": {"1": 0.3 * VDD, "2": 0.5 * VDD, "3": 0.65 * VDD}},
    "divider": {"delay_s": 43.6e-12},
    "pfd": {"overlap_s": 86e-12, "wide_s": 150e-12},
    "noise": {"ring_carrier_hz": 4.075e9, "ring_white_dbc": -80.0,
              "bias_note": "hand-made: ring white FM only"},
}

Path(__file__).with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
