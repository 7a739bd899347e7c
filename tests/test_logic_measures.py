from types import SimpleNamespace

import pytest

from benches.logic.measure import (highest_overshoot, longest_relock, longest_run, overshoot_pct, relock_time,
                                   status_seen, step_relock_time)

TARGET = 700e6


def samples(frequencies, peaks=None, locks=None, run=1, start_us=0.0):
    peaks = peaks or frequencies
    locks = locks or [1] * len(frequencies)
    return [SimpleNamespace(time_us=start_us + 0.02 * index, frequency=frequency, peak_frequency=peak, lock=lock,
                            run=run, n=14, status=0)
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


# a ring 200 ppm off target, then settled
OFF = TARGET * (1 + 200e-6)


def test_step_relock_time_waits_for_lock_and_frequency():
    # lock is back at 0.06 us and the frequency within 100 ppm from 0.08 us, and the other way round
    frequency_later = samples([OFF] * 4 + [TARGET] * 3, locks=[1, 0, 0, 1, 1, 1, 1])
    assert step_relock_time(frequency_later, 14, 50e6, 0.0) == pytest.approx(0.08)
    lock_later = samples([OFF] * 2 + [TARGET] * 5, locks=[1, 0, 0, 0, 1, 1, 1])
    assert step_relock_time(lock_later, 14, 50e6, 0.0) == pytest.approx(0.08)
    assert step_relock_time(lock_later, 14, 50e6, 0.03) == pytest.approx(0.05)


def test_step_relock_time_is_zero_only_where_nothing_moved():
    assert step_relock_time(samples([TARGET] * 4, start_us=0.01), 14, 50e6, 0.0) == 0.0
    # lock held, but the frequency left 100 ppm for one sample
    assert step_relock_time(samples([TARGET, OFF, TARGET, TARGET]), 14, 50e6, 0.0) == pytest.approx(0.04)
    below = samples([TARGET * (1 - 200e-6), TARGET, TARGET])
    assert step_relock_time(below, 14, 50e6, 0.0) == pytest.approx(0.02)


def test_step_relock_time_counts_a_lock_held_from_before_the_step():
    # the first sample comes 0.01 us before the step, and lock holds while the frequency settles at 0.05 us
    run = samples([TARGET, OFF, OFF, TARGET, TARGET], start_us=-0.01)
    assert step_relock_time(run, 14, 50e6, 0.0) == pytest.approx(0.05)
    assert step_relock_time(samples([TARGET] * 3, start_us=-0.01), 14, 50e6, 0.0) == 0.0


@pytest.mark.parametrize("run", [samples([TARGET] * 4, locks=[1, 1, 1, 0]), samples([TARGET] * 3 + [OFF]), []])
def test_step_relock_time_fails_without_lock_or_settled_frequency(run):
    with pytest.raises(ValueError):
        step_relock_time(run, 14, 50e6, 0.0)


def test_longest_relock_in_both_orders():
    down = (0.0, samples([OFF] * 4 + [TARGET] * 3, locks=[1, 0, 0, 1, 1, 1, 1]))
    up = (1.0, samples([OFF] * 2 + [TARGET] * 5, start_us=1.0))
    assert longest_relock([down, up], 14, 50e6) == pytest.approx(0.08)
    assert longest_relock([up, down], 14, 50e6) == pytest.approx(0.08)
    assert longest_relock([up], 14, 50e6) == pytest.approx(0.04)


def test_longest_relock_fails_where_one_step_never_relocks():
    never = (1.0, samples([TARGET] * 3, locks=[0, 0, 0], start_us=1.0))
    with pytest.raises(ValueError):
        longest_relock([(0.0, samples([TARGET] * 3)), never], 14, 50e6)
    with pytest.raises(ValueError):
        longest_relock([], 14, 50e6)


def test_highest_overshoot_in_both_orders_with_its_sign():
    down = (0.0, samples([665e6, 686e6]))
    up = (1.0, samples([739.2e6, 714e6], start_us=1.0))
    assert highest_overshoot([down, up], TARGET) == pytest.approx(5.6)
    assert highest_overshoot([up, down], TARGET) == pytest.approx(5.6)
    assert highest_overshoot([down, (1.0, samples([693e6]))], TARGET) == pytest.approx(-1.0)


def test_highest_overshoot_fails_on_no_step_or_a_stopped_ring():
    with pytest.raises(ValueError):
        highest_overshoot([], TARGET)
    with pytest.raises(ValueError):
        highest_overshoot([(0.0, samples([700e6]))], TARGET * 0)
    with pytest.raises(ValueError):
        highest_overshoot([(0.0, samples([700e6])), (1.0, samples([700e6], run=0))], TARGET)


def test_status_seen_skips_samples_without_a_status_read():
    run = samples([TARGET] * 3)
    assert not status_seen(run, 0x02)
    run[1].status = -1
    assert not status_seen(run, 0x02)
    run[2].status = 0x0a
    assert status_seen(run, 0x02)
    assert not status_seen(run, 0x04)
