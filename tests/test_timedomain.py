import json
import math
from pathlib import Path

import pytest

from model import loop as frequency_domain
from model.timedomain import AnalogLoop, Controls, Filter, check_parameters, loop_at, read_parameters, ring_frequency

TYPICAL = Path(__file__).parent / "cases" / "model_typical.json"


@pytest.fixture
def parameters():
    return read_parameters(TYPICAL)


def closed(band, n):
    return Controls(run=True, divider_reset_b=True, band=band, n=n, pfd_enable=True, pump_enable=True, preset=False)


def start(parameters, band, n, vctrl=None):
    model = AnalogLoop(parameters)
    model.step(Controls(run=True, band=band, n=n))
    model.step(Controls(run=True, band=band, n=n))
    if vctrl is not None:
        model.filter.preset(vctrl)
        model.ring_control = vctrl
    return model


def lock_voltage(parameters, band, target):
    low, high = parameters["band_vctrl_v"][0], parameters["band_vctrl_v"][-1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ring_frequency(parameters, band, middle) < target else (low, middle)
    return (low + high) / 2


def test_ring_frequency_interpolates_and_holds_at_the_rails(parameters):
    assert ring_frequency(parameters, 7, 0.848) == pytest.approx(658.978e6)
    assert ring_frequency(parameters, 7, 0.748) == pytest.approx((616.051e6 + 658.978e6) / 2)
    assert ring_frequency(parameters, 7, 0.0) == pytest.approx(573.552e6)
    assert ring_frequency(parameters, 7, 1.8) == pytest.approx(745.263e6)


def test_loop_gain_is_the_frequency_domain_loop(parameters):
    loop = loop_at(parameters, 7, 14, 0.848)
    assert isinstance(loop, frequency_domain.Loop)
    assert loop.icp == parameters["pump_gain_a"]
    assert loop.kvco == pytest.approx((658.978e6 - 616.051e6) / 0.2, rel=1e-3)
    assert (loop.r, loop.c1, loop.c2) == (20e3, 45e-12, 1.1e-12)


def test_filter_impulse_matches_the_frequency_domain_impedance(parameters):
    loop = loop_at(parameters, 7, 14, 0.848)
    network = Filter.of(loop, 0.0)
    network.inject(1e-13)
    tau = network.time_constant
    network.advance(tau)
    total = loop.c1 + loop.c2
    expected = 1e-13 / total + 1e-13 * (1 / loop.c2 - 1 / total) * math.exp(-1)
    assert network.vctrl == pytest.approx(expected, rel=1e-9)

    # the impulse response above is the inverse transform of the impedance
    s = 2j * math.pi * 3e6
    transform = 1 / (s * total) + (1 / loop.c2 - 1 / total) / (s + 1 / tau)
    assert frequency_domain.impedance(loop, s) == pytest.approx(transform, rel=1e-9)


def test_filter_conserves_charge(parameters):
    network = Filter.of(loop_at(parameters, 7, 14, 0.848), 0.848)
    network.inject(2e-13)
    before = network.charge
    for _ in range(50):
        network.advance(7e-9)
    assert network.charge == pytest.approx(before, rel=1e-12)
    network.advance(20e-9, current=1e-6)
    assert network.charge == pytest.approx(before + 2e-14, rel=1e-9)

    # a steady current holds vctrl above c1top by current * tau / c2
    network.advance(2e-6, current=1e-6)
    assert network.vctrl - network.c1top == pytest.approx(1e-6 * network.time_constant / network.c2, rel=1e-6)


def test_locked_loop_stays_locked(parameters):
    target = 14 * parameters["fref_hz"]
    model = start(parameters, 7, 14, lock_voltage(parameters, 7, target))
    errors = []
    for _ in range(2000):
        cycle = model.step(closed(7, 14))
        errors.append(cycle.phase_error)
    assert all(cycle_error is not None for cycle_error in errors[100:])
    assert max(abs(error - parameters["pump_offset_s"]) for error in errors[-200:]) < 5e-12
    assert abs(model.frequency() / target - 1) < 1e-6
    assert cycle.in_window and len(cycle.fb_edges) == 1


@pytest.mark.parametrize("offset", [+0.01, -0.01])
def test_frequency_error_decays_with_the_right_sign(parameters, offset):
    # no restart latency, so the first compare carries the frequency error alone
    parameters["divider_restart_s"] = 0.0
    target = 14 * parameters["fref_hz"]
    model = start(parameters, 7, 14, lock_voltage(parameters, 7, target * (1 + offset)))
    vctrl = model.filter.vctrl
    for _ in range(5):
        model.step(closed(7, 14))
    assert (model.filter.vctrl - vctrl) * offset < 0
    assert 0 < (model.frequency() / target - 1) / offset < 0.9
    for _ in range(400):
        model.step(closed(7, 14))
    assert abs(model.frequency() / target - 1) < 1e-4


def held(band, n):
    return Controls(run=True, divider_reset_b=True, band=band, n=n, pump_enable=True, preset=False)


@pytest.mark.parametrize("tau", [9.8e-9, 19.6e-9])
def test_ring_follows_a_control_step_through_its_pole(parameters, tau):
    parameters["control_tau_s"] = tau
    model = start(parameters, 7, 14, 0.848)
    model.force_vctrl(0.868)
    followed = []
    for _ in range(3):
        model.step(held(7, 14))
        followed.append(model.ring_control)
    cycles = [1, 2, 3]
    assert followed == pytest.approx([0.868 - 0.02 * math.exp(-k * model.period / tau) for k in cycles], abs=1e-9)
    assert model.frequency() == pytest.approx(ring_frequency(parameters, 7, followed[-1]), rel=1e-12)


def test_ring_follows_a_ramp_of_its_control_exactly(parameters):
    parameters["control_tau_s"] = 10e-9
    model = start(parameters, 7, 14, 0.848)
    model.filter.preset(0.868)
    model._follow(20e-9, 0.848)

    # u' = (v - u) / tau for v rising 20 mV in 20 ns from u = v
    slope = 0.02 / 20e-9
    expected = 0.868 - slope * 10e-9 * (1 - math.exp(-2))
    assert model.ring_control == pytest.approx(expected, abs=1e-12)


def test_no_control_pole_puts_the_ring_at_vctrl(parameters):
    parameters["control_tau_s"] = 0.0
    model = start(parameters, 7, 14, 0.848)
    model.force_vctrl(0.868)
    model.step(held(7, 14))
    assert model.ring_control == 0.868


def test_standby_leaks_at_the_given_current(parameters):
    model = start(parameters, 7, 14, 0.848)
    for _ in range(5000):
        model.step(Controls(band=7, n=14, preset=False))
    droop = 5000 * model.period * parameters["standby_leakage_a"] / (parameters["c1_f"] + parameters["c2_f"])
    mean = model.filter.charge / (parameters["c1_f"] + parameters["c2_f"])
    assert mean - 0.848 == pytest.approx(droop, rel=1e-6)
    assert model.filter.vctrl < model.filter.c1top < 0.848


def test_preset_pulls_both_capacitors_to_vmid(parameters):
    model = start(parameters, 7, 14, 1.2)
    model.filter.c1top = 0.5
    model.step(Controls(run=True, divider_reset_b=True, band=7, n=14))
    assert (model.filter.vctrl, model.filter.c1top) == (parameters["vmid_v"], parameters["vmid_v"])


def test_first_fb_edge_after_restart_comes_with_its_latency(parameters):
    target = 14 * parameters["fref_hz"]
    model = start(parameters, 7, 14, lock_voltage(parameters, 7, target))
    cycle = model.step(closed(7, 14))
    reference = model.time - model.period / 2
    assert cycle.fb_edges[0] - reference == pytest.approx(parameters["divider_restart_s"], abs=20e-12)


def test_divider_dropping_pulses_halves_the_fb_rate(parameters):
    model = start(parameters, 15, 7, 0.848)
    model.divider_limit_hz = 1e9
    edges = sum(len(model.step(Controls(run=True, divider_reset_b=True, band=15, n=7)).fb_edges)
                for _ in range(64))
    assert edges == pytest.approx(64 * 1096e6 / 2 / 7 / 50e6, abs=1)


@pytest.mark.parametrize("key", ["pump_gain_a", "control_tau_s"])
def test_missing_key_fails(key):
    raw = json.loads(TYPICAL.read_text())
    del raw[key]
    with pytest.raises(ValueError, match=key):
        check_parameters(raw)


@pytest.mark.parametrize("key, value", [("r_ohm", "20k"), ("c1_f", None), ("window_s", float("nan")),
                                        ("band_vctrl_v", [0.45, "x"]), ("temp_c", True)])
def test_non_number_fails(key, value):
    raw = json.loads(TYPICAL.read_text())
    raw[key] = value
    with pytest.raises(ValueError, match=key):
        check_parameters(raw)


def test_negative_control_pole_fails():
    raw = json.loads(TYPICAL.read_text())
    raw["control_tau_s"] = -1e-9
    with pytest.raises(ValueError, match="control_tau_s"):
        check_parameters(raw)


def test_short_band_table_fails():
    raw = json.loads(TYPICAL.read_text())
    raw["band_frequency_hz"][3] = raw["band_frequency_hz"][3][:4]
    with pytest.raises(ValueError, match="band"):
        check_parameters(raw)


def test_supply_step_is_kept_where_measured():
    raw = json.loads(TYPICAL.read_text())
    assert "supply_step_pct" not in check_parameters(raw)
    raw.update(supply_drop_pct=5.0, supply_step_pct=-2.96)
    parameters = check_parameters(raw)
    assert (parameters["supply_drop_pct"], parameters["supply_step_pct"]) == (5.0, -2.96)


@pytest.mark.parametrize("values", [{"supply_step_pct": -2.96}, {"supply_drop_pct": 5.0},
                                    {"supply_drop_pct": 5.0, "supply_step_pct": "-2.96"},
                                    {"supply_drop_pct": 5.0, "supply_step_pct": float("nan")}])
def test_supply_step_alone_or_garbled_fails(values):
    raw = json.loads(TYPICAL.read_text())
    raw.update(values)
    with pytest.raises(ValueError, match="supply"):
        check_parameters(raw)
