import dataclasses
from pathlib import Path

from .. import jobs, kit
from . import arcs as arcs_module
from . import grid, liberty, measure, sequential

TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY = ("rise_power", "fall_power")
CAPACITANCE = ("rise_capacitance", "fall_capacitance")


class StepError(Exception):
    pass


@dataclasses.dataclass
class Settings:
    corner: str = "tt"
    build: Path = Path("build")
    jobs: int = None
    slew_range: tuple = (5e-12, 320e-12)
    count: int = 7
    passes: int = grid.PASSES
    pending: Path = Path("signoff/pending")  # the list of unmet figures, for step misses that it names


def axis(low, high, count):
    return [float(liberty.number(value)) for value in grid.log_axis(low, high, count)]


def timing_module(cell):
    """The deck and figures of a cell's delay arcs: a stored bit's are taken after a preamble that stores a value."""
    return sequential if cell.storage else measure


def timing_points(cell, arc, points, leakage, settings):
    module = timing_module(cell)
    decks = [module.timing(cell, arc, settings.corner, slew, load, settings.build) for slew, load in points]
    results = jobs.run_all(decks, settings.jobs, label=f"{cell.name} {arc.name}")
    figures = [module.timing_figures(cell, arc, settings.corner, slew, load, result.values, leakage)
               for (slew, load), result in zip(points, results)]
    return figures


# PIN CAPACITANCE
def capacitance_states(cell):
    """(pin, side) of each pin-capacitance run. A combinational input is taken in its first arc's side state.
    A stored bit's clock is taken with the data inputs presenting the stored value, and each data input with
    the clock where its edges move nothing (high for a flop, low for a latch).

    The data pin of DFFHQNx1 with the clock low does not settle to 0.1% within the flop's 5 ns hold, and a
    longer hold stalls ngspice, so that state stands in signoff/pending."""
    if cell.storage:
        storage = cell.storage
        stored = tuple(arcs_module.outputs_of(cell, 0).items())
        low = tuple((pin, 0) for pin in cell.inputs if pin != storage.clock)
        found = [(storage.clock, low + stored)]
        quiet = 0 if storage.latch else 1
        for pin in cell.inputs:
            if pin != storage.clock:
                found.append((pin, ((storage.clock, quiet),) + tuple(item for item in low if item[0] != pin) + stored))
        return found
    found = {}
    for arc in arcs_module.arcs(cell):
        found.setdefault(arc.related, (arc.related, arc.side))
    return list(found.values())


def larger(figures):
    """Each figure's largest value over several runs: the load that every state of the pin presents at least."""
    if not figures:
        raise ValueError("no figures to choose from")
    return {name: max(found[name] for found in figures) for name in figures[0]}


def pin_capacitance(cell, settings):
    states = capacitance_states(cell)
    decks = [measure.capacitance(cell, pin, side, settings.corner, settings.build) for pin, side in states]
    results = jobs.run_all(decks, settings.jobs, label=f"{cell.name} capacitance")
    found = {}
    for (pin, _), result in zip(states, results):
        found.setdefault(pin, []).append(measure.capacitance_figures(cell, pin, settings.corner, result.values))
    return {pin: larger(figures) for pin, figures in found.items()}


# LEAKAGE
def leakage_states(cell, settings, scale=1.0):
    if cell.storage:
        # each state stored by a short run, then solved at its operating point
        states = list(arcs_module.states(cell))
        stored = jobs.run_all([measure.flop_state(cell, state, settings.corner, settings.build, scale) for state in states],
                              settings.jobs, label=f"{cell.name} states")
        decks = [measure.state_leakage_deck(cell, state, settings.corner, result.values, settings.build)
                 for state, result in zip(states, stored)]
        results = jobs.run_all(decks, settings.jobs, label=f"{cell.name} leakage")
        return [(state, measure.operating_leakage(cell, state, settings.corner, result.values))
                for state, result in zip(states, results)]
    deck, states = measure.leakage(cell, settings.corner, settings.build, scale)
    result, = jobs.run_all([deck], settings.jobs, label=f"{cell.name} leakage")
    return measure.leakage_figures(cell, settings.corner, states, result.values)


# STEP CHECK
def listed_steps(cell, path):
    """Deck templates whose step miss on this cell stands in the pending list, as gull-trace:step:CELL/TEMPLATE."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"pending list {path} is missing")
    prefix = f"gull-trace:step:{cell.name}/"
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key[len(prefix):] for key in keys if key.startswith(prefix)}


def step_check(cell, leakage, settings):
    """Each deck template once against a run at a quarter of its step; raises where they differ, unless the
    pending list names that cell and template."""
    report = []

    # leakage
    coarse, fine = ({f"leakage_{index}": watts for index, (_, watts) in enumerate(found)}
                    for found in (leakage, leakage_states(cell, settings, 0.25)))
    report += [("leakage", *row) for row in measure.step_differences(coarse, fine, sorted(coarse))]

    # arc
    arc = arcs_module.arcs(cell)[0]
    module = timing_module(cell)
    slew, load = settings.slew_range[0], cell.loads[0]
    decks = [module.timing(cell, arc, settings.corner, slew, load, settings.build, scale) for scale in (1, 0.25)]
    coarse, fine = (module.timing_figures(cell, arc, settings.corner, slew, load, result.values, leakage)
                    for result in jobs.run_all(decks, settings.jobs, label=f"{cell.name} step"))
    report += [("arc", *row) for row in measure.step_differences(coarse, fine, TIMING + ENERGY)]

    # constraint trial, its clock-to-output delay with the data far from the clock edge
    if cell.storage:
        slew, load = sequential.CONSTRAINT_SLEWS[0], sequential.constraint_load(cell)
        data = cell.storage.data
        side = arcs_module.sensitising(cell, data)[0]
        item = sequential.Trial("setup", data, 1, side, slew, slew, sequential.far("setup", slew, slew, load, cell.storage.latch))
        made = [sequential.trial(cell, item, settings.corner, load, settings.build, scale) for scale in (1, 0.25)]
        results = jobs.run_all([deck for deck, _ in made], settings.jobs, label=f"{cell.name} step")
        vdd = kit.corner(settings.corner).vdd
        coarse, fine = ({"clock_to_output": sequential.outcome(cell, item, result.values, middle, vdd)[1]}
                        for (_, middle), result in zip(made, results))
        report += [("trial", *row) for row in measure.step_differences(coarse, fine, ("clock_to_output",))]

    # pin capacitance
    pin, side = capacitance_states(cell)[0]
    decks = [measure.capacitance(cell, pin, side, settings.corner, settings.build, scale) for scale in (1, 0.25)]
    coarse, fine = (measure.capacitance_figures(cell, pin, settings.corner, result.values)
                    for result in jobs.run_all(decks, settings.jobs, label=f"{cell.name} step"))
    report += [("capacitance", *row) for row in measure.step_differences(coarse, fine, CAPACITANCE)]

    # input edges that move no output, where the cell has them
    quiet = [(pin, side) for pin in cell.inputs for side in arcs_module.quiet_states(cell, pin)]
    if quiet:
        pin, side = quiet[0]
        decks = [measure.input_power(cell, pin, side, settings.corner, slew, settings.build, scale) for scale in (1, 0.25)]
        coarse, fine = (measure.input_power_figures(cell, pin, side, settings.corner, slew, result.values, leakage)
                        for result in jobs.run_all(decks, settings.jobs, label=f"{cell.name} step"))
        report += [("input_power", *row) for row in measure.step_differences(coarse, fine, ENERGY)]

    listed = listed_steps(cell, settings.pending)
    if bad := [row for row in report if row[-1] > 0 and row[0] not in listed]:
        raise StepError(f"{cell.name}: a quarter of the time step moves " + "; ".join(
            f"{template} {figure} from {a:.6g} to {b:.6g}" for template, figure, a, b, _ in bad))
    return report


# ONE CELL
@dataclasses.dataclass(frozen=True)
class Parts:
    """What of a cell to build: constraints maps a kind to its Liberty groups (None: all); input_power."""
    constraints: dict = None
    input_power: bool = True


def characterise(name, settings, parts=Parts()):
    cell = arcs_module.cell(name)
    kit.extract_cell(name, settings.build)
    leakage = leakage_states(cell, settings)
    steps = step_check(cell, leakage, settings)
    slews = axis(*settings.slew_range, settings.count)
    loads = axis(*cell.loads, settings.count)

    models = []
    for arc in arcs_module.arcs(cell):
        # every distinct point is one ngspice run on a cold cache
        simulated = set()

        def evaluate(points, arc=arc, simulated=simulated):
            figures = timing_points(cell, arc, points, leakage, settings)
            simulated.update(points)
            return figures

        found = grid.refine(evaluate, slews, loads, TIMING, settings.passes)
        tables = {figure: found.table(figure) for figure in TIMING + ENERGY}
        points = {"initial grid": len(slews) * len(loads), "final grid": len(found.slews) * len(found.loads),
                  "centres": found.checked, "passes": found.passes, "ngspice runs": len(simulated)}
        models.append(liberty.ArcModel(arc, found.slews, found.loads, tables, found.misses, points))

    capacitance = pin_capacitance(cell, settings)
    constraints = sequential.constraint_models(cell, settings, parts.constraints) if cell.storage else []

    # input edges that move no output
    input_power = {}
    quiet = [(pin, side) for pin in (cell.inputs if parts.input_power else ()) for side in arcs_module.quiet_states(cell, pin)]
    decks = [measure.input_power(cell, pin, side, settings.corner, slew, settings.build) for pin, side in quiet for slew in slews]
    results = iter(jobs.run_all(decks, settings.jobs, label=f"{cell.name} input power"))
    for pin, side in quiet:
        figures = [measure.input_power_figures(cell, pin, side, settings.corner, slew, next(results).values, leakage)
                   for slew in slews]
        tables = {group: [found[group] for found in figures] for group in ENERGY}
        input_power.setdefault(pin, []).append((side, slews, tables))

    model = liberty.CellModel(cell, kit.area(name), capacitance, leakage, models,
                              {pin: cell.loads[1] for pin, _ in cell.outputs}, input_power, constraints)
    return model, steps
