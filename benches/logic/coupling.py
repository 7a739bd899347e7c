import copy
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.timedomain import AnalogLoop, Controls, read_parameters, ring_frequency

PERIOD_NS = 20
SAMPLE_DELAY_PS = 100
FB_HIGH_PS = 1500
BIAS_START_CYCLES = 10
ACQUIRE_LIMIT = 3000
ADDRESS_DIVIDE, ADDRESS_MODE, ADDRESS_BAND, ADDRESS_STATUS = range(4)
STANDBY, MANUAL_BAND, OPEN_LOOP = 1, 2, 4


class UnknownOutput(Exception):
    pass


def scaled(parameters, factor):
    result = copy.deepcopy(parameters)
    result["band_frequency_hz"] = [[value * factor for value in row] for row in result["band_frequency_hz"]]
    return result


def vmid_frequency(parameters, band):
    return ring_frequency(parameters, band, parameters["vmid_v"])


def nearest_bands(parameters, target, tolerance=0.032):
    """Bands whose vmid frequency is as near the target as the nearest one, within the count resolution."""
    distances = [abs(vmid_frequency(parameters, band) / target - 1) for band in range(16)]
    best = min(distances)
    return [band for band, distance in enumerate(distances) if distance <= best + tolerance]


def voltage_for(parameters, band, target):
    low, high = parameters["band_vctrl_v"][0], parameters["band_vctrl_v"][-1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ring_frequency(parameters, band, middle) < target else (low, middle)
    return (low + high) / 2


@dataclass
class Sample:
    cycle: int
    time_us: float
    lock: int
    error: int
    band: int
    n: int
    status: int
    run: int
    preset: int
    pfd_enable: int
    pump_enable: int
    divider_reset_b: int
    bias_enable: int
    frequency: float
    fb_edges: int
    in_window: bool
    phase_error: float | None


def level(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise UnknownOutput(f"{name} is {value}")
    return int(value)


class AnalogSide:
    """Runs the time model around pll_control, one reference cycle from each falling edge of ref_clk."""

    def __init__(self, dut, parameters, **options):
        self.dut = dut
        self.parameters = parameters
        self.options = options
        self.model = AnalogLoop(parameters, **options)
        self.history = []
        self.cycle = 0
        self.bias_cycles = 0
        self.task = None
        self.origin_us = 0.0
        self.write_us = 0.0

    def frequency_error(self, n=None):
        n = self.history[-1].n if n is None else n
        return self.model.frequency() / (n * self.parameters["fref_hz"]) - 1

    async def start(self):
        dut = self.dut
        dut.reset_b.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = ADDRESS_STATUS
        dut.reg_write_data.value = 0
        dut.fb.value = 0
        dut.in_window.value = 0
        dut.bias_ok.value = 0
        cocotb.start_soon(Clock(dut.ref_clk, PERIOD_NS, unit="ns").start(start_high=False))
        await Timer(5 * PERIOD_NS, "ns")
        self.task = cocotb.start_soon(self._run())

    async def reset(self, cycles=5):
        await FallingEdge(self.dut.ref_clk)
        self.dut.reset_b.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.ref_clk)
        self.dut.reset_b.value = 1

    async def restart(self, parameters=None, **options):
        """Reset pll_control and give it a fresh analog side, as at power-up."""
        if parameters is not None:
            self.parameters = parameters
        self.options = options
        self.dut.reset_b.value = 0
        await FallingEdge(self.dut.ref_clk)
        self.model = AnalogLoop(self.parameters, **options)
        self.model.time = get_sim_time("ps") * 1e-12
        self.bias_cycles = 0
        self.history = []
        self.origin_us = get_sim_time("ps") * 1e-6
        await self.reset()

    def controls(self):
        dut = self.dut
        return Controls(run=bool(level(dut.run, "run")), divider_reset_b=bool(level(dut.divider_reset_b, "divider_reset_b")),
                        band=level(dut.band, "band"), n=level(dut.n, "n"),
                        pfd_enable=bool(level(dut.pfd_enable, "pfd_enable")),
                        pump_enable=bool(level(dut.pump_enable, "pump_enable")),
                        preset=bool(level(dut.preset, "preset")))

    async def _run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ref_clk)
            start = get_sim_time("ps") * 1e-12
            await Timer(SAMPLE_DELAY_PS, "ps")
            self.cycle += 1
            if dut.reset_b.value == 0:
                controls = Controls()
                dut.bias_ok.value = 0
                self.bias_cycles = 0
            else:
                controls = self.controls()
                self.bias_cycles = self.bias_cycles + 1 if level(dut.bias_enable, "bias_enable") else 0
                dut.bias_ok.value = int(self.bias_cycles >= BIAS_START_CYCLES)

            frequency = self.model.frequency(controls.band) if controls.run else 0.0
            self.model.time = start
            result = self.model.step(controls)
            cocotb.start_soon(self._drive(result, start))

            if dut.reset_b.value == 1:
                self.history.append(Sample(
                    self.cycle, start * 1e6, level(dut.lock, "lock"), level(dut.error, "error"), controls.band,
                    controls.n, level(dut.reg_read_data, "reg_read_data") if dut.reg_address.value == ADDRESS_STATUS
                    else -1, int(controls.run), int(controls.preset), int(controls.pfd_enable),
                    int(controls.pump_enable), int(controls.divider_reset_b), level(dut.bias_enable, "bias_enable"),
                    frequency, len(result.fb_edges), result.in_window, result.phase_error))

    async def _drive(self, result, start):
        dut = self.dut
        now = start + SAMPLE_DELAY_PS * 1e-12
        window_time = start + 0.75 * PERIOD_NS * 1e-9
        events = [(edge, "fb") for edge in result.fb_edges] + [(window_time, "window")]
        for when, kind in sorted(events):
            delay = round((when - now) * 1e12)
            if delay > 0:
                await Timer(delay, "ps")
                now += delay * 1e-12
            if kind == "window":
                dut.in_window.value = int(result.in_window)
            else:
                dut.fb.value = 1
                await Timer(FB_HIGH_PS, "ps")
                now += FB_HIGH_PS * 1e-12
                dut.fb.value = 0

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        await Timer(SAMPLE_DELAY_PS * 2, "ps")
        dut.reg_write.value = 1
        self.write_us = get_sim_time("ps") * 1e-6 + (PERIOD_NS / 2) * 1e-3 - SAMPLE_DELAY_PS * 2e-6
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        await FallingEdge(dut.ref_clk)
        await Timer(SAMPLE_DELAY_PS * 2, "ps")
        dut.reg_write.value = 0
        dut.reg_address.value = ADDRESS_STATUS

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, condition, limit):
        """Run until condition(history) holds, at most limit cycles; returns the cycles taken or None."""
        for cycle in range(limit):
            await RisingEdge(self.dut.ref_clk)
            if self.history and condition(self):
                return cycle + 1
        return None

    def locked(self):
        return bool(self.history) and self.history[-1].lock == 1


async def lock_at(bench, check, n):
    """Cold start, then a write of n if needed, until locked and settled at n."""
    await bench.reset()
    if await bench.until(lambda b: b.history[-1].bias_enable, 50) is None:
        check(False, "bias_enable never set")
        return False
    await bench.write(ADDRESS_DIVIDE, n)
    cycles = await bench.until(lambda b: b.locked() and b.history[-1].n == n
                               and abs(b.frequency_error(n)) < 100e-6, ACQUIRE_LIMIT)
    return check(cycles is not None, f"no lock at N = {n} within {ACQUIRE_LIMIT} cycles of reset")


def load(path):
    return read_parameters(path)
