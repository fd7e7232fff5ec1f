import subprocess
import sys
import tomllib
from pathlib import Path

from locan.primitives import cells, mos

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def group_config(group):
    return tomllib.loads((ROOT / "signoff" / f"primitives-{group}.toml").read_text())


def config():
    """The primitive configurations read as one: their cells and faults in group order."""
    merged = {"library": {"cells": []}, "fault": []}
    for group in cells.GROUPS:
        part = group_config(group)
        merged["library"]["cells"] += part["library"]["cells"]
        merged["fault"] += part["fault"]
    return merged


def test_every_cell_is_listed():
    assert config()["library"]["cells"] == [cell.name for cell in cells.CELLS]


def test_each_configuration_lists_its_group_and_no_other():
    configurations = sorted(path.name for path in (ROOT / "signoff").glob("primitives-*.toml")
                            if not path.name.endswith(".values.toml"))
    assert configurations == sorted(f"primitives-{group}.toml" for group in cells.GROUPS)
    for group, members in cells.GROUPS.items():
        assert group_config(group)["library"]["cells"] == [cell.name for cell in members]


def test_each_fault_is_judged_in_the_configuration_of_its_cell():
    for group in cells.GROUPS:
        part = group_config(group)
        listed = set(part["library"]["cells"])
        for entry in part["fault"]:
            if "fails" in entry:
                assert entry["fails"].split(":", 1)[1] in listed, entry["name"]
            else:
                assert entry["build"].removeprefix("make relayout CELL=") in listed, entry["name"]


def block_config():
    return tomllib.loads((ROOT / "signoff" / "vref.toml").read_text())


def test_every_patch_has_one_fault_and_back():
    entries = config()["fault"] + block_config()["fault"]
    patched = sorted(entry["patch"] for entry in entries)
    assert len(set(patched)) == len(patched)
    on_disk = sorted(str(path.relative_to(ROOT)) for path in FAULTS.glob("*.patch"))
    assert patched == on_disk


def test_each_cell_has_both_lvs_faults():
    entries = {entry["name"]: entry for entry in config()["fault"]}
    for cell in cells.CELLS:
        for suffix in ("w_plus3", "pin_swap"):
            entry = entries[f"{cell.name}_{suffix}"]
            assert entry["fails"] == f"lvs:{cell.name}"
            assert entry["build"] == f"make relayout CELL={cell.name}"


def test_patches_say_they_are_test_bugs():
    for path in FAULTS.glob("*.patch"):
        assert path.read_text().startswith("deliberate test bug")


def test_generated_patches_are_current(tmp_path):
    subprocess.run([sys.executable, str(FAULTS / "make_patches.py"), str(tmp_path)], check=True,
                   capture_output=True)
    fresh = sorted(tmp_path.glob("*.patch"))
    assert fresh
    for path in fresh:
        assert path.read_text() == (FAULTS / path.name).read_text(), path.name


def test_width_patch_moves_merged_width_by_three_percent():
    sys.path.insert(0, str(FAULTS))
    try:
        import make_patches
    finally:
        sys.path.remove(str(FAULTS))
    for cell in cells.CELLS:
        if isinstance(cell, mos.MosParams):
            count, band = mos.bands(cell.name, cell.w_nm)
            wider = make_patches.grow(band)
            assert wider % 5 == 0
            assert (wider * count - cell.w_nm) * 100 >= 3 * cell.w_nm
    assert make_patches.grow(420) == 435
    assert make_patches.grow(1000) == 1030


def test_the_ratio_fault_of_the_specification_fails_the_tc_row():
    entries = {entry["name"]: entry for entry in block_config()["fault"]}
    entry = entries["subthreshold_ratio_halved"]
    assert entry["fails"] == "spec:tc"
    assert entry["patch"] == "tests/faults/subthreshold_ratio_halved.patch"
    assert entry["build"] == "make vref-sheet"


def test_each_configuration_has_rows_of_its_own():
    # signoff stops on a configuration without a row, so a group of cells with no bench fails here
    for group in cells.GROUPS:
        included = [path for path in group_config(group)["include"] if not path.endswith(".limits.toml")]
        rows = [row for path in included for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])]
        assert rows, f"primitives-{group}.toml has no row"
