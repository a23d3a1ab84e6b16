# Shared checks of the runners

import resource
from concurrent.futures import FIRST_COMPLETED, wait

import numpy as np

# Private lead nodes must stay on their nets, as the 0 V sources demand
LEAD_TOLERANCE = 1e-3


class PickError(RuntimeError):
    """No value to pick a worst from."""


def check_lead(label, node, net, net_name, error=RuntimeError):
    """A private node within LEAD_TOLERANCE of its net at every sample; returns the largest gap (V)."""
    gap = float(np.max(np.abs(np.asarray(node) - np.asarray(net))))
    if not gap <= LEAD_TOLERANCE:
        raise error(f"{label} stands {gap:.3g} V off net {net_name}; "
                    "the solution does not hold the 0 V probe sources")
    return gap


def window_samples(time, values, start, stop, what, error=RuntimeError):
    """Time and values as arrays, checked: finite, time rising, and the window [start, stop] inside the run."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) < 2 or len(values) != len(time):
        raise error(f"{what} needs two samples or more, one per time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise error("a sample is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise error("time does not rise from sample to sample")
    if not time[0] <= start < stop <= time[-1]:
        raise error(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    return time, values


def greatest(values):
    """Largest value and its key, from {key: value}; the first of equals."""
    if not values:
        raise PickError("no value to pick from")
    key = max(values, key=lambda item: values[item])
    return values[key], key


def least(values):
    """Least value and its key, from {key: value}; the first of equals."""
    if not values:
        raise PickError("no value to pick from")
    key = min(values, key=lambda item: values[item])
    return values[key], key


def cpu_seconds():
    """User and system time of the finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def wait_all(pool, calls, describe):
    """Run calls in the pool; print each as it ends, and stop at the first failure."""
    futures = {pool.submit(function, *arguments): tag for tag, function, arguments in calls}
    pending = set(futures)
    results = {}
    while pending:
        done, pending = wait(pending, return_when=FIRST_COMPLETED)
        for future in done:
            if future.exception():
                for other in pending:
                    other.cancel()
                raise future.exception()
            results[futures[future]] = future.result()
            print(describe(futures[future], results[futures[future]], len(results), len(futures)), flush=True)
    return results
