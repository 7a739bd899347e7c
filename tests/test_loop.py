import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.loop import (Loop, ParameterError, bandwidth, bandwidth_shortfall, check_parameters, closed_loop_gain,
                        crossover, loop_figures, open_loop_gain, operating_points, peaking_db, phase_margin,
                        read_parameters, search_bands, self_biased_fc, self_biased_loop, self_biased_zeta, size_loop,
                        worst)

ROOT = Path(__file__).resolve().parents[1]


def textbook_loop(fref=None):
    return Loop(icp=27e-6, kvco=260e6, n=14, r=20e3, c1=45e-12, c2=0.0, fref=fref)


def textbook_natural_frequency(loop):
    omega_n = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    zeta = 0.5 * loop.r * loop.c1 * omega_n
    return omega_n, zeta


def test_textbook_crossover_has_unit_gain():
    loop = textbook_loop()
    omega_n, zeta = textbook_natural_frequency(loop)
    fc = omega_n * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)) / (2 * math.pi)

    assert abs(open_loop_gain(loop, fc)) == pytest.approx(1.0, rel=1e-9)
    assert crossover(loop) == pytest.approx(fc, rel=1e-9)
    assert abs(open_loop_gain(loop, fc * 2 * math.pi)) < 0.2
    assert abs(open_loop_gain(loop, fc / (2 * math.pi))) > 5


def test_textbook_phase_margin_and_bandwidth():
    loop = textbook_loop()
    omega_n, zeta = textbook_natural_frequency(loop)
    fc = crossover(loop)
    f3db = omega_n * math.sqrt(2 * zeta ** 2 + 1 + math.sqrt((2 * zeta ** 2 + 1) ** 2 + 1)) / (2 * math.pi)

    assert phase_margin(loop) == pytest.approx(math.degrees(math.atan(2 * math.pi * fc * loop.r * loop.c1)), abs=1e-9)
    assert bandwidth(loop) == pytest.approx(f3db, rel=1e-6)
    assert abs(closed_loop_gain(loop, 1.0)) == pytest.approx(loop.n, rel=1e-6)


def test_sampling_delay_is_half_a_reference_period():
    fref = 50e6
    plain = textbook_loop()
    delayed = textbook_loop(fref=fref)
    fc = crossover(plain)

    assert crossover(delayed) == pytest.approx(fc, rel=1e-12)
    assert phase_margin(plain) - phase_margin(delayed) == pytest.approx(360 * fc / (2 * fref), rel=1e-9)
    assert peaking_db(delayed) > peaking_db(plain)


def independent_peaking_db(icp, kvco, n, r, c1, c2, fref, tau):
    f = np.logspace(4, 9, 2000001)
    s = 2j * np.pi * f
    impedance = (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))
    gain = icp * kvco * impedance / (n * s * (1 + s * tau)) * np.exp(-s / (2 * fref))
    return 20 * np.log10(np.max(np.abs(gain / (1 + gain))))


@pytest.mark.parametrize("tau", [10e-9, 37e-9])
def test_control_pole_moves_peaking_by_the_computed_amount(tau):
    parts = dict(icp=20e-6, kvco=200e6, n=14, r=20e3, c1=45e-12, c2=1.7e-12, fref=50e6)
    plain = Loop(**parts)
    slowed = Loop(**parts, control_tau=tau)
    expected = (independent_peaking_db(**parts, tau=tau) - independent_peaking_db(**parts, tau=0.0))

    assert expected > 0.05
    assert peaking_db(slowed) - peaking_db(plain) == pytest.approx(expected, abs=2e-4)


def test_control_pole_twice_as_long_is_told_apart():
    parts = dict(icp=20e-6, kvco=200e6, n=14, r=20e3, c1=45e-12, c2=1.7e-12, fref=50e6)
    measured = Loop(**parts, control_tau=20e-9)
    doubled = Loop(**parts, control_tau=40e-9)
    halved = Loop(**parts, control_tau=10e-9)

    assert peaking_db(doubled) - peaking_db(measured) > 0.2
    assert peaking_db(measured) - peaking_db(halved) > 0.05
    assert phase_margin(measured) - phase_margin(doubled) > 5


def test_control_pole_is_one_real_pole_in_the_open_loop():
    parts = dict(icp=20e-6, kvco=200e6, n=14, r=20e3, c1=45e-12, c2=1.7e-12, fref=50e6)
    f = np.array([1e5, 1.6e6, 2e7])
    ratio = open_loop_gain(Loop(**parts, control_tau=30e-9), f) / open_loop_gain(Loop(**parts), f)

    np.testing.assert_allclose(ratio, 1 / (1 + 2j * np.pi * f * 30e-9), rtol=1e-12)


def test_ripple_capacitor_lowers_phase_margin():
    plain = textbook_loop()
    shunted = Loop(icp=27e-6, kvco=260e6, n=14, r=20e3, c1=45e-12, c2=45e-12 / 40)

    assert phase_margin(shunted) < phase_margin(plain)


@pytest.mark.parametrize("g", [4e-6, 8.3e-6, 16e-6])
def test_sizing_inverts_itself(g):
    fref = 50e6
    sizing = size_loop(g, fref, fc_target=1.6e6, zeta_target=1.5, resistor=20e3)
    c1 = sizing["c1_pf"] * 1e-12

    assert self_biased_fc(sizing["alpha"], g, sizing["r_ohm"], fref) == pytest.approx(1.6e6, rel=1e-12)
    assert self_biased_zeta(sizing["alpha"], g, sizing["r_ohm"], c1, fref) == pytest.approx(1.5, rel=1e-12)
    assert sizing["c2_pf"] == pytest.approx(sizing["c1_pf"] / 40, rel=1e-12)
    assert sizing["alpha"] * g * sizing["r_ohm"] == pytest.approx(2 * math.pi * 1.6e6 / fref, rel=1e-12)


def test_sizing_at_design_centre():
    sizing = size_loop(8.3e-6, 50e6)

    assert sizing["alpha"] == pytest.approx(1.211, rel=1e-3)
    assert sizing["c1_pf"] == pytest.approx(44.76, rel=1e-3)
    assert sizing["ref_over_bw_n7"] == pytest.approx(sizing["ref_over_bw_n14"], rel=1e-9)
    assert 12 < sizing["ref_over_bw_n14"] < 40
    assert 0 < sizing["peaking_n14_db"] < 1.5


def test_self_biased_loop_matches_relations():
    fref = 50e6
    sizing = size_loop(8.3e-6, fref)
    loop = self_biased_loop(sizing["alpha"], 8.3e-6, fref, 14, 20e3, sizing["c1_pf"] * 1e-12, 0.0,
                            sampling_delay=False)
    omega_n, zeta = textbook_natural_frequency(loop)

    assert zeta == pytest.approx(1.5, rel=1e-9)
    assert loop.icp * loop.kvco / loop.n == pytest.approx(sizing["alpha"] * 8.3e-6 * fref, rel=1e-12)


@pytest.mark.parametrize("g", [0.0, -8.3e-6, float("nan"), float("inf")])
def test_garbled_gain_raises(g):
    with pytest.raises(ValueError):
        size_loop(g, 50e6)


@pytest.mark.parametrize("field, value", [("c1", -45e-12), ("c2", float("nan")), ("n", 0), ("icp", float("nan")),
                                          ("control_tau", -1e-9), ("control_tau", float("inf"))])
def test_garbled_loop_raises(field, value):
    parts = dict(icp=27e-6, kvco=260e6, n=14, r=20e3, c1=45e-12, c2=1.1e-12)
    parts[field] = value
    with pytest.raises(ValueError):
        Loop(**parts)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.loop", *args], cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_figures():
    result = run_cli("size", "--g", "8.3e-6", "--fref", "50e6")
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())

    assert result.returncode == 0
    for name in ("alpha", "r_ohm", "c1_pf", "c2_pf", "fc_mhz", "zeta", "ref_over_bw_n7", "ref_over_bw_n14",
                 "peaking_n7_db", "peaking_n14_db"):
        assert np.isfinite(float(figures[name]))
    assert float(figures["fc_mhz"]) == pytest.approx(1.6, rel=1e-5)


@pytest.mark.parametrize("g", ["-8.3e-6", "0", "nan", "eight"])
def test_cli_garbled_gain_fails(g):
    result = run_cli("size", "--g", g, "--fref", "50e6")

    assert result.returncode != 0
    assert result.stderr
    assert "alpha" not in result.stdout


def example_parameters():
    return read_parameters(ROOT / "tests" / "cases" / "model_typical.json")


@pytest.mark.parametrize("ratios, expected", [([14.0, 36.0], 36.0), ([36.0, 14.0], 36.0),
                                              ([13.0, 30.0], 13.0), ([30.0, 13.0], 13.0)])
def test_worst_bandwidth_is_the_nearer_limit_in_either_order(ratios, expected):
    assert worst(ratios, bandwidth_shortfall) == expected


@pytest.mark.parametrize("peaks", [[0.9, 1.4], [1.4, 0.9]])
def test_worst_peaking_in_either_order(peaks):
    assert worst(peaks, lambda peak: peak) == 1.4


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        worst([], bandwidth_shortfall)


def linear_bands(parameters, centres, slope_per_volt=0.3):
    controls = parameters["band_vctrl_v"]
    vmid = parameters["vmid_v"]
    bands = [[centre * (1 + slope_per_volt * (v - vmid)) for v in controls] for centre in centres]
    return check_parameters(dict(parameters, band_frequency_hz=bands))


@pytest.mark.parametrize("centres, expected", [
    ([300e6, 330e6, 345e6, 380e6] + [400e6 + 40e6 * band for band in range(12)], [2]),
    ([300e6, 330e6, 355e6, 390e6] + [400e6 + 40e6 * band for band in range(12)], [2]),
    ([300e6, 330e6, 340e6, 361e6] + [400e6 + 40e6 * band for band in range(12)], [2, 3]),
])
def test_search_keeps_the_nearer_band_or_both_when_close(centres, expected):
    parameters = linear_bands(example_parameters(), centres)
    assert search_bands(parameters, 350e6) == expected


def test_operating_point_reads_kvco_and_pump_gain_at_its_control_voltage():
    parameters = linear_bands(example_parameters(), [200e6 + 50e6 * band for band in range(16)])
    points = operating_points(parameters, 7, drifts=(0.0,))
    (point,) = points
    vmid = parameters["vmid_v"]

    # band 3 sits at 350 MHz exactly at vmid, with Kvco of 0.3 of its centre per volt
    assert point.band == 3
    assert point.vctrl == pytest.approx(vmid, abs=1e-6)
    assert point.loop.kvco == pytest.approx(0.3 * 350e6, rel=1e-3)
    assert point.loop.icp == pytest.approx(parameters["pump_gain_a"], rel=1e-6)


def test_operating_point_follows_a_drifted_band():
    parameters = linear_bands(example_parameters(), [200e6 + 50e6 * band for band in range(16)])
    (slow,) = operating_points(parameters, 7, drifts=(-0.05,))

    # a band running 5% slow sits higher in the window, where I_unit and the pump's gain are larger
    assert slow.vctrl > parameters["vmid_v"] + 0.1
    assert slow.loop.icp > parameters["pump_gain_a"]


def test_no_control_pole_gives_the_figures_without_it():
    # the example's figures as the model gave them before it carried the ring's control pole
    figures = loop_figures(dict(example_parameters(), control_tau_s=0.0, control_taus_s=[0.0]))

    assert figures["ref_over_bw_n7"] == pytest.approx(27.62302852447757, rel=1e-12)
    assert figures["ref_over_bw_n14"] == pytest.approx(27.07264083529011, rel=1e-12)
    assert figures["peaking_n7_db"] == pytest.approx(0.9543832034889339, rel=1e-12)
    assert figures["peaking_n14_db"] == pytest.approx(0.9427338752896374, rel=1e-12)


def test_measured_control_pole_enters_every_operating_point():
    parameters = example_parameters()
    tau = parameters["control_tau_s"]
    slowed = loop_figures(dict(parameters, control_tau_s=2 * tau, control_taus_s=[2 * tau]))
    figures = loop_figures(parameters)
    plain = loop_figures(dict(parameters, control_tau_s=0.0, control_taus_s=[0.0]))

    assert all(point.loop.control_tau == tau for point in operating_points(parameters, 14))
    for n in (7, 14):
        assert slowed[f"peaking_n{n}_db"] > figures[f"peaking_n{n}_db"] + 0.02
        assert figures[f"peaking_n{n}_db"] > plain[f"peaking_n{n}_db"]


@pytest.mark.parametrize("targets, taus", [([350e6, 700e6], [5e-9, 20e-9]), ([700e6, 350e6], [20e-9, 5e-9])])
def test_each_divide_ratio_takes_the_control_pole_measured_nearest_its_target(targets, taus):
    parameters = dict(example_parameters(), control_target_hz=targets, control_taus_s=taus, control_tau_s=20e-9)

    assert {point.loop.control_tau for point in operating_points(parameters, 7)} == {5e-9}
    assert {point.loop.control_tau for point in operating_points(parameters, 14)} == {20e-9}
    assert {point.loop.control_tau for point in operating_points(parameters, 9)} == {5e-9}
    assert {point.loop.control_tau for point in operating_points(parameters, 11)} == {20e-9}


def test_example_figures_are_within_limits():
    figures = loop_figures(example_parameters())
    for n in (7, 14):
        assert 12 < figures[f"ref_over_bw_n{n}"] < 40
        assert 0 < figures[f"peaking_n{n}_db"] < 1.5


@pytest.mark.parametrize("change", [lambda p: p.pop("pump_gain_a"), lambda p: p.update(r_ohm="20k"),
                                    lambda p: p.update(band_frequency_hz=p["band_frequency_hz"][:15]),
                                    lambda p: p.update(unit_current_a=p["unit_current_a"][:4]),
                                    lambda p: p.update(window_v=[1.0, 1.25]),
                                    lambda p: p.pop("control_tau_s"), lambda p: p.update(control_tau_s=-1e-9),
                                    lambda p: p.pop("control_taus_s"),
                                    lambda p: p.update(control_target_hz=[350e6, 700e6]),
                                    lambda p: p.update(control_taus_s=[2 * p["control_tau_s"]])])
def test_reader_fails_on_missing_or_garbled(tmp_path, change):
    parameters = json.loads((ROOT / "tests" / "cases" / "model_typical.json").read_text())
    change(parameters)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ParameterError):
        read_parameters(path)


def test_reader_fails_on_garbled_json(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "typical",')
    with pytest.raises(ParameterError):
        read_parameters(path)


def test_cli_figures_of_the_example():
    result = run_cli("figures", str(ROOT / "tests" / "cases" / "model_typical.json"))
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())

    assert result.returncode == 0, result.stderr
    for name in ("ref_over_bw_n7", "ref_over_bw_n14", "peaking_n7_db", "peaking_n14_db"):
        assert np.isfinite(float(figures[name]))


def test_cli_figures_fail_without_a_file(tmp_path):
    result = run_cli("figures", str(tmp_path / "none.json"))
    assert result.returncode != 0
    assert "ref_over_bw" not in result.stdout
