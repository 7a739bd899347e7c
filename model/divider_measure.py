import argparse
import sys

import numpy as np

from model.measure import MeasurementError, edges, power_mw, read_table

MINIMUM_CYCLES = 3


def cycle_counts(clock_edges, fb_edges):
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    counts = []
    for start, stop in zip(fb_edges[:-1], fb_edges[1:]):
        counts.append(int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop))))
    return counts


def counts_right(counts, n, minimum=MINIMUM_CYCLES):
    if len(counts) < minimum:
        raise MeasurementError(f"{len(counts)} whole fb cycles, at least {minimum} needed")
    return all(count == n for count in counts)


def clock_period(clock_edges):
    if len(clock_edges) < 2:
        raise MeasurementError("fewer than two clock edges")
    return float(np.median(np.diff(clock_edges)))


def restart_latency(clock_edges, fb_edges, release_time, n):
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    later = clock_edges[clock_edges > release_time]
    if later.size < n + 1:
        raise MeasurementError(f"{later.size} clock edges after the release, {n + 1} needed")
    first_clock = later[0]
    first_fb = fb_edges[fb_edges > release_time]
    if first_fb.size == 0:
        raise MeasurementError("no fb rising edge after the release")
    return float(first_fb[0] - first_clock - n * clock_period(later))


# whole cycles of the old modulus, then only whole cycles of the new one
def change_ok(counts, old, new):
    if old == new or not counts:
        raise MeasurementError("a change needs two different moduli and some cycles")
    switch = next((i for i, count in enumerate(counts) if count != old), len(counts))
    return 0 < switch < len(counts) and all(count == new for count in counts[switch:])


def parse_moduli(text):
    try:
        moduli = [int(item) for item in text.split(",")]
    except ValueError:
        raise MeasurementError(f"'{text}' is not a comma-separated list of moduli") from None
    if not moduli or min(moduli) < 1:
        raise MeasurementError(f"'{text}' holds no positive moduli")
    return moduli


# per modulus, 1 when every cycle planned for it counted right
# a divider that drops fb edges gives fewer cycles than planned, and each missing one counts as wrong
def sequence_figures(counts, expected):
    if not expected:
        raise MeasurementError("no planned cycles")
    counts = list(counts[:len(expected)]) + [None] * max(0, len(expected) - len(counts))
    figures = {"sequence_right": int(counts == expected)}
    for n in sorted(set(expected)):
        figures[f"counts_right_{n}"] = int(all(c == e for c, e in zip(counts, expected) if e == n))
    wrong = [i for i, (c, e) in enumerate(zip(counts, expected)) if c != e]
    figures["first_wrong_cycle"] = wrong[0] if wrong else -1
    return figures


# the runs of old and new cycles around the first planned change from old to new
def change_slice(counts, expected, old, new):
    for i in range(len(expected) - 1):
        if expected[i] == old and expected[i + 1] == new:
            start, stop = i, i + 1
            while start > 0 and expected[start - 1] == old:
                start -= 1
            while stop < len(expected) - 1 and expected[stop + 1] == new:
                stop += 1
            return counts[start:stop + 1]
    raise MeasurementError(f"no change from {old} to {new} in the plan")


def rising_edges(table, column, level):
    if column not in table:
        raise MeasurementError(f"no column {column}")
    return edges(table["time"], table[column], level)


def fb_after(table, column, level, after):
    return [t for t in rising_edges(table, column, level) if t > after]


def run_counts(args, table, level):
    figures = {}
    for divider in args.divider:
        try:
            n, clock, fb = divider.split(":")
            n = int(n)
        except ValueError:
            raise MeasurementError(f"divider '{divider}' is not N:CLOCK:FB") from None
        counts = cycle_counts(rising_edges(table, clock, level), fb_after(table, fb, level, args.after))
        figures[f"counts_right_{n}"] = int(counts_right(counts, n))
        figures[f"cycles_{n}"] = len(counts)
        figures[f"count_low_{n}"] = min(counts)
        figures[f"count_high_{n}"] = max(counts)
    return figures


def run_latency(args, table, level):
    releases = rising_edges(table, args.reset, level)
    if len(releases) != 1:
        raise MeasurementError(f"{len(releases)} rising edges of {args.reset}, one expected")
    latency = restart_latency(rising_edges(table, args.clock, level), rising_edges(table, args.fb, level),
                              releases[0], args.n)
    return {"restart_latency_ns": latency * 1e9}


def run_change(args, table, level):
    counts = cycle_counts(rising_edges(table, args.clock, level), fb_after(table, args.fb, level, args.after))
    if len(counts) < 2 * MINIMUM_CYCLES:
        raise MeasurementError(f"{len(counts)} whole fb cycles, at least {2 * MINIMUM_CYCLES} needed")
    return {"n_change_ok": int(change_ok(counts, args.old, args.new)), "change_cycles": len(counts)}


def run_sequence(args, table, level):
    expected = parse_moduli(args.expect)
    counts = cycle_counts(rising_edges(table, args.clock, level), fb_after(table, args.fb, level, args.after))
    figures = sequence_figures(counts, expected)
    for change in args.change:
        try:
            old, new = (int(item) for item in change.split(":"))
        except ValueError:
            raise MeasurementError(f"change '{change}' is not OLD:NEW") from None
        window = change_slice(counts, expected, old, new)
        right = len(window) > 0 and change_ok(window, old, new)
        figures["n_change_ok"] = int(right and figures.get("n_change_ok", 1) == 1)
    print("# counts " + " ".join(map(str, counts)), file=sys.stderr)
    return figures


def run_power(args, table, level):
    if args.supply not in table:
        raise MeasurementError(f"no column {args.supply}")
    return {"power_mw": power_mw(table["time"], table[args.supply], args.vdd, args.start, args.stop)}


# mean power over the whole fb cycles that lie between two times
def run_cycle_power(args, table, level):
    if args.supply not in table:
        raise MeasurementError(f"no column {args.supply}")
    fb_edges = [t for t in rising_edges(table, args.fb, level) if args.start <= t <= args.stop]
    if len(fb_edges) < 2:
        raise MeasurementError(f"{len(fb_edges)} fb edges between {args.start:g} s and {args.stop:g} s, two needed")
    return {"power_mw": power_mw(table["time"], table[args.supply], args.vdd, fb_edges[0], fb_edges[-1])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.divider_measure")
    commands = parser.add_subparsers(dest="command", required=True)

    counts = commands.add_parser("counts", help="fb periods in clock periods, one divider or more")
    counts.add_argument("--divider", action="append", required=True, help="N:CLOCK:FB column names")
    counts.add_argument("--after", type=float, default=0.0, help="fb edges before this time in s are skipped")
    counts.set_defaults(run=run_counts, columns=lambda a: [c for d in a.divider for c in d.split(":")[1:]])

    latency = commands.add_parser("latency", help="first fb edge after a restart, less N clock periods")
    latency.add_argument("--n", type=int, required=True)
    latency.add_argument("--clock", required=True)
    latency.add_argument("--fb", required=True)
    latency.add_argument("--reset", required=True, help="the reset_b column")
    latency.set_defaults(run=run_latency, columns=lambda a: [a.clock, a.fb, a.reset])

    change = commands.add_parser("change", help="whole cycles of the old N, then of the new")
    change.add_argument("--old", type=int, required=True)
    change.add_argument("--new", type=int, required=True)
    change.add_argument("--clock", required=True)
    change.add_argument("--fb", required=True)
    change.add_argument("--after", type=float, default=0.0)
    change.set_defaults(run=run_change, columns=lambda a: [a.clock, a.fb])

    sequence = commands.add_parser("sequence", help="fb periods against a planned list of moduli")
    sequence.add_argument("--expect", required=True, help="planned modulus of each whole fb cycle, comma-separated")
    sequence.add_argument("--clock", required=True)
    sequence.add_argument("--fb", required=True)
    sequence.add_argument("--after", type=float, default=0.0)
    sequence.add_argument("--change", action="append", default=[], help="OLD:NEW, a change to judge")
    sequence.set_defaults(run=run_sequence, columns=lambda a: [a.clock, a.fb])

    power = commands.add_parser("power", help="mean power from a supply's branch current")
    power.add_argument("--supply", required=True)
    power.add_argument("--start", type=float, required=True)
    power.add_argument("--stop", type=float, required=True)
    power.set_defaults(run=run_power, columns=lambda a: [a.supply])

    cycle_power = commands.add_parser("cycle-power", help="mean power over whole fb cycles in a window")
    cycle_power.add_argument("--supply", required=True)
    cycle_power.add_argument("--fb", required=True)
    cycle_power.add_argument("--start", type=float, required=True)
    cycle_power.add_argument("--stop", type=float, required=True)
    cycle_power.set_defaults(run=run_cycle_power, columns=lambda a: [a.supply, a.fb])

    for command in (counts, latency, change, sequence, power, cycle_power):
        command.add_argument("file", help="ngspice wrdata file with wr_singlescale and wr_vecnames")
        command.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if not args.vdd > 0:
            raise MeasurementError("vdd must be positive")
        table = read_table(args.file, args.columns(args))
        figures = args.run(args, table, args.vdd / 2)
    except (MeasurementError, OSError) as error:
        print(f"model.divider_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
