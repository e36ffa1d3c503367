import pytest

from strobe import mismatch

NETLIST = """.subckt dtc vdd vss in out
N1 out in vss vss nmos_rvt l=20n nfin=2
N2 out in vdd vdd pmos_rvt l=20n nfin=2
Cwire_x x vss {cwire}
.ends
.subckt vco vdd vss out
N1 out out vss vss nmos_rvt l=20n nfin=2
.ends
"""


def test_offsets_land_only_in_named_cells():
    text, offsets = mismatch.apply(NETLIST, ["dtc"], seed=3)
    assert sorted(offsets) == ["dtc.N1", "dtc.N2"]
    lines = text.splitlines()
    assert "delvtrand=" in lines[1] and "delvtrand=" in lines[2]
    assert "delvtrand" not in lines[3] and "delvtrand" not in lines[6]


def test_fixed_seed_repeats_and_seeds_differ():
    _, first = mismatch.apply(NETLIST, ["dtc"], seed=3)
    _, again = mismatch.apply(NETLIST, ["dtc"], seed=3)
    _, other = mismatch.apply(NETLIST, ["dtc"], seed=4)
    assert first == again
    assert first != other


def test_sigma_scales_offsets():
    _, small = mismatch.apply(NETLIST, ["dtc"], seed=5, sigma=15e-3)
    _, large = mismatch.apply(NETLIST, ["dtc"], seed=5, sigma=30e-3)
    for name in small:
        assert large[name] == pytest.approx(2 * small[name])


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        mismatch.apply(NETLIST, ["nocell"], seed=1)
