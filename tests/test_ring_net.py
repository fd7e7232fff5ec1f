import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from locan.checks import ring_net
from locan.checks.ring_net import RingCheckError
from locan.primitives import cells, ring

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import ext_cases  # noqa: E402
RINGS = [params for params in cells.CELLS if isinstance(params, ring.RingParams)]


def require_magic():
    assert shutil.which("magic"), "magic is not on PATH, the ring check cannot run"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, the ring check cannot run"


def real_gds(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing, run make first"
    return gds


# PARSER ON WRITTEN CASES

@pytest.fixture(scope="module")
def ext_files(tmp_path_factory):
    return ext_cases.write(tmp_path_factory.mktemp("ext"))


@pytest.mark.parametrize("case, where", [("node_on_port", "isolated node"),
                                         ("substrate_on_port", "substrate")])
def test_one_net_on_port_passes(ext_files, case, where):
    assert where in ring_net.check_ext(ext_files[case])


@pytest.mark.parametrize("case, message", [
    ("two_nodes", "2 nets"),
    ("tap_off_port", "2 nets"),
    ("device", "holds a device"),
    ("fet", "holds a device"),
    ("garbled", "cannot be parsed"),
    ("unknown_record", "unknown record"),
    ("bad_number", "malformed node"),
    ("port_renamed", "port VDD is not on the net"),
    ("two_ports", "2 ports"),
    ("no_port", "0 ports"),
    ("subcell", "subcell"),
])
def test_bad_extraction_fails(ext_files, case, message):
    with pytest.raises(RingCheckError, match=message):
        ring_net.check_ext(ext_files[case])


def test_missing_ext_fails(tmp_path):
    with pytest.raises(RingCheckError, match="no extraction file"):
        ring_net.check_ext(tmp_path / "absent.ext")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RingCheckError, match="no GDS"):
        ring_net.check_gds(tmp_path / "absent.gds", "absent")


# STAND-IN MAGIC

@pytest.mark.parametrize("body, message", [
    ("exit 3", "exited with status 3"),
    ("kill -SEGV $$", "killed by signal"),
    ("exit 0", "wrote no"),
])
def test_magic_failure_fails(tmp_path, monkeypatch, body, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "magic"
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    gds = tmp_path / "ring.gds"
    gds.write_bytes(b"\0" * 16)
    with pytest.raises(RingCheckError, match=message):
        ring_net.check_gds(gds, "ring")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    gds = tmp_path / "ring.gds"
    gds.write_bytes(b"\0" * 16)
    with pytest.raises(RingCheckError, match="not on PATH"):
        ring_net.check_gds(gds, "ring")


# MAGIC ON THE BUILT RINGS

@pytest.mark.parametrize("params", RINGS, ids=[params.name for params in RINGS])
def test_built_ring_passes(params):
    require_magic()
    summary = ring_net.check_gds(real_gds(params.name), params.name)
    where = "the substrate" if params.kind == "ptap" else "an isolated node"
    assert summary == f"one net B on {where}, no device"


def test_cli_reports_pass_and_fail():
    require_magic()
    params = RINGS[0]
    gds = real_gds(params.name)
    command = [sys.executable, "-m", "locan.checks.ring_net"]
    passed = subprocess.run(command + [str(gds), params.name], cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.startswith(f"PASS {params.name}")
    failed = subprocess.run(command + [str(gds), "not_in_this_gds"], cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode == 1
    assert failed.stdout.startswith("FAIL not_in_this_gds")


def test_ptap_ring_without_contacts_fails(tmp_path):
    # Without its contacts the metal is a node of its own and the tap joins
    # the substrate, so a rule that looked only at node records would pass it.
    require_magic()
    params = ring.RingParams("open_ptap", "ptap", inner_w=2, inner_h=2)
    (tmp_path / "mag").mkdir()
    (tmp_path / "gds").mkdir()
    text = ring.draw_ring(params).tcl(mag_dir=str(tmp_path / "mag"), gds_dir=str(tmp_path / "gds"))
    text = "\n".join(line for line in text.splitlines() if line != "paint psc")
    script = tmp_path / "draw.tcl"
    script.write_text(text)
    subprocess.run(ring_net.magic_command(script), cwd=tmp_path, stdin=subprocess.DEVNULL,
                   capture_output=True, timeout=ring_net.MAGIC_TIMEOUT, check=True)
    with pytest.raises(RingCheckError, match="2 nets"):
        ring_net.check_gds(tmp_path / "gds" / "open_ptap.gds", "open_ptap")
