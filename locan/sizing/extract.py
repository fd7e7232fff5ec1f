import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from locan.sizing.measure import MeasureError

TIMEOUT = 600               # s, one Magic run
SUBSTRATE = "VSUBS"         # Magic's name for the substrate node of a cell

# Magic reads the cell back from its GDS, as sign-off does, so that every device layer is
# extracted as the streamed layout holds it. Wiring capacitance, coupling included, is kept and
# resistance is not extracted.
EXTRACT = """drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "the cell was not read" }}
load {cell}
select top cell
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o extracted.spice
quit -noprompt
"""


@dataclass(frozen=True)
class Device:
    name: str               # instance name inside the cell, as written
    nets: tuple             # drain, gate, source, bulk
    model: str
    w: float = 0.0          # um
    l: float = 0.0          # um


# PARSING

def logical_lines(text):
    """Lines of a SPICE text with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        # '$' opens a comment to the end of the line, as Magic writes after a floating net
        line = raw.split(" $", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"a continuation line opens the text: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, cell):
    """(ports, body lines) of one subcircuit of a SPICE text."""
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(heads) != 1:
        raise MeasureError(f"the netlist holds {len(heads)} subcircuits {cell}, one is needed")
    start = heads[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    return lines[start].split()[2:], lines[start + 1:ends[0]]


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(field):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpnu]?)", field)
    if not match:
        raise MeasureError(f"capacitance {field!r} is not a number")
    try:
        value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    except ValueError:
        raise MeasureError(f"capacitance {field!r} is not a number") from None
    if value < 0:
        raise MeasureError(f"capacitance {field!r} is negative")
    return value


def parse(text, cell):
    """(ports, devices, capacitors) of a cell's netlist: devices are the X lines of the kit's
    transistors, capacitors (net, net, F) the C lines that extraction writes."""
    ports, body = subckt(text, cell)
    devices, capacitors = [], []
    for line in body:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X":
            models = [field for field in fields[1:] if field.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise MeasureError(f"{cell}: no kit model on the line {line!r}")
            at = fields.index(models[0])
            nets = tuple(fields[1:at])
            model = models[0][len("sky130_fd_pr__"):]
            if model.startswith(("nfet", "pfet")) and len(nets) != 4:
                raise MeasureError(f"{cell}: a transistor with {len(nets)} terminals: {line!r}")
            sizes = dict(field.split("=", 1) for field in fields[at + 1:] if "=" in field)
            try:
                w, l = float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                raise MeasureError(f"{cell}: no W and L on the line {line!r}") from None
            devices.append(Device(fields[0], nets, model, w, l))
        elif kind == "C":
            if len(fields) != 4:
                raise MeasureError(f"{cell}: not a capacitor line: {line!r}")
            capacitors.append((fields[1], fields[2], farads(fields[3])))
        elif kind == ".":
            continue
        else:
            raise MeasureError(f"{cell}: an element that the study does not read: {line!r}")
    return ports, devices, capacitors


def reorder(text, cell, ports):
    """The extracted cell with its .subckt line in the generator's port order and the substrate
    tied to the deck's ground (node 0, which is VSS in every study deck)."""
    found, _ = subckt(text, cell)
    if sorted(found) != sorted(ports):
        raise MeasureError(f"{cell}: extracted ports {' '.join(found)} against {' '.join(ports)}")
    lines = []
    for line in logical_lines(text):
        if line.lower().split()[:2] == [".subckt", cell.lower()]:
            line = f".subckt {cell} {' '.join(ports)}"
        else:
            line = " ".join("0" if field == SUBSTRATE else field for field in line.split())
        lines.append(line)
    return "\n".join(lines) + "\n"


def same_devices(drawn, extracted, cell):
    """Refuse an extraction whose devices differ from the generator's netlist in kind, W or L."""
    def kinds(text):
        return sorted((device.model, round(device.w, 3), round(device.l, 3)) for device in parse(text, cell)[1])
    if kinds(drawn) != kinds(extracted):
        raise MeasureError(f"{cell}: the extracted devices differ from the generator's netlist "
                           f"({len(kinds(extracted))} against {len(kinds(drawn))})")


# MAGIC

class Extractor:
    """Draws and extracts cells under one folder, each once per process."""

    def __init__(self, root):
        self.root = Path(root)
        self.texts = {}
        self.locks = {}
        self.guard = threading.Lock()

    def text(self, cell, layout, drawn):
        """The extracted netlist of a cell, checked against the generator's netlist `drawn`."""
        with self.guard:
            lock = self.locks.setdefault(cell, threading.Lock())
        with lock:
            if cell not in self.texts:
                extracted = reorder(self.run(cell, layout), cell, subckt(drawn, cell)[0])
                same_devices(drawn, extracted, cell)
                self.texts[cell] = extracted
            return self.texts[cell]

    def run(self, cell, layout):
        magic = shutil.which("magic")
        pdk = os.environ.get("PDK_ROOT")
        if not magic:
            raise MeasureError("magic is not on PATH")
        if not pdk:
            raise MeasureError("PDK_ROOT is not set")
        rc = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
        folder = self.root / cell
        if folder.exists():
            shutil.rmtree(folder)
        (folder / "extract").mkdir(parents=True)
        (folder / "draw.tcl").write_text(layout.tcl(mag_dir=str(folder), gds_dir=str(folder)))
        (folder / "extract" / "extract.tcl").write_text(EXTRACT.format(gds=folder / f"{cell}.gds", cell=cell))
        for where, script in ((folder, "draw.tcl"), (folder / "extract", "extract.tcl")):
            try:
                done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), script], cwd=where,
                                      capture_output=True, text=True, timeout=TIMEOUT)
            except subprocess.TimeoutExpired:
                raise MeasureError(f"{cell}: magic ran past {TIMEOUT} s on {script}") from None
            (where / f"{script}.log").write_text(done.stdout + done.stderr)
            if done.returncode:
                raise MeasureError(f"{cell}: magic ended with {done.returncode} on {script}, see {where}")
        netlist = folder / "extract" / "extracted.spice"
        if not netlist.is_file() or not netlist.stat().st_size:
            raise MeasureError(f"{cell}: magic wrote no {netlist}")
        return netlist.read_text()
