import os
import re
from pathlib import Path

import pytest

from gull_trace import kit

from conftest import INVERTER


# NETLIST ADAPTER
def test_extracted_inverter_devices_start_with_n(kit_root, build):
    text = kit.extract_cell(INVERTER, build).read_text()
    devices = [line for line in text.split("\n") if re.match(r"^N?M\w*\s", line)]

    assert len(devices) == 2
    assert all(line.startswith("NM") for line in devices)


def test_extracted_inverter_has_no_width(kit_root, build):
    text = kit.extract_cell(INVERTER, build).read_text()

    assert not re.search(r"\sW=", text)
    assert "nfin=3" in text


def test_extracted_inverter_includes_parasitic_subcircuits(kit_root, build):
    text = kit.extract_cell(INVERTER, build).read_text()
    defined = re.findall(r"^\.subckt\s+(\S+)", text, re.M)

    assert sorted(defined) == sorted([f"PM_{INVERTER}%A", f"PM_{INVERTER}%Y", INVERTER])
    assert defined[-1] == INVERTER  # parasitic networks ahead of the cell
    assert text.count(".ends") == 3


def test_inverter_ports(kit_root):
    assert kit.ports(INVERTER) == ["VSS", "VDD", "A", "Y"]


# ERRORS
def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match=r"unknown kit 'nokit'.*asap7"):
        kit.root("nokit")


def test_unknown_kit_is_refused_for_model_card():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.model_card("tt", "nokit")


def test_missing_cell_is_refused(kit_root, build):
    with pytest.raises(kit.KitError, match=f"NOSUCHx1{kit.SUFFIX} is not in"):
        kit.extract_cell(f"NOSUCHx1{kit.SUFFIX}", build)
    assert not (build / "cells" / f"NOSUCHx1{kit.SUFFIX}.sp").exists()


def test_unknown_corner_is_refused(kit_root):
    with pytest.raises(kit.KitError, match="unknown corner 'xx'"):
        kit.corner("xx")


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


def test_missing_kit_folder_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=re.escape(f"kit asap7 is not installed at {tmp_path / 'asap7'}")):
        kit.root()
    with pytest.raises(kit.KitError, match="kit asap7 is not installed"):
        kit.model_card("tt")


def test_model_card_is_found_only_where_it_lies(monkeypatch, tmp_path):
    card = tmp_path / "asap7" / kit.CORNERS["tt"].model
    card.parent.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=re.escape(f"model card {card} is missing")):
        kit.model_card("tt")

    card.write_text("* tt\n")
    assert kit.model_card("tt") == card
    with pytest.raises(kit.KitError, match=re.escape("7nm_SS.pm is missing")):
        kit.model_card("ss")


def test_missing_cell_netlist_is_refused(monkeypatch, tmp_path):
    (tmp_path / "asap7").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="cell netlist .* is missing"):
        kit.ports(INVERTER)


# LEF AREA
@pytest.fixture
def lef():
    path = Path(os.environ.get("FLOW_HOME", "")) / kit.LEF
    if not path.is_file():
        pytest.fail(f"platform LEF {path} is missing")
    return path


def test_inverter_area_from_lef(lef):
    assert kit.area(INVERTER) == pytest.approx(0.162 * 0.27)


def test_missing_cell_has_no_area(lef):
    with pytest.raises(kit.KitError, match="NOSUCHx1"):
        kit.area(f"NOSUCHx1{kit.SUFFIX}")


def test_missing_platform_lef_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="platform LEF .* is missing"):
        kit.area(INVERTER, tmp_path)


def test_nodes_name_inner_nodes_under_their_instances(kit_root):
    found = kit.nodes(f"INVx1{kit.SUFFIX}")

    assert "n_m0_g" in found and "x_pm_invx1_asap7_75t_r%a.4" in found
    assert not {"a", "y", "vdd", "vss", "0"} & set(found)
    assert len(found) == len(set(found))


def test_nodes_of_unknown_cell_fail(kit_root):
    with pytest.raises(kit.KitError, match="nosuch"):
        kit.nodes("nosuch")
