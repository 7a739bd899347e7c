import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model.loop import BANDS, ParameterError, check_parameters

SOURCE = "fitted by model/fit.py from the block measurements of benches/model/measure.tcl (schematic)"
STEADY_TOLERANCE = 0.01
CHECK_DIVISOR = 5


class FitError(ValueError):
    pass


def read_blocks(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    blocks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name or not text.split():
            raise FitError(f"{path}:{number}: not 'name = values': {line!r}")
        if name == "corner":
            blocks[name] = text.strip()
            continue
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            raise FitError(f"{path}:{number}: {name} holds something that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: {name} is not finite")
        blocks[name] = values
    return blocks


def _field(blocks, name, count=None):
    if name not in blocks:
        raise FitError(f"no {name} in the block measurements")
    values = blocks[name]
    if count is not None and len(values) != count:
        raise FitError(f"{name} holds {len(values)} values, {count} expected")
    return values


def _one(blocks, name):
    return _field(blocks, name, 1)[0]


def pump_line(phase_errors, charges):
    phase_errors = np.asarray(phase_errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phase_errors.size != charges.size or phase_errors.size < 2:
        raise FitError("pump charges need at least two phase errors, one charge each")
    if np.ptp(phase_errors) <= 0:
        raise FitError("pump phase errors must differ")
    slope, intercept = np.polyfit(phase_errors, charges, 1)

    # a late fb edge must charge vctrl up
    if not slope > 0:
        raise FitError(f"pump charge falls with a later fb edge (slope {slope:g} A)")
    return float(slope), float(-intercept / slope)


def pump_lock_line(phase_errors, charges):
    # the line through runs around lock must reach zero charge among them, or it is not the gain at lock
    gain, offset = pump_line(phase_errors, charges)
    if not min(phase_errors) <= offset <= max(phase_errors):
        raise FitError(f"pump charge crosses zero at {offset * 1e12:.1f} ps, outside the phase errors "
                       f"{min(phase_errors) * 1e12:.1f} to {max(phase_errors) * 1e12:.1f} ps read around lock")
    return gain, offset


def pump_check(blocks):
    # the outer runs at lock again, at a fifth of their step
    errors = _field(blocks, "pump_phase_error_s")
    check_errors = _field(blocks, "pump_check_phase_error_s", 2)
    if check_errors != [errors[0], errors[-1]]:
        raise FitError("the pump's check must rerun the outer phase errors of the runs at lock")
    step, check_step = _one(blocks, "pump_step_s"), _one(blocks, "pump_check_step_s")
    if not (step > 0 and math.isclose(check_step * CHECK_DIVISOR, step, rel_tol=1e-3)):
        raise FitError(f"the pump's check ran at {check_step:g} s, not a fifth of the {step:g} s step")
    return pump_lock_line(check_errors, _field(blocks, "pump_check_charge_c", 2))


def gain_error_pct(gain, check):
    if not (math.isfinite(gain) and math.isfinite(check) and gain > 0 and check > 0):
        raise FitError(f"pump gains must be positive, got {gain!r} and {check!r}")
    return 100 * abs(gain / check - 1)


def filter_parts(frequency, top, control):
    omega = 2 * math.pi * frequency
    conductance_top, susceptance_top = top
    conductance_control, susceptance_control = control
    if not (conductance_top > 0 and conductance_control > 0 and susceptance_top > 0 and susceptance_control > 0):
        raise FitError("filter admittances must have positive real and imaginary parts")
    if abs(conductance_top / conductance_control - 1) > 0.01:
        raise FitError("the two filter nodes disagree on R by more than 1%")
    return 1 / conductance_top, susceptance_top / omega, susceptance_control / omega


def ring_start(run_rise, edges, tolerance=STEADY_TOLERANCE):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 12 or np.any(np.diff(edges) <= 0):
        raise FitError("ring start needs at least 12 rising edges in order")
    if edges[0] <= run_rise:
        raise FitError("the first clock edge comes before run rises")
    periods = np.diff(edges)
    final = np.median(periods[-8:])
    settled = np.abs(periods / final - 1) <= tolerance
    unsettled = np.nonzero(~settled)[0]
    first = 0 if unsettled.size == 0 else unsettled[-1] + 1
    if first > periods.size - 8:
        raise FitError("the ring is not steady within the measured edges")
    return float(edges[first] - run_rise)


def restart_latency(release, fb_edge, clock_edges, modulus):
    first, later = clock_edges
    period = (later - first) / modulus
    if not (period > 0 and fb_edge > release):
        raise FitError("divider restart edges out of order")
    return float(fb_edge - release - modulus * period)


def worst_leakage(leakages):
    leakages = np.asarray(leakages, dtype=float)
    if leakages.size == 0:
        raise FitError("no leakage values")
    return float(leakages[np.argmax(np.abs(leakages))])


def control_tau(taus):
    # the time-domain model takes the slowest control path measured, since a longer pole only adds peaking
    taus = np.asarray(taus, dtype=float)
    if taus.size == 0:
        raise FitError("no control time constant")
    if not np.all(taus > 0):
        raise FitError(f"control time constants must be positive, got {taus.tolist()}")
    return float(np.max(taus))


def supply_step(running, settled):
    # the loop sees the running ring's step first and the settled one once the floor filter has followed
    # the supply, so the model steps by whichever moves the ring more
    for value in (running, settled):
        if not math.isfinite(value):
            raise FitError(f"supply step {value!r} is not finite")
    return float(running if abs(running) >= abs(settled) else settled)


def band_curves(blocks, controls):
    # bands not simulated follow f proportional to m ** exponent from the nearest simulated band, with the
    # exponent from band 0 and band 15 at vmid
    measured = [int(band) for band in _field(blocks, "measured_bands")]
    if not measured or any(band < 0 or band >= BANDS for band in measured):
        raise FitError("measured_bands must name bands 0 to 15")
    curves = {band: _field(blocks, f"band_frequency_hz_{band}", len(controls)) for band in measured}
    end0, end15 = _field(blocks, "band_end_vmid_hz", 2)
    if not (end0 > 0 and end15 > end0):
        raise FitError("band 15 must run faster than band 0 at vmid")
    exponent = math.log(end15 / end0) / math.log((4 + BANDS - 1) / 4)
    bands = []
    for band in range(BANDS):
        nearest = min(measured, key=lambda other: (abs(other - band), other))
        scale = ((4 + band) / (4 + nearest)) ** exponent
        bands.append([frequency * scale for frequency in curves[nearest]])
    return sorted(measured), bands


def fit(blocks):
    controls = _field(blocks, "band_vctrl_v")
    measured, bands = band_curves(blocks, controls)
    gain, offset = pump_lock_line(_field(blocks, "pump_phase_error_s"), _field(blocks, "pump_charge_c"))
    r, c1, c2 = filter_parts(_one(blocks, "filter_frequency_hz"), _field(blocks, "filter_top_s", 2),
                             _field(blocks, "filter_control_s", 2))
    window_delays = _field(blocks, "window_delay_s", 2)
    if min(window_delays) <= 0:
        raise FitError("in_window delays must be positive")

    parameters = {
        "source": SOURCE,
        "corner": blocks.get("corner", "unknown"),
        "temp_c": _one(blocks, "temp_c"),
        "vdd_v": _one(blocks, "vdd_v"),
        "fref_hz": _one(blocks, "fref_hz"),
        "vmid_v": _one(blocks, "vmid_v"),
        "window_v": _field(blocks, "window_v", 2),
        "band_vctrl_v": controls,
        "band_frequency_hz": bands,
        "measured_bands": measured,
        "pump_gain_a": gain,
        "pump_offset_s": offset,
        "r_ohm": r,
        "c1_f": c1,
        "c2_f": c2,
        "window_s": min(window_delays),
        "standby_leakage_a": worst_leakage(_field(blocks, "leakage_a")),
        "divider_restart_s": restart_latency(_one(blocks, "restart_release_s"), _one(blocks, "restart_fb_s"),
                                             _field(blocks, "restart_clock_s", 2), _one(blocks, "restart_n")),
        "ring_start_s": ring_start(_one(blocks, "run_rise_s"), _field(blocks, "ring_start_edges_s")),
        "control_tau_s": control_tau(_field(blocks, "control_tau_s")),
        "control_target_hz": _field(blocks, "control_target_hz", len(_field(blocks, "control_tau_s"))),
        "control_taus_s": _field(blocks, "control_tau_s"),
        "standby_ua": _one(blocks, "standby_supply_a") * 1e6,
        "unit_current_vctrl_v": _field(blocks, "unit_current_vctrl_v"),
        "unit_current_a": _field(blocks, "unit_current_a"),
    }
    if any(name.startswith("pump_check_") for name in blocks):
        check_gain, check_offset = pump_check(blocks)
        parameters["pump_check_gain_a"] = check_gain
        parameters["pump_check_offset_s"] = check_offset
        parameters["pump_gain_error_pct"] = gain_error_pct(gain, check_gain)
    drops = [name for name in ("supply_drop_running_pct", "supply_drop_settled_pct") if name in blocks]
    if drops:
        parameters["supply_drop_pct"] = _one(blocks, "supply_drop_pct")
        parameters["supply_step_pct"] = supply_step(_one(blocks, "supply_drop_running_pct"),
                                                    _one(blocks, "supply_drop_settled_pct"))
    try:
        check_parameters(parameters)
    except ParameterError as error:
        raise FitError(str(error)) from None
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.fit")
    parser.add_argument("blocks", help="block measurements, one 'name = values' a line")
    parser.add_argument("parameters", help="parameter file to write (JSON)")
    args = parser.parse_args(argv)
    try:
        parameters = fit(read_blocks(args.blocks))
    except FitError as error:
        print(f"model.fit: {error}", file=sys.stderr)
        return 1
    Path(args.parameters).write_text(json.dumps(parameters, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
