"""Agreement of the loop model with the transistor loop.

The transistor run gives one phase error a reference cycle, e_k = t_fb,k - t_ref,k (s), from the rising
edges of fb and of the reference, each fb edge paired with the nearest reference edge. The model predicts
the same sequence from the same reference edges, starting from the first fb edge after the loop is
released, with the ring at N * fref at the lock voltages. The filter starts at its lock voltages, or, where
the run's filter voltages are given, at their offsets from lock just before the first edge of that cycle,
so that whatever the pump's enable leaves on the filter is a start state of both and not part of a
response. The ring's frequency follows vctrl through one pole, whose time constant the loop bench
measures on the ring with a step of its control.

The response to a step is the change of the phase error from the last cycle before the first moved
reference edge, r_k = e_k - e_(k0 - 1), over the cycles from that edge up to the next step or the end of
the run. The step error is the largest |r_k(model) - r_k(transistors)| as a percentage of the largest
response of the model to the step alone (its phase errors with the step less those with the reference
carried on at its earlier period), because a run started shortly before its step is still settling.
"""

import argparse
import sys

import numpy as np
from scipy.optimize import brentq

from model.loop import Loop, ParameterError, band_curve, read_parameters, unit_current
from model.measure import MeasurementError, edges, read_table

START_GUARD = 50e-12
STEP_TOLERANCE = 10e-12
SUPPLY_SETTLE = 3e-9
COMPARE_GUARD = 1e-9
SMALLEST_DROP = 0.01


def filter_voltage_integral(loop, v2, v1, duration):
    """Integral of vctrl over duration, and the capacitor voltages at its end, with no pump current."""
    total = loop.c1 + loop.c2
    average = (loop.c1 * v1 + loop.c2 * v2) / total
    difference = v2 - v1
    tau = loop.r * loop.c1 * loop.c2 / total
    decay = np.exp(-duration / tau)
    share = loop.c1 / total
    integral = average * duration + share * difference * tau * (1 - decay)
    v2_end = average + share * difference * decay
    v1_end = average - (loop.c2 / total) * difference * decay
    return integral, v2_end, v1_end


def ring_control_integral(loop, v2, v1, u, duration, tau):
    """Integral of the ring's control u over duration, with u following vctrl through one pole of time
    constant tau, and the states (v2, v1, u) at its end; no pump current. With tau = 0, u is vctrl."""
    integral, v2_end, v1_end = filter_voltage_integral(loop, v2, v1, duration)
    if tau == 0:
        return integral, v2_end, v1_end, v2_end
    total = loop.c1 + loop.c2
    average = (loop.c1 * v1 + loop.c2 * v2) / total
    swing = loop.c1 / total * (v2 - v1)
    tau_filter = loop.r * loop.c1 * loop.c2 / total
    if abs(tau_filter - tau) < 1e-6 * tau_filter:
        tau = tau_filter * (1 + 1e-6)

    # vctrl is average + swing * exp(-t / tau_filter) between pump charges
    forced = swing * tau_filter / (tau_filter - tau)
    free = u - average - forced
    integral = (average * duration + forced * tau_filter * (1 - np.exp(-duration / tau_filter))
                + free * tau * (1 - np.exp(-duration / tau)))
    u_end = average + forced * np.exp(-duration / tau_filter) + free * np.exp(-duration / tau)
    return integral, v2_end, v1_end, u_end


def model_fb_edges(loop, ref_edges, first_fb, offset=0.0, v2=0.0, v1=0.0, u=None, tau=0.0):
    """fb edges of the linear loop for the given reference edges, from the filter voltages v2 (vctrl) and
    v1 (C1) and the ring's control u about their lock values at the first fb edge (u = v2 unless given).
    The ring follows vctrl through one pole of time constant tau, and the pump's charge lands as one
    impulse on vctrl at the later of each pair of edges."""
    if loop.fref is None:
        raise MeasurementError("the model needs the loop's reference frequency")
    if not tau >= 0:
        raise MeasurementError(f"ring control pole {tau!r} s is not a time")
    ref_edges = np.asarray(ref_edges, dtype=float)
    later = ref_edges[ref_edges > first_fb - 0.5 / loop.fref]
    if later.size < 2:
        raise MeasurementError("fewer than two reference edges after the first fb edge")

    f0 = loop.n * loop.fref
    span = loop.n / f0
    u = v2 if u is None else u
    fb = [float(first_fb)]
    for t_ref in later[:-1]:
        t_fb = fb[-1]
        charge_time = max(t_fb, t_ref)
        lead, v2, v1, u = ring_control_integral(loop, v2, v1, u, charge_time - t_fb, tau)
        lead_cycles = f0 * (charge_time - t_fb) + loop.kvco * lead
        v2 += loop.icp * (t_fb - t_ref - offset) / loop.c2
        if tau == 0:
            u = v2

        def short_of_n(duration, v2=v2, v1=v1, u=u):
            integral = ring_control_integral(loop, v2, v1, u, duration, tau)[0]
            return lead_cycles + f0 * duration + loop.kvco * integral - loop.n

        duration = brentq(short_of_n, 0.0, 4 * span, xtol=1e-18, rtol=1e-14)
        _, v2, v1, u = ring_control_integral(loop, v2, v1, u, duration, tau)
        fb.append(charge_time + duration)
    return np.array(fb)


def phase_errors(ref_edges, fb_edges, fref):
    """Phase error of each fb edge against its nearest reference edge, with that edge's time."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasurementError("phase errors need two reference edges and one fb edge")
    index = np.clip(np.searchsorted(ref_edges, fb_edges), 1, ref_edges.size - 1)
    nearer = np.where(np.abs(fb_edges - ref_edges[index - 1]) < np.abs(fb_edges - ref_edges[index]),
                      index - 1, index)
    errors = fb_edges - ref_edges[nearer]
    if np.any(np.abs(errors) > 0.5 / fref):
        raise MeasurementError("an fb edge lies more than half a reference period from every reference edge")
    return ref_edges[nearer], errors


def step_error_pct(times, model, transistor, step, end=np.inf, peak=None):
    """Largest difference of the two responses to a step at time step, in percent of peak, by default the
    transistors' largest response."""
    times = np.asarray(times, dtype=float)
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if not (times.size == model.size == transistor.size):
        raise MeasurementError("the two sequences and their times must be of one length")
    before = np.nonzero(times < step)[0]
    during = np.nonzero((times >= step) & (times < end))[0]
    if before.size == 0 or during.size < 2:
        raise MeasurementError(f"no cycle before the step at {step:g} s or fewer than two after it")
    k0 = before[-1]
    response_model = model[during] - model[k0]
    response_transistor = transistor[during] - transistor[k0]
    peak = np.max(np.abs(response_transistor)) if peak is None else peak
    if not peak > 0:
        raise MeasurementError("no response to the step")
    return float(100 * np.max(np.abs(response_model - response_transistor)) / peak)


def unstepped(ref_edges, after, tolerance=STEP_TOLERANCE):
    """The time between the last unmoved reference edge and the first moved one after time after, and the
    reference edges as they would have been without the step, at the period before it."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    periods = np.diff(ref_edges)
    earlier = periods[ref_edges[1:] < after]
    if earlier.size < 2:
        raise MeasurementError(f"fewer than two reference periods before {after:g} s")
    nominal = float(np.median(earlier))
    moved = np.nonzero((ref_edges[1:] > after) & (np.abs(periods - nominal) > tolerance))[0]
    if moved.size == 0:
        raise MeasurementError(f"no reference edge moves after {after:g} s")
    first = moved[0] + 1
    steady = ref_edges.copy()
    steady[first:] = ref_edges[first - 1] + nominal * np.arange(1, ref_edges.size - first + 1)
    return 0.5 * (ref_edges[first - 1] + ref_edges[first]), steady


def own_response_peak(loop, ref_edges, steady_edges, step, end, first_fb, offset, state, tau):
    """The model's largest response to the step alone: its phase errors with the step less those without."""
    errors = []
    for edges_now in (ref_edges, steady_edges):
        times, values = phase_errors(edges_now, model_fb_edges(loop, edges_now, first_fb, offset, *state, tau),
                                     loop.fref)
        errors.append((np.searchsorted(edges_now, times), values))
    (index, with_step), (index_steady, without) = errors
    common, at, at_steady = np.intersect1d(index, index_steady, return_indices=True)
    window = (ref_edges[common] >= step) & (ref_edges[common] < end)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the model gives fewer than two cycles after the step")
    return float(np.max(np.abs(with_step[at] - without[at_steady])[window]))


def counts_per_cycle(clk_edges, fb_edges):
    """Clock edges in each interval between successive fb edges."""
    clk_edges = np.asarray(clk_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    return np.diff(np.searchsorted(clk_edges, fb_edges))


def chosen_band(parameters, target):
    """The measured band whose centre at vmid lies nearest the target, as the band search ends."""
    measured = parameters.get("measured_bands", list(range(len(parameters["band_frequency_hz"]))))
    centres = {band: float(band_curve(parameters, band)(parameters["vmid_v"])) for band in measured}
    band = min(measured, key=lambda candidate: (abs(centres[candidate] - target), candidate))
    return band, centres[band]


def model_loop(parameters, band, vctrl, n, ring_scale=1.0):
    """The loop model at a band and control voltage, from the fitted parameter file, with the band's curve
    scaled by ring_scale and the pump gain scaled from vmid to vctrl by I_unit, as in the loop model."""
    kvco = ring_scale * float(band_curve(parameters, band).derivative()(vctrl))
    icp = parameters["pump_gain_a"] * unit_current(parameters, vctrl) / unit_current(parameters, parameters["vmid_v"])
    return Loop(icp=icp, kvco=kvco, n=n, r=parameters["r_ohm"], c1=parameters["c1_f"], c2=parameters["c2_f"],
                fref=parameters["fref_hz"])


def followed(t, v, tau):
    """v seen through one pole of time constant tau, exact for v linear between its samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if tau == 0:
        return v.copy()
    step = np.diff(t)
    slope = np.diff(v) / np.where(step > 0, step, 1.0)
    decay = np.exp(-step / tau)
    out = np.empty_like(v)
    out[0] = v[0]
    for k in range(step.size):
        out[k + 1] = v[k + 1] - slope[k] * tau + (out[k] - v[k] + slope[k] * tau) * decay[k]
    return out


def start_state(table, args, ref_edges, first_fb, fref, tau=0.0):
    """vctrl, C1 and the ring's control (vctrl through the pole tau) about their lock values just before
    the first fb edge or its reference edge, whichever comes first, so that neither edge's pump current
    is in them."""
    t = table["time"]
    paired = ref_edges[np.argmin(np.abs(ref_edges - first_fb))]
    at = min(paired, first_fb) - START_GUARD
    if not t[0] <= at <= t[-1]:
        raise MeasurementError(f"no filter voltages at {at:g} s, before the first fb edge")
    vctrl = table[args.vctrl_column]
    return (float(np.interp(at, t, vctrl)) - args.vctrl,
            float(np.interp(at, t, table[args.c1top_column])) - args.c1top,
            float(np.interp(at, t, followed(t, vctrl, tau))) - args.vctrl)


def compare(args):
    names = [args.clock, args.ref, args.fb]
    if args.vctrl_column:
        names += [args.vctrl_column, args.c1top_column]
    table = read_table(args.file, names)
    t = table["time"]
    level = args.vdd / 2
    ref_edges = edges(t, table[args.ref], level)
    fb_edges = edges(t, table[args.fb], level)
    clk_edges = edges(t, table[args.clock], level)
    fb_edges = fb_edges[fb_edges > args.release]
    if fb_edges.size < args.lock_cycles + 2:
        raise MeasurementError(f"{fb_edges.size} fb edges after the release, {args.lock_cycles + 2} needed")

    parameters = read_parameters(args.parameters)
    loop = model_loop(parameters, args.band, args.vctrl, args.n, args.ring_scale)
    if not 0 <= args.start_cycle < args.lock_cycles:
        raise MeasurementError(f"the model must start within the {args.lock_cycles} lock cycles")
    first = fb_edges[args.start_cycle]
    if args.vctrl_column:
        v2, v1, u = start_state(table, args, ref_edges, first, loop.fref, args.ring_pole)
    else:
        v2 = v1 = u = 0.0
    times, transistor = phase_errors(ref_edges, fb_edges, loop.fref)
    predicted = model_fb_edges(loop, ref_edges, first, parameters["pump_offset_s"], v2, v1, u, args.ring_pole)
    model_times, model = phase_errors(ref_edges, predicted, loop.fref)
    lock = transistor[:args.lock_cycles]
    common = np.intersect1d(times, model_times)
    transistor = transistor[np.isin(times, common)]
    model = model[np.isin(model_times, common)]

    counts = counts_per_cycle(clk_edges, fb_edges[:args.lock_cycles + 1])
    figures = {
        "count_right": int(np.all(counts == args.n)),
        "correction_right": int(abs(lock[-1]) < abs(lock[0])),
        "first_phase_error_ps": lock[0] * 1e12,
        "tenth_phase_error_ps": lock[-1] * 1e12,
        "start_vctrl_mv": v2 * 1e3,
        "start_c1top_mv": v1 * 1e3,
        "start_ring_control_mv": u * 1e3,
    }
    # each step's error is taken over the model's response to that step alone, because the transistors'
    # response also holds whatever is left of the wake's settling
    steps = [("phase", args.phase_step, np.inf if args.frequency_step is None else args.frequency_step),
             ("frequency", args.frequency_step, np.inf)]
    for kind, after, end in steps:
        if after is None:
            continue
        step, steady = unstepped(ref_edges, after)
        own = own_response_peak(loop, ref_edges, steady, step, end, first, parameters["pump_offset_s"],
                                (v2, v1, u), args.ring_pole)
        figures[f"{kind}_step_error_pct"] = step_error_pct(common, model, transistor, step, end, own)
        figures[f"{kind}_step_peak_ps"] = own * 1e12
    return figures | {"model_kvco_mhz_per_v": loop.kvco / 1e6, "model_pump_gain_ua": loop.icp * 1e6}


def mean_frequency(clk_edges, start, stop):
    """Whole clock cycles between the first and the last edge inside the window, over their time. A window
    of a few nanoseconds holds only two or three edges, so one cycle is enough."""
    clk_edges = np.asarray(clk_edges, dtype=float)
    inside = clk_edges[(clk_edges >= start) & (clk_edges <= stop)]
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} clock edges in the window {start:g} s to {stop:g} s, at least 2 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def ring_change_pct(clk_edges, step, edge, period):
    """The ring's frequency change in percent across a supply step that starts at step, half a reference
    period before a compare: from the window that ends at the step to an equal window that starts edge plus
    SUPPLY_SETTLE after it and ends COMPARE_GUARD before the compare."""
    after = step + edge + SUPPLY_SETTLE
    length = step + period / 2 - COMPARE_GUARD - after
    if not length > 0:
        raise MeasurementError(f"a supply edge of {edge:g} s leaves no window before the next compare")
    before = mean_frequency(clk_edges, step - length, step)
    return 100 * (mean_frequency(clk_edges, after, after + length) / before - 1)


def supply_step_figures(t, ref_edges, fb_edges, clk_edges, vctrl, step, edge, release, cycles=10):
    """Count, ring step, phase errors and correction of a transistor run whose supply drops at step.

    The phase error of a compare is its nearest fb edge less its reference edge, so fb lagging reads
    positive, and a slower ring must be met by a rising vctrl. vctrl's movement runs from the first compare
    after the step to the tenth, each read START_GUARD before the earlier of that compare's two edges, so
    that both readings come where the pump's last pulse has had a whole cycle to share out into C1."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    period = float(np.median(np.diff(ref_edges)))
    compares = ref_edges[ref_edges > step][:cycles]
    if compares.size < cycles:
        raise MeasurementError(f"{compares.size} compares after the supply step, {cycles} needed")
    if fb_edges.size == 0:
        raise MeasurementError("no fb edges")
    if t[-1] < compares[-1] + period / 2:
        raise MeasurementError(f"the run ends at {t[-1]:g} s, before the count window of its last compare closes")
    window = np.searchsorted(fb_edges, compares + period / 2) - np.searchsorted(fb_edges, compares - period / 2)
    nearest = fb_edges[np.argmin(np.abs(fb_edges[None, :] - compares[:, None]), axis=1)]
    errors = nearest - compares

    # the sign is read only where the ring's step is larger than the largest change that the same two
    # windows read in a lock cycle before the step, with the supply steady and the pump working
    step_pct = ring_change_pct(clk_edges, step, edge, period)
    released = ref_edges[(ref_edges > release) & (ref_edges < step)]
    shifts = np.arange(1, int((step - released[0]) / period) + 1) if released.size else np.arange(0)
    if shifts.size == 0:
        raise MeasurementError("no lock cycle between the release and the supply step")
    resolution = max(abs(ring_change_pct(clk_edges, step - k * period, edge, period)) for k in shifts)
    resolved = abs(step_pct) > resolution

    first, last = np.minimum(compares[[0, -1]], nearest[[0, -1]]) - START_GUARD
    if not (t[0] <= first and last <= t[-1]):
        raise MeasurementError("vctrl does not span the compares after the step")
    move = float(np.interp(last, t, vctrl) - np.interp(first, t, vctrl))
    return {
        "supply_count_right": int(np.all(window == 1)),
        "supply_correction_right": int(move * step_pct < 0) if resolved else -1,
        "supply_sign_resolved": int(resolved),
        "supply_ring_step_pct": step_pct,
        "supply_ring_resolution_pct": resolution,
        "supply_first_phase_error_ps": errors[0] * 1e12,
        "supply_tenth_phase_error_ps": errors[-1] * 1e12,
        "supply_vctrl_move_mv": move * 1e3,
    }


def supply(args):
    table = read_table(args.file, [args.clock, args.ref, args.fb, args.vctrl_column, args.supply_column])
    t = table["time"]
    rail = table[args.supply_column]
    if not t[0] < args.step_time < t[-1]:
        raise MeasurementError(f"the supply step at {args.step_time:g} s lies outside the run")
    before = rail[t <= args.step_time]
    after = rail[t >= args.step_time + args.step_edge]
    if before.size == 0 or after.size == 0:
        raise MeasurementError("no supply readings on both sides of the step")
    drop = 100 * (np.mean(after) / np.mean(before) - 1)
    if not abs(drop) >= 100 * SMALLEST_DROP:
        raise MeasurementError(f"the supply moves by {drop:.3f}% at {args.step_time:g} s, no step")

    # the tile's signals switch about half the supply they run on, the reference about half its own
    ref_edges = edges(t, table[args.ref], args.vdd / 2)
    fb_edges = edges(t, table[args.fb] - rail / 2, 0.0)
    clk_edges = edges(t, table[args.clock] - rail / 2, 0.0)
    figures = supply_step_figures(t, ref_edges, fb_edges, clk_edges, table[args.vctrl_column], args.step_time,
                                  args.step_edge, args.release, args.cycles)
    return figures | {"supply_drop_pct": drop}


def stand_ins(args):
    parameters = read_parameters(args.parameters)
    band, centre = chosen_band(parameters, args.target)
    lines = {
        "band": band,
        "band_error_pct": 100 * (centre / args.target - 1),
        "vmid_v": parameters["vmid_v"],
        "divider_restart_s": parameters["divider_restart_s"],
        "band_vctrl_v": parameters["band_vctrl_v"],
        "band_frequency_hz": parameters["band_frequency_hz"][band],
        "unit_current_vctrl_v": parameters["unit_current_vctrl_v"],
        "unit_current_a": parameters["unit_current_a"],
    }
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agreement")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("compare", help="the model's step responses against a transistor run")
    run.add_argument("file", help="ngspice wrdata file with wr_singlescale and wr_vecnames")
    run.add_argument("--parameters", required=True, help="the loop model's parameter file at this corner")
    run.add_argument("--band", type=int, required=True, help="the band the loop runs in")
    run.add_argument("--n", type=int, required=True, help="divide ratio")
    for name, text in (("vdd", "supply voltage in V"), ("vctrl", "control voltage in lock in V"),
                       ("release", "time in s the pfd and pump were released")):
        run.add_argument(f"--{name}", type=float, required=True, help=text)
    run.add_argument("--phase-step", type=float,
                     help="time in s between the last reference edge before the phase step and the step")
    run.add_argument("--frequency-step", type=float, help="the same for the frequency step")
    run.add_argument("--c1top", type=float, help="C1's voltage in lock in V, with --c1top-column")
    run.add_argument("--vctrl-column", help="vctrl's vector, to start the model from the run's filter voltages")
    run.add_argument("--c1top-column", help="C1's vector, with --vctrl-column")
    run.add_argument("--ring-scale", type=float, default=1.0, help="factor on the band's curve")
    run.add_argument("--ring-pole", type=float, default=0.0,
                     help="time constant in s with which the ring's frequency follows vctrl")
    run.add_argument("--start-cycle", type=int, default=0,
                     help="lock cycle whose fb edge starts the model, counted from the first after the release")
    run.add_argument("--lock-cycles", type=int, default=10, help="cycles in lock before the first step")
    run.add_argument("--clock", default="v(clk_out)")
    run.add_argument("--ref", default="v(ref_clk)")
    run.add_argument("--fb", default="v(fb)")

    stepped = commands.add_parser("supply", help="count, ring step and correction after a step of the supply")
    stepped.add_argument("file", help="ngspice wrdata file with wr_singlescale and wr_vecnames")
    for name, text in (("vdd", "supply voltage before the step in V"),
                       ("release", "time in s the pfd and pump were released"),
                       ("step-time", "time in s the supply starts to move"),
                       ("step-edge", "time in s the supply takes to move")):
        stepped.add_argument(f"--{name}", type=float, required=True, help=text)
    stepped.add_argument("--cycles", type=int, default=10, help="compares after the step")
    stepped.add_argument("--vctrl-column", default="v(xpll.vctrl)")
    stepped.add_argument("--supply-column", default="v(vdd)")
    stepped.add_argument("--clock", default="v(clk_out)")
    stepped.add_argument("--ref", default="v(ref_clk)")
    stepped.add_argument("--fb", default="v(fb)")

    fit = commands.add_parser("stand-ins", help="the settling run's band and stand-in figures")
    fit.add_argument("parameters", help="the loop model's parameter file at this corner")
    fit.add_argument("--target", type=float, required=True, help="output frequency in Hz")
    args = parser.parse_args(argv)

    try:
        if args.command == "compare":
            if args.phase_step is None and args.frequency_step is None:
                raise MeasurementError("no step to compare")
            if args.phase_step is not None and args.frequency_step is not None and args.phase_step >= args.frequency_step:
                raise MeasurementError("the phase step must come before the frequency step")
            if (args.vctrl_column is None) != (args.c1top_column is None) or (args.c1top_column and args.c1top is None):
                raise MeasurementError("--vctrl-column, --c1top-column and --c1top go together")
            if not args.ring_pole >= 0:
                raise MeasurementError(f"ring pole {args.ring_pole!r} s is not a time")
            if not args.ring_scale > 0:
                raise MeasurementError(f"ring scale {args.ring_scale!r} is not positive")
            figures = compare(args)
        elif args.command == "supply":
            if not (args.vdd > 0 and args.cycles > 0 and args.step_edge >= 0):
                raise MeasurementError("vdd and cycles must be positive and the edge not negative")
            figures = supply(args)
        else:
            figures = stand_ins(args)
    except (MeasurementError, ParameterError, ValueError, OSError) as error:
        print(f"model.agreement: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        values = value if isinstance(value, list) else [value]
        print(f"{name} = {' '.join(f'{item:.8g}' for item in values)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
