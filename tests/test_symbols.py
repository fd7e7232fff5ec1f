import os
import re
import shutil
import subprocess

import pytest

from locan.primitives import cells, symbol

BY_NAME = {params.name: params for params in cells.CELLS}
# unit device, pairs, mirrors, MIM arrays, resistor string, ring and ringed cell
KINDS = ["locan_nfet_01v8_w1_l12_s8", "locan_nfet_g5v0d10v5_w100_l20_s5_f3_d", "locan_pair_nfet_01v8_w1_l12_s8_n4",
         "locan_mirror_pfet_01v8_w1_l10_11111", "locan_mirror_pfet_01v8_lvt_w1_l4_11_c", "locan_mim_w5_l5_1",
         "locan_mim_w5_l5_221", "locan_res_xhigh_w1p41_l10_s6_t2_4", "locan_ptap_ring_10x6",
         "locan_pair_nfet_g5v0d10v5_w2_l2_n8_d_ptap"]
PLACED = ["locan_nfet_01v8_w1_l12_s8", "locan_pair_nfet_01v8_w1_l12_s8_n4", "locan_mirror_pfet_01v8_w1_l10_11111",
          "locan_mirror_pfet_01v8_lvt_w1_l4_11_c", "locan_mim_w5_l5_221", "locan_res_xhigh_w1p41_l10_s6_t2_4",
          "locan_pair_nfet_g5v0d10v5_w2_l2_n8_d_ptap"]
ROW = 300                   # xschem units between placed instances


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    root = tmp_path_factory.mktemp("views")
    assert cells.main(["--root", str(root)]) == 0
    return root


def subckt_ports(text, name):
    lines = re.findall(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, flags=re.MULTILINE | re.IGNORECASE)
    assert len(lines) == 1, f"{name}: {len(lines)} .subckt lines"
    return lines[0].split()


def pins(text):
    """Pin boxes in file order as (name, sim_pinnumber, x, y) with x, y at the box centre."""
    found = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$", text, flags=re.MULTILINE):
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
        assert set(attributes) == {"name", "dir", "sim_pinnumber"}, match.group(0)
        found.append((attributes["name"], int(attributes["sim_pinnumber"]), (x1 + x2) / 2, (y1 + y2) / 2))
    return found


def global_attributes(text):
    match = re.search(r"^K \{(.*?)^\}$", text, flags=re.MULTILINE | re.DOTALL)
    assert match, "no K block"
    return match.group(1)


# SYMBOL TEXT

@pytest.mark.parametrize("name", KINDS)
def test_pins_follow_the_subckt_line(name):
    params = BY_NAME[name]
    netlist = cells.module_of(params).netlist(params)
    ports = subckt_ports(netlist, name)
    found = pins(symbol.symbol(name, netlist))
    assert [pin[0] for pin in found] == ports
    assert [pin[0] for pin in sorted(found, key=lambda pin: pin[1])] == ports
    assert len({(x, y) for _, _, x, y in found}) == len(ports)

    # left side top down, then right side top down
    left = [pin for pin in found if pin[2] < 0]
    right = [pin for pin in found if pin[2] > 0]
    assert left + right == found
    for side in (left, right):
        assert [pin[3] for pin in side] == sorted(pin[3] for pin in side)


@pytest.mark.parametrize("name", KINDS)
def test_format_names_the_subckt(name):
    params = BY_NAME[name]
    attributes = global_attributes(symbol.symbol(name, cells.module_of(params).netlist(params)))
    assert "type=subcircuit" in attributes.split()
    assert f'format="@name @pinlist {name}"' in attributes
    assert 'template="name=X1"' in attributes
    assert "spice_primitive=true" in attributes.split()


def test_own_subckt_line_is_read_past_a_placed_cell():
    netlist = ".subckt inner X Y Z\n.ends\n\n.subckt cell A B\nXCORE A B A inner\n.ends\n"
    assert [pin[0] for pin in pins(symbol.symbol("cell", netlist))] == ["A", "B"]


def test_continued_subckt_line():
    netlist = ".subckt cell A B\n+ C D\nR1 A B 1\n.ends\n"
    assert symbol.subckt_ports("cell", netlist) == ["A", "B", "C", "D"]


@pytest.mark.parametrize("netlist", ["* no subcircuit\nR1 A B 1\n",
                                     ".subckt other A B\n.ends\n",
                                     ".subckt cell A B\n.ends\n.subckt cell A B\n.ends\n",
                                     ".subckt cell\n.ends\n",
                                     ".subckt cell A B A\n.ends\n",
                                     ".subckt cell A B w=1\n.ends\n"],
                         ids=["none", "other_cell", "two", "no_port", "repeated_port", "parameter"])
def test_bad_netlist_writes_no_symbol(tmp_path, netlist):
    with pytest.raises(symbol.NetlistError):
        symbol.symbol("cell", netlist)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cell.spice").write_text(netlist)
    with pytest.raises(symbol.NetlistError):
        symbol.write("cell", tmp_path)
    assert not (tmp_path / "sym").exists()


# VIEWS WRITTEN BY THE CLI

@pytest.mark.parametrize("name", list(cells.every_cell()))
def test_cli_writes_a_symbol_of_every_cell(views, name):
    ports = subckt_ports((views / "spice" / f"{name}.spice").read_text(), name)
    text = (views / "sym" / f"{name}.sym").read_text()
    assert f"written by locan.primitives.symbol from spice/{name}.spice" in text
    assert [pin[0] for pin in pins(text)] == ports


def test_cli_writes_no_other_symbol(views):
    assert sorted(path.stem for path in (views / "sym").iterdir()) == sorted(cells.every_cell())


# XSCHEM NETLIST OF PLACED SYMBOLS

def test_xschem_netlists_every_pin_on_its_net(views, tmp_path):
    program = shutil.which("xschem")
    if program is None:
        pytest.fail("xschem is not on PATH")

    # one instance per cell, a net label on every pin
    schematic = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    expected = {}
    labels = 0
    for index, name in enumerate(PLACED, start=1):
        assert name in BY_NAME, f"{name} is not in cells.CELLS"
        instance = f"X{index}"
        y = index * ROW
        schematic.append(f"C {{{name}.sym}} 0 {y} 0 0 {{name={instance}}}")
        for port, _, pin_x, pin_y in pins((views / "sym" / f"{name}.sym").read_text()):
            labels += 1
            schematic.append(f"C {{devices/lab_pin.sym}} {pin_x:g} {y + pin_y:g} 0 0 "
                             f"{{name=p{labels} lab={instance}_{port}}}")
        ports = subckt_ports((views / "spice" / f"{name}.spice").read_text(), name)
        expected[instance] = [instance, *(f"{instance}_{port}" for port in ports), name]
    sheet = tmp_path / "placed.sch"
    sheet.write_text("\n".join(schematic) + "\n")

    # a home of its own with an empty .xschem, so no user configuration is read
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text(f'set XSCHEM_LIBRARY_PATH "{views / "sym"}:${{XSCHEM_SHAREDIR}}/xschem_library"\n')
    output = tmp_path / "netlist"
    output.mkdir()
    result = subprocess.run([program, "--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "-r",
                             "-o", str(output), "-N", "placed.spice", str(sheet)],
                            cwd=tmp_path, env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    netlist = output / "placed.spice"
    if not netlist.is_file():
        pytest.fail(f"xschem wrote no netlist (exit {result.returncode}):\n{result.stdout}\n{result.stderr}")
    assert result.returncode == 0, result.stderr

    text = netlist.read_text()
    found = {fields[0]: fields for fields in (line.split() for line in text.splitlines())
             if fields and fields[0][0] in "Xx"}
    assert found == expected
    for name in PLACED:
        assert not re.search(rf"^\.subckt\s+{re.escape(name)}\b", text, flags=re.MULTILINE | re.IGNORECASE), name
