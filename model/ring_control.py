import argparse
import sys

import numpy as np

from model.measure import MeasurementError, control_step, edges, read_table

MINIMUM_CYCLES = 4


def rising_edges(edge_times):
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or edge_times.size < 2:
        raise MeasurementError("rising edges must be a list of at least two times")
    if not np.all(np.isfinite(edge_times)):
        raise MeasurementError("rising edges that are not finite numbers")
    if np.any(np.diff(edge_times) <= 0):
        raise MeasurementError("rising edges must come in rising order")
    return edge_times


def cycles_frequency(edge_times, t_from, cycles):
    """Frequency over whole cycles from the first rising edge at or after t_from."""
    edge_times = rising_edges(edge_times)
    first = int(np.searchsorted(edge_times, t_from))
    if cycles < 1 or first + cycles >= edge_times.size:
        raise MeasurementError(f"{edge_times.size - first} rising edges from {t_from:g} s, "
                               f"{cycles + 1} needed")
    return cycles / (edge_times[first + cycles] - edge_times[first])


def control_time_constant(edge_times, step_time, step_v, fit_from):
    """Time constant (s) with which the ring follows a step of step_v on vctrl at step_time, and the
    frequency step per volt, fitted as one pole to whole cycles counted from fit_from."""
    edge_times = rising_edges(edge_times)
    if not step_v != 0:
        raise MeasurementError("the control step must not be zero")
    if not edge_times[0] <= fit_from < step_time < edge_times[-1]:
        raise MeasurementError("the fit must start inside the run and before the step")
    change, tau = control_step(edge_times, step_time, fit_from)
    if not change / step_v > 0:
        raise MeasurementError(f"the ring moved by {change:g} Hz against a control step of {step_v:g} V")
    return tau, change / step_v


def settle_error_pct(edge_times, start_time, wait, settled_from, settled_to, cycles=8):
    """Frequency counted over cycles from wait after start_time, against the settled frequency over
    settled_from to settled_to, in percent (positive where the early count reads high)."""
    edge_times = rising_edges(edge_times)
    if not wait > 0 or not start_time + wait < settled_from < settled_to:
        raise MeasurementError("the settled window must come after the wait")
    early = cycles_frequency(edge_times, start_time + wait, cycles)
    window = edge_times[(edge_times >= settled_from) & (edge_times <= settled_to)]
    if window.size < MINIMUM_CYCLES + 1:
        raise MeasurementError(f"{window.size} rising edges in the settled window, "
                               f"{MINIMUM_CYCLES + 1} needed")
    settled = (window.size - 1) / (window[-1] - window[0])
    return 100 * (early / settled - 1), settled


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.ring_control")
    parser.add_argument("file", help="wrdata table with time and the clock")
    parser.add_argument("--clock", default="v(clk)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="time at which run rises")
    parser.add_argument("--wait", type=float, required=True)
    parser.add_argument("--settled-from", type=float, required=True)
    parser.add_argument("--step-time", type=float, required=True)
    parser.add_argument("--step-v", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=8)
    parser.add_argument("--short-wait", type=float, action="append", default=[],
                        help="a shorter wait whose three-cycle count is also judged")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.file, [args.clock])
        clock_edges = edges(table["time"], table[args.clock], args.vdd / 2)
        error_pct, settled = settle_error_pct(clock_edges, args.start, args.wait, args.settled_from,
                                              args.step_time, args.cycles)
        tau, gain = control_time_constant(clock_edges, args.step_time, args.step_v, args.settled_from)
        short = [(wait, settle_error_pct(clock_edges, args.start, wait, args.settled_from, args.step_time, 3)[0])
                 for wait in args.short_wait]
    except MeasurementError as error:
        print(f"ring_control: {error}", file=sys.stderr)
        return 1
    print(f"settled_mhz = {settled / 1e6:.6g}")
    print(f"settle_error_pct = {error_pct:.6g}")
    for wait, short_pct in short:
        print(f"settle_error_{wait * 1e9:.0f}ns_pct = {short_pct:.6g}")
    print(f"control_tau_ns = {tau * 1e9:.6g}")
    print(f"control_gain_mhz_per_v = {gain / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
