import concurrent.futures
import math
import subprocess
import sys
from pathlib import Path

import pytest

from gull_trace import spice
from gull_trace.spice import SpiceError


def rc_deck(decks, build, **values):
    fill = {"resistance": "1k", "capacitance": "10f", "target": 0.5} | values
    return spice.deck(str(decks / "rc.sp"), {}, runs=build / "runs", **fill)


# RUNNER
@pytest.mark.spice
def test_unknown_subcircuit_reports_deck_and_ngspice_message(decks, build, ngspice):
    item = spice.deck(str(decks / "unknown_subcircuit.sp"), {}, runs=build / "runs", capacitance="10f")

    with pytest.raises(SpiceError) as caught:
        spice.run(item)
    assert str(item.folder() / "deck.sp") in str(caught.value)
    assert "unknown subckt: x1 in out nosuchsub" in str(caught.value)
    assert not (item.folder() / "finished").exists()


@pytest.mark.spice
def test_failed_transient_reports_deck_and_ngspice_message(decks, build, ngspice):
    item = spice.deck(str(decks / "shorted_sources.sp"), {}, runs=build / "runs", second=2)

    with pytest.raises(SpiceError) as caught:
        spice.run(item)
    assert str(item.folder() / "deck.sp") in str(caught.value)
    assert "run simulation(s) aborted" in str(caught.value)


@pytest.mark.spice
def test_failed_transient_reports_timestep_error(decks, build, ngspice):
    item = spice.deck(str(decks / "shorted_sources.sp"), {}, runs=build / "runs", second=2)

    with pytest.raises(SpiceError) as caught:
        spice.run(item)
    assert "timestep too small" in str(caught.value).lower()


@pytest.mark.spice
def test_failed_measure_is_named(decks, build, ngspice):
    item = rc_deck(decks, build, target=2)  # out never reaches 2 V

    with pytest.raises(SpiceError, match=r"measure failed: .*\bdelay\b"):
        spice.run(item)


@pytest.mark.spice
def test_repeated_deck_is_cache_hit(decks, build, ngspice, monkeypatch):
    simulations = []
    real_run = subprocess.run

    def counting_run(command, *args, **kwargs):
        if "-b" in command:  # the toolchain key asks ngspice -v once, which is no simulation
            simulations.append(command)
        return real_run(command, *args, **kwargs)

    monkeypatch.setattr(spice.subprocess, "run", counting_run)
    first = spice.run(rc_deck(decks, build))
    second = spice.run(rc_deck(decks, build))

    assert len(simulations) == 1
    assert (first.cached, second.cached) == (False, True)
    assert second.folder == first.folder
    assert second.values == first.values
    assert 0 < first.values["delay"] < 50e-12  # five RC time constants



@pytest.mark.spice
def test_simulation_runs_in_a_private_folder(decks, build, ngspice, monkeypatch):
    item = rc_deck(decks, build)
    places = []
    real_run = subprocess.run

    def recording_run(command, *args, **kwargs):
        if "-b" in command:
            places.append(Path(kwargs["cwd"]))
        return real_run(command, *args, **kwargs)

    # a half-written deck of another process
    item.folder().mkdir(parents=True)
    (item.folder() / "deck.sp").write_text("* half")
    monkeypatch.setattr(spice.subprocess, "run", recording_run)
    result = spice.run(item)

    assert places and places[0] != item.folder() and places[0].parent == item.folder().parent
    assert result.folder == item.folder() and (item.folder() / "finished").is_file()
    assert "r1 in out 1k" in (item.folder() / "deck.sp").read_text()
    assert sorted(path.name for path in item.folder().parent.iterdir()) == [item.folder().name]


@pytest.mark.spice
def test_one_deck_in_several_processes_at_once(decks, build, ngspice):
    item = rc_deck(decks, build)
    with concurrent.futures.ProcessPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(spice.run, [item] * 4))

    assert all(result.values == results[0].values for result in results)
    assert (item.folder() / "finished").is_file()
    assert sorted(path.name for path in item.folder().parent.iterdir()) == [item.folder().name]


@pytest.mark.spice
def test_failed_run_replaces_an_older_failed_folder(decks, build, ngspice):
    item = spice.deck(str(decks / "unknown_subcircuit.sp"), {}, runs=build / "runs", capacitance="10f")
    for _ in range(2):
        with pytest.raises(SpiceError, match="unknown subckt"):
            spice.run(item)

    assert (item.folder() / "deck.log").is_file() and not (item.folder() / "finished").exists()
    assert sorted(path.name for path in item.folder().parent.iterdir()) == [item.folder().name]

def test_missing_template_value_raises(decks, build, ngspice):
    item = spice.deck(str(decks / "rc.sp"), {}, runs=build / "runs", resistance="1k", target=0.5)

    with pytest.raises(SpiceError, match="no value for 'capacitance'"):
        spice.run(item)
    assert not build.exists()


def test_template_given_as_path_object(decks, build):
    item = spice.deck(decks / "rc.sp", {}, runs=build / "runs", resistance="1k", capacitance="10f", target=0.5)

    assert "r1 in out 1k" in item.text()


def test_deck_key_ignores_value_order(decks, build, ngspice):
    one = spice.deck(str(decks / "rc.sp"), {}, runs=build / "runs", resistance="1k", capacitance="10f", target=0.5)
    other = spice.deck(str(decks / "rc.sp"), {}, runs=build / "runs", target=0.5, capacitance="10f", resistance="1k")
    changed = rc_deck(decks, build, capacitance="20f")

    assert one == other and one.folder() == other.folder()
    assert changed.folder() != one.folder()
    assert Path(one.folder()).parent == build / "runs"


# MEASURE PARSING
LOG = """
  Measurements for Transient Analysis

delay               =  7.354337e-12 targ=  2.235434e-11 trig=  1.500000e-11
slew                =  1.912000e-11 targ=  3.400000e-11 trig=  1.488000e-11
"""


def test_parse_measures_reads_values():
    found, failed, missing = spice.parse_measures(LOG, ["delay", "slew"])

    assert found == {"delay": 7.354337e-12, "slew": 1.912e-11}
    assert failed == [] and missing == []


def test_parse_measures_reports_missing_measure():
    found, failed, missing = spice.parse_measures(LOG, ["delay", "slew", "supply"])

    assert "supply" not in found
    assert missing == ["supply"]


def test_parse_measures_reports_ngspice_failure():
    log = ("Error: measure  delay  trig(TARG) : out of interval\n"
           " .meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!\n")
    found, failed, missing = spice.parse_measures(log, ["delay"])

    assert found == {}
    assert len(failed) == 2 and all("delay" in line for line in failed)
    assert missing == ["delay"]


GARBLED = ["truncated exponent", "letter in mantissa", "two points", "lone point"]


@pytest.mark.parametrize("line", [
    "delay               =  7.354e-",
    "delay               =  7.35x4e-12 targ=  2.2e-11",
    "delay               =  7.3.54e-12 targ=  2.2e-11",
    "delay               =  . targ=  2.2e-11",
], ids=GARBLED)
def test_parse_measures_reports_garbled_number(line):
    found, failed, missing = spice.parse_measures(line + "\n", ["delay"])

    assert "delay" not in found
    assert missing == ["delay"]


# OPTIONAL MEASURES
NO_CROSSING = """
  Measurements for Transient Analysis

Error: measure  crossing  when(WHEN) : out of interval
 .meas tran crossing when v(a)=0.35 cross=  last                       failed!
final               =  6.998120e-01
"""


def test_parse_measures_optional_failure_gives_nan():
    found, failed, missing = spice.parse_measures(NO_CROSSING, ["crossing", "final"], optional=("crossing",))

    assert math.isnan(found["crossing"])
    assert found["final"] == 6.99812e-01
    assert failed == [] and missing == []


def test_parse_measures_failure_not_optional_is_reported():
    found, failed, missing = spice.parse_measures(NO_CROSSING, ["crossing", "final"])

    assert found == {"final": 6.99812e-01}
    assert len(failed) == 2 and all("crossing" in line for line in failed)
    assert missing == ["crossing"]


def test_parse_measures_optional_covers_failures_only():
    _, failed, missing = spice.parse_measures(NO_CROSSING, ["crossing", "final", "delay"], optional=("crossing",))
    assert failed == [] and missing == ["delay"]

    # a measure absent from the log is a broken run even where its failure would be allowed
    _, failed, missing = spice.parse_measures("final = 0.7\n", ["crossing", "final"], optional=("crossing",))
    assert missing == ["crossing"]


# PROCESSOR TIME
FAKE_NGSPICE = """import os, sys, time
if sys.argv[1] == "-v":
    print("fake ngspice")
    sys.exit(0)
time.sleep(1.0)
end = time.process_time() + 0.5
while time.process_time() < end:
    pass
with open(os.environ["FAKE_COUNT"], "w") as count:
    count.write(f"{time.process_time()}\\n")
print("delay = 1e-11")
"""


def test_run_records_the_processor_time_of_ngspice_alone(decks, build, tmp_path, monkeypatch):
    # a stand-in that sleeps 1 s, spins 0.5 s and writes its own processor count: the wall clock would give at least
    # 1 s more than that count, whatever the interpreter's start costs on the host, and only its exit comes after it
    # the interpreter named directly, so that no launcher of its own runs uncounted before it
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
    fake.chmod(0o755)
    count = tmp_path / "count"
    monkeypatch.setenv("FAKE_COUNT", str(count))
    monkeypatch.setattr(spice, "NGSPICE", str(fake))
    spice.toolchain.cache_clear()
    item = spice.deck(str(decks / "rc.sp"), {}, runs=build / "runs", kit_name=None, resistance="1k", capacitance="10f",
                      target=0.5)
    try:
        first = spice.run(item)
        second = spice.run(item)
    finally:
        spice.toolchain.cache_clear()
    own = float(count.read_text())
    assert own >= 0.5
    assert 0.5 <= first.seconds and own - 0.001 <= first.seconds < own + 0.1
    assert (second.cached, second.seconds) == (True, pytest.approx(first.seconds, abs=1e-3))


def test_garbled_processor_time_is_refused(tmp_path):
    assert spice.seconds_of(tmp_path) is None
    (tmp_path / "seconds").write_text("three\n")
    with pytest.raises(SpiceError, match="not a time in seconds"):
        spice.seconds_of(tmp_path)
