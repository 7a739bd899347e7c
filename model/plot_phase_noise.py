import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

from model.jitter import SOURCES, jitter_s  # noqa: E402

LABELS = {
    "ring": "ring devices (ISF and .noise)",
    "bias": "bias through both gate lines",
    "pump": "charge pump, both sources on",
    "resistor": "filter resistor",
    "pfd": "PFD edges",
    "divider": "divider edges",
    "reference": "reference drivers",
    "buffer": "clock buffer edges",
}


def read_columns(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    wanted = ["frequency_hz", "total_dbc_hz", "ring_free_dbc_hz", "carrier_hz", *(f"{name}_dbc_hz" for name in SOURCES)]
    if not rows or any(name not in rows[0] for name in wanted):
        raise ValueError(f"{path} lacks one of {', '.join(wanted)}")
    columns = {name: [float(row[name]) for row in rows] for name in wanted}
    for name, values in columns.items():
        if not all(math.isfinite(value) or value == -math.inf for value in values):
            raise ValueError(f"{path}: column {name} holds a value that is not a number")
    return columns


def rms_ps(frequency, dbc_hz, carrier):
    return jitter_s(frequency, 2 * 10 ** (np.asarray(dbc_hz) / 10), carrier) * 1e12


def plot(columns, output, title):
    carrier = columns["carrier_hz"][0]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    frequency = columns["frequency_hz"]
    total = columns["total_dbc_hz"]
    axes.semilogx(frequency, total, color="0.75", linewidth=4.0,
                  label=f"total, {rms_ps(frequency, total, carrier):.3g} ps rms")
    axes.semilogx(frequency, columns["ring_free_dbc_hz"], color="0.4", linestyle="--", label="ring, open loop")
    for name in SOURCES:
        values = columns[f"{name}_dbc_hz"]
        axes.semilogx(frequency, values, linewidth=1.2,
                      label=f"{LABELS[name]}, {rms_ps(frequency, values, carrier):.2g} ps")
    top = max(total)
    axes.set_ylim(top - 95, top + 10)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("offset from 700 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot_phase_noise")
    parser.add_argument("csv", help="phase noise by source from the jitter estimate")
    parser.add_argument("output")
    parser.add_argument("--run", help="the run that made the figures, for the title")
    parser.add_argument("--title", default="phase noise at 700 MHz by source, typical corner\n"
                        "model estimate on the schematic (.noise, gate-line steps and the ISF)")
    args = parser.parse_args(argv)
    try:
        columns = read_columns(args.csv)
    except (OSError, ValueError, KeyError) as error:
        print(f"model.plot_phase_noise: {error}", file=sys.stderr)
        return 1
    title = args.title if not args.run else f"{args.title}\n{args.run}"
    plot(columns, args.output, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
