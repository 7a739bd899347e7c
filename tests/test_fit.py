import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.fit import (FitError, control_tau, filter_parts, fit, gain_error_pct, pump_line, pump_lock_line, read_blocks,
                       restart_latency, ring_start, supply_step, worst_leakage)
from model.loop import read_parameters

ROOT = Path(__file__).resolve().parents[1]


def blocks_text():
    controls = [0.45, 0.65, 0.85, 1.05, 1.25]
    lines = ["corner = typical", "temp_c = 27", "vdd_v = 1.8", "fref_hz = 5e7", "window_v = 0.45 1.25", "vmid_v = 0.85",
             f"band_vctrl_v = {' '.join(map(str, controls))}",
             f"unit_current_vctrl_v = {' '.join(map(str, controls))}",
             "unit_current_a = 4.4e-05 4.8e-05 5.3e-05 5.7e-05 6.2e-05"]
    lines.append("measured_bands = 1 2 7 8")
    lines.append(f"band_end_vmid_hz = {65e6 * 4:.6e} {65e6 * 19:.6e}")
    for band in (1, 2, 7, 8):
        centre = 65e6 * (4 + band)
        lines.append(f"band_frequency_hz_{band} = " + " ".join(f"{centre * (1 + 0.3 * (v - 0.85)):.6e}" for v in controls))
    lines += ["pump_line_phase_error_s = -3e-10 3e-10", "pump_line_charge_c = -6.2e-15 7.2e-15",
              "pump_phase_error_s = -1.3e-11 1.2e-11 3.7e-11", "pump_charge_c = -6.875e-16 0 6.875e-16",
              "window_delay_s = 1.1e-09 1.02e-09",
              "leakage_vctrl_v = 0.45 0.85 1.25", "leakage_a = 2e-10 -6e-10 4e-10", "standby_supply_a = 5.2e-05",
              "filter_frequency_hz = 1e6", "filter_top_s = 5e-05 2.827433e-04", "filter_control_s = 5e-05 6.911504e-06",
              "restart_n = 14", "restart_release_s = 6.05e-08", "restart_fb_s = 8.2e-08",
              "restart_clock_s = 6.1e-08 8.1e-08", "run_rise_s = 5.05e-09", "control_target_hz = 7e8 3.5e8",
              "control_tau_s = 6.4e-09 3.1e-09",
              "ring_start_edges_s = " + " ".join(f"{5.05e-9 + 3e-9 + 1.5e-9 * k + (0.4e-9 if k < 3 else 0):.6e}" for k in range(20))]
    return "\n".join(lines) + "\n"


def test_pump_line_known_answer():
    # 27.5 uA of charge gain with the zero at +12 ps
    errors = [-3e-10, 3e-10]
    gain, offset = pump_line(errors, [27.5e-6 * (e - 12e-12) for e in errors])
    assert gain == pytest.approx(27.5e-6, rel=1e-9)
    assert offset == pytest.approx(12e-12, rel=1e-6)


def test_pump_line_refuses_swapped_edges():
    with pytest.raises(FitError):
        pump_line([-3e-10, 3e-10], [8e-15, -8e-15])


@pytest.mark.parametrize("errors, charges", [([1e-10], [1e-15]), ([1e-10, 1e-10], [1e-15, 2e-15]), ([0, 1e-10], [1e-15])])
def test_pump_line_refuses_too_little(errors, charges):
    with pytest.raises(FitError):
        pump_line(errors, charges)


def test_pump_lock_line_reads_the_slope_around_the_zero():
    # 24 uA with zero charge at +9 ps; swapped edges or a factor of 2 would miss both
    errors = [-16e-12, 9e-12, 34e-12]
    gain, offset = pump_lock_line(errors, [24e-6 * (e - 9e-12) for e in errors])
    assert gain == pytest.approx(24e-6, rel=1e-9)
    assert offset == pytest.approx(9e-12, rel=1e-6)


@pytest.mark.parametrize("shift", [-30e-12, 30e-12])
def test_pump_lock_line_refuses_a_zero_outside_its_runs(shift):
    errors = [-25e-12, 0, 25e-12]
    with pytest.raises(FitError):
        pump_lock_line(errors, [24e-6 * (e - shift) for e in errors])


def test_pump_lock_line_refuses_swapped_edges():
    with pytest.raises(FitError):
        pump_lock_line([-25e-12, 0, 25e-12], [6e-16, 0, -6e-16])


# the secant at 50 ps against the slope at lock at fast, in both orders
@pytest.mark.parametrize("gain, check, expected", [(20.07e-6, 23.37e-6, 14.12), (23.37e-6, 20.07e-6, 16.44),
                                                   (23.28e-6, 23.26e-6, 0.086)])
def test_gain_error_is_a_magnitude_against_the_check(gain, check, expected):
    assert gain_error_pct(gain, check) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("gain, check", [(0, 24e-6), (24e-6, -24e-6), (float("nan"), 24e-6)])
def test_gain_error_refuses_a_gain_that_is_not_positive(gain, check):
    with pytest.raises(FitError):
        gain_error_pct(gain, check)


# the check as the bench writes it: the outer two runs at lock at a fifth of their step
CHECK = {"pump_step_s": "2.45e-12", "pump_check_step_s": "4.9e-13",
         "pump_check_phase_error_s": "-1.3e-11 3.7e-11", "pump_check_charge_c": "-5.85e-16 5.71e-16"}


def check_lines(**changes):
    fields = CHECK | changes
    return "".join(f"{name} = {value}\n" for name, value in fields.items() if value is not None)


def test_fit_compares_the_gain_with_its_check(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(blocks_text() + check_lines())
    parameters = fit(read_blocks(path))
    assert parameters["pump_check_gain_a"] == pytest.approx(1.156e-15 / 50e-12, rel=1e-6)
    assert parameters["pump_gain_error_pct"] == pytest.approx(100 * (27.5 / 23.12 - 1), abs=0.01)


def test_fit_leaves_out_a_check_not_run(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(blocks_text())
    assert "pump_gain_error_pct" not in fit(read_blocks(path))


@pytest.mark.parametrize("changes", [
    {"pump_check_charge_c": "-5.85e-16"},
    {"pump_check_charge_c": "-5.85e-16 x"},
    {"pump_check_charge_c": "5.85e-16 -5.71e-16"},
    {"pump_check_charge_c": "-5.85e-16 -4.0e-16"},
    {"pump_check_charge_c": None},
    {"pump_check_phase_error_s": None},
    {"pump_check_phase_error_s": "-1.3e-11 1.2e-11"},
    {"pump_check_step_s": "2.45e-12"},
    {"pump_check_step_s": None},
    {"pump_step_s": None},
])
def test_fit_fails_on_a_short_garbled_reversed_or_unchecked_check(tmp_path, changes):
    path = tmp_path / "blocks.txt"
    path.write_text(blocks_text() + check_lines(**changes))
    with pytest.raises(FitError):
        fit(read_blocks(path))


def test_filter_parts_known_answer():
    r, c1, c2 = filter_parts(1e6, (1 / 20e3, 2 * math.pi * 1e6 * 45e-12), (1 / 20e3, 2 * math.pi * 1e6 * 1.1e-12))
    assert (r, c1, c2) == pytest.approx((20e3, 45e-12, 1.1e-12), rel=1e-9)


def test_filter_parts_refuse_disagreeing_resistance():
    with pytest.raises(FitError):
        filter_parts(1e6, (1 / 20e3, 2.8e-4), (1 / 10e3, 6.9e-6))


def test_ring_start_after_the_last_unsteady_period():
    edges = [10e-9, 12e-9, 13.8e-9] + [13.8e-9 + 1.5e-9 * k for k in range(1, 16)]
    assert ring_start(5e-9, edges) == pytest.approx(13.8e-9 - 5e-9, rel=1e-9)


def test_ring_start_refuses_a_ring_still_drifting():
    edges = np.cumsum(1.5e-9 * (1 + 0.03 * np.arange(20)[::-1])) + 6e-9
    with pytest.raises(FitError):
        ring_start(5e-9, edges)


def test_restart_latency_beyond_n_periods():
    assert restart_latency(60e-9, 82e-9, (61e-9, 75e-9), 14) == pytest.approx(8e-9, rel=1e-9)


@pytest.mark.parametrize("values, expected", [([2e-10, -6e-10, 4e-10], -6e-10), ([-6e-10, 4e-10, 2e-10], -6e-10),
                                              ([-1e-10, 3e-10], 3e-10), ([3e-10, -1e-10], 3e-10)])
def test_worst_leakage_in_either_order(values, expected):
    assert worst_leakage(values) == expected


@pytest.mark.parametrize("taus", [[6.4e-9, 3.1e-9], [3.1e-9, 6.4e-9]])
def test_control_tau_is_the_slower_band_in_either_order(taus):
    assert control_tau(taus) == 6.4e-9


@pytest.mark.parametrize("taus", [[], [6.4e-9, 0.0], [-3.1e-9]])
def test_control_tau_refuses_nothing_or_no_time(taus):
    with pytest.raises(FitError):
        control_tau(taus)


def test_fit_writes_every_key(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(blocks_text())
    parameters = fit(read_blocks(path))

    assert parameters["pump_gain_a"] == pytest.approx(27.5e-6, rel=1e-6)
    assert parameters["pump_offset_s"] == pytest.approx(12e-12, rel=1e-3)
    assert parameters["r_ohm"] == pytest.approx(20e3, rel=1e-6)
    assert parameters["c1_f"] == pytest.approx(45e-12, rel=1e-6)
    assert parameters["c2_f"] == pytest.approx(1.1e-12, rel=1e-6)
    assert parameters["window_s"] == pytest.approx(1.02e-9)
    assert parameters["standby_leakage_a"] == pytest.approx(-6e-10)
    assert parameters["standby_ua"] == pytest.approx(52.0)
    assert parameters["divider_restart_s"] == pytest.approx(21.5e-9 - 20e-9, rel=1e-6)
    assert parameters["ring_start_s"] == pytest.approx(3e-9 + 4.5e-9, rel=1e-6)
    assert parameters["control_tau_s"] == 6.4e-9
    assert parameters["control_target_hz"] == [700e6, 350e6]
    assert parameters["control_taus_s"] == [6.4e-9, 3.1e-9]
    assert len(parameters["band_frequency_hz"]) == 16
    assert parameters["measured_bands"] == [1, 2, 7, 8]
    assert parameters["band_frequency_hz"][15][2] == pytest.approx(65e6 * 19, rel=1e-6)
    assert parameters["band_frequency_hz"][0][2] == pytest.approx(65e6 * 4, rel=1e-6)

    written = tmp_path / "model.json"
    written.write_text(json.dumps(parameters))
    assert read_parameters(written)["corner"] == "typical"


@pytest.mark.parametrize("change", [lambda text: text.replace("pump_charge_c", "pump_charges"),
                                    lambda text: text.replace("5e-05 6.911504e-06", "5e-05 abc"),
                                    lambda text: text.replace("band_frequency_hz_8 = ", "band_frequency_hz_8 = 1 "),
                                    lambda text: text.replace("measured_bands = 1 2 7 8", "measured_bands = 1 2 7 9"),
                                    lambda text: text.replace("vmid_v = 0.85", "vmid_v ="),
                                    lambda text: text.replace("leakage_a = 2e-10", "leakage_a = nan"),
                                    lambda text: text.replace("control_tau_s = 6.4e-09 3.1e-09\n", ""),
                                    lambda text: text.replace("control_tau_s = 6.4e-09", "control_tau_s = -6.4e-09"),
                                    lambda text: text.replace("control_target_hz = 7e8 3.5e8", "control_target_hz = 7e8")])
def test_fit_fails_on_missing_or_garbled(tmp_path, change):
    path = tmp_path / "blocks.txt"
    path.write_text(change(blocks_text()))
    with pytest.raises(FitError):
        fit(read_blocks(path))


def test_cli_fails_without_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "model.fit", str(tmp_path / "none.txt"), str(tmp_path / "out.json")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.json").exists()


SUPPLY_DROP = "supply_drop_pct = 5.0\nsupply_drop_running_pct = -2.1\nsupply_drop_settled_pct = -5.29\n"


@pytest.mark.parametrize("running, settled, expected", [(-2.1, -5.29, -5.29), (-5.29, -2.1, -5.29),
                                                        (1.7, -0.9, 1.7), (-0.9, 1.7, 1.7)])
def test_supply_step_takes_the_larger_magnitude_with_its_sign(running, settled, expected):
    assert supply_step(running, settled) == expected


@pytest.mark.parametrize("running, settled", [(float("nan"), -2.0), (-2.0, float("inf"))])
def test_supply_step_refuses_a_step_that_is_not_finite(running, settled):
    with pytest.raises(FitError):
        supply_step(running, settled)


def test_fit_carries_the_supply_step(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(blocks_text() + SUPPLY_DROP)
    parameters = fit(read_blocks(path))
    assert parameters["supply_drop_pct"] == 5.0
    assert parameters["supply_step_pct"] == -5.29
    written = tmp_path / "model.json"
    written.write_text(json.dumps(parameters))
    assert read_parameters(written)["supply_step_pct"] == -5.29


def test_fit_leaves_out_a_supply_step_not_measured(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(blocks_text())
    assert "supply_step_pct" not in fit(read_blocks(path))


@pytest.mark.parametrize("drop", [SUPPLY_DROP.replace("supply_drop_settled_pct = -5.29\n", ""),
                                  SUPPLY_DROP.replace("supply_drop_pct = 5.0\n", ""),
                                  SUPPLY_DROP.replace("-2.1", "low"),
                                  SUPPLY_DROP.replace("-5.29", "-5.29 -2.0"),
                                  SUPPLY_DROP.replace("-5.29", "-150")])
def test_fit_fails_on_a_missing_or_garbled_supply_step(tmp_path, drop):
    path = tmp_path / "blocks.txt"
    path.write_text(blocks_text() + drop)
    with pytest.raises(FitError):
        fit(read_blocks(path))
