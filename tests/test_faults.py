import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

FAULTS = Path("tests/faults")
PICO = 1e-12

# victim behind R1 with C1, aggressor behind R2 with C2, one coupling capacitor between them
HAND = """
import json
from gull_trace.rc import modes, net
root = net.Root("r", "INVx1_ASAP7_75t_R", "A", 2e-11)
victim = net.Tree("victim", root, (("r", 0.0), ("v", 2e-15)), (net.Edge("r", "v", 100.0),), ())
aggressor = net.Tree("aggressor", root, (("r", 0.0), ("a", 1e-15)), (net.Edge("r", "a", 300.0),), ())
pair = net.Net("pair", (victim, aggressor), (net.Coupling(("victim", "v"), ("aggressor", "a"), 0.5e-15),))
analysis = modes.Analysis(pair)
found = {}
for mode in modes.modes(pair, "victim"):
    delays, areas = analysis.elmore(mode)
    found[mode.name] = delays[("victim", "v")]
found["aggressor_area"] = analysis.elmore(modes.modes(pair, "victim")[0])[1][("aggressor", "a")]
print(json.dumps(found))
"""

# two unequal coupled lines, the aggressor's far end beside the victim's far end or its near end
LINES = """
import json
from gull_trace.rc import modes, net
root = net.Root("r", "INVx1_ASAP7_75t_R", "A", 2e-11)
found = {}
for beside in ("far", "near"):
    trees = tuple(net.Tree(name, root, (("r", 0.0), ("f", 0.0)), (net.Edge("r", "f", resistance, net.Line(capacitance, 1e-5)),), ())
                  for name, resistance, capacitance in (("victim", 1000.0, 2e-15), ("aggressor", 1700.0, 1.6e-15)))
    pair = net.Net("pair", trees, (), "", (net.LineCoupling(("victim", "f"), ("aggressor", "f"), 0.7e-15, beside),))
    analysis = modes.Analysis(pair)
    found[beside] = analysis.run("victim")[:, analysis.places().index(("aggressor", "f"))].tolist()
print(json.dumps(found))
"""


def copy(tmp_path, fault=None):
    folder = tmp_path / "copy"
    shutil.copytree("gull_trace", folder / "gull_trace", ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str((FAULTS / f"{fault}.patch").resolve())],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
    return folder


def hand(folder, script=HAND):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    done = subprocess.run([sys.executable, "-c", script], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def in_ps(found):
    """Hand figures in ps, and line moments m0 up in ps^k."""
    scaled = {}
    for key, value in found.items():
        if isinstance(value, list):
            scaled[key] = [moment / PICO ** order for order, moment in enumerate(value)]
        else:
            scaled[key] = value / PICO
    return scaled


@pytest.mark.parametrize("fault", ["split_source_sign", "no_opposite_doubling", "line_orientation_ignored"])
def test_fault_patch_says_it_is_deliberate(fault):
    first = (FAULTS / f"{fault}.patch").read_text().split("\n")[0]
    assert first.startswith("# deliberate test bug")


def test_clean_copy_meets_the_hand_calculation(tmp_path):
    found = in_ps(hand(copy(tmp_path)))
    assert found["quiet"] == pytest.approx(100 * 2.5e-15 / PICO, rel=1e-12)
    assert found["same"] == pytest.approx(100 * 2e-15 / PICO, rel=1e-12)
    assert found["opposite"] == pytest.approx(100 * 3e-15 / PICO, rel=1e-12)
    assert found["aggressor_area"] == pytest.approx(300 * 0.5e-15 / PICO, rel=1e-12)


def test_split_source_sign_turns_the_glitch_over(tmp_path):
    found = in_ps(hand(copy(tmp_path, "split_source_sign")))
    assert found["aggressor_area"] == pytest.approx(-300 * 0.5e-15 / PICO, rel=1e-12)


def test_no_opposite_doubling_counts_coupling_once(tmp_path):
    found = in_ps(hand(copy(tmp_path, "no_opposite_doubling")))
    assert found["opposite"] == pytest.approx(found["quiet"], rel=1e-12)


def test_clean_copy_tells_the_line_orientations_apart(tmp_path):
    found = in_ps(hand(copy(tmp_path), LINES))
    assert found["far"][1] == pytest.approx(found["near"][1], rel=1e-12)  # m1 of a constant density
    assert abs(found["near"][2] / found["far"][2] - 1) > 0.05


def test_line_orientation_ignored_faces_the_ends_alike(tmp_path):
    clean, faulty = (in_ps(hand(copy(tmp_path / name, fault), LINES))
                     for name, fault in (("clean", None), ("faulty", "line_orientation_ignored")))
    assert faulty["near"][2:] == pytest.approx(clean["far"][2:], rel=1e-12)
    assert faulty["far"][0] == clean["far"][0] == 0
    assert faulty["far"][1:] == pytest.approx(clean["far"][1:], rel=1e-12)
