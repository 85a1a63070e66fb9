"""Bisection bounded by step count"""

from belas.spice import SimError


class SearchError(SimError):
    pass


def bisect(good, bad, tolerance, steps):
    """Bisection between a passing and a failing point; returns the passing end of the last bracket.

    A generator that yields each point and is sent whether it passes. Both ends are tried first,
    outside the step count. Points are in ps.
    """
    good_passes = yield good
    bad_passes = yield bad
    if bool(good_passes) == bool(bad_passes):
        verdict = "pass" if good_passes else "fail"
        raise SearchError(f"bisection: both ends {good:g} and {bad:g} ps {verdict}")
    if not good_passes:
        raise SearchError(f"bisection: {good:g} ps fails while {bad:g} ps passes")

    # Allow for rounding, since a bracket converted from seconds is not exactly a power of two
    limit = tolerance * (1 + 1e-9)
    for _ in range(steps):
        if abs(good - bad) <= limit:
            return good
        middle = (good + bad) / 2.0
        if (yield middle):
            good = middle
        else:
            bad = middle
    if abs(good - bad) <= limit:
        return good
    raise SearchError(f"bisection: the bracket {good:.2f} to {bad:.2f} ps is still wider than "
                      f"{tolerance:g} ps after {steps} steps")


def drive(search, measure):
    """Run a search against a function of one point."""
    try:
        point = next(search)
        while True:
            point = search.send(measure(point))
    except StopIteration as stop:
        return stop.value
