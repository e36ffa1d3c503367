"""vista_logic in Icarus under cocotb, closed around the sampled plant."""
import heapq
import itertools
import json
import os
import sys
from collections import deque
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import Timer

from model import measure
from model.blocks import Blocks
from model.plant import DIV_HIGH_PERIODS, Plant

ROOT = Path(__file__).resolve().parent.parent
TOP = "vista_logic"
PS = 1e-12
SEED = 1

# Register map
CTRL, RATE_A, RATE_B, MU, K_INIT, STATUS, K_READ = 0, 1, 2, 3, 4, 8, 9
ENABLE, RATE, LMS_EN, TRIM_EN = 1, 2, 4, 8
CTRL_RESET = ENABLE | LMS_EN | TRIM_EN
K_ONE = 1 << 16

RESET_CYCLES = 4

# Logged each cycle beside measure.FIELDS, read from inside vista_logic: the sequencer state,
# the sticky loss-of-lock bit and the freeze of trim and LMS
INNER = {"state": ("state",), "lock_lost": ("registers", "lock_lost"), "hold": ("hold",)}


class HarnessError(RuntimeError):
    pass


def rate_word(n_ratio):
    nint = int(n_ratio)
    return (nint << 20) | round((n_ratio - nint) * 2**20)


def ratio_of(word):
    return (word >> 20 & 0x1F) + (word & 0xFFFFF) / 2**20


def status_fields(status):
    status = int(status)
    return {"locked": status & 1, "cal_fail": status >> 1 & 1, "band_fail": status >> 2 & 1,
            "write_refused": status >> 3 & 1, "band": status >> 4 & 0x1F,
            "icp": status >> 9 & 0xF, "trim": status >> 13 & 0x1F, "state": status >> 18 & 7,
            "lock_lost": status >> 21 & 1}


class Loop:
    """The logic and the plant, one event list in time order.

    The plant integrates forward to each div edge and reports the reference,
    refd and wide events on the way. We replay them into the simulator, read
    the logic's outputs a step after the edge that moves them, and hand them
    to the plant for the next div edge. A setting from the reference domain
    (band, icp, pre) therefore reaches the plant up to one div period late,
    which band search and the Kvco counts, settling 100 ns before they count,
    do not see.
    """

    def __init__(self, dut, plant, actions=None):
        self.dut = dut
        self.plant = plant
        self.tref = plant.tref
        self.actions = actions or {}
        self.queue = []
        self.order = itertools.count()
        self.moduli = deque()
        self.cycle = 0
        self.ref_time = 0.0
        self.opened = False
        self.closed_at = None
        self.operations = deque()
        self.operation = None
        self.read_addr = K_READ
        self.k = self.status = 0
        self.rows = {name: [] for name in measure.FIELDS if name != "error"}
        self.rows.update({name: [] for name in INNER})
        self.edges = []
        self.reads = []

        # Handles, fetched once
        self.ref_clk, self.div, self.rst_n = dut.ref_clk, dut.div, dut.rst_n
        self.sense_in, self.wide_in = dut.sense, dut.wide
        self.reg_we, self.reg_addr, self.reg_wdata = dut.reg_we, dut.reg_addr, dut.reg_wdata
        self.reg_rdata = dut.reg_rdata
        self.inner = {}
        for name, path in INNER.items():
            handle = dut
            for part in path:
                handle = getattr(handle, part)
            self.inner[name] = handle

    def _push(self, time, kind, value=0):
        heapq.heappush(self.queue, (round(time / PS), next(self.order), kind, value))

    def _step_plant(self):
        self.plant.next_div(self.moduli.popleft())
        for event in self.plant.events:
            self._push(event.time, event.kind, event.value)
        self.plant.events.clear()

    def _read_divider_side(self):
        dut = self.dut
        self.plant.code = int(dut.code.value)
        self.plant.trim = int(dut.trim.value)
        self.moduli.append(int(dut.p.value))

    def _read_reference_side(self):
        dut, plant = self.dut, self.plant
        plant.band = int(dut.band.value)
        plant.icp = int(dut.icp.value)
        plant.pre = int(dut.pre.value)
        if plant.pre and self.cycle > RESET_CYCLES:
            self.opened = True
        elif self.opened and self.closed_at is None:
            self.closed_at = self.cycle + 1
        if int(dut.wide_clear.value):
            self.wide_in.value = 0

    def _log_row(self):
        dut, plant, rows = self.dut, self.plant, self.rows
        if self.operation is None:
            word = int(self.reg_rdata.value)
            if self.read_addr == K_READ:
                self.k = word & 0x3FFFFFFF
            else:
                self.status = word
        rows["time"].append(self.ref_time)
        rows["freq"].append(plant.frequency())
        rows["vctrl"].append(plant.vctrl)
        rows["code"].append(plant.code)
        rows["k"].append(self.k / K_ONE)
        rows["trim"].append(plant.trim)
        rows["band"].append(plant.band)
        rows["icp"].append(plant.icp)
        rows["locked"].append(int(dut.locked.value))
        rows["cal_fail"].append(int(dut.cal_fail.value))
        rows["band_fail"].append(int(dut.band_fail.value))
        rows["status"].append(self.status)
        for name, handle in self.inner.items():
            rows[name].append(int(handle.value))

    def _registers(self):
        """Finish last cycle's register operation, start the next, else alternate K and status."""
        if self.operation is not None:
            kind, addr, _ = self.operation
            if kind == "read":
                self.reads.append((self.cycle, addr, int(self.reg_rdata.value)))
            else:
                self.reg_we.value = 0
            self.operation = None
        if self.operations:
            self.operation = kind, addr, data = self.operations.popleft()
            self.reg_addr.value = addr
            if kind == "write":
                self.reg_wdata.value = data
                self.reg_we.value = 1
            return
        self.read_addr = STATUS if self.read_addr == K_READ else K_READ
        self.reg_addr.value = self.read_addr

    def _act(self):
        due = list(self.actions.get(self.cycle, ()))
        if self.closed_at is not None:
            # an action at "closed" may wait `after` cycles more
            due += [action for action in self.actions.get("closed", [])
                    if self.closed_at + action.get("after", 0) == self.cycle]
        for action in due:
            if "write" in action:
                addr, data = action["write"]
                self.operations.append(("write", addr, data))
            if "read" in action:
                self.operations.append(("read", action["read"], 0))
            if "plant" in action:
                for name, value in action["plant"].items():
                    if not hasattr(self.plant, name):
                        raise HarnessError(f"the plant has no setting {name}")
                    setattr(self.plant, name, value)
            if "pin" in action:
                self._pin(**action["pin"])
            if "phase" in action:
                self._phase(action["phase"])

    def _pin(self, ppm, ratio):
        """Hold vctrl and set the ring exactly `ppm` off ratio*fref.

        The pump's currents are set to zero and the filter to its shared
        voltage. A filter merely reset to a voltage after each cycle would
        still pass the kick of every pump pulse through R to the ring, and the
        loop would pull the offset in.
        """
        plant = self.plant
        if not (hasattr(plant, "up_8") and hasattr(plant, "dn_8")):
            raise HarnessError("the plant has no pump currents to switch off")
        plant.up_8 = plant.dn_8 = 0.0
        c1, c2 = plant.filter.c1, plant.filter.c2
        plant.v_c1 = plant.vctrl = (c1 * plant.v_c1 + c2 * plant.vctrl) / (c1 + c2)
        bare = plant.frequency() / (1 + plant.offset_ppm * 1e-6)
        target = ratio * plant.blocks.fref * (1 + ppm * 1e-6)
        plant.offset_ppm = (target / bare - 1) * 1e6

    def _phase(self, phase_s):
        """Move the reference so that div follows refd by phase_s.

        The phase now is the median of div minus refd over the last 16 reference cycles. A
        move of more than a quarter period is made as a delay, so that no reference edge is
        moved before the time the plant has reached. After a large move the DTC's code meets
        a different divider cycle and the phase lands a few hundred ps off, so a second,
        small move finishes the job.
        """
        plant = self.plant
        errors = phase_errors(plant.refd_times[-16:], plant.div_times[-40:], self.tref)
        errors = errors[np.isfinite(errors)]
        if errors.size < 8:
            raise HarnessError("too few paired edges to set the phase from")
        shift = float(np.median(errors)) - phase_s
        plant.ref_start += shift if abs(shift) < self.tref / 4 else shift % self.tref

    async def run(self, cycles):
        dut, plant = self.dut, self.plant
        self.ref_clk.value = 0
        self.div.value = 0
        self.rst_n.value = 0
        self.sense_in.value = 0
        self.wide_in.value = 0
        self.reg_we.value = 0
        self.reg_wdata.value = 0
        self.reg_addr.value = self.read_addr
        await Timer(1, unit="ps")

        # The divider takes p one cycle late, so two moduli are queued from reset
        self.moduli.extend([int(dut.p.value)] * 2)
        self._step_plant()
        now = 0

        while self.cycle < cycles:
            tick, _, kind, value = heapq.heappop(self.queue)
            if tick > now:
                await Timer(tick - now, unit="ps")
                now = tick
            if kind == "ref":
                self.ref_clk.value = 1
                self.ref_time = tick * PS
                self._push(self.ref_time + self.tref / 2, "ref_fall")
            elif kind == "ref_fall":
                self.ref_clk.value = 0
                self._push((tick + 1) * PS, "ref_late")
            elif kind == "ref_late":
                if self.cycle == RESET_CYCLES:
                    self.rst_n.value = 1
                self._read_reference_side()
                self._log_row()
                self.cycle += 1
                self._act()
                self._registers()
            elif kind == "refd":
                self.sense_in.value = value
            elif kind == "wide":
                self.wide_in.value = 1
            elif kind == "div":
                self.div.value = 1
                self.edges.append((tick * PS, value))
                self._push((tick + 1) * PS, "div_late")
                self._push(tick * PS + DIV_HIGH_PERIODS / plant.frequency(), "div_fall")
            elif kind == "div_late":
                self._read_divider_side()
                self._step_plant()
            elif kind == "div_fall":
                self.div.value = 0
            elif kind != "reset":
                raise HarnessError(f"unknown plant event {kind}")

    def log(self):
        rows = {name: np.asarray(values, dtype=float) for name, values in self.rows.items()}
        count = rows["time"].size
        div = np.asarray([time for time, _ in self.edges], dtype=float)
        error = np.full(count, np.nan)
        paired = phase_errors(self.plant.refd_times[:count], div, self.tref)
        error[:paired.size] = paired
        rows["error"] = error
        rows["edge_time"] = div
        rows["edge_modulus"] = np.asarray([modulus for _, modulus in self.edges], dtype=float)
        reads = np.asarray(self.reads, dtype=float).reshape(-1, 3)
        rows["read_cycle"], rows["read_addr"], rows["read_value"] = reads.T
        return rows


def phase_errors(refd, div, tref):
    """Div minus refd for the div edge nearest each refd edge, NaN where none is within Tref/2."""
    refd = np.asarray(refd, dtype=float)
    div = np.asarray(div, dtype=float)
    if not div.size:
        return np.full(refd.size, np.nan)
    after = np.clip(np.searchsorted(div, refd), 0, div.size - 1)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(div[before] - refd) < np.abs(div[after] - refd), div[before], div[after])
    return np.where(np.abs(nearest - refd) < tref / 2, nearest - refd, np.nan)


def plant_of(script):
    blocks = Blocks.load(script["blocks"])
    return Plant(blocks, **script.get("plant", {}))


@cocotb.test()
async def closed_loop(dut):
    script = json.loads(Path(os.environ["VISTA_SCRIPT"]).read_text())
    plant = plant_of(script)
    actions = {}
    for action in script.get("actions", []):
        when = action["cycle"]
        actions.setdefault(when if when == "closed" else int(when), []).append(action)
    loop = Loop(dut, plant, actions)
    await loop.run(int(script["cycles"]))
    measure.save(script["log"], loop.log())


# Bench side

def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise HarnessError(f"rtl/{TOP}.sv is missing")
    return found


def build(folder, parameters=None):
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=Path(folder),
                 parameters=parameters or {}, timescale=("1ns", "1ps"), always=True,
                 log_file=Path(folder) / "build.log")
    return runner


def simulate(runner, folder, name, script):
    """Run one script in the built simulator and return its log."""
    from cocotb_tools.check_results import get_results

    folder = Path(folder).resolve()
    case = folder / name
    case.mkdir(parents=True, exist_ok=True)
    script = dict(script, log=str(case / "log.npz"))
    (case / "script.json").write_text(json.dumps(script, indent=1))
    environment = {"VISTA_SCRIPT": str(case / "script.json")}

    # The runner hands this process's sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    results = runner.test(test_module="model.harness", hdl_toplevel=TOP, build_dir=folder,
                          test_dir=case, results_xml=str(case / "results.xml"), seed=SEED,
                          extra_env=environment,
                          timescale=("1ns", "1ps"), log_file=case / "sim.log")
    total, failed = get_results(results)
    if total != 1 or failed:
        raise HarnessError(f"{name}: the cocotb run failed, see {case / 'sim.log'}")
    return measure.load(case / "log.npz")
