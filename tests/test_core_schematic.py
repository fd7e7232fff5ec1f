import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import load_script

from locan.primitives import cells, symbol
from locan.sizing import loop, schematic
from locan.sizing.schematic import SchematicError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "xschem" / "make_core.py"
SHEET = ROOT / "xschem" / "locan_vref_core.sch"


@pytest.fixture(scope="module")
def make_core():
    return load_script(SCRIPT)


@pytest.fixture(scope="module")
def study():
    return loop.core_netlist(replace(loop.CHOSEN, extracted=False, routing=0))


def netlist(sheet, library, folder):
    """xschem's netlist of sheet, the top level written as a .subckt."""
    program = shutil.which("xschem")
    if program is None:
        pytest.fail("xschem is not on PATH")

    # a home of its own with an empty .xschem, so no user configuration is read
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = folder / "xschemrc"
    rcfile.write_text(f'set XSCHEM_LIBRARY_PATH "{library}:${{XSCHEM_SHAREDIR}}/xschem_library"\n'
                      "set top_is_subckt 1\n")
    output = folder / "netlist"
    output.mkdir()
    name = f"{sheet.stem}.spice"
    result = subprocess.run([program, "--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "-r",
                             "-o", str(output), "-N", name, str(sheet)],
                            cwd=folder, env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    path = output / name
    if not path.is_file() or not path.read_text().strip():
        pytest.fail(f"xschem wrote no netlist (exit {result.returncode}):\n{result.stdout}\n{result.stderr}")
    assert result.returncode == 0, f"{result.stdout}\n{result.stderr}"
    return path.read_text()


# SHEET AND SIZE FILE

def test_committed_sheet_is_what_the_script_writes(make_core):
    assert SHEET.is_file(), f"{SHEET} is missing"
    assert SHEET.read_text() == make_core.schematic_text(), "rerun xschem/make_core.py and commit the sheet"


def test_sheet_names_its_generator():
    lines = SHEET.read_text().splitlines()
    assert lines[0].startswith("v {xschem version=3.4.7 ")
    assert lines[1] == "* written by xschem/make_core.py from design/vref.toml, do not edit"


def test_size_file_matches_the_core(make_core):
    make_core.check_sizes()


@pytest.mark.parametrize("change", ["rename", "drop", "add"])
def test_size_file_that_differs_stops_the_script(make_core, tmp_path, change):
    text = (ROOT / "design" / "vref.toml").read_text()
    if change == "rename":
        text = text.replace('load = "locan_nfet_01v8_w0p42_l10_s5"', 'load = "locan_nfet_01v8_w0p42_l10_s4"')
    elif change == "drop":
        text = re.sub(r'^drain_cap = .*\n', "", text, flags=re.MULTILINE)
    else:
        text = text.replace("[cells]\n", '[cells]\nstartup = "locan_nfet_01v8_w1_l12_s8"\n')
    assert text != (ROOT / "design" / "vref.toml").read_text()
    sizes = tmp_path / "vref.toml"
    sizes.write_text(text)
    with pytest.raises(make_core.SheetError):
        make_core.check_sizes(sizes)


# XSCHEM NETLIST AGAINST THE STUDY

def test_xschem_netlist_of_the_sheet_equals_the_study(study, tmp_path):
    views = tmp_path / "views"
    assert cells.main(["--root", str(views)]) == 0
    folder = tmp_path / "run"
    folder.mkdir()
    sheet = folder / SHEET.name
    shutil.copy(SHEET, sheet)

    text = netlist(sheet, views / "sym", folder)
    assert "IS MISSING" not in text, text
    schematic.compare(study, text, loop.SUBCKT)
    ports = re.findall(rf"^\.subckt {loop.SUBCKT} (.*)$", text, flags=re.MULTILINE)
    assert ports == [loop.PORTS]


def test_listed_cells_are_placed_from_the_symbol_folder(make_core, study, tmp_path, monkeypatch):
    parts = loop.cells(loop.CHOSEN)
    monkeypatch.setattr(make_core.library, "every_cell", lambda: {params.name: params for params in parts.values()})
    text = make_core.schematic_text()
    assert "embed=true" not in text and "\n[\n" not in text

    library = tmp_path / "sym"
    library.mkdir()
    for params in parts.values():
        (library / f"{params.name}.sym").write_text(symbol.symbol(params.name, loop.generator_text(params)))
    folder = tmp_path / "run"
    folder.mkdir()
    sheet = folder / SHEET.name
    sheet.write_text(text)
    schematic.compare(study, netlist(sheet, library, folder), loop.SUBCKT)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "no_tools"))
    with pytest.raises(pytest.fail.Exception, match="xschem is not on PATH"):
        netlist(SHEET, tmp_path, tmp_path)


# COMPARE

def edit(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


def core_lines(text):
    lines = text.splitlines()
    start = lines.index(f".subckt {loop.SUBCKT} {loop.PORTS}")
    end = lines.index(".ends", start)
    return lines[:start + 1], lines[start + 1:end], lines[end:]


def reversed_instances(text):
    head, body, tail = core_lines(text)
    return "\n".join(head + body[::-1] + tail) + "\n"


def without_core(text):
    head, _, _ = core_lines(text)
    return "\n".join(head[:-1]) + "\n"


MUTATIONS = {
    "missing_instance": (lambda text: edit(text, "XCD2 D2 VSS locan_mim_w17_l17_1\n", ""), "XCD2 is missing"),
    "extra_instance": (lambda text: edit(text, "XCD2 D2 VSS", "XCD3 D2 VSS locan_mim_w17_l17_1\nXCD2 D2 VSS"),
                       "XCD3 is not expected"),
    "swapped_nets": (lambda text: edit(text, "XM34 D3 A B B", "XM34 A D3 B B"), "pin 1 of XM34"),
    "other_cell": (lambda text: edit(text, "XM9_1 VREF VREF VSS VSS locan_nfet_01v8_w0p42_l10_s5",
                                     "XM9_1 VREF VREF VSS VSS locan_nfet_01v8_w0p42_l10_s20"), "XM9_1 places"),
    "port_order": (lambda text: edit(text, f".subckt {loop.SUBCKT} VDD VSS VREF IBIAS",
                                     f".subckt {loop.SUBCKT} VDD VSS IBIAS VREF"), "port 3 is IBIAS"),
    "no_subckt": (without_core, "no .subckt locan_vref_core"),
    "parameter": (lambda text: edit(text, "XM12 A A D2 B VSS VSS locan_pair_nfet_g5v0d10v5_w2p8_l8_n8_d",
                                    "XM12 A A D2 B VSS VSS locan_pair_nfet_g5v0d10v5_w2p8_l8_n8_d w=2"), "XM12 carries"),
}


@pytest.mark.parametrize("mutation", list(MUTATIONS))
def test_compare_names_the_difference(study, mutation):
    change, message = MUTATIONS[mutation]
    changed = change(study)
    with pytest.raises(SchematicError, match=re.escape(message)):
        schematic.compare(study, changed, loop.SUBCKT)
    with pytest.raises(SchematicError):
        schematic.compare(changed, study, loop.SUBCKT)


def test_compare_passes_on_the_same_core(study):
    assert schematic.compare(study, study, loop.SUBCKT) is None


def test_compare_ignores_the_order_of_instance_lines(study):
    changed = reversed_instances(study)
    assert changed != study
    schematic.compare(study, changed, loop.SUBCKT)


def test_compare_reads_names_without_case(study):
    changed = edit(study, "XM12 A A D2", "xm12 a a d2")
    schematic.compare(study, changed, loop.SUBCKT)


def test_compare_reads_continuation_lines(study):
    changed = edit(study, "XPT PG2 B VREF IBIAS", "XPT PG2 B\n+ VREF IBIAS")
    schematic.compare(study, changed, loop.SUBCKT)


@pytest.mark.parametrize("text", [".subckt locan_vref_core A B\nX1 A B cell\n",
                                  ".subckt locan_vref_core A B\n.ends\n.subckt locan_vref_core A B\n.ends\n",
                                  ".subckt locan_vref_core A B\nX1 A B cell\nx1 A B cell\n.ends\n"],
                         ids=["not_closed", "two", "repeated_instance"])
def test_compare_refuses_a_malformed_subckt(text):
    good = ".subckt locan_vref_core A B\nX1 A B cell\n.ends\n"
    with pytest.raises(SchematicError):
        schematic.compare(good, text, "locan_vref_core")
