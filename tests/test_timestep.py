import math
import re

import pytest

from gull_trace import cli, spice
from gull_trace.rc import NetError, loads, net
from gull_trace.study import drift, timestep

from conftest import CASES, TT
from test_drift import hand_figures

PICO = 1e-12
RISE = drift.Run("rise", "quiet")
GLITCH = drift.Run("low", "glitch")


def figure(value, reference, kind="arrival", place="sink_0"):
    """A difference in ps, or in vdd for a peak."""
    scale = 1.0 if kind == "peak" else PICO
    return timestep.Difference("seed_0", RISE.name, place, kind, value * scale, reference * scale)


def row(mode, edge, arrival_ps, pin="r_victim_1/A"):
    return drift.Row("seed_0", edge, mode, pin, 0.0, arrival_ps * PICO, 20 * PICO, 52 * PICO, 51.5 * PICO, 51 * PICO, 21 * PICO,
                     320 * PICO)


# RULES
def test_named_rules():
    assert timestep.rule("fixed") == drift.FIXED
    assert timestep.rule("reference") == drift.REFERENCE
    assert timestep.rule("step") == drift.STEP


def test_rule_from_maximum_and_trtol():
    found = timestep.rule("10:1")
    assert found.largest / PICO == pytest.approx(10.0)
    assert (found.trtol, found.share) == (1.0, 1.0)


@pytest.mark.parametrize("text", ["10", "a:b", "0:1", "10:0", "-5:1", ""])
def test_garbled_rule_is_refused(text):
    with pytest.raises(timestep.StepError, match="not a step rule"):
        timestep.rule(text)


@pytest.mark.parametrize("text", ["inf:1", "10:inf", "nan:1"])
def test_infinite_rule_is_refused(text):
    with pytest.raises(timestep.StepError):
        timestep.rule(text)


# ARRIVAL AND SLEW BOUNDS
def test_bound_of_long_and_short_references():
    assert figure(100.0, 100.0).bound / PICO == pytest.approx(0.5)
    assert figure(10.0, 10.0, "slew").bound / PICO == pytest.approx(0.1)
    assert figure(0.4, 0.4, "peak").bound == pytest.approx(0.002)
    assert figure(0.1, 0.1, "peak").bound == pytest.approx(0.001)


# a 100 ps reference is held to 0.5 ps (0.5%), a 10 ps one to 0.1 ps; a 0.4 vdd peak to 0.002 (0.5%), a 0.1 one to 0.001
LIMITS = [(100.0, 0.5, "arrival"), (10.0, 0.1, "arrival"), (100.0, 0.5, "slew"), (10.0, 0.1, "slew"), (0.4, 0.002, "peak"),
          (0.1, 0.001, "peak")]


@pytest.mark.parametrize("reference, limit, kind", LIMITS)
@pytest.mark.parametrize("sign", [1, -1])
def test_figure_just_past_its_bound_is_a_miss(reference, limit, kind, sign):
    assert figure(reference + sign * 1.02 * limit, reference, kind).share > 1


@pytest.mark.parametrize("reference, limit, kind", LIMITS)
@pytest.mark.parametrize("sign", [1, -1])
def test_figure_just_inside_its_bound_is_kept(reference, limit, kind, sign):
    assert figure(reference + sign * 0.98 * limit, reference, kind).share < 1


# DIFFERENCES
def test_delay_run_gives_arrival_and_slew_per_place():
    ours = {"driver": (30e-12, 20e-12), 0: (50e-12, 25e-12)}
    theirs = {"driver": (30.2e-12, 20.1e-12), 0: (50.4e-12, 24.8e-12)}
    found = timestep.differences("seed_0", RISE, ours, theirs)
    assert [(item.place, item.kind) for item in found] == [
        ("driver", "arrival"), ("driver", "slew"), ("sink_0", "arrival"), ("sink_0", "slew")]
    assert [item.value / PICO for item in found] == pytest.approx([30.0, 20.0, 50.0, 25.0])
    assert [item.reference / PICO for item in found] == pytest.approx([30.2, 20.1, 50.4, 24.8])
    assert {(item.net, item.run) for item in found} == {("seed_0", RISE.name)}


def test_glitch_run_gives_a_peak_per_sink():
    found = timestep.differences("seed_0", GLITCH, {0: 0.1, 1: 0.12}, {0: 0.1005, 1: 0.119})
    assert [(item.place, item.kind, item.value, item.reference) for item in found] == [
        ("sink_0", "peak", 0.1, 0.1005), ("sink_1", "peak", 0.12, 0.119)]
    assert found[0].run == GLITCH.name


def test_runs_at_different_places_are_refused():
    with pytest.raises(timestep.StepError, match="different places"):
        timestep.differences("seed_0", RISE, {"driver": (30e-12, 20e-12), 0: (50e-12, 25e-12)},
                             {"driver": (30e-12, 20e-12)})


@pytest.mark.parametrize("run, ours, theirs", [
    (RISE, {"driver": (30e-12, math.nan)}, {"driver": (30e-12, 20e-12)}),
    (GLITCH, {0: 0.1}, {0: math.nan}),
])
def test_nan_figure_is_refused(run, ours, theirs):
    with pytest.raises(timestep.StepError, match="not finite"):
        timestep.differences("seed_0", run, ours, theirs)


# WORST
def test_worst_takes_the_greatest_share_not_the_greatest_difference():
    wide = figure(100.3, 100)  # 0.3 ps, 0.6 of its bound
    tight = figure(10.15, 10)  # 0.15 ps, 1.5 of its bound
    slew = figure(10.0, 20.0, "slew")
    assert timestep.worst([wide, tight, slew], "arrival") is tight
    assert timestep.worst([slew, tight, wide], "arrival") is tight


def test_worst_of_equal_shares_keeps_the_first():
    first, second = figure(100.3, 100, place="sink_0"), figure(100.3, 100, place="sink_1")
    assert timestep.worst([first, second], "arrival").place == "sink_0"
    assert timestep.worst([second, first], "arrival").place == "sink_1"


@pytest.mark.parametrize("found", [[], [figure(100.3, 100)]])
def test_worst_with_nothing_of_the_kind_is_refused(found):
    with pytest.raises(timestep.StepError, match="no peak"):
        timestep.worst(found, "peak")


# DECK TIMES
def test_deck_times_by_hand():
    # p90 lies at rank 0.9 * 4 = 3.6, so 4 + 0.6 * (10 - 4)
    found = timestep.times([1.0, 2.0, 3.0, 4.0, 10.0])
    assert (found.decks, found.total, found.mean, found.median, found.worst) == (5, 20.0, 4.0, 3.0, 10.0)
    assert found.p90 == pytest.approx(7.6)


def test_deck_times_do_not_depend_on_order():
    assert timestep.times([10.0, 3.0, 1.0, 4.0, 2.0]) == timestep.times([1.0, 2.0, 3.0, 4.0, 10.0])


@pytest.mark.parametrize("seconds", [[], [1.0, None], [1.0, -0.5]])
def test_missing_or_negative_deck_time_is_refused(seconds):
    with pytest.raises(timestep.StepError):
        timestep.times(seconds)


# MOVES
def test_largest_move_of_a_mode():
    before = [row("same", "rise", 50.0), row("same", "rise", 60.0, "r_victim_2/A"), row("quiet", "rise", 40.0)]
    after = [row("same", "rise", 50.2), row("same", "rise", 59.5, "r_victim_2/A"), row("quiet", "rise", 45.0)]
    for first, second in ((before, after), (before[::-1], after[::-1])):
        count, (old, new) = timestep.moved(first, second, "same")
        assert count == 2
        assert (old.pin, old.spice_arrival / PICO, new.spice_arrival / PICO) == (
            "r_victim_2/A", pytest.approx(60.0), pytest.approx(59.5))


def test_moves_of_unmatched_rows_are_refused():
    before = [row("same", "rise", 50.0)]
    with pytest.raises(timestep.StepError, match="different same rows"):
        timestep.moved(before, [row("same", "rise", 50.0, "r_victim_2/A")], "same")
    with pytest.raises(timestep.StepError, match="different opposite rows"):
        timestep.moved(before, before, "opposite")


# SUMMARY
def test_summary_ratios_and_reference_misses():
    before = [row(word, edge, 50.0) for word in drift.WORDS for edge in drift.EDGES]
    after = [row(word, edge, 50.5) for word in drift.WORDS for edge in drift.EDGES]
    found = [figure(100.6, 100), figure(100.2, 100), figure(20.0, 20.0, "slew"), figure(0.1, 0.1, "peak")]
    outcomes = [timestep.Outcome(drift.STEP, timestep.times([1.0, 2.0, 3.0, 4.0, 10.0]), before, [], found),
                timestep.Outcome(drift.FIXED, timestep.times([1.5, 3.0, 3.0, 6.0, 11.0]), after, [], [])]
    lines = timestep.summary(outcomes, ["hand-made outcomes"]).splitlines()

    # mean 4.9 / 4, median 3 / 3, p90 9 / 7.6, worst 11 / 10
    timing = next(line for line in lines if line.startswith(f"| {drift.FIXED.name} | 5 |"))
    assert timing.endswith("| 1.225 | 1.000 | 1.184 | 1.100 |")

    compared = [line for line in lines if re.match(rf"\| {re.escape(drift.STEP.name)} \| (arrival|slew|peak) \|", line)]
    assert [line.split(" | ")[1:4] for line in compared] == [["arrival", "2", "1"], ["slew", "1", "0"], ["peak", "1", "0"]]
    assert not any(line.startswith(f"| {drift.FIXED.name} | arrival |") for line in lines)


# NETS
def test_unknown_seed_range_is_refused(tt):
    with pytest.raises(NetError, match="unknown seed range 'heldout'"):
        timestep.first_kept("heldout", 2, tt)


def test_first_kept_nets_lie_within_the_range(tt):
    found = timestep.first_kept("training", 2, tt)
    assert len(found) == 2
    assert all(re.fullmatch(r"seed_\d+", item.name) for item in found)
    assert not any(loads.violations(item, tt) for item in found)


def test_first_kept_refuses_no_nets(tt):
    with pytest.raises(NetError, match="0 nets asked for"):
        timestep.first_kept("training", 0, tt)


def test_first_kept_stops_at_the_end_of_the_drawn_seeds(tt, monkeypatch):
    monkeypatch.setattr(timestep.netgen, "CANDIDATES", 3)
    with pytest.raises(NetError, match="keeps 2 of its first 3 seeds, fewer than 3"):
        timestep.first_kept("training", 3, tt)


# RULES SIDE BY SIDE
def fake_run(failing):
    """A stand-in for spice.run: every measure of a deck from its text, the reference 0.01 ps later, and a failure for
    the decks that failing picks."""
    def run(deck):
        text = deck.text()
        if failing(text):
            raise spice.SpiceError(f"{deck.folder()}: timestep too small")
        later = 0.01e-12 if "trtol=1 " in text else 0.0
        values = {}
        for name in spice.measure_names(text):
            if name.startswith("peak"):
                values[name] = 0.1 if " max " in text else 0.6
            else:
                values[name] = (50e-12 if name.startswith("arrival") else 20e-12) + later
        return spice.Result(values, deck.folder(), False, 1.5)
    return run


@pytest.fixture
def side_by_side(tt, tmp_path, monkeypatch, kit_root):
    found = net.load(CASES / "nets" / "drift" / "drift_pair.json")
    monkeypatch.setattr(timestep.jobs, "map_all", lambda function, items, jobs=None, label="": [function(item) for item in items])
    monkeypatch.setattr(drift, "sta_job", lambda item: hand_figures(item[0], tt))

    def measure(failing, rules=(drift.STEP, drift.FIXED), reference=drift.REFERENCE):
        monkeypatch.setattr(timestep.spice, "run", fake_run(failing))
        return timestep.measure([found], TT, tmp_path / "sta", "pytest", list(rules), reference, build=tmp_path / "build",
                                runs_folder=tmp_path / "runs")
    return measure


def test_a_rule_whose_deck_fails_is_out_and_the_others_count(side_by_side):
    step, fixed = side_by_side(lambda text: "trtol=7" in text and "victim rise, quiet" in text.splitlines()[0])
    assert [(name, run) for name, run, _ in fixed.failures] == [("drift_pair", "victim rise, quiet")]
    assert (fixed.rows, fixed.times.decks, fixed.times.total) == ([], 23, pytest.approx(34.5))
    assert not step.failures and len(step.rows) == 2 * 3 * 3
    assert step.times.decks == 24
    # the slews lie 0.01 ps from the reference's 20.01 ps, whose bound is 0.5% of it
    assert max(item.share for item in step.differences) == pytest.approx(0.01 / (0.005 * 20.01), rel=1e-6)
    assert {item.kind for item in step.differences} == {"arrival", "slew", "peak"}


def test_a_failed_reference_stops_the_study(side_by_side):
    with pytest.raises(timestep.StepError, match="the reference deck failed: drift_pair, victim held low"):
        side_by_side(lambda text: "trtol=1 " in text and "victim held low" in text.splitlines()[0])


def test_no_rule_to_run_is_refused(side_by_side):
    with pytest.raises(timestep.StepError, match="no step rule"):
        side_by_side(lambda text: False, rules=())


# COMMAND
def test_timestep_command_writes_its_summary(tt, tmp_path, monkeypatch, capsys):
    called = {}

    def measure(found, liberty_path, folder, command, rules, reference, **options):
        called.update(nets=[item.name for item in found], rules=rules, reference=reference)
        rows = [row(word, edge, 50.0) for word in drift.WORDS for edge in drift.EDGES]
        return [timestep.Outcome(rule, timestep.times([2.0, 4.0]), rows, [], []) for rule in rules]

    monkeypatch.setattr(timestep, "measure", measure)
    arguments = ["timestep", "--range", "training", "--nets", "2", "--rule", "fixed", "--rule", "10:0.5", "--out", str(tmp_path)]
    assert cli.main(arguments) == 0
    assert called["nets"] == [item.name for item in timestep.first_kept("training", 2, tt)]
    assert called["rules"][0] == drift.FIXED and called["rules"][1].trtol == 0.5 and called["reference"] is None
    text = (tmp_path / "training_2.md").read_text()
    assert "| 10 ps, trtol 0.5 | 2 | 0 | 6 | 3.00 |" in text and text in capsys.readouterr().out


def test_timestep_command_refuses_a_garbled_rule(tmp_path, capsys):
    assert cli.main(["timestep", "--range", "training", "--nets", "1", "--rule", "ten", "--out", str(tmp_path)]) == 1
    assert "'ten' is not a step rule" in capsys.readouterr().err
