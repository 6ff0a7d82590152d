class SearchError(Exception):
    pass


def boundary(passes, start, end, steps):
    """The passing end of a pass/fail boundary between start and end, found by bisection in a fixed count of steps.

    One of start and end must pass and the other fail. The result is on the grid of (end - start) / 2**steps
    from the failing end, so it is the same whichever end the caller names first.
    """
    if steps < 1:
        raise SearchError(f"{steps} bisection steps")
    start_passes, end_passes = passes(start), passes(end)
    if start_passes == end_passes:
        raise SearchError(f"no boundary between {start} and {end}: both {'pass' if start_passes else 'fail'}")
    good, bad = (start, end) if start_passes else (end, start)
    for _ in range(steps):
        middle = (good + bad)/2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good


def bracket(passes, guess, width, tries, steps):
    """The boundary near guess: a window of width around it, widened by doubling at most tries times."""
    low, high = guess - width/2, guess + width/2
    for _ in range(tries + 1):
        if passes(low) != passes(high):
            return boundary(passes, low, high, steps)
        width *= 2
        low, high = guess - width/2, guess + width/2
    raise SearchError(f"no boundary within {width/2:g} of {guess:g} after {tries} widenings")
