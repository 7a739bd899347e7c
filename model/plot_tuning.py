import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("band", "vctrl_v", "frequency_hz")


def read_curves(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise ValueError(f"{path} lacks one of {', '.join(COLUMNS)}")
    curves = {}
    for row in rows:
        try:
            band = int(row["band"])
            vctrl = float(row["vctrl_v"])
            frequency = float(row["frequency_hz"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: row {row} is not a band, a voltage and a frequency") from None
        if not (0 <= band <= 15 and math.isfinite(vctrl) and math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"{path}: row {row} is out of range")
        curves.setdefault(band, []).append((vctrl, frequency))
    if sorted(curves) != list(range(16)):
        raise ValueError(f"{path}: bands {sorted(curves)} are not all of 0 to 15")
    for band, points in curves.items():
        points.sort()
        if len(points) < 2:
            raise ValueError(f"{path}: band {band} has fewer than two points")
    return curves


def plot(corners, output, title, targets=(350e6, 700e6)):
    figure, axes = plt.subplots(1, len(corners), figsize=(3.0 * len(corners), 3.6), dpi=90, sharey=True)
    axes = [axes] if len(corners) == 1 else list(axes)
    colours = plt.get_cmap("viridis")
    for axis, (name, curves) in zip(axes, corners):
        for band, points in sorted(curves.items()):
            vctrl, frequency = zip(*points)
            axis.plot(vctrl, [f / 1e6 for f in frequency], marker=".", linewidth=1.0, markersize=3,
                      color=colours(band / 15))
        for target in targets:
            axis.axhline(target / 1e6, color="0.5", linestyle="--", linewidth=0.6)
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot_tuning")
    parser.add_argument("output")
    parser.add_argument("corners", nargs="+", metavar="NAME=CSV",
                        help="a corner's name and the tuning curves that the tuning bench wrote there")
    parser.add_argument("--title", default="tuning curves, bands 0 to 15, schematic (tuning bench)")
    args = parser.parse_args(argv)
    corners = []
    try:
        for item in args.corners:
            name, separator, path = item.partition("=")
            if not separator or not name or not path:
                raise ValueError(f"'{item}' is not NAME=CSV")
            corners.append((name, read_curves(path)))
    except (OSError, ValueError) as error:
        print(f"model.plot_tuning: {error}", file=sys.stderr)
        return 1
    plot(corners, args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
