import os

import cocotb
from cocotb.utils import get_sim_time

from benches.logic.coupling import (ADDRESS_DIVIDE, ADDRESS_MODE, SEARCHING, STANDBY, AnalogSide, load, lock_at,
                                    scaled)
from benches.logic.measure import (highest_overshoot, longest_relock, overshoot_pct, settling_time, status_seen,
                                   step_relock_time)

STANDBY_CYCLES = 5000
RUN_AFTER_CYCLES = 1000


def require(condition, text):
    if not condition:
        raise ValueError(text)


async def supply_step(bench, parameters):
    """A drop of the supply in lock at N = 14 and its return, each held for RUN_AFTER_CYCLES."""
    if "supply_step_pct" not in parameters:
        print("supply step not run: the parameters hold no supply_step_pct", flush=True)
        return
    drop, step = parameters["supply_drop_pct"], parameters["supply_step_pct"]
    require(drop > 0, f"a supply drop of {drop}% is no drop")
    fref = parameters["fref_hz"]
    await bench.restart(parameters)
    require(await lock_at(bench, lambda condition, text: condition, 14), "no lock at N = 14 before the supply step")
    await bench.cycles(200)
    band = bench.history[-1].band

    # the ring's table scaled by the measured step and then put back, with vctrl held by the filter. The
    # table changes on a rising edge, so the cycle's sample, taken at the falling edge before, gets its peak
    # from the new table and opens that step's samples.
    marks = []
    for table in (scaled(parameters, 1 + step / 100), parameters):
        marks.append((len(bench.history) - 1, get_sim_time("ps") * 1e-6))
        bench.set_ring(table)
        await bench.cycles(RUN_AFTER_CYCLES)
    ends = [mark for mark, _ in marks[1:]] + [len(bench.history)]
    steps = [(start, bench.history[mark:end]) for (mark, start), end in zip(marks, ends)]

    after = [sample for _, samples in steps for sample in samples]
    left = sorted({sample.band for sample in after} - {band})
    searched = status_seen(after, SEARCHING)
    each = []
    for name, (start, samples) in zip(("drop", "return"), steps):
        try:
            relock = f"settled {step_relock_time(samples, 14, fref, start):.2f} us after it"
        except ValueError:
            relock = "not settled"
        each.append(f"{name} {relock}, peak {overshoot_pct(samples, 14 * fref):+.3f}%")
    print(f"supply step of {step:+.3f}% for a {drop:g}% drop: band {band} before, {after[-1].band} after, "
          f"{'bands ' + ' '.join(map(str, left)) + ' visited' if left else 'no other band'}, "
          f"{'a search started' if searched else 'no search'}; {'; '.join(each)}", flush=True)
    print(f"supply_step_overshoot_pct = {highest_overshoot(steps, 14 * fref):.3f}", flush=True)
    require(not left and not searched, "the supply step left the band")
    print(f"supply_step_relock_us = {longest_relock(steps, 14, fref):.3f}", flush=True)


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
    except ValueError as reason:
        print(f"model runs failed: {reason}", flush=True)
        return

    # a supply step that fails leaves its figures unprinted, and relock and the N step still stand
    try:
        await supply_step(bench, parameters)
    except ValueError as reason:
        print(f"supply step failed: {reason}", flush=True)
    print("model runs done", flush=True)
