"""Icarus reset test of vista_logic: output bits that are X or Z after reset."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl" / "tb_vista_logic_reset.sv"
TOP = "tb_vista_logic_reset"
CYCLES = 500


class ResetTestError(RuntimeError):
    pass


def sources():
    """Every module of the logic, one a file in rtl/."""
    return sorted((ROOT / "rtl").glob("*.sv"))


def parse(text, cycles):
    """Unknown bit count from the testbench's lines; missing or garbled lines raise."""
    found = dict(re.findall(r"^(samples|unknown_bits) = (\d+)$", text, re.MULTILINE))
    if set(found) != {"samples", "unknown_bits"}:
        raise ResetTestError("reset test printed no samples or unknown_bits line")
    # One sample on each falling reference edge and one on each falling div edge
    if int(found["samples"]) != 2 * cycles:
        raise ResetTestError(f"reset test took {found['samples']} samples, not {2 * cycles}")
    return int(found["unknown_bits"])


def unknown_outputs(folder, rtl=None, cycles=CYCLES):
    """Output bits of vista_logic that are X or Z, summed over every sample after reset.

    rtl replaces the list of module files, so that a testbench can swap one module.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = [Path(path) for path in (sources() if rtl is None else rtl)]
    missing = [str(path) for path in files + [BENCH] if not path.is_file()]
    if not files or missing:
        raise ResetTestError("missing sources: " + (", ".join(missing) or "none given"))

    vvp = folder / "vista_logic_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(vvp), str(BENCH)]
                              + [str(path) for path in files], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetTestError("iverilog failed:\n" + compiled.stderr)

    run = subprocess.run(["vvp", "-n", str(vvp), f"+cycles={cycles}"], capture_output=True,
                         text=True, timeout=120)
    if run.returncode != 0:
        raise ResetTestError("vvp failed:\n" + run.stderr)
    (folder / "vista_logic_reset.log").write_text(run.stdout)
    return parse(run.stdout, cycles)
