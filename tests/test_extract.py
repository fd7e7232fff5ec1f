import shutil

import pytest

from locan.primitives import mos
from locan.sizing import extract
from locan.sizing.measure import MeasureError

# a cell as Magic's ext2spice writes it: a continued device line, a floating-net comment and the
# substrate node
TEXT = """* NGSPICE file created from cell.ext - technology: sky130A

.subckt cell S D G B VSUBS
X0 D G S B sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=0.42 l=11
X1 S G D B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11
C0 S D 0.08025f
C1 G D 1.5e-15
C2 B VSUBS 2.1p $ **FLOATING
.ends
"""

DRAWN = """.subckt cell D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11
.ends
"""


def test_parse_reads_devices_and_capacitors():
    ports, devices, capacitors = extract.parse(TEXT, "cell")
    assert ports == ["S", "D", "G", "B", "VSUBS"]
    assert devices[0] == extract.Device("X0", ("D", "G", "S", "B"), "pfet_01v8_lvt", 0.42, 11.0)
    assert [value for _, _, value in capacitors] == pytest.approx([80.25e-18, 1.5e-15, 2.1e-12])
    assert capacitors[2][:2] == ("B", "VSUBS")


def test_a_missing_cell_fails():
    with pytest.raises(MeasureError, match="0 subcircuits"):
        extract.parse(TEXT, "other")


def test_a_cell_without_its_end_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        extract.parse(TEXT.replace(".ends", ""), "cell")


def test_a_garbled_capacitance_fails():
    with pytest.raises(MeasureError, match="not a number"):
        extract.parse(TEXT.replace("0.08025f", "0.08o25f"), "cell")


def test_a_negative_capacitance_fails():
    with pytest.raises(MeasureError, match="negative"):
        extract.parse(TEXT.replace("0.08025f", "-0.08025f"), "cell")


def test_an_element_the_study_does_not_read_fails():
    with pytest.raises(MeasureError, match="does not read"):
        extract.parse(TEXT.replace("C0 S D", "R0 S D"), "cell")


def test_a_device_without_its_length_fails():
    with pytest.raises(MeasureError, match="no W and L"):
        extract.parse(TEXT.replace("w=0.42 l=11\nC0", "w=0.42\nC0"), "cell")


def test_a_continuation_that_opens_the_text_fails():
    with pytest.raises(MeasureError, match="continuation"):
        extract.logical_lines("+ w=1\n.subckt cell A\n.ends\n")


def test_reorder_takes_the_generator_order_and_grounds_the_substrate():
    text = extract.reorder(TEXT.replace(" VSUBS\n", "\n", 1), "cell", ["D", "G", "S", "B"])
    assert ".subckt cell D G S B\n" in text
    assert "C2 B 0 2.1p" in text
    assert "VSUBS" not in text


def test_reorder_refuses_other_ports():
    with pytest.raises(MeasureError, match="extracted ports"):
        extract.reorder(TEXT, "cell", ["D", "G", "S", "B"])


def test_same_devices_pass_in_any_order_and_refuse_another_length():
    extract.same_devices(DRAWN, TEXT, "cell")
    with pytest.raises(MeasureError, match="differ"):
        extract.same_devices(DRAWN.replace("l=11\n.ends", "l=12\n.ends"), TEXT, "cell")
    with pytest.raises(MeasureError, match="differ"):
        extract.same_devices(TEXT, DRAWN.replace("l=11\n.ends", "l=12\n.ends"), "cell")


def test_a_device_missing_from_the_extraction_is_refused():
    with pytest.raises(MeasureError, match="differ"):
        extract.same_devices(DRAWN, TEXT.replace("X1 S G D B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=11\n", ""), "cell")


def test_one_cell_is_drawn_and_extracted_by_magic(tmp_path):
    # Magic and the kit are needed here: without them the test fails, as the study would
    params = mos.MosParams("locan_nfet_01v8_lvt_w1_l1", "nfet_01v8_lvt", w=1, l=1)
    text = extract.Extractor(tmp_path).text(params.name, mos.draw_mos(params), mos.netlist(params))
    ports, devices, capacitors = extract.parse(text, params.name)
    assert ports == extract.subckt(mos.netlist(params), params.name)[0]
    assert [(d.model, d.w, d.l) for d in devices] == [("nfet_01v8_lvt", 1.0, 1.0)]
    # the gate's oxide capacitance is the model's, not the extraction's: what Magic writes on G is the
    # wiring of the gate contact and its poly, 0.76 fF in the run that this bound was set from
    gate = sum(value for a, b, value in capacitors if "G" in (a, b))
    assert 0.3e-15 < gate < 1.5e-15


def test_a_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    params = mos.MosParams("locan_nfet_01v8_lvt_w1_l1", "nfet_01v8_lvt", w=1, l=1)
    with pytest.raises(MeasureError, match="magic is not on PATH"):
        extract.Extractor(tmp_path).text(params.name, mos.draw_mos(params), mos.netlist(params))
