import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import jitter, plot_phase_noise
from model.loop import Loop

CASES = Path(__file__).parent / "cases"
PARAMETERS = CASES / "model_typical.json"


# ring phase noise from the sensitivity

def test_white_noise_matches_closed_form():
    phase = np.arange(64) / 64
    gamma = 0.8 * np.sin(2 * np.pi * phase) + 0.3 * np.cos(4 * np.pi * phase)
    q_max = 150e-15
    white = np.full(64, 4e-22)
    spectrum, _, flicker_term = jitter.ring_phase_noise([1e6], gamma / q_max, white[None, :, None], white[None, :])
    gamma_rms2 = 0.8 ** 2 / 2 + 0.3 ** 2 / 2
    expected = gamma_rms2 * 4e-22 / (2 * q_max ** 2 * (2 * np.pi * 1e6) ** 2)
    assert flicker_term == pytest.approx([0], abs=1e-12 * expected)
    assert spectrum[0] == pytest.approx(expected, rel=1e-9)


def test_cyclostationary_white_noise_weights_the_sensitivity():
    phase = np.arange(8) / 8
    sensitivity = np.where(phase < 0.5, 2e12, 0.0)
    noise = np.where(phase < 0.5, 0.0, 1e-21)
    spectrum, white_term, _ = jitter.ring_phase_noise([1e6], sensitivity, noise[None, :, None], noise[None, :])
    assert white_term == 0
    assert spectrum[0] == 0

    spectrum, white_term, _ = jitter.ring_phase_noise([1e6], sensitivity, noise[None, ::-1, None], noise[None, ::-1])
    assert white_term == pytest.approx(0.5 * 4e24 * 1e-21)


def test_flicker_corner_follows_gamma_dc():
    phase = np.arange(32) / 32
    gamma = 0.2 + np.sin(2 * np.pi * phase)
    white, flicker = 1e-22, 1e-17
    frequency = np.logspace(2, 8, 601)
    density = np.tile(white + flicker / frequency, (32, 1))
    spectrum, white_term, flicker_term = jitter.ring_phase_noise(frequency, gamma, density[None], np.full((1, 32), white))
    expected = flicker / white * 0.2 ** 2 / (0.2 ** 2 + 0.5)
    assert flicker_term * frequency / white_term == pytest.approx(np.full(601, expected), rel=1e-9)
    assert jitter.flicker_corner(frequency, white_term, flicker_term) == pytest.approx(expected, rel=1e-3)
    # 1/f^3 below the corner, 1/f^2 above
    assert spectrum[0] / spectrum[300] == pytest.approx(1e6 * (1 + expected / 1e2) / (1 + expected / 1e5), rel=1e-6)


def test_single_sideband_is_half_the_phase_spectrum():
    assert jitter.single_sideband(2e-10) == pytest.approx(-100.0)


# integration

def test_integration_of_one_over_f_squared():
    frequency = np.logspace(4, np.log10(25e6), 4001)
    amplitude = 1e-3
    value = jitter.integrate(frequency, amplitude / frequency ** 2)
    assert value == pytest.approx(amplitude * (1 / 10e3 - 1 / 25e6), rel=1e-5)


def test_jitter_of_a_flat_spectrum():
    frequency = np.logspace(4, np.log10(25e6), 2001)
    level = 1e-12
    expected = math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * 700e6)
    assert jitter.jitter_s(frequency, np.full_like(frequency, level), 700e6) == pytest.approx(expected, rel=1e-4)


def test_integration_needs_the_whole_band():
    frequency = np.logspace(5, np.log10(25e6), 100)
    with pytest.raises(jitter.InputError):
        jitter.integrate(frequency, np.ones_like(frequency))


def test_sources_add_in_either_order():
    frequency = np.logspace(4, np.log10(25e6), 501)
    first = {name: np.full_like(frequency, 1e-14 * (k + 1)) for k, name in enumerate(jitter.SOURCES)}
    second = {name: first[name] for name in reversed(jitter.SOURCES)}
    result = {"frequency": frequency, "ring_free": np.ones_like(frequency)}
    total_a, by_source_a, _ = jitter.figures(dict(result, shaped=first), 700e6)
    total_b, by_source_b, _ = jitter.figures(dict(result, shaped=second), 700e6)
    assert total_a == pytest.approx(total_b, rel=1e-12)
    assert total_a == pytest.approx(math.sqrt(sum(value ** 2 for value in by_source_a.values())), rel=1e-9)
    assert by_source_a["buffer"] == pytest.approx(math.sqrt(len(jitter.SOURCES)) * by_source_a["ring"], rel=1e-9)
    assert by_source_a == by_source_b


def test_share_table_in_either_order():
    for by_source in ({"ring": 3e-12, "bias": 4e-12}, {"bias": 4e-12, "ring": 3e-12}):
        table = jitter.share_table(by_source)
        assert [row[0] for row in table] == ["bias", "ring"]
        assert [row[2] for row in table] == pytest.approx([64.0, 36.0])
        assert table[0][1] == pytest.approx(4e-12)


@pytest.mark.parametrize("by_source", [{}, {"ring": 0.0}, {"ring": float("nan")}])
def test_share_table_refuses_nothing_to_share(by_source):
    with pytest.raises(jitter.InputError):
        jitter.share_table(by_source)


# noise fit and the loop's shaping

def test_spectrum_interpolates_on_log_axes():
    frequency = np.array([1e3, 1e5])
    assert jitter.log_interpolate(frequency, 1e-16 / frequency, [1e4]) == pytest.approx([1e-20])
    with pytest.raises(jitter.InputError):
        jitter.log_interpolate(frequency, 1e-16 / frequency, [1e6])


LOOP = Loop(icp=25e-6, kvco=250e6, n=14, r=20e3, c1=45e-12, c2=1.1e-12, fref=50e6)


def _shaped(frequency, frequency_noise=0.0, pump=0.0, timing=None):
    frequency = np.asarray(frequency, dtype=float)
    timing = timing or {}
    timing = {name: np.full_like(frequency, timing.get(name, 0.0)) for name in ("pfd", "divider", "reference", "buffer")}
    return jitter.shaped_sources(frequency, LOOP, 700e6, np.ones_like(frequency), np.full_like(frequency, frequency_noise),
                                 np.full_like(frequency, pump), pump, 0.025, 300.0, timing)


def test_reference_side_timing_reaches_the_output_times_n_squared_in_band():
    shaped = _shaped([10e3, 20e6], timing={"pfd": 1e-30, "divider": 2e-30, "reference": 4e-30})
    for name, level in (("pfd", 1e-30), ("divider", 2e-30), ("reference", 4e-30)):
        assert shaped[name][0] == pytest.approx((2 * np.pi * 50e6) ** 2 * level * 14 ** 2, rel=1e-3)
        assert shaped[name][1] < 0.1 * shaped[name][0]
    # the loop suppresses the ring at low offsets and leaves it alone far out
    assert shaped["ring"][0] < 1e-3
    assert shaped["ring"][1] == pytest.approx(1.0, rel=0.05)


def test_buffer_timing_is_outside_the_loop():
    shaped = _shaped([10e3, 1e6, 20e6], timing={"buffer": 1e-30})
    assert shaped["buffer"] == pytest.approx(np.full(3, (2 * np.pi * 700e6) ** 2 * 1e-30))


def test_bias_frequency_noise_becomes_phase_noise_over_f_squared():
    shaped = _shaped([1e9], frequency_noise=4e6)
    assert shaped["bias"][0] == pytest.approx(4e6 / 1e18, rel=1e-3)


def test_pump_noise_through_the_pump_gain():
    shaped = _shaped([10e3], pump=1e-24)
    expected = 0.025 * 1e-24 * (2 * np.pi / 25e-6) ** 2 * 14 ** 2
    assert shaped["pump"][0] == pytest.approx(expected, rel=1e-3)


def test_gated_noise_keeps_slow_noise_at_the_mean_and_white_at_the_fraction():
    assert jitter.gated(1e-22, 1e-22, 0.025) == pytest.approx(0.025 * 1e-22)
    assert jitter.gated(1e-18, 0.0, 0.025) == pytest.approx(0.025 ** 2 * 1e-18)
    assert jitter.gated(1e-18, 0.0, 1.0) == pytest.approx(1e-18)


# gate-line sensitivities

KN, KP = 3.12e9, -0.49e9


def _line_runs():
    base = (700e6, 0.90, 1.00)
    n_step = (700e6 + KN * 2e-3 + KP * 1e-3, 0.902, 1.001)
    p_step = (700e6 + KP * 3e-3, 0.90, 1.003)
    return base, n_step, p_step


def test_line_sensitivities_solve_both_lines():
    kn, kp = jitter.line_sensitivities(*_line_runs())
    assert kn == pytest.approx(KN, rel=1e-6)
    assert kp == pytest.approx(KP, rel=1e-6)


def test_line_sensitivities_keep_the_sign_of_the_p_line():
    base, n_step, p_step = _line_runs()
    p_step = (700e6 - KP * 3e-3, 0.90, 1.003)
    kn, kp = jitter.line_sensitivities(base, n_step, p_step)
    assert kp == pytest.approx(-KP, rel=1e-6)
    assert kn == pytest.approx(KN + 2 * KP * 1e-3 / 2e-3, rel=1e-6)


def test_line_steps_given_in_the_wrong_order_fail():
    base, n_step, p_step = _line_runs()
    with pytest.raises(jitter.InputError):
        jitter.line_sensitivities(base, p_step, n_step)


@pytest.mark.parametrize("change", [
    lambda runs: (runs[0], (runs[1][0], 0.90001, 1.0), runs[2]),
    lambda runs: (runs[0], runs[1], (runs[2][0], 0.902, 1.001)),
    lambda runs: (runs[0], runs[1], (float("nan"), 0.90, 1.003)),
    lambda runs: ((0.0, 0.90, 1.00), runs[1], runs[2]),
    lambda runs: (runs[0], runs[1][:2], runs[2]),
])
def test_bad_line_runs_fail(change):
    with pytest.raises(jitter.InputError):
        jitter.line_sensitivities(*change(_line_runs()))


def test_lines_command_prints_both_sensitivities(capsys):
    base, n_step, p_step = _line_runs()
    code = jitter.main(["lines", "--base", *map(str, base), "--n-step", *map(str, n_step), "--p-step", *map(str, p_step)])
    assert code == 0
    found = jitter.log_values_from_text(capsys.readouterr().out, ["kn_hz_per_v", "kp_hz_per_v"])
    assert found["kn_hz_per_v"] == pytest.approx(KN, rel=1e-5)
    assert found["kp_hz_per_v"] == pytest.approx(KP, rel=1e-5)


def test_settled_frequency_and_its_error():
    period = 1 / 700e6
    frequency, error = jitter.settled_frequency((40e-9, 40e-9 + 7 * period * 1.001), (50e-9, 50e-9 + 7 * period), 7)
    assert frequency == pytest.approx(700e6, rel=1e-9)
    assert error == pytest.approx(1e-3, rel=1e-3)
    _, error = jitter.settled_frequency((40e-9, 40e-9 + 7 * period), (50e-9, 50e-9 + 7 * period * 1.001), 7)
    assert error == pytest.approx(-1e-3, rel=1e-2)


def test_settled_frequency_refuses_edges_out_of_order():
    with pytest.raises(jitter.InputError):
        jitter.settled_frequency((50e-9, 40e-9), (60e-9, 70e-9), 7)


# edge timing noise

def test_white_edge_timing_noise_matches_closed_form():
    white, capacitance, slew, vdd, rate = 1.6e-23, 20e-15, 1.8e10, 1.8, 50e6
    found = jitter.edge_timing_noise(np.full(3, white), white, capacitance, slew, vdd, rate)
    expected = vdd * white / (capacitance ** 2 * slew ** 3 * rate)
    assert found == pytest.approx(np.full(3, expected), rel=1e-12)
    # the same noise on edges twice as often is half the density, and twice the slew an eighth
    assert jitter.edge_timing_noise([white], white, capacitance, slew, vdd, 2 * rate)[0] == pytest.approx(expected / 2)
    assert jitter.edge_timing_noise([white], white, capacitance, 2 * slew, vdd, rate)[0] == pytest.approx(expected / 8)


def test_slow_edge_noise_is_common_to_the_window():
    white, capacitance, slew, vdd, rate = 1e-23, 20e-15, 1.8e10, 1.8, 50e6
    found = jitter.edge_timing_noise([white + 1e-20], white, capacitance, slew, vdd, rate)[0]
    tau = vdd / slew
    expected = (tau ** 2 * 1e-20 + tau * white / rate) / (capacitance * slew) ** 2
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("capacitance, slew", [(0.0, 1e10), (20e-15, 0.0), (20e-15, float("nan"))])
def test_edge_timing_noise_refuses_a_bad_node(capacitance, slew):
    with pytest.raises(jitter.InputError):
        jitter.edge_timing_noise([1e-23], 1e-23, capacitance, slew, 1.8, 50e6)


def _edge_table():
    time = np.linspace(0, 4e-9, 4001)

    def ramp(centre, rising, width=100e-12):
        level = np.clip((time - centre) / width + 0.5, 0, 1)
        return 1.8 * (level if rising else 1 - level)

    return {"time": time, "v(in)": ramp(1e-9, True), "v(early)": ramp(0.5e-9, False), "v(middle)": ramp(1.2e-9, False),
            "v(out)": ramp(1.4e-9, True, 50e-12), "v(late)": ramp(2e-9, True), "v(still)": np.full_like(time, 0.3)}


def test_crossing_states_keep_the_nodes_between_input_and_output():
    found = jitter.crossing_states(_edge_table(), ["early", "middle", "out", "late", "still"], "in", "out", 1.8)
    assert found["start_s"] == pytest.approx(1e-9, rel=1e-6)
    assert found["end_s"] == pytest.approx(1.4e-9, rel=1e-6)
    assert [state["node"] for state in found["states"]] == ["middle", "out"]
    middle, out = found["states"]
    assert middle["slew_v_per_s"] == pytest.approx(1.8 / 100e-12, rel=1e-6)
    assert out["slew_v_per_s"] == pytest.approx(1.8 / 50e-12, rel=1e-6)
    assert middle["voltages"]["middle"] == pytest.approx(0.9, abs=1e-6)
    assert middle["voltages"]["early"] == pytest.approx(0.0, abs=1e-9)
    assert middle["voltages"]["late"] == pytest.approx(0.0, abs=1e-9)
    assert middle["voltages"]["still"] == pytest.approx(0.3)


def test_crossing_states_need_an_output_edge():
    table = _edge_table()
    with pytest.raises(jitter.InputError):
        jitter.crossing_states(table, ["middle", "out"], "in", "out", 1.8, after=2e-9)
    with pytest.raises(jitter.InputError):
        jitter.crossing_states(table, ["middle", "out"], "in", "out", 1.8, rising=False)
    with pytest.raises(jitter.InputError):
        jitter.crossing_states(table, ["middle", "out"], "late", "out", 1.8)
    with pytest.raises(jitter.InputError):
        jitter.crossing_states(table, ["middle", "out"], "in", "no_node", 1.8)


def test_edges_command_writes_states_in_node_order(tmp_path, capsys):
    table = _edge_table()
    names = ["time", "v(in)", "v(middle)", "v(out)", "v(still)"]
    rows = np.column_stack([table[name] for name in names])
    (tmp_path / "edges.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows))
    code = jitter.main(["edges", str(tmp_path), "--vdd", "1.8", "--table", "edges.txt", "--name", "cells", "--after", "0",
                        "--path", "pfd", "in", "out", "middle,out", "--path", "buffer", "in", "out", "out",
                        "in", "middle", "out", "still"])
    assert code == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].split()[:4] == ["state", "0", "pfd", "1"]
    assert lines[1].split()[:4] == ["state", "1", "pfd", "2"]
    assert float(lines[0].split()[5]) == pytest.approx(0.9, abs=1e-3)
    assert not lines[2].strip()
    assert len(json.loads((tmp_path / "edges_cells.json").read_text())["states"]) == 2

    code = jitter.main(["edges", str(tmp_path), "--vdd", "1.8", "--table", "edges.txt", "--name", "cells", "--after", "0",
                        "--path", "floor", "in", "out", "out", "in", "out"])
    assert code == 1


# bias contributions by device

def test_device_contributions_keep_device_totals():
    frequency = np.array([1e3, 1e6])
    table = {"frequency": frequency, "onoise_spectrum": np.array([5.0, 1.0]),
             "onoise.m.xvco.xmnu.msky130_fd_pr__nfet_01v8": np.array([3.0, 0.6]),
             "onoise.m.xvco.xmnu.msky130_fd_pr__nfet_01v8.1overf": np.array([2.9, 0.1]),
             "onoise.m.xvco.xmnu.msky130_fd_pr__nfet_01v8.id": np.array([0.5, 0.5]),
             "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": np.array([4.0, 0.8])}
    found = jitter.device_contributions(table)
    assert sorted(found) == ["m.xbias.xm1.msky130_fd_pr__nfet_01v8", "m.xvco.xmnu.msky130_fd_pr__nfet_01v8"]
    assert found["m.xbias.xm1.msky130_fd_pr__nfet_01v8"] == pytest.approx([16.0, 0.64])
    assert jitter.device_name("m.xvco.xmnu.msky130_fd_pr__nfet_01v8") == "xvco.xmnu"
    with pytest.raises(jitter.InputError):
        jitter.device_contributions({"frequency": frequency, "onoise_spectrum": frequency})


def test_device_shares_in_either_order():
    frequency = np.logspace(4, np.log10(25e6), 201)
    small, large = np.full_like(frequency, 1e-14), np.full_like(frequency, 3e-14)
    for devices in ({"m.xvco.xmnu.msky130_fd_pr__nfet_01v8": large, "m.xbias.xm1.msky130_fd_pr__nfet_01v8": small},
                    {"m.xbias.xm1.msky130_fd_pr__nfet_01v8": small, "m.xvco.xmnu.msky130_fd_pr__nfet_01v8": large}):
        shares = jitter.device_shares(frequency, devices, 700e6)
        assert [name for name, _ in shares] == ["xvco.xmnu", "xbias.xm1"]
        assert [share for _, share in shares] == pytest.approx([75.0, 25.0])


# sensitivity from kicked and reference edges

def _ring(time, frequency, phase, stages=3):
    # a clean three-node ring with its clock in phase with the first node
    waves = {f"v(xvco.n{k + 1})": 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time + phase - 2 * np.pi * k / stages)
             for k in range(stages)}
    waves["v(clk)"] = waves["v(xvco.n1)"]
    waves["time"] = time
    return waves


def test_sensitivity_sign_and_size():
    frequency, charge, vdd, width = 700e6, 2e-15, 1.8, 20e-12
    cycle = 1 / frequency
    ring = ["xvco.n1", "xvco.n2", "xvco.n3"]
    schedule = jitter.kick_schedule(ring, 2, 5.3 * cycle, cycle)
    steps = [0.01, -0.004, 0.006, 0.002, -0.008, 0.003]
    time = np.arange(0, schedule[-1]["centre_s"] + 4 * cycle, cycle / 400)
    phase = np.zeros_like(time)
    for kick, step in zip(schedule, steps):
        phase += np.where(time > kick["centre_s"], step, 0.0)
    reference = _ring(time, frequency, 0.0)
    kicked = _ring(time, frequency, phase)
    found = jitter.sensitivities(reference, kicked, schedule, charge, vdd, ring, width)
    assert [f["node"] for f in found] == [k["node"] for k in schedule]
    assert [f["rad_per_c"] * charge for f in found] == pytest.approx(steps, abs=1e-5)
    assert found[0]["phase"] == pytest.approx(0.3, abs=1e-3)

    # a kick that delays the edges is a negative sensitivity
    swapped = jitter.sensitivities(kicked, reference, schedule, charge, vdd, ring, width)
    assert swapped[0]["rad_per_c"] == pytest.approx(-found[0]["rad_per_c"], rel=1e-2)


def test_kicks_too_close_fail():
    cycle = 1 / 700e6
    ring = ["xvco.n1", "xvco.n2", "xvco.n3"]
    schedule = [{"node": ring[k % 3], "centre_s": (5 + 1.05 * k) * cycle} for k in range(6)]
    time = np.arange(0, 14 * cycle, cycle / 400)
    waves = _ring(time, 700e6, 0.0)
    with pytest.raises(jitter.InputError):
        jitter.sensitivities(waves, waves, schedule, 2e-15, 1.8, ring, 20e-12)


def test_kick_schedule_steps_each_node_through_the_cycle():
    schedule = jitter.kick_schedule(["a", "b", "c", "d", "e"], 20, 0.0, 1.0)
    spacing = jitter.kick_spacing(5, 20)
    assert spacing == pytest.approx(1.21)
    for node in "abcde":
        phases = sorted(k["centre_s"] % 1 for k in schedule if k["node"] == node)
        assert len(phases) == 20
        assert max(np.diff(phases)) == pytest.approx(1 / 20)


def test_kicks_shared_by_three_runs_keep_their_phases():
    whole = jitter.kick_schedule(["a", "b", "c", "d", "e"], 20, 3.0, 1.0)
    shared = jitter.kick_schedule(["a", "b", "c", "d", "e"], 20, 3.0, 1.0, decks=3)
    assert [k["deck"] for k in shared].count(0) == 35
    assert [k["deck"] for k in shared].count(2) == 30
    for one, other in zip(whole, shared):
        assert one["node"] == other["node"]
        assert (one["centre_s"] - other["centre_s"]) % 1 == pytest.approx(0, abs=1e-9) or \
            (one["centre_s"] - other["centre_s"]) % 1 == pytest.approx(1, abs=1e-9)
    for deck in range(3):
        starts = sorted(k["centre_s"] for k in shared if k["deck"] == deck)
        assert 3.0 <= starts[0] < 4.0
        assert max(np.diff(starts)) == pytest.approx(1.21)
    assert max(k["centre_s"] for k in shared) < 3.0 + 35 * 1.21


def test_more_kick_runs_than_kicks_fail():
    with pytest.raises(jitter.InputError):
        jitter.kick_schedule(["a", "b", "c"], 2, 0.0, 1.0, decks=3)


def test_periodic_interpolation_wraps():
    value = jitter.periodic_interpolation([0.1, 0.9], [1.0, 3.0], [0.0, 0.5])
    assert value == pytest.approx([2.0, 2.0])


# operating point and inputs

def test_operating_point_at_700_mhz():
    band, vctrl, kvco = jitter.operating_point(jitter.read_parameters(PARAMETERS))
    assert band == 8
    assert vctrl == pytest.approx(0.648 + 0.2 * (700e6 - 668.022e6) / (714.571e6 - 668.022e6), rel=1e-6)
    assert kvco == pytest.approx((714.571e6 - 668.022e6) / 0.2, rel=1e-6)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("pump_gain_a"),
    lambda p: p.update(r_ohm="20k"),
    lambda p: p.update(band_frequency_hz=p["band_frequency_hz"][:15]),
    lambda p: p.update(c1_f=float("nan")),
])
def test_bad_parameter_file_fails(tmp_path, change):
    parameters = json.loads(PARAMETERS.read_text())
    change(parameters)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(jitter.InputError):
        jitter.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(jitter.InputError):
        jitter.read_parameters(tmp_path / "none.json")


def test_spectrum_is_squared_from_root_hertz():
    frequency, density = jitter.read_spectrum(CASES / "jitter_spectrum.txt")
    assert frequency[0] == 1e3
    assert density[0] == pytest.approx(1e-18)


@pytest.mark.parametrize("name", ["jitter_garbled_spectrum.txt", "jitter_short_spectrum.txt", "no_such_spectrum.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(jitter.InputError):
        jitter.read_spectrum(CASES / name)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "survey.txt"
    path.write_text("time v(clk)\n0 0\n1e-12 nan-ish\n")
    with pytest.raises(jitter.InputError):
        jitter.read_table(path)


def test_missing_log_value_fails(tmp_path):
    path = tmp_path / "ring_noise.log"
    path.write_text("cap_0_0 = 1.2e-13\n")
    assert jitter.log_values(path, ["cap_0_0"]) == {"cap_0_0": 1.2e-13}
    with pytest.raises(jitter.InputError):
        jitter.log_values(path, ["cap_0_1"])


def test_estimate_command_fails_on_an_empty_run(tmp_path, capsys):
    code = jitter.main(["estimate", str(tmp_path), str(PARAMETERS), "--vdd", "1.8", "--frequency", "7e8",
                        "--on-time", "0.5e-9", "--csv", str(tmp_path / "out.csv")])
    assert code == 1
    assert "model.jitter" in capsys.readouterr().err


def test_ring_nodes_from_a_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(
        ".subckt vco vdd vss out\n"
        "XM1 a out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'\n"
        "XM2 out a vss vss sky130_fd_pr__nfet_01v8 L=0.15\n"
        "+ W=1 nf=1\n"
        "C1 a vss 5f\n"
        ".ends\n")
    assert jitter.netlist_nodes(path, "vco") == ["a"]
    assert jitter.netlist_nodes(path, "vco", gates_only=True) == ["a"]


def test_gate_nodes_leave_out_stack_nodes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(
        ".subckt stage vdd vss in out\n"
        "XM1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
        "XM2 inner mid stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
        "XM3 stack in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
        "XM4 out inner vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1\n"
        ".ends\n")
    assert jitter.netlist_nodes(path, "stage") == ["mid", "inner", "stack"]
    assert jitter.netlist_nodes(path, "stage", gates_only=True) == ["mid", "inner"]
    with pytest.raises(jitter.InputError):
        jitter.netlist_nodes(path, "nokit_cell")


def test_phase_noise_csv_round_trip(tmp_path):
    frequency = np.logspace(4, np.log10(25e6), 11)
    shaped = {name: np.full_like(frequency, 1e-12) for name in jitter.SOURCES}
    path = tmp_path / "phase_noise.csv"
    jitter.write_csv(path, frequency, shaped, np.full_like(frequency, 1e-10), 700e6)
    columns = plot_phase_noise.read_columns(path)
    assert columns["ring_dbc_hz"][0] == pytest.approx(-123.01, abs=1e-3)
    assert columns["total_dbc_hz"][0] == pytest.approx(-123.01 + 10 * math.log10(len(jitter.SOURCES)), abs=1e-3)
    assert columns["carrier_hz"][0] == 700e6


def test_plot_refuses_a_csv_without_its_columns(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text("frequency_hz,total_dbc_hz\n1e4,-80\n")
    with pytest.raises(ValueError):
        plot_phase_noise.read_columns(path)
    assert plot_phase_noise.main([str(path), str(tmp_path / "out.png")]) == 1


def test_plot_names_its_run(tmp_path):
    frequency = np.logspace(4, np.log10(25e6), 11)
    shaped = {name: np.full_like(frequency, 1e-12 * (k + 1)) for k, name in enumerate(jitter.SOURCES)}
    path = tmp_path / "phase_noise.csv"
    jitter.write_csv(path, frequency, shaped, np.full_like(frequency, 1e-10), 700e6)
    output = tmp_path / "phase_noise.png"
    assert plot_phase_noise.main([str(path), str(output), "--run", "model bench at typical"]) == 0
    assert output.stat().st_size > 1000


def _edge_run(tmp_path, source="pfd"):
    state = {"node": "xpfd.up", "time_s": 25e-9, "slew_v_per_s": 1.8e10, "voltages": {"xpfd.up": 0.9}, "source": source}
    (tmp_path / "edges_cells.json").write_text(json.dumps({"nodes": ["xpfd.up"], "states": [state]}))
    (tmp_path / "edge_noise_cells.log").write_text("cap_edge_cells_0 = 2e-14\n")
    (tmp_path / "edge_noise_cells_0.txt").write_text("1e3 4e-12\n1e6 4e-12\n1e8 4e-12\n")


def test_edge_timing_from_a_run(tmp_path):
    _edge_run(tmp_path)
    frequency = np.array([1e4, 1e6])
    timing = jitter.edge_timing(tmp_path, 1.8, {"pfd": 50e6}, frequency)
    expected = 1.8 * 1.6e-23 / ((2e-14) ** 2 * (1.8e10) ** 3 * 50e6)
    assert timing["pfd"] == pytest.approx(np.full(2, expected), rel=1e-9)


def test_edge_timing_fails_without_its_runs(tmp_path):
    frequency = np.array([1e4, 1e6])
    with pytest.raises(jitter.InputError):
        jitter.edge_timing(tmp_path, 1.8, {"pfd": 50e6}, frequency)
    _edge_run(tmp_path, source="floor")
    with pytest.raises(jitter.InputError):
        jitter.edge_timing(tmp_path, 1.8, {"pfd": 50e6}, frequency)
    _edge_run(tmp_path)
    with pytest.raises(jitter.InputError):
        jitter.edge_timing(tmp_path, 1.8, {"pfd": 50e6, "divider": 50e6}, frequency)
    (tmp_path / "edge_noise_cells.log").write_text("cap_edge_cells_1 = 2e-14\n")
    with pytest.raises(jitter.InputError):
        jitter.edge_timing(tmp_path, 1.8, {"pfd": 50e6}, frequency)
