import csv
import dataclasses
import io
import statistics
import time
from pathlib import Path

from .. import library as liberty
from .. import opensta
from .. import receivers as receiver_models
from ..rc import loads, netgen
from ..write import names, spef, tcl

PICO = 1e-12


class ReducedError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Job:
    seed: int
    liberty: Path
    folder: Path
    command: str
    receivers: Path


@dataclasses.dataclass(frozen=True)
class Row:
    """One tree of one net in one mode, with receiver models inside, or in one user file (mode max or min), with the
    Liberty pins."""
    net: str
    tree: str
    mode: str
    placement: str  # exact, capacitor corner or boundary
    solve_seconds: float
    relation_arrival_move: float  # s, largest receiver-arrival shift of the move in our OpenSTA relation
    relation_slew_move: float  # s, largest load-slew shift
    exactness: float | None = None  # s, *D_NET against commands of the same values, every pin, edge and analysis
    arrival_move: float | None = None  # s, largest receiver-arrival shift of the move in OpenSTA, every edge and analysis
    slew_move: float | None = None  # s, largest load-slew shift
    merge_arrival: float | None = None  # s, merged edges against each edge's own target, user files only
    merge_slew: float | None = None
    pin_arrival: float | None = None  # s, pins left to OpenSTA against the same network with its pins, user files only
    pin_slew: float | None = None


def largest(first, second, pins, kinds, analyses=("max", "min")):
    """The largest difference of two OpenSTA runs over the given pins, figures (arrival, slew) and analyses, in both
    edges."""
    found = 0.0
    for pin in pins:
        for name in opensta.PROPERTIES:
            kind, analysis, _ = name.split("_")
            if kind not in kinds or analysis not in analyses:
                continue
            a, b = first[pin][name], second[pin][name]
            if a is None or b is None:
                raise ReducedError(f"OpenSTA gave no {name} at {pin}")
            found = max(found, abs(a - b))
    return found


def measure(job):
    """Every tree of one drawn net, or nothing for a net outside the characterised range."""
    found = netgen.draw_net(job.seed)
    library = liberty.load(job.liberty)
    try:
        receivers = receiver_models.load(job.receivers)
    except receiver_models.ReceiverError as error:
        raise ReducedError(str(error)) from None
    if loads.violations(found, library):
        return []
    return measure_net(found, library, job.liberty, Path(job.folder) / found.name, job.command, receivers)


def measure_net(found, library, liberty_path, folder, command, receivers):
    """Every tree of a net: its networks, and OpenSTA with the *D_NET files against the commands. The study's files
    and commands carry the receiver models, and the user files the Liberty pins."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reductions = spef.Reductions(found, library, receivers=receivers)
    plain = spef.Reductions(found, library)

    # networks, timed one tree at a time
    seconds = {}
    for word in spef.WORDS:
        for tree in found.trees:
            start = time.process_time()
            reductions.network(word, tree.name)
            seconds[(word, tree.name)] = time.process_time() - start
    for bound, (word, pick) in spef.BOUNDS.items():
        for tree in found.trees:
            start = time.process_time()
            plain.network(word, tree.name, spef.EDGES, pick)
            seconds[(bound, tree.name)] = time.process_time() - start

    def run(name, **parasitics):
        return opensta.net_arrivals(found, library, liberty_path, folder / name, command, **parasitics)

    def write(name, text):
        path = folder / name
        path.write_text(text)
        return path

    rows = []
    for word in spef.WORDS:
        study = run(f"study_{word}", spef=opensta.Spef(write(f"reduced_{word}.spef", spef.study(reductions, word, command)),
                                                       pin_cap_included=True))
        same = run(f"same_values_{word}", parasitics=write(f"same_values_{word}.tcl", tcl.networks(reductions, word, command)))
        target = run(f"target_{word}", parasitics=write(f"reduced_{word}.tcl", tcl.reduced(reductions, word, command)))
        for tree in found.trees:
            item = reductions.network(word, tree.name)
            pins = [names.driver_pin(tree, library)] + [names.sink_pin(tree, index) for index in range(len(tree.sinks))]
            receivers = pins[1:]
            rows.append(Row(found.name, tree.name, word, item.placement, seconds[(word, tree.name)], item.arrival_shift,
                            item.slew_shift, exactness=largest(study, same, pins, ("arrival", "slew")),
                            arrival_move=largest(study, target, receivers, ("arrival",)),
                            slew_move=largest(study, target, receivers, ("slew",))))

    # user files
    user = run("user", spef=[opensta.Spef(write("max.spef", spef.bounded(plain, "max", command)), "max"),
                             opensta.Spef(write("min.spef", spef.bounded(plain, "min", command)), "min")])
    merged_networks, merged_targets = {}, {}
    for analysis, (word, pick) in spef.BOUNDS.items():
        for edge in spef.EDGES:
            merged_networks[(edge, analysis)] = {tree.name: spef.read_back(plain.network(word, tree.name, spef.EDGES, pick))
                                                 for tree in found.trees}
            merged_targets[(edge, analysis)] = {tree.name: plain.merged(word, tree.name, pick) for tree in found.trees}
    about = [f"generated by {command}"]
    with_pins = run("user_with_pins", parasitics=write("user_with_pins.tcl", tcl.reduced_text(found, library, merged_networks,
                                                                                               about + ["the user files' networks with their pins"])))
    merged = run("merged", parasitics=write("merged.tcl", tcl.reduced_text(found, library, merged_targets,
                                                                            about + ["the merged targets, not moved"])))
    own = run("own_edges", parasitics=write("own_edges.tcl", tcl.bounded(plain, command)))
    for bound, (word, pick) in spef.BOUNDS.items():
        for tree in found.trees:
            item = plain.network(word, tree.name, spef.EDGES, pick)
            receivers = [names.sink_pin(tree, index) for index in range(len(tree.sinks))]
            rows.append(Row(found.name, tree.name, bound, item.placement, seconds[(bound, tree.name)], item.arrival_shift,
                            item.slew_shift, merge_arrival=largest(merged, own, receivers, ("arrival",), (bound,)),
                            merge_slew=largest(merged, own, receivers, ("slew",), (bound,)),
                            pin_arrival=largest(user, with_pins, receivers, ("arrival",), (bound,)),
                            pin_slew=largest(user, with_pins, receivers, ("slew",), (bound,))))
    return rows


# REPORT
def csv_text(rows):
    """Times in ps, the solve time in core-s, and a figure not measured for that row left empty."""
    out = io.StringIO()
    writer = csv.writer(out)
    fields = [field.name for field in dataclasses.fields(Row)]
    writer.writerow(fields)
    for row in rows:
        cells = []
        for field, value in zip(fields, dataclasses.astuple(row)):
            if value is None:
                cells.append("")
            elif field == "solve_seconds":
                cells.append(f"{value:.4f}")
            elif isinstance(value, float):
                cells.append(f"{value / PICO:.6f}")
            else:
                cells.append(value)
        writer.writerow(cells)
    return out.getvalue()


def ps(value):
    return f"{value / PICO:.4f}"


def greatest(rows, field):
    """The greatest of a figure over rows, refusing a row where it was not measured."""
    values = [getattr(row, field) for row in rows]
    if any(value is None for value in values):
        raise ReducedError(f"a row has no {field}")
    return max(values, default=0.0)


def of_mode(rows, mode, what):
    found = [row for row in rows if row.mode == mode]
    if not found:
        raise ReducedError(f"no tree was measured in {what}")
    return found


def summary(rows, about):
    if not rows:
        raise ReducedError("no tree was measured")
    lines = ["# Reduced SPEF as *D_NET", ""] + [f"- {line}" for line in about] + [""]
    lines += ["Trees carried exactly and moved, per mode, with every receiver pin as its receiver model in the targets, "
              "the study's *D_NET files and the commands. A move's shift is the largest at any receiver, OpenSTA with "
              "the study's *D_NET against the target's commands, in both edges and both analyses. The last column is "
              "the study's *D_NET against commands of its own values, at every pin.", "",
              "| mode | trees | exact | capacitor corner | boundary | corner, largest arrival move (ps) "
              "| boundary, largest arrival move (ps) | boundary, largest slew move (ps) | boundary moves above 1 ps "
              "| *D_NET against its own values (ps) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for word in spef.WORDS:
        mine = of_mode(rows, word, f"mode {word}")
        corner = [row for row in mine if row.placement == "capacitor corner"]
        boundary = [row for row in mine if row.placement == "boundary"]
        lines.append(f"| {word} | {len(mine)} | {sum(row.placement == 'exact' for row in mine)} | {len(corner)} "
                     f"| {len(boundary)} | {ps(greatest(corner, 'arrival_move'))} | {ps(greatest(boundary, 'arrival_move'))} "
                     f"| {ps(greatest(boundary, 'slew_move'))} | {sum(row.arrival_move > PICO for row in boundary)} "
                     f"| {ps(greatest(mine, 'exactness'))} |")
    lines += ["", "User files, wire alone with each pin's Liberty capacitance and no receiver model, each tree's network "
              "solved once for both edges (max.spef read with -max, min.spef with -min). The merge cost is the merged "
              "targets' commands against each edge's own, and the pin cost the file against commands of its own "
              "networks with the pins at their Liberty capacitance, both at every load:", "",
              "| file | trees | moved | merge, arrival (ps) | merge, slew (ps) | pins to OpenSTA, arrival (ps) "
              "| pins to OpenSTA, slew (ps) | trees with a pin cost above 0.5 ps |", "|---|---|---|---|---|---|---|---|"]
    for bound in spef.BOUNDS:
        mine = of_mode(rows, bound, f"{bound}.spef")
        lines.append(f"| {bound}.spef | {len(mine)} | {sum(row.placement != 'exact' for row in mine)} "
                     f"| {ps(greatest(mine, 'merge_arrival'))} | {ps(greatest(mine, 'merge_slew'))} "
                     f"| {ps(greatest(mine, 'pin_arrival'))} | {ps(greatest(mine, 'pin_slew'))} "
                     f"| {sum(row.pin_arrival > 0.5 * PICO for row in mine)} |")
    solve = [row.solve_seconds for row in rows if row.placement == "boundary" and row.mode in spef.WORDS]
    lines += ["", f"Solve time of a tree moved along the boundary: median {statistics.median(solve) if solve else 0:.2f} "
              f"core-s, largest {max(solve, default=0):.2f} core-s over {len(solve)} trees.", ""]
    return "\n".join(lines)
