from types import SimpleNamespace

import pytest

from benches.logic.measure import longest_run, overshoot_pct, relock_time

TARGET = 700e6


def samples(frequencies, peaks=None, locks=None, run=1):
    peaks = peaks or frequencies
    locks = locks or [1] * len(frequencies)
    return [SimpleNamespace(time_us=0.02 * index, frequency=frequency, peak_frequency=peak, lock=lock, run=run)
            for index, (frequency, peak, lock) in enumerate(zip(frequencies, peaks, locks))]


def test_overshoot_known_answer_in_both_orders():
    assert overshoot_pct(samples([714e6, 735e6]), TARGET) == pytest.approx(5.0)
    assert overshoot_pct(samples([735e6, 714e6]), TARGET) == pytest.approx(5.0)


def test_overshoot_takes_the_peak_between_samples_and_keeps_its_sign():
    assert overshoot_pct(samples([700e6, 700e6], [700e6, 714e6]), TARGET) == pytest.approx(2.0)
    assert overshoot_pct(samples([665e6, 686e6]), TARGET) == pytest.approx(-2.0)


def test_overshoot_skips_a_stopped_ring_and_needs_a_running_one():
    run = samples([735e6, 700e6])
    run[0].run = 0
    assert overshoot_pct(run, TARGET) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        overshoot_pct(samples([700e6], run=0), TARGET)
    with pytest.raises(ValueError):
        overshoot_pct([], TARGET)


def test_relock_time_known_answer():
    run = samples([700e6] * 6, locks=[1, 0, 0, 1, 1, 1])
    assert relock_time(run, 0.0) == pytest.approx(0.06)
    assert relock_time(run, 0.01) == pytest.approx(0.05)
    assert relock_time(samples([700e6] * 3), 0.0) == 0.0


def test_relock_time_without_lock_at_the_end_fails():
    with pytest.raises(ValueError):
        relock_time(samples([700e6] * 3, locks=[1, 1, 0]), 0.0)
    with pytest.raises(ValueError):
        relock_time([], 0.0)


def test_longest_run_in_both_orders():
    flags = [1, 1, 0, 1, 1, 1, 0]
    assert longest_run(flags, bool) == 3
    assert longest_run(flags[::-1], bool) == 3
    assert longest_run([0, 0], bool) == 0
