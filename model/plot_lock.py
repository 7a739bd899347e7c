import argparse
import sys

import numpy as np

from model.measure import MeasurementError, edges, read_table


def frequency_per_cycle(t, clock, fref, level):
    clk_edges = edges(t, clock, level)
    if clk_edges.size < 2 or clk_edges[-1] - clk_edges[0] < 2 / fref:
        raise MeasurementError("the clock runs for less than two reference cycles")

    # fractional cycle count at each reference-period boundary
    boundaries = np.arange(clk_edges[0], clk_edges[-1], 1 / fref)
    count = np.interp(boundaries, clk_edges, np.arange(clk_edges.size))
    return boundaries[:-1] + 0.5 / fref, np.diff(count) * fref


def plot_lock(table, vctrl, clock, output, title, fref, vdd, n=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = table["time"]
    centres, frequencies = frequency_per_cycle(t, table[clock], fref, vdd / 2)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    upper.plot(t * 1e6, table[vctrl], linewidth=0.8, color="tab:blue")
    upper.set_ylabel(f"{vctrl} (V)")
    upper.grid(True, linewidth=0.3)
    lower.plot(centres * 1e6, frequencies / 1e6, linewidth=0.8, color="tab:red", marker=".", markersize=2)
    if n is not None:
        lower.axhline(n * fref / 1e6, linewidth=0.6, linestyle="--", color="black", label=f"N * fref, N = {n}")
        lower.legend(loc="best", fontsize=8)
    lower.set_ylabel("frequency (MHz)")
    lower.set_xlabel("time (us)")
    lower.grid(True, linewidth=0.3)
    if title:
        upper.set_title(title)
    figure.tight_layout()
    figure.savefig(output, dpi=100, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot_lock",
                                     description="write the lock transient PNG from an ngspice wrdata file")
    parser.add_argument("file", help="ngspice wrdata file with wr_singlescale and wr_vecnames")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    parser.add_argument("--vctrl", default="v(vctrl)")
    parser.add_argument("--clock", default="v(clk_out)")
    parser.add_argument("--fref", type=float, default=50e6)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--n", type=int, help="divide ratio, drawn as the target frequency")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.file, [args.vctrl, args.clock])
        plot_lock(table, args.vctrl, args.clock, args.output, args.title, args.fref, args.vdd, args.n)
    except (MeasurementError, OSError) as error:
        print(f"model.plot_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
