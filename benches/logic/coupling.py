import copy
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.timedomain import AnalogLoop, Controls, Cycle, read_parameters, ring_frequency

PERIOD_NS = 20
SAMPLE_DELAY_PS = 100
FB_HIGH_PS = 1500
BIAS_START_CYCLES = 10
ACQUIRE_LIMIT = 3000
ADDRESS_DIVIDE, ADDRESS_MODE, ADDRESS_BAND, ADDRESS_STATUS = range(4)
STANDBY, MANUAL_BAND, OPEN_LOOP = 1, 2, 4
SEARCHING, CALIBRATION_FAILED, LOCK_LOST = 0x02, 0x04, 0x08
LOOP_OUTPUTS = ("run", "divider_reset_b", "band", "n", "pfd_enable", "pump_enable", "preset")

# the ring's rate is held over each piece of a half cycle; the relock run of the model bench at typical read
# 1.31 us with 4 or 16 pieces, 1.45 us with one and 0.87 us with one piece a whole cycle
PIECES = 4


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
    peak_frequency: float = 0.0


def level(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise UnknownOutput(f"{name} is {value}")
    return int(value)


class EdgeTimedLoop(AnalogLoop):
    """The time model stepped in half cycles, each output taken from the instant it changed.

    A half cycle runs from one sample instant (a clock edge and SAMPLE_DELAY_PS) to the next, so the rising
    reference edge and the fb edges near it fall inside the half that starts at the falling edge.
    """

    cycle_error = None

    def take_controls(self, controls, changed):
        old = self.controls
        if controls.run and not old.run:
            self.ring_ready = changed["run"] + self.parameters["ring_start_s"]
        if not controls.run:
            self.ring_ready = None
        if not controls.divider_reset_b or not controls.run:
            self.divider_count = None
        elif self.divider_count is None:
            frequency = self.divided_rate(self.frequency(controls.band))
            released = changed["divider_reset_b"]
            ready = released if self.ring_ready is None else max(released, self.ring_ready)
            self.divider_count = (max(self.time - ready, 0.0) - self.parameters["divider_restart_s"]) * frequency
            self.modulus = controls.n
        if not controls.pfd_enable:
            self.pfd_state = 0
        self.controls = controls

    def half_step(self, controls, changed, end, reference=None):
        """Advance to end under the given controls; the half with the reference edge starts a cycle."""
        self.take_controls(controls, changed)
        if reference is not None:
            self.cycle_error = None
        start = self.time
        fb_edges = []
        for piece in range(1, PIECES + 1):
            stop = start + (end - start) * piece / PIECES
            fb_edges += self._piece(controls, stop, reference if reference is not None and reference < stop
                                    and reference >= self.time else None)

        error = self.cycle_error
        in_window = error is not None and abs(error) < self.parameters["window_s"] and self.pfd_state == 0
        return Cycle(fb_edges, in_window, error)

    def _piece(self, controls, end, reference):
        fb_edges, error = self.advance(controls, end, reference)
        if error is not None:
            self.cycle_error = error
        return fb_edges


class AnalogSide:
    """Runs the time model around pll_control in half cycles, sampling the outputs just after each clock edge."""

    def __init__(self, dut, parameters, **options):
        self.dut = dut
        self.parameters = parameters
        self.options = options
        self.model = EdgeTimedLoop(parameters, **options)
        self.history = []
        self.cycle = 0
        self.bias_cycles = 0
        self.task = None
        self.origin_us = 0.0
        self.write_us = 0.0
        self.changed = {name: 0.0 for name in LOOP_OUTPUTS}
        self.output_changes = []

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
        for name in LOOP_OUTPUTS:
            cocotb.start_soon(self._watch(name))
        cocotb.start_soon(Clock(dut.ref_clk, PERIOD_NS, unit="ns").start(start_high=False))
        await Timer(5 * PERIOD_NS, "ns")
        self.task = cocotb.start_soon(self._run())

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            now = get_sim_time("ps") * 1e-12
            self.changed[name] = now
            self.output_changes.append((now, name, str(signal.value)))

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
        self.model = EdgeTimedLoop(self.parameters, **options)
        self.model.time = get_sim_time("ps") * 1e-12
        self.bias_cycles = 0
        self.history = []
        self.output_changes = []
        self.origin_us = get_sim_time("ps") * 1e-6
        await self.reset()

    def controls(self):
        dut = self.dut
        if dut.reset_b.value == 0:
            return Controls()
        return Controls(run=bool(level(dut.run, "run")), divider_reset_b=bool(level(dut.divider_reset_b, "divider_reset_b")),
                        band=level(dut.band, "band"), n=level(dut.n, "n"),
                        pfd_enable=bool(level(dut.pfd_enable, "pfd_enable")),
                        pump_enable=bool(level(dut.pump_enable, "pump_enable")),
                        preset=bool(level(dut.preset, "preset")))

    async def _run(self):
        dut = self.dut
        half = PERIOD_NS * 1e-9 / 2
        delay = SAMPLE_DELAY_PS * 1e-12
        while True:
            await FallingEdge(dut.ref_clk)
            falling = get_sim_time("ps") * 1e-12
            await Timer(SAMPLE_DELAY_PS, "ps")
            self.cycle += 1
            controls = self.controls()
            if dut.reset_b.value == 0:
                dut.bias_ok.value = 0
                self.bias_cycles = 0
            else:
                self.bias_cycles = self.bias_cycles + 1 if level(dut.bias_enable, "bias_enable") else 0
                dut.bias_ok.value = int(self.bias_cycles >= BIAS_START_CYCLES)

            frequency = self.model.frequency(controls.band) if controls.run else 0.0
            self.model.time = falling + delay
            first = self.model.half_step(controls, self.changed, falling + half + delay, reference=falling + half)
            cocotb.start_soon(self._drive(first.fb_edges, falling + delay))

            sample = None
            if dut.reset_b.value == 1:
                sample = Sample(
                    self.cycle, falling * 1e6, level(dut.lock, "lock"), level(dut.error, "error"), controls.band,
                    controls.n, level(dut.reg_read_data, "reg_read_data") if dut.reg_address.value == ADDRESS_STATUS
                    else -1, int(controls.run), int(controls.preset), int(controls.pfd_enable),
                    int(controls.pump_enable), int(controls.divider_reset_b), level(dut.bias_enable, "bias_enable"),
                    frequency, len(first.fb_edges), False, None, frequency)
                self.history.append(sample)

            await RisingEdge(dut.ref_clk)
            rising = get_sim_time("ps") * 1e-12
            await Timer(SAMPLE_DELAY_PS, "ps")
            controls = self.controls()
            self.model.time = rising + delay
            second = self.model.half_step(controls, self.changed, rising + half + delay)
            cocotb.start_soon(self._drive(second.fb_edges, rising + delay, (falling + 0.75 * PERIOD_NS * 1e-9,
                                                                             second.in_window)))
            if sample is not None:
                sample.fb_edges += len(second.fb_edges)
                sample.in_window = second.in_window
                sample.phase_error = second.phase_error
                if controls.run:
                    sample.peak_frequency = max(sample.peak_frequency, self.model.frequency(controls.band))

    async def _drive(self, fb_edges, now, window=None):
        dut = self.dut
        events = [(edge, "fb", None) for edge in fb_edges] + ([(window[0], "window", window[1])] if window else [])
        for when, kind, value in sorted(events):
            delay = round((when - now) * 1e12)
            if delay > 0:
                await Timer(delay, "ps")
                now += delay * 1e-12
            if kind == "window":
                dut.in_window.value = int(value)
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

    async def write_now(self, address, data):
        """A write asserted at once and held over exactly one rising edge; call it just after a falling edge."""
        dut = self.dut
        dut.reg_write.value = 1
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        await RisingEdge(dut.ref_clk)
        self.write_us = get_sim_time("ps") * 1e-6
        await FallingEdge(dut.ref_clk)
        await Timer(SAMPLE_DELAY_PS * 2, "ps")
        dut.reg_write.value = 0
        dut.reg_address.value = ADDRESS_STATUS

    def stop_fb(self):
        self.model.pending_drops = 1 << 40

    def restart_fb(self):
        self.model.pending_drops = 0

    def set_ring(self, parameters):
        """Swap the ring's table in the running model, as a supply or process change with vctrl held."""
        self.parameters = parameters
        self.model.parameters = parameters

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
