import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from model.loop import Loop, closed_loop_gain, open_loop_gain

BOLTZMANN = 1.380649e-23
LOW_HZ = 10e3
HIGH_HZ = 25e6
TARGET_HZ = 700e6

SOURCES = ("ring", "bias", "pump", "resistor", "pfd", "divider", "reference", "buffer")

# sources whose edges are timed at the reference, and the one outside the loop
REFERENCE_SIDE = ("pfd", "divider", "reference")

PARAMETER_KEYS = ("corner", "temp_c", "vdd_v", "fref_hz", "vmid_v", "window_v", "band_vctrl_v",
                  "band_frequency_hz", "pump_gain_a", "pump_offset_s", "r_ohm", "c1_f", "c2_f", "window_s",
                  "standby_leakage_a", "divider_restart_s", "ring_start_s", "standby_ua",
                  "unit_current_vctrl_v", "unit_current_a")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _numbers(values, name):
    if not isinstance(values, list) or not values:
        raise InputError(f"{name} must be a non-empty list of numbers")
    return [_number(value, f"{name}[{i}]") for i, value in enumerate(values)]


def read_parameters(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise InputError(f"cannot read the parameter file {path}: {error}") from None
    if not isinstance(parameters, dict):
        raise InputError(f"{path} does not hold an object")
    missing = [key for key in PARAMETER_KEYS if key not in parameters]
    if missing:
        raise InputError(f"{path} lacks {', '.join(missing)}")

    for key in PARAMETER_KEYS:
        if key == "corner":
            if not isinstance(parameters[key], str):
                raise InputError("corner must be a string")
        elif key in ("window_v", "band_vctrl_v", "unit_current_vctrl_v", "unit_current_a"):
            _numbers(parameters[key], key)
        elif key == "band_frequency_hz":
            bands = parameters[key]
            if not isinstance(bands, list) or len(bands) != 16:
                raise InputError("band_frequency_hz must hold 16 bands")
            for band, curve in enumerate(bands):
                if len(_numbers(curve, f"band_frequency_hz[{band}]")) != len(parameters["band_vctrl_v"]):
                    raise InputError(f"band {band} does not pair up with band_vctrl_v")
        else:
            _number(parameters[key], key)
    return parameters


# band and control voltage for a frequency, as the tuning bench picks them: the band whose
# centre at vmid lies nearest, then linear interpolation along that band
def operating_point(parameters, target=TARGET_HZ):
    controls = np.array(parameters["band_vctrl_v"], dtype=float)
    bands = np.array(parameters["band_frequency_hz"], dtype=float)
    vmid = float(parameters["vmid_v"])
    centres = np.array([np.interp(vmid, controls, curve) for curve in bands])
    band = int(np.argmin(np.abs(centres - target)))
    curve = bands[band]
    if np.any(np.diff(curve) <= 0):
        raise InputError(f"band {band} does not rise with vctrl")
    vctrl = float(np.interp(target, curve, controls)) if curve[0] <= target <= curve[-1] else vmid
    kvco = float(np.interp(vctrl, controls[1:] - np.diff(controls) / 2, np.diff(curve) / np.diff(controls)))
    return band, vctrl, kvco


def loop_at(parameters, kvco, n):
    return Loop(icp=float(parameters["pump_gain_a"]), kvco=kvco, n=n, r=float(parameters["r_ohm"]),
                c1=float(parameters["c1_f"]), c2=float(parameters["c2_f"]), fref=float(parameters["fref_hz"]))


# waveforms

def read_table(path, least=2):
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].strip():
        raise InputError(f"{path} is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise InputError(f"{path}:{number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise InputError(f"{path}:{number} is not numeric") from None
    if len(rows) < least:
        raise InputError(f"{path} has no data")
    data = np.array(rows)
    if np.any(~np.isfinite(data)):
        raise InputError(f"{path} holds a non-finite value")
    return {name: data[:, i] for i, name in enumerate(names)}


def rising_edges(time, voltage, threshold):
    above = voltage >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period(edges, cycles):
    if len(edges) < cycles + 1:
        raise InputError(f"only {len(edges)} rising edges, {cycles + 1} needed")
    last = edges[-(cycles + 1):]
    return float((last[-1] - last[0]) / cycles)


def vector(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise InputError(f"no vector {name} in the waveforms")


def crossings(time, voltage, threshold):
    above = voltage >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def ring_nodes(table, nodes, vdd):
    time = table["time"]
    late = time >= time[0] + 0.5 * (time[-1] - time[0])
    ring = [node for node in nodes if np.ptp(vector(table, node)[late]) > 0.7 * vdd]
    if len(ring) < 3 or len(ring) % 2 == 0:
        raise InputError(f"found {len(ring)} ring nodes ({' '.join(ring)}); an odd ring of at least three is expected")
    return ring


# bias nodes held still, and the ring's node voltages at evenly spread phases of the last whole cycle
def phase_points(table, nodes, ring, vdd, phases):
    time = table["time"]
    edges = rising_edges(time, vector(table, "clk"), vdd / 2)
    cycle = period(edges, 4)
    start = edges[-2]
    window = (time >= edges[-5]) & (time <= edges[-1])
    quiet = {}
    for node in nodes:
        wave = vector(table, node)[window]
        if node not in ring and np.ptp(wave) < 0.02 * vdd:
            quiet[node] = float(np.mean(wave))
    times = start + np.arange(phases) / phases * cycle
    points = [[float(np.interp(t, time, vector(table, node))) for node in ring] for t in times]
    return {"period_s": cycle, "quiet": quiet, "points": points, "times_s": [float(t) for t in times]}


# every saved node of a run at the given times, keyed by the node's own name
def node_states(table, times):
    names = [name for name in table if name != "time"]
    if not names:
        raise InputError("the run saved no node")
    states = []
    for moment in times:
        if not table["time"][0] <= moment <= table["time"][-1]:
            raise InputError(f"{moment:.6g} s lies outside the run")
        states.append({bare_name(name): float(np.interp(moment, table["time"], table[name])) for name in names})
    return states


# one operating point as wrdata writes it: the plot's scale, then one row of node voltages
def read_operating_point(path):
    table = read_table(path, least=1)
    found = {bare_name(name): float(values[-1]) for name, values in table.items() if name.startswith("v(")}
    if not found or any(len(values) != 1 for values in table.values()):
        raise InputError(f"{path} does not hold one operating point")
    return found


def bare_name(name):
    match = re.fullmatch(r"v\((.+)\)", name)
    return (match[1] if match else name).lower()


# the operating point of each phase point against the running ring at that moment: nodes forced to the
# run's value, nodes held at their mean over the cycle, and the free nodes that the operating point
# solves, by instance. Each node keeps its largest difference and the phase point where it fell.
def point_errors(states, solved, forced, held):
    if not states or len(states) != len(solved):
        raise InputError(f"{len(solved)} operating points for {len(states)} phase points")
    groups = {"forced": {}, "held": {}}
    for j, (state, found) in enumerate(zip(states, solved)):
        missing = [node for node in state if node not in found]
        if missing:
            raise InputError(f"the operating point of phase point {j} lacks {', '.join(missing[:3])}")
        for node, value in state.items():
            if node in forced:
                group = "forced"
            elif node in held:
                group = "held"
            else:
                group = "free_" + (node.split(".")[0] if "." in node else "top")
            errors = groups.setdefault(group, {})
            error = found[node] - value
            if node not in errors or abs(error) > abs(errors[node][0]):
                errors[node] = (error, j)
    return groups


def worst_errors(errors, count=None):
    ranked = sorted(errors.items(), key=lambda item: (-abs(item[1][0]), item[0]))
    return ranked[:count] if count else ranked


# kicks a fixed spacing apart, chosen so that each node's kicks step through the cycle by 1/kicks
def kick_spacing(nodes, kicks, least=1.2):
    rounds = math.ceil(least * nodes - 1 / kicks)
    return (rounds + 1 / kicks) / nodes


# the kicks may be shared among several runs that start together; a run's kicks are moved back by a
# whole number of cycles, so every kick keeps its place in the cycle
def kick_schedule(ring, kicks, first, cycle, decks=1):
    if decks < 1 or decks > kicks:
        raise InputError(f"{decks} kick runs for {kicks} kicks a node")
    spacing = kick_spacing(len(ring), kicks)
    share = math.ceil(kicks / decks) * len(ring)
    schedule = []
    for index in range(len(ring) * kicks):
        deck, local = divmod(index, share)
        offset = (deck * share * spacing) % 1
        schedule.append({"node": ring[index % len(ring)], "deck": deck,
                         "centre_s": first + (local * spacing + offset) * cycle})
    return schedule


# impulse sensitivity from the kicked run against the reference, in rad per coulomb of charge; the
# shift is read from the crossings of every ring node in the last stretch before the next kick
def sensitivities(reference, kicked, schedule, charge, vdd, ring, width):
    edges = rising_edges(reference["time"], vector(reference, "clk"), vdd / 2)
    if len(edges) < 10:
        raise InputError("too few clock edges in the reference run")
    cycle = float(np.median(np.diff(edges)))

    times, shifts = [], []
    for node in ring:
        ref_times, ref_rising = crossings(reference["time"], vector(reference, node), vdd / 2)
        kick_times, kick_rising = crossings(kicked["time"], vector(kicked, node), vdd / 2)
        for direction in (True, False):
            a = ref_times[ref_rising == direction]
            b = kick_times[kick_rising == direction]
            count = min(len(a), len(b))
            if count < 10:
                raise InputError(f"too few crossings of {node} in the kick runs")
            if np.max(np.abs(b[:count] - a[:count])) > 0.4 * cycle:
                raise InputError("the kicked run drifted by close to half a cycle; the kicks are too large")
            times.append(b[:count])
            shifts.append(b[:count] - a[:count])
    order = np.argsort(np.concatenate(times))
    times = np.concatenate(times)[order]
    shifts = np.concatenate(shifts)[order]

    starts = [kick["centre_s"] - width / 2 for kick in schedule]
    gap = min(np.diff(starts)) if len(starts) > 1 else cycle
    window = gap - 1.0 * cycle
    if window < 0.1 * cycle:
        raise InputError("the kicks are too close to settle a cycle before the next")
    starts.append(starts[-1] + gap)
    if starts[-1] > times[-1]:
        raise InputError("the kick runs end before the last kick has settled")

    def settled(end):
        inside = (times > end - window) & (times < end)
        if np.count_nonzero(inside) < 2:
            raise InputError("fewer than two crossings between kicks")
        return float(np.mean(shifts[inside]))

    results = []
    for k, kick in enumerate(schedule):
        before, after = settled(starts[k]), settled(starts[k + 1])
        moment = kick["centre_s"] - before
        previous = edges[edges <= moment]
        following = edges[edges > moment]
        if not len(previous) or not len(following):
            raise InputError("a kick lies outside the reference run's clock edges")
        phase = (moment - previous[-1]) / (following[0] - previous[-1])
        results.append({"node": kick["node"], "phase": float(phase),
                        "rad_per_c": -2 * math.pi * (after - before) / cycle / charge})
    return results


def periodic_interpolation(phases, values, at):
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(values)[order]
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(np.mod(at, 1.0), x, y)


# along the last axis, so a stack of spectra on one grid shares the weights
def log_interpolate(frequency, density, at):
    frequency, density, at = (np.asarray(v, dtype=float) for v in (frequency, density, at))
    if frequency[0] > at.min() * (1 + 1e-9) or frequency[-1] < at.max() * (1 - 1e-9):
        raise InputError("a noise spectrum does not cover the frequencies asked for")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise InputError("a noise spectrum's frequencies do not rise")
    position = np.interp(np.log(at), np.log(frequency), np.arange(len(frequency)))
    low = np.minimum(np.floor(position).astype(int), len(frequency) - 2)
    weight = position - low
    logs = np.log(density)
    return np.exp(logs[..., low] * (1 - weight) + logs[..., low + 1] * weight)


# Hajimiri's relations with cyclostationary sources. Noise near each harmonic of the ring, taken as the
# white level, reaches the phase through the rms of h * sqrt(S); noise at the offset itself, flicker
# included, through the mean of h * sqrt(S(f)), the ISF's dc term. That mean is taken for each device on
# its own and the devices add in power, because a PMOS that conducts where h > 0 and an NMOS that
# conducts where h < 0 are independent and must not cancel. Each device's dc term at its white level is
# already in the rms term and comes off. density is devices x phase points x frequencies, white is
# devices x phase points.
def device_phase_noise(frequency, sensitivity, density, white):
    sensitivity = np.asarray(sensitivity, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    white = np.asarray(white, dtype=float)
    if sensitivity.ndim != 1 or not len(sensitivity) or not np.all(np.isfinite(sensitivity)):
        raise InputError("the sensitivity must be a finite value a phase point")
    if density.shape != (len(white), len(sensitivity), len(frequency)) or white.shape != density.shape[:2]:
        raise InputError(f"noise densities of shape {density.shape} and white levels of shape {white.shape} do not "
                         f"match {len(sensitivity)} phase points and {len(frequency)} frequencies")
    if not len(white):
        raise InputError("no device to take noise from")
    for name, values in (("noise density", density), ("white level", white)):
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise InputError(f"a {name} is negative or not finite")

    white_term = np.mean(sensitivity ** 2 * white, axis=1)
    dc_white = np.mean(sensitivity * np.sqrt(white), axis=1) ** 2
    dc_term = np.mean(sensitivity[None, :, None] * np.sqrt(density), axis=1) ** 2
    flicker_term = dc_term - dc_white[:, None]
    spectrum = (white_term[:, None] + flicker_term) / (2 * (2 * np.pi * frequency) ** 2)
    return spectrum, white_term, flicker_term


def ring_phase_noise(frequency, sensitivity, density, white):
    spectrum, white_term, flicker_term = device_phase_noise(frequency, sensitivity, density, white)
    return spectrum.sum(axis=0), float(white_term.sum()), flicker_term.sum(axis=0)


# offset below which the upconverted flicker noise exceeds the white noise: the 1/f^3 corner
def flicker_corner(frequency, white_term, flicker_term):
    excess = np.log(np.asarray(flicker_term, dtype=float).clip(min=1e-300) / white_term)
    if excess[0] <= 0:
        return float(frequency[0])
    if excess[-1] > 0:
        return float(frequency[-1])
    k = int(np.nonzero(excess <= 0)[0][0])
    span = np.log(frequency[k] / frequency[k - 1])
    return float(frequency[k - 1] * np.exp(span * excess[k - 1] / (excess[k - 1] - excess[k])))


def single_sideband(spectrum_rad2):
    return 10 * np.log10(np.asarray(spectrum_rad2) / 2)


def integrate(frequency, spectrum, low=LOW_HZ, high=HIGH_HZ):
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise InputError("the spectrum does not cover the integration band")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    logf = np.log(frequency[inside])
    values = spectrum[inside] * frequency[inside]
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(logf)))


def jitter_s(frequency, spectrum, carrier):
    return math.sqrt(integrate(frequency, spectrum)) / (2 * math.pi * carrier)


# noise of a current that flows a fraction of each reference cycle: slow noise is scaled by the mean
# of the gate and keeps its spectrum, white noise by the fraction itself
def gated(density, white, on_fraction):
    return on_fraction ** 2 * np.asarray(density) + (on_fraction - on_fraction ** 2) * white


# gate-line sensitivities from three settled runs at one control voltage: unstepped, a current into
# the n line and a current into the p line. Each run is (frequency, n line voltage, p line voltage).
# A step of either line may move the other, so the two steps are solved together.
def line_sensitivities(base, n_step, p_step, least=1e-4):
    runs = [tuple(_number(value, "line run") for value in run) for run in (base, n_step, p_step)]
    for run in runs:
        if len(run) != 3:
            raise InputError("a line run is a frequency and two line voltages")
        if run[0] <= 0:
            raise InputError("a line run has no positive frequency")
    (f0, n0, p0), (f1, n1, p1), (f2, n2, p2) = runs
    steps = np.array([[n1 - n0, p1 - p0], [n2 - n0, p2 - p0]])
    changes = np.array([f1 - f0, f2 - f0])
    if abs(steps[0, 0]) < least or abs(steps[1, 1]) < least:
        raise InputError(f"a line moved less than {least * 1e3:g} mV under its own step")
    if abs(np.linalg.det(steps)) < 0.1 * abs(steps[0, 0] * steps[1, 1]):
        raise InputError("the two line steps are not independent")
    kn, kp = np.linalg.solve(steps, changes)
    return float(kn), float(kp)


# frequency from two edge times a number of cycles apart, and the change between an earlier and a
# later window as the settle error
def settled_frequency(early, late, cycles):
    early_f = cycles / (_number(early[1], "edge") - _number(early[0], "edge"))
    late_f = cycles / (_number(late[1], "edge") - _number(late[0], "edge"))
    if early_f <= 0 or late_f <= 0:
        raise InputError("edge times out of order")
    return late_f, late_f / early_f - 1


# timing noise of an edge from the noise current into one node during its transition. The charge
# gathered over the transition time tau = vdd / slew moves the crossing by q / (C * slew). Its white
# part is new at every edge, so it folds into the band as tau * S_w / (f_edge * I^2); its slow excess
# over the white level is common to the whole window, tau^2 * S(f) / I^2. s^2/Hz.
def edge_timing_noise(density, white, capacitance, slew, vdd, edge_rate):
    for name, value in (("capacitance", capacitance), ("slew", slew), ("vdd", vdd), ("edge rate", edge_rate)):
        if not _number(value, name) > 0:
            raise InputError(f"{name} must be positive")
    density = np.asarray(density, dtype=float)
    tau = vdd / slew
    drive = capacitance * slew
    return (tau ** 2 * np.clip(density - white, 0, None) + tau * white / edge_rate) / drive ** 2


# every node of a path that crosses half the supply between its input edge and its output edge, with
# its slew and the voltage of every saved node at that moment
def crossing_states(table, nodes, input_node, output_node, vdd, after=0.0, rising=True, voltages=None):
    time = table["time"]
    threshold = vdd / 2
    out_times, out_rising = crossings(time, vector(table, output_node), threshold)
    out_times = out_times[(out_rising == rising) & (out_times > after)]
    if not len(out_times):
        raise InputError(f"no {'rising' if rising else 'falling'} edge of {output_node} after {after:.3g} s")
    end = float(out_times[0])
    in_times, _ = crossings(time, vector(table, input_node), threshold)
    in_times = in_times[in_times < end]
    if not len(in_times):
        raise InputError(f"no edge of {input_node} before the edge of {output_node}")
    start = float(in_times[-1])

    states = []
    for node in nodes:
        wave = vector(table, node)
        times, _ = crossings(time, wave, threshold)
        for moment in times[(times > start) & (times <= end * (1 + 1e-12))]:
            k = int(np.searchsorted(time, moment))
            slew = abs(wave[k] - wave[k - 1]) / (time[k] - time[k - 1])
            held = {other: float(np.interp(moment, time, vector(table, other))) for other in voltages or nodes}
            states.append({"node": node, "time_s": float(moment), "slew_v_per_s": float(slew), "voltages": held})
    if not any(state["node"] == output_node for state in states):
        raise InputError(f"{output_node} is not among the nodes of its own path")
    return {"start_s": start, "end_s": end, "states": states}


# output phase noise, single-sided rad^2/Hz at the ring's frequency, by source. frequency_noise is the
# ring's frequency noise from the bias (Hz^2/Hz), pump_noise the pump's output current noise with both
# sources on (A^2/Hz), timing the edge timing noise of each edge source (s^2/Hz).
def shaped_sources(frequency, loop, carrier, ring_free, frequency_noise, pump_noise, pump_white, on_fraction,
                   temperature_k, timing):
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    gain = open_loop_gain(loop, frequency)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(closed_loop_gain(loop, frequency)) ** 2

    c1, c2, r = loop.c1, loop.c2, loop.r
    divider = np.abs((1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))) ** 2
    reference_phase = (2 * np.pi * loop.fref) ** 2

    shaped = {
        "ring": ring_free * high_pass,
        "bias": np.asarray(frequency_noise) / frequency ** 2 * high_pass,
        "pump": gated(pump_noise, pump_white, on_fraction) * (2 * np.pi / loop.icp) ** 2 * low_pass,
        "resistor": 4 * BOLTZMANN * temperature_k * r * divider * (loop.kvco / frequency) ** 2 * high_pass,
    }
    for name in REFERENCE_SIDE:
        shaped[name] = reference_phase * np.asarray(timing[name]) * low_pass
    shaped["buffer"] = (2 * np.pi * carrier) ** 2 * np.asarray(timing["buffer"]) * np.ones_like(frequency)
    return shaped


# ngspice names a contribution onoise.<device>.<part> for BSIM4 and onoise_<device>_<part> for resistors.
# A vector that has parts of its own (1overf, id, thermal, ...) is a device's total.
def device_totals(names):
    names = [name for name in names if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    found = set(names)

    def part(name):
        return any(name.rsplit(mark, 1)[0] in found for mark in "._" if mark in name[len("onoise_"):])

    return [name for name in names if not part(name)]


def device_part(table, total, part):
    for mark in "._":
        if f"{total}{mark}{part}" in table:
            return table[f"{total}{mark}{part}"]
    return None


# each device's share of a noise run's output (V^2/Hz), from ngspice's contributions by device. The
# devices must add up to the run's output in power, so a device left out or read twice fails.
def device_contributions(table, tolerance=1e-3):
    totals = device_totals(table)
    if not totals:
        raise InputError("the noise run holds no contributions by device")
    if "onoise_spectrum" not in table:
        raise InputError("the noise run holds no onoise_spectrum to check its devices against")
    if any(np.any(np.asarray(table[name]) < 0) for name in [*totals, "onoise_spectrum"]):
        raise InputError("the noise run holds a negative density")
    found = {name[len("onoise."):]: np.asarray(table[name], dtype=float) ** 2 for name in totals}
    output = np.asarray(table["onoise_spectrum"], dtype=float) ** 2
    if np.any(np.abs(sum(found.values()) - output) > tolerance * output):
        raise InputError("the contributions by device do not add up to the run's output")
    return found


# one ring noise run: its frequencies, and the density (V^2/Hz) of each listed device vector in order
def read_contributions(path, vectors):
    table = read_table(path)
    expected = ["frequency", "onoise_spectrum", *vectors]
    if list(table) != expected:
        missing = [name for name in expected if name not in table]
        raise InputError(f"{path} does not hold the listed devices"
                         + (f"; it lacks {', '.join(missing[:3])}" if missing else ""))
    found = device_contributions(table)
    frequency = table["frequency"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path} holds frequencies that do not rise")
    return frequency, np.array([found[name[len("onoise."):]] for name in vectors])


def read_spectrum(path):
    path = Path(path)
    rows = []
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise InputError(f"{path}:{number} is not a frequency and a density")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise InputError(f"{path}:{number} is not numeric") from None
    if len(rows) < 3:
        raise InputError(f"{path} holds fewer than three points")
    data = np.array(rows)
    if np.any(~np.isfinite(data)) or np.any(data <= 0):
        raise InputError(f"{path} holds a value that is not positive and finite")
    # ngspice writes noise densities per root hertz
    return data[:, 0], data[:, 1] ** 2


def log_values_from_text(text, names, where="the output"):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if not match:
            raise InputError(f"no value for {name} in {where}")
        found[name] = float(match[1])
    return found


def log_values(paths, names):
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    if not paths:
        raise InputError("no simulator log to read")
    text = "\n".join(Path(path).read_text() for path in paths)
    return log_values_from_text(text, names, ", ".join(map(str, paths)))


def edge_timing(run, vdd, rates, frequency):
    timing = {name: np.zeros_like(frequency) for name in rates}
    paths = sorted(run.glob("edges_*.json"))
    if not paths:
        raise InputError(f"no edge states in {run}")
    for path in paths:
        table = path.stem[len("edges_"):]
        states = json.loads(path.read_text())["states"]
        capacitance = log_values(sorted(run.glob(f"edge_noise_{table}*.log")),
                                 [f"cap_edge_{table}_{k}" for k in range(len(states))])
        for k, state in enumerate(states):
            if state["source"] not in rates:
                raise InputError(f"{path} names an unknown source {state['source']}")
            noise_frequency, density = read_spectrum(run / f"edge_noise_{table}_{k}.txt")
            timing[state["source"]] += edge_timing_noise(
                log_interpolate(noise_frequency, density, frequency), density[-1],
                abs(capacitance[f"cap_edge_{table}_{k}"]), state["slew_v_per_s"], vdd, rates[state["source"]])
    for name, values in timing.items():
        if not np.any(values > 0):
            raise InputError(f"no edge of the {name} path was found")
    return timing


def estimate(run, parameters, vdd, carrier, on_time):
    run = Path(run)
    plan = json.loads((run / "plan.json").read_text())
    ring = plan["ring"]
    charge = plan["charge_c"]
    phases = len(json.loads((run / "points.json").read_text())["points"])

    reference = read_table(run / "reference.txt")
    measured = []
    for deck in sorted({kick["deck"] for kick in plan["schedule"]}):
        kicked = read_table(run / f"kicked_{deck}.txt")
        schedule = [kick for kick in plan["schedule"] if kick["deck"] == deck]
        measured += sensitivities(reference, kicked, schedule, charge, vdd, ring, plan["width_s"])

    names = [f"cap_{j}_{i}" for j in range(phases) for i in range(len(ring))]
    capacitance = log_values(sorted(run.glob("ring_noise_*.log")), names)

    vectors = read_devices(run)
    grid = np.arange(phases) / phases
    frequency = np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), 1201)
    ring_devices = np.zeros((len(vectors), len(frequency)))
    nodes = []
    white_total, flicker_total = 0.0, 0.0
    for i, node in enumerate(ring):
        samples = [m for m in measured if m["node"] == node]
        phase = np.array([m["phase"] for m in samples])
        sensitivity = periodic_interpolation(phase, [m["rad_per_c"] for m in samples], grid)
        spectra = [read_contributions(run / f"ring_noise_{j}_{i}.txt", vectors) for j in range(phases)]
        own = spectra[0][0]
        if any(len(f) != len(own) or np.any(f != own) for f, _ in spectra):
            raise InputError(f"the noise spectra of {node} are not at the same frequencies")

        # devices x phase points x frequencies
        density = np.stack([contributions for _, contributions in spectra], axis=1)
        white = density[:, :, -1]
        fine = log_interpolate(own, np.clip(density, 1e-300, None), frequency)
        spectrum, _, _ = device_phase_noise(frequency, sensitivity, fine, white)
        ring_devices += 2 * spectrum
        _, white_term, flicker_term = ring_phase_noise(own, sensitivity, density, white)
        white_total = white_total + white_term
        flicker_total = flicker_total + flicker_term

        q_max = float(np.mean([abs(capacitance[f"cap_{j}_{i}"]) for j in range(phases)])) * vdd
        isf = np.array([m["rad_per_c"] for m in samples]) * q_max
        nodes.append({"node": node, "q_max_c": q_max, "isf_rms": float(np.sqrt(np.mean(isf ** 2))),
                      "isf_dc": float(np.mean(isf)), "samples": [(float(p), float(v)) for p, v in zip(phase, isf)]})
    ring_free = ring_devices.sum(axis=0)

    # the bias deck's output is the ring's frequency in volts, Kn * v(n line) + Kp * v(p line)
    bias = read_table(run / "bias_noise.txt")
    bias_frequency = bias["frequency"]
    frequency_noise = log_interpolate(bias_frequency, vector(bias, "onoise_spectrum") ** 2, frequency)
    devices = {name: log_interpolate(bias_frequency, np.clip(value, 1e-300, None), frequency)
               for name, value in device_contributions(bias).items()}
    flicker = sum(log_interpolate(bias_frequency, np.clip(part ** 2, 1e-300, None), frequency)
                  for part in (device_part(bias, f"onoise.{name}", "1overf") for name in devices) if part is not None)

    pump_frequency, pump_density = read_spectrum(run / "pump_noise.txt")
    pump_noise = log_interpolate(pump_frequency, pump_density, frequency)

    band, _, kvco_table = operating_point(parameters)
    n = round(carrier / float(parameters["fref_hz"]))
    loop = loop_at(parameters, kvco_table, n)
    rates = {name: float(parameters["fref_hz"]) for name in REFERENCE_SIDE}
    rates["buffer"] = carrier
    timing = edge_timing(run, vdd, rates, frequency)
    temperature = float(parameters["temp_c"]) + 273.15
    on_fraction = on_time * float(parameters["fref_hz"])
    if not 0 < on_fraction < 1:
        raise InputError(f"the pump's on time {on_time:.3g} s is not a fraction of a reference cycle")
    shaped = shaped_sources(frequency, loop, carrier, ring_free, frequency_noise, pump_noise, pump_density[-1],
                            on_fraction, temperature, timing)

    high_pass = np.abs(1 / (1 + open_loop_gain(loop, frequency))) ** 2
    bias_devices = {name: value / frequency ** 2 * high_pass for name, value in devices.items()}
    bias_flicker = flicker / frequency ** 2 * high_pass
    ring_by_device = {vector[len("onoise."):]: spectrum * high_pass for vector, spectrum in zip(vectors, ring_devices)}

    return {"frequency": frequency, "shaped": shaped, "ring_free": ring_free, "nodes": nodes, "n": n,
            "band": band, "corner_hz": flicker_corner(own, white_total, flicker_total), "loop": loop,
            "bias_devices": bias_devices, "bias_flicker": bias_flicker, "ring_devices": ring_by_device}


def figures(result, carrier):
    frequency, shaped = result["frequency"], result["shaped"]
    by_source = {name: jitter_s(frequency, shaped[name], carrier) for name in SOURCES}
    total = jitter_s(frequency, sum(shaped[name] for name in SOURCES), carrier)
    free = result["ring_free"]
    return total, by_source, float(single_sideband(np.interp(1e6, frequency, free)))


# each source's share of the integrated phase noise, largest first; the shares add up to 100%
def share_table(by_source):
    if not by_source:
        raise InputError("no source to share out")
    power = {name: _number(value, name) ** 2 for name, value in by_source.items()}
    total = sum(power.values())
    if not total > 0:
        raise InputError("every source is zero")
    rows = sorted(power, key=lambda name: (-power[name], name))
    return [(name, math.sqrt(power[name]), 100 * power[name] / total) for name in rows]


# the devices that give the most of the bias term, as percentages of its integrated phase noise
def device_shares(frequency, devices, carrier, count=6):
    jitter = {name: jitter_s(frequency, spectrum, carrier) for name, spectrum in devices.items()}
    total = sum(value ** 2 for value in jitter.values())
    if not total > 0:
        raise InputError("the bias devices give no noise")
    ranked = sorted(jitter, key=lambda name: (-jitter[name], name))[:count]
    return [(device_name(name), 100 * jitter[name] ** 2 / total) for name in ranked]


# a device inside a subcircuit is named kind.path.name, and a kit device adds its model's own instance
def device_name(name):
    parts = name.split(".")
    if len(parts) == 1:
        return name
    return ".".join(part for part in parts[1:] if "__" not in part)


# the device vectors of a noise run, as the ring noise decks are to write them
def write_devices(run, names_table):
    table = read_table(names_table)
    vectors = device_totals(table)
    device_contributions(table)
    (Path(run) / "devices.json").write_text(json.dumps({"vectors": vectors}, indent=1))
    return vectors


def read_devices(run):
    path = Path(run) / "devices.json"
    try:
        vectors = json.loads(path.read_text())["vectors"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"cannot read the device list {path}: {error}") from None
    if not isinstance(vectors, list) or not vectors or not all(isinstance(v, str) for v in vectors):
        raise InputError(f"{path} lists no devices")
    if device_totals(vectors) != vectors:
        raise InputError(f"{path} lists a part of a device, or a vector that is not a device")
    return vectors


def write_isf(path, nodes):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "phase", "isf", "q_max_c"])
        for node in nodes:
            for phase, value in sorted(node["samples"]):
                writer.writerow([node["node"], f"{phase:.5f}", f"{value:.5g}", f"{node['q_max_c']:.5g}"])


def write_csv(path, frequency, shaped, ring_free, carrier):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *(f"{name}_dbc_hz" for name in SOURCES), "total_dbc_hz", "ring_free_dbc_hz",
                         "carrier_hz"])
        total = sum(shaped[name] for name in SOURCES)
        for k, f in enumerate(frequency):
            writer.writerow([f"{f:.6g}", *(f"{single_sideband(shaped[name][k]):.3f}" for name in SOURCES),
                             f"{single_sideband(total[k]):.3f}", f"{single_sideband(ring_free[k]):.3f}", f"{carrier:.6g}"])


# command line

# internal nodes of a cell; with gates_only, those that drive a transistor's gate, which leaves out the
# nodes inside a series stack
def netlist_nodes(netlist, cell, gates_only=False):
    nodes = cell_nodes(Path(netlist).read_text(), cell, gates_only)
    if nodes is None:
        raise InputError(f"no subcircuit {cell} in {netlist}")
    if not nodes:
        raise InputError(f"{cell} has no internal node")
    return nodes


def cell_nodes(text, cell, gates_only=False):
    text = text.replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        return None
    ports = set(word.lower() for word in match[1].split() if "=" not in word)
    return [node for node in element_nodes(match[2], gates_only) if node not in ports]


def element_nodes(text, gates_only=False):
    nodes = []
    for line in text.replace("\n+", " ").split("\n"):
        line = re.sub(r"\w+\s*=\s*('[^']*'|\{[^}]*\}|\S+)", " ", line)
        line = re.sub(r"\(.*\)|\{[^}]*\}", " ", line)
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        transistor = kind == "m" or (kind == "x" and len(words) == 6 and "fet" in words[-1].lower())
        if gates_only:
            terminals = words[2:3] if transistor else []
        elif kind == "x":
            terminals = words[1:-1]
        elif kind in "rclvibefgh":
            terminals = words[1:3]
        elif kind == "m":
            terminals = words[1:5]
        else:
            continue
        for node in terminals:
            node = node.lower()
            if node not in ("0", "gnd") and node not in nodes:
                nodes.append(node)
    return nodes


# every node of a bench circuit: its own nets, then each instance's internal nodes as ngspice names them
def circuit_nodes(netlist, circuit):
    library = Path(netlist).read_text()
    text = Path(circuit).read_text()
    if re.search(r"(?im)^\.subckt", text):
        raise InputError(f"{circuit} defines a subcircuit; a bench circuit holds instances only")
    nodes = element_nodes(text)
    for line in text.replace("\n+", " ").split("\n"):
        words = re.sub(r"\w+\s*=\s*\S+", " ", line).split()
        if len(words) < 2 or words[0][0].lower() != "x":
            continue
        inner = cell_nodes(library, words[-1])
        if inner is None:
            raise InputError(f"no subcircuit {words[-1]} in {netlist} for {words[0]}")
        nodes += [f"{words[0].lower()}.{node}" for node in inner]
    if not nodes:
        raise InputError(f"{circuit} has no node")
    return nodes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.jitter")
    commands = parser.add_subparsers(dest="command", required=True)

    point = commands.add_parser("point", help="band and vctrl for a frequency from the parameter file")
    point.add_argument("parameters")
    point.add_argument("--frequency", type=float, default=TARGET_HZ)

    nodes = commands.add_parser("nodes", help="internal nodes of a cell in a netlist")
    nodes.add_argument("netlist")
    nodes.add_argument("--cell", default="vco")
    nodes.add_argument("--instance", default="xvco")
    nodes.add_argument("--gates", action="store_true", help="only the nodes that drive a gate")

    circuit = commands.add_parser("circuit", help="every node of a bench circuit, instances' inner nodes included")
    circuit.add_argument("netlist")
    circuit.add_argument("circuit")

    plan = commands.add_parser("plan", help="ring nodes from a short run and the kick times")
    plan.add_argument("run")
    plan.add_argument("--vdd", type=float, required=True)
    plan.add_argument("--period", type=float, required=True, help="expected ring period, s")
    plan.add_argument("--first", type=float, required=True, help="time of the first kick, s")
    plan.add_argument("--kicks", type=int, default=20)
    plan.add_argument("--decks", type=int, default=1, help="kicked runs that share the kicks")
    plan.add_argument("--charge", type=float, default=2e-15)
    plan.add_argument("--width", type=float, default=20e-12)
    plan.add_argument("nodes", nargs="+")

    points = commands.add_parser("points", help="bias nodes and the noise phase points from the reference run")
    points.add_argument("run")
    points.add_argument("--vdd", type=float, required=True)
    points.add_argument("--phases", type=int, default=24)
    points.add_argument("nodes", nargs="+")

    state = commands.add_parser("state", help="node voltages of one moment of a run, or of an operating point")
    state.add_argument("run")
    source = state.add_mutually_exclusive_group(required=True)
    source.add_argument("--op", help="an operating point's table in the run folder")
    source.add_argument("--table", help="a waveform table in the run folder, read at --time")
    state.add_argument("--time", type=float)
    state.add_argument("--under", help="only the nodes of this instance")

    check = commands.add_parser("op-check", help="each phase point's operating point against the running ring")
    check.add_argument("run")
    check.add_argument("--count", type=int, default=6, help="free nodes listed")
    check.add_argument("--forced", nargs="*", default=[], help="nodes forced beside the ring")

    devices = commands.add_parser("devices", help="the device vectors of a noise run, written to devices.json")
    devices.add_argument("run")
    devices.add_argument("table", help="a noise run's table of every vector, in the run folder")

    value = commands.add_parser("value", help="one figure of the parameter file")
    value.add_argument("parameters")
    value.add_argument("key")

    settle = commands.add_parser("settle", help="frequency and settle error from two seven-cycle windows")
    settle.add_argument("--early", type=float, nargs=2, required=True)
    settle.add_argument("--late", type=float, nargs=2, required=True)
    settle.add_argument("--cycles", type=int, default=7)

    lines = commands.add_parser("lines", help="gate-line sensitivities from three settled runs")
    for name in ("base", "n-step", "p-step"):
        lines.add_argument(f"--{name}", type=float, nargs=3, required=True, metavar=("HZ", "VN", "VP"))

    edges = commands.add_parser("edges", help="node states at each crossing of the edge paths in a run")
    edges.add_argument("run")
    edges.add_argument("--vdd", type=float, required=True)
    edges.add_argument("--table", required=True, help="waveform file in the run folder")
    edges.add_argument("--name", required=True, help="name of the edge noise deck")
    edges.add_argument("--after", type=float, required=True, help="time after which the output edge is read, s")
    edges.add_argument("--path", nargs=4, action="append", required=True, metavar=("SOURCE", "INPUT", "OUTPUT", "NODES"),
                       help="a source, its input and output nodes, and its own nodes joined by commas")
    edges.add_argument("nodes", nargs="+")

    run = commands.add_parser("estimate", help="phase noise and jitter from the runs in a folder")
    run.add_argument("run")
    run.add_argument("parameters")
    run.add_argument("--vdd", type=float, required=True)
    run.add_argument("--frequency", type=float, required=True, help="measured ring frequency, Hz")
    run.add_argument("--on-time", type=float, required=True, help="time both pump sources conduct in lock, s")
    run.add_argument("--csv", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "point":
            band, vctrl, kvco = operating_point(read_parameters(args.parameters), args.frequency)
            print(f"band = {band}\nvctrl_v = {vctrl:.6g}\nkvco_hz_per_v = {kvco:.6g}")
        elif args.command == "nodes":
            print(" ".join(f"{args.instance}.{node}" for node in netlist_nodes(args.netlist, args.cell, args.gates)))
        elif args.command == "circuit":
            print(" ".join(circuit_nodes(args.netlist, args.circuit)))
        elif args.command == "plan":
            return _plan(args)
        elif args.command == "op-check":
            return _op_check(args)
        elif args.command == "state":
            return _state(args)
        elif args.command == "points":
            return _points(args)
        elif args.command == "devices":
            vectors = write_devices(args.run, Path(args.run) / args.table)
            print(f"device_count = {len(vectors)}")
            print("devices " + " ".join(vectors))
        elif args.command == "value":
            parameters = read_parameters(args.parameters)
            if args.key not in parameters:
                raise InputError(f"no {args.key} in {args.parameters}")
            print(f"{args.key} = {_number(parameters[args.key], args.key):.6g}")
        elif args.command == "settle":
            frequency, error = settled_frequency(args.early, args.late, args.cycles)
            print(f"{frequency:.9g} {error:.6g}")
        elif args.command == "lines":
            kn, kp = line_sensitivities(args.base, args.n_step, args.p_step)
            print(f"kn_hz_per_v = {kn:.6g}\nkp_hz_per_v = {kp:.6g}")
        elif args.command == "edges":
            return _edges(args)
        else:
            return _estimate(args)
    except (InputError, OSError, KeyError, json.JSONDecodeError, ValueError) as error:
        print(f"model.jitter: {error}", file=sys.stderr)
        return 1
    return 0


def _plan(args):
    folder = Path(args.run)
    ring = ring_nodes(read_table(folder / "trim_low.txt"), args.nodes, args.vdd)
    schedule = kick_schedule(ring, args.kicks, args.first, args.period, args.decks)
    found = {"ring": ring, "schedule": schedule, "charge_c": args.charge, "width_s": args.width}
    (folder / "plan.json").write_text(json.dumps(found, indent=1))

    spacing = kick_spacing(len(ring), args.kicks)
    last = max(kick["centre_s"] for kick in schedule)
    print(f"end_s {last + (spacing + 0.2) * args.period:.9g}")
    print("ring " + " ".join(ring))
    peak = 2 * args.charge / args.width
    for deck in sorted({kick["deck"] for kick in schedule}):
        for node in ring:
            corners = ["0 0"]
            for kick in schedule:
                if kick["node"] == node and kick["deck"] == deck:
                    start = kick["centre_s"] - args.width / 2
                    corners += [f"{start:.6e} 0", f"{kick['centre_s']:.6e} {peak:.6e}",
                                f"{start + args.width:.6e} 0"]
            print(f"kick {deck} {node} " + " ".join(corners))
    return 0


def _points(args):
    folder = Path(args.run)
    plan = json.loads((folder / "plan.json").read_text())
    table = read_table(folder / "reference.txt")
    found = phase_points(table, args.nodes, plan["ring"], args.vdd, args.phases)
    found["ring"] = plan["ring"]
    found["states"] = node_states(table, found["times_s"])
    (folder / "points.json").write_text(json.dumps(found, indent=1))
    print(f"period_s {found['period_s']:.9g}")
    for node, value in found["quiet"].items():
        print(f"quiet {node} {value:.6g}")
    for j, voltages in enumerate(found["points"]):
        print(f"point {j} " + " ".join(f"{v:.6g}" for v in voltages))
    for j, state in enumerate(found["states"]):
        print(f"state {j} " + " ".join(f"{node} {value:.6g}" for node, value in state.items()))
    return 0


def _state(args):
    folder = Path(args.run)
    if args.op:
        if args.time is not None:
            raise InputError("an operating point has no time")
        found = read_operating_point(folder / args.op)
    else:
        if args.time is None:
            raise InputError("a waveform table is read at --time")
        found = node_states(read_table(folder / args.table), [args.time])[0]
    if args.under:
        found = {node: value for node, value in found.items() if node.startswith(args.under.lower() + ".")}
    if not found:
        raise InputError(f"no node{' of ' + args.under if args.under else ''} in the state")
    print(" ".join(f"{node} {value:.6g}" for node, value in found.items()))
    return 0


def _op_check(args):
    folder = Path(args.run)
    try:
        found = json.loads((folder / "points.json").read_text())
        states, ring, quiet = found["states"], found["ring"], found["quiet"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"cannot read the phase points of {folder}: {error}") from None
    solved = [read_operating_point(folder / f"ring_op_{j}.txt") for j in range(len(states))]
    groups = point_errors(states, solved, set(ring) | {node.lower() for node in args.forced}, set(quiet))
    for group in ("forced", "held"):
        if not groups[group]:
            raise InputError(f"no {group} node to compare")
    for group, errors in groups.items():
        print(f"op_{group}_max_mv = {1e3 * abs(worst_errors(errors, 1)[0][1][0]):.4g}")
    print("operating point less the running ring, largest by group (mV, phase point)")
    for group, errors in groups.items():
        for node, (error, j) in worst_errors(errors, args.count if group == "free_xvco" else 1):
            print(f"  {group:<14} {node:<24} {1e3 * error:>+9.4g} {j:>4d}")
    return 0


def _edges(args):
    folder = Path(args.run)
    table = read_table(folder / args.table)
    states, seen = [], set()
    for source, input_node, output_node, own in args.path:
        if source not in SOURCES:
            raise InputError(f"{source} is not a noise source")
        own = own.split(",")
        if any(node not in args.nodes for node in own):
            raise InputError(f"the {source} path names a node that is not forced")
        found = crossing_states(table, own, input_node, output_node, args.vdd, args.after, voltages=args.nodes)
        for state in found["states"]:
            key = (state["node"], round(state["time_s"] * 1e15))
            if key not in seen:
                seen.add(key)
                states.append(dict(state, source=source))
    (folder / f"edges_{args.name}.json").write_text(json.dumps({"nodes": args.nodes, "states": states}, indent=1))
    for k, state in enumerate(states):
        values = " ".join(f"{state['voltages'][node]:.6g}" for node in args.nodes)
        print(f"state {k} {state['source']} {args.nodes.index(state['node'])} {values}")
    return 0


def _estimate(args):
    parameters = read_parameters(args.parameters)
    for name in ("frequency", "on_time", "vdd"):
        if not getattr(args, name) > 0:
            raise InputError(f"--{name.replace('_', '-')} must be positive")
    result = estimate(args.run, parameters, args.vdd, args.frequency, args.on_time)
    total, by_source, ring_1mhz = figures(result, args.frequency)
    write_csv(args.csv, result["frequency"], result["shaped"], result["ring_free"], args.frequency)
    write_isf(Path(args.run) / "isf.csv", result["nodes"])

    print(f"jitter_ps = {total * 1e12:.4g}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {by_source[name] * 1e12:.4g}")
    print("jitter by source, 10 kHz to 25 MHz (model estimate)")
    print(f"  {'source':<10} {'ps rms':>8} {'share %':>8}")
    for name, value, share in share_table(by_source):
        print(f"  {name:<10} {value * 1e12:>8.3g} {share:>8.3g}")
    print(f"  {'total':<10} {total * 1e12:>8.3g} {100:>8.3g}")
    frequency = result["frequency"]
    bias = jitter_s(frequency, result["shaped"]["bias"], args.frequency)
    flicker = jitter_s(frequency, result["bias_flicker"], args.frequency)
    print(f"jitter_bias_flicker_pct = {100 * flicker ** 2 / bias ** 2:.3g}")
    print("bias term by device (share of its power)")
    for name, share in device_shares(frequency, result["bias_devices"], args.frequency):
        print(f"  {name:<24} {share:>6.3g} %")
    print("ring term by device (share of its power)")
    for name, share in device_shares(frequency, result["ring_devices"], args.frequency):
        print(f"  {name:<24} {share:>6.3g} %")
    print(f"ring_free_dbc_hz_1mhz = {ring_1mhz:.4g}")
    print(f"ring_flicker_corner_mhz = {result['corner_hz'] / 1e6:.4g}")
    for node in result["nodes"]:
        name = node["node"].split(".")[-1]
        print(f"isf_rms_{name} = {node['isf_rms']:.4g}")
        print(f"isf_dc_{name} = {node['isf_dc']:.4g}")
        print(f"q_max_{name}_fc = {node['q_max_c'] * 1e15:.4g}")
    charge = json.loads((Path(args.run) / "plan.json").read_text())["charge_c"]
    print(f"kick_share_pct = {100 * charge / min(node['q_max_c'] for node in result['nodes']):.3g}")
    print(f"loop_n = {result['n']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
