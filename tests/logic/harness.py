from pathlib import Path

from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from pllmodel.loop import Controls, Loop
from pllmodel.parameters import Parameters

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

REFERENCE_PS = 25_000
PCLK_NS = 10
FLAGS_AT_PS = REFERENCE_PS - 1_000
RESET_PS = 100_000
LOCK_LIMIT = 800           # 20 us, twice the specification's lock time
STANDBY_CYCLES = 4_000     # 100 us
MOVE_CYCLES = 1_100        # a band move and its persistence count

STATES = ["RESET", "BIAS_WAIT", "PRESET", "SEARCH", "TRACK", "LOCKED", "STANDBY"]
CONTROL, RATIO, ICP, STATUS = 0x00, 0x04, 0x08, 0x0C
ENABLE, STANDBY, RELOCK = 1, 2, 4


class BenchError(AssertionError):
    pass


def parameter_path(corner):
    path = CASES / f"model_{corner}.json"
    if not path.exists():
        raise BenchError(f"parameter set {path} is missing")
    return path


def load_parameters(corner_or_path):
    path = Path(corner_or_path)
    if path.suffix != ".json":
        path = parameter_path(corner_or_path)
    return Parameters.load(path)


def check(condition, message):
    if not condition:
        raise BenchError(message)


class Bench:
    """The logic in Icarus with the sampled loop model as its analog top, one model cycle a reference cycle."""

    def __init__(self, dut, parameters, seed=1, loop=None):
        self.dut = dut
        self.loop = loop or Loop(parameters, seed=seed)
        self.cycle = 0
        self.seen = None
        self.controls = None
        self.pending = []
        self.last_rise_ps = None

        # Bench-side faults and stimuli, each a function of the cycle
        self.cnt_source = "model"      # "model", "none" or a function cycle -> rising-edge times (ps)
        self.cnt_delay_ps = None       # function cycle -> extra delay of every CNT edge (ps)
        self.flag_override = {}        # pin name -> forced level
        self.model_controls = None     # function Controls -> Controls, what the model is given

    # CLOCKS AND RESET
    async def start(self, ratio=None):
        dut = self.dut
        await Timer(1, unit="ns")
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "ph_early", "ph_late", "vc_low", "vc_high"):
            getattr(dut, name).value = 0
        dut.cnt.value = 1
        dut.ref_clk.value = 0
        dut.rst_n.value = 1
        dut.presetn.value = 1
        self.clock = Clock(dut.pclk, PCLK_NS, unit="ns")
        self.clock.start()
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        dut.presetn.value = 0
        await Timer(1, unit="ns")
        self.task = start_soon(self._reference())
        await Timer(RESET_PS, unit="ps")
        dut.rst_n.value = 1
        dut.presetn.value = 1
        self.released_ns = get_sim_time("ns")
        if ratio is not None:
            check(not await self.write(RATIO, ratio), f"ratio {ratio} refused")

    def stop(self):
        self.task.cancel()
        self.clock.stop()

    # REFERENCE CYCLES
    def _read_controls(self):
        dut = self.dut
        return Controls(band=int(dut.band.value), ratio=int(dut.ratio.value), icp=int(dut.icp.value),
                        ring_en=bool(dut.ring_en.value), pump_en=bool(dut.pump_en.value),
                        preset=bool(dut.preset.value), div_rstb=bool(dut.div_rstb.value))

    def _cnt_edges(self, seen):
        if self.cnt_source == "none":
            return []
        if callable(self.cnt_source):
            edges = list(self.cnt_source(self.cycle))
        else:
            edges = [round(t * 1e12) for t in seen.cnt_edges]
        if self.cnt_delay_ps is not None:
            edges = [t + self.cnt_delay_ps(self.cycle) for t in edges]
        return edges

    def _schedule(self, seen):
        events = [(0, "ref_clk", 1), (REFERENCE_PS // 2, "ref_clk", 0)]

        # The divider holds CNT high in reset, so the first edge after release follows a fall
        if not self.controls.div_rstb and not callable(self.cnt_source):
            events.append((1, "cnt", 1))
            self.last_rise_ps = None
        for rise in sorted(self._cnt_edges(seen)):
            absolute = self.cycle * REFERENCE_PS + rise
            if self.last_rise_ps is None:
                events.append((rise // 2, "cnt", 0))
                period = REFERENCE_PS // 4
            else:
                period = min(absolute - self.last_rise_ps, REFERENCE_PS)
            events += [(rise, "cnt", 1), (rise + period // 2, "cnt", 0)]
            self.last_rise_ps = absolute

        flags = dict(ph_early=seen.ph_early, ph_late=seen.ph_late, vc_low=seen.vc_low, vc_high=seen.vc_high)
        flags.update(self.flag_override)
        events += [(FLAGS_AT_PS, name, int(bool(level))) for name, level in flags.items()]
        return events

    async def _reference(self):
        dut = self.dut
        while True:
            self.controls = self._read_controls()
            given = self.model_controls(self.controls) if self.model_controls else self.controls
            self.seen = self.loop.cycle(given)
            events = self.pending + self._schedule(self.seen)
            events = [(max(time, 0), name, value) for time, name, value in events]
            events.sort(key=lambda event: event[0])
            now = 0
            self.pending = []
            for time, name, value in events:
                if time >= REFERENCE_PS:
                    self.pending.append((time - REFERENCE_PS, name, value))
                    continue
                if time > now:
                    await Timer(time - now, unit="ps")
                    now = time
                getattr(dut, name).value = value
            await Timer(REFERENCE_PS - now, unit="ps")
            self.cycle += 1

    async def cycles(self, count=1):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)
        await ReadOnly()

    async def run_until(self, condition, limit):
        """Reference cycles until the condition holds; the number taken, or None at the limit."""
        for taken in range(1, limit + 1):
            await self.cycles()
            if condition():
                return taken
        return None

    # OBSERVATION
    @property
    def state(self):
        return STATES[int(self.dut.sequencer.state.value)]

    @property
    def lock(self):
        return bool(self.dut.lock.value)

    @property
    def cal_fail(self):
        return bool(self.dut.cal_fail.value)

    @property
    def loss_of_lock(self):
        return bool(self.dut.loss_of_lock.value)

    # APB
    async def _access(self, write, address, data=0):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data & 0xFFFF_FFFF
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        check(bool(dut.pready.value), "pready low")
        error = bool(dut.pslverr.value)
        value = int(dut.prdata.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value, error

    async def write(self, address, data):
        """Write one register; True when the write was refused with pslverr."""
        return (await self._access(True, address, data))[1]

    async def read(self, address):
        value, error = await self._access(False, address)
        check(not error, f"read of {address:#x} refused")
        return value


# SEQUENCES
def microseconds_since(start_ns):
    return (get_sim_time("ns") - start_ns) / 1000


async def lock_from_reset(bench, ratio):
    """Reset, ratio write during the bias wait, and lock; the time from reset release in us."""
    await bench.start(ratio)
    taken = await bench.run_until(lambda: bench.lock, LOCK_LIMIT)
    check(taken is not None, f"N = {ratio}: no lock within {LOCK_LIMIT} cycles, state {bench.state}, "
                             f"band {int(bench.dut.band.value)}, cal_fail {int(bench.cal_fail)}")
    return microseconds_since(bench.released_ns)


async def standby_and_wake(bench, cycles=STANDBY_CYCLES):
    """Standby from lock, wake and relock; the time from the wake write to lock in us and the states passed."""
    await bench.write(CONTROL, ENABLE | STANDBY | RELOCK)
    check(await bench.run_until(lambda: bench.state == "STANDBY", MOVE_CYCLES) is not None, "standby not entered")
    await bench.cycles(cycles)
    check(bench.state == "STANDBY" and not bench.lock, f"left standby on its own, state {bench.state}")
    await bench.write(CONTROL, ENABLE | RELOCK)
    woke_ns = get_sim_time("ns")
    states = []

    def locked():
        if not states or states[-1] != bench.state:
            states.append(bench.state)
        return bench.lock

    taken = await bench.run_until(locked, LOCK_LIMIT)
    check(taken is not None, f"no relock within {LOCK_LIMIT} cycles of the wake, states {states}")
    return microseconds_since(woke_ns), states
