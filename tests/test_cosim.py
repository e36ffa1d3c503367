"""The loop logic inside ngspice: p, code and trim after each div edge."""
import numpy as np
import pytest

from strobe import cosim, spice

VDD = 0.7
FIRST_EDGE = 1e-9
PERIOD = 4e-9
EDGES = 12
NETS = (["div"] + [f"p{i}" for i in range(5)] + [f"code{i}" for i in range(10)]
        + [f"trim{i}" for i in range(5)])


def mash_reference(nint, frac, cycles):
    """Moduli and residues (in VCO periods) of a MASH 1-1 after each div edge."""
    acc1 = acc2 = carry2 = 0
    moduli, residues = [], []
    for _ in range(cycles):
        sum1 = acc1 + frac
        sum2 = acc2 + (sum1 % 2**20)
        carry1, carry2_next = sum1 >> 20, sum2 >> 20
        moduli.append(nint + carry1 + carry2_next - carry2)
        residues.append((acc2 - sum2 % 2**20) / 2**20)
        acc1, acc2, carry2 = sum1 % 2**20, sum2 % 2**20, carry2_next
    return moduli, residues


def word(data, prefix, bits, index):
    return sum(int(data[f"{prefix}{i}"][index] > VDD / 2) << i for i in range(bits))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    presets = {"nint": 16, "frac": 314573, "k_init": 5000.0, "trim_en": 1,
               "trim_window": 4, "vdd": VDD}
    _, lines = cosim.build(folder, presets)
    deck = f"""cosim smoke test
vdiv div_src 0 pulse(0 {VDD} {FIRST_EDGE} 20p 20p 1.98n {PERIOD})
rdiv div_src div 200
cdiv div 0 1f
* sense high for three div cycles in four
vsense sense_src 0 pulse(0 {VDD} 1.5n 20p 20p 11.98n 16n)
rsense sense_src sense 200
csense sense 0 1f
{lines}
.tran 1p {FIRST_EDGE + (EDGES + 0.5) * PERIOD}
.control
run
wrdata cosim.txt {' '.join(f'v({net})' for net in NETS)}
.endc
.end
"""
    spice.run(deck, folder, "cosim", timeout=60)
    return spice.read_wrdata(folder / "cosim.txt", NETS)


def sample(data, time):
    return int(np.searchsorted(data["time"], time))


def test_reset_values_before_first_edge(run):
    index = sample(run, 0.5e-9)
    assert word(run, "p", 5, index) == 16
    assert word(run, "code", 10, index) == round(5000 / 16.3)
    assert word(run, "trim", 5, index) == 16


def test_p_and_code_follow_each_div_edge(run):
    moduli, residues = mash_reference(16, 314573, EDGES)
    n_ratio = 16 + 314573 / 2**20
    for edge in range(EDGES):
        rise = FIRST_EDGE + edge * PERIOD
        settled = sample(run, rise + 1e-9)
        assert word(run, "p", 5, settled) == moduli[edge]
        # the code follows the residue one edge behind, as the divider takes p a cycle late
        residue = residues[edge - 1] if edge else 0.0
        assert abs(word(run, "code", 10, settled) - 5000 * (residue + 1) / n_ratio) <= 1

        # Outputs hold until the logic delay has passed
        before = sample(run, rise + 40e-12)
        previous = sample(run, rise - 0.5e-9)
        assert word(run, "p", 5, before) == word(run, "p", 5, previous)
        assert word(run, "code", 10, before) == word(run, "code", 10, previous)


def test_trim_reads_sense(run):
    trims = [word(run, "trim", 5, sample(run, FIRST_EDGE + edge * PERIOD + 1e-9))
             for edge in range(EDGES)]
    assert trims == sorted(trims)
    assert trims[-1] >= 18


def test_bad_presets_fail(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, {"nint": 25})
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, {"k_gain": 1.0})
