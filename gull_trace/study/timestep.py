import dataclasses
import math

import numpy

from .. import jobs, kit, spice
from ..rc import NetError, loads, netgen
from . import drift

# BOUNDS
# a rule's figures against those of the reference deck
ARRIVAL_PCT, ARRIVAL_SECONDS = 0.5, 0.1e-12  # arrivals and slews
PEAK_PCT, PEAK_VDD = 0.5, 0.001  # glitch peaks, as a share of vdd
KINDS = ("arrival", "slew", "peak")
PICO = 1e-12


class StepError(Exception):
    pass


def rule(text):
    """A step rule by name: fixed, reference, or MAXIMUM_PS:TRTOL."""
    named = {"fixed": drift.FIXED, "reference": drift.REFERENCE, "step": drift.STEP}
    if text in named:
        return named[text]
    largest, colon, trtol = text.partition(":")
    try:
        found = drift.Step(float(largest) * PICO, float(trtol), first=drift.FIRST_STEP)
    except ValueError:
        raise StepError(f"'{text}' is not a step rule (fixed, reference, step or MAXIMUM_PS:TRTOL)") from None
    if not colon or not all(math.isfinite(value) and value > 0 for value in (found.largest, found.trtol)):
        raise StepError(f"'{text}' is not a step rule (fixed, reference, step or MAXIMUM_PS:TRTOL)")
    return found


# COMPARISON
@dataclasses.dataclass(frozen=True)
class Difference:
    net: str
    run: str
    place: str  # driver or sink_N
    kind: str  # arrival, slew or peak
    value: float  # s, or a share of vdd for a peak
    reference: float

    @property
    def bound(self):
        if self.kind == "peak":
            return max(PEAK_PCT / 100 * abs(self.reference), PEAK_VDD)
        return max(ARRIVAL_PCT / 100 * abs(self.reference), ARRIVAL_SECONDS)

    @property
    def share(self):
        """The difference as a share of its bound; above 1 is a miss."""
        return abs(self.value - self.reference) / self.bound


def differences(net_name, run, ours, theirs):
    """Every figure of one run against the reference run, from drift.spice_values of each."""
    if set(ours) != set(theirs):
        raise StepError(f"net {net_name}, {run.name}: the runs measure different places")
    found = []
    for place, value in ours.items():
        label = place if isinstance(place, str) else f"sink_{place}"
        if run.mode == "glitch":
            pairs = [("peak", value, theirs[place])]
        else:
            pairs = [(kind, value[index], theirs[place][index]) for index, kind in enumerate(("arrival", "slew"))]
        for kind, mine, reference in pairs:
            if not (numpy.isfinite(mine) and numpy.isfinite(reference)):
                raise StepError(f"net {net_name}, {run.name}, {label}: {kind} is not finite")
            found.append(Difference(net_name, run.name, label, kind, mine, reference))
    return found


def worst(found, kind):
    """The difference of a kind with the greatest share of its bound; the first of equal ones."""
    chosen = [item for item in found if item.kind == kind]
    if not chosen:
        raise StepError(f"no {kind} to compare")
    best = chosen[0]
    for item in chosen[1:]:
        if item.share > best.share:
            best = item
    return best


# DECK TIME
@dataclasses.dataclass(frozen=True)
class Times:
    decks: int
    total: float  # s of ngspice processor time
    mean: float
    median: float
    p90: float
    worst: float


def times(seconds):
    if not seconds:
        raise StepError("no deck time to summarise")
    if any(value is None or not value >= 0 for value in seconds):
        raise StepError("a deck has no recorded time")
    values = numpy.asarray(seconds, dtype=float)
    return Times(len(values), float(values.sum()), float(values.mean()), float(numpy.percentile(values, 50)),
                 float(numpy.percentile(values, 90)), float(values.max()))


# NETS
def first_kept(range_name, count, library):
    """The first count nets of a seed range that lie within the characterised range."""
    if range_name not in netgen.RANGES:
        raise NetError(f"unknown seed range '{range_name}' (training or unseen)")
    if count < 1:
        raise NetError(f"{count} nets asked for")
    first = netgen.RANGES[range_name]
    kept = []
    for seed in range(first, first + netgen.CANDIDATES):
        drawn = netgen.draw_net(seed)
        if not loads.violations(drawn, library):
            kept.append(drawn)
        if len(kept) == count:
            return kept
    raise NetError(f"the {range_name} range keeps {len(kept)} of its first {netgen.CANDIDATES} seeds, fewer than {count}")


@dataclasses.dataclass
class Outcome:
    rule: drift.Step
    times: Times  # of the decks that ran
    rows: list  # empty where a deck of the rule failed
    glitches: list
    differences: list  # against the reference, empty where none was run
    failures: list = dataclasses.field(default_factory=list)  # (net, run, ngspice's message)


def attempt(deck):
    """A run, or the message of its failure; a rule whose deck fails is out, but the other rules still count."""
    try:
        return spice.run(deck)
    except spice.SpiceError as error:
        return str(error)


def measure(found_nets, liberty_path, folder, command, rules, reference=None, corner_name="tt", build="build",
            runs_folder="build/runs", jobs_count=None, receivers_path=drift.RECEIVERS):
    """Every run of every net under each rule, the decks of one run side by side so that each rule sees the same load
    on the machine; each rule's deck times, its drift rows and its figures against the reference rule."""
    if not rules:
        raise StepError("no step rule to run")
    library = drift.library_at(str(liberty_path))
    for found in found_nets:
        loads.check_range(found, library)
    figures = jobs.map_all(drift.sta_job, [(found, liberty_path, receivers_path, folder / found.name, command)
                                           for found in found_nets], jobs_count, label="opensta")
    every = list(dict.fromkeys(list(rules) + ([reference] if reference else [])))
    work = []
    for found, figure in zip(found_nets, figures):
        placed = {step: drift.decks(found, library, figure, corner_name, build, runs_folder, step=step) for step in every}
        work += [(step, found, figure, run, placed[step][run]) for run in drift.runs() for step in every]
    results = jobs.map_all(attempt, [item[-1] for item in work], jobs_count, label="ngspice")

    vdd = kit.corner(corner_name).vdd
    values = {}
    for (step, found, _, run, _), result in zip(work, results):
        values.setdefault(step, {}).setdefault(found.name, {})[run] = result
    if reference:
        failed = [f"{name}, {run.name}: {item}" for name, ran in values[reference].items() for run, item in ran.items()
                  if isinstance(item, str)]
        if failed:
            raise StepError(f"the reference deck failed: {failed[0]}")
    outcomes = []
    for step in rules:
        rows, glitches, found_differences, failures = [], [], [], []
        for found, figure in zip(found_nets, figures):
            ran = values[step][found.name]
            failures += [(found.name, run.name, item) for run, item in ran.items() if isinstance(item, str)]
            if not failures:
                found_rows, found_glitches = drift.net_rows(found, library, figure,
                                                            {run: item.values for run, item in ran.items()}, vdd)
                rows += found_rows
                glitches += found_glitches
            if reference:
                for run, item in ran.items():
                    if isinstance(item, str):
                        continue
                    theirs = values[reference][found.name][run].values
                    found_differences += differences(found.name, run, drift.spice_values(found, run, item.values, vdd),
                                                     drift.spice_values(found, run, theirs, vdd))
        if failures:
            rows, glitches = [], []
        seconds = [item.seconds for ran in values[step].values() for item in ran.values() if not isinstance(item, str)]
        outcomes.append(Outcome(step, times(seconds), rows, glitches, found_differences, failures))
    return outcomes


def moved(first, second, word):
    """The count of rows of a mode, and the (first, second) pair whose ngspice figure moved most; the first of equal
    moves."""
    key = lambda row: (row.net, row.edge, row.mode, row.pin)
    before = {key(row): row for row in first if row.mode == word}
    after = [row for row in second if row.mode == word]
    if not after or set(before) != {key(row) for row in after}:
        raise StepError(f"the two rules give different {word} rows")
    pairs = [(before[key(row)], row) for row in after]
    best = pairs[0]
    for pair in pairs[1:]:
        if abs(pair[1].spice_arrival - pair[0].spice_arrival) > abs(best[1].spice_arrival - best[0].spice_arrival):
            best = pair
    return len(pairs), best


# SUMMARY
def summary(outcomes, about):
    lines = ["# Net deck step rules", ""] + [f"- {line}" for line in about] + [""]
    first = outcomes[0].times
    lines += ["ngspice processor time a deck, and each figure over that of the first rule:", "",
              "| rule | decks | failed | total s | mean s | median s | p90 s | worst s | mean ratio | median ratio "
              "| p90 ratio | worst ratio |", "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for outcome in outcomes:
        found = outcome.times
        lines.append(f"| {outcome.rule.name} | {found.decks} | {len(outcome.failures)} | {found.total:.0f} | {found.mean:.2f} "
                     f"| {found.median:.2f} "
                     f"| {found.p90:.2f} | {found.worst:.2f} | {found.mean / first.mean:.3f} "
                     f"| {found.median / first.median:.3f} | {found.p90 / first.p90:.3f} | {found.worst / first.worst:.3f} |")

    compared = [outcome for outcome in outcomes if outcome.differences]
    if compared:
        lines += ["", f"Against the reference deck ({drift.REFERENCE.name}): arrivals and slews within {ARRIVAL_PCT}% or "
                  f"{ARRIVAL_SECONDS / PICO} ps, glitch peaks within {PEAK_PCT}% or {PEAK_VDD} vdd. The worst of each kind "
                  "as a share of its bound, where above 1 is a miss:", "",
                  "| rule | kind | figures | misses | worst share | rule's value | reference | net | run | place |",
                  "|---|---|---:|---:|---:|---:|---:|---|---|---|"]
        for outcome in compared:
            for kind in KINDS:
                item = worst(outcome.differences, kind)
                count = sum(entry.kind == kind for entry in outcome.differences)
                misses = sum(entry.kind == kind and entry.share > 1 for entry in outcome.differences)
                scale, unit = (1.0, " vdd") if kind == "peak" else (PICO, " ps")
                lines.append(f"| {outcome.rule.name} | {kind} | {count} | {misses} | {item.share:.3f} "
                             f"| {item.value / scale:.4f}{unit} | {item.reference / scale:.4f}{unit} | {item.net} | {item.run} "
                             f"| {item.place} |")

    failed = [outcome for outcome in outcomes if outcome.failures]
    for outcome in failed:
        lines += ["", f"Decks of {outcome.rule.name} that failed in ngspice, a rule that is out:", ""]
        lines += [f"- {name}, {run}: {message}" for name, run, message in outcome.failures]

    outcomes = [outcome for outcome in outcomes if not outcome.failures]
    if len(outcomes) > 1:
        lines += ["", f"Largest move of ngspice's mode figure at a victim pin against {outcomes[0].rule.name}:", "",
                  "| rule | mode | rows | largest move ps | net | edge | pin | skew before | skew after |",
                  "|---|---|---:|---:|---|---|---|---:|---:|"]
        for outcome in outcomes[1:]:
            for word in drift.WORDS:
                count, (before, after) = moved(outcomes[0].rows, outcome.rows, word)
                lines.append(f"| {outcome.rule.name} | {word} | {count} "
                             f"| {(after.spice_arrival - before.spice_arrival) / PICO:+.3f} | {after.net} | {after.edge} "
                             f"| {after.pin} | {before.skew:+g} | {after.skew:+g} |")

    for outcome in outcomes:
        lines += ["", f"Drift rows with {outcome.rule.name}:", ""] + drift.table(outcome.rows) + [""]
        lines += drift.range_lines(outcome.rows) + [""]
        lines += [f"- {name} = {value:.4f}" for name, value in drift.spec_figures(outcome.rows).items()]
    return "\n".join(lines) + "\n"
