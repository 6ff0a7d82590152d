import pytest

from char.search import SearchError, boundary, bracket

EDGE = 0.3137


def passes_above(value):
    return value >= EDGE


@pytest.mark.parametrize("steps", [6, 10])
def test_lands_within_one_step_from_either_side(steps):
    start, end = -1.0, 2.0
    step = (end - start)/2**steps
    forward = boundary(passes_above, start, end, steps)
    backward = boundary(passes_above, end, start, steps)
    assert forward == backward
    assert passes_above(forward)
    assert 0 <= forward - EDGE < step


def test_passing_side_below_the_edge():
    def passes_below(value):
        return value <= EDGE
    found = boundary(passes_below, 2.0, -1.0, 8)
    assert passes_below(found) and EDGE - found < 3.0/2**8


def test_counts_its_runs():
    calls = []

    def counted(value):
        calls.append(value)
        return passes_above(value)
    boundary(counted, -1.0, 2.0, 6)
    assert len(calls) == 2 + 6


@pytest.mark.parametrize("start, end", [(0.5, 2.0), (-1.0, 0.2)])
def test_no_boundary_fails(start, end):
    with pytest.raises(SearchError, match="no boundary"):
        boundary(passes_above, start, end, 6)


def test_bracket_widens_by_count_then_gives_up():
    found = bracket(passes_above, 0.0, 0.1, 4, 6)
    assert passes_above(found) and found - EDGE < 1.6/2**6
    with pytest.raises(SearchError, match="after 2 widenings"):
        bracket(passes_above, 5.0, 0.1, 2, 6)


def test_no_steps_is_refused():
    with pytest.raises(SearchError):
        boundary(passes_above, -1.0, 2.0, 0)
