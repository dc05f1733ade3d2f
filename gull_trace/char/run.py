import dataclasses
from pathlib import Path

from .. import jobs, kit
from . import arcs as arcs_module
from . import grid, liberty, measure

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


def axis(low, high, count):
    return [float(liberty.number(value)) for value in grid.log_axis(low, high, count)]


def timing_points(cell, arc, points, leakage, settings):
    decks = [measure.timing(cell, arc, settings.corner, slew, load, settings.build) for slew, load in points]
    results = jobs.run_all(decks, settings.jobs, label=f"{cell.name} {arc.name}")
    figures = [measure.timing_figures(cell, arc, settings.corner, slew, load, result.values, leakage)
               for (slew, load), result in zip(points, results)]
    return figures


# LEAKAGE
def leakage_states(cell, settings, scale=1.0):
    deck, states = measure.leakage(cell, settings.corner, settings.build, scale)
    result, = jobs.run_all([deck], settings.jobs, label=f"{cell.name} leakage")
    return measure.leakage_figures(settings.corner, states, result.values)


# STEP CHECK
def step_check(cell, leakage, settings):
    """Each deck template once against a run at a quarter of its step; raises where they differ."""
    report = []

    # leakage
    coarse, fine = ({f"leakage_{index}": watts for index, (_, watts) in enumerate(found)}
                    for found in (leakage, leakage_states(cell, settings, 0.25)))
    report += [("leakage", *row) for row in measure.step_differences(coarse, fine, sorted(coarse))]

    # arc
    arc = arcs_module.arcs(cell)[0]
    slew, load = settings.slew_range[0], cell.loads[0]
    decks = [measure.timing(cell, arc, settings.corner, slew, load, settings.build, scale) for scale in (1, 0.25)]
    coarse, fine = (measure.timing_figures(cell, arc, settings.corner, slew, load, result.values, leakage)
                    for result in jobs.run_all(decks, settings.jobs, label=f"{cell.name} step"))
    report += [("arc", *row) for row in measure.step_differences(coarse, fine, TIMING + ENERGY)]

    # pin capacitance
    decks = [measure.capacitance(cell, arc, settings.corner, settings.build, scale) for scale in (1, 0.25)]
    coarse, fine = (measure.capacitance_figures(cell, arc, settings.corner, result.values)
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

    if bad := [row for row in report if row[-1] > 0]:
        raise StepError(f"{cell.name}: a quarter of the time step moves " + "; ".join(
            f"{template} {figure} from {a:.6g} to {b:.6g}" for template, figure, a, b, _ in bad))
    return report


# ONE CELL
def characterise(name, settings):
    cell = arcs_module.cell(name)
    kit.extract_cell(name, settings.build)
    leakage = leakage_states(cell, settings)
    steps = step_check(cell, leakage, settings)
    slews = axis(*settings.slew_range, settings.count)
    loads = axis(*cell.loads, settings.count)

    models, capacitance = [], {}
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

        # pin capacitance
        if arc.related not in capacitance:
            result, = jobs.run_all([measure.capacitance(cell, arc, settings.corner, settings.build)], settings.jobs,
                                   label=f"{cell.name} {arc.related} capacitance")
            capacitance[arc.related] = measure.capacitance_figures(cell, arc, settings.corner, result.values)

    # input edges that move no output
    input_power = {}
    for pin in cell.inputs:
        for side in arcs_module.quiet_states(cell, pin):
            decks = [measure.input_power(cell, pin, side, settings.corner, slew, settings.build) for slew in slews]
            results = jobs.run_all(decks, settings.jobs, label=f"{cell.name} {pin} input power")
            figures = [measure.input_power_figures(cell, pin, side, settings.corner, slew, result.values, leakage)
                       for slew, result in zip(slews, results)]
            tables = {group: [found[group] for found in figures] for group in ENERGY}
            input_power.setdefault(pin, []).append((side, slews, tables))

    model = liberty.CellModel(cell, kit.area(name), capacitance, leakage, models,
                              {pin: cell.loads[1] for pin, _ in cell.outputs}, input_power)
    return model, steps
