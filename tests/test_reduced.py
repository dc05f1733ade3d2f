import json

import pytest

from gull_trace import opensta
from gull_trace import receivers as receiver_models
from gull_trace.rc import net
from gull_trace.study import reduced
from gull_trace.write import spef

from conftest import CASES, TT

FEMTO, PICO = 1e-15, 1e-12
DRIVER = "INVx1_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"
RECEIVERS = CASES / "receivers" / "ladder_thirds.json"


@pytest.fixture(scope="module")
def receivers():
    return receiver_models.load(RECEIVERS)


def figures(values):
    """OpenSTA's figures at one pin, each the given value in ps."""
    return {name: value * PICO for name, value in zip(opensta.PROPERTIES, values)}


def row(**fields):
    base = dict(net="n", tree="victim", mode="same", placement="exact", solve_seconds=0.1, relation_arrival_move=0.0,
                relation_slew_move=0.0, exactness=0.0, arrival_move=0.0, slew_move=0.0)
    return reduced.Row(**(base | fields))


# DIFFERENCES
@pytest.mark.parametrize("first, second", [((1, 2, 3, 4, 5, 6, 7, 8), (1, 2, 3, 4.5, 5, 6, 7, 9)),
                                           ((1, 2, 3, 4.5, 5, 6, 7, 9), (1, 2, 3, 4, 5, 6, 7, 8))])
def test_largest_difference_in_both_orders(first, second):
    a, b = {"p": figures(first)}, {"p": figures(second)}
    assert reduced.largest(a, b, ["p"], ("arrival",)) / PICO == pytest.approx(0.5)
    assert reduced.largest(a, b, ["p"], ("slew",)) / PICO == pytest.approx(1.0)
    assert reduced.largest(a, b, ["p"], ("arrival",), ("min",)) / PICO == pytest.approx(0.5)
    assert reduced.largest(a, b, ["p"], ("arrival",), ("max",)) == 0.0


def test_missing_figure_fails():
    a, b = {"p": figures(range(8))}, {"p": figures(range(8))}
    b["p"]["arrival_min_fall"] = None
    with pytest.raises(reduced.ReducedError, match="no arrival_min_fall at p"):
        reduced.largest(a, b, ["p"], ("arrival",))
    with pytest.raises(reduced.ReducedError, match="no arrival_min_fall at p"):
        reduced.largest(a, b, ["p"], ("arrival",), ("min",))


# SUMMARY
def rows_of_every_mode(**fields):
    found = [row(mode=word, **fields) for word in spef.WORDS]
    found += [row(mode=bound, exactness=None, arrival_move=None, slew_move=None, merge_arrival=0.0, merge_slew=0.0,
                  pin_arrival=0.0, pin_slew=0.0) for bound in spef.BOUNDS]
    return found


@pytest.mark.parametrize("moves", [(0.3, 1.7), (1.7, 0.3)])
def test_summary_takes_the_largest_move_in_both_orders(moves):
    rows = rows_of_every_mode() + [row(placement="boundary", arrival_move=move * PICO, slew_move=0.0) for move in moves]
    text = reduced.summary(rows, ["pytest"])
    line = next(line for line in text.splitlines() if line.startswith("| same |"))
    assert line.split(" | ")[6:9] == ["1.7000", "0.0000", "1"]


def test_summary_refuses_what_was_not_measured():
    with pytest.raises(reduced.ReducedError, match="no tree was measured"):
        reduced.summary([], ["pytest"])
    with pytest.raises(reduced.ReducedError, match="in mode quiet"):
        reduced.summary([item for item in rows_of_every_mode() if item.mode != "quiet"], ["pytest"])
    with pytest.raises(reduced.ReducedError, match="a row has no exactness"):
        reduced.summary(rows_of_every_mode() + [row(exactness=None)], ["pytest"])


def test_csv_leaves_unmeasured_figures_empty():
    text = reduced.csv_text([row(exactness=1.5 * PICO, arrival_move=None)])
    header, values = [line.split(",") for line in text.splitlines()]
    found = dict(zip(header, values))
    assert (found["exactness"], found["arrival_move"], found["solve_seconds"]) == ("1.500000", "", "0.1000")


# HAND CALCULATION AND SECOND CALCULATION
def single_flop_load():
    """INVx1 into DFFHQNx1 D through 1 ohm: OpenSTA times it as a capacitor, so a pin's capacitance acts through the
    driver's table alone."""
    root = net.Root("n0", DRIVER, "A", 20 * PICO)
    tree = net.Tree("victim", root, (("n0", 2 * FEMTO), ("n1", 0.5 * FEMTO)), (net.Edge("n0", "n1", 1.0),),
                    (net.Sink("n1", FLOP, "D"),))
    return net.Net("flop_load", (tree,), (), pin_capacitance="from_liberty")


def test_pin_cost_is_the_table_at_the_edge_capacitance(tmp_path, tt, opensta, receivers):
    found = single_flop_load()
    rows = reduced.measure_net(found, tt, TT, tmp_path, "pytest", receivers)
    user = json.loads((tmp_path / "user" / "arrivals.json").read_text())["r_victim_1/D"]
    with_pins = json.loads((tmp_path / "user_with_pins" / "arrivals.json").read_text())["r_victim_1/D"]

    # rise_capacitance is above capacitance and fall_capacitance below it
    pin = tt.pin(FLOP, "D")
    y1 = 2.5 * FEMTO + pin.capacitance
    _, _, tables = tt.output(DRIVER, "A")
    for edge, edge_capacitance in (("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)):
        table = tables[f"cell_{edge}"]
        by_hand = (table.lookup(20 * PICO, y1 + edge_capacitance - pin.capacitance) - table.lookup(20 * PICO, y1)) / PICO
        for analysis in ("max", "min"):
            name = f"arrival_{analysis}_{edge}"
            assert user[name] - with_pins[name] == pytest.approx(by_hand, abs=0.002)
        assert (by_hand > 0) == (edge == "rise")
    cost = next(item for item in rows if item.mode == "max").pin_arrival / PICO
    assert cost == pytest.approx(max(abs(user[f"arrival_max_{edge}"] - with_pins[f"arrival_max_{edge}"]) for edge in spef.EDGES),
                                 abs=1e-6)


def test_move_in_opensta_is_the_move_in_our_relation(tmp_path, tt, opensta, receivers):
    # the victim of training seed 19 is moved along the boundary in the same mode, by about 1.5 ps with the receiver
    # models inside
    found = net.load(CASES / "nets" / "training" / "seed_19.json")
    rows = reduced.measure_net(found, tt, TT, tmp_path, "pytest", receivers)
    moved = next(item for item in rows if item.tree == "victim" and item.mode == "same")
    assert moved.placement == "boundary"
    assert moved.arrival_move / PICO == pytest.approx(moved.relation_arrival_move / PICO, abs=0.05)
    assert moved.arrival_move / PICO > 1.0
    assert max(item.exactness for item in rows if item.mode in spef.WORDS) / PICO < 0.01

    # receiver models in the study's files, and none in the user files
    assert (tmp_path / "reduced_same.spef").read_text().startswith("// read_spef -pin_cap_included FILE")
    assert "as its receiver model" in (tmp_path / "reduced_same.tcl").read_text()
    for name in ("max.spef", "min.spef"):
        text = (tmp_path / name).read_text()
        assert '*DESIGN_FLOW "PIN_CAP NONE"' in text and "receiver model" not in text


@pytest.mark.parametrize("text, message", [(None, "none.json: cannot read"), ("{", "none.json: not valid JSON")])
def test_measure_refuses_a_missing_or_garbled_receivers_file(tmp_path, text, message):
    path = tmp_path / "none.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(reduced.ReducedError, match=message):
        reduced.measure(reduced.Job(0, TT, tmp_path, "pytest", path))


def test_user_file_keeps_the_branch_of_a_tree_moved_near_a_step(tmp_path, tt, opensta, receivers):
    # training seed 28's victim in the same mode was once moved to a near side 0.99e-3 of its far side, and min.spef,
    # with DFFHQNx1 D's rise_capacitance added, crossed OpenSTA's far-only step: 7.26 ps at the receiver
    found = net.load(CASES / "nets" / "writers" / "branch_step_seed_28.json")
    rows = reduced.measure_net(found, tt, TT, tmp_path, "pytest", receivers)
    moved = next(item for item in rows if item.tree == "victim" and item.mode == "min")
    assert moved.placement == "boundary"
    assert moved.pin_arrival / PICO < 0.5
