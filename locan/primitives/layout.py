import json
import math
from dataclasses import dataclass, field
from pathlib import Path

GRID = 5


class ParameterError(ValueError):
    pass


def number_problem(value):
    """Why a value cannot be a size (not a number, not finite, too large for a float), or None."""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        return "is not a finite number"
    try:
        return None if math.isfinite(value) else "is not a finite number"
    except OverflowError:
        return "is too large a number"


def real(value):
    """A finite int or float, and not a bool: the only kind of number that a size may be."""
    return number_problem(value) is None


def shown(value):
    """A parameter as a message prints it, a whole number too long to read by its size."""
    if isinstance(value, int) and not isinstance(value, bool) and value.bit_length() > 64:
        return f"a whole number of {value.bit_length()} bits"
    return repr(value)


def check_device(name, device, devices):
    if device not in devices:
        raise ParameterError(f"{name}: unknown device {device!r}, expected one of {', '.join(devices)}")


def check_counts(name, counts, most):
    """Unit counts: each a whole number of at least 1, and at most most units in all."""
    for count in counts:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ParameterError(f"{name}: unit count {count!r}, must be a whole number of at least 1")
    if sum(counts) > most:
        raise ParameterError(f"{name}: {sum(counts)} units, more than {most}")


def snap(value_nm):
    return int(round(value_nm / GRID)) * GRID


def um(value_nm):
    return f"{value_nm / 1000:.3f}um"


@dataclass
class Layout:
    cell: str
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    hints: list = field(default_factory=list)
    uses: list = field(default_factory=list)

    def on_grid(self, *values):
        for value in values:
            if value % GRID:
                raise ValueError(f"{self.cell}: {value} nm is off the {GRID} nm grid")

    def paint(self, layer, x0, y0, x1, y1):
        self.on_grid(x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.cell}: empty {layer} box")
        self.shapes.append((layer, x0, y0, x1, y1))

    def hint(self, mask, x0, y0, x1, y1):
        self.on_grid(x0, y0, x1, y1)
        self.hints.append((mask, x0, y0, x1, y1))

    def use(self, cell, instance, x, y):
        self.on_grid(x, y)
        self.uses.append((cell, instance, x, y))

    def port(self, name, layer, x0, y0, x1, y1):
        self.ports.append((name, layer, x0, y0, x1, y1))

    def port_names(self):
        return [port[0] for port in self.ports]

    def extent(self, layers=None):
        boxes = [s[1:] for s in self.shapes if layers is None or s[0] in layers]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def tcl(self, mag_dir="build/mag", gds_dir="../gds"):
        lines = [f"# {self.cell}: written by locan.primitives, do not edit",
                 "drc off", "snap internal"]
        # the search path is added after load, so that an old copy of this cell is never read back
        lines.append(f"load {self.cell}")
        if self.uses:
            lines.append(f"addpath {mag_dir}")
        lines.append("")
        for cell, instance, x, y in self.uses:
            lines.append(f"box values {um(x)} {um(y)} {um(x)} {um(y)}")
            lines.append(f"getcell {cell} child 0 0")
            lines.append(f"identify {instance}")
        if self.uses:
            lines.append("")
        for layer, x0, y0, x1, y1 in self.shapes:
            lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
            lines.append(f"paint {layer}")
        if self.hints:
            # mask hints are given in internal units, which are 5 nm only on the default grid
            lines.append('if {abs([cif scale out] - 0.005) > 1e-6} {error "internal grid is not 5 nm"}')
        for mask, x0, y0, x1, y1 in self.hints:
            lines.append(f'property MASKHINTS_{mask} "{x0 // GRID} {y0 // GRID} {x1 // GRID} {y1 // GRID}"')
        lines.append("")
        for index, (name, layer, x0, y0, x1, y1) in enumerate(self.ports, start=1):
            lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
            lines.append(f"label {name} c {layer}")
            lines.append(f"port make {index}")
        # save by bare name, because a path given to save becomes the cell's name
        lines += ["", "select clear", f"cd {mag_dir}", f"save {self.cell}",
                  f"gds write {gds_dir}/{self.cell}.gds", "quit -noprompt", ""]
        return "\n".join(lines)


def write_views(layout, netlist, sidecar, root="build"):
    root = Path(root)
    outputs = {root / "tcl" / f"{layout.cell}.tcl": layout.tcl(),
               root / "spice" / f"{layout.cell}.spice": netlist,
               root / "tags" / f"{layout.cell}.json": json.dumps(sidecar, indent=2) + "\n"}
    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(outputs)
