import re
import shutil
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import load_script

from locan.primitives import cells
from locan.sizing import loop, schematic
from locan.sizing.schematic import SchematicError
from test_core_schematic import netlist

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "xschem" / "make_vref.py"
SHEET = ROOT / "xschem" / "vref.sch"
SIZES = ROOT / "design" / "vref.toml"
RATIO_FAULT = ROOT / "tests" / "faults" / "subthreshold_ratio_halved.patch"


@pytest.fixture(scope="module")
def make_vref():
    return load_script(SCRIPT)


@pytest.fixture(scope="module")
def sizes():
    with open(SIZES, "rb") as file:
        return tomllib.load(file)


@pytest.fixture(scope="module")
def block_netlist(tmp_path_factory):
    """xschem's netlist of the committed sheet, with symbols written by the generators."""
    root = tmp_path_factory.mktemp("vref")
    views = root / "views"
    assert cells.main(["--root", str(views)]) == 0
    folder = root / "run"
    folder.mkdir()
    sheet = folder / SHEET.name
    shutil.copy(SHEET, sheet)
    text = netlist(sheet, views / "sym", folder)
    assert "IS MISSING" not in text, text
    return text


# SHEET

def test_committed_sheet_is_what_the_script_writes(make_vref):
    assert SHEET.is_file(), f"{SHEET} is missing"
    assert SHEET.read_text() == make_vref.schematic_text(), "rerun xschem/make_vref.py and commit the sheet"


def test_sheet_names_its_generator():
    assert SHEET.read_text().splitlines()[1] == "* written by xschem/make_vref.py from design/vref.toml, do not edit"


def test_the_size_file_describes_the_chosen_core(make_vref, sizes):
    assert make_vref.core_of(sizes) == replace(loop.CHOSEN, extracted=False, routing=0)


def test_every_placed_cell_is_a_listed_primitive(make_vref, sizes):
    listed = cells.every_cell()
    for instance, params, _, _ in make_vref.placed(make_vref.core_of(sizes)):
        assert params.name in listed, f"{instance} places {params.name}, which no primitive configuration lists"
        assert listed[params.name] == params, f"{instance}: {params.name} differs from the listed cell"


@pytest.mark.parametrize("change", ["units_only", "cell_only", "missing_device"])
def test_a_size_file_that_disagrees_with_itself_is_refused(make_vref, sizes, change):
    broken = {key: (dict(value) if isinstance(value, dict) else value) for key, value in sizes.items()}
    broken["device"] = {key: dict(value) for key, value in sizes["device"].items()}
    broken["cells"] = dict(sizes["cells"])
    if change == "units_only":
        broken["device"]["M2"]["units"] = 4
    elif change == "cell_only":
        broken["cells"]["subthreshold_pair"] = "locan_pair_nfet_g5v0d10v5_w2p8_l8_n4_d"
    else:
        del broken["device"]["MB"]
    with pytest.raises(make_vref.SheetError):
        make_vref.core_of(broken)


def test_the_ratio_fault_halves_n_in_a_size_file_that_agrees_with_itself(make_vref, tmp_path):
    assert "deliberate test bug" in "\n".join(RATIO_FAULT.read_text().splitlines()[:3])
    (tmp_path / "design").mkdir()
    shutil.copy(SIZES, tmp_path / "design" / "vref.toml")
    result = subprocess.run(["patch", "-p1", "-i", str(RATIO_FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(tmp_path / "design" / "vref.toml", "rb") as file:
        core = make_vref.core_of(tomllib.load(file))
    assert core.ratio == 4 and core.sub == loop.CHOSEN.sub


# NETLIST

def test_block_ports_are_the_port_table(block_netlist):
    assert re.findall(r"^\.subckt vref (.*)$", block_netlist, flags=re.MULTILINE) == ["VDD VSS EN VREF IBIAS"]


def test_core_part_of_the_block_equals_the_study(block_netlist):
    study = loop.core_netlist(replace(loop.CHOSEN, extracted=False, routing=0))
    schematic.compare_part(study, loop.SUBCKT, block_netlist, "vref")


def test_block_places_only_subcircuits_of_ours_without_m(block_netlist):
    _, instances = schematic.read_subckt(block_netlist, "vref", "block netlist")
    listed = cells.every_cell()
    for instance in instances.values():
        assert instance.cell, f"{instance.name} is no subcircuit call"
        assert instance.cell in listed, f"{instance.name} places {instance.cell}, not a listed primitive"
        assert not any(parameter.startswith("m=") for parameter in instance.parameters), instance.name


def test_study_nodes_keep_their_names(block_netlist):
    _, instances = schematic.read_subckt(block_netlist, "vref", "block netlist")
    nets = {net.lower() for instance in instances.values() for net in instance.nets}
    assert {"a", "b", "pg1", "pg2", "vcp", "d2"} <= nets


# PART COMPARE

STUDY = """.subckt core VDD VSS A B
XM1 A A VSS VSS cell_a
XM2 B A VSS VSS cell_b w=1
.ends
"""
BLOCK = """.subckt vref VDD VSS EN
XM1 A A VSS VSS cell_a
XM2 B A VSS VSS cell_b w=1
XS1 A EN VSS VSS cell_s
.ends
"""


def test_part_compare_passes_with_more_instances_in_the_block():
    schematic.compare_part(STUDY, "core", BLOCK, "vref")


@pytest.mark.parametrize("old, new, match", [("XM2 B A VSS VSS cell_b w=1\nXS1", "XS1", "XM2 is missing"),
                                             ("XM2 B A VSS", "XM2 A B VSS", "is on"),
                                             ("cell_b w=1\nXS1", "cell_c w=1\nXS1", "places cell_c"),
                                             ("cell_b w=1\nXS1", "cell_b w=2\nXS1", "carries")])
def test_part_compare_finds_each_difference(old, new, match):
    with pytest.raises(SchematicError, match=match):
        schematic.compare_part(STUDY, "core", BLOCK.replace(old, new, 1), "vref")


def test_part_compare_of_an_empty_or_missing_part_fails():
    with pytest.raises(SchematicError, match="places nothing"):
        schematic.compare_part(".subckt core A\n.ends\n", "core", BLOCK, "vref")
    with pytest.raises(SchematicError, match="no .subckt"):
        schematic.compare_part(STUDY, "core", BLOCK, "nothing")


# ASSEMBLY

XSCHEM = """** sch_path: vref.sch
.subckt vref VDD VSS EN VREF IBIAS
XA VREF EN VSS VSS cell_a
XB VREF EN VSS VSS cell_a
XC VREF VSS cell_b
.ends
.end
"""


def spice_folder(tmp_path, bodies):
    folder = tmp_path / "spice"
    folder.mkdir()
    for name, body in bodies.items():
        (folder / f"{name}.spice").write_text(body)
    return folder


def test_assembly_appends_each_cell_once(make_vref, tmp_path):
    folder = spice_folder(tmp_path, {"cell_a": ".subckt cell_a D G S B\n.ends\n", "cell_b": ".subckt cell_b T1 BOT\n.ends\n"})
    (tmp_path / "net.spice").write_text(XSCHEM)
    text = make_vref.assemble(tmp_path / "net.spice", folder)
    assert re.findall(r"^\.subckt (\S+)", text, flags=re.MULTILINE) == ["vref", "cell_a", "cell_b"]


@pytest.mark.parametrize("bodies, netlist_text, match", [
    ({"cell_a": ".subckt cell_a D G S B\n.ends\n"}, XSCHEM, "is missing"),
    ({"cell_a": ".subckt cell_a D G S B\n.ends\n.subckt inner A\n.ends\n", "cell_b": ".subckt cell_b T1 BOT\n.ends\n"},
     XSCHEM, "only cell_a"),
    ({"cell_a": ".subckt cell_a D G S B\n.ends\n"}, XSCHEM.replace("XC VREF VSS cell_b", "V1 VREF VSS 0.7"), "no subcircuit"),
    ({}, XSCHEM.replace(".ends\n", ""), "no complete"),
])
def test_assembly_refuses_a_bad_input(make_vref, tmp_path, bodies, netlist_text, match):
    folder = spice_folder(tmp_path, bodies)
    (tmp_path / "net.spice").write_text(netlist_text)
    with pytest.raises(make_vref.SheetError, match=match):
        make_vref.assemble(tmp_path / "net.spice", folder)
