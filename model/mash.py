"""MASH 1-1 of rtl/mash11.sv, bit for bit."""
import numpy as np

BITS = 20
MASK = (1 << BITS) - 1


class Mash11:
    def __init__(self, nint, frac):
        if not 0 <= frac <= MASK:
            raise ValueError(f"frac {frac} outside 20 bits")
        self.nint, self.frac = nint, frac
        self.acc1 = self.acc2 = self.carry2 = self.y = self.phi = 0

    @property
    def p(self):
        return self.nint + self.y

    def clock(self):
        """One rising div edge; returns (p, phi) as the registers hold them after it."""
        sum1 = self.acc1 + self.frac
        sum2 = self.acc2 + (sum1 & MASK)
        self.y = (sum1 >> BITS) + (sum2 >> BITS) - self.carry2
        self.phi = self.acc2 - (sum2 & MASK)
        self.acc1, self.acc2, self.carry2 = sum1 & MASK, sum2 & MASK, sum2 >> BITS
        return self.p, self.phi


def sequence(nint, frac, cycles):
    """Moduli and residues (units of 2^-20) of the first CYCLES edges after reset."""
    mash = Mash11(nint, frac)
    out = np.array([mash.clock() for _ in range(cycles)], dtype=np.int64)
    return out[:, 0], out[:, 1]


def welch(x, segment=4096):
    """One-sided PSD per unit of normalised frequency (sample rate 1), Hann windows, half overlap."""
    x = np.asarray(x, float)
    if x.size < 2 * segment:
        raise ValueError("too few samples for the segment length")
    window = np.hanning(segment)
    starts = range(0, x.size - segment + 1, segment // 2)
    spectra = [np.abs(np.fft.rfft(window * (x[s:s + segment] - x[s:s + segment].mean()))) ** 2
               for s in starts]
    psd = np.mean(spectra, axis=0) / np.sum(window ** 2)
    psd[1:-1] *= 2
    return np.fft.rfftfreq(segment), psd
