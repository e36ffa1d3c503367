"""vista_logic in Icarus under cocotb, closed around the sampled plant, one die or several side by side."""
import heapq
import inspect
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
ARRAY_TOP = "vista_dies"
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

# What a die of a script with dies may hold
DIE_KEYS = ("actions", "plant", "blocks", "cycles")

# Fields of a log row, in the order a row is kept
ROW = ("time", "freq", "vctrl", "code", "k", "trim", "band", "icp", "locked", "cal_fail",
       "band_fail", "status", *INNER)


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


# Die of the reference events, which every die sees
SHARED = -1


class Bus:
    """One port of every die, die d in bits [d*width, (d+1)*width) of the handle.

    Writes collect in a word that is driven once a step, and only if it changed, and a read
    is taken once a step and split into the value of every die.
    """

    def __init__(self, handle, count):
        self.handle = handle
        self.width = len(handle) // count
        self.mask = (1 << self.width) - 1
        self.shifts = [die * self.width for die in range(count)]
        self.word = 0
        self.driven = None
        self.cached = None

    def values(self):
        if self.cached is None:
            # The simulator's bit string straight into int, without cocotb's LogicArray, which
            # costs more than the read; an X or Z bit still raises ValueError
            word, mask = int(self.handle._handle.get_signal_val_binstr(), 2), self.mask
            self.cached = [word >> shift & mask for shift in self.shifts]
        return self.cached

    def __getitem__(self, die):
        return self.values()[die]

    def __setitem__(self, die, value):
        if not 0 <= value <= self.mask:
            raise HarnessError(f"{value} does not fit a port of {self.width} bits")
        shift = self.shifts[die]
        self.word = self.word & ~(self.mask << shift) | value << shift

    def flush(self):
        if self.word == self.driven:
            return False
        self.handle.value = self.driven = self.word
        return True


class Lane:
    """One die: its plant, the moduli on their way to it, its register traffic and its log."""

    def __init__(self, index, plant, actions=None, cycles=None):
        self.index = index
        self.plant = plant
        self.cycles = cycles
        self.done = False
        self.tref = plant.tref
        self.actions = actions or {}
        self.moduli = deque()
        self.refs = deque()
        self.opened = False
        self.closed_at = None
        self.operations = deque()
        self.operation = None
        self.read_addr = K_READ
        self.k = self.status = 0
        self.rows = []
        self.edges = []
        self.reads = []

    def act(self, cycle):
        due = list(self.actions.get(cycle, ()))
        if self.closed_at is not None:
            # an action at "closed" may wait `after` cycles more
            due += [action for action in self.actions.get("closed", [])
                    if self.closed_at + action.get("after", 0) == cycle]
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
                self.pin(**action["pin"])
            if "phase" in action:
                self.phase(action["phase"])

    def pin(self, ppm, ratio):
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

    def phase(self, phase_s):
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

    def log(self):
        table = np.asarray(self.rows, dtype=float).reshape(-1, len(ROW))
        rows = {name: table[:, column].copy() for column, name in enumerate(ROW)}
        count = len(self.rows)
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


class Loop:
    """The logic and one plant a die, with an event list for each die and one for the
    reference, all in plant time.

    Each plant integrates forward to its next div edge and reports its refd,
    wide and div events on the way, and the reference comes from one schedule
    for every die. We replay the events into the simulator, read the logic's
    outputs a step after the edge that moves them, and hand them to the plant
    for the next div edge. A setting from the reference domain (band, icp, pre)
    therefore reaches the plant up to one div period late, which band search and
    the Kvco counts, settling 100 ns before they count, do not see.

    The top is vista_logic for one die, or vista_dies with every port packed die
    by die.
    """

    def __init__(self, dut, lanes, packed=False):
        self.lanes = lanes
        self.queues = [[] for _ in lanes]
        self.reference = []
        self.order = itertools.count()
        self.cycle = 0
        self.ref_time = 0.0
        self.ref_tick = 0
        self.step = Timer(1, unit="ps")

        first = lanes[0].plant
        self.tref = first.tref
        for lane in lanes:
            if lane.plant.tref != first.tref or lane.plant.ref_start != first.ref_start:
                raise HarnessError(f"die {lane.index} has a reference of its own; the dies share one")

        # Ports
        count = len(lanes)
        if packed and len(dut.div) != count:
            raise HarnessError(f"the simulator holds {len(dut.div)} dies and the script {count}")
        self.ref_clk, self.rst_n = Bus(dut.ref_clk, 1), Bus(dut.rst_n, 1)
        for name in ("div", "sense", "wide", "reg_we", "reg_addr", "reg_wdata", "reg_rdata", "p",
                     "code", "band", "icp", "trim", "pre", "wide_clear", "locked", "cal_fail",
                     "band_fail"):
            setattr(self, name, Bus(getattr(dut, name), count))
        self.inputs = [self.ref_clk, self.rst_n, self.div, self.sense, self.wide, self.reg_we,
                       self.reg_addr, self.reg_wdata]
        self.inner = {}
        for name, path in INNER.items():
            handle = dut
            for part in (name,) if packed else path:
                handle = getattr(handle, part)
            self.inner[name] = Bus(handle, count)
        self.outputs = [self.reg_rdata, self.p, self.code, self.band, self.icp, self.trim,
                        self.pre, self.wide_clear, self.locked, self.cal_fail, self.band_fail,
                        *self.inner.values()]

    def _push(self, time, die, kind, value=0):
        queue = self.reference if die == SHARED else self.queues[die]
        heapq.heappush(queue, (round(time / PS), next(self.order), kind, value))

    def _schedule_ref(self, index):
        """Push reference edge INDEX. An edge the plant has already passed keeps the time it
        had there; a later one follows any move of ref_start made by this cycle's actions."""
        lane = next((lane for lane in self.lanes if not lane.done), self.lanes[0])
        if lane.refs:
            tick = lane.refs[0]
        else:
            tick = round((lane.plant.ref_start + index * lane.plant.tref) / PS)
        heapq.heappush(self.reference, (tick, next(self.order), "ref", index))

    def _step_plant(self, lane):
        try:
            lane.plant.next_div(lane.moduli.popleft())
        except Exception as exc:
            if len(self.lanes) > 1:
                exc.add_note(f"in the plant of die {lane.index}")
            raise
        for event in lane.plant.events:
            if event.kind == "ref":
                lane.refs.append(round(event.time / PS))
            else:
                self._push(event.time, lane.index, event.kind, event.value)
        lane.plant.events.clear()

    def _read_divider_side(self, lane):
        die, plant = lane.index, lane.plant
        plant.code = self.code[die]
        plant.trim = self.trim[die]
        lane.moduli.append(self.p[die])

    def _reference_side(self):
        """Hand each plant the reference domain's settings and log each die's row."""
        band, icp, pre, wide_clear = (self.band.values(), self.icp.values(), self.pre.values(),
                                      self.wide_clear.values())
        rdata, locked, cal_fail, band_fail = (self.reg_rdata.values(), self.locked.values(),
                                              self.cal_fail.values(), self.band_fail.values())
        inner = [bus.values() for bus in self.inner.values()]
        for lane in self.lanes:
            if lane.done:
                continue
            die, plant = lane.index, lane.plant

            # The plant's own reference must meet the shared one
            if not lane.refs or lane.refs.popleft() != self.ref_tick:
                raise HarnessError(f"die {die}: the plant's reference edge {self.cycle} is off the "
                                   "shared reference")

            plant.band, plant.icp, plant.pre = band[die], icp[die], pre[die]
            if plant.pre and self.cycle > RESET_CYCLES:
                lane.opened = True
            elif lane.opened and lane.closed_at is None:
                lane.closed_at = self.cycle + 1
            if wide_clear[die]:
                self.wide[die] = 0

            if lane.operation is None:
                if lane.read_addr == K_READ:
                    lane.k = rdata[die] & 0x3FFFFFFF
                else:
                    lane.status = rdata[die]
            lane.rows.append((self.ref_time, plant.frequency(), plant.vctrl, plant.code, lane.k / K_ONE,
                              plant.trim, plant.band, plant.icp, locked[die], cal_fail[die],
                              band_fail[die], lane.status, *[values[die] for values in inner]))

    def _registers(self, lane):
        """Finish last cycle's register operation, start the next, else alternate K and status."""
        die = lane.index
        if lane.operation is not None:
            kind, addr, _ = lane.operation
            if kind == "read":
                lane.reads.append((self.cycle, addr, self.reg_rdata[die]))
            else:
                self.reg_we[die] = 0
            lane.operation = None
        if lane.operations:
            lane.operation = kind, addr, data = lane.operations.popleft()
            self.reg_addr[die] = addr
            if kind == "write":
                self.reg_wdata[die] = data
                self.reg_we[die] = 1
            return
        lane.read_addr = STATUS if lane.read_addr == K_READ else K_READ
        self.reg_addr[die] = lane.read_addr

    async def _settle(self):
        """Drive what the last group changed and let the logic settle for a step. A group that
        only read, or wrote what the ports already held, needs no step."""
        written = [bus.flush() for bus in self.inputs]
        if any(written):
            await self.step
            for bus in self.outputs:
                bus.cached = None

    def _shared(self, tick, kind, value):
        if kind == "ref":
            self.ref_clk[0] = 1
            self.ref_time, self.ref_tick = tick * PS, tick
            self._push(self.ref_time + self.tref / 2, SHARED, "ref_fall")
        elif kind == "ref_fall":
            self.ref_clk[0] = 0
            self._push((tick + 1) * PS, SHARED, "ref_late")
        elif kind == "ref_late":
            if self.cycle == RESET_CYCLES:
                self.rst_n[0] = 1
            self._reference_side()
            self.cycle += 1
            for lane in self.lanes:
                if lane.done:
                    continue
                lane.act(self.cycle)
                self._registers(lane)

                # A die with a cycle count of its own stops here, where it would end alone
                lane.done = lane.cycles is not None and self.cycle >= lane.cycles
            self._schedule_ref(self.cycle)

    def _own(self, tick, lane, kind, value):
        die = lane.index
        if kind == "refd":
            self.sense[die] = value
        elif kind == "wide":
            self.wide[die] = 1
        elif kind == "div":
            self.div[die] = 1
            lane.edges.append((tick * PS, value))
            self._push((tick + 1) * PS, die, "div_late")
            self._push(tick * PS + DIV_HIGH_PERIODS / lane.plant.frequency(), die, "div_fall")
        elif kind == "div_late":
            self._read_divider_side(lane)
            self._step_plant(lane)
        elif kind == "div_fall":
            self.div[die] = 0
        else:
            raise HarnessError(f"unknown plant event {kind}")

    async def run(self, cycles):
        for lane in self.lanes:
            self.reg_addr[lane.index] = lane.read_addr
        await self._settle()

        # The divider takes p one cycle late, so two moduli are queued from reset
        for lane in self.lanes:
            lane.moduli.extend([self.p[lane.index]] * 2)
        self._schedule_ref(0)
        for lane in self.lanes:
            self._step_plant(lane)

        # One simulation step takes the next event of every die that comes before the next
        # reference event, or else that reference event alone, so simulation time counts steps
        # and only the logs keep plant time. The logic has no delays and the dies share nothing
        # but the reference, so every die still meets its own edges and the reference in the
        # order of plant time (tick, then the order pushed), as it would alone.
        while self.cycle < cycles:
            head = self.reference[0]
            due = [lane for lane, queue in zip(self.lanes, self.queues)
                   if queue and queue[0] < head and not lane.done]
            if due:
                for lane in due:
                    tick, _, kind, value = heapq.heappop(self.queues[lane.index])
                    self._own(tick, lane, kind, value)
            else:
                tick, _, kind, value = heapq.heappop(self.reference)
                self._shared(tick, kind, value)
            await self._settle()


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


def plant_of(script, blocks=None):
    """Plant of a script or of one die of it, whose own block record replaces BLOCKS."""
    return Plant(Blocks.load(script.get("blocks", blocks)), **script.get("plant", {}))


def actions_of(script):
    actions = {}
    for action in script.get("actions", []):
        when = action["cycle"]
        actions.setdefault(when if when == "closed" else int(when), []).append(action)
    return actions


@cocotb.test()
async def closed_loop(dut):
    script = json.loads(Path(os.environ["VISTA_SCRIPT"]).read_text())
    dies = script.get("dies")
    parts = [script] if dies is None else dies
    lanes = [Lane(index, plant_of(part, script.get("blocks")), actions_of(part),
                  None if dies is None else part.get("cycles"))
             for index, part in enumerate(parts)]
    loop = Loop(dut, lanes, packed=dies is not None)
    await loop.run(int(script["cycles"]))
    for lane, part in zip(lanes, parts):
        measure.save(part["log"], lane.log())


# Bench side

def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise HarnessError(f"rtl/{TOP}.sv is missing")
    return found


def build(folder, parameters=None, dies=None):
    """Icarus build of vista_logic, or with DIES of vista_dies holding that many copies."""
    from cocotb_tools.runner import get_runner

    top, files, parameters = TOP, sources(), dict(parameters or {})
    if dies is not None:
        if parameters:
            raise HarnessError("the dies run vista_logic with its own parameters")
        if int(dies) < 1:
            raise HarnessError(f"{dies} dies")
        top, parameters = ARRAY_TOP, {"DIES": int(dies)}
        files.append(ROOT / "model" / "dies.sv")
    folder = Path(folder).resolve()
    runner = get_runner("icarus")
    runner.build(sources=files, hdl_toplevel=top, build_dir=folder,
                 parameters=parameters, timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    return runner


def check_script(script, dies):
    """Refuse a script that does not fit a build of DIES dies (None for vista_logic alone)."""
    parts = script.get("dies")
    if parts is None and dies is not None:
        raise HarnessError(f"the simulator holds {dies} dies and the script none")
    if parts is not None:
        if not isinstance(parts, list) or not parts:
            raise HarnessError("the script's dies must be a list of one die or more")
        if dies is None:
            raise HarnessError("the script has dies and the simulator holds vista_logic alone")
        if len(parts) != dies:
            raise HarnessError(f"the script has {len(parts)} dies and the simulator {dies}")
        for index, part in enumerate(parts):
            if not isinstance(part, dict) or set(part) - set(DIE_KEYS):
                raise HarnessError(f"die {index} must be a mapping of {', '.join(DIE_KEYS)}")
    for index, part in enumerate(parts or [script]):
        if "blocks" not in part and "blocks" not in script:
            raise HarnessError(f"die {index} names no block record")
        if parts is not None and "cycles" in part:
            own = part["cycles"]
            if not isinstance(own, int) or isinstance(own, bool) or not 0 < own <= int(script["cycles"]):
                raise HarnessError(f"die {index} runs {own!r} cycles, not 1 to the script's "
                                   f"{script['cycles']}")
        unknown = set(part.get("plant", {})) - set(inspect.signature(Plant).parameters)
        if unknown:
            raise HarnessError(f"die {index}: the plant has no setting {', '.join(sorted(unknown))}")


def simulate(runner, folder, name, script):
    """Run one script in the built simulator and return its log, or for a script with dies
    the log of every die in die order."""
    from cocotb_tools.check_results import get_results

    top = runner.hdl_toplevel
    dies = runner.parameters.get("DIES") if top == ARRAY_TOP else None
    check_script(script, dies)

    folder = Path(folder).resolve()
    case = folder / name
    case.mkdir(parents=True, exist_ok=True)
    if dies is None:
        script = dict(script, log=str(case / "log.npz"))
        logs = [case / "log.npz"]
    else:
        logs = [case / f"log{index}.npz" for index in range(dies)]
        script = dict(script, dies=[dict(part, log=str(log)) for part, log in zip(script["dies"], logs)])
    (case / "script.json").write_text(json.dumps(script, indent=1))
    environment = {"VISTA_SCRIPT": str(case / "script.json")}

    # Writes go straight to the simulator instead of waiting for a ReadWrite callback each
    # step. A step never moves a clock together with an input that clock samples, and the
    # logic has no delays, so the order within a step does not matter.
    environment["COCOTB_TRUST_INERTIAL_WRITES"] = "1"

    # The runner hands this process's sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    failure = HarnessError(f"{name}: the cocotb run failed, see {case / 'sim.log'}")

    # Under pytest, and on a simulator error, the runner exits instead of returning
    try:
        results = runner.test(test_module="model.harness", hdl_toplevel=top, build_dir=folder,
                              test_dir=case, results_xml=str(case / "results.xml"), seed=SEED,
                              extra_env=environment,
                              timescale=("1ns", "1ps"), log_file=case / "sim.log")
    except SystemExit as exc:
        raise failure from exc
    total, failed = get_results(results)
    if total != 1 or failed:
        raise failure
    if dies is None:
        return measure.load(logs[0])
    return [measure.load(log) for log in logs]
