import os

import cocotb

from benches.logic.coupling import ADDRESS_DIVIDE, ADDRESS_MODE, STANDBY, AnalogSide, load, lock_at

STANDBY_CYCLES = 5000
RUN_AFTER_CYCLES = 1000


class Stop(Exception):
    pass


def require(condition, text):
    if not condition:
        raise Stop(text)


def settled_after(bench, n, since_us):
    settled = bench.settled_since(n)
    require(settled is not None, f"frequency not within 100 ppm of N = {n} at the end of the run")
    return max(settled, since_us)


@cocotb.test()
async def model_runs(dut):
    parameters = load(os.environ["LOGIC_PARAMETERS"])
    bench = AnalogSide(dut, parameters)
    await bench.start()
    print(f"corner = {parameters['corner']}, temp_c = {parameters['temp_c']}, "
          f"standby_leakage_a = {parameters['standby_leakage_a']}", flush=True)

    try:
        # relock after 100 us of standby at N = 14
        await bench.restart(parameters)
        require(await lock_at(bench, lambda condition, text: condition, 14), "no lock at N = 14 before standby")
        await bench.cycles(200)
        band = bench.history[-1].band
        await bench.write(ADDRESS_MODE, STANDBY)
        await bench.cycles(STANDBY_CYCLES)
        await bench.write(ADDRESS_MODE, 0)
        wake = bench.write_us
        await bench.cycles(RUN_AFTER_CYCLES)
        lock = bench.lock_since()
        require(lock is not None and lock > wake, "lock not flagged after wake")
        relock = settled_after(bench, 14, lock) - wake
        print(f"relock band = {band}, lock flagged {lock - wake:.3f} us after wake", flush=True)
        print(f"relock_us = {relock:.3f}", flush=True)

        # N step from 10 to 14 in lock
        await bench.restart(parameters)
        require(await lock_at(bench, lambda condition, text: condition, 10), "no lock at N = 10 before the step")
        await bench.cycles(200)
        band = bench.history[-1].band
        await bench.write(ADDRESS_DIVIDE, 14)
        step = bench.write_us
        await bench.cycles(RUN_AFTER_CYCLES)
        require(bench.history[-1].n == 14 and bench.locked(), "not locked at N = 14 at the end of the run")
        n_step = settled_after(bench, 14, step) - step
        print(f"n_step band = {band} to {bench.history[-1].band}", flush=True)
        print(f"n_step_us = {n_step:.3f}", flush=True)
        print("model runs done", flush=True)
    except Stop as reason:
        print(f"model runs failed: {reason}", flush=True)
