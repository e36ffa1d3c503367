"""Ten dies side by side in vista_dies against the same dies alone in vista_logic."""
from pathlib import Path

import numpy as np
import pytest

from model import harness, runs
from model.blocks import Blocks, Pfd
from model.harness import HarnessError

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "tests" / "cases" / "blocks_tt.json"
DIES = 10
CYCLES = 5000
ALONE = (0, 2, 9)

# DTC seeds the record lacks, made from the nominal curve: (bow at mid-code in s, gain)
DTC_CHANGES = {104: (2e-12, 1.0), 105: (-3e-12, 1.0), 106: (0.0, 1.02), 107: (0.0, 0.98),
               108: (4e-12, 1.01), 109: (-2e-12, 0.99), 110: (1e-12, 1.03)}

# Sense offsets and PFD overlaps of pump seeds 1 to 10
SENSE_S = {1: 3e-12, 2: -4e-12, 3: 2e-12, 4: -1e-12, 5: 5e-12, 6: -3e-12, 7: 1e-12, 8: -5e-12,
           9: 4e-12, 10: -2e-12}
OVERLAP_S = {1: 84e-12, 2: 88e-12, 3: 86e-12, 4: 83e-12, 5: 90e-12, 6: 85e-12, 7: 87e-12,
             8: 82e-12, 9: 89e-12, 10: 86e-12}

# K_INIT as a share of the die's own K (None: no write) and the rate of each die
STARTS = [(1.3, 16.3), (None, runs.RATE_A_RATIO), (0.7, runs.RATE_A_RATIO), (None, 16.3),
          (1.3, runs.RATE_A_RATIO), (0.7, 16.3), (None, runs.RATE_A_RATIO), (1.3, runs.RATE_A_RATIO),
          (0.7, 16.3), (None, 16.3)]


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    blocks = Blocks.load(RECORD)
    nominal = np.asarray(blocks.dtc.delay)
    x = np.asarray(blocks.dtc.codes) / blocks.dtc.codes[-1]
    for seed, (bow, gain) in DTC_CHANGES.items():
        blocks.dtc.seeds[seed] = list(nominal[0] + gain * (nominal - nominal[0]) + 4 * bow * x * (1 - x))
    blocks.pump.sense_s = dict(SENSE_S)
    blocks.pfd = Pfd(overlap_s=86e-12, wide_s=150e-12, overlap_seeds=dict(OVERLAP_S))
    path = tmp_path_factory.mktemp("record") / "blocks.json"
    blocks.save(path)
    return Blocks.load(path), path


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    return harness.build(folder, dies=DIES), folder


@pytest.fixture(scope="module")
def single(tmp_path_factory):
    folder = tmp_path_factory.mktemp("single")
    return harness.build(folder), folder


def die_scripts(blocks):
    scripts = []
    for index, (scale, ratio) in enumerate(STARTS):
        dtc_seed, pump_seed = 101 + index, 1 + index
        actions = runs.rate_actions(ratio)
        if scale is not None:
            actions.append(runs.k_action(scale * runs.true_k(blocks, ratio, dtc_seed)))
        scripts.append({"actions": actions,
                        "plant": {"dtc_seed": dtc_seed, "pump_seed": pump_seed, "sense_seed": pump_seed}})
    return scripts


@pytest.fixture(scope="module")
def side_by_side(record, array):
    blocks, path = record
    runner, folder = array
    scripts = die_scripts(blocks)
    logs = harness.simulate(runner, folder, "side_by_side",
                            {"blocks": str(path), "cycles": CYCLES, "dies": scripts})
    return scripts, logs


def test_record_makes_ten_dies(record):
    blocks, _ = record
    assert sorted(blocks.dtc.seeds) == list(range(101, 111))
    assert sorted(blocks.pump.sense_s) == sorted(blocks.pfd.overlap_seeds) == list(range(1, 11))
    assert len({runs.true_k(blocks, 16.3, seed) for seed in range(101, 111)}) == DIES


@pytest.mark.parametrize("die", ALONE)
def test_a_die_alone_logs_what_it_logs_beside_nine_others(record, single, side_by_side, die):
    _, path = record
    runner, folder = single
    scripts, logs = side_by_side
    assert len(logs) == DIES
    beside = logs[die]
    alone = harness.simulate(runner, folder, f"die{die}", dict(scripts[die], blocks=str(path), cycles=CYCLES))

    # Not vacuous: the loop locks, then LMS moves K and trim moves within the compared cycles
    locked = np.flatnonzero(alone["locked"] > 0)
    assert locked.size and locked[0] < CYCLES - 1000
    assert np.unique(alone["k"][locked[0]:]).size > 20
    assert np.unique(alone["trim"][locked[0]:]).size > 1

    assert beside["time"].size == CYCLES
    for name in ("k", "trim", "code", "locked", "edge_time"):
        assert np.array_equal(alone[name], beside[name]), name
    assert np.array_equal(alone["error"], beside["error"], equal_nan=True)
    assert np.isfinite(alone["error"]).sum() > CYCLES / 2
    assert sorted(alone) == sorted(beside)
    for name in alone:
        assert np.array_equal(alone[name], beside[name], equal_nan=True), name


def test_a_die_with_its_own_count_logs_what_it_logs_alone(record, array, single):
    blocks, path = record
    runner, folder = array
    scripts = die_scripts(blocks)
    counts = [300 + 25 * die for die in range(DIES)]
    for script, count in zip(scripts, counts):
        script["cycles"] = count
    logs = harness.simulate(runner, folder, "own_counts", {"blocks": str(path), "cycles": max(counts),
                                                           "dies": scripts})
    alone_runner, alone_folder = single
    for die in (0, 9):
        script = {key: value for key, value in scripts[die].items() if key != "cycles"}
        alone = harness.simulate(alone_runner, alone_folder, f"own_count{die}",
                                 dict(script, blocks=str(path), cycles=counts[die]))
        beside = logs[die]
        assert beside["time"].size == counts[die] and beside["edge_time"].size > 200
        assert sorted(alone) == sorted(beside)
        for name in alone:
            assert np.array_equal(alone[name], beside[name], equal_nan=True), name


@pytest.mark.parametrize("count", [0, 501, 2.5, True])
def test_a_die_count_past_the_run_fails(record, array, count):
    blocks, path = record
    runner, folder = array
    scripts = die_scripts(blocks)
    scripts[6]["cycles"] = count
    with pytest.raises(HarnessError):
        harness.simulate(runner, folder, "bad_count", {"blocks": str(path), "cycles": 500, "dies": scripts})


def test_dies_differ_from_each_other(side_by_side):
    _, logs = side_by_side
    assert len({tuple(log["edge_time"][-100:]) for log in logs}) == DIES


def test_a_die_whose_plant_fails_fails_the_run(record, array):
    blocks, path = record
    runner, folder = array
    scripts = die_scripts(blocks)

    # A record without PFD timing stops that plant at its first refd edge
    scripts[3] = {"blocks": str(RECORD), "actions": []}
    with pytest.raises(HarnessError):
        harness.simulate(runner, folder, "failing_die", {"blocks": str(path), "cycles": 50, "dies": scripts})
    assert "in the plant of die 3" in (folder / "failing_die" / "sim.log").read_text()


@pytest.mark.parametrize("garble", ["empty", "missing", "not_a_list", "unknown_plant", "unknown_key",
                                    "no_dies", "no_blocks"])
def test_garbled_scripts_fail(record, array, garble):
    blocks, path = record
    runner, folder = array
    script = {"blocks": str(path), "cycles": 10, "dies": die_scripts(blocks)}
    if garble == "empty":
        script["dies"] = []
    elif garble == "missing":
        script["dies"].pop()
    elif garble == "not_a_list":
        script["dies"] = {"0": script["dies"][0]}
    elif garble == "unknown_plant":
        script["dies"][4]["plant"]["pump_sed"] = 5
    elif garble == "unknown_key":
        script["dies"][4]["action"] = []
    elif garble == "no_dies":
        del script["dies"]
    else:
        del script["blocks"]
    with pytest.raises(HarnessError):
        harness.simulate(runner, folder, f"garbled_{garble}", script)


def test_a_script_with_dies_fails_on_vista_logic(record, single):
    blocks, path = record
    runner, folder = single
    with pytest.raises(HarnessError):
        harness.simulate(runner, folder, "dies_on_one", {"blocks": str(path), "cycles": 10,
                                                         "dies": die_scripts(blocks)[:1]})
    with pytest.raises(HarnessError):
        harness.build(folder / "both", parameters={"LOCK_CYCLES": 10}, dies=2)


class Handle:
    """A port as the harness sees it: value to drive, and the simulator's bit string to read,
    which BITS replaces when given."""

    def __init__(self, width):
        self.width, self.value, self._name = width, 0, "bus"
        self.bits = None
        self._handle = self

    def __len__(self):
        return self.width

    def get_signal_val_binstr(self):
        return self.bits or f"{self.value:0{self.width}b}"


def test_bus_packs_each_die_in_its_own_bits():
    handle = Handle(15)
    bus = harness.Bus(handle, 3)
    bus[2] = 0b10110
    bus[0] = 0b00011
    assert bus.flush() and handle.value == 0b10110_00000_00011
    assert not bus.flush()

    handle.value = 0b00001_11111_10000
    assert [bus[die] for die in range(3)] == [0b10000, 0b11111, 0b00001]
    with pytest.raises(HarnessError):
        bus[1] = 32
    with pytest.raises(HarnessError):
        bus[1] = -1


def test_bus_drives_a_word_only_when_it_changed():
    handle = Handle(10)
    bus = harness.Bus(handle, 2)
    assert bus.flush() and handle.value == 0

    bus[1] = 0b10101
    assert bus.flush() and handle.value == 0b10101_00000
    bus[1] = 0b10101
    bus[0] = 0
    assert not bus.flush()
    bus[0] = 0b00111
    assert bus.flush() and handle.value == 0b10101_00111


def test_bus_reads_the_handle_once_a_step():
    handle = Handle(10)
    bus = harness.Bus(handle, 2)
    handle.value = 0b00010_00001
    assert bus.values() == [1, 2]

    # Until the loop clears the cache after a step, a read keeps the value of that step
    handle.value = 0b00100_00011
    assert (bus[0], bus[1]) == (1, 2)
    bus.cached = None
    assert (bus[0], bus[1]) == (3, 4)


def test_bus_refuses_an_unknown_bit():
    handle = Handle(10)
    bus = harness.Bus(handle, 2)
    handle.bits = "00010000x1"
    with pytest.raises(ValueError):
        bus.values()
