from pathlib import Path

import pytest

from benches.logic.coupling import EdgeTimedLoop, load
from model.timedomain import Controls

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 20e-9
DELAY = 100e-12


def first_fb_edge(released, band=8, n=14):
    """Run the ring from a start at t = 0, release the divider at the given time and return the first fb edge."""
    parameters = dict(load(CASES / "model_typical.json"))
    parameters["control_tau_s"] = 0.0
    loop = EdgeTimedLoop(parameters)
    changed = {"run": 0.0, "divider_reset_b": released}
    loop.time = DELAY
    edges = []
    for half in range(40):
        start = half * PERIOD / 2 + DELAY
        controls = Controls(run=True, divider_reset_b=start > released, band=band, n=n, pfd_enable=False,
                            pump_enable=False, preset=True)
        result = loop.half_step(controls, changed, start + PERIOD / 2)
        edges += result.fb_edges
    return edges[0], loop.frequency(band), parameters


def test_first_fb_edge_follows_the_release_edge():
    # released on a rising edge at 110 ns, or on the falling edge 10 ns later
    rising, frequency, parameters = first_fb_edge(110e-9)
    falling, _, _ = first_fb_edge(120e-9)
    expected = 110e-9 + parameters["divider_restart_s"] + 14 / frequency
    assert rising == pytest.approx(expected, abs=1e-12)
    assert falling - rising == pytest.approx(10e-9, abs=1e-12)


def test_ring_start_delays_the_first_fb_edge():
    parameters = dict(load(CASES / "model_typical.json"))
    loop = EdgeTimedLoop(parameters)
    loop.time = DELAY
    changed = {"run": 0.0, "divider_reset_b": 0.0}
    controls = Controls(run=True, divider_reset_b=True, band=8, n=14, preset=True)
    edges = []
    for half in range(10):
        start = half * PERIOD / 2 + DELAY
        edges += loop.half_step(controls, changed, start + PERIOD / 2).fb_edges
    expected = parameters["ring_start_s"] + parameters["divider_restart_s"] + 14 / loop.frequency(8)
    assert edges[0] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("offset", [0.5e-9, -0.5e-9, 2e-9])
def test_phase_error_sign_and_window(offset):
    # a reference edge at 10 ns and an fb edge released to land offset after it
    parameters = dict(load(CASES / "model_typical.json"))
    parameters["control_tau_s"] = 0.0
    loop = EdgeTimedLoop(parameters)
    frequency = loop.frequency(8)
    release = 10e-9 + offset - parameters["divider_restart_s"] - 14 / frequency
    changed = {"run": -1e-6, "divider_reset_b": release}
    loop.time = min(release, 0.0)
    controls = Controls(run=True, divider_reset_b=True, band=8, n=14, pfd_enable=True, pump_enable=False,
                        preset=True)
    loop.controls = Controls(run=True, band=8, n=14)
    loop.ring_ready = -1e-6 + parameters["ring_start_s"]
    first = loop.half_step(controls, changed, 10.1e-9 + DELAY, reference=10e-9)
    second = loop.half_step(controls, changed, 20.1e-9 + DELAY)
    assert len(first.fb_edges + second.fb_edges) == 1
    assert second.phase_error == pytest.approx(offset, abs=1e-12)
    assert second.in_window == (abs(offset) < parameters["window_s"])
