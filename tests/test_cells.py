import json
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from locan.primitives import cells, composed, matched, mim, mos, ring

ROOT = Path(__file__).resolve().parents[1]
GRID = 5                    # nm
NAMES = [params.name for params in cells.CELLS]
TCL_COMMANDS = {"box", "paint", "label", "port", "drc", "snap", "load", "select", "cd", "save", "gds", "quit",
                "property", "if", "addpath", "getcell", "identify"}
PAIR = matched.PairParams("pair", "nfet_01v8", w=1, l=1, ratio=2)


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    root = tmp_path_factory.mktemp("views")
    assert cells.main(["--root", str(root)]) == 0
    return root


def subckt_ports(text):
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            return fields[2:]
    raise AssertionError("no .subckt line")


def tcl_ports(text):
    numbered, label = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["label"]:
            label = fields[1]
        elif fields[:2] == ["port", "make"]:
            assert label is not None, "port make without a label"
            numbered[int(fields[2])] = label
            label = None
    assert sorted(numbered) == list(range(1, len(numbered) + 1))
    return [numbered[index] for index in sorted(numbered)]


def nm(text):
    assert text.endswith("um"), text
    return Decimal(text[:-2]) * 1000


# CLI

def test_cli_writes_every_cell(views):
    for name in NAMES:
        for folder, suffix in (("tcl", "tcl"), ("spice", "spice"), ("tags", "json")):
            assert (views / folder / f"{name}.{suffix}").is_file()


def test_cli_lists_cells():
    result = subprocess.run([sys.executable, "-m", "locan.primitives.cells", "--list"],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    built = result.stdout.split()
    assert built == list(cells.every_cell())
    assert set(NAMES) <= set(built)
    for params in cells.CELLS:
        for part in cells.parts(params):
            assert built.index(part.name) < built.index(params.name)


def test_cli_unknown_cell_writes_nothing(tmp_path):
    assert cells.main(["--root", str(tmp_path), "no_such_cell"]) == 2
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("bad", [mos.MosParams("bad_w", "nfet_01v8", w=0.415, l=0.15),
                                 mos.MosParams("bad_l", "pfet_01v8_lvt", w=1, l=0.345),
                                 mos.MosParams("bad_stack", "nfet_01v8", w=1, l=1, stack=0),
                                 mos.MosParams("bad_kit", "nokit_fet", w=1, l=1),
                                 ring.RingParams("bad_ring", "ptap", inner_w=0.995, inner_h=2),
                                 matched.PairParams("bad_ratio", "nfet_01v8", w=1, l=1, ratio=0),
                                 matched.PairParams("bad_pair_kit", "nokit_fet", w=1, l=1, ratio=2),
                                 matched.MirrorParams("bad_counts", "pfet_01v8", w=1, l=1, counts=(1,)),
                                 matched.MirrorParams("bad_zero", "pfet_01v8", w=1, l=1, counts=(1, 0)),
                                 composed.RingedParams("bad_guard", PAIR, "nwell"),
                                 mim.MimParams("bad_mim_w", "cap_mim_m3_1", w=0.995, l=5),
                                 mim.MimParams("bad_mim_l", "cap_mim_m3_1", w=5, l=30.005),
                                 mim.MimParams("bad_mim_counts", "cap_mim_m3_1", w=5, l=5, counts=()),
                                 mim.MimParams("bad_mim_kit", "nokit", w=5, l=5)],
                         ids=lambda params: params.name)
def test_cli_bad_parameters_write_nothing(tmp_path, monkeypatch, bad):
    # the bad cell comes last, so nothing may be written before it is checked
    monkeypatch.setattr(cells, "CELLS", [cells.CELLS[0], bad])
    assert cells.main(["--root", str(tmp_path)]) == 2
    assert list(tmp_path.iterdir()) == []


# TCL AGAINST NETLIST

@pytest.mark.parametrize("name", NAMES)
def test_tcl_and_netlist_ports_agree(views, name):
    netlist_ports = subckt_ports((views / "spice" / f"{name}.spice").read_text())
    assert tcl_ports((views / "tcl" / f"{name}.tcl").read_text()) == netlist_ports
    assert json.loads((views / "tags" / f"{name}.json").read_text())["ports"] == netlist_ports


@pytest.mark.parametrize("name", NAMES)
def test_tcl_draws_only_boxes_on_grid(views, name):
    text = (views / "tcl" / f"{name}.tcl").read_text()
    assert "gencell" not in text and "sky130::" not in text and "magic::" not in text
    boxes = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        assert fields[0] in TCL_COMMANDS, line
        if fields[0] == "getcell":
            assert fields[1] in cells.every_cell(), line
        if fields[0] == "box":
            assert fields[1] == "values" and len(fields) == 6, line
            assert all(nm(value) % GRID == 0 for value in fields[2:]), line
            boxes += 1
    assert boxes


@pytest.mark.parametrize("name", NAMES)
def test_old_copy_of_a_cell_is_never_loaded(views, name):
    lines = (views / "tcl" / f"{name}.tcl").read_text().splitlines()
    load = lines.index(f"load {name}")
    paths = [index for index, line in enumerate(lines) if line.startswith("addpath")]
    assert all(index > load for index in paths)
