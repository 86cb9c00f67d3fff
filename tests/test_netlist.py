import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from quesar_sim import netlist  # noqa: E402
import oppoint  # noqa: E402

SCHEMATIC = """
.subckt bias VDD VSS OUT
XMP1 a pg VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMP3 nc pc a VDD sg13_lv_pmos w=32u l=0.5u ng=16
XMN1 ng ng VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMN5 OUT ng VSS VSS sg13_lv_nmos w=4u l=2u ng=2
CW pg VSS 3f
.ends
"""

# fingers drawn apart, drain and source swapped on some, devices renumbered, a dummy
EXTRACTED = """
.subckt bias VDD VSS OUT
X0 VSS ng OUT VSS sg13_lv_nmos w=2u l=2u
X1 nc pc a VDD sg13_lv_pmos w=2u l=0.5u
X2 a pc nc VDD sg13_lv_pmos w=2u l=0.5u
X3 VDD VDD VDD VDD sg13_lv_pmos w=1u l=2u
X4 a pg VDD VDD sg13_lv_pmos w=2u l=2u
X5 ng ng VSS VSS sg13_lv_nmos w=2u l=2u
X6 OUT ng VSS VSS sg13_lv_nmos w=2u l=2u
C0 pg VSS 1.2f
.ends
"""


def circuits(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return netlist.read([path])


def test_devices_are_found_by_their_nets(tmp_path):
    found = netlist.find_devices(circuits(tmp_path, "s.spice", SCHEMATIC), circuits(tmp_path, "e.spice", EXTRACTED),
                                 "bias", ["XMP1", "XMP3", "XMN1", "XMN5"])
    assert found == {"XMP1": "x4", "XMP3": "x1", "XMN1": "x5", "XMN5": "x0"}


def test_the_schematic_finds_itself(tmp_path):
    schematic = circuits(tmp_path, "s.spice", SCHEMATIC)
    assert netlist.find_devices(schematic, schematic, "bias", ["XMN5"]) == {"XMN5": "xmn5"}


def test_a_device_with_no_match_fails(tmp_path):
    broken = EXTRACTED.replace("X5 ng ng VSS", "X5 ng nc VSS")
    with pytest.raises(ValueError, match="XMN1"):
        netlist.find_devices(circuits(tmp_path, "s.spice", SCHEMATIC), circuits(tmp_path, "e.spice", broken),
                             "bias", ["XMN1"])


def test_two_schematic_devices_on_the_same_nets_fail(tmp_path):
    twin = SCHEMATIC.replace("CW pg VSS 3f", "XMN6 OUT ng VSS VSS sg13_lv_nmos w=1u l=2u ng=1")
    with pytest.raises(ValueError, match="same nets"):
        netlist.find_devices(circuits(tmp_path, "s.spice", twin), circuits(tmp_path, "e.spice", EXTRACTED),
                             "bias", ["XMN5"])


def test_unknown_device_or_cell_fails(tmp_path):
    schematic = circuits(tmp_path, "s.spice", SCHEMATIC)
    with pytest.raises(ValueError):
        netlist.find_devices(schematic, schematic, "bias", ["XMP9"])
    with pytest.raises(ValueError):
        netlist.find_devices(schematic, {}, "bias", ["XMP1"])


def test_deck_probes_are_rewritten(tmp_path, monkeypatch):
    deck = (".title\n.include $ROOT/cells/quesar_bias.spice\nXB VDD 0 OUT quesar_bias\n"
            "save @n.xb.xmp3.nsg13_lv_pmos[vds] @n.xb.xmn5.nsg13_lv_nmos[vdss]\n")
    schematic = SCHEMATIC.replace("bias", "quesar_bias")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "quesar_bias.spice").write_text(schematic)
    monkeypatch.setattr(oppoint, "ROOT", tmp_path)
    text = oppoint.resolve(deck, circuits(tmp_path, "e.spice", EXTRACTED.replace("bias", "quesar_bias")))
    assert "@n.xb.x1.nsg13_lv_pmos[vds]" in text and "@n.xb.x0.nsg13_lv_nmos[vdss]" in text
    assert ".include" not in text


def test_a_probe_outside_the_cells_fails():
    with pytest.raises(ValueError, match="xq"):
        oppoint.resolve(".title\nXB VDD 0 OUT quesar_bias\nsave @n.xq.xm1.nsg13_lv_nmos[vds]\n", {})
