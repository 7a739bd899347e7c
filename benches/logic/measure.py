def settled_since(samples, n, fref_hz, ppm=100.0):
    """Time in us from which the ring ran at n and stayed within ppm of n * fref to the end, or None."""
    target = n * fref_hz
    since = None
    for sample in samples:
        if sample.n == n and sample.run and abs(sample.frequency / target - 1) <= ppm * 1e-6:
            since = sample.time_us if since is None else since
        else:
            since = None
    return since


def lock_since(samples):
    """Time in us from which lock stayed high to the end, or None."""
    since = None
    for sample in samples:
        if sample.lock:
            since = sample.time_us if since is None else since
        else:
            since = None
    return since


def settling_time(samples, n, fref_hz, start_us, need_lock):
    """Time from start_us until the frequency is within 100 ppm for good, and lock is flagged if asked."""
    settled = settled_since(samples, n, fref_hz)
    if settled is None:
        raise ValueError(f"frequency not within 100 ppm of N = {n} at the end of the run")
    if need_lock:
        locked = lock_since(samples)
        if locked is None or locked < start_us:
            raise ValueError("lock not flagged at the end of the run")
        settled = max(settled, locked)
    return max(settled, start_us) - start_us


def overshoot_pct(samples, target_hz):
    """Highest ring frequency over the samples, in percent above the target (negative when always below)."""
    peaks = [max(sample.frequency, sample.peak_frequency) for sample in samples if sample.run]
    if not peaks or target_hz <= 0:
        raise ValueError("no running samples or no target to judge an overshoot")
    return (max(peaks) / target_hz - 1) * 100


def step_relock_time(samples, n, fref_hz, start_us):
    """Time from start_us until lock is flagged and the frequency is within 100 ppm for good; zero where lock
    never dropped and the frequency never left 100 ppm."""
    if not samples:
        raise ValueError("no samples after the step")
    settled = settled_since(samples, n, fref_hz)
    locked = lock_since(samples)
    if settled is None:
        raise ValueError(f"frequency not within 100 ppm of N = {n} at the end of the run")
    if locked is None:
        raise ValueError("lock not flagged at the end of the run")
    if settled == locked == samples[0].time_us:
        return 0.0
    return max(settled, locked, start_us) - start_us


def longest_relock(steps, n, fref_hz):
    """The longest step_relock_time over steps, each a pair of its start in us and the samples after it."""
    if not steps:
        raise ValueError("no steps to judge a relock")
    return max(step_relock_time(samples, n, fref_hz, start_us) for start_us, samples in steps)


def highest_overshoot(steps, target_hz):
    """The highest overshoot_pct over steps, each a pair of its start in us and the samples after it."""
    if not steps:
        raise ValueError("no steps to judge an overshoot")
    return max(overshoot_pct(samples, target_hz) for _, samples in steps)


def status_seen(samples, bit):
    """True where a status read of any sample has bit set."""
    return any(sample.status & bit for sample in samples if sample.status >= 0)


def relock_time(samples, start_us):
    """Time from start_us until lock rose for good, zero where lock never dropped after start_us."""
    since = lock_since(samples)
    if since is None:
        raise ValueError("lock not flagged at the end of the run")
    return max(since - start_us, 0.0)


def longest_run(samples, condition):
    """Most samples in a row for which condition holds."""
    longest = current = 0
    for sample in samples:
        current = current + 1 if condition(sample) else 0
        longest = max(longest, current)
    return longest
