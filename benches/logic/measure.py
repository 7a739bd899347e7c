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
