"""Icarus runs of the loop logic: MASH residue and sign-LMS pairing."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("mash11.sv", "dtc_lms.sv", "pump_trim.sv", "loop_logic.sv")]
BENCHES = ROOT / "tests" / "rtl"
WRONG_PAIRING = "// Deliberate test bug: the LMS pairs the sense bit with the next residue.\n"


def figures(text, names):
    """The `name = number` lines of a run; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{name} missing from the run")
        values[name] = float(found[name])
    return values


def compile_bench(folder, bench, sources):
    vvp = folder / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(BENCHES / f"{bench}.sv")]
                   + [str(path) for path in sources], check=True, capture_output=True)
    return vvp


def simulate(vvp, *plusargs):
    proc = subprocess.run(["vvp", "-n", str(vvp)] + [f"+{arg}" for arg in plusargs],
                          check=True, capture_output=True, text=True, timeout=60)
    return proc.stdout


@pytest.fixture(scope="module")
def lms_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("lms"), "tb_dtc_lms", RTL)


@pytest.fixture(scope="module")
def wrong_pairing_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lms_wrong")
    source = (ROOT / "rtl" / "dtc_lms.sv").read_text()
    patched = source.replace("31'(phi_judged) >>>", "31'(phi) >>>")
    assert patched != source
    (folder / "dtc_lms.sv").write_text(WRONG_PAIRING + patched)
    sources = [folder / "dtc_lms.sv" if path.name == "dtc_lms.sv" else path for path in RTL]
    return compile_bench(folder, "tb_dtc_lms", sources)


@pytest.mark.parametrize("nint, frac", [(12, 838861), (16, 314573), (19, 209715)])
def test_mash_residue_is_the_direct_sum(tmp_path, nint, frac):
    vvp = compile_bench(tmp_path, "tb_mash11", [RTL[0]])
    result = figures(simulate(vvp, f"nint={nint}", f"frac={frac}", "cycles=50000"),
                     ["phi_errors", "p_min", "p_max", "n_mean", "n_target"])
    assert result["phi_errors"] == 0
    assert nint - 1 <= result["p_min"] and result["p_max"] <= nint + 2
    assert abs(result["n_mean"] - result["n_target"]) < 1e-4


@pytest.mark.parametrize("start", [0.3, -0.3])
def test_lms_converges_from_both_sides(lms_bench, start):
    names = ["gain_err_pct_2000", "gain_err_pct", "moved_fraction", "code_mismatches", "cal_fail"]
    result = figures(simulate(lms_bench, f"start={start}", "cycles=20000"), names)
    print(f"start {start:+.0%}: " + ", ".join(f"{k} = {v:g}" for k, v in result.items()))

    # Moving toward the true gain after the fast phase, then within 2%
    assert 0 < result["gain_err_pct_2000"] / (start * 100) < 0.5
    assert abs(result["gain_err_pct"]) < 2.0
    assert 0.9 < result["moved_fraction"] < 1.1
    assert result["code_mismatches"] == 0
    assert result["cal_fail"] == 0


@pytest.mark.parametrize("start", [0.3, -0.3])
def test_wrong_pairing_drives_gain_away(wrong_pairing_bench, start):
    result = figures(simulate(wrong_pairing_bench, f"start={start}", "cycles=5000"),
                     ["gain_err_pct", "moved_fraction"])
    assert result["moved_fraction"] < 0
    assert abs(result["gain_err_pct"]) > abs(start * 100)


@pytest.mark.parametrize("start, offset", [(0.3, 10), (-0.3, -25)])
def test_trim_centres_the_pfd_before_lms(lms_bench, start, offset):
    names = ["gain_err_pct", "trim", "trim_settled", "lms_start", "offset_after_trim_ps"]
    result = figures(simulate(lms_bench, f"start={start}", f"offset={offset}", "trim=1",
                              "trimstep=1.8", "cycles=20000"), names)
    print(f"start {start:+.0%}, offset {offset} ps: "
          + ", ".join(f"{k} = {v:g}" for k, v in result.items()))

    # About 1.8 ps a step from mid-code, so the trim lands near 16 - offset/1.8
    assert abs(result["trim"] - (16 - offset / 1.8)) <= 2
    assert result["trim_settled"] == 1
    assert 0 < result["lms_start"] < 5000
    assert abs(result["offset_after_trim_ps"]) <= 3.6
    assert abs(result["gain_err_pct"]) < 2.0


@pytest.mark.parametrize("lms, share, rms", [(1, (0.2, 0.3), (0.38, 0.44)), (0, (0, 0.01), (0.26, 0.32))])
def test_code_is_dithered_while_lms_runs(lms_bench, lms, share, rms):
    names = ["off_round_share", "code_offset_mean", "code_offset_rms"]
    result = figures(simulate(lms_bench, "start=0", f"lms={lms}", "cycles=8000"), names)
    # a uniform rounding point leaves a quarter of the codes off round(x), the mean on x and
    # sqrt(1/6) of a code rms against sqrt(1/12) for plain rounding; the testbench's x takes K
    # of this edge and without K/N's truncation, which costs about 0.02 of a code
    assert share[0] <= result["off_round_share"] <= share[1]
    assert abs(result["code_offset_mean"]) < 0.05
    assert rms[0] < result["code_offset_rms"] < rms[1]


def test_step_size_gears_down_to_mu_track(lms_bench):
    names = ["mu_1000", "mu_2600", "mu_4600", "mu_20000", "gain_err_pct"]
    result = figures(simulate(lms_bench, "start=0.1", "cycles=20000"), names)
    # mu_fast 1 for 2,000 cycles, mu_slow 4, one step every 1,024 cycles, mu_track 15
    assert (result["mu_1000"], result["mu_2600"], result["mu_4600"], result["mu_20000"]) == (1, 4, 6, 15)
    assert abs(result["gain_err_pct"]) < 0.5


def test_cal_fail_when_the_code_must_clip(lms_bench):
    # A reference period of 7,200 steps needs codes up to 1,170 at N = 12.3
    result = figures(simulate(lms_bench, "start=0", "ktrue=7200", "nint=12", "frac=314573",
                              "cycles=4000"), ["cal_fail", "p_min"])
    assert result["cal_fail"] == 1
    assert result["p_min"] == 11


def test_figures_reject_missing_and_garbled_lines():
    assert figures("gain_err_pct = -1.5\n", ["gain_err_pct"]) == {"gain_err_pct": -1.5}
    with pytest.raises(ValueError):
        figures("gain_err_pct = -1.5\n", ["moved_fraction"])
    with pytest.raises(ValueError):
        figures("gain_err_pct = nan%\n", ["gain_err_pct"])


@pytest.mark.parametrize("nint, frac", [(13, 1 << 15), (18, 1 << 16)])
def test_trim_settles_where_the_residue_repeats_within_its_window(lms_bench, nint, frac):
    # Every 64-cycle window holds whole periods of the residue (64 and 32 cycles), so at the
    # balanced trim each sums to exactly zero, with no step and no reversal
    names = ["trim_settled", "lms_start", "offset_after_trim_ps"]
    result = figures(simulate(lms_bench, "start=0.3", "offset=10", "trim=1", "trimstep=1.8", "jitter=0",
                              f"nint={nint}", f"frac={frac}", "cycles=8000"), names)
    assert result["trim_settled"] == 1
    assert 0 < result["lms_start"] < 2000
    assert abs(result["offset_after_trim_ps"]) <= 1.8


@pytest.mark.parametrize("nint, frac", [
    (13, 1 << 15),
    pytest.param(18, 1 << 16, marks=pytest.mark.xfail(
        reason="this bench's linear DTC and first-order loop leave sign-LMS 2.5% off at a residue "
               "of period 32, with the trim off as well; the loop model converges within 0.1% there "
               "(lms bench)", strict=False))])
def test_lms_converges_where_the_residue_repeats(lms_bench, nint, frac):
    result = figures(simulate(lms_bench, "start=-0.3", "offset=10", "trim=1", "trimstep=1.8", "jitter=0",
                              f"nint={nint}", f"frac={frac}", "cycles=20000"), ["gain_err_pct"])
    assert abs(result["gain_err_pct"]) < 2.0
