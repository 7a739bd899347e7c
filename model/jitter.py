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

# in-band floor of reference, PFD and divider, as the normalised PLL figure of merit
# (L_out = FOM + 10 log fref + 20 log N); an assumed value, not a simulation
FLOOR_FOM_DBC = -210.0

# edge jitter that the clock buffer adds, an allowance and not a simulation; kT/C of its 0.5 pF load
# over a 100 ps edge is below 0.01 ps
BUFFER_EDGE_JITTER_S = 0.1e-12

# time that both pump sources conduct in lock, the PFD's reset pulse at typical from the pump bench
PUMP_ON_TIME_S = 0.5e-9

SOURCES = ("ring", "bias", "pump", "resistor", "floor", "buffer")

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

def read_table(path):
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
    if len(rows) < 2:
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
    return {"period_s": cycle, "quiet": quiet, "points": points}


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


def log_interpolate(frequency, density, at):
    frequency, density, at = (np.asarray(v, dtype=float) for v in (frequency, density, at))
    if frequency[0] > at.min() * (1 + 1e-9) or frequency[-1] < at.max() * (1 - 1e-9):
        raise InputError("a noise spectrum does not cover the frequencies asked for")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


# Hajimiri's relations with a cyclostationary source. Noise near each harmonic of the ring, taken as the
# white level, reaches the phase through the rms of h * sqrt(S); noise at the offset itself, flicker
# included, through the mean of h * sqrt(S(f)), which is the ISF's dc term. density holds S(f) a phase
# point a row, white the level at the harmonics.
def ring_phase_noise(frequency, sensitivity, density, white):
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    density = np.asarray(density, dtype=float).reshape(len(sensitivity), -1)
    white_term = float(np.mean(sensitivity ** 2 * white))
    dc_white = float(np.mean(sensitivity * np.sqrt(white)) ** 2)
    dc_term = np.mean(sensitivity[:, None] * np.sqrt(density), axis=0) ** 2
    frequency = np.asarray(frequency, dtype=float)
    return (white_term - dc_white + dc_term) / (2 * (2 * np.pi * frequency) ** 2), white_term, dc_term - dc_white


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


# output phase noise, single-sided rad^2/Hz at the ring's frequency, by source
def shaped_sources(frequency, loop, carrier, ring_free, unit_noise, unit_white, unit_current, bias_gain,
                   kvco_measured, temperature_k, on_fraction):
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    gain = open_loop_gain(loop, frequency)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(closed_loop_gain(loop, frequency)) ** 2

    to_phase = (kvco_measured / frequency) ** 2
    c1, c2, r = loop.c1, loop.c2, loop.r
    divider = np.abs((1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))) ** 2
    alpha = loop.icp / unit_current
    fref = loop.fref

    return {
        "ring": ring_free * high_pass,
        "bias": unit_noise / bias_gain ** 2 * to_phase * high_pass,
        "pump": 2 * alpha ** 2 * gated(unit_noise, unit_white, on_fraction) * (2 * np.pi / loop.icp) ** 2 * low_pass,
        "resistor": 4 * BOLTZMANN * temperature_k * r * divider * (loop.kvco / frequency) ** 2 * high_pass,
        "floor": 2 * 10 ** ((FLOOR_FOM_DBC + 10 * math.log10(fref)) / 10) * low_pass,
        "buffer": np.full_like(frequency, 2 * (2 * np.pi * carrier) ** 2 * BUFFER_EDGE_JITTER_S ** 2 / carrier),
    }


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


def log_values(paths, names):
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    if not paths:
        raise InputError("no simulator log to read")
    text = "\n".join(Path(path).read_text() for path in paths)
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if not match:
            raise InputError(f"no value for {name} in {', '.join(map(str, paths))}")
        found[name] = float(match[1])
    return found


def estimate(run, parameters, vdd, kvco_measured, bias_gain, unit_current, carrier):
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

    grid = np.arange(phases) / phases
    frequency = np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), 1201)
    ring_free = np.zeros_like(frequency)
    nodes = []
    white_total, flicker_total = 0.0, 0.0
    for i, node in enumerate(ring):
        samples = [m for m in measured if m["node"] == node]
        phase = np.array([m["phase"] for m in samples])
        sensitivity = periodic_interpolation(phase, [m["rad_per_c"] for m in samples], grid)
        spectra = [read_spectrum(run / f"ring_noise_{j}_{i}.txt") for j in range(phases)]
        own = spectra[0][0]
        if any(len(f) != len(own) or np.any(f != own) for f, _ in spectra):
            raise InputError(f"the noise spectra of {node} are not at the same frequencies")
        white = np.array([density[-1] for _, density in spectra])
        spectrum, _, _ = ring_phase_noise(
            frequency, sensitivity, [log_interpolate(f, density, frequency) for f, density in spectra], white)
        ring_free += 2 * spectrum
        _, white_term, flicker_term = ring_phase_noise(own, sensitivity, [density for _, density in spectra], white)
        white_total = white_total + white_term
        flicker_total = flicker_total + flicker_term
        q_max = float(np.mean([abs(capacitance[f"cap_{j}_{i}"]) for j in range(phases)])) * vdd
        isf = np.array([m["rad_per_c"] for m in samples]) * q_max
        nodes.append({"node": node, "q_max_c": q_max, "isf_rms": float(np.sqrt(np.mean(isf ** 2))),
                      "isf_dc": float(np.mean(isf)), "samples": [(float(p), float(v)) for p, v in zip(phase, isf)]})

    bias_frequency, bias_density = read_spectrum(run / "bias_noise.txt")
    unit_noise = log_interpolate(bias_frequency, bias_density, frequency)

    band, _, kvco_table = operating_point(parameters)
    n = round(carrier / float(parameters["fref_hz"]))
    loop = loop_at(parameters, kvco_table, n)
    temperature = float(parameters["temp_c"]) + 273.15
    on_fraction = PUMP_ON_TIME_S * float(parameters["fref_hz"])
    shaped = shaped_sources(frequency, loop, carrier, ring_free, unit_noise, bias_density[-1], unit_current, bias_gain,
                            kvco_measured, temperature, on_fraction)

    return {"frequency": frequency, "shaped": shaped, "ring_free": ring_free, "nodes": nodes, "n": n,
            "band": band, "corner_hz": flicker_corner(own, white_total, flicker_total), "loop": loop}


def figures(result, carrier):
    frequency, shaped = result["frequency"], result["shaped"]
    by_source = {name: jitter_s(frequency, shaped[name], carrier) for name in SOURCES}
    total = jitter_s(frequency, sum(shaped[name] for name in SOURCES), carrier)
    free = result["ring_free"]
    return total, by_source, float(single_sideband(np.interp(1e6, frequency, free)))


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

def netlist_nodes(netlist, cell):
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise InputError(f"no subcircuit {cell} in {netlist}")
    ports = set(word.lower() for word in match[1].split() if "=" not in word)
    nodes = []
    for line in match[2].split("\n"):
        line = re.sub(r"\w+\s*=\s*('[^']*'|\{[^}]*\}|\S+)", " ", line)
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            terminals = words[1:-1]
        elif kind in "rcl":
            terminals = words[1:3]
        elif kind == "m":
            terminals = words[1:5]
        else:
            continue
        for node in terminals:
            node = node.lower()
            if node not in ports and node != "0" and node not in nodes:
                nodes.append(node)
    if not nodes:
        raise InputError(f"{cell} has no internal node")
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

    run = commands.add_parser("estimate", help="phase noise and jitter from the runs in a folder")
    run.add_argument("run")
    run.add_argument("parameters")
    run.add_argument("--vdd", type=float, required=True)
    run.add_argument("--kvco", type=float, required=True, help="measured Kvco at the point, Hz/V")
    run.add_argument("--gain", type=float, required=True, help="measured dI_unit/dvctrl, A/V")
    run.add_argument("--unit-current", type=float, required=True, help="measured I_unit, A")
    run.add_argument("--frequency", type=float, required=True, help="measured ring frequency, Hz")
    run.add_argument("--csv", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "point":
            band, vctrl, kvco = operating_point(read_parameters(args.parameters), args.frequency)
            print(f"band = {band}\nvctrl_v = {vctrl:.6g}\nkvco_hz_per_v = {kvco:.6g}")
        elif args.command == "nodes":
            print(" ".join(f"{args.instance}.{node}" for node in netlist_nodes(args.netlist, args.cell)))
        elif args.command == "plan":
            return _plan(args)
        elif args.command == "points":
            return _points(args)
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
    found = phase_points(read_table(folder / "reference.txt"), args.nodes, plan["ring"], args.vdd, args.phases)
    (folder / "points.json").write_text(json.dumps(found, indent=1))
    print(f"period_s {found['period_s']:.9g}")
    for node, value in found["quiet"].items():
        print(f"quiet {node} {value:.6g}")
    for j, voltages in enumerate(found["points"]):
        print(f"point {j} " + " ".join(f"{v:.6g}" for v in voltages))
    return 0


def _estimate(args):
    parameters = read_parameters(args.parameters)
    for name in ("kvco", "gain", "unit_current", "frequency"):
        if not getattr(args, name) > 0:
            raise InputError(f"--{name.replace('_', '-')} must be positive")
    result = estimate(args.run, parameters, args.vdd, args.kvco, args.gain, args.unit_current, args.frequency)
    total, by_source, ring_1mhz = figures(result, args.frequency)
    write_csv(args.csv, result["frequency"], result["shaped"], result["ring_free"], args.frequency)
    write_isf(Path(args.run) / "isf.csv", result["nodes"])

    print(f"jitter_ps = {total * 1e12:.4g}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {by_source[name] * 1e12:.4g}")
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
