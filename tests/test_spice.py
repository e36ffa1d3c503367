import numpy as np
import pytest

from strobe import spice

DECK = """raw file check
v1 a 0 pulse(0 1 1n 1n 1n 2n 6n)
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
tran 10p 12n
write check.raw v(a) v(b)
wrdata check.txt v(a) v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    spice.run(DECK, folder, "check", timeout=60)
    return folder


def test_raw_matches_text_output(run):
    raw = spice.read_raw(run / "check.raw", ["v(a)", "v(b)"])
    text = spice.read_wrdata(run / "check.txt", ["a", "b"])
    assert raw["time"] == pytest.approx(text["time"], rel=1e-6, abs=1e-15)
    assert raw["v(b)"] == pytest.approx(text["b"], rel=1e-5, abs=1e-9)
    # the pulse reaches 1 V and the RC lags it
    assert raw["v(a)"].max() == pytest.approx(1.0)
    assert np.interp(2.5e-9, raw["time"], raw["v(b)"]) < 0.9


def test_missing_vector_and_file_fail(run, tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(run / "check.raw", ["v(c)"])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "none.raw", ["v(a)"])


def test_cut_raw_fails(run, tmp_path):
    blob = (run / "check.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-100])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "cut.raw", ["v(a)"])
    (tmp_path / "text.raw").write_bytes(b"Title: x\nValues:\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "text.raw", ["v(a)"])


def test_aborted_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("bad deck\nr1 a 0 nosuchmodel_value\n.tran 1n 2n\n.end\n", tmp_path, "bad", timeout=60)
