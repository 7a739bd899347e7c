import os

import cocotb

from benches.logic.coupling import ADDRESS_DIVIDE, ADDRESS_MODE, STANDBY, AnalogSide, load, lock_at
from benches.logic.measure import settling_time

STANDBY_CYCLES = 5000
RUN_AFTER_CYCLES = 1000


def require(condition, text):
    if not condition:
        raise ValueError(text)


@cocotb.test()
async def model_runs(dut):
    parameters = load(os.environ["LOGIC_PARAMETERS"])
    fref = parameters["fref_hz"]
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
        mark = len(bench.history)
        await bench.cycles(RUN_AFTER_CYCLES)
        relock = settling_time(bench.history[mark:], 14, fref, wake, need_lock=True)
        print(f"relock band = {band}", flush=True)
        print(f"relock_us = {relock:.3f}", flush=True)

        # N step from 10 to 14 in lock
        await bench.restart(parameters)
        require(await lock_at(bench, lambda condition, text: condition, 10), "no lock at N = 10 before the step")
        await bench.cycles(200)
        band = bench.history[-1].band
        await bench.write(ADDRESS_DIVIDE, 14)
        step = bench.write_us
        mark = len(bench.history)
        await bench.cycles(RUN_AFTER_CYCLES)
        require(bench.locked(), "not locked at N = 14 at the end of the run")
        n_step = settling_time(bench.history[mark:], 14, fref, step, need_lock=False)
        print(f"n_step band = {band} to {bench.history[-1].band}", flush=True)
        print(f"n_step_us = {n_step:.3f}", flush=True)
        print("model runs done", flush=True)
    except ValueError as reason:
        print(f"model runs failed: {reason}", flush=True)
