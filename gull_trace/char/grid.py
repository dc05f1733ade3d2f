import dataclasses

import numpy as np

# REFINEMENT BOUNDS
MISS_PCT = 2.0
MISS_SECONDS = 0.8e-12
PASSES = 3


def log_axis(low, high, count=7):
    return [float(value) for value in np.geomspace(low, high, count)]


def bilinear(xs, ys, table, x, y):
    """The value that OpenSTA interpolates, extrapolating linearly past the ends."""
    xs, ys, table = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)
    if table.shape != (len(xs), len(ys)):
        raise ValueError(f"table shape {table.shape} does not match axes {len(xs)} by {len(ys)}")
    if len(xs) < 2 or len(ys) < 2:
        raise ValueError("a table needs two points on each axis")
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def midpoint(low, high):
    return float(f"{(low + high) / 2:.6g}")


def miss(table_value, simulated, pct=MISS_PCT, seconds=MISS_SECONDS):
    """How far past the bound the interpolated value lies; 0 or less is within."""
    return abs(table_value - simulated) - max(pct / 100 * abs(simulated), seconds)


@dataclasses.dataclass
class Miss:
    figure: str
    slew: float
    load: float
    table: float
    simulated: float

    @property
    def error(self):
        return self.table - self.simulated

    def __str__(self):
        return (f"{self.figure} at slew {self.slew * 1e12:.4g} ps, load {self.load * 1e15:.4g} fF: "
                f"table {self.table * 1e12:.4g} ps, ngspice {self.simulated * 1e12:.4g} ps "
                f"({self.error * 1e12:+.3g} ps, {100 * self.error / self.simulated:+.2f}%)")


@dataclasses.dataclass
class Grid:
    slews: list
    loads: list
    values: dict  # (slew, load): {figure: value}
    misses: list
    passes: int
    checked: int

    def table(self, figure):
        return np.array([[self.values[slew, load][figure] for load in self.loads] for slew in self.slews])


def worst(misses):
    """The miss with the largest error beyond its bound."""
    if not misses:
        raise ValueError("no misses to choose from")
    return max(misses, key=lambda found: miss(found.table, found.simulated))


def refine(evaluate, slews, loads, figures, passes=PASSES, pct=MISS_PCT, seconds=MISS_SECONDS):
    """Simulate each grid cell's centre and split the cell where the bilinear value misses.

    evaluate takes a list of (slew, load) points and returns a {figure: value} for each.
    Only figures in seconds are judged here.
    """
    slews, loads = sorted(slews), sorted(loads)
    values, done, split = {}, set(), 0
    checked = 0
    while True:
        # grid points
        points = [(slew, load) for slew in slews for load in loads if (slew, load) not in values]
        values.update(zip(points, evaluate(points)))

        # cell centres
        cells = [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)
                 if (slews[i], slews[i + 1], loads[j], loads[j + 1]) not in done]
        centres = [(midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1])) for i, j in cells]
        found = evaluate(centres)
        checked += len(centres)
        misses = []
        for (i, j), (slew, load), simulated in zip(cells, centres, found):
            done.add((slews[i], slews[i + 1], loads[j], loads[j + 1]))
            for figure in figures:
                corners = [[values[s, l][figure] for l in loads[j:j + 2]] for s in slews[i:i + 2]]
                interpolated = bilinear(slews[i:i + 2], loads[j:j + 2], corners, slew, load)
                if miss(interpolated, simulated[figure], pct, seconds) > 0:
                    misses.append((i, j, Miss(figure, slew, load, interpolated, simulated[figure])))
        if not misses or split >= passes:
            return Grid(slews, loads, values, [found for _, _, found in misses], split, checked)

        # split the missing cells on both axes
        split += 1
        new_slews = {midpoint(slews[i], slews[i + 1]) for i, _, _ in misses}
        new_loads = {midpoint(loads[j], loads[j + 1]) for _, j, _ in misses}
        slews, loads = sorted(set(slews) | new_slews), sorted(set(loads) | new_loads)
