"""Analog part of the loop, stepped edge by edge: DTC, PFD, pump, filter, ring and divider.

Times are seconds from the plant's own zero. Reference edge k (ref_clk, before the DTC) is at
ref_start + k*Tref. Every call integrates the plant forward in time and never backward.

    plant = Plant(blocks, band=9, icp=8, trim=16, pre=2, vctrl=None, phase=0.0, ref_start=0.0,
                  pump_seed=None, dtc_seed=None, sense_seed=None, offset_ppm=0.0, temp=None,
                  noise=None, seed=1, overlap_s=None, wide_s=None, linear_ends=False)

The ring's curve is held at its measured ends, so a ring pushed past them cannot reach a
frequency that its band does not make, and vctrl and C1 stay inside the pump's measured
compliance (the supply where the record has none), so a wrong band cannot lock at a voltage
the pump cannot drive. linear_ends continues the end slopes and lifts the compliance, for a
comparison of the sampled loop with a linear closed form, which assumes a constant gain.

The PFD's reset overlap and wide threshold come from the record's pfd entry, measured at the
record's corner. overlap_s and wide_s replace them, and a record without one needs both once
an edge reaches the PFD.
pump_seed, dtc_seed and sense_seed pick mismatch seeds of the record: the pump's currents, the
DTC's curve and the sense flip-flop's offset measured on that seed's cells. Where the record holds
PFD overlaps by seed, pump_seed picks the PFD's overlap too, since the pump seed's offsets sit on
the PFD's devices as well.

    plant.band, plant.icp, plant.trim, plant.pre, plant.code, plant.temp, plant.offset_ppm
        settings; a change takes effect from plant.time, the time the plant has reached
    plant.next_div(modulus) -> time of the next rising div edge
        the divider counts `modulus` ring periods from the ring edge that launched the last div
        edge and the div edge follows that ring edge by the divider's delay; every reference
        edge, refd edge and PFD reset before it is applied on the way
    plant.advance(time)
        integrates up to `time` without a div edge, to change a setting at that time; if the
        ring passes the modulus meanwhile, the next next_div raises PlantError
    plant.events
        list of Event(time, kind, value) in time order, which a caller may empty:
        "ref" (value k), "refd" (value: sense after this edge), "div" (value: modulus),
        "wide" (value 1: UP or DN has run alone for WIDE_S, the PFD holds wide from here)
    plant.refd_times, plant.div_times
        every refd and div edge so far
    plant.vctrl, plant.v_c1, plant.phase, plant.time, plant.frequency()
        state: filter voltages, ring periods since the last launching ring edge, ring frequency

The code on the DTC is taken at the reference edge, so a caller sets plant.code after each
div edge as the logic does, and it applies from the next reference edge. With pre != 0 the
ladder drives vctrl and C1 together, as one node on C1 + C2, through its source resistance
from the record (filter.precharge_ohms), and the pump acts against it unless the record's PFD
is held idle under precharge (pfd.pre_held). A record without the source resistance holds
vctrl and C1 at the tap and ignores the pump. This is how band search and the Kvco counts run
open loop.

The PFD is a tri-state detector: refd sets UP, div sets DN, and both clear OVERLAP_S after
the later of the two (its AND reset), so a missing edge gives a cycle slip and not a pairing
error. sense is sampled at each refd edge: 1 when div rose before refd by more than the
measured sense offset (a negative offset means div must lead) and is still high.

Noise is off unless `noise` (a model.blocks.Noise) is given. It then moves every reference
edge by white jitter (ref_jitter_s), ahead of the DTC and with no bound, adds white jitter on
every refd edge (dtc_jitter_s and pfd_jitter_s), white pump current noise while
a source conducts (pump_a2_per_hz), and the ring's white and flicker FM from ring_white_dbc
at 1 MHz and ring_flicker_corner_hz, all from numpy's default_rng(seed).
"""
import dataclasses
import math
from bisect import bisect_right
from dataclasses import dataclass

import numpy as np

from model.blocks import BlocksError

PRECHARGE_FRACTION = {1: 0.3, 2: 0.5, 3: 0.65}
DIV_HIGH_PERIODS = 2
NEWTON_STEPS = 30

NODES, WEIGHTS = np.polynomial.legendre.leggauss(6)
GAUSS_POINTS = tuple((float(node) + 1, float(weight)) for node, weight in zip(NODES, WEIGHTS))

# Flicker FM as a bank of Lorentzians, one pole an octave
FLICKER_LOW_HZ = 1e3
FLICKER_RATIO = 2.0


class PlantError(RuntimeError):
    pass


@dataclass
class Event:
    time: float
    kind: str
    value: int


class Interpolation:
    """np.interp at one point, on lists and with np.interp's arithmetic, so the result is the
    same to the bit. An infinite point gives NaN where np.interp gives the end value."""

    def __init__(self, x, y):
        xs, ys = [float(value) for value in x], [float(value) for value in y]
        self.xs = xs

        # Indexed by bisect_right(xs, point): the flat end below, each interval, the flat end
        # above. A flat end gives 0 * (point - knot) + value, which is exactly the end value.
        self.knots = [xs[0]] + xs[:-1] + [xs[-1]]
        self.values = [ys[0]] + ys[:-1] + [ys[-1]]
        self.slopes = [0.0] + [(ys[j + 1] - ys[j]) / (xs[j + 1] - xs[j])
                               for j in range(len(xs) - 1)] + [0.0]

    def at(self, point):
        j = bisect_right(self.xs, point)
        return self.slopes[j] * (point - self.knots[j]) + self.values[j]


class Curve(Interpolation):
    """One band's ring curve, with its arrays for np.interp and the floor under it."""

    def __init__(self, x, freq):
        super().__init__(x, freq)
        self.x, self.freq = x, freq
        self.floor = float(0.01 * freq.min())


class Filter:
    """R in series with C1, C2 across, driven by a constant current between events."""

    def __init__(self, r, c1, c2):
        self.r, self.c1, self.c2 = r, c1, c2
        self.total = c1 + c2
        self.tau = r * c1 * c2 / self.total

    def state(self, v_c1, vctrl, current, t):
        """Voltages (v_c1, vctrl) after t seconds of `current`; t may be an array."""
        charge = self.c1 * v_c1 + self.c2 * vctrl + current * t
        settled = current * self.r * self.c1 / self.total
        if self.c2 > 0:
            decay = math.exp(-t / self.tau) if isinstance(t, float) else np.exp(-np.asarray(t) / self.tau)
            across = settled + (vctrl - v_c1 - settled) * decay
        else:
            across = current * self.r + 0 * np.asarray(t)
        low = (charge - self.c2 * across) / self.total
        return low, low + across


class Plant:
    def __init__(self, blocks, band=0, icp=8, trim=16, pre=2, vctrl=None, phase=0.0,
                 ref_start=0.0, pump_seed=None, dtc_seed=None, sense_seed=None, offset_ppm=0.0,
                 temp=None, noise=None, seed=1, overlap_s=None, wide_s=None, linear_ends=False):
        # the record's check wants C2 > 0, but the plant also runs in its second-order form
        second_order = dataclasses.replace(blocks.filter, c2=blocks.filter.c1)
        (dataclasses.replace(blocks, filter=second_order) if blocks.filter.c2 == 0 else blocks).check()
        self.blocks = blocks
        self.tref = 1 / blocks.fref
        self.filter = Filter(blocks.filter.r, blocks.filter.c1, blocks.filter.c2)
        self.ring_vctrl = np.asarray(blocks.ring.vctrl, float)
        self.drift_per_k, self.record_temp = blocks.ring.drift_per_k, blocks.temp
        self.curves = {}
        self.band, self.icp, self.trim, self.pre, self.code = band, icp, trim, pre, 0
        self.offset_ppm = offset_ppm
        self.temp = blocks.temp if temp is None else temp
        self.linear_ends = linear_ends

        # PFD timing of the record's corner, checked where the PFD first acts
        pfd = blocks.pfd
        self.overlap_s = overlap_s if overlap_s is not None else pfd and pfd.overlap_s
        if overlap_s is None and pump_seed is not None and pfd and pfd.overlap_seeds:
            if pump_seed not in pfd.overlap_seeds:
                raise BlocksError(f"no PFD overlap for mismatch seed {pump_seed}")
            self.overlap_s = pfd.overlap_seeds[pump_seed]
        self.wide_s = wide_s if wide_s is not None else pfd and pfd.wide_s
        self.pre_held = bool(pfd and pfd.pre_held)

        # Pump compliance
        low_high = blocks.pump.compliance_v or (0.0, blocks.vdd)
        self.rails = (-np.inf, np.inf) if linear_ends else tuple(low_high)

        # Sense offset
        if sense_seed is None:
            self.sense_offset_s = blocks.pump.sense_offset_s
        elif sense_seed in blocks.pump.sense_s:
            self.sense_offset_s = blocks.pump.sense_s[sense_seed]
        else:
            raise BlocksError(f"no sense offset for mismatch seed {sense_seed}")

        # DTC curve
        self.dtc_codes = np.asarray(blocks.dtc.codes, float)
        if dtc_seed is None:
            self.dtc_delay = np.asarray(blocks.dtc.delay, float)
        elif dtc_seed in blocks.dtc.seeds:
            self.dtc_delay = np.asarray(blocks.dtc.seeds[dtc_seed], float)
        else:
            raise BlocksError(f"no DTC mismatch seed {dtc_seed}")
        self.dtc_curve = Interpolation(self.dtc_codes, self.dtc_delay)

        # Pump at icp = 8, trim = 16
        pump = blocks.pump
        if pump_seed is None:
            self.up_8 = self.dn_8 = 16 * pump.unit_a
        elif pump_seed in pump.up_a:
            self.up_8, self.dn_8 = pump.up_a[pump_seed], pump.dn_a[pump_seed]
        else:
            raise BlocksError(f"no pump mismatch seed {pump_seed}")

        # State
        self.time = 0.0
        self.phase = phase
        start = self.precharge_v(pre or 2) if vctrl is None else vctrl
        self.v_c1 = self.vctrl = start
        self.ref_start = ref_start
        self.ref_index = 0
        self.pending = []
        self.up = self.dn = False
        self.reset_at = None
        self.wide_at = None
        self.last_div = -math.inf
        self.events, self.refd_times, self.div_times = [], [], []

        # Noise
        self.rng = np.random.default_rng(seed)
        self.noise = noise
        self.ref_shift = 0.0
        self.fm = 0.0
        self.flicker = np.zeros(0)
        if noise is not None:
            self._noise_setup(noise)

    # Block curves

    def precharge_v(self, pre):
        table = self.blocks.filter.precharge_v
        if pre in table:
            return table[pre]
        return PRECHARGE_FRACTION[pre] * self.blocks.vdd

    def _ladder_ohms(self):
        """The ladder's source resistance at the present code, 0 where the record has none."""
        return self.blocks.filter.precharge_ohms.get(self.pre, 0.0) if self.pre else 0.0

    def _voltages(self, current, t):
        """(v_c1, vctrl) after t seconds of CURRENT into vctrl, t a float, before the rails."""
        if not self.pre:
            return self.filter.state(self.v_c1, self.vctrl, current, t)
        tap, ohms = self.precharge_v(self.pre), self._ladder_ohms()
        if ohms == 0:
            return tap, tap
        total = self.filter.total
        start = (self.filter.c1 * self.v_c1 + self.filter.c2 * self.vctrl) / total
        final = tap + current * ohms
        volts = final + (start - final) * math.exp(-t / (ohms * total))
        return volts, volts

    def ring(self, vctrl, band=None):
        """Ring frequency of a band at vctrl, held at the measured ends beyond them."""
        curve = self._curve(self.band if band is None else band)
        if isinstance(vctrl, (float, int)):
            frequency = curve.at(vctrl)
            if frequency < curve.floor:
                frequency = curve.floor
            return frequency * self._ring_scale()
        return np.maximum(np.interp(vctrl, curve.x, curve.freq), curve.floor) * self._ring_scale()

    def _ring_scale(self):
        scale = self._scale
        if scale is None:
            scale = self._scale = (1 + self.drift_per_k * (self._temp - self.record_temp)) \
                * (1 + self._offset_ppm * 1e-6) * (1 + self._fm)
        return scale

    # The ring's scale is kept until one of its inputs changes
    @property
    def temp(self):
        return self._temp

    @temp.setter
    def temp(self, value):
        self._temp, self._scale = value, None

    @property
    def offset_ppm(self):
        return self._offset_ppm

    @offset_ppm.setter
    def offset_ppm(self, value):
        self._offset_ppm, self._scale = value, None

    @property
    def fm(self):
        return self._fm

    @fm.setter
    def fm(self, value):
        self._fm, self._scale = value, None

    def _curve(self, band):
        if band not in self.curves:
            if band not in self.blocks.ring.freq:
                raise BlocksError(f"band {band} is not in the block record")
            # np.interp holds the end values; with linear_ends, points a volt out carry the
            # end slopes
            x = self.ring_vctrl
            freq = np.asarray(self.blocks.ring.freq[band], float)
            if self.linear_ends:
                low = freq[0] - (freq[1] - freq[0]) / (x[1] - x[0])
                high = freq[-1] + (freq[-1] - freq[-2]) / (x[-1] - x[-2])
                x = np.concatenate(([x[0] - 1], x, [x[-1] + 1]))
                freq = np.concatenate(([low], freq, [high]))
            self.curves[band] = Curve(x, freq)
        return self.curves[band]

    def frequency(self):
        volts = self.precharge_v(self.pre) if self.pre and not self._ladder_ohms() else self.vctrl
        curve = self.curves.get(self.band)
        if curve is None or type(volts) is not float:
            return float(self.ring(volts))

        # ring() inlined, since every edge asks for it
        frequency = curve.at(volts)
        if frequency < curve.floor:
            frequency = curve.floor
        return frequency * self._ring_scale()

    def dtc(self, code):
        return float(self.dtc_curve.at(code))

    def currents(self):
        """UP and DN currents; DN follows the measured trim curve where the record has one."""
        scale = (8 + self.icp) / 16
        curve = getattr(self.blocks.pump, "trim_a", None)
        if curve:
            trim = curve[self.trim] / curve[16]
        else:
            trim = 1 + self.blocks.pump.trim_step * (self.trim - 16)
        return self.up_8 * scale, self.dn_8 * scale * trim

    # Noise sources

    def _noise_setup(self, noise):
        self.ref_sigma = noise.ref_jitter_s
        self.edge_sigma = math.sqrt(noise.dtc_jitter_s ** 2 + noise.pfd_jitter_s ** 2)
        self.ref_shift = self._ref_jitter()
        carrier = noise.ring_carrier_hz or float(np.median(list(self.blocks.ring.freq.values())))
        # white FM: L(f) = c*f0^2/f^2, so the ring's timing variance grows as c*t
        self.jitter_c = 10 ** (noise.ring_white_dbc / 10) * 1e12 / carrier ** 2 \
            if noise.ring_white_dbc else 0.0
        self.white_sigma = math.sqrt(self.jitter_c / self.tref)
        corner = noise.ring_flicker_corner_hz
        if self.jitter_c and corner:
            count = int(math.ceil(math.log(self.blocks.fref / 2 / FLICKER_LOW_HZ, FLICKER_RATIO))) + 1
            self.poles = FLICKER_LOW_HZ * FLICKER_RATIO ** np.arange(count)
            self.decay = np.exp(-2 * math.pi * self.poles * self.tref)
            self.flicker_sigma = math.sqrt(2 * self.jitter_c * corner * math.log(FLICKER_RATIO))
            self.flicker = self.rng.standard_normal(count) * self.flicker_sigma

    def _ref_jitter(self):
        return self.ref_sigma * self.rng.standard_normal() if self.ref_sigma else 0.0

    def _fm_step(self):
        """Fractional frequency noise of the ring for the next reference period."""
        if self.noise is None or not self.jitter_c:
            return
        if self.flicker.size:
            kick = self.rng.standard_normal(self.flicker.size)
            self.flicker = self.decay * self.flicker + np.sqrt(1 - self.decay ** 2) * self.flicker_sigma * kick
        self.fm = self.white_sigma * self.rng.standard_normal() + float(np.sum(self.flicker))

    # Integration between events

    def _current(self, span):
        if (self.pre and (self.pre_held or not self._ladder_ohms())) or not (self.up or self.dn):
            return 0.0
        up, dn = self.currents()
        current = up * self.up - dn * self.dn
        if self.noise is not None and self.noise.pump_a2_per_hz and span > 0:
            current += self.rng.standard_normal() * math.sqrt(self.noise.pump_a2_per_hz / (2 * span))
        return current

    def _phase_gain(self, current, span):
        """Ring periods gained in `span` seconds of `current`, by Gauss-Legendre."""
        if span <= 0:
            return 0.0
        if self.pre:
            if not self._ladder_ohms():
                return float(self.ring(self.precharge_v(self.pre))) * span
            half = span / 2
            return sum(weight * float(self.ring(self._railed(self._voltages(current, half * node)[1])))
                       for node, weight in GAUSS_POINTS) * half
        # Node by node on floats, because this loop takes most of the plant's time. The
        # operations and their order are those of Filter.state on the nodes' times, then
        # np.clip, ring() and np.dot, so the sum is the same to the bit.
        filt = self.filter
        c1, c2, total, tau = filt.c1, filt.c2, filt.total, filt.tau
        charge = c1 * self.v_c1 + c2 * self.vctrl
        settled = current * filt.r * c1 / total
        gap = self.vctrl - self.v_c1 - settled
        if c2 == 0:
            # the drop across R is I*R at once
            settled, gap, tau = current * filt.r, 0.0, math.inf
        curve = self._curve(self.band)
        xs, knots, values, slopes = curve.xs, curve.knots, curve.values, curve.slopes
        floor, scale = curve.floor, self._ring_scale()
        low, high = self.rails
        half = span / 2
        exp = math.exp
        gain = 0.0
        for node, weight in GAUSS_POINTS:
            t = half * node
            across = settled + gap * exp(-t / tau)
            vctrl = (charge + current * t - c2 * across) / total + across
            if vctrl < low:
                vctrl = low
            if vctrl > high:
                vctrl = high

            j = bisect_right(xs, vctrl)
            frequency = slopes[j] * (vctrl - knots[j]) + values[j]
            if frequency < floor:
                frequency = floor
            gain += weight * (frequency * scale)
        return gain * span / 2

    def _railed(self, volts):
        low, high = self.rails
        if volts < low:
            volts = low
        if volts > high:
            volts = high
        return float(volts)

    def _segment(self, span, target=None):
        """Integrate up to `span` seconds at a constant pump current. With `target`, stop
        early where the phase reaches it and return the time taken, else None."""
        current = self._current(span)
        gain = self._phase_gain(current, span)
        taken = span
        reached = None
        if target is not None and self.phase + gain >= target:
            need = target - self.phase
            low, high = 0.0, span
            t = min(span, need / self.frequency())
            for _ in range(NEWTON_STEPS):
                partial = self._phase_gain(current, t)
                if abs(partial - need) < 1e-9:
                    break
                low, high = (t, high) if partial < need else (low, t)
                _, vctrl = self._voltages(current, float(t))
                step = t - (partial - need) / float(self.ring(self._railed(vctrl)))
                t = step if low < step < high else (low + high) / 2
            else:
                raise PlantError("the ring edge was not found")
            taken = reached = t
            gain = need
        self.phase += gain
        if self.pre and not self._ladder_ohms():
            self.v_c1 = self.vctrl = self.precharge_v(self.pre)
        else:
            v_c1, vctrl = self._voltages(current, float(taken))
            low, high = self.rails
            if v_c1 < low:
                v_c1 = low
            if v_c1 > high:
                v_c1 = high
            if vctrl < low:
                vctrl = low
            if vctrl > high:
                vctrl = high
            self.v_c1, self.vctrl = float(v_c1), float(vctrl)
        self.time += taken
        return reached

    # PFD and edges

    def _next_event(self):
        """(time, kind) of the next reference, refd, reset or wide event."""
        # A tie goes to the kind checked first. The order is alphabetical, as a min() over
        # (time, kind) pairs would give.
        time, kind = self.ref_start + self.ref_index * self.tref + self.ref_shift, "ref"
        if self.pending and self.pending[0] < time:
            time, kind = self.pending[0], "refd"
        if self.reset_at is not None and self.reset_at < time:
            time, kind = self.reset_at, "reset"
        if self.wide_at is not None and self.wide_at < time:
            time, kind = self.wide_at, "wide"
        return time, kind

    def _apply(self, time, kind):
        if kind == "ref":
            self._fm_step()
            refd = time + self.dtc(self.code)
            if self.noise is not None:
                if self.edge_sigma:
                    # a fraction of a ps against the DTC's code-0 delay of 100 ps or more
                    refd = max(refd + self.edge_sigma * self.rng.standard_normal(), time)
                self.ref_shift = self._ref_jitter()
            self.pending.append(refd)
            self.pending.sort()
            self.events.append(Event(time, "ref", self.ref_index))
            self.ref_index += 1
        elif kind == "refd":
            self.pending.pop(0)
            high = DIV_HIGH_PERIODS / self.frequency()
            lead = time - self.last_div
            sense = int(-lead < self.sense_offset_s and lead < high)
            self.refd_times.append(time)
            self.events.append(Event(time, "refd", sense))
            self._set(up=True)
        elif kind == "reset":
            self.up = self.dn = False
            self.reset_at = self.wide_at = None
        elif kind == "wide":
            if not (self.pre and self.pre_held):
                self.events.append(Event(time, "wide", 1))
            self.wide_at = None

    def _set(self, up=False, dn=False):
        if self.pre and self.pre_held:
            self.up = self.dn = False
            self.reset_at = self.wide_at = None
            return
        if self.reset_at is not None:
            return
        if not (self.overlap_s and self.wide_s):
            raise PlantError("the block record has no PFD timing, and overlap_s and wide_s were not given")
        was_on = self.up or self.dn
        self.up |= up
        self.dn |= dn
        if self.up and self.dn:
            self.reset_at = self.time + self.overlap_s
            self.wide_at = None
        elif not was_on:
            self.wide_at = self.time + self.wide_s

    def _run(self, until=None, target=None):
        """Apply every event up to `until`, or until the phase reaches `target`."""
        while True:
            time, kind = self._next_event()
            if until is not None and time > until:
                time, kind = until, None
            reached = self._segment(max(time - self.time, 0.0), target)
            if reached is not None:
                return self.time
            if kind is None:
                return self.time
            self._apply(time, kind)

    def advance(self, time):
        if time < self.time:
            raise PlantError(f"the plant is at {self.time:.4e} s, past {time:.4e} s")
        self._run(until=time)

    def next_div(self, modulus):
        if modulus < 1:
            raise PlantError(f"modulus {modulus}")
        if self.phase >= modulus:
            raise PlantError(f"the ring has run {self.phase:.2f} periods past a modulus of {modulus}")
        self._run(target=modulus)
        self.phase -= modulus
        div = self.time + self.blocks.divider.delay_s
        self._run(until=div)
        self.last_div = div
        self.div_times.append(div)
        self.events.append(Event(div, "div", modulus))
        self._set(dn=True)
        return div
