import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

CAPACITOR_RATIO = 40.0
DIVIDER_SETTINGS = (7, 14)


def _require_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    n: float
    r: float
    c1: float
    c2: float
    fref: float | None = None

    def __post_init__(self):
        _require_positive(icp=self.icp, kvco=self.kvco, n=self.n, r=self.r, c1=self.c1)
        if not (math.isfinite(self.c2) and self.c2 >= 0):
            raise ValueError(f"c2 must be zero or positive, got {self.c2!r}")
        if self.fref is not None:
            _require_positive(fref=self.fref)


def impedance(loop, s):
    return (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) + s * s * loop.r * loop.c1 * loop.c2)


def open_loop_gain(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = loop.icp / (2 * np.pi) * impedance(loop, s) * 2 * np.pi * loop.kvco / (s * loop.n)

    # half a reference period of sampling delay
    if loop.fref is not None:
        gain = gain * np.exp(-s / (2 * loop.fref))
    return gain


def closed_loop_gain(loop, f):
    gain = open_loop_gain(loop, f)
    return loop.n * gain / (1 + gain)


def crossover(loop):
    def excess(log_f):
        return np.log(np.abs(open_loop_gain(loop, np.exp(log_f))))

    # |G| falls monotonically for a type-II third-order loop
    low, high = np.log(1e-3), np.log(1e12)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("loop gain does not cross unity between 1 mHz and 1 THz")
    return float(np.exp(brentq(excess, low, high, xtol=1e-12, rtol=1e-14)))


def phase_margin(loop):
    return float(180.0 + np.degrees(np.angle(open_loop_gain(loop, crossover(loop)))))


def _relative_response(loop, f):
    return np.abs(closed_loop_gain(loop, f)) / loop.n


def bandwidth(loop):
    fc = crossover(loop)
    frequencies = np.logspace(np.log10(fc) - 3, np.log10(fc) + 3, 6001)
    response = _relative_response(loop, frequencies)
    above = np.nonzero(response >= 1 / np.sqrt(2))[0]
    if above.size == 0 or above[-1] == frequencies.size - 1:
        raise ValueError("closed-loop response has no -3 dB point near the crossover")
    i = above[-1]
    return float(brentq(lambda f: _relative_response(loop, f) - 1 / np.sqrt(2),
                        frequencies[i], frequencies[i + 1], xtol=1e-9, rtol=1e-12))


def peaking_db(loop):
    fc = crossover(loop)
    frequencies = np.logspace(np.log10(fc) - 3, np.log10(fc) + 2, 5001)
    response = _relative_response(loop, frequencies)
    i = int(np.argmax(response))
    if i == 0:
        return 0.0
    i = min(i, frequencies.size - 2)
    best = minimize_scalar(lambda log_f: -_relative_response(loop, np.exp(log_f)),
                           bounds=(np.log(frequencies[i - 1]), np.log(frequencies[i + 1])),
                           method="bounded", options={"xatol": 1e-10})
    return float(20 * np.log10(max(-best.fun, response[i])))


def self_biased_fc(alpha, g, r, fref):
    return alpha * g * r * fref / (2 * np.pi)


def self_biased_zeta(alpha, g, r, c1, fref):
    return 0.5 * np.sqrt(alpha * g * r * r * c1 * fref)


def self_biased_loop(alpha, g, fref, n, r, c1, c2, unit_current=20e-6, sampling_delay=True):
    # the gain depends on icp * kvco / n = alpha * g * fref only, so any unit current serves
    return Loop(icp=alpha * unit_current, kvco=g * n * fref / unit_current, n=n, r=r, c1=c1, c2=c2,
                fref=fref if sampling_delay else None)


def size_loop(g, fref, fc_target=1.6e6, zeta_target=1.5, resistor=20e3):
    _require_positive(g=g, fref=fref, fc_target=fc_target, zeta_target=zeta_target, resistor=resistor)

    alpha = 2 * np.pi * fc_target / (g * resistor * fref)
    c1 = (2 * zeta_target) ** 2 / (alpha * g * resistor ** 2 * fref)
    c2 = c1 / CAPACITOR_RATIO

    sizing = {
        "alpha": alpha,
        "r_ohm": resistor,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "fc_mhz": self_biased_fc(alpha, g, resistor, fref) / 1e6,
        "zeta": self_biased_zeta(alpha, g, resistor, c1, fref),
    }

    loops = {n: self_biased_loop(alpha, g, fref, n, resistor, c1, c2) for n in DIVIDER_SETTINGS}
    for n, loop in loops.items():
        sizing[f"ref_over_bw_n{n}"] = fref / bandwidth(loop)
    for n, loop in loops.items():
        sizing[f"peaking_n{n}_db"] = peaking_db(loop)
    for n, loop in loops.items():
        sizing[f"crossover_n{n}_mhz"] = crossover(loop) / 1e6
        sizing[f"phase_margin_n{n}_deg"] = phase_margin(loop)
    return sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size alpha, R, C1 and C2 from the measured bias gain")
    size.add_argument("--g", type=float, required=True, help="bias gain dI_unit/dvctrl in A/V")
    size.add_argument("--fref", type=float, required=True, help="reference frequency in Hz")
    size.add_argument("--fc", type=float, default=1.6e6, help="crossover target in Hz")
    size.add_argument("--zeta", type=float, default=1.5, help="damping target")
    size.add_argument("--resistor", type=float, default=20e3, help="filter resistor in ohm")
    args = parser.parse_args(argv)

    try:
        sizing = size_loop(args.g, args.fref, args.fc, args.zeta, args.resistor)
    except ValueError as error:
        print(f"model.loop: {error}", file=sys.stderr)
        return 1
    for name, value in sizing.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
