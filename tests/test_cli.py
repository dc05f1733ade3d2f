from pathlib import Path

from gull_trace import cli
from gull_trace.rc import modes

from conftest import CASES

NETS = "tests/cases/nets"


def test_moments_command_prints_each_mode_and_the_pi(capsys):
    assert cli.main(["moments", f"{NETS}/coupled_trees.json"]) == 0
    text = capsys.readouterr().out
    # t1/n1 sits behind 200 ohm with 3.3 fF of ground and 1.3 fF of coupling below it
    assert "| t1/n1 | -0.92 | 1.1502 | -1.5863 | 0.92 |  |" in text
    assert "| t1/n1 | -0.66 |" in text and "| t1/n1 | -1.18 |" in text
    assert "driving point: y1 4.6 fF" in text
    assert "two moments: C_near 0 fF" in text
    assert "glitch with t1 held through 3000 ohm" in text


def test_moments_command_takes_another_victim(capsys):
    assert cli.main(["moments", f"{NETS}/coupled_trees.json", "--victim", "t2"]) == 0
    assert "victim t2, aggressors t1" in capsys.readouterr().out


def test_moments_command_rejects_an_unknown_victim(capsys):
    assert cli.main(["moments", f"{NETS}/single_rc.json", "--victim", "nowhere"]) == 1
    assert "no tree named 'nowhere'" in capsys.readouterr().err


def test_moments_command_rejects_a_garbled_net(capsys):
    assert cli.main(["moments", f"{NETS}/garbled/truncated.json"]) == 1
    assert "not valid JSON" in capsys.readouterr().err


# NETS AND WRITERS
def test_nets_command_reports_its_rejections(tmp_path, capsys):
    assert cli.main(["nets", "--range", "unseen", "--candidates", "8", "--out", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "seeds 100000 to 100007: 8 candidates, 7 kept, 1 rejected" in text
    assert "1 with y1 past the max_capacitance of the victim driver" in text
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(path.name for path in Path(f"{NETS}/unseen").iterdir())
    assert (tmp_path / "seed_100000.json").read_text() == open(f"{NETS}/unseen/seed_100000.json").read()


def test_moments_command_places_the_pins(capsys):
    assert cli.main(["moments", f"{NETS}/training/seed_3.json"]) == 0
    text = capsys.readouterr().out
    assert "net seed_3: victim victim, aggressors aggressor1, aggressor2, aggressor3, aggressor4\n" in text


def test_write_and_arrivals_commands(tmp_path, capsys):
    assert cli.main(["write", f"{NETS}/training/seed_3.json", "--out", str(tmp_path / "files")]) == 0
    assert "13 files written" in capsys.readouterr().out
    assert cli.main(["arrivals", f"{NETS}/training/seed_3.json", "--tcl", str(tmp_path / "files" / "reduced.tcl"),
                     "--out", str(tmp_path / "run")]) == 0
    assert "| r_victim_1/A |" in capsys.readouterr().out
    assert cli.main(["arrivals", f"{NETS}/training/seed_3.json", "--max", str(tmp_path / "files" / "max.spef"),
                     "--min", str(tmp_path / "files" / "min.spef"), "--out", str(tmp_path / "user")]) == 0
    assert "| r_victim_1/A |" in capsys.readouterr().out
    assert cli.main(["arrivals", f"{NETS}/training/seed_3.json", "--spef", str(tmp_path / "files" / "reduced_same.spef"),
                     "--pin-cap-included", "--out", str(tmp_path / "study")]) == 0
    assert "| r_victim_1/A |" in capsys.readouterr().out


def test_arrivals_command_refuses_a_max_file_alone(tmp_path, capsys):
    assert cli.main(["write", f"{NETS}/training/seed_3.json", "--out", str(tmp_path / "files")]) == 0
    assert cli.main(["arrivals", f"{NETS}/training/seed_3.json", "--max", str(tmp_path / "files" / "max.spef"),
                     "--out", str(tmp_path / "user")]) == 1
    assert "--max and --min go together" in capsys.readouterr().err


def test_write_command_rejects_a_garbled_net(tmp_path, capsys):
    assert cli.main(["write", f"{NETS}/garbled/truncated.json", "--out", str(tmp_path)]) == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_arrivals_command_fails_on_a_missing_liberty(tmp_path, capsys):
    assert cli.main(["arrivals", f"{NETS}/training/seed_3.json", "--liberty", str(tmp_path / "none.lib"),
                     "--out", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_map_command_prints_cells_and_register_path(tmp_path, capsys):
    design = CASES / "designs" / "scan_counter.sv"

    assert cli.main(["map", str(design), "--top", "scan_counter", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "DFFHQNx1_ASAP7_75t_R" in out and "DHLx1_ASAP7_75t_R" in out
    assert "/CLK (DFFHQNx1_ASAP7_75t_R) |" in out


def test_map_command_fails_on_a_missing_top(tmp_path, capsys):
    design = CASES / "designs" / "scan_counter.sv"

    assert cli.main(["map", str(design), "--top", "no_such_top", "--out", str(tmp_path)]) == 1
    assert "no_such_top" in capsys.readouterr().err


def test_write_command_analyses_each_pin_model_once_and_the_range_once(tmp_path, capsys, monkeypatch):
    # the Liberty pins, the receiver models, and the range check of the receiver-aware models on the Liberty pins
    made = []
    original = modes.Analysis.__init__
    monkeypatch.setattr(modes.Analysis, "__init__", lambda self, *args, **kwargs: made.append(1) or original(self, *args, **kwargs))
    assert cli.main(["write", f"{NETS}/training/seed_19.json", "--out", str(tmp_path)]) == 0
    assert len(made) == 3


def test_receivers_command_writes_every_net_of_a_mapped_design(tmp_path, capsys):
    design = CASES / "designs" / "scan_counter.sv"
    assert cli.main(["map", str(design), "--top", "scan_counter", "--out", str(tmp_path / "map")]) == 0
    out = tmp_path / "scan_counter.spef"
    assert cli.main(["receivers", str(tmp_path / "map" / "scan_counter.v"), "--top", "scan_counter", "--out", str(out)]) == 0
    assert f"93 nets written to {out}, read with read_spef -pin_cap_included" in capsys.readouterr().out
    assert out.read_text().count("*D_NET ") == 93

    # the netlist's one module is the top when none is named
    alone = tmp_path / "alone.spef"
    assert cli.main(["receivers", str(tmp_path / "map" / "scan_counter.v"), "--out", str(alone)]) == 0
    assert alone.read_text().split("\n", 1)[1] == out.read_text().split("\n", 1)[1]


def test_receivers_command_needs_the_top_of_a_netlist_of_two_modules(tmp_path, capsys):
    netlist = tmp_path / "two.v"
    netlist.write_text("module first (a);\n  input a;\nendmodule\nmodule second (b);\n  input b;\nendmodule\n")
    assert cli.main(["receivers", str(netlist), "--out", str(tmp_path / "two.spef")]) == 1
    assert "holds 2 modules (first, second), so the top must be named" in capsys.readouterr().err


def test_receivers_command_fails_on_a_garbled_netlist(tmp_path, capsys):
    netlist = tmp_path / "broken.v"
    netlist.write_text("module broken (a);\n  input a;\n  INVx1_ASAP7_75t_R u1 (.A(a) .Y());\nendmodule\n")
    assert cli.main(["receivers", str(netlist), "--top", "broken", "--out", str(tmp_path / "broken.spef")]) == 1
    assert "broken.v" in capsys.readouterr().err
    assert not (tmp_path / "broken.spef").exists()


def test_receivers_command_fails_on_a_missing_model_file(tmp_path, capsys):
    netlist = CASES / "sta" / "receiver_fanout.v"
    assert cli.main(["receivers", str(netlist), "--top", "receiver_fanout", "--receivers", str(tmp_path / "none.json"),
                     "--out", str(tmp_path / "out.spef")]) == 1
    assert "none.json: cannot read" in capsys.readouterr().err


def test_receiver_models_command_passes_its_own_command_line(tmp_path, capsys, monkeypatch):
    called = []

    def write_models(liberty_path, out_path, corner_name, build, runs_folder, jobs, command):
        called.append((Path(liberty_path).name, corner_name, command))
        Path(out_path).write_text(Path("liberty/receivers_tt.json").read_text())

    monkeypatch.setattr(cli.receiver_fit, "write_models", write_models)
    out = tmp_path / "receivers.json"
    assert cli.main(["receiver-models", "--out", str(out)]) == 0
    assert called == [("gull_asap7_tt.lib", "tt", f"gull-trace receiver-models --out {out}")]
    assert f"receiver models of 13 pins written to {out}" in capsys.readouterr().out
