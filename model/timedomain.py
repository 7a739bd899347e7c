import json
import math
import random
from dataclasses import dataclass, field

import numpy as np

from model.loop import Loop

NUMBER_KEYS = (
    "temp_c", "vdd_v", "fref_hz", "vmid_v", "pump_gain_a", "pump_offset_s", "r_ohm", "c1_f", "c2_f",
    "window_s", "standby_leakage_a", "divider_restart_s", "ring_start_s", "standby_ua", "control_tau_s",
)
LIST_KEYS = ("window_v", "band_vctrl_v", "unit_current_vctrl_v", "unit_current_a")
SUPPLY_KEYS = ("supply_drop_pct", "supply_step_pct")
BANDS = 16


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _numbers(name, values):
    if not isinstance(values, list) or not values:
        raise ValueError(f"{name} must be a list of numbers, got {values!r}")
    return [_number(f"{name}[{i}]", value) for i, value in enumerate(values)]


def check_parameters(raw):
    missing = [key for key in ("corner", "band_frequency_hz") + NUMBER_KEYS + LIST_KEYS if key not in raw]
    if missing:
        raise ValueError(f"parameter file lacks {', '.join(missing)}")
    if not isinstance(raw["corner"], str):
        raise ValueError(f"corner must be a name, got {raw['corner']!r}")

    parameters = {"corner": raw["corner"]}
    for key in NUMBER_KEYS:
        parameters[key] = _number(key, raw[key])
    for key in LIST_KEYS:
        parameters[key] = _numbers(key, raw[key])

    # the ring's step for a drop of the supply, where the block measurements took one
    supply = [key for key in SUPPLY_KEYS if key in raw]
    if supply and len(supply) != len(SUPPLY_KEYS):
        raise ValueError(f"{' and '.join(SUPPLY_KEYS)} go together")
    for key in supply:
        parameters[key] = _number(key, raw[key])

    table = raw["band_frequency_hz"]
    if not isinstance(table, list) or len(table) != BANDS:
        raise ValueError(f"band_frequency_hz must hold {BANDS} bands")
    parameters["band_frequency_hz"] = [_numbers(f"band_frequency_hz[{band}]", row) for band, row in enumerate(table)]

    points = parameters["band_vctrl_v"]
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise ValueError("band_vctrl_v must rise")
    if any(len(row) != len(points) for row in parameters["band_frequency_hz"]):
        raise ValueError("every band needs one frequency for each point of band_vctrl_v")
    if len(parameters["window_v"]) != 2:
        raise ValueError("window_v must be [low, high]")
    if len(parameters["unit_current_vctrl_v"]) != len(parameters["unit_current_a"]):
        raise ValueError("unit_current_vctrl_v and unit_current_a must have one length")
    for key in ("fref_hz", "pump_gain_a", "r_ohm", "c1_f", "c2_f", "window_s", "vdd_v"):
        if parameters[key] <= 0:
            raise ValueError(f"{key} must be positive")
    if parameters["control_tau_s"] < 0:
        raise ValueError("control_tau_s must not be negative")
    return parameters


def read_parameters(path):
    with open(path) as file:
        return check_parameters(json.load(file))


# the pair's current is bounded at either rail, so the ring holds its end frequency beyond the table
def ring_frequency(parameters, band, vctrl):
    return float(np.interp(vctrl, parameters["band_vctrl_v"], parameters["band_frequency_hz"][band]))


def ring_gain(parameters, band, vctrl, step=1e-3):
    return (ring_frequency(parameters, band, vctrl + step) - ring_frequency(parameters, band, vctrl - step)) / (2 * step)


# icp / (2 pi) is the phase detector gain in A/rad, and pump_gain_a * fref * dt = pump_gain_a * phase / (2 pi)
def loop_at(parameters, band, n, vctrl):
    return Loop(icp=parameters["pump_gain_a"], kvco=ring_gain(parameters, band, vctrl), n=n,
                r=parameters["r_ohm"], c1=parameters["c1_f"], c2=parameters["c2_f"], fref=parameters["fref_hz"])


@dataclass
class Filter:
    r: float
    c1: float
    c2: float
    vctrl: float
    c1top: float

    @classmethod
    def of(cls, loop, voltage):
        return cls(loop.r, loop.c1, loop.c2, voltage, voltage)

    @property
    def charge(self):
        return self.c1 * self.c1top + self.c2 * self.vctrl

    @property
    def time_constant(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def inject(self, charge):
        self.vctrl += charge / self.c2

    # exact over dt with a constant current into vctrl: the total charge grows by current * dt, and the
    # difference across R relaxes toward current * tau / C2
    def advance(self, dt, current=0.0):
        if dt <= 0:
            return
        tau = self.time_constant
        decay = math.exp(-dt / tau)
        difference = (self.vctrl - self.c1top) * decay + current * tau / self.c2 * (1 - decay)
        charge = self.charge + current * dt
        self.vctrl = (charge + self.c1 * difference) / (self.c1 + self.c2)
        self.c1top = self.vctrl - difference

    def clamp(self, low, high):
        self.vctrl = min(max(self.vctrl, low), high)
        self.c1top = min(max(self.c1top, low), high)

    def preset(self, voltage):
        self.vctrl = voltage
        self.c1top = voltage


@dataclass
class Controls:
    run: bool = False
    divider_reset_b: bool = False
    band: int = 8
    n: int = 10
    pfd_enable: bool = False
    pump_enable: bool = False
    preset: bool = True


@dataclass
class Cycle:
    fb_edges: list
    in_window: bool
    phase_error: float | None


@dataclass
class AnalogLoop:
    """Phase-domain ring, divider, PFD, pump and filter, stepped one reference cycle at a time.

    A cycle runs from one falling edge of ref_clk to the next, so its rising edge sits in the middle and the
    fb edges of a locked loop land well inside it.
    """

    parameters: dict
    seed: int = 1
    jitter_s: float = 0.0
    divider_limit_hz: float | None = None
    time: float = 0.0
    filter: Filter = field(init=False)
    ring_ready: float | None = field(init=False, default=None)
    divider_count: float | None = field(init=False, default=None)
    modulus: int = field(init=False, default=10)
    pfd_state: int = field(init=False, default=0)
    pfd_since: float = field(init=False, default=0.0)
    pending_drops: int = field(init=False, default=0)
    forced_vctrl: float | None = field(init=False, default=None)
    controls: Controls = field(init=False, default_factory=Controls)
    ring_control: float = field(init=False, default=0.0)

    def __post_init__(self):
        self.period = 1 / self.parameters["fref_hz"]
        self.loop = loop_at(self.parameters, 8, 10, self.parameters["vmid_v"])
        self.filter = Filter.of(self.loop, self.parameters["vmid_v"])
        self.ring_control = self.filter.vctrl
        self.random = random.Random(self.seed)

    def frequency(self, band=None, vctrl=None):
        band = self.controls.band if band is None else band
        vctrl = self.ring_control if vctrl is None else vctrl
        return ring_frequency(self.parameters, band, vctrl)

    # the ring's frequency follows vctrl through the measured pole of its control path, with vctrl taken
    # as a ramp from start to its present value over dt
    def _follow(self, dt, start=None):
        tau = self.parameters["control_tau_s"]
        end = self.filter.vctrl
        if tau == 0:
            self.ring_control = end
        elif dt > 0:
            start = end if start is None else start
            decay = math.exp(-dt / tau)
            self.ring_control = end + (self.ring_control - start) * decay - (end - start) * tau / dt * (1 - decay)

    def divided_rate(self, frequency):
        # a divider that drops pulses above its limit sees every other ring edge
        if self.divider_limit_hz is not None and frequency > self.divider_limit_hz:
            return frequency / 2
        return frequency

    def drop_fb_edges(self, count=1):
        self.pending_drops += count

    def force_vctrl(self, voltage):
        self.forced_vctrl = voltage
        if voltage is not None:
            self.filter.preset(voltage)

    def _apply_controls(self, controls):
        old = self.controls
        rising = self.time - self.period / 2
        if controls.run and not old.run:
            self.ring_ready = rising + self.parameters["ring_start_s"]
        if not controls.run:
            self.ring_ready = None
        if not controls.divider_reset_b or not controls.run:
            self.divider_count = None
        elif self.divider_count is None:
            # the divider restarted on the rising edge half a cycle ago
            frequency = self.divided_rate(self.frequency(controls.band))
            ready = rising if self.ring_ready is None else max(rising, self.ring_ready)
            self.divider_count = (max(self.time - ready, 0.0) - self.parameters["divider_restart_s"]) * frequency
            self.modulus = controls.n
        if not controls.pfd_enable:
            self.pfd_state = 0
        self.controls = controls

    def _fb_edges(self, start, end):
        edges = []
        if self.divider_count is None or self.ring_ready is None:
            return edges
        begin = max(start, self.ring_ready)
        if begin >= end:
            return edges

        # a new N is taken at the end of a division cycle
        rate = self.divided_rate(self.frequency())
        count = self.divider_count + (end - begin) * rate
        edge = begin + (self.modulus - self.divider_count) / rate
        while edge < end:
            edges.append(edge)
            count -= self.modulus
            self.modulus = self.controls.n
            edge += self.modulus / rate
        self.divider_count = count
        return edges

    def step(self, controls):
        """Advance one reference cycle under the given controls and return its fb edges and in_window."""
        self._apply_controls(controls)
        fb_edges, phase_error = self.advance(controls, self.time + self.period, self.time + self.period / 2)
        in_window = (phase_error is not None and abs(phase_error) < self.parameters["window_s"]
                     and self.pfd_state == 0)
        return Cycle(fb_edges, in_window, phase_error)

    def advance(self, controls, end, reference=None):
        """Run the filter, ring and PFD from now to end, with a reference edge where given; returns the fb
        edges and the last phase error of fb against ref that the PFD resolved, or None."""
        parameters = self.parameters
        fb_edges = []
        for edge in self._fb_edges(self.time, end):
            if self.pending_drops > 0:
                self.pending_drops -= 1
                continue
            if self.jitter_s > 0:
                edge += self.random.gauss(0.0, self.jitter_s)
            fb_edges.append(edge)

        events = sorted(([(reference, "ref")] if reference is not None else []) + [(edge, "fb") for edge in fb_edges])
        pumping = controls.pump_enable and controls.pfd_enable
        leaking = not controls.pump_enable and not controls.preset
        gain = self.loop.icp
        phase_error = None
        now = self.time

        for when, kind in events + [(end, "end")]:
            if controls.preset:
                self.filter.preset(parameters["vmid_v"])
            start_vctrl = self.filter.vctrl
            if not controls.preset:
                current = 0.0
                if pumping:
                    current = gain * self.pfd_state
                elif leaking:
                    current = parameters["standby_leakage_a"]
                self.filter.advance(when - now, current)
            self._follow(when - now, start_vctrl)
            now = when

            if kind == "end" or not controls.pfd_enable:
                continue
            step = 1 if kind == "ref" else -1
            if self.pfd_state == -step:
                # the pfd resets: its net pulse is the phase error of fb against ref
                phase_error = when - self.pfd_since if kind == "fb" else self.pfd_since - when
                self.pfd_state = 0
                if pumping:
                    self.filter.inject(-gain * parameters["pump_offset_s"])
            elif self.pfd_state == 0:
                self.pfd_state = step
                self.pfd_since = when

        if self.forced_vctrl is not None:
            self.filter.preset(self.forced_vctrl)
        self.filter.clamp(0.0, parameters["vdd_v"])
        self._follow(0.0)
        self.time = end
        return fb_edges, phase_error
