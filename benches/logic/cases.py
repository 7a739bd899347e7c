import os
import time
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from benches.logic.coupling import (ACQUIRE_LIMIT, ADDRESS_DIVIDE, ADDRESS_MODE, CALIBRATION_FAILED, LOCK_LOST,
                                    MANUAL_BAND, PERIOD_NS, SAMPLE_DELAY_PS, SEARCHING, STANDBY, AnalogSide, load,
                                    lock_at, nearest_bands, scaled, vmid_frequency, voltage_for)
from benches.logic.measure import longest_run, overshoot_pct, relock_time, settled_since, status_seen
from benches.logic.supply_steps import load_steps

CASES = Path(os.environ.get("LOGIC_CASES", Path(__file__).resolve().parents[2] / "tests" / "cases"))
SUPPLY_STEPS = Path(os.environ.get("SUPPLY_STEPS", CASES / "supply_steps.json"))
LOCK_WINDOW_CYCLES = 32
COUNT_WINDOW_CYCLES = 80
RING_START_CYCLES = 4
LOCK_BACK_US = 5.0
OVERSHOOT_LIMIT_PCT = 5.0


class Check:
    def __init__(self):
        self.misses = []

    def __call__(self, condition, text):
        if not condition:
            self.misses.append(text)
        return condition


def corner(name):
    return load(CASES / f"model_{name}.json")


def settled_at(n):
    return lambda b: b.locked() and abs(b.frequency_error(n)) < 100e-6


def band_check(bench, check, n):
    sample = bench.history[-1]
    expected = nearest_bands(bench.parameters, n * bench.parameters["fref_hz"])
    check(sample.band in expected, f"band {sample.band}, nearest at vmid {expected}")


async def case_cold_start(bench, check, table, n, scale=1.0, expect_band=None):
    parameters = corner(table) if scale == 1.0 else scaled(corner(table), scale)
    await bench.restart(parameters)
    ok = await lock_at(bench, check, n)
    if not ok:
        return f"band {bench.history[-1].band}, no lock"
    sample = bench.history[-1]
    band_check(bench, check, n)
    if expect_band is not None:
        check(sample.band == expect_band, f"band {sample.band}, expected {expect_band}")
    check(sample.error == 0, "error set")
    check(not any(s.status & CALIBRATION_FAILED for s in bench.history if s.status >= 0), "failed seen")
    return f"band {bench.history[-1].band}, lock at {bench.history[-1].time_us - bench.origin_us:.2f} us after reset"


def beyond_band(parameters, band, n, offset):
    """Scale the table so that n * fref sits offset (a fraction) away from the band's vmid frequency."""
    return n * parameters["fref_hz"] / (vmid_frequency(parameters, band) * (1 + offset))


async def until_status(bench, bit, limit):
    return await bench.until(lambda b: b.history[-1].status >= 0 and b.history[-1].status & bit, limit)


async def searching_edge(bench, limit=400):
    """Wait, just after each falling edge, until searching first reads high; True once it does."""
    dut = bench.dut
    for _ in range(limit):
        await FallingEdge(dut.ref_clk)
        await Timer(SAMPLE_DELAY_PS * 2, "ps")
        if int(dut.reg_read_data.value) & SEARCHING:
            return True
    return False


def scale_to_band(parameters, band, n, position=0.0):
    """Scale the table so that n * fref sits at band (position 0) or the given log fraction toward band + 1."""
    target = n * parameters["fref_hz"]
    low = vmid_frequency(parameters, band)
    high = vmid_frequency(parameters, min(band + 1, 15))
    return target / (low * (high / low) ** position)


async def case_n_step(bench, check, old, new):
    await bench.restart(corner("typical"))
    if not await lock_at(bench, check, old):
        return "no lock before the step"
    band_before = bench.history[-1].band
    start = bench.history[-1].time_us
    await bench.write(ADDRESS_DIVIDE, new)
    cycles = await bench.until(lambda b: b.locked() and b.history[-1].n == new, ACQUIRE_LIMIT)
    if not check(cycles is not None, f"no lock at N = {new}"):
        return "no lock after the step"
    await bench.cycles(300)
    band_check(bench, check, new)
    settled = settled_since(bench.history, new, bench.parameters["fref_hz"])
    check(settled is not None and bench.locked(), "not settled within 100 ppm and locked")
    settle_us = settled - start if settled is not None else float("nan")
    check(settle_us < 10.0, f"settled {settle_us:.2f} us after the write")
    return f"band {band_before} to {bench.history[-1].band}, settled {settle_us:.2f} us after the write"


async def case_write_during_search(bench, check):
    await bench.restart(corner("typical"))
    await bench.reset()
    await bench.until(lambda b: b.history[-1].status & SEARCHING, 200)
    await bench.cycles(100)
    n_before = bench.history[-1].n
    await bench.write(ADDRESS_DIVIDE, 12)
    mark = len(bench.history)
    await bench.cycles(3)
    check(bench.history[-1].status & SEARCHING and bench.history[-1].n == n_before,
          "n changed or the search stopped on the write")
    cycles = await bench.until(lambda b: b.locked() and b.history[-1].n == 12, ACQUIRE_LIMIT)
    check(cycles is not None, "no lock at N = 12")
    changed = [s for s in bench.history if s.n == 12]
    check(changed and not changed[0].pfd_enable, "N applied with the loop closed")
    check(not any(s.lock and s.n != 12 for s in bench.history[mark:]), "locked at the old N first")
    band_check(bench, check, 12)
    return f"band {bench.history[-1].band}"


async def case_write_during_acquisition(bench, check):
    await bench.restart(corner("typical"))
    await bench.reset()
    await bench.until(lambda b: b.history[-1].pfd_enable, ACQUIRE_LIMIT)
    await bench.cycles(5)
    check(not bench.locked(), "locked too early for the case")
    n_before = bench.history[-1].n
    await bench.write(ADDRESS_DIVIDE, 8)
    await bench.until(AnalogSide.locked, ACQUIRE_LIMIT)
    held = [s for s in bench.history if s.pfd_enable and not s.lock]
    check(all(s.n == n_before for s in held), "n changed during acquisition")
    cycles = await bench.until(lambda b: b.locked() and b.history[-1].n == 8, ACQUIRE_LIMIT)
    check(cycles is not None, "no lock at N = 8 after the held write")
    band_check(bench, check, 8)
    return f"band {bench.history[-1].band}"


async def standby(bench, cycles, force=None):
    await bench.write(ADDRESS_MODE, STANDBY)
    await bench.cycles(3)
    if force is not None:
        bench.model.force_vctrl(force)
    await bench.cycles(cycles)
    if force is not None:
        bench.model.forced_vctrl = None


def standby_outputs(bench, check, band, n):
    sample = bench.history[-1]
    check(not sample.run and not sample.pfd_enable and not sample.pump_enable and not sample.preset
          and not sample.divider_reset_b and sample.bias_enable and sample.band == band and sample.n == n
          and not sample.lock, f"standby outputs {sample}")


async def case_write_during_standby(bench, check):
    await bench.restart(corner("typical"))
    if not await lock_at(bench, check, 10):
        return "no lock before standby"
    band = bench.history[-1].band
    await bench.write(ADDRESS_MODE, STANDBY)
    await bench.cycles(20)
    await bench.write(ADDRESS_DIVIDE, 13)
    await bench.cycles(20)
    standby_outputs(bench, check, band, 10)
    wake = bench.history[-1].time_us
    await bench.write(ADDRESS_MODE, 0)
    cycles = await bench.until(lambda b: b.history[-1].n == 13 and settled_at(13)(b), ACQUIRE_LIMIT)
    check(cycles is not None, "no lock at N = 13 after wake")
    band_check(bench, check, 13)
    return f"locked at N = 13, {bench.history[-1].time_us - wake:.2f} us after wake"


async def case_bad_writes(bench, check):
    await bench.restart(corner("typical"))
    if not await lock_at(bench, check, 10):
        return "no lock"
    before = bench.history[-1]
    for value in (0, 6, 15):
        await bench.write(ADDRESS_DIVIDE, value)
        await bench.cycles(4)
        sample = bench.history[-1]
        check(sample.error == 1 and sample.n == 10 and sample.band == before.band and sample.lock
              and sample.pfd_enable, f"write of {value}: error {sample.error} n {sample.n} lock {sample.lock}")
    return "refused"


async def case_standby(bench, check, parameters, n, cycles, force=None, limit_us=None):
    await bench.restart(parameters)
    if not await lock_at(bench, check, n):
        return "no lock before standby"
    band = bench.history[-1].band
    await standby(bench, cycles, force)
    standby_outputs(bench, check, band, n)
    droop = bench.model.filter.vctrl
    await bench.write(ADDRESS_MODE, 0)
    wake = bench.history[-1].time_us
    mark = len(bench.history)
    cycles_taken = await bench.until(settled_at(n), ACQUIRE_LIMIT)
    if not check(cycles_taken is not None, "no lock within 100 ppm after wake"):
        return f"vctrl {droop:.3f} V at wake"
    after = bench.history[mark:]
    searched = any(s.status & SEARCHING for s in after if s.status >= 0)
    check(not any(s.status & CALIBRATION_FAILED for s in after if s.status >= 0), "failed after wake")
    relock_us = bench.history[-1].time_us - wake
    first = next((s.phase_error for s in after if s.pfd_enable and s.phase_error is not None), None)
    if limit_us is not None:
        restart = parameters["divider_restart_s"]
        check(first is not None and abs(first - restart) < 1e-9,
              f"first compare after wake {first}, expected the divider's restart latency")
        check(not searched, "searched after wake")
        check(relock_us <= limit_us, f"relock {relock_us:.2f} us")
    first_ns = f"{first * 1e9:.2f} ns" if first is not None else "none"
    return (f"vctrl {droop:.3f} V at wake, first compare {first_ns}, {'search, ' if searched else ''}"
            f"relock {relock_us:.2f} us")


async def case_band_lost_in_standby(bench, check):
    # the ring slows by a fifth while in standby, so the kept band no longer reaches the target and the wake
    # must time out, preset and search
    parameters = corner("typical")
    await bench.restart(parameters)
    if not await lock_at(bench, check, 14):
        return "no lock before standby"
    band = bench.history[-1].band
    await bench.write(ADDRESS_MODE, STANDBY)
    await bench.cycles(100)
    bench.parameters = scaled(parameters, 0.8)
    bench.model.parameters = bench.parameters
    await bench.write(ADDRESS_MODE, 0)
    wake = bench.history[-1].time_us
    mark = len(bench.history)
    cycles = await bench.until(settled_at(14), 2 * ACQUIRE_LIMIT)
    check(cycles is not None, "no lock after wake")
    after = bench.history[mark:]
    check(any(s.status & SEARCHING for s in after if s.status >= 0), "no search after the time-out")
    check(not any(s.error for s in after), "error set on the way")
    band_check(bench, check, 14)
    return f"band {band} to {bench.history[-1].band}, locked {bench.history[-1].time_us - wake:.2f} us after wake"


async def case_divider_drops(bench, check):
    parameters = corner("slow")
    target = 14 * parameters["fref_hz"]
    limit = 1.07 * target
    await bench.restart(parameters, divider_limit_hz=limit)
    await lock_at(bench, check, 14)
    highest = max(s.band for s in bench.history)
    band_check(bench, check, 14)
    above = [band for band in range(16) if vmid_frequency(parameters, band) > limit]
    return f"band {bench.history[-1].band}, highest band tried {highest}, pulses dropped from band {above[0]}"


async def case_one_count_off(bench, check):
    await bench.restart(corner("typical"))
    if not await lock_at(bench, check, 14):
        return "no lock"
    await bench.cycles(40)
    bench.model.drop_fb_edges(1)
    mark = len(bench.history)
    cleared = await bench.until(lambda b: not b.locked(), 6)
    check(cleared is not None, "lock held with one fb edge missing")
    await bench.cycles(2)
    check(any(s.status & LOCK_LOST for s in bench.history[mark:] if s.status >= 0), "lock_lost not set")
    relocked = await bench.until(settled_at(14), ACQUIRE_LIMIT)
    check(relocked is not None, "no relock")
    return f"lock cleared {cleared} cycles after the missing edge"


async def case_railed(bench, check):
    parameters = corner("typical")
    await bench.restart(parameters)
    if not await lock_at(bench, check, 14):
        return "no lock"
    band = bench.history[-1].band
    bench.model.force_vctrl(voltage_for(parameters, band, 14 * parameters["fref_hz"] * 0.98))
    cleared = await bench.until(lambda b: not b.locked(), 128)
    check(cleared is not None, "lock held for 4 windows at 2% off")
    bench.model.forced_vctrl = None
    relocked = await bench.until(settled_at(14), ACQUIRE_LIMIT)
    check(relocked is not None, "no relock once released")
    return f"lock cleared {cleared} cycles after vctrl railed 2% low"


async def case_wake_off(bench, check):
    parameters = corner("typical")
    await bench.restart(parameters)
    if not await lock_at(bench, check, 14):
        return "no lock"
    band = bench.history[-1].band
    await standby(bench, 50, voltage_for(parameters, band, 14 * parameters["fref_hz"] * 1.025))
    await bench.write(ADDRESS_MODE, 0)
    mark = len(bench.history)
    cycles = await bench.until(AnalogSide.locked, ACQUIRE_LIMIT)
    if not check(cycles is not None, "no lock after wake"):
        return "no lock"
    run = bench.history[mark:]
    flagged = len(run) - 1

    # the detector judges each cycle two falling edges late, so the 32 cycles behind the flag end 2 back
    judged = run[max(flagged - 34, 0):flagged - 1]
    good = all(s.in_window and s.fb_edges == 1 for s in judged[-32:]) and len(judged) >= 32
    check(good, "lock flagged before 32 model cycles in the window with exact counts")
    error = bench.frequency_error(14)
    check(abs(error) < 0.005, f"frequency {error * 1e6:.0f} ppm off at the flag")
    return f"lock {flagged} cycles after wake, {error * 1e6:.0f} ppm at the flag"


async def case_offset_jitter(bench, check):
    parameters = dict(corner("typical"))
    parameters["pump_offset_s"] = 250e-12
    await bench.restart(parameters, jitter_s=0.5e-9, seed=7)
    if not await lock_at(bench, check, 14):
        return "no lock"
    mark = len(bench.history)
    await bench.cycles(10000)
    held = all(s.lock for s in bench.history[mark:])
    check(held, "lock dropped")
    outside = sum(1 for s in bench.history[mark:] if not s.in_window)
    return f"lock held for 200 us, {outside} of 10000 cycles outside the window"


async def case_loss_of_lock(bench, check):
    # a lost lock re-acquires in the band it has, from the filter as it stands
    await bench.restart(corner("typical"))
    if not await lock_at(bench, check, 14):
        return "no lock"
    band = bench.history[-1].band
    bench.model.force_vctrl(0.0)
    lost = await bench.until(lambda b: not b.locked(), 200)
    check(lost is not None, "lock held with vctrl at ground")
    await bench.cycles(50)
    bench.model.forced_vctrl = None
    mark = len(bench.history) - 60
    released = bench.history[-1].time_us
    relocked = await bench.until(settled_at(14), ACQUIRE_LIMIT)
    check(relocked is not None, "no relock")
    after = bench.history[mark:]
    searched = next((index for index, s in enumerate(after) if s.status >= 0 and s.status & SEARCHING), None)
    check(searched is None, f"searched {searched} cycles after the loss")
    check(all(s.band == band for s in after), "band changed after the loss")
    check(status_seen(after, LOCK_LOST), "lock_lost never read")
    return (f"lock lost after {lost} cycles, band {band} to {bench.history[-1].band}, "
            f"relocked {bench.history[-1].time_us - released:.2f} us after release")


async def case_reset_in_search(bench, check):
    await bench.restart(corner("typical"))
    await bench.reset()
    await bench.until(lambda b: b.history[-1].status & SEARCHING, 200)
    await bench.cycles(150)
    dut = bench.dut
    await FallingEdge(dut.ref_clk)
    await Timer(3, "ns")
    dut.reset_b.value = 0
    await Timer(1, "ns")
    check(int(dut.run.value) == 0 and int(dut.preset.value) == 1 and int(dut.band.value) == 8
          and int(dut.n.value) == 10 and int(dut.lock.value) == 0 and int(dut.bias_enable.value) == 0,
          "outputs not at reset values during reset")
    await Timer(100, "ns")
    dut.reset_b.value = 1
    if not await lock_at(bench, check, 10):
        return "no lock after the reset"
    band_check(bench, check, 10)
    return f"band {bench.history[-1].band}"


async def case_cannot_calibrate(bench, check):
    parameters = scaled(corner("typical"), 0.4)
    await bench.restart(parameters)
    await bench.reset()
    await bench.until(lambda b: b.history[-1].bias_enable, 50)
    await bench.write(ADDRESS_DIVIDE, 14)
    failed = await bench.until(lambda b: b.history[-1].status >= 0 and b.history[-1].status & CALIBRATION_FAILED,
                               ACQUIRE_LIMIT)
    check(failed is not None, "did not end in failed")
    await bench.cycles(500)
    sample = bench.history[-1]
    check(sample.error == 1 and sample.status & CALIBRATION_FAILED, "error or calibration_failed clear")
    check(sample.band == 15, f"band {sample.band}, expected the last band searched, 15")
    check(not any(s.lock for s in bench.history), "lock flagged")
    first = next(s for s in bench.history if s.status >= 0 and s.status & CALIBRATION_FAILED)
    return f"failed {first.time_us - bench.origin_us:.1f} us after reset with band {sample.band}"


async def case_write_at_ring_start(bench, check, step):
    # a driver that polls searching and then writes lands in the first cycles of the ring start
    await bench.restart(corner("typical"))
    if not check(await searching_edge(bench), "searching never read high"):
        return "no search"
    for _ in range(step):
        await FallingEdge(bench.dut.ref_clk)
        await Timer(SAMPLE_DELAY_PS * 2, "ps")
    mark = len(bench.history)
    await bench.write_now(ADDRESS_DIVIDE, 14)
    cycles = await bench.until(settled_at(14), ACQUIRE_LIMIT)
    after = bench.history[mark:]
    check(not status_seen(after, CALIBRATION_FAILED) and not any(s.error for s in after), "failed or error on the way")
    if not check(cycles is not None and bench.history[-1].n == 14, "no lock at N = 14"):
        return f"band {bench.history[-1].band}, {'failed' if bench.history[-1].error else 'no lock'}"
    band_check(bench, check, 14)
    locked_us = bench.history[-1].time_us - bench.write_us
    return f"write taken at ring start cycle {step}, band {bench.history[-1].band}, locked {locked_us:.2f} us after it"


async def case_standby_in_search_then_write(bench, check, window):
    # standby entered in the given counting window of the search at N = 10, then a write of 14 in standby
    await bench.restart(corner("typical"))
    if not check(await searching_edge(bench), "searching never read high"):
        return "no search"
    await bench.cycles(RING_START_CYCLES + (window - 1) * COUNT_WINDOW_CYCLES + COUNT_WINDOW_CYCLES // 2)
    trial = bench.history[-1].band
    await bench.write(ADDRESS_MODE, STANDBY)
    await bench.cycles(20)
    await bench.write(ADDRESS_DIVIDE, 14)
    await bench.cycles(20)
    await bench.write(ADDRESS_MODE, 0)
    wake = bench.write_us
    mark = len(bench.history)
    cycles = await bench.until(lambda b: b.history[-1].n == 14 and settled_at(14)(b), ACQUIRE_LIMIT)
    after = bench.history[mark:]
    check(not status_seen(after, CALIBRATION_FAILED), "failed after wake")
    if not check(cycles is not None, "no lock at N = 14 after wake"):
        return f"trial band {trial} at standby, band {bench.history[-1].band} at the end"
    final = bench.history[-1].band
    band_check(bench, check, 14)
    bands = sorted({s.band for s in after if s.pfd_enable and s.n == 14})
    check(bands == [final], f"loop closed at N = 14 in bands {bands}, locked in {final}")
    return f"trial band {trial} at standby, band {final}, locked {bench.history[-1].time_us - wake:.2f} us after wake"


def held_windows(samples):
    """Most cycles in a row that the search ran the ring with the divider held."""
    return longest_run(samples, lambda s: s.status >= 0 and s.status & SEARCHING and s.run and not s.divider_reset_b)


async def second_write_run(bench, parameters, first, second, cycles):
    """Lock at 10 and write first; then, unless cycles is None, take second on the rising edge that many cycles
    after the first write's."""
    await bench.restart(parameters)
    if not await lock_at(bench, lambda condition, text: condition, 10):
        return None
    await bench.cycles(50)
    await bench.write(ADDRESS_DIVIDE, first)
    written = bench.write_us
    mark = len(bench.output_changes)
    if cycles is None:
        return written, mark
    edge_ps = round(written * 1e6) + cycles * PERIOD_NS * 1000
    wait_ps = edge_ps - PERIOD_NS * 500 + SAMPLE_DELAY_PS * 2 - round(get_sim_time("ps"))
    if wait_ps <= 0:
        return None
    await Timer(wait_ps, "ps")
    await bench.write_now(ADDRESS_DIVIDE, second)
    return written, bench.write_us


async def case_second_write_around_close(bench, check, table, first, second, shifts):
    parameters = corner(table)

    # a run with the first write alone finds the edge where CLOSE holds the divider
    dry = await second_write_run(bench, parameters, first, second, None)
    if not check(dry is not None, "no lock at N = 10"):
        return "no lock at N = 10"
    written, mark = dry
    await bench.until(lambda b: b.locked() and b.history[-1].n == first, ACQUIRE_LIMIT)
    changes = bench.output_changes[mark:]
    closed = next((when for when, name, value in changes if name == "pfd_enable" and value == "1"), None)
    if not check(closed is not None, "loop never closed after the first write"):
        return "no CLOSE seen"
    holds = [when for when, name, value in changes if name == "divider_reset_b" and value == "0" and when < closed]
    if not check(holds, "divider never held before the loop closed"):
        return "no CLOSE seen"
    close_edge = holds[-1]
    close_cycles = round((close_edge * 1e6 - written) / (PERIOD_NS * 1e-3))

    results = []
    for shift in shifts:
        run = await second_write_run(bench, parameters, first, second, close_cycles + shift)
        if not check(run is not None, f"shift {shift:+d}: no lock at N = 10 or the edge passed before the write"):
            continue
        second_us = run[1]
        mark = len(bench.history)
        cycles = await bench.until(lambda b: b.history[-1].n == second and settled_at(second)(b), ACQUIRE_LIMIT)
        after = bench.history[mark:]
        if not check(cycles is not None, f"shift {shift:+d}: no lock at N = {second}"):
            results.append(f"{shift:+d}: no lock")
            continue
        settle_us = bench.history[-1].time_us - second_us
        held = held_windows(after)
        check(held <= RING_START_CYCLES + 1, f"shift {shift:+d}: the search ran {held} cycles with the divider held")
        check(not status_seen(after, CALIBRATION_FAILED), f"shift {shift:+d}: failed")
        check(settle_us < 10.0, f"shift {shift:+d}: settled {settle_us:.2f} us after the second write")
        expected = nearest_bands(parameters, second * parameters["fref_hz"])
        check(bench.history[-1].band in expected,
              f"shift {shift:+d}: band {bench.history[-1].band}, nearest {expected}")
        results.append(f"{shift:+d}: band {bench.history[-1].band} in {settle_us:.2f} us")
    return f"CLOSE {close_cycles} cycles after the first write; " + ", ".join(results)


def parked(bench, check, ceiling):
    sample = bench.history[-1]
    check(sample.error == 1 and sample.status >= 0 and sample.status & CALIBRATION_FAILED, "not in failed")
    check(not sample.pfd_enable and not sample.pump_enable and sample.preset, "failed left the loop closed or the filter unpreset")
    check(sample.band <= ceiling, f"kept band {sample.band} above {ceiling}")
    vmid = vmid_frequency(bench.parameters, sample.band)
    check(sample.run and abs(sample.frequency / vmid - 1) < 1e-3,
          f"clock at {sample.frequency / 1e6:.1f} MHz, kept band's vmid {vmid / 1e6:.1f} MHz")
    return f"failed in band {sample.band} at {sample.frequency / 1e6:.1f} MHz"


async def fb_stopped(bench, check, after):
    mark = len(bench.history)
    bench.stop_fb()
    failed = await until_status(bench, CALIBRATION_FAILED, 2 * ACQUIRE_LIMIT)
    check(failed is not None, "never reached failed with fb stopped")
    await bench.cycles(300)
    ceiling = max(s.band for s in bench.history[mark - 1:mark + after + 1])
    samples = bench.history[mark + after:]
    highest = max(s.band for s in samples)
    check(highest <= ceiling, f"band climbed to {highest} from {ceiling}")
    check(not any(s.lock for s in bench.history[mark + 8:]), "lock flagged 8 cycles after fb stopped")
    bench.restart_fb()
    return parked(bench, check, ceiling) + f", highest band {highest}"


async def case_fb_stopped_in_lock(bench, check):
    await bench.restart(corner("typical"))
    if not await lock_at(bench, check, 14):
        return "no lock"
    return await fb_stopped(bench, check, 0)


async def case_fb_stopped_in_search(bench, check):
    # the window open when fb stops still counts some edges, so the band may rise once within it
    await bench.restart(corner("typical"))
    await bench.reset()
    await bench.until(lambda b: b.history[-1].bias_enable, 50)
    await bench.write(ADDRESS_DIVIDE, 14)
    await bench.until(lambda b: b.history[-1].status >= 0 and b.history[-1].status & SEARCHING, 200)
    await bench.cycles(COUNT_WINDOW_CYCLES + 40)
    band = bench.history[-1].band
    detail = await fb_stopped(bench, check, COUNT_WINDOW_CYCLES + 2)
    return f"fb stopped in band {band}, " + detail


async def cold_acquisition_at_14(bench):
    """Cold start at the typical table with 14 written once the bias is enabled, until the loop closes."""
    await bench.restart(corner("typical"))
    await bench.reset()
    await bench.until(lambda b: b.history[-1].bias_enable, 50)
    await bench.write(ADDRESS_DIVIDE, 14)
    await bench.until(lambda b: b.history[-1].pfd_enable, ACQUIRE_LIMIT)


async def case_fb_stopped_in_acquisition(bench, check):
    await cold_acquisition_at_14(bench)
    await bench.cycles(5)
    check(not bench.locked(), "locked too early for the case")
    return await fb_stopped(bench, check, 0)


async def case_rewrite_same_n(bench, check):
    await bench.restart(corner("typical"))
    if not await lock_at(bench, check, 14):
        return "no lock"
    before = bench.history[-1]
    mark = len(bench.history)
    await bench.write(ADDRESS_DIVIDE, 14)
    await bench.cycles(500)
    after = bench.history[mark:]
    dropped = sum(1 for s in after if not s.lock)
    check(not dropped, f"lock low for {dropped} cycles")
    check(all(s.band == before.band and s.n == 14 for s in after), "band or n changed")
    check(all(s.pfd_enable and s.pump_enable and not s.preset for s in after), "loop opened or filter preset")
    check(not status_seen(after, SEARCHING) and not any(s.error for s in after), "searched or error set")
    return f"band {before.band} to {after[-1].band}, lock low for {dropped} of {len(after)} cycles"


async def case_no_lock_in_failed(bench, check):
    # fb stops during the cold acquisition until failed, then comes back, so a loop left closed in failed
    # would lock in the band that was right
    await cold_acquisition_at_14(bench)
    bench.stop_fb()
    failed = await until_status(bench, CALIBRATION_FAILED, 2 * ACQUIRE_LIMIT)
    bench.restart_fb()
    if not check(failed is not None, "never reached failed with fb stopped"):
        return "no failed"
    mark = len(bench.history)
    await bench.cycles(600)
    after = bench.history[mark:]
    flagged = [s for s in after if s.lock and (s.error or (s.status >= 0 and s.status & CALIBRATION_FAILED))]
    check(not flagged, f"lock flagged in failed for {len(flagged)} cycles")
    return f"{len(flagged)} of {len(after)} cycles with lock flagged in failed"


async def case_supply_step(bench, check, table):
    try:
        step_pct = load_steps(SUPPLY_STEPS)[table]
    except (OSError, ValueError) as reason:
        check(False, f"no supply-step figure: {reason}")
        return "not run"
    parameters = corner(table)
    target = 14 * parameters["fref_hz"]
    await bench.restart(parameters)
    if not await lock_at(bench, check, 14):
        return "no lock"
    await bench.cycles(100)
    band = bench.history[-1].band
    results = []
    for name, table_now in (("down", scaled(parameters, 1 + step_pct / 100)), ("up", parameters)):
        mark = len(bench.history)
        start = bench.history[-1].time_us
        bench.set_ring(table_now)
        await bench.cycles(round(LOCK_BACK_US * 1e3 / PERIOD_NS) + 2 * LOCK_WINDOW_CYCLES)
        after = bench.history[mark:]
        check(all(s.band == band for s in after), f"step {name}: band left {band}")
        check(not status_seen(after, SEARCHING), f"step {name}: search started")
        overshoot = overshoot_pct(after, target)
        check(overshoot <= OVERSHOOT_LIMIT_PCT, f"step {name}: ring {overshoot:.2f}% above target")
        try:
            relock = relock_time(after, start)
        except ValueError:
            check(False, f"step {name}: no lock at the end")
            results.append(f"{name}: overshoot {overshoot:+.2f}%, no lock")
            continue
        check(relock <= LOCK_BACK_US, f"step {name}: lock back {relock:.2f} us after the step")
        lost = any(not s.lock for s in after)
        results.append(f"{name}: overshoot {overshoot:+.2f}%, lock {'back ' + format(relock, '.2f') + ' us' if lost else 'held'}")
    return f"ring step {step_pct:+.2f}% in band {band}; " + ", ".join(results)


def divider_held_at(changes, when):
    """True where the divider was held or the ring stopped just before the given instant."""
    levels = {"divider_reset_b": "0", "run": "0"}
    for time, name, value in changes:
        if time >= when:
            break
        if name in levels:
            levels[name] = value
    return levels["divider_reset_b"] != "1" or levels["run"] != "1"


async def case_n_changes_with_divider_held(bench, check):
    # n reaches the divider as its modulus, so it changes only while the divider is held
    await bench.restart(corner("typical"))
    if not await lock_at(bench, check, 10):
        return "no lock at N = 10"
    await bench.write(ADDRESS_DIVIDE, 14)
    check(await bench.until(lambda b: b.locked() and b.history[-1].n == 14, ACQUIRE_LIMIT) is not None,
          "no lock at N = 14")
    await bench.write(ADDRESS_MODE, MANUAL_BAND)
    await bench.cycles(10)
    await bench.write(ADDRESS_DIVIDE, 13)
    await bench.cycles(400)
    check(bench.history[-1].n == 13, f"n {bench.history[-1].n} after a write of 13 in manual band mode")
    changes = bench.output_changes
    moves = [time for time, name, _ in changes if name == "n"]
    running = [time for time in moves if not divider_held_at(changes, time)]
    check(not running, f"n changed {len(running)} of {len(moves)} times with the divider running")
    return f"n changed {len(moves)} times, {len(running)} with the divider running"


def cases():
    typical = corner("typical")
    s2_scale = scale_to_band(typical, 2, 7, 0.7)
    table = []
    for name in ("typical", "slow", "fast"):
        for n in (7, 14):
            table.append((f"cold_start_{name}_n{n}", lambda b, c, name=name, n=n: case_cold_start(b, c, name, n)))
    table += [
        ("cold_start_target_at_band_0_n14",
         lambda b, c: case_cold_start(b, c, "typical", 14, scale_to_band(typical, 0, 14), 0)),
        ("cold_start_target_at_band_15_n7",
         lambda b, c: case_cold_start(b, c, "typical", 7, scale_to_band(typical, 15, 7), 15)),
        ("cold_start_nearer_upper_band_n7",
         lambda b, c: case_cold_start(b, c, "typical", 7, s2_scale, 3)),
        ("cold_start_target_below_band_0_n14",
         lambda b, c: case_cold_start(b, c, "typical", 14, beyond_band(typical, 0, 14, -0.06), 0)),
        ("cold_start_target_above_band_15_n7",
         lambda b, c: case_cold_start(b, c, "typical", 7, beyond_band(typical, 15, 7, 0.06), 15)),
        ("n_step_10_to_14", lambda b, c: case_n_step(b, c, 10, 14)),
        ("n_step_7_to_14", lambda b, c: case_n_step(b, c, 7, 14)),
        ("n_step_14_to_7", lambda b, c: case_n_step(b, c, 14, 7)),
        ("write_during_search", case_write_during_search),
        ("write_during_acquisition", case_write_during_acquisition),
        ("write_during_standby", case_write_during_standby),
        ("bad_divide_writes", case_bad_writes),
        ("standby_100us_125c", lambda b, c: case_standby(b, c, hot(), 14, 5000, limit_us=3.0)),
        # a long standby is stood in for by holding vctrl at a rail through a short one
        ("long_standby_vctrl_at_ground", lambda b, c: case_standby(b, c, corner("typical"), 14, 500, 0.0)),
        ("long_standby_vctrl_at_supply", lambda b, c: case_standby(b, c, corner("typical"), 14, 500, 1.8)),
        ("band_lost_during_standby", case_band_lost_in_standby),
        ("divider_drops_pulses", case_divider_drops),
        ("one_count_off", case_one_count_off),
        ("railed_2pct_off", case_railed),
        ("wake_2p5pct_off", case_wake_off),
        ("offset_250ps_jitter_500ps_200us", case_offset_jitter),
        ("loss_of_lock", case_loss_of_lock),
        ("reset_during_search", case_reset_in_search),
        ("calibration_cannot_succeed", case_cannot_calibrate),
    ]
    table += [(f"write_at_ring_start_cycle_{step}", lambda b, c, step=step: case_write_at_ring_start(b, c, step))
              for step in range(RING_START_CYCLES)]
    table += [
        ("standby_in_search_window_1_then_write", lambda b, c: case_standby_in_search_then_write(b, c, 1)),
        ("standby_in_search_window_2_then_write", lambda b, c: case_standby_in_search_then_write(b, c, 2)),
        ("second_write_around_close_fast_8_7",
         lambda b, c: case_second_write_around_close(b, c, "fast", 8, 7, (-2, -1, 0, 1, 2))),
        ("second_write_around_close_typical_8_14",
         lambda b, c: case_second_write_around_close(b, c, "typical", 8, 14, (-1, 0, 1))),
        ("fb_stopped_in_lock", case_fb_stopped_in_lock),
        ("fb_stopped_in_search", case_fb_stopped_in_search),
        ("fb_stopped_in_acquisition", case_fb_stopped_in_acquisition),
        ("rewrite_same_n_in_lock", case_rewrite_same_n),
        ("no_lock_in_failed", case_no_lock_in_failed),
        ("n_changes_with_divider_held", case_n_changes_with_divider_held),
    ]
    table += [(f"supply_step_{name}_n14", lambda b, c, name=name: case_supply_step(b, c, name))
              for name in ("typical", "slow", "fast")]
    return table


def hot():
    # the leakage budget at 125 C on the slow table
    parameters = dict(corner("slow"))
    parameters["standby_leakage_a"] = -2e-9
    return parameters


@cocotb.test()
async def logic_bench(dut):
    bench = AnalogSide(dut, corner("typical"))
    await bench.start()
    table = cases()
    selected = os.environ.get("LOGIC_ONLY")
    if selected:
        table = [(name, case) for name, case in table if name in selected.split(",")]
    print(f"cases = {len(table)}", flush=True)
    failed = []
    for name, case in table:
        check = Check()
        started = time.time()
        try:
            detail = await case(bench, check)
        except Exception as error:
            check(False, f"{type(error).__name__}: {error}")
            traceback.print_exc()
            detail = "stopped"
        verdict = "pass" if not check.misses else "FAIL"
        misses = "; ".join(check.misses)
        print(f"case {name}: {verdict}, {detail}{'; ' + misses if misses else ''} ({time.time() - started:.1f} s)",
              flush=True)
        if check.misses:
            failed.append(name)
    print(f"failed cases: {' '.join(failed) if failed else 'none'}", flush=True)
    print(f"failures = {len(failed)}", flush=True)
