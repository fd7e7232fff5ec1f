import subprocess
import sys
import tomllib
from pathlib import Path

from locan.primitives import cells, mos

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def config():
    return tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())


def test_every_cell_is_listed():
    assert config()["library"]["cells"] == [cell.name for cell in cells.CELLS]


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
