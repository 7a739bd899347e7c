"""Agreement of the loop model with the transistor loop.

The transistor run gives one phase error a reference cycle, e_k = t_fb,k - t_ref,k (s), from the rising
edges of fb and of the reference, each fb edge paired with the nearest reference edge. The model predicts
the same sequence from the same reference edges, starting from the first fb edge after the loop is
released, with the filter at its lock voltages and the ring at N * fref.

The response to a step is the change of the phase error from the last cycle before the step,
r_k = e_k - e_(k0 - 1), over the cycles from the step up to the next step or the end of the run. The
step error is the largest |r_k(model) - r_k(transistors)| as a percentage of the largest |r_k(transistors)|.
"""

import argparse
import sys

import numpy as np
from scipy.optimize import brentq, least_squares

from model.loop import Loop, impedance
from model.measure import MeasurementError, edges, read_table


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


def model_fb_edges(loop, ref_edges, first_fb, offset=0.0):
    """fb edges of the linear loop for the given reference edges; the pump's charge lands as one impulse
    on vctrl at the later of each pair of edges."""
    if loop.fref is None:
        raise MeasurementError("the model needs the loop's reference frequency")
    ref_edges = np.asarray(ref_edges, dtype=float)
    later = ref_edges[ref_edges > first_fb - 0.5 / loop.fref]
    if later.size < 2:
        raise MeasurementError("fewer than two reference edges after the first fb edge")

    f0 = loop.n * loop.fref
    span = loop.n / f0
    v2 = v1 = 0.0
    fb = [float(first_fb)]
    for t_ref in later[:-1]:
        t_fb = fb[-1]
        charge_time = max(t_fb, t_ref)
        lead, v2, v1 = filter_voltage_integral(loop, v2, v1, charge_time - t_fb)
        lead_cycles = f0 * (charge_time - t_fb) + loop.kvco * lead
        v2 += loop.icp * (t_fb - t_ref - offset) / loop.c2

        def short_of_n(duration, v2=v2, v1=v1):
            integral = filter_voltage_integral(loop, v2, v1, duration)[0]
            return lead_cycles + f0 * duration + loop.kvco * integral - loop.n

        duration = brentq(short_of_n, 0.0, 4 * span, xtol=1e-18, rtol=1e-14)
        _, v2, v1 = filter_voltage_integral(loop, v2, v1, duration)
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


def step_error_pct(times, model, transistor, step, end=np.inf):
    """Largest difference of the two responses to a step at time step, in percent of the transistors' peak."""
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
    peak = np.max(np.abs(response_transistor))
    if not peak > 0:
        raise MeasurementError("the transistors show no response to the step")
    return float(100 * np.max(np.abs(response_model - response_transistor)) / peak)


def counts_per_cycle(clk_edges, fb_edges):
    """Clock edges in each interval between successive fb edges."""
    clk_edges = np.asarray(clk_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    return np.diff(np.searchsorted(clk_edges, fb_edges))


def fit_filter(points):
    """R, C1 and C2 of the series R-C1 branch beside C2 from its impedance at (frequency, real, imaginary)."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or points.shape[0] < 3:
        raise MeasurementError("the filter fit needs at least three points of frequency, real and imaginary")
    if not np.all(np.isfinite(points)) or np.any(points[:, 0] <= 0):
        raise MeasurementError("the filter's points must be finite with positive frequencies")
    s = 2j * np.pi * points[:, 0]
    measured = points[:, 1] + 1j * points[:, 2]

    # starting guesses: all the capacitance at the lowest frequency, C2 alone at the highest
    lowest, highest = np.argmin(points[:, 0]), np.argmax(points[:, 0])
    total = np.real(1 / (s[lowest] * measured[lowest]))
    c2 = np.real(1 / (s[highest] * measured[highest]))
    if not (total > c2 > 0):
        raise MeasurementError("the points do not look like a loop filter")
    guess = np.log([1e4, total - c2, c2])

    def residual(parameters):
        r, c1, c2 = np.exp(parameters)
        model = impedance(Loop(icp=1, kvco=1, n=1, r=r, c1=c1, c2=c2), s)
        ratio = model / measured - 1
        return np.concatenate([ratio.real, ratio.imag])

    fit = least_squares(residual, guess, xtol=1e-14, ftol=1e-14)
    if np.max(np.abs(fit.fun)) > 0.02:
        raise MeasurementError(f"the filter fit is {100 * np.max(np.abs(fit.fun)):.1f}% off at some point")
    return tuple(float(value) for value in np.exp(fit.x))


def compare(args):
    table = read_table(args.file, [args.clock, args.ref, args.fb])
    t = table["time"]
    level = args.vdd / 2
    ref_edges = edges(t, table[args.ref], level)
    fb_edges = edges(t, table[args.fb], level)
    clk_edges = edges(t, table[args.clock], level)
    fb_edges = fb_edges[fb_edges > args.release]
    if fb_edges.size < args.lock_cycles + 2:
        raise MeasurementError(f"{fb_edges.size} fb edges after the release, {args.lock_cycles + 2} needed")

    loop = Loop(icp=args.icp, kvco=args.kvco, n=args.n, r=args.r, c1=args.c1, c2=args.c2, fref=args.fref)
    times, transistor = phase_errors(ref_edges, fb_edges, args.fref)
    predicted = model_fb_edges(loop, ref_edges, fb_edges[0], args.offset)
    model_times, model = phase_errors(ref_edges, predicted, args.fref)
    common = np.intersect1d(times, model_times)
    transistor = transistor[np.isin(times, common)]
    model = model[np.isin(model_times, common)]

    lock = transistor[:args.lock_cycles]
    counts = counts_per_cycle(clk_edges, fb_edges[:args.lock_cycles + 1])
    return {
        "count_right": int(np.all(counts == args.n)),
        "correction_right": int(abs(lock[-1]) < abs(lock[0])),
        "first_phase_error_ps": lock[0] * 1e12,
        "tenth_phase_error_ps": lock[-1] * 1e12,
        "phase_step_error_pct": step_error_pct(common, model, transistor, args.phase_step, args.frequency_step),
        "frequency_step_error_pct": step_error_pct(common, model, transistor, args.frequency_step),
        "phase_step_peak_ps": float(np.max(np.abs(transistor[common >= args.phase_step]))) * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agreement")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("compare", help="the model's step responses against a transistor run")
    run.add_argument("file", help="ngspice wrdata file with wr_singlescale and wr_vecnames")
    for name, text in (("fref", "reference frequency in Hz"), ("vdd", "supply voltage in V"),
                       ("icp", "pump gain: net charge per cycle over phase error, in A"),
                       ("kvco", "ring gain in Hz/V"), ("r", "filter resistor in ohm"),
                       ("c1", "filter capacitor C1 in F"), ("c2", "filter capacitor C2 in F"),
                       ("release", "time in s the pfd and pump were released"),
                       ("phase-step", "time in s between the last reference edge before the phase step and the step"),
                       ("frequency-step", "the same for the frequency step")):
        run.add_argument(f"--{name}", type=float, required=True, help=text)
    run.add_argument("--n", type=int, required=True, help="divide ratio")
    run.add_argument("--offset", type=float, default=0.0, help="phase error in s at which the pump's charge is zero")
    run.add_argument("--lock-cycles", type=int, default=10, help="cycles in lock before the phase step")
    run.add_argument("--clock", default="v(clk_out)")
    run.add_argument("--ref", default="v(ref_clk)")
    run.add_argument("--fb", default="v(fb)")

    fit = commands.add_parser("filter", help="R, C1 and C2 from the filter's impedance")
    fit.add_argument("--point", action="append", required=True,
                     help="frequency,real,imaginary of the impedance in Hz and ohm; three or more")
    args = parser.parse_args(argv)

    try:
        if args.command == "compare":
            if args.phase_step >= args.frequency_step:
                raise MeasurementError("the phase step must come before the frequency step")
            figures = compare(args)
        else:
            try:
                points = [[float(value) for value in point.split(",")] for point in args.point]
            except ValueError:
                raise MeasurementError("each point is frequency,real,imaginary") from None
            if any(len(point) != 3 for point in points):
                raise MeasurementError("each point is frequency,real,imaginary")
            r, c1, c2 = fit_filter(points)
            figures = {"r_ohm": r, "c1_f": c1, "c2_f": c2}
    except (MeasurementError, ValueError, OSError) as error:
        print(f"model.agreement: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
