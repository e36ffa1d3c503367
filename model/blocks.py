"""Block parameters of the loop model, as measured at one corner."""
import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np


class BlocksError(ValueError):
    pass


@dataclass
class Ring:
    vctrl: list              # V, rising, inside the control window
    freq: dict               # band -> Hz at each vctrl (band 0 fastest)
    drift_per_k: float       # fractional change of frequency per kelvin at fixed vctrl
    power_w: float = 0.0


@dataclass
class Dtc:
    codes: list              # codes measured, rising
    delay: list              # s, no mismatch, at each code
    seeds: dict = field(default_factory=dict)   # mismatch seed -> delay at each code


@dataclass
class Pump:
    unit_a: float            # Iu, so Icp = Iu * (8 + icp)
    up_a: dict               # mismatch seed -> UP current at icp = 8 (A)
    dn_a: dict               # mismatch seed -> DN current at icp = 8, trim = 16 (A)
    trim_step: float         # fractional change of DN current per trim step
    sense_offset_s: float = 0.0
    held_v: float = 0.0      # vctrl at which the currents are taken
    trim_a: list = field(default_factory=list)   # DN current at each trim code, no mismatch (A)
    sense_s: dict = field(default_factory=dict)  # mismatch seed -> sense offset on that seed's cells (s)
    compliance_v: list = field(default_factory=list)  # [low, high]: vctrl range the pump can drive (V)


@dataclass
class Pfd:
    overlap_s: float         # both pump sources on for this long after the later edge (AND reset)
    wide_s: float            # UP or DN alone this long sets the wide flag
    overlap_seeds: dict = field(default_factory=dict)   # pump mismatch seed -> overlap on that seed's cells (s)
    pre_held: bool = False   # UP and DN stay low while the filter is precharged


@dataclass
class Filter:
    r: float                 # ohm, rscale applied
    c1: float                # F, cscale applied
    c2: float                # F, cscale applied
    precharge_v: dict = field(default_factory=dict)   # pre code -> V
    precharge_ohms: dict = field(default_factory=dict)   # pre code -> the ladder's source resistance at vctrl


@dataclass
class Divider:
    delay_s: float           # VCO edge to the div edge it launches
    frequency_hz: float = 0.0   # clock frequency of that run


@dataclass
class Noise:
    """Device-noise estimate, every figure an estimate from .noise and the ring's ISF."""
    ring_carrier_hz: float = 0.0
    ring_white_dbc: float = 0.0          # free-running L(1 MHz) from white device noise
    ring_flicker_corner_hz: float = 0.0  # 1/f^3 corner of the free-running ring
    pump_a2_per_hz: float = 0.0          # pump output current noise while both sources are on
    pump_on_fraction: float = 0.0        # share of the reference period that the pump conducts
    dtc_jitter_s: float = 0.0            # rms white jitter a reference edge, DTC
    pfd_jitter_s: float = 0.0            # rms white jitter a reference edge, PFD
    ref_jitter_s: float = 0.0            # rms white jitter a reference edge, reference buffer
    bias_note: str = ""
    ring_gamma_rms: float = 0.0          # ISF of a stage node, rms including dc
    ring_gamma_dc: float = 0.0
    ring_device_corner_hz: float = 0.0   # flicker corner of a stage node's current noise
    ring_supply_dbc: float = 0.0         # part of ring_white_dbc from the starved supply node
    pump_flicker_corner_hz: float = 0.0
    dtc_code: int = 0                    # code at which dtc_jitter_s was taken
    ring_offsets_hz: list = field(default_factory=list)
    ring_offsets_dbc: list = field(default_factory=list)   # white L at each offset, densities taken there


@dataclass
class Blocks:
    corner: str
    vdd: float
    temp: float
    fref: float
    ring: Ring
    dtc: Dtc
    pump: Pump
    filter: Filter
    divider: Divider
    noise: Noise = field(default_factory=Noise)
    pfd: Pfd = None          # None in a record written before the PFD timing was measured

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            ring = data["ring"]
            ring["freq"] = {int(k): v for k, v in ring["freq"].items()}
            dtc = data["dtc"]
            dtc["seeds"] = {int(k): v for k, v in dtc.get("seeds", {}).items()}
            pump = data["pump"]
            pump["up_a"] = {int(k): v for k, v in pump["up_a"].items()}
            pump["dn_a"] = {int(k): v for k, v in pump["dn_a"].items()}
            pump["sense_s"] = {int(k): v for k, v in pump.get("sense_s", {}).items()}
            pfd = data.get("pfd")
            if pfd:
                pfd["overlap_seeds"] = {int(k): v for k, v in pfd.get("overlap_seeds", {}).items()}
            filt = data["filter"]
            filt["precharge_v"] = {int(k): v for k, v in filt.get("precharge_v", {}).items()}
            filt["precharge_ohms"] = {int(k): v for k, v in filt.get("precharge_ohms", {}).items()}
            blocks = cls(corner=data["corner"], vdd=data["vdd"], temp=data["temp"],
                         fref=data["fref"], ring=Ring(**ring), dtc=Dtc(**dtc), pump=Pump(**pump),
                         filter=Filter(**filt), divider=Divider(**data["divider"]),
                         noise=Noise(**data.get("noise", {})),
                         pfd=Pfd(**pfd) if pfd else None)
        except (OSError, ValueError, KeyError, TypeError) as exc:
            raise BlocksError(f"{path}: {exc}") from exc
        blocks.check()
        return blocks

    def check(self):
        vctrl = np.asarray(self.ring.vctrl, float)
        if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise BlocksError("ring vctrl points must rise")
        for band, freq in self.ring.freq.items():
            if len(freq) != vctrl.size or not np.all(np.isfinite(freq)) or min(freq) <= 0:
                raise BlocksError(f"ring band {band}: bad frequencies")
        if len(self.dtc.codes) != len(self.dtc.delay) or len(self.dtc.codes) < 2:
            raise BlocksError("DTC codes and delays differ in length")
        if np.any(np.diff(np.asarray(self.dtc.codes, float)) <= 0):
            raise BlocksError("DTC codes must rise")
        for seed, delay in self.dtc.seeds.items():
            if len(delay) != len(self.dtc.codes):
                raise BlocksError(f"DTC seed {seed}: length differs")
        if self.pump.unit_a <= 0 or set(self.pump.up_a) != set(self.pump.dn_a) or not self.pump.up_a:
            raise BlocksError("pump currents missing")
        if min(self.filter.r, self.filter.c1, self.filter.c2) <= 0:
            raise BlocksError("filter values must be positive")
        ohms = self.filter.precharge_ohms
        if ohms and (set(ohms) != {1, 2, 3} or not all(np.isfinite(v) and v > 0 for v in ohms.values())):
            raise BlocksError(f"precharge source resistance {ohms} must be positive for codes 1 to 3")
        if set(self.pump.sense_s) - set(self.pump.up_a):
            raise BlocksError("a sense offset names a seed without pump currents")
        low_high = self.pump.compliance_v
        if low_high and not (len(low_high) == 2 and 0 <= low_high[0] < low_high[1] <= self.vdd):
            raise BlocksError(f"pump compliance {low_high} is not a range inside the supply")
        if self.pfd is not None and not (self.pfd.overlap_s > 0 and self.pfd.wide_s > self.pfd.overlap_s):
            raise BlocksError("PFD overlap and wide threshold must be positive, wide the longer")
        if self.pfd is not None:
            for seed, overlap in self.pfd.overlap_seeds.items():
                if seed not in self.pump.up_a:
                    raise BlocksError(f"a PFD overlap names seed {seed}, which has no pump currents")
                if not 0 < overlap < self.pfd.wide_s:
                    raise BlocksError(f"PFD overlap of seed {seed} is not between zero and the wide threshold")
