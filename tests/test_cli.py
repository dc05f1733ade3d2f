from gull_trace import cli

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
