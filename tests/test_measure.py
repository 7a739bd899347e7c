import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from model.measure import (MeasurementError, acquisition, control_step, edges, step_phase, initial_phase_error_ps, frequency, last_cycles_window, lock_error_ppm,
                           lock_time, phase_error_ps, power_mw, read_table, settle_time, spur_dbc, time_average,
                           window_errors_ppm, worst_spur)
from model.plot_lock import frequency_per_cycle

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREF = 50e6
VDD = 1.8
STEP = 5e-12


def clock(t, f, delay=0.0, modulation=()):
    phase = 2 * np.pi * f * (t - delay)
    for h, beta in modulation:
        phase = phase + beta * np.sin(2 * np.pi * h * FREF * t)
    return np.clip(VDD / 2 + 1.5 * VDD * np.sin(phase), 0, VDD)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
    return path


def loop_run(path, f_clock, fb_delay, source_current, cycles=24):
    t = np.arange(0, cycles / FREF, STEP)
    return write_wrdata(path, {
        "time": t,
        "v(clk_out)": clock(t, f_clock),
        "v(ref_clk)": clock(t, FREF, delay=1e-9),
        "v(fb)": clock(t, FREF, delay=1e-9 + fb_delay),
        "i(vvdd)": np.full_like(t, source_current),
    })


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.measure", *args], cwd=ROOT, capture_output=True, text=True)


def loop_cli(path, *extra):
    return run_cli("loop", str(path), "--fref", "50e6", "--n", "14", "--vdd", "1.8", "--cycles", "20", *extra)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# frequency and lock error

@pytest.mark.parametrize("ppm", [250.0, -250.0])
def test_lock_error_of_offset_clock(ppm):
    f_target = 14 * FREF
    t = np.arange(0, 400e-9, STEP)
    clk_edges = edges(t, clock(t, f_target * (1 + ppm * 1e-6)), VDD / 2)

    assert frequency(clk_edges, 20e-9, 380e-9) == pytest.approx(f_target * (1 + ppm * 1e-6), rel=1e-7)
    assert lock_error_ppm(clk_edges, f_target, 20e-9, 380e-9) == pytest.approx(abs(ppm), abs=0.1)


def test_edges_interpolate_and_split_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.5, 0.0, 2.0])

    assert edges(t, v, 0.25) == pytest.approx([0.25, 3.125])
    assert edges(t, v, 0.25, rising=False) == pytest.approx([2.5])


def test_falling_edges_give_same_frequency():
    t = np.arange(0, 200e-9, STEP)
    v = clock(t, 350e6)
    rising = edges(t, v, VDD / 2)
    falling = edges(t, v, VDD / 2, rising=False)

    assert frequency(falling, 10e-9, 190e-9) == pytest.approx(frequency(rising, 10e-9, 190e-9), rel=1e-7)
    assert np.min(np.abs(falling[5] - rising)) == pytest.approx(0.5 / 350e6, rel=1e-4)


def test_too_few_edges_raise():
    t = np.arange(0, 100e-9, STEP)
    clk_edges = edges(t, clock(t, 30e6), VDD / 2)

    with pytest.raises(MeasurementError):
        frequency(clk_edges, 10e-9, 60e-9)
    with pytest.raises(MeasurementError):
        lock_error_ppm(np.array([]), 700e6, 0, 1e-6)
    with pytest.raises(MeasurementError):
        last_cycles_window(np.arange(5) / FREF, 20)


# static phase error

@pytest.mark.parametrize("delay_ps", [300.0, -300.0])
def test_phase_error_sign(delay_ps):
    t = np.arange(0, 600e-9, STEP)
    ref_edges = edges(t, clock(t, FREF, delay=2e-9), VDD / 2)
    fb_edges = edges(t, clock(t, FREF, delay=2e-9 + delay_ps * 1e-12), VDD / 2)
    t_start, t_stop = last_cycles_window(ref_edges, 20)

    assert phase_error_ps(ref_edges, fb_edges, t_start, t_stop) == pytest.approx(delay_ps, abs=0.5)


def test_phase_error_without_feedback_raises():
    ref_edges = np.arange(30) / FREF
    with pytest.raises(MeasurementError):
        phase_error_ps(ref_edges, np.array([]), ref_edges[5], ref_edges[25])


# reference spur

def spur_edges(beta_by_harmonic, f0=14 * FREF, ppm=0.0):
    t = np.arange(0, 500e-9, STEP)
    v = clock(t, f0 * (1 + ppm * 1e-6), modulation=beta_by_harmonic)
    clk_edges = edges(t, v, VDD / 2)
    ref_edges = np.arange(1, 25) / FREF
    return clk_edges, ref_edges[-21], ref_edges[-1]


@pytest.mark.parametrize("beta", [0.0632, 0.02, 0.0063])
@pytest.mark.parametrize("ppm", [0.0, 300.0])
def test_spur_of_known_modulation(beta, ppm):
    clk_edges, t_start, t_stop = spur_edges([(1, beta)], ppm=ppm)

    assert spur_dbc(clk_edges, FREF, t_start, t_stop) == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_spur_at_lowest_output():
    clk_edges, t_start, t_stop = spur_edges([(1, 0.02)], f0=7 * FREF)

    assert spur_dbc(clk_edges, FREF, t_start, t_stop) == pytest.approx(-40.0, abs=0.5)


def test_clean_clock_has_no_spur():
    clk_edges, t_start, t_stop = spur_edges([])

    assert spur_dbc(clk_edges, FREF, t_start, t_stop) < -80


@pytest.mark.parametrize("first, second, harmonic", [(0.02, 0.05, 2), (0.05, 0.02, 1)])
def test_worst_spur_in_both_orders(first, second, harmonic):
    clk_edges, t_start, t_stop = spur_edges([(1, first), (2, second)])
    worst_harmonic, worst = worst_spur(clk_edges, FREF, t_start, t_stop)

    assert worst_harmonic == harmonic
    assert worst == pytest.approx(20 * np.log10(max(first, second) / 2), abs=0.5)
    assert spur_dbc(clk_edges, FREF, t_start, t_stop) == pytest.approx(20 * np.log10(first / 2), abs=0.5)


# supply power

def test_power_sign_and_mean():
    t = np.linspace(0, 400e-9, 40001)
    ripple = 1e-3 * np.sin(2 * np.pi * 700e6 * t)
    delivering = -2e-3 + ripple

    assert power_mw(t, delivering, VDD, 0.0, 20 / FREF) == pytest.approx(3.6, rel=1e-4)
    assert power_mw(t, -delivering, VDD, 0.0, 20 / FREF) == pytest.approx(-3.6, rel=1e-4)


def test_power_is_a_time_average():
    t = np.concatenate([np.linspace(0, 100e-9, 1001), np.linspace(101e-9, 200e-9, 100)])
    current = np.where(t < 100.5e-9, -1e-3, -3e-3)

    assert power_mw(t, current, VDD, 0.0, 200e-9) == pytest.approx(2 * VDD, rel=1e-2)


def test_power_of_ngspice_source():
    table = read_table(CASES / "supply_wrdata.txt", ["i(vvdd)"])

    # 1.8 V across the 1 kOhm load of the generator deck
    assert power_mw(table["time"], table["i(vvdd)"], VDD, 1e-9, 9e-9) == pytest.approx(3.24, rel=1e-6)


def test_power_window_outside_data_raises():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        power_mw(t, -np.ones_like(t), VDD, 50e-9, 150e-9)


# wrdata input

def test_read_table_columns(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", {"time": np.arange(20) * 1e-9, "v(a)": np.arange(20.0),
                                               "v(b)": -np.arange(20.0)})
    table = read_table(path, ["V(B)"])

    assert table["V(B)"][3] == -3.0
    assert table["time"][-1] == pytest.approx(19e-9)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt", ["v(a)"])


def test_read_table_missing_column(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", {"time": np.arange(20) * 1e-9, "v(a)": np.zeros(20)})
    with pytest.raises(MeasurementError):
        read_table(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("garble", ["1.0e-9 0.5x", "1.0e-9", "1.0e-9 nan", "1.0e-9 0.5 0.7"])
def test_read_table_garbled_number(tmp_path, garble):
    path = write_wrdata(tmp_path / "run.txt", {"time": np.arange(20) * 1e-9, "v(a)": np.zeros(20)})
    lines = path.read_text().splitlines()
    lines[5] = garble
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["v(a)"])


def test_read_table_time_must_increase(tmp_path):
    t = np.arange(20) * 1e-9
    t[[7, 8]] = t[[8, 7]]
    path = write_wrdata(tmp_path / "run.txt", {"time": t, "v(a)": np.zeros(20)})
    with pytest.raises(MeasurementError):
        read_table(path, ["v(a)"])


def test_read_table_keeps_the_later_of_repeated_times(tmp_path):
    t = np.arange(20) * 1e-9
    t[8] = t[7]
    v = np.arange(20.0)
    path = write_wrdata(tmp_path / "run.txt", {"time": t, "v(a)": v})
    table = read_table(path, ["v(a)"])
    assert len(table["time"]) == 19
    assert table["v(a)"][7] == 8.0


def test_read_table_too_few_rows(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", {"time": np.arange(3) * 1e-9, "v(a)": np.zeros(3)})
    with pytest.raises(MeasurementError):
        read_table(path, ["v(a)"])


def test_read_table_needs_header(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.zeros((20, 2)))
    with pytest.raises(MeasurementError):
        read_table(path, ["v(a)"])


# command line

@pytest.mark.parametrize("delay_ps", [300.0, -300.0])
def test_cli_loop_figures(tmp_path, delay_ps):
    path = loop_run(tmp_path / "loop.txt", 700e6 * (1 + 100e-6), delay_ps * 1e-12, -1.5e-3)
    result = loop_cli(path)
    printed = figures(result.stdout)

    assert result.returncode == 0, result.stderr
    assert printed["lock_error_ppm"] == pytest.approx(100, abs=0.5)
    assert printed["frequency_mhz"] == pytest.approx(700.07, abs=1e-3)
    assert printed["phase_error_ps"] == pytest.approx(300, abs=0.5)
    assert printed["phase_error_signed_ps"] == pytest.approx(delay_ps, abs=0.5)
    assert printed["spur_dbc"] < -80
    assert printed["power_mw"] == pytest.approx(2.7, rel=1e-6)


def test_cli_missing_file(tmp_path):
    result = loop_cli(tmp_path / "absent.txt")

    assert result.returncode != 0
    assert "absent.txt" in result.stderr


def test_cli_missing_column(tmp_path):
    path = loop_run(tmp_path / "loop.txt", 700e6, 0.0, -1e-3)
    result = loop_cli(path, "--supply", "i(vdd_missing)")

    assert result.returncode != 0
    assert "i(vdd_missing)" in result.stderr


def test_cli_garbled_number(tmp_path):
    path = loop_run(tmp_path / "loop.txt", 700e6, 0.0, -1e-3)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    result = loop_cli(path)

    assert result.returncode != 0
    assert result.stderr


def test_cli_stopped_clock(tmp_path):
    path = loop_run(tmp_path / "loop.txt", 700e6, 0.0, -1e-3)
    table = np.loadtxt(path, skiprows=1)
    table[:, 1] = 0.0
    write_wrdata(path, dict(zip(["time", "v(clk_out)", "v(ref_clk)", "v(fb)", "i(vvdd)"], table.T)))
    result = loop_cli(path)

    assert result.returncode != 0
    assert "clock edges" in result.stderr


def test_cli_short_run(tmp_path):
    path = loop_run(tmp_path / "loop.txt", 700e6, 0.0, -1e-3, cycles=10)
    result = loop_cli(path)

    assert result.returncode != 0
    assert "reference edges" in result.stderr


# lock plot

def test_frequency_per_cycle():
    t = np.arange(0, 200e-9, STEP)
    centres, frequencies = frequency_per_cycle(t, clock(t, 650e6), FREF, VDD / 2)

    assert centres.size >= 8
    assert frequencies == pytest.approx(np.full(frequencies.size, 650e6), rel=1e-5)


def test_lock_plot(tmp_path):
    t = np.arange(0, 1e-6, 20e-12)
    vctrl = 0.85 + 0.05 * np.exp(-t / 0.3e-6)
    f_out = 700e6 * (1 + 0.02 * np.exp(-t / 0.3e-6))
    phase = 2 * np.pi * np.cumsum(f_out) * 20e-12
    path = write_wrdata(tmp_path / "lock.txt", {"time": t, "v(vctrl)": vctrl,
                                                 "v(clk_out)": np.clip(VDD / 2 + 1.5 * VDD * np.sin(phase), 0, VDD)})
    picture = tmp_path / "lock.png"
    result = subprocess.run([sys.executable, "-m", "model.plot_lock", str(path), str(picture), "--title", "lock",
                             "--n", "14"], cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert picture.stat().st_size < 100e3
    assert Image.open(picture).size == (800, 500)


def test_lock_plot_missing_column(tmp_path):
    path = write_wrdata(tmp_path / "lock.txt", {"time": np.arange(20) * 1e-9, "v(clk_out)": np.zeros(20)})
    result = subprocess.run([sys.executable, "-m", "model.plot_lock", str(path), str(tmp_path / "lock.png")],
                            cwd=ROOT, capture_output=True, text=True)

    assert result.returncode != 0
    assert not (tmp_path / "lock.png").exists()


@pytest.mark.parametrize("delay", [2e-9, -2e-9])
def test_initial_phase_error_known_sign(delay):
    ref = np.arange(10) * 20e-9
    fb = ref[3:] + delay
    assert initial_phase_error_ps(ref, fb, 45e-9) == pytest.approx(delay * 1e12, abs=1e-3)


def test_initial_phase_error_takes_the_first_edge_after_enable():
    ref = np.arange(10) * 20e-9
    fb = np.array([40e-9 + 5e-9, 60e-9 + 1e-9, 80e-9 + 3e-9])
    assert initial_phase_error_ps(ref, fb, 50e-9) == pytest.approx(1000, abs=1e-3)


def test_initial_phase_error_needs_an_edge_after_enable():
    ref = np.arange(10) * 20e-9
    with pytest.raises(MeasurementError):
        initial_phase_error_ps(ref, ref[:3] + 1e-9, 100e-9)


# windows, settling and lock time

def chirped_edges(f_target, errors_ppm, cycle_time=1 / FREF, per_cycle=14):
    """Clock edges whose frequency error steps through errors_ppm, one value a reference cycle."""
    times = [0.0]
    for error in errors_ppm:
        period = 1 / (f_target * (1 + error * 1e-6))
        for _ in range(per_cycle):
            times.append(times[-1] + period)
    return np.array(times)


def test_window_errors_of_offset_clock():
    f_target = 14 * FREF
    clk_edges = chirped_edges(f_target, [300.0] * 30)
    ref_edges = np.arange(0, 29) / FREF
    stops, errors = window_errors_ppm(clk_edges, ref_edges, f_target, 5)

    assert stops[0] == pytest.approx(5 / FREF)
    assert errors == pytest.approx(300.0, rel=1e-3)


def test_window_errors_need_enough_edges():
    with pytest.raises(MeasurementError):
        window_errors_ppm(np.arange(100) * 1e-9, np.arange(3) / FREF, 700e6, 5)


def test_settle_time_after_last_window_over_limit():
    f_target = 14 * FREF
    # 500 ppm for ten cycles, then 20 ppm, with one 700 ppm cycle at the thirteenth
    errors = [500.0] * 10 + [20.0] * 40
    errors[12] = 700.0
    clk_edges = chirped_edges(f_target, errors)
    ref_edges = np.arange(0, 49) / FREF

    # the last window holding cycle 12 ends at edge 13 + 4 = 17 with five-cycle windows
    assert settle_time(clk_edges, ref_edges, f_target, 5, 0.0) == pytest.approx(18 / FREF, rel=1e-6)
    assert settle_time(clk_edges, ref_edges, f_target, 5, 2.5 / FREF) == pytest.approx(15.5 / FREF, rel=1e-6)


def test_settle_time_none_when_the_end_is_over():
    f_target = 14 * FREF
    clk_edges = chirped_edges(f_target, [20.0] * 20 + [500.0] * 10)
    assert settle_time(clk_edges, np.arange(0, 29) / FREF, f_target, 5, 0.0) is None


def test_acquisition_reads_alike_through_the_clock_or_fb():
    f_target = 14 * FREF
    clk_edges = chirped_edges(f_target, [500.0] * 10 + [20.0] * 40)
    fb_edges = clk_edges[::14]
    ref_edges = np.arange(0, 49) / FREF
    t = np.linspace(0, 49 / FREF, 4901)
    lock = np.where(t > 12 / FREF, VDD, 0.0)

    by_clock = acquisition(t, lock, VDD / 2, ref_edges, fb_edges, clk_edges, f_target, 5, 0.0)
    by_fb = acquisition(t, lock, VDD / 2, ref_edges, fb_edges, fb_edges, FREF, 5, 0.0)
    for figures in (by_clock, by_fb):
        assert figures["settled"] == 1
        assert figures["settle_time_us"] == pytest.approx(15 / FREF * 1e6, abs=0.5 / FREF * 1e6)
        assert figures["lock_time_us"] == pytest.approx(12 / FREF * 1e6, abs=0.01)
        # the first fb edge after the enable comes 500 ppm early
        assert figures["initial_phase_error_ps"] == pytest.approx(-10.0, abs=0.1)


def test_acquisition_without_a_lock_flag_or_settling():
    f_target = 14 * FREF
    clk_edges = chirped_edges(f_target, [20.0] * 20 + [500.0] * 10)
    figures = acquisition(np.linspace(0, 1e-6, 11), None, VDD / 2, np.arange(0, 29) / FREF, clk_edges[::14],
                          clk_edges, f_target, 5, 0.0)
    assert "lock_flagged" not in figures and "lock_time_us" not in figures
    assert figures["settled"] == 0 and "settle_time_us" not in figures


def test_lock_time_after_enable():
    t = np.linspace(0, 1e-6, 1001)
    lock = np.where((t > 0.1e-6) & (t < 0.2e-6) | (t > 0.7e-6), VDD, 0.0)

    assert lock_time(t, lock, VDD / 2, 0.0) == pytest.approx(0.1005e-6, abs=1e-9)
    assert lock_time(t, lock, VDD / 2, 0.3e-6) == pytest.approx(0.4005e-6, abs=1e-9)
    assert lock_time(t, np.zeros_like(t), VDD / 2, 0.0) is None


def test_time_average_of_ramp():
    t = np.linspace(0, 1.0, 11)
    assert time_average(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        time_average(t, t, 0.5, 1.5)


def test_window_ending_before_a_given_time():
    ref_edges = np.arange(10) * 20e-9
    assert last_cycles_window(ref_edges, 3, 130e-9) == pytest.approx((60e-9, 120e-9))
    with pytest.raises(MeasurementError):
        last_cycles_window(ref_edges, 3, 50e-9)


def settling_run(path, fb_delay, lock_at):
    t = np.arange(0, 30 / FREF, 50e-12)
    return write_wrdata(path, {
        "time": t,
        "v(ref_clk)": clock(t, FREF, delay=1e-9),
        "v(fb)": clock(t, FREF, delay=1e-9 + fb_delay),
        "v(lock_pin)": np.where(t > lock_at, VDD, 0.0),
        "v(vctrl)": np.full_like(t, 0.8),
        "v(c1top)": np.full_like(t, 0.79),
    })


def settling_cli(path, *extra):
    return run_cli("settling", str(path), "--fref", "50e6", "--n", "14", "--vdd", "1.8", "--cycles", "20",
                   "--enable-time", "10e-9", *extra)


@pytest.mark.parametrize("delay_ps", [150.0, -150.0])
def test_cli_settling_figures(tmp_path, delay_ps):
    result = settling_cli(settling_run(tmp_path / "settling.txt", delay_ps * 1e-12, 400e-9))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    assert values["lock_error_ppm"] == pytest.approx(0.0, abs=1.0)
    assert values["phase_error_signed_ps"] == pytest.approx(delay_ps, abs=1.0)
    assert values["lock_time_us"] == pytest.approx(0.39, abs=1e-3)
    assert values["settled_vctrl_v"] == pytest.approx(0.8)
    assert values["settled_c1top_v"] == pytest.approx(0.79)
    assert values["settled"] == 1


def test_cli_settling_missing_column(tmp_path):
    result = settling_cli(settling_run(tmp_path / "settling.txt", 0.0, 400e-9), "--c1top", "v(absent)")
    assert result.returncode == 1
    assert "no column" in result.stderr


# ring's response to a control step

def stepped_edges(f0, change, tau, t_step, stop=140e-9):
    t = np.linspace(0, stop, 400001)
    cycles = f0 * t + change * step_phase(t - t_step, tau)
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


@pytest.mark.parametrize("change, tau", [(6e6, 10e-9), (-6e6, 10e-9), (6e6, 4e-9)])
def test_control_step_known_answer(change, tau):
    found_change, found_tau = control_step(stepped_edges(690e6, change, tau, 80e-9), 80e-9, 60e-9)

    assert found_change == pytest.approx(change, rel=0.02)
    assert found_tau == pytest.approx(tau, rel=0.05)


def test_control_step_of_a_ring_that_does_not_follow():
    with pytest.raises(MeasurementError):
        control_step(stepped_edges(690e6, 6e6, 1e-6, 80e-9), 80e-9, 60e-9)


def test_control_step_of_a_ring_that_jumps_at_once():
    with pytest.raises(MeasurementError):
        control_step(stepped_edges(690e6, 6e6, 1e-14, 80e-9), 80e-9, 60e-9)


def test_control_step_needs_edges_on_both_sides():
    with pytest.raises(MeasurementError):
        control_step(stepped_edges(690e6, 6e6, 10e-9, 80e-9, stop=85e-9), 80e-9, 60e-9)


def test_ring_step_cli_refuses_a_drifting_ring(tmp_path):
    t = np.arange(0, 140e-9, 2e-12)
    cycles = 690e6 * t - 30e6 * 30e-9 * np.exp(-t / 30e-9) + 6e6 * step_phase(t - 80e-9, 10e-9)
    path = write_wrdata(tmp_path / "ring.txt", {"time": t, "v(clk)": np.clip(0.9 - 1.35 * np.cos(2 * np.pi * cycles), 0, 1.8)})
    result = run_cli("ring-step", str(path), "--vdd", "1.8", "--early", "40e-9", "--steady", "60e-9",
                     "--step-time", "80e-9", "--step-v", "0.02")

    assert result.returncode == 1
    assert "between its two windows" in result.stderr


def test_ring_step_cli(tmp_path):
    t = np.arange(0, 140e-9, 2e-12)
    edge_times = stepped_edges(690e6, 6e6, 10e-9, 80e-9)
    phase = np.interp(t, edge_times, np.arange(edge_times.size))
    path = write_wrdata(tmp_path / "ring.txt", {"time": t, "v(clk)": np.clip(0.9 - 1.35 * np.cos(2 * np.pi * phase), 0, 1.8)})
    arguments = ["ring-step", str(path), "--vdd", "1.8", "--early", "40e-9", "--steady", "60e-9", "--step-time", "80e-9"]

    result = run_cli(*arguments, "--step-v", "0.02")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["kvco_hz_per_v"] == pytest.approx(300e6, rel=0.03)
    assert found["control_pole_s"] == pytest.approx(10e-9, rel=0.1)
    assert abs(found["drift_pct"]) < 0.05

    assert run_cli(*arguments, "--step-v", "0").returncode == 1
    wrong_way = run_cli(*arguments, "--step-v", "-0.02")
    assert wrong_way.returncode == 1 and "against a control step" in wrong_way.stderr
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0.1\n1e-9 x\n")
    assert run_cli(*arguments[:1], str(garbled), *arguments[2:], "--step-v", "0.02").returncode == 1


def ring_file(path, f, stop=100e-9, drift=0.0):
    t = np.arange(0, stop, 2e-12)
    cycles = f * t - drift * f * 30e-9 * np.exp(-t / 30e-9)
    return write_wrdata(path, {"time": t, "v(clk)": np.clip(0.9 - 1.35 * np.cos(2 * np.pi * cycles), 0, 1.8)})


@pytest.mark.parametrize("f", [690e6, 705e6])
def test_ring_settled_cli_known_frequency(tmp_path, f):
    arguments = ["--vdd", "1.8", "--early", "40e-9", "--steady", "60e-9", "--end", "90e-9"]
    result = run_cli("ring-settled", str(ring_file(tmp_path / "ring.txt", f)), *arguments)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["steady_frequency_hz"] == pytest.approx(f, rel=2e-4)
    assert abs(found["drift_pct"]) < 0.02


def test_ring_settled_cli_refuses_a_drifting_ring_and_a_bad_window(tmp_path):
    path = ring_file(tmp_path / "ring.txt", 690e6, drift=0.05)
    result = run_cli("ring-settled", str(path), "--vdd", "1.8", "--early", "40e-9", "--steady", "60e-9", "--end", "90e-9")
    assert result.returncode == 1 and "between its two windows" in result.stderr
    steady = ring_file(tmp_path / "steady.txt", 690e6)
    late = run_cli("ring-settled", str(steady), "--vdd", "1.8", "--early", "60e-9", "--steady", "40e-9", "--end", "90e-9")
    assert late.returncode == 1 and "in that order" in late.stderr
    assert run_cli("ring-settled", str(tmp_path / "absent.txt"), "--vdd", "1.8", "--early", "40e-9", "--steady",
                   "60e-9", "--end", "90e-9").returncode == 1
