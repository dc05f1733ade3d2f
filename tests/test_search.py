import pytest

from gull_trace.char import search
from gull_trace.char.search import STOP, SearchError

GUESS, HALF = 0.0, 10e-12
WIDEST = (-400e-12, 400e-12)


def least_passing(boundary, guess=GUESS, half=HALF, widest=WIDEST):
    """(result, trials) of one bisection against a test that passes at and above boundary."""
    bisection = search.bisect(guess, half, widest)
    trials = [next(bisection)]
    try:
        while True:
            trials.append(bisection.send(trials[-1] >= boundary))
    except StopIteration as done:
        return done.value, trials


def against(boundaries):
    return lambda trials: [value >= boundaries[key] for key, value in trials]


# BISECTION
@pytest.mark.parametrize("boundary", [9.9e-12, -9.9e-12, 3.3e-12])
def test_bisect_finds_boundary_inside_first_bracket(boundary):
    found, trials = least_passing(boundary)

    assert boundary <= found <= boundary + STOP
    assert all(abs(trial) <= HALF for trial in trials)


@pytest.mark.parametrize("boundary", [10.1e-12, -10.1e-12, 250e-12, -250e-12])
def test_bisect_widens_past_first_bracket(boundary):
    found, trials = least_passing(boundary)

    assert boundary <= found <= boundary + STOP
    assert max(abs(trial) for trial in trials) > HALF


def test_bisect_never_repeats_a_trial():
    for boundary in (250e-12, -250e-12, 3.3e-12):
        _, trials = least_passing(boundary)
        assert len(trials) == len(set(trials))


def test_bisect_without_pass_in_widest_bracket_fails():
    with pytest.raises(SearchError, match="no pass up to 400 ps"):
        least_passing(401e-12)


def test_bisect_passing_at_low_end_of_widest_bracket_fails():
    with pytest.raises(SearchError, match="a pass down to -400 ps"):
        least_passing(-401e-12)


# SEARCHES DRIVEN TOGETHER
def test_drive_counts_trials_of_each_search():
    boundaries = {"near": 2e-12, "far": 170e-12}
    calls = []

    def evaluate(trials):
        calls.append([key for key, _ in trials])
        return against(boundaries)(trials)

    found = search.drive({key: search.bisect(GUESS, HALF, WIDEST) for key in boundaries}, evaluate)

    for key, boundary in boundaries.items():
        assert boundary <= found[key].value <= boundary + STOP
        assert found[key].trials == sum(key in call for call in calls)
    assert found["far"].trials > found["near"].trials


def test_drive_names_failing_key():
    searches = {"good": search.bisect(GUESS, HALF, WIDEST), "bad": search.bisect(GUESS, HALF, WIDEST)}

    with pytest.raises(SearchError, match=r"^bad: no pass up to") as raised:
        search.drive(searches, against({"good": 0.0, "bad": 1.0}))
    assert raised.value.key == "bad" and raised.value.reason.startswith("no pass up to")


def test_drive_rejects_wrong_outcome_count():
    with pytest.raises(SearchError, match="0 outcomes for 1 trials"):
        search.drive({"one": search.bisect(GUESS, HALF, WIDEST)}, lambda trials: [])


# WAVES
def neighbour(key):
    data, clock = key
    if data:
        return data - 1, clock
    if clock:
        return data, clock - 1
    return None


GRID = [(data, clock) for data in range(3) for clock in range(3)]


def test_waves_put_key_one_round_after_neighbour():
    rounds = search.waves(GRID, neighbour)

    assert rounds == [[(0, 0)], [(0, 1), (1, 0)], [(0, 2), (1, 1), (2, 0)], [(1, 2), (2, 1)], [(2, 2)]]


def test_waves_reject_neighbour_outside_keys():
    with pytest.raises(SearchError, match=r"neighbour \(0, 0\) is not a point"):
        search.waves([(0, 1), (1, 1)], neighbour)


def test_waves_reject_loop():
    with pytest.raises(SearchError):
        search.waves(["a", "b"], lambda key: {"a": "b", "b": "a"}[key])


# TABLE
def test_table_finds_every_boundary():
    # 37 ps a step along the data axis and 11 ps along the clock axis, so no two points share a boundary
    boundaries = {(data, clock): (37 * data + 11 * clock - 30) * 1e-12 for data, clock in GRID}
    assert len(set(boundaries.values())) == len(GRID)

    found = search.table(GRID, neighbour, lambda key: 0.0, HALF, lambda key: WIDEST, against(boundaries))

    assert set(found) == set(GRID)
    for key, boundary in boundaries.items():
        assert boundary <= found[key].value <= boundary + STOP
