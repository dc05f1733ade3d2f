from pathlib import Path

import numpy
import pytest

from gull_trace.rc import modes, net
from gull_trace.rc.modes import Mode, pi_model
from gull_trace.rc.net import Coupling, Net

from test_moments import FEMTO, ORDERS, PICO, TOLERANCE, dense, in_femto, keys, relative, tree

NETS = Path(__file__).parent / "cases" / "nets"

# coupled pair
VICTIM_RESISTANCE, VICTIM_CAPACITANCE = 400.0, 1.5 * FEMTO
AGGRESSOR_RESISTANCE, AGGRESSOR_CAPACITANCE = 900.0, 0.7 * FEMTO
COUPLING = 0.6 * FEMTO
MILLER = {"quiet": 1, "same": 0, "opposite": 2}  # share of the coupling seen by a switching node


def pair():
    victim = tree("victim", [("r", 0.0), ("v1", VICTIM_CAPACITANCE)], [("r", "v1", VICTIM_RESISTANCE)])
    aggressor = tree("aggressor", [("r", 0.0), ("a1", AGGRESSOR_CAPACITANCE)], [("r", "a1", AGGRESSOR_RESISTANCE)])
    return Net("pair", (victim, aggressor), (Coupling(("victim", "v1"), ("aggressor", "a1"), COUPLING),))


def pi_moments(pi):
    """y1 to y3 of a near capacitor, a resistor and a far capacitor."""
    return pi.near + pi.far, -pi.resistance * pi.far ** 2, pi.resistance ** 2 * pi.far ** 3


def scaled(found, expected):
    """Worst error of each order against the largest expected moment of that order.

    Aggressors switching opposite ways can cancel at a node (left same and right opposite both couple 1.2 fF into
    the branching victim), and there both sides are rounding noise, so a node-by-node ratio means nothing."""
    scale = abs(expected).max(axis=-1, keepdims=True)
    return (abs(found - expected) / numpy.where(scale > 0, scale, 1)).max()


# HAND CALCULATIONS
@pytest.mark.parametrize("kind", ["quiet", "same", "opposite"])
def test_pair_equivalent_elmore(kind):
    analysis = modes.Analysis(pair())
    mode = Mode("victim", (("aggressor", modes.DIRECTIONS[kind]),))
    delays, areas = analysis.elmore(mode)
    share = MILLER[kind]

    assert delays[("victim", "v1")] / PICO == pytest.approx(
        VICTIM_RESISTANCE * (VICTIM_CAPACITANCE + share * COUPLING) / PICO, rel=1e-12)
    assert delays[("victim", "r")] == 0
    if kind == "quiet":
        assert areas[("aggressor", "a1")] / PICO == pytest.approx(AGGRESSOR_RESISTANCE * COUPLING / PICO, rel=1e-12)
    else:
        assert delays[("aggressor", "a1")] / PICO == pytest.approx(
            AGGRESSOR_RESISTANCE * (AGGRESSOR_CAPACITANCE + share * COUPLING) / PICO, rel=1e-12)


@pytest.mark.parametrize("kind", ["quiet", "same", "opposite"])
def test_pair_driving_point(kind):
    analysis = modes.Analysis(pair())
    mode = Mode("victim", (("aggressor", modes.DIRECTIONS[kind]),))
    y = analysis.driving_point(mode)
    assert y[1] / FEMTO == pytest.approx((VICTIM_CAPACITANCE + MILLER[kind] * COUPLING) / FEMTO, rel=1e-12)

    # the driving point and the node moments of one mode must draw the same charge
    moments = analysis.mode_moments(mode)
    victim, aggressor = (analysis.places().index(key) for key in (("victim", "v1"), ("aggressor", "a1")))
    drawn = VICTIM_CAPACITANCE * moments[:-1, victim] + COUPLING * (moments[:-1, victim] - moments[:-1, aggressor])
    assert in_femto(y[1:]) == pytest.approx(in_femto(drawn), rel=1e-12)


def test_pair_mode_names():
    found = modes.modes(pair(), "victim")
    assert [mode.name for mode in found] == ["quiet", "same", "opposite"]
    with pytest.raises(KeyError):
        modes.modes(pair(), "missing")


# PI MODEL
def test_single_rc_pi():
    analysis = modes.Analysis(net.load(NETS / "single_rc.json"))
    pi = analysis.pi(modes.modes(analysis.net, "wire")[0])
    assert pi.resistance == pytest.approx(1000, rel=1e-12)
    assert pi.far / FEMTO == pytest.approx(1, rel=1e-12)
    assert abs(pi.near) <= 1e-12 * FEMTO


def test_same_mode_falls_back_to_two_moments():
    analysis = modes.Analysis(net.load(NETS / "r6_same_mode.json"))
    found = {mode.name: mode for mode in modes.modes(analysis.net, "v")}

    y = analysis.driving_point(found["same"])
    pi = analysis.pi(found["same"])
    assert y[2] ** 2 / y[3] > y[1]
    assert pi.kind == "two moments"
    assert pi.near == 0 and pi.far == y[1]
    assert pi.resistance == pytest.approx(-y[2] / y[1] ** 2, rel=1e-12)

    for name in ("quiet", "opposite"):
        y = analysis.driving_point(found[name])
        pi = analysis.pi(found[name])
        assert pi.kind == "pi"
        assert 0 < pi.far < y[1] and pi.resistance > 0
        assert in_femto(pi_moments(pi)) == pytest.approx(in_femto(y[1:4]), rel=1e-12)


# y1 = 1, so C_far = y2^2 / y3 is weighed against 1. R_pi > 0 cannot fail once y2 < 0 and y3 > 0, so it has no
# case of its own.
@pytest.mark.parametrize("y2, y3, kind", [
    (-1.0, 1 / (1 + 1e-9), "two moments"),
    (-1.0, 1.0, "two moments"),
    (-1.0, 1 / (1 - 1e-9), "pi"),
    (0.0, 1.0, "capacitor"),
    (1e-30, 1.0, "capacitor"),
    (-1e-9, 1e-9, "pi"),
    (-1.0, 0.0, "two moments"),
    (-1.0, -1e-30, "two moments"),
], ids=["far-above-y1", "far-at-y1", "far-below-y1", "y2-zero", "y2-positive", "y2-just-negative", "y3-zero",
        "y3-negative"])
def test_pi_model_bounds(y2, y3, kind):
    y1 = 1.0
    pi = pi_model(y1, y2, y3)
    assert pi.kind == kind

    if kind == "capacitor":
        assert (pi.near, pi.resistance, pi.far) == (y1, 0, 0)
    elif kind == "two moments":
        assert (pi.near, pi.far) == (0, y1)
        assert pi.resistance == pytest.approx(-y2 / y1 ** 2, rel=1e-15)
    else:
        # y2-just-negative puts C_far at 1e-9, where the default abs of 1e-12 would allow an error of 1e-3
        assert pi.far == pytest.approx(y2 ** 2 / y3, rel=1e-15, abs=0)
        assert pi.resistance == pytest.approx(-y3 ** 2 / y2 ** 3, rel=1e-15, abs=0)
        assert pi.near == pytest.approx(y1 - pi.far, rel=1e-15, abs=0)
        assert 0 < pi.near and pi.resistance > 0


# SEVERAL AGGRESSORS
@pytest.fixture(scope="module")
def branching():
    return modes.Analysis(net.load(NETS / "branching_victim.json"), ORDERS)


def dense_columns(analysis):
    index = {key: number for number, key in enumerate(keys(analysis.net))}
    return [index[key] for key in analysis.places()]


def test_branching_victim_modes_match_dense_solve(branching):
    every = modes.modes(branching.net, "victim")
    assert len(every) == 9
    assert len({mode.name for mode in every}) == 9
    columns = dense_columns(branching)

    for mode in every:
        levels = {item.name: mode.direction(item.name) for item in branching.net.trees}
        node, root = dense(branching.net, levels)
        assert scaled(branching.mode_moments(mode)[1:], node[1:, columns]) < TOLERANCE
        assert relative(branching.driving_point(mode)[1:], root[1:, 0]) < TOLERANCE

        # equivalent Elmore of switching nodes, glitch area of quiet ones
        delays, areas = branching.elmore(mode)
        found = numpy.array([delays[key] if key in delays else areas[key] for key in branching.places()])
        expected = numpy.array([-node[1, column] / mode.direction(key[0]) if mode.direction(key[0]) else node[1, column]
                                for key, column in zip(branching.places(), columns)])
        assert set(areas) == {key for key in branching.places() if not mode.direction(key[0])}
        assert scaled(found, expected) < TOLERANCE


def test_branching_victim_glitch_matches_dense_solve(branching):
    columns = dense_columns(branching)

    for mode in modes.modes(branching.net, "victim"):
        levels = {item.name: mode.direction(item.name) for item in branching.net.trees if item.name != "victim"}
        node, _ = dense(branching.net, levels, held={"victim"})
        assert scaled(branching.glitch(mode)[1:], node[1:, columns]) < TOLERANCE
