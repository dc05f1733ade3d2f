import dataclasses


class SearchError(Exception):
    def __init__(self, reason, key=None):
        super().__init__(reason if key is None else f"{key}: {reason}")
        self.reason, self.key = reason, key


# BISECTION
STOP = 0.5e-12


def bisect(guess, half, widest, stop=STOP):
    """The least passing value of a test that passes at and above one boundary, as a generator.

    It yields trial values and takes back True where the trial passes. The bracket starts at guess - half to
    guess + half and doubles its step outwards until its high end passes and its low end fails, never past
    widest (low, high). It returns the passing end once the bracket is no wider than stop.
    """
    least, most = widest
    low, high = max(guess - half, least), min(guess + half, most)
    step = half

    # high end; a high end that failed is the next low end
    widened = False
    while not (yield high):
        if high >= most:
            raise SearchError(f"no pass up to {most * 1e12:.4g} ps, the end of the widest bracket")
        step *= 2
        low, high = high, min(high + step, most)
        widened = True

    # low end
    while not widened and (yield low):
        if low <= least:
            raise SearchError(f"a pass down to {least * 1e12:.4g} ps, the end of the widest bracket")
        step *= 2
        low, high = max(low - step, least), low

    while high - low > stop:
        middle = (low + high) / 2
        if (yield middle):
            high = middle
        else:
            low = middle
    return high


@dataclasses.dataclass
class Found:
    value: float
    trials: int


def drive(searches, evaluate):
    """Runs {key: generator} together, one trial of every open search per round.

    evaluate takes [(key, value)] and returns a pass or fail for each. Returns {key: Found}; a search that
    fails raises SearchError with its key.
    """
    found, trials, pending = {}, {}, {}
    for key, search in searches.items():
        pending[key] = next(search)
        trials[key] = 1
    while pending:
        keys = list(pending)
        outcomes = evaluate([(key, pending[key]) for key in keys])
        if len(outcomes) != len(keys):
            raise SearchError(f"{len(outcomes)} outcomes for {len(keys)} trials")
        for key, outcome in zip(keys, outcomes):
            try:
                pending[key] = searches[key].send(bool(outcome))
                trials[key] += 1
            except StopIteration as done:
                found[key] = Found(done.value, trials[key])
                del pending[key]
            except SearchError as error:
                raise SearchError(error.reason, key) from None
    return found


def waves(keys, neighbour):
    """keys in rounds: a key comes in the round after its neighbour's (None for a key with none)."""
    depth = {}

    def level(key, seen=()):
        if key in depth:
            return depth[key]
        before = neighbour(key)
        if before is not None and (before in seen or before not in keys):
            raise SearchError(f"{key}: neighbour {before} is not a point of the table before it")
        depth[key] = 0 if before is None else level(before, seen + (key,)) + 1
        return depth[key]

    for key in keys:
        level(key)
    return [[key for key in keys if depth[key] == round] for round in range(max(depth.values(), default=-1) + 1)]


def table(keys, neighbour, start, half, widest, evaluate, stop=STOP):
    """The least passing value at every key, each bracketed from its neighbour's value, or from start(key) for a
    key with no neighbour. widest maps a key to its widest bracket. Returns {key: Found}."""
    found = {}
    for round in waves(keys, neighbour):
        searches = {key: bisect(start(key) if neighbour(key) is None else found[neighbour(key)].value, half, widest(key), stop)
                    for key in round}
        found |= drive(searches, evaluate)
    return found
