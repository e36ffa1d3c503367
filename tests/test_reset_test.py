"""Reset test of vista_logic: a clean top, an undriven output, and broken inputs."""
import shutil
import subprocess

import pytest

from strobe.reset_test import ResetTestError, parse, sources, unknown_outputs

ROOT = sources()[0].parent.parent
CYCLES = 200


def test_vista_logic_has_no_unknown_output(tmp_path):
    assert unknown_outputs(tmp_path, cycles=CYCLES) == 0


def test_undriven_output_is_counted_at_every_sample(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "cases" / "wide_clear_undriven.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    rtl = sorted((tmp_path / "rtl").glob("*.sv"))

    # wide_clear alone is Z, on both samples of every cycle
    assert unknown_outputs(tmp_path / "run", rtl=rtl, cycles=CYCLES) == 2 * CYCLES


def test_missing_source_raises(tmp_path):
    rtl = [path for path in sources() if path.name != "lock_detect.sv"]
    with pytest.raises(ResetTestError):
        unknown_outputs(tmp_path, rtl=rtl + [tmp_path / "lock_detect.sv"], cycles=CYCLES)
    with pytest.raises(ResetTestError):
        unknown_outputs(tmp_path, rtl=rtl, cycles=CYCLES)


def test_compile_failure_raises(tmp_path):
    broken = tmp_path / "sequencer.sv"
    broken.write_text((ROOT / "rtl" / "sequencer.sv").read_text().replace("endmodule", ""))
    rtl = [broken if path.name == "sequencer.sv" else path for path in sources()]
    with pytest.raises(ResetTestError):
        unknown_outputs(tmp_path, rtl=rtl, cycles=CYCLES)


def test_parse_rejects_missing_and_garbled_lines():
    assert parse("samples = 400\nunknown_bits = 3\n", 200) == 3
    with pytest.raises(ResetTestError):
        parse("samples = 400\n", 200)
    with pytest.raises(ResetTestError):
        parse("samples = 400\nunknown_bits = x\n", 200)
    with pytest.raises(ResetTestError):
        parse("samples = 399\nunknown_bits = 0\n", 200)
