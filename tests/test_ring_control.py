import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasurementError, step_phase
from model.ring_control import control_time_constant, cycles_frequency, settle_error_pct

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
F_SETTLED = 700e6
STEP_TIME = 200e-9


def run_edges(f_settled=F_SETTLED, start_error=0.0, settle_tau=10e-9, change=0.0, tau=4e-9, stop=260e-9):
    """Rising edges of a ring started at 0 with a frequency error that decays with settle_tau, then
    stepped by change at STEP_TIME through a pole of tau."""
    t = np.linspace(0, stop, 800001)
    cycles = f_settled * t + f_settled * start_error * settle_tau * (1 - np.exp(-t / settle_tau))
    cycles = cycles + change * step_phase(t - STEP_TIME, tau)
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


@pytest.mark.parametrize("tau", [2e-9, 4e-9, 9e-9])
def test_time_constant_known_answer(tau):
    found, gain = control_time_constant(run_edges(change=7e6, tau=tau), STEP_TIME, 0.02, 150e-9)

    assert found == pytest.approx(tau, rel=0.03)
    assert gain == pytest.approx(7e6 / 0.02, rel=0.02)


def test_time_constant_refuses_a_ring_that_moves_the_wrong_way():
    with pytest.raises(MeasurementError, match="against a control step"):
        control_time_constant(run_edges(change=-7e6), STEP_TIME, 0.02, 150e-9)


def test_time_constant_of_a_negative_step():
    found, gain = control_time_constant(run_edges(change=-7e6, tau=4e-9), STEP_TIME, -0.02, 150e-9)

    assert found == pytest.approx(4e-9, rel=0.03)
    assert gain == pytest.approx(7e6 / 0.02, rel=0.02)


def test_time_constant_needs_the_fit_before_the_step():
    with pytest.raises(MeasurementError):
        control_time_constant(run_edges(change=7e6), STEP_TIME, 0.02, 210e-9)


def test_time_constant_refuses_a_zero_step():
    with pytest.raises(MeasurementError):
        control_time_constant(run_edges(change=7e6), STEP_TIME, 0.0, 150e-9)


@pytest.mark.parametrize("start_error", [0.02, -0.02])
def test_settle_error_known_answer(start_error):
    settle_tau = 10e-9
    edges = run_edges(start_error=start_error, settle_tau=settle_tau)
    error_pct, settled = settle_error_pct(edges, 0.0, 50e-9, 150e-9, STEP_TIME)

    # the count runs over 8 cycles from the first edge after 50 ns, so the error is the mean over them
    first = edges[edges >= 50e-9][0]
    span = 8 / F_SETTLED
    mean = start_error * settle_tau / span * (np.exp(-first / settle_tau) - np.exp(-(first + span) / settle_tau))
    assert error_pct == pytest.approx(100 * mean, rel=0.05)
    assert np.sign(error_pct) == np.sign(start_error)
    assert settled == pytest.approx(F_SETTLED, rel=1e-6)


def test_settle_error_of_a_settled_ring_is_zero():
    error_pct, _ = settle_error_pct(run_edges(), 0.0, 50e-9, 150e-9, STEP_TIME)
    assert error_pct == pytest.approx(0.0, abs=1e-4)


def test_settle_error_needs_the_window_after_the_wait():
    with pytest.raises(MeasurementError):
        settle_error_pct(run_edges(), 0.0, 50e-9, 40e-9, STEP_TIME)


def test_settle_error_needs_edges_after_the_wait():
    with pytest.raises(MeasurementError):
        settle_error_pct(run_edges(stop=52e-9), 0.0, 50e-9, 150e-9, STEP_TIME)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, float("nan"), 3e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasurementError):
        cycles_frequency(edges, 0.0, 1)


def write_run(path, edges, stop):
    t = np.arange(0, stop, 10e-12)
    cycles = np.interp(t, edges, np.arange(1, edges.size + 1), left=0.0)
    clock = np.clip(VDD / 2 + 1.5 * VDD * np.sin(2 * np.pi * (cycles - 0.25)), 0, VDD)
    np.savetxt(path, np.column_stack([t, clock]), fmt="%.12e", header="time v(clk)", comments="")
    return path


def command(path, *extra):
    return subprocess.run(
        [sys.executable, "-m", "model.ring_control", str(path), "--vdd", str(VDD), "--start", "0",
         "--wait", "50e-9", "--settled-from", "150e-9", "--step-time", str(STEP_TIME), "--step-v", "0.02",
         *extra], capture_output=True, text=True, cwd=ROOT)


def test_command_prints_the_figures(tmp_path):
    done = command(write_run(tmp_path / "run.txt", run_edges(change=7e6, tau=4e-9), 260e-9))
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())

    assert float(values["control_tau_ns"]) == pytest.approx(4.0, rel=0.05)
    assert float(values["settle_error_pct"]) == pytest.approx(0.0, abs=0.01)
    assert float(values["settled_mhz"]) == pytest.approx(700.0, rel=1e-4)


def test_command_judges_the_shorter_waits(tmp_path):
    edges = run_edges(start_error=0.02, settle_tau=10e-9, change=7e6, tau=4e-9)
    done = command(write_run(tmp_path / "run.txt", edges, 260e-9), "--short-wait", "15e-9", "--short-wait", "30e-9")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())

    assert float(values["settle_error_15ns_pct"]) > float(values["settle_error_30ns_pct"]) > float(values["settle_error_pct"]) > 0
    first = edges[edges >= 15e-9][0]
    span = 3 / F_SETTLED
    mean = 0.02 * 10e-9 / span * (np.exp(-first / 10e-9) - np.exp(-(first + span) / 10e-9))
    assert float(values["settle_error_15ns_pct"]) == pytest.approx(100 * mean, rel=0.05)


def test_command_fails_on_a_missing_file(tmp_path):
    done = command(tmp_path / "absent.txt")
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_command_fails_on_a_garbled_table(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(clk)\n" + "0 0.1\n1e-9 nonsense\n" * 10)
    done = command(path)
    assert done.returncode != 0
