"""Bisection bounded by step count"""

from belas.spice import SimError


class SearchError(SimError):
    pass


def bisect(good, bad, tolerance, steps, moves=0, unit="ps"):
    """Bisection between a passing and a failing point; returns the passing end of the last bracket."""
    ends = yield from bracket(good, bad, tolerance, steps, moves, unit)
    return ends[0]


def bracket(good, bad, tolerance, steps, moves=0, unit="ps"):
    """Bisection between a passing and a failing point; returns the last bracket as (passing, failing).

    A generator that yields each point and is sent whether it passes. Both ends are tried first,
    outside the step count. Where both pass, the bracket moves by its own width towards the failing
    side, and where both fail, towards the passing side, at most moves times; each move tries one
    new end.
    """
    first = (good, bad)
    good_passes = yield good
    bad_passes = yield bad
    for _ in range(moves):
        if bool(good_passes) != bool(bad_passes):
            break
        width = bad - good
        if good_passes:
            good, bad = bad, bad + width
            bad_passes = yield bad
        else:
            good, bad = good - width, good
            good_passes = yield good
    if bool(good_passes) == bool(bad_passes):
        verdict = "pass" if good_passes else "fail"
        moved = f" after {moves} moves from {first[0]:g} and {first[1]:g} {unit}" if moves else ""
        raise SearchError(f"bisection: both ends {good:g} and {bad:g} {unit} {verdict}{moved}")
    if not good_passes:
        raise SearchError(f"bisection: {good:g} {unit} fails while {bad:g} {unit} passes")

    # Allow for rounding, since a bracket converted from seconds is not exactly a power of two
    limit = tolerance * (1 + 1e-9)
    for _ in range(steps):
        if abs(good - bad) <= limit:
            return good, bad
        middle = (good + bad) / 2.0
        if (yield middle):
            good = middle
        else:
            bad = middle
    if abs(good - bad) <= limit:
        return good, bad
    raise SearchError(f"bisection: the bracket {good:.2f} to {bad:.2f} {unit} is still wider than "
                      f"{tolerance:g} {unit} after {steps} steps")


def drive(search, measure):
    """Run a search against a function of one point."""
    try:
        point = next(search)
        while True:
            point = search.send(measure(point))
    except StopIteration as stop:
        return stop.value


def lockstep(searches, measure, name=None):
    """Run {key: search} together; measure takes {key: point} of those still running.

    A search that fails is named by name(key) in the error, where name is given.
    """
    results, pending = {}, {}
    for key, search in searches.items():
        try:
            pending[key] = next(search)
        except StopIteration as stop:
            results[key] = stop.value
    while pending:
        outcomes = measure(dict(pending))
        for key in list(pending):
            try:
                pending[key] = searches[key].send(outcomes[key])
            except StopIteration as stop:
                results[key] = stop.value
                del pending[key]
            except SearchError as error:
                if name is None:
                    raise
                raise SearchError(f"{name(key)}: {error}") from None
    return results
