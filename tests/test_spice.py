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


PIECES = """pieces check
v1 a 0 pulse(0 1 1n 1n 1n 2n 6n)
r1 a b 1k
c1 b 0 1p
.end
"""


def test_run_in_pieces_stops_when_settled(tmp_path):
    seen = []

    def settled(path):
        end = spice.read_raw(path, ["v(b)"])["time"][-1]
        seen.append(end)
        return end > 5e-9

    pauses = spice.run_in_pieces(PIECES, tmp_path, "pieces", "10p 20n 0 10p uic", ["v(b)"],
                                 [2e-9, 4e-9, 6e-9, 8e-9], settled, timeout=60)
    assert pauses == 3
    assert seen == pytest.approx([2e-9, 4e-9, 6e-9], abs=20e-12)


def test_run_in_pieces_runs_to_the_end(tmp_path):
    pauses = spice.run_in_pieces(PIECES, tmp_path, "pieces", "10p 12n 0 10p uic", ["v(b)"],
                                 [2e-9, 4e-9], lambda path: False, timeout=60)
    assert pauses == 2
    assert spice.read_raw(tmp_path / "pieces.raw", ["v(b)"])["time"][-1] == pytest.approx(12e-9)


def test_run_in_pieces_fails_on_a_bad_deck(tmp_path):
    deck = PIECES.replace("c1 b 0 1p", "c1 b 0 1p\nr2 b 0 nosuchmodel_value")
    with pytest.raises(spice.SimulationError):
        spice.run_in_pieces(deck, tmp_path, "pieces", "10p 12n 0 10p uic", ["v(b)"],
                            [2e-9], lambda path: False, timeout=60)


def test_transient_lines():
    lines = spice.transient_lines("run", 4e-9, 1e-12, 2e-12, ["v(a)", "v(b)"])
    assert lines[0] == ".save v(a) v(b)"
    assert "tran 1e-12 4e-09 0 2e-12 uic" in lines
    assert "write run.raw v(a) v(b)" in lines
    every = spice.transient_lines("up", 40e-9, 10e-12, 5e-12)
    assert every[0] == ".control" and "write up.raw all" in every


def test_state_at_a_time(run):
    raw = spice.read_raw(run / "check.raw", ["v(b)"])
    last = spice.final_state(run / "check.raw")
    assert last["b"] == pytest.approx(raw["v(b)"][-1])
    early = spice.final_state(run / "check.raw", at=2.5e-9)
    assert early["b"] == pytest.approx(np.interp(2.5e-9, raw["time"], raw["v(b)"]), abs=0.02)
    assert early["a"] == pytest.approx(1.0)
    with pytest.raises(spice.SimulationError):
        spice.final_state(run / "check.raw", at=13e-9)
