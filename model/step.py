"""Phase-step response of the plant closed by a copy of the loop logic (MASH and DTC code, no LMS)."""
import numpy as np

from model.mash import Mash11
from model.plant import Plant

PLACE_STEPS = 20
PLACE_TOLERANCE = 0.01e-12


def code_of(k, recip_n, phi):
    """round(K*(phi + 1)/N) as rtl/dtc_lms.sv computes it, clipped to 10 bits."""
    k_over_n = ((k >> 10) * recip_n) >> 14
    code = (k_over_n * (phi + (1 << 20)) + (1 << 32)) >> 33
    return min(code, 1023)


class LoopCopy:
    """MASH, the residue register one edge behind it, and the DTC code, from reset."""

    def __init__(self, nint, frac, k_steps):
        self.mash = Mash11(nint, frac)
        self.recip_n = round(2 ** 21 / (nint + frac / 2 ** 20))
        self.k = round(k_steps * 2 ** 16)
        self.phi_dtc = 0

    @property
    def code(self):
        return code_of(self.k, self.recip_n, self.phi_dtc)

    def clock(self):
        """A rising div edge. Returns the p that sets the divider cycle starting at it."""
        modulus = self.mash.p
        self.phi_dtc = self.mash.phi
        self.mash.clock()
        return modulus


def run(blocks, settings, phase, edges):
    """Div and refd edges of a run from reset with the plant's phase at PHASE."""
    band, icp, trim, vctrl0, nint, frac, k_steps, pump_seed, dtc_seed = settings
    tref = 1 / blocks.fref
    plant = Plant(blocks, band=band, icp=icp, trim=trim, pre=0, vctrl=vctrl0, phase=phase,
                  ref_start=tref, pump_seed=pump_seed, dtc_seed=dtc_seed)
    logic = LoopCopy(nint, frac, k_steps)
    plant.code = logic.code
    # the divider's first cycle counts nint, as it leaves reset
    modulus = nint
    for _ in range(edges):
        plant.next_div(modulus)
        modulus = logic.clock()
        plant.code = logic.code
    div = np.array(plant.div_times[:edges])
    refd = np.array(plant.refd_times[:edges])
    return div[:refd.size] - refd[:div.size]


def phase_step(blocks, band, icp, trim, vctrl0, start_error_s, cycles, nint, frac, k_steps,
               pump_seed=None, dtc_seed=None):
    """div minus refd (s) for edge pairs 0 to cycles-1, with pair 1 placed at START_ERROR_S.

    Pair 0 follows from the reset state, whose first divider cycles count nint off the
    MASH's grid; pair 1 is the first on that grid, as in the loop bench's settling run.
    Both C1 and vctrl start at vctrl0.
    """
    settings = (band, icp, trim, vctrl0, nint, frac, k_steps, pump_seed, dtc_seed)
    probe = Plant(blocks, band=band, pre=0, vctrl=vctrl0)
    frequency = probe.frequency()
    tref = 1 / blocks.fref
    # first div edge near the first refd edge, then a secant search on pair 1
    phase = nint - (tref + probe.dtc(code_of(round(k_steps * 2 ** 16), round(2 ** 21 / (nint + frac / 2 ** 20)), 0))
                    + start_error_s - blocks.divider.delay_s) * frequency
    trials = []
    for _ in range(PLACE_STEPS):
        error = run(blocks, settings, phase, 3)[1]
        trials.append((phase, error))
        if abs(error - start_error_s) < PLACE_TOLERANCE:
            break
        if len(trials) == 1:
            phase -= (start_error_s - error) * frequency
        else:
            (p0, e0), (p1, e1) = trials[-2:]
            phase = p1 + (start_error_s - e1) * (p1 - p0) / (e1 - e0)
    else:
        raise RuntimeError(f"pair 1 stayed {error * 1e12:.2f} ps apart")
    errors = run(blocks, settings, phase, cycles + 1)[:cycles]
    if np.any(np.abs(errors) > tref / 2):
        raise RuntimeError("an edge pair is more than half a reference period apart")
    return errors
