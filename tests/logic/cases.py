import math
from dataclasses import replace

import cocotb
from cocotb.simtime import get_sim_time

import harness
from harness import (CONTROL, ENABLE, ICP, LOCK_LIMIT, RATIO, REFERENCE_PS, RELOCK, STANDBY, STATUS, Bench, check,
                     load_parameters)
from pllmodel.loop import Loop
from pllmodel.parameters import CODES, Parameters, accepted_icp_codes

CORNERS = ("tt", "slow", "fast")
HOLD_CYCLES = 200
FREQUENCY_TOLERANCE = 1e-3
LONG_LOCK_CYCLES = 10_000
SWEEP_START_PS = 23_000
SWEEP_PS = 4_000
DRIFT_PER_CYCLE = 1e-5
DRIFT_LIMIT_CYCLES = 12_000
RAMP_CYCLES = 1_024
SEARCH_LIMIT = 400
NEVER_LOCK_CYCLES = 1_500
LOSS_LIMIT = 16


class DriftingLoop(Loop):
    """The model with every band's frequency scaled by a factor that the case moves, as a slow drift would."""

    scale = 1.0

    def ring(self, band, vctrl):
        frequency, gain = super().ring(band, vctrl)
        return frequency * self.scale, gain * self.scale


def scaled(parameters, factor):
    data = parameters.to_dict()
    data["band_curves_hz"] = [[value * factor for value in curve] for curve in data["band_curves_hz"]]
    return Parameters.from_dict(data)


def every_cycle(edges_ps, skip_every=None):
    """Fixed CNT edges each reference cycle, with the last one left out every skip_every cycles."""
    def edges(cycle):
        if skip_every and cycle % skip_every == 0:
            return edges_ps[:-1]
        return edges_ps
    return edges


async def hold_lock(bench, cycles):
    """Reference cycles in lock; the ring's mean frequency over them, which a band move's dither leaves alone."""
    total = 0.0
    for cycle in range(cycles):
        await bench.cycles()
        check(bench.lock, f"lock dropped {cycle} cycles after lock, state {bench.state}")
        total += bench.seen.frequency_hz
    check(not bench.loss_of_lock, "loss of lock flagged while lock held")
    return total / cycles


async def search_fails(bench):
    taken = await bench.run_until(lambda: bench.cal_fail, SEARCH_LIMIT)
    check(taken is not None, f"cal_fail not set within {SEARCH_LIMIT} cycles, state {bench.state}")
    await bench.cycles(HOLD_CYCLES)
    check(bench.cal_fail and not bench.lock, "cal_fail cleared or lock set after a failed search")
    check(bench.state == "SEARCH" and not bench.controls.pump_en and not bench.controls.ring_en,
          f"failed search not parked, state {bench.state}")


# LOCK FROM RESET
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, ratio=range(8, 13))
async def reset_to_lock(dut, corner, ratio):
    bench = Bench(dut, load_parameters(corner))
    lock_us = await harness.lock_from_reset(bench, ratio)
    error = await hold_lock(bench, HOLD_CYCLES) / (ratio * 40e6) - 1
    check(abs(error) < FREQUENCY_TOLERANCE, f"locked {error:.2%} off the target")
    check(not bench.cal_fail, "cal_fail set in lock")
    dut._log.info(f"{corner}, N = {ratio}: lock {lock_us:.2f} us after reset, band {int(dut.band.value)}")


# CALIBRATION THAT CANNOT SUCCEED
@cocotb.test()
async def target_above_every_band(dut):
    bench = Bench(dut, scaled(load_parameters("tt"), 0.5))
    await bench.start(12)
    await search_fails(bench)
    check(int(dut.band.value) == 15, f"search ended on band {int(dut.band.value)}, not 15")


@cocotb.test()
async def target_below_every_band(dut):
    bench = Bench(dut, scaled(load_parameters("tt"), 2.0))
    await bench.start(8)
    await search_fails(bench)
    check(int(dut.band.value) == 0, f"search ended on band {int(dut.band.value)}, not 0")


@cocotb.test()
async def no_cnt(dut):
    bench = Bench(dut, load_parameters("tt"))
    bench.cnt_source = "none"
    await bench.start(10)
    await search_fails(bench)


# COUNTING ACROSS THE REFERENCE EDGE
@cocotb.test()
async def cnt_swept_across_reference_edge(dut):
    # The model puts a CNT edge on the reference edge in lock. A fixed delay moves it 2 ns ahead of the next
    # reference edge from reset on, and after lock the delay grows by 1 ps a cycle until it is 2 ns behind.
    bench = Bench(dut, load_parameters("tt"))
    sweep = dict(start=None)

    def delay(cycle):
        if sweep["start"] is None:
            return SWEEP_START_PS
        return SWEEP_START_PS + min(max(cycle - sweep["start"], 0), SWEEP_PS)

    bench.cnt_delay_ps = delay
    await harness.lock_from_reset(bench, 11)
    sweep["start"] = bench.cycle
    await hold_lock(bench, SWEEP_PS + HOLD_CYCLES)


@cocotb.test()
async def long_lock(dut):
    bench = Bench(dut, load_parameters("tt"))
    await harness.lock_from_reset(bench, 12)
    await hold_lock(bench, LONG_LOCK_CYCLES)


# BAND MOVES
@cocotb.test()
async def band_move_in_lock(dut):
    parameters = load_parameters("tt")
    loop = DriftingLoop(parameters, seed=1)
    bench = Bench(dut, parameters, loop=loop)
    await harness.lock_from_reset(bench, 12)
    band = int(dut.band.value)

    # Drift slow until VC_HIGH moves the band, then hold the drift
    def drift():
        loop.scale = 1 - DRIFT_PER_CYCLE * (bench.cycle - start)
        check(bench.lock, f"lock dropped during the drift at scale {loop.scale:.4f}")
        return bool(dut.tracker.moving.value)

    start = bench.cycle
    taken = await bench.run_until(drift, DRIFT_LIMIT_CYCLES)
    check(taken is not None, f"no band move after a drift to scale {loop.scale:.4f}")

    flagged, worst = 0, 0.0
    for cycle in range(RAMP_CYCLES + HOLD_CYCLES):
        await bench.cycles()
        check(bench.lock, f"lock dropped {cycle} cycles into the move, state {bench.state}")
        flagged += bench.seen.ph_early or bench.seen.ph_late
        if not math.isnan(bench.seen.phase_error_s):
            worst = max(worst, abs(bench.seen.phase_error_s))
    check(not bench.loss_of_lock, "loss of lock flagged during the move")
    check(int(dut.band.value) == band + 1, f"band {int(dut.band.value)} after the move from {band}")
    check(not bench.cal_fail, "cal_fail set by one move")
    dut._log.info(f"band {band} to {band + 1} after a drift to scale {loop.scale:.4f}, {flagged} flagged cycles, "
                  f"worst phase error {worst * 1e9:.2f} ns")


@cocotb.test()
@cocotb.parametrize(end=("bottom", "top"))
async def band_saturation(dut, end):
    # CNT at exactly the target ends the search on band 0, and one count short in every window on band 15
    bench = Bench(dut, load_parameters("tt"))
    quarter = REFERENCE_PS // 4
    bench.cnt_source = every_cycle([quarter, 3 * quarter], skip_every=None if end == "bottom" else 16)
    expected = 0 if end == "bottom" else 15
    await bench.start(8)
    taken = await bench.run_until(lambda: bench.state == "TRACK", SEARCH_LIMIT)
    check(taken is not None and not bench.cal_fail, f"search failed, state {bench.state}")
    check(int(dut.band.value) == expected, f"search ended on band {int(dut.band.value)}, not {expected}")

    bench.flag_override = dict(vc_low=end == "bottom", vc_high=end == "top")
    for _ in range(3 * 64):
        await bench.cycles()
        check(int(dut.band.value) == expected, f"band moved to {int(dut.band.value)} past the end")
    check(bench.cal_fail, "a move past the end did not set cal_fail")


# REGISTERS
@cocotb.test()
async def refused_writes(dut):
    bench = Bench(dut, load_parameters("tt"))
    await harness.lock_from_reset(bench, 10)
    icp = int(dut.icp.value)
    accepted = accepted_icp_codes()
    check(icp in accepted, f"the pump runs at code {icp} out of reset, which the register does not accept")

    for value in (0, 7, 13, 15, 0x10A):
        check(await bench.write(RATIO, value), f"ratio write of {value} accepted")
    for value in [code for code in range(CODES) if code not in accepted] + [8, 0x100 + accepted[0]]:
        check(await bench.write(ICP, value), f"pump code {value} accepted")
    check(await bench.write(0x10, 1), "write to an unmapped address accepted")
    await hold_lock(bench, 16)
    check(await bench.read(RATIO) == 10 and int(dut.ratio.value) == 2, "refused ratio write changed the ratio")
    check(await bench.read(ICP) == icp and int(dut.icp.value) == icp, "refused pump code changed the pump")
    check(bench.state == "LOCKED", f"refused write left lock, state {bench.state}")

    # Accepted writes
    for code in accepted:
        check(not await bench.write(ICP, code), f"pump code {code} refused")
        await bench.cycles(8)
        check(int(dut.icp.value) == code, f"pump code {code} not applied")
    check(not await bench.write(RATIO, 12), "ratio 12 refused")
    taken = await bench.run_until(lambda: bench.state == "SEARCH", 32)
    check(taken is not None, "accepted ratio write started no search")
    check(await bench.run_until(lambda: bench.lock, LOCK_LIMIT) is not None, "no lock at N = 12 after the write")
    check(int(dut.ratio.value) == 4, "ratio output not 4 after the write of 12")
    # Status crosses into the pclk domain through a synchroniser, so it trails the outputs by a few cycles
    await bench.cycles(2)
    status = await bench.read(STATUS)
    locked = harness.STATES.index("LOCKED") | 0x8
    check(status & 0xFF == locked and status >> 8 == int(dut.band.value), f"status {status:#x} in lock")


# STANDBY
@cocotb.test()
async def standby_and_relock(dut):
    bench = Bench(dut, load_parameters("tt"))
    await harness.lock_from_reset(bench, 12)
    band = int(dut.band.value)
    relock_us, states = await harness.standby_and_wake(bench)
    check(states[0] == "STANDBY" and "SEARCH" not in states and "PRESET" not in states,
          f"wake passed {states}")
    check(int(dut.band.value) == band, "band changed over standby")
    check(not bench.loss_of_lock, "loss of lock flagged on the wake")
    dut._log.info(f"relock {relock_us:.2f} us after 100 us of standby")


@cocotb.test()
async def wake_with_discharged_filter(dut):
    bench = Bench(dut, load_parameters("tt"))
    await harness.lock_from_reset(bench, 10)

    # The filter leaks 1 uA through standby, about 2 V over 100 us on C1, and the leak stops before the wake
    parameters = bench.loop.parameters
    leakage = parameters.filter_leakage_a
    await bench.write(CONTROL, ENABLE | STANDBY | RELOCK)
    parameters.filter_leakage_a = 1e-6
    await bench.cycles(harness.STANDBY_CYCLES)
    parameters.filter_leakage_a = leakage
    check(bench.seen.vc_low, f"filter at {bench.seen.vctrl:.3f} V after standby, VC_LOW not set")

    await bench.write(CONTROL, ENABLE | RELOCK)
    states = []

    def locked():
        if not states or states[-1] != bench.state:
            states.append(bench.state)
        return bench.lock

    check(await bench.run_until(locked, LOCK_LIMIT) is not None, f"no lock after the wake, states {states}")
    check("PRESET" in states and "SEARCH" in states, f"wake skipped the search, states {states}")
    check(not bench.cal_fail, "cal_fail set on the wake")


# LOCK DETECTOR
@cocotb.test()
async def flags_stuck_low_frequency_wrong(dut):
    # The phase flags read 0 and, once the search is over, the ring runs two bands fast with the pump parked
    bench = Bench(dut, load_parameters("tt"))
    bench.flag_override = dict(ph_early=0, ph_late=0)
    bench.model_controls = lambda controls: controls if controls.preset else replace(
        controls, band=min(controls.band + 2, 15), pump_en=False)
    await bench.start(10)
    taken = await bench.run_until(lambda: bench.lock, NEVER_LOCK_CYCLES)
    check(taken is None, f"locked {taken} cycles after reset with the frequency wrong")
    check(bench.state == "TRACK", f"state {bench.state}")


@cocotb.test()
async def loss_of_lock(dut):
    # Late flags in lock until lock drops, first with relock on loss and then without it
    bench = Bench(dut, load_parameters("tt"))
    await harness.lock_from_reset(bench, 10)

    for relock in (True, False):
        await bench.write(CONTROL, ENABLE | (RELOCK if relock else 0))
        await bench.cycles(4)
        bench.flag_override = dict(ph_late=1)
        forced_ns = get_sim_time("ns")
        taken = await bench.run_until(lambda: not bench.lock, LOSS_LIMIT)
        check(taken is not None, f"lock held through {LOSS_LIMIT} late cycles")
        lost_ns = get_sim_time("ns")
        bench.flag_override = {}
        check(bench.loss_of_lock, "sticky loss of lock not set")

        states = []

        def locked():
            if not states or states[-1] != bench.state:
                states.append(bench.state)
            return bench.lock

        check(await bench.run_until(locked, LOCK_LIMIT) is not None, f"no relock, states {states}")
        searched = "SEARCH" in states
        check(searched == relock, f"relock {'on' if relock else 'off'} passed {states}")
        check(bench.loss_of_lock, "sticky loss of lock cleared by the relock")
        check(not await bench.write(STATUS, 1 << 4), "clear of loss of lock refused")
        await bench.cycles(4)
        check(not bench.loss_of_lock, "loss of lock not cleared by writing one")
        dut._log.info(f"relock {'on' if relock else 'off'}: lock dropped {(lost_ns - forced_ns) / 1000:.3f} us after "
                      f"the first late flag, then {', '.join(states)}")
