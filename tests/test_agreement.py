import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model.agreement import (START_GUARD, chosen_band, counts_per_cycle, filter_voltage_integral, followed,
                             model_fb_edges, model_loop, own_response_peak, phase_errors, ring_control_integral,
                             start_state, step_error_pct, unstepped)
from model.loop import Loop, band_curve, read_parameters
from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREF = 50e6
N = 14
LOOP = Loop(icp=17e-6, kvco=300e6, n=N, r=20e3, c1=45e-12, c2=1.1e-12, fref=FREF)


def reference(cycles=60, phase_step_at=None, phase_step=1e-9, frequency_step_at=None, frequency_step=0.005):
    edges, time = [], 5e-9
    for k in range(cycles):
        if k == phase_step_at:
            time += phase_step
        period = 1 / FREF / (1 + frequency_step) if frequency_step_at is not None and k >= frequency_step_at else 1 / FREF
        edges.append(time)
        time += period
    return np.array(edges)


# filter between pump pulses

def test_filter_integral_matches_ode():
    loop = Loop(icp=1, kvco=1, n=1, r=1e4, c1=40e-12, c2=10e-12)
    duration = 300e-9

    def rates(t, x):
        current = (x[0] - x[1]) / loop.r
        return [-current / loop.c2, current / loop.c1, x[0]]

    solved = solve_ivp(rates, (0, duration), [1.0, 0.2, 0.0], rtol=1e-10, atol=1e-15)
    integral, v2, v1 = filter_voltage_integral(loop, 1.0, 0.2, duration)

    assert integral == pytest.approx(solved.y[2, -1], rel=1e-6)
    assert v2 == pytest.approx(solved.y[0, -1], rel=1e-6)
    assert v1 == pytest.approx(solved.y[1, -1], rel=1e-6)


def test_filter_at_rest_stays():
    integral, v2, v1 = filter_voltage_integral(LOOP, 0.3, 0.3, 1e-6)

    assert integral == pytest.approx(0.3e-6)
    assert (v2, v1) == pytest.approx((0.3, 0.3))


# the model's loop

def test_model_in_lock_stays_in_phase():
    ref = reference(20)
    fb = model_fb_edges(LOOP, ref, ref[0])

    assert fb == pytest.approx(ref[:fb.size], abs=1e-16)


def test_model_first_cycle_after_phase_step():
    ref = reference(20, phase_step_at=5)
    fb = model_fb_edges(LOOP, ref, ref[0])
    _, errors = phase_errors(ref, fb, FREF)

    # ref 1 ns late: the pump takes 1 ns * icp out of vctrl at the reference edge, so the ring slows
    charge = -LOOP.icp * 1e-9
    integral, _, _ = filter_voltage_integral(LOOP, charge / LOOP.c2, 0.0, 1 / FREF - 1e-9)
    expected = -1e-9 - LOOP.kvco * integral / (N * FREF)

    assert errors[5] == pytest.approx(-1e-9, abs=1e-15)
    assert errors[6] == pytest.approx(expected, rel=2e-3)
    assert -1e-9 < errors[6] < -0.9e-9


def test_model_phase_error_shrinks_after_either_step():
    ref = reference(60, phase_step_at=5)
    _, errors = phase_errors(ref, model_fb_edges(LOOP, ref, ref[0]), FREF)
    assert abs(errors[25]) < 0.2 * abs(errors[5])

    ref = reference(60, frequency_step_at=5)
    _, errors = phase_errors(ref, model_fb_edges(LOOP, ref, ref[0]), FREF)
    assert errors[10] > 0
    assert abs(errors[59]) < 0.5 * np.max(np.abs(errors))


def test_model_offset_shifts_lock():
    ref = reference(400)
    fb = model_fb_edges(LOOP, ref, ref[0], offset=50e-12)
    _, errors = phase_errors(ref, fb, FREF)

    assert errors[-1] == pytest.approx(50e-12, abs=2e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_model_started_off_lock_runs_off_that_way(sign):
    ref = reference(30)
    fb = model_fb_edges(LOOP, ref, ref[0], v2=sign * 10e-3, v1=sign * 10e-3)
    _, errors = phase_errors(ref, fb, FREF)

    # 10 mV on both capacitors is 3 MHz more ring, 0.06 cycles gained in 20 ns, so fb comes 86 ps early
    assert errors[1] == pytest.approx(-sign * N * LOOP.kvco * 10e-3 / (N * FREF) ** 2, rel=0.02)
    assert sign * errors[5] < sign * errors[1] < 0


def test_model_takes_charge_left_on_vctrl_alone():
    ref = reference(30)
    on_vctrl = phase_errors(ref, model_fb_edges(LOOP, ref, ref[0], v2=10e-3), FREF)[1]
    on_both = phase_errors(ref, model_fb_edges(LOOP, ref, ref[0], v2=10e-3, v1=10e-3), FREF)[1]

    # charge on the ripple capacitor alone shares out to C1 within R * C2, so it moves the ring far less
    integral = filter_voltage_integral(LOOP, 10e-3, 0.0, 1 / FREF)[0]
    assert on_vctrl[1] == pytest.approx(-LOOP.kvco * integral / (N * FREF), rel=0.02)
    assert on_both[1] < on_vctrl[1] < 0


def test_followed_step_known_answer():
    t = np.concatenate([[0.0, 10e-9, 10.001e-9], np.linspace(11e-9, 60e-9, 50)])
    v = np.where(t >= 10.001e-9, 1.0, 0.0)
    out = followed(t, v, 10e-9)

    assert out[t == 30e-9][0] == pytest.approx(1 - np.exp(-2.0), abs=1e-3)
    assert np.all(followed(t, v, 0.0) == v)


def test_ring_control_follows_vctrl_through_its_pole():
    loop = Loop(icp=1, kvco=1, n=1, r=1e4, c1=40e-12, c2=10e-12)
    duration, tau = 50e-9, 8e-9

    def rates(t, x):
        current = (x[0] - x[1]) / loop.r
        return [-current / loop.c2, current / loop.c1, (x[0] - x[2]) / tau, x[2]]

    solved = solve_ivp(rates, (0, duration), [1.0, 0.2, 0.0, 0.0], rtol=1e-10, atol=1e-15)
    integral, v2, v1, u = ring_control_integral(loop, 1.0, 0.2, 0.0, duration, tau)

    assert integral == pytest.approx(solved.y[3, -1], rel=1e-6)
    assert u == pytest.approx(solved.y[2, -1], rel=1e-6)
    assert (v2, v1) == pytest.approx((solved.y[0, -1], solved.y[1, -1]), rel=1e-6)


@pytest.mark.parametrize("tau", [0.0, 8e-9])
def test_model_with_ring_pole_keeps_lock(tau):
    ref = reference(20)
    assert model_fb_edges(LOOP, ref, ref[0], tau=tau) == pytest.approx(ref[:20], abs=1e-16)


def test_ring_pole_delays_the_first_correction():
    ref = reference(20, phase_step_at=5)
    quick = phase_errors(ref, model_fb_edges(LOOP, ref, ref[0]), FREF)[1]
    slow = phase_errors(ref, model_fb_edges(LOOP, ref, ref[0], tau=10e-9), FREF)[1]

    assert quick[6] - quick[5] > slow[6] - slow[5] > 0
    with pytest.raises(MeasurementError):
        model_fb_edges(LOOP, ref, ref[0], tau=-1e-9)


def test_model_needs_reference_frequency():
    loop = Loop(icp=17e-6, kvco=300e6, n=N, r=20e3, c1=45e-12, c2=1.1e-12)
    with pytest.raises(MeasurementError):
        model_fb_edges(loop, reference(5), 5e-9)


# phase errors and step error

def test_phase_errors_pair_with_nearest_edge():
    ref = np.array([0.0, 20e-9, 40e-9, 60e-9])
    times, errors = phase_errors(ref, [20.1e-9, 39.8e-9], FREF)

    assert times == pytest.approx([20e-9, 40e-9])
    assert errors == pytest.approx([0.1e-9, -0.2e-9])


def test_phase_errors_refuse_lost_edge():
    with pytest.raises(MeasurementError):
        phase_errors([0.0, 20e-9, 40e-9, 60e-9], [1e-6], FREF)


def test_step_error_of_scaled_response():
    times = np.arange(10.0)
    transistor = np.array([5, 5, 5, -5, -3, -1, 1, 2, 2, 1], dtype=float)
    model = transistor.copy()
    model[3:] = 5 + 1.1 * (transistor[3:] - 5)

    assert step_error_pct(times, model, transistor, 2.5) == pytest.approx(10.0)


@pytest.mark.parametrize("worst_first", [True, False])
def test_step_error_takes_largest_difference(worst_first):
    times = np.arange(6.0)
    transistor = np.array([0, -10, -6, -3, -1, 0], dtype=float)
    differences = [3, 1] if worst_first else [1, 3]
    model = transistor.copy()
    model[1] += differences[0]
    model[5] += differences[1]

    assert step_error_pct(times, model, transistor, 0.5) == pytest.approx(30.0)


def test_step_error_stops_at_the_next_step():
    times = np.arange(8.0)
    transistor = np.array([0, -10, -5, -2, 0, 10, 5, 2], dtype=float)
    model = transistor.copy()
    model[6] += 8

    assert step_error_pct(times, model, transistor, 0.5, 4.5) == pytest.approx(0.0)
    assert step_error_pct(times, model, transistor, 4.5) == pytest.approx(80.0)


@pytest.mark.parametrize("times, model, transistor, step", [
    ([0.0, 1.0, 2.0], [0, 1, 2], [0, 1, 2], -1.0),
    ([0.0, 1.0, 2.0], [0, 1, 2], [0, 1], 0.5),
    ([0.0, 1.0, 2.0], [0, 1, 2], [0, 0, 0], 0.5),
])
def test_step_error_refuses_bad_input(times, model, transistor, step):
    with pytest.raises(MeasurementError):
        step_error_pct(times, model, transistor, step)


def test_step_error_over_a_given_peak():
    times = np.arange(6.0)
    transistor = np.array([0, -10, -6, -3, -1, 0], dtype=float)
    model = transistor + np.array([0, 1, 0, 0, 0, 0])

    assert step_error_pct(times, model, transistor, 0.5, peak=5.0) == pytest.approx(20.0)


@pytest.mark.parametrize("kind", ["phase", "frequency"])
def test_unstepped_finds_first_moved_edge(kind):
    ref = reference(30, **{f"{kind}_step_at": 12})
    step, steady = unstepped(ref, 100e-9)

    # a phase step moves edge 12, a frequency step shortens the period after it
    first = 12 if kind == "phase" else 13
    assert ref[first - 1] < step < ref[first]
    assert steady[:first] == pytest.approx(ref[:first], abs=1e-15)
    assert np.diff(steady) == pytest.approx(np.full(29, 1 / FREF), abs=1e-15)


def test_unstepped_refuses_a_steady_reference():
    with pytest.raises(MeasurementError):
        unstepped(reference(30), 100e-9)


@pytest.mark.parametrize("size", [1e-9, -0.5e-9])
def test_own_response_of_a_phase_step_is_the_step(size):
    ref = reference(40, phase_step_at=12, phase_step=size)
    step, steady = unstepped(ref, 100e-9)
    peak = own_response_peak(LOOP, ref, steady, step, np.inf, ref[0], 0.0, (0.0, 0.0, 0.0), 0.0)

    assert peak == pytest.approx(abs(size), rel=1e-6)


def test_own_response_ignores_the_settling_before_the_step():
    ref = reference(40, frequency_step_at=12)
    step, steady = unstepped(ref, 100e-9)
    quiet = own_response_peak(LOOP, ref, steady, step, np.inf, ref[0], 0.0, (0.0, 0.0, 0.0), 0.0)
    settling = own_response_peak(LOOP, ref, steady, step, np.inf, ref[0] + 1e-9, 0.0, (0.0, 0.0, 0.0), 0.0)

    assert settling == pytest.approx(quiet, rel=0.01)


def test_counts_per_cycle():
    clk = np.arange(0, 100) * 1.0
    assert list(counts_per_cycle(clk, [0.5, 14.5, 28.5, 41.5])) == [14, 14, 13]


# parameter file

def test_chosen_band_is_nearest_centre():
    parameters = read_parameters(CASES / "model_typical.json")
    band, centre = chosen_band(parameters, 700e6)
    centres = [float(band_curve(parameters, other)(parameters["vmid_v"])) for other in range(16)]

    assert abs(centre - 700e6) == min(abs(other - 700e6) for other in centres)
    assert chosen_band(parameters, centres[band + 1] - 1e3)[0] == band + 1
    assert chosen_band(parameters, centres[band - 1] + 1e3)[0] == band - 1


def test_model_loop_scales_slope_with_ring():
    parameters = read_parameters(CASES / "model_typical.json")
    assert model_loop(parameters, 8, 0.848, N, 0.98).kvco == pytest.approx(0.98 * model_loop(parameters, 8, 0.848, N).kvco)


def test_model_loop_takes_slope_of_band():
    parameters = read_parameters(CASES / "model_typical.json")
    loop = model_loop(parameters, 8, 0.848, N)
    low, high = parameters["band_frequency_hz"][8][1], parameters["band_frequency_hz"][8][3]

    assert loop.kvco == pytest.approx((high - low) / 0.4, rel=0.05)
    assert loop.icp == pytest.approx(parameters["pump_gain_a"], rel=1e-12)
    assert loop.fref == parameters["fref_hz"]


@pytest.mark.parametrize("vctrl, ratio", [(0.648, 4.836 / 5.29), (1.048, 5.744 / 5.29), (0.748, 5.063 / 5.29)])
def test_model_loop_scales_pump_gain_by_unit_current(vctrl, ratio):
    parameters = read_parameters(CASES / "model_typical.json")
    loop = model_loop(parameters, 8, vctrl, N)
    assert loop.icp == pytest.approx(2.5e-5 * ratio, rel=1e-4)


# command line

def write_run(path, ref, fb, n=N):
    t = np.arange(0, ref[-1] + 10e-9, 10e-12)

    def square(edges_at, rate, lead=0.0):
        phase = np.interp(t, edges_at, np.arange(len(edges_at))) * rate + lead
        return np.clip(0.9 + 1.35 * np.sin(2 * np.pi * phase), 0, 1.8)

    # clock edges a third of a period off the fb edges, so that no edge of one lands on the other
    clock = square(fb, n, 1 / 3)
    data = np.column_stack([t, clock, square(ref, 1), square(fb, 1)])
    np.savetxt(path, data, fmt="%.12e", header="time v(clk_out) v(ref_clk) v(fb)", comments="")
    return path


def parameter_file(path, pump_gain):
    parameters = json.loads((CASES / "model_typical.json").read_text())
    parameters["pump_gain_a"] = pump_gain
    parameters["pump_offset_s"] = 0.0
    path.write_text(json.dumps(parameters))
    return path


def compare_cli(path, parameters, *extra):
    return subprocess.run([sys.executable, "-m", "model.agreement", "compare", str(path), "--parameters",
                           str(parameters), "--band", "8", "--n", "14", "--vdd", "1.8", "--vctrl", "0.848",
                           "--release", "1e-9", "--lock-cycles", "10", "--phase-step", "205e-9",
                           "--frequency-step", "605e-9", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def test_compare_cli_agrees_with_itself_and_not_with_twice_the_gain(tmp_path):
    parameters = read_parameters(CASES / "model_typical.json")
    loop = model_loop(parameters, 8, 0.848, N)
    ref = reference(50, phase_step_at=10, frequency_step_at=30)
    fb = model_fb_edges(loop, ref, ref[0])
    path = write_run(tmp_path / "run.txt", ref, fb)

    same = compare_cli(path, parameter_file(tmp_path / "same.json", loop.icp))
    assert same.returncode == 0, same.stderr
    figures = dict(line.split(" = ") for line in same.stdout.splitlines())
    assert int(figures["count_right"]) == 1
    assert float(figures["phase_step_error_pct"]) < 1
    assert float(figures["frequency_step_error_pct"]) < 1

    doubled = compare_cli(path, parameter_file(tmp_path / "doubled.json", 2 * loop.icp))
    figures = dict(line.split(" = ") for line in doubled.stdout.splitlines())
    assert float(figures["phase_step_error_pct"]) > 5
    assert float(figures["frequency_step_error_pct"]) > 5


class Arguments:
    vctrl_column = "v(xpll.vctrl)"
    c1top_column = "v(xpll.c1top)"
    vctrl = 0.85
    c1top = 0.84


@pytest.mark.parametrize("fb_late", [True, False])
def test_start_state_is_read_before_the_earlier_edge(fb_late):
    t = np.linspace(0, 100e-9, 10001)
    table = {"time": t, "v(xpll.vctrl)": 0.85 + 1e-3 * t / 1e-9, "v(xpll.c1top)": np.full_like(t, 0.845)}
    ref = np.array([20e-9, 40e-9, 60e-9])
    first_fb = 41e-9 if fb_late else 39e-9
    v2, v1, u = start_state(table, Arguments, ref, first_fb, FREF)

    earlier = min(40e-9, first_fb) - START_GUARD
    assert v2 == pytest.approx(1e-3 * earlier / 1e-9, rel=1e-6)
    assert v1 == pytest.approx(5e-3)
    assert u == v2


def test_start_state_refuses_time_outside_run():
    t = np.linspace(30e-9, 100e-9, 101)
    table = {"time": t, "v(xpll.vctrl)": np.full_like(t, 0.85), "v(xpll.c1top)": np.full_like(t, 0.84)}
    with pytest.raises(MeasurementError):
        start_state(table, Arguments, np.array([0.0, 20e-9, 40e-9]), 20.5e-9, FREF)


def test_compare_cli_judges_each_step_alone(tmp_path):
    parameters = read_parameters(CASES / "model_typical.json")
    loop = model_loop(parameters, 8, 0.848, N)
    ref = reference(40, frequency_step_at=12)
    fb = model_fb_edges(loop, ref, ref[0])
    path = write_run(tmp_path / "run.txt", ref, fb)
    common = ["compare", str(path), "--parameters", str(parameter_file(tmp_path / "same.json", loop.icp)),
              "--band", "8", "--n", "14", "--vdd", "1.8", "--vctrl", "0.848", "--release", "1e-9"]

    result = subprocess.run([sys.executable, "-m", "model.agreement", *common, "--frequency-step", "235e-9",
                             "--start-cycle", "3"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["frequency_step_error_pct"]) < 1
    assert "phase_step_error_pct" not in figures

    for extra in ([], ["--frequency-step", "235e-9", "--start-cycle", "10"],
                  ["--frequency-step", "235e-9", "--vctrl-column", "v(fb)"]):
        result = subprocess.run([sys.executable, "-m", "model.agreement", *common, *extra], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 1


def test_compare_cli_fails_on_missing_file(tmp_path):
    result = compare_cli(tmp_path / "none.txt", CASES / "model_typical.json")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_compare_cli_fails_on_parameter_file_without_pump(tmp_path):
    parameters = json.loads((CASES / "model_typical.json").read_text())
    del parameters["pump_gain_a"]
    (tmp_path / "broken.json").write_text(json.dumps(parameters))
    ref = reference(50, phase_step_at=10, frequency_step_at=30)
    path = write_run(tmp_path / "run.txt", ref, ref)

    result = compare_cli(path, tmp_path / "broken.json")
    assert result.returncode == 1
    assert "pump_gain_a" in result.stderr


def test_stand_ins_cli_prints_band_and_curves():
    result = subprocess.run([sys.executable, "-m", "model.agreement", "stand-ins", str(CASES / "model_typical.json"),
                             "--target", "700e6"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    band = int(lines["band"])
    parameters = read_parameters(CASES / "model_typical.json")

    assert band == chosen_band(parameters, 700e6)[0]
    assert [float(value) for value in lines["band_frequency_hz"].split()] == pytest.approx(
        parameters["band_frequency_hz"][band])
    assert float(lines["divider_restart_s"]) == parameters["divider_restart_s"]
