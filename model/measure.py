import argparse
import sys
from pathlib import Path

import numpy as np

MINIMUM_ROWS = 10
MINIMUM_EDGES = 3
SPUR_HARMONICS = 3
SMALLEST_PHASE = 1e-15
SETTLED = 0.002


class MeasurementError(ValueError):
    pass


def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open() as stream:
        header = stream.readline().split()
    if not header or header[0].lower() != "time":
        raise MeasurementError(f"{path}: first line must name the vectors, starting with time")

    columns = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")

    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[1]} columns of numbers under {len(header)} names")
    if data.shape[0] < MINIMUM_ROWS:
        raise MeasurementError(f"{path}: {data.shape[0]} rows, at least {MINIMUM_ROWS} needed")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite numbers")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        row = int(np.argmax(np.diff(time) < 0)) + 2
        raise MeasurementError(f"{path}: time goes back after data row {row}")

    # event-driven parts of a run repeat a time point at the printed precision; the later row stands
    repeated = np.append(np.diff(time) == 0, False)
    data = data[~repeated]
    time = data[:, 0]

    table = {"time": time}
    for name in names:
        table[name] = data[:, columns.index(name.lower())]
    return table


def edges(t, v, level, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before, after = v[:-1], v[1:]
    if rising:
        crossing = (before < level) & (after >= level)
    else:
        crossing = (before > level) & (after <= level)
    i = np.nonzero(crossing)[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def inside(edge_times, t_start, t_stop, minimum=MINIMUM_EDGES, label="edges"):
    if not t_stop > t_start:
        raise MeasurementError(f"empty window {t_start:g} s to {t_stop:g} s")
    edge_times = np.asarray(edge_times, dtype=float)
    selected = edge_times[(edge_times >= t_start) & (edge_times <= t_stop)]
    if selected.size < minimum:
        raise MeasurementError(f"{selected.size} {label} in the window {t_start:g} s to {t_stop:g} s, "
                               f"at least {minimum} needed")
    return selected


def last_cycles_window(ref_edges, cycles, end=None):
    ref_edges = np.asarray(ref_edges, dtype=float)
    if end is not None:
        ref_edges = ref_edges[ref_edges <= end]
    if cycles < 1 or len(ref_edges) < cycles + 1:
        raise MeasurementError(f"{len(ref_edges)} reference edges, {cycles + 1} needed for {cycles} cycles")
    return float(ref_edges[-cycles - 1]), float(ref_edges[-1])


def frequency(edge_times, t_start, t_stop):
    selected = inside(edge_times, t_start, t_stop, label="clock edges")
    return (selected.size - 1) / (selected[-1] - selected[0])


def lock_error_ppm(clk_edges, f_target, t_start, t_stop):
    return abs(frequency(clk_edges, t_start, t_stop) / f_target - 1) * 1e6


def phase_error_ps(ref_edges, fb_edges, t_start, t_stop):
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasurementError(f"{ref_edges.size} reference edges, at least 2 needed")
    fb = inside(fb_edges, t_start, t_stop, minimum=2, label="feedback edges")

    # nearest reference edge on either side
    later = np.clip(np.searchsorted(ref_edges, fb), 1, ref_edges.size - 1)
    lags = np.stack([fb - ref_edges[later - 1], fb - ref_edges[later]])
    lag = lags[np.argmin(np.abs(lags), axis=0), np.arange(fb.size)]

    period = np.median(np.diff(ref_edges))
    if np.any(np.abs(lag) > 0.5 * period):
        raise MeasurementError("a feedback edge lies beyond the reference edges")
    return float(np.mean(lag) * 1e12)


def initial_phase_error_ps(ref_edges, fb_edges, t_enable):
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    first = fb_edges[fb_edges > t_enable]
    if first.size == 0:
        raise MeasurementError("no feedback edge after the loop was enabled")
    if ref_edges.size < 2:
        raise MeasurementError(f"{ref_edges.size} reference edges, at least 2 needed")
    lag = first[0] - ref_edges[np.argmin(np.abs(ref_edges - first[0]))]
    if abs(lag) > 0.5 * np.median(np.diff(ref_edges)):
        raise MeasurementError("the first feedback edge lies beyond the reference edges")
    return float(lag * 1e12)


def phase_modulation(clk_edges, fref, t_start, t_stop, harmonics=SPUR_HARMONICS):
    selected = inside(clk_edges, t_start, t_stop, minimum=4 * harmonics + 4, label="clock edges")
    if selected[-1] - selected[0] < 2 / fref:
        raise MeasurementError("the window spans less than two reference cycles")
    k = np.arange(selected.size)
    period = (selected[-1] - selected[0]) / (selected.size - 1)
    if 1 / period <= 2 * harmonics * fref:
        raise MeasurementError(f"a clock at {1e-6 / period:.1f} MHz cannot resolve {harmonics} harmonics of fref")

    # line and sidebands fitted together, because a sine over whole cycles is not orthogonal to a ramp
    nominal = selected[0] + k * period
    basis = [np.ones_like(nominal), k.astype(float)]
    for h in range(1, harmonics + 1):
        basis += [np.cos(2 * np.pi * h * fref * nominal), np.sin(2 * np.pi * h * fref * nominal)]
    coefficients = np.linalg.lstsq(np.column_stack(basis), selected, rcond=None)[0]

    amplitude = np.hypot(coefficients[2::2], coefficients[3::2])
    return 2 * np.pi * amplitude / coefficients[1]


def sideband_dbc(beta):
    return 20 * np.log10(np.maximum(beta, SMALLEST_PHASE) / 2)


def spur_dbc(clk_edges, fref, t_start, t_stop):
    return float(sideband_dbc(phase_modulation(clk_edges, fref, t_start, t_stop)[0]))


def worst_spur(clk_edges, fref, t_start, t_stop):
    sidebands = sideband_dbc(phase_modulation(clk_edges, fref, t_start, t_stop))
    worst = int(np.argmax(sidebands))
    return worst + 1, float(sidebands[worst])


def time_average(t, v, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasurementError(f"window {t_start:g} s to {t_stop:g} s lies outside the data")
    interior = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[interior], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, v)], v[interior], [np.interp(t_stop, t, v)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t_stop - t_start))


def power_mw(t, source_current, vdd, t_start, t_stop):
    if not vdd > 0:
        raise MeasurementError(f"supply voltage {vdd!r} is not positive")

    # a voltage source's branch current flows into its + terminal, so a supply delivering power reads negative
    return float(vdd * -time_average(t, source_current, t_start, t_stop) * 1e3)


def lock_time(t, lock, level, t_enable):
    flagged = edges(t, lock, level)
    flagged = flagged[flagged > t_enable]
    if flagged.size == 0:
        return None
    return float(flagged[0] - t_enable)


def window_errors_ppm(edge_times, ref_edges, f_target, cycles):
    """Frequency error over each window of the given reference cycles, ending at each reference edge."""
    edge_times = np.asarray(edge_times, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if cycles < 1 or ref_edges.size < cycles + 1:
        raise MeasurementError(f"{ref_edges.size} reference edges, {cycles + 1} needed for {cycles} cycles")
    if edge_times.size < 2:
        raise MeasurementError(f"{edge_times.size} clock edges, at least 2 needed")
    count = np.arange(edge_times.size, dtype=float)
    stops = ref_edges[cycles:]
    starts = ref_edges[:-cycles]
    usable = (starts >= edge_times[0]) & (stops <= edge_times[-1])
    counted = np.interp(stops[usable], edge_times, count) - np.interp(starts[usable], edge_times, count)
    return stops[usable], np.abs(counted / (stops[usable] - starts[usable]) / f_target - 1) * 1e6


def settle_time(edge_times, ref_edges, f_target, cycles, t_enable, limit_ppm=100.0):
    """Time from t_enable to the end of the first window after which every window stays under limit_ppm."""
    stops, errors = window_errors_ppm(edge_times, ref_edges, f_target, cycles)
    after = stops > t_enable
    stops, errors = stops[after], errors[after]
    if stops.size == 0:
        raise MeasurementError("no whole window after the loop was enabled")
    if errors[-1] >= limit_ppm:
        return None
    over = np.nonzero(errors >= limit_ppm)[0]
    first = 0 if over.size == 0 else over[-1] + 1
    return float(stops[first] - t_enable)


def acquisition(t, lock, level, ref_edges, fb_edges, counted_edges, f_counted, cycles, t_enable):
    """Initial phase error, time to the lock flag (lock may be None) and settling time from t_enable, with
    the frequency counted on counted_edges against f_counted."""
    figures = {"initial_phase_error_ps": initial_phase_error_ps(ref_edges, fb_edges, t_enable)}
    if lock is not None:
        flagged = lock_time(t, lock, level, t_enable)
        figures["lock_flagged"] = int(flagged is not None)
        if flagged is not None:
            figures["lock_time_us"] = flagged * 1e6
    settled = settle_time(counted_edges, ref_edges, f_counted, cycles, t_enable)
    figures["settled"] = int(settled is not None)
    if settled is not None:
        figures["settle_time_us"] = settled * 1e6
    return figures


def step_phase(elapsed, tau):
    """Cycles gained by a unit frequency step seen through one pole of time constant tau, after elapsed s."""
    elapsed = np.maximum(elapsed, 0.0)
    return elapsed - tau * (1 - np.exp(-elapsed / tau))


def control_step(edge_times, t_step, t_start, longest=100e-9):
    """Frequency step and the time constant with which the ring follows a step of its control at t_step,
    fitted to the clock's edges from t_start as whole cycles: k = k0 + f (t - t_step) + df g(t - t_step)."""
    from scipy.optimize import minimize_scalar

    edge_times = np.asarray(edge_times, dtype=float)
    selected = edge_times[edge_times >= t_start]
    before = np.count_nonzero(selected < t_step)
    after = selected.size - before
    if before < MINIMUM_EDGES or after < 4 * MINIMUM_EDGES:
        raise MeasurementError(f"{before} clock edges before the step and {after} after it, at least "
                               f"{MINIMUM_EDGES} and {4 * MINIMUM_EDGES} needed")
    count = np.arange(selected.size, dtype=float)
    elapsed = selected - t_step

    def fit(tau):
        basis = np.column_stack([np.ones_like(elapsed), elapsed, step_phase(elapsed, tau)])
        coefficients, residual = np.linalg.lstsq(basis, count, rcond=None)[:2]
        return coefficients, float(np.sum((basis @ coefficients - count) ** 2))

    span = elapsed[-1]
    shortest, longest = 1e-3 * span, min(longest, span)
    best = minimize_scalar(lambda tau: fit(tau)[1], bounds=(shortest, longest), method="bounded",
                           options={"xatol": 1e-12})
    tau = float(best.x)
    coefficients, _ = fit(tau)
    if tau > 0.99 * longest:
        raise MeasurementError(f"the ring has not followed the step within {span:g} s")
    if tau < 1.01 * shortest:
        raise MeasurementError("the ring's response to the step is not resolved")
    return float(coefficients[2]), tau


def settled_frequency(clk_edges, early, steady, end):
    """The ring's frequency over the steady window up to end, refused if it moved by more than SETTLED from
    the early window before it."""
    if not early < steady < end:
        raise MeasurementError("the early window, the steady window and its end must come in that order")
    first = frequency(clk_edges, early, steady)
    settled = frequency(clk_edges, steady, end)
    if abs(settled / first - 1) > SETTLED:
        raise MeasurementError(f"the ring moved by {100 * (settled / first - 1):.2f}% between its two windows, "
                               f"more than {100 * SETTLED:g}%")
    return settled, 100 * (settled / first - 1)


def ring_edges(args):
    table = read_table(args.file, [args.clock])
    level = args.vdd / 2 if args.level is None else args.level
    return edges(table["time"], table[args.clock], level)


def measure_ring_settled(args):
    settled, drift = settled_frequency(ring_edges(args), args.early, args.steady, args.end)
    return {"steady_frequency_hz": settled, "drift_pct": drift}


def measure_ring_step(args):
    clk_edges = ring_edges(args)
    steady, drift = settled_frequency(clk_edges, args.early, args.steady, args.step_time)
    change, tau = control_step(clk_edges, args.step_time, args.steady)
    if not change / args.step_v > 0:
        raise MeasurementError(f"the ring moved by {change:g} Hz against a control step of {args.step_v:g} V")
    return {
        "steady_frequency_hz": steady,
        "drift_pct": drift,
        "step_frequency_hz": change,
        "kvco_hz_per_v": change / args.step_v,
        "control_pole_s": tau,
    }


def measure_loop(args):
    names = [args.clock, args.ref, args.fb, args.supply] + ([args.lock] if args.lock else [])
    table = read_table(args.file, names)
    t = table["time"]
    level = args.vdd / 2 if args.level is None else args.level

    clk_edges = edges(t, table[args.clock], level)
    ref_edges = edges(t, table[args.ref], level)
    fb_edges = edges(t, table[args.fb], level)
    t_start, t_stop = last_cycles_window(ref_edges, args.cycles, args.end)

    signed_phase = phase_error_ps(ref_edges, fb_edges, t_start, t_stop)
    harmonic, worst = worst_spur(clk_edges, args.fref, t_start, t_stop)
    figures = {}
    if args.enable_time is not None:
        lock = table[args.lock] if args.lock else None
        figures = acquisition(t, lock, level, ref_edges, fb_edges, clk_edges, args.n * args.fref, args.cycles,
                              args.enable_time)
    return figures | {
        "lock_error_ppm": lock_error_ppm(clk_edges, args.n * args.fref, t_start, t_stop),
        "frequency_mhz": frequency(clk_edges, t_start, t_stop) / 1e6,
        "phase_error_ps": abs(signed_phase),
        "phase_error_signed_ps": signed_phase,
        "spur_dbc": spur_dbc(clk_edges, args.fref, t_start, t_stop),
        "spur_worst_dbc": worst,
        "spur_worst_harmonic": harmonic,
        "power_mw": power_mw(t, table[args.supply], args.vdd, t_start, t_stop),
        "window_start_us": t_start * 1e6,
        "window_stop_us": t_stop * 1e6,
    }


def measure_settling(args):
    """Lock figures of a run whose clock is read through the divider: N times the fb frequency."""
    names = [args.ref, args.fb, args.lock, args.vctrl, args.c1top]
    table = read_table(args.file, names)
    t = table["time"]
    level = args.vdd / 2 if args.level is None else args.level

    ref_edges = edges(t, table[args.ref], level)
    fb_edges = edges(t, table[args.fb], level)
    t_start, t_stop = last_cycles_window(ref_edges, args.cycles)
    f_target = args.n * args.fref
    figures = {
        "lock_error_ppm": abs(args.n * frequency(fb_edges, t_start, t_stop) / f_target - 1) * 1e6,
        "phase_error_signed_ps": phase_error_ps(ref_edges, fb_edges, t_start, t_stop),
        "settled_vctrl_v": time_average(t, table[args.vctrl], t_start, t_stop),
        "settled_c1top_v": time_average(t, table[args.c1top], t_start, t_stop),
    }

    # the fb edges are whole counts of N clock cycles, so the error of a window reads in fb cycles
    return figures | acquisition(t, table[args.lock], level, ref_edges, fb_edges, fb_edges, args.fref, args.cycles,
                                 args.enable_time)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="lock figures over the last reference cycles of a loop run")
    settling = commands.add_parser("settling", help="lock figures of a run with the clock read through fb")
    for command in (loop, settling):
        command.add_argument("file", help="ngspice wrdata file with wr_singlescale and wr_vecnames")
        command.add_argument("--fref", type=float, required=True, help="reference frequency in Hz")
        command.add_argument("--n", type=int, required=True, help="divide ratio")
        command.add_argument("--vdd", type=float, required=True, help="supply voltage in V")
        command.add_argument("--cycles", type=int, default=20, help="reference cycles in the window")
        command.add_argument("--ref", default="v(ref_clk)")
        command.add_argument("--fb", default="v(fb)")
        command.add_argument("--level", type=float, help="edge threshold in V, vdd/2 by default")
    loop.add_argument("--clock", default="v(clk_out)")
    loop.add_argument("--supply", default="i(vvdd)", help="branch current of the supply source")
    loop.add_argument("--lock", help="lock flag vector, for the time to lock")
    loop.add_argument("--enable-time", type=float, help="time in s the loop was closed, for the initial phase error")
    loop.add_argument("--end", type=float, help="latest end in s of the window, the run's end by default")
    settling.add_argument("--lock", default="v(lock_pin)")
    settling.add_argument("--vctrl", default="v(vctrl)")
    settling.add_argument("--c1top", default="v(c1top)")
    settling.add_argument("--enable-time", type=float, required=True, help="time in s the loop was closed")
    ring = commands.add_parser("ring-step", help="the ring's settled frequency and its response to a control step")
    settled = commands.add_parser("ring-settled", help="the ring's settled frequency")
    for command in (ring, settled):
        command.add_argument("file", help="ngspice wrdata file with wr_singlescale and wr_vecnames")
        command.add_argument("--vdd", type=float, required=True, help="supply voltage in V")
        command.add_argument("--clock", default="v(clk)")
        command.add_argument("--level", type=float, help="edge threshold in V, vdd/2 by default")
        command.add_argument("--early", type=float, required=True, help="start in s of the window before the steady one")
        command.add_argument("--steady", type=float, required=True, help="start in s of the steady window")
    ring.add_argument("--step-time", type=float, required=True, help="time in s of the control step")
    ring.add_argument("--step-v", type=float, required=True, help="the control step in V")
    settled.add_argument("--end", type=float, required=True, help="end in s of the steady window")
    args = parser.parse_args(argv)

    try:
        if args.command == "ring-step":
            if not (args.vdd > 0 and args.step_v != 0):
                raise MeasurementError("vdd must be positive and the step other than zero")
            figures = measure_ring_step(args)
        elif args.command == "ring-settled":
            if not args.vdd > 0:
                raise MeasurementError("vdd must be positive")
            figures = measure_ring_settled(args)
        elif not (args.fref > 0 and args.n > 0 and args.vdd > 0):
            raise MeasurementError("fref, n and vdd must be positive")
        else:
            figures = measure_loop(args) if args.command == "loop" else measure_settling(args)
    except (MeasurementError, OSError) as error:
        print(f"model.measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
