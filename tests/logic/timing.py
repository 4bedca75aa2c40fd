import json
import os

import cocotb

from harness import Bench, check, load_parameters, lock_from_reset, standby_and_wake

SETTLE_CYCLES = 200


@cocotb.test()
async def lock_and_relock(dut):
    parameters = load_parameters(os.environ["LOGIC_PARAMETERS"])
    lock_us, relock_us = {}, {}
    for ratio in range(8, 13):
        bench = Bench(dut, parameters)
        lock_us[ratio] = await lock_from_reset(bench, ratio)
        await bench.cycles(SETTLE_CYCLES)
        check(bench.lock, f"N = {ratio}: lock lost within {SETTLE_CYCLES} cycles, state {bench.state}")
        relock_us[ratio], states = await standby_and_wake(bench)
        bench.stop()
        dut._log.info(f"N = {ratio}: lock {lock_us[ratio]:.2f} us, relock {relock_us[ratio]:.2f} us through "
                      f"{', '.join(states)}")

    with open(os.environ["LOGIC_RESULTS"], "w") as output:
        json.dump(dict(lock_us=lock_us, relock_us=relock_us), output)
