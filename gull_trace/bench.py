import argparse
import os
import sys
import time
from pathlib import Path

from . import jobs, kit, opensta, receivers, spice
from .library import LibraryError
from .rc import NetError, loads, modes, net, netgen
from .study import ac, design_paths, drift, steps

NETS = Path("tests/cases/nets")


def nets(folder=NETS):
    paths = sorted(Path(folder).glob("*.json"))
    if not paths:
        raise NetError(f"{folder}: no net files")
    return [net.load(path) for path in paths]


def moment_points(found, runs_folder="build/runs", jobs_count=None):
    """Engine moments against the fit of ngspice AC, every run of every net."""
    work = []
    for item in found:
        analysis = modes.Analysis(item)
        tau = ac.tau_max(analysis)
        work += [(analysis, run, tau, sectioned(ac.deck, analysis, run, tau, runs_folder)) for run in ac.runs(item)]
    results = iter(jobs.run_all([deck for *_, pair in work for deck in pair], jobs_count, label="ac"))
    return [point for analysis, run, tau, _ in work for point in ac.compare(analysis, run, tau, (next(results), next(results)))]


def elmore_points(found, runs_folder="build/runs", jobs_count=None):
    """Equivalent Elmore delays and glitch areas against the integrals of ngspice step responses, every mode."""
    work = []
    for item in found:
        analysis = modes.Analysis(item)
        tau = ac.tau_max(analysis)
        work += [(analysis, case, sectioned(steps.deck, analysis, case, tau, runs_folder)) for case in steps.cases(item)]
    results = iter(jobs.run_all([deck for *_, pair in work for deck in pair], jobs_count, label="steps"))
    return [point for analysis, case, _ in work for point in steps.compare(analysis, case, (next(results), next(results)))]


def sectioned(make, *arguments):
    """The decks of a reference at ac.SECTIONS and twice as many sections a line, one deck twice for a lumped net."""
    return [make(*arguments, sections=sections) for sections in (ac.SECTIONS, 2 * ac.SECTIONS)]


def runs_folder(environment=os.environ):
    # signoff gives each run of a command its own folder
    if environment.get("SIGNOFF_DIR"):
        return Path(environment["SIGNOFF_DIR"]) / "runs"
    return Path("build/runs")


FIGURES = {
    "moments": ("moment_error_max_pct", moment_points),
    "elmore": ("elmore_error_max_pct", elmore_points),
}

# DRIFT
# the first 12 seeds of the unseen range that the generator keeps
DRIFT_SEEDS = (100000, 100001, 100003, 100004, 100005, 100006, 100007, 100009, 100010, 100011, 100012, 100014)
LIBERTY = Path("liberty/gull_asap7_tt.lib")


def drift_nets(seeds=DRIFT_SEEDS, library_path=LIBERTY):
    found_library = drift.library_at(str(library_path))
    found = []
    for seed in seeds:
        if seed < netgen.RANGES["unseen"]:
            raise NetError(f"seed {seed} is not in the unseen range")
        drawn = netgen.draw_net(seed)
        loads.check_range(drawn, found_library)
        found.append(drawn)
    return found


def foreign_corner(bench):
    """The refusal of a corner that our Liberty lacks, or None at tt."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    return None if corner == "tt" else f"bench {bench}: no Liberty of ours for the {corner} corner"


def drift_main(options):
    refusal = foreign_corner("drift")
    if refusal:
        print(refusal, file=sys.stderr)
        return 1
    runs = options.runs or runs_folder()
    try:
        found = drift_nets()
        rows, glitches = drift.measure_nets(found, LIBERTY, Path(runs).parent / "drift", "python -m gull_trace.bench drift",
                                            runs_folder=runs, jobs_count=options.jobs)
        figures = drift.spec_figures(rows)
    except (NetError, spice.SpiceError, drift.DriftError, opensta.StaError, receivers.ReceiverError, LibraryError,
            kit.KitError) as error:
        print(f"bench drift: {error}", file=sys.stderr)
        return 1
    print("\n".join(drift.table(rows)))
    print("\n".join(drift.range_lines(rows)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# MAPPED-DESIGN PATHS
def design_paths_main(options):
    refusal = foreign_corner("design_paths")
    if refusal:
        print(refusal, file=sys.stderr)
        return 1
    runs = options.runs or runs_folder()
    started = time.monotonic()
    try:
        entries = design_paths.read_list(options.paths)
        rows = design_paths.measure_paths(entries, LIBERTY, design_paths.RECEIVERS, Path(runs).parent / "design_paths_build",
                                          runs, options.jobs, "python -m gull_trace.bench design_paths")
        lines = design_paths.table(rows) + [""] + design_paths.merging_table(rows) + [""] + design_paths.stage_table(rows)
        figures = design_paths.spec_figures(rows)
    except (design_paths.DesignPathError, spice.SpiceError, opensta.StaError, receivers.ReceiverError, LibraryError,
            kit.KitError) as error:
        print(f"bench design_paths: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"wall time {time.monotonic() - started:.1f} s with {options.jobs or jobs.cores()} parallel runs")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def summary(points):
    lines = []
    for name in dict.fromkeys(point.net for point in points):
        worst = ac.worst([point for point in points if point.net == name])
        lines.append(f"{name}: worst {100 * worst.error:.3g}% of {sum(point.net == name for point in points)} points "
                     f"({worst.run}, {worst.place}, order {worst.order}: engine {worst.engine:.10g}, ngspice {worst.spice:.10g})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gull_trace.bench")
    parser.add_argument("bench", choices=sorted(FIGURES) + ["design_paths", "drift"])
    parser.add_argument("--nets", type=Path, default=NETS)
    parser.add_argument("--paths", type=Path, default=design_paths.PATH_LIST, help="path list of the design_paths bench")
    parser.add_argument("--runs", type=Path, default=None,
                        help="run folders (default: runs in $SIGNOFF_DIR when signoff calls, else build/runs)")
    parser.add_argument("--jobs", type=int, default=None)
    options = parser.parse_args(argv)
    if options.bench == "drift":
        return drift_main(options)
    if options.bench == "design_paths":
        return design_paths_main(options)

    figure, points = FIGURES[options.bench]
    runs = options.runs or runs_folder()
    try:
        found = points(nets(options.nets), runs, options.jobs)
        worst = ac.worst(found)
    except (NetError, spice.SpiceError, ac.ProofError) as error:
        print(f"bench {options.bench}: {error}", file=sys.stderr)
        return 1
    for line in summary(found):
        print(line)
    print(f"{figure} = {100 * worst.error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
