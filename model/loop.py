import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, minimize_scalar

CAPACITOR_RATIO = 40.0
DIVIDER_SETTINGS = (7, 14)
BANDS = 16
BANDWIDTH_LIMITS = (12.0, 40.0)

# the band search resolves two counts in a 64-cycle window, and a band centre may drift by 5% over
# temperature after calibration
SEARCH_RESOLUTION = 2 / 64
BAND_DRIFTS = (-0.05, -0.025, 0.0, 0.025, 0.05)

SCALAR_KEYS = ("temp_c", "vdd_v", "fref_hz", "vmid_v", "pump_gain_a", "pump_offset_s", "r_ohm", "c1_f", "c2_f",
               "window_s", "standby_leakage_a", "divider_restart_s", "ring_start_s", "standby_ua", "control_tau_s")
LIST_KEYS = ("window_v", "band_vctrl_v", "unit_current_vctrl_v", "unit_current_a", "control_target_hz",
             "control_taus_s")


class ParameterError(ValueError):
    pass


def _require_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    n: float
    r: float
    c1: float
    c2: float
    fref: float | None = None
    control_tau: float = 0.0

    def __post_init__(self):
        _require_positive(icp=self.icp, kvco=self.kvco, n=self.n, r=self.r, c1=self.c1)
        if not (math.isfinite(self.c2) and self.c2 >= 0):
            raise ValueError(f"c2 must be zero or positive, got {self.c2!r}")
        if not (math.isfinite(self.control_tau) and self.control_tau >= 0):
            raise ValueError(f"control_tau must be zero or positive, got {self.control_tau!r}")
        if self.fref is not None:
            _require_positive(fref=self.fref)


def impedance(loop, s):
    return (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) + s * s * loop.r * loop.c1 * loop.c2)


def open_loop_gain(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = loop.icp / (2 * np.pi) * impedance(loop, s) * 2 * np.pi * loop.kvco / (s * loop.n)

    # vctrl reaches the ring's frequency through the converter and the gate lines, one measured pole
    gain = gain / (1 + s * loop.control_tau)

    # half a reference period of sampling delay
    if loop.fref is not None:
        gain = gain * np.exp(-s / (2 * loop.fref))
    return gain


def closed_loop_gain(loop, f):
    gain = open_loop_gain(loop, f)
    return loop.n * gain / (1 + gain)


def crossover(loop):
    def excess(log_f):
        return np.log(np.abs(open_loop_gain(loop, np.exp(log_f))))

    # |G| falls monotonically for a type-II loop with real poles
    low, high = np.log(1e-3), np.log(1e12)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("loop gain does not cross unity between 1 mHz and 1 THz")
    return float(np.exp(brentq(excess, low, high, xtol=1e-12, rtol=1e-14)))


def phase_margin(loop):
    return float(180.0 + np.degrees(np.angle(open_loop_gain(loop, crossover(loop)))))


def _relative_response(loop, f):
    return np.abs(closed_loop_gain(loop, f)) / loop.n


def bandwidth(loop):
    fc = crossover(loop)
    frequencies = np.logspace(np.log10(fc) - 3, np.log10(fc) + 3, 6001)
    response = _relative_response(loop, frequencies)
    above = np.nonzero(response >= 1 / np.sqrt(2))[0]
    if above.size == 0 or above[-1] == frequencies.size - 1:
        raise ValueError("closed-loop response has no -3 dB point near the crossover")
    i = above[-1]
    return float(brentq(lambda f: _relative_response(loop, f) - 1 / np.sqrt(2),
                        frequencies[i], frequencies[i + 1], xtol=1e-9, rtol=1e-12))


def peaking_db(loop):
    fc = crossover(loop)
    frequencies = np.logspace(np.log10(fc) - 3, np.log10(fc) + 2, 5001)
    response = _relative_response(loop, frequencies)
    i = int(np.argmax(response))
    if i == 0:
        return 0.0
    i = min(i, frequencies.size - 2)
    best = minimize_scalar(lambda log_f: -_relative_response(loop, np.exp(log_f)),
                           bounds=(np.log(frequencies[i - 1]), np.log(frequencies[i + 1])),
                           method="bounded", options={"xatol": 1e-10})
    return float(20 * np.log10(max(-best.fun, response[i])))


def self_biased_fc(alpha, g, r, fref):
    return alpha * g * r * fref / (2 * np.pi)


def self_biased_zeta(alpha, g, r, c1, fref):
    return 0.5 * np.sqrt(alpha * g * r * r * c1 * fref)


def self_biased_loop(alpha, g, fref, n, r, c1, c2, unit_current=20e-6, sampling_delay=True):
    # the gain depends on icp * kvco / n = alpha * g * fref only, so any unit current serves
    return Loop(icp=alpha * unit_current, kvco=g * n * fref / unit_current, n=n, r=r, c1=c1, c2=c2,
                fref=fref if sampling_delay else None)


def size_loop(g, fref, fc_target=1.6e6, zeta_target=1.5, resistor=20e3):
    _require_positive(g=g, fref=fref, fc_target=fc_target, zeta_target=zeta_target, resistor=resistor)

    alpha = 2 * np.pi * fc_target / (g * resistor * fref)
    c1 = (2 * zeta_target) ** 2 / (alpha * g * resistor ** 2 * fref)
    c2 = c1 / CAPACITOR_RATIO

    sizing = {
        "alpha": alpha,
        "r_ohm": resistor,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "fc_mhz": self_biased_fc(alpha, g, resistor, fref) / 1e6,
        "zeta": self_biased_zeta(alpha, g, resistor, c1, fref),
    }

    loops = {n: self_biased_loop(alpha, g, fref, n, resistor, c1, c2) for n in DIVIDER_SETTINGS}
    for n, loop in loops.items():
        sizing[f"ref_over_bw_n{n}"] = fref / bandwidth(loop)
    for n, loop in loops.items():
        sizing[f"peaking_n{n}_db"] = peaking_db(loop)
    for n, loop in loops.items():
        sizing[f"crossover_n{n}_mhz"] = crossover(loop) / 1e6
        sizing[f"phase_margin_n{n}_deg"] = phase_margin(loop)
    return sizing


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_parameters(parameters):
    if not isinstance(parameters, dict):
        raise ParameterError("the parameter file must hold one object")
    if not isinstance(parameters.get("corner"), str):
        raise ParameterError("corner must be a string")
    for key in SCALAR_KEYS:
        if key not in parameters:
            raise ParameterError(f"no {key}")
        if not _number(parameters[key]):
            raise ParameterError(f"{key} is not a finite number: {parameters[key]!r}")
    for key in LIST_KEYS + ("band_frequency_hz",):
        if key not in parameters:
            raise ParameterError(f"no {key}")
    for key in LIST_KEYS:
        if not isinstance(parameters[key], list) or not all(_number(value) for value in parameters[key]):
            raise ParameterError(f"{key} must be a list of finite numbers")
    for key in ("fref_hz", "pump_gain_a", "r_ohm", "c1_f", "window_s", "ring_start_s"):
        if parameters[key] <= 0:
            raise ParameterError(f"{key} must be positive")
    for key in ("c2_f", "control_tau_s"):
        if parameters[key] < 0:
            raise ParameterError(f"{key} must not be negative")

    for key in ("supply_drop_pct", "supply_step_pct"):
        if key in parameters and not (_number(parameters[key]) and -100 < parameters[key] < 100):
            raise ParameterError(f"{key} must be a percentage between -100 and 100")
    if ("supply_drop_pct" in parameters) != ("supply_step_pct" in parameters):
        raise ParameterError("supply_drop_pct and supply_step_pct go together")

    low, high = parameters["window_v"] if len(parameters["window_v"]) == 2 else (None, None)
    if low is None or not low < parameters["vmid_v"] < high:
        raise ParameterError("window_v must be [low, high] around vmid_v")
    controls = parameters["band_vctrl_v"]
    if len(controls) < 3 or np.any(np.diff(controls) <= 0):
        raise ParameterError("band_vctrl_v must hold at least three ascending control voltages")
    bands = parameters["band_frequency_hz"]
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ParameterError(f"band_frequency_hz must hold {BANDS} bands")
    for band, curve in enumerate(bands):
        if (not isinstance(curve, list) or len(curve) != len(controls)
                or not all(_number(value) and value > 0 for value in curve)):
            raise ParameterError(f"band {band} must give one positive frequency for each control voltage")
    measured = parameters.get("measured_bands", list(range(BANDS)))
    if not isinstance(measured, list) or not measured or not all(
            isinstance(band, int) and not isinstance(band, bool) and 0 <= band < BANDS for band in measured):
        raise ParameterError("measured_bands must list bands 0 to 15")
    targets, taus = parameters["control_target_hz"], parameters["control_taus_s"]
    if not targets or len(targets) != len(taus) or min(targets) <= 0 or min(taus) < 0:
        raise ParameterError("control_target_hz and control_taus_s must be two equal lists, positive and not negative")
    if max(taus) > parameters["control_tau_s"]:
        raise ParameterError("control_tau_s must be the longest of control_taus_s")
    unit_controls = parameters["unit_current_vctrl_v"]
    if len(unit_controls) < 2 or len(unit_controls) != len(parameters["unit_current_a"]):
        raise ParameterError("unit_current_vctrl_v and unit_current_a must be two equal lists")
    if np.any(np.diff(unit_controls) <= 0) or min(parameters["unit_current_a"]) <= 0:
        raise ParameterError("unit current must be positive at ascending control voltages")
    return parameters


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    try:
        return check_parameters(parameters)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def band_curve(parameters, band):
    return PchipInterpolator(parameters["band_vctrl_v"], parameters["band_frequency_hz"][band])


def unit_current(parameters, vctrl):
    return float(np.interp(vctrl, parameters["unit_current_vctrl_v"], parameters["unit_current_a"]))


def search_bands(parameters, target, resolution=SEARCH_RESOLUTION):
    # the search keeps the nearer of the bands on either side of the target, and either when their counts
    # lie within its resolution of each other
    centres = [float(band_curve(parameters, band)(parameters["vmid_v"])) for band in range(BANDS)]
    below = [band for band in range(BANDS) if centres[band] <= target]
    if not below:
        return [0]
    if below[-1] == BANDS - 1:
        return [BANDS - 1]
    pair = [below[-1], below[-1] + 1]
    distances = [abs(centres[band] / target - 1) for band in pair]
    if abs(distances[0] - distances[1]) <= resolution:
        return pair
    return [pair[int(np.argmin(distances))]]


def crossing(parameters, band, target):
    low, high = parameters["window_v"]
    curve = band_curve(parameters, band)
    if (curve(low) - target) * (curve(high) - target) > 0:
        return None
    return float(brentq(lambda v: curve(v) - target, low, high, xtol=1e-9))


@dataclass(frozen=True)
class OperatingPoint:
    n: int
    band: int
    drift: float
    vctrl: float
    loop: Loop


def control_tau(parameters, target):
    # the control step measured nearest the target, since the pole differs from band to band
    targets = np.asarray(parameters["control_target_hz"], dtype=float)
    return float(parameters["control_taus_s"][int(np.argmin(np.abs(np.log(targets / target))))])


def operating_points(parameters, n, drifts=BAND_DRIFTS):
    # the pump's gain follows I_unit, so it is scaled from vmid to the operating point
    target = n * parameters["fref_hz"]
    tau = control_tau(parameters, target)
    measured = parameters.get("measured_bands", list(range(BANDS)))
    points = []
    for band in search_bands(parameters, target):
        if band not in measured:
            raise ParameterError(f"band {band}, which the search can leave at {target / 1e6:g} MHz, was not simulated")
        curve = band_curve(parameters, band)
        for drift in drifts:
            vctrl = crossing(parameters, band, target / (1 + drift))
            if vctrl is None:
                continue
            kvco = (1 + drift) * float(curve.derivative()(vctrl))
            gain = (parameters["pump_gain_a"] * unit_current(parameters, vctrl)
                    / unit_current(parameters, parameters["vmid_v"]))
            loop = Loop(icp=gain, kvco=kvco, n=n, r=parameters["r_ohm"], c1=parameters["c1_f"],
                        c2=parameters["c2_f"], fref=parameters["fref_hz"], control_tau=tau)
            points.append(OperatingPoint(n, band, drift, vctrl, loop))
    if not points:
        raise ParameterError(f"no band the search can leave reaches {target / 1e6:g} MHz inside the window")
    return points


def resized(parameters, pump_scale=1.0, r_scale=1.0, c1_scale=1.0, c2_scale=1.0, tau_scale=1.0):
    # a mirror ratio or filter scaled from the measured one, so the corner's spread of each part is kept
    _require_positive(pump_scale=pump_scale, r_scale=r_scale, c1_scale=c1_scale, c2_scale=c2_scale)
    if not (math.isfinite(tau_scale) and tau_scale >= 0):
        raise ValueError(f"tau_scale must be zero or positive, got {tau_scale!r}")
    return check_parameters(dict(parameters, pump_gain_a=parameters["pump_gain_a"] * pump_scale,
                                 r_ohm=parameters["r_ohm"] * r_scale, c1_f=parameters["c1_f"] * c1_scale,
                                 c2_f=parameters["c2_f"] * c2_scale,
                                 control_tau_s=parameters["control_tau_s"] * tau_scale,
                                 control_taus_s=[tau * tau_scale for tau in parameters["control_taus_s"]]))


def bandwidth_shortfall(ratio, limits=BANDWIDTH_LIMITS):
    low, high = limits
    return max(math.log(low / ratio), math.log(ratio / high))


def worst(values, badness):
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    return max(values, key=badness)


def loop_figures(parameters):
    figures = {}
    details = {}
    for n in DIVIDER_SETTINGS:
        ratios = []
        peaks = []
        for point in operating_points(parameters, n):
            ratio = parameters["fref_hz"] / bandwidth(point.loop)
            peak = peaking_db(point.loop)
            ratios.append(ratio)
            peaks.append(peak)
            permille = round(1000 * point.drift)
            sign = "minus" if permille < 0 else "plus" if permille > 0 else ""
            tag = f"n{n}_band{point.band}_drift_{sign}{abs(permille)}_permille"
            details[f"vctrl_{tag}_v"] = point.vctrl
            details[f"kvco_{tag}_mhz_per_v"] = point.loop.kvco / 1e6
            details[f"pump_gain_{tag}_ua"] = point.loop.icp * 1e6
            details[f"ref_over_bw_{tag}"] = ratio
            details[f"peaking_{tag}_db"] = peak
            details[f"crossover_{tag}_mhz"] = crossover(point.loop) / 1e6
            details[f"phase_margin_{tag}_deg"] = phase_margin(point.loop)
        figures[f"ref_over_bw_n{n}"] = worst(ratios, bandwidth_shortfall)
        figures[f"peaking_n{n}_db"] = worst(peaks, lambda peak: peak)
    return figures | details


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size alpha, R, C1 and C2 from the measured bias gain")
    size.add_argument("--g", type=float, required=True, help="bias gain dI_unit/dvctrl in A/V")
    size.add_argument("--fref", type=float, required=True, help="reference frequency in Hz")
    size.add_argument("--fc", type=float, default=1.6e6, help="crossover target in Hz")
    size.add_argument("--zeta", type=float, default=1.5, help="damping target")
    size.add_argument("--resistor", type=float, default=20e3, help="filter resistor in ohm")
    figures = commands.add_parser("figures", help="bandwidth and peaking at the worst operating point of a parameter file")
    figures.add_argument("parameters", help="parameter file written by model.fit")
    figures.add_argument("--pump-scale", type=float, default=1.0, help="pump gain over the measured one (a new alpha)")
    figures.add_argument("--r-scale", type=float, default=1.0, help="filter resistor over the measured one")
    figures.add_argument("--c1-scale", type=float, default=1.0, help="C1 over the measured one")
    figures.add_argument("--c2-scale", type=float, default=1.0, help="C2 over the measured one")
    figures.add_argument("--tau-scale", type=float, default=1.0, help="ring control time constant over the measured one")
    args = parser.parse_args(argv)

    try:
        if args.command == "size":
            sizing = size_loop(args.g, args.fref, args.fc, args.zeta, args.resistor)
        else:
            sizing = loop_figures(resized(read_parameters(args.parameters), args.pump_scale, args.r_scale,
                                           args.c1_scale, args.c2_scale, args.tau_scale))
    except ValueError as error:
        print(f"model.loop: {error}", file=sys.stderr)
        return 1
    for name, value in sizing.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
