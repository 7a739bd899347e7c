from types import SimpleNamespace

import pytest

from benches.logic.measure import lock_since, settled_since, settling_time

FREF = 50e6


def samples(frequencies, locks, n=14, start_us=0.0):
    return [SimpleNamespace(time_us=start_us + 0.02 * index, n=n, run=1, frequency=frequency, lock=lock)
            for index, (frequency, lock) in enumerate(zip(frequencies, locks))]


def test_settled_since_takes_the_last_entry_into_the_band():
    # 150 ppm off, inside, 120 ppm off once, then inside to the end
    run = samples([700.105e6, 700.05e6, 699.916e6, 700.03e6, 700.0e6, 699.99e6], [0] * 6)
    assert settled_since(run, 14, FREF) == pytest.approx(0.06)


def test_settled_since_sees_either_sign():
    assert settled_since(samples([699.92e6, 700.0e6], [0, 0]), 14, FREF) == pytest.approx(0.02)
    assert settled_since(samples([700.08e6, 700.0e6], [0, 0]), 14, FREF) == pytest.approx(0.02)


def test_settled_since_needs_the_new_n():
    run = samples([700.0e6] * 3, [0] * 3, n=10)
    assert settled_since(run, 14, FREF) is None


def test_lock_since_takes_the_last_rise():
    assert lock_since(samples([0] * 5, [1, 0, 1, 1, 1])) == pytest.approx(0.04)
    assert lock_since(samples([0] * 3, [1, 1, 0])) is None


def test_settling_time_orders():
    # frequency settles first in one run and lock comes first in the other
    frequency_first = samples([700e6] * 6, [0, 0, 0, 0, 1, 1])
    lock_first = samples([690e6] * 4 + [700e6] * 2, [1] * 6)
    assert settling_time(frequency_first, 14, FREF, 0.0, need_lock=True) == pytest.approx(0.08)
    assert settling_time(lock_first, 14, FREF, 0.0, need_lock=True) == pytest.approx(0.08)
    assert settling_time(lock_first, 14, FREF, 0.0, need_lock=False) == pytest.approx(0.08)
    assert settling_time(frequency_first, 14, FREF, 0.0, need_lock=False) == pytest.approx(0.0)


def test_unsettled_or_unlocked_run_fails():
    with pytest.raises(ValueError, match="100 ppm"):
        settling_time(samples([690e6] * 4, [1] * 4), 14, FREF, 0.0, need_lock=True)
    with pytest.raises(ValueError, match="lock"):
        settling_time(samples([700e6] * 4, [0] * 4), 14, FREF, 0.0, need_lock=True)
    with pytest.raises(ValueError):
        settling_time([], 14, FREF, 0.0, need_lock=False)
