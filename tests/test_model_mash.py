"""Python MASH against the Icarus run of rtl/mash11.sv, and its spectrum."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import linear, mash

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("nint, frac", [(12, 838861), (16, 314573), (19, 209715), (15, 1)])
def test_python_mash_matches_the_rtl(tmp_path, nint, frac):
    cycles = 3000
    vvp = tmp_path / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "tests/rtl/tb_mash11.sv"),
                    str(ROOT / "rtl/mash11.sv")], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+cycles={cycles}", f"+nint={nint}", f"+frac={frac}",
                          "+trace"], check=True, capture_output=True, text=True, timeout=60)
    rows = [line.split() for line in run.stdout.splitlines() if line[:1].isdigit() or line[:1] == "-"]
    rtl = np.array(rows, dtype=np.int64)
    assert rtl.shape == (cycles, 2)
    moduli, residues = mash.sequence(nint, frac, cycles)
    assert np.array_equal(rtl[:, 0], moduli)
    assert np.array_equal(rtl[:, 1], residues)


def test_residue_is_the_running_error():
    moduli, residues = mash.sequence(16, 314573, 5000)
    assert np.array_equal(np.cumsum((moduli - 16) * 2 ** 20 - 314573), residues)


def test_closed_form_at_half_rate():
    # |1 - z^-1|^4 at f = 1/2 is 16, so the one-sided density is 2*16/12
    assert linear.mash_psd(0.5) == pytest.approx(32 / 12)
    assert linear.mash_psd(0.25) == pytest.approx(2 * 4 / 12)


def test_welch_of_white_noise():
    noise = np.random.default_rng(3).standard_normal(1 << 16)
    f, psd = mash.welch(noise, 1024)
    assert np.mean(psd[10:-10]) == pytest.approx(2.0, rel=0.03)


def test_welch_refuses_short_records():
    with pytest.raises(ValueError):
        mash.welch(np.zeros(100), 1024)


def test_busy_fraction_follows_the_closed_form():
    worst, whole = linear.mash_error(16, 123457, cycles=1 << 17)
    assert abs(worst) < 5 and abs(whole) < 5


def test_near_rational_fraction_is_tonal():
    # frac near 0.8 gives a nearly periodic first stage, far from white quantisation
    worst, _ = linear.mash_error(12, 838861, cycles=1 << 17)
    assert abs(worst) > 30
